#!/usr/bin/env python3
"""Draws cam_segment (five cam_cell and the mlsa of one word) and sl_receiver on SG13G2."""

import sys
from pathlib import Path

import klayout.db as db

# kit layers
ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0))
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# All figures in nm. Terminals along a row sit at least PITCH apart, so their 210 nm metal-1
# straps keep 210 nm of space. Strips of diffusion are SLOT_GAP apart between end contacts.
PITCH = 420
SLOT_GAP = 540
TRACK = 420
STRAP = 210


class Row:
    """One cell row. From the bottom: a substrate tie under the vss rail, the nmos strips with
    their gates contacted above them, a channel of metal-2 tracks, a band of via stacks, the pmos
    strips with their gates contacted below them, and an nwell tie under the vdd rail. Every
    terminal runs straight to its net's track, nmos terminals on metal-1 and pmos terminals on
    metal-3, so no two straps cross on one layer."""

    def __init__(self, layout, name, rows, nmos_height, pmos_height):
        self.layout, self.cell, self.rows = layout, layout.create_cell(name), rows
        self.terminals, self.shared, self.width = {}, {}, 0
        self.y_nmos = 650
        self.n_top = self.y_nmos + max(nmos_height, 300)
        self.n_pads = (self.n_top + 180, self.n_top + 680)
        self.track_y = [self.n_pads[1] + 600 + TRACK * index for index in range(len(rows))]
        self.band = self.track_y[-1] + 710
        self.p_pads = (self.band + 960, self.band + 460)
        self.p_bottom = self.p_pads[0] + 480
        self.p_top = self.p_bottom + max(pmos_height, 300)
        self.tap = self.p_top + 400
        self.height = self.tap + 540

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        self.box(PIN[layer], x - 80, y - 80, x + 80, y + 80)
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.Text(text, x, y))

    # wells, ties and rails, once the strips have set the width

    def frame(self):
        width = self.width
        self.box(ACTIV, 240, 0, width - 240, 300)
        self.box(PSD, 0, -50, width, 350)
        self.box(METAL1, 0, 0, width, 300)
        self.box(ACTIV, 240, self.tap, width - 240, self.tap + 300)
        self.box(METAL1, 0, self.tap, width, self.tap + 300)
        self.box(PSD, 0, self.p_bottom - 300, width, self.p_top + 300)
        self.box(NWELL, 0, self.p_bottom - 410, width, self.height)
        for x in range(400, width - 390, 340):
            self.cut(CONT, x, 150, 160)
            self.cut(CONT, x, self.tap + 150, 160)
        self.label(METAL1, "vss", 200, 150)
        self.label(METAL1, "vdd", 200, self.tap + 150)

    # one strip of diffusion: contacts (net) and gates (net, w, l) in order along x

    def strip(self, x, items, kind):
        placed = []
        for item in items:
            if placed:
                before = placed[-1][1]
                if isinstance(before, tuple) and isinstance(item, tuple):
                    x += max(PITCH, before[2] // 2 + item[2] // 2 + 180)
                else:
                    length = item[2] if isinstance(item, tuple) else before[2] if isinstance(before, tuple) else 0
                    x += max(PITCH, length // 2 + 220)
            placed.append((x, item))

        heights = {}
        for index, (x, item) in enumerate(placed):
            if not isinstance(item, tuple):
                near = [other[1] for _, other in placed[max(index - 1, 0):index + 2] if isinstance(other, tuple)]
                heights[index] = max([300] + near)
                self.diffusion(kind, x - 150, x + 150, heights[index])
        for index, (x, item) in enumerate(placed):
            if isinstance(item, tuple):
                left, right = placed[index - 1][0], placed[index + 1][0]
                self.diffusion(kind, left, right, item[1])

        level = None
        for index, (x, item) in enumerate(placed):
            if isinstance(item, tuple) and item[0].startswith("="):
                self.shared_gate(kind, x, item)
                level = None
            elif isinstance(item, tuple):
                level = 0 if level is None or not isinstance(placed[index - 1][1], tuple) else 1 - level
                self.gate(kind, x, item, level)
            else:
                self.contacts(kind, x, heights[index], item)
                level = None
        self.width = max(self.width, x + 480)
        return x

    def diffusion(self, kind, x1, x2, height):
        if kind == "n":
            self.box(ACTIV, x1, self.y_nmos, x2, self.y_nmos + height)
        else:
            self.box(ACTIV, x1, self.p_top - height, x2, self.p_top)

    def gate(self, kind, x, item, level):
        net, _, length = item
        pad = max(300, length)
        if kind == "n":
            bottom = self.n_pads[level]
            self.box(GATPOLY, x - length // 2, self.y_nmos - 180, x + length // 2, bottom)
            self.box(GATPOLY, x - pad // 2, bottom, x + pad // 2, bottom + 300)
            self.cut(CONT, x, bottom + 150, 160)
            self.nmos_strap(x, bottom + 20, net)
        else:
            bottom = self.p_pads[level]
            self.box(GATPOLY, x - length // 2, bottom + 300, x + length // 2, self.p_top + 180)
            self.box(GATPOLY, x - pad // 2, bottom, x + pad // 2, bottom + 300)
            self.cut(CONT, x, bottom + 150, 160)
            self.pmos_strap(x, bottom + 280, net)

    def shared_gate(self, kind, x, item):
        """A gate on a poly line into the channel, contacted on its net's track. An nmos and the pmos
        above it may share the line and its contact, each at its own length."""
        net, _, length = item[0][1:], item[1], item[2]
        y = self.track_y[self.row_of(net)]
        if kind == "n":
            self.box(GATPOLY, x - length // 2, self.y_nmos - 180, x + length // 2, y)
        else:
            self.box(GATPOLY, x - length // 2, y, x + length // 2, self.p_top + 180)
        if x in self.shared:
            assert self.shared[x] == net, f"{self.cell.name}: the line at x={x} is not {net}"
            return
        self.shared[x] = net
        self.track(net, x)
        self.box(GATPOLY, x - 150, y - 150, x + 150, y + 150)
        self.cut(CONT, x, y, 160)
        self.box(METAL1, x - STRAP // 2, y - 215, x + STRAP // 2, y + 215)
        self.cut(VIA1, x, y, 190)

    def contacts(self, kind, x, height, net):
        count = max(1, (height + 40) // 340)
        span = count * 160 + (count - 1) * 180
        base = (self.y_nmos if kind == "n" else self.p_top - height) + (height - span) // 2 + 80
        centres = [base + index * 340 for index in range(count)]
        for y in centres:
            self.cut(CONT, x, y, 160)
        low, high = centres[0] - 130, centres[-1] + 130
        if net == "vss":
            self.box(METAL1, x - STRAP // 2, 150, x + STRAP // 2, high)
        elif net == "vdd":
            self.box(METAL1, x - STRAP // 2, low, x + STRAP // 2, self.tap + 150)
        elif kind == "n":
            self.nmos_strap(x, low, net)
        else:
            self.pmos_strap(x, high, net)

    # straps to the channel

    def nmos_strap(self, x, bottom, net):
        y = self.track(net, x)
        self.box(METAL1, x - STRAP // 2, bottom, x + STRAP // 2, y + 145)
        self.cut(VIA1, x, y, 190)

    def pmos_strap(self, x, top, net):
        y = self.track(net, x)
        self.box(METAL1, x - STRAP // 2, self.band - 145, x + STRAP // 2, top)
        self.cut(VIA1, x, self.band, 190)
        self.box(METAL2, x - 100, self.band - 360, x + 100, self.band + 360)
        self.cut(VIA2, x, self.band, 190)
        self.box(METAL3, x - 100, y - 145, x + 100, self.band + 360)
        self.cut(VIA2, x, y, 190)

    def track(self, net, x):
        self.terminals.setdefault(net, []).append(x)
        return self.track_y[self.row_of(net)]

    def row_of(self, net):
        for index, row in enumerate(self.rows):
            if net in row:
                return index
        raise KeyError(f"{self.cell.name}: net {net} has no track")

    def column(self, net, x, port):
        """A metal-4 column line over the row's whole height, above its terminal and joined to it
        through a pad on its net's track. Metal-4 clears the pmos straps."""
        y = self.track(net, x)
        self.cut(VIA2, x, y, 190)
        self.box(METAL3, x - 100, y - 360, x + 100, y + 360)
        self.cut(VIA3, x, y, 190)
        self.box(METAL4, x - 100, 0, x + 100, self.height)
        self.label(METAL4, port, x, self.height - 300)

    def tracks(self, ports=()):
        ends = {}
        for net, xs in self.terminals.items():
            low, high = min(xs) - 145, max(xs) + 145
            if high - low < 720:
                low, high = (low + high) // 2 - 360, (low + high) // 2 + 360
            ends[net] = (low, high)
            y = self.track_y[self.row_of(net)]
            self.box(METAL2, low, y - 100, high, y + 100)
            if net in ports:
                self.label(METAL2, net, min(xs), y)
        for row in self.rows:
            used = sorted(ends[net] for net in row if net in ends)
            for (_, end), (start, _) in zip(used, used[1:]):
                assert start - end >= 210, f"{self.cell.name}: tracks collide in row {row}"


# one word's segment: five cells at CELL_WIDTH, then the sense amplifier

# The two compare stacks share the cell's one match-line contact, between the latch halves.
CELL_NMOS = ["bl", ("wl", 300, 130), "d", ("db", 400, 130), "vss", ("lsl", 300, 130), ("db", 300, 130), "ml",
             ("d", 300, 130), ("lslb", 300, 130), "vss", ("d", 400, 130), "db", ("wl", 300, 130), "blb"]
CELL_PMOS = ["db", ("d", 150, 200), "vdd", ("db", 150, 200), "d"]
CELL_WIDTH = 6420

# The output buffer's two inverters follow the NOR stage. The first inverter's nmos is two gates in
# series, which moves the output nmos one pitch right of the output pmos. The two no longer share a
# poly line, so the pmos fingers are contacted below their strip and the nmos runs its own line up to
# sensedb's track.
BUFFER = 10840

# The sense inverter and the output stage's mlb pair are drawn as inverters, each nmos under its pmos
# on one poly line ("=" before the net). xps is four 0.38u fingers and xno3 two 0.3u fingers. The
# match line's terminals come first, next to the cells, then mlb's and the output's.
MLSA_NMOS = [
    (0, ["enb", ("en", 150, 130), "vss", ("en", 300, 130), ("pre", 300, 130), "pcb"]),
    (2640, ["ml", ("enb", 150, 130), "vss", ("=ml", 150, 130), "mlb"]),
    (6840, ["sensed", ("mlb", 300, 130), "vss", ("=mlb", 300, 130), "sensed", ("enb", 150, 130), "vss",
            ("pre", 150, 500), "sensed"]),
    (BUFFER, ["sensedb", ("=sensed", 150, 130), ("sensed", 150, 130), "vss", ("=sensedb", 500, 130), "out"]),
]
MLSA_PMOS = [
    (20, ["vdd", ("pre", 300, 130), "pcb", ("en", 300, 130), "vdd", ("pcb", 300, 200), "ml", ("mlb", 150, 500),
          "vdd", ("=ml", 380, 130), "mlb", ("=ml", 380, 130), "vdd", ("=ml", 380, 130), "mlb", ("=ml", 380, 130),
          "vdd", ("enb", 300, 300), ("pre", 300, 130), ("=mlb", 300, 130), "sensed"]),
    (9060, ["vdd", ("en", 300, 130), "enb"]),
    (BUFFER, ["sensedb", ("=sensed", 500, 130), "vdd", ("sensedb", 500, 200), "out", ("sensedb", 500, 200), "vdd"]),
]


def renamed(items, prefix, shared):
    name = lambda net: net if net in shared else prefix + net
    return [(name(item[0]), *item[1:]) if isinstance(item, tuple) else name(item) for item in items]


def segment(layout):
    cells = lambda net: [f"c{bit}_{net}" for bit in range(5)]
    # Two tracks 0.22 um apart couple about five times as much as either has to the substrate, so
    # the match line's neighbours are only the short pads of a bit line, and mlb
    # and out each lie between quiet tracks.
    rows = [["ml"], cells("blb"), cells("bl") + cells("lsl") + ["en"], cells("d") + ["enb"],
            cells("db") + ["pcb", "sensed"], ["wl", "pre", "out"], cells("lslb") + ["mlb", "sensedb"]]
    word = Row(layout, "cam_segment", rows, 500, 500)

    for bit in range(5):
        x0, prefix = bit * CELL_WIDTH + 480, f"c{bit}_"
        word.strip(x0, renamed(CELL_NMOS, prefix, {"wl", "ml", "vss"}), "n")
        word.strip(x0 + 2940, renamed(CELL_PMOS, prefix, {"vdd"}), "p")
        # column lines over their terminals, the local lines 1.7 um apart
        for offset, net in ((0, "bl"), (2100, "lsl"), (3780, "lslb"), (5880, "blb")):
            word.column(prefix + net, x0 + offset, f"{net}{bit}")

    x0 = 5 * CELL_WIDTH + 480
    for strips, kind in ((MLSA_NMOS, "n"), (MLSA_PMOS, "p")):
        for offset, items in strips:
            word.strip(x0 + offset, items, kind)

    word.tracks(ports={"wl", "pre", "en", "out"})
    word.frame()
    return word


# one receiver: the latch and its resets under the input pair, the tail switch beside them, then each
# side's line-driver gate and line driver, with the line resets on the clock at the far ends of the
# nmos row. Inverter pairs share their poly lines. Positions are in terminal pitches from the latch;
# xps, xpt and the line drivers are drawn as fingers.
RECEIVER_NMOS = [
    (-20, ["lslb", ("=yb", 200, 130), "vss", ("=yb", 200, 130), "lslb"]),
    (-13, ["yb", ("en", 800, 130), ("=outb", 800, 130), "vss"]),
    (-8, ["outb", ("enb", 150, 130), "vss"]),
    (-4, ["vss", ("clk", 300, 130), "lslb"]),
    (0, ["vss", ("=outa", 150, 130), "outb", ("clk", 400, 130), "vss", ("clk", 400, 130), "outa",
         ("=outb", 150, 130), "vss"]),
    (10, ["tail", ("enb", 150, 130), "vss", ("enb", 150, 130), "outa"]),
    (18, ["vss", ("=outa", 800, 130), ("en", 800, 130), "ya"]),
    (24, ["lsl", ("=ya", 200, 130), "vss", ("=ya", 200, 130), "lsl", ("clk", 300, 130), "vss"]),
    (32, ["mt", ("enb", 150, 130), "vss"]),
    (36, ["enb", ("en", 200, 130), ("en", 200, 130), "vss"]),
]
# xa and xb join their pair and latch devices in the diffusion, with no contact. The tail switch's
# gates run on poly lines to the clock track, so that no clock strap runs beside the tail's or mt's.
RECEIVER_PMOS = [
    (-20, ["lslb", ("=yb", 1000, 260), "vdd", ("=yb", 1000, 260), "lslb"]),
    (-12, ["yb", ("=outb", 500, 130), "vdd"]),
    (0, ["outb", ("=outa", 1000, 130), "xb", ("gsl", 600, 130), "tail", ("gslb", 600, 130), "xa",
         ("=outb", 1000, 130), "outa"]),
    (11, ["mt", ("=clk", 900, 130), "tail", ("=clk", 900, 130), "mt"]),
    (18, ["vdd", ("=outa", 500, 130), "ya"]),
    (22, ["vdd", ("=ya", 1000, 260), "lsl", ("=ya", 1000, 260), "vdd"]),
    (30, ["mt", ("enb", 800, 300), "vdd", ("enb", 800, 300), "mt"]),
    (40, ["vdd", ("en", 300, 130), "enb"]),
]


class ReceiverRow(Row):
    """A cell row in which the contacts of the internal nets are left out."""

    internal = ("xa", "xb")

    def contacts(self, kind, x, height, net):
        if net not in self.internal:
            super().contacts(kind, x, height, net)


def receiver(layout):
    # Two tracks 0.22 um apart couple about five times as much as either has to the substrate, so
    # the latch nodes, the tail and the driver gates have empty rows beside them. The local lines
    # share the latch row, clear of the clock track that runs to both line resets.
    rows = [["outb"], [], ["outa", "lslb", "lsl"], [], ["tail", "yb", "ya"], [], ["clk"], ["en"], ["enb"],
            ["mt"], ["gsl"], ["gslb"]]
    block = ReceiverRow(layout, "sl_receiver", rows, 820, 1000)
    origin = 480 + 20 * PITCH
    for strips, kind in ((RECEIVER_NMOS, "n"), (RECEIVER_PMOS, "p")):
        for start, items in strips:
            block.strip(origin + start * PITCH, items, kind)
    block.tracks(ports={"gsl", "gslb", "clk", "en", "lsl", "lslb"})
    block.frame()
    return block


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for draw in (segment, receiver):
        layout = db.Layout()
        layout.dbu = 0.001
        block = draw(layout)
        layout.write(str(Path(folder) / f"{block.cell.name}.gds"))
        print(f"{block.cell.name}: {block.width / 1000:.2f} x {block.height / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
