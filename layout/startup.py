import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import M3, M5, NWELL, TM1, Channels, Stub, Strip, pcell, pmos, rect, stack, start, tapped  # noqa: E402

layout, startup = start("startup")

MIM_SIZE = 15.0
order = "vss vdd x kickb vbp".split()

rows = [
    [Strip("ptap1", "vss", 20.0)],
    tapped("ntap1", [pmos(0.3, 40, "x", "kickb", "vdd")]),
    tapped("ntap1", [pmos(0.5, 10, "kickb", "vbp", "vdd"), pmos(0.5, 10, "vss", "kickb", "vbp")]),
]
# x also gets a track in the top channel, and so a labelled trunk at the left edge like the other ports
channels = Channels(rows, order, added={0: {"vss"}, 3: {"kickb", "x"}})

# rows bottom up
channels.place(0.0)
bases = channels.bases
right = channels.row_width(1)

# the kick capacitor sits over the xmix row, its plates reached from the left
mim_x, mim_y = right - MIM_SIZE, channels.floors[0] + 0.6
pcell("cmim", mim_x, mim_y, w=f"{MIM_SIZE:g}u", l=f"{MIM_SIZE:g}u")
top_plate = (mim_x - 2.0, channels.track(3, channels.nets[3].index("kickb")))
rect(TM1, top_plate[0] - 1.0, top_plate[1] - 1.0, mim_x + 1.0, top_plate[1] + 1.0)
stack(*top_plate, TM1)
bottom_plate = (mim_x - 2.0, channels.track(0, 0))
rect(M5, bottom_plate[0] - 0.3, bottom_plate[1] - 0.3, mim_x, bottom_plate[1] + 0.3)
stack(*bottom_plate, M5)
channels.stubs[0].append(Stub("vss", *bottom_plate, layer=M3))
channels.stubs[3].append(Stub("kickb", *top_plate, layer=M3))

# one n-well over both PMOS rows
rect(NWELL, -1.5, bases[1] - 1.2, right, channels.floors[-1] + 1.0)

channels.route(order)

layout.write(output)
