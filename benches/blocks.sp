Chala blocks: bias, cell gains and poles, loops and limiting for the model
* The model and trim benches put the corner's header and the cells ahead
* of this body, and set run_vdd and run_temp.

.include drive.spice
.include opened.spice
.include blocks_fixture.spice

.control
set num_threads = 1
save all

* transient start, then the operating point that ac uses
alterparam vdd = $run_vdd
alterparam trim_code = 8
reset
option temp = $run_temp
tran 20n 40u 0 40n
let last = length(v(vdd)) - 1
let tran_in_drop = v(vdd)[last] - (v(xdut.in_outp)[last] + v(xdut.in_outn)[last])/2
echo "tran_in_drop = $&tran_in_drop"
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
  quit 1
end

* load drops at code 8, each the cell's own tail times its load
let in_drop = v(vdd) - (v(xdut.in_outp) + v(xdut.in_outn))/2
let s1_drop1 = v(vdd) - (v(xdut.xstage1.s1_out1p) + v(xdut.xstage1.s1_out1n))/2
let s1_drop2 = v(vdd) - (v(xdut.xstage1.s1_out2p) + v(xdut.xstage1.s1_out2n))/2
let s1_drop3 = v(vdd) - (v(xdut.s1_outp) + v(xdut.s1_outn))/2
let s2_drop1 = v(vdd) - (v(xdut.xstage2.s2_out1p) + v(xdut.xstage2.s2_out1n))/2
let s2_drop2 = v(vdd) - (v(xdut.xstage2.s2_out2p) + v(xdut.xstage2.s2_out2n))/2
let s2_drop3 = v(vdd) - (v(outp) + v(outn))/2
echo "in_drop_8 = $&in_drop"
echo "s1_drop1 = $&s1_drop1"
echo "s1_drop2 = $&s1_drop2"
echo "s1_drop3 = $&s1_drop3"
echo "s2_drop1 = $&s2_drop1"
echo "s2_drop2 = $&s2_drop2"
echo "s2_drop3 = $&s2_drop3"

* A: the input driven, every loop closed
ac dec 40 100 100meg
wrdata ac_input.txt v(src_p)-v(src_n) v(xdut.xinput.gp)-v(xdut.xinput.gn) v(xdut.in_outp)-v(xdut.in_outn) v(xdut.xstage1.s1_out1p)-v(xdut.xstage1.s1_out1n) v(xdut.xstage1.s1_out2p)-v(xdut.xstage1.s1_out2n) v(xdut.s1_outp)-v(xdut.s1_outn) v(s1_fbp)-v(s1_fbn) v(xdut.xstage2.s2_out1p)-v(xdut.xstage2.s2_out1n) v(xdut.xstage2.s2_out2p)-v(xdut.xstage2.s2_out2n) v(outp)-v(outn) v(s2_fbp)-v(s2_fbn) v(xdut.xdcoc.fp)-v(xdut.xdcoc.fn) v(dc_senp)-v(dc_senn)

* B, C, D: one loop injected at a time, the input quiet
alter @vsource_p[acmag] = 0
alter @vsource_n[acmag] = 0
alter @vstage1_p[acmag] = 0.5
alter @vstage1_n[acmag] = 0.5
alter @vstage1_n[acphase] = 180
ac dec 40 100 100meg
wrdata ac_stage1.txt v(src_p)-v(src_n) v(xdut.xinput.gp)-v(xdut.xinput.gn) v(xdut.in_outp)-v(xdut.in_outn) v(xdut.xstage1.s1_out1p)-v(xdut.xstage1.s1_out1n) v(xdut.xstage1.s1_out2p)-v(xdut.xstage1.s1_out2n) v(xdut.s1_outp)-v(xdut.s1_outn) v(s1_fbp)-v(s1_fbn) v(xdut.xstage2.s2_out1p)-v(xdut.xstage2.s2_out1n) v(xdut.xstage2.s2_out2p)-v(xdut.xstage2.s2_out2n) v(outp)-v(outn) v(s2_fbp)-v(s2_fbn) v(xdut.xdcoc.fp)-v(xdut.xdcoc.fn) v(dc_senp)-v(dc_senn)
alter @vstage1_p[acmag] = 0
alter @vstage1_n[acmag] = 0

alter @vstage2_p[acmag] = 0.5
alter @vstage2_n[acmag] = 0.5
alter @vstage2_n[acphase] = 180
ac dec 40 100 100meg
wrdata ac_stage2.txt v(src_p)-v(src_n) v(xdut.xinput.gp)-v(xdut.xinput.gn) v(xdut.in_outp)-v(xdut.in_outn) v(xdut.xstage1.s1_out1p)-v(xdut.xstage1.s1_out1n) v(xdut.xstage1.s1_out2p)-v(xdut.xstage1.s1_out2n) v(xdut.s1_outp)-v(xdut.s1_outn) v(s1_fbp)-v(s1_fbn) v(xdut.xstage2.s2_out1p)-v(xdut.xstage2.s2_out1n) v(xdut.xstage2.s2_out2p)-v(xdut.xstage2.s2_out2n) v(outp)-v(outn) v(s2_fbp)-v(s2_fbn) v(xdut.xdcoc.fp)-v(xdut.xdcoc.fn) v(dc_senp)-v(dc_senn)
alter @vstage2_p[acmag] = 0
alter @vstage2_n[acmag] = 0

alter @voffset_p[acmag] = 0.5
alter @voffset_n[acmag] = 0.5
alter @voffset_n[acphase] = 180
ac dec 40 100 100meg
wrdata ac_offset.txt v(src_p)-v(src_n) v(xdut.xinput.gp)-v(xdut.xinput.gn) v(xdut.in_outp)-v(xdut.in_outn) v(xdut.xstage1.s1_out1p)-v(xdut.xstage1.s1_out1n) v(xdut.xstage1.s1_out2p)-v(xdut.xstage1.s1_out2n) v(xdut.s1_outp)-v(xdut.s1_outn) v(s1_fbp)-v(s1_fbn) v(xdut.xstage2.s2_out1p)-v(xdut.xstage2.s2_out1n) v(xdut.xstage2.s2_out2p)-v(xdut.xstage2.s2_out2n) v(outp)-v(outn) v(s2_fbp)-v(s2_fbn) v(xdut.xdcoc.fp)-v(xdut.xdcoc.fn) v(dc_senp)-v(dc_senn)

* the chain at both ends of the trim and at each single-leg code, at 450 kHz
* (reset restores every source's ac settings and the deck's temperature,
* and keeps the sample's mismatch)
foreach code 0 1 2 4 8 15
  alterparam trim_code = $code
  reset
  option temp = $run_temp
  op
  let in_drop = v(vdd) - (v(xdut.in_outp) + v(xdut.in_outn))/2
  echo "code_drop_$code = $&in_drop"
  ac lin 1 450k 450k
  wrdata ac_code{$code}.txt v(src_p)-v(src_n) v(outp)-v(outn)
end

* the chain at code 8 at two frequencies that no fit uses
alterparam trim_code = 8
reset
option temp = $run_temp
op
ac lin 1 150k 150k
wrdata ac_check_150k.txt v(src_p)-v(src_n) v(outp)-v(outn)
ac lin 1 1.5meg 1.5meg
wrdata ac_check_1500k.txt v(src_p)-v(src_n) v(outp)-v(outn)

* limited swing: a 0.4 V differential tone at code 8
alterparam tone = 0.4
reset
option temp = $run_temp
tran 5n 60u 0 10n
linearize v(outp) v(outn)
wrdata tran_large.txt v(outp)-v(outn)
.endc
.end
