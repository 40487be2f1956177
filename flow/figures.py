"""Figures of the flow bench, read from the flow's own metrics and reports."""

import argparse
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
COLUMNS = ["corner", "setup_slack_ns", "hold_slack_ns", "late_derate", "early_derate"]

# the corners report rounds to 0.1 ps, the metrics keep six digits
SLACK_TOLERANCE_NS = 1e-3


class ReportError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise ReportError(f"missing {path}")
    except ValueError as error:
        raise ReportError(f"unreadable {path} ({error})")


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise ReportError(f"{path}: {key} is {value}, so nothing was timed")
    return value


def read_corners(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ReportError(f"missing {path}")

    header = next((n for n, line in enumerate(lines) if line.split() == COLUMNS), None)
    if header is None:
        raise ReportError(f"{path} has no corner table")

    corners = {}
    for line in lines[header + 1:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != len(COLUMNS) or fields[0] not in CORNERS or fields[0] in corners:
            raise ReportError(f"{path}: unreadable row '{line.strip()}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ReportError(f"{path}: unreadable row '{line.strip()}'")
        if not all(math.isfinite(value) and abs(value) < 1e29 for value in values):
            raise ReportError(f"{path}: corner {fields[0]} has an untimed value")
        corners[fields[0]] = dict(zip(COLUMNS[1:], values))

    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ReportError(f"{path} has no row for corner {', '.join(missing)}")
    return corners


def count_violations(path):
    try:
        with open(path) as handle:
            return sum(1 for line in handle if line.startswith("violation type:"))
    except FileNotFoundError:
        raise ReportError(f"missing {path}")


def figures(log_dir, reports_dir):
    final_path = os.path.join(log_dir, "6_report.json")
    route_path = os.path.join(log_dir, "5_2_route.json")
    corners_path = os.path.join(reports_dir, "6_corners.rpt")
    drc_path = os.path.join(reports_dir, "5_route_drc.rpt")

    final = read_json(final_path)
    route = read_json(route_path)
    corners = read_corners(corners_path)

    # Worst slack over both corners
    setup = metric(final, "finish__timing__setup__ws", final_path)
    hold = metric(final, "finish__timing__hold__ws", final_path)
    for name, worst in (("setup_slack_ns", setup), ("hold_slack_ns", hold)):
        lowest = min(row[name] for row in corners.values())
        if abs(lowest - worst) > SLACK_TOLERANCE_NS:
            raise ReportError(
                f"{corners_path}: worst {name} {lowest:.4f} over the corners "
                f"differs from the flow's {worst:.4f}")

    # Derate, the smaller of its two sides
    derate = min(
        min(row["late_derate"] - 1, 1 - row["early_derate"]) for row in corners.values())

    # Detailed-route violations
    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route_path}: odd violation count {violations}")
    listed = count_violations(drc_path)
    if listed != violations:
        raise ReportError(
            f"{drc_path} lists {listed} violations, the route metrics {int(violations)}")

    details = {
        "corners": corners,
        "cells": int(metric(final, "finish__design__instance__count__stdcell", final_path)),
        "taps": int(metric(final, "finish__design__instance__count__class:tap_cell", final_path)),
        "flip_flops": int(metric(
            final, "finish__design__instance__count__class:sequential_cell", final_path)),
        "die_area_um2": metric(final, "finish__design__die__area", final_path),
    }
    values = {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "derate_pct": f"{derate * 100:.2f}",
        "route_violations": f"{int(violations)}",
    }
    return values, details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log_dir")
    parser.add_argument("reports_dir")
    args = parser.parse_args(argv)

    try:
        values, details = figures(args.log_dir, args.reports_dir)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, row in details["corners"].items():
        print(f"flow: {corner} corner, setup slack {row['setup_slack_ns']:.4f} ns, "
              f"hold slack {row['hold_slack_ns']:.4f} ns", file=sys.stderr)
    print(f"flow: {details['cells'] - details['taps']} cells ({details['flip_flops']} flip-flops) "
          f"and {details['taps']} taps on a {details['die_area_um2']:g} um2 die", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
