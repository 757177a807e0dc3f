#!/usr/bin/env python3
"""Datasheet tables and plots from the folders that `signoff run` leaves."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path


class DatasheetError(Exception):
    pass


# limits

def load_rows(paths):
    rows = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        try:
            config = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        for row in config.get("spec", []):
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{path}: row {row.get('name')} has no limit")
            rows[row["name"]] = row
    if not rows:
        raise DatasheetError("no [[spec]] row in " + ", ".join(str(path) for path in paths))
    return rows


# figures

def load_values(path):
    """Rows of a values.csv: (row, corner, sample or None, value, unit)."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    values = []
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no header with row, where, value and unit")
        for number, record in enumerate(reader, start=2):
            if record["value"] in ("", None):
                values.append((record["row"], corner_of(record["where"]), None, None, record["unit"]))
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: '{record['value']}' is not a number") from None
            if math.isnan(value):
                raise DatasheetError(f"{path}:{number}: the value is nan")
            match = re.search(r"sample (\d+)", record["where"])
            values.append((record["row"], corner_of(record["where"]), int(match.group(1)) if match else None,
                           value, record["unit"]))
    return values


def corner_of(where):
    return where.split()[0] if where else ""


def worst(row, figures):
    """The worst figure against the row's limit: the least for a minimum, the greatest for a maximum."""
    if not figures:
        return None
    return min(figures) if "min" in row else max(figures)


def margin(row, value):
    """How far the figure lies inside its limit; negative when missed."""
    if value is None:
        return None
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def summarise(rows, values):
    """One line a row and corner, in the order of the rows: worst figure, samples and margin."""
    grouped = {}
    for name, corner, sample, value, _ in values:
        if name not in rows:
            raise DatasheetError(f"figure of unknown row {name}")
        entry = grouped.setdefault((name, corner), [])
        if value is not None:
            entry.append(value)
    lines = []
    for name, row in rows.items():
        corners = [corner for (row_name, corner) in grouped if row_name == name]
        if not corners:
            lines.append((name, "", None, 0, None))
        for corner in corners:
            figures = grouped[(name, corner)]
            value = worst(row, figures)
            lines.append((name, corner, value, len(figures), margin(row, value)))
    return lines


# table

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def figure_text(value):
    if value is None:
        return "not measured"
    return f"{value:.4g}"


def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def source_of(name, sources):
    for pattern, source in sources:
        if re.fullmatch(pattern, name):
            return source
    raise DatasheetError(f"no source is given for row {name}")


def electrical(rows, lines, sources):
    body = []
    for name, corner, value, count, room in lines:
        row = rows[name]
        status = "not measured" if value is None else "met" if room >= 0 else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        worst_of = f" (worst of {count})" if count > 1 else ""
        body.append([name, corner or "-", limit_text(row), figure_text(value) + worst_of,
                     "-" if room is None else f"{room:.4g}", row.get("unit", ""), status,
                     source_of(name, sources)])
    return rst_table(["Row", "Corner", "Limit", "Figure", "Margin", "Unit", "Status", "Source"], body)


# The macro's rows run the schematic array with the segment and the receiver extracted from their
# drawings; the model's rows come from the model, the controller's from its RTL and its flow, and the
# sleep bench runs the routed controller halves with the array.
CAM_SOURCES = [
    (r"model_.*", "model"),
    (r"logic_.*", "RTL"),
    (r"flow_.*", "routed controller"),
    (r"sleep_.*|wake_cycles", "schematic, segment and receiver extracted, routed controller"),
    (r".*", "schematic, segment and receiver extracted"),
]


def write_table(build, out, run):
    rows = load_rows(["signoff/cam.limits.toml", "signoff/cam.toml"])
    lines = summarise(rows, load_values(Path(build) / "cam/spec/values.csv"))
    text = (f".. Generated by tools/datasheet.py from the signoff folders of the {run}; do not edit.\n\n"
            f"Figures of the {run}.\n\n" + electrical(rows, lines, CAM_SOURCES) + "\n")
    Path(out).write_text(text)


# plots

def read_waves(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not lines:
        raise DatasheetError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def plot_margin_waves(build, doc, plt):
    waves = read_waves(Path(build) / "cam/spec/margin/ss_cold_sample_1/waves.txt")
    time = [t * 1e9 for t in waves["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    # word 0 of the margin column holds the first key (a full match); word 1 misses it by one bit
    for index, label in ((0, "full match"), (1, "one-bit miss")):
        top.plot(time, waves[f"ml{index}"], label=label)
        bottom.plot(time, waves[f"v(out{index})"], label=label)
    top.plot(time, waves["v(clk)"], color="grey", linewidth=0.6, label="clk")
    top.set_ylabel("match line (V)")
    bottom.set_ylabel("match output (V)")
    bottom.set_xlabel("time (ns)")
    top.legend(fontsize=7, loc="upper right")
    top.set_title("Segment one at ss_cold, margin bench sample 1", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(doc) / "match_waves.png", dpi=90)
    plt.close(figure)


def plot_margin_samples(build, doc, plt):
    values = load_values(Path(build) / "cam/spec/values.csv")
    figure, axes = plt.subplots(figsize=(6, 2.6))
    for offset, corner in enumerate(("tt", "ss_cold")):
        samples = sorted((sample, value) for name, where, sample, value, _ in values
                         if name == "sense_margin" and where == corner and value is not None)
        if not samples:
            raise DatasheetError(f"no sense_margin samples at {corner}")
        axes.plot([sample for sample, _ in samples], [value for _, value in samples], "o", label=corner)
    axes.axhline(100, color="red", linewidth=0.8, label="limit")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("sensing margin (mV)")
    axes.set_ylim(0, None)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(doc) / "margin_samples.png", dpi=90)
    plt.close(figure)


def plot_sleep(build, doc, plt):
    waves = read_waves(Path(build) / "cam/spec/sleep/ss_cold/waves.txt")
    time = [t * 1e9 for t in waves["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    top.plot(time, waves["v(vddc)"], label="vddc")
    top.plot(time, waves["v(pgood)"], label="pgood")
    top.plot(time, waves["v(c_match_valid)"], label="match_valid")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper left")
    bottom.plot(time, [i * 1e6 for i in waves["i_vdd"]], label="vdd")
    bottom.plot(time, [i * 1e6 for i in waves["i_vddl"]], label="vddl")
    bottom.set_yscale("symlog", linthresh=10)
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="upper left")
    top.set_title("Sleep and wake at ss_cold, sleep bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(doc) / "sleep_wake.png", dpi=90)
    plt.close(figure)


def plot_energy(build, doc, plt):
    log = Path(build) / "cam/spec/model_energy/tt/command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise DatasheetError(f"{log}: {error.strerror}") from None
    events = {}
    for name, value in re.findall(r"^(?:model_energy\.)?event_(\w+)_pj = (\S+)$", text, re.MULTILINE):
        events[name] = float(value)
    totals = dict(re.findall(r"^(?:model_energy\.)?(model_pj|transistor_pj) = (\S+)$", text, re.MULTILINE))
    if not events or set(totals) != {"model_pj", "transistor_pj"}:
        raise DatasheetError(f"{log}: no per-event energies or totals")
    figure, axes = plt.subplots(figsize=(6, 2.8))
    bottom = 0.0
    # one colour an event: the default cycle repeats after ten
    colours = plt.get_cmap("tab20").colors
    for index, (name, value) in enumerate(events.items()):
        axes.bar("model", value, bottom=bottom, label=name.replace("_", " "),
                 color=colours[index % len(colours)])
        bottom += value
    axes.bar("transistors", float(totals["transistor_pj"]), color="grey")
    axes.set_ylabel("energy per search (pJ)")
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    axes.set_title("Energy per search at tt, model_energy bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(doc) / "energy_split.png", dpi=90)
    plt.close(figure)


def write_plots(build, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for plot in (plot_margin_waves, plot_margin_samples, plot_sleep, plot_energy):
        plot(build, doc, plt)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("table", "plots"))
    parser.add_argument("build", help="the folder that holds signoff's cam, blocks and layout folders")
    parser.add_argument("out", help="the table's file, or the folder of the plots")
    parser.add_argument("--run", default="last CI run", help="the run's name, as the datasheet gives it")
    args = parser.parse_args(argv)
    try:
        if args.what == "table":
            write_table(args.build, args.out, args.run)
        else:
            write_plots(args.build, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
