* Chala gain stage 2, three NMOS cells in a third-order loop
.subckt chala_stage2 vdd vss inp inn outp outn fbp fbn vbn vbc

* Pole caps float between the two outputs, so each counts twice in the
* differential pole. Each is split in two with its plates swapped.
* Every device is written as drawn: each pair side is two units of its
* common-centroid array, and the tails and cascodes are made of the bias
* diode's own unit, so that schematic and layout carry the same currents.
* Cell pairs in isolated p-wells on their sources, the feedback pair on
* vss, as in stage 1.

* cell 1
XS2M1PA s2_out1n inp s2_src1 s2_src1 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ two units a side, 2 uA, body on the common source
XS2M1PB s2_out1n inp s2_src1 s2_src1 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XS2M1NA s2_out1p inn s2_src1 s2_src1 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ two units a side, 2 uA, body on the common source
XS2M1NB s2_out1p inn s2_src1 s2_src1 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XS2K1A s2_src1 vbc s2_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XS2K1B s2_src1 vbc s2_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2K1C s2_src1 vbc s2_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2K1D s2_src1 vbc s2_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T1A s2_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four 1 uA units, as in the bias diode
XS2T1B s2_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T1C s2_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T1D s2_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2R1PA vdd s2_mid1p vss sky130_fd_pr__res_high_po_0p35 l=23.05 $ 47.5 kohm in two strips, stage gain 12 dB with the pairs' bodies on their sources
XS2R1PB s2_mid1p s2_out1p vss sky130_fd_pr__res_high_po_0p35 l=23.05
XS2R1NA vdd s2_mid1n vss sky130_fd_pr__res_high_po_0p35 l=23.05 $ 47.5 kohm in two strips, stage gain 12 dB with the pairs' bodies on their sources
XS2R1NB s2_mid1n s2_out1n vss sky130_fd_pr__res_high_po_0p35 l=23.05
XS2C1A s2_out1p s2_out1n sky130_fd_pr__cap_mim_m3_1 W=5.41 L=5.41 $ 8 MHz pole, with the cell 2 gates and wiring
XS2C1B s2_out1n s2_out1p sky130_fd_pr__cap_mim_m3_1 W=5.41 L=5.41 $ second half, plates swapped

* cell 2
XS2M2PA s2_out2n s2_out1p s2_src2 s2_src2 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ two units a side, 2 uA, body on the common source
XS2M2PB s2_out2n s2_out1p s2_src2 s2_src2 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XS2M2NA s2_out2p s2_out1n s2_src2 s2_src2 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ two units a side, 2 uA, body on the common source
XS2M2NB s2_out2p s2_out1n s2_src2 s2_src2 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XS2K2A s2_src2 vbc s2_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XS2K2B s2_src2 vbc s2_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2K2C s2_src2 vbc s2_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2K2D s2_src2 vbc s2_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T2A s2_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four 1 uA units, as in the bias diode
XS2T2B s2_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T2C s2_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T2D s2_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2R2PA vdd s2_mid2p vss sky130_fd_pr__res_high_po_0p35 l=23.05 $ 47.5 kohm in two strips, stage gain 12 dB with the pairs' bodies on their sources
XS2R2PB s2_mid2p s2_out2p vss sky130_fd_pr__res_high_po_0p35 l=23.05
XS2R2NA vdd s2_mid2n vss sky130_fd_pr__res_high_po_0p35 l=23.05 $ 47.5 kohm in two strips, stage gain 12 dB with the pairs' bodies on their sources
XS2R2NB s2_mid2n s2_out2n vss sky130_fd_pr__res_high_po_0p35 l=23.05
XS2C2A s2_out2p s2_out2n sky130_fd_pr__cap_mim_m3_1 W=5.50 L=5.50 $ 8 MHz pole, with the cell 3 gates and wiring
XS2C2B s2_out2n s2_out2p sky130_fd_pr__cap_mim_m3_1 W=5.50 L=5.50 $ second half, plates swapped

* cell 3
XS2M3PA outn s2_out2p s2_src3 s2_src3 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ two units a side, 2 uA, body on the common source
XS2M3PB outn s2_out2p s2_src3 s2_src3 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XS2M3NA outp s2_out2n s2_src3 s2_src3 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ two units a side, 2 uA, body on the common source
XS2M3NB outp s2_out2n s2_src3 s2_src3 sky130_fd_pr__nfet_01v8 W=9.35 L=1 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XS2K3A s2_src3 vbc s2_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XS2K3B s2_src3 vbc s2_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2K3C s2_src3 vbc s2_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2K3D s2_src3 vbc s2_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T3A s2_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four 1 uA units, as in the bias diode
XS2T3B s2_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T3C s2_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2T3D s2_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2R3PA vdd s2_mid3p vss sky130_fd_pr__res_high_po_0p35 l=23.05 $ 47.5 kohm in two strips, stage gain 12 dB with the pairs' bodies on their sources
XS2R3PB s2_mid3p outp vss sky130_fd_pr__res_high_po_0p35 l=23.05
XS2R3NA vdd s2_mid3n vss sky130_fd_pr__res_high_po_0p35 l=23.05 $ 47.5 kohm in two strips, stage gain 12 dB with the pairs' bodies on their sources
XS2R3NB s2_mid3n outn vss sky130_fd_pr__res_high_po_0p35 l=23.05
XS2C3A outp outn sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 $ 8 MHz pole, with the output and DCOC load
XS2C3B outn outp sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 $ second half, plates swapped

* feedback pair into the cell 1 loads
* At L=1 this pair's gm/ID moved 18 % more than the cells' between ss_cold
* and ff_hot. At L=2 and the cells' current density it follows them.
* Its tail mirror is two L=4 devices in series, because a single L=4 device narrow
* enough for this current falls up to 8 percent short of 8 um per uA over the corners.
XS2FPA s2_out1p fbp s2_srcf vss sky130_fd_pr__nfet_01v8 W=2.54 L=2 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ two units a side, 0.27 uA, body on vss
XS2FPB s2_out1p fbp s2_srcf vss sky130_fd_pr__nfet_01v8 W=2.54 L=2 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
XS2FNA s2_out1n fbn s2_srcf vss sky130_fd_pr__nfet_01v8 W=2.54 L=2 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ two units a side, 0.27 uA, body on vss
XS2FNB s2_out1n fbn s2_srcf vss sky130_fd_pr__nfet_01v8 W=2.54 L=2 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
XS2KF s2_srcf vbc s2_tailf vss sky130_fd_pr__nfet_01v8 W=8.79 L=1 ad=2.5491 as=2.5491 pd=18.16 ps=18.16 $ cascode, same W as the mirror
XS2TFA s2_tailf vbn s2_stackf vss sky130_fd_pr__nfet_01v8 W=8.79 L=4 ad=2.5491 as=2.5491 pd=18.16 ps=18.16 $ 0.55 uA tail, loop gain 1.47
XS2TFB s2_stackf vbn vss vss sky130_fd_pr__nfet_01v8 W=8.79 L=4 ad=2.5491 as=2.5491 pd=18.16 ps=18.16 $ lower half of the stacked mirror
.ends chala_stage2
