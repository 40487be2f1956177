# Chala

Chala is a limiting-amplifier hard macro on SKY130 for the on-off-keyed
wake-up receiver of a sensor chip. It takes a DC-blocked differential
baseband, gives 30 dB of gain from about 40 kHz to 4.2 MHz, and drives the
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

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | supply, ground and substrate |
| inp, inn | input | AC-coupled, 40 to 400 mVpp differential | baseband, DC-blocked inside |
| outp, outn | output | vdd - 90 mV common mode, about 170 mVpk limited | to the slicer, 200 fF each |
| trim3..trim0 | input | 1.8 V CMOS, static | gain trim code, trim3 the MSB |
| en | input | 1.8 V CMOS, active high | enable; low powers the macro down |

Every bench drives `en` high through 1 kohm from a level that follows the
supply, as it drives the trim pins, except the `power` bench, which holds
it low for 1 ms first.

## Results

The figures come from `make signoff` on 2026-12-22, which runs `signoff
run` on every configuration, with both gain stages drawn and extracted; the
bias, input cell and offset loop are schematics with estimated wire loads.
Each row gives tt and the worst of the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) at trim codes 0 and 15, with 30 mismatch samples for the
offset and 8 for each trim row. The gain rows take the code that the trim
search chose against the model. The datasheet (`doc/datasheet.rst`) gives
min, typ and max of every row.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Bit errors, both bursts (`function_typical`, `function`) | 0 | 0 | 0 | extracted |
| Midband gain after trim (`gain`) | 26 to 34 dB | 30.15 dB | 29.29 dB (ss_cold) to 30.45 dB (ff_hot) | extracted, code from the model |
| Gain after trim at 1.8 V, 27 C (`trimmed_gain`) | 29 to 31 dB | 29.94 to 30.21 dB | 29.86 to 30.23 dB (ss), 24 samples | extracted, code from the model |
| Lower -3 dB frequency (`f_low`) | 10 to 100 kHz | 42.0 kHz | 32.2 kHz (ss_hot) to 53.7 kHz (ff_cold) | extracted |
| Upper -3 dB frequency (`f_high`) | at least 2 MHz | 4.24 MHz | 3.27 MHz (ss_hot) | extracted |
| Gain peaking (`peaking`, stretch `peaking_flat`) | at most 3 dB (stretch 1 dB) | 0.12 dB | 0.41 dB (ff_hot) | extracted |
| Output offset, mean +- 3 sigma of 30 samples (`offset`) | within 30 mV | -9.1 / +8.4 mV | -9.4 mV (ss_hot) | extracted |
| Supply current at code 15 (`supply_current`) | at most 60 uA | 35.5 uA | (tt only) | extracted |
| Duty cycle at 40 mVpp (`duty_40mv`) | 45 to 55 % | 49.8 % | 49.8 % (ss_hot) | extracted |
| Duty cycle at 400 mVpp (`duty_400mv`) | 45 to 55 % | 50.1 % | 50.1 % (ss_hot) | extracted |
| Input noise, 10 kHz to 2 MHz (`noise`, stretch) | below 150 uVrms | 94.5 uVrms | 113.9 uVrms (ss_hot) | extracted, .noise |
| Stage 1 phase / gain margin | at least 45 deg / 10 dB | 103.5 deg / 13.9 dB | 96.5 deg / 13.2 dB (ff_hot) | extracted |
| Stage 2 phase / gain margin | at least 45 deg / 10 dB | 106.2 deg / 12.9 dB | 101.7 deg / 12.5 dB (ff_hot) | extracted |
| Offset loop phase margin (`dcoc_phase_margin`) | at least 45 deg | 91.0 deg | 90.6 deg (ff_hot) | extracted |
| Bias start-up (`bias_startup`) | at most 50 us | 6.2 us | 9.0 us (ss_cold) | extracted |
| Model upper edge against the transistors (`model_f_high`) | within 15 % | 4.1 % | 4.9 % (ff_cold) | model against extracted |
| Trim logic bench failures (`logic_bench`) | 0 | 0 | (no corner) | RTL in Icarus |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | (no corner) | RTL in Icarus |
| Worst setup / hold slack, slow and fast (`flow_setup_slack`, `flow_hold_slack`) | at least 0 ns | 78.0 / 0.21 ns | (both corners in one run) | routed logic |
| Derate applied (`flow_derate`) | at least 5 % | 5.0 % | | routed logic |
| Route violations (`flow_route_violations`) | 0 | 0 | | routed logic |

Our own rows, in the same run:

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Stage 1 / stage 2 loop gain | 1.2 to 1.8 | 1.48 / 1.52 | 1.32 / 1.44 (ss_cold) to 1.55 / 1.52 (ff_hot) | extracted |
| Stage width ratio | 1.5 to 2.5 | 1.96 | 1.88 to 2.04 | extracted |
| Code 0 gain at 1.8 V, 27 C | at most 29 dB | 28.28 dB | 28.41 dB (ff) | extracted |
| Code 15 gain at 1.8 V, 27 C | at least 31 dB | 32.15 dB | 32.01 dB (ss) | extracted |
| Gain after trim at ff, -40 C, 1.62 V (`gain_fast_cold_low_supply`) | 26 to 34 dB | | 29.12 dB | extracted, code from the model |
| Gain after trim at every corner (`gain_flat`, stretch) | 29 to 31 dB | 30.15 dB | 29.29 dB (ss_cold) to 30.45 dB (ff_hot) | extracted, code from the model |
| Trim accuracy at 1.8 V, 27 C (`trim_accuracy`) | within 0.25 dB of 30 dB | 0.21 dB | 0.23 dB (ss), 24 samples | extracted, code from the model |
| Model gain error at 450 kHz (`model_gain`) | within 0.3 dB | 0.009 dB | 0.015 dB (ss_hot) | model against extracted |
| Input pole over stage 1's cell pole (`input_pole_ratio`) | 0.75 to 1.0 | 0.90 | 0.88 (ss_hot) to 0.91 (ff_cold) | block runs |
| Supply coupling at 4 MHz, input-referred, no mismatch (`supply_coupling`) | at most 100 uV/V | 8.4 uV/V | 27.9 uV/V (ss_hot) | extracted |
| Supply current with `en` low, code 15 (`off_current`) | at most 1 uA | 0.15 nA | 9.1 nA (ff_hot) | extracted |
| Wake time, codes 0 and 15, 8 samples (`wake_time`) | at most 100 us | 3 us | 5 us (ss_hot) | extracted |

Each drawn stage has its own configuration, whose stage bench runs the
stage extracted in the whole circuit, with the other cells as schematics
and the top cell's wire estimates (`signoff run
signoff/chala_stage1.toml` and `chala_stage2.toml` in the same `make
signoff`):

| Row (our own) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage 1 gain at 450 kHz | 12.5 to 13.5 dB | 13.07 dB | 12.87 dB | 13.23 dB |
| Stage 1 upper -3 dB frequency | at least 3.2 MHz | 4.99 MHz | 4.06 MHz | 6.06 MHz |
| Stage 2 gain at 450 kHz | 11.5 to 12.5 dB | 12.09 dB | 11.71 dB | 12.38 dB |
| Stage 2 upper -3 dB frequency | at least 6.4 MHz | 9.69 MHz | 8.21 MHz | 11.31 MHz |

Every cell pair, and the input cell's pair, sits in an isolated p-well with
its body on its common source, so that its gm*R follows the bias over
temperature as the bias unit's does (design notes, "Stage gains over
temperature"). The gain spread over mismatch and the input pad stand in
`signoff/pending`, which CI prints, each with its figure and reason. The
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
since the start-up runs in both cases. The offset loop holds nothing
through a power-down, so every wake cancels the offset afresh.

The `power` bench ramps the supply with `en` low, averages the supply
current from 0.8 to 0.98 ms, and raises `en` at 1 ms together with a
40 mVpp 1010 burst of 100 half-bits at 500 kb/s. The wake time runs from
the rise of `en` to the centre of the first half-bit from which every later
one is right (the burst bench's criterion), and a run whose output is
never right gives no figure. From `signoff sim signoff/chala.toml power`
on 2026-12-22, with both stages extracted and the bias, input cell and
offset loop as schematics:

| Row (our own) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Supply current with `en` low, code 15 (`off_current`) | at most 1 uA | 0.15 nA | 0.11 nA | 8.0 nA | 0.15 nA | 9.1 nA |
| Wake time, codes 0 and 15, 8 samples (`wake_time`) | at most 100 us | 3.0 us | 3.0 us | 5.0 us | 3.0 us | 3.0 us |

The wake is counted in half-bits of 2 us. In every run the first half-bit,
whose centre lies 1 us after the rise, is wrong because the bias is still
starting. From the second (the third at ss_hot) every half-bit is right,
on every sample and at both codes. Every sample woke in the same
half-bit, so at 40 mVpp the offset that the loop has yet to rebuild does
not show in this figure.

## Trim

The gain is trimmed once on the tester, at 1.8 V and 27 C, by the logic
block `chala_trim` (`rtl/chala_trim.sv`), a 4-bit successive-approximation
search clocked at 10 MHz. The tester drives a 2 mVpp tone at 450 kHz,
measures the output amplitude at the code on `trim`, and answers whether it
lies above the 30.31 dB target. At 2 mVpp the stages' feedback pairs begin
to limit and the reading is about 0.14 dB above the small-signal gain, so
the target is that much plus half a code step above 30 dB. The handshake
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
its transistors. Over 8 mismatch samples at each of tt, ss and ff, the gain
after trim at 1.8 V and 27 C lies 29.86 to 30.23 dB, within the 0.25 dB of
the project row `trim_accuracy`. Five of the 24 trims end one code from
the code nearest 30 dB, and the model reads within 0.02 dB of the
transistors at the chosen code (`make signoff`, 2026-12-22, stages
extracted).

## Drawn stages

`layout/chala_stages.tcl` places and straps both gain stages in Magic from
the kit's device generators, and `make layout` writes their GDS under
`build/layout/`. Each stage is drawn in rows from the bottom up: the tail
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

Each stage's configuration runs DRC (no errors), LVS (match) against its
cell file and the stage bench on the extraction at tt, ss_cold and
ff_hot (`signoff run signoff/chala_stage1.toml` and `chala_stage2.toml`):

| Stage | Area (`CELL.area_um2`) | Extracted wiring (`CELL.wiring_fF`) | Gain at 450 kHz, tt / ss_cold / ff_hot | Upper -3 dB frequency, tt / ss_cold / ff_hot | Picture |
|---|---|---|---|---|---|
| `chala_stage1` | 7635 um2 | 617 fF | 13.07 / 12.87 / 13.23 dB | 4.99 / 4.06 / 6.06 MHz | `doc/chala_stage1.png` |
| `chala_stage2` | 8933 um2 | 674 fF | 12.09 / 11.71 / 12.38 dB | 9.69 / 8.21 / 11.31 MHz | `doc/chala_stage2.png` |

The isolated p-wells take 48 by 11 um in stage 1 and 57 by 14 um in stage
2 and add about 3 um to each stage's height. The shields doubled the
wiring. With the load strips shortened and the pole capacitors shrunk for
it, the chain's upper edge at ss_hot is 3.27 MHz and the peaking at ff_hot
0.41 dB with both stages extracted (`signoff sim signoff/chala.toml ac
--samples 0 -j 2`). The schematic, which lacks the wiring that the
capacitors were shrunk for, gives 3.64 MHz and 0.01 dB (`--schematic`).

The `supply` bench puts 1 V of AC on vdd with both inputs held at zero
through the 10 kohm source, and prints the differential output over the
chain's own differential gain at 1 and 4 MHz. A symmetric schematic gives
zero, so with no mismatch sample the figure is the drawn stages' own
asymmetry. With both stages extracted (`signoff sim signoff/chala.toml
supply --samples 0`):

| Corner | 1 MHz | 4 MHz |
|---|---|---|
| tt | 7.7 uV/V | 8.4 uV/V |
| ss_cold | 8.9 uV/V | 17.3 uV/V |
| ss_hot | 9.3 uV/V | 27.9 uV/V |
| ff_cold | 6.5 uV/V | 20.0 uV/V |
| ff_hot | 6.7 uV/V | 17.9 uV/V |

The project row `supply_coupling` asks for at most 100 uV/V at 4 MHz at
every corner and is met. The first drawn stages gave 731 uV/V at 4 MHz and
tt, and the stages redrawn with shields 139 to 173 uV/V before the array's
shields were run through and the feedback pair was given its source straps
(design notes, "Stages drawn again").

The pictures are drawn by `doc/plot_layout.py` (`make pictures`).

## Views

| View | Where |
|---|---|
| Schematic | `cells/`, one hand-written ngspice subcircuit a block; `cells/chala.spice` is the top cell |
| Layout script | `layout/chala_stages.tcl` for both gain stages; the other blocks are not drawn |
| Extracted netlist | made by signoff from the layout in every run, under `build/signoff/NAME/netlists/` |
| Real-number model | `model/chala_model.sv`, with its parameters made afresh from block runs at each corner by `benches/blocks.sp` |
| RTL | `rtl/chala_trim.sv`, the trim search; its testbench, the tester model and the bench script in `rtl/` |
| Flow | `flow/`, the stock OpenROAD flow on `chala_trim` for sky130hd (`make flow`) |
| Benches | `benches/`, plain ngspice decks, the model, trim and bit-error benches, and `measure.py` |
| Datasheet | `doc/datasheet.rst`, with its curves in `doc/plots/` |

## Sign-off

The project needs `signoff`, installed on the machine, with ngspice 45,
Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `signoff
run` judges every row of the specification at every corner and prints a
verdict on its last line. Only a last line of SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`
and is not signed off.

Draw the stages, then run the benches, DRC and LVS through signoff on
every configuration in `signoff/` (`chala`, `chala_stage1`, `chala_stage2`):

    make layout
    make signoff

Run the project's own tests (the measurements, the block-run fits, the
bench scripts' failure paths, the flow report reader, the datasheet
generators and the crossings record). The first run makes a venv under
`build/venv` with matplotlib from PyPI:

    make test

CI runs `.ci/run`, which calls `make test` and `make signoff` (which
draws the stages first) and prints `signoff/pending`.

While designing, one bench at one corner runs with `make bench BENCH=loops
CORNER=ss_cold`. Outside CI, `make gmid` prints gm/ID of the bias unit and
every cell pair and gm*R of stage 1's last cell at every corner on the
schematic, `make gain-sigma` the midband gain's spread over 30 mismatch
samples at code 8, `make crossings` each block's shortest bench at the
crossings into the crossings record, `make ber` the model's bit errors
against input amplitude for a slicer that needs 50 mV and for one of zero
threshold, `make plots` the datasheet's curves,
`make characteristics` the datasheet's tables from the last whole run, and
`make pictures` the layout pictures.

Each configuration plants its own faults as patches to a copy. In `chala`,
a start-up clear device drawn at cascode size (caught by `bias_startup`),
the input cell's pole capacitors placed from the high-pass tile (caught by
`input_pole_ratio`, a figure of the model's block runs), and the trim logic
taking `cmp_valid`'s level instead of its edge (caught by `logic_bench`).
In `chala_stage1`, its pairs' gate straps left uncrossed in the layout
script and its feedback drains swapped in the netlist (both caught by
LVS).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `cells/wires/` with the estimated wire loads of the blocks not drawn |
| `layout/` | the Magic script that draws both gain stages |
| `model/` | the real-number model |
| `rtl/` | the trim logic, its testbench, the tester model and the bench script |
| `flow/` | the flow configuration, constraints, corner report and figure reader for `chala_trim` |
| `benches/` | the ngspice decks (`ac`, `burst`, `offset`, `loops`, `startup`, `noise`, `power`, `supply`, `stage`, `gmid`), the block runs and the model, trim and bit-error benches, their shared drive and fixtures, `measure.py`, and the crossings plan and its record writer |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `tests/` | the project's own tests, typed-in report excerpts in `tests/cases/`, and the planted faults |
| `doc/` | the datasheet and its curves, tables and their generators, the design review, the design notes, the crossings record, the layout pictures and their generator |
