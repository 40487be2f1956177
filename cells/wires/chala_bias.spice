* Chala bias wire loads, estimated, attached by the top cell
.subckt chala_bias_wires vcmi pgate ngate degen vbn mirror_drain vbc replica_source cm_tail start unit_drain bank_drain en en_b kick vss
Cvcmi vcmi vss 40f
Cpgate pgate vss 30f
Cngate ngate vss 40f
Cdegen degen vss 40f
Cvbn vbn vss 20f
Cmirror mirror_drain vss 10f
Cvbc vbc vss 15f
Creplica replica_source vss 60f
Ccmtail cm_tail vss 5f
Cstart start vss 5f
Cunit unit_drain vss 5f
Cbank bank_drain vss 15f
Cen en vss 10f
Cen_b en_b vss 5f
Ckick kick vss 2f
.ends chala_bias_wires
