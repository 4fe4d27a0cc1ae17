import math

import klayout.db as db

# string, as in circuits/trim_array.spice
STEP = 0.017
RBASE = 1.75e6
RPERMICRON = 3238.0
RHEADS = 320.0
UNITS = 63
BASE_BARS = 20

# devices
BAR_WIDTH = 0.5
SWITCH_WIDTH = 1.5
SWITCH_LENGTH = 0.13
LOWER_ROW_UNITS = 42

# placement, um
GRID = 0.005
PITCH = 2.4
SWITCH_X = 0.95
SWITCH_Y = 0.55
ROW_GAP = 2.6
FRAME_LEFT = -0.6
FRAME_WIDTH = 0.3
PIN_BOTTOM = -2.6
PIN_TOP = -1.85
RAIL_BOTTOM = -1.43
RAIL_TOP = -1.17
TOP_STUB = 0.4

METAL1 = db.LayerInfo(8, 0)
METAL2 = db.LayerInfo(10, 0)
METAL3 = db.LayerInfo(30, 0)
VIA1 = db.LayerInfo(19, 0)
VIA2 = db.LayerInfo(29, 0)
CONT = db.LayerInfo(6, 0)
GATPOLY = db.LayerInfo(5, 0)
LABEL_DATATYPE = 25


def snap(value):
    return round(value / GRID) * GRID


# lengths are rounded to the 5 nm grid, at most 0.03% off the schematic's l
def unit_length(k):
    return snap((STEP * RBASE * (1 + STEP) ** (UNITS - k) - RHEADS) / RPERMICRON)


def base_length():
    return snap((RBASE / BASE_BARS - RHEADS) / RPERMICRON)


def _rows():
    lower = [(unit_length(k), f"t{k}") for k in range(1, LOWER_ROW_UNITS + 1)]
    upper = [(unit_length(k), f"t{k}") for k in range(LOWER_ROW_UNITS + 1, UNITS + 1)]
    upper += [(base_length(), None)] * BASE_BARS
    return lower, upper


def _frame():
    lower, upper = _rows()
    columns = max(len(lower), len(upper)) + 2
    right = (columns - 1) * PITCH + BAR_WIDTH - FRAME_LEFT
    upper_y = math.ceil((max(length for length, _ in lower) + ROW_GAP) * 10) / 10
    top = upper_y + max(length for length, _ in upper) + 0.41 + TOP_STUB
    return columns, right, upper_y, top


def trim_array_size():
    """Width and height of the trim string in um."""
    _, right, _, top = _frame()
    return right - FRAME_LEFT, top - PIN_BOTTOM


class _Pen:
    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        self.cell.shapes(self.layout.layer(layer)).insert(shape)
        return shape

    def device(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        place = self.trans * db.DCplxTrans(x, y)
        self.cell.insert(db.DCellInstArray(self.pcells[key], place))

    def shifted(self, trans):
        pen = _Pen(self.layout, self.cell, self.trans * trans)
        pen.pcells = self.pcells
        return pen


def _via1(pen, x, y):
    pen.box(VIA1, x, y, x + 0.19, y + 0.19)


def _via2(pen, x, y):
    pen.box(VIA2, x, y, x + 0.19, y + 0.19)


def _draw_row(pen, bars, entry, right_edge, gate_exit):
    """Draw one row in its own frame, the first bar running up, and return its gate and exit boxes."""
    ends = {}
    count = len(bars)

    # bars and end dummies at one pitch
    # every bar is one straight rhigh segment of BAR_WIDTH, so its drawn l is the schematic's l
    # the dummies repeat their neighbour's length and both their heads go to vss, so LVS drops them
    lengths = [bars[0][0]] + [length for length, _ in bars] + [bars[-1][0]]
    for column, length in enumerate(lengths):
        pen.device("rhigh", {"w": f"{BAR_WIDTH:.3f}u", "l": f"{length:.3f}u", "b": "0"},
                   column * PITCH, 0)

    def head(column, top):
        x = column * PITCH
        y = lengths[column] + 0.15 if top else -0.41
        return x + 0.02, y, x + 0.48, y + 0.26

    # ptap rail under the heads
    # the MOS PCells bring no substrate tie, so the switches' bulk comes from this rail
    rail_x1, rail_x2 = FRAME_LEFT, right_edge
    pen.device("ptap1", {"w": f"{rail_x2 - rail_x1 - 0.1:.3f}u", "l": "0.5u"}, rail_x1 + 0.05, -1.55)
    pen.box(METAL1, rail_x1, RAIL_BOTTOM, rail_x2, RAIL_TOP)

    # dummies tied to vss at both heads
    for column, outer in ((0, rail_x1), (count + 1, rail_x2)):
        x1, _, x2, _ = head(column, False)
        pen.box(METAL1, x1, RAIL_BOTTOM, x2, -0.15)
        x1, y1, x2, y2 = head(column, True)
        pen.box(METAL1, min(x1, outer), y1, max(x2, outer), y2)

    # row entry
    x1, y1, x2, y2 = head(1, False)
    if entry == "vss":
        pen.box(METAL1, x1, RAIL_BOTTOM, x2, y2)
    else:
        pen.box(METAL1, PITCH - 0.3, y1, x2, y2)
        _via1(pen, PITCH - 0.245, -0.375)

    for column in range(1, count + 1):
        x = column * PITCH
        gate = bars[column - 1][1]
        output_on_top = column % 2 == 1
        joined = column < count

        # joins between bars, alternately at the bottom and the top
        if joined and not output_on_top:
            pen.box(METAL1, x + 0.02, -0.41, x + PITCH + 0.48, -0.15)
        rise = x + SWITCH_X + 0.58
        if joined and output_on_top:
            here, there = head(column, True), head(column + 1, True)
            pen.box(METAL1, here[0], here[1], rise + 0.16, here[3])
            pen.box(METAL1, rise, there[1], there[2], there[3])
            pen.box(METAL1, rise, min(here[1], there[1]), rise + 0.16, max(here[3], there[3]))

        # row exit
        if column == count:
            if output_on_top:
                x1, y1, x2, y2 = head(column, True)
                ends["exit"] = pen.box(METAL1, x1, y1, x2, y2 + TOP_STUB)
            else:
                x1, y1, x2, y2 = head(column, False)
                ends["exit"] = pen.box(METAL1, x1, y1, x + 0.8, y2)
                _via1(pen, x + 0.555, -0.375)

        if gate is None:
            continue

        # bypass switch beside its own unit, in the gap to the bar's right
        # source to the unit's lower head, drain up to its upper head
        sx, sy = x + SWITCH_X, SWITCH_Y
        pen.device("nmos", {"w": f"{SWITCH_WIDTH}u", "l": f"{SWITCH_LENGTH}u", "ng": "1"}, sx, sy)
        x1, y1, _, y2 = head(column, False)
        pen.box(METAL1, x1, y1, sx + 0.23, y2)
        pen.box(METAL1, sx + 0.07, y1, sx + 0.23, sy + 0.1)
        x1, y1, _, y2 = head(column, True)
        pen.box(METAL1, x1, y1, sx + 0.74, y2)
        pen.box(METAL1, sx + 0.58, sy + 0.1, sx + 0.74, y2)

        # gate contact under the channel, out on Metal2
        pen.box(GATPOLY, sx + 0.34, 0.03, sx + 0.47, sy)
        pen.box(GATPOLY, sx + 0.39, 0.03, sx + 0.69, 0.33)
        pen.box(CONT, sx + 0.46, 0.10, sx + 0.62, 0.26)
        pen.box(METAL1, sx + 0.41, 0.035, sx + 0.73, 0.325)
        _via1(pen, sx + 0.47, 0.085)
        if gate_exit == "down":
            pen.box(METAL2, sx + 0.465, PIN_TOP - 0.29, sx + 0.665, 0.325)
            _via2(pen, sx + 0.47, PIN_TOP - 0.24)
            ends[gate] = pen.box(METAL3, sx + 0.465, PIN_BOTTOM, sx + 0.665, PIN_TOP)
        else:
            pen.box(METAL2, sx + 0.465, 0.035, x + PITCH - 0.2, 0.325)
            _via2(pen, x + PITCH - 0.445, 0.085)
            ends[gate] = pen.box(METAL3, x + PITCH - 0.45, 0.085, x + PITCH - 0.25, 0.325)

    return ends


def draw_trim_array(layout, cell, origin=(0, 0)):
    """Draw the trim string into cell with its lower left at origin (um).

    Returns {port: (layer, box)} for top, vss and t1 to t63, with box a DBox in cell's
    coordinates and layer the LayerInfo of the metal it is on (label on datatype 25).
    The layout's technology must be sg13g2.
    """
    columns, right, upper_y, top = _frame()
    lower, upper = _rows()
    if isinstance(origin, db.DPoint):
        origin = origin.x, origin.y
    ox, oy = origin
    pen = _Pen(layout, cell, db.DCplxTrans(ox - FRAME_LEFT, oy - PIN_BOTTOM))

    # lower row runs left to right from vss, upper row is mirrored and runs back
    lower_ends = _draw_row(pen, lower, "vss", right, "down")
    mirror_x = (columns - 1) * PITCH + BAR_WIDTH
    upper_pen = pen.shifted(db.DCplxTrans(1, 180, True, mirror_x, upper_y))
    upper_ends = _draw_row(upper_pen, upper, "via", mirror_x - FRAME_LEFT, "jog")

    # vss frame joining both rails and the dummies
    pen.box(METAL1, FRAME_LEFT, RAIL_BOTTOM, FRAME_LEFT + FRAME_WIDTH, top - TOP_STUB)
    pen.box(METAL1, right - FRAME_WIDTH, RAIL_BOTTOM, right, top - TOP_STUB)

    # riser from the lower row's exit to the upper row's entry
    x = len(lower) * PITCH + 0.55
    pen.box(METAL2, x, -0.425, x + 0.2, upper_y - 0.135)

    pins = {"vss": (METAL1, db.DBox(FRAME_LEFT, RAIL_BOTTOM, right, RAIL_TOP).transformed(pen.trans)),
            "top": (METAL1, upper_ends["exit"])}
    for k in range(1, UNITS + 1):
        name = f"t{k}"
        if name in lower_ends:
            pins[name] = (METAL3, lower_ends[name])
            continue

        # upper row gates run down to the bottom edge on Metal3, over the lower row
        via = upper_ends[name]
        cell.shapes(layout.layer(METAL3)).insert(db.DBox(via.left, oy, via.right, via.top))
        pins[name] = (METAL3, db.DBox(via.left, oy, via.right, oy + PIN_TOP - PIN_BOTTOM))
    return pins


def label_pins(layout, cell, pins):
    """Put each pin's name as text on the label layer of its metal."""
    for name, (layer, box) in pins.items():
        label = layout.layer(db.LayerInfo(layer.layer, LABEL_DATATYPE))
        cell.shapes(label).insert(db.DText(name, db.DTrans(box.center() - db.DPoint())))


if __name__ == "__main__":
    standalone = db.Layout()
    standalone.technology_name = "sg13g2"
    block = standalone.create_cell("trim_array")
    label_pins(standalone, block, draw_trim_array(standalone, block))
    standalone.write(output)
