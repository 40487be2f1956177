# Chala

Chala is a limiting-amplifier hard macro on SKY130 for the on-off-keyed
wake-up receiver of a sensor chip. It takes a DC-blocked differential
baseband, gives 30 dB of gain from about 40 kHz to 4.2 MHz, and drives the
chip's slicer. It runs from 1.62 to 1.98 V and from -40 to 125 C on about
36 uA. Every circuit is a hand-written ngspice netlist on the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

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

## Results

The figures come from the whole sign-off run `signoff run
signoff/chala.toml` made on 2026-12-22 with both gain stages drawn and
extracted; the bias, input cell and offset loop are schematics with
estimated wire loads. The last column comes from `signoff sim
signoff/chala.toml ac burst offset loops startup noise --schematic`, made
the same day on the same design, where every cell is its schematic and the
stages carry no wire loads; it is given where the figure moved. Each row
gives tt and the worst of the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) at trim codes 0 and 15, with 30 mismatch samples for the offset and
8 for the trim-reach rows. The model is not built.

| Row | Limit | tt | Worst corner, extracted | Schematic, where it moved |
|---|---|---|---|---|
| Bit errors, both bursts | 0 | 0 | 0 | |
| Midband gain, codes 0 / 8 / 15 | 26 to 34 dB after trim | 27.7 / 30.7 / 32.6 dB | trim bench not built; code 8 runs 28.91 (ss_cold) to 32.19 dB (ff_hot) | |
| Lower -3 dB frequency | 10 to 100 kHz | 40.2 kHz | 29.2 kHz (ss_cold) to 54.3 kHz (ff_hot) | |
| Upper -3 dB frequency | at least 2 MHz | 4.20 MHz | 3.25 MHz (ss_hot) | 4.64 MHz at tt, 3.55 MHz (ss_hot) |
| Gain peaking | at most 3 dB (stretch 1 dB) | 0.11 dB | 0.42 dB (ff_hot) | 0.11 dB (ff_hot) |
| Output offset, mean +- 3 sigma of 30 samples | within 30 mV | -6.5 / +8.0 mV | +8.5 mV (ff_hot) | |
| Supply current at code 15 | at most 60 uA | 35.6 uA | (tt only) | |
| Duty cycle at 40 mVpp | 45 to 55 % | 49.8 % | 49.8 % (ff_hot) | |
| Duty cycle at 400 mVpp | 45 to 55 % | 50.1 % | 50.1 % (ss_hot) | |
| Input noise, 10 kHz to 2 MHz | stretch, below 150 uVrms | 90.0 uVrms | 107.7 uVrms (ss_hot) | |
| Stage 1 phase / gain margin | at least 45 deg / 10 dB | 101.6 deg / 13.9 dB | 91.9 deg / 13.0 dB (ff_hot) | 90.1 deg / 12.4 dB (ff_hot) |
| Stage 2 phase / gain margin | at least 45 deg / 10 dB | 108.6 deg / 13.1 dB | 100.2 deg / 12.4 dB (ff_hot) | 96.3 deg / 11.6 dB (ff_hot) |
| Offset loop phase margin | at least 45 deg | 91.3 deg | 90.5 deg (ff_hot) | |
| Bias start-up | at most 50 us | 6.2 us | 9.3 us (ss_cold) | |
| Stage 1 / stage 2 loop gain | 1.2 to 1.8 (our own) | 1.51 / 1.49 | 1.29 / 1.35 (ss_cold) to 1.64 / 1.55 (ff_hot) | 1.29 / 1.34 to 1.61 / 1.53 |
| Stage width ratio | 1.5 to 2.5 (our own) | 1.98 | 1.92 to 2.04 | 1.96 to 2.09 |
| Code 0 gain at 1.8 V, 27 C | at most 29 dB (our own) | 28.12 dB | 28.20 dB (ff) | 28.03 dB |
| Code 15 gain at 1.8 V, 27 C | at least 31 dB (our own) | 31.88 dB | 31.76 dB (ss) | 31.81 dB |

Each drawn stage has its own configuration, whose stage bench runs the
stage extracted in the whole circuit, with the other cells as schematics
and the top cell's wire estimates (`signoff run
signoff/chala_stage1.toml` and `chala_stage2.toml`, 2026-12-22):

| Row (our own) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage 1 gain at 450 kHz | 12.5 to 13.5 dB | 12.80 dB | 12.17 dB, missed | 13.31 dB |
| Stage 1 upper -3 dB frequency | at least 3.2 MHz | 4.96 MHz | 3.95 MHz | 6.16 MHz |
| Stage 2 gain at 450 kHz | 11.5 to 12.5 dB | 11.64 dB | 10.87 dB, missed | 12.27 dB |
| Stage 2 upper -3 dB frequency | at least 6.4 MHz | 9.76 MHz | 8.03 MHz | 11.73 MHz |

The trimmed gain, the model's upper band edge, the trim logic's bench and
its flow are not built yet. They stand with the stage gain rows' misses at
ss_cold, the gain spread and code 0's miss at two crossings in
`signoff/pending`, which CI prints. The crossings record in `doc/` holds the blocks'
shortest benches at seven crossings of process, passives, supply and
temperature (`make crossings`, outside CI).

## Drawn stages

`layout/chala_stages.tcl` places and straps both gain stages in Magic from
the kit's device generators: common-centroid input pairs with dummies, the
six loads of a stage interdigitated in one res_high_po array with dummies
at both ends, the split pole capacitors in one MIM row, and the tail
mirrors and cascodes in rows beside their pairs. `make layout` writes the
GDS under `build/layout/`. Each stage's configuration runs DRC (no errors)
and LVS (match) against its cell file. From those runs:

| Stage | Area (`CELL.area_um2`) | Extracted wiring (`CELL.wiring_fF`) | Picture |
|---|---|---|---|
| `chala_stage1` | 5166 um2 | 317 fF | `doc/chala_stage1.png` |
| `chala_stage2` | 5996 um2 | 326 fF | `doc/chala_stage2.png` |

The pictures are drawn by `doc/plot_layout.py` (`make pictures`).

## Views

| View | Where |
|---|---|
| Schematic | `cells/`, one hand-written ngspice subcircuit a block; `cells/chala.spice` is the top cell |
| Layout script | `layout/chala_stages.tcl` for both gain stages; the other blocks are not drawn yet |
| Extracted netlist | made by signoff from the layout in every run, under `build/signoff/NAME/netlists/` |
| Benches | `benches/`, plain ngspice decks and `measure.py` |
| Model, trim logic, flow | not built yet (listed in `signoff/pending`) |

## Sign-off

The project needs `signoff`, installed on the machine, with ngspice 45,
Magic and Netgen and the SKY130 kit under `$PDK_ROOT`. `signoff run`
judges every row of the specification at every corner and prints a verdict
on its last line. Only a last line of SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure listed in `signoff/pending` and
is not signed off.

Draw the stages, then run the benches, DRC and LVS through signoff on
every configuration in `signoff/` (`chala`, `chala_stage1`, `chala_stage2`):

    make layout
    make signoff

Run the project's own tests (the burst, loop and start-up measurements and
the crossings record):

    make test

CI runs `.ci/run`, which calls `make test` and `make signoff` (which
draws the stages first) and prints `signoff/pending`.

While designing, one bench at one corner runs with `make bench BENCH=loops
CORNER=ss_cold`. Outside CI, `make gmid` prints gm/ID of the bias unit and
every cell pair and gm*R of stage 1's last cell at every corner on the
schematic, `make gain-sigma` the midband gain's spread over 30 mismatch
samples at code 8, `make crossings` each block's shortest bench at the
crossings into the crossings record, and `make pictures` the layout
pictures.

Each configuration plants its own fault as a patch to a copy: `chala` a
start-up clear device drawn at cascode size (caught by `bias_startup`),
`chala_stage1` its pairs' gate straps left uncrossed in the layout script
and its feedback drains swapped in the netlist (both caught by LVS).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `cells/wires/` with the estimated wire loads of the blocks not yet drawn |
| `layout/` | the Magic script that draws both gain stages |
| `benches/` | the ngspice decks (`ac`, `burst`, `offset`, `loops`, `startup`, `noise`, `stage`, `gmid`), their shared drive and fixture, `measure.py`, and the crossings plan and its record writer |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `tests/` | tests of `measure.py` and of the crossings writer, and the planted faults |
| `doc/` | the design review, the design notes, the crossings record, the layout pictures and their generator |
