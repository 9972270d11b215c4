import os
import sys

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
PIN = {METAL1: (8, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL3: (30, 25)}

# RULES (nm)
VIA = 190                 # Via1 to Via4
VIA_END = 50              # metal past a via on its two ends
WIRE = 200                # Metal2 to Metal5 stubs
TRACK = 240               # Metal3 tracks, a little over minimum so Via2 and Via3 sit inside
TRACK_PITCH = 560
RAIL = 2000               # carries the drivers' peak current of some mA on Metal1
RAIL_GAP = 600            # from a row's active to its rail, clears the tap's implant
DEVICE_GAP = 600          # from one gate contact to the next device's active
CAP_WIRE = 400            # Metal5 risers to the coupling capacitors
RISER_SPAN = 2200         # two riser columns in a PMOS row, 1.6 um apart
RING_PITCH = 1200         # ring tracks, spaced to cut their coupling
RUN_PITCH = 1200          # bottom-plate runs over the vdd rail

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
    def __init__(self, layout, tracks=None):
        self.layout = layout
        self.cell = layout.create_cell("dco_core")
        self.drawing = Drawing(layout, self.cell)
        self.tracks = tracks or {}

    def build(self):
        self.channel_bottom = 1000
        channel_height = max(self.tracks.values(), default=0) + TRACK_PITCH
        self.nmos = Row(self.drawing, "nmos", 0)
        self.pmos = Row(self.drawing, "pmos", self.channel_bottom + channel_height + 1000)
        self.capacitors = []
        self.risers = []
        margin = 2000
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
            self.pmos.skip(1000)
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
        cap_y = rail_top + 2500 + RUN_PITCH * (len(RING) - 1)
        drops = dict(self.drops)
        # Bottom plates reach their buffers on Metal4 runs over the vdd rail. A run
        # further right lies higher, so no drop crosses another run.
        runs = [coupled for coupled, x in self.drops]
        self.columns = []
        for node, coupled, start in self.capacitors:
            top_riser = start + 300
            plate_riser = top_riser + 1600
            cap_x = top_riser - 1000
            # top plate on the ring node keeps the bottom plate's substrate load off the ring
            drawing.pcell("cmim", db.Trans(cap_x, cap_y), w="5u", l="5u")
            island_y = cap_y - 600 - 210 - 310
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
        drawing.label(METAL1, "vss", left + 300, vss_top - RAIL / 2, vss_rail)
        drawing.label(METAL1, "vdd", left + 300, vdd_bottom + RAIL / 2, vdd_rail)
        for net in ("vc", "vt", "ckv", "ckvb"):
            ty = self.track_y(net)
            x = max(self.spans[net]) + 200 if net.startswith("ck") else self.ring_span[0] + 300
            drawing.label(METAL3, net, x, ty, centred(x, ty, 400, TRACK))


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


def main():
    if len(sys.argv) < 2:
        sys.stderr.write("usage: dco.py OUT.gds\n")
        sys.exit(1)
    layout = db.Layout()
    layout.dbu = 0.001
    scratch = db.Layout()
    scratch.dbu = 0.001
    draft = Core(scratch)
    draft.build()
    core = Core(layout, plan_tracks(draft)).build()
    width = core.bbox().width() / 1000.0
    height = core.bbox().height() / 1000.0
    print("dco_core.width_um = %.2f" % width)
    print("dco_core.height_um = %.2f" % height)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
