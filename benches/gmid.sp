Chala gmid: inversion level of the bias unit and of each cell pair
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vsource_p src_p 0 0
Vsource_n src_n 0 0

.control
save vdd xdut.s1_outp xdut.xbias.degen
save @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xstage1.xs1m3na.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xstage1.xs1m3na.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xstage2.xs2m3na.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xstage2.xs2m3na.msky130_fd_pr__nfet_01v8[id]
op

* multiplier unit, R_b from the drop over the eight copies' shared source
let unit_gm = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[gm]
let unit_id = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let bias_unit_gm_id = unit_gm/unit_id
let bias_unit_gm_rb = unit_gm*v(xdut.xbias.degen)/unit_id
let bias_unit_ua = unit_id*1e6
echo "bias_unit_ua = $&bias_unit_ua"
echo "bias_unit_gm_id = $&bias_unit_gm_id"
echo "bias_unit_gm_rb = $&bias_unit_gm_rb"

* cell pairs
let input_gm_id = @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[id]
let stage2_cell_gm_id = @m.xdut.xstage2.xs2m3na.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xstage2.xs2m3na.msky130_fd_pr__nfet_01v8[id]
echo "input_gm_id = $&input_gm_id"
echo "stage2_cell_gm_id = $&stage2_cell_gm_id"

* stage 1's last cell, one unit of its pair, and the load it drives (design review R3)
let cell_gm = @m.xdut.xstage1.xs1m3na.msky130_fd_pr__nfet_01v8[gm]
let cell_id = @m.xdut.xstage1.xs1m3na.msky130_fd_pr__nfet_01v8[id]
let stage1_cell_gm_id = cell_gm/cell_id
let stage1_cell_gm_r = cell_gm*(v(vdd) - v(xdut.s1_outp))/cell_id
echo "stage1_cell_gm_id = $&stage1_cell_gm_id"
echo "stage1_cell_gm_r = $&stage1_cell_gm_r"
.endc
.end
