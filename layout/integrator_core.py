# ----------------------------------------------------------------------------
# integrator_core.py
# Layout of the integrator core
# ----------------------------------------------------------------------------

# Run with 'make layout', or with klayout -zz -r and KLAYOUT_PATH at the kit's
# klayout folder. GDS sets the output file.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tie_reach import farthest  # noqa: E402

try:
    import pya
except ImportError:
    import klayout.db as pya


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def kit_library():
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        # Plain Python runs none of the kit's autorun macros, so the PCell
        # library is registered by importing it.
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
        import sg13g2_pycell_lib  # noqa: F401
        library = pya.Library.library_by_name("SG13_dev")
    return library


LAYERS = {
    "Activ":       1,
    "GatPoly":     5,
    "Cont":        6,
    "Metal1":      8,
    "Metal2":     10,
    "pSD":        14,
    "Via1":       19,
    "Via2":       29,
    "Metal3":     30,
    "NWell":      31,
    "ThickGateOx": 44,
    "Metal4":     50,
    "Metal5":     67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
LABEL_PURPOSE = 25


# ----------------------------------------------------------------------------
# Capacitor array (um)
# ----------------------------------------------------------------------------

CC_UNITS      = 8
UNIT          = 18.2
UNIT_SIZE     = "18.2u"
PITCH         = 20.5      # Metal5 plates 1.1 apart, over the 0.6 of M5.f
ROWS          = 6

# columns: ring, bank (4), separator, Ct, Cc (2), ring
BANK_COLUMN   = 1
CT_COLUMN     = 6
CC_COLUMN     = 7

# Track offsets from a unit's left MIM edge. Top plates are wired on
# TopMetal2 over the array and bottom plates on Metal4 under it. The two sets
# are interleaved, because a top-plate wire over a bottom-plate wire of the
# same group outside the array would add to its feedback capacitor.
TOP_TRACK     = [1.6, 6.4, 11.2, 16.0]
BOTTOM_TRACK  = [4.0, 8.8, 13.6, 18.0]
TOP_WIDTH     = 2.0
BOTTOM_WIDTH  = 1.0

# Bottom-plate buses lie next to the array and top-plate buses below them,
# so that no top-plate bus runs over a bottom-plate bus.
BOTTOM_BUSES  = ["tp", "o", "ob", "oc", "od"]
BOTTOM_BUS_Y  = -2.5
BOTTOM_PITCH  = 2.0
BOTTOM_BUS_W  = 1.0
TOP_BUSES     = ["fb", "db", "dc", "dd", "amp_in", "det"]
TOP_BUS_Y     = BOTTOM_BUS_Y - len(BOTTOM_BUSES) * BOTTOM_PITCH - 2.0
TOP_PITCH     = 3.8
TOP_BUS_W     = 2.0
SUPPLY_BUS_W  = 3.0

# Bank groups as (top plate, bottom plate). The top plate faces fb and the
# bottom plate, with its substrate load, faces o.
GROUPS = {
    "A": ("fb", "o"),
    "B": ("db", "ob"),
    "C": ("dc", "oc"),
    "D": ("dd", "od"),
}

# 4 x 4 bank, top row first. Each group is point-symmetric about the centre,
# and A+B, A+B+C and the whole bank have the array's second moments, so
# linear and quadratic gradients cancel in the range ratios. A alone cancels
# linear gradients only, which is all that two units allow.
BANK = [
    "DCBD",
    "ADDC",
    "CDDA",
    "DBCD",
]

CT_SITE       = ("det", "tp")
CC_SITE       = ("amp_in", "fb")

PORTS         = ("det o vref amp_in az rst tp_hi tp_lo en_b en_b_n en_c en_c_n en_d en_d_n "
                 "dsw short pre vcn vcp vbp vdda vss").split()

# Labels go on the ports and on the inner nets of the core's own level only,
# because the bank's and the amplifier's nets take their subcircuit's prefix.
LABELLED      = set(PORTS) | {"fb", "tp", "az_d", "rst_g", "dsw_r", "dsw_a", "dsw_b",
                              "dsw_g", "short_g", "tp_hi_g"}


# ----------------------------------------------------------------------------
# Transistor row (um)
# ----------------------------------------------------------------------------

# Every MOS, resistor and tap stands in one row under the buses, with its top
# level with the resistor ends, so that pins rise only a short way to the
# channel. Each pin rises on its own Metal2 line to its bus, or to a Metal3
# track of the channel between row and buses, so wires cross only on other
# layers. A MOS puts its gate riser left of its first finger and its source
# and drain risers in finger order, so the order below sets which risers are
# neighbours, and a tap's vss riser is the usual shield between two of them.
# MOS: name, type, "drain gate source", w, l, gates, rows. A device of
# several rows is stacked with its source and drain fingers in line, so one
# riser serves a finger of every row. Resistor: name, "r", "a b", length.
# Tap: kind, net, height. "at" sets the left edge of the next entry.

ROW = [
    # Bank switches at the left end. The three fb switches come first, each
    # between taps, so that no en_* or o riser runs next to an fb riser.
    ("at", -1.0),
    ("ptap", "vss"),
    ("Mbd",  "n", "fb en_b db",      1.0, 0.45),
    ("ptap", "vss"),
    ("Mcd",  "n", "fb en_c dc",      2.0, 0.45),
    ("ptap", "vss"),
    ("Mdd",  "n", "fb en_d dd",      4.0, 0.45),
    # tall enough to keep Mdn's far corner within 20 um of a tie (LU.b)
    ("ptap", "vss", 8.0),
    ("Mbpd", "n", "db en_b_n vref",  1.0, 0.45),
    ("Mcpd", "n", "dc en_c_n vref",  1.0, 0.45),
    ("Mdpd", "n", "dd en_d_n vref",  1.0, 0.45),
    ("Mbpo", "n", "ob en_b_n vref",  1.0, 0.45),
    ("Mcpo", "n", "oc en_c_n vref",  1.0, 0.45),
    ("Mdpo", "n", "od en_d_n vref",  1.0, 0.45),
    ("Mbn",  "n", "ob en_b o",       2.0, 0.45),
    ("Mcn",  "n", "oc en_c o",       4.0, 0.45),
    ("Mdn",  "n", "od en_d o",       8.0, 0.45),

    # The three PMOS halves share one well.
    ("ntap", "vdda"),
    ("Mbp",  "p", "ob en_b_n o",     4.0, 0.40),
    ("Mcp",  "p", "oc en_c_n o",     8.0, 0.40),
    ("Mdp",  "p", "od en_d_n o",    16.0, 0.40),
    ("ntap", "vdda"),

    # Short and recharge of fb. Msh's fb finger is strapped to Mpre's
    # instead of rising beside its o finger.
    ("Rs",   "r", "short short_g",  100.0),
    ("Msc",  "n", "vss short_g vss", 4.0, 4.0),
    ("Msh",  "n", "fb short_g o",   10.0, 0.45),
    ("ptap", "vss"),
    ("Mpre", "n", "fb pre vref",     1.0, 4.0),
    ("ptap", "vss"),

    # dsw delay, its MOS capacitor and the two inverters
    ("Rd1",  "r", "dsw dsw_r",      100.0),
    ("ptap", "vss"),
    ("Mdc",  "n", "vss dsw_r vss",  10.0, 4.0),
    ("Ma1n", "n", "dsw_a dsw_r vss", 0.5, 0.45),
    ("Ma2n", "n", "dsw_b dsw_a vss", 0.5, 0.45),
    ("ntap", "vdda"),
    ("Ma1p", "p", "dsw_a dsw_r vdda", 1.0, 0.45),
    ("Ma2p", "p", "dsw_b dsw_a vdda", 1.0, 0.45),

    # Detector switches under the Ct column, which keeps the det bus short.
    # Each gate resistor stands just before its switch, so that no gate
    # track crosses a det riser.
    ("Rd2",  "r", "dsw_b dsw_g",    200.0),
    ("ptap", "vss"),
    ("Mdsw", "n", "det dsw_g fb",   20.0, 0.45, 2),
    ("ptap", "vss"),
    ("Rr",   "r", "rst rst_g",      200.0),
    ("Mrst", "n", "det rst_g vref", 20.0, 0.45, 2),

    # Test-plate switches next to the Ct column, which keeps the tp bus
    # short where it runs beside the o bus
    ("Rthi", "r", "tp_hi tp_hi_g",  200.0),
    ("ptap", "vss"),
    ("Mthi", "n", "tp tp_hi_g vref", 1.0, 0.45),
    ("Mtlo", "n", "tp tp_lo vss",    1.0, 1.0),

    # Amplifier under Cc, input device first. Its taps run the whole height
    # of its two rows, which keeps the middle of M2's lower row within 20 um
    # of a tie (LU.b).
    ("ptap", "vss", 21.6),
    ("M1",   "n", "d1 amp_in vss",  200.0, 0.45, 20, 2),
    ("ptap", "vss", 21.6),
    ("M2",   "n", "o vcn d1",       240.0, 1.0, 24, 2),
    ("ptap", "vss", 21.6),

    # Auto-zero switch, its dummies and their inverter. az_d steps by 3.3 V
    # just after Maz opens, so each fF from az_d to amp_in puts about 0.6 mV
    # on the floating gate. Mazg's gate rises behind its tap, and Maz's
    # amp_in finger is strapped to Mazg's instead of rising beside its o.
    ("Maz",  "n", "amp_in az o",     2.0, 0.45),
    ("ptap", "vss"),
    ("Mazg", "n", "amp_in az_d amp_in", 1.0, 0.45),
    ("ptap", "vss"),
    ("Mdn",  "n", "az_d az vss",     4.0, 0.45),
    ("Mazo", "n", "o az_d o",        1.0, 0.45),

    # The inverter's PMOS, the cascode load and the source share one well at
    # the right end, the inverter next to its NMOS to keep az_d short.
    # Tall taps keep every PMOS finger within the 20 um of LU.a.
    ("ntap", "vdda"),
    ("Mdp",  "p", "az_d az vdda",    0.5, 2.0),
    ("M3",   "p", "o vcp p1",       160.0, 0.5, 16, 2),
    ("ntap", "vdda", 20.0),
    ("M4",   "p", "p1 vbp vdda",    120.0, 2.0, 30, 3),
    ("ntap", "vdda", 15.0),
]

# Pins that join the next pin of their net to the right on a Metal3 strap
# just above the row, rather than rise to their bus. The bank's o rises once,
# at Mdp, because every o riser crosses the fb bus.
STRAPS = {
    "Mbn": "o", "Mcn": "o", "Mdn": "o", "Mbp": "o", "Mcp": "o",
    "Msh": "fb",
    "Maz": "amp_in",
}

# MOS whose gate riser stands left of the tap before them, so that the tap's
# riser shields the gate line from the first finger.
GATES_BEHIND_TAP = {"Mdsw", "Mazg"}

SEGMENT       = 25.0      # rhigh leg, near the row height
ROW_TOP       = 26.1      # top of every activ, pins level with the rhigh ends
# LVS counts each rhigh bend as 1.18 um of length and the model as 0.68 um.
# Legs are cut for the mean, which leaves both within 1 % of the schematic.
BEND          = 0.93
LATCHUP_REACH = 20.0      # any part of a MOS's activ to a tie of its well (LU.a, LU.b)
GAP           = 1.0       # activ to activ, room for the next gate riser
GAP_WELL      = 2.0       # across a well edge (NW.d1 0.62 outside 1.0 of well)
GAP_RESISTOR  = 1.2
ROW_STEP      = 1.6       # between stacked rows, over the gate bar
WELL_MARGIN   = 1.0
TGO_MARGIN    = 0.62      # as the PMOS PCell's own

# pin geometry
RISER_W       = 0.24
VIA           = 0.19
VIA_END       = 0.05
PAD_TOP       = 0.62      # source and drain pads above the activ
GATE_RISER    = 0.6       # left of the first finger
TRACK_W       = 0.5
TRACK_PITCH   = 1.0
# Supplies take the top tracks, so that every tap riser shields the whole
# channel, then bias and reference. Switching lines take the tracks nearest
# the row, which keeps their risers short.
QUIET         = ("vref", "vcn", "vcp", "vbp")
TRACK_TOP     = TOP_BUS_Y - (len(TOP_BUSES) - 1) * TOP_PITCH - TOP_BUS_W / 2 - 2.5
ROW_CLEARANCE = 1.5
STRAP_RISE    = 0.5       # strap above the highest pin
STRAP_W       = 0.4


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        self.library = kit_library()
        self.variants = {}

    def pcell(self, name, x, y, mirror=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        return self.cell.insert(pya.DCellInstArray(self.variants[key], trans))

    def shapes_of(self, instance, layer):
        """Boxes of one layer of a placed PCell, in its parent's coordinates."""
        index = self.layout.layer(LAYERS[layer], 0)
        boxes = []
        shapes = self.layout.cell(instance.cell_index).begin_shapes_rec(index)
        while not shapes.at_end():
            boxes.append(shapes.shape().dbbox().transformed(instance.dcplx_trans * shapes.dtrans()))
            shapes.next()
        return boxes

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(LAYERS[layer], 0)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer], LABEL_PURPOSE)
        self.cell.shapes(index).insert(pya.DText(text, x, y))

    def via(self, bottom, top, x, y, cuts=2):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=cuts, vn_rows=cuts)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def capacitor_sites():
    """Map (column, row) to (top net, bottom net), with None for a dummy."""
    columns = CC_COLUMN + CC_UNITS // 4 + 1
    sites = {(column, row): None for column in range(columns) for row in range(ROWS)}

    # bank inside the ring of dummies
    for index, pattern in enumerate(BANK):
        for offset, group in enumerate(pattern):
            sites[(BANK_COLUMN + offset, 4 - index)] = GROUPS[group]

    # The separator column stays dummy, so that every bank unit has dummies
    # on all four sides and no amp_in plate sits next to a bank plate.

    # Ct just below the middle of its column, which keeps its stripes short
    sites[(CT_COLUMN, 2)] = CT_SITE

    # Cc fills its columns; its bottom plates carry fb, as in the schematic
    for index in range(CC_UNITS):
        sites[(CC_COLUMN + index // 4, 1 + index % 4)] = CC_SITE

    return sites, columns


def column_nets(sites, column):
    """Top-plate nets of a column, in the order met from the bottom."""
    nets = []
    for row in range(ROWS):
        site = sites[(column, row)]
        if site is not None and site[0] not in nets:
            nets.append(site[0])
    return nets


class Buses:
    """Horizontal buses, drawn once every wire that lands on them is known."""

    def __init__(self):
        self.extents = {}
        self.places = {}

    def add(self, net, layer, y, width):
        self.places[net] = (layer, y, width)

    def extend(self, net, *xs):
        low, high = self.extents.get(net, (xs[0], xs[0]))
        self.extents[net] = (min(low, *xs), max(high, *xs))

    def draw(self, drawing):
        for net, (low, high) in sorted(self.extents.items()):
            layer, y, width = self.places[net]
            drawing.box(layer, low - 1.5, y - width / 2, high + 1.5, y + width / 2)
            if net in LABELLED:
                drawing.label(layer, net, low - 1.0, y)


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

def draw_capacitors(drawing, buses):
    sites, columns = capacitor_sites()
    right = (columns - 1) * PITCH + UNIT
    supply_y = (ROWS - 1) * PITCH + UNIT + 1.5 + SUPPLY_BUS_W / 2
    top_bus_y = {net: TOP_BUS_Y - index * TOP_PITCH for index, net in enumerate(TOP_BUSES)}
    bottom_bus_y = {net: BOTTOM_BUS_Y - index * BOTTOM_PITCH for index, net in enumerate(BOTTOM_BUSES)}
    for net, y in top_bus_y.items():
        buses.add(net, "TopMetal1", y, TOP_BUS_W)
    for net, y in bottom_bus_y.items():
        buses.add(net, "Metal3", y, BOTTOM_BUS_W)

    # Cc's bottom plates (fb) join on a Metal4 link just under the array,
    # which drops to the fb bus in the Ct column. Taken down to the fb bus,
    # they crossed the o bus, and their Metal3 bus lay across the
    # amplifier's o risers.
    link_y = BOTTOM_BUS_Y + 1.25
    bottom_bus_y["fb"] = link_y
    buses.add("fb_m4", "Metal4", link_y, BOTTOM_BUS_W)

    def bottom_key(net):
        return "fb_m4" if net == "fb" else net

    for column in range(columns):
        x0 = column * PITCH
        nets = column_nets(sites, column)
        # Track 0 of every column is vss, which ties both plates of every
        # dummy, so that LVS drops the dummies as shorted.
        slots = {"vss": 0}
        slots.update({net: index + 1 for index, net in enumerate(nets)})
        reach = {}
        pairs = {}

        # units and their plate vias
        for row in range(ROWS):
            y0 = row * PITCH
            drawing.pcell("cmim", x0, y0, w=UNIT_SIZE, l=UNIT_SIZE)
            top_net, bottom_net = sites[(column, row)] or ("vss", "vss")
            slot = slots[top_net]
            drawing.pcell("via_stack", x0 + TOP_TRACK[slot], y0 + UNIT / 2,
                          b_layer="TopMetal1", t_layer="TopMetal2")
            drawing.via("Metal4", "Metal5", x0 + BOTTOM_TRACK[slot], y0 + UNIT / 2)
            reach[top_net] = y0 + UNIT / 2
            pairs[top_net] = bottom_net

        # supply stripes, up to the supply buses
        x_top, x_bottom = x0 + TOP_TRACK[0], x0 + BOTTOM_TRACK[0]
        drawing.box("TopMetal2", x_top - TOP_WIDTH / 2, UNIT / 2 - 1.0, x_top + TOP_WIDTH / 2, supply_y)
        drawing.box("Metal4", x_bottom - BOTTOM_WIDTH / 2, UNIT / 2 - 0.5, x_bottom + BOTTOM_WIDTH / 2, supply_y)

        # plate stripes, down to their buses
        for net in nets:
            x_top, x_bottom = x0 + TOP_TRACK[slots[net]], x0 + BOTTOM_TRACK[slots[net]]
            y_top, y_bottom = top_bus_y[net], bottom_bus_y[pairs[net]]
            drawing.box("TopMetal2", x_top - TOP_WIDTH / 2, y_top - 1.0, x_top + TOP_WIDTH / 2, reach[net] + 1.0)
            drawing.pcell("via_stack", x_top, y_top, b_layer="TopMetal1", t_layer="TopMetal2")
            buses.extend(net, x_top)
            drawing.box("Metal4", x_bottom - BOTTOM_WIDTH / 2, y_bottom - 0.5, x_bottom + BOTTOM_WIDTH / 2, reach[net] + 0.5)
            if pairs[net] != "fb":
                drawing.via("Metal3", "Metal4", x_bottom, y_bottom)
            buses.extend(bottom_key(pairs[net]), x_bottom)

    # fb join in the Ct column, clear of Ct's own stripes
    x_join = CT_COLUMN * PITCH + 13.0
    buses.extend("fb_m4", x_join)
    buses.extend("fb", x_join)
    drawing.box("Metal4", x_join - 0.25, top_bus_y["fb"], x_join + 0.25, link_y)
    drawing.pcell("via_stack", x_join, top_bus_y["fb"], b_layer="Metal4", t_layer="TopMetal1",
                  vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)

    # Bank buses span the bank and its ring, so that a switch below can reach
    # its bus anywhere along the bank.
    bank_end = (CT_COLUMN * PITCH) - 1.5
    for net in ("fb", "db", "dc", "dd", "o", "ob", "oc", "od"):
        buses.extend(net, 0.0, bank_end)

    # supply buses over the top row, joined at both ends
    drawing.box("TopMetal2", 0.0, supply_y - SUPPLY_BUS_W / 2, right, supply_y + SUPPLY_BUS_W / 2)
    drawing.box("Metal4", 0.0, supply_y - SUPPLY_BUS_W / 2, right, supply_y + SUPPLY_BUS_W / 2)
    for x in (1.5, right - 1.5):
        drawing.pcell("via_stack", x, supply_y, b_layer="Metal4", t_layer="TopMetal2",
                      vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    drawing.label("TopMetal2", "vss", right / 2, supply_y)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def um(value):
    return f"{value:g}u"


def draw_mos(drawing, x, y, kind, nets, w, l, gates=1, rows=1, x_gate=None):
    """One MOS in rows of fingers, with its gate bar below each row and
    its top at the row's top."""
    drain, gate, source = nets.split()
    finger = w / gates
    bottom = y + ROW_TOP - rows * finger - (rows - 1) * ROW_STEP
    pins, activ = [], []
    for row in range(rows):
        y0 = bottom + row * (finger + ROW_STEP)
        instance = drawing.pcell("pmosHV" if kind == "p" else "nmosHV", x, y0,
                                 w=um(w / rows), l=um(l), ng=str(gates // rows))
        activ += drawing.shapes_of(instance, "Activ")
        stripes = sorted(drawing.shapes_of(instance, "Metal1"), key=lambda box: box.left)
        poly = sorted(drawing.shapes_of(instance, "GatPoly"), key=lambda box: box.left)

        # source and drain fingers alternate, source first
        for index, stripe in enumerate(stripes):
            xc = stripe.center().x
            drawing.box("Metal1", xc - 0.125, y0 + finger - 0.3, xc + 0.125, y0 + finger + PAD_TOP)
            pins.append((source if index % 2 == 0 else drain, xc, y0 + finger + 0.45))

        # gate bar with one contact a finger, and its pad for the riser
        drawing.box("GatPoly", poly[0].left, y0 - 0.62, poly[-1].right, y0 - 0.18)
        for gate_box in poly:
            drawing.square("Cont", gate_box.center().x, y0 - 0.47, 0.16)
        x_gate = x - GATE_RISER if x_gate is None else x_gate
        drawing.box("Metal1", x_gate - 0.145, y0 - 0.60, poly[-1].center().x + 0.13, y0 - 0.34)
        pins.append((gate, x_gate, y0 - 0.47))

        # The PMOS gate bar is kept wholly inside pSD.
        if kind == "p":
            drawing.box("pSD", poly[0].left - 0.2, y0 - 0.85, poly[-1].right + 0.2, y0)
    return pins, activ


def draw_resistor(drawing, x, y, nets, length):
    """rhigh bent into legs of about SEGMENT, both ends at the top."""
    bends = round(length / SEGMENT) - 1
    leg = round((length - bends * BEND) / (bends + 1), 2)
    instance = drawing.pcell("rhigh", x, y + SEGMENT + 1.3, mirror=True,
                             w="0.5u", l=um(leg), b=str(bends))
    ends = sorted(drawing.shapes_of(instance, "Metal1"), key=lambda box: box.left)
    pins = [(net, end.center().x, end.center().y) for net, end in zip(nets.split(), ends)]
    return pins, [instance.dbbox()]


def draw_tap(drawing, x, y, kind, net, height=1.0):
    instance = drawing.pcell(kind + "1", x, y + ROW_TOP - height, w="1u", l=um(height))
    return [(net, x + 0.5, y + ROW_TOP - 0.5)], drawing.shapes_of(instance, "Activ")[:1]


def draw_row(drawing, y):
    """Places the row left to right; returns its pins, the pins to be
    strapped, its right edge, and the diffusions and ties of the substrate
    and of each well, as (parts, ties) pairs."""
    pins, straps = [], []
    runs, wells = [], []
    substrate = ([], [])
    well_ties = []
    cursor, previous, tap = None, None, None
    for entry in ROW:
        if entry[0] == "at":
            if cursor is not None and cursor > entry[1]:
                raise ValueError(f"row overruns x = {entry[1]}")
            cursor, previous, tap = entry[1], "at", None
            continue

        kind = entry[1] if entry[0] not in ("ptap", "ntap") else entry[0]
        side = "r" if kind == "r" else ("p" if kind in ("p", "ntap") else "n")
        if previous in (None, "at"):
            gap = 0.0
        elif "r" in (side, previous):
            gap = GAP_RESISTOR
        elif side != previous:
            gap = GAP_WELL
        else:
            gap = GAP
        x = cursor + gap + (GATE_RISER + 0.15 if kind in ("n", "p") and gap == 0.0 else 0.0)

        if kind in ("ptap", "ntap"):
            placed, boxes = draw_tap(drawing, x, y, *entry)
        elif kind == "r":
            placed, boxes = draw_resistor(drawing, x + 0.2, y, entry[2], entry[3])
        else:
            x_gate = tap - GATE_RISER if entry[0] in GATES_BEHIND_TAP and tap else None
            placed, boxes = draw_mos(drawing, x, y, kind, *entry[2:], x_gate=x_gate)
        straps += [pin for pin in placed if pin[0] == STRAPS.get(entry[0])]
        pins += [pin for pin in placed if pin[0] != STRAPS.get(entry[0])]
        extent = boxes[0]
        for box in boxes[1:]:
            extent += box
        cursor = extent.right
        if side == "p" and previous != "p":
            well_ties.append(([], []))
        region = well_ties[-1] if side == "p" else substrate
        if kind in ("n", "p"):
            region[0].extend((entry[0], (b.left, b.bottom, b.right, b.top)) for b in boxes)
        elif kind in ("ptap", "ntap"):
            region[1].extend((b.left, b.bottom, b.right, b.top) for b in boxes)
        tap = x if kind in ("ptap", "ntap") else None

        # Consecutive MOS and taps share one thick-oxide box, and
        # consecutive PMOS and ntaps one well.
        if side == "r":
            runs.append(None)
        elif runs and runs[-1] is not None:
            runs[-1] += extent
        else:
            runs.append(extent)
        if side == "p" and previous == "p":
            wells[-1] += extent
        elif side == "p":
            wells.append(extent)
        previous = side

    for run in runs:
        if run is not None:
            # down past the gate bars
            drawing.box("ThickGateOx", run.left - TGO_MARGIN, run.bottom - 2 * TGO_MARGIN,
                        run.right + TGO_MARGIN, run.top + TGO_MARGIN)
    for well in wells:
        drawing.box("NWell", well.left - WELL_MARGIN, well.bottom - WELL_MARGIN,
                    well.right + WELL_MARGIN, well.top + WELL_MARGIN)
    return pins, straps, cursor, [substrate] + well_ties


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def track_class(net):
    return 0 if net in ("vss", "vdda") else 1 if net in QUIET else 2


def assign_tracks(pins, bus_nets):
    """Left-edge packing of the channel: nets of one class whose spans do
    not overlap share a track. vss and vdda come first and span the whole
    row."""
    spans = {}
    for net, x, _ in pins:
        if net not in bus_nets:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    # vss reaches the array's ring column, where it climbs to TopMetal2
    spans["vss"] = (min(spans["vss"][0], TOP_TRACK[0]), spans["vss"][1])

    # A port that no device uses still gets a labelled stub at the row's
    # end, so that the block keeps every pin.
    right = max(x for _, x, _ in pins)
    for net in PORTS:
        if net not in spans and net not in bus_nets:
            spans[net] = (right, right + 2.0)

    order = sorted(spans, key=lambda net: (track_class(net), spans[net][0]))
    ends, tracks = [], {}
    for net in order:
        low, high = spans[net]
        for index, (kind, end) in enumerate(ends):
            if kind == track_class(net) and kind > 0 and end < low - 1.5:
                ends[index] = (kind, high)
                tracks[net] = index
                break
        else:
            ends.append((track_class(net), high))
            tracks[net] = len(ends) - 1

    # Switching tracks in reverse, so that the fullest one, packed first,
    # lies nearest the row.
    first, last = sum(kind < 2 for kind, _ in ends), len(ends) - 1
    tracks = {net: index if index < first else first + last - index for net, index in tracks.items()}
    return {net: (TRACK_TOP - index * TRACK_PITCH, spans[net]) for net, index in tracks.items()}, len(ends)


def draw_wiring(drawing, buses, pins, straps, tracks):
    # straps, under the lowest track
    strap_y = max(pin[2] for pin in pins) + STRAP_RISE
    for net, x, y in straps:
        end = min(other for name, other, _ in pins if name == net and other > x)
        drawing.square("Via1", x, y, VIA)
        drawing.box("Metal2", x - RISER_W / 2, y - VIA / 2 - VIA_END, x + RISER_W / 2, strap_y + VIA / 2 + VIA_END)
        drawing.box("Metal3", x - STRAP_W / 2, strap_y - STRAP_W / 2, end + STRAP_W / 2, strap_y + STRAP_W / 2)
        for x_via in (x, end):
            drawing.square("Via2", x_via, strap_y, VIA)

    # risers
    stacks = {}
    for net, x, y in sorted(pins, key=lambda pin: pin[1]):
        drawing.square("Via1", x, y, VIA)
        if net in tracks:
            target = tracks[net][0]
            drawing.square("Via2", x, target, VIA)
            top = target + VIA / 2 + VIA_END
        else:
            layer, target, _ = buses.places[net]
            buses.extend(net, x)
            if layer == "Metal3":
                drawing.square("Via2", x, target, VIA)
                top = target + VIA / 2 + VIA_END
            elif x - stacks.get(net, -100.0) < 1.2:
                # Neighbouring fingers of one net share a stack through a
                # Metal2 strap, because two stacks 0.83 apart break the
                # via spacing rules.
                drawing.box("Metal2", stacks[net], target - 0.305, x + RISER_W / 2, target + 0.305)
                top = target
            else:
                drawing.via("Metal2", "TopMetal1", x, target)
                stacks[net] = x
                top = target
        drawing.box("Metal2", x - RISER_W / 2, y - VIA / 2 - VIA_END, x + RISER_W / 2, top)

    for net, (y, (low, high)) in tracks.items():
        drawing.box("Metal3", low - 0.5, y - TRACK_W / 2, high + 0.5, y + TRACK_W / 2)
        if net in LABELLED:
            drawing.label("Metal3", net, low - 0.25, y)

    # vss of the row joins the array's ring stripe
    y = tracks["vss"][0]
    drawing.box("TopMetal2", TOP_TRACK[0] - TOP_WIDTH / 2, y - 1.0, TOP_TRACK[0] + TOP_WIDTH / 2, UNIT / 2)
    drawing.pcell("via_stack", TOP_TRACK[0], y, b_layer="Metal3", t_layer="TopMetal2",
                  vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    output = os.environ.get("GDS", os.path.join(root, "build", "gds", "integrator_core.gds"))

    drawing = Drawing("integrator_core")
    buses = Buses()
    draw_capacitors(drawing, buses)

    # The row is drawn at y = 0 in a cell of its own, and moved under the
    # channel once the number of tracks is known.
    row = drawing.layout.create_cell("row")
    drawing.cell = row
    pins, straps, right, regions = draw_row(drawing, 0.0)
    drawing.cell = drawing.top
    substrate = farthest(*regions[0])
    well = max(farthest(parts, ties) for parts, ties in regions[1:] if parts)
    worst = max(substrate, well)
    if worst[0] > LATCHUP_REACH:
        raise ValueError(f"diffusion of {worst[1]} lies {worst[0]:.2f} um from a tie of its well, "
                         f"beyond the {LATCHUP_REACH:g} um of LU.a and LU.b")
    tracks, count = assign_tracks(pins, set(buses.places))
    row_top = max(y for _, _, y in pins) + PAD_TOP
    shift = TRACK_TOP - (count - 1) * TRACK_PITCH - TRACK_W / 2 - ROW_CLEARANCE - row_top
    drawing.top.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(0.0, shift))).flatten(1)
    drawing.layout.delete_cell(row.cell_index())
    pins = [(net, x, y + shift) for net, x, y in pins]
    straps = [(net, x, y + shift) for net, x, y in straps]

    draw_wiring(drawing, buses, pins, straps, tracks)
    buses.draw(drawing)
    drawing.write(output)

    box = drawing.top.dbbox()
    print(f"wrote {output}")
    print(f"{len(pins)} pins on {count} tracks, row ends at x = {right:.1f} um")
    print(f"farthest diffusion from a tie: {substrate[0]:.2f} um in the substrate ({substrate[1]}), "
          f"{well[0]:.2f} um in an NWell ({well[1]})")
    print(f"core {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


main()
