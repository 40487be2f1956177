* Chala gain stage 1, three NMOS cells in a third-order loop
.subckt chala_stage1 vdd vss inp inn outp outn fbp fbn vbn vbc

* Pole caps float between the two outputs, so each counts twice in the
* differential pole. Each is split in two with its plates swapped.
* Every device is written as drawn: each pair side is two units of its
* common-centroid array, and the tails and cascodes are made of the bias
* diode's own unit, so that schematic and layout carry the same currents.
* Each cell pair sits in its own isolated p-well tied to its common source.
* The pairs then see no body effect, which the bias unit does not see
* either, and their gm*R holds over temperature. The feedback pair keeps
* its body on vss: its body effect grows when hot and cuts the stage gain
* where the cells would raise it.

* cell 1
XS1M1PA s1_out1n inp s1_src1 s1_src1 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units a side, 1.5 uA, body on the common source
XS1M1PB s1_out1n inp s1_src1 s1_src1 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1M1NA s1_out1p inn s1_src1 s1_src1 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units a side, 1.5 uA, body on the common source
XS1M1NB s1_out1p inn s1_src1 s1_src1 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1K1A s1_src1 vbc s1_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XS1K1B s1_src1 vbc s1_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1K1C s1_src1 vbc s1_tail1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1T1A s1_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three 1 uA units, as in the bias diode
XS1T1B s1_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1T1C s1_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1R1PA vdd s1_mid1p vss sky130_fd_pr__res_high_po_0p35 l=31.75 $ 65 kohm in two strips, stage gain 13 dB with the pairs' bodies on their sources
XS1R1PB s1_mid1p s1_out1p vss sky130_fd_pr__res_high_po_0p35 l=31.75
XS1R1NA vdd s1_mid1n vss sky130_fd_pr__res_high_po_0p35 l=31.75 $ 65 kohm in two strips, stage gain 13 dB with the pairs' bodies on their sources
XS1R1NB s1_mid1n s1_out1n vss sky130_fd_pr__res_high_po_0p35 l=31.75
XS1C1A s1_out1p s1_out1n sky130_fd_pr__cap_mim_m3_1 W=7.53 L=7.53 $ 4 MHz pole, with the cell 2 gates and wiring
XS1C1B s1_out1n s1_out1p sky130_fd_pr__cap_mim_m3_1 W=7.53 L=7.53 $ second half, plates swapped

* cell 2
XS1M2PA s1_out2n s1_out1p s1_src2 s1_src2 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units a side, 1.5 uA, body on the common source
XS1M2PB s1_out2n s1_out1p s1_src2 s1_src2 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1M2NA s1_out2p s1_out1n s1_src2 s1_src2 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units a side, 1.5 uA, body on the common source
XS1M2NB s1_out2p s1_out1n s1_src2 s1_src2 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1K2A s1_src2 vbc s1_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XS1K2B s1_src2 vbc s1_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1K2C s1_src2 vbc s1_tail2 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1T2A s1_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three 1 uA units, as in the bias diode
XS1T2B s1_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1T2C s1_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1R2PA vdd s1_mid2p vss sky130_fd_pr__res_high_po_0p35 l=31.75 $ 65 kohm in two strips, stage gain 13 dB with the pairs' bodies on their sources
XS1R2PB s1_mid2p s1_out2p vss sky130_fd_pr__res_high_po_0p35 l=31.75
XS1R2NA vdd s1_mid2n vss sky130_fd_pr__res_high_po_0p35 l=31.75 $ 65 kohm in two strips, stage gain 13 dB with the pairs' bodies on their sources
XS1R2NB s1_mid2n s1_out2n vss sky130_fd_pr__res_high_po_0p35 l=31.75
XS1C2A s1_out2p s1_out2n sky130_fd_pr__cap_mim_m3_1 W=7.58 L=7.58 $ 4 MHz pole, with the cell 3 gates and wiring
XS1C2B s1_out2n s1_out2p sky130_fd_pr__cap_mim_m3_1 W=7.58 L=7.58 $ second half, plates swapped

* cell 3
XS1M3PA outn s1_out2p s1_src3 s1_src3 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units a side, 1.5 uA, body on the common source
XS1M3PB outn s1_out2p s1_src3 s1_src3 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1M3NA outp s1_out2n s1_src3 s1_src3 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units a side, 1.5 uA, body on the common source
XS1M3NB outp s1_out2n s1_src3 s1_src3 sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1K3A s1_src3 vbc s1_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XS1K3B s1_src3 vbc s1_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1K3C s1_src3 vbc s1_tail3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1T3A s1_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three 1 uA units, as in the bias diode
XS1T3B s1_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1T3C s1_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1R3PA vdd s1_mid3p vss sky130_fd_pr__res_high_po_0p35 l=31.75 $ 65 kohm in two strips, stage gain 13 dB with the pairs' bodies on their sources
XS1R3PB s1_mid3p outp vss sky130_fd_pr__res_high_po_0p35 l=31.75
XS1R3NA vdd s1_mid3n vss sky130_fd_pr__res_high_po_0p35 l=31.75 $ 65 kohm in two strips, stage gain 13 dB with the pairs' bodies on their sources
XS1R3NB s1_mid3n outn vss sky130_fd_pr__res_high_po_0p35 l=31.75
XS1C3A outp outn sky130_fd_pr__cap_mim_m3_1 W=6.90 L=6.90 $ 4 MHz pole, with the stage 2 gates and wiring
XS1C3B outn outp sky130_fd_pr__cap_mim_m3_1 W=6.90 L=6.90 $ second half, plates swapped

* feedback pair into the cell 1 loads
* At L=1 this pair's gm/ID moved 18 % more than the cells' between ss_cold
* and ff_hot. At L=2 and the cells' current density it follows them.
* Its tail mirror is two L=4 devices in series, because a single L=4 device narrow
* enough for this current falls 8 to 21 percent short of 8 um per uA over the corners.
XS1FPA s1_out1p fbp s1_srcf vss sky130_fd_pr__nfet_01v8 W=1.71 L=2 ad=0.4959 as=0.4959 pd=4 ps=4 $ two units a side, 0.18 uA, body on vss
XS1FPB s1_out1p fbp s1_srcf vss sky130_fd_pr__nfet_01v8 W=1.71 L=2 ad=0.4959 as=0.4959 pd=4 ps=4
XS1FNA s1_out1n fbn s1_srcf vss sky130_fd_pr__nfet_01v8 W=1.71 L=2 ad=0.4959 as=0.4959 pd=4 ps=4 $ two units a side, 0.18 uA, body on vss
XS1FNB s1_out1n fbn s1_srcf vss sky130_fd_pr__nfet_01v8 W=1.71 L=2 ad=0.4959 as=0.4959 pd=4 ps=4
XS1KF s1_srcf vbc s1_tailf vss sky130_fd_pr__nfet_01v8 W=5.94 L=1 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 $ cascode, same W as the mirror
XS1TFA s1_tailf vbn s1_stackf vss sky130_fd_pr__nfet_01v8 W=5.94 L=4 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 $ 0.37 uA tail, loop gain 1.48
XS1TFB s1_stackf vbn vss vss sky130_fd_pr__nfet_01v8 W=5.94 L=4 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 $ lower half of the stacked mirror
.ends chala_stage1
