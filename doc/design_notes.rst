Design notes
============

Each failure we met while building the first transistor-level circuit,
with its cause and the fix. Figures are from schematic runs at tt unless a
corner is named.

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
partly. The bias rework below fixed it, and the loop gains now run 1.29 to
1.63 (stage 1) and 1.27 to 1.59 (stage 2) over the five corners.

**The gain spread from mismatch is above its budget.** Over 30 samples at
code 8 and tt the midband gain had a sigma of 0.33 dB (``make
gain-sigma``), against 0.3 dB budgeted, and 0.327 dB after the bias rework. The same run gives 0.15 dB for
stage 1 and 0.12 dB for stage 2 from the inner nets, so about 0.27 dB
belongs to the input cell and the tail current it shares with the bias.
That split is a subtraction, and the bias error is shared by all three, so
it is only a guide. No fix has been made yet. The figure stands in
``signoff/pending`` until the trim bench judges ``trimmed_gain``.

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
   its own by the same amount. The unit is now W=20 L=8 (160 um2) with both
   branches cascoded from ``vbc``, and R_b went from 66 to 73 kohm to hold
   1 uA at tt. The loop gains run 1.27 to 1.63 and the gain sigma is
   0.327 dB.

The code-8 midband gain before and after, from ``ac`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
   * - tt
     - 30.00
     - 30.63
   * - ss_cold
     - 27.29
     - 29.67
   * - ss_hot
     - 31.30
     - 31.16
   * - ff_cold
     - 27.98
     - 29.55
   * - ff_hot
     - 31.78
     - 31.42
   * - ff_cold at 1.62 V
     - 26.16
     - 28.81
   * - ff_cold at 1.98 V
     - 27.98
     - 29.55

**The multiplier's current followed the supply.** At ff_cold the unit
current fell 4.8 % from 1.98 to 1.62 V, because XN2's V_DS moved from 0.61
to 0.25 V while XN1, a diode, stayed put. With both branches cascoded it
falls 1.6 %, and the code-8 gain moves 0.73 dB instead of 1.82 dB between
the two supplies. What is left comes from the PMOS mirror, whose output
device sees the supply while its diode does not. A PMOS cascode would need
a bias of its own, and at ss_cold and 1.62 V the PMOS diode already leaves
only 0.30 V on ``pgate``, so we stopped here.

**The trim range sat low.** At 1.8 V and 27 C, code 15 reached only
30.70 dB on ff's worst of 8 samples, against the 31 dB that the search
needs above its 30.2 dB target. Raising the input cell's loads from 37 to
41 kohm moved the range up by 0.85 dB, and its pole capacitors shrank from
23.45 to 22.2 um squares to keep the pole at 3.4 MHz. The rows
``trim_reach_low`` and ``trim_reach_high`` now measure at most 28.44 dB at
code 0 and at least 31.54 dB at code 15.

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

Benches and measurements
------------------------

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
