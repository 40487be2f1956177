* Chala top-level wire loads (estimate, drop when the top is drawn)
.subckt chala_wires vbn vbc vcmi in_outp in_outn s1_outp s1_outn outp outn vss
* bias rails run past every tail
Cvbn vbn vss 60f
Cvbc vbc vss 60f
Cvcmi vcmi vss 20f

* block-to-block signal wires
Cinp in_outp vss 15f
Cinn in_outn vss 15f
Cs1p s1_outp vss 15f
Cs1n s1_outn vss 15f

* outputs also reach the offset loop's sense resistors
Coutp outp vss 20f
Coutn outn vss 20f
.ends chala_wires
