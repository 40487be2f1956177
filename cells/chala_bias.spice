* Chala bias: constant-gm reference, tail bias and common-mode level
.subckt chala_bias vdd vss vbn vbc vcmi en

* beta multiplier, K = 8
XP1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PMOS unit, 1 uA, 240 um2 and low W/L for matching
XP2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The unit runs at 710 nA per square, seven times the cell pairs' density.
* The pairs sit about 1 V above the substrate, and the body effect flattens
* their gm/ID over temperature. The denser unit flattens by about the same
* amount, so that cell gm*R follows the unit's gm*R_b from -40 to 125 C.
XN1 unit_drain ngate vss vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 112 um2 for matching
XN2A bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ eight copies of the unit
XN2B bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2C bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2D bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2E bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2F bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2G bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN2H bank_drain ngate degen vss sky130_fd_pr__nfet_01v8 W=14 L=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XK1 ngate vbc unit_drain vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascodes, so that XN2's V_DS no longer follows the supply
XK2 pgate vbc bank_drain vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRBA degen vss vss sky130_fd_pr__res_high_po_0p35 l=150.3 $ two 148 kohm strips make 74 kohm for 1 uA at tt, split for matching
XRBB degen vss vss sky130_fd_pr__res_high_po_0p35 l=150.3

* reference diode for vbn
* The diode is three tail units in parallel. A series-parallel array drifts
* from a single tail unit by up to 4% between the cold and hot corners.
XP3A vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one PMOS unit per diode unit
XP3B vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP3C vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN3A vbn vbc mirror_drain vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail cascode, one per diode unit
XN3B vbn vbc mirror_drain vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3C vbn vbc mirror_drain vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA mirror_drain vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, three for 0.55% sigma at 3 uA
XDB mirror_drain vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDC mirror_drain vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate
XP4 vbc pgate vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half a PMOS unit, 0.5 uA
XN4 vbc vbc replica_source vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail cascode density at 0.5 uA
XRCA replica_source replica_mid1 vss sky130_fd_pr__res_high_po_0p35 l=160 $ 480 kohm, 0.25 V across every tail mirror at tt, folded in three strips
XRCB replica_mid1 replica_mid2 vss sky130_fd_pr__res_high_po_0p35 l=160
XRCC replica_mid2 vss vss sky130_fd_pr__res_high_po_0p35 l=160

* common-mode level
XRCMA vdd cm_mid vss sky130_fd_pr__res_high_po_0p35 l=99.5 $ 199 kohm at 0.5 uA, 93 mV like a stage-1 output, folded in two strips
XRCMB cm_mid vcmi vss sky130_fd_pr__res_high_po_0p35 l=99.5
XN5 vcmi vbc cm_tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail cascode density
XN6 cm_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a tail unit

* start-up
* The pull-up and its clear both watch vbc. The kick stops once the PMOS
* mirror has charged vbc, and the pull-up then passes only tens of nA.
XS1A start vbc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, longest bin, for a small leftover current
XS2 start vbc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the near-zero state (vbc about 0.45 V) never clears the kick
XS3 pgate start kick vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick of a few uA, so pgate is not slammed to vss
* With vbc held at vss the start-up sees a dead bias and keeps kicking, so
* the kick opens with en.
XS4 kick en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
XE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3 pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4 vbn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5 vbc en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends chala_bias
