#!/usr/bin/env python3
"""Write the array netlist (cells/cam_array.spice) and the bench netlists built around it: the macro
harness with the controller (benches/macro_harness.inc) and the segment-one column (benches/margin_column.inc)."""

import argparse
import re
from pathlib import Path

WORDS = 16
BITS = 15
SEGMENT_BITS = 5
SEGMENTS = BITS // SEGMENT_BITS


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


# floorplan (um), from the drawn segment and receiver
# The three segment columns sit side by side, word 0 at the bottom. Above each column its five
# receivers are stacked, with the write drivers beside them. The controller, the search-line drivers,
# the array clock gate and the receiver-enable ORs sit east of the array, their array-side cells
# within CONTROLLER_DEPTH of its west edge. Each net is estimated as its rectilinear route.
SEGMENT_WIDTH = 46.42
SEGMENT_HEIGHT = 8.54
SENSE_PIN = 35.0
OUTPUT_PIN = 45.5
RECEIVER_HEIGHT = 11.46
RECEIVER_PIN = 13.5
WRITE_PIN = 35.0
CELL_PITCH = 6.42
LINE_OFFSETS = {"bl": 0.48, "lsl": 2.58, "lslb": 4.26, "blb": 6.36}
WORD_LINE_GAP = SEGMENT_WIDTH - SEGMENT_BITS * CELL_PITCH
ARRAY_WIDTH = SEGMENTS * SEGMENT_WIDTH
ARRAY_HEIGHT = WORDS * SEGMENT_HEIGHT
STACK_HEIGHT = SEGMENT_BITS * RECEIVER_HEIGHT
CONTROLLER_EDGE = ARRAY_WIDTH + 2.0
CONTROLLER_DEPTH = 10.0
DRIVER_BANK = (CONTROLLER_EDGE + 20.0, ARRAY_HEIGHT + STACK_HEIGHT / 2)
# sl_driver carries 100 um of global line already
GLOBAL_LINE_IN_DRIVER = 100.0
WIRE_FF_PER_UM = 0.2


def column_x(segment, offset):
    return (segment - 1) * SEGMENT_WIDTH + offset


def wire_lengths():
    """Route length of every net between blocks, by net name as cam_array has it."""
    lengths = {}
    controller = CONTROLLER_EDGE + CONTROLLER_DEPTH
    stack_bottom = ARRAY_HEIGHT
    for segment in range(1, SEGMENTS + 1):
        sense = column_x(segment, SENSE_PIN)
        for word in range(WORDS):
            lengths[f"m{segment}_{word}"] = controller - column_x(segment, OUTPUT_PIN)
            if segment > 1:
                lengths[f"en{segment}_{word}"] = controller - sense
        # precharge clock, from its gate below the receiver stack down the column
        lengths[f"pre{segment}"] = ARRAY_HEIGHT - SEGMENT_HEIGHT / 2 + 5.0
        # receiver enable, up the stack from its gate (rxen1) or from the OR in the controller
        corner = controller - column_x(segment, RECEIVER_PIN)
        lengths[f"rxen{segment}"] = STACK_HEIGHT + (0.0 if segment == 1 else corner)
        for position in range(SEGMENT_BITS):
            bit = (segment - 1) * SEGMENT_BITS + position
            height = stack_bottom + RECEIVER_HEIGHT * (position + 0.5)
            receiver = column_x(segment, RECEIVER_PIN)
            writer = column_x(segment, WRITE_PIN)
            lines = {net: column_x(segment, position * CELL_PITCH + offset) for net, offset in LINE_OFFSETS.items()}
            rise = height - stack_bottom
            lengths[f"lsl{bit}"] = rise + abs(lines["lsl"] - receiver)
            lengths[f"lslb{bit}"] = rise + abs(lines["lslb"] - receiver)
            lengths[f"bl{bit}"] = rise + abs(lines["bl"] - writer)
            lengths[f"blb{bit}"] = rise + abs(lines["blb"] - writer)
            route = abs(DRIVER_BANK[0] - receiver) + abs(DRIVER_BANK[1] - height)
            lengths[f"gsl{bit}"] = lengths[f"gslb{bit}"] = max(0.0, route - GLOBAL_LINE_IN_DRIVER)
            lengths[f"wdata{bit}"] = (controller - writer) + rise
            lengths[f"key{bit}"] = abs(DRIVER_BANK[0] - controller) + abs(DRIVER_BANK[1] - ARRAY_HEIGHT)
    # en1 runs along the top of the array to column one and down it, with a tap to rxen1's gate
    sense = column_x(1, SENSE_PIN)
    lengths["en1"] = (controller - sense) + ARRAY_HEIGHT - SEGMENT_HEIGHT / 2 + 5.0
    # array clock, along the foot of the stacks with a branch up each stack
    lengths["aclk"] = (controller - column_x(1, RECEIVER_PIN)) + SEGMENTS * STACK_HEIGHT
    lengths["run"] = CONTROLLER_DEPTH
    lengths["drven"] = STACK_HEIGHT + 20.0
    lengths["wen"] = (controller - column_x(1, WRITE_PIN)) + SEGMENTS * STACK_HEIGHT
    # the word line between segments, over each sense amplifier, and in from the controller
    for word in range(WORDS):
        lengths[f"wl{word}"] = (controller - ARRAY_WIDTH) + SEGMENTS * WORD_LINE_GAP
    # isolation, to the clamps at the controller's edge of the array and along the stacks
    lengths["iso"] = ARRAY_HEIGHT + (controller - column_x(1, WRITE_PIN)) + STACK_HEIGHT
    return lengths


def wire_loads(lines, nets, ground):
    """One grounded capacitor per net at WIRE_FF_PER_UM; the resistance of these routes is left out."""
    lengths = wire_lengths()
    for net in nets:
        farads = lengths[net] * WIRE_FF_PER_UM
        if farads > 0:
            lines.append(f"cw_{net} {net} {ground} {farads:.2f}f")


def ports():
    return (["clk", "run", "iso"] + bus("key", BITS) + ["drven", "en1"]
            + bus("en2_", WORDS) + bus("en3_", WORDS) + bus("wl", WORDS)
            + bus("wdata", BITS) + ["wen"]
            + bus("m1_", WORDS) + bus("m2_", WORDS) + bus("m3_", WORDS)
            + ["vdd", "vddl", "vss"])


# array inputs that come from the switched controller half, each clamped low while iso is high
CLAMPED = (bus("key", BITS) + ["en1"] + bus("en2_", WORDS) + bus("en3_", WORDS) + bus("wl", WORDS)
           + bus("wdata", BITS) + ["wen"])


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def or16(lines, inputs, output, tag):
    # two levels of kit OR4 cells, as a synthesised OR would be
    firsts = []
    for group in range(4):
        node = f"{tag}_or{group}"
        firsts.append(node)
        lines.append(f"x{tag}_or{group} {node} " + " ".join(inputs[4 * group:4 * group + 4])
                     + " vdd vss sg13g2_or4_1")
    lines.append(f"x{tag}_or {output} " + " ".join(firsts) + " vdd vss sg13g2_or4_1")


def decoupling(lines, ground):
    # One MIM unit on vdd sits on the rail directly for the fastest edges. The other three each
    # have a kit rsil resistor in series, about 42 ohm each (14 ohm for the bank, the
    # characteristic impedance of the 1 nH feed against 5 pF), which damps the ringing of the
    # feed that ngspice otherwise follows in 40 ps steps through every cycle.
    lines.append(f"xdecap_vdd0 vdd {ground} cap_cmim w=29u l=29u")
    for index in range(1, 4):
        lines.append(f"xdamp_vdd{index} vdd damp_vdd{index} {ground} rsil w=2u l=11u")
        lines.append(f"xdecap_vdd{index} damp_vdd{index} {ground} cap_cmim w=29u l=29u")
    # vddl: its 10 ohm feed already damps most of it; one unit behind about 18 ohm does the rest
    lines.append(f"xdecap_vddl0 vddl {ground} cap_cmim w=32u l=32u")
    lines.append(f"xdamp_vddl1 vddl damp_vddl1 {ground} rsil w=2u l=4u")
    lines.append(f"xdecap_vddl1 damp_vddl1 {ground} cap_cmim w=32u l=32u")


def netlist():
    lines = ["* cam_array: generated by tools/gen_netlists.py; edit the generator, not this file", ""]
    lines.append(wrap([".subckt", "cam_array"] + ports()))
    lines.append("")

    lines.append("* input clamps")
    lines.append("* The switched controller half floats in sleep, and a word line at a few hundred mV at ff_hot")
    lines.append("* can flip a cell, so every input that it drives is held low by a minimum nmos while iso is high.")
    for name in CLAMPED:
        lines.append(f"xclamp_{name} {name} iso vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 "
                     "ad=0.051p as=0.051p pd=0.98u ps=0.98u")
    lines.append("")

    lines.append("* array clock")
    lines.append("xclk_and aclk_raw clk run vdd vss sg13g2_and2_1")
    lines.append("xclk_buf aclk aclk_raw vdd vss sg13g2_buf_4")
    lines.append("")

    lines.append("* receiver enables")
    lines.append("xrx1_buf rxen1 en1 vdd vss sg13g2_buf_1")
    or16(lines, bus("en2_", WORDS), "rxen2", "rx2")
    or16(lines, bus("en3_", WORDS), "rxen3", "rx3")
    lines.append("")

    lines.append("* column precharge clocks")
    lines.append("* Plain AND gates: rxen moves only in the high phase, so a late precharge start is the worst case.")
    for segment in range(1, SEGMENTS + 1):
        lines.append(f"xpre{segment}_and pre{segment}_raw aclk rxen{segment} vdd vss sg13g2_and2_1")
        lines.append(f"xpre{segment}_buf pre{segment} pre{segment}_raw vdd vss sg13g2_buf_4")
    lines.append("")

    lines.append("* search-line drivers, receivers and write drivers")
    for bit in range(BITS):
        segment = bit // SEGMENT_BITS + 1
        lines.append(f"xdrv{bit} key{bit} drven gsl{bit} gslb{bit} vdd vddl vss sl_driver")
        lines.append(f"xrx{bit} gsl{bit} gslb{bit} aclk rxen{segment} lsl{bit} lslb{bit} vdd vss sl_receiver")
        lines.append(f"xwd{bit} wdata{bit} wen bl{bit} blb{bit} vdd vss write_driver")
    lines.append("")

    lines.append("* segments")
    for word in range(WORDS):
        for segment in range(1, SEGMENTS + 1):
            bits = range((segment - 1) * SEGMENT_BITS, segment * SEGMENT_BITS)
            enable = "en1" if segment == 1 else f"en{segment}_{word}"
            nodes = ([f"bl{b}" for b in bits] + [f"blb{b}" for b in bits] + [f"wl{word}"]
                     + [f"lsl{b}" for b in bits] + [f"lslb{b}" for b in bits]
                     + [f"pre{segment}", enable, f"m{segment}_{word}", "vdd", "vss", "cam_segment"])
            lines.append(wrap([f"xw{word}s{segment}"] + nodes))
    lines.append("")

    lines.append("* wire estimates of the nets between blocks, from the floorplan")
    wire_loads(lines, wire_lengths(), "vss")
    lines.append("")

    lines.append("* decoupling, kit MIM at 1.5 fF/um2")
    decoupling(lines, "vss")
    lines.append(".ends cam_array")
    return "\n".join(lines) + "\n"


def rename_rails(line):
    """The macro's rails as the benches name them. ngspice 45 turns a node of an instance line with 100
    or more nodes into a parameter reference when its name is also a .param, and vdd and vddl are, so
    the array's instance would leave both rails unconnected inside the array."""
    names = {"vdd": "vdd_macro", "vddl": "vddl_macro"}
    return re.sub(r"(?<!\S)(vddl|vdd)(?!\S)", lambda found: names[found.group(1)], line)


USER_INPUTS = (["rst_n", "search", "force", "write", "sleep"] + bus("key", BITS)[::-1]
               + bus("addr", 4)[::-1] + bus("data", BITS)[::-1])
MATCH_INPUTS = bus("m1_", WORDS)[::-1] + bus("m2_", WORDS)[::-1] + bus("m3_", WORDS)[::-1]

# controller outputs in the order of cam_ctrl_cosim's output vector, most significant bit first
STATUS_OUTPUTS = bus("match", WORDS)[::-1] + ["match_valid", "ready", "asleep"]
ARRAY_OUTPUTS = (bus("key", BITS)[::-1] + ["drven", "run", "en1"] + bus("en2_", WORDS)[::-1]
                 + bus("en3_", WORDS)[::-1] + bus("wl", WORDS)[::-1] + bus("wdata", BITS)[::-1] + ["wen", "iso"])
# the header control, which has no header to drive in the RTL benches
SWITCH_OUTPUTS = ["on"]

# kit buffer for each array input, by load
STRONG = {"drven", "en1", "wen", "iso"} | set(bus("wl", WORDS))


def bench_inputs(lines):
    """Supply feeds of the macro, and the clock and user inputs through kit buffers on the bench rail."""
    lines.append("* supply feeds and the bench rail of the kit buffers")
    lines += ["vbench vdd_bench 0 {vdd}",
              "rvdd_feed vdd_src vdd_feed 1", "lvdd_feed vdd_feed vdd 1n",
              "rvddl_feed vddl_src vddl_feed 10", "lvddl_feed vddl_feed vddl 1n", ""]

    lines.append("* clock and user inputs")
    lines.append("xbuf_clk0 clk_mid s_clk vdd_bench 0 sg13g2_buf_2")
    lines.append("xbuf_clk1 clk clk_mid vdd_bench 0 sg13g2_buf_8")
    for name in USER_INPUTS:
        lines.append(f"xin_{name} u_{name} s_{name} vdd_bench 0 sg13g2_buf_1")
    lines.append("")


def harness():
    lines = ["* macro harness: generated by tools/gen_netlists.py; edit the generator, not this file",
             "* The bench defines the sources vdd_src, vddl_src and every s_* input, and the parameter tclk,",
             "* and includes cells/cam_array.spice, whose nets this harness drives and loads.", ""]

    bench_inputs(lines)

    lines.append("* controller RTL")
    lines.append("* Every bridge delays by 0.45 ns, the slow clock-to-output of sg13g2_dfrbp_1, so that the")
    lines.append("* clock and the match lines are sampled together and the array never starts early.")
    lines.append(".model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.45n fall_delay=0.45n")
    lines.append(".model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p")
    lines.append('.model ctrl_rtl d_cosim simulation="$ROOT/build/rtl/cam_ctrl_cosim.so" delay=1p')
    inputs = ["clk"] + [f"u_{name}" for name in USER_INPUTS] + MATCH_INPUTS
    outputs = STATUS_OUTPUTS + ARRAY_OUTPUTS + SWITCH_OUTPUTS
    lines.append(wrap(["actrl_in", "["] + inputs + ["]", "["] + [f"d_{name}" for name in inputs] + ["]", "ctrl_adc"]))
    lines.append(wrap(["actrl", "["] + [f"d_{name}" for name in inputs] + ["]", "["]
                      + [f"q_{name}" for name in outputs] + ["]", "ctrl_rtl"]))
    lines.append(wrap(["actrl_out", "["] + [f"q_{name}" for name in outputs] + ["]", "["]
                      + [f"c_{name}" for name in outputs] + ["]", "ctrl_dac"]))
    lines.append("")

    lines.append("* controller outputs into the array through kit buffers")
    lines.append("* These stand for the controller's output cells, which share the macro's vdd after its feed,")
    lines.append("* so they carry its supply noise into the keys and enables.")
    for name in ARRAY_OUTPUTS:
        cell = "sg13g2_buf_2" if name in STRONG else "sg13g2_buf_1"
        lines.append(f"xout_{name} {name} c_{name} vdd 0 {cell}")
    lines.append("")

    lines.append("* match register stand-ins, on the same rail")
    for name in bus("m1_", WORDS) + bus("m2_", WORDS) + bus("m3_", WORDS):
        lines.append(f"xreg_{name} r_{name} {name} vdd 0 sg13g2_inv_1")
    lines.append("")

    lines.append("* the array")
    lines.append("* The rails are vdd_macro and vddl_macro here, never vdd and vddl (see rename_rails in the generator).")
    nodes = ["0" if port == "vss" else port for port in ports()]
    lines.append(wrap(["xarr"] + nodes + ["cam_array"]))
    lines = [line if line.startswith("*") else rename_rails(line) for line in lines]
    return "\n".join(lines) + "\n"


def margin_column():
    lines = ["* segment-one column: generated by tools/gen_netlists.py; edit the generator, not this file",
             "* The bench defines vdd_src, vddl_src and the inputs s_clk, s_run, s_en1, s_drven, s_key0 to s_key4.", ""]
    lines.append("* supply feeds and the bench rail of the kit buffers")
    lines += ["vbench vdd_bench 0 {vdd}",
              "rvdd_feed vdd_src vdd_feed 1", "lvdd_feed vdd_feed vdd 1n",
              "rvddl_feed vddl_src vddl_feed 10", "lvddl_feed vddl_feed vddl 1n", ""]
    lines.append("* inputs as the controller's buffers would give them, on the macro's vdd")
    lines.append("xbuf_clk0 clk_mid s_clk vdd_bench 0 sg13g2_buf_2")
    lines.append("xbuf_clk1 clk clk_mid vdd_bench 0 sg13g2_buf_8")
    lines.append("xbuf_run run s_run vdd 0 sg13g2_buf_1")
    lines.append("xbuf_en1 en1 s_en1 vdd 0 sg13g2_buf_2")
    lines.append("xbuf_drven drven s_drven vdd 0 sg13g2_buf_2")
    for bit in range(SEGMENT_BITS):
        lines.append(f"xbuf_key{bit} key{bit} s_key{bit} vdd 0 sg13g2_buf_1")
    lines.append("")
    lines.append("* gating as in the array")
    lines.append("xclk_and aclk_raw clk run vdd vss sg13g2_and2_1".replace(" vss ", " 0 "))
    lines.append("xclk_buf aclk aclk_raw vdd 0 sg13g2_buf_4")
    lines.append("xrx1_buf rxen1 en1 vdd 0 sg13g2_buf_1")
    lines.append("xpre1_and pre1_raw aclk rxen1 vdd 0 sg13g2_and2_1")
    lines.append("xpre1_buf pre1 pre1_raw vdd 0 sg13g2_buf_4")
    lines.append("")
    lines.append("* drivers, receivers and idle write drivers")
    for bit in range(SEGMENT_BITS):
        lines.append(f"xdrv{bit} key{bit} drven gsl{bit} gslb{bit} vdd vddl 0 sl_driver")
        lines.append(f"xrx{bit} gsl{bit} gslb{bit} aclk rxen1 lsl{bit} lslb{bit} vdd 0 sl_receiver")
        lines.append(f"xwd{bit} 0 0 bl{bit} blb{bit} vdd 0 write_driver")
    lines.append("")
    lines.append("* segments, each with its register stand-in")
    for word in range(WORDS):
        bits = range(SEGMENT_BITS)
        nodes = ([f"bl{b}" for b in bits] + [f"blb{b}" for b in bits] + ["0"]
                 + [f"lsl{b}" for b in bits] + [f"lslb{b}" for b in bits]
                 + ["pre1", "en1", f"out{word}", "vdd", "0", "cam_segment"])
        lines.append(wrap([f"xw{word}"] + nodes))
        lines.append(f"xreg{word} r_out{word} out{word} vdd 0 sg13g2_inv_1")
    lines.append("")
    lines.append("* wire estimates as in the array, each output with segment one's route to its register")
    column = [f"{net}{bit}" for net in ("lsl", "lslb", "bl", "blb", "gsl", "gslb", "key") for bit in range(SEGMENT_BITS)]
    column += ["en1", "pre1", "rxen1", "aclk", "run", "drven"]
    wire_loads(lines, column, "0")
    lengths = wire_lengths()
    for word in range(WORDS):
        lines.append(f"cw_out{word} out{word} 0 {lengths[f'm1_{word}'] * WIRE_FF_PER_UM:.2f}f")
    lines.append("")
    lines.append("* decoupling as in the array")
    decoupling(lines, "0")
    return "\n".join(lines) + "\n"


# nets of the synthesised controller halves, by their ports as tools/netlist_spice.py names them
def controller_nets():
    user = {"search": "u_search", "force_all": "u_force", "write": "u_write"}
    user.update({f"key{bit}": f"u_key{bit}" for bit in range(BITS)})
    user.update({f"addr{bit}": f"u_addr{bit}" for bit in range(4)})
    user.update({f"data{bit}": f"u_data{bit}" for bit in range(BITS)})
    core = {"clk": "clk", "rst_n": "core_rst_n", "accept": "accept", "awake": "awake", "run": "run",
            "busy": "core_busy", "match_valid": "core_match_valid", "en1": "en1", "wen": "wen",
            "vdd": "vddc", "vss": "0"}
    core.update(user)
    core.update({f"match{word}": f"core_match{word}" for word in range(WORDS)})
    for segment in (1, 2, 3):
        core.update({f"m{segment}{word}": f"m{segment}_{word}" for word in range(WORDS)})
    for segment in (2, 3):
        core.update({f"en{segment}{word}": f"en{segment}_{word}" for word in range(WORDS)})
    core.update({f"akey{bit}": f"key{bit}" for bit in range(BITS)})
    core.update({f"wl{word}": f"wl{word}" for word in range(WORDS)})
    core.update({f"wdata{bit}": f"wdata{bit}" for bit in range(BITS)})
    aon = {"clk": "clk", "rst_n": "u_rst_n", "sleep": "u_sleep", "pgood": "pgood",
           "core_busy": "core_busy", "core_match_valid": "core_match_valid",
           "core_rst_n": "core_rst_n", "accept": "accept", "awake": "awake",
           "match_valid": "c_match_valid", "ready": "c_ready", "asleep": "c_asleep",
           "run": "run", "drven": "drven", "on": "on", "iso": "iso", "vdd": "vdd_macro", "vss": "0"}
    aon.update({f"core_match{word}": f"core_match{word}" for word in range(WORDS)})
    aon.update({f"match{word}": f"c_match{word}" for word in range(WORDS)})
    return {"cam_ctrl_core": core, "cam_ctrl_aon": aon}


def subckt_ports(path, name):
    """Ports of .subckt NAME in a SPICE file, continuation lines joined."""
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"gen_netlists: no subcircuit {name} in {path}")


def sleep_harness(folder):
    """Harness of the sleep bench: the array with both controller halves in kit cells on transistors and
    the header, built from the ports of the halves' netlists in folder."""
    lines = [f"* sleep harness: generated by tools/gen_netlists.py from the controller netlists in {folder}; not committed",
             "* The bench defines vdd_src, vddl_src, every s_* input and tclk, and includes cam_array and both",
             "* controller halves.", ""]
    bench_inputs(lines)
    lines.append("* controller: the always-on half on vdd, the pipeline half on vddc behind the header")
    for module, nets in controller_nets().items():
        formal = subckt_ports(folder / f"{module}.spice", module)
        unknown = [port for port in formal if port not in nets]
        missing = [port for port in nets if port not in formal]
        if unknown or missing:
            raise SystemExit(f"gen_netlists: {module} ports differ from the harness: "
                             f"unknown {unknown}, missing {missing}")
        lines.append(wrap([f"x{module}"] + [nets[port] for port in formal] + [module]))
    lines.append("xswitch on pgood vdd vddc 0 ctrl_switch")
    lines.append("")
    lines.append("* user outputs, each loaded by a kit inverter on the bench rail")
    for name in bus("match", WORDS) + ["match_valid", "ready", "asleep"]:
        lines.append(f"xload_{name} r_{name} c_{name} vdd_bench 0 sg13g2_inv_1")
    lines.append("")
    lines.append("* the array")
    nodes = ["0" if port == "vss" else port for port in ports()]
    lines.append(wrap(["xarr"] + nodes + ["cam_array"]))
    lines = [line if line.startswith("*") else rename_rails(line) for line in lines]
    return "\n".join(lines) + "\n"


OUTPUTS = {
    "cells/cam_array.spice": netlist,
    "benches/macro_harness.inc": harness,
    "benches/margin_column.inc": margin_column,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, nargs="?", default=Path("."))
    parser.add_argument("--sleep-harness", type=Path, metavar="FOLDER",
                        help="write FOLDER/sleep_harness.inc from the controller halves' netlists in FOLDER instead")
    arguments = parser.parse_args()
    if arguments.sleep_harness:
        (arguments.sleep_harness / "sleep_harness.inc").write_text(sleep_harness(arguments.sleep_harness))
        return
    for name, writer in OUTPUTS.items():
        (arguments.root / name).write_text(writer())


if __name__ == "__main__":
    main()
