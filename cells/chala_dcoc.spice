* Chala offset cancellation, differential low-pass and NMOS pair
.subckt chala_dcoc vdd vss senp senn outp outn vbn vbc

* low-pass, 2.35 Mohm per side into 18.8 pF floating
XRP1 senp fp1 vss sky130_fd_pr__res_high_po_0p35 l=235.2 $ 235 kohm segment, ten per side
XRP2 fp1 fp2 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP3 fp2 fp3 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP4 fp3 fp4 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP5 fp4 fp5 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP6 fp5 fp6 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP7 fp6 fp7 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP8 fp7 fp8 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP9 fp8 fp9 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRP10 fp9 fp vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN1 senn fn1 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN2 fn1 fn2 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN3 fn2 fn3 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN4 fn3 fn4 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN5 fn4 fn5 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN6 fn5 fn6 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN7 fn6 fn7 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN8 fn7 fn8 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN9 fn8 fn9 vss sky130_fd_pr__res_high_po_0p35 l=235.2
XRN10 fn9 fn vss sky130_fd_pr__res_high_po_0p35 l=235.2
* Half of the tiles face each way to balance the plate parasitics.
XCF1 fp fn sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5 $ 1.88 pF tile, the pair gates make up the rest of 94 us
XCF2 fn fp sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF3 fp fn sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF4 fn fp sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF5 fp fn sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF6 fn fp sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF7 fp fn sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF8 fn fp sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF9 fp fn sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XCF10 fn fp sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5

* pair, senp side drains on outp
XM1A outp fp tail vss sky130_fd_pr__nfet_01v8 W=33 L=8 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ long for low offset, gm/ID 24 at 1.125 uA
XM1B outp fp tail vss sky130_fd_pr__nfet_01v8 W=33 L=8 ad=9.57 as=9.57 pd=66.58 ps=66.58
XM2A outn fn tail vss sky130_fd_pr__nfet_01v8 W=33 L=8 ad=9.57 as=9.57 pd=66.58 ps=66.58
XM2B outn fn tail vss sky130_fd_pr__nfet_01v8 W=33 L=8 ad=9.57 as=9.57 pd=66.58 ps=66.58

* tail
XMT lo vbn vss vss sky130_fd_pr__nfet_01v8 W=17.8 L=4 ad=5.162 as=5.162 pd=36.18 ps=36.18 $ 2.25 uA, 1% under the W rule for the wide-device excess
XMC tail vbc lo vss sky130_fd_pr__nfet_01v8 W=17.8 L=1 ad=5.162 as=5.162 pd=36.18 ps=36.18
.ends chala_dcoc
