* Chala offset loop wire loads, estimated, attached by the top cell
.subckt chala_dcoc_wires senp senn fp fn outp outn tail vbn vbc vss
C1 senp vss 20f
C2 senn vss 20f
C3 fp vss 30f
C4 fn vss 30f
C5 outp vss 15f
C6 outn vss 15f
C7 tail vss 5f
C8 vbn vss 5f
C9 vbc vss 5f
.ends chala_dcoc_wires
