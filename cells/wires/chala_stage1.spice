* Chala gain stage 1 wire loads, estimated, attached by the top cell
.subckt chala_stage1_wires inp inn s1_out1p s1_out1n s1_out2p s1_out2n outp outn fbp fbn s1_src1 s1_src2 s1_src3 s1_srcf vbn vbc vss
CS1W1 inp vss 10f
CS1W2 inn vss 10f
CS1W3 s1_out1p vss 15f
CS1W4 s1_out1n vss 15f
CS1W5 s1_out2p vss 12f
CS1W6 s1_out2n vss 12f
CS1W7 outp vss 15f
CS1W8 outn vss 15f
CS1W9 fbp vss 10f
CS1W10 fbn vss 10f
CS1W11 s1_src1 vss 4f
CS1W12 s1_src2 vss 4f
CS1W13 s1_src3 vss 4f
CS1W14 s1_srcf vss 4f
CS1W15 vbn vss 20f
CS1W16 vbc vss 20f
.ends chala_stage1_wires
