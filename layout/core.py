import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim_array import draw_trim_array, label_pins, trim_array_size  # noqa: E402

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("core")

POLY, CONT, NWELL, PSD = (layout.layer(n, 0) for n in (5, 6, 31, 14))
M1, M2, M3, M4, M5, TM1 = (layout.layer(n, 0) for n in (8, 10, 30, 50, 67, 126))
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (layout.layer(n, 0) for n in (19, 29, 49, 66, 125))
M3_LABEL = layout.layer(30, 25)

GAP = 0.8           # between devices in a row
PITCH = 0.9         # routing tracks
MARGIN = 0.7        # channel edge to the nearest track
CLEAR = 0.7         # between stubs in one channel
TIE_LENGTH = 124.0
LABELLED = "vdd vss vbp vcp vbn x rtop m1d m2d vcn".split()


def rect(layer, x1, y1, x2, y2):
    core.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def via1(x, y):
    square(M1, x, y, 0.2)
    square(VIA1, x, y, 0.095)
    square(M2, x, y, 0.2)


def via2(x, y):
    square(M2, x, y, 0.2)
    square(VIA2, x, y, 0.095)
    square(M3, x, y, 0.2)


# metal3 up to metal5, or on to topmetal1
def stack(x, y, top):
    square(M3, x, y, 0.3)
    square(VIA3, x, y, 0.095)
    square(M4, x, y, 0.3)
    square(VIA4, x, y, 0.095)
    square(M5, x, y, 0.8 if top == TM1 else 0.3)
    if top == TM1:
        square(TOPVIA1, x, y, 0.21)


def contacts(left, right, y):
    count = int((right - left - 0.16) / 0.36) + 1
    start = (left + right) / 2 - (count - 1) * 0.18
    for i in range(count):
        square(CONT, start + i * 0.36, y, 0.08)
    rect(M1, start - 0.13, y - 0.13, start + (count - 1) * 0.36 + 0.13, y + 0.13)


# a vertical wire from a terminal at (x, y) to its net's track in the channel below, or above if up
class Stub:
    def __init__(self, net, x, y, up=False, layer=M1, slide=0.0):
        self.net, self.x, self.y, self.up, self.layer, self.slide = net, x, y, up, layer, slide


# a MOS PCell with a contacted poly bar across the top of its gates
class Mos:
    def __init__(self, model, w, l, drain, gate, source, fingers=1):
        self.model, self.w, self.l, self.fingers = model, w, l, fingers
        self.finger_width = w / fingers
        self.pitch = l + 0.38
        self.width = fingers * self.pitch + 0.3
        self.height = self.finger_width + 0.7
        self.stubs = [Stub(source if i % 2 else drain, i * self.pitch + 0.15, 0.2) for i in range(fingers + 1)]
        bar = (0.84, self.width - 0.84)
        self.stubs.append(Stub(gate, sum(bar) / 2, self.finger_width + 0.38, up=True, slide=(bar[1] - bar[0]) / 2))

    def draw(self, x, y):
        pcell(self.model, x, y, w=f"{self.w:g}u", l=f"{self.l:g}u", ng=str(self.fingers))
        top = y + self.finger_width
        rect(POLY, x + 0.34, top + 0.1, x + self.width - 0.34, top + 0.7)
        contacts(x + 0.5, x + self.width - 0.5, top + 0.38)
        if self.model == "pmos":
            rect(PSD, x - 0.18, y - 0.3, x + self.width + 0.18, top + 0.9)


class Tap:
    def __init__(self, kind, net, height):
        self.kind, self.height = kind, max(height, 1.0)
        self.width = 1.0 if kind == "ntap1" else 0.78
        self.stubs = [Stub(net, self.width / 2, 0.4)]

    def draw(self, x, y):
        pcell(self.kind, x, y, w=f"{self.width:g}u", l=f"{self.height:g}u")


class Strip:
    def __init__(self, kind, net, length):
        self.kind, self.length = kind, length
        self.height = 1.0 if kind == "ntap1" else 0.78
        self.width = length
        self.stubs = [Stub(net, length / 2, self.height / 2)]

    def draw(self, x, y):
        pcell(self.kind, x + self.length, y, rotation=90, w=f"{self.height:g}u", l=f"{self.length:g}u")


# pmos mirror: xmp3 (pb) and xmp4 (pa) split into 2 um fingers around xmp5 (pc), in the order
# dummy, pb, pa, pc, pa, pb, dummy, so that all three share one centroid; the five live fingers
# share one poly sheet and the dummies keep the etch alike at both ends
class Mirror:
    order = ["vdd", "pb", "pa", "pc", "pa", "pb", "vdd"]
    columns = ["pb", "pa", "pc", "vbp"]

    def __init__(self):
        self.fingers = [2.5 + i * 3.0 for i in range(len(self.order))]
        self.gaps = [y + 2.5 for y in self.fingers[1:-2]]
        self.column = {net: 41.5 + i * 0.9 for i, net in enumerate(self.columns)}
        self.width = max(self.column.values()) + 0.3
        self.height = self.fingers[-1] + 2.0 + 2.5
        top = {net: max(y + 1.0 for y, name in zip(self.fingers, self.order) if name == net)
               for net in self.columns[:3]}
        top["vbp"] = self.gaps[-1]
        self.stubs = [Stub("vdd", 20.0, 0.5)] + [Stub(net, self.column[net], top[net]) for net in self.columns]

    def draw(self, x, y):
        length = 40.68
        for y_strip in (y, y + self.height - 1.0):
            pcell("ntap1", x + length, y_strip, rotation=90, w="1u", l=f"{length:g}u")
        rect(M1, x + 0.07, y + 0.3, x + 0.23, y + self.height - 0.3)
        for finger, net in zip(self.fingers, self.order):
            pcell("pmos", x, y + finger, w="2u", l="40u")
            if net != "vdd":
                via1(x + 40.53, y + finger + 1.0)
                rect(M2, x + 40.53, y + finger + 0.8, x + self.column[net], y + finger + 1.2)
                via1(x + self.column[net], y + finger + 1.0)
        rect(PSD, x - 0.18, y + self.fingers[0] - 1.0, x + length + 0.18, y + self.fingers[-1] + 3.0)

        # dummies tied to vdd
        for edge, side in ((self.fingers[0], -1), (self.fingers[-1] + 2.0, 1)):
            rect(POLY, x + 0.34, y + edge, x + 40.34, y + edge + side * 0.9)
            contacts(x + 0.5, x + 40.2, y + edge + side * 0.55)
            rect(M1, x + 0.07, y + edge + side * 0.68, x + 40.61, y + edge + side * 0.42)
            rect(M1, x + 40.45, y + edge, x + 40.61, y + edge + side * 0.68)

        # gate sheet, contacted in every gap
        rect(POLY, x + 0.34, y + self.fingers[1], x + 40.34, y + self.fingers[-2] + 2.0)
        for gap in self.gaps:
            contacts(x + 0.5, x + 40.2, y + gap)
            via1(x + 39.9, y + gap)
            rect(M2, x + 39.9, y + gap - 0.2, x + self.column["vbp"], y + gap + 0.2)
            via1(x + self.column["vbp"], y + gap)


def nmos(w, l, drain, gate, source, fingers=1):
    return Mos("nmos", w, l, drain, gate, source, fingers)


def pmos(w, l, drain, gate, source, fingers=1):
    return Mos("pmos", w, l, drain, gate, source, fingers)


# taps between devices and at both ends, for the latch-up rules
def tapped(kind, devices):
    net, height = ("vdd" if kind == "ntap1" else "vss"), max(device.finger_width for device in devices)
    items = [Tap(kind, net, height)]
    for device in devices:
        items += [device, Tap(kind, net, height)]
    return items


# m1 and m2 as nine 8/20 units in a 3 x 3 common centroid, m1 in the centre,
# inside a ring of dummy units with gate, drain and source on vss
def unit(row, column):
    if (row, column) == (2, 2):
        return nmos(8, 20, "m1d", "vbn", "vss")
    if 1 <= row <= 3 and 1 <= column <= 3:
        return nmos(8, 20, "m2d", "vbn", "rtop")
    return nmos(8, 20, "vss", "vss", "vss")


rows = [
    [Strip("ptap1", "vss", TIE_LENGTH)],
    tapped("ptap1", [nmos(0.3, 60, "vdd", "x", "fy"), nmos(0.3, 60, "fy", "fy", "vbn")]),
    [Strip("ptap1", "vss", TIE_LENGTH)],
    tapped("ptap1", [nmos(0.5, 80, "nc", "nc", "vss"), nmos(4, 20, "vbn", "vbn", "vss"),
                     nmos(2, 10, "vcp", "vbn", "vss")]),
    *[tapped("ptap1", [unit(row, column) for column in range(5)]) for row in range(5)],
    tapped("ptap1", [nmos(1, 4, "vcn", "vcn", "nc"), nmos(16, 4, "vbp", "vcn", "m2d", fingers=8),
                     nmos(2, 4, "x", "vcn", "m1d")]),
    tapped("ntap1", [pmos(0.5, 40, "vcp", "vcp", "vdd"), pmos(4, 2, "vcn", "vcp", "pc"),
                     pmos(8, 2, "vbp", "vcp", "pb"), pmos(8, 2, "x", "vcp", "pa")]),
    [Mirror()],
]
CASCODES, PMOS_ROWS = len(rows) - 3, (len(rows) - 2, len(rows) - 1)


def placed(stub, x, y):
    return Stub(stub.net, x + stub.x, y + stub.y, stub.up, stub.layer, stub.slide)


# gate stubs slide along their bars to clear the fixed ones
def spread(stubs):
    fixed = [stub for stub in stubs if not stub.slide]
    for stub in sorted((stub for stub in stubs if stub.slide), key=lambda stub: stub.slide):
        offsets = [sign * step * 0.1 for step in range(int(stub.slide * 10) + 1) for sign in (1, -1)]
        stub.x += next(offset for offset in offsets
                       if all(abs(stub.x + offset - other.x) >= CLEAR for other in fixed))
        fixed.append(stub)
    for first, second in zip(sorted(fixed, key=lambda stub: stub.x), sorted(fixed, key=lambda stub: stub.x)[1:]):
        assert second.x - first.x >= CLEAR or first.layer != second.layer, (first.net, second.net, first.x)


# channel heights from the nets that meet in them
mim_size = 50.0
mim_x = sum(item.width + GAP for item in rows[CASCODES]) + 6.0
added = {0: {"rtop", "vss"}, CASCODES: {"x", "vss"}}
channels = [[] for _ in range(len(rows) + 1)]
order = "vss vdd vbn rtop m1d m2d fy nc vcn x vcp pa pb pc vbp".split()
nets = [set(added.get(index, ())) for index in range(len(channels))]
for index, row in enumerate(rows):
    for item in row:
        for stub in item.stubs:
            nets[index + stub.up].add(stub.net)
nets = [sorted(found, key=order.index) for found in nets]
heights = [2 * MARGIN + (len(found) - 1) * PITCH + 0.4 if found else 1.5 for found in nets]

# trim string along the bottom edge, its lines t1 to t63 as ports there
_, y = trim_array_size()
pins = draw_trim_array(layout, core, (0, 0))
label_pins(layout, core, {name: pin for name, pin in pins.items() if name[1:].isdigit()})
string_top, rail = pins["top"][1], pins["vss"][1]
rect(M1, rail.left - 0.9, rail.bottom, rail.left + 0.3, rail.top)
channels[0] += [Stub("rtop", string_top.center().x, string_top.top - 0.2),
                Stub("vss", rail.left - 0.8, rail.bottom)]

# rows bottom up
floors, bases = [], []
for index, row in enumerate(rows):
    floors.append(y)
    y += heights[index]
    bases.append(y)
    x = 0.0
    for item in row:
        item.draw(x, y)
        channels[index].extend(placed(stub, x, y) for stub in item.stubs if not stub.up)
        channels[index + 1].extend(placed(stub, x, y) for stub in item.stubs if stub.up)
        x += item.width + GAP
    y += max(item.height for item in row)
floors.append(y)

# the MIM sits beside xmn1k, whose drain is its top plate, to keep x short
mim_y = bases[CASCODES] + 3.0
pcell("cmim", mim_x, mim_y, w=f"{mim_size:g}u", l=f"{mim_size:g}u")
rect(TM1, mim_x - 4.5, mim_y + 1.0, mim_x + 1.0, mim_y + 3.0)
stack(mim_x - 3.5, mim_y + 2.0, TM1)
rect(M5, mim_x + 2.0, mim_y - 2.5, mim_x + 4.0, mim_y)
stack(mim_x + 3.0, mim_y - 1.9, M5)
channels[CASCODES] += [Stub("x", mim_x - 3.5, mim_y + 2.0, layer=M3),
                       Stub("vss", mim_x + 3.0, mim_y - 1.9, layer=M3)]

# one n-well over both PMOS rows
# the deck grows nBuLay 1 um inside every n-well, so this one reaches past the ntap1 cells to merge with their own
right = max(sum(item.width + GAP for item in rows[index]) for index in PMOS_ROWS)
rect(NWELL, -1.5, bases[PMOS_ROWS[0]] - 1.2, right, floors[-1] + 1.0)

# tracks, stubs and trunks
tracks = {}
for index, found in enumerate(nets):
    for position, net in enumerate(found):
        tracks.setdefault(net, []).append(floors[index] + MARGIN + 0.2 + position * PITCH)
trunks = {net: -1.5 - i * 1.0 for i, net in enumerate(net for net in order if len(tracks.get(net, ())) > 1)}
for index, stubs in enumerate(channels):
    spread(stubs)
    for position, net in enumerate(nets[index]):
        track = floors[index] + MARGIN + 0.2 + position * PITCH
        xs = [stub.x for stub in stubs if stub.net == net] + ([trunks[net]] if net in trunks else [])
        rect(M2, min(xs) - 0.2, track - 0.2, max(xs) + 0.2, track + 0.2)
        if net in trunks:
            via2(trunks[net], track)
        for stub in (stub for stub in stubs if stub.net == net):
            if stub.layer == M1:
                rect(M1, stub.x - 0.1, stub.y, stub.x + 0.1, track)
                via1(stub.x, track)
            else:
                rect(M3, stub.x - 0.2, stub.y, stub.x + 0.2, track)
                via2(stub.x, track)
for net, x in trunks.items():
    ys = tracks[net]
    rect(M3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    if net in LABELLED:
        core.shapes(M3_LABEL).insert(pya.DText(net, x, (min(ys) + max(ys)) / 2))

layout.write(output)
