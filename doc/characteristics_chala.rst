.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run signoff/chala.toml`` of 2026-12-22, with both stages extracted.

========================= ========== ======== ================= ====== ================================================================================== ==== ==============================
Row                       Limit      Min      Typ (tt)          Max    Where min / max                                                                    Unit Source
========================= ========== ======== ================= ====== ================================================================================== ==== ==============================
function_typical          <= 0       0        0 to 0            0      tt code 0 / tt code 0                                                              ..   extracted stages
function                  <= 0       0        0 to 0            0      tt code 0 / tt code 0                                                              ..   extracted stages
gain                      26 to 34   28.17    30.07             31.64  ss_cold / ff_hot                                                                   dB   extracted stages, model search
f_low                     10 to 100  29.17    39.88 to 40.16    54.27  ss_cold code 15 / ff_hot code 0                                                    kHz  extracted stages
f_high                    >= 2       3.248    4.204 to 4.212    5.376  ss_hot code 0 / ff_cold code 15                                                    MHz  extracted stages
peaking                   <= 3       1.89e-05 0.08765 to 0.1077 0.4186 ss_cold code 15 / ff_hot code 15                                                   dB   extracted stages
offset                    -30 to 30  -6.988   -6.543 to 8.004   8.511  ff_hot / ff_hot                                                                    mV   extracted stages
supply_current            <= 60      35.63    35.63             35.63  tt code 15 / tt code 15                                                            uA   extracted stages
duty_40mv                 45 to 55   49.78    49.81 to 49.92    49.96  ff_hot code 0 / ss_cold code 15                                                    %    extracted stages
duty_400mv                45 to 55   50.03    50.05 to 50.08    50.1   ff_hot code 0 / ss_hot code 15                                                     %    extracted stages
trimmed_gain              29 to 31   29.81    29.91 to 30.13    30.21  ss_hot temp=27 vdd=1.8 sample 6 / ff_cold temp=27 vdd=1.8 sample 3                 dB   extracted stages, model search
noise (stretch)           <= 150     80.21    90.01             107.7  ff_cold / ss_hot                                                                   uV   extracted stages
peaking_flat (stretch)    <= 1       1.89e-05 0.08765 to 0.1077 0.4186 ss_cold code 15 / ff_hot code 15                                                   dB   extracted stages
stage1_phase_margin       >= 45      91.86    101.6             116.5  ff_hot / ss_cold                                                                   deg  extracted stages
stage1_gain_margin        >= 10      12.98    13.9              15.06  ff_hot / ss_cold                                                                   dB   extracted stages
stage2_phase_margin       >= 45      100.2    108.6             120.3  ff_hot / ss_cold                                                                   deg  extracted stages
stage2_gain_margin        >= 10      12.35    13.1              14.02  ff_hot / ss_cold                                                                   dB   extracted stages
dcoc_phase_margin         >= 45      90.54    91.3              92.27  ff_hot / ss_cold                                                                   deg  extracted stages
bias_startup              <= 50      5.304    6.175             9.35   ff_cold / ss_cold                                                                  us   extracted stages
model_f_high              <= 15      2.153    2.783             3.578  ss_hot / ff_cold                                                                   %    model against extracted stages
logic_bench               <= 0       0        0                 0      tt / tt                                                                            ..   RTL in Icarus
logic_reset               <= 0       0        0                 0      tt / tt                                                                            ..   RTL in Icarus
flow_setup_slack          >= 0       78.01    78.01             78.01  tt / tt                                                                            ns   routed logic, both corners
flow_hold_slack           >= 0       0.2072   0.2072            0.2072 tt / tt                                                                            ns   routed logic, both corners
flow_derate               >= 5       5        5                 5      tt / tt                                                                            %    routed logic, both corners
flow_route_violations     <= 0       0        0                 0      tt / tt                                                                            ..   routed logic, both corners
stage1_loop_gain          1.2 to 1.8 1.288    1.512             1.64   ss_cold / ff_hot                                                                   ..   extracted stages
stage2_loop_gain          1.2 to 1.8 1.346    1.492             1.551  ss_cold / ff_hot                                                                   ..   extracted stages
stage_width_ratio         1.5 to 2.5 1.917    1.977 to 1.977    2.041  ff_hot code 15 / ss_cold code 0                                                    ..   extracted stages
trim_reach_low            <= 29      26.9     26.96 to 28.12    28.2   ss_hot temp=27 code 0 vdd=1.8 sample 2 / ff_cold temp=27 code 0 vdd=1.8 sample 1   dB   extracted stages
trim_reach_high           >= 31      31.76    31.88 to 33.07    33.19  ss_hot temp=27 code 15 vdd=1.8 sample 2 / ff_cold temp=27 code 15 vdd=1.8 sample 1 dB   extracted stages
gain_fast_cold_low_supply 26 to 34   28.27    ..                28.27  ff_cold vdd=1.62 / ff_cold vdd=1.62                                                dB   extracted stages, model search
model_gain                <= 0.3     0.0904   0.1077            0.1248 ss_cold / ff_hot                                                                   dB   model against extracted stages
input_pole_ratio          0.75 to 1  0.9042   0.91              0.9186 ss_hot / ff_cold                                                                   ..   model against extracted stages
========================= ========== ======== ================= ====== ================================================================================== ==== ==============================
