* Chala gain stage 2 wire loads, estimated, attached by the top cell
.subckt chala_stage2_wires inp inn s2_out1p s2_out1n s2_out2p s2_out2n outp outn fbp fbn s2_src1 s2_src2 s2_src3 s2_srcf vbn vbc vss
CS2W1 inp vss 12f
CS2W2 inn vss 12f
CS2W3 s2_out1p vss 15f
CS2W4 s2_out1n vss 15f
CS2W5 s2_out2p vss 12f
CS2W6 s2_out2n vss 12f
CS2W7 outp vss 25f
CS2W8 outn vss 25f
CS2W9 fbp vss 12f
CS2W10 fbn vss 12f
CS2W11 s2_src1 vss 4f
CS2W12 s2_src2 vss 4f
CS2W13 s2_src3 vss 4f
CS2W14 s2_srcf vss 4f
CS2W15 vbn vss 20f
CS2W16 vbc vss 20f
.ends chala_stage2_wires
