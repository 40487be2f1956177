* Chala input cell, AC-coupled NMOS pair with trimmed tail
.subckt chala_input vdd vss inp inn outp outn vbn vbc vcmi trim3 trim2 trim1 trim0

* input high-pass, 10 pF and 1 Mohm per side
* The c1 (bottom) plates face the driven inputs to keep their parasitic off the gates.
XCP1 gp inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2.0 pF tile, five per side
XCP2 gp inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCP3 gp inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCP4 gp inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCP5 gp inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCN1 gn inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCN2 gn inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCN3 gn inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCN4 gn inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCN5 gn inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRP1 gp gp1 vss sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm segment, ten per side
XRP2 gp1 gp2 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP3 gp2 gp3 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP4 gp3 gp4 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP5 gp4 gp5 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP6 gp5 gp6 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP7 gp6 gp7 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP8 gp7 gp8 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP9 gp8 gp9 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRP10 gp9 vcmi vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN1 gn gn1 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN2 gn1 gn2 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN3 gn2 gn3 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN4 gn3 gn4 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN5 gn4 gn5 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN6 gn5 gn6 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN7 gn6 gn7 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN8 gn7 gn8 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN9 gn8 gn9 vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN10 gn9 vcmi vss sky130_fd_pr__res_high_po_0p35 l=99.5

* pair
* The pair's body is on its tail, in an isolated p-well like the stages'
* cell pairs, so that its gain follows the bias over temperature.
* Each side is two units of its common-centroid array, as drawn. The first
* unit keeps the name XM1 that the gmid bench reads.
XM1 outn gp tail tail sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ two units a side, 2 uA
XM1B outn gp tail tail sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM2 outp gn tail tail sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ two units a side, 2 uA
XM2B outp gn tail tail sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* loads and pole capacitors
* Each load is two strips in series, drawn interdigitated. The strips are
* 19.97 um, so that with the second contact head the load keeps the
* 41.7 kohm of the single 40.9 um strip at tt.
XRL1A vdd midp vss sky130_fd_pr__res_high_po_0p35 l=19.97 $ 42 kohm, centres the trim range on the stages' gains
XRL1B midp outp vss sky130_fd_pr__res_high_po_0p35 l=19.97
XRL2A vdd midn vss sky130_fd_pr__res_high_po_0p35 l=19.97 $ 42 kohm, centres the trim range on the stages' gains
XRL2B midn outn vss sky130_fd_pr__res_high_po_0p35 l=19.97
* The pole capacitors are 20.5 um, under the 21.9 um tile of the schematic
* design, because the drawn cell adds about 86 fF on each output (mostly
* the tiles' own fringe to their bottom plates, and the straps) and the
* macro's top-level wiring, to the offset loop and stage 1, about 60 fF.
XCL1 outp vss sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5 $ brings each output to 1.11 pF with its wiring, pole at 3.4 MHz
XCL2 outn vss sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5

* base tail leg, 0.70 of nominal
XMTB lob vbn vss vss sky130_fd_pr__nfet_01v8 W=22.1 L=4 ad=6.409 as=6.409 pd=44.78 ps=44.78 $ 2.80 uA, 1% under the W rule for the wide-device excess
XMCB tail vbc lob vss sky130_fd_pr__nfet_01v8 W=22.1 L=1 ad=6.409 as=6.409 pd=44.78 ps=44.78

* trim legs, 0.04 0.08 0.16 0.32 of nominal
* Legs below 8 um are widened beyond W/8 um per uA because narrow L=4 mirrors
* carry up to 25% less current than the rule gives.
XMT0 lo0 vbn vss vss sky130_fd_pr__nfet_01v8 W=1.64 L=4 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ 0.16 uA, trim0
XMC0 hi0 vbc lo0 vss sky130_fd_pr__nfet_01v8 W=1.64 L=1 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XMS0 tail trim0 hi0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, L=0.5 for low leakage at 125 C
XMT1 lo1 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.02 L=4 ad=0.8758 as=0.8758 pd=6.62 ps=6.62 $ 0.32 uA
XMC1 hi1 vbc lo1 vss sky130_fd_pr__nfet_01v8 W=3.02 L=1 ad=0.8758 as=0.8758 pd=6.62 ps=6.62
XMS1 tail trim1 hi1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 lo2 vbn vss vss sky130_fd_pr__nfet_01v8 W=5.27 L=4 ad=1.5283 as=1.5283 pd=11.12 ps=11.12 $ 0.64 uA
XMC2 hi2 vbc lo2 vss sky130_fd_pr__nfet_01v8 W=5.27 L=1 ad=1.5283 as=1.5283 pd=11.12 ps=11.12
XMS2 tail trim2 hi2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 lo3 vbn vss vss sky130_fd_pr__nfet_01v8 W=10.19 L=4 ad=2.9551 as=2.9551 pd=20.96 ps=20.96 $ 1.28 uA, trim3
XMC3 hi3 vbc lo3 vss sky130_fd_pr__nfet_01v8 W=10.19 L=1 ad=2.9551 as=2.9551 pd=20.96 ps=20.96
XMS3 tail trim3 hi3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends chala_input
