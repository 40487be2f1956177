"""Electrical characteristics table for the datasheet, from a whole sign-off run."""

import csv
import os
import sys
import tomllib

SOURCES = {
    "trim": "extracted blocks, model search",
    "model": "model against extracted blocks",
    "rtl": "RTL in Icarus",
    "flow": "routed logic, both corners",
    "stage": "extracted stage in the whole circuit",
}

# what the rest of a configuration's rows run on: chala.toml on its five
# extracted leaf blocks, the macro's on its own flat extraction, and each
# block's on that block extracted
CONFIG_SOURCES = {
    "chala": "extracted blocks",
    "chala_macro": "extracted macro",
}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows.extend(rows_of(data["include"]))
    rows.extend(data.get("spec", []))
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    raise TableError(f"{row['name']}: no limit")


def short(where):
    return where.replace("trim_code=", "code ").replace(", 3sigma of 30 samples", "").replace(".0", "")


def number(value):
    return f"{value:.4g}"


def table(config, values_path):
    rows = rows_of(config)
    if not os.path.isfile(values_path):
        raise TableError(f"{values_path}: no such file")
    values = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, ValueError) as error:
                raise TableError(f"{values_path}: {error}")
    lines = []
    for row in rows:
        found = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        name = os.path.splitext(os.path.basename(config))[0]
        source = SOURCES.get(bench, CONFIG_SOURCES.get(name, "extracted block"))
        if not found:
            lines.append((row["name"], limit_text(row), "", "", "", "",
                          row.get("unit", ""), "not measured"))
            continue
        typical = [value for where, value in found if where.split()[0].rstrip(",") == "tt"]
        low = min(found, key=lambda item: item[1])
        high = max(found, key=lambda item: item[1])
        lines.append((row["name"] + (" (stretch)" if row.get("stretch") else ""),
                      limit_text(row), number(low[1]),
                      number(typical[0]) if len(typical) == 1 else
                      (f"{number(min(typical))} to {number(max(typical))}" if typical else ""),
                      number(high[1]), f"{short(low[0])} / {short(high[0])}", row.get("unit", ""), source))
    return lines


def write(lines, out, title):
    header = ("Row", "Limit", "Min", "Typ (tt)", "Max", "Where min / max", "Unit", "Source")
    widths = [max(len(header[i]), *(len(line[i]) for line in lines)) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    with open(out, "w") as handle:
        handle.write(".. Written by doc/characteristics.py from a whole sign-off run; do not edit.\n\n")
        handle.write(f"{title}\n\n")
        handle.write(rule + "\n")
        handle.write(" ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip() + "\n")
        handle.write(rule + "\n")
        for line in lines:
            cells = [cell if cell else ".." for cell in line]
            handle.write(" ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip() + "\n")
        handle.write(rule + "\n")


def markdown(lines, title):
    """The same table in Markdown, for the README."""
    header = ("Row", "Limit", "Min", "Typ (tt)", "Max", "Where min / max", "Unit", "Source")
    text = [title, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        cells = [cell.replace("|", "/") for cell in line]
        text.append("| " + " | ".join(cells) + " |")
    return "\n".join(text) + "\n"


def replace_block(readme, name, block):
    """Put a table between its two markers in the README."""
    begin = f"<!-- {name}: written by doc/characteristics.py (make characteristics); do not edit -->"
    end = f"<!-- end of {name} -->"
    with open(readme) as handle:
        text = handle.read()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{readme}: no single pair of markers for {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    with open(readme, "w") as handle:
        handle.write(head + begin + "\n\n" + block + "\n" + end + tail)


def main(arguments):
    readme = None
    if arguments[:1] == ["--readme"]:
        if len(arguments) < 2:
            arguments = []
        else:
            readme, arguments = arguments[1], arguments[2:]
    if len(arguments) < 4 or len(arguments) % 2:
        print("usage: characteristics.py [--readme README] OUT_RST TITLE CONFIG VALUES_CSV [CONFIG VALUES_CSV ...]",
              file=sys.stderr)
        return 2
    out, title = arguments[:2]
    try:
        lines = []
        for config, values_path in zip(arguments[2::2], arguments[3::2]):
            lines += table(config, values_path)
        write(lines, out, title)
        if readme:
            name = os.path.splitext(os.path.basename(out))[0]
            replace_block(readme, name, markdown(lines, title.replace("``", "`")))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
