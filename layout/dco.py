import os
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("dco.py: PDK_ROOT is not set, so the kit's PCells cannot be found")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES (nm)
VIA = 190                 # Via1 to Via4
VIA_END = 50              # metal past a via on its two ends
WIRE = 200                # Metal2 to Metal5 stubs
TRACK = 240               # Metal3 tracks, a little over minimum so Via2 and Via3 sit inside
TRACK_PITCH = 560         # packed tracks at minimum pitch, none of them a ring node
RAIL = 2000               # carries the drivers' peak current of some mA on Metal1
RAIL_GAP = 600            # from a row's active to its rail, clears the tap's implant
DEVICE_GAP = 600          # from one gate contact to the next device's active
CAP_WIRE = 400            # Metal5 risers to the coupling capacitors
RISER_SPAN = 2200         # two riser columns in a PMOS row, 1.6 um apart
RING_PITCH = 1200         # ring tracks, spaced to cut their coupling
RUN_PITCH = 1200          # bottom-plate runs over the vdd rail

DAC_GAP = 4000            # between the core's vss rail and the DAC, room for the vt jog
SUPPLY_STRAP = 1000       # Metal3 straps from the DAC's supply pins to the core's rails

RING = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n"]
RAILS = ("vdd", "vss")


def box(x0, y0, x1, y1):
    return db.Box(int(round(min(x0, x1))), int(round(min(y0, y1))),
                  int(round(max(x0, x1))), int(round(max(y0, y1))))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.devices = {}

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def variant(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.devices[key]

    def pcell(self, name, trans, **parameters):
        variant = self.variant(name, **parameters)
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))
        return variant

    def via(self, layer, x, y):
        self.shape(layer, centred(x, y, VIA, VIA))

    def label(self, layer, text, x, y, area):
        self.shape(PIN[layer], area)
        self.shape(TEXT[layer], db.Text(text, db.Trans(int(x), int(y))))


# DEVICES
# (name, kind, drain, gate, source, w um, l um, fingers), as in circuits/dco.sp

def cell_devices(prefix, inp, inn, secp, secn, outp, outn):
    tail = prefix + "tail"
    nmos = [
        (prefix + "N1", "nmos", outn, inp, "vss", 3, 0.4, 2),
        (prefix + "N3", "nmos", outn, outp, tail, 1.5, 0.26, 1),
        (prefix + "N5", "nmos", tail, "vt", "vss", 3, 1, 1),
        (prefix + "N4", "nmos", outp, outn, tail, 1.5, 0.26, 1),
        (prefix + "N2", "nmos", outp, inn, "vss", 3, 0.4, 2),
    ]
    pmos = [
        (prefix + "P5", "pmos", outn, secp, "vdd", 0.5, 0.4, 1),
        (prefix + "P1", "pmos", outn, "vc", "vdd", 8, 0.4, 2),
        (prefix + "P3", "pmos", outn, "vss", "vdd", 0.3, 1, 1),
        (prefix + "P4", "pmos", outp, "vss", "vdd", 0.3, 1, 1),
        (prefix + "P2", "pmos", outp, "vc", "vdd", 8, 0.4, 2),
        (prefix + "P6", "pmos", outp, secn, "vdd", 0.5, 0.4, 1),
    ]
    return nmos, pmos


def buffer_devices(node):
    first, coupled, second = "s" + node[1:], "x" + node[1:], "t" + node[1:]
    nmos = [
        ("N" + first, "nmos", first, coupled, "vss", 1, 0.13, 1),
        ("Nf" + first, "nmos", coupled, "vdd", first, 0.15, 4, 1),
        ("N" + second, "nmos", second, first, "vss", 1, 0.13, 1),
    ]
    pmos = [
        ("P" + first, "pmos", first, coupled, "vdd", 2, 0.13, 1),
        ("Pf" + first, "pmos", coupled, "vss", first, 0.15, 4, 1),
        ("P" + second, "pmos", second, first, "vdd", 2, 0.13, 1),
    ]
    return nmos, pmos, coupled


def output_devices():
    nmos = [
        ("NK1", "nmos", "t3n", "t3p", "vss", 0.2, 0.13, 1),
        ("NK2", "nmos", "t3p", "t3n", "vss", 0.2, 0.13, 1),
        ("NDn", "nmos", "ckv", "t3n", "vss", 3, 0.13, 2),
        ("NDp", "nmos", "ckvb", "t3p", "vss", 3, 0.13, 2),
    ]
    pmos = [
        ("PK1", "pmos", "t3n", "t3p", "vdd", 0.4, 0.13, 1),
        ("PK2", "pmos", "t3p", "t3n", "vdd", 0.4, 0.13, 1),
        ("PDn", "pmos", "ckv", "t3n", "vdd", 6, 0.13, 2),
        ("PDp", "pmos", "ckvb", "t3p", "vdd", 6, 0.13, 2),
    ]
    return nmos, pmos


# ROWS
# Actives line up on the channel side of each row, with the gates strapped on
# that side too, so every stub into the channel is as short as the tracks allow.

class Row:
    def __init__(self, drawing, kind, edge):
        self.drawing = drawing
        self.kind = kind
        self.edge = edge
        self.x = 0
        self.terminals = []     # (net, x, y)
        self.rail_strips = []   # Metal1 boxes to stretch onto the rail
        self.far = edge         # active edge furthest from the channel

    def place(self, device):
        name, kind, drain, gate, source, width, length, fingers = device
        parameters = dict(w="%gu" % width, l="%gu" % length, ng=fingers)
        layout = self.drawing.layout
        probe = self.drawing.variant(kind, **parameters)
        outline = db.Box()
        for item in probe.begin_shapes_rec(layout.layer(*ACTIV)):
            outline += item.shape().bbox().transformed(item.trans())
        if self.kind == "nmos":
            trans = db.Trans(db.Trans.R0, self.x - outline.left, self.edge - outline.top)
        else:
            trans = db.Trans(db.Trans.M0, self.x - outline.left, self.edge + outline.top)
        variant = self.drawing.pcell(kind, trans, **parameters)

        def boxes(layer):
            found = []
            for item in variant.begin_shapes_rec(layout.layer(*layer)):
                if item.shape().is_box() or item.shape().is_polygon():
                    shape = item.shape().bbox().transformed(item.trans()).transformed(trans)
                    if shape not in found:
                        found.append(shape)
            return found

        active = db.Box()
        for shape in boxes(ACTIV):
            active += shape
        fingers_poly = boxes(GATPOLY)
        strips = sorted(boxes(METAL1), key=lambda b: b.left)
        up = self.kind == "nmos"
        self.far = min(self.far, active.bottom) if up else max(self.far, active.top)

        # gate strap on the channel side
        # The contact stands 0.7 um clear of the active, because a gate stub beside
        # the drain stub at minimum space doubles the drain's wiring capacitance.
        gate_x = active.right + 700
        if up:
            tip = max(f.top for f in fingers_poly)
            strap_low = max(active.top + 70, tip - 100)
            strap = box(min(f.left for f in fingers_poly), strap_low, gate_x + 150, strap_low + 300)
        else:
            tip = min(f.bottom for f in fingers_poly)
            strap_high = min(active.bottom - 70, tip + 100)
            strap = box(min(f.left for f in fingers_poly), strap_high - 300, gate_x + 150, strap_high)
        gate_y = strap.center().y
        self.drawing.shape(GATPOLY, strap)
        self.drawing.shape(CONT, centred(gate_x, gate_y, 160, 160))
        self.drawing.shape(METAL1, centred(gate_x, gate_y, 310, 310))
        self.terminals.append((gate, gate_x, gate_y))

        # source and drain strips alternate, the rail takes the outer ones
        if drain in RAILS and source not in RAILS:
            drain, source = source, drain
        via_y = active.top - 225 if up else active.bottom + 225
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            x = strip.center().x
            if net in RAILS:
                self.rail_strips.append(strip)
            else:
                self.drawing.shape(METAL1, centred(x, via_y, 210, 450))
                self.terminals.append((net, x, via_y))

        self.x = gate_x + 150 + DEVICE_GAP
        return active

    def skip(self, width):
        self.x += width


class Core:
    def __init__(self, layout, tracks=None, labelled=True):
        self.layout = layout
        self.cell = layout.create_cell("dco_core")
        self.drawing = Drawing(layout, self.cell)
        self.tracks = tracks or {}
        self.labelled = labelled

    def build(self):
        self.channel_bottom = 1000                 # clears the NMOS gate pads
        channel_height = max(self.tracks.values(), default=0) + TRACK_PITCH
        self.nmos = Row(self.drawing, "nmos", 0)
        self.pmos = Row(self.drawing, "pmos", self.channel_bottom + channel_height + 1000)   # clears the PMOS gate pads
        self.capacitors = []
        self.risers = []
        margin = 2000                              # room for the rail-to-track straps
        self.left = 0

        # RING CELLS
        # Each cell leaves room in its PMOS row for the risers of the two coupling
        # capacitors above it, so a ring node runs no further than the three cells.
        self.nmos.x = self.pmos.x = margin
        connections = [
            ("X1", "r3n", "r3p", "r2n", "r2p", "r1p", "r1n"),
            ("X2", "r1p", "r1n", "r3n", "r3p", "r2p", "r2n"),
            ("X3", "r2p", "r2n", "r1p", "r1n", "r3p", "r3n"),
        ]
        for prefix, inp, inn, secp, secn, outp, outn in connections:
            self.align()
            nmos, pmos = cell_devices(prefix, inp, inn, secp, secn, outp, outn)
            for device in nmos:
                self.nmos.place(device)
            self.capacitors.append((outp, "x" + outp[1:], self.pmos.x))
            self.pmos.skip(RISER_SPAN)
            for device in pmos[:3]:
                self.pmos.place(device)
            self.capacitors.append((outn, "x" + outn[1:], self.pmos.x))
            self.pmos.skip(RISER_SPAN)
            for device in pmos[3:]:
                self.pmos.place(device)
        self.ring_span = (margin - 500, max(self.nmos.x, self.pmos.x) - DEVICE_GAP + 500)

        # BUFFERS
        # Each first stage takes its input down a free column of its own PMOS row.
        self.drops = []
        for node in RING:
            self.align()
            nmos, pmos, coupled = buffer_devices(node)
            self.drops.append((coupled, self.pmos.x + 400))
            self.pmos.skip(1000)                   # one Metal4 drop beside the first stage
            for device in nmos:
                self.nmos.place(device)
            for device in pmos:
                self.pmos.place(device)

        # KEEPERS AND DRIVERS
        self.align()
        nmos, pmos = output_devices()
        for device in nmos:
            self.nmos.place(device)
        for device in pmos:
            self.pmos.place(device)
        self.right = max(self.nmos.x, self.pmos.x) + margin
        self.vss_top = self.nmos.far - RAIL_GAP
        self.vdd_bottom = self.pmos.far + RAIL_GAP

        self.draw_capacitors()
        self.draw_tracks()
        self.draw_rails()
        return self.cell

    def align(self):
        self.nmos.x = self.pmos.x = max(self.nmos.x, self.pmos.x)

    def draw_capacitors(self):
        drawing = self.drawing
        rail_top = self.vdd_bottom + RAIL
        cap_y = rail_top + 2500 + RUN_PITCH * (len(RING) - 1)   # above the runs and the top-plate landings
        drops = dict(self.drops)
        # Bottom plates reach their buffers on Metal4 runs over the vdd rail. A run
        # further right lies higher, so no drop crosses another run.
        runs = [coupled for coupled, x in self.drops]
        self.columns = []
        for node, coupled, start in self.capacitors:
            top_riser = start + 300                # landing 1 um in from the capacitor's left edge
            plate_riser = top_riser + 1600
            cap_x = top_riser - 1000
            # top plate on the ring node keeps the bottom plate's substrate load off the ring
            drawing.pcell("cmim", db.Trans(cap_x, cap_y), w="5u", l="5u")
            island_y = cap_y - 600 - 210 - 310     # plate overhang, Metal5 space, half the island
            drawing.shape(METAL5, centred(top_riser, island_y, 620, 620))
            drawing.shape(TOPVIA1, centred(top_riser, island_y, 420, 420))
            drawing.shape(TOPMETAL1, box(top_riser - 820, island_y - 820, top_riser + 820, cap_y + 1000))
            self.risers.append((node, top_riser, island_y))

            run_y = rail_top + 400 + RUN_PITCH * runs.index(coupled)
            drawing.shape(METAL5, box(plate_riser - CAP_WIRE / 2, run_y - 200, plate_riser + CAP_WIRE / 2, cap_y - 590))
            drawing.via(VIA4, plate_riser, run_y)
            drop = drops[coupled]
            drawing.shape(METAL4, box(plate_riser - 200, run_y - 150, drop + 150, run_y + 150))
            self.columns.append((coupled, drop, run_y))

    def track_y(self, net):
        return self.channel_bottom + self.tracks.get(net, 0)

    def terminals(self):
        found = [(net, x) for net, x, y in self.nmos.terminals + self.pmos.terminals]
        found += [(net, x) for net, x, top in self.risers]
        found += [(net, x) for net, x in self.drops]
        return found

    def track_extent(self, net, xs):
        if net in ("vdd", "vss"):
            return self.left + 500, self.right - 500
        if net in RING or net in ("vc", "vt"):
            return self.ring_span
        return min(xs) - 400, max(xs) + 400

    def draw_tracks(self):
        drawing = self.drawing
        spans = {}
        for net, x, y in self.nmos.terminals:
            ty = self.track_y(net)
            drawing.via(VIA1, x, y)
            drawing.shape(METAL2, box(x - WIRE / 2, y - VIA / 2 - VIA_END, x + WIRE / 2, ty + VIA / 2 + VIA_END))
            drawing.via(VIA2, x, ty)
            spans.setdefault(net, []).append(x)
        for net, x, y in self.pmos.terminals:
            ty = self.track_y(net)
            drawing.via(VIA1, x, y)
            drawing.shape(METAL2, centred(x, y, WIRE, 720))
            drawing.via(VIA2, x, y)
            drawing.shape(METAL3, centred(x, y, WIRE, 720))
            drawing.via(VIA3, x, y)
            drawing.shape(METAL4, box(x - WIRE / 2, ty - VIA / 2 - VIA_END, x + WIRE / 2, y + VIA / 2 + VIA_END))
            drawing.via(VIA3, x, ty)
            spans.setdefault(net, []).append(x)
        for net, x, top in self.risers:
            ty = self.track_y(net)
            drawing.shape(METAL5, box(x - CAP_WIRE / 2, ty - 300, x + CAP_WIRE / 2, top))
            drawing.via(VIA4, x, ty)
            drawing.shape(METAL4, centred(x, ty, 300, 500))
            drawing.via(VIA3, x, ty)
            spans.setdefault(net, []).append(x)
        for net, x, top in self.columns:
            ty = self.track_y(net)
            drawing.shape(METAL4, box(x - WIRE / 2, ty - VIA / 2 - VIA_END, x + WIRE / 2, top + 150))
            drawing.via(VIA3, x, ty)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            left, right = self.track_extent(net, xs)
            ty = self.track_y(net)
            drawing.shape(METAL3, box(left, ty - TRACK / 2, right, ty + TRACK / 2))
        self.spans = spans

    def draw_rails(self):
        drawing = self.drawing
        left, right = self.left, self.right
        vss_top = self.vss_top
        vdd_bottom = self.vdd_bottom
        vss_rail = box(left, vss_top - RAIL, right, vss_top)
        vdd_rail = box(left, vdd_bottom, right, vdd_bottom + RAIL)
        drawing.shape(METAL1, vss_rail)
        drawing.shape(METAL1, vdd_rail)

        # substrate and well ties under the whole length of both rails
        tap_length = (right - left - 1000) / 1000.0
        drawing.pcell("ptap1", db.Trans(left + 500, vss_top - RAIL / 2 - 500), w="%gu" % tap_length, l="1u")
        # ntap1 kept 1 um wide for the buried layer rule
        drawing.pcell("ntap1", db.Trans(left + 500, vdd_bottom + RAIL / 2 - 500), w="%gu" % tap_length, l="1u")
        drawing.shape(NWELL, box(left, self.pmos.edge - 900, right, vdd_bottom + RAIL))
        drawing.shape(PSD, box(left + 200, self.pmos.edge - 180, right - 200, self.pmos.far + 180))

        for strip in self.nmos.rail_strips:
            drawing.shape(METAL1, box(strip.left, vss_top - 100, strip.right, strip.bottom + 10))
        for strip in self.pmos.rail_strips:
            drawing.shape(METAL1, box(strip.left, strip.top - 10, strip.right, vdd_bottom + 100))

        # rails to their channel tracks at both ends
        for x in (left + 1000, right - 1000):
            ty = self.track_y("vss")
            y = vss_top - RAIL / 2
            drawing.via(VIA1, x, y)
            drawing.shape(METAL2, box(x - WIRE / 2, y - 200, x + WIRE / 2, ty + 200))
            drawing.via(VIA2, x, ty)
            ty = self.track_y("vdd")
            y = vdd_bottom + RAIL / 2
            drawing.via(VIA1, x, y)
            drawing.shape(METAL2, centred(x, y, WIRE, 720))
            drawing.via(VIA2, x, y)
            drawing.shape(METAL3, centred(x, y, WIRE, 720))
            drawing.via(VIA3, x, y)
            drawing.shape(METAL4, box(x - WIRE / 2, ty - 200, x + WIRE / 2, y + 200))
            drawing.via(VIA3, x, ty)

        # ports
        self.ports = {
            "vss": (METAL1, centred(left + 1500, vss_top - RAIL / 2, 1000, RAIL)),
            "vdd": (METAL1, centred(left + 1500, vdd_bottom + RAIL / 2, 1000, RAIL)),
        }
        for net in ("vc", "vt", "ckv", "ckvb"):
            ty = self.track_y(net)
            x = max(self.spans[net]) + 200 if net.startswith("ck") else self.ring_span[0] + 300
            self.ports[net] = (METAL3, centred(x, ty, 400, TRACK))
        if self.labelled:
            for net, (layer, area) in self.ports.items():
                drawing.label(layer, net, area.center().x, area.center().y, area)


# FINE DAC
LABEL_PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
LABEL_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# UNIT ARRAY (nm, row coordinates: active from 0 to 300, rail above)
COLUMNS = 13
ROWS = 26                   # 338 slots, every one a strip of four units or the LSB pair
FINGER_PITCH = 1440         # the PCell's pitch for a 1 um gate
STRIP = 6060                # four fingers
STRIP_GAP = 480             # Activ spacing with margin, kept small so neighbours see the same edges
SLOT = STRIP + STRIP_GAP
POLY_END = 455              # finger end drawn by the PCell
BAR = (655, 955)            # gate strap, 200 past the finger ends so the dummies' gates stay apart
UNIT_RAIL = (1335, 2335)    # ntap1, 1 um for the buried layer rule; its Metal1 clears the top track's pads
UNIT_RAIL_METAL = (UNIT_RAIL[0] + 30, UNIT_RAIL[1] - 30)
UNIT_RAIL_CENTRE = (UNIT_RAIL[0] + UNIT_RAIL[1]) // 2
TRACKS = 7                  # vt, ibias, the shield, bits 8 and 7, and two of the smaller bits at most
TRACK_TOP = 990             # vt on Metal3 over the strap, its landings under the rail's Metal1
BAND_PITCH = 420
VT_GAP = 100                # room for the vt landings on Metal2 beside the next track
BAND_GAP = 600              # between the bands of two pairs, clears their via pads
LOWEST_TRACK = TRACK_TOP - VT_GAP - (TRACKS - 1) * BAND_PITCH
PAIR_PITCH = 2 * (UNIT_RAIL_CENTRE - LOWEST_TRACK) + BAND_GAP
DUMMY = 1740                # one finger

# SPINES (x of the array's left edge is 0)
GATE_CONTACT_X = -3000
IBIAS_X = -3600
VDD_X = -4400
SPINE_PITCH = 560           # 300 wide Metal3 with 260 between

# STEERING SLICES (nm, from each slice's switch active)
SWITCH_PITCH = 510          # the PCell's pitch for a 0.13 um gate
NTAP_X = 2940
INVERTER_P_X = 4540
INVERTER_N_X = 6850         # 1.2 um past the well edge
PTAP_X = 8260
SLICE_RIGHT = 9760
PAD_Y = 400                 # gate contacts 400 beyond the active, clear of the source and drain strips
SLICE_GAP = 1600

BITS = [8, 7, 6, 5, 4, 3, 2, 1, 0]
SWITCH_WIDTH = {8: 8000, 7: 4000, 6: 2000}      # one switch, nm; 1 um below bit 6
BIT_STRIPS = {8: 64, 7: 32, 6: 16, 5: 8, 4: 4, 3: 2, 2: 1}
REFERENCE_STRIPS = 50
FIXED_STRIPS = 160
LSB = "lsb"                 # bit 1 (two units) and bit 0 (one unit) share one slot


def source(bit):
    return "source%d" % bit


def microns(nm):
    return "%gu" % (nm / 1000.0)


class DacDrawing:
    def __init__(self, layout, library, cell):
        self.layout = layout
        self.library = library if isinstance(library, str) else library.name()
        self.cell = cell
        self.devices = {}

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def pcell(self, name, x, y, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, self.library, parameters)
        self.cell.insert(db.CellInstArray(self.devices[key].cell_index(), db.Trans(int(x), int(y))))

    def via1(self, x, y):
        self.shape(METAL1, centred(x, y, 290, 210))
        self.shape(VIA1, centred(x, y, VIA, VIA))
        self.shape(METAL2, centred(x, y, 290, 200))

    def via2(self, x, y):
        self.shape(METAL2, centred(x, y, 290, 200))
        self.shape(VIA2, centred(x, y, VIA, VIA))
        self.shape(METAL3, centred(x, y, 300, 290))

    def via3(self, x, y):
        self.shape(METAL3, centred(x, y, 300, 290))
        self.shape(VIA3, centred(x, y, VIA, VIA))
        self.shape(METAL4, centred(x, y, 290, 200))

    def stack(self, x, y, top=METAL3, across=False):
        # landings grown to the Metal2 and Metal3 minimum area
        width, height = (520, 290) if across else (290, 520)
        self.via1(x, y)
        self.shape(METAL2, centred(x, y, width, height))
        self.via2(x, y)
        self.shape(METAL3, centred(x, y, width + 10, height))
        if top == METAL4:
            self.via3(x, y)

    def label(self, layer, text, area):
        self.shape(LABEL_PIN[layer], area)
        centre = area.center()
        self.shape(LABEL_TEXT[layer], db.Text(text, db.Trans(centre.x, centre.y)))


# PLACEMENT
# Slot (row, column) and its point image (25 - row, 12 - column) always hold the
# same net, so every net has its centroid at the array centre. The lower half is
# dealt row by row so that each row carries at most six nets, which sets the
# number of tracks.
#
# Bit 2 and the LSB pair are the exception. They sit at the right end of two low
# rows, beside the spines and level with their own steering slices, and their
# images hold fixed-current strips. Placed at the centre they carried 22 to 33 fF
# of track, which their 0.25 to 1 uA must lift by up to 0.17 V each time the bit
# turns on before all of it reaches vt.
BIT2_ROW = 3
LSB_ROW = 2


def spread(count, rows, offset):
    """Rows that get one more item when count is dealt over rows, evenly apart."""
    return sorted({int((index + 0.5) * rows / count + offset) % rows for index in range(count)})


def row_counts():
    half = ROWS // 2
    counts = [dict() for _ in range(half)]

    def deal(net, total, offset):
        base, extra = divmod(total, half)
        lucky = spread(extra, half, offset) if extra else []
        for row in range(half):
            number = base + (1 if row in lucky else 0)
            if number:
                counts[row][net] = number

    deal(source(8), BIT_STRIPS[8] // 2, 0.3)
    deal(source(7), BIT_STRIPS[7] // 2, 0.6)
    deal("ibias", REFERENCE_STRIPS // 2, 0.0)

    # smaller bits on the rows that hold neither bit 2 nor the LSB pair
    free = [row for row in range(half) if row not in (BIT2_ROW, LSB_ROW)]
    taken = []
    for bit, offset in ((6, 0.0), (5, 0.5), (4, 0.25), (3, 0.75)):
        number = BIT_STRIPS[bit] // 2
        step = len(free) / number
        chosen = []
        for index in range(number):
            want = free[int((index + offset) * step) % len(free)]
            candidates = sorted(free, key=lambda row: (taken.count(row), abs(row - want)))
            chosen.append(next(row for row in candidates if row not in chosen))
        for row in chosen:
            counts[row][source(bit)] = 1
            taken.append(row)
    counts[BIT2_ROW][source(2)] = 1
    counts[LSB_ROW][LSB] = 1

    for row in range(half):
        counts[row]["vt"] = COLUMNS - sum(counts[row].values())
    totals = {"ibias": REFERENCE_STRIPS}
    totals.update({source(bit): number for bit, number in BIT_STRIPS.items()})
    totals[source(2)] = 2     # its image holds a fixed-current strip
    for net, total in totals.items():
        assert 2 * sum(c.get(net, 0) for c in counts) == total, net
    assert 2 * sum(c["vt"] for c in counts) + 2 == FIXED_STRIPS
    return counts


def order_row(counts, row):
    """Columns of one lower row: each net at evenly spaced positions."""
    wanted = []
    for rank, (net, number) in enumerate(sorted(counts.items())):
        shift = ((row * 5 + rank * 3) % 7) / 7.0 - 0.5
        for index in range(number):
            wanted.append(((index + 0.5 + 0.3 * shift) * COLUMNS / number, rank, net))
    wanted.sort()
    columns = [net for _, _, net in wanted]
    for net in (source(2), LSB):
        if net in columns:
            columns.remove(net)
            columns.append(net)
    return columns


def plan():
    counts = row_counts()
    grid = [None] * ROWS
    for row in range(ROWS // 2):
        columns = order_row(counts[row], row)
        grid[row] = columns
        image = ["vt" if net in (source(2), LSB) else net for net in reversed(columns)]
        grid[ROWS - 1 - row] = image
    return grid


# ROWS

def row_nets(columns):
    nets = []
    for net in columns:
        for name in ([source(1), source(0)] if net == LSB else [net]):
            if name not in nets:
                nets.append(name)
    order = ["vt", "ibias"] + [source(bit) for bit in BITS]
    return sorted(nets, key=order.index)


def spine_order():
    return ["vt"] + [source(bit) for bit in BITS]


def spine_x(net, right):
    return right + 1000 + spine_order().index(net) * SPINE_PITCH


class UnitArray:
    def __init__(self, drawing):
        self.drawing = drawing
        self.layout = drawing.layout
        self.grid = plan()
        self.left_dummy = -STRIP_GAP - DUMMY
        self.right_dummy = (COLUMNS - 1) * SLOT + STRIP + STRIP_GAP
        self.right = self.right_dummy + DUMMY
        self.spine_points = {}   # net -> [(x, y)] in the fine_dac cell
        self.spine_reach = []    # y of the vt tracks, which join their spine on Metal3

    def row_origin(self, row):
        """y of the row's active and whether it hangs from its rail (mirrored)."""
        pair, upper = divmod(row, 2)
        base = pair * PAIR_PITCH
        return (base + 2 * UNIT_RAIL_CENTRE, True) if upper else (base, False)

    def row_cell(self, row):
        cell = self.layout.create_cell("fine_dac_row%d" % row if row >= 0 else "fine_dac_row_bottom")
        drawing = DacDrawing(self.layout, self.drawing.library, cell)
        origin, mirrored = self.row_origin(row)
        trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, 0, origin)
        self.drawing.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return drawing, trans

    def draw(self):
        for row, columns in enumerate(self.grid):
            self.draw_row(row, columns)
        self.draw_edge_row(-1)
        self.draw_edge_row(ROWS)

    def draw_rail(self, drawing):
        left = self.left_dummy - 300
        right = self.right + 300
        drawing.pcell("ntap1", left, UNIT_RAIL[0], w=microns(right - left), l="1u")
        drawing.shape(METAL1, box(VDD_X - 145, UNIT_RAIL_METAL[0], left + 400, UNIT_RAIL_METAL[1]))
        drawing.stack(VDD_X, UNIT_RAIL_CENTRE)

    def draw_dummy(self, drawing, x):
        drawing.pcell("pmos", x, 0, w="0.25u", l="1u", ng=1)
        # gate tied from below, since the strap above carries ibias
        drawing.shape(GATPOLY, box(x + 370, -455, x + 1370, -155))
        drawing.shape(CONT, centred(x + 870, -305, 160, 160))
        drawing.shape(METAL1, box(x + 70, -435, x + 950, -175))
        for contact in (x + 70, x + 1510):
            drawing.shape(METAL1, box(contact, -435 if contact == x + 70 else 20, contact + 160, UNIT_RAIL_METAL[0] + 100))

    def draw_row(self, row, columns):
        drawing, trans = self.row_cell(row)
        nets = row_nets(columns)
        assert len(nets) < TRACKS and nets[:2] == ["vt", "ibias"], (row, nets)
        levels = [TRACK_TOP] + [TRACK_TOP - VT_GAP - index * BAND_PITCH for index in range(1, TRACKS)]
        track = dict(zip(nets[:2] + ["shield"], levels))
        # source tracks spread over the free levels, since their load is charged by the bit current
        free = levels[3:]
        sources = nets[2:]
        for rank, net in enumerate(sources):
            track[net] = free[0] if len(sources) == 1 else free[round(rank * (len(free) - 1) / (len(sources) - 1))]

        # A vdd track on the source strips shields ibias from the source tracks. Without it
        # the code 256 to 255 step kicked ibias by 3.6 mV, and vt crept for 30 ns.
        drawing.shape(METAL2, box(self.left_dummy, track["shield"] - WIRE / 2, self.right, track["shield"] + WIRE / 2))

        devices = []   # (x, fingers, net)
        for column, net in enumerate(columns):
            x = column * SLOT
            if net == LSB:
                devices.append((x, 2, source(1)))
                devices.append((x + STRIP - DUMMY, 1, source(0)))
            else:
                devices.append((x, 4, net))

        drains = {}
        for x, fingers, net in devices:
            drawing.pcell("pmos", x, 0, w=microns(250 * fingers), l="1u", ng=fingers)
            for finger in range(fingers):
                left = x + 370 + finger * FINGER_PITCH
                drawing.shape(GATPOLY, box(left, POLY_END, left + 1000, BAR[0]))
            for contact in range(fingers + 1):
                strip = x + 70 + contact * FINGER_PITCH
                if contact % 2 == 0:
                    drawing.shape(METAL1, box(strip, 20, strip + 160, UNIT_RAIL_METAL[0] + 100))
                    drawing.shape(METAL1, centred(strip + 80, track["shield"], 210, 290))
                    drawing.shape(VIA1, centred(strip + 80, track["shield"], VIA, VIA))
                else:
                    y = track[net]
                    # at least 0.6 um long for the Metal1 area rule
                    drawing.shape(METAL1, box(strip, min(-300, y - 145), strip + 160, max(280, y + 145)))
                    drawing.shape(METAL1, centred(strip + 80, y, 210, 290))
                    drawing.shape(VIA1, centred(strip + 80, y, VIA, VIA))
                    if net == "vt":
                        drawing.shape(METAL2, centred(strip + 80, y, 520, 290))
                        drawing.shape(VIA2, centred(strip + 80, y, VIA, VIA))
                    drains.setdefault(net, []).append(strip + 80)

        bar_right = max(x + 370 + (fingers - 1) * FINGER_PITCH + 1000 for x, fingers, _ in devices)
        drawing.shape(GATPOLY, box(GATE_CONTACT_X - 200, BAR[0], bar_right, BAR[1]))
        gate_y = (BAR[0] + BAR[1]) // 2
        drawing.shape(CONT, centred(GATE_CONTACT_X, gate_y, 160, 160))
        drawing.shape(METAL1, box(IBIAS_X - 145, gate_y - 80, GATE_CONTACT_X + 130, gate_y + 80))
        drawing.via1(IBIAS_X, gate_y)

        # tracks: ibias to the left spine, the rest to their spines on the right.
        # vt runs on Metal3, away from the gate strap and the other tracks, and
        # meets its spine first from the left.
        for net, xs in drains.items():
            y = track[net]
            if net == "vt":
                end = spine_x(net, self.right)
                drawing.shape(METAL3, box(min(xs) - 150, y - 150, end + 150, y + 150))
                point = trans * db.Point(end, y)
                self.spine_reach.append(point.y)
            elif net == "ibias":
                drawing.shape(METAL2, box(IBIAS_X, y - WIRE / 2, max(xs) + 145, y + WIRE / 2))
            else:
                end = spine_x(net, self.right) + 145
                drawing.shape(METAL2, box(min(xs) - 145, y - WIRE / 2, end, y + WIRE / 2))
                self.add_spine_point(net, spine_x(net, self.right), y, trans)
        ibias_ys = [gate_y] + ([track["ibias"]] if "ibias" in drains else [])
        drawing.shape(METAL2, box(IBIAS_X - 145, min(ibias_ys) - 260, IBIAS_X + 145, max(ibias_ys) + 260))
        self.add_spine_point("ibias", IBIAS_X, gate_y, trans)

        for x in (self.left_dummy, self.right_dummy):
            self.draw_dummy(drawing, x)
        # one implant over the row, since the strips' own are closer than pSD.b
        drawing.shape(PSD, box(self.left_dummy - 180, -275, self.right + 180, 575))
        if not trans.is_mirror():
            self.draw_rail(drawing)
            self.add_spine_point("vdd", VDD_X, UNIT_RAIL_CENTRE, trans)

    def draw_edge_row(self, row):
        """Gate poly without active above and below the array, tied to the rail."""
        drawing, trans = self.row_cell(row)
        positions = [self.left_dummy + 370, self.right_dummy + 370]
        for column in range(COLUMNS):
            positions += [column * SLOT + 370 + finger * FINGER_PITCH for finger in range(4)]
        for left in positions:
            drawing.shape(GATPOLY, box(left, -155, left + 1000, POLY_END))
        drawing.shape(GATPOLY, box(GATE_CONTACT_X - 200, BAR[0], self.right_dummy + 1370, BAR[1]))
        for left in positions:
            drawing.shape(GATPOLY, box(left, POLY_END, left + 1000, BAR[0]))
        gate_y = (BAR[0] + BAR[1]) // 2
        drawing.shape(CONT, centred(GATE_CONTACT_X, gate_y, 160, 160))
        drawing.shape(METAL1, box(GATE_CONTACT_X - 80, gate_y - 130, GATE_CONTACT_X + 80, UNIT_RAIL_METAL[0] + 100))
        self.draw_rail(drawing)
        self.add_spine_point("vdd", VDD_X, UNIT_RAIL_CENTRE, trans)

    def add_spine_point(self, net, x, y, trans):
        point = trans * db.Point(int(x), int(y))
        self.spine_points.setdefault(net, []).append((point.x, point.y))

    def extent(self):
        bottom = self.row_origin(-1)[0] - UNIT_RAIL[1]
        top = self.row_origin(ROWS)[0] + UNIT_RAIL[1]
        return bottom, top


# STEERING

class SteeringSlices:
    def __init__(self, drawing, left, bottom):
        self.drawing = drawing
        self.left = left
        self.bottom = bottom
        self.spine_points = {}
        self.exits = {}
        self.vdd_points = []
        self.vss_points = []

    def draw(self):
        drawing = self.drawing
        x0 = self.left
        y = self.bottom
        self.draw_diode(x0, y)
        y += 10000 + 4000     # diode finger, then the well's clearance
        self.well_bottom = y - 1200
        for bit in reversed(BITS):
            width = SWITCH_WIDTH.get(bit, 1000)
            self.draw_slice(bit, x0, y, width)
            y += (width if bit != 8 else width // 2) + SLICE_GAP
        self.top = y
        drawing.shape(NWELL, box(x0 - 610, self.well_bottom, x0 + INVERTER_P_X + 1320, y))
        ptap_bottom = self.bottom - 400
        drawing.pcell("ptap1", x0 + PTAP_X, ptap_bottom, w="1u", l=microns(y - ptap_bottom))
        self.ptap_span = (ptap_bottom, y)

    def gate_contact(self, x, edge, up):
        """Contact on a 0.13 um finger centred on x, beyond the active edge."""
        drawing = self.drawing
        sign = 1 if up else -1
        pad = edge + sign * PAD_Y
        drawing.shape(GATPOLY, box(x - 65, edge + sign * 150, x + 65, pad))
        drawing.shape(GATPOLY, centred(x, pad, 300, 300))
        drawing.shape(CONT, centred(x, pad, 160, 160))
        drawing.shape(METAL1, centred(x, pad, 160, 260))
        return pad

    def draw_slice(self, bit, x0, y0, width):
        drawing = self.drawing
        fingers = 4 if bit == 8 else 2
        finger_width = width // 2 if bit == 8 else width
        drawing.pcell("pmos", x0, y0, w=microns(finger_width * fingers), l="0.13u", ng=fingers)
        top = y0 + finger_width

        # vt | inv | source | f | vss, and mirrored again for bit 8
        if fingers == 2:
            nets = ["vt", source(bit), "vss"]
            gates = ["inverse", "f"]
            levels = {"vt": 0.25, "vss": 0.25, source(bit): 0.75}
        else:
            nets = ["vt", source(bit), "vss", source(bit), "vt"]
            gates = ["inverse", "f", "f", "inverse"]
            levels = {"vt": 0.2, source(bit): 0.5, "vss": 0.8}
        track = {net: y0 + int(finger_width * level) // 5 * 5 for net, level in levels.items()}
        contacts = {}
        for index, net in enumerate(nets):
            x = x0 + 150 + index * SWITCH_PITCH
            contacts.setdefault(net, []).append(x)
            if net == "vss":
                drawing.via1(x, track[net])
            else:
                drawing.stack(x, track[net], METAL4)

        f_pads, inverse_pads = [], []
        for index, gate in enumerate(gates):
            x = x0 + 405 + index * SWITCH_PITCH
            if gate == "f":
                f_pads.append((x, self.gate_contact(x, y0, False)))
            else:
                inverse_pads.append((x, self.gate_contact(x, top, True)))
        f_y = y0 - PAD_Y
        inverse_y = top + PAD_Y

        # vss on Metal2 to the tie column; vt and the source on Metal4, which
        # crosses the array's Metal2 tracks at the spines
        for net, xs in contacts.items():
            y = track[net]
            if net == "vss":
                drawing.shape(METAL2, box(min(xs) - 145, y - WIRE / 2, x0 + PTAP_X + 645, y + WIRE / 2))
                drawing.via1(x0 + PTAP_X + 500, y)
                self.vss_points.append((x0 + PTAP_X + 500, y))
            else:
                spine = self.spine_x[net]
                drawing.shape(METAL4, box(spine - 145, y - WIRE / 2, max(xs) + 145, y + WIRE / 2))
                self.spine_points.setdefault(net, []).append((spine, y))

        # well tie and inverter
        ntap_height = max(finger_width, 1000)
        drawing.pcell("ntap1", x0 + NTAP_X, y0, w="1u", l=microns(ntap_height))
        drawing.stack(x0 + NTAP_X + 500, track[source(bit)], across=True)
        self.vdd_points.append((x0 + NTAP_X + 500, track[source(bit)]))
        px, nx = x0 + INVERTER_P_X, x0 + INVERTER_N_X
        drawing.pcell("pmos", px, y0, w="0.5u", l="0.13u", ng=1)
        drawing.pcell("nmos", nx, y0, w="0.3u", l="0.13u", ng=1)
        drawing.shape(METAL1, box(x0 + NTAP_X + 800, y0 + 170, px + 230, y0 + 330))
        f_pads.append((px + 405, self.gate_contact(px + 405, y0, False)))
        f_pads.append((nx + 405, self.gate_contact(nx + 405, y0, False)))
        drawing.shape(METAL1, box(px + 580, y0 + 250, px + 740, inverse_y + 130))
        drawing.shape(METAL1, box(nx + 70, y0 + 150, nx + 230, inverse_y + 130))
        drawing.shape(METAL1, box(nx + 580, y0 + 70, x0 + PTAP_X + 200, y0 + 230))

        # gate lines and the f input leaving on Metal2
        drawing.shape(METAL1, box(min(x for x, _ in f_pads) - 80, f_y - 130, nx + 1145, f_y + 130))
        drawing.shape(METAL1, box(min(x for x, _ in inverse_pads) - 80, inverse_y - 130, nx + 230, inverse_y + 130))
        drawing.via1(nx + 1000, f_y)
        exit_area = box(nx + 855, f_y - WIRE / 2, x0 + SLICE_RIGHT, f_y + WIRE / 2)
        drawing.shape(METAL2, exit_area)
        self.exits["f%d" % bit] = box(x0 + SLICE_RIGHT - 400, f_y - WIRE / 2, x0 + SLICE_RIGHT, f_y + WIRE / 2)

    def draw_diode(self, x0, y0):
        drawing = self.drawing
        # one 10 um finger, as in the schematic: two fingers of 5 um put vt 17 mV
        # higher at tt through the model's width terms
        drawing.pcell("nmos", x0, y0, w="10u", l="1u", ng=1)
        top = y0 + 10000
        drawing.shape(GATPOLY, box(x0 + 340, top + 180, x0 + 1340, top + 550))
        drawing.shape(CONT, centred(x0 + 840, top + 400, 160, 160))
        drawing.shape(METAL1, box(x0 + 760, top + 270, x0 + 1610, top + 530))
        drawing.shape(METAL1, box(x0 + 1450, top - 100, x0 + 1610, top + 530))
        vt_y, vss_y = y0 + 5000, y0 + 2000
        drawing.stack(x0 + 1530, vt_y, METAL4)
        spine = self.spine_x["vt"]
        drawing.shape(METAL4, box(spine - 145, vt_y - WIRE / 2, x0 + 1675, vt_y + WIRE / 2))
        self.spine_points.setdefault("vt", []).append((spine, vt_y))
        drawing.via1(x0 + 150, vss_y)
        drawing.shape(METAL2, box(x0 + 5, vss_y - WIRE / 2, x0 + PTAP_X + 645, vss_y + WIRE / 2))
        drawing.via1(x0 + PTAP_X + 500, vss_y)
        self.vss_points.append((x0 + PTAP_X + 500, vss_y))


# TOP

def draw_fine_dac(layout, library="SG13_dev"):
    cell = layout.create_cell("fine_dac")
    drawing = DacDrawing(layout, library, cell)

    array = UnitArray(drawing)
    array.draw()
    bottom, top = array.extent()
    drawing.shape(NWELL, box(array.left_dummy - 1000, bottom - 400, array.right + 700, top + 400))

    spine_right = spine_x(spine_order()[-1], array.right)
    slices = SteeringSlices(drawing, spine_right + 1500, bottom + 1000)
    slices.spine_x = {net: spine_x(net, array.right) for net in spine_order()}
    slices.draw()

    # spines
    points = {}
    for net, found in array.spine_points.items():
        for x, y in found:
            drawing.via2(x, y)
        points.setdefault(net, []).extend(found)
    for net, found in slices.spine_points.items():
        for x, y in found:
            drawing.via3(x, y)
        points.setdefault(net, []).extend(found)

    # vdd: left spine, the slices' well ties and a strap on the top rail
    rail_y = top - 1000 + (UNIT_RAIL_METAL[0] + UNIT_RAIL_METAL[1]) // 2 - UNIT_RAIL[0]
    vdd_x = slices.left + NTAP_X + 500
    drawing.shape(METAL2, box(VDD_X - 145, rail_y - 390, vdd_x + 145, rail_y + 390))
    for x in range(array.left_dummy, array.right, 10000):
        drawing.via1(x, rail_y)
    drawing.via2(vdd_x, rail_y)
    points["vdd"].append((VDD_X, rail_y))
    points["vdd_right"] = slices.vdd_points + [(vdd_x, rail_y)]

    # vss: substrate strip below the array, joined to the slices' tie column
    vss_top = bottom - 400 - 1200
    strip_left = VDD_X - 500
    strip_right = slices.left + PTAP_X + 1000
    drawing.pcell("ptap1", strip_left, vss_top - 1000, w=microns(strip_right - strip_left), l="1u")
    drawing.shape(METAL1, box(slices.left + PTAP_X + 80, vss_top - 890, slices.left + PTAP_X + 920, slices.ptap_span[0] + 200))
    drawing.shape(METAL2, box(strip_left + 80, vss_top - 890, strip_right - 80, vss_top - 110))
    for x in range(strip_left + 1000, strip_right - 500, 10000):
        drawing.via1(x, vss_top - 500)
    for x, y in slices.vss_points:
        drawing.via2(x, y)
    points["vss"] = slices.vss_points

    # PORTS
    # vdd, vss, ibias and vt reach the top edge on Metal3, which faces the core;
    # the f inputs leave on Metal2 at the right edge
    pin_bottom = rail_y + 390 + 300
    pin_top = pin_bottom + 1000
    reach = {"vt": array.spine_reach}
    for net, found in points.items():
        x = found[0][0]
        ys = [y for _, y in found] + reach.get(net, [])
        pinned = net in ("vdd", "vdd_right", "vss", "vt", "ibias")
        drawing.shape(METAL3, box(x - 150, min(ys) - 145, x + 150, pin_top if pinned else max(ys) + 145))
    pins = {
        "vdd": box(VDD_X - 850, pin_bottom, VDD_X + 150, pin_top),
        "ibias": box(IBIAS_X - 150, pin_bottom, IBIAS_X + 1000, pin_top),
        "vt": centred(spine_x("vt", array.right), (pin_bottom + pin_top) // 2, 1000, 1000),
        "vss": centred(slices.left + PTAP_X + 500, (pin_bottom + pin_top) // 2, 1000, 1000),
    }
    for name, area in pins.items():
        drawing.shape(METAL3, area)
        drawing.label(METAL3, name, area)
    drawing.shape(METAL3, centred(vdd_x, (pin_bottom + pin_top) // 2, 1000, 1000))
    for name, area in slices.exits.items():
        drawing.label(METAL2, name, area)
    return cell


# TOP CELL

def plan_tracks(core):
    """Track offsets in the channel, from the terminals of a first placement."""
    columns = {}
    for net, x in core.terminals():
        columns.setdefault(net, []).append(x)
    extents = {net: core.track_extent(net, xs) for net, xs in columns.items()}

    # The ring nodes run in phase order between the two supply tracks, so that
    # neighbours swing 60 degrees apart and every node sees the same spacing.
    fixed = ["vss", "r1p", "r2p", "r3p", "r1n", "r2n", "r3n", "vdd"]
    rows = [[extents[net]] for net in fixed]
    offsets = {}
    for index, net in enumerate(fixed):
        offsets[net] = RING_PITCH * (index + 1)
    heights = [offsets[net] for net in fixed]

    for net in sorted((n for n in columns if n not in fixed), key=lambda n: extents[n][0]):
        left, right = extents[net]
        for index, taken in enumerate(rows):
            if all(left > end + 1000 or right < start - 1000 for start, end in taken):
                taken.append((left, right))
                offsets[net] = heights[index]
                break
        else:
            rows.append([(left, right)])
            heights.append(heights[-1] + TRACK_PITCH)
            offsets[net] = heights[-1]
    return offsets


def take_pins(layout, cell):
    """Port boxes of a cell by name, with its labels removed, so only the top cell names nets."""
    pins = {}
    for layer in (METAL1, METAL2, METAL3):
        texts = layout.layer(*TEXT[layer])
        boxes = layout.layer(*PIN[layer])
        areas = [shape.bbox() for shape in cell.shapes(boxes).each()]
        for shape in cell.shapes(texts).each():
            if shape.is_text():
                point = db.Point(shape.text_pos.x, shape.text_pos.y)
                found = [area for area in areas if area.contains(point)]
                pins[shape.text_string] = (layer, found[0] if found else centred(point.x, point.y, 200, 200))
        cell.shapes(texts).clear()
        cell.shapes(boxes).clear()
    return pins


def stack_down(drawing, x, y, to_metal1=True):
    """Metal3 landing with vias to Metal1 at (x, y), two by two."""
    drawing.shape(METAL3, centred(x, y, 900, 900))
    drawing.shape(METAL2, centred(x, y, 900, 900))
    for dx in (-220, 220):
        for dy in (-220, 220):
            drawing.via(VIA2, x + dx, y + dy)
            if to_metal1:
                drawing.via(VIA1, x + dx, y + dy)


def build_dco(layout):
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    draft = Core(scratch)
    draft.build()
    core = Core(layout, plan_tracks(draft), labelled=False)
    core_cell = core.build()
    dac_cell = draw_fine_dac(layout, "SG13_dev")
    dac_pins = take_pins(layout, dac_cell)

    top = layout.create_cell("dco")
    drawing = Drawing(layout, top)
    core_box = core_cell.bbox()
    dac_box = dac_cell.bbox()
    top.insert(db.CellInstArray(core_cell.cell_index(), db.Trans()))

    # DAC under the core, its vdd pin left of the core's edge
    vdd_pin = dac_pins["vdd"][1]
    dx = core_box.left - 2500 - vdd_pin.right
    dy = core_box.bottom - DAC_GAP - dac_box.top
    place = db.Trans(dx, dy)
    top.insert(db.CellInstArray(dac_cell.cell_index(), place))
    pins = {name: (layer, area.transformed(place)) for name, (layer, area) in dac_pins.items()}

    # SUPPLIES
    vss_y = core.vss_top - RAIL / 2
    vdd_y = core.vdd_bottom + RAIL / 2
    area = pins["vss"][1]
    x = area.center().x
    drawing.shape(METAL3, box(x - SUPPLY_STRAP / 2, area.bottom, x + SUPPLY_STRAP / 2, vss_y + 450))
    stack_down(drawing, x, vss_y)
    area = pins["vdd"][1]
    x = area.center().x
    drawing.shape(METAL3, box(x - SUPPLY_STRAP / 2, area.bottom, x + SUPPLY_STRAP / 2, vdd_y + 450))
    stack_down(drawing, x, vdd_y)
    drawing.shape(METAL1, box(x - 450, vdd_y - RAIL / 2, core.left + 1000, vdd_y + RAIL / 2))

    # VT
    # vt climbs on Metal5 through a free column of the first cell, the one left
    # by the capacitor risers, and lands on its own track in the channel.
    area = pins["vt"][1]
    jog_y = core_box.bottom - DAC_GAP / 2
    column = core.capacitors[0][2] + 1300
    drawing.shape(METAL3, box(area.center().x - 200, area.bottom, area.center().x + 200, jog_y + 200))
    drawing.shape(METAL3, box(column - 250, jog_y - 200, area.center().x + 200, jog_y + 200))
    drawing.via(VIA3, column, jog_y)
    drawing.shape(METAL4, centred(column, jog_y, 400, 400))
    drawing.via(VIA4, column, jog_y)
    track = core.track_y("vt")
    drawing.shape(METAL5, box(column - CAP_WIRE / 2, jog_y - 250, column + CAP_WIRE / 2, track + 300))
    drawing.via(VIA4, column, track)
    drawing.shape(METAL4, centred(column, track, 300, 500))
    drawing.via(VIA3, column, track)

    # PORTS
    ports = dict(core.ports)
    del ports["vt"]
    ports["ibias"] = pins["ibias"]
    for bit in range(9):
        ports["f%d" % bit] = pins["f%d" % bit]
    for net, (layer, area) in ports.items():
        drawing.shape(layer, area)
        drawing.label(layer, net, area.center().x, area.center().y, area)
    return top, core_cell, dac_cell


def main():
    if len(sys.argv) < 2:
        sys.stderr.write("usage: dco.py OUT.gds\n")
        sys.exit(1)
    layout = db.Layout()
    layout.dbu = 0.001
    top, core, dac = build_dco(layout)
    for cell in (top, core, dac):
        size = cell.dbbox()
        print("%s.width_um = %.2f" % (cell.name, size.width()))
        print("%s.height_um = %.2f" % (cell.name, size.height()))
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
