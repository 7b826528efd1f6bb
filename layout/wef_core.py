import math
import os

import pya

OUTPUT = os.environ.get("WEF_CORE_GDS", "build/layout/wef_core.gds")

# device tables: name, model, w, l, drain, gate, source (um), and the number of fingers where more than one
# rows are mirror images about the comparator's axis: each pair is listed from the row's ends inwards,
# the left device first, and the right one is drawn mirrored
# every pmos is drawn with fingers of 2 um or less, with more fingers than its entry gives where needed, so
# its row's NWell stays too narrow to generate a buried layer (NBL.a)


def halved(entry):
    name, model, w, l, drain, gate, source, *fingers = entry
    fingers = fingers[0] if fingers else 1
    assert fingers == 1 or fingers % 2 == 0, f"{name}: an odd number of fingers cannot be halved"
    # a device of one finger is halved in width, one of several keeps its finger width
    return (name, model, w / 2, l, drain, gate, source, max(1, fingers // 2))


# the threshold gates' drivers switch every cycle in operation and stand still while the cal gate shorts
# REF+ and REF-, so whatever they couple unequally onto the two REF hold nodes is an offset that the
# calibration cannot see: each is drawn as two halves mirrored about the axis, between the threshold gates
# and the centre, and the cal gate sits on the axis between static neighbours
TRACKHOLD_DRIVERS_N = [
    ("xtrk_ref_n", "nmos", 2.0, 0.13, "trk_ref", "trk_refb", "vss"),
    ("xtrk_refb_nt", "nmos", 2.0, 0.13, "trk_refb", "trk", "trk_ref_mid"),
    ("xtrk_refb_ns", "nmos", 2.0, 0.13, "trk_ref_mid", "shortb", "vss"),
]
TRACKHOLD_DRIVERS_P = [
    ("xtrk_ref_p", "pmos", 4.0, 0.13, "trk_ref", "trk_refb", "vdd"),
    ("xtrk_refb_pt", "pmos", 2.0, 0.13, "trk_refb", "trk", "vdd"),
    ("xtrk_refb_ps", "pmos", 2.0, 0.13, "trk_refb", "shortb", "vdd"),
]
TRACKHOLD_DRIVER_HALVES_N = [(halved(entry),) * 2 for entry in TRACKHOLD_DRIVERS_N]
TRACKHOLD_DRIVER_HALVES_P = [(halved(entry),) * 2 for entry in TRACKHOLD_DRIVERS_P]

TRACKHOLD_NMOS_PAIRS = [
    (("xgate_inp_n", "nmos", 6.0, 0.5, "tiap", "trk", "inp", 2), ("xgate_inn_n", "nmos", 6.0, 0.5, "tian", "trk", "inn", 2)),
    (("xgate_refp_n", "nmos", 6.0, 0.5, "vthp", "trk_ref", "refp", 2), ("xgate_refn_n", "nmos", 6.0, 0.5, "vthn", "trk_ref", "refn", 2)),
    *TRACKHOLD_DRIVER_HALVES_N,
]
TRACKHOLD_NMOS_CENTRE = [
    ("xshortb_nc", "nmos", 0.6, 0.13, "shortb", "cal", "shortb_mid"),
    ("xshortb_nb", "nmos", 0.6, 0.13, "shortb_mid", "bypb", "vss"),
    "ptap1",
    ("xgate_cal_n", "nmos", 1.5, 0.5, "refp", "short", "refn"),
    "ptap1",
    ("xshort_n", "nmos", 0.3, 0.13, "short", "shortb", "vss"),
    ("xbypb_n", "nmos", 0.3, 0.13, "bypb", "byp", "vss"),
]

TRACKHOLD_PMOS_PAIRS = [
    (("xgate_inp_p", "pmos", 6.0, 0.5, "tiap", "trkb", "inp", 3), ("xgate_inn_p", "pmos", 6.0, 0.5, "tian", "trkb", "inn", 3)),
    (("xgate_refp_p", "pmos", 6.0, 0.5, "vthp", "trk_refb", "refp", 3), ("xgate_refn_p", "pmos", 6.0, 0.5, "vthn", "trk_refb", "refn", 3)),
    *TRACKHOLD_DRIVER_HALVES_P,
]
TRACKHOLD_PMOS_CENTRE = [
    ("xshortb_pc", "pmos", 0.6, 0.13, "shortb", "cal", "vdd"),
    ("xshortb_pb", "pmos", 0.6, 0.13, "shortb", "bypb", "vdd"),
    ("xgate_cal_p", "pmos", 1.5, 0.5, "refp", "shortb", "refn"),
    ("xshort_p", "pmos", 0.6, 0.13, "short", "shortb", "vdd"),
    ("xbypb_p", "pmos", 0.6, 0.13, "bypb", "byp", "vdd"),
]

# name, w, l, top plate, bottom plate; each pair is one row, drawn mirrored about the axis
TRACKHOLD_CAP_PAIRS = [
    (("xcap_refp", 14.0, 14.0, "refp", "vss"), ("xcap_refn", 14.0, 14.0, "refn", "vss")),
    (("xcap_inp", 14.0, 14.0, "inp", "vss"), ("xcap_inn", 14.0, 14.0, "inn", "vss")),
]

# the quad, its tails and their current sources are drawn as halves, so each has its centroid on the axis;
# the switched tails sit between their sources and the icmp diode; the sources are drawn with 20 um fingers,
# half the schematic's count, so the tail row stays within the hold capacitors' width
COMPARATOR_QUAD_HALVES = [
    ("dummy", "nmos", 20.0, 1.0, "vss", "vss", "vss", 2),
    ("xin_p", "nmos", 20.0, 1.0, "xn", "inp", "tail_in", 2),
    ("xin_n", "nmos", 20.0, 1.0, "xp", "inn", "tail_in", 2),
    ("xref_n", "nmos", 20.0, 1.0, "xn", "refn", "tail_ref", 2),
    ("xref_p", "nmos", 20.0, 1.0, "xp", "refp", "tail_ref", 2),
]
COMPARATOR_TAIL_HALVES = [
    ("xsrc_in", "nmos", 160.0, 0.5, "src_in", "icmp", "vss", 8),
    ("xsrc_ref", "nmos", 160.0, 0.5, "src_ref", "icmp", "vss", 8),
    ("xtail_in", "nmos", 32.0, 0.13, "tail_in", "clk1", "src_in", 4),
    ("xtail_ref", "nmos", 32.0, 0.13, "tail_ref", "clk1", "src_ref", 4),
]
COMPARATOR_TAIL_CENTRE = [
    ("xtail_bias", "nmos", 3.0, 0.5, "icmp", "icmp", "vss"),
]
COMPARATOR_ICMP_CAP = ("xcap_icmp", 6.0, 6.0, "icmp", "vss")

# every other quad device is drawn mirrored, so a drain strip on xn faces one on xp and the tails face each other
QUAD_FLIPPED = [number for number, entry in enumerate(COMPARATOR_QUAD_HALVES) if entry[0] in ("xin_n", "xref_p")]

# the latch devices and everything on lp and ln sit innermost, each side holding its own node's drains
# and sources; a device between the two sides (an equalizing switch, say) goes into the row's centre list,
# where a tie is named by its model
COMPARATOR_NMOS_PAIRS = [
    (("xstage_reset", "nmos", 2.0, 0.2, "resetb", "ln", "lp"), ("xstage_set", "nmos", 2.0, 0.2, "setb", "lp", "ln")),
    (("xlatch_np", "nmos", 12.0, 0.25, "lp", "ln", "xp", 4), ("xlatch_nn", "nmos", 12.0, 0.25, "ln", "lp", "xn", 4)),
]
COMPARATOR_NMOS_CENTRE = ["ptap1"]

COMPARATOR_PMOS_PAIRS = [
    (("xreset_xp", "pmos", 0.5, 0.13, "xp", "clk1", "vdd"), ("xreset_xn", "pmos", 0.5, 0.13, "xn", "clk1", "vdd")),
    (("xrestore_xp", "pmos", 2.0, 0.13, "xp", "trkb", "vdd"), ("xrestore_xn", "pmos", 2.0, 0.13, "xn", "trkb", "vdd")),
    (("xclear_reset", "pmos", 0.5, 0.13, "resetb", "clk1", "vdd"), ("xclear_set", "pmos", 0.5, 0.13, "setb", "clk1", "vdd")),
    (("xkeep_reset", "pmos", 0.5, 0.13, "resetb", "setb", "vdd"), ("xkeep_set", "pmos", 0.5, 0.13, "setb", "resetb", "vdd")),
    (("xreset_lp", "pmos", 1.0, 0.13, "lp", "clk1", "vdd"), ("xreset_ln", "pmos", 1.0, 0.13, "ln", "clk1", "vdd")),
    (("xlatch_pp", "pmos", 12.0, 0.15, "lp", "ln", "vdd", 6), ("xlatch_pn", "pmos", 12.0, 0.15, "ln", "lp", "vdd", 6)),
]
COMPARATOR_PMOS_CENTRE = []

# the nand latch and the output buffers have rows of their own just above the comparator's, with the
# cross-coupled pair innermost, so latch and latchb stay a few um long instead of crossing the latch rows
NAND_NMOS_PAIRS = [
    (("xout_qn", "nmos", 2.0, 0.13, "q", "latchb", "vss"), ("xout_qbn", "nmos", 1.0, 0.13, "qb", "latch", "vss")),
    (("xnandb_nr", "nmos", 4.0, 0.13, "nandb_mid", "resetb", "vss"), ("xnand_ns", "nmos", 4.0, 0.13, "nand_mid", "setb", "vss")),
    (("xnandb_nl", "nmos", 4.0, 0.13, "latchb", "latch", "nandb_mid"), ("xnand_nl", "nmos", 4.0, 0.13, "latch", "latchb", "nand_mid")),
]
NAND_NMOS_CENTRE = []

NAND_PMOS_PAIRS = [
    (("xout_qp", "pmos", 4.0, 0.13, "q", "latchb", "vdd"), ("xout_qbp", "pmos", 2.0, 0.13, "qb", "latch", "vdd")),
    (("xnandb_pr", "pmos", 6.0, 0.13, "latchb", "resetb", "vdd"), ("xnand_ps", "pmos", 6.0, 0.13, "latch", "setb", "vdd")),
    (("xnandb_pl", "pmos", 1.0, 0.13, "latchb", "latch", "vdd"), ("xnand_pl", "pmos", 1.0, 0.13, "latch", "latchb", "vdd")),
]
NAND_PMOS_CENTRE = []

# nets routed as mirror images of each other
MIRRORED_NETS = [
    ("lp", "ln"), ("inp", "inn"), ("refp", "refn"), ("tiap", "tian"), ("vthp", "vthn"), ("q", "qb"),
    ("xcompare_xn", "xcompare_xp"), ("xcompare_resetb", "xcompare_setb"), ("xcompare_latchb", "xcompare_latch"),
    ("xcompare_nandb_mid", "xcompare_nand_mid"),
    *[(f"dp{k}", f"dn{k}") for k in range(6)],
]

BANK = {"unit_w": 0.15, "unit_l": 0.39, "bits": 6, "rows": 7, "columns": 9, "dummy_space": 0.23}

CORE_PORTS = ["vdd", "vss", "tiap", "tian", "vthp", "vthn", "trk", "trkb", "cal", "byp", "clk1", "clks", "icmp",
              "dp0", "dp1", "dp2", "dp3", "dp4", "dp5", "dn0", "dn1", "dn2", "dn3", "dn4", "dn5", "q", "qb"]

PMOS_FINGER_MAX = 2.0

# routing grid
TRACK_PITCH = 0.48
SPINE_PITCH = 0.6
CHANNEL_MARGIN = 0.6
BAND_GAP = 0.6
BANK_GAP = 1.2
RUN_GAP = 0.3
# the latch nodes' spines stay this far from the axis, which keeps their coupling to each other small
LATCH_SPINE_OFFSET = 1.5
LATCH_NODES = {"lp": -1, "ln": 1}
TWINNED_NETS = {"vss", "xhold_trk_ref", "xhold_trk_refb"}
HOLD_PAIRS = [("inp", "inn"), ("refp", "refn")]
GUARDED_NODES = {"lp", "ln", "inp", "inn", "refp", "refn"}
SHIELDED_NODES = GUARDED_NODES | {"xcompare_xn", "xcompare_xp"}
SECOND_STAGE_PAIRS = [("xcompare_resetb", "xcompare_setb"), ("xcompare_latchb", "xcompare_latch")]
# the nand latch's spines run only past its own rows, so they may sit next to a latch node's column
SPACED_NODES = GUARDED_NODES | {"xcompare_latch", "xcompare_latchb"}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "metal2": (10, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3_label": (30, 25), "metal3_pin": (30, 2),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, left, bottom, right, top):
    cell.shapes(LAYER[layer]).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, layer, x, y):
    square(cell, layer, x, y, 0.42 if layer == "topvia1" else 0.19)


def shapes_box(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(LAYER[layer]))
    return region.bbox().to_dtype(layout.dbu)


def strips(cell):
    region = pya.Region(cell.begin_shapes_rec(LAYER["metal1"]))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


_pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    return _pcells[key]


class Element:
    """A drawn cell, the box that sets its spacing, and its pins as (role, x, y, direction)."""

    def __init__(self, cell, body, pins, kind):
        self.cell, self.body, self.pins, self.kind = cell, body, pins, kind


_elements = {}


def gate_contact(cell, gate):
    # the poly pad sits below the diffusion and below a pmos's pSD, so its contact is clear of both
    centre = snap(gate.center().x)
    half = max(0.15, gate.width() / 2)
    rect(cell, "gatpoly", gate.left, -0.30, gate.right, gate.bottom + 0.01)
    rect(cell, "gatpoly", centre - half, -0.60, centre + half, -0.30)
    square(cell, "cont", centre, -0.45, 0.16)
    rect(cell, "metal1", centre - 0.13, -0.63, centre + 0.13, -0.27)
    return centre


def tie_gate(cell, left_strip, centre):
    rect(cell, "metal1", left_strip.left, -0.63, centre + 0.13, -0.27)
    rect(cell, "metal1", left_strip.left, -0.30, left_strip.right, left_strip.bottom + 0.05)


def mos(model, w, l, tied=False, fingers=1):
    key = ("mos", model, w, l, tied, fingers)
    if key in _elements:
        return _elements[key]
    device = pcell(model, w=f"{w}u", l=f"{l}u", ng=fingers)
    cell = layout.create_cell(f"{model}_{w:g}_{l:g}" + f"_ng{fingers}" * (fingers > 1) + "_dummy" * tied)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    metal = strips(device)
    centre = gate_contact(cell, shapes_box(device, "gatpoly"))
    pins = []
    # strips alternate between source and drain from the left
    for number, strip in enumerate(metal):
        x, top = snap(strip.center().x), strip.top
        # a short strip gets a taller pad to reach the Metal1 minimum area
        rect(cell, "metal1", x - 0.105, top - 0.29, x + 0.105, max(top, top - 0.29 + 0.45 * (strip.height() < 0.5)))
        via(cell, "via1", x, top - 0.145)
        pins.append(("sd"[number % 2], x, top - 0.145, "up"))
    if tied:
        assert fingers == 1
        tie_gate(cell, metal[0], centre)
        pins = [("b", x, y, direction) for _, x, y, direction in pins]
    else:
        via(cell, "via1", centre, -0.45)
        pins.append(("g", centre, -0.45, "down"))
    element = Element(cell, shapes_box(device, "activ"), pins, model)
    _elements[key] = element
    return element


def unit(w, l, dummy):
    """Bank unit: source and drain bridged on top; a dummy's gate is tied to them, a unit's meets the row's poly line."""
    key = ("unit", w, l, dummy)
    if key in _elements:
        return _elements[key]
    device = pcell("nmos", w=f"{w}u", l=f"{l}u", ng=1)
    cell = layout.create_cell(f"bank_unit" + "_dummy" * dummy)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    left, right = strips(device)[0], strips(device)[-1]
    gate = shapes_box(device, "gatpoly")
    centre = snap(gate.center().x)
    rect(cell, "metal1", left.left, left.top - 0.04, right.right, left.top + 0.26)
    if dummy:
        gate_contact(cell, gate)
        tie_gate(cell, left, centre)
    else:
        via(cell, "via1", centre, left.top + 0.11)
    element = Element(cell, shapes_box(device, "activ"), [("sd", centre, snap(left.top + 0.11), "up")], "nmos")
    _elements[key] = element
    return element


def tap(model, wired=True):
    if ("tap", model, wired) in _elements:
        return _elements["tap", model, wired]
    size = 1.0 if model == "ntap1" else 0.78  # an ntap1 narrower than 1 um breaks NBL.a
    device = pcell(model, w=f"{size}u", l=f"{size}u")
    cell = layout.create_cell(model + "_tie" + "_bare" * (not wired))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    if wired:
        via(cell, "via1", size / 2, size / 2)
    element = Element(cell, shapes_box(device, "activ"), [("b", size / 2, size / 2, "up")], model)
    _elements["tap", model, wired] = element
    return element


def capacitor(w, l):
    """MIM capacitor with both plates brought down to Metal2 below it."""
    key = ("cap", w, l)
    if key in _elements:
        return _elements[key]
    device = pcell("cmim", w=f"{w}u", l=f"{l}u")
    cell = layout.create_cell(f"cmim_{w:g}_{l:g}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    plate = shapes_box(device, "topmetal1")
    top_x = snap(plate.left + 0.82)
    rect(cell, "topmetal1", plate.left, -1.94, plate.left + 1.64, plate.bottom + 0.5)
    via(cell, "topvia1", top_x, -1.31)
    square(cell, "metal5", top_x, -1.31, 0.62)
    bottom_x = snap(w + 0.2)
    rect(cell, "metal5", bottom_x - 0.15, -1.4, bottom_x + 0.15, -0.5)
    for x, y in ((top_x, -1.31), (bottom_x, -1.1)):
        via(cell, "via4", x, y)
        for metal, lower in (("metal4", "via3"), ("metal3", "via2"), ("metal2", None)):
            rect(cell, metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            if lower:
                via(cell, lower, x, y)
    element = Element(cell, shapes_box(device, "metal5"), [("a", top_x, -1.31, "down"), ("b", bottom_x, -1.1, "down")], "cap")
    _elements[key] = element
    return element


class Segment:
    """A row of elements in its own cell, with pins as (net, x, y, direction) in the cell's coordinates."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.width = 0.0
        self.kept_clear = False


GAPS = {("nmos", "nmos"): 0.5, ("pmos", "pmos"): 0.5, ("cap", "cap"): 1.6}


def row(name, entries):
    """Place (element, nets, mirrored) entries left to right; pmos get one well and one pSD over the row."""
    segment = Segment(name)
    x, previous = 0.0, None
    for element, nets, mirrored in entries:
        if previous:
            x += GAPS.get((previous.kind, element.kind), 1.0)
        if mirrored:
            origin = snap(x + element.body.right)
            trans = pya.DTrans(2, True, origin, 0)
        else:
            origin = snap(x - element.body.left)
            trans = pya.DTrans(pya.DVector(origin, 0))
        segment.cell.insert(pya.DCellInstArray(element.cell.cell_index(), trans))
        for role, px, py, direction in element.pins:
            segment.pins.append((nets[role], snap(origin - px if mirrored else origin + px), py, direction))
        x = x + element.body.width()
        previous = element
    segment.width = x
    if any(element.kind == "pmos" for element, *_ in entries):
        well = shapes_box(segment.cell, "nwell")
        rect(segment.cell, "nwell", well.left, well.bottom, well.right, well.top)
        implant = pya.Region(segment.cell.begin_shapes_rec(LAYER["psd"])).bbox().to_dtype(layout.dbu)
        rect(segment.cell, "psd", implant.left, implant.bottom, implant.right, implant.top)
    return segment


def symmetric_row(name, pairs, centre, tie_model, flipped=()):
    """A row that is its own mirror image: ties at both ends, the pairs' left devices, the centre, the right devices mirrored.

    The pairs numbered in flipped have their left device mirrored and their right one not."""
    tie = (*tie_entry(tie_model), False)
    left = [(element, nets, number in flipped) for number, ((element, nets), _) in enumerate(pairs)]
    right = [(element, nets, number not in flipped) for number, (_, (element, nets)) in reversed(list(enumerate(pairs)))]
    middle = [(element, nets, False) for element, nets in centre]
    return row(name, [tie, *left, *middle, *right, tie])


def device_nets(entry, prefix):
    name, model, w, l, drain, gate, source, *_ = entry
    local = lambda net: net if net in CORE_PORTS or net in INNER_SHARED else f"{prefix}_{net}"
    return {"d": local(drain), "g": local(gate), "s": local(source), "b": "vss"}


INNER_SHARED = {"inp", "inn", "refp", "refn", "lp", "ln"}


def transistor(entry, prefix):
    name, model, w, l, drain, gate, source, *fingers = entry
    tied = name == "dummy"
    fingers = fingers[0] if fingers else 1
    if model == "pmos":
        fingers = max(fingers, math.ceil(w / PMOS_FINGER_MAX - 1e-6))
    element = mos(model, snap(w), l, tied=tied, fingers=fingers)
    return element, ({"b": "vss"} if tied else device_nets(entry, prefix))


def tie_entry(model):
    """A substrate tie (ptap1) on vss or a well tie (ntap1) on vdd."""
    return tap(model), {"b": "vss" if model == "ptap1" else "vdd"}


def centre_entry(entry, prefix):
    """A row's centre entry: a transistor, or a tie named by its model."""
    return tie_entry(entry) if isinstance(entry, str) else transistor(entry, prefix)


def pair_entries(pairs, prefix):
    """The left and right transistors of each mirrored pair of a row."""
    return [(transistor(left, prefix), transistor(right, prefix)) for left, right in pairs]


def trackhold():
    """Track-and-hold: switch rows with the inp/inn and refp/refn gates paired about the axis, hold capacitors on top."""
    nmos_pairs = pair_entries(TRACKHOLD_NMOS_PAIRS, "xhold")
    nmos_centre = [centre_entry(entry, "xhold") for entry in TRACKHOLD_NMOS_CENTRE]
    pmos_pairs = pair_entries(TRACKHOLD_PMOS_PAIRS, "xhold")
    pmos_centre = [centre_entry(entry, "xhold") for entry in TRACKHOLD_PMOS_CENTRE]
    rows = {
        "switch_n": symmetric_row("trackhold_nmos", nmos_pairs, nmos_centre, "ptap1"),
        "switch_p": symmetric_row("trackhold_pmos", pmos_pairs, pmos_centre, "ntap1"),
    }
    for number, pair in enumerate(TRACKHOLD_CAP_PAIRS):
        (left, right) = [(capacitor(w, l), {"a": top, "b": bottom}) for _, w, l, top, bottom in pair]
        rows[f"caps{number}"] = row(f"trackhold_caps{number}", [(*left, False), (*right, True)])
    return rows


def comparator():
    """Comparator: the common-centroid quad between its dummies, the tails with their sources, the n and p rows, the nand latch."""
    quad = [(transistor(halved(entry), "xcompare"),) * 2 for entry in COMPARATOR_QUAD_HALVES]
    tails = [(transistor(halved(entry), "xcompare"),) * 2 for entry in COMPARATOR_TAIL_HALVES]
    bias = [transistor(entry, "xcompare") for entry in COMPARATOR_TAIL_CENTRE]
    name, w, l, top, bottom = COMPARATOR_ICMP_CAP
    tie = (tap("ptap1"), {"b": "vss"}, False)

    def paired(name, pairs, centre, tie_model):
        pairs = pair_entries(pairs, "xcompare")
        centre = [centre_entry(entry, "xcompare") for entry in centre]
        return symmetric_row(name, pairs, centre, tie_model)

    return {
        "quad": symmetric_row("comparator_quad", quad, [(tap("ptap1"), {"b": "vss"})], "ptap1", flipped=QUAD_FLIPPED),
        "tails": symmetric_row("comparator_tails", tails, bias, "ptap1"),
        "nmos": paired("comparator_nmos", COMPARATOR_NMOS_PAIRS, COMPARATOR_NMOS_CENTRE, "ptap1"),
        "pmos": paired("comparator_pmos", COMPARATOR_PMOS_PAIRS, COMPARATOR_PMOS_CENTRE, "ntap1"),
        "nand_nmos": paired("comparator_nand_nmos", NAND_NMOS_PAIRS, NAND_NMOS_CENTRE, "ptap1"),
        "nand_pmos": paired("comparator_nand_pmos", NAND_PMOS_PAIRS, NAND_PMOS_CENTRE, "ntap1"),
        # the tail row's 20 um fingers reach farther than 20 um from its own ties, so the capacitor's row has two
        "cap": row("comparator_cap", [tie, (capacitor(w, l), {"a": top, "b": bottom}, False), tie]),
    }


def bank_pattern(rows, columns, bits):
    """Bit of each slot: bit 0 in the centre, the other bits in point-symmetric pairs, grouped so that a row holds few runs."""
    slots = [(r, c) for r in range(rows) for c in range(columns)]
    centre = (rows // 2, columns // 2)
    pattern = {centre: 0}
    pairs = [slot for slot in slots if slot < (rows - 1 - slot[0], columns - 1 - slot[1])]
    assert len(pairs) == 2 ** (bits - 1) - 1
    # the centre row's pairs take one whole bit, so that row is two runs beside bit 0
    centre_bit = next(bit for bit in range(1, bits) if 2 ** (bit - 1) == columns // 2)
    order = [bit for bit in range(bits - 1, 0, -1) if bit != centre_bit for _ in range(2 ** (bit - 1))]
    order += [centre_bit] * 2 ** (centre_bit - 1)
    for slot, bit in zip(pairs, order):
        pattern[slot] = pattern[(rows - 1 - slot[0], columns - 1 - slot[1])] = bit
    return pattern


def runs(pattern, row, columns):
    """Consecutive units of one bit in a row, as (bit, count)."""
    found = []
    for c in range(columns):
        bit = pattern[row, c]
        if found and found[-1][0] == bit:
            found[-1][1] += 1
        else:
            found.append([bit, 1])
    return [tuple(run) for run in found]


def run_cell(w, l, count):
    """Units of one bit in a row as the fingers of one device, source and drain strips bridged on top."""
    key = ("run", w, l, count)
    if key in _elements:
        return _elements[key]
    device = pcell("nmos", w=f"{snap(w * count):g}u", l=f"{l}u", ng=count)
    cell = layout.create_cell(f"bank_run{count}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    metal = strips(device)
    rect(cell, "metal1", metal[0].left, metal[0].top - 0.04, metal[-1].right, metal[0].top + 0.26)
    gates = pya.Region(device.begin_shapes_rec(LAYER["gatpoly"]))
    gates.merge()
    centres = sorted(snap(p.bbox().to_dtype(layout.dbu).center().x) for p in gates.each())
    middle = snap((metal[0].left + metal[-1].right) / 2)
    via(cell, "via1", middle, metal[0].top + 0.11)
    element = Element(cell, shapes_box(device, "activ"), [("sd", middle, snap(metal[0].top + 0.11), "up")], "nmos")
    element.gates = centres
    _elements[key] = element
    return element


def bank(prefix, node, bit_nets):
    """Trim bank in one cell, drawn for the left side: bit lines on the outer edge, the node's spine over the inner dummies."""
    w, l = BANK["unit_w"], BANK["unit_l"]
    rows, columns, bits = BANK["rows"], BANK["columns"], BANK["bits"]
    pattern = bank_pattern(rows, columns, bits)
    segment = Segment(prefix)
    cell = segment.cell
    ptap = tap("ptap1", wired=False)
    dummy = unit(w, l, True)
    span = dummy.body.width()

    # rows of runs between one dummy column on each side, each row centred
    widths = []
    for r in range(rows):
        parts = [run_cell(w, l, count).body.width() for _, count in runs(pattern, r, columns)]
        widths.append(sum(parts) + RUN_GAP * (len(parts) - 1))
    bit_x = [snap(0.3 + TRACK_PITCH * k) for k in range(bits)]
    outer = snap(bit_x[-1] + 0.6)
    outer_dummy = snap(outer + 0.78 + 0.6)
    middle = snap(outer_dummy + span + RUN_GAP + max(widths) / 2)
    inner_dummy = snap(middle + max(widths) / 2 + RUN_GAP)
    inner_rail = snap(inner_dummy + span + 0.3)
    spine = snap(inner_dummy + dummy.pins[0][1])

    # each row's bits on tracks, the innermost run's bit lowest, since the next row's node line passes above its stub
    layouts = []
    for r in range(rows):
        x = snap(middle - widths[r] / 2)
        placed = []
        for bit, count in runs(pattern, r, columns):
            element = run_cell(w, l, count)
            placed.append((bit, element, x))
            x = snap(x + element.body.width() + RUN_GAP)
        present = sorted({bit for bit, *_ in placed}, key=lambda bit: (bit != placed[-1][0], -bit))
        tracks = {bit: snap(0.9 + TRACK_PITCH * number) for number, bit in enumerate(present)}
        layouts.append((placed, tracks))
    highest = max(max(tracks.values()) for _, tracks in layouts)
    inner_stub = max(tracks[placed[-1][0]] for placed, tracks in layouts)
    row_pitch = snap(math.ceil(max(highest + 0.145 + 0.21 - 0.245, inner_stub + 0.145 + 0.21 + 0.45, 1.4) / 0.05) * 0.05)
    bottom, top = -0.63 - 0.4, (rows + 1) * row_pitch + 1.0
    reach = {k: bottom for k in range(bits)}

    for r in range(-1, rows + 1):
        y = (r + 1) * row_pitch
        cell.insert(pya.DCellInstArray(ptap.cell.cell_index(), pya.DTrans(pya.DVector(outer, y))))
        if not 0 <= r < rows:
            count = int((inner_dummy - outer_dummy) / (span + BANK["dummy_space"]))
            step = (inner_dummy - outer_dummy) / count
            for k in range(count + 1):
                cell.insert(pya.DCellInstArray(dummy.cell.cell_index(), pya.DTrans(pya.DVector(snap(outer_dummy + k * step), y))))
            rect(cell, "metal1", outer + 0.39, y + 0.24, inner_rail + 0.3, y + 0.54)
            continue
        for x in (outer_dummy, inner_dummy):
            cell.insert(pya.DCellInstArray(dummy.cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        rect(cell, "metal1", outer + 0.39, y + 0.24, outer_dummy + 0.2, y + 0.54)
        rect(cell, "metal1", inner_dummy + span - 0.27, y + 0.24, inner_rail + 0.3, y + 0.54)

        placed, tracks = layouts[r]
        gates = []
        for bit, element, x in placed:
            cell.insert(pya.DCellInstArray(element.cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
            gates += [snap(x + g) for g in element.gates]

        # the gates are joined by a poly line, which has less edge than a Metal1 line with a contact at every gate;
        # one contact below the innermost gate takes the row to the spine on Metal2
        end = gates[-1]
        rect(cell, "gatpoly", gates[0] - l / 2, y - 0.20, end + 0.15, y - 0.07)
        rect(cell, "gatpoly", end - 0.15, y - 0.50, end + 0.15, y - 0.20)
        square(cell, "cont", end, y - 0.35, 0.16)
        rect(cell, "metal1", end - 0.13, y - 0.53, end + 0.13, y - 0.17)
        via(cell, "via1", end, y - 0.35)
        rect(cell, "metal2", end - 0.145, y - 0.45, spine + 0.1, y - 0.25)

        # bit tracks from the outer bit lines to each bit's last run
        for bit, offset in tracks.items():
            y_track = snap(y + offset)
            ends = [snap(x + element.pins[0][1]) for b, element, x in placed if b == bit]
            rect(cell, "metal3", bit_x[bit] - 0.15, y_track - 0.1, max(ends) + 0.15, y_track + 0.1)
            via(cell, "via2", bit_x[bit], y_track)
            reach[bit] = max(reach[bit], y_track)
            for x in ends:
                rect(cell, "metal2", x - 0.1, y + 0.245, x + 0.1, y_track + 0.145)
                via(cell, "via2", x, y_track)

    # vss rails, bit lines and the node's spine
    rect(cell, "metal1", outer + 0.24, 0.09, outer + 0.54, (rows + 1) * row_pitch + 0.69)
    rect(cell, "metal1", inner_rail, 0.24, inner_rail + 0.3, (rows + 1) * row_pitch + 0.54)
    for bit, x in enumerate(bit_x):
        rect(cell, "metal2", x - 0.1, bottom, x + 0.1, reach[bit] + 0.145)
        segment.pins.append((bit_nets[bit], x, snap(bottom + 0.145), "down"))
    via(cell, "via1", outer + 0.39, 0.39)
    segment.pins.append(("vss", snap(outer + 0.39), 0.39, "down"))
    rect(cell, "metal2", spine - 0.1, row_pitch - 0.45, spine + 0.1, top)
    segment.pins.append((node, spine, snap(top - 0.145), "up"))
    segment.width = inner_rail + 0.3
    return segment


class Band:
    def __init__(self):
        self.placed = []  # (segment, trans)


def extent(cell):
    box = cell.dbbox()
    return box.bottom, box.top


def route(bands):
    """Stubs on Metal2, one channel of Metal3 tracks below and above each band, Metal4 spines between channels."""
    top = layout.create_cell("wef_core")
    pins = []  # (net, x, band, y, direction)
    for index, band in enumerate(bands):
        for segment, trans in band.placed:
            for net, x, y, direction in segment.pins:
                point = trans * pya.DPoint(x, y)
                pins.append((net, snap(point.x), index, y, direction))

    # spines for nets in more than one channel
    channels = {}
    for net, x, index, y, direction in pins:
        channels.setdefault(net, set()).add((index, direction))
    xs = [abs(x) for _, x, *_ in pins]
    reach = int(max(xs) / SPINE_PITCH) + 2
    columns = [snap(SPINE_PITCH * (k + 0.5)) for k in range(-reach, reach)]
    partner = {a: b for a, b in MIRRORED_NETS} | {b: a for a, b in MIRRORED_NETS}
    spines = {}
    # vss gets a second spine mirrored about the axis, so a mirrored pair's spines and tracks see ground alike
    # on both sides; with one spine, clk1's column faced xp over 30 um with nothing between while vss
    # stood between xn and everything outside it
    twins = {}

    def wanted(net):
        points = [x for n, x, *_ in pins if n == net]
        return sum(points) / len(points)

    # a spine that passes the nand latch rows without a pin there keeps a column clear of their pins, so the
    # quad's drains do not run beside latch and latchb
    kept_clear = {index: (min(x for _, x, i, *_ in pins if i == index) - SPINE_PITCH,
                          max(x for _, x, i, *_ in pins if i == index) + SPINE_PITCH)
                  for index, band in enumerate(bands) if any(segment.kept_clear for segment, _ in band.placed)}

    def clear_of_passed_bands(net, free):
        order = sorted(channels[net], key=lambda channel: (channel[0], channel[1] == "up"))
        lowest, highest = order[0], order[-1]
        with_pins = {index for index, _ in channels[net]}
        passed = [index for index in kept_clear if index not in with_pins
                  and (lowest[0], lowest[1] == "up") < (index, False) and (index, True) < (highest[0], highest[1] == "up")]
        kept = [c for c in free if all(not kept_clear[index][0] <= c <= kept_clear[index][1] for index in passed)]
        return kept or free

    # mirrored pairs first, on columns mirrored about the axis
    for net in sorted(channels, key=lambda n: (n not in partner, n not in GUARDED_NODES, n not in SPACED_NODES, -len(channels[n]), n)):
        if len(channels[net]) < 2 or net in spines:
            continue
        taken = set(spines.values()) | set(twins.values())
        free = [c for c in columns if c not in taken and (net not in partner or -c not in taken)]
        if net in TWINNED_NETS:
            free = [c for c in free if abs(c) > SPINE_PITCH and -c not in taken]
        if net in partner:
            # a mirrored pair's tracks that end at its spines can then share a level, and no other pair's
            # spine runs next to a latch or hold node's, nor next to the nand latch's
            spaced = [spines[n] for n in spines if n in SPACED_NODES]
            free = [c for c in free if abs(c) > SPINE_PITCH
                    and (net in SPACED_NODES or all(abs(c - p) > 1.5 * SPINE_PITCH for p in spaced))]
        if net not in partner:
            # a net without a mirror keeps a column clear of the mirrored spines, and three of the latch
            # and hold nodes' spines, so it couples to both nets of a pair alike
            paired = [spines[n] for n in spines if n in partner]
            guarded = [spines[n] for n in spines if n in GUARDED_NODES]
            free = [c for c in free if all(abs(c - p) > 1.5 * SPINE_PITCH for p in paired)
                    and all(abs(c - p) > 3.5 * SPINE_PITCH for p in guarded)]
        free = clear_of_passed_bands(net, free)
        if net in LATCH_NODES:
            # on its own bank's side, so that the bank's and the drains' tracks stay on that side
            side = LATCH_NODES[net]
            free = [c for c in free if c * side >= LATCH_SPINE_OFFSET]
            column = min(free, key=lambda c: abs(c - side * LATCH_SPINE_OFFSET))
        else:
            column = min(free, key=lambda c: abs(c - wanted(net)))
        spines[net] = column
        if net in TWINNED_NETS:
            twins[net] = snap(-column)
        if net in partner and partner[net] in channels:
            spines[partner[net]] = snap(-column)

    # tracks by the left-edge rule
    tracks, shields = {}, {}
    # channels in a fixed order, so the port labels, which take the first of a net's leftmost tracks, do not
    # move with Python's string hashing from one build to the next
    for key in sorted({(index, direction) for _, _, index, _, direction in pins}):
        spans = {}
        for net, x, index, y, direction in pins:
            if (index, direction) == key:
                spans.setdefault(net, []).append(x)
        intervals = []
        for net, points in spans.items():
            if net in spines:
                points = points + [spines[net]] + ([twins[net]] if net in twins else [])
            left, right = min(points) - 0.25, max(points) + 0.25
            if right - left < 0.8:
                right = left + 0.8
            intervals.append((snap(left), snap(right), net))
        # a mirrored pair gets tracks of the same length, each covering the mirror of the other
        spans = {net: (left, right) for left, right, net in intervals}
        for net, (left, right) in list(spans.items()):
            if partner.get(net) in spans:
                other_left, other_right = spans[partner[net]]
                spans[net] = (min(left, snap(-other_right)), max(right, snap(-other_left)))
        # intervals across the axis first, then each left one with its mirror on the same track
        taken, placed = [], {}

        # a mirrored pair whose tracks both cross the axis cannot share a level, so a pair of the first stage or
        # the hold nodes gets two levels with a vss shield on the outer side of each, and each net sees the other
        # and one shield; the second stage's pairs go without, since a shield slows them more than their own
        # imbalance shifts the trip point; the latch nodes share
        # one shield and alternate their order from channel to channel instead, which keeps their load lower
        ground = spines["vss"]

        def shield_over(*nets):
            return (snap(min(min(spans[n][0] for n in nets) - 0.3, -abs(ground) - 0.25)),
                    snap(max(max(spans[n][1] for n in nets) + 0.3, abs(ground) + 0.25)))

        crossing = sorted({tuple(sorted((net, partner[net]))) for net in spans if net in SHIELDED_NODES
                           and partner.get(net) in spans and all(spans[n][0] < 0 < spans[n][1] for n in (net, partner[net]))})
        latch = tuple(sorted(LATCH_NODES))
        levels = []
        if latch in crossing:
            crossing.remove(latch)
            nodes = list(latch)[::-1] if key[0] % 2 else list(latch)
            levels = [("net", [nodes[0]]), ("net", [nodes[1]]), ("shield", shield_over(*nodes))]
        for pair in crossing:
            if not levels or levels[-1][0] != "shield":
                levels.append(("shield", shield_over(*pair)))
            levels += [("net", [pair[0]]), ("net", [pair[1]]), ("shield", shield_over(*pair))]

        # the second stage's pairs that cross get an empty level on each side instead, so neither net runs
        # beside the other pair or clks, and each sees only its mate
        for pair in SECOND_STAGE_PAIRS:
            if all(net in spans and spans[net][0] < 0 < spans[net][1] for net in pair):
                clear = (snap(min(spans[n][0] for n in pair) - 0.3), snap(max(spans[n][1] for n in pair) + 0.3))
                levels += [("clear", clear), ("net", [pair[0]]), ("net", [pair[1]]), ("clear", clear)]

        # the hold nodes share a level between two shields even where they do not cross, since a 1 fF
        # difference to a decode net is a few mV of kick on the hold capacitors
        for pair in HOLD_PAIRS:
            if all(net in spans for net in pair) and pair not in crossing and spans[pair[0]][1] <= -0.15:
                if not levels or levels[-1][0] != "shield":
                    levels.append(("shield", shield_over(*pair)))
                levels += [("net", list(pair)), ("shield", shield_over(*pair))]
        shields[key] = []
        for number, (kind, item) in enumerate(levels):
            if kind == "net":
                # the level is kept clear over the whole pair, so no other net runs beside one node only
                nets = [n for n in item] + [partner[n] for n in item if partner[n] not in item]
                taken.append([(snap(min(spans[n][0] for n in nets) - 0.3), snap(max(spans[n][1] for n in nets) + 0.3))])
                for net in item:
                    placed[net] = (number, *spans[net])
            elif kind == "clear":
                taken.append([item])
            else:
                taken.append([item])
                shields[key].append((number, *item))

        def fits(number, left, right):
            return all(right + 0.45 <= other_left or other_right + 0.45 <= left for other_left, other_right in taken[number])

        def first_track(*spans_wanted):
            number = 0
            while number < len(taken) and not all(fits(number, *span) for span in spans_wanted):
                number += 1
            if number == len(taken):
                taken.append([])
            return number

        order = sorted(spans, key=lambda n: (not spans[n][0] < 0 < spans[n][1], spans[n][0] >= 0, spans[n][0], n))
        for net in order:
            if net in placed:
                continue
            left, right = spans[net]
            mate = partner.get(net)
            mirrored = mate in spans and mate not in placed and spans[mate] == (snap(-right), snap(-left)) and right <= -0.15
            wanted_spans = [(left, right)] + ([spans[mate]] if mirrored else [])
            number = first_track(*wanted_spans)
            for name, span in zip([net, mate], wanted_spans):
                taken[number].append(span)
                placed[name] = (number, *span)
        ends = taken
        tracks[key] = (len(ends), placed)

    # band heights
    cursor, baselines, track_y = 0.0, [], {}
    for index, band in enumerate(bands):
        bottom = min(extent(segment.cell)[0] for segment, trans in band.placed)
        height = max(extent(segment.cell)[1] for segment, trans in band.placed)
        count, _ = tracks.get((index, "down"), (0, {}))
        first = cursor + 0.2
        track_y[index, "down"] = [snap(first + TRACK_PITCH * k) for k in range(count)]
        baseline = snap(first + TRACK_PITCH * count + CHANNEL_MARGIN - bottom)
        baselines.append(baseline)
        count, _ = tracks.get((index, "up"), (0, {}))
        first = baseline + height + CHANNEL_MARGIN
        track_y[index, "up"] = [snap(first + TRACK_PITCH * k) for k in range(count)]
        cursor = first + TRACK_PITCH * count + BAND_GAP

    for index, band in enumerate(bands):
        for segment, trans in band.placed:
            moved = pya.DTrans(trans.rot, trans.is_mirror(), pya.DVector(trans.disp.x, baselines[index]))
            top.insert(pya.DCellInstArray(segment.cell.cell_index(), moved))

    # stubs and vias
    for net, x, index, y, direction in pins:
        number, _, _ = tracks[index, direction][1][net]
        y_track = track_y[index, direction][number]
        y_pin = baselines[index] + y
        if direction == "up":
            rect(top, "metal2", x - 0.1, y_pin - 0.145, x + 0.1, y_track + 0.145)
        else:
            rect(top, "metal2", x - 0.1, y_track - 0.145, x + 0.1, y_pin + 0.145)
        via(top, "via2", x, y_track)

    # tracks
    where = {}
    for (index, direction), (count, placed) in tracks.items():
        for net, (number, left, right) in placed.items():
            y_track = track_y[index, direction][number]
            rect(top, "metal3", left, y_track - 0.1, right, y_track + 0.1)
            where.setdefault(net, []).append((y_track, left, right))
    for (index, direction), levels in shields.items():
        for number, left, right in levels:
            y_track = track_y[index, direction][number]
            rect(top, "metal3", left, y_track - 0.1, right, y_track + 0.1)
            where["vss"].append((y_track, left, right))

    # spines
    for net, x in [*spines.items(), *twins.items()]:
        heights = [y for y, _, _ in where[net]]
        rect(top, "metal4", x - 0.1, min(heights) - 0.145, x + 0.1, max(heights) + 0.145)
        for y in heights:
            via(top, "via3", x, y)

    # a port that no device inside uses (clks) still gets a short track of its own, below the bottom channel
    left_edge = snap(top.dbbox().left)
    for net in [net for net in CORE_PORTS if net not in where]:
        rect(top, "metal3", left_edge, -0.4, left_edge + 1.0, -0.2)
        where[net] = [(-0.3, left_edge, left_edge + 1.0)]
        left_edge = snap(left_edge + 1.5)

    # port labels
    for net in CORE_PORTS:
        y, left, right = min(where[net], key=lambda place: place[1])
        label = pya.DText(net, pya.DTrans(pya.DVector(snap(left + 0.2), y)))
        top.shapes(LAYER["metal3_label"]).insert(label)
        rect(top, "metal3_pin", left, y - 0.1, left + 0.4, y + 0.1)
    return top


def floorplan():
    """Banks side by side below the latch, mirrored about the comparator's axis, then the comparator, switches and capacitors."""
    hold = trackhold()
    compare = comparator()
    bank_p = bank("xbank_p", "lp", [f"dp{k}" for k in range(BANK["bits"])])
    bank_n = bank("xbank_n", "ln", [f"dn{k}" for k in range(BANK["bits"])])
    band = Band()
    band.placed.append((bank_p, pya.DTrans(pya.DVector(-BANK_GAP / 2 - bank_p.width, 0))))
    band.placed.append((bank_n, pya.DTrans(2, True, BANK_GAP / 2 + bank_n.width, 0)))
    bands = [band]
    compare["nand_nmos"].kept_clear = compare["nand_pmos"].kept_clear = True
    comparator_rows = [compare[name] for name in ("pmos", "nmos", "nand_nmos", "nand_pmos", "quad", "tails", "cap")]
    for segment in comparator_rows + [hold[name] for name in ("switch_n", "switch_p", "caps0", "caps1")]:
        band = Band()
        band.placed.append((segment, pya.DTrans(pya.DVector(snap(-segment.width / 2), 0))))
        bands.append(band)
    return bands


top = route(floorplan())
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
