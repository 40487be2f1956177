# Chala

Chala is a limiting-amplifier hard macro on SKY130 for the on-off-keyed
wake-up receiver of a sensor chip. It takes a DC-blocked differential
baseband, gives 30 dB of gain from about 40 kHz to 4.1 MHz, and drives the
chip's slicer. It runs from 1.62 to 1.98 V and from -40 to 125 C on about
36 uA. Every circuit is a hand-written ngspice netlist on the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The gain trim search
and the real-number model are SystemVerilog.

```
 inp/inn --[high-pass]--[input cell, 5 dB]--+--[stage 1, 13 dB]--[stage 2, 12 dB]--+-- outp/outn
                         ^ trim3..trim0     |   3 cells + feedback  3 cells + feedback
                                            +<------[offset loop: RC low-pass + pair]--+
 bias: beta multiplier (K = 8, res_high_po) with start-up --> vbn, vbc to every tail, vcmi to the high-pass
```

Each gain stage is three resistively loaded NMOS pairs closed into a
third-order loop by a feedback pair from the third cell's output into the
first cell's load. The loop gain sits near 1.5, so each stage has a pair of
complex poles that peak slightly. The stages are deliberately non-uniform:
stage 2's cell poles sit at twice stage 1's, and the input cell's pole
below stage 1's, so the peaks and droops of the three fill each other and
the chain stays flat to its edge. Every pole is a res_high_po resistor
against a MIM capacitor, and every gm follows the multiplier's resistor,
so the gains and the band track over process and temperature. The trim
pins scale only the input cell's tail, from 0.70 to 1.30 of nominal.

## Pins

The macro is 495.21 by 271.35 um (`layout/chala.tcl`, as the LEF gives
it). Every signal pin is a 0.3 um wire that meets the edge; the supplies are
2 um met4 straps down the two side edges, each the full height.

| Pin | Direction | Level | Layer, side | Function |
|---|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | met4, right edge, full height | supply |
| vss | supply | 0 V | met4, left edge, full height | ground and substrate |
| inp, inn | input | AC-coupled, 40 to 400 mVpp differential | met1, left edge, y = 219.40 / 220.10 um | baseband, DC-blocked inside |
| outp, outn | output | vdd - 90 mV common mode, about 170 mVpk limited | met1, right edge, y = 212.68 / 213.38 um | to the slicer, 200 fF each |
| trim3..trim0 | input | 1.8 V CMOS, static | met2, top edge, x = 242.72 (trim3) to 244.82 um (trim0) | gain trim code, trim3 the MSB |
| en | input | 1.8 V CMOS, active high | met2, bottom edge, x = 470.89 um | enable; low powers the macro down |

Every bench drives `en` high through 1 kohm from a level that follows the
supply, as it drives the trim pins, except the `power` bench, which holds
it low until 200 us, and the `toggle` bench, which drops it twice.

## Results

The table is written by `doc/characteristics.py` (`make characteristics`)
from the whole `signoff run signoff/chala.toml` named in its first line,
with all five leaf blocks drawn and extracted and the top cell's wiring
from the drawn macro (`cells/wires/chala.spice`). Min and max are taken
over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), trim codes 0
and 15 where a row runs at both, and the mismatch samples where a row has
them (30 for the offset, 8 for each trim row and for the wake). The gain
rows take the code that the trim search chose against the model. The
datasheet (`doc/datasheet.rst`) gives the same table.

<!-- characteristics_chala: written by doc/characteristics.py (make characteristics); do not edit -->

From `signoff run signoff/chala.toml` of 2026-12-23, with every block extracted.

| Row | Limit | Min | Typ (tt) | Max | Where min / max | Unit | Source |
|---|---|---|---|---|---|---|---|
| function_typical | <= 0 | 0 | 0 to 0 | 0 | tt code 0 / tt code 0 |  | extracted blocks |
| function | <= 0 | 0 | 0 to 0 | 0 | tt code 0 / tt code 0 |  | extracted blocks |
| gain | 26 to 34 | 29.3 | 30.19 | 30.53 | ss_cold / ff_hot | dB | extracted blocks, model search |
| f_low | 10 to 100 | 30.74 | 40.05 to 40.3 | 51.37 | ss_hot code 15 / ff_cold code 0 | kHz | extracted blocks |
| f_high | >= 2 | 3.207 | 4.121 to 4.13 | 5.28 | ss_hot code 0 / ff_cold code 15 | MHz | extracted blocks |
| peaking | <= 3 | 1.625e-05 | 0.009542 to 0.009987 | 0.09798 | ff_cold code 0 / ff_hot code 15 | dB | extracted blocks |
| offset | -30 to 30 | -8.175 | -7.896 to 6.363 | 6.528 | ss_hot / ss_hot | mV | extracted blocks |
| supply_current | <= 60 | 35.54 | 35.54 | 35.54 | tt code 15 / tt code 15 | uA | extracted blocks |
| duty_40mv | 45 to 55 | 49.78 | 49.79 to 49.9 | 49.93 | ss_hot code 0 / ss_cold code 15 | % | extracted blocks |
| duty_400mv | 45 to 55 | 50.02 | 50.03 to 50.07 | 50.09 | ff_hot code 0 / ss_hot code 15 | % | extracted blocks |
| trimmed_gain | 29 to 31 | 29.9 | 29.9 to 30.21 | 30.22 | ff_cold temp=27 vdd=1.8 sample 6 / ss_hot temp=27 vdd=1.8 sample 5 | dB | extracted blocks, model search |
| noise (stretch) | <= 150 | 82.79 | 94.91 | 114.6 | ff_cold / ss_hot | uV | extracted blocks |
| peaking_flat (stretch) | <= 1 | 1.625e-05 | 0.009542 to 0.009987 | 0.09798 | ff_cold code 0 / ff_hot code 15 | dB | extracted blocks |
| stage1_phase_margin | >= 45 | 99.64 | 106.6 | 117.2 | ff_hot / ss_cold | deg | extracted blocks |
| stage1_gain_margin | >= 10 | 13.32 | 13.97 | 14.83 | ff_hot / ss_cold | dB | extracted blocks |
| stage2_phase_margin | >= 45 | 102.8 | 107.6 | 115.2 | ff_hot / ss_cold | deg | extracted blocks |
| stage2_gain_margin | >= 10 | 13.13 | 13.47 | 13.95 | ff_hot / ss_cold | dB | extracted blocks |
| dcoc_phase_margin | >= 45 | 89.21 | 89.82 | 90.49 | ff_hot / ss_cold | deg | extracted blocks |
| bias_startup | <= 50 | 5.857 | 6.783 | 9.428 | ff_cold / ss_cold | us | extracted blocks |
| model_f_high | <= 15 | 2.251 | 2.832 | 3.607 | ss_hot / ff_cold | % | model against extracted blocks |
| logic_bench | <= 0 | 0 | 0 | 0 | tt / tt |  | RTL in Icarus |
| logic_reset | <= 0 | 0 | 0 | 0 | tt / tt |  | RTL in Icarus |
| flow_setup_slack | >= 0 | 78.01 | 78.01 | 78.01 | tt / tt | ns | routed logic, both corners |
| flow_hold_slack | >= 0 | 0.2072 | 0.2072 | 0.2072 | tt / tt | ns | routed logic, both corners |
| flow_derate | >= 5 | 5 | 5 | 5 | tt / tt | % | routed logic, both corners |
| flow_route_violations | <= 0 | 0 | 0 | 0 | tt / tt |  | routed logic, both corners |
| stage1_loop_gain | 1.2 to 1.8 | 1.359 | 1.555 | 1.679 | ss_cold / ff_hot |  | extracted blocks |
| stage2_loop_gain | 1.2 to 1.8 | 1.497 | 1.61 | 1.657 | ss_cold / ff_hot |  | extracted blocks |
| stage_width_ratio | 1.5 to 2.5 | 1.794 | 1.869 to 1.869 | 1.949 | ff_hot code 15 / ss_cold code 0 |  | extracted blocks |
| trim_reach_low | <= 29 | 27.21 | 27.33 to 28.42 | 28.59 | ss_hot temp=27 code 0 vdd=1.8 sample 8 / ff_cold temp=27 code 0 vdd=1.8 sample 7 | dB | extracted blocks |
| trim_reach_high | >= 31 | 32.25 | 32.42 to 33.45 | 33.67 | ss_hot temp=27 code 15 vdd=1.8 sample 8 / ff_cold temp=27 code 15 vdd=1.8 sample 7 | dB | extracted blocks |
| gain_fast_cold_low_supply | 26 to 34 | 29.19 |  | 29.19 | ff_cold vdd=1.62 / ff_cold vdd=1.62 | dB | extracted blocks, model search |
| gain_flat (stretch) | 29 to 31 | 29.3 | 30.19 | 30.53 | ss_cold / ff_hot | dB | extracted blocks, model search |
| model_gain | <= 0.3 | 0.0639 | 0.0682 | 0.0891 | ff_hot / ss_cold | dB | model against extracted blocks |
| input_pole_ratio | 0.75 to 1 | 0.9013 | 0.9021 | 0.9053 | ss_hot / ff_cold |  | model against extracted blocks |
| off_current | <= 1 | 0.0002 | 0.000261 | 0.009085 | ff_cold code 15 / ff_hot code 15 | uA | extracted blocks |
| wake_time | <= 100 | 0 | 2.319 to 4.006 | 6.789 | ss_hot code 0 sample 2 / ss_hot code 15 sample 1 | us | extracted blocks |
| en_startup | <= 50 | 5.056 | 6.009 | 7.492 | ff_cold code 15 / ss_hot code 15 | us | extracted blocks |
| wake_toggled | <= 100 | 3.025 | 3.025 to 3.025 | 5.025 | tt code 0 / ss_hot code 0 | us | extracted blocks |
| supply_coupling | <= 100 | 11.61 | 11.61 | 24.61 | tt / ss_hot | uV/V | extracted blocks |
| trim_accuracy | <= 0.25 | 0.0128 | 0.0524 to 0.2141 | 0.219 | ss_hot temp=27 vdd=1.8 sample 2 / ss_hot temp=27 vdd=1.8 sample 5 | dB | extracted blocks, model search |

<!-- end of characteristics_chala -->

Every cell pair, and the input cell's pair, sits in an isolated p-well with
its body on its common source, so that its gm*R follows the bias over
temperature as the bias unit's does (design notes, "Stage gains over
temperature"). The gain spread over mismatch, the input pad and the
placement of the bias's tail-diode units stand in `signoff/pending`, which
CI prints, each with its figure and reason. The
crossings record in `doc/` holds the blocks' shortest benches and the trim
bench at seven crossings of process, passives, supply and temperature
(`make crossings`, outside CI).

## Power-down

With `en` low the bias's PMOS gates are pulled to vdd and `vbn` and `vbc`
to vss, and a switch in series with the start-up's kick opens, so no tail,
trim leg or common-mode replica carries current and only leakage is left.
The outputs then rest at vdd through their loads with no differential, so
they are invalid while `en` is low and for the wake time after it rises.
The chip must mask its slicer with a copy of `en` delayed by at least
100 us. `en` may rise together with the supply or at any time after it,
since the start-up runs in both cases. The offset loop's capacitor decays
with 94 us while `en` is low, so after a long power-down the wake cancels
the offset afresh, and after a short one it starts from part of its old
correction.

The `power` bench ramps the supply with `en` low and no input, averages
the supply current from 150 to 195 us, and raises `en` at 200 us. The
start-up (`en_startup`) runs from the rise of `en` until every tail is
within 5 % of its final current. The wake time (`wake_time`) runs from the
rise of `en` to the last moment at which the differential output is more
than 25 mV from its final value, the mean of the run's last 20 us; it runs
over 8 mismatch samples at every corner, because the output offset that
the offset loop cancels afresh after a power-down comes from mismatch.
The `toggle` bench runs a 40 mVpp 1010 burst from 20 to 620 us, drops
`en` for 20 us at 300 us and for 50 ns at 470 us, and finds after each
rise the first half-bit from which every later one is right
(`wake_toggled`, the worse of the two). From `signoff run
signoff/chala.toml` on 2026-12-23, every block extracted:

| Corner | Supply current, `en` low, code 15 (`off_current`) | Start-up from `en` (`en_startup`) | Wake time, worst of 16 samples (`wake_time`) | After `en` low for 20 us / 50 ns (`wake_toggled`, per drop) |
|---|---|---|---|---|
| tt | 0.26 nA | 6.0 us | 4.0 us | 3.0 / 3.0 us |
| ss_cold | 0.36 nA | 7.2 us | 4.7 us | 3.0 / 3.0 us |
| ss_hot | 8.4 nA | 7.5 us | 6.8 us | 5.0 / 3.0 us |
| ff_cold | 0.20 nA | 5.1 us | 3.4 us | 3.0 / 1.0 to 3.0 us |
| ff_hot | 9.1 nA | 5.5 us | 3.9 us | 3.0 / 1.0 us |

The limits are 1 uA, 50 us, 100 us and 100 us. The toggle figures count
half-bits of 2 us, centred 1 us apart from the rises: after the 20 us drop
the first half-bit is still wrong while the bias starts; after the 50 ns
drop the bias has barely moved.

## Trim

The gain is trimmed once on the tester, at 1.8 V and 27 C, by the logic
block `chala_trim` (`rtl/chala_trim.sv`), a 4-bit successive-approximation
search clocked at 10 MHz. The tester drives a 2 mVpp tone at 450 kHz,
measures the output amplitude at the code on `trim`, and answers whether it
lies above the 30.30 dB target. At 2 mVpp the stages' feedback pairs begin
to limit and the reading is 0.10 to 0.12 dB above the small-signal gain at
the codes the search ends on, so the target is that much plus half a code
step above 30 dB, as the trim bench's `aim()` computes it on the nominal
sample at tt, ss_hot and ff_cold. The handshake
for the tester:

1. Release `rst_n` and raise `start`. The logic raises `busy` and puts 1000
   on `trim`.
2. Let the amplifier settle at the code on `trim` (5 us is ample), measure
   and set `cmp_high` (1 when the amplitude is above the target).
3. Raise `cmp_valid` at any phase of `clk` and hold it for at least 6 clock
   periods with `cmp_high` steady. The logic samples `cmp_high` on the
   fourth or fifth clock edge after the rise and puts the next trial code
   on `trim` by then.
4. Drop `cmp_valid` for at least 6 clock periods before its next rise, and
   measure the new code from the moment it dropped.
5. After the fourth comparison `busy` falls and `done` rises. `trim` holds
   the result until the next `start` or reset.

A pulse or gap of `cmp_valid` narrower than one clock period is ignored,
and a `start` during a search restarts it. `start` must not be given within
6 clock periods of a rise of `cmp_valid`.

The trim bench searches against each sample's own model, whose trim law
is taken leg by leg from that sample's block runs, and replays the code on
its transistors. Over 8 mismatch samples at each of tt, ss and ff, the
gain after trim at 1.8 V and 27 C lies 29.90 to 30.22 dB, within the
0.25 dB of the project row `trim_accuracy` (worst 0.219 dB, ss sample 5).
Three of the 24 trims end one code from the code nearest 30 dB, and the
model reads 0.018 to 0.033 dB below the transistors at the chosen code
(the whole run named in "Results"). `make trim-held-out` runs the same
search on 8 samples of another draw at each process, which set nothing in
the search (design notes, "Model and trim").

## Drawn blocks

Every block is drawn by one Magic script under `layout/` from the kit's
device generators, and `layout/chala.tcl` assembles the macro from their
GDS; `make layout` runs them all and writes the GDS and the LEF under
`build/layout/`. Each block has a configuration of its own, which runs
DRC, LVS and one or two rows on that block extracted in the whole circuit
(the other blocks as schematics). From `make signoff` on 2026-12-23
(`signoff run signoff/NAME.toml` for each):

| Block | Script | Area (`CELL.area_um2`) | Extracted wiring (`CELL.wiring_fF`) | DRC, LVS | Picture |
|---|---|---|---|---|---|
| `chala_input` | `layout/chala_input.tcl` | 28,549 um2 | 1,702 fF | 0, 54 devices match | `doc/chala_input.png` |
| `chala_stage1` | `layout/chala_stages.tcl` | 7,635 um2 | 617 fF | 0, 55 devices match | `doc/chala_stage1.png` |
| `chala_stage2` | `layout/chala_stages.tcl` | 8,933 um2 | 674 fF | 0, 61 devices match | `doc/chala_stage2.png` |
| `chala_dcoc` | `layout/chala_dcoc.tcl` | 42,650 um2 | 1,800 fF | 0, 36 devices match | `doc/chala_dcoc.png` |
| `chala_bias` | `layout/chala_bias.tcl` | 11,630 um2 | 923 fF | 0, 42 devices match | `doc/chala_bias.png` |
| `chala` (macro) | `layout/chala.tcl` | 134,375 um2 | 6,389 fF, flat | 0, 248 devices and 11 ports match | `doc/chala.png` |

The blocks take 99,397 um2 of the macro's 134,375 um2.

<!-- characteristics_blocks: written by doc/characteristics.py (make characteristics); do not edit -->

From `signoff run` of each block's configuration, 2026-12-23.

| Row | Limit | Min | Typ (tt) | Max | Where min / max | Unit | Source |
|---|---|---|---|---|---|---|---|
| stage1_gain | 12.5 to 13.5 | 12.88 | 13.07 | 13.23 | ss_cold / ff_hot | dB | extracted stage in the whole circuit |
| stage1_f_high | >= 3.2 | 3.993 | 4.899 | 5.944 | ss_cold / ff_hot | MHz | extracted stage in the whole circuit |
| stage2_gain | 11.5 to 12.5 | 11.71 | 12.09 | 12.38 | ss_cold / ff_hot | dB | extracted stage in the whole circuit |
| stage2_f_high | >= 6.4 | 7.837 | 9.215 | 10.73 | ss_cold / ff_hot | MHz | extracted stage in the whole circuit |
| input_gain | 5.2 to 6.2 | 5.411 | 5.583 | 5.69 | ss_cold / ff_hot | dB | extracted block |
| input_f_high | >= 2.7 | 2.77 | 3.235 | 3.811 | ss_cold / ff_hot | MHz | extracted block |
| dcoc_phase_margin | >= 45 | 89.45 | 90.03 | 90.67 | ff_hot / ss_cold | deg | extracted block |
| dcoc_gain_margin | >= 10 | 30.07 | 31.1 | 32.26 | ff_hot / ss_cold | dB | extracted block |
| bias_startup | <= 50 | 5.41 | 6.117 | 8.985 | ff_hot / ss_cold | us | extracted block |
| off_current | <= 1 | 0.0002241 | 0.0002241 | 0.009599 | tt code 15 / ff_hot code 15 | uA | extracted block |

<!-- end of characteristics_blocks -->

### Input cell

The pair is common-centroid (D A B B A D) in its own isolated p-well tied
to its tail, as the stages' pairs are. The trim legs are drawn as
netlisted, each one finger at its own width, side by side in one row and
one orientation with a dummy at each end; the base leg sits in the middle
with the widest legs beside it. The high-pass capacitors alternate p and n
in two rows about the signal channel, and the two resistor strings run in
mirror order (D P1 N10 P2 N9 ... P10 N1 D), each n strip with its wiring
the mirror of its p twin, because vcmi carries the supply to both. The
loads run D p n D n p D, so each strip has its twin on one side and a
dummy on the other, and the pole capacitors are mirrored so that both
bottom-plate contact strips lie outside.

### Offset loop

The pair is common-centroid (D A B B A D) on the substrate at the edge
where its drains, the input cell's outputs, leave. The floating capacitor
is ten tiles in one row, A B B A B A A B B A, with the B tiles mirrored.
The two resistor strings are interleaved (P1 N1 N2 P2 P3 N3 ...) with a
dummy at each end, and each joint returns in met2 over the strip that it
feeds, with a vss shield between every two returns.

### Bias

The multiplier's K = 8 bank stands four units a side of its unit XN1, with
a dummy at each end, and its PMOS mirror runs D 3A 1 4 3B 2 3C D. R_b's
two strips lie side by side between dummies. The `en` switches sit in the
NMOS row beside the start-up. The bias is drawn in met1 and met2 only, so
the macro's straps pass over it.

### Macro

`layout/chala.tcl` places the five blocks and joins them with straight
met1 and met2 wires in the top cell. The chain runs left to right along
the top row (input cell, stage 1, stage 2); the offset loop lies upside
down under it, its outputs and its vss edge facing the channel between the
rows; the bias stands on end at the right, spanning both rows, with its
ports facing the bottom edge. Each differential pair is drawn alike
segment by segment: where its two sides leave two ports for two columns,
both spurs run out to the farther column, both columns span every height
that either side joins, and both tracks span every column, so each side
crosses its twin once at every turn and both carry the same met1 and met2
(the script adds up each side's metal layer by layer and stops if a pair
differs). The offset loop's output pair has a vss shield between its
sides as well as outside, since their coupling counts twice against the
input cell's pole; the other pairs have a shield on each side, vss lines
carry the blocks' own shields on beside the pairs' spurs at both stages'
edges, the input cell's outputs and the offset loop's outputs, and beside
the output pins, and a vss line runs under and over each stage's feedback
pair where it crosses the stage's top. vss is a met4 strap down the left edge and a met3
strap along the channel from stage 1 to the bias, clear of the offset
loop's output pair; vdd a met4 strap down the right edge and met3 straps
along the bottom and the top; each 2 um wide for a macro of under 60 uA.

`signoff run signoff/chala_macro.toml` runs DRC, LVS and the LEF check on
the macro and holds, on its flat extraction at tt, ss_hot (lowest band
edge) and ff_hot (highest peaking), the rows that its top-level wiring can
move:

<!-- characteristics_macro: written by doc/characteristics.py (make characteristics); do not edit -->

From `signoff run signoff/chala_macro.toml` of 2026-12-23, the assembled macro extracted flat.

| Row | Limit | Min | Typ (tt) | Max | Where min / max | Unit | Source |
|---|---|---|---|---|---|---|---|
| f_high | >= 2 | 3.207 | 4.121 to 4.13 | 5.058 | ss_hot code 0 / ff_hot code 15 | MHz | extracted macro |
| peaking | <= 3 | 0.009532 | 0.009532 to 0.009978 | 0.09915 | tt code 15 / ff_hot code 15 | dB | extracted macro |
| function | <= 0 | 0 | 0 to 0 | 0 | tt code 0 / tt code 0 |  | extracted macro |
| duty_40mv | 45 to 55 | 49.76 | 49.81 to 49.9 | 49.9 | ss_hot code 0 / tt code 15 | % | extracted macro |

<!-- end of characteristics_macro -->

The top cell's own wiring, extracted with the five blocks taken out, is
the wire load that `signoff/chala.toml`'s benches attach above the
schematic top cell (`cells/wires/chala.spice`, written by
`layout/top_wires.py`, `make top-wires`; CI checks that the committed file
is what the drawn top cell gives). Each side of the offset loop's output
pair, which is the input cell's output, carries 56.16 and 56.14 fF to vss
and 1.85 fF to the other side; stage 1's outputs 18.70 and 18.72 fF and
15.6 fF between them; the macro's outputs 43.60 and 43.68 fF and 35.8 fF
between them. The bias lines run side by side in the channel, 46 fF from `vbn` to `vbc`.

### Gain stages

`layout/chala_stages.tcl` places and straps both gain stages. Each stage is drawn in rows from the bottom up: the tail
mirrors, the cascodes, the pairs, the signal channel, the pole capacitors
over a channel of their own, the load channel and the load resistors.

Every pair is common-centroid (D A B B A D) with a dummy at each end, and
within each half the two drains face each other, so both sides see a
source on one hand and the other side's drain on the other. The three cell
pairs of a stage sit in one deep n-well. Its n-well ring on vdd and an
n-well wall between neighbouring pairs leave each pair an isolated p-well,
tapped to the pair's own common source (`s1_src1` and so on), and the
dummies there are tied whole to that source. The feedback pair stays on
the substrate with its body on vss.

The dummies' gate straps in a cell carry on up beside the outer (A) gate
straps, so that these see the pair's source where the inner (B) ones see
their twin. The feedback pair's source follows its gates too loosely for
that, so it has a source strap up the middle of each of its three source
gaps instead, and every one of its gate straps has its drain on one hand
and a source strap on the other.

Each load is two res_high_po strips in series, and every strip carries its
current from left to right. The twelve strips and two dummies form one
array in which each cell's strips run 1p 1n 1n 1p (for example the first
strip of `s1_out1p`'s load, then `s1_out1n`'s first and second, then
`s1_out1p`'s second). The pole capacitors are split into halves with
swapped plates, in one row 1A 2A 3A 3B 2B 1B with the B halves mirrored.

The routing is drawn so that both sides of a pair see the same
surroundings, because any difference turns supply and substrate noise into
signal. In every channel a vss shield runs on both sides of each pair, both
tracks of a pair run exactly as far, and a strap onto one side carries on
over the other side's track, so both sides have the same length of wire
and the same crossings. The strip ends leave in a staircase of columns,
the two strips that end on one pair side by side with alike straps, and
vss shields in met1 and li between the groups. Every met1 shield runs out
past the last column and every shield column up past the top strip, so
the lower and upper strap of a group have the same shields. The array's
strips sit at 1.2 um instead of the generator's 0.83 um to make room for
the li shields.

The isolated p-wells take 48 by 11 um in stage 1 and 57 by 14 um in stage
2 and add about 3 um to each stage's height. The shields doubled the
stages' wiring, and the load strips were shortened and the pole
capacitors shrunk for it (design notes, "Stages drawn again").

The `supply` bench puts 1 V of AC on vdd with both inputs held at zero
through the 10 kohm source, and prints the differential output over the
chain's own differential gain at 1 and 4 MHz. A symmetric schematic gives
zero, so with no mismatch sample the figure is the drawn blocks' and the
top-level wiring's own asymmetry, and not the part's supply rejection: the
resistive loads carry the supply's ripple to the cells' output common mode,
and device mismatch turns a share of it into a differential signal that
the later cells amplify, which this bench does not measure. From the whole
run named in "Results":

| Corner | 1 MHz | 4 MHz |
|---|---|---|
| tt | 7.3 uV/V | 11.6 uV/V |
| ss_cold | 5.5 uV/V | 13.9 uV/V |
| ss_hot | 5.2 uV/V | 24.6 uV/V |
| ff_cold | 10.6 uV/V | 20.7 uV/V |
| ff_hot | 10.0 uV/V | 20.1 uV/V |

The project row `supply_coupling` asks for at most 100 uV/V at 4 MHz at
every corner. The first drawn stages gave 731 uV/V at 4 MHz and tt; the
first assembly of the macro, whose pairs' two sides differed by up to
3.4 fF at the top level, gave 152 to 279 uV/V (design notes, "Blocks
drawn and the macro assembled").

The pictures are drawn by `doc/plot_layout.py` (`make pictures`).

## Views

| View | Where | Made by |
|---|---|---|
| Schematic | `cells/`, one hand-written ngspice subcircuit a block; `cells/chala.spice` is the top cell, instances only | hand-written |
| Layout scripts | `layout/`, one Magic script a block (`chala_stages.tcl` for both gain stages), `chala.tcl` for the macro, `common.tcl` for their shared procedures | hand-written |
| GDS | `build/layout/chala.gds` for the macro, `build/layout/chala_*.gds` for each block (not committed) | `make layout` |
| LEF abstract | `build/layout/chala.lef`: size, the pins of the table above with their direction (vdd and vss inout) and use (vdd power, vss ground, the rest signal), every other shape under an obstruction (not committed) | `make layout` (Magic's `lef write -hide`); `tests/test_views.py` holds each pin's direction and use to the stub |
| Verilog stub | `verilog/chala.v`, a black box with the macro's pins in the top cell's order, vdd and vss under `USE_POWER_PINS` | hand-written; `tests/test_views.py` holds it to `cells/chala.spice` |
| Extracted netlist | the macro's flat extraction, with the schematic's port order, under `build/signoff/chala_macro/netlists/chala.spice`, and each block's under its own configuration (not committed) | `make signoff`, or `signoff extract signoff/chala_macro.toml chala` |
| Top-level wire loads | `cells/wires/chala.spice`, the top cell's own wiring for benches that run the schematic top cell | `make top-wires` (generated) |
| Real-number model | `model/chala_model.sv`, with its parameters made afresh from block runs at each corner by `benches/blocks.sp` | hand-written model; parameters by the `model` bench |
| RTL | `rtl/chala_trim.sv`, the trim search; its testbench, the tester model and the bench script in `rtl/` | hand-written |
| Flow | `flow/`, the stock OpenROAD flow on `chala_trim` for sky130hd | `make flow` |
| Benches | `benches/`, plain ngspice decks, the model, trim and bit-error benches, and `measure.py` | hand-written |
| Datasheet | `doc/datasheet.rst`, with its curves in `doc/plots/`, its tables from `make characteristics` and the layout pictures from `make pictures` | |

## Sign-off

The project needs `signoff`, installed on the machine, with ngspice 45,
Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `signoff
run` judges every row of the specification at every corner and prints a
verdict on its last line. Only a last line of SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`
and is not signed off.

Draw the blocks and the macro, then run the benches, DRC, LVS and the
LEF check through signoff on every configuration in `signoff/` (`chala`
with every leaf block extracted, `chala_macro` for the assembled macro,
and `chala_input`, `chala_stage1`, `chala_stage2`, `chala_dcoc` and
`chala_bias` for each block alone):

    make layout
    make signoff

Run the project's own tests (the measurements, the block-run fits, the
bench scripts' failure paths, the flow report reader, the datasheet
generators, the crossings record and the views). It draws the layout
first, since the views' tests read the LEF. The first run makes a venv under
`build/venv` with matplotlib from PyPI:

    make test

CI runs `.ci/run`, which calls `make test`, checks that
`cells/wires/chala.spice` is what `make top-wires` gives from the drawn top
cell, calls `make signoff` (which draws every block and the macro first)
and prints `signoff/pending`.

While designing, one bench at one corner runs with `make bench BENCH=loops
CORNER=ss_cold`. Outside CI, `make gmid` prints gm/ID of the bias unit and
every cell pair and gm*R of stage 1's last cell at every corner on the
schematic, `make gain-sigma` the midband gain's spread over 30 mismatch
samples at code 8, `make crossings` each block's shortest bench at the
crossings into the crossings record, `make ber` the model's bit errors
against input amplitude for a slicer that needs 50 mV and for one of zero
threshold, `make plots` the datasheet's curves,
`make characteristics` the datasheet's and this README's tables from the
last whole run, `make trim-held-out` the trim on 8 samples of another draw
at each of tt, ss_hot and ff_cold, and `make pictures` the layout
pictures.

Each configuration plants its own faults as patches to a copy. In `chala`,
a start-up clear device drawn at cascode size (caught by `bias_startup`),
the input cell's pole capacitors placed from the high-pass tile (caught by
`input_pole_ratio`, a figure of the model's block runs), both in the cell
file and in the block's layout script, which the copy draws again, and the
trim logic taking `cmp_valid`'s level instead of its edge (caught by
`logic_bench`).
In `chala_stage1`, its pairs' gate straps left uncrossed in the layout
script and its feedback drains swapped in the netlist (both caught by
LVS). In `chala_macro`, the top script joining the offset loop's output
pair to stage 1's inputs the wrong way round (caught by the macro's
LVS).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, the top cell, and `cells/wires/` with the top-level wire loads from the drawn macro (generated) |
| `layout/` | one Magic script a block, the macro's script, their shared procedures, and the top-level wire extractor |
| `verilog/` | the macro's black-box stub for a digital top |
| `model/` | the real-number model |
| `rtl/` | the trim logic, its testbench, the tester model and the bench script |
| `flow/` | the flow configuration, constraints, corner report and figure reader for `chala_trim` |
| `benches/` | the ngspice decks (`ac`, `burst`, `offset`, `loops`, `startup`, `noise`, `power`, `toggle`, `supply`, `stage`, `input`, `gmid`), the block runs and the model, trim and bit-error benches, their shared drive and fixtures, `measure.py`, and the crossings plan and its record writer |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `tests/` | the project's own tests, typed-in report excerpts in `tests/cases/`, and the planted faults |
| `doc/` | the datasheet and its curves, tables and their generators, the design review, the design notes, the crossings record, the layout pictures and their generator |
