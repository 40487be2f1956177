.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run signoff/chala.toml`` of 2026-12-23, with every block extracted.

========================= ========== ========= ==================== ======== ================================================================================== ==== ==============================
Row                       Limit      Min       Typ (tt)             Max      Where min / max                                                                    Unit Source
========================= ========== ========= ==================== ======== ================================================================================== ==== ==============================
function_typical          <= 0       0         0 to 0               0        tt code 0 / tt code 0                                                              ..   extracted blocks
function                  <= 0       0         0 to 0               0        tt code 0 / tt code 0                                                              ..   extracted blocks
gain                      26 to 34   29.3      30.19                30.53    ss_cold / ff_hot                                                                   dB   extracted blocks, model search
f_low                     10 to 100  30.74     40.05 to 40.3        51.37    ss_hot code 15 / ff_cold code 0                                                    kHz  extracted blocks
f_high                    >= 2       3.207     4.121 to 4.13        5.28     ss_hot code 0 / ff_cold code 15                                                    MHz  extracted blocks
peaking                   <= 3       1.625e-05 0.009542 to 0.009987 0.09798  ff_cold code 0 / ff_hot code 15                                                    dB   extracted blocks
offset                    -30 to 30  -8.175    -7.896 to 6.363      6.528    ss_hot / ss_hot                                                                    mV   extracted blocks
supply_current            <= 60      35.54     35.54                35.54    tt code 15 / tt code 15                                                            uA   extracted blocks
duty_40mv                 45 to 55   49.78     49.79 to 49.9        49.93    ss_hot code 0 / ss_cold code 15                                                    %    extracted blocks
duty_400mv                45 to 55   50.02     50.03 to 50.07       50.09    ff_hot code 0 / ss_hot code 15                                                     %    extracted blocks
trimmed_gain              29 to 31   29.9      29.9 to 30.21        30.22    ff_cold temp=27 vdd=1.8 sample 6 / ss_hot temp=27 vdd=1.8 sample 5                 dB   extracted blocks, model search
noise (stretch)           <= 150     82.79     94.91                114.6    ff_cold / ss_hot                                                                   uV   extracted blocks
peaking_flat (stretch)    <= 1       1.625e-05 0.009542 to 0.009987 0.09798  ff_cold code 0 / ff_hot code 15                                                    dB   extracted blocks
stage1_phase_margin       >= 45      99.64     106.6                117.2    ff_hot / ss_cold                                                                   deg  extracted blocks
stage1_gain_margin        >= 10      13.32     13.97                14.83    ff_hot / ss_cold                                                                   dB   extracted blocks
stage2_phase_margin       >= 45      102.8     107.6                115.2    ff_hot / ss_cold                                                                   deg  extracted blocks
stage2_gain_margin        >= 10      13.13     13.47                13.95    ff_hot / ss_cold                                                                   dB   extracted blocks
dcoc_phase_margin         >= 45      89.21     89.82                90.49    ff_hot / ss_cold                                                                   deg  extracted blocks
bias_startup              <= 50      5.857     6.783                9.428    ff_cold / ss_cold                                                                  us   extracted blocks
model_f_high              <= 15      2.251     2.832                3.607    ss_hot / ff_cold                                                                   %    model against extracted blocks
logic_bench               <= 0       0         0                    0        tt / tt                                                                            ..   RTL in Icarus
logic_reset               <= 0       0         0                    0        tt / tt                                                                            ..   RTL in Icarus
flow_setup_slack          >= 0       78.01     78.01                78.01    tt / tt                                                                            ns   routed logic, both corners
flow_hold_slack           >= 0       0.2072    0.2072               0.2072   tt / tt                                                                            ns   routed logic, both corners
flow_derate               >= 5       5         5                    5        tt / tt                                                                            %    routed logic, both corners
flow_route_violations     <= 0       0         0                    0        tt / tt                                                                            ..   routed logic, both corners
stage1_loop_gain          1.2 to 1.8 1.359     1.555                1.679    ss_cold / ff_hot                                                                   ..   extracted blocks
stage2_loop_gain          1.2 to 1.8 1.497     1.61                 1.657    ss_cold / ff_hot                                                                   ..   extracted blocks
stage_width_ratio         1.5 to 2.5 1.794     1.869 to 1.869       1.949    ff_hot code 15 / ss_cold code 0                                                    ..   extracted blocks
trim_reach_low            <= 29      27.21     27.33 to 28.42       28.59    ss_hot temp=27 code 0 vdd=1.8 sample 8 / ff_cold temp=27 code 0 vdd=1.8 sample 7   dB   extracted blocks
trim_reach_high           >= 31      32.25     32.42 to 33.45       33.67    ss_hot temp=27 code 15 vdd=1.8 sample 8 / ff_cold temp=27 code 15 vdd=1.8 sample 7 dB   extracted blocks
gain_fast_cold_low_supply 26 to 34   29.19     ..                   29.19    ff_cold vdd=1.62 / ff_cold vdd=1.62                                                dB   extracted blocks, model search
gain_flat (stretch)       29 to 31   29.3      30.19                30.53    ss_cold / ff_hot                                                                   dB   extracted blocks, model search
model_gain                <= 0.3     0.0639    0.0682               0.0891   ff_hot / ss_cold                                                                   dB   model against extracted blocks
input_pole_ratio          0.75 to 1  0.9013    0.9021               0.9053   ss_hot / ff_cold                                                                   ..   model against extracted blocks
off_current               <= 1       0.0002    0.000261             0.009085 ff_cold code 15 / ff_hot code 15                                                   uA   extracted blocks
wake_time                 <= 100     0         2.319 to 4.006       6.789    ss_hot code 0 sample 2 / ss_hot code 15 sample 1                                   us   extracted blocks
en_startup                <= 50      5.056     6.009                7.492    ff_cold code 15 / ss_hot code 15                                                   us   extracted blocks
wake_toggled              <= 100     3.025     3.025 to 3.025       5.025    tt code 0 / ss_hot code 0                                                          us   extracted blocks
supply_coupling           <= 100     11.61     11.61                24.61    tt / ss_hot                                                                        uV/V extracted blocks
trim_accuracy             <= 0.25    0.0128    0.0524 to 0.2141     0.219    ss_hot temp=27 vdd=1.8 sample 2 / ss_hot temp=27 vdd=1.8 sample 5                  dB   extracted blocks, model search
========================= ========== ========= ==================== ======== ================================================================================== ==== ==============================
