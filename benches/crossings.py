#!/usr/bin/env python3
"""Plan the crossing runs of `make crossings`, and write doc/crossings.rst from their logs."""

import argparse
import math
import os
import re
import sys
import tomllib

CONFIG = "benches/crossings.toml"
BENCHES = {"startup": [None], "loops": [None], "ac": [0, 15], "burst": [0, 15], "trim": [None]}
BLOCKS = {
    "startup": "bias",
    "loops": "stage 1, stage 2 and the offset loop",
    "ac": "input cell and the whole chain",
    "burst": "the whole function",
    "trim": "the gain after the trim search",
}

RUN = re.compile(r"^(\w+) (\S+?)(?: trim_code=(\S+))?: (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


# configuration

def load(path):
    """Own corners of `path`, and the [[spec]] rows of it and every file it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = list(config.get("spec", []))
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        specs += load(included)[1]
    return config.get("corner", []), specs


def bench_rows(specs):
    """Rows that hold at every corner, grouped by the bench that prints their figure."""
    rows = {bench: [] for bench in BENCHES}
    for spec in specs:
        if "corners" in spec:
            continue
        bench, name = spec["figure"].split(".", 1)
        if bench in rows:
            rows[bench].append({
                "row": spec["name"],
                "figure": name,
                "min": spec.get("min"),
                "max": spec.get("max"),
                "unit": spec.get("unit", ""),
                "stretch": spec.get("stretch", False),
            })
    return rows


def rows_held_elsewhere(specs):
    """Rows of these benches that name their own corners, so are not judged at the crossings."""
    return [spec["name"] for spec in specs
            if "corners" in spec and spec["figure"].split(".")[0] in BENCHES]


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif row["min"] is not None:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (", stretch" if row["stretch"] else "")


# logs

# signoff's own verdict on a row, as `signoff sim` prints it:
# "row f_high, met on the schematic: 3.28922 MHz (at least 2) at slow_cold trim_code=0.0; 2 values ..."
VERDICT = re.compile(r"^row (\w+), ([^:]*): (.*)$")
VALUE = re.compile(r"^(\S+)(?: (\S+))? \((.*?)\) at (.*?)(?:; .*)?$")


def parse_figures(text):
    """Figures of one run line, or None when the line holds anything else."""
    figures = {}
    for part in text.split(", "):
        match = FIGURE.match(part.strip())
        if not match:
            return None
        try:
            value = float(match.group(2))
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        figures[match.group(1)] = value
    return figures


def parse_log(text, bench, corner):
    """Each run's figures, or its message where it printed none, keyed by trim code."""
    runs = {}
    for line in text.splitlines():
        match = RUN.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        code = None if match.group(3) is None else float(match.group(3))
        figures = parse_figures(match.group(4))
        runs[code] = figures if figures is not None else match.group(4).strip()
    return runs


def parse_verdicts(text):
    """signoff's verdict on each row it judged, keyed by row name."""
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if not match:
            continue
        status, rest = match.group(2), match.group(3)
        word = status.split()[0] if status else ""
        value = VALUE.match(rest)
        if word not in ("met", "missed") or value is None:
            verdicts[match.group(1)] = {"status": None, "text": f"{status}: {rest}"}
            continue
        verdicts[match.group(1)] = {
            "status": word,
            "value": value.group(1) + (f" {value.group(2)}" if value.group(2) else ""),
            "limit": value.group(3),
            "where": value.group(4),
        }
    return verdicts


def judge(bench, corner, text, rows):
    """Table lines and failures of one bench at one crossing.

    Every row is signoff's own verdict from the run's log.
    """
    runs = parse_log(text, bench, corner) if text is not None else {}
    verdicts = parse_verdicts(text) if text is not None else {}
    lines = []
    failures = []
    for code in BENCHES[bench]:
        where = corner if code is None else f"{corner} code {code}"
        run = runs.get(None if code is None else float(code))
        if not isinstance(run, dict):
            if text is None:
                reason = "no log"
            elif run is None:
                last = [line for line in text.splitlines() if line.strip()]
                reason = "no run line" + (f" (last line: {last[-1].strip()})" if last else ", empty log")
            else:
                reason = run
            failures.append(f"{bench} at {where}: {reason}")

    for row in rows:
        verdict = verdicts.get(row["row"])
        if verdict is None or verdict["status"] is None:
            reason = "no verdict from signoff" if verdict is None else verdict["text"]
            if text is not None:
                failures.append(f"{bench} at {corner}: row {row['row']}: {reason}")
            lines.append({"corner": corner, "row": row["row"], "value": "none", "where": "",
                          "limit": limit_text(row), "result": "no verdict"})
            continue
        result = verdict["status"] + (", stretch" if row["stretch"] else "")
        if verdict["status"] == "missed" and not row["stretch"]:
            failures.append(f"{bench} at {corner}: row {row['row']} missed, "
                            f"{verdict['value']} ({verdict['limit']}) at {verdict['where']}")
        lines.append({"corner": corner, "row": row["row"], "value": verdict["value"],
                      "where": verdict["where"], "limit": verdict["limit"], "result": result})
    return lines, failures


# record

def table(header, body):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def passives(corner):
    return "high" if corner.get("res") == "high" else "low"


def record(corners, rows, logs, wall_time, commit="unknown", changed=False, elsewhere=()):
    """The text of doc/crossings.rst, and every failure."""
    out = [
        ".. Generated by benches/crossings.py (make crossings). Edit the script, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "Every pole of Chala is a res_high_po resistor against a MIM capacitor, and every gm",
        "follows the bias multiplier's resistor, so the band moves with the passives and the",
        "gains with how well the cells track the multiplier. The five locked corners move",
        "transistors and passives together, with the low supply for slow transistors and the",
        "high supply for fast ones. A block can hold at all five and still fail where the",
        "transistors and passives move apart or the supply sits at its other end. We run",
        "each block's shortest testbench once at every crossing below, outside CI. All",
        "five leaf blocks run as drawn and extracted, joined by the top cell with the wire",
        "loads of the drawn macro's own top-level wiring.",
        "",
        "Crossings",
        "---------",
        "",
        "Where a crossing leaves the supply free, slow transistors are run at 1.62 V and",
        "fast ones at 1.98 V, because low supply takes a slow device's headroom and high",
        "supply gives a fast device its largest current and loop gain. The two fast",
        "crossings at 1.62 V take the low supply on purpose. Note that slow_cold has the",
        "settings of the locked ss_cold corner and is run again here under its own name.",
        "",
    ]
    out += table(["Crossing", "Transistors", "Resistors and capacitors", "Supply (V)", "Temperature (C)"],
                 [[c["name"], c["process"], passives(c), f"{c['vdd']:g}", f"{c['temp']:g}"]
                  for c in corners])
    out += [
        "",
        "Benches",
        "-------",
        "",
        "Each block is judged by the shortest bench that prints its rows, the",
        "specification's and our own (stage1_loop_gain, stage2_loop_gain and",
        "stage_width_ratio). Each row's result is signoff's own verdict, as ``signoff sim``",
        "prints it, with the worst value over the run's trim codes. The gain row takes the",
        "trim bench's code, found against the model at 1.8 V and 27 C and replayed at the",
        "crossing. Stretch rows are shown but gate nothing. The offset bench (30",
        "mismatch samples) and the noise bench (a stretch row) are not run at the crossings.",
        "",
    ]
    if elsewhere:
        out += ["Rows of these benches that name their own corners are not judged here:",
                ", ".join(elsewhere) + ".", ""]
    out += table(["Bench", "Block", "Trim codes", "Rows"],
                 [[bench, BLOCKS[bench],
                   ("the search's" if bench == "trim" else "8 (default)") if codes == [None]
                   else ", ".join(str(c) for c in codes),
                   ", ".join(row["row"] for row in rows[bench])]
                  for bench, codes in BENCHES.items()])
    out += [
        "",
        "Every run is ``signoff sim benches/crossings.toml BENCH --corner NAME -j 1",
        "--samples 0``, with ``--at trim_code=0,15`` for ac and burst, and has its folder",
        "under build/crossings/. The option ``--samples 0`` leaves out every mismatch row,",
        "since those are taken at the locked corners alone.",
        "",
        "Results",
        "-------",
        "",
    ]

    failures = []
    if changed:
        failures.append("the cells, benches or configuration changed during the runs, so they may mix two designs")
    for bench in BENCHES:
        body = []
        for corner in corners:
            lines, missed = judge(bench, corner["name"], logs.get((bench, corner["name"])), rows[bench])
            failures += missed
            for line in lines:
                body.append([line["corner"], line["row"], line["value"], line["where"],
                             line["limit"], line["result"]])
        header = ["Crossing", "Row", "Worst value", "Where", "Limit", "Result"]
        title = f"{bench} ({BLOCKS[bench]})"
        out += [title, "~" * len(title), ""] + table(header, body) + [""]

    out += ["Failures", "--------", ""]
    if failures:
        out += [f"{len(failures)} failures, each a missed row, a row with no verdict or a run that printed no figure:", ""]
        out += [f"- {failure}" for failure in failures]
    else:
        out += ["Every run printed its figures, and every row was met."]
    runs = len(corners) * sum(len(codes) for codes in BENCHES.values())
    out += ["", f"The runs were made on commit {commit} (``git describe --always --dirty``).",
            f"``make crossings`` took {wall_time} s of wall time for {runs} runs, one simulation",
            "at a time.", ""]
    return "\n".join(out), failures


def read_logs(folder, corners):
    logs = {}
    for bench in BENCHES:
        for corner in corners:
            path = os.path.join(folder, f"{bench}.{corner['name']}.log")
            if os.path.isfile(path):
                with open(path) as handle:
                    logs[(bench, corner["name"])] = handle.read()
    return logs


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan")
    write = commands.add_parser("write")
    write.add_argument("logs")
    write.add_argument("output")
    write.add_argument("--wall-time", required=True)
    write.add_argument("--commit", default="unknown")
    write.add_argument("--changed", action="store_true")
    options = parser.parse_args(arguments)

    corners, specs = load(options.config)
    if not corners:
        print(f"crossings: {options.config} adds no corners", file=sys.stderr)
        return 1

    # bench, crossing and the trim codes to sweep, for the Makefile
    if options.command == "plan":
        for corner in corners:
            for bench, codes in BENCHES.items():
                sweep = "" if codes == [None] else "trim_code=" + ",".join(str(c) for c in codes)
                print(f"{bench} {corner['name']} {sweep}".rstrip())
        return 0

    logs = read_logs(options.logs, corners)
    text, failures = record(corners, bench_rows(specs), logs, options.wall_time, options.commit,
                            options.changed, rows_held_elsewhere(specs))
    with open(options.output, "w") as handle:
        handle.write(text)
    for failure in failures:
        print(f"crossings: {failure}")
    print(f"crossings: {len(failures)} failures, record in {options.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
