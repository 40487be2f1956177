Chala limiting amplifier
========================

Chala is a limiting amplifier hard macro on SKY130 for the on-off-keyed
wake-up receiver of a sensor chip. It takes a DC-blocked differential
baseband from a 10 kohm source, gives 30 dB of gain from about 40 kHz to
4 MHz after trim, and drives the chip's slicer with a differential swing
limited near 180 mVpk. It runs from 1.62 to 1.98 V and from -40 to 125 C on
about 35 uA. The gain is trimmed once on the tester by a 4-bit search,
``chala_trim``, which is synthesised with the chip's logic.

Every figure below names the run that made it and says whether it comes
from the extracted layout, the schematic or the real-number model. In runs
called "extracted", all five leaf blocks are simulated from their Magic
extraction, joined by the top cell with the wire loads of the drawn
macro's own top-level wiring; the macro's own configuration runs the
assembled macro extracted flat. Corners are tt (1.8 V, 27 C), ss_cold
and ss_hot (1.62 V, -40 and 125 C, high R and C) and ff_cold and ff_hot
(1.98 V, -40 and 125 C, low R and C).

Block diagram
-------------

::

   inp/inn --[high-pass]--[input cell, 5 dB]--+--[stage 1, 13 dB]--[stage 2, 12 dB]--+-- outp/outn
                           ^ trim3..trim0     |   3 cells + feedback  3 cells + feedback |
                                              +<-------[offset loop: RC low-pass + pair]-+
   bias: beta multiplier (K = 8, res_high_po) with start-up --> vbn, vbc to every tail, vcmi

   tester --clk, start, cmp_valid, cmp_high--> chala_trim --trim[3:0]--> trim3..trim0
                                                          --busy, done--> tester

The high-pass filter (10 pF and 1 Mohm per side) sets the input common
mode from the bias. Each gain stage is three resistively loaded NMOS pairs
closed into a third-order loop by a feedback pair, with a loop gain near
1.5. Stage 2's cell poles sit at twice stage 1's and the input cell's pole
just below stage 1's, so the peaks and droops fill each other. The offset
loop returns the output's DC to the input cell's loads through a 94 us
low-pass. Every tail mirrors the multiplier's unit current, so each gm*R
is a ratio of res_high_po resistors and the gain tracks over process and
temperature. The trim pins switch four binary legs of the input cell's
tail, from 0.70 to 1.30 of nominal.

Pins
----

Analog macro ``chala``, 495.21 by 271.35 um, pins as in its LEF
(``build/layout/chala.lef``, ``make layout``):

==========  =========  ======  =========================================  ===================================  =================================
Pin         Direction  Domain  Level                                      Layer, side                          Function
==========  =========  ======  =========================================  ===================================  =================================
vdd         supply     vdd     1.62 to 1.98 V                             met4 strap, right edge, full height  supply, about 35 uA
vss         supply     vss     0 V                                        met4 strap, left edge, full height   ground and substrate
inp, inn    input      vdd     AC-coupled, 40 to 400 mVpp differential    met1, left edge, y 219.40 / 220.10   baseband input, DC-blocked inside
outp, outn  output     vdd     vdd - 90 mV common mode, 180 mVpk limited  met1, right edge, y 212.68 / 213.38  to the slicer, 200 fF each
trim3..0    input      vdd     1.8 V CMOS, static                         met2, top edge, x 242.72 to 244.82   gain trim code, trim3 the MSB
en          input      vdd     1.8 V CMOS, active high                    met2, bottom edge, x 470.89          enable; low powers the macro down
==========  =========  ======  =========================================  ===================================  =================================

A digital top places the macro from its GDS and LEF and instantiates the
black box ``verilog/chala.v``, whose ports follow the top cell's order,
with vdd and vss under ``USE_POWER_PINS``.

Trim logic ``chala_trim`` (sky130_fd_sc_hd, vccd1 domain):

=========  =========  ====================================================================
Pin        Direction  Function
=========  =========  ====================================================================
clk        input      tester clock, 10 MHz
rst_n      input      asynchronous reset, active low; trim goes to 1000, busy and done low
start      input      a rising edge starts (or restarts) the search at the MSB
cmp_valid  input      tester's comparison is ready; synchronised, one comparison a rise
cmp_high   input      1 when the output amplitude is above the target
trim[3:0]  output     trim code to the macro's trim3..trim0
busy       output     high during the search
done       output     high once the code is final, until the next start or reset
=========  =========  ====================================================================

Operating conditions
--------------------

==============================  ====  ====  ====  ====
Parameter                       Min   Typ   Max   Unit
==============================  ====  ====  ====  ====
Supply                          1.62  1.80  1.98  V
Temperature                     -40   27    125   C
Source impedance, differential  ..    10    ..    kohm
Load on each output             ..    200   ..    fF
Trim clock                      ..    ..    10    MHz
==============================  ====  ====  ====  ====

Electrical characteristics
--------------------------

The tables are written by ``doc/characteristics.py`` (``make
characteristics``) from the whole sign-off run of each configuration. Min
and max are taken over the five corners, trim codes 0 and 15 where a row
runs at both, and the mismatch samples where a row has them. The gain row
takes the code that the trim search chose at each corner, and
``trimmed_gain`` 8 mismatch samples at each process.

.. include:: characteristics_chala.rst

``supply_coupling`` is the nominal part's, with no mismatch sample, so it
is not the part's supply rejection. The resistive loads carry the supply's
ripple to the cells' output common mode, device mismatch turns a share of
it into a differential signal that the later cells amplify, and the
``supply`` bench runs no mismatch sample to measure that.

Each drawn block in its own configuration, with DRC, LVS and its own rows
on its extraction in the whole circuit:

.. include:: characteristics_blocks.rst

The assembled macro, extracted flat, with DRC, LVS and the LEF check, at
the three corners where the top-level wiring could matter most:

.. include:: characteristics_macro.rst

Trim
----

The search runs on the tester at 1.8 V and 27 C. The tester drives a
2 mVpp differential tone at 450 kHz, measures the output amplitude at the
present code, and tells ``chala_trim`` whether it lies above the target
of 30.30 dB. For each bit from the MSB the logic sets the bit, takes one
comparison and clears the bit when the amplitude was high, so it ends on
the highest code whose gain lies at or below the target. At 2 mVpp the
stages' feedback pairs begin to limit, and the tester reads 0.13 to
0.15 dB above the small-signal gain. The target is that much plus half of
the 0.34 dB code step above 30 dB, so the search ends on the code nearest
30 dB in small signal.

Handshake for the tester:

#. Release ``rst_n``, then raise ``start``. The logic raises ``busy`` and
   puts 1000 on ``trim``.
#. Wait for the amplifier to settle at the code on ``trim`` (5 us is
   ample), measure, and set ``cmp_high``.
#. Raise ``cmp_valid`` at any phase of ``clk`` and hold it for at least
   6 clock periods with ``cmp_high`` steady. The logic samples
   ``cmp_high`` on the fourth or fifth clock edge after the rise and puts
   the next trial code on ``trim`` by then.
#. Drop ``cmp_valid`` for at least 6 clock periods, then measure the new
   code from that point.
#. After the fourth comparison ``busy`` falls and ``done`` rises. The code
   on ``trim`` is final and is held until the next ``start`` or reset.

A pulse or gap of ``cmp_valid`` narrower than one clock period is ignored.
``start`` must not be given within 6 clock periods of a rise of
``cmp_valid``. A ``start`` during a search restarts it from the MSB.

The trim bench repeats this on every corner and sample: it reads the
sample's own model at 1.8 V and 27 C from one ngspice session, runs the
search in Icarus against that model with the tester's comparison, and
replays the chosen code on the same sample's transistors. The model takes
the gain of each trim leg from that session, so its gain follows the
transistors' at every code. Trim accuracy at 1.8 V and 27 C, over 8
mismatch samples at each process (``make signoff`` of 2026-12-22, stages
extracted, the other blocks schematic):

=======  ================  ===============  ===============  ================
Process  Gain after trim   Largest error    Codes off the    Model minus
         (dB)              from 30 dB (dB)  nearest code     transistors (dB)
=======  ================  ===============  ===============  ================
tt       29.94 to 30.21    0.21             1 of 8, by one   -0.015 to -0.012
ss       29.86 to 30.23    0.23             3 of 8, by one   -0.019 to -0.017
ff       29.90 to 30.19    0.19             1 of 8, by one   -0.010 to -0.007
=======  ================  ===============  ===============  ================

The trim is accurate to +-0.25 dB (project row ``trim_accuracy``). A
search can end one code from the nearest when the sample's step near
30 dB differs from the 0.34 dB that sets the target, or when the tester's
reading lies within its 0.01 dB tie of the target. Over all 16 codes the
model's law stays within 0.02 dB of the transistors.

At the corners' own supply and temperature, the nominal samples give
29.29 dB (ss_cold) to 30.45 dB (ff_hot) after trim in the same run, and
29.12 dB at ff_cold with 1.62 V.

The logic was taken through the stock OpenROAD flow for sky130hd at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 %
derate and a 10 MHz clock (``bash flow/run.sh``): 63 cells and 17
flip-flops on an 80 x 80 um die, worst setup slack 78.0 ns, worst hold
slack 0.21 ns, and no route violations.

Power-down
----------

Pulling ``en`` low powers the macro down. The bias's PMOS gates are pulled
to vdd, ``vbn`` and ``vbc`` to vss, and a switch in series with the
start-up's kick opens, so that every tail, the trim legs and the
common-mode replica carry no current. The outputs rest at vdd through their
loads with no differential between them, which leaves the slicer's
decision undefined. The outputs are therefore invalid while ``en`` is low
and for the wake time after it rises, and the chip must mask its slicer
with a copy of ``en`` delayed by at least the 100 us budget.

``en`` may rise together with the supply or at any time after it. The
start-up bench raises it with the supply, and the power bench 200 us
after it. The offset loop holds nothing through a long power-down,
because its low-pass capacitor discharges with both outputs at vdd, so
such a wake cancels the offset afresh. A nominal part has no offset to
cancel, so the wake row runs over mismatch samples.

The power bench ramps the supply with ``en`` low and no input, averages
the supply current from 150 to 195 us, and raises ``en`` at 200 us. The
start-up runs from the rise of ``en`` until every tail is within 5 % of
its final current, on the nominal part. The wake time runs from the rise
of ``en`` to the last moment at which the differential output lies more
than 25 mV from its final value (the mean of the last 20 us of the run),
over 8 mismatch samples at codes 0 and 15. The toggle bench runs a
40 mVpp 1010 burst at 500 kb/s from 20 to 620 us and drops ``en`` for
20 us at 300 us and for 50 ns at 470 us; after each rise it finds the
first half-bit from which every later one is right (output differential
at the half-bit's centre of the input's polarity and at least 50 mV), and
the row takes the worse of the two. From ``signoff run
signoff/chala.toml`` (2026-12-23), extracted:

=======  ======================  ==================  ==================  ======================
Corner   Supply current, ``en``  Start-up from       Wake time, worst    Wake after ``en`` low
         low, code 15 (nA)       ``en`` (us)         of 16 samples (us)  20 us / 50 ns, worse (us)
=======  ======================  ==================  ==================  ======================
tt       0.26                    6.0                 4.0                 3.0
ss_cold  0.36                    7.2                 4.7                 3.0
ss_hot   8.4                     7.5                 6.8                 5.0
ff_cold  0.20                    5.1                 3.4                 3.0
ff_hot   9.1                     5.5                 3.9                 3.0
=======  ======================  ==================  ==================  ======================

The budgets are at most 1 uA and 100 us at every corner (``off_current``,
``en_startup`` at most 50 us, ``wake_time``, ``wake_toggled``). A sample
whose offset lies within 25 mV of the outputs' rest has a wake time of
zero. The toggle bench's figures count whole half-bits of 2 us, whose
centres lie 1 us apart from the rises. After the 20 us drop the half-bit
centred 1 us after the rise is still wrong while the bias starts, and from
the next one (the one after that at ss_hot) every half-bit is right. After
the 50 ns drop the bias has barely moved: the first half-bit is right at
ff_cold (code 0) and ff_hot, and the second elsewhere (per-drop figures
``wake1_us`` and ``wake2_us`` in the bench's output).

Model
-----

``model/chala_model.sv`` is a real-number model of the whole amplifier for
Icarus. Each cell is a tanh-limited pair with one RC pole, the two stage
loops and the offset loop are closed as in the circuit, and the trim
scales the input cell's tail by the weight of each leg. The offset loop's
feed and low-pass each carry an excess pole near 5 MHz, because the loop
still sets about 0.4 dB of the gain at 450 kHz. Its parameters come from
block runs of the whole circuit at each corner, where the offset loop's
excess poles and the high-pass gain are fitted at 450 kHz; the model is
judged against the transistors at 150 kHz and 1.5 MHz, which no fit uses.
From the same run (``signoff run signoff/chala.toml`` of 2026-12-23,
every block extracted):

=======  ==========  ============  ====================================  ===================
Corner   Upper edge  Upper edge,   Gain error, model minus transistors   Limited swing,
         model       transistors   at 150 kHz / 1.5 MHz (450 kHz, fit)   model / transistors
=======  ==========  ============  ====================================  ===================
tt       4.01 MHz    4.13 MHz      +0.012 / -0.068 dB (-0.022)           185 / 184 mVpk
ss_cold  3.24 MHz    3.33 MHz      +0.011 / -0.089 dB (-0.026)           148 / 147 mVpk
ss_hot   3.14 MHz    3.21 MHz      +0.014 / -0.085 dB (-0.031)           236 / 234 mVpk
ff_cold  5.09 MHz    5.28 MHz      +0.011 / -0.071 dB (-0.013)           155 / 154 mVpk
ff_hot   4.90 MHz    5.06 MHz      +0.012 / -0.064 dB (-0.017)           245 / 243 mVpk
=======  ==========  ============  ====================================  ===================

The row ``model_gain`` (at most 0.3 dB) takes the worse of 150 kHz and
1.5 MHz at each corner; the model reads low near the upper edge, where its
one-pole cells roll off a little earlier than the transistors' (its upper
edge is 2.3 to 3.6 % low, ``model_f_high``).

Area
----

Every block is drawn, and the areas are the layouts' own
(``CELL.area_um2`` of each configuration's LVS, ``make signoff`` of
2026-12-23):

============  ==========  ===========================================
Block         Area (um2)  Source
============  ==========  ===========================================
chala_input   28549       drawn, ``chala_input.area_um2``
chala_stage1  7635        drawn, ``chala_stage1.area_um2``
chala_stage2  8933        drawn, ``chala_stage2.area_um2``
chala_dcoc    42650       drawn, ``chala_dcoc.area_um2``
chala_bias    11630       drawn, ``chala_bias.area_um2``
chala         134375      the assembled macro, ``chala.area_um2``
============  ==========  ===========================================

.. figure:: chala.png

   The macro as drawn (``make pictures``): the input cell, stage 1 and
   stage 2 along the top, the offset loop upside down under them, the bias
   on end at the right, the channel between the rows and the supply
   straps round the edge.

Curves
------

The plots are drawn by ``doc/plots.py`` (``make plots``, outside CI) from
the runs that the make target makes, each named below.

.. figure:: plots/gain.png

   Gain against frequency at code 8 at each corner, with every block
   extracted and the macro's top-level wire loads (solid) and on the
   schematic (dashed).
   ``signoff sim signoff/chala.toml ac --at trim_code=8 --samples 0``, with
   and without ``--schematic``.

.. figure:: plots/burst.png

   Output of the 500 kb/s 1010 bursts at 40 and 400 mVpp, tt, code 8,
   extracted. ``signoff sim signoff/chala.toml burst --corner tt --at
   trim_code=8``.

.. figure:: plots/trim.png

   Gain against trim code at 1.8 V and 27 C for each process, extracted,
   from the trim bench's replay. ``signoff sim signoff/chala.toml trim
   --samples 0``.

.. figure:: plots/offset.png

   Output offset of 30 mismatch samples at each corner, code 8,
   extracted. ``signoff sim signoff/chala.toml offset``.

.. figure:: plots/errors.png

   Bit errors against input amplitude over a PRBS-9 Manchester record of
   2000 bits at 500 kb/s, on the model with tt parameters at code 8 and
   90 uVrms of input noise (10 kHz to 2 MHz) added, for a slicer that
   needs 50 mV and for one of zero threshold. ``make ber``.

Each half-bit is decided at its centre, and a bit is right only when both
halves are. The first curve takes the chip's slicer to need 50 mV, the
slicer sensitivity that the design plan budgets for (Chala architecture,
"Budgets") and the burst bench's bit criterion. An output inside +-50 mV
counts as an error, so at 2 mVpp and below every bit is wrong, and the
curve marks where the limited output reaches 50 mV (1348 errors in 2000
bits at 3 mVpp, 54 at 4 mVpp and none from 5 mVpp). It shows the gain,
not the noise. The second curve is a slicer of zero threshold that holds
its last decision while the output is exactly zero, which shows the
noise-limited sensitivity of the amplifier itself: 114 errors at
0.5 mVpp, 18 at 0.7 mVpp, 1 at 1 mVpp and none from 2 mVpp (``make
plots`` of 2026-12-23, model at tt with the block runs of every block
extracted).
