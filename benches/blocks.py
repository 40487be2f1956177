"""Block runs of the whole circuit in ngspice, reduced to the model's parameters."""

import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MIDBAND = 450e3

# mirror tree: each stage's cell and feedback tails in bias units
STAGE1_UNITS = (3.0, 0.4)
STAGE2_UNITS = (4.0, 0.6)

# trim codes that the block run measures: both ends and each leg alone
TRIM_CODES = (0, 1, 2, 4, 8, 15)

# frequencies at which the model is judged, away from every fit point
CHECK_FREQUENCIES = {"150k": 150e3, "1500k": 1.5e6}

# nets of every wrdata file of the sweeps, in order
NETS = ("source", "gate", "input", "s1_node1", "s1_node2", "s1_out", "s1_feedback",
        "s2_node1", "s2_node2", "s2_out", "s2_feedback", "filter", "sense")
CODE_NETS = ("source", "output")


class BlockError(Exception):
    pass


def environment(name):
    """A setting that signoff gives every command bench."""
    value = os.environ.get(name, "")
    if not value:
        raise BlockError(f"{name} is not set")
    return value


def run_icarus(folder, params, sources, names, options=()):
    """The model's parameters written beside a testbench, compiled and run in Icarus.

    Returns the figures that the run printed as 'name = number'.
    """
    folder = os.path.abspath(folder)
    write_parameters(os.path.join(folder, "model_parameters.svh"), params)
    binary = os.path.join(folder, "icarus.vvp")
    result = subprocess.run(["iverilog", "-g2012", *options, "-I", folder, "-o", binary]
                            + [os.path.join(ROOT, source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"iverilog failed: {result.stdout}{result.stderr}".strip())
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "icarus.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"the Icarus run failed: {result.stdout.strip()[-200:]}")
    return echoed(result.stdout, names)


def trim_law(gains, low=0.3, high=1.5):
    """The input cell's trim law from the gain at codes 0, 1, 2, 4, 8 and 15.

    The gain goes as the tail current to the power alpha, and the legs'
    currents add. Each code's tail, in units of code 8's, is (g / g8)^(1/alpha),
    and alpha is the exponent under which the four legs add up to code 15.
    Returns alpha, the base tail and the four legs' tails.
    """
    for code in TRIM_CODES:
        if not gains.get(code, 0) > 0:
            raise BlockError(f"no input cell gain at trim code {code}")

    def tail(code, alpha):
        return (gains[code] / gains[8]) ** (1 / alpha)

    def excess(alpha):
        return sum(tail(1 << leg, alpha) for leg in range(4)) - 3 * tail(0, alpha) - tail(15, alpha)

    if excess(low) * excess(high) > 0:
        raise BlockError("the legs add up to code 15 under no exponent from "
                         f"{low} to {high}: gains {gains}")
    for _ in range(60):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    alpha = (low + high) / 2
    base = tail(0, alpha)
    legs = [tail(1 << leg, alpha) - base for leg in range(4)]
    if base <= 0 or min(legs) <= 0:
        raise BlockError(f"trim law with a leg of no weight: base {base:.4f}, legs {legs}")
    return alpha, base, legs


def trim_tail(code, base, legs):
    """Input cell tail at a trim code, in units of code 8's."""
    return base + sum(weight for leg, weight in enumerate(legs) if code >> leg & 1)


def excess_pole(measured, modelled, frequency=MIDBAND):
    """The real pole that accounts for the lag of `measured` beyond `modelled`."""
    lag = cmath.phase(modelled / measured)
    if not 0 < lag < math.pi / 2:
        raise BlockError(f"{lag:.4f} rad of excess lag at {frequency:g} Hz: no real pole fits it")
    return frequency / math.tan(lag)


def write_deck(folder, body, header, netlist, settings):
    """A deck in `folder`: the body's title, the corner and cells, then the body.

    Relative includes of the body are taken from benches/, and each setting
    becomes a control variable at the start of its control block.
    """
    with open(os.path.join(ROOT, "benches", body)) as handle:
        lines = handle.read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, 'benches', words[1])}"
        deck.append(line)
        if line.strip() == ".control":
            deck.extend(f"set {name} = {value}" for name, value in settings.items())
    path = os.path.join(folder, body)
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def run_ngspice(folder, deck, log_name):
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice stopped with status {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "dead bias" in line:
            raise BlockError(f"{log}: {line.strip()}")
    return text


def echoed(text, names):
    """The 'name = number' lines that a deck echoed, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"{name}: echoed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BlockError(f"{name}: not a number: {found[0]}")
        if not math.isfinite(values[name]):
            raise BlockError(f"{name}: {found[0]}")
    return values


def read_complex(path, names):
    """A wrdata file of complex vectors, by name."""
    try:
        frequency, values = measure.read_complex(path, len(names), least=1)
    except measure.MeasureError as error:
        raise BlockError(str(error))
    return frequency, dict(zip(names, values))


def read_trace(path):
    """A wrdata file of one real vector: time, value."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    time, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise BlockError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                t, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise BlockError(f"{path}:{number}: not a number")
            time.append(t)
            values.append(value)
    if len(time) < 100:
        raise BlockError(f"{path}: only {len(time)} points")
    return time, values


def at_frequency(frequency, values, target):
    """Complex value at `target`, interpolated on a log frequency axis."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BlockError(f"{target:g} Hz lies outside the sweep")
    for index in range(1, len(frequency)):
        if frequency[index] >= target:
            low, high = frequency[index - 1], frequency[index]
            share = math.log(target / low) / math.log(high / low) if high > low else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def corner_frequency(frequency, values, reference, direction):
    """Where |values| falls 3 dB under `reference`, searching up or down."""
    level = abs(reference) / math.sqrt(2)
    magnitudes = [abs(value) for value in values]
    indices = range(1, len(frequency))
    if direction == "down":
        indices = reversed(indices)
    for index in indices:
        a, b = magnitudes[index - 1], magnitudes[index]
        if (a - level) * (b - level) <= 0 and a != b:
            share = (a - level) / (a - b)
            return math.exp(math.log(frequency[index - 1])
                            + share * math.log(frequency[index] / frequency[index - 1]))
    raise BlockError(f"no 3 dB point {direction} of the sweep")


def solve_pair(first, second, output, one, other):
    """Transfers x, y with output = x*one + y*other, from two excitations."""
    determinant = first[one] * second[other] - second[one] * first[other]
    if abs(determinant) == 0:
        raise BlockError("the two excitations are not independent")
    x = (first[output] * second[other] - second[output] * first[other]) / determinant
    y = (first[one] * second[output] - second[one] * first[output]) / determinant
    return x, y


def cell_fit(frequency, transfer, low=10e3):
    """Flat gain and -3 dB pole of one resistively loaded cell."""
    gain = abs(at_frequency(frequency, transfer, low))
    pole = corner_frequency([f for f in frequency if f >= low],
                            [t for f, t in zip(frequency, transfer) if f >= low], gain, "up")
    return gain, pole


def fit(folder, text):
    """The model's parameters and the transistors' own figures from one block run."""
    drops = echoed(text, ["in_drop_8", "s1_drop1", "s1_drop2", "s1_drop3", "s2_drop1",
                          "s2_drop2", "s2_drop3", "idd_ua", "tran_in_drop"]
                   + [f"code_drop_{code}" for code in TRIM_CODES])
    if abs(drops["tran_in_drop"] - drops["in_drop_8"]) > 5e-3:
        raise BlockError(f"operating point differs from the transient start: input cell drop "
                         f"{drops['in_drop_8']:.4f} V against {drops['tran_in_drop']:.4f} V")

    # The code sweep must come back to the first operating point, or a reset
    # lost the sample's mismatch or the bias.
    if abs(drops["code_drop_8"] - drops["in_drop_8"]) > 1e-4:
        raise BlockError(f"code 8 after the code sweep's resets gives an input cell drop of "
                         f"{drops['code_drop_8']:.5f} V against {drops['in_drop_8']:.5f} V")

    frequency, driven = read_complex(os.path.join(folder, "ac_input.txt"), NETS)
    _, stage1 = read_complex(os.path.join(folder, "ac_stage1.txt"), NETS)
    _, stage2 = read_complex(os.path.join(folder, "ac_stage2.txt"), NETS)
    _, offset = read_complex(os.path.join(folder, "ac_offset.txt"), NETS)

    def point(run, index):
        return {name: values[index] for name, values in run.items()}

    params = {}

    # high-pass, from the source
    highpass = [g / s for g, s in zip(driven["gate"], driven["source"])]
    # The gain at 450 kHz still carries 0.005 dB of the high-pass's own
    # roll-off, which the model applies again, so it is taken out.
    # The corner is searched below midband only. The drawn capacitors' bottom
    # plates load the source, so the ratio also falls 3 dB near 90 MHz.
    midband = abs(at_frequency(frequency, highpass, MIDBAND))
    low = [f for f in frequency if f <= MIDBAND]
    below = highpass[:len(low)]
    params["HP_POLE_HZ"] = corner_frequency(low, below, midband, "down")
    params["HP_GAIN"] = midband * math.hypot(1, params["HP_POLE_HZ"] / MIDBAND)
    params["HP_POLE_HZ"] = corner_frequency(low, below, params["HP_GAIN"], "down")

    # input cell and offset feed, separated by the offset injection
    input_cell, offset_feed = [], []
    for index in range(len(frequency)):
        x, y = solve_pair(point(driven, index), point(offset, index), "input", "gate", "filter")
        input_cell.append(x)
        offset_feed.append(y)
    params["IN_GAIN"], params["IN_POLE_HZ"] = cell_fit(frequency, input_cell)
    params["OFFSET_GAIN"] = abs(at_frequency(frequency, offset_feed, 10e3))

    # offset low-pass, from the sensed output
    lowpass = [f / s for f, s in zip(offset["filter"], offset["sense"])]
    params["OFFSET_LP_GAIN"] = abs(lowpass[0])
    params["OFFSET_LP_HZ"] = corner_frequency(frequency, lowpass, lowpass[0], "up")

    # The offset loop still has a loop gain near 0.07 at midband, at a phase
    # where its lag sets about 0.1 dB of the chain's gain. Both its paths lag
    # beyond their main poles (the feed pair's and the low-pass's spread
    # resistance), and each lag is kept as a pole of its own.
    feed = -at_frequency(frequency, offset_feed, MIDBAND)
    params["OFFSET_FEED_HZ"] = excess_pole(
        feed, params["OFFSET_GAIN"] / complex(1, MIDBAND / params["IN_POLE_HZ"]))
    params["OFFSET_LP_EXCESS_HZ"] = excess_pole(
        at_frequency(frequency, lowpass, MIDBAND),
        params["OFFSET_LP_GAIN"] / complex(1, MIDBAND / params["OFFSET_LP_HZ"]))

    # each stage: cell 1 and the feedback pair share a load
    for stage, injected, stage_in in (("S1", stage1, "input"), ("S2", stage2, "s1_out")):
        prefix = stage.lower()
        first, feedback = [], []
        for index in range(len(frequency)):
            x, y = solve_pair(point(driven, index), point(injected, index),
                              f"{prefix}_node1", stage_in, f"{prefix}_feedback")
            first.append(x)
            feedback.append(y)
        params[f"{stage}_GAIN1"], params[f"{stage}_POLE1_HZ"] = cell_fit(frequency, first)
        params[f"{stage}_FB_GAIN"] = abs(at_frequency(frequency, feedback, 10e3))
        out = "s1_out" if stage == "S1" else "s2_out"
        second = [b / a for a, b in zip(driven[f"{prefix}_node1"], driven[f"{prefix}_node2"])]
        third = [b / a for a, b in zip(driven[f"{prefix}_node2"], driven[out])]
        params[f"{stage}_GAIN2"], params[f"{stage}_POLE2_HZ"] = cell_fit(frequency, second)
        params[f"{stage}_GAIN3"], params[f"{stage}_POLE3_HZ"] = cell_fit(frequency, third)

    # Trim law, leg by leg, from the chain's gain at 450 kHz. The code also
    # moves stage 1's input common mode, so the chain steps up to 0.015 dB
    # apart from the input cell's own gain, and the law takes the chain's.
    gains = {}
    for code in TRIM_CODES:
        _, chain = read_complex(os.path.join(folder, f"ac_code{code}.txt"), CODE_NETS)
        gains[code] = abs(chain["output"][0] / chain["source"][0])
    params["IN_ALPHA"], params["IN_TAIL_BASE"], legs = trim_law(gains)
    for leg, weight in enumerate(legs):
        params[f"IN_TAIL_LEG{leg}"] = weight

    # limiting: each tail times its load, from the load drops
    tails = {code: trim_tail(code, params["IN_TAIL_BASE"], legs) for code in (0, 15)}
    params["IN_SWING"] = 2 * (drops["code_drop_15"] - drops["code_drop_0"]) / (tails[15] - tails[0])
    params["OFFSET_SWING"] = 2 * drops["in_drop_8"] - params["IN_SWING"]
    for stage, (cell_units, feedback_units) in (("S1", STAGE1_UNITS), ("S2", STAGE2_UNITS)):
        prefix = stage.lower()
        share = cell_units / (cell_units + feedback_units)
        params[f"{stage}_SWING1"] = 2 * drops[f"{prefix}_drop1"] * share
        params[f"{stage}_FB_SWING"] = 2 * drops[f"{prefix}_drop1"] * (1 - share)
        params[f"{stage}_SWING2"] = 2 * drops[f"{prefix}_drop2"]
        params[f"{stage}_SWING3"] = 2 * drops[f"{prefix}_drop3"]

    for name, value in params.items():
        if not math.isfinite(value) or value <= 0:
            raise BlockError(f"{name} = {value}: not a positive number")

    # the transistors' own figures, on the same run
    chain = [o / s for o, s in zip(driven["s2_out"], driven["source"])]
    midband = abs(at_frequency(frequency, chain, MIDBAND))
    reference = {
        "gain_db": 20 * math.log10(midband),
        "fh_mhz": corner_frequency(frequency, chain, midband, "down") / 1e6,
        "fl_khz": corner_frequency([f for f in frequency if f <= MIDBAND],
                                   [c for f, c in zip(frequency, chain) if f <= MIDBAND],
                                   midband, "down") / 1e3,
        "idd_ua": drops["idd_ua"],
    }
    for name, hz in CHECK_FREQUENCIES.items():
        _, check = read_complex(os.path.join(folder, f"ac_check_{name}.txt"), CODE_NETS)
        reference[f"gain_{name}_db"] = 20 * math.log10(abs(check["output"][0] / check["source"][0]))
    time, output = read_trace(os.path.join(folder, "tran_large.txt"))
    settled = [value for t, value in zip(time, output) if t >= time[-1] - 20e-6]
    reference["swing_mv"] = 1e3 * (max(settled) - min(settled)) / 2
    return params, reference


def extract(folder, header, netlist, vdd, temp):
    deck = write_deck(folder, "blocks.sp", header, netlist, {"run_vdd": vdd, "run_temp": temp})
    text = run_ngspice(folder, deck, "blocks.log")
    return fit(folder, text)


def write_parameters(path, params):
    """The parameters as SystemVerilog parameter overrides for the model."""
    with open(path, "w") as handle:
        handle.write("// written by benches/blocks.py from this run's ngspice block runs\n")
        for index, (name, value) in enumerate(sorted(params.items())):
            comma = "," if index < len(params) - 1 else ""
            handle.write(f"  .{name}({value:.9g}){comma}\n")
