* Chala gain stage 2, three NMOS cells in a third-order loop
.subckt chala_stage2 vdd vss inp inn outp outn fbp fbn vbn vbc

* Pole caps float between the two outputs, so each counts twice in the
* differential pole. Each is split in two with its plates swapped.

* cell 1
XS2M1P s2_out1n inp s2_src1 vss sky130_fd_pr__nfet_01v8 W=18.7 L=1 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ gm/ID 24 at 2 uA
XS2M1N s2_out1p inn s2_src1 vss sky130_fd_pr__nfet_01v8 W=18.7 L=1 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ gm/ID 24 at 2 uA
XS2K1 s2_src1 vbc s2_tail1 vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, same W as the mirror
XS2T1 s2_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 uA tail, 8 um per uA
XS2R1P vdd s2_out1p vss sky130_fd_pr__res_high_po_0p35 l=43.4 $ 44 kohm, cell gain 2.12 at gm/ID 24
XS2R1N vdd s2_out1n vss sky130_fd_pr__res_high_po_0p35 l=43.4 $ 44 kohm, cell gain 2.12 at gm/ID 24
XS2C1A s2_out1p s2_out1n sky130_fd_pr__cap_mim_m3_1 W=6.25 L=6.25 $ 8 MHz pole, with the cell 2 gates and wiring
XS2C1B s2_out1n s2_out1p sky130_fd_pr__cap_mim_m3_1 W=6.25 L=6.25 $ second half, plates swapped

* cell 2
XS2M2P s2_out2n s2_out1p s2_src2 vss sky130_fd_pr__nfet_01v8 W=18.7 L=1 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ gm/ID 24 at 2 uA
XS2M2N s2_out2p s2_out1n s2_src2 vss sky130_fd_pr__nfet_01v8 W=18.7 L=1 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ gm/ID 24 at 2 uA
XS2K2 s2_src2 vbc s2_tail2 vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, same W as the mirror
XS2T2 s2_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 uA tail, 8 um per uA
XS2R2P vdd s2_out2p vss sky130_fd_pr__res_high_po_0p35 l=43.4 $ 44 kohm, cell gain 2.12 at gm/ID 24
XS2R2N vdd s2_out2n vss sky130_fd_pr__res_high_po_0p35 l=43.4 $ 44 kohm, cell gain 2.12 at gm/ID 24
XS2C2A s2_out2p s2_out2n sky130_fd_pr__cap_mim_m3_1 W=6.35 L=6.35 $ 8 MHz pole, with the cell 3 gates and wiring
XS2C2B s2_out2n s2_out2p sky130_fd_pr__cap_mim_m3_1 W=6.35 L=6.35 $ second half, plates swapped

* cell 3
XS2M3P outn s2_out2p s2_src3 vss sky130_fd_pr__nfet_01v8 W=18.7 L=1 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ gm/ID 24 at 2 uA
XS2M3N outp s2_out2n s2_src3 vss sky130_fd_pr__nfet_01v8 W=18.7 L=1 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ gm/ID 24 at 2 uA
XS2K3 s2_src3 vbc s2_tail3 vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, same W as the mirror
XS2T3 s2_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 uA tail, 8 um per uA
XS2R3P vdd outp vss sky130_fd_pr__res_high_po_0p35 l=43.4 $ 44 kohm, cell gain 2.12 at gm/ID 24
XS2R3N vdd outn vss sky130_fd_pr__res_high_po_0p35 l=43.4 $ 44 kohm, cell gain 2.12 at gm/ID 24
XS2C3A outp outn sky130_fd_pr__cap_mim_m3_1 W=3.65 L=3.65 $ 8 MHz pole, with the output and DCOC load
XS2C3B outn outp sky130_fd_pr__cap_mim_m3_1 W=3.65 L=3.65 $ second half, plates swapped

* feedback pair into the cell 1 loads
* Its tail mirror is two L=4 devices in series, because a single L=4 device narrow
* enough for this current falls up to 8 percent short of 8 um per uA over the corners.
XS2FP s2_out1p fbp s2_srcf vss sky130_fd_pr__nfet_01v8 W=3.4 L=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ gm/ID 24 at 0.3 uA
XS2FN s2_out1n fbn s2_srcf vss sky130_fd_pr__nfet_01v8 W=3.4 L=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ gm/ID 24 at 0.3 uA
XS2KF s2_srcf vbc s2_tailf vss sky130_fd_pr__nfet_01v8 W=9.7 L=1 ad=2.813 as=2.813 pd=19.98 ps=19.98 $ cascode, same W as the mirror
XS2TFA s2_tailf vbn s2_stackf vss sky130_fd_pr__nfet_01v8 W=9.7 L=4 ad=2.813 as=2.813 pd=19.98 ps=19.98 $ 0.6 uA tail, loop gain 1.4
XS2TFB s2_stackf vbn vss vss sky130_fd_pr__nfet_01v8 W=9.7 L=4 ad=2.813 as=2.813 pd=19.98 ps=19.98 $ lower half of the stacked mirror
.ends chala_stage2
