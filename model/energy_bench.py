#!/usr/bin/env python3
"""Bench model_energy: block energies of each event in ngspice, the model's sum, and the macro on the same keys."""

import os
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from model import energy, ngspice  # noqa: E402
from model.ngspice import BenchError, check_log, environment  # noqa: E402,F401
import cases  # noqa: E402
import measure  # noqa: E402

BENCH = "model_energy"

# reference stream: random data, and keys drawn in equal shares as uniform random values, stored words
# and stored words with one random bit flipped, so that segments two and three run and miss too
REFERENCE_SEED = 1620
REFERENCE_SEARCHES = 10

TCLK = 10e-9
EDGE = 100e-12
# controller clock-to-output, as the d_cosim bridges delay it
REGISTER_DELAY = 0.45e-9
# local lines of the segment runs rise this long after the falling clock
LINE_DELAY = 0.3e-9

# stored word of the measured segment, and the key bits that a miss flips
STORED = 0b10110
MISS_FLIP = 0b00011

WORKERS = 2
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WAVES = "waves.txt"
ARRAY = ROOT / "cells" / "cam_array.spice"
HARNESS = ROOT / "benches" / "macro_harness.inc"

# Cycle plans of the block runs, one row a cycle from the first rising edge. Each event energy
# below is a difference of cycle energies, so a cycle is listed once for each role it plays.
COLUMN_CYCLES = [
    # segment run: en of the measured word, key matching it, rxen of the column
    # line run: key bit, rxen of the receiver, write enable, write data
    {"en": 0, "hit": 1, "rxen": 1, "key": 0, "line_rxen": 0, "wen": 0, "data": 1},
    {"en": 1, "hit": 1, "rxen": 1, "key": 1, "line_rxen": 0, "wen": 0, "data": 1},
    {"en": 1, "hit": 1, "rxen": 1, "key": 1, "line_rxen": 1, "wen": 0, "data": 1},
    {"en": 1, "hit": 0, "rxen": 1, "key": 1, "line_rxen": 1, "wen": 0, "data": 1},
    {"en": 1, "hit": 0, "rxen": 1, "key": 0, "line_rxen": 1, "wen": 0, "data": 1},
    {"en": 0, "hit": 0, "rxen": 1, "key": 0, "line_rxen": 1, "wen": 0, "data": 1},
    {"en": 1, "hit": 1, "rxen": 1, "key": 0, "line_rxen": 0, "wen": 0, "data": 1},
    {"en": 0, "hit": 1, "rxen": 1, "key": 0, "line_rxen": 0, "wen": 1, "data": 0},
    {"en": 0, "hit": 1, "rxen": 0, "key": 0, "line_rxen": 0, "wen": 0, "data": 0},
    {"en": 0, "hit": 1, "rxen": 0, "key": 0, "line_rxen": 0, "wen": 0, "data": 0},
]
CLOCK_CYCLES = [0, 1, 1, 0, 0]

COLUMN_RAILS = ("segment", "enable", "precharge", "key", "driver", "driver_low", "receiver", "writer")
CLOCK_RAILS = ("clock", "rxen1", "rxen2", "rxen3")


# wire estimates

def wire_estimates(text):
    """{net: farads} of the array's wire capacitors cw_NET NET vss VALUEf."""
    wires = {}
    for line in text.splitlines():
        match = re.match(r"cw_(\S+)\s+(\S+)\s+vss\s+([0-9.]+)f\s*$", line)
        if match:
            wires[match.group(2)] = float(match.group(3)) * 1e-15
    if not wires:
        raise BenchError("the array netlist holds no wire estimate")
    return wires


def mean_wire(wires, names):
    return sum(wires.get(name, 0.0) for name in names) / len(names)


def column_wires(wires, segment):
    bits = range(energy.SEGMENT_BITS * (segment - 1), energy.SEGMENT_BITS * segment)
    words = range(energy.WORDS)
    loads = {name: mean_wire(wires, [f"{name}{bit}" for bit in bits])
             for name in ("key", "gsl", "gslb", "lsl", "lslb", "bl", "blb")}
    loads["m"] = mean_wire(wires, [f"m{segment}_{word}" for word in words])
    if segment == 1:
        loads["en"] = wires.get("en1", 0.0) / energy.WORDS
    else:
        loads["en"] = mean_wire(wires, [f"en{segment}_{word}" for word in words])
    loads["pre"] = wires.get(f"pre{segment}", 0.0)
    loads["rxen"] = wires.get(f"rxen{segment}", 0.0)
    return loads


# deck pieces

def node_style(netlist_text):
    """Latch node of a segment: the schematic is hierarchical, the extraction flat."""
    if re.search(r"^\.subckt\s+cam_segment\b", netlist_text, re.I | re.M) is None:
        raise BenchError("the netlist holds no cam_segment subcircuit")
    if re.search(r"^\.subckt\s+mlsa\b", netlist_text, re.I | re.M):
        return "{segment}.xc{bit}.{node}"
    return "{segment}.xc{bit}_{node}"


def clock_source(name, cycles):
    points = ["0 0"]
    for cycle in range(1, cycles + 2):
        rise, fall = cycle * TCLK, (cycle + 0.5) * TCLK
        points.append(f"{rise - EDGE / 2:.5g} 0 {rise + EDGE / 2:.5g} {{supply}}")
        points.append(f"{fall - EDGE / 2:.5g} {{supply}} {fall + EDGE / 2:.5g} 0")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def level_source(name, levels, high="{supply}"):
    """Level k of the list is held through cycle k + 1, set a register delay after its rising edge."""
    points = [f"0 {high if levels[0] else 0}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = (index + 1) * TCLK + REGISTER_DELAY
            before, after = (high if levels[index - 1] else "0"), (high if levels[index] else "0")
            points.append(f"{time:.5g} {before} {time + EDGE:.5g} {after}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def local_line_source(name, levels):
    """A local line low in precharge and at its level in evaluate, as a receiver drives it."""
    points = ["0 0"]
    for index, level in enumerate(levels):
        if not level:
            continue
        rise = (index + 1.5) * TCLK + LINE_DELAY
        fall = (index + 2) * TCLK + LINE_DELAY
        points.append(f"{rise:.5g} 0 {rise + EDGE:.5g} {{supply}} {fall:.5g} {{supply}} {fall + EDGE:.5g} 0")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def rails(names):
    lines = ["vbench vb 0 {supply}", "vlow vl 0 {vddl}"]
    for name in names:
        level = "{vddl}" if name.endswith("_low") else "{supply}"
        lines.append(f"v{name} r_{name} 0 {level}")
    return lines


def control(names, stop):
    lines = [".control", f"tran 20p {stop:.5g}"]
    for name in names:
        lines.append(f"let i_{name} = -i(v{name})")
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVES} " + " ".join(f"i_{name}" for name in names), ".endc", ".end", ""]
    return lines


def preload(segment_names, words, style):
    entries = []
    for segment, word in zip(segment_names, words):
        for bit in range(energy.SEGMENT_BITS):
            level = (word >> bit) & 1
            entries.append(f"v({style.format(segment=segment, bit=bit, node='d')})={{{level}*supply}}")
            entries.append(f"v({style.format(segment=segment, bit=bit, node='db')})={{{1 - level}*supply}}")
    return [".ic " + entries[0]] + [f"+ {entry}" for entry in entries[1:]]


def column_deck(header, netlist, style, segment, loads):
    """One column of segment `segment` in two parts on their own rails. The segment part measures one
    word's segment among 16 on a precharge clock of their own; the line part measures one key bit from
    its register buffer through the driver and the receiver to 16 segments, with its write driver."""
    cycles = len(COLUMN_CYCLES)
    lines = [
        f"{BENCH}: column of segment {segment}, one segment and one key bit",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        ".param supply={vdd}",
        "",
        "* rails, each measured part on its own",
    ] + rails(COLUMN_RAILS) + [
        "",
        "* clock through a kit buffer",
        clock_source("clk_in", cycles),
        "xbclk clk clk_in vb 0 sg13g2_buf_4",
        "",
        "* segment part: precharge clock of the column",
        level_source("rxen_in", [cycle["rxen"] for cycle in COLUMN_CYCLES]),
        "xbrxen rxen rxen_in vb 0 sg13g2_buf_1",
        "xapre pre_raw clk rxen r_precharge 0 sg13g2_and2_1",
        "xbpre pre pre_raw r_precharge 0 sg13g2_buf_4",
        f"cwpre pre 0 {loads['pre']:.4g}",
        "",
        "* enable of the measured word from its register buffer, with its route and OR input",
        level_source("en_in", [cycle["en"] for cycle in COLUMN_CYCLES]),
        "xben en en_in r_enable 0 sg13g2_buf_1",
        f"cwen en 0 {loads['en']:.4g}",
        "xoren en_or en 0 0 0 vb 0 sg13g2_or4_1",
        "",
        "* local lines from kit buffers, the key in evaluate only",
    ]
    for bit in range(energy.SEGMENT_BITS):
        levels = [((STORED if cycle["hit"] else STORED ^ MISS_FLIP) >> bit) & 1 for cycle in COLUMN_CYCLES]
        lines.append(local_line_source(f"lsl{bit}_in", levels))
        lines.append(local_line_source(f"lslb{bit}_in", [1 - level for level in levels]))
        lines.append(f"xbl{bit} lsl{bit} lsl{bit}_in vb 0 sg13g2_buf_4")
        lines.append(f"xblb{bit} lslb{bit} lslb{bit}_in vb 0 sg13g2_buf_4")
        lines.append(f"cwl{bit} lsl{bit} 0 {loads['lsl']:.4g}")
        lines.append(f"cwlb{bit} lslb{bit} 0 {loads['lslb']:.4g}")
    bit_lines = " ".join(["vb"] * (2 * energy.SEGMENT_BITS))
    local_lines = " ".join([f"lsl{bit}" for bit in range(energy.SEGMENT_BITS)]
                           + [f"lslb{bit}" for bit in range(energy.SEGMENT_BITS)])
    lines += [
        "",
        "* the measured segment, its match route and register input",
        f"xseg0 {bit_lines} 0 {local_lines} pre en out r_segment 0 cam_segment",
        f"cwm out 0 {loads['m']:.4g}",
        "xreg reg out r_segment 0 sg13g2_inv_1",
        "* the other 15 words, disabled, as one instance of multiplicity 15",
        f"xother {bit_lines} 0 {local_lines} pre 0 out_other vb 0 cam_segment m={energy.WORDS - 1}",
    ]
    lines += preload(["xseg0", "xother"], [STORED, STORED ^ 0b11111], style)
    lines += [
        "",
        "* line part: key register buffer, route, driver, global lines",
        level_source("key_in", [cycle["key"] for cycle in COLUMN_CYCLES]),
        "xbkey key key_in r_key 0 sg13g2_buf_1",
        f"cwkey key 0 {loads['key']:.4g}",
        "xdrv key vb gsl gslb r_driver r_driver_low 0 sl_driver",
        f"cwgsl gsl 0 {loads['gsl']:.4g}",
        f"cwgslb gslb 0 {loads['gslb']:.4g}",
        "",
        "* receiver on the array clock and its rxen",
        level_source("line_rxen_in", [cycle["line_rxen"] for cycle in COLUMN_CYCLES]),
        "xblrxen line_rxen line_rxen_in vb 0 sg13g2_buf_1",
        "xrx gsl gslb clk line_rxen llsl llslb r_receiver 0 sl_receiver",
        f"cwllsl llsl 0 {loads['lsl']:.4g}",
        f"cwllslb llslb 0 {loads['lslb']:.4g}",
        "",
        "* write driver of the column, idle but for one write",
        level_source("wen_in", [cycle["wen"] for cycle in COLUMN_CYCLES]),
        level_source("data_in", [cycle["data"] for cycle in COLUMN_CYCLES]),
        "xbwen wen wen_in vb 0 sg13g2_buf_1",
        "xbdata data data_in vb 0 sg13g2_buf_1",
        "xwd data wen bl blb r_writer 0 write_driver",
        f"cwbl bl 0 {loads['bl']:.4g}",
        f"cwblb blb 0 {loads['blb']:.4g}",
        "* the column's 16 segments on bit 0, disabled",
    ]
    rest_bits = " ".join(["vb"] * (energy.SEGMENT_BITS - 1))
    rest_lines = " ".join(["0"] * (energy.SEGMENT_BITS - 1))
    # half of the words store a one in the bit, half a zero
    for half in range(2):
        lines.append(f"xload{half} bl {rest_bits} blb {rest_bits} 0 llsl {rest_lines} llslb {rest_lines} "
                     f"0 0 lout{half} vb 0 cam_segment m={energy.WORDS // 2}")
    lines += preload(["xload0", "xload1"], [0b00001, 0b00000], style)
    lines += [""] + control(COLUMN_RAILS, (cycles + 1) * TCLK + 0.2e-9)
    return "\n".join(lines)


def clock_deck(header, netlist, wires):
    """The array clock gate and its 15 receivers and three precharge gates, and each column's rxen
    path (a buffer for segment one, two levels of OR gates for two and three)."""
    cycles = len(CLOCK_CYCLES)
    lines = [
        f"{BENCH}: array clock and receiver enables",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        ".param supply={vdd}",
        "",
    ] + rails(CLOCK_RAILS) + [
        "",
        clock_source("clk_in", cycles),
        "xbclk clk clk_in vb 0 sg13g2_buf_4",
        "xaclk aclk_raw clk vb r_clock 0 sg13g2_and2_1",
        "xbaclk aclk aclk_raw r_clock 0 sg13g2_buf_4",
        f"cwaclk aclk 0 {wires.get('aclk', 0.0):.4g}",
        "",
        level_source("enable_in", CLOCK_CYCLES),
        "xbenable enable enable_in vb 0 sg13g2_buf_1",
        "xrx1 rxen1 enable r_rxen1 0 sg13g2_buf_1",
    ]
    for segment in (2, 3):
        lines.append(f"xor{segment}a or{segment} enable 0 0 0 r_rxen{segment} 0 sg13g2_or4_1")
        lines.append(f"xor{segment}b rxen{segment} or{segment} 0 0 0 r_rxen{segment} 0 sg13g2_or4_1")
    for segment in (1, 2, 3):
        lines.append(f"cwrxen{segment} rxen{segment} 0 {wires.get(f'rxen{segment}', 0.0):.4g}")
        lines.append(f"xpre{segment} pre{segment} aclk rxen{segment} vb 0 sg13g2_and2_1")
        for bit in range(energy.SEGMENT_BITS):
            column = energy.SEGMENT_BITS * (segment - 1) + bit
            lines.append(f"xrx{column}_{segment} vl 0 aclk rxen{segment} lsl{column} lslb{column} vb 0 sl_receiver")
    lines += [""] + control(CLOCK_RAILS, (cycles + 1) * TCLK + 0.2e-9)
    return "\n".join(lines)


def reference_key(rng, pattern):
    """A uniform random key, a stored word, or a stored word with one bit flipped, in equal shares."""
    kind = rng.randrange(3)
    if kind == 0:
        return rng.randrange(1 << energy.BITS)
    word = rng.choice(pattern)
    if kind == 1:
        return word
    return word ^ (1 << rng.randrange(energy.BITS))


def reference_stream():
    """Random stored words and keys, the searches back to back from the wake edge."""
    rng = random.Random(REFERENCE_SEED)
    pattern = [rng.randrange(1 << energy.BITS) for _ in range(energy.WORDS)]
    timeline = cases.Timeline()
    cases.startup(timeline)
    searches = [cases.search_record(timeline, pattern, reference_key(rng, pattern))
                for _ in range(REFERENCE_SEARCHES)]
    timeline.add(1)
    return timeline, pattern, searches


def reference_window(searches):
    """Energy window, from the edge after the wake to the edge after the last search's first cycle,
    which leaves the wake itself out."""
    first = searches[0]["edge"]
    return first + 1, first + len(searches)


def reference_deck(header, netlist, folder, timeline, pattern, searches, seed):
    start, stop = reference_window(searches)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = cases.stimulus(timeline, seed, stop + 0.2)
    (folder / "reference.stim.sp").write_text(stimulus)
    (folder / "reference.ic.sp").write_text(cases.preload(pattern, seed))
    # ngspice does not expand $ROOT in the controller's .model line, so the copy carries the path
    harness = (f"* generated by model/energy_bench.py from benches/macro_harness.inc\n"
               + HARNESS.read_text().replace("$ROOT", str(ROOT)))
    (folder / "harness.inc").write_text(harness)
    lines = [
        f"{BENCH}: the macro on {len(searches)} random keys",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        ".param tclk=10n",
        "",
        "vvdd vdd_src 0 {vdd}",
        "vvddl vddl_src 0 {vddl}",
        "* trapezoidal integration, as in the power bench",
        ".option method=trap",
        "",
        f".include {ARRAY}",
        f".include {folder / 'harness.inc'}",
        f".include {folder / 'reference.stim.sp'}",
        f".include {folder / 'reference.ic.sp'}",
        "",
        ".save v(clk) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl)",
        ".tran 0.5n {tstop}",
        "",
        ".control",
        "run",
        "let i_vdd = -i(vvdd)",
        "let i_vddl = -i(vvddl)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES} v(clk) v(vdd_src) v(vddl_src) i_vdd i_vddl",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# runs

def run_deck(folder, text):
    """Runs one deck in its own folder; returns its waveform file and CPU seconds."""
    return ngspice.run(folder, text, WAVES)


def cycle_energies(waves, rails, voltages, cycles):
    """{rail: [energy of cycle 1, 2, ...]}: each cycle from its rising edge to the next."""
    result = {}
    time = measure.column(waves, "time")
    for rail in rails:
        current = measure.column(waves, f"i_{rail}")
        result[rail] = [voltages[rail] * measure.integral(time, current, cycle * TCLK, (cycle + 1) * TCLK)
                        for cycle in range(1, cycles + 1)]
    return result


def column_events(energies, segment):
    """Event energies of one segment's column from its cycle energies (cycle k is index k - 1)."""
    seg, enable, pre = energies["segment"], energies["enable"], energies["precharge"]
    line = [a + b + c for a, b, c in zip(energies["key"], energies["driver"], energies["driver_low"])]
    receiver, writer = energies["receiver"], energies["writer"]
    charge = seg[4] - seg[3]
    # Idle energies come from the last cycle, because the first still settles from the preload.
    idle = len(COLUMN_CYCLES) - 1
    events = {
        "segment_idle": seg[idle],
        "sense_match": seg[2],
        "sense_miss": seg[3],
        "match_line_charge": charge,
        # the buffer, route and OR input, and the segment's own share of the enable edge
        "enable_toggle": ((enable[1] - enable[idle]) + (enable[5] - enable[idle])
                          + (seg[1] - seg[2] - charge) + (seg[5] - seg[idle])) / 2,
        "column_clock": sum(pre[0:8]) / 8,
        # rxen falls after the clock has risen in cycle 9, so its truncated pulse is left out
        "column_idle": pre[idle],
        "line_toggle": ((line[1] - line[idle]) + (line[4] - line[5])) / 2,
        "driver_idle": line[idle],
        "receiver_evaluation": (receiver[3] + receiver[5]) / 2,
        "receiver_idle": receiver[idle],
        # the receivers' own share of an rxen edge, five to a column
        "receiver_enable_share": energy.SEGMENT_BITS * ((receiver[2] - receiver[3]) + (receiver[6] - receiver[idle])) / 2,
        "write_column": writer[7] + writer[8] - 2 * writer[idle],
        "write_driver_idle": writer[idle],
    }
    return {f"{name}_s{segment}": value for name, value in events.items()}


def clock_events(energies):
    events = {"array_clock": sum(energies["clock"]) / len(energies["clock"])}
    for segment in (1, 2, 3):
        path = energies[f"rxen{segment}"]
        events[f"receiver_enable_path_s{segment}"] = ((path[1] - path[2]) + (path[3] - path[4])) / 2
    return events


def event_energies(columns, clock):
    """The model's energy table: the column runs give most events, the clock run the rest."""
    table = {}
    for segment in (1, 2, 3):
        table.update(columns[segment])
    table.update(clock)
    result = {name: table[name] for name in energy.event_names() if name in table}
    for segment in (1, 2, 3):
        result[f"receiver_enable_toggle_s{segment}"] = (table[f"receiver_enable_path_s{segment}"]
                                                        + table[f"receiver_enable_share_s{segment}"])
    # Write drivers are alike in every column, and segment one's stands for all of them.
    result["write_column"] = table["write_column_s1"]
    result["write_driver_idle"] = table["write_driver_idle_s1"]
    missing = [name for name in energy.event_names() if name not in result]
    if missing:
        raise BenchError(f"no block energy for {', '.join(missing)}")
    return result


def transistor_energy(waves_path, timeline, searches, vdd):
    waves = measure.read_waves(waves_path)
    case = {"clocked_edges": timeline.clocked_edges()}
    start, stop = reference_window(searches)
    begin = measure.edge_time(waves, case, vdd, start)
    end = measure.edge_time(waves, case, vdd, stop)
    return measure.rail_energy(waves, begin, end)


def submit_blocks(pool, folder, header, netlist):
    """Starts the three column runs and the clock run; returns their jobs."""
    style = node_style(netlist.read_text())
    wires = wire_estimates(ARRAY.read_text())
    columns = {segment: pool.submit(run_deck, folder / f"column{segment}",
                                    column_deck(header, netlist, style, segment, column_wires(wires, segment)))
               for segment in (1, 2, 3)}
    clock = pool.submit(run_deck, folder / "clock", clock_deck(header, netlist, wires))
    return columns, clock


def collect_blocks(columns, clock, vdd, vddl):
    """The model's event energies from the finished block runs, and their CPU seconds."""
    column_voltages = {rail: vddl if rail.endswith("_low") else vdd for rail in COLUMN_RAILS}
    clock_voltages = {rail: vdd for rail in CLOCK_RAILS}
    column_runs = {segment: job.result() for segment, job in columns.items()}
    clock_waves, clock_cpu = clock.result()
    events = {segment: column_events(cycle_energies(measure.read_waves(waves), COLUMN_RAILS, column_voltages,
                                                    len(COLUMN_CYCLES)), segment)
              for segment, (waves, _) in column_runs.items()}
    clocks = clock_events(cycle_energies(measure.read_waves(clock_waves), CLOCK_RAILS, clock_voltages,
                                         len(CLOCK_CYCLES)))
    cpu = clock_cpu + sum(seconds for _, seconds in column_runs.values())
    return event_energies(events, clocks), cpu


def submit_reference(pool, folder, header, netlist, stream, seed):
    timeline, pattern, searches = stream
    deck = reference_deck(header, netlist, folder, timeline, pattern, searches, seed)
    return pool.submit(run_deck, folder / "reference", deck)


def compare(energies, stream, waves, vdd):
    """(model, transistor, counts, cycles) over the reference window, energies in joules."""
    timeline, pattern, searches = stream
    transistor = transistor_energy(waves, timeline, searches, vdd)
    start, stop = reference_window(searches)
    keys = {search["edge"]: search["key"] for search in searches}
    counts = energy.count_events(pattern, keys, start, stop - 1)
    return energy.total_energy(counts, energies), transistor, counts, stop - start


def signoff_environment():
    return (Path(environment("SIGNOFF_DIR")), Path(environment("SIGNOFF_HEADER")),
            Path(environment("SIGNOFF_NETLIST")), float(environment("SIGNOFF_VDD")),
            float(environment("SIGNOFF_VDDL")), os.environ.get("SIGNOFF_CORNER", "?"))


def main():
    folder, header, netlist, vdd, vddl, corner = signoff_environment()
    stream = reference_stream()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reference_job = submit_reference(pool, folder, header, netlist, stream, REFERENCE_SEED)
        columns, clock = submit_blocks(pool, folder, header, netlist)
        energies, block_cpu = collect_blocks(columns, clock, vdd, vddl)
        reference_waves, reference_cpu = reference_job.result()
    model, transistor, counts, cycles = compare(energies, stream, reference_waves, vdd)

    # Names go out bare, because signoff adds the bench's name to each figure.
    figures = {
        "agreement_pct": energy.agreement_pct(model, transistor),
        "model_pj": model / cycles * 1e12,
        "transistor_pj": transistor / cycles * 1e12,
    }
    figures.update({f"event_{name}_pj": part / cycles * 1e12
                    for name, part in energy.split_by_event(counts, energies).items()})
    figures.update({f"{name}_fj": energies[name] * 1e15 for name in energy.event_names()})
    figures.update({f"count_{name}": counts[name] for name in energy.event_names() if counts[name]})
    figures.update({"cpu_blocks_s": block_cpu, "cpu_reference_s": reference_cpu})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{BENCH}: {corner}, {len(stream[2])} searches of seed {REFERENCE_SEED} over {cycles} cycles; "
          f"model from block runs, reference on the macro with the extracted segment and receiver", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, energy.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
