#!/usr/bin/env python3
"""Figures of the macro benches, taken from the waveforms that each deck writes with wrdata."""

import argparse
import json
import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

from cases import LATCH_FILE, latch_nodes

WORDS = 16
# time that the controller's registers need a sensed output to stay valid after its capturing edge
CAPTURE_HOLD = 0.2e-9
TRIP_FILE = "trips.txt"
TRIP_PREFIX = "trip_v_"


class MeasureError(Exception):
    pass


# waveform access

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header line of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    return {canonical(name): values for name, values in columns.items()}


def canonical(name):
    """v(xarr.m1_0) and xarr.m1_0 both become xarr.m1_0."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def column(waves, name):
    try:
        return waves[canonical(name)]
    except KeyError:
        raise MeasureError(f"the waveform file has no vector {name}") from None


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    index = bisect_left(time, instant)
    if time[index] == instant or index == 0:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1], values[index]
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (direction > 0 and rising) or (direction < 0 and falling):
            t0, t1 = time[index - 1], time[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def clock_edges(waves, vdd):
    time, clock = column(waves, "time"), column(waves, "clk")
    return crossings(time, clock, vdd / 2, +1), crossings(time, clock, vdd / 2, -1)


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the simulated time")
    total = 0.0
    previous_time, previous_value = start, value_at(time, values, start)
    for index in range(bisect_left(time, start), len(time)):
        if time[index] <= start:
            continue
        instant = min(time[index], stop)
        value = values[index] if instant == time[index] else value_at(time, values, instant)
        total += 0.5 * (value + previous_value) * (instant - previous_time)
        previous_time, previous_value = instant, value
        if instant >= stop:
            break
    return total


# match vectors

def sampled_vectors(waves, vdd):
    """(edge number, match_valid, match vector) after every rising clock edge, sampled at the next falling edge."""
    time = column(waves, "time")
    rises, falls = clock_edges(waves, vdd)
    valid = column(waves, "c_match_valid")
    bits = [column(waves, f"c_match{word}") for word in range(WORDS)]
    samples = []
    for number, rise in enumerate(rises, start=1):
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        instant = later[0]
        is_valid = value_at(time, valid, instant) > vdd / 2
        vector = sum(1 << word for word in range(WORDS) if value_at(time, bits[word], instant) > vdd / 2)
        samples.append((number, is_valid, vector))
    return samples


def check_matches(waves, case, vdd):
    """Wrong and compared match bits. Valid vectors are taken in order, one a search, each within the
    search's latency; a missing vector counts all its bits wrong, and so does a valid vector that no
    search explains. The latency of a search is kept only where its vector came out right, and is
    None otherwise."""
    clocked = case["clocked_edges"]
    samples = sampled_vectors(waves, vdd)
    if len(samples) < len(clocked) - 1:
        raise MeasureError(f"{len(samples)} clock edges found where the case has {len(clocked)}")
    # ordinal edge numbers of the waveform map onto the case's edge numbers
    edge_of = {ordinal: clocked[ordinal - 1] for ordinal, _, _ in samples}
    valid = [(edge_of[ordinal], vector) for ordinal, is_valid, vector in samples if is_valid]
    wrong = checked = 0
    latencies = []
    position = 0
    for search in case["searches"]:
        checked += WORDS
        while position < len(valid) and valid[position][0] <= search["edge"]:
            wrong += WORDS
            position += 1
        if position < len(valid) and valid[position][0] <= search["edge"] + search["latency"]:
            edge, vector = valid[position]
            wrong += bin(vector ^ search["expected"]).count("1")
            latencies.append(edge - search["edge"] if vector == search["expected"] else None)
            position += 1
        else:
            wrong += WORDS
            latencies.append(None)
    wrong += WORDS * (len(valid) - position)
    return wrong, checked, latencies


def wake_cycles(case, latencies):
    """Cycles from the release edge to the correct vector of the search issued on it."""
    release = case["release_edge"]
    for search, latency in zip(case["searches"], latencies):
        if search["edge"] == release:
            if latency is None:
                raise MeasureError("the search on the release edge gave no correct match vector")
            return latency
    raise MeasureError("no search is issued on the release edge")


# stored bits

def read_latches(path):
    """Latch levels by node from the file that a deck writes with echo: a header, then a node and its
    level a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no latch file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["node", "volts"]:
        raise MeasureError(f"{path} has no header line 'node volts'")
    levels = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where a node and its level are expected")
        try:
            level = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not math.isfinite(level):
            raise MeasureError(f"{path}:{number}: level {fields[1]}")
        node = canonical(fields[0])
        if node in levels:
            raise MeasureError(f"{path}:{number}: {node} is listed twice")
        levels[node] = level
    return levels


def flipped_bits(levels, case, vdd):
    """Stored bits that the latches hold the other way from the case's pattern. Every latch of the
    array must be listed, and nothing else."""
    nodes = latch_nodes(words=len(case["pattern"]))
    expected = {canonical(node) for _, _, node in nodes}
    if missing := sorted(expected - levels.keys()):
        raise MeasureError(f"{len(missing)} latches not read, first {missing[0]}")
    if unknown := sorted(levels.keys() - expected):
        raise MeasureError(f"{len(unknown)} nodes read that are no latch of the array, first {unknown[0]}")
    flipped = 0
    for word, bit, node in nodes:
        stored = (case["pattern"][word] >> bit) & 1
        flipped += (levels[canonical(node)] > vdd / 2) != stored
    return flipped


# sensed outputs

def settle_and_hold(waves, case, vdd):
    """Least time from a sensed output's last entry into its final band to the capturing edge, and least
    time that a high output stays above half supply after its capturing edge. An output caught between
    the bands at its capturing edge has not settled, and counts as zero margin."""
    time = column(waves, "time")
    rises, falls = clock_edges(waves, vdd)
    high, low, half = 0.9 * vdd, 0.1 * vdd, 0.5 * vdd
    windows = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if later:
            windows.append((fall, later[0]))
    settle, hold = math.inf, math.inf
    for segment in (1, 2, 3):
        for word in range(WORDS):
            output = column(waves, f"m{segment}_{word}")
            ups = crossings(time, output, high, +1)
            downs = crossings(time, output, low, -1)
            leaving = crossings(time, output, half, -1)
            for fall, capture in windows:
                final = value_at(time, output, capture)
                if final > high:
                    entries = [t for t in ups if fall < t <= capture]
                elif final < low:
                    entries = [t for t in downs if fall < t <= capture]
                else:
                    settle = min(settle, 0.0)
                    continue
                if entries:
                    settle = min(settle, capture - entries[-1])
                if final > half:
                    leaves = [t for t in leaving if t > capture]
                    if leaves:
                        hold = min(hold, leaves[0] - capture)
    if settle == math.inf:
        raise MeasureError("no sensed output moved in any evaluate phase")
    if hold == math.inf:
        raise MeasureError("no sensed output was high at a capturing edge")
    return settle, hold


def read_trips(path):
    """{word: match-line voltage} of the sense-amplifier trip points that the margin bench writes."""
    if path is None or not Path(path).is_file():
        raise MeasureError(f"no trip-point file {path}")
    path = Path(path)
    trips = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        word = name.removeprefix(TRIP_PREFIX)
        if not equals or word == name or not word.isdigit():
            raise MeasureError(f"{path}:{number}: not a line {TRIP_PREFIX}N = volts")
        try:
            level = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: no trip point in {value.strip()!r}") from None
        if not math.isfinite(level):
            raise MeasureError(f"{path}:{number}: trip point {level} of word {word}")
        if int(word) in trips:
            raise MeasureError(f"{path}:{number}: a second trip point of word {word}")
        trips[int(word)] = level
    if not trips:
        raise MeasureError(f"{path} holds no trip point")
    return trips


def sense_margin(waves, case, vdd, trips, sensing_before=1.5e-9, deciding_before=0.1e-9):
    """Least distance of a match line from its own sense amplifier's static trip point at the sensing
    instant, over the words that match or miss by one bit. A word whose output is on the wrong side of
    half supply 0.1 ns before its capturing edge fails outright. The output of a one-bit miss may stay low all
    through evaluation, because the sense amplifier's buffer stops a short rise."""
    time = column(waves, "time")
    rises, _ = clock_edges(waves, vdd)
    column_words, keys, edges = case["column"], case["keys"], case["edges"]
    margins, matched = [], False
    for key, edge in zip(keys, edges):
        start = rises[edge - 1]
        capture = [rise for rise in rises if rise > start][0]
        sensing = capture - sensing_before
        for word, stored in enumerate(column_words):
            distance = bin(stored ^ key).count("1")
            if distance > 1:
                continue
            if word not in trips:
                raise MeasureError(f"word {word} is sensed but has no trip point")
            sensed = value_at(time, column(waves, f"out{word}"), capture - deciding_before)
            if distance == 1 and sensed > 0.5 * vdd:
                raise MeasureError(f"word {word} missed key {key} by one bit but its output was high at the capture")
            if distance == 0 and sensed < 0.5 * vdd:
                raise MeasureError(f"word {word} matched key {key} but its output was low at the capture")
            level = value_at(time, column(waves, f"ml{word}"), sensing)
            margins.append(level - trips[word] if distance == 0 else trips[word] - level)
            matched = matched or distance == 0
    if not matched:
        raise MeasureError("no full match was sensed")
    return min(margins)


# energy

def rail_energy(waves, start, stop):
    """Energy delivered by the vdd and vddl sources between two instants."""
    time = column(waves, "time")
    total = 0.0
    for rail in ("vdd", "vddl"):
        voltage = column(waves, f"{rail}_src")
        current = column(waves, f"i_{rail}")
        power = [v * i for v, i in zip(voltage, current)]
        total += integral(time, power, start, stop)
    return total


def edge_time(waves, case, vdd, edge):
    rises, _ = clock_edges(waves, vdd)
    ordinal = case["clocked_edges"].index(edge)
    return rises[ordinal]


def window_energy(waves, case, vdd, window):
    return rail_energy(waves, edge_time(waves, case, vdd, window[0]), edge_time(waves, case, vdd, window[1]))


def search_power(waves, case, vdd):
    first, last = case["window_edges"]
    start, stop = edge_time(waves, case, vdd, first), edge_time(waves, case, vdd, last)
    return rail_energy(waves, start, stop) / (stop - start)


def energy_ratio(waves, case, vdd):
    plain = window_energy(waves, case, vdd, case["plain_window"])
    forced = window_energy(waves, case, vdd, case["forced_window"])
    if forced <= 0:
        raise MeasureError(f"the forced search drew {forced:.3g} J")
    return plain, forced, plain / forced


def sleep_current(waves, case, tclk):
    start, stop = (periods * tclk for periods in case["asleep_window_periods"])
    charge = 0.0
    time = column(waves, "time")
    for rail in ("vdd", "vddl"):
        charge += integral(time, column(waves, f"i_{rail}"), start, stop)
    return charge / (stop - start)


# command line

def figures(kind, waves, case, vdd, tclk, latches=None, trips=None):
    if kind == "match":
        wrong, checked, latencies = check_matches(waves, case, vdd)
        result = {"wrong_bits": wrong, "checked_bits": checked}
        if "release_edge" in case:
            result["wake_cycles"] = wake_cycles(case, latencies)
            result["sleep_current_ua"] = sleep_current(waves, case, tclk) * 1e6
            result["flipped_bits"] = flipped_bits(read_latches(latches), case, vdd)
        return result
    if kind == "func":
        # The main-function run also gives the hold of the sensed outputs, so that it is held at every
        # corner without a timing run at each.
        wrong, checked, _ = check_matches(waves, case, vdd)
        _, hold = settle_and_hold(waves, case, vdd)
        return {"wrong_bits": wrong, "checked_bits": checked, "hold_ns": hold * 1e9,
                "hold_margin_ns": (hold - CAPTURE_HOLD) * 1e9}
    if kind == "timing":
        settle, hold = settle_and_hold(waves, case, vdd)
        return {"settle_margin_ns": settle * 1e9, "hold_ns": hold * 1e9, "hold_margin_ns": (hold - CAPTURE_HOLD) * 1e9}
    if kind == "margin":
        return {"margin_mv": sense_margin(waves, case, vdd, read_trips(trips)) * 1e3}
    if kind == "record":
        # The power beside the counts shows that each mismatch sample is a circuit of its own.
        wrong, checked, _ = check_matches(waves, case, vdd)
        return {"wrong_bits": wrong, "checked_bits": checked, "power_mw": search_power(waves, case, vdd) * 1e3}
    if kind == "power":
        return {"power_mw": search_power(waves, case, vdd) * 1e3}
    if kind == "ratio":
        plain, forced, ratio = energy_ratio(waves, case, vdd)
        return {"energy_plain_pj": plain * 1e12, "energy_forced_pj": forced * 1e12, "energy_ratio_pct": ratio * 100}
    raise MeasureError(f"unknown measurement {kind}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["match", "func", "timing", "margin", "power", "ratio", "record"])
    parser.add_argument("case", type=Path, help="expected results written by tools/cases.py")
    parser.add_argument("--waves", type=Path, help="default: $SIGNOFF_DIR/waves.txt")
    parser.add_argument("--latches", type=Path, help=f"stored latch levels (default: {LATCH_FILE} beside the waves)")
    parser.add_argument("--trips", type=Path, help=f"sense-amplifier trip points (default: {TRIP_FILE} beside the waves)")
    parser.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    parser.add_argument("--tclk", type=float, default=None, help="clock period in s (default: from the waves)")
    arguments = parser.parse_args(argv)
    try:
        waves_path = arguments.waves
        if waves_path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("neither --waves nor SIGNOFF_DIR is given")
            waves_path = Path(folder) / "waves.txt"
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if math.isnan(vdd):
            raise MeasureError("neither --vdd nor SIGNOFF_VDD is given")
        try:
            case = json.loads(arguments.case.read_text())
        except (OSError, ValueError) as error:
            raise MeasureError(f"case {arguments.case}: {error}") from None
        waves = read_waves(waves_path)
        tclk = arguments.tclk
        if tclk is None:
            rises, _ = clock_edges(waves, vdd)
            if len(rises) < 2:
                raise MeasureError("fewer than two clock edges")
            tclk = min(b - a for a, b in zip(rises, rises[1:]))
        latches = arguments.latches or waves_path.with_name(LATCH_FILE)
        trips = arguments.trips or waves_path.with_name(TRIP_FILE)
        for name, value in figures(arguments.kind, waves, case, vdd, tclk, latches, trips).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
