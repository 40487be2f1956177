.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run signoff/chala_macro.toml`` of 2026-12-23, the assembled macro extracted flat.

========= ======== ======== ==================== ======= ============================== ==== ===============
Row       Limit    Min      Typ (tt)             Max     Where min / max                Unit Source
========= ======== ======== ==================== ======= ============================== ==== ===============
f_high    >= 2     3.207    4.121 to 4.13        5.058   ss_hot code 0 / ff_hot code 15 MHz  extracted macro
peaking   <= 3     0.009532 0.009532 to 0.009978 0.09915 tt code 15 / ff_hot code 15    dB   extracted macro
function  <= 0     0        0 to 0               0       tt code 0 / tt code 0          ..   extracted macro
duty_40mv 45 to 55 49.76    49.81 to 49.9        49.9    ss_hot code 0 / tt code 15     %    extracted macro
========= ======== ======== ==================== ======= ============================== ==== ===============
