.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run`` of each stage's configuration, 2026-12-23.

============= ============ ===== ======== ===== ================ ==== ===============
Row           Limit        Min   Typ (tt) Max   Where min / max  Unit Source
============= ============ ===== ======== ===== ================ ==== ===============
stage1_gain   12.5 to 13.5 12.87 13.07    13.23 ss_cold / ff_hot dB   extracted stage
stage1_f_high >= 3.2       4.058 4.987    6.062 ss_cold / ff_hot MHz  extracted stage
stage2_gain   11.5 to 12.5 11.71 12.09    12.38 ss_cold / ff_hot dB   extracted stage
stage2_f_high >= 6.4       8.215 9.687    11.31 ss_cold / ff_hot MHz  extracted stage
============= ============ ===== ======== ===== ================ ==== ===============
