* Chala input cell wire loads, estimated, attached by the top cell
.subckt chala_input_wires inp inn gp gn outp outn tail vcmi vbn vbc trim3 trim2 trim1 trim0 vss
C1 inp vss 10f
C2 inn vss 10f
C3 gp vss 25f
C4 gn vss 25f
C5 outp vss 20f
C6 outn vss 20f
C7 tail vss 8f
C8 vcmi vss 15f
C9 vbn vss 10f
C10 vbc vss 10f
C11 trim3 vss 3f
C12 trim2 vss 3f
C13 trim1 vss 3f
C14 trim0 vss 3f
.ends chala_input_wires
