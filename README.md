# Chala

Chala is a limiting-amplifier hard macro on SKY130 for the on-off-keyed
wake-up receiver of a sensor chip. It takes a DC-blocked differential
baseband, gives 30 dB of gain from about 40 kHz to 4.5 MHz, and drives the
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

The figures come from the whole sign-off run that CI made with `.ci/run`
on a clean clone on 2026-12-22 (`signoff run signoff/chala.toml`), except
the code-8 gain, which comes from `make gmid` on the same day. All are from
the schematic with estimated wire loads. No block is drawn yet, so nothing
here is extracted, and the model is not built. Each row gives tt and the
worst of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) at trim
codes 0 and 15.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Bit errors, both bursts | 0 | 0 | 0 | schematic |
| Midband gain, codes 0 / 8 / 15 | 26 to 34 dB after trim | 27.0 / 30.0 / 31.9 dB | trim bench not built | schematic (`ac`; code 8 from `make gmid`) |
| Lower -3 dB frequency | 10 to 100 kHz | 37.8 kHz | 25.8 kHz (ss_cold) to 52.2 kHz (ff_hot) | schematic |
| Upper -3 dB frequency | at least 2 MHz | 4.50 MHz | 3.18 MHz (ss_cold) | schematic |
| Gain peaking | at most 3 dB (stretch 1 dB) | 0.0001 dB | 0.24 dB (ff_hot) | schematic |
| Output offset, 3 sigma of 30 samples | within 30 mV | -10.5 / +9.9 mV | -10.9 mV (ff_hot) | schematic |
| Supply current at code 15 | at most 60 uA | 35.8 uA | (tt only) | schematic |
| Duty cycle at 40 mVpp | 45 to 55 % | 49.8 % | 49.8 % (ss_hot) | schematic |
| Duty cycle at 400 mVpp | 45 to 55 % | 50.0 % | 50.1 % (ss_hot) | schematic |
| Input noise, 10 kHz to 2 MHz | stretch, below 150 uVrms | 93.8 uVrms | 109.6 uVrms (ss_hot) | schematic (`.noise`) |
| Stage 1 phase / gain margin | at least 45 deg / 10 dB | 98.6 deg / 14.1 dB | 80.2 deg / 12.3 dB (ff_hot) | schematic |
| Stage 2 phase / gain margin | at least 45 deg / 10 dB | 104.0 deg / 13.7 dB | 85.0 deg / 12.1 dB (ff_hot) | schematic |
| Offset loop phase margin | at least 45 deg | 91.8 deg | 90.9 deg (ff_hot) | schematic |
| Bias start-up | at most 50 us | 6.0 us | 9.4 us (ss_cold) | schematic |
| Stage 1 / stage 2 loop gain | 1.2 to 1.8 (our own) | 1.53 / 1.49 | 1.10 / 1.13 (ss_cold), missed | schematic |
| Stage width ratio | 1.5 to 2.5 (our own) | 2.01 | 1.95 to 2.07 | schematic |

The trimmed gain, the model's upper band edge, the trim logic's bench and
its flow are not built yet. They stand with the loop-gain rows in
`signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, installed on the machine, and ngspice 45 with
the SKY130 kit under `$PDK_ROOT`. `signoff run` judges every row of the
specification at every corner and prints a verdict on its last line. Only a
last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has every failure listed in `signoff/pending` and is not signed off.

Run the benches through signoff on every configuration in `signoff/`:

    make signoff

Run the project's own tests (the burst, loop and start-up measurements):

    make test

CI runs `.ci/run`, which calls both and prints `signoff/pending`.

While designing, one bench at one corner runs with `make bench BENCH=loops
CORNER=ss_cold`. `make gmid` prints gm/ID and gm*R of stage 1's last cell
at tt, and `make gain-sigma` the midband gain's spread over 30 mismatch
samples at code 8 (outside CI).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `cells/wires/` with the estimated wire loads of each |
| `benches/` | the ngspice decks (`ac`, `burst`, `offset`, `loops`, `startup`, `noise`), their shared drive and fixture, and `measure.py` |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | tests of `measure.py`, and the planted faults |
| `doc/` | the design review and the design notes |
