.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run signoff/chala.toml`` of 2026-12-23, with both stages extracted.

========================= ========== ========= ================= ======== ================================================================================== ==== ==============================
Row                       Limit      Min       Typ (tt)          Max      Where min / max                                                                    Unit Source
========================= ========== ========= ================= ======== ================================================================================== ==== ==============================
function_typical          <= 0       0         0 to 0            0        tt code 0 / tt code 0                                                              ..   extracted stages
function                  <= 0       0         0 to 0            0        tt code 0 / tt code 0                                                              ..   extracted stages
gain                      26 to 34   29.29     30.15             30.45    ss_cold / ff_hot                                                                   dB   extracted stages, model search
f_low                     10 to 100  32.24     41.9 to 42.15     53.71    ss_hot code 15 / ff_cold code 0                                                    kHz  extracted stages
f_high                    >= 2       3.269     4.239 to 4.248    5.485    ss_hot code 0 / ff_cold code 15                                                    MHz  extracted stages
peaking                   <= 3       3.202e-06 0.09931 to 0.1224 0.4097   ss_hot code 0 / ff_hot code 15                                                     dB   extracted stages
offset                    -30 to 30  -9.407    -9.055 to 8.41    8.736    ss_hot / ss_hot                                                                    mV   extracted stages
supply_current            <= 60      35.54     35.54             35.54    tt code 15 / tt code 15                                                            uA   extracted stages
duty_40mv                 45 to 55   49.76     49.8 to 49.9      49.93    ss_hot code 0 / ss_cold code 15                                                    %    extracted stages
duty_400mv                45 to 55   50.03     50.04 to 50.07    50.1     ff_hot code 0 / ss_hot code 15                                                     %    extracted stages
trimmed_gain              29 to 31   29.86     29.94 to 30.21    30.23    ss_hot temp=27 vdd=1.8 sample 1 / ss_hot temp=27 vdd=1.8 sample 2                  dB   extracted stages, model search
noise (stretch)           <= 150     82.76     94.45             113.9    ff_cold / ss_hot                                                                   uV   extracted stages
peaking_flat (stretch)    <= 1       3.202e-06 0.09931 to 0.1224 0.4097   ss_hot code 0 / ff_hot code 15                                                     dB   extracted stages
stage1_phase_margin       >= 45      96.47     103.5             114.6    ff_hot / ss_cold                                                                   deg  extracted stages
stage1_gain_margin        >= 10      13.24     13.89             14.76    ff_hot / ss_cold                                                                   dB   extracted stages
stage2_phase_margin       >= 45      101.7     106.2             113.1    ff_hot / ss_cold                                                                   deg  extracted stages
stage2_gain_margin        >= 10      12.48     12.88             13.41    ff_hot / ss_cold                                                                   dB   extracted stages
dcoc_phase_margin         >= 45      90.64     91                91.46    ff_hot / ss_cold                                                                   deg  extracted stages
bias_startup              <= 50      5.322     6.243             8.989    ff_cold / ss_cold                                                                  us   extracted stages
model_f_high              <= 15      3.398     4.068             4.861    ss_hot / ff_cold                                                                   %    model against extracted stages
logic_bench               <= 0       0         0                 0        tt / tt                                                                            ..   RTL in Icarus
logic_reset               <= 0       0         0                 0        tt / tt                                                                            ..   RTL in Icarus
flow_setup_slack          >= 0       78.01     78.01             78.01    tt / tt                                                                            ns   routed logic, both corners
flow_hold_slack           >= 0       0.2072    0.2072            0.2072   tt / tt                                                                            ns   routed logic, both corners
flow_derate               >= 5       5         5                 5        tt / tt                                                                            %    routed logic, both corners
flow_route_violations     <= 0       0         0                 0        tt / tt                                                                            ..   routed logic, both corners
stage1_loop_gain          1.2 to 1.8 1.323     1.479             1.554    ss_cold / ff_hot                                                                   ..   extracted stages
stage2_loop_gain          1.2 to 1.8 1.442     1.516             1.522    ss_cold / ff_hot                                                                   ..   extracted stages
stage_width_ratio         1.5 to 2.5 1.88      1.955 to 1.955    2.035    ff_hot code 15 / ss_cold code 0                                                    ..   extracted stages
trim_reach_low            <= 29      27.06     27.14 to 28.28    28.41    ss_hot temp=27 code 0 vdd=1.8 sample 4 / ff_cold temp=27 code 0 vdd=1.8 sample 1   dB   extracted stages
trim_reach_high           >= 31      32.01     32.15 to 33.31    33.49    ss_hot temp=27 code 15 vdd=1.8 sample 4 / ff_cold temp=27 code 15 vdd=1.8 sample 1 dB   extracted stages
gain_fast_cold_low_supply 26 to 34   29.12     ..                29.12    ff_cold vdd=1.62 / ff_cold vdd=1.62                                                dB   extracted stages, model search
gain_flat (stretch)       29 to 31   29.29     30.15             30.45    ss_cold / ff_hot                                                                   dB   extracted stages, model search
model_gain                <= 0.3     0.0038    0.009             0.0154   ff_cold / ss_hot                                                                   dB   model against extracted stages
input_pole_ratio          0.75 to 1  0.8843    0.8956            0.9106   ss_hot / ff_cold                                                                   ..   model against extracted stages
off_current               <= 1       0.0001145 0.0001473         0.009078 ss_cold code 15 / ff_hot code 15                                                   uA   extracted stages
wake_time                 <= 100     3         3 to 3            5        ff_cold code 0 sample 1 / ss_hot code 0 sample 1                                   us   extracted stages
supply_coupling           <= 100     8.434     8.434             27.94    tt / ss_hot                                                                        uV/V extracted stages
trim_accuracy             <= 0.25    0.0041    0.0083 to 0.2066  0.2308   ss_hot temp=27 vdd=1.8 sample 8 / ss_hot temp=27 vdd=1.8 sample 2                  dB   extracted stages, model search
========================= ========== ========= ================= ======== ================================================================================== ==== ==============================
