# ==============================================================================
# sapdet_layout.py                     drawn leaf blocks from SG13_dev PCells
# ==============================================================================

import os
import sys

import pya

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":  (1, 0),   "GatPoly": (5, 0),   "Cont":      (6, 0),   "NWell": (31, 0),
    "Metal1": (8, 0),   "Via1":    (19, 0),  "Metal2":    (10, 0),  "Via2":  (29, 0),
    "Metal3": (30, 0),  "Via3":    (49, 0),  "Metal4":    (50, 0),  "Via4":  (66, 0),
    "Metal5": (67, 0),  "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT   = 25         # datatype of the pin labels

PAD         = 0.4   # via landing, large enough for the Metal1 to Metal4 area rules
CONT        = 0.16
VIA         = 0.19
VIA_PITCH   = 0.48
VIA_MARGIN  = 0.05
TOP_VIA     = 0.42
TOP_LANDING = 0.7   # Metal5 under a TopVia1
TOP_PAD     = 1.64  # TopMetal1 minimum width
MIM_MARGIN  = 0.6

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def um(value):
    return "%gu" % value


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(metal, text, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], TEXT)).insert(pya.DText(text, x, y))


def place(pcell, params, x, y, quarter_turns=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(quarter_turns, False, x, y)))


def shapes_of(instance, layer):
    """Boxes that a PCell drew on one layer, left to right, in top cell um."""
    region = pya.Region(instance.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu).transformed(instance.dcplx_trans)
             for polygon in region.each()]
    return sorted(boxes, key=lambda box: box.left)


def track(metal, x1, x2, y, width):
    rect(metal, x1, y - width / 2, x2, y + width / 2)


def riser(metal, x, y1, y2, width, upper=None, pad=PAD):
    """Vertical wire from y1 to y2, with a via stack up to upper at y2."""
    rect(metal, x - width / 2, y1, x + width / 2, y2)
    if upper:
        via(x, y2, metal, upper, pad)


def via_stack(x1, y1, x2, y2, lower, upper):
    """Pads from lower to upper metal over one box, joined by via arrays.

    TopVia1 is a single cut, under a TopMetal1 pad of minimum width and over
    a Metal5 landing of its own size.
    """
    first, last = METALS.index(lower), METALS.index(upper)
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    for metal in METALS[first:last + 1]:
        grow = 0.0
        if metal == "TopMetal1":
            grow = TOP_PAD / 2
        elif metal == "Metal5" and upper == "TopMetal1":
            grow = TOP_LANDING / 2
        rect(metal, min(x1, x - grow), min(y1, y - grow), max(x2, x + grow), max(y2, y + grow))

    columns = int((x2 - x1 - 2 * VIA_MARGIN - VIA) / VIA_PITCH) + 1
    rows = int((y2 - y1 - 2 * VIA_MARGIN - VIA) / VIA_PITCH) + 1
    left = x - ((columns - 1) * VIA_PITCH + VIA) / 2
    bottom = y - ((rows - 1) * VIA_PITCH + VIA) / 2
    for cut in CUTS[first:last]:
        if cut == "TopVia1":
            rect(cut, x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)
            continue
        for i in range(columns):
            for j in range(rows):
                cut_x, cut_y = left + i * VIA_PITCH, bottom + j * VIA_PITCH
                rect(cut, cut_x, cut_y, cut_x + VIA, cut_y + VIA)


def via(x, y, lower, upper, size=PAD):
    via_stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, lower, upper)


def gate_contact(x1, x2, edge, side, centres, cut, bar=(0.18, 0.62), strap=None):
    """Poly bar from x1 to x2 beyond an active edge (side +1 above, -1 below),
    a contact at every centre and an optional Metal1 strap over them.

    The distances in cut, bar and strap are taken from the edge. Returns the
    centre line of the strap.
    """
    def beyond(distance):
        return edge + side * distance

    rect("GatPoly", x1, beyond(bar[0]), x2, beyond(bar[1]))
    for x in centres:
        rect("Cont", x - CONT / 2, beyond(cut - CONT / 2), x + CONT / 2, beyond(cut + CONT / 2))
    if strap:
        rect("Metal1", x1, beyond(strap[0]), x2, beyond(strap[1]))
        return beyond((strap[0] + strap[1]) / 2)

# ------------------------------------------------------------------------------
# Detector, replica row and foot
# ------------------------------------------------------------------------------


def detector():
    devices = {
        "unit":     ("nmos", {"w": "3.2u", "l": "0.5u", "ng": "2"}),
        "tap":      ("cmim", {"w": "4u",   "l": "4u"}),
        "feed":     ("rppd", {"w": "0.5u", "l": "9.5u", "b": "0"}),
        "foot_res": ("rppd", {"w": "2u",   "l": "12.5u"}),
        "foot_cap": ("cmim", {"w": "26u",  "l": "26u"}),
    }

    # One column per unit, with the feed standing on the drain and the tap
    # lying over the feed. The detector's column sits in the middle of the
    # row, four replica columns either side and a dummy tied to vss at each end.
    row = ["dummy"] + ["rep"] * 4 + ["det"] + ["rep"] * 4 + ["dummy"]

    # The pitch is the tap plus the TopMetal1 space between two replica plates.
    # The detector's column gets 1 um more on each side, which keeps the vss
    # plates of its neighbours off its own bottom plate. The stack from each
    # inner node stays low enough to clear the vss plates on Metal5 and high
    # enough to clear the foot strap on TopMetal1.
    unit_pitch = 6.0
    det_gap    = 1.0
    stack_dx   = 1.0        # inner node's via stack, right of the drain
    stack_y    = 2.4
    feed_y     = 3.1        # bottom of the feed bodies
    tap_y      = 3.6        # MIM bottom of the tap row
    det_top    = 1.5        # det riser above the feed's outer end
    foot_y     = -1.0       # Metal2 foot bus under the sources
    ptap_y     = -2.6       # substrate tap strip
    cap_y      = -29.0      # MIM bottom of the foot cap
    res_x      = 15.0       # foot resistor, right of the foot cap
    res_y      = -19.0
    vss_x      = 17.8       # Metal1 return from the resistor's low end
    foot_drops = [-9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0]
    tap_size   = float(devices["tap"][1]["w"][:-1])
    plate      = (tap_y - MIM_MARGIN, tap_y + tap_size + MIM_MARGIN)

    # unit row, placed by the centre of each unit's middle stripe
    probe = place(*devices["unit"], 0, 0)
    middle = shapes_of(probe, "Metal1")[1].center().x
    probe.delete()

    centre = (len(row) - 1) / 2
    columns = [(slot - centre) * unit_pitch + det_gap * ((slot > centre) - (slot < centre))
               for slot in range(len(row))]

    sources = []
    rep_ends = []
    for x, role in zip(columns, row):
        unit = place(*devices["unit"], x - middle, 0)
        stripes = shapes_of(unit, "Metal1")
        gates = shapes_of(unit, "GatPoly")
        active = shapes_of(unit, "Activ")[0]
        gate_y = gate_contact(gates[0].left, gates[-1].right, active.top, 1,
                              [gate.center().x for gate in gates], 0.40, strap=(0.26, 0.62))

        # dummy, every stripe and the gate down to the substrate strip
        if role == "dummy":
            rect("Metal1", stripes[0].left, active.top, stripes[-1].right, gate_y + 0.18)
            for stripe in stripes:
                rect("Metal1", stripe.left, ptap_y + 0.5, stripe.right, active.bottom)
            riser("Metal1", x, gate_y, stack_y, 0.3, "Metal5")
            riser("Metal5", x, stack_y, plate[0] + 1.0, 1.0)
            continue

        # drains up into the gate bar, sources down to the foot bus
        for stripe in stripes[1::2]:
            rect("Metal1", stripe.left, active.top, stripe.right, gate_y)
        for stripe in stripes[0::2]:
            rect("Metal1", stripe.left, foot_y, stripe.right, active.bottom)
            via(stripe.center().x, foot_y, "Metal1", "Metal2")
            sources.append(stripe.center().x)

        # Inner node. The feed's inner end sits on the drain, and the stack
        # beside it climbs to the tap, the bottom plate for the detector and
        # the top plate for a replica. detrf never leaves its column.
        feed = place(*devices["feed"], x - 0.25, feed_y)
        ends = sorted(shapes_of(feed, "Metal1"), key=lambda box: box.bottom)
        inner, outer = ends[0], ends[-1]
        rect("Metal1", inner.left, gate_y, inner.right, inner.top)
        rect("Metal1", x, gate_y - 0.18, x + stack_dx + PAD / 2, stack_y + PAD / 2)
        place(*devices["tap"], x - tap_size / 2, tap_y)
        if role == "det":
            via(x + stack_dx, stack_y, "Metal1", "Metal5")
            rect("Metal5", x + stack_dx - PAD / 2, stack_y, x + stack_dx + PAD / 2, plate[0] + 0.1)
            label("Metal1", "detrf", x, gate_y)
            label("TopMetal1", "rfn", x, tap_y + tap_size / 2)
        else:
            via(x + stack_dx, stack_y, "Metal1", "TopMetal1")
            rect("TopMetal1", x + stack_dx - TOP_PAD / 2, stack_y, x + stack_dx + TOP_PAD / 2, tap_y + 1.0)
            label("Metal1", "rep%d" % (len(rep_ends) + 1), x, gate_y)

        # outer end, det straight up and rep to the bus over the row
        outer_x, outer_y = outer.center().x, outer.center().y
        via(outer_x, outer_y, "Metal1", "Metal2")
        if role == "det":
            riser("Metal2", outer_x, outer_y, outer_y + det_top, 0.3)
            label("Metal2", "det", outer_x, outer_y + det_top - 0.2)
        else:
            via(outer_x, outer_y, "Metal2", "Metal3")
            rep_ends.append((outer_x, outer_y))

    # substrate strip under the whole row
    row_left = columns[0] - 1.5
    row_right = max(columns[-1] + 1.5, vss_x + 0.5)
    place("ptap1", {"w": um(row_right - row_left), "l": "1u"}, row_left, ptap_y)
    label("Metal1", "vss", 0, ptap_y + 0.5)

    # Replica bottom plates joined on Metal5 (vss) out to the dummies, one
    # half each side. The halves stay apart around the detector's plate.
    for side in (-1, 1):
        rect("Metal5", side * (unit_pitch + det_gap - tap_size / 2 - MIM_MARGIN), plate[0],
             side * (columns[-1] + 0.5), plate[1])

    # rep bus over the feeds' outer ends, crossing the det riser on Metal3
    bus_y = rep_ends[0][1]
    track("Metal3", rep_ends[0][0] - PAD / 2, rep_ends[-1][0] + PAD / 2, bus_y, PAD)
    label("Metal3", "rep", rep_ends[0][0], bus_y)

    # foot bus
    track("Metal2", min(sources) - 0.2, max(max(sources) + 0.2, res_x + 1.2), foot_y, 0.5)
    label("Metal2", "foot", min(sources), foot_y)
    for x in foot_drops:
        via(x, foot_y, "Metal2", "TopMetal1")

    # bypass cap centred under the row, top plate straight up to the foot bus
    cap_size = float(devices["foot_cap"][1]["w"][:-1])
    place(*devices["foot_cap"], -cap_size / 2, cap_y)
    cap_top = cap_y + cap_size
    rect("TopMetal1", min(foot_drops) - 1.0, cap_top - 0.6, max(foot_drops) + 1.0, foot_y + TOP_PAD / 2)

    # bottom plate to the substrate strip at both ends of the row
    for side in (-1, 1):
        x = side * columns[-1]
        via(x, ptap_y + 0.5, "Metal1", "Metal5")
        rect("Metal5", x + side * PAD / 2, ptap_y + 0.5 + PAD / 2, side * (cap_size / 2 - 0.6), cap_top + 0.3)

    # foot resistor, high end to the foot bus and low end back to the strip
    resistor = place(*devices["foot_res"], res_x, res_y)
    contacts = sorted(shapes_of(resistor, "Metal1"), key=lambda box: box.bottom)
    low, high = contacts[0], contacts[-1]
    riser("Metal2", high.center().x, foot_y, high.center().y, PAD)
    via(high.center().x, high.center().y, "Metal1", "Metal2")
    rect("Metal1", low.left, low.bottom, vss_x + 0.2, low.top)
    riser("Metal1", vss_x, low.bottom - 1.5, ptap_y + 0.5, 0.4)
    place("ptap1", {"w": "1u", "l": "1u"}, vss_x - 0.5, low.bottom - 2.2)

# ------------------------------------------------------------------------------
# PTC diode and its caps
# ------------------------------------------------------------------------------


def ptc():
    devices = {
        "coupling": ("cmim", {"w": "11u",  "l": "11u"}),
        "diode":    ("nmos", {"w": "20u",  "l": "0.13u", "ng": "16"}),
        "return":   ("cmim", {"w": "27u",  "l": "27u"}),
    }

    # The diode sits between the two capacitors, so ptcn runs straight up into
    # the coupling cap's bottom plate and vss straight down into the return cap's.
    cap_return = place(*devices["return"], 0, 0).dbbox()

    diode_y = cap_return.top + 2.2
    diode = place(*devices["diode"], 1.5, diode_y)
    stripes = shapes_of(diode, "Metal1")
    gates = shapes_of(diode, "GatPoly")
    active = shapes_of(diode, "Activ")[0]
    place("ptap1", {"w": um(active.width()), "l": "1u"}, active.left, diode_y - 2.2)

    # the cmim's origin is its MIM corner, inside the bottom plate's margin
    bus_bottom, bus_top = active.top + 0.2, active.top + 1.75
    cap_coupling = place(*devices["coupling"], active.left - 1.0, bus_top + 0.6 + MIM_MARGIN).dbbox()

    # sources down to the vss strap over the substrate ties
    strap_left, strap_right = active.left - 0.5, active.right + 0.5
    for stripe in stripes[0::2]:
        rect("Metal1", stripe.left, diode_y - 0.6, stripe.right, stripe.bottom)
    via_stack(strap_left, diode_y - 2.2, strap_right, diode_y - 0.6, "Metal1", "Metal5")
    rect("Metal5", strap_left, cap_return.top - 0.1, strap_right, diode_y - 0.6)

    # gates and drains up to the ptcn bus
    centres = [gate.center().x for gate in gates]
    gate_contact(centres[0] - 0.15, centres[-1] + 0.15, active.top, 1, centres, 0.33, bar=(0.13, 0.53))
    for stripe in stripes[1::2]:
        rect("Metal1", stripe.left, stripe.top, stripe.right, bus_bottom + 0.1)
    rect("Metal1", strap_left, bus_bottom, strap_right, bus_top)
    via_stack(strap_left, bus_bottom + 0.4, strap_right, bus_top, "Metal1", "Metal5")
    rect("Metal5", strap_left, bus_bottom + 0.4, strap_right, cap_coupling.bottom + 0.1)

    # ports
    strap_x = (strap_left + strap_right) / 2
    label("TopMetal1", "rfn",  cap_coupling.center().x, cap_coupling.center().y)
    label("Metal5",    "ptcn", strap_x, (bus_bottom + bus_top) / 2 + 0.2)
    label("TopMetal1", "ptcr", cap_return.center().x, cap_return.center().y)
    label("Metal1",    "vss",  strap_x, diode_y - 1.4)

# ------------------------------------------------------------------------------
# Input mux and test divider
# ------------------------------------------------------------------------------


def testmux():
    # instance: PCell, w, l, fingers, gate net, stripe nets from left to right
    switches = {
        "xndet": ("nmos", "2u",  "0.13u", 1, "sel_det",   ["dpath", "inp"]),
        "xnrep": ("nmos", "1u",  "0.13u", 1, "sel_rep",   ["rep", "inp"]),
        "xntap": ("nmos", "1u",  "0.13u", 1, "sel_tap",   ["tap", "inp"]),
        "xntin": ("nmos", "40u", "0.13u", 8, "sel_tap",   ["tin", "top"] * 4 + ["tin"]),
        "xpdet": ("pmos", "2u",  "0.13u", 1, "sel_det_b", ["dpath", "inp"]),
        "xprep": ("pmos", "1u",  "0.13u", 1, "sel_rep_b", ["rep", "inp"]),
        "xptap": ("pmos", "1u",  "0.13u", 1, "sel_tap_b", ["tap", "inp"]),
        "xptin": ("pmos", "20u", "0.13u", 4, "sel_tap_b", ["tin", "top"] * 2 + ["tin"]),
    }
    tie = {"w": "1u", "l": "1u"}

    # 390 um of w=1u rppd folded into ten stripes, the schematic's l and b
    divider   = {"w": "1u", "l": "37.86u", "b": "9"}
    isolation = {"w": "1u", "l": "58u",    "b": "0"}

    # divider units by slot, plus and minus nets; the tap-to-rep unit sits in
    # the middle and a dummy tied to vss closes each end
    units = [
        ("vss", "vss"),
        ("top", "mid1"), ("mid1", "mid2"), ("mid2", "mid3"), ("mid3", "mid4"),
        ("tap", "rep"),
        ("mid4", "mid5"), ("mid5", "mid6"), ("mid6", "mid7"), ("mid7", "mid8"),
        ("mid8", "tap"),
        ("vss", "vss"),
    ]

    # stripe_pitch is the MOS PCell's source and drain pitch at l=0.13u, and
    # it moves with any change of l.
    unit_pitch   = 13.0
    stripe_pitch = 0.51
    track_pitch  = 0.7
    mos_y        = -14.0
    upper        = ["vss", "mid4", "tap", "rep", "top", "inp", "dpath", "tin"]
    lower        = ["sel_det", "sel_det_b", "sel_rep", "sel_rep_b", "sel_tap",
                    "sel_tap_b", "vdd"]
    track_y      = {net: -1.5 - track_pitch * i for i, net in enumerate(upper)}
    track_y.update({net: mos_y - 1.5 - track_pitch * i for i, net in enumerate(lower)})

    # left edge of every device in the transistor row, NMOS and then PMOS
    row = [("ptap1", 18.0), ("xndet", 20.0), ("xnrep", 22.0), ("xntap", 24.0),
           ("xntin", 26.0), ("ptap1", 31.5), ("xpdet", 35.5), ("xprep", 37.5),
           ("xptap", 39.5), ("xptin", 41.5), ("ntap1", 45.0)]
    isolation_at = (16.0, mos_y - 7.5)
    pull_downs   = [("tm0", 50.0), ("tm1", 78.0)]
    ports        = {"rep", "tin", "inp", "sel_det", "sel_det_b", "sel_rep",
                    "sel_rep_b", "sel_tap", "sel_tap_b", "tm0", "tm1", "vdd", "vss"}
    track_y.update({net: mos_y - 1.5 - track_pitch * len(lower) for net, _ in pull_downs})

    drops = {}

    def drop(net, x, y, width=0.3):
        """Metal1 from (x, y) to the net's track, landed on it with a via."""
        riser("Metal1", x, y, track_y[net], width, "Metal2", pad=0.3)
        drops.setdefault(net, []).append(x)

    # divider row
    for slot, (plus, minus) in enumerate(units):
        x = slot * unit_pitch
        place("rppd", divider, x, 0.0)
        pads = {"plus": (x + 0.5, -0.28, plus), "minus": (x + 11.12, -0.33, minus)}

        # dummy, both ends and a substrate tap on vss
        if plus == minus:
            rect("Metal1", x + 0.02, -0.48, x + 11.6, -0.13)
            place("ptap1", tie, x + 5.3, -3.5)
            drop("vss", x + 5.8, -0.3)
            rect("Metal1", x + 5.65, -2.6, x + 5.95, -0.3)
            continue

        # neighbours in series share a Metal1 jumper, the rest go to tracks
        if slot + 1 < len(units) and units[slot + 1][0] == minus:
            rect("Metal1", x + 10.64, -0.48, x + unit_pitch + 0.98, -0.13)
            del pads["minus"]
        if slot > 0 and units[slot - 1][1] == plus:
            del pads["plus"]
        for pad_x, pad_y, net in pads.values():
            drop(net, pad_x, pad_y)

    # transmission gates and taps
    for name, x in row:
        if name == "ptap1":
            place("ptap1", tie, x, mos_y)
            drop("vss", x + 0.5, mos_y + 0.9)
            continue
        if name == "ntap1":
            place("ntap1", tie, x, mos_y + 1.5)
            drop("vdd", x + 0.5, mos_y + 1.6)
            continue

        pcell, w, l, fingers, gate, stripes = switches[name]
        place(pcell, {"w": w, "l": l, "ng": str(fingers)}, x, mos_y)
        height = float(w[:-1]) / fingers
        for index, net in enumerate(stripes):
            drop(net, x + 0.15 + stripe_pitch * index, mos_y + height - 0.1, 0.16)

        first, last = x + 0.405, x + 0.405 + stripe_pitch * (fingers - 1)
        centres = [first + stripe_pitch * finger for finger in range(fingers)]
        gate_contact(first - 0.15, last + 0.15, mos_y, -1, centres, 0.50, bar=(0.18, 0.65))
        rect("Metal1", first - 0.13, mos_y - 0.63, last + 0.13, mos_y - 0.37)
        drop(gate, (first + last) / 2, mos_y - 0.5)

    # One well holds the PMOS row and its tap. The deck grows a buried layer
    # inside every large well, and the tap's own nBuLay must lie within it to
    # avoid a notch (NBL.a).
    rect("NWell", 35.19, mos_y - 0.31, 47.5, mos_y + 5.31)

    # Mode pin pull-downs right of the well, drain on the left stripe and
    # source on the right. The tap strip above keeps the long channel within
    # reach of a substrate tie (LU.b) and leaves room for the drain's drop.
    for pin, x in pull_downs:
        place("nmos", {"w": "0.3u", "l": "20u", "ng": "1"}, x, mos_y)
        drop(pin, x + 0.15, mos_y + 0.2, 0.16)
        gate_contact(x + 0.7, x + 1.3, mos_y, -1, [x + 1.0], 0.50, bar=(0.18, 0.65))
        rect("Metal1", x + 0.87, mos_y - 0.63, x + 1.13, mos_y - 0.37)
        drop("vdd", x + 1.0, mos_y - 0.5)
        place("ptap1", {"w": "19.4u", "l": "1u"}, x + 1.5, mos_y + 1.2)
        rect("Metal1", x + 20.45, mos_y + 0.2, x + 20.61, mos_y + 1.6)
        drop("vss", x + 8.0, mos_y + 2.1)

    # isolation resistor, det on the right end
    x, y = isolation_at
    place("rppd", isolation, x, y, quarter_turns=3)
    drop("dpath", x - 0.28, y - 0.5)
    label("Metal1", "det", x + 58.28, y - 0.5)

    # tracks and port labels
    for net, places in drops.items():
        track("Metal2", min(places) - 0.3, max(places) + 0.3, track_y[net], 0.3)
        if net in ports:
            label("Metal2", net, min(places), track_y[net])

# ------------------------------------------------------------------------------
# Miller readout op-amp
# ------------------------------------------------------------------------------


def opamp():
    # The pair and the mirror are per side and are drawn as unit fingers, so
    # their finger counts must be even. The resistor's last column is its
    # number of series segments, also even.
    sizes = {
        #  name       w        l      ng
        "tail":   (  20.0,   1.0,   10),
        "pair":   ( 240.0,   1.0,   24),
        "mirror": (  20.0,   4.0,    2),
        "out":    ( 120.0,   4.0,   12),
        "load":   (  60.0,   1.0,   30),
        "rz":     (   1.0, 120.0,    4),
        "cc":     (  24.0,  24.0,    1),
    }
    wire = 0.5      # Metal2 track width
    lane = 0.6      # Metal3 lane width

    def mos(kind, w, l, ng, x, y):
        """Device with its active corner at (x, y); stripe centres and gate spans."""
        place(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y)
        pitch = l + 0.38
        stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
        gates = [(x + 0.34 + i * pitch, x + 0.34 + l + i * pitch) for i in range(ng)]
        return stripes, gates

    def gate_bar(x1, x2, edge, side):
        count = int((x2 - x1 + 0.06) / 0.36)
        start = (x1 + x2) / 2 - (count * 0.36 - 0.20) / 2
        centres = [start + 0.08 + i * 0.36 for i in range(count)]
        return gate_contact(x1, x2, edge, side, centres, 0.44, strap=(0.30, 0.58))

    def drop(x, y_from, y_to):
        riser("Metal1", x, y_from, y_to, 0.16, "Metal2")

    def tie_dummy(stripe, gate_left, y_edge, y_gate):
        riser("Metal1", stripe, y_edge, y_gate, 0.16)
        rect("Metal1", stripe - 0.08, y_gate - 0.14, gate_left + 0.1, y_gate + 0.14)

    # floor plan
    w_tail, l_tail, ng_tail     = sizes["tail"]
    w_pair, l_pair, ng_pair     = sizes["pair"]
    w_mir,  l_mir,  ng_mir      = sizes["mirror"]
    w_out,  l_out,  ng_out      = sizes["out"]
    w_load, l_load, ng_load     = sizes["load"]
    w_rz,   l_rz,   segments_rz = sizes["rz"]
    w_cc,   l_cc,   _           = sizes["cc"]

    finger_pair = w_pair / ng_pair
    finger_mir  = w_mir / ng_mir
    finger_out  = w_out / ng_out
    finger_top  = max(w_tail / ng_tail, w_load / ng_load)
    pitch_pair  = l_pair + 1.0
    pitch_mir   = l_mir + 1.2

    width_out  = ng_out * (l_out + 0.38) + 0.30
    width_tail = ng_tail * (l_tail + 0.38) + 0.30
    width_load = ng_load * (l_load + 0.38) + 0.30
    width_top  = width_tail + 1.0 + width_load
    right      = max(width_out, width_top)

    # Metal3 lanes
    lane_tail = -2.7
    lane_d    = -1.5
    lane_x    = right + 1.3
    lane_out  = right + 2.7

    # output NMOS over the bottom substrate tap
    place("ptap1", {"w": um(width_out), "l": um(1.0)}, 0, 0)
    label("Metal1", "vss", 1.0, 0.5)

    y_out_track = 1.9
    y_out = 2.8
    stripes, gates = mos("nmos", w_out, l_out, ng_out, 0, y_out)
    for i, x in enumerate(stripes):
        if i % 2:
            drop(x, y_out, y_out_track)
        else:
            riser("Metal1", x, 0.5, y_out, 0.16)
    track("Metal2", stripes[1] - PAD, lane_out, y_out_track, wire)
    via(lane_out, y_out_track, "Metal2", "Metal3")

    y_gate_out = gate_bar(gates[0][0], gates[-1][1], y_out + finger_out, 1)
    via(gates[-1][1] - 0.3, y_gate_out, "Metal1", "Metal2")
    track("Metal2", gates[-1][1] - 0.3, lane_x, y_gate_out, wire)
    via(lane_x, y_gate_out, "Metal2", "Metal3")

    # load mirror, ABBA between dummies
    units = ["dummy"] + ["d", "x", "x", "d"] * (ng_mir // 2) + ["dummy"]
    right_mir = len(units) * pitch_mir - 0.52

    y_ptap = y_gate_out + 0.8
    place("ptap1", {"w": um(right_mir), "l": um(1.0)}, 0, y_ptap)
    rect("Metal1", -0.8, 0.3, -0.3, y_ptap + 0.7)
    rect("Metal1", -0.8, 0.3, 0.5, 0.7)
    rect("Metal1", -0.8, y_ptap + 0.3, 0.5, y_ptap + 0.7)

    y_mir_x = y_ptap + 1.6
    y_mir_d = y_mir_x + 1.0
    y_mir = y_mir_d + 0.9
    active_gates = []
    for i, net in enumerate(units):
        stripes, gates = mos("nmos", finger_mir, l_mir, 1, i * pitch_mir, y_mir)
        y_gate_mir = gate_bar(gates[0][0], gates[0][1], y_mir + finger_mir, 1)
        riser("Metal1", stripes[0], y_ptap + 0.5, y_mir, 0.16)
        if net == "dummy":
            riser("Metal1", stripes[1], y_ptap + 0.5, y_mir, 0.16)
            tie_dummy(stripes[0], gates[0][0], y_mir + finger_mir, y_gate_mir)
        else:
            drop(stripes[1], y_mir, y_mir_x if net == "x" else y_mir_d)
            active_gates.append(gates[0])

    rect("Metal1", active_gates[0][0], y_gate_mir - 0.14, active_gates[-1][1], y_gate_mir + 0.14)
    via(active_gates[0][0] + 0.3, y_gate_mir, "Metal1", "Metal2")
    track("Metal2", lane_d, active_gates[0][0] + 0.3, y_gate_mir, wire)
    via(lane_d, y_gate_mir, "Metal2", "Metal3")

    track("Metal2", 0, lane_x, y_mir_x, wire)
    track("Metal2", lane_d, right_mir, y_mir_d, wire)
    via(lane_x, y_mir_x, "Metal2", "Metal3")
    via(lane_d, y_mir_d, "Metal2", "Metal3")

    # Input pair, two rows in common centroid, own well on the tail. Row one
    # has its tracks below and its gates above, row two the reverse, so that
    # both rows share the inp and inn tracks between them.
    x_pair = 1.8
    y_row1 = y_gate_mir + 5.5
    y_row2 = y_row1 + finger_pair + 3.6
    y_inp = y_row1 + finger_pair + 1.25
    y_inn = y_row1 + finger_pair + 2.25
    tracks_row1 = {"tail": y_row1 - 0.85, "d": y_row1 - 1.85, "x": y_row1 - 2.85}
    tracks_row2 = {net: y_row2 + finger_pair + (y_row1 - y) for net, y in tracks_row1.items()}

    pattern = ["inp", "inn", "inn", "inp"]
    row1 = ["dummy"] + [pattern[i % 4] for i in range(ng_pair)] + ["dummy"]
    row2 = ["dummy"] + [pattern[(i + 2) % 4] for i in range(ng_pair)] + ["dummy"]
    drain = {"inp": "x", "inn": "d"}
    gate_track = {"inp": y_inp, "inn": y_inn}

    for y_row, row, tracks, side in ((y_row1, row1, tracks_row1, -1),
                                     (y_row2, row2, tracks_row2, 1)):
        edge_sd = y_row if side < 0 else y_row + finger_pair
        edge_gate = y_row + finger_pair if side < 0 else y_row
        for i, net in enumerate(row):
            stripes, gates = mos("pmos", finger_pair, l_pair, 1, x_pair + i * pitch_pair, y_row)
            y_gate = gate_bar(gates[0][0], gates[0][1], edge_gate, -side)
            drop(stripes[0], edge_sd, tracks["tail"])
            if net == "dummy":
                drop(stripes[1], edge_sd, tracks["tail"])
                tie_dummy(stripes[0], gates[0][0], edge_gate, y_gate)
                continue
            drop(stripes[1], edge_sd, tracks[drain[net]])

            # Row one rises on the left of its gate, row two on the right. The
            # two risers of a column run side by side between the inp and inn
            # tracks, so each stays 0.3 um wide, clear of M1.e's 0.22 um space
            # beside a wider line.
            x_riser = gates[0][0] + 0.15 if side < 0 else gates[0][1] - 0.15
            riser("Metal1", x_riser, y_gate, gate_track[net], 0.3, "Metal2")

    right_pair = x_pair + len(row1) * pitch_pair - 0.32
    track("Metal2", x_pair, right_pair, y_inp, wire)
    track("Metal2", x_pair, right_pair, y_inn, wire)
    label("Metal2", "inp", x_pair + 0.3, y_inp)
    label("Metal2", "inn", x_pair + 0.3, y_inn)

    # A tap ring keeps every unit within 20 um of a well tie (LU.a).
    x_ring_right = right_pair + 0.8
    y_ring_bottom = tracks_row1["x"] - 1.45
    y_ring_top = tracks_row2["x"] + 0.45
    for y in (y_ring_bottom, y_ring_top):
        place("ntap1", {"w": um(x_ring_right + 1.0), "l": um(1.0)}, 0, y)
    for x in (0, x_ring_right):
        place("ntap1", {"w": um(1.0), "l": um(y_ring_top - y_ring_bottom - 1.8)}, x, y_ring_bottom + 1.4)
        rect("Metal1", x + 0.1, y_ring_bottom + 0.5, x + 0.9, y_ring_top + 0.5)
        for y in (tracks_row1["tail"], tracks_row2["tail"]):
            via(x + 0.5, y, "Metal1", "Metal2")
    rect("NWell", -0.5, y_ring_bottom - 0.5, x_ring_right + 1.5, y_ring_top + 1.5)

    for tracks in (tracks_row1, tracks_row2):
        track("Metal2", lane_tail, x_ring_right + 1.0, tracks["tail"], wire)
        track("Metal2", lane_d, right_pair, tracks["d"], wire)
        track("Metal2", x_pair, lane_x, tracks["x"], wire)
        via(lane_tail, tracks["tail"], "Metal2", "Metal3")
        via(lane_d, tracks["d"], "Metal2", "Metal3")
        via(lane_x, tracks["x"], "Metal2", "Metal3")

    # tail and second-stage load in the vdd well
    y_top = y_ring_top + 4.5
    y_top_track = y_top + finger_top + 0.85
    y_ntap = y_top_track + 0.85
    stripes_tail, gates_tail = mos("pmos", w_tail, l_tail, ng_tail, 0, y_top)
    stripes_load, gates_load = mos("pmos", w_load, l_load, ng_load, width_tail + 1.0, y_top)

    y_pbias = gate_bar(gates_tail[0][0], gates_tail[-1][1], y_top, -1)
    gate_bar(gates_load[0][0], gates_load[-1][1], y_top, -1)
    rect("Metal1", gates_tail[-1][1], y_pbias - 0.14, gates_load[0][0], y_pbias + 0.14)
    label("Metal1", "pbias", gates_tail[0][0] + 0.5, y_pbias)

    place("ntap1", {"w": um(width_top), "l": um(1.0)}, 0, y_ntap)
    label("Metal1", "vdd", 1.0, y_ntap + 0.5)
    for stripes, finger in ((stripes_tail, w_tail / ng_tail), (stripes_load, w_load / ng_load)):
        for i, x in enumerate(stripes):
            if i % 2:
                drop(x, y_top + finger, y_top_track)
            else:
                riser("Metal1", x, y_top + finger, y_ntap + 0.5, 0.16)
    track("Metal2", lane_tail, stripes_tail[-2] + PAD, y_top_track, wire)
    track("Metal2", stripes_load[1] - PAD, lane_out, y_top_track, wire)
    via(lane_tail, y_top_track, "Metal2", "Metal3")
    via(lane_out, y_top_track, "Metal2", "Metal3")
    rect("NWell", -0.5, y_top - 1.0, width_top + 0.5, y_ntap + 1.5)

    # lanes
    riser("Metal3", lane_tail, tracks_row1["tail"] - 0.3, y_top_track + 0.3, lane)
    riser("Metal3", lane_d, y_mir_d - 0.3, tracks_row2["d"] + 0.3, lane)
    riser("Metal3", lane_x, y_gate_out - 0.3, tracks_row2["x"] + 0.3, lane)
    riser("Metal3", lane_out, y_out_track - 0.3, y_top_track + 0.3, lane)
    label("Metal3", "out", lane_out, y_out_track + 1.0)

    # Miller capacitor, bottom plate to out outside the MIM area
    x_cc = lane_out + 2.0
    y_cc = 1.0
    place("cmim", {"w": um(w_cc), "l": um(l_cc)}, x_cc, y_cc)
    y_cc_out = y_cc + l_cc - 1.5
    rect("Metal5", lane_out - 0.4, y_cc_out - 1.0, x_cc, y_cc_out + 1.0)
    via(lane_out, y_cc_out, "Metal3", "Metal5")

    # The nulling resistor is a serpentine of straight segments above the
    # capacitor, which LVS merges in series. x enters at the first segment's
    # foot, and z leaves at the last one's foot and climbs to the top plate.
    length = l_rz / segments_rz
    x_rz = [lane_out + 2.0 + i * 2.5 for i in range(segments_rz)]
    y_rz = y_cc + l_cc + 3.0
    y_foot = y_rz - 0.28
    y_head = y_rz + length + 0.28
    for i, x in enumerate(x_rz):
        place("rppd", {"w": um(w_rz), "l": um(length)}, x, y_rz)
        if i + 1 < segments_rz:
            y_link = y_head if i % 2 == 0 else y_foot
            rect("Metal1", x + 0.02, y_link - 0.15, x_rz[i + 1] + w_rz - 0.02, y_link + 0.15)

    x_in = x_rz[0] + w_rz / 2
    via(x_in, y_foot, "Metal1", "Metal2")
    track("Metal2", lane_x, x_in, y_foot, wire)
    via(lane_x, y_foot, "Metal2", "Metal3")

    x_z = x_rz[-1] + w_rz / 2
    via(x_z, y_foot, "Metal1", "TopMetal1")
    rect("TopMetal1", x_z - TOP_PAD / 2, y_cc + l_cc - 1.0, x_z + TOP_PAD / 2, y_foot + TOP_PAD / 2)

# ------------------------------------------------------------------------------
# Feedback string and tester access resistors
# ------------------------------------------------------------------------------


def feedback():
    unit   = {"w": "0.5u", "l": "90u",    "b": "0"}
    bypass = {"w": "9u",   "l": "9u"}
    access = {"w": "1u",   "l": "37.86u", "b": "9"}

    # R1's three runs of three sit among R2's nine, with a dummy tied to vss
    # at each end. The centroids of R1 and R2 are a third of a slot apart.
    row = ["dummy", "r2", "r1", "r1", "r1", "r2", "r2", "r2", "r2", "r2",
           "r1", "r1", "r1", "r2", "r1", "r1", "r1", "r2", "r2", "dummy"]

    unit_pitch = 2.0
    length     = 90.0
    bottom_y   = -0.28      # contact centres of the rhigh units
    top_y      = length + 0.28
    track_y    = {"out": -1.6, "ref": -2.4, "fb": length + 1.6}
    tap_y      = -5.0
    access_x   = -14.0      # tester access column, out below and ref above
    access_y   = {"out": 0.0, "ref": 46.0}
    pins       = {"out": "tout", "ref": "tref"}
    return_x   = access_x - 1.0
    column_x   = len(row) * unit_pitch + 3.0    # MIM corner of the capacitor column
    bypass_y   = 1.0        # MIM corner of the bypass across R2
    string_y   = 15.0       # MIM corner of the lowest of the six across R1
    mim_pitch  = 11.0
    mim        = float(bypass["w"][:-1])

    def centre(slot):
        return slot * unit_pitch + 0.25

    def join(first, y):
        rect("Metal1", first * unit_pitch + 0.02, y - 0.13, (first + 1) * unit_pitch + 0.48, y + 0.13)

    def hop(first, last, y):
        for slot in (first, last):
            via(centre(slot), y, "Metal1", "Metal2")
        track("Metal2", centre(first), centre(last), y, PAD)

    def drop(net, x, y):
        riser("Metal1", x, y, track_y[net], 0.3, "Metal2")

    # resistor row
    for slot in range(len(row)):
        place("rhigh", unit, slot * unit_pitch, 0.0)

    # R2 snakes from out at the bottom of its first unit to fb at the top of
    # its last, and hops over each run of R1 on Metal2.
    r2_slots = [slot for slot, kind in enumerate(row) if kind == "r2"]
    drop("out", centre(r2_slots[0]), bottom_y)
    for index, (first, last) in enumerate(zip(r2_slots, r2_slots[1:])):
        y = top_y if index % 2 == 0 else bottom_y
        if last == first + 1:
            join(first, y)
        else:
            hop(first, last, y)
    drop("fb", centre(r2_slots[-1]), top_y)

    # each run of R1 from fb at the top of its first unit to ref at the
    # bottom of its third
    r1_slots = [slot for slot, kind in enumerate(row) if kind == "r1"]
    for first in r1_slots[::3]:
        drop("fb", centre(first), top_y)
        join(first, bottom_y)
        join(first + 1, top_y)
        drop("ref", centre(first + 2), bottom_y)

    # substrate strip under the whole block
    tap_left = return_x - 1.0
    tap_right = len(row) * unit_pitch + 1.0
    place("ptap1", {"w": um(tap_right - tap_left), "l": "1u"}, tap_left, tap_y)
    label("Metal1", "vss", tap_left + 1.0, tap_y + 0.5)

    # dummies, both ends strapped down to the strip on the outer side
    for slot, side in ((0, -1), (len(row) - 1, 1)):
        x = slot * unit_pitch
        outer = x + 0.25 + side * 1.2
        for y in (bottom_y, top_y):
            rect("Metal1", min(outer, x + 0.02), y - 0.13, max(outer, x + 0.48), y + 0.13)
        rect("Metal1", outer - 0.15, tap_y + 0.5, outer + 0.15, top_y + 0.13)

    # tester access, plus end to its net and minus end to the pin
    for net, y in access_y.items():
        place("rppd", access, access_x, y)
        label("Metal1", pins[net], access_x + 11.12, y - 0.33)
    drop("out", access_x + 0.5, -0.28)

    # the upper unit's ref end returns down the left side on Metal2
    ref_end = access_y["ref"] - 0.28
    via(access_x + 0.5, ref_end, "Metal1", "Metal2")
    track("Metal2", return_x, access_x + 0.5, ref_end, PAD)
    rect("Metal2", return_x - PAD / 2, track_y["ref"], return_x + PAD / 2, ref_end)

    # Bypass column. The lowest cap sits across R2 (top plate on out), the
    # six above it across R1 (top plates on fb, bottom plates on ref).
    for index in range(6):
        place("cmim", bypass, column_x, string_y + index * mim_pitch)
    place("cmim", bypass, column_x, bypass_y)
    string_top = string_y + 5 * mim_pitch + mim

    # ref plate, and its strap down the right side past the R2 cap
    plate_left, plate_right = column_x - MIM_MARGIN, column_x + mim + MIM_MARGIN
    strap_x = plate_right + 1.2
    rect("Metal5", plate_left, string_y - MIM_MARGIN, strap_x + 0.4, string_top + MIM_MARGIN)
    rect("Metal5", strap_x - 0.4, track_y["ref"] - 0.4, strap_x + 0.4, string_y)
    via(strap_x, track_y["ref"], "Metal2", "Metal5")

    # fb top plates, joined to the R2 cap's bottom plate through one TopVia1
    # in the gap and carried up to the fb track
    link_y = bypass_y + mim + 2.6
    rect("TopMetal1", column_x + 0.09, link_y - TOP_PAD / 2, column_x + mim - 0.09, string_top - 0.09)
    rect("Metal5", plate_left, bypass_y + mim, plate_right, link_y + 0.7)
    via(column_x + 1.0, link_y, "Metal5", "TopMetal1")
    fb_x = column_x + 1.0
    rect("TopMetal1", fb_x - TOP_PAD / 2, string_top - 1.0, fb_x + TOP_PAD / 2, track_y["fb"] + TOP_PAD / 2)
    via(fb_x, track_y["fb"], "Metal2", "TopMetal1")

    # out top plate down to the out track
    out_x = column_x + 1.0
    rect("TopMetal1", out_x - TOP_PAD / 2, track_y["out"] - TOP_PAD / 2, out_x + TOP_PAD / 2, bypass_y + 1.0)
    via(out_x, track_y["out"], "Metal2", "TopMetal1")

    # tracks and port labels
    track("Metal2", access_x + 0.3, out_x, track_y["out"], PAD)
    track("Metal2", return_x - PAD / 2, strap_x, track_y["ref"], PAD)
    track("Metal2", centre(r1_slots[0]), fb_x, track_y["fb"], PAD)
    for net in ("out", "ref", "fb"):
        label("Metal2", net, centre(7) + 1.0, track_y[net])

# ------------------------------------------------------------------------------
# PMOS mirror bank
# ------------------------------------------------------------------------------


def bias():
    # One letter for each drain stripe and the two fingers either side of it,
    # rows from the bottom: r reference, d detector, e replica, p PTC. The
    # detector sits among the replica and the reference among the PTC units.
    rows = [
        "pppprpp" "eeedeeee" "rpppppp",
        "pprppp" "eeeeedeeeee" "pppppp",
        "ppppppp" "eeeedeee" "rprpppp",
    ]
    nets = {"r": "pbias", "d": "idet", "e": "irep", "p": "iptc"}

    finger_w  = 2.0
    length    = 1.0
    row_pitch = 4.8
    tap_y     = -1.9        # ntap strip under each row
    track_y   = {"iptc": 0.3, "irep": 1.0, "idet": 1.7}     # Metal2 over the active
    widest    = max(len(letters) for letters in rows)
    edge      = (widest + 1) * (length + 0.38) + 0.15        # widest row's active, each side
    vdd_x     = -edge - 0.8
    lane_x    = {net: edge + 1.0 + 0.9 * i for i, net in enumerate(["pbias", "idet", "irep", "iptc"])}

    drains = {letter: [] for letter in nets}
    tracks = {}
    straps = []
    for index, letters in enumerate(rows):
        y = index * row_pitch
        fingers = 2 * len(letters) + 2
        params = {"w": um(finger_w * fingers), "l": um(length), "ng": str(fingers)}

        # row centred on its middle stripe, one dummy finger at each end
        probe = place("pmos", params, 0, y)
        middle = shapes_of(probe, "Metal1")[len(letters) + 1].center().x
        probe.delete()
        device = place("pmos", params, -middle, y)
        stripes = shapes_of(device, "Metal1")
        gates = shapes_of(device, "GatPoly")
        active = shapes_of(device, "Activ")[0]

        place("ntap1", {"w": um(2 * edge + 0.7), "l": "1u"}, vdd_x - 0.5, y + tap_y)
        tap_top = y + tap_y + 0.5

        # active gates to the pbias strap above the row and on to its lane
        strap_y = gate_contact(gates[1].left, gates[-2].right, active.top, 1,
                               [gate.center().x for gate in gates[1:-1]], 0.40, strap=(0.26, 0.62))
        rect("Metal1", gates[-2].right, strap_y - 0.18, lane_x["pbias"], strap_y + 0.18)
        via(lane_x["pbias"], strap_y, "Metal1", "Metal3")
        straps.append(strap_y)

        # dummy gates contacted below the row and tied to the sources beside them
        for gate, outer, inner in ((gates[0], stripes[0], stripes[1]),
                                   (gates[-1], stripes[-1], stripes[-2])):
            gate_contact(gate.left, gate.right, active.bottom, -1, [gate.center().x], 0.40)
            rect("Metal1", min(outer.left, inner.left), active.bottom - 0.62,
                 max(outer.right, inner.right), active.bottom - 0.26)

        # sources down to the ntap strip
        for stripe in stripes[1::2] + [stripes[0], stripes[-1]]:
            rect("Metal1", stripe.left, tap_top, stripe.right, active.bottom)

        # drains to their Metal2 track, the reference's up into the strap
        for letter, stripe in zip(letters, stripes[2:-1:2]):
            x = stripe.center().x
            drains[letter].append((x, y))
            net = nets[letter]
            if net == "pbias":
                rect("Metal1", stripe.left, active.top, stripe.right, strap_y)
                continue
            via(x, y + track_y[net], "Metal1", "Metal2")
            tracks.setdefault((net, y + track_y[net]), []).append(x)

    # Every device's centroid must fall on the bank's centre, so that a
    # gradient moves all four alike.
    centre_y = (len(rows) - 1) * row_pitch / 2
    for letter, points in drains.items():
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        if abs(x) > 1e-6 or abs(y - centre_y) > 1e-6:
            sys.stderr.write(f"sapdet_layout.py: bias centroid of {nets[letter]} at ({x:g}, {y:g})\n")
            sys.exit(1)

    # tracks out to the Metal3 lanes
    for (net, y), places in tracks.items():
        track("Metal2", min(places) - 0.2, lane_x[net], y, PAD)
        via(lane_x[net], y, "Metal2", "Metal3")
    for net, x in lane_x.items():
        ends = straps if net == "pbias" else [y for (name, y) in tracks if name == net]
        riser("Metal3", x, min(ends) - 0.2, max(ends) + 0.2, PAD)
        label("Metal3", net, x, (min(ends) + max(ends)) / 2)

    # vdd spine joining the ntap strips, one well over the bank
    top_y = (len(rows) - 1) * row_pitch
    rect("Metal1", vdd_x - 0.25, tap_y + 0.2, vdd_x + 0.25, top_y + tap_y + 0.8)
    label("Metal1", "vdd", vdd_x, tap_y + 0.5)
    well_bottom = tap_y - 0.5
    rect("NWell", vdd_x - 1.0, well_bottom, edge + 0.7, top_y + 2.0 + 1.1)

    # substrate ties to vss under the well
    place("ptap1", {"w": um(lane_x["iptc"] + 0.5 - vdd_x + 1.0), "l": "1u"}, vdd_x - 1.0, well_bottom - 1.6)
    label("Metal1", "vss", 0, well_bottom - 1.1)

# ------------------------------------------------------------------------------
# Core decoupling, mirror hold and quiet supply
# ------------------------------------------------------------------------------


def supply():
    decap   = {"w": "130u",  "l": "2u",    "ng": "13"}
    damping = {"w": "12u",   "l": "0.5u",  "b": "0"}
    series  = {"w": "0.5u",  "l": "33u",   "b": "0"}
    quiet   = {"w": "36.5u", "l": "36.5u"}

    spine      = 3.0        # vss on Metal1 and Metal2 along the left edge
    vdd_x      = (3.5, 6.5) # vdd on Metal1 beside it
    damping_x  = 7.73       # rppd column between the vdd spine and the well
    well_x     = 9.0
    well_y     = 3.0
    active_x   = 9.5
    finger     = 10.0
    row_w      = 31.24      # active of a 13 finger row at l=2u
    column_gap = 1.0
    tap_gap    = 0.5        # row active to ntap active
    gate_gap   = 0.92       # two rows sharing one gate bar, their pSD 0.32 apart
    bar        = (0.18, gate_gap - 0.18)
    gate_strap = 2.0        # Metal2 over each gate bar
    pitch      = 0.5        # gate contacts along a bar
    series_x   = 7.8        # vdd end of the rhigh body
    series_y   = 1.5        # centre line of the rhigh body, below the well
    mim_x      = 4.0
    mim_y      = 3.0
    mim_size   = float(quiet["w"][:-1])

    def contacts(x1, x2):
        count = int((x2 - x1 - 0.4) / pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        return [start + i * pitch for i in range(count)]

    def to_tap(stripes, y1, y2):
        for stripe in stripes:
            rect("Metal1", stripe.left, y1, stripe.right, y2)

    def damper(strap_y):
        """rppd across the column, its far head to the vss spine on Metal2."""
        resistor = place("rppd", damping, damping_x, strap_y - 6.0, quarter_turns=1)
        far, near = sorted(shapes_of(resistor, "Metal1"), key=lambda box: box.left)
        for head in (far, near):
            via_stack(head.left, head.bottom, head.right, head.top, "Metal1", "Metal2")
        rect("Metal2", 0.0, far.bottom, far.right, far.top)
        return near.left

    # Vertical order. Two columns of eight rows, the rows in pairs that share
    # a gate bar, with an ntap strip below, between and above the pairs. The
    # bottom bar goes straight to vss, the next two through their rppd, and
    # the top pair holds the mirror gate, so its bar goes to pbias.
    gate_nets = ["vss", "damped", "damped", "pbias"]
    y = well_y + 0.5
    taps = [y]
    rows = []
    y += 1.0 + tap_gap
    for net in gate_nets:
        rows.append((y, 1, net))
        y += finger + gate_gap
        rows.append((y, -1, net))
        y += finger + tap_gap
        taps.append(y)
        y += 1.0 + tap_gap
    well_top = taps[-1] + 1.5
    columns = [active_x, active_x + row_w + column_gap]
    right = columns[-1] + row_w + 0.5

    # decoupling and hold rows, every stripe to its ntap strip
    for index, (row_y, side, net) in enumerate(rows):
        gates = []
        for column_x in columns:
            device = place("pmos", decap, column_x, row_y)
            stripes = shapes_of(device, "Metal1")
            active = shapes_of(device, "Activ")[0]
            gates += shapes_of(device, "GatPoly")
            if side > 0:
                to_tap(stripes, taps[index // 2] + 0.5, active.bottom)
            else:
                to_tap(stripes, active.top, taps[index // 2 + 1] + 0.5)
        if side < 0:
            continue

        # one bar across both columns also takes the gates of the row above
        x1, x2 = gates[0].left, gates[-1].right
        strap_y = gate_contact(x1, x2, active.top, 1, contacts(x1, x2), gate_gap / 2, bar, bar)
        via_stack(x1, active.top + bar[0], x2, active.top + bar[1], "Metal1", "Metal2")
        if net == "vss":
            track("Metal2", 0.0, right, strap_y, gate_strap)
        elif net == "damped":
            track("Metal2", damper(strap_y), right, strap_y, gate_strap)
        else:
            track("Metal2", x1, right, strap_y, gate_strap)
            hold_y = strap_y

    # ntap strips on vdd, joined to its spine
    for tap_y in taps:
        place("ntap1", {"w": um(right - 0.5 - active_x), "l": "1u"}, active_x, tap_y)
        rect("Metal1", vdd_x[0], tap_y + 0.03, active_x + 0.5, tap_y + 0.97)
    rect("NWell", well_x, well_y, right, well_top)
    rect("Metal1", vdd_x[0], 0.0, vdd_x[1], well_top)

    # substrate ties under the vss spine
    place("ptap1", {"w": "1u", "l": um(well_top - 1.0)}, 1.0, 0.5)
    rect("Metal1", 0.0, 0.0, spine, well_top)
    via_stack(0.0, 0.0, spine, well_top, "Metal1", "Metal2")

    # MIM over the rows, bottom plate out to the vss spine on Metal5
    place("cmim", quiet, mim_x, mim_y)
    plate = (mim_y - MIM_MARGIN, mim_y + mim_size + MIM_MARGIN)
    rect("Metal5", 0.0, plate[0], mim_x, plate[1])
    via_stack(0.0, plate[0], spine, plate[1], "Metal2", "Metal5")

    # rhigh below the well, vdd end to the spine and vddq end up to the top plate
    resistor = place("rhigh", series, series_x + 33.0, series_y - 0.25, quarter_turns=1)
    ends = sorted(shapes_of(resistor, "Metal1"), key=lambda box: box.left)
    low, high = ends[0], ends[-1]
    rect("Metal1", vdd_x[1] - 0.1, low.bottom, low.right, low.top)
    quiet_x, quiet_y = high.center().x, high.center().y
    riser("Metal1", quiet_x, 0.0, quiet_y, 0.3)
    via(quiet_x, quiet_y, "Metal1", "TopMetal1")
    rect("TopMetal1", mim_x + mim_size - 1.5, quiet_y, quiet_x + TOP_PAD / 2, mim_y + 1.0)

    # ports on the bottom edge, pbias on the right
    label("Metal2", "vss",   spine / 2, 0.3)
    label("Metal1", "vdd",   sum(vdd_x) / 2, 0.3)
    label("Metal1", "vddq",  quiet_x, 0.3)
    label("Metal2", "pbias", right - 0.5, hold_y)

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

BLOCKS = {
    "sapdet_detector": detector,
    "sapdet_ptc":      ptc,
    "sapdet_testmux":  testmux,
    "sapdet_opamp":    opamp,
    "sapdet_feedback": feedback,
    "sapdet_bias":     bias,
    "sapdet_supply":   supply,
}

# KLayout exits with 0 after sys.exit("message"), so the message is written
# first and the exit code given as a number.
cell = globals().get("cell")
if cell not in BLOCKS:
    sys.stderr.write(f"sapdet_layout.py: -rd cell= must be one of {', '.join(BLOCKS)}, not {cell!r}\n")
    sys.exit(1)
out = globals().get("out", f"build/gds/{cell}.gds")

pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(cell)
BLOCKS[cell]()

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
