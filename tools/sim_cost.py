#!/usr/bin/env python3
"""The simulator's cost of the macro benches, for "Bench costs".

    report LOG...                  a row a run from the `rusage all` block that each macro deck prints
                                   after its run (signoff's run.log of the bench and corner)
    deck BENCH_DECK OUT START STOP a profile deck: the bench deck run to START clock periods, then one
                                   time point at a time to STOP, printing the time and the counters
    config CONFIG OUT              the configuration of the profile decks (make profile)
    phases STEPS                   accepted and rejected points, Newton iterations and the least step
                                   in each tenth of the clock cycle, from a profile deck's
                                   profile_steps.txt
    table NAME=STEPS...            the same as one reStructuredText table, a column a profile

A run that stopped ("simulation aborted", "timestep too small") or a block with a missing or unread
counter fails.
"""

import argparse
import math
import re
import sys
from pathlib import Path

# name in the report: the line that ngspice's `rusage` prints
COUNTERS = {
    "points": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "total_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
    "loading_s": "Netlist loading time",
    "expansion_s": "Subckt and Param expansion time",
    "parsing_s": "Netlist parsing time",
}
STOPPED = ("simulation aborted", "timestep too small", "simulation(s) aborted")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CostError(Exception):
    pass


def check_finished(text, where):
    lowered = text.lower()
    for phrase in STOPPED:
        if phrase in lowered:
            raise CostError(f"{where}: the run stopped ({phrase})")


def counters(text, where="log"):
    """The last value that the log prints of every counter; a missing or unreadable one fails."""
    check_finished(text, where)
    found = {}
    for name, label in COUNTERS.items():
        values = re.findall(rf"^{re.escape(label)} = (\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise CostError(f"{where}: no line '{label} = ...'")
        if not re.fullmatch(NUMBER, values[-1]):
            raise CostError(f"{where}: '{label} = {values[-1]}' is not a number")
        found[name] = float(values[-1])
    if found["accepted"] <= 0:
        raise CostError(f"{where}: no accepted time point")
    if found["accepted"] + found["rejected"] > found["points"]:
        raise CostError(f"{where}: more accepted and rejected points than time points")
    return found


def figures(found):
    """Rejected share of the accepted and rejected points, iterations an accepted point, and the load's
    share of the transient time. ngspice counts a few more time points than accepted and rejected
    ones together (10 more in 1880 in a power run)."""
    return {
        "rejected_pct": 100.0 * found["rejected"] / (found["accepted"] + found["rejected"]),
        "iterations_per_point": found["iterations"] / found["accepted"],
        "load_pct": 100.0 * found["load_s"] / found["transient_s"] if found["transient_s"] > 0 else math.nan,
        "outside_transient_s": found["total_s"] - found["transient_s"],
        "netlist_s": found["loading_s"] + found["expansion_s"] + found["parsing_s"],
    }


def run_name(path):
    """BENCH/CORNER from signoff's run folder (.../spec/BENCH/CORNER/run.log), else the path."""
    parts = Path(path).parts
    return "/".join(parts[-3:-1]) if len(parts) >= 3 else str(path)


def report(paths, out=None):
    out = out or sys.stdout
    rows = []
    for path in paths:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise CostError(f"{path}: {error}") from None
        found = counters(text, str(path))
        rows.append((run_name(path), found, figures(found)))
    print(f"{'run':24} {'accepted':>9} {'rejected':>9} {'rej %':>6} {'iterations':>10} {'it/pt':>6} "
          f"{'load %':>6} {'tran s':>8} {'other s':>8} {'netlist s':>9}", file=out)
    for name, found, derived in rows:
        print(f"{name:24} {found['accepted']:9.0f} {found['rejected']:9.0f} {derived['rejected_pct']:6.1f} "
              f"{found['iterations']:10.0f} {derived['iterations_per_point']:6.2f} {derived['load_pct']:6.1f} "
              f"{found['transient_s']:8.1f} {derived['outside_transient_s']:8.1f} {derived['netlist_s']:9.1f}", file=out)
    return rows


# profile decks

PROFILE_CONTROL = """.control
* deliberately a profile, not a bench: the bench's stimulus run to {start:g} s, then one accepted time
* point a step to {stop:g} s (at most {limit} steps), each followed by the time and the counters in
* profile_steps.txt, apart from the simulator's messages
echo profile_tclk = {tclk:g} > profile_steps.txt
stop when time > {start:g}
run
delete all
let profile_step = 0
while profile_step < {limit}
step
print time[length(time)-1] >> profile_steps.txt
rusage tranpoints traniter rejected >> profile_steps.txt
let profile_step = profile_step + 1
if time[length(time)-1] >= {stop:g}
break
end
end
rusage all
.endc
"""


def deck_tclk(text):
    match = re.search(r"^\.param\s+tclk\s*=\s*(" + NUMBER + r")n\s*$", text, re.MULTILINE)
    if not match:
        raise CostError("the deck sets no '.param tclk=...n'")
    return float(match.group(1)) * 1e-9


def profile_deck(text, start_periods, stop_periods, limit=20000):
    """The bench deck with its control block replaced by the stepping profile."""
    if stop_periods <= start_periods:
        raise CostError("the profile must stop after it starts")
    tclk = deck_tclk(text)
    control = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    if not control:
        raise CostError("the deck has no .control block")
    block = PROFILE_CONTROL.format(start=start_periods * tclk, stop=stop_periods * tclk, limit=limit, tclk=tclk)
    return text[:control.start()] + block + text[control.end():]


def profile_config(text, out_folder):
    """The macro configuration with each bench's deck replaced by its profile deck in out_folder, no
    measurement after it, and a longer time-out, since a step at a time runs slower."""
    decks = re.findall(r'^deck = "benches/(\w+)\.sp"$', text, re.MULTILINE)
    if not decks:
        raise CostError("the configuration lists no bench deck")
    text = re.sub(r'^deck = "benches/(\w+)\.sp"$', lambda m: f'deck = "{out_folder}/{m.group(1)}.sp"', text,
                  flags=re.MULTILINE)
    text = re.sub(r"^post = .*\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"^minutes = \d+$", "minutes = 180", text, flags=re.MULTILINE)
    return "# generated by tools/sim_cost.py config from signoff/cam.toml; profile decks, not benches\n" + text


# phases of the cycle

def steps(text, where="log"):
    """(time, time points, iterations, rejected) after every step of a profile log, and its period."""
    check_finished(text, where)
    match = re.search(r"^profile_tclk = (" + NUMBER + r")\s*$", text, re.MULTILINE)
    if not match:
        raise CostError(f"{where}: no 'profile_tclk = ...' line; not a profile log")
    tclk = float(match.group(1))
    records = []
    pattern = re.compile(
        r"^time\[length\(time\)-1\] = (\S+)\s*\n(?:.*\n)*?Transient timepoints = (\S+)\s*\n"
        r"Transient iterations = (\S+)\s*\nRejected timepoints = (\S+)\s*$", re.MULTILINE)
    for found in pattern.finditer(text):
        values = found.groups()
        if not all(re.fullmatch(NUMBER, value) for value in values):
            raise CostError(f"{where}: unreadable step record {values}")
        records.append(tuple(float(value) for value in values))
    printed = len(re.findall(r"^time\[length\(time\)-1\] = ", text, re.MULTILINE))
    if printed != len(records):
        raise CostError(f"{where}: {printed} step times but {len(records)} whole step records")
    if len(records) < 2:
        raise CostError(f"{where}: fewer than two step records")
    return tclk, records


def phases(tclk, records, bins=10):
    """Each step between two records falls in the bin of the cycle phase at its end (0 at the rising
    clock edge); a bin holds its accepted and rejected points, iterations and least accepted step."""
    table = [{"accepted": 0, "rejected": 0, "iterations": 0, "least_step": math.inf} for _ in range(bins)]
    for before, after in zip(records, records[1:]):
        step = after[0] - before[0]
        if step <= 0:
            raise CostError(f"time does not advance at {after[0]:.6g} s")
        phase = (after[0] / tclk) % 1.0
        row = table[min(int(phase * bins), bins - 1)]
        rejected = after[3] - before[3]
        row["rejected"] += rejected
        row["accepted"] += after[1] - before[1] - rejected
        row["iterations"] += after[2] - before[2]
        row["least_step"] = min(row["least_step"], step)
    return table


def print_phases(tclk, table, out=None):
    out = out or sys.stdout
    width = tclk / len(table)
    print(f"{'phase ns':>12} {'accepted':>9} {'rejected':>9} {'iterations':>10} {'least step ps':>14}", file=out)
    for index, row in enumerate(table):
        least = f"{row['least_step'] * 1e12:14.2f}" if row["least_step"] < math.inf else f"{'-':>14}"
        print(f"{index * width * 1e9:5.1f}-{(index + 1) * width * 1e9:<5.1f} {row['accepted']:9.0f} "
              f"{row['rejected']:9.0f} {row['iterations']:10.0f} {least}", file=out)


def rst_table(columns, out=None):
    """One reStructuredText list-table of the phase bins, with accepted, rejected, iterations and the
    least step in ps for each named profile: columns is a list of (name, tclk, table)."""
    out = out or sys.stdout
    bins = len(columns[0][2])
    print(".. list-table::\n   :header-rows: 1\n", file=out)
    print("   * - ns after the rising edge", file=out)
    for name, _, _ in columns:
        print(f"     - {name}: accepted, rejected, iterations, least step (ps)", file=out)
    tclk = columns[0][1]
    for index in range(bins):
        width = tclk / bins * 1e9
        print(f"   * - {index * width:.0f} to {(index + 1) * width:.0f}", file=out)
        for _, _, table in columns:
            row = table[index]
            least = f"{row['least_step'] * 1e12:.1f}" if row["least_step"] < math.inf else "-"
            print(f"     - {row['accepted']:.0f}, {row['rejected']:.0f}, {row['iterations']:.0f}, {least}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("report").add_argument("logs", nargs="+", type=Path)
    deck = sub.add_parser("deck")
    deck.add_argument("bench_deck", type=Path)
    deck.add_argument("out", type=Path)
    deck.add_argument("start", type=float, help="clock periods")
    deck.add_argument("stop", type=float, help="clock periods")
    config = sub.add_parser("config")
    config.add_argument("config", type=Path)
    config.add_argument("out", type=Path)
    phase = sub.add_parser("phases")
    phase.add_argument("steps", type=Path, help="profile_steps.txt of a profile run")
    table = sub.add_parser("table")
    table.add_argument("named", nargs="+", help="NAME=profile_steps.txt, one column each")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "report":
            report(arguments.logs)
        elif arguments.command == "deck":
            text = profile_deck(arguments.bench_deck.read_text(), arguments.start, arguments.stop)
            arguments.out.write_text(text)
        elif arguments.command == "config":
            arguments.out.write_text(profile_config(arguments.config.read_text(), arguments.out.parent.as_posix()))
        elif arguments.command == "table":
            columns = []
            for named in arguments.named:
                name, _, path = named.partition("=")
                if not path:
                    raise CostError(f"'{named}' is not NAME=FILE")
                tclk, records = steps(Path(path).read_text(errors="replace"), path)
                columns.append((name, tclk, phases(tclk, records)))
            if len({tclk for _, tclk, _ in columns}) != 1:
                raise CostError("the profiles have different clock periods")
            rst_table(columns)
        else:
            tclk, records = steps(arguments.steps.read_text(errors="replace"), str(arguments.steps))
            print_phases(tclk, phases(tclk, records))
            print(f"steps {len(records) - 1} from {records[0][0] * 1e9:.3f} ns to {records[-1][0] * 1e9:.3f} ns")
    except (CostError, OSError) as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
