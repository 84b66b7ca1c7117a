"""Electrical characteristics table of the datasheet, from the figures of a sign-off run."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- BEGIN GENERATED CHARACTERISTICS -->"
END = "<!-- END GENERATED CHARACTERISTICS -->"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z]+)(?: temp=(?P<temp>-?\d+(?:\.\d+)?)| sample (?P<sample>\d+))?$")
EXTRACTED_MARK = "extracted by Magic"

LABELS = {
    "gain": "Gain, RF port to mixer load, 5.5 GHz",
    "nf": "Noise figure, 5.5 GHz",
    "iip3": "IIP3 at the trimmed code",
    "iip3_mismatch": "IIP3 at the trimmed code, mismatch samples",
    "s11": "S11, 5.5 GHz",
    "stability": "Stability factor K, least over 0.1 to 20 GHz",
    "wake": "Gain 1 us after en, distance from final",
    "idd": "Supply current, enabled",
    "ipd": "Supply current, powered down",
    "startup": "Start-up current ratio, bias after start-up over a forced start",
    "function_tt": "Gain after ready, whole circuit",
    "model_gain": "Model gain, distance from the extracted core",
    "model_iip3": "Model IIP3 at its trimmed code, distance from the transistors",
    "logic_bench": "Sequencer bench, failed checks",
    "logic_reset": "Sequencer outputs unknown after reset",
    "flow_setup": "Routed sequencer, worst setup slack",
    "flow_hold": "Routed sequencer, worst hold slack",
    "flow_route": "Routed sequencer, routing violations",
    "ma_settle": "MA current at ready, distance from final (trim steps)",
    "bias_loop": "Bias loop phase margin",
    "bias_loop_beta": "Beta multiplier loop gain, largest",
    "core_gain": "Gain, lna_core configuration alone",
}
LABELS["function"] = LABELS["function_tt"]

# rows judged with the macro in low gain, which the datasheet lists in a table of their own
LOW_GAIN_LABELS = {
    "low_gain_step": "Gain step, high gain less low gain, 5.5 GHz",
    "low_gain_s11": "S11 in low gain, 5.5 GHz",
    "low_gain_nf": "Noise figure in low gain, 5.5 GHz",
    "low_gain_iip3": "IIP3 in low gain at the fused code",
    "low_gain_k": "Stability factor K in low gain, least over 0.1 to 20 GHz",
    "mode_settle": "Gain 250 ns after a mode change, distance from settled",
}
LABELS.update(LOW_GAIN_LABELS)

# Benches whose figures come from something other than the analog netlist
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed sequencer"}


class TableError(Exception):
    """A limits file or values.csv that the table can't use."""


# LIMITS
def read_rows(paths):
    """Corners and [[spec]] rows, in file order, from a configuration and the files it includes."""
    corners, rows, seen = [], [], set()

    def visit(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(name)
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))

    for path in paths:
        visit(path)
    if not corners:
        raise TableError(f"no corners in {', '.join(map(str, paths))}")
    return corners, rows


def row_columns(row, corners):
    """(corner, temperature) columns where a row is judged."""
    names = row.get("corners", [corner["name"] for corner in corners])
    columns = []
    for corner in corners:
        if corner["name"] in names:
            temps = row.get("at", {}).get("temp", [corner["temp"]])
            columns += [(corner["name"], float(temp)) for temp in temps]
    return columns


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    raise TableError(f"row {row['name']} has no limit")


# VALUES
def read_values(path, corners):
    """{row: {(corner, temp) or ("sample", n): (value, netlist)}} from a values.csv."""
    defaults = {corner["name"]: float(corner["temp"]) for corner in corners}
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != CSV_HEADER:
            raise TableError(f"{path}: header {header} is not {CSV_HEADER}")
        values = {}
        for number_, record in enumerate(reader, 2):
            if len(record) != len(CSV_HEADER):
                raise TableError(f"{path}:{number_}: {len(record)} fields, {len(CSV_HEADER)} expected")
            name, where, value, _, netlist = record
            match = WHERE.match(where)
            if not match or match["corner"] not in defaults:
                raise TableError(f"{path}:{number_}: unknown place {where!r}")
            try:
                figure = float(value)
            except ValueError:
                raise TableError(f"{path}:{number_}: {value!r} is not a number")
            if match["sample"]:
                key = ("sample", int(match["sample"]))
            else:
                key = (match["corner"], float(match["temp"]) if match["temp"] else defaults[match["corner"]])
            if key in values.setdefault(name, {}):
                raise TableError(f"{path}:{number_}: {name} at {where} is listed twice")
            values[name][key] = (figure, netlist)
    return values


def source_label(spec_dir, bench, netlists):
    """How a bench's figures were simulated: read from its run folders where they are kept."""
    if bench in SOURCES:
        return SOURCES[bench]
    cells = sorted(Path(spec_dir).glob(f"{bench}/*/cells.spice"))
    if cells and all(EXTRACTED_MARK in cell.read_text(errors="replace") for cell in cells):
        return "extracted core"
    if netlists == {"layout"}:
        return "extracted"
    return " and ".join(sorted(netlists))


# TABLE
def number(value):
    value = float(value)
    if value == 0:
        return "0"
    if value == int(value):
        return str(int(value))
    if abs(value) >= 1:
        return f"{value:.2f}"
    if abs(value) >= 0.1:
        return f"{value:.3f}"
    return f"{value:.3g}"


def build_lines(groups, columns):
    heads = [f"{corner} {number(temp)} C" for corner, temp in columns]
    lines = ["| parameter | unit | limit | " + " | ".join(heads) + " | simulated on |",
             "|---|---|---|" + "---:|" * len(columns) + "---|"]
    for group in groups:
        cells = []
        for column in columns:
            if column in group["values"]:
                cells.append(number(group["values"][column]))
            elif group["samples"] and column == group["sample_column"]:
                samples = group["samples"]
                cells.append(f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)")
            else:
                cells.append("")
        source = group["source"] if group["measured"] else "not yet measured"
        lines.append(f"| {group['label']} | {group['unit']} | {group['limit']} | " + " | ".join(cells) + f" | {source} |")
    return lines


def collect(rows, corners, values, spec_dir, label_prefix=None):
    """One table line for each figure, merging rows that judge the same figure at other places."""
    groups = {}
    for row in rows:
        name = row["name"]
        samples = "samples" in row
        key = (row["figure"], samples)
        if key not in groups:
            groups[key] = {"label": LABELS.get(label_prefix or name, row.get("about", name)), "unit": row.get("unit", ""), "limits": [],
                           "values": {}, "samples": [], "netlists": set(), "measured": False,
                           "sample_column": row_columns(row, corners)[0] if samples else None,
                           "low_gain": label_prefix is None and name in LOW_GAIN_LABELS, "columns": []}
        group = groups[key]
        if not samples:
            group["columns"] += [column for column in row_columns(row, corners) if column not in group["columns"]]
        text = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        if text not in group["limits"]:
            group["limits"].append(text)

        found = values.pop(name, {})
        for place, (value, netlist) in found.items():
            group["measured"] = True
            group["netlists"].add(netlist)
            if place[0] == "sample":
                group["samples"].append(value)
            elif place in group["values"] and abs(group["values"][place] - value) > 1e-9 * max(1, abs(value)):
                raise TableError(f"{row['figure']} has two values at {place[0]} {number(place[1])} C")
            else:
                group["values"][place] = value

    for group, (figure, _) in zip(groups.values(), groups):
        group["limit"] = ", ".join(group["limits"])
        group["source"] = source_label(spec_dir, figure.split(".")[0], group["netlists"])
    return list(groups.values())


def table_columns(groups, corners):
    """Every (corner, temperature) where a row of these groups is judged, in the corners' order."""
    order = [corner["name"] for corner in corners]
    columns = {column for group in groups for column in group["columns"]}
    return sorted(columns, key=lambda column: (order.index(column[0]), column[1]))


def table(values_path, core_path, configuration, core_configuration):
    corners, rows = read_rows([configuration])
    values = read_values(values_path, corners)
    groups = collect(rows, corners, values, Path(values_path).parent)
    if values:
        raise TableError(f"{values_path}: rows {', '.join(sorted(values))} are not in {configuration}")
    high = [group for group in groups if not group["low_gain"]]
    low = [group for group in groups if group["low_gain"]]
    high_columns = table_columns(high, corners)
    if core_path:
        core_corners, core_rows = read_rows([core_configuration])
        core_values = read_values(core_path, core_corners)
        high += collect(core_rows, core_corners, core_values, Path(core_path).parent, "core_gain")
        if core_values:
            raise TableError(f"{core_path}: rows {', '.join(sorted(core_values))} are not in {core_configuration}")

    described = []
    for corner in corners:
        passives = corner.get("cap", "typical")
        described.append(f"{corner['name']} ({corner['process']} transistors, {corner['vdd']:g} V, "
                         f"{passives} passives)")
    lines = [
        BEGIN,
        "This section is generated by `make datasheet` (doc/characteristics.py) from spec/values.csv of "
        "`signoff run signoff/scila.toml`" + (" and of `signoff run signoff/lna_core.toml`" if core_path else "")
        + ". It is not edited by hand.",
        "",
        "The corners are " + ", ".join(described[:-1]) + " and " + described[-1] + ". "
        "Each column is a corner at one temperature. Gain, NF and S11 are the worse of codes 0 and 31. "
        "Extracted core means lna_core drawn and extracted for capacitance by Magic inside the schematics "
        "of the other blocks, which the sign-off tables label as schematic.",
        "",
    ]
    lines += build_lines(high, high_columns)
    if low:
        lines += [
            "",
            "In the low-gain mode the macro is judged at the same corners. The step is taken at whichever of codes 0 "
            "and 31 lies farther from 6 dB, S11 and NF are the worse of the two codes, and IIP3 is taken at the code "
            "fused in high gain at 27 C and 1.2 V.",
            "",
        ]
        lines += build_lines(low, table_columns(low, corners))
    missing = [group["label"] for group in high + low if not group["measured"]]
    if missing:
        lines += ["", f"{len(missing)} rows have no figure in that run and are marked not yet measured."]
    lines.append(END)
    return lines


def rewrite(datasheet, lines):
    text = Path(datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{datasheet}: the generated section must be marked once by {BEGIN} and {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(datasheet).write_text(head + "\n".join(lines) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of signoff run signoff/scila.toml")
    parser.add_argument("--core", help="spec/values.csv of signoff run signoff/lna_core.toml")
    parser.add_argument("--configuration", default="signoff/scila.toml")
    parser.add_argument("--core-configuration", default="signoff/lna_core.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        lines = table(arguments.values, arguments.core, arguments.configuration, arguments.core_configuration)
        rewrite(arguments.datasheet, lines)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    print(f"wrote the characteristics of {arguments.values} into {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
