.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run`` of each stage's configuration, 2026-12-22.

============= ============ ===== ======== ===== ================ ==== ===============
Row           Limit        Min   Typ (tt) Max   Where min / max  Unit Source
============= ============ ===== ======== ===== ================ ==== ===============
stage1_gain   12.5 to 13.5 12.17 12.8     13.31 ss_cold / ff_hot dB   extracted stage
stage1_f_high >= 3.2       3.954 4.965    6.161 ss_cold / ff_hot MHz  extracted stage
stage2_gain   11.5 to 12.5 10.87 11.64    12.28 ss_cold / ff_hot dB   extracted stage
stage2_f_high >= 6.4       8.028 9.756    11.73 ss_cold / ff_hot MHz  extracted stage
============= ============ ===== ======== ===== ================ ==== ===============
