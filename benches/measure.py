#!/usr/bin/env python3
"""Figures from Chala's transient runs that ngspice measures can't give."""

import math
import os
import sys

HYSTERESIS = 0.025      # V, output crossings for duty
BIT_MARGIN = 0.050      # V, least output at a bit centre
INPUT_LEVEL = 0.002     # V, input differential that counts as a burst
IDLE_GAP = 0.5e-6       # s, shortest input silence that ends a burst
IDLE_WINDOW = 50e-6     # s, supply current is averaged this long before a burst
SETTLE_BAND = 0.05      # share of the final value
LIVE_PROXY = 0.010      # V, least final load drop of a running tail
STAGE_REFERENCE = 300e3 # Hz, flat part of a gain stage's loop
WAKE_BAND = 0.025       # V, output this close to its final value has woken
FINAL_WINDOW = 20e-6    # s, end of a run whose mean is the output's final value
WAKE_RUN = 16           # half-bits, least run of right ones that ends a window


class MeasureError(Exception):
    pass


def read_columns(path, vectors):
    """Read a wrdata file of `vectors` vectors: time, value pairs on each line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    time = []
    values = [[] for _ in range(vectors)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * vectors}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if any(math.isnan(x) or math.isinf(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: nan or inf")
            time.append(numbers[0])
            for index in range(vectors):
                values[index].append(numbers[2 * index + 1])
    if len(time) < 10:
        raise MeasureError(f"{path}: only {len(time)} points")
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return time, values


def interpolate(time, values, at):
    if at <= time[0]:
        return values[0]
    if at >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def crossing(time, values, index, level):
    """Time at which values pass `level` between samples index-1 and index."""
    v0, v1 = values[index - 1], values[index]
    if v1 == v0:
        return time[index]
    return time[index - 1] + (time[index] - time[index - 1]) * (level - v0) / (v1 - v0)


def find_bursts(time, vin):
    """Bursts of the input as (start, end, amplitude, bit boundaries)."""
    spans = []
    inside = False
    for index, value in enumerate(vin):
        active = abs(value) > INPUT_LEVEL
        if active and not inside:
            spans.append([index, index])
            inside = True
        elif active:
            spans[-1][1] = index
        elif inside:
            inside = False
    merged = []
    for span in spans:
        if merged and time[span[0]] - time[merged[-1][1]] < IDLE_GAP:
            merged[-1][1] = span[1]
        else:
            merged.append(span)

    magnitude = [abs(v) for v in vin]
    bursts = []
    for first, last in merged:
        amplitude = max(magnitude[first:last + 1])
        half = amplitude / 2
        start = end = None
        for index in range(max(first, 1), min(last + 2, len(vin))):
            if start is None and magnitude[index] >= half:
                start = crossing(time, magnitude, index, half)
            if magnitude[index - 1] >= half and magnitude[index] < half:
                end = crossing(time, magnitude, index, half)
        if start is None or end is None or end <= start:
            raise MeasureError(f"burst near {time[first]:.6g} s has no clean edges")
        boundaries = [start]
        for index in range(first + 1, last + 1):
            if (vin[index - 1] > 0) != (vin[index] > 0) and abs(vin[index - 1]) > 0 and abs(vin[index]) > 0:
                boundary = crossing(time, vin, index, 0.0)
                if start < boundary < end:
                    boundaries.append(boundary)
        boundaries.append(end)
        bursts.append((start, end, amplitude, boundaries))
    return bursts


def bit_centres(time, vin, boundaries):
    """Centre and polarity of every bit, splitting long runs by the shortest bit."""
    lengths = [b - a for a, b in zip(boundaries, boundaries[1:])]
    bit = min(lengths)
    centres = []
    for a, b in zip(boundaries, boundaries[1:]):
        polarity = 1 if interpolate(time, vin, (a + b) / 2) > 0 else -1
        count = max(1, round((b - a) / bit))
        for k in range(count):
            centres.append((a + (k + 0.5) * (b - a) / count, polarity))
    return centres, bit


def output_events(time, vout, start, stop):
    """Rising and falling output decisions with hysteresis inside [start, stop].

    The decision starts low unless the output is already above the upper
    threshold, because an idle output rests between the thresholds.
    """
    state = 1 if interpolate(time, vout, start) > HYSTERESIS else -1
    events = []
    for index in range(1, len(vout)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        if state < 0 and vout[index] > HYSTERESIS:
            state = 1
            events.append((crossing(time, vout, index, HYSTERESIS), 1))
        elif state > 0 and vout[index] < -HYSTERESIS:
            state = -1
            events.append((crossing(time, vout, index, -HYSTERESIS), -1))
    return events


def duty(events, start, stop):
    """Mean high time over mean period of the pulses that lie inside [start, stop]."""
    inside = [e for e in events if start <= e[0] <= stop]
    rises = []
    highs = []
    for position, (t, kind) in enumerate(inside):
        if kind > 0 and position + 1 < len(inside) and inside[position + 1][1] < 0:
            rises.append(t)
            highs.append(inside[position + 1][0] - t)
    if len(rises) < 2:
        return None, len(highs)
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return 100 * (sum(highs) / len(highs)) / period, len(highs)


def burst_figures(path):
    time, (vout, vin, supply) = read_columns(path, 3)
    bursts = find_bursts(time, vin)
    if len(bursts) != 2:
        raise MeasureError(f"{path}: {len(bursts)} bursts in the input, expected 2")

    figures = {}
    idle_start = bursts[0][0] - IDLE_WINDOW
    if idle_start < time[0]:
        raise MeasureError(f"{path}: no idle window before the first burst")
    idle = [s for t, s in zip(time, supply) if idle_start <= t < bursts[0][0]]
    figures["idd_ua"] = 1e6 * sum(idle) / len(idle)

    errors = 0
    ordered = sorted(bursts, key=lambda burst: burst[2])
    for name, (start, end, amplitude, boundaries) in zip(("small", "large"), ordered):
        centres, bit = bit_centres(time, vin, boundaries)
        for centre, polarity in centres:
            if polarity * interpolate(time, vout, centre) < BIT_MARGIN:
                errors += 1
        stop = end + bit / 2
        value, pulses = duty(output_events(time, vout, start, stop), start, stop)
        figures[f"bits_{name}"] = len(centres)
        figures[f"pulses_{name}"] = pulses
        if value is not None:
            figures[f"duty_{name}_pct"] = value
    figures["bit_errors"] = errors
    return figures


def enable_edges(time, enable, supply):
    """Times at which en crosses half the full supply, each with its direction."""
    threshold = max(supply) / 2
    if threshold <= 0:
        raise MeasureError("the supply never rises")
    edges = []
    for index in range(1, len(enable)):
        before, after = enable[index - 1] >= threshold, enable[index] >= threshold
        if before != after:
            edges.append((crossing(time, enable, index, threshold), after))
    return edges


def power_figures(path):
    """Start-up and wake after the one rise of en, with no input.

    The start-up runs from the rise to every tail's load drop within
    SETTLE_BAND of its final value. The wake runs from the rise to the
    last time that the differential output lies more than WAKE_BAND from its
    final value, the mean over the last FINAL_WINDOW, so it carries the
    offset that the offset loop cancels afresh after every power-down.
    """
    time, (vout, enable, supply, *drops) = read_columns(path, 6)
    edges = enable_edges(time, enable, supply)
    if len(edges) != 1 or not edges[0][1]:
        raise MeasureError(f"{path}: en must rise once from low, it has {len(edges)} edges")
    rise = edges[0][0]

    tail = [v for t, v in zip(time, vout) if t >= time[-1] - FINAL_WINDOW]
    if time[-1] - rise <= FINAL_WINDOW or len(tail) < 10:
        raise MeasureError(f"{path}: the run ends too soon after the rise of en")
    final = sum(tail) / len(tail)
    # A final value that still drifts would move the wake with it.
    if max(tail) - min(tail) > WAKE_BAND / 10:
        raise MeasureError(f"{path}: the output still moves by {(max(tail) - min(tail)) * 1e3:.3g} mV "
                           f"over the last {FINAL_WINDOW * 1e6:g} us of the run")
    last_out = rise
    for t, v in zip(time, vout):
        if t > rise and abs(v - final) > WAKE_BAND:
            last_out = t

    # tails: only the part after the rise, so that the power-down's own
    # zero drop does not count as a tail out of its band
    after = [k for k, t in enumerate(time) if t >= rise]
    settle = settle_time([time[k] for k in after], [[values[k] for k in after] for values in drops], rise)
    return {
        "wake_us": (last_out - rise) * 1e6,
        "final_mv": final * 1e3,
        "en_settle_us": settle * 1e6,
    }


def woken(centres, right, rise, stop):
    """Centre of the first half-bit in (rise, stop) from which every later one there is right."""
    inside = [(centre, ok) for (centre, _), ok in zip(centres, right) if rise < centre < stop]
    first = len(inside)
    while first > 0 and inside[first - 1][1]:
        first -= 1
    if len(inside) - first < WAKE_RUN:
        return None
    return inside[first][0]


def toggle_figures(path):
    """The burst after each of two drops of en while the burst runs.

    en rises with the supply, runs, and drops twice. The wake after each drop
    runs from its rise to the centre of the first half-bit from which every
    later one up to the next drop, or the end of the burst, is right. Each
    window, the running one before the first drop as well, must end in
    WAKE_RUN right half-bits, or no figure is given.
    """
    time, (vout, vin, enable, supply) = read_columns(path, 4)
    edges = enable_edges(time, enable, supply)
    directions = [rising for _, rising in edges]
    if directions != [True, False, True, False, True]:
        raise MeasureError(f"{path}: en must rise, then drop and rise twice, "
                           f"it has {len(edges)} edges")
    bursts = find_bursts(time, vin)
    if len(bursts) != 1:
        raise MeasureError(f"{path}: {len(bursts)} bursts in the input, expected 1")
    start, end, amplitude, boundaries = bursts[0]
    centres, bit = bit_centres(time, vin, boundaries)
    right = [polarity * interpolate(time, vout, centre) >= BIT_MARGIN for centre, polarity in centres]

    rises = [t for t, rising in edges if rising]
    falls = [t for t, rising in edges if not rising]
    if not (start < falls[0] and falls[1] < end):
        raise MeasureError(f"{path}: both drops of en must fall inside the burst")
    if woken(centres, right, max(rises[0], start), falls[0]) is None:
        raise MeasureError(f"{path}: the output was not deciding every half-bit before en dropped")

    figures = {}
    for number, (fall, rise, stop) in enumerate(zip(falls, rises[1:], (falls[1], end)), 1):
        centre = woken(centres, right, rise, stop)
        if centre is None:
            raise MeasureError(f"{path}: after drop {number} the burst ends in fewer than "
                               f"{WAKE_RUN} right half-bits, so the output never settled")
        figures[f"off{number}_us"] = (rise - fall) * 1e6
        figures[f"wake{number}_us"] = (centre - rise) * 1e6
    figures["toggle_wake_us"] = max(figures["wake1_us"], figures["wake2_us"])
    return figures


def supply_ready(time, supply):
    """Time at which the supply reaches 90% of its final value."""
    target = 0.9 * max(supply)
    ready = next((t for t, v in zip(time, supply) if v >= target), None)
    if ready is None:
        raise MeasureError("the supply never reaches 90%")
    return ready


def settle_time(time, proxies, ready):
    """Time from `ready` to the last proxy inside its band, in seconds."""
    worst = ready
    for values in proxies:
        final = values[-1]
        if abs(final) < LIVE_PROXY:
            raise MeasureError(f"a tail ends at {final * 1e3:.3g} mV of load drop, so it never started")
        band = SETTLE_BAND * abs(final)
        last_out = None
        for t, v in zip(time, values):
            if abs(v - final) > band:
                last_out = t
        if last_out is not None and last_out > worst:
            worst = last_out
    if worst >= time[-1]:
        raise MeasureError("a tail is still outside its band at the end of the run")
    return worst - ready


def startup_figures(paths):
    figures = {}
    worst = None
    for name, path in paths:
        with open(path) as handle:
            first = handle.readline().split()
        if len(first) < 4 or len(first) % 2:
            raise MeasureError(f"{path}: expected the supply and at least one tail")
        time, columns = read_columns(path, len(first) // 2)
        settle = settle_time(time, columns[1:], supply_ready(time, columns[0]))
        figures[f"settle_{name}_us"] = settle * 1e6
        worst = settle if worst is None else max(worst, settle)
    figures["settle_us"] = worst * 1e6
    return figures


def read_complex(path, vectors, least=10):
    """Read a wrdata file of complex vectors: frequency, real, imaginary for each."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    frequency = []
    values = [[] for _ in range(vectors)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 * vectors:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {3 * vectors}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if any(math.isnan(x) or math.isinf(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: nan or inf")
            frequency.append(numbers[0])
            for index in range(vectors):
                values[index].append(complex(numbers[3 * index + 1], numbers[3 * index + 2]))
    if len(frequency) < least:
        raise MeasureError(f"{path}: only {len(frequency)} points")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequency does not rise")
    return frequency, values


def read_loop(path):
    """Read a wrdata file of one complex vector: frequency, real, imaginary."""
    frequency, values = read_complex(path, 1)
    return frequency, values[0]


def margins(frequency, loop, reference):
    """Signed loop gain at `reference`, phase margin and gain margin.

    Phase is unwrapped from the reference upwards, starting in (-270, 90]
    degrees, so a loop that is positive at low frequency starts near -180
    and shows a negative phase margin. The gain margin is None where the
    phase never reaches -180 degrees inside the sweep.
    """
    start = next((k for k, f in enumerate(frequency) if f >= reference), None)
    if start is None:
        raise MeasureError(f"the sweep ends below {reference:.3g} Hz")
    phase = [0.0] * len(loop)
    phase[start] = math.degrees(math.atan2(loop[start].imag, loop[start].real))
    if phase[start] > 90:
        phase[start] -= 360
    for k in range(start + 1, len(loop)):
        step = math.degrees(math.atan2(loop[k].imag, loop[k].real)) - \
            math.degrees(math.atan2(loop[k - 1].imag, loop[k - 1].real))
        step = (step + 180) % 360 - 180
        phase[k] = phase[k - 1] + step
    decibels = [20 * math.log10(abs(t)) if abs(t) > 0 else -400.0 for t in loop]

    unity = None
    for k in range(start + 1, len(loop)):
        if decibels[k - 1] >= 0 > decibels[k]:
            share = decibels[k - 1] / (decibels[k - 1] - decibels[k])
            unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    if unity is None:
        raise MeasureError("the loop gain never falls through unity above the reference")
    phase_margin = 180 + unity

    if phase[start] <= -180:
        gain_margin = -decibels[start]
    else:
        gain_margin = None
        for k in range(start + 1, len(loop)):
            if phase[k - 1] > -180 >= phase[k]:
                share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
                gain_margin = -(decibels[k - 1] + share * (decibels[k] - decibels[k - 1]))
                break
    return loop[start].real, phase_margin, gain_margin


def loop_figures(folder):
    figures = {}
    for name, file, reference in (("stage1", "loop_stage1.txt", STAGE_REFERENCE),
                                  ("stage2", "loop_stage2.txt", STAGE_REFERENCE),
                                  ("dcoc", "loop_offset.txt", 0.0)):
        frequency, loop = read_loop(os.path.join(folder, file))
        gain, phase_margin, gain_margin = margins(frequency, loop, reference)
        figures[f"{name}_loop_gain"] = gain
        figures[f"{name}_pm_deg"] = phase_margin

        # A gain margin beyond the sweep is left out rather than made up, so
        # a row that needs it finds no value and fails.
        if gain_margin is None:
            print(f"measure: {name}: the phase never reaches -180 degrees in the sweep, "
                  "so no gain margin is given", file=sys.stderr)
        else:
            figures[f"{name}_gm_db"] = gain_margin
    return figures


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments[:1] == ["burst"]:
            figures = burst_figures(os.path.join(folder, "burst.txt"))
        elif arguments[:1] == ["loops"]:
            figures = loop_figures(folder)
        elif arguments[:1] == ["power"]:
            figures = power_figures(os.path.join(folder, "power.txt"))
        elif arguments[:1] == ["toggle"]:
            figures = toggle_figures(os.path.join(folder, "toggle.txt"))
        elif arguments[:1] == ["startup"]:
            figures = startup_figures([(name, os.path.join(folder, f"startup_{name}.txt"))
                                       for name in ("fast", "slow")])
        else:
            print("usage: measure.py burst|loops|power|startup|toggle", file=sys.stderr)
            return 2
    except (MeasureError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
