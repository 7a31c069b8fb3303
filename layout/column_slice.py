#!/usr/bin/env python3

import pathlib

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

PITCH = 0.43        # one diffusion or gate column
TRACK = 0.46        # metal 2 tracks over a row
FIRST_TRACK = 0.62  # above the VSS rail
ROW_GAP = 1.0

cell = gdstk.Cell("column_slice")


def snap(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    number, kind = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# CONTACTS AND VIAS
def mcon(x, y):
    square(MCON, x, y, 0.085)
    box(MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def via1(x, y):
    square(VIA1, x, y, 0.075)
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.1)
    box(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    square(VIA3, x, y, 0.1)
    box(MET3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(x, y, low, high):
    """Vias from metal low up to metal high (1 to 4) at one point."""
    for level in range(low, high):
        (via1, via2, via3)[level - 1](x, y)
    if low < 3 < high:
        square(MET3, x, y, 0.25)


def contacts(height):
    """Centres of the licons in a diffusion column of this height, from its bottom."""
    count = max(1, int((height - 0.29) / 0.34 + 1e-9) + 1)
    first = (height - 0.17 * count - 0.17 * (count - 1)) / 2 + 0.085
    return [first + 0.34 * n for n in range(count)]


# ROWS
class Row:
    """NMOS along the VSS rail, PMOS under the top rail, gates joined in the gap between them.

    Columns alternate diffusion and gate. Every column holds at most one pin, which a metal 1
    stub takes to the metal 2 track of its net, so no two stubs can meet.
    """

    def __init__(self, name, x0, y0, wn, wp, tops):
        self.name, self.x0, self.y0 = name, x0, y0
        self.yn1 = y0 + 0.44 + wn
        self.ypc = self.yn1 + 0.40
        self.ypin = self.yn1 + 0.83
        self.yp0 = self.yn1 + 1.15
        self.ytop = self.yp0 + wp + 0.44
        self.wn, self.wp = wn, wp
        self.tops = tops  # (first column, last column, rail net)
        self.items, self.pins, self.gates, self.diffusions = [], {}, {}, {}

    def x(self, column):
        return self.x0 + column * PITCH

    def top_net(self, column):
        return next(net for first, last, net in self.tops if first - 2 <= column <= last + 2)

    def add(self, column, gates, n=None, p=None, wn=0.42, wp=0.42, l=0.15):
        self.items.append((column, gates, n, p, wn, wp, l))
        for k, gate in enumerate(gates):
            self.gates.setdefault(column + 2 * k + 1, []).append((gate, l, n is not None, p is not None))
        for side, nodes in (("n", n), ("p", p)):
            for k, node in enumerate(nodes or []):
                known = self.diffusions.setdefault((column + 2 * k, side), node)
                assert known == node, f"{self.name}: column {column + 2 * k} is both {known} and {node}"

    def pin(self, net, column, y):
        assert column not in self.pins or self.pins[column][0] == net, f"{self.name}: two pins in column {column}"
        self.pins[column] = (net, y)

    def draw(self):
        # devices
        for column, gates, n, p, wn, wp, l in self.items:
            left, right = self.x(column) - 0.145, self.x(column + 2 * len(gates)) + 0.145
            if n:
                box(DIFF, left, self.yn1 - wn, right, self.yn1)
            if p:
                box(DIFF, left, self.yp0, right, self.yp0 + wp)
            for k, node in enumerate(n or []):
                self.diffusion(column + 2 * k, node, "n", wn)
            for k, node in enumerate(p or []):
                self.diffusion(column + 2 * k, node, "p", wp)
        for column, uses in self.gates.items():
            net, l = uses[0][0], uses[0][1]
            assert all(use[0] == net and use[1] == l for use in uses), f"{self.name}: column {column} has two gates"
            low = min((self.yn1 - item[4] - 0.13 for item in self.items if item[2] and self.covers(item, column)), default=self.ypc - 0.165)
            high = max((self.yp0 + item[5] + 0.13 for item in self.items if item[3] and self.covers(item, column)), default=self.ypc + 0.165)
            x = self.x(column)
            box(POLY, x - l / 2, low, x + l / 2, high)
            box(POLY, x - 0.135, self.ypc - 0.165, x + 0.135, self.ypc + 0.165)
            square(LICON, x, self.ypc, 0.085)
            box(LI, x - 0.085, self.ypc - 0.17, x + 0.085, self.ypc + 0.17)
            if net == "vss":
                self.stub(x, self.ypc, self.y0)
            elif net == self.top_net(column):
                self.stub(x, self.ypc, self.ytop)
            else:
                self.pin(net, column, self.ypc)
        # implants and gate contact mask
        first = min(item[0] for item in self.items)
        last = max(item[0] + 2 * len(item[1]) for item in self.items)
        left, right = self.x(first) - 0.4, self.x(last) + 0.4
        if any(item[2] for item in self.items):
            box(NSDM, left, self.yn1 - self.wn - 0.125, right, self.yn1 + 0.125)
        if any(item[3] for item in self.items):
            box(PSDM, left, self.yp0 - 0.125, right, self.yp0 + self.wp + 0.125)
        box(NPC, left, self.ypc - 0.185, right, self.ypc + 0.185)
        self.left, self.right = left, right

    def covers(self, item, column):
        return item[0] < column < item[0] + 2 * len(item[1])

    def diffusion(self, column, node, side, width):
        x = self.x(column)
        if node == "-":
            return
        bottom = self.yn1 - width if side == "n" else self.yp0
        centres = [bottom + c for c in contacts(width)]
        for y in centres:
            square(LICON, x, y, 0.085)
        low, high = centres[0] - 0.165, centres[-1] + 0.165
        rail = "vss" if side == "n" else self.top_net(column)
        if node == rail:
            if side == "n":
                box(LI, x - 0.085, self.y0, x + 0.085, high)
            else:
                box(LI, x - 0.085, low, x + 0.085, self.ytop)
            return
        if side == "n":
            box(LI, x - 0.085, low, x + 0.085, self.ypin + 0.1)
        else:
            box(LI, x - 0.085, self.ypin - 0.1, x + 0.085, high)
        self.pin(node, column, self.ypin)

    def stub(self, x, y0, y1):
        box(MET1, x - 0.13, min(y0, y1) - 0.145, x + 0.13, max(y0, y1) + 0.145)
        square(MCON, x, y0, 0.085)

    def rails(self, left, right):
        """The VSS rail over left..right, and each top rail with its n-well and taps."""
        first_column = min(item[0] for item in self.items)
        last_column = max(item[0] + 2 * len(item[1]) for item in self.items)
        self.rail(self.y0, left, right, self.x(first_column) - 0.245, self.x(last_column) + 0.245, PSDM)
        for first, last, net in self.tops:
            x0 = left if first == min(f for f, _, _ in self.tops) else self.x(first) - 0.3
            x1 = right if last == max(l for _, l, _ in self.tops) else self.x(last) + 0.3
            self.rail(self.ytop, x0, x1, self.x(first) - 0.245, self.x(last) + 0.245, NSDM)
            box(NWELL, self.x(first) - 0.425, self.yp0 - 0.18, self.x(last) + 0.425, self.ytop + 0.33)

    def rail(self, y, x0, x1, tap0, tap1, implant):
        box(MET1, x0, y - 0.24, x1, y + 0.24)
        box(LI, x0, y - 0.17, x1, y + 0.17)
        box(TAP, tap0, y - 0.13, tap1, y + 0.13)
        box(implant, tap0 - 0.13, y - 0.255, tap1 + 0.13, y + 0.255)
        x = tap0 + 0.205
        while x < tap1 - 0.2:
            square(LICON, x, y, 0.085)
            square(MCON, x, y, 0.085)
            x += PITCH

    def track_y(self, index):
        y = self.y0 + FIRST_TRACK + index * TRACK
        assert y <= self.ytop - FIRST_TRACK + 1e-9, f"{self.name}: track {index} is above the row"
        return y


def tracks(row, table, first, reached, labels):
    """Draw the metal 2 track of every net of the row, with the stubs of its pins.

    Nets missing from table take the free tracks from first on. reached holds (net, x) where a
    line from outside the row lands on the net's track."""
    spans = {}
    for column, (net, _) in row.pins.items():
        spans.setdefault(net, []).append(row.x(column))
    for net, x in reached:
        spans.setdefault(net, []).append(x)
    table = table | assign({net: xs for net, xs in spans.items() if net not in table}, first)
    used = {}
    for net, xs in spans.items():
        index = table[net]
        for other_start, other_end, other in used.get(index, []):
            assert min(xs) - 0.7 > other_end or max(xs) + 0.7 < other_start, f"{row.name}: {net} and {other} share track {index}"
        used.setdefault(index, []).append((min(xs), max(xs), net))
        y = row.track_y(index)
        box(MET2, min(xs) - 0.2, y - 0.14, max(xs) + 0.2, y + 0.14)
        if net in labels:
            label(MET2, net, (min(xs) + max(xs)) / 2, y)
    for column, (net, y_pin) in row.pins.items():
        x, y = row.x(column), row.track_y(table[net])
        box(MET1, x - 0.13, min(y, y_pin) - 0.16, x + 0.13, max(y, y_pin) + 0.16)
        square(MCON, x, y_pin, 0.085)
        square(VIA1, x, y, 0.075)
    return {net: row.track_y(table[net]) for net in spans}


def assign(spans, first):
    """Left-edge track assignment: each net takes the lowest track free over its span."""
    table, ends = {}, []
    for net, xs in sorted(spans.items(), key=lambda item: min(item[1])):
        index = next((k for k, end in enumerate(ends) if end + 0.7 < min(xs)), len(ends))
        ends[index:index + 1] = [max(xs)]
        table[net] = first + index
    return table


def inverter(row, column, a, y, wn=0.42, wp=0.84, l=0.15, fingers=1):
    top = row.top_net(column)
    n = [y if k % 2 == 0 else "vss" for k in range(fingers + 1)]
    p = [y if k % 2 == 0 else top for k in range(fingers + 1)]
    row.add(column, [a] * fingers, n, p, wn, wp, l)
    return column + 2 * fingers + 2


def nand(row, column, inputs, y, wn=0.42, wp=0.42):
    """inputs from the output down the NMOS stack to VSS."""
    top = row.top_net(column)
    n = [y] + ["-"] * (len(inputs) - 1) + ["vss"]
    p = [top if k % 2 == 0 else y for k in range(len(inputs) + 1)]
    row.add(column, list(inputs), n, p, wn, wp)
    return column + 2 * len(inputs) + 2


# FLOORPLAN
X_AXIS = 19.0       # SN to the left, SNB to the right
VSS_X = (0.4, 37.6)
VDDP_X = (1.1, 36.9)
MIRROR = {"sn": "snb", "half_sn_x": "half_snb_x", "bl": "blb", "lo_sn": "lo_snb"}
MIRROR |= {f"sn_x{bit}": f"snb_x{bit}" for bit in range(4)}
MIRROR |= {value: key for key, value in MIRROR.items()}

# MIM ARRAY
# Sites on a 14 x 5 grid: the outer ring holds dummies and the 12 x 3 core the units. The SN bank
# fills the left half of the core, with the centroid of each weight of 2, 4 and 8 at the half's centre.
# The reference on SNB has no units, so the right half of the core holds dummies, and the buses of the
# reference's switched nodes run there as the mirror of the bank's, without straps, so both sides carry
# the same switched-node wiring. The balance units on SNB and the upper unit of the SN half unit's
# series pair sit in the top ring row and rise straight to the bank row. The lower unit of the pair
# sits in the core, two sites below it.
COLUMNS, ROWS = 14, 5
PX, PY = 2.6, 2.9
AXIS_GAP = 1.0      # extra width of the gap on the axis, which holds a bus of each bank
XA, YA = X_AXIS - (COLUMNS - 1) / 2 * PX - AXIS_GAP / 2, 1.5
PLATE = 0.655       # half width of a bottom plate
LEFT_HALF = {  # (core column, core row from the bottom): kind
    (0, 0): "D", (0, 1): "D", (0, 2): "A4",
    (1, 0): "A8", (1, 1): "A4", (1, 2): "A8",
    (2, 0): "A8", (2, 1): "A2", (2, 2): "A8",
    (3, 0): "A8", (3, 1): "A2", (3, 2): "A8",
    (4, 0): "A8", (4, 1): "A4", (4, 2): "A8",
    (5, 0): "A4", (5, 1): "D", (5, 2): "A1",
}
# Five balance units on SNB. A wider plate would break the 1.2 um spacing of the ring's plates, so
# they grow in height, into the room below the bank row.
BALANCE = (1.12, 1.6)
UNIT = (1.0, 1.0)
UNITS = {  # kind: (top plate, bottom plate, (width, height))
    "A1": ("sn_x0", "vss", UNIT), "A2": ("sn_x1", "vss", UNIT), "A4": ("sn_x2", "vss", UNIT), "A8": ("sn_x3", "vss", UNIT),
    "F": ("snb", "vss", BALANCE), "H0": ("half_sn_x", "half_sn_y", UNIT), "H1": ("half_sn_y", "vss", UNIT),
    "D": ("vss", "vss", UNIT),
}
TOP_RING = {1: "H0", 7: "F", 8: "F", 9: "F", 10: "F", 11: "F"}  # array column: kind
HALF_SITES = {(1, 2): "H1"}  # the lower unit of the series pair, on its own bus in the gap to the ring

# The top plates are strapped on metal 4 to buses up the gaps between columns, one a gap except
# the gap on the axis, which holds a bus of each bank. A bus starts at its lowest strap, and a
# strap may only pass a place nearer its unit below the bus there.
LEFT_BUSES = {  # (gap, um from its centre): net, gap g between columns g and g + 1
    (1, 0): "sn_x2", (2, 0): "sn_x3",
    (3, 0): "sn_x1", (4, 0): "sn_x3", (5, 0): "sn_x2", (6, -0.5): "sn_x0",
}
BUSES = LEFT_BUSES | {(COLUMNS - 2 - gap, -place): MIRROR[net] for (gap, place), net in LEFT_BUSES.items()}
BUSES |= {(0, 0): "half_sn_y"}


def site_kind(i, j):
    if j == ROWS - 1 and i in TOP_RING:
        return TOP_RING[i]
    if (i, j) in HALF_SITES:
        return HALF_SITES[i, j]
    if i in (0, COLUMNS - 1) or j in (0, ROWS - 1):
        return "D"
    c, r = i - 1, j - 1
    return LEFT_HALF[c, r] if c < (COLUMNS - 2) / 2 else "D"


def stub_x(gap):
    return (site(gap, 0)[0] + site(gap + 1, 0)[0]) / 2


def site(i, j):
    return XA + i * PX + (AXIS_GAP if i >= COLUMNS / 2 else 0), YA + j * PY


def array():
    """Draw the units and their straps.

    Returns {(net, x): y of the lowest strap} of the buses and [(net, x, y)] of the top ring's risers."""
    straps, risers = {}, []
    for i in range(COLUMNS):
        for j in range(ROWS):
            kind = site_kind(i, j)
            top, bottom, (width, height) = UNITS[kind]
            x, y = site(i, j)
            half_width, half = width / 2, height / 2
            below = y - half - 0.26
            box(CAPM, x - half_width, y - half, x + half_width, y + half)
            plate = max(PLATE, half_width + 0.155)
            box(MET3, x - plate, y - half - (0.48 if kind == "D" or bottom != "vss" else 0.14), x + plate, y + max(PLATE, half + 0.155))
            via3(x, y)
            box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            if kind == "D":  # both plates on VSS
                via3(x, below)
                box(MET4, x - 0.165, below - 0.165, x + 0.165, y)
            elif bottom != "vss":  # the middle plate leaves by a via below the capacitor
                via3(x, below)
                places = [key for key, net in BUSES.items() if net == bottom and key[0] in (i - 1, i)]
                assert len(places) == 1, f"site {i}, {j}: no single bus of {bottom} beside it"
                straps.setdefault(places[0], []).append((i, x, below))
            # VSS plates joined up every column and along the ring rows, as wide as the plates: Magic
            # takes any other metal 3 edge within 1.34 um of a MIM for unrelated metal
            if bottom == "vss" and j < ROWS - 1 and UNITS[site_kind(i, j + 1)][1] == "vss":
                box(MET3, x - PLATE, y, x + PLATE, y + PY)
            if j in (0, ROWS - 1) and i < COLUMNS - 1 and bottom == "vss" and UNITS[site_kind(i + 1, j)][1] == "vss":
                reach = max(PLATE, half + 0.155, UNITS[site_kind(i + 1, j)][2][1] / 2 + 0.155)
                box(MET3, x, y - reach, site(i + 1, j)[0], y + reach)
            if top != "vss" and j == ROWS - 1:
                risers.append((top, x, y))
            elif top != "vss":
                places = [key for key, net in BUSES.items() if net == top and key[0] in (i - 1, i)]
                assert len(places) == 1, f"site {i}, {j}: no single bus of {top} beside it"
                straps.setdefault(places[0], []).append((i, x, y))
    buses = {}
    for (gap, place), units in straps.items():
        bus = (site(gap, 0)[0] + site(gap + 1, 0)[0]) / 2 + place
        for i, x, y in units:
            toward = 1 if i > gap else -1
            for other, others in straps.items():
                if other[0] == gap and (other[1] - place) * toward > 0:
                    assert min(u[2] for u in others) > y, f"site {i}: strap of {BUSES[gap, place]} crosses {BUSES[other]}"
            box(MET4, min(x, bus), y - 0.15, max(x, bus), y + 0.15)
        buses[BUSES[gap, place], bus] = min(y for _, _, y in units)
    # the reference's buses, mirrored from the bank's and left without straps
    buses |= {(MIRROR[net], 2 * X_AXIS - x): lowest for (net, x), lowest in list(buses.items()) if net.startswith("sn_x")}
    return buses, risers


# ROWS OF DEVICES
def bank_side(row):
    """The SN bank and its half unit, left of the axis."""
    # One finger a weight (two for weight 8) instead of one a unit: every finger is an instance
    # in the flat extracted netlist, and the whole macro holds 16 slices of them. Each series switch
    # is 0.84 um a unit and the ties are minimum.
    row.add(0, ["t2_buf", "t3_buf"], None, ["sn_x2", "vddp", "sn_x3"])
    row.add(6, ["t2n", "t3n", "t3n"], None, ["sn_x2", "sn", "sn_x3", "sn"], wp=3.36)
    row.add(14, ["t1n"], None, ["sn", "sn_x1"], wp=1.68)
    row.add(18, ["t1_buf", "t0_buf"], None, ["sn_x1", "vddp", "sn_x0"])
    row.add(24, ["t0n", "calh_buf"], None, ["sn_x0", "sn", "half_sn_x"], wp=0.84)
    row.add(30, ["calhn"], None, ["half_sn_x", "vddp"])


def mirrored(row, width, build, rail):
    """Build on a scratch row and add each item mirrored about column width / 2."""
    scratch = Row("scratch", 0, 0, row.wn, row.wp, [(0, width, "?")])
    build(scratch)
    for column, gates, n, p, wn, wp, l in scratch.items:
        end = column + 2 * len(gates)
        rename = (MIRROR | {"?": rail}).get
        row.add(width - end, [rename(g, g) for g in reversed(gates)],
                [rename(v, v) for v in reversed(n)] if n else None,
                [rename(v, v) for v in reversed(p)] if p else None, wn, wp, l)


def bank_row(y0):
    # PMOS only. They sit at the foot of a tall PMOS region, so the switched nodes come up from the
    # array on short buses and the gate tracks run above the devices.
    row = Row("bank", X_AXIS - 35 * PITCH, y0, 0.42, 7.6, [(-4, 70, "vddp")])
    bank_side(row)
    mirrored(row, 70, bank_side, "vddp")
    row.add(-4, ["calhn"], None, ["half_sn_y", "vddp"])  # resets the middle plate of the SN half unit, next to its bus
    return row


def latch_row(y0):
    row = Row("latch", X_AXIS - 21 * PITCH, y0, 3.0, 2.0, [(0, 54, "vddp")])

    def side(r):
        inverter(r, 0, "sn", "lo_sn", wn=0.84, wp=0.42)
        r.add(4, ["sae"] * 2, None, ["bl", "sn", "bl"], wp=2.0)
        r.add(10, ["kick_g"] * 2, None, ["sn", "sn", "sn"], wp=1.5)

    side(row)
    mirrored(row, 42, side, "vddp")
    # cross-coupled pairs in common centroid, ABBA for both
    # Each half is its own diffusion with the drains outside, so SN and SNB get the same junctions.
    # One shared diffusion left SN with both end drains and SNB with the shared middle one.
    row.add(16, ["snb", "sn"], ["sn", "tail", "snb"], ["sn", "vddp", "snb"], wn=3.0, wp=0.5, l=0.3)
    row.add(22, ["sn", "snb"], ["snb", "tail", "sn"], ["snb", "vddp", "sn"], wn=3.0, wp=0.5, l=0.3)
    row.add(44, ["tail_g"], ["tail", "vss"], None, wn=0.75)
    c = inverter(row, 48, "sae_b", "kick_n")
    inverter(row, c, "kick_n", "kick_g", wn=0.84, wp=1.68)
    return row


def bitline_row(y0):
    row = Row("bitline", X_AXIS - 11 * PITCH, y0, 2.0, 1.0, [(0, 22, "vddp")])
    row.add(0, ["wen", "dbw", "wlen", "wlen", "dw", "wen"], ["bl", "-", "-", "vss", "-", "-", "blb"], None, wn=2.0)
    row.add(14, ["pcb", "pcb"], None, ["bl", "vddp", "blb"], wp=1.0)
    row.add(20, ["eqb"], None, ["bl", "blb"], wp=0.6)
    return row


def logic_row(y0):
    # Gates that read LO_SN sit under the latch's LO_SN inverter and those that read LO_SNB under
    # its LO_SNB inverter, because the wiring of these nets sets the decision delay.
    row = Row("logic", X_AXIS - 41 * PITCH, y0, 0.84, 1.68, [(0, 82, "vddp")])
    c = inverter(row, 0, "qrst", "qrstb")
    c = inverter(row, c, "dqb", "dec")
    c = nand(row, c, ["dec_rstb", "dq"], "dqb")
    c = nand(row, c, ["dec_setb", "dqb"], "dq")
    c = nand(row, c, ["sae", "lo_sn"], "dec_rstb")
    c = nand(row, c, ["qen", "lo_sn"], "q_rstb")
    c = nand(row, c, ["q_rstb", "qx", "qrstb"], "qy", wn=0.63)
    c = inverter(row, c, "qy", "q", wn=0.84, wp=1.68)
    c = nand(row, c, ["q_setb", "qy"], "qx")
    c = nand(row, c, ["qen", "lo_snb", "qrstb"], "q_setb", wn=0.63)
    c = nand(row, c, ["sae", "lo_snb"], "dec_setb")
    c = inverter(row, c, "sae", "sae_b")
    c = inverter(row, c, "sae_b", "sae_d", l=0.35)
    c = nand(row, c, ["sae", "sae_d"], "tail_n")
    inverter(row, c, "tail_n", "tail_g")
    return row


def buffer_row(y0, name, prefix, inputs, extra):
    row = Row(name, X_AXIS - 26 * PITCH, y0, 1.68, 3.36, [(0, 52, "vddp")])
    c = 0
    for bit, given in enumerate(inputs):
        c = inverter(row, c, given, f"{prefix}{bit}n")
        c = inverter(row, c, f"{prefix}{bit}n", f"{prefix}{bit}_buf", wn=0.42 * min(2 ** bit, 4), wp=0.84 * min(2 ** bit, 4),
                     fingers=max(1, 2 ** bit // 4))
    for given, middle, out in extra:
        c = inverter(row, c, given, middle)
        c = inverter(row, c, middle, out)
    return row


# VERTICAL LINES ON METAL 3
# net, x, {row: "track" for its net's track, "top" or "bottom" for a rail}
SUPPLIES = [("vss", x, "bottom") for x in VSS_X] + [("vddp", x, "top") for x in VDDP_X]
# Bank gates from the buffers. They keep clear of the sense-node vias at 15.2 and 22.8, and the two
# sense nodes have lines of the same kind beside their runs, so both carry the same load.
CODE_LINES = {
    "buffers_t": {"t2_buf": 7.6, "t3_buf": 8.4, "t2n": 10.1, "t3n": 11.7, "t1n": 13.0, "t1_buf": 13.7,
                  "t0_buf": 14.4, "t0n": 16.0, "calhn": 22.0, "calh_buf": 24.4},
}
LINES = [
    ("sae", X_AXIS, {"latch": "track", "logic": "track"}),
    ("tail_g", 30.6, {"latch": "track", "logic": "track"}),
    ("sae_b", 32.2, {"latch": "track", "logic": "track"}),
    ("lo_sn", 14.05, {"latch": "track", "logic": "track"}),
    ("lo_snb", 28.5, {"latch": "track", "logic": "track"}),
    ("bl", 12.2, {"latch": "track", "bitline": "track"}),
    ("blb", 25.8, {"latch": "track", "bitline": "track"}),
    ("dbw", 17.3, {"bitline": "track", "buffers_t": "track"}),
    ("dw", 18.2, {"bitline": "track", "buffers_t": "track"}),
] + [(net, x, {"bank": "track", name: "track"}) for name, nets in CODE_LINES.items() for net, x in nets.items()]
SENSE_X = {"sn": X_AXIS - 3.8, "snb": X_AXIS + 3.8}  # metal 4, from the bank row up to the latch
PORTS = {
    "bitline": ["bl", "blb", "pcb", "eqb", "wen", "wlen"],
    "logic": ["sae", "qen", "qrst", "dec", "q"],
    "buffers_t": ["t0", "t1", "t2", "t3", "calh", "d"],
}
# The switched nodes and the sense nodes take the low tracks of the bank row, next to the pins,
# spread out to keep their coupling down. The gates take the tracks from 10 on.
BANK_TRACKS = {
    "sn_x0": 0, "sn": 1, "sn_x1": 2, "sn_x3": 4, "sn_x2": 6, "half_sn_x": 8,
}
BANK_TRACKS |= {MIRROR[net]: index for net, index in BANK_TRACKS.items()} | {"half_sn_y": 9}
# The SN half unit reaches its pair of units in the array on a long track, so the SNB half unit's track
# runs as far the other way to carry about as much. QEN fires in reads and not in calibration, so
# its track runs past BLB's line as it runs past BL's, and couples into both bitlines alike.
BALANCE_REACH = {"bank": [("half_snb_x", 2 * X_AXIS - 4.2)], "logic": [("qen", 25.6)]}
# The SN half unit's series pair hangs its middle plate's wiring on the unit, which makes the pair worth
# more than half a unit; a metal 4 stub on the SNB half unit's node, down the gap next to the ring,
# brings the difference back to about half of a weight-1 step.
BALANCE_STUBS = [("half_snb_x", 12, 3)]  # net, gap to the right of this array column, down to this site row

# The latch row's tracks are fixed, because a reassignment moved SAE's coupling off balance between
# the sense nodes once before. SAE runs between the two sense nodes, and each node's other neighbour
# is its own inverter's output.
LATCH_TRACKS = {"lo_sn": 0, "blb": 0, "tail_g": 0, "sn": 1, "sae": 2, "snb": 3, "bl": 4, "lo_snb": 4, "tail": 5, "kick_g": 6, "sae_b": 1, "kick_n": 2}
TRACKS = {
    "bank": (BANK_TRACKS, 10),
    "latch": (LATCH_TRACKS, 5),
    "bitline": ({"bl": 0, "wen": 1, "dbw": 2, "wlen": 3, "dw": 2, "blb": 2, "pcb": 1, "eqb": 1}, 0),
}


def build():
    buses, risers = array()
    y = site(0, ROWS - 1)[1] + BALANCE[1] / 2 + 1.4  # metal 3 not on a plate keeps 1.2 um from the MIM plates
    rows = {}
    for make in (bank_row,
                 lambda y0: buffer_row(y0, "buffers_t", "t", ["t0", "t1", "t2", "t3"], [("calh", "calhn", "calh_buf"), ("d", "dbw", "dw")]),
                 latch_row, logic_row, bitline_row):
        row = make(y)
        rows[row.name] = row
        y = row.ytop + ROW_GAP
    for row in rows.values():
        row.draw()
        row.rails(VSS_X[0] - 0.2, VSS_X[1] + 0.2)
    y_of = {}
    for name, row in rows.items():
        reached = [(net, x) for net, x, where in LINES if where.get(name) == "track"]
        reached += [(net, x) for net, x in SENSE_X.items() if name in ("bank", "latch")]
        reached += [(net, x) for net, x in buses if name == "bank"] + BALANCE_REACH.get(name, [])
        reached += [(net, x) for net, x, _ in risers if name == "bank"]
        reached += [(net, stub_x(gap)) for net, gap, _ in BALANCE_STUBS if name == "bank"]
        y_of[name] = tracks(row, *TRACKS.get(name, ({}, 0)), reached, PORTS.get(name, []))
    # metal 3 lines
    for net, x, where in LINES + [(net, x, {name: kind for name in rows}) for net, x, kind in SUPPLIES]:
        ys = []
        for name, kind in where.items():
            row = rows[name]
            if kind == "track":
                ys.append(y_of[name][net])
                via2(x, ys[-1])
            else:
                if kind == "bottom" or row.tops[0][2] == net:
                    ys.append(row.y0 if kind == "bottom" else row.ytop)
                    stack(x, ys[-1], 1, 3)
        box(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    # switched nodes up from the array, and sense nodes up to the latch, on metal 4
    bank, latch = rows["bank"], rows["latch"]
    for (net, x), lowest in buses.items():
        stack(x, y_of["bank"][net], 2, 4)
        box(MET4, x - 0.15, lowest - 0.15, x + 0.15, y_of["bank"][net])
    for net, x, y in risers:
        stack(x, y_of["bank"][net], 2, 4)
        box(MET4, x - 0.15, y, x + 0.15, y_of["bank"][net])
        # a riser next to its net's own sense-node line shares one landing with it
        for near in [x_line for line_net, x_line in SENSE_X.items() if line_net == net and abs(x_line - x) < 1.0]:
            y_track = y_of["bank"][net]
            box(MET3, min(x, near) - 0.25, y_track - 0.25, max(x, near) + 0.25, y_track + 0.25)
            box(MET4, min(x, near) - 0.165, y_track - 0.165, max(x, near) + 0.165, y_track + 0.165)
    for net, gap, lowest in BALANCE_STUBS:
        x = stub_x(gap)
        stack(x, y_of["bank"][net], 2, 4)
        box(MET4, x - 0.15, site(gap, lowest)[1], x + 0.15, y_of["bank"][net])
    for net, x in SENSE_X.items():
        stack(x, y_of["bank"][net], 2, 4)
        stack(x, y_of["latch"][net], 2, 4)
        box(MET4, x - 0.15, y_of["bank"][net] - 0.165, x + 0.15, y_of["latch"][net] + 0.165)
    # the array's VSS plates to the VSS rail of the bank row
    x_ring, y_ring = site(0, ROWS - 1)
    box(MET3, x_ring - 0.2, y_ring, x_ring + 0.2, bank.y0 + 0.2)
    stack(x_ring, bank.y0, 1, 3)
    label(MET1, "vss", VSS_X[0], latch.y0)
    label(MET1, "vddp", VDDP_X[0], latch.ytop)
    return rows


if __name__ == "__main__":
    build()
    target = pathlib.Path(__file__).resolve().parent.parent / "build" / "layout"
    target.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("kimtrimsram", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(target / "column_slice.gds")
