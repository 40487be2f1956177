Design notes
============

Each failure we met while building the circuit and drawing its two gain
stages, with its cause and the fix. Figures are from schematic runs at tt
unless a corner is named or the stages are said to be extracted. A run
named "extracted" simulated both gain stages from their Magic extraction and
the other cells as schematics with estimated wire loads.

Sizing
------

**Pairs sized on a lone device ran above 24 S/A in the cell.** A W=40 L=0.5
device at 1 uA gave 24.3 S/A with its source grounded, but 26 to 27 S/A
inside a pair, because the pair's source sits near 1 V and body bias lowers
the slope factor. We sized every pair in place instead: W=14 L=1 in stage 1,
W=18.7 L=1 in stage 2, W=18 L=1 in the input cell and two W=33 L=8 per side
in the offset loop, each within 0.5 % of 24 S/A at tt.

**Narrow L=4 mirrors carried less than their width ratio.** A W=1.28 leg
carried 0.74 of the 8 um per uA rule (0.65 at ss_cold), and a W=3.1
feedback tail ran 14 % low at tt and 21 % low at ss_cold, which moved the
loop gain over corners. The trim legs were set from simulation at tt
(W = 1.64, 3.02, 5.27, 10.19 and a 22.1 base), and each feedback tail is now
two wider L=4 devices in series (W=6.5 and W=9.7), within 2 % of its ratio.

**Longer stage pairs would not fit the pole budget.** L=2 pairs tracked the
bias about 2 % better at ss_cold, but each gate then loads 200 to 270 fF,
which alone fills stage 2's node budget for an 8 MHz pole. The pairs stay
at L=1.

Poles and loops
---------------

**The offset loop's low-pass came out slow.** With the planned 20 pF
floating capacitor the differential time constant was 100 us instead of
94 us, because the L=8 pair gates add about 2.4 pF per side. The capacitor
was cut to 18.8 pF.

**The input cell's pole depends on stage 1's real input.** Stage 1's pairs
load about 80 fF less than the planned W=60 L=0.5 devices, which put the
input pole at 3.6 MHz. The pole capacitor was resized against the real
stage 1 (3.4 MHz at tt).

**Stage 2's last cell lost gain to the offset loop's sense.** The 2.35 Mohm
sense resistors in parallel with the 44 kohm load lower that cell's gain to
2.09, so stage 2's feedback tail was raised from 0.58 to 0.61 uA to hold
its loop gain.

**The loop gain spread wider than 1.2 to 1.8 over corners.** In the first
whole circuit the stage loop gains were 1.53 and 1.49 at tt, but fell to
1.10 and 1.13 at ss_cold and rose to 1.81 and 1.75 at ff_hot. The loop gain
goes as the cube of each cell's gm*R, and gm*R followed the multiplier only
partly. The bias rework below fixed it on the schematic, and after the
stages were drawn the loop gains run 1.29 to 1.64 (stage 1) and 1.35 to
1.55 (stage 2) over the five corners with both stages extracted (``signoff
run signoff/chala.toml``), and 1.29 to 1.68 over the seven crossings
(``make crossings``).

**The gain spread from mismatch is above its budget.** Over 30 samples at
code 8 and tt the midband gain had a sigma of 0.33 dB (``make
gain-sigma``), against 0.3 dB budgeted, and 0.327 dB after the first bias
rework. The same run gave 0.15 dB for stage 1 and 0.12 dB for stage 2 from
the inner nets, so about 0.27 dB belongs to the input cell and the tail
current it shares with the bias. That split is a subtraction, and the bias
error is shared by all three, so it is only a guide. With the final bias
and both stages extracted the sigma is 0.392 dB (0.166 and 0.141 dB for
the stages), and 0.338 dB on the schematic of the same design. The two
netlists draw their random devices in another order, and a sigma from 30
samples has a standard error of about 13 %, so they agree. A multiplier
unit of twice the area (W=20 L=11.43) gave 0.381 dB extracted, too little
to pay for about 1050 um2 more, and was not kept. The figure stays in
``signoff/pending`` as a budget miss. The trim bench, which trims each
sample against its own model, holds ``trimmed_gain`` at 29.81 to 30.21 dB
over 8 samples at each of tt, ss and ff.

Bias and start-up
-----------------

**Cell gm*R did not follow the multiplier over temperature.** ``make
gmid`` showed the multiplier unit holding gm*R_b within 1.54 to 1.63 while
its gm/ID ran from 30.2 S/A (ss_cold) to 18.1 S/A (ff_hot). Stage 1's last
pair ran only from 28.6 to 18.9 S/A, so its gm*R moved from 2.05 to 2.38.
The unit ran at 37 nA per square and L=2.8, the pairs at 107 nA per square
and L=1, with their sources about 1 V above the substrate. Three changes
were tried, each over the five corners with ``loops`` and ``make gmid``:

#. Cascodes on both multiplier branches alone held gm*R_b within 1.57 to
   1.59, but the loop gains still ran 1.16 to 1.76, too close to both
   limits.
#. A unit at the pairs' own density and length (W=9.35, L=1) gave loop
   gains of 1.42 to 1.89 and raised the code-8 gain sigma from 0.33 to
   0.51 dB, because the unit shrank to 9 um2.
#. A sweep of the unit's density at L=4 to 12 showed the least gm*R spread
   near 500 nA per square (7 % against 16 % before). The body effect
   flattens the pairs' gm/ID over temperature, and a denser unit flattens
   its own by the same amount. The unit became W=20 L=8 (160 um2) with both
   branches cascoded from ``vbc``, and R_b went from 66 to 73 kohm to hold
   1 uA at tt. The loop gains ran 1.27 to 1.63 on the schematic and the
   gain sigma was 0.327 dB.

The drawn stages then lowered the cold loop gains below 1.2 again (see
"Drawn stages" below), and the unit moved to 710 nA per square (W=14 L=8)
with R_b at 74 kohm.

The code-8 midband gain before the rework, after it on the schematic, and
with the final design and both stages extracted, from ``ac`` with
``--at trim_code=8 --samples 0``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
     - Final, extracted (dB)
   * - tt
     - 30.00
     - 30.63
     - 30.72
   * - ss_cold
     - 27.29
     - 29.67
     - 28.91
   * - ss_hot
     - 31.30
     - 31.16
     - 31.18
   * - ff_cold
     - 27.98
     - 29.55
     - 29.63
   * - ff_hot
     - 31.78
     - 31.42
     - 32.19
   * - ff_cold at 1.62 V
     - 26.16
     - 28.81
     - 28.93
   * - ff_cold at 1.98 V
     - 27.98
     - 29.55
     - 29.63

The final design spreads wider over temperature than the first rework: the
schematic of the final design gives 28.88 dB at ss_cold and 32.15 dB at
ff_hot, so the extraction itself moves the code-8 gain by under 0.05 dB,
and the spread comes from the changes made for the loop gain. The stage
gain rows miss their 27 C window at ss_cold for the same reason (listed in
``signoff/pending``).

**The multiplier's current followed the supply.** At ff_cold the unit
current fell 4.8 % from 1.98 to 1.62 V, because XN2's V_DS moved from 0.61
to 0.25 V while XN1, a diode, stayed put. With both branches cascoded it
falls 1.6 %, and the code-8 gain moves 0.73 dB instead of 1.82 dB between
the two supplies. What is left comes from the PMOS mirror, whose output
device sees the supply while its diode does not. At ss_cold and 1.62 V the
PMOS diode leaves only 0.30 V on ``pgate``, so a PMOS cascode has little
room. Self-cascoded PMOS mirrors, with their upper devices gated from
``pgate``, were tried after the stages were drawn: the unit current then
moved 0.1 % between the supplies, but the stage 1 loop gain at ss_cold fell
to 1.09, and they were not kept. With the final design and both stages
extracted, the code-8 gain at ff_cold moves 0.70 dB between 1.62 and
1.98 V. Trimming each of 30 mismatch samples at ff, 27 C and 1.8 V to the
code nearest 30 dB (29.80 to 30.18 dB) and running the same sample and code
at ff, -40 C and 1.62 V gives 27.80 to 28.26 dB, 1.8 dB above the 26 dB
floor (``ac`` at all 16 codes at ff_cold, both stages extracted). Before
the multiplier was cascoded the same study gave 26.28 to 26.92 dB.

**The trim range sat low.** At 1.8 V and 27 C, code 15 reached only
30.70 dB on ff's worst of 8 samples, against the 31 dB that the search
needs above its 30.2 dB target. Raising the input cell's loads from 37 to
41 kohm moved the range up by 0.85 dB, and its pole capacitors shrank from
23.45 to 22.2 um squares to keep the pole at 3.4 MHz. After the stages
were drawn and the bias changed, the loads went to 42 kohm and the capacitors to 21.75 um
squares. With both stages extracted, the rows ``trim_reach_low`` and
``trim_reach_high`` measure at most 28.20 dB at code 0 and at least
31.76 dB at code 15 (``signoff run signoff/chala.toml``).

**A series-parallel diode drifted from the tails.** The first ``vbn`` diode
was an array of tail units in series and parallel. Its current ratio to a
single tail unit moved by up to 4 % between the cold and hot corners,
because the stacked devices see other drain voltages than a tail does. The
diode is now three tail units in parallel, each under a cascode like the
tails.

**Start-up from a slow ramp stalled at ss_cold.** With a 1 ms supply ramp
the bias took 53.8 us to start at ss_cold. The multiplier rested in a
near-zero state with ``vbc`` at about 0.44 V, enough for the W=8 L=1 clear
device to hold the kick off until the supply reached about 1.52 V. The
clear device is now W=0.42 L=8, too weak to win against the pull-up in that
state but strong enough to stop the kick once the mirror runs. Start-up now
takes 5.3 to 9.4 us over the corners, and the start node rests below
18 mV, so the kick is off in operation.

Drawn stages
------------

Both gain stages are drawn by ``layout/chala_stages.tcl`` (``make
layout``). Each stage's own configuration runs DRC, LVS and its stage bench
on the extraction, and the ``chala`` configuration runs every row with both
stages extracted.

**The stage netlists did not list the devices that were drawn.** The
layout draws each pair side as two units of a common-centroid array, each
tail and cascode as W=8 fingers and each feedback pair as two units a
side, while the schematics had one device for each. Every device is now
written as drawn, so that LVS compares them one for one and a schematic
run carries the same units as the extraction.

**The drawn stages lowered the cold loop gain.** With both stages
extracted the loop gain at ss_cold fell about 8 % below the schematic's,
under the 1.2 floor. Three changes were tried, over the five corners with
``loops``:

#. The multiplier unit at 714, 1000 and 1250 nA per square: the ratio of
   the highest to the lowest loop gain over the corners was 1.44, 1.46 and
   1.58, too wide for the 1.2 to 1.8 window.
#. Self-cascoded PMOS mirrors in the bias (see the supply note above): the
   ss_cold loop gain of stage 1 fell to 1.09. Not kept.
#. The feedback pair at L=1 moved its gm/ID 18 % more than the cells'
   between ss_cold and ff_hot. At L=2 and the cells' current density it
   follows them, and the ratio fell to 1.30. With the unit at 710 nA per
   square and R_b at 74 kohm to centre it, the loop gains run 1.29 to 1.64
   (stage 1) and 1.35 to 1.55 (stage 2) with both stages extracted. This is
   the design kept.

**Wiring lowered the band edges by about a tenth.** Extraction finds
317 fF of wiring in stage 1 and 326 fF in stage 2. At tt and code 8 the
chain's upper edge went from 4.65 MHz on the bare schematic to 4.21 MHz
extracted, stage 1's from 5.61 to 4.94 MHz and stage 2's from 11.33 to
9.76 MHz. At ss_hot the chain's edge is 3.25 MHz (3.56 MHz on the
schematic), just above the 3.2 MHz budget of the architecture and well
above the specification's 2 MHz. Between the two outputs of a cell the
extraction finds 17 to 24 fF, beside the split MIM capacitors, and part of
it may be the capacitors' own fringe counted a second time next to the
kit's model. That has not been resolved; it errs
towards a lower edge.

**A fault in a drawn stage's netlist no longer reached a chala row.** The
first circuit fault swapped stage 1's feedback drains in its netlist and
was aimed at ``stage1_phase_margin``. Once stage 1 has its layout, the
``chala`` configuration simulates the extraction, and a patch to the
schematic changes nothing there. The fault now runs in stage 1's own
configuration, where LVS catches it against the drawn stage, and the
``chala`` configuration plants a fault in the bias, which is still a
schematic: a start-up clear device drawn at cascode size, which holds the
kick off from a slow ramp at ss_cold (147.6 us, against the 50 us limit).

Stage gains over temperature
----------------------------

**The stage gains fell when cold.** With both stages drawn, stage 1 gave
12.17 dB at ss_cold against 13.31 dB at ff_hot, and stage 2 10.87 against
12.27 dB, so both missed their 1 dB windows, and the gain after trim ran
28.17 to 31.64 dB over the corners. The cell pairs sit 0.8 to 1.2 V above
the substrate, and that voltage follows the supply through the loads. Their
slope factor falls with it, while the bias unit, whose source is on vss,
sees no such change, so the pairs' gm/ID over the unit's rose from 1.18
(ss_cold) to 1.29 (ff_hot). Three attempts aimed at the stage gain rows,
each run on the schematic with ``ac --schematic --at trim_code=8
--samples 0`` (stage gains from the inner nets) and ``trim --schematic
--samples 0`` (gain after the trim at 1.8 V and 27 C, run at the corner):

#. Every pair, cells and feedback, in an isolated p-well with its body on
   its common source. The stage spreads fell to 0.73 and 0.95 dB, but the
   gains fell too (12.13 and 11.02 dB at tt), and the trimmed gain still
   ran 28.86 to 31.11 dB, because the cells and the feedback pair now
   lose body effect together and the stage's own temperature slope stays.
#. The same with the bias unit at twice the density (W=7 L=8), so that its
   gm/ID follows the pairs' inversion level. The gains rose with the
   current, but the spreads widened to 0.85 and 1.11 dB, and the trim
   then sat at codes 0 to 2. A unit at half the density (W=28) spread
   0.75 and 0.96 dB. The unit stays at W=14 L=8.
#. The cell pairs in isolated p-wells, the feedback pairs left on the
   substrate. The feedback pair's body effect still grows when hot, so its
   gm rises where the cells' would raise the stage gain, and the loop cuts
   the gain back. The stage spreads fell to 0.52 and 0.75 dB. Each stage
   was then re-centred with its loads (l=64.54 and 46.87, about 7 and 8 %
   longer), its pole capacitors shrunk by the same ratio, and its feedback
   tail cut by 9 and 10 % to hold the loop gain near 1.47. The input
   cell's loads went from 42 to 39 kohm to keep code 8 near 30.7 dB at tt.
   The input cell's pair, still on the substrate, then held most of what
   was left over temperature, so it went into an isolated p-well as well,
   with its loads back at 41 kohm and its pole capacitors at 21.9 um.
   This is the design kept.

.. list-table::
   :header-rows: 1

   * - Design
     - Stage 1 at tt / ss_cold / ff_hot (dB)
     - Stage 2 at tt / ss_cold / ff_hot (dB)
     - Gain after trim at tt / ss_cold / ss_hot / ff_cold / ff_hot (dB)
   * - Before
     - 12.78 / 12.16 / 13.31
     - 11.64 / 10.87 / 12.27
     - 30.04 / 28.14 / 30.53 / 28.94 / 31.60
   * - 1, every pair body-tied
     - 12.13 / 11.74 / 12.47
     - 11.02 / 10.49 / 11.44
     - 29.98 / 28.86 / 30.51 / 29.32 / 31.11
   * - 2, and the unit at twice the density
     - 13.24 / 12.81 / 13.66
     - 12.12 / 11.53 / 12.64
     - 29.93 / 28.84 / 30.36 / 29.05 / 30.77
   * - 3, cell pairs body-tied, re-centred
     - 13.07 / 12.87 / 13.24
     - 12.04 / 11.66 / 12.35
     - 30.15 / 29.09 / 30.30 / 29.37 / 30.65
   * - 3, and the input pair body-tied (kept)
     - 13.07 / 12.87 / 13.24
     - 12.04 / 11.66 / 12.35
     - 30.09 / 29.22 / 30.16 / 29.80 / 30.78
   * - 3 as drawn again, extracted, trimmed to the 30.31 dB target of
       "Model and trim" below (``make signoff``)
     - 13.07 / 12.87 / 13.23
     - 12.09 / 11.71 / 12.38
     - 30.15 / 29.29 / 30.19 / 29.54 / 30.45

Over the five corners the third design's loop gains run 1.33 to 1.54
(stage 1) and 1.40 to 1.47 (stage 2) on the schematic (``loops
--schematic``), the upper edge at ss_hot is 3.46 MHz, and the input pole
sits at 0.82 of stage 1's (``model --schematic``). At code 8 the chain
still spreads 1.36 dB over the corners. Part of it is the supply: at tt
the chain moved 0.40 dB between 1.62 and 1.98 V before the input pair was
tied, with the multiplier's PMOS mirror the likely cause (see "The
multiplier's current followed the supply" above). The isolated wells
cost area in the drawn stages and add each well's junction to its cell's
common source, a node that carries no differential signal.

Stages drawn again
------------------

**The drawn stages turned supply noise into signal.** A symmetric
schematic rejects a signal on vdd completely, but the first layout gave
731 uV/V at 4 MHz referred to the input (tt, no mismatch), because each
pair's two sides had different neighbours. We redrew both stages with the
body-tied cells and measured with the ``supply`` bench, setting each
imbalance in turn to its mirror's value in a copy of the extracted netlist
to see what it cost. Each cause below was found that way.

#. Both met1 channels ran one pair's n track beside the next pair's p
   track. Every pair now has a vss shield on both sides, and both of its
   tracks run exactly as far.
#. With two strips a load in the order p n n p, the two n strips of a cell
   end side by side on different nets, which no p strip does, and the
   staircase of strap columns ran them side by side for 10 um and more
   (``C(s1_out1n, s1_mid1n)`` 1.05 fF against 0.001 fF). The straps now run
   between vss shields in met1 and li, and the strips sit at 1.2 um to make
   room for the li.
#. A stub onto the upper track of a pair is a pitch longer than one onto
   the lower, and in the staircase the upper of two strips always ran
   farther. Every stub now carries on over its partner's track, and the two
   straps of a pair are drawn alike.
#. In D A B B A D with every source stripe on the same side, the A drains
   faced a source and the B drains faced each other
   (``C(s2_out1n, s2_src1)`` 3.63 fF against 2.10 fF). Each half is now
   S A | B S.
#. The outer (A) gate straps had nothing beside them and the inner (B)
   ones a twin, so the A side had more capacitance to ground. The
   dummies' gate straps now go on up beside them, on the pair's source,
   which moves with the gates.
#. The B capacitor halves were not mirrored, so next to each other the
   plate tabs of neighbouring caps coupled ``s1_out1n`` to ``s1_out2p`` on
   both sides of the row. The B halves are now mirrored.

After these six, and with the pole capacitors re-centred (below), both
stages extracted gave 155 uV/V at tt and 139 to 173 uV/V over the corners
at 4 MHz, against the project's 100 uV/V. Every mirror pair of
capacitances then differed by at most 0.57 fF and every net's capacitance
to vss matched its mirror within 0.2 fF (1.5 %), so the totals no longer
showed the cause. Setting only stage 1's capacitances to their mirrors'
values gave 30 uV/V, and all of them under 1 uV/V. To find the rest we
gave the vss shields names of their own in a copy of the drawing, so the
extraction reports each net's capacitance to each shield, and compared
every net with its mirror. Two attempts followed, each measured with
``signoff sim signoff/chala.toml supply --samples 0 -j 2`` (both stages
extracted), and the second is kept. Figures are at 4 MHz, in uV/V.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Before
     - 155
     - 169
     - 173
     - 139
     - 143
   * - 1, array shields and their columns run through
     - 18.1
     - 39.3
     - 52.4
     - 23.5
     - 21.4
   * - 2, and source straps in the feedback pair (kept)
     - 8.4
     - 17.3
     - 27.9
     - 20.0
     - 17.9

At 1 MHz the kept layout gives 6.5 to 9.3 uV/V (37 at tt before). Neither
attempt moved the rows that the extra wiring could spoil. The chain's upper
edge at ss_hot stays at 3.27 MHz and the peaking at ff_hot at 0.41 dB
(``signoff sim signoff/chala.toml ac --samples 0 -j 2``), and the stage
rows and DRC and LVS pass in both stage configurations.

**The upper strap of every load group saw more vss than the lower one.**
The shield above a group of two strips stopped at its own vss column, just
past the group's straps, and that column began at the shield. The upper
strap of each group so had a shield along its whole length and a vss column
beside its own, while the lower strap had a shield only as far as the
previous group's column. In the output groups (n below p) this gave
``s1_out1p`` 0.14 fF more to vss than ``s1_out1n``, ``s1_out2p`` 0.10 fF
and ``outp`` 0.19 fF, and the first of these alone was worth 85 uV/V at
tt. Every shield in the array now runs out past the last column and every
shield column runs up past the top strip, so both straps of a group have
the same shields. Each output's capacitance to vss now matches its
mirror's within 0.07 fF. This was the first attempt.

**The feedback pair's source was no quiet neighbour.** The dummies' raised
gate straps on the source left ``outp`` (the feedback pair's A gates)
0.34 fF more to ``s1_srcf`` than ``outn``. The same imbalance in a cell
costs about 2 uV/V, because a cell's source sits in its own p-well and
follows the gates closely. The feedback pair's source also carries its
dummies' junctions to the substrate and follows loosely, so there it cost
15 uV/V at tt and 32 uV/V at ss_hot. Without the raised straps the
imbalance moved to vss and the figure rose to 150 uV/V at ss_hot. The
feedback pair now has no raised dummy straps. A source strap runs up the
middle of each of its three source gaps (dummy and A, B and B, A and
dummy), joined to both stripes of its gap, so every gate strap has its own
drain on one hand and a source strap at the same distance on the other.
The imbalance to ``s1_srcf`` fell to 0.085 fF. This was the second
attempt, and we stopped there with the row met.

What is left at ss_hot comes from terms that partly cancel. In stage 1 the
A drains of each cell see 0.12 fF more of their own p-well than the B
drains (``C(s1_out1n, s1_src1)``, 78 uV/V alone), the B gate straps 0.06 fF
more of their own drains than the A ones (``C(inn, s1_out1p)``, 55 uV/V
alone), and the end dummies of the load array face ``s1_mid1p``,
``s1_mid3p`` and ``outp`` across a shield where the other strips face a
signal (30 to 36 uV/V each). The pair's generated devices are
mirror-symmetric, so the first two come from the wiring around them, which
we have not traced further.

**The shields doubled the stages' wiring.** Extraction found 614 fF in
stage 1 and 671 fF in stage 2, against 317 and 326 fF before, most of it
to the shields. The chain's upper edge at ss_hot fell to 3.15 MHz (3.52 MHz
on the schematic), under the architecture's 3.2 MHz budget and above the
specification's 2 MHz, and the peaking at ff_hot rose to 0.88 dB (0.29 dB on
the schematic). The load strips were then shortened for their extra heads
and the pole capacitors shrunk, which brought the edge back to 3.27 MHz
and the peaking to 0.41 dB (``ac``, no mismatch). With the supply fixes
above the stages extract 617 and 674 fF, and both figures stay there.

**Two strips a load raised the stage gains.** Splitting each load into
two strips of half the length adds a second contact head (about 590 ohm
in the kit's model) in series, and on the schematic stage 1 rose from
13.07 to 13.23 dB at tt and stage 2 from 12.04 to 12.25 dB, with stage 2
at 12.54 dB at ff_hot, over its 12.5 dB ceiling. The strips went from
32.27 to 31.75 um (stage 1) and from 23.44 to 23.05 um (stage 2), which
gave 65.1 and 47.8 kohm a load at tt (an operating point of the strips
alone) and the stage gains of the table in "Stage gains over temperature". The pole
capacitors were shrunk in the same change (stage 1 by 5 % in side, stage
2 by 10 %) for the shields' wiring above.

**A via that rounded under its minimum size was left out.** Stage 2's
array sat at an x that put the vdd vias' boxes at 0.255 um, and the kit's
``via1_draw`` returns without drawing below 0.26 um, so six strips lost
their vdd and LVS failed. ``via`` now snaps its centre to the grid before
sizing the box.

**Capacitor straps met device straps in one channel.** With the
capacitors' stubs landing on the signal channel from above while the
devices' stubs landed on it from below, a stub from each met at one x in
stage 2 and shorted ``s2_out2p`` to ``outp``. The capacitors now have a
channel of their own, joined to the outputs at the right end, so stubs
from above and below never share a band.

Blocks drawn and the macro assembled
------------------------------------

The input cell, the offset loop and the bias were each drawn by one script
under ``layout/`` and signed off in a configuration of their own (DRC, LVS
and one row on the block) before ``chala.toml`` listed them. The notes
below are the failures met on the way, each with its cause and fix.

**The input cell's high-pass strings let the supply in.** vcmi carries the
supply to both strings, and the first drawing ran the p and n strings in
the same order, so each string's strips and returns saw different
neighbours. The supply bench (1 V of AC on vdd, inputs held, no mismatch
sample) gave 289 uV/V at 4 MHz with the input cell extracted. The strings
now alternate in mirror order (D P1 N10 P2 N9 ... P10 N1 D), each n strip
with its wiring the mirror of its p twin, which gave 56 uV/V. A vss line
under the vdd strap, screening the upper row of high-pass tiles from the
supply, brought it to 5.3 uV/V.

**The stages' load order did not suit the input cell.** The stages draw
their load strips D p n n p D, which in the input cell put the n strips
beside each other and the p strips beside dummies, loading ``midp`` and
``midn`` unequally. The input cell draws D p n D n p D, so each strip has
its twin on one side and a dummy on the other. ``XCL1`` is mirrored for the
same reason, so that both bottom-plate contact strips lie outside.

**The plan's input-gain window missed the schematic.** The input cell's
own row first took 4.5 to 5.5 dB from the plan, which the schematic
missed at tt and ff_hot, because the loads were raised from 37 to 42 kohm
since ("The trim range sat low"). The window is now 5.2 to 6.2 dB, the
schematic's 5.70 dB at tt and code 8 within 0.5 dB.

**The block runs found the high-pass corner near 90 MHz.** The drawn
high-pass capacitors' bottom plates load the source, so the gate-over-
source ratio also falls 3 dB near 90 MHz, and the search for the falling
-3 dB point found that one. ``benches/blocks.py`` searches below the
450 kHz midband only.

**A wide offset-loop unit broke the latch-up rule.** A W=33 pair unit is
too tall for n-diffusion within 15 um of a p-tap with taps above and below
only (LU.2). Tap columns stand in the gaps D|A, B|B and A|D, each facing
the sources of its two units. The bias needed one more tap on its vss
track above the NMOS row for the same rule.

**The offset loop's joints lagged the low-pass.** The first drawing ran
the resistor strings' joints through a channel of shielded tracks, as the
stages' loads do, and their 45 fF each lagged the low-pass so far at
300 kHz that the stage loops' gain at ff_hot reached 1.85 (at most 1.8).
Each joint now returns in met2 over the strip it feeds. An edge return
with a bare strip beside it then carried 5 fF more than its twin, which
turned common-mode ripple on the chain's outputs into a differential
signal at the input cell's outputs (83 uV/V on the supply bench); a met2
vss shield between every two returns and outside the outer ones fixed it.

**The offset loop's pair wiring lowered the input pole.** Its drains are
the input cell's outputs, and in its first placement their wiring inside
the loop was long enough to lower the input pole. The pair now sits at the
loop's edge where its outputs leave, and its drain wiring stays short.

**Two half-width PMOS in the bias carried more current.** Splitting XP4
into two W=3 halves put them in a narrower model bin: 0.60 uA against the
W=6 device's 0.52 uA at tt, and vbc rose by 52 mV. XP4 stays one device.

**Block generator names clashed in the macro.** Every block script starts
Magic's generator names afresh, and the bias and the input cell both held
a ``sky130_fd_pr__res_high_po_0p35_ZFHX3Z`` of different sizes. Reading
both into one session with ``gds unique`` renames the second, but prints
an ``Error while reading`` line, which the layout target takes for a
failure. The top script gives each block's device cells the block's name
in front as soon as it is read.

**The first assembly's output pair of the offset loop pulled the input
pole under its row.** The offset loop sat upright under the chain, with
its outputs at its lower left corner, 475 um of wire a side from there to
the input cell and stage 1, the two sides on adjacent tracks. The top
cell's own extraction (``make top-wires``) gave 42 fF to vss and 33 fF
between the sides, where the estimate had 15 fF, and the input cell's row
``input_f_high`` fell to 2.603 MHz at ss_cold (at least 2.7). The offset
loop was then turned upside down, so that its outputs face the channel
(360 um a side), and a vss shield runs between the sides: 56 fF to vss
and 1.4 fF between, and 2.694 MHz, still under. The input cell's pole
capacitors went from 20.9 to 20.5 um for the wiring, which gave
2.772 MHz (``signoff run signoff/chala_input.toml``).

**Stage 1's output pair saw unequal wiring.** In the first assembly gap 1
had no vss column beside ``fb1_n`` and the pair's lines over stage 1's top
had no shields, so ``s1_outp`` had 8.3 fF to vss and ``s1_outn`` 4.2 fF. A
vss column after ``fb1_n`` and a vss line under and over each stage's
feedback pair gave 18.02 and 18.00 fF.

**The top-level wiring turned supply ripple into signal.** With every
block extracted and the top cell's extracted wire loads in place, the
whole run (``signoff run signoff/chala.toml``, 2026-12-23) gave
``supply_coupling`` of 152 to 279 uV/V at 4 MHz (at most 100), where the
same blocks with the old symmetric estimate gave 7.5 uV/V at tt
(``signoff sim signoff/chala.toml supply --corner tt --samples 0``). The
loads from vdd carry supply ripple onto both sides of every pair in
common, and any difference between the two sides' capacitance turns it
into a differential signal; at the input cell's outputs, ahead of 25 dB of
gain, 0.1 fF matters. The top cell gave 0.57 fF more to ground on
``in_outp`` than on ``in_outn``, 3.4 fF more on ``outn`` than on
``outp``, and couplings of 0.16 fF from ``s1_outp`` to ``in_outn`` and
0.25 fF from ``outp`` to ``s1_outn`` where stage 1's and stage 2's input
spurs ran beside their feedback spurs. Averaging every pair's two sides in
the wire file gave 21.5 uV/V at tt, so the wiring was the cause. Three
changes followed. Each pair is now drawn alike segment by segment: both
spurs run to the farther column, both columns span every height either
side joins, and both tracks every column, so each side crosses its twin
once at every turn and both carry the same met1 and met2 (the script
checks it). vss lines carry the blocks' own shields on beside the spurs at
each block's edge and beside the output pins, and a vss column stands
beside the sense pair in the open ground. That left 0.44 fF on the
offset loop's output pair, from the edge of the channel's met3 vss strap,
which the upper side saw 1.4 um nearer than the lower; the strap now
starts at stage 1, past the pair's end, and a short met3 link joins the
left strap to the left column's first vss column. The two sides now
differ by 0.02 fF (56.16 and 56.14 fF), the outputs by 0.08 fF, and the
supply bench at tt gives 11.6 uV/V at 4 MHz.

**An output pin stopped short of the macro's edge.** The output pins'
wires first ended in a via at the edge, as every other pair joint does.
Magic's LEF then gave each output pin only the via's pad on met1 and met2,
0.05 um inside the edge, and the pad's overhang made the macro 495.24 um
wide where its vdd strap ends at 495.21. The pin wires now run out from
both columns to the edge with no via there: each pin is a met1 wire that
meets the edge, and the macro is 495.21 um wide.

**A helper of the top script hid one of Magic's.** A procedure named
``port``, for a block's port position, replaced Magic's own ``port``
command, which ``pin`` calls, and the script stopped. It is ``terminal``.

Model and trim
--------------

**The model turned to nan before the logic's reset.** The trim bus is
unknown until ``chala_trim`` leaves reset. An unknown code gave the input
cell a swing of zero, the first step divided by it, and every state stayed
nan for good, so the first trim search always ended on code 15. The model
now keeps the last known code (code 8 at start) while the bus is unknown.

**The loops bench's loop gain counts the offset loop as well.** The model's
block runs separate each stage's cell 1 from its feedback pair and give an
own loop gain of 1.39 (stage 1) and 1.40 (stage 2) at tt, where ``loops``
prints 1.51 and 1.49 at 300 kHz. Injected at stage 1's feedback gates, the
signal also returns through stage 2, the offset loop and the input cell,
and at 300 kHz that path adds about 9 %. The project rows stay on the
``loops`` figure, which is the loop that the margins see, and the model
closes each stage's loop from its own parts.

**A wrong pole capacitor in the input cell reached no band row.** Placed
from the high-pass tile (31.5 um) instead of its own 21.75 um tile, the
input cell's pole capacitance doubles and its pole halves, but the chain's
upper edge at ss_hot only falls from 3.25 to 2.15 MHz, still above the
2 MHz row. The model bench now prints the ratio of the input cell's pole to
stage 1's mean cell pole from its block runs, 0.90 to 0.92 over the
corners against the 0.85 planned, and the project row ``input_pole_ratio``
holds it between 0.75 and 1.0. With the wrong tile it reads 0.47 at
ss_hot, and the fault ``input_pole_wrong_tile`` is aimed at that row.

**One logic case first expected a hand-picked code.** The long
``cmp_valid`` case used the production target of 30.2 dB and expected
code 4. The search gave code 5, because the model's code-5 gain at its
default parameters is 30.21 dB, within the tester's 0.01 dB tie of the
target, so the expectation and not the logic was wrong. The case now takes
a target midway between two measured codes, as the other cases do.

**The model read about 0.1 dB low at every corner.** At tt it gave
30.608 dB at code 8 against 30.715 dB on the transistors (``signoff sim
signoff/chala.toml model --corner tt``, stages extracted). We compared
every block's transfer at 450 kHz with the model's, one at a time. The
cells and stages agreed within 0.005 dB, but the offset loop did not. At
450 kHz it still has a loop gain of about 0.07 at a phase near -125
degrees, where it raises the chain's gain by about 0.4 dB. Both of its
paths lag beyond their main poles, the feed pair into the input cell's
loads by 0.08 rad and the low-pass by 0.09 rad (its res_high_po strings
are spread RC lines), which in the model was worth 0.10 dB. Each lag fits a
real pole near 5 MHz, so the block runs now fit ``OFFSET_FEED_HZ`` and ``OFFSET_LP_EXCESS_HZ`` from the phase
at 450 kHz and the model applies them. The high-pass gain was also taken
at 450 kHz with 0.005 dB of its own roll-off in it, which the model
applied a second time. The code-8 error at tt is now -0.011 dB, and the
rest is spread over the stages' cell fits.

**The model took the trim legs as exact.** It scaled the input cell's
tail as 0.70 + 0.04 * code, while the drawn legs are widened devices with
errors of their own, so the model's error moved with the code (-0.184 dB
at code 7 and -0.113 dB at code 8 at ff_cold), and
at ff_cold with no mismatch the search chose code 6 where the same rule on
the transistors picks code 5. The block run now measures the chain's gain
at codes 0, 1, 2, 4, 8 and 15 in the replayed sample's own session. The
gain goes as the tail to the power alpha and the legs' currents add, so
alpha is the exponent under which the four single-leg codes add up to
code 15, and each leg's weight follows from it. At tt this gives a base of
0.675 and legs of 0.0407, 0.0814, 0.1624 and 0.3249 of code 8's tail, with
alpha 0.879, and the law then matches all 16 codes of the replay within
0.003 dB. We take the chain's gain rather than the input cell's own,
because the code also moves stage 1's input common mode, and the input
cell's steps alone were up to 0.015 dB off the chain's.

**The tester's tone reads the gain 0.14 dB high.** At 2 mVpp the output
is about 30 mV, and each stage's feedback pair, whose tail is small, starts
to limit, so the loop gain falls and the gain rises. On the transistors at
tt, code 8, a transient gave +0.150 dB at 2 mVpp and +0.55 dB at 4 mVpp over
the ac gain, and the model +0.154 and +0.54 dB, so the model has it right.
The search therefore compares a reading 0.13 to 0.15 dB above the
small-signal gain that the rows judge. With the exact law and the old
30.2 dB target, the search on the 27 replayed sweeps of the tt, ss and ff
trim runs ends one code below the nearest in 7 of them, the worst at
0.28 dB under 30 dB. The target then became 30.31 dB, the expansion read
at code 8 plus half of the 0.34 dB step near code 6. The trim bench prints
the expansion (``tester_expansion_db``) and the code that the same search
picks on the transistors' own sweep (``rule_code``).

**The trim target was set on the samples that judge it.** The 30.31 dB
came from the 24 replayed sweeps of the trim rows themselves, and the
expansion at the codes the search ends on (4 to 8) is 0.103 to 0.124 dB,
below the code-8 reading, so every large error was high (0.231 dB at
ss_hot sample 2, code 8 where 7 is nearest). ``aim()`` in the trim bench
now prints the target that the codes call for: 30 dB, plus half the step
between codes k and k+1, plus the expansion at k+1, averaged over the
boundaries from code 4 to 8. On the nominal sample only (``signoff sim
signoff/chala.toml trim --samples 0 --corner tt,ss_hot,ff_cold``, no
mismatch sample) it gave 30.298, 30.296 and 30.302 dB, and the target is
30.30 dB; the whole run of 2026-12-23, with every block extracted and the
macro's top-level wire loads, prints the same three figures. ``make trim-held-out`` then runs
the same search on 8 samples of another draw at each of tt, ss_hot and
ff_cold (seed 2, samples 20001 to 20008, never used to set the target).
The trim accuracy on them is at most 0.167 dB (tt, sample 20001), against
the 0.25 dB that ``trim_accuracy`` allows, the gain after trim 29.85 to
30.17 dB, and 1 of the 24 trims ends one code from the nearest (run of
2026-12-23 on the same design as the whole run; met). In the whole run's
own 24 samples the worst is 0.219 dB (ss_hot, sample 5), and 3 end one
code from the nearest.

**The model was judged where it was fitted.** ``model_gain`` compared the
model with the transistors at 450 kHz, where the block runs fit the
offset loop's excess poles and the high-pass gain, so it read 0.004 to
0.015 dB by construction. The block runs now also measure the chain at
150 kHz and 1.5 MHz (code 8), which no fit uses, and the row takes the
worse of the two; the bench prints both and the 450 kHz figure beside
them. The trim law's error is quoted over the codes that it was not
fitted at (3, 5, 6, 7 and 9 to 14) as ``law_error_db``.

Power-down
----------

**The start-up kept kicking with en low.** With ``vbc`` held at vss the
start-up sees a dead bias, so its pull-up holds ``start`` at vdd and XS3
sinks current from ``pgate`` against the power-down pull-up. With the kick
switch's gate tied to vdd, the power bench gave 4.36 uA at tt, 2.14 uA at
ss_hot and 8.52 uA at ff_cold with ``en`` low, against the 1 uA budget. XS4
(W=0.42 L=1), gated by ``en`` in series with XS3, opens the kick. In the
whole run of 2026-12-23 (``signoff run signoff/chala.toml``, every block
extracted) the off current at code 15 is 0.20 nA (ff_cold) to 9.1 nA
(ff_hot). Start-up with
``en`` high moved by 0.05 us (6.22 us at tt).

**The wake bench was too slow for CI at a fine step.** A maximum step of
20 ns over the whole 1.21 ms run took about 47 s a run, and the wake row
runs 80 times. Breakpoints from a pulse comb during the burst took 23 s,
since ngspice cuts the step after every breakpoint. A 250 ns maximum step
takes about 7 s and, at ss_cold with two mismatch samples, gives the same
wake as 20 ns, with bit-centre outputs within 1 mV once the first overshoot
has passed (16 mV at the overshoot itself, some 550 mV above the
threshold).

**signoff took the off current for a figure without its unit prefix.** At
tt the off current prints as 0.0002 uA, which signoff refused as seemingly
printed in the wrong unit. The bench lists ``off_current_ua`` under
``as_printed``, because the row's unit is uA and the value is right.

**The wake row's samples ran at tt alone.** The first ``wake_time`` row
named ``samples = 8`` and no corners, and signoff runs mismatch samples at
the typical corner only unless the row lists its corners, so the whole run
gave 16 wake figures, all at tt. The row now lists all five corners, and
``signoff sim signoff/chala.toml power`` gives 80 figures from 3 to 5 us
(ss_hot).

**The wake row could not see the offset it was for.** All 80 figures of
that row were 3.0 or 5.0 us, the bias start-up rounded to the 2 us
half-bit grid, equal over samples and codes, because a 40 mVpp burst
swamps the few millivolts of offset that the offset loop has yet to
cancel. The ``power`` bench now raises ``en`` with no input, and
``wake_time`` is the last moment at which the differential output lies
more than 25 mV from its final value (the mean of the run's last 20 us,
refused if it still drifts by more than 2.5 mV), over 8 samples at every
corner. In the whole run of 2026-12-23 it spreads from 0 (a sample whose
offset lies within 25 mV of the outputs' rest) to 6.8 us (ss_hot), so the
figure now moves with the sample. ``en_startup`` keeps the nominal
start-up from ``en`` (5.1 to 7.5 us), and the ``toggle`` bench drops ``en``
for 20 us and for 50 ns while a burst runs (``wake_toggled``, at most
5.0 us, ss_hot, after the 20 us drop).

Benches and measurements
------------------------

**A crossings run lost its layouts halfway.** ``make crossings`` and
``make plots`` were started together, and both depend on ``make layout``,
which deletes both GDS files before it draws them again. Ten crossings
runs found no stage layout and failed. The record was made again with
nothing else running (0 failures), so the two targets are run one after
the other.

**The stage bench left out the wiring between cells.** Its first version
wired the five cells into a chain of its own, without the top cell's wire
estimates, so a stage's configuration judged a lighter load than the
``chala`` configuration did (stage 1's edge at ss_cold 3.98 MHz against
3.93 MHz in ``ac``). The bench now runs the top cell through the common
fixture, with the other cells as schematics, and gives 3.95 MHz; the
remaining gap is stage 2, which is extracted in ``chala`` and a schematic
in stage 1's own configuration.

**A loop with no -180 degree crossing voided the loop bench.**
``measure.py`` raised when a loop's phase never reached -180 degrees inside
the sweep, and the whole ``loops`` run, with the other loops' figures, was
void. It now leaves that gain margin out and says so, so only a row that
needs it fails.

**The duty measurement lost the first pulse of the second burst.** Its own
test found 15 pulses instead of 16. The trailing pulse of the first burst
left the hysteresis decision high, and idle ripple never crosses -25 mV, so
the second burst's first rise was not seen. The decision now starts low at
each window unless the output is already above +25 mV.

**The noise deck gave no data.** A ``save`` of a few nodes before
``noise`` left ngspice with nothing to integrate. The noise deck saves
everything.

**The gm/ID read-out voided the ac bench.** Its first version computed
gm*R from ``v(vdd)``, which the bench's ``save`` list left out, and every
ac run failed. The supply node is now saved as well.

**Measures in a dc sweep inside .control failed.** ``meas dc`` reported
"out of interval" for points inside the sweep. Device sweeps for sizing
were read from ``wrdata`` files instead.

**A value from the operating point was gone after the ac run.** A vector
made with ``let`` in the op plot is not visible once ``ac`` has made a new
plot, so every bench makes its dead-bias decision before the analysis that
follows.
