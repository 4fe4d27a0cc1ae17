import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (M1, M2, M3, M5, NWELL, POLY, PSD, TM1, Channels, Stub, Strip, contacts, nmos,  # noqa: E402
                  pcell, pmos, rect, stack, start, tapped, via1)
from trim_array import draw_trim_array, label_pins, trim_array_size  # noqa: E402

layout, core = start("core")

GAP = 0.8           # between devices in a row
TIE_LENGTH = 124.0
LABELLED = "vdd vss vbp vcp vbn x rtop m1d m2d vcn".split()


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


# channel heights from the nets that meet in them
mim_size = 50.0
mim_x = sum(item.width + GAP for item in rows[CASCODES]) + 6.0
order = "vss vdd vbn rtop m1d m2d fy nc vcn x vcp pa pb pc vbp".split()
channels = Channels(rows, order, added={0: {"rtop", "vss"}, CASCODES: {"x", "vss"}}, gap=GAP)

# trim string along the bottom edge, its lines t1 to t63 as ports there
_, y = trim_array_size()
pins = draw_trim_array(layout, core, (0, 0))
label_pins(layout, core, {name: pin for name, pin in pins.items() if name[1:].isdigit()})
string_top, rail = pins["top"][1], pins["vss"][1]
rect(M1, rail.left - 0.9, rail.bottom, rail.left + 0.3, rail.top)
channels.stubs[0] += [Stub("rtop", string_top.center().x, string_top.top - 0.2),
                      Stub("vss", rail.left - 0.8, rail.bottom)]

# rows bottom up
channels.place(y)
bases = channels.bases

# the MIM sits beside xmn1k, whose drain is its top plate, to keep x short
mim_y = bases[CASCODES] + 3.0
pcell("cmim", mim_x, mim_y, w=f"{mim_size:g}u", l=f"{mim_size:g}u")
rect(TM1, mim_x - 4.5, mim_y + 1.0, mim_x + 1.0, mim_y + 3.0)
stack(mim_x - 3.5, mim_y + 2.0, TM1)
rect(M5, mim_x + 2.0, mim_y - 2.5, mim_x + 4.0, mim_y)
stack(mim_x + 3.0, mim_y - 1.9, M5)
channels.stubs[CASCODES] += [Stub("x", mim_x - 3.5, mim_y + 2.0, layer=M3),
                             Stub("vss", mim_x + 3.0, mim_y - 1.9, layer=M3)]

# one n-well over both PMOS rows
# the deck grows nBuLay 1 um inside every n-well, so this one reaches past the ntap1 cells to merge with their own
right = max(channels.row_width(index) for index in PMOS_ROWS)
rect(NWELL, -1.5, bases[PMOS_ROWS[0]] - 1.2, right, channels.floors[-1] + 1.0)

channels.route(LABELLED)

layout.write(output)
