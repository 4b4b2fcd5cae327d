import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13g2 import (Drawing, Kit, Refused, align, box, carry, cuts, read_sizes, snap, square, stack,
                    to_bottom_plate, to_top_plate, wire)

KEYS = {
    "m1": "w l ng", "c1": "w l", "c2": "w l", "mp": "w l ng", "mr": "w l ng", "rr": "w l", "cb": "w l",
    "cbank0": "w l", "cbank1": "w l", "cbank2": "w l", "mbank0": "w l ng", "mbank1": "w l ng",
    "mbank2": "w l ng", "rbank": "w l", "mvar": "w l ng", "cvar": "w l", "rvar": "w l", "rtune": "w l",
    "spiral": "w s d turns",
}
BITS = (2, 1, 0)
TRACKS = ["vss", "b2", "b1", "b0", "varactor_well"]

KEEPOUT = 20.0
LEAD_STOP = 2.0
RAIL = 3.0
RUNG_GAP = 1.5
PLATE_GAP = 0.8
DEVICE_GAP = 0.5
PAIR_GAP = 2.2
RF_BAND = 0.6
GATE_GAP = 0.8
TIE_DROP = 1.3
STRAP = 1.64
ISLAND = 1.9
ISLAND_LIFT = 1.8
TRACK_CLEAR = 1.0
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.6
GROUND_WIDTH = 1.0
BUS_GAP = 1.0
BUS_PITCH = 2.0
BUS_WIDTH = 1.0
BAR_WIDTH = 1.5
BAR_PITCH = 2.5
EDGE_GAP = 1.5
PIN_HEIGHT = 1.0


def fail(message):
    sys.stderr.write(f"osc2g4.py: {message}\n")
    sys.exit(1)


class Rung:
    """A row of the ladder, with a cap under the out rail, devices in the middle and a cap under the outb rail.

    rail names the caps whose top plates the rails reach through TopVia2, points holds the tops of the
    middle tracks, and outer the Metal2 shapes that run out to the buses beside the columns."""

    def __init__(self, name, left, right, middle, outside=()):
        self.name = name
        self.left, self.right = left, right
        self.middle, self.outside = list(middle), list(outside)
        self.wires = Drawing(f"{name} wiring")
        self.rail = {"out": [left], "outb": [right]}
        self.islands = []
        self.points = {}
        self.outer = []

    def drawings(self):
        return [self.left, self.right, *self.middle, *self.outside, self.wires]

    def extent(self):
        return sum((one.at(one.bbox()) for one in self.drawings() if not one.bbox().empty()), pya.DBox())

    def move(self, dy):
        for one in self.drawings():
            one.place(one.x, one.y + dy)
        self.points = {net: (x, snap(y + dy)) for net, (x, y) in self.points.items()}


def centre_cap(cap, x, mim_top):
    cap.place(x - cap.mim.center().x, mim_top - cap.mim.top)


def put(device, terminal, left, y):
    """Places a device with its active area's left edge at left and the centre of one strap at y."""
    device.place(left - device.active.left, y - device.bands[terminal].center().y)


def tie_below(tie, device):
    """A substrate tie under a device's gate strap, as wide as the device."""
    gate, active = device.at(device.bands["g"]), device.at(device.active)
    tie.place(active.left - tie.tap.left, gate.center().y - TIE_DROP - tie.strip.center().y)


def outer_shape(drawing, key):
    if key == "strip":
        return drawing.at(drawing.strip)
    if isinstance(key, int):
        return drawing.at(drawing.ends[key])
    return drawing.at(drawing.bands[key])


def build(sizes):
    kit = Kit("osc2g4")

    def size(device, name):
        return sizes[f"{device}_{name}"]

    def mos(name, kind, device, gate, **options):
        return kit.transistor(name, kind, size(device, "w"), size(device, "l"), int(size(device, "ng")), gate,
                              **options)

    def cap(name, device):
        return kit.capacitor(name, size(device, "w"), size(device, "l"))

    def res(name, device):
        return kit.resistor(name, size(device, "w"), size(device, "l"))

    # devices
    m1 = mos("M1", "nmos", "m1", "bottom", band_limit=RF_BAND, gate_gap=GATE_GAP)
    m1_tie = kit.tie("T1", "ptap1", m1.active.width())
    c1, c2 = cap("C1", "c1"), cap("C2", "c2")
    mp = mos("MP", "pmos", "mp", "top", band_limit=RF_BAND, gate_gap=GATE_GAP, drain="bottom")
    mr = mos("MR", "pmos", "mr", "top")
    rr, cb = res("RR", "rr"), cap("CB", "cb")
    banks = {}
    for bit in BITS:
        switch = mos(f"MK{bit}", "nmos", f"mbank{bit}", "bottom", band_limit=RF_BAND, gate_gap=GATE_GAP)
        banks[bit] = {"switch": switch, "tie": kit.tie(f"TK{bit}", "ptap1", switch.active.width()),
                      "drain_cap": cap(f"CK{bit}D", f"cbank{bit}"), "gate_cap": cap(f"CK{bit}G", f"cbank{bit}"),
                      "drain_res": res(f"RK{bit}D", "rbank"), "gate_res": res(f"RK{bit}G", "rbank")}
    mvd = mos("MVD", "pmos", "mvar", "top", shared=True)
    mvg = mos("MVG", "pmos", "mvar", "top", shared=True)
    cvd, cvg = cap("CVD", "cvar"), cap("CVG", "cvar")
    rvd, rvg, rt = res("RVD", "rvar"), res("RVG", "rvar"), res("RT", "rtune")
    spiral, leads = kit.spiral(size("spiral", "w"), size("spiral", "s"), size("spiral", "d"), size("spiral", "turns"))
    la, lb = leads["LA"], leads["LB"]
    if la.center().x > lb.center().x:
        raise Refused("the inductor2 PCell drew LA to the right of LB")

    # The rails stand under the leads unless the middle of the ladder needs them further apart.
    def half(one):
        return one.bottom_plate.width() / 2

    into = PLATE_GAP + 0.5
    stack_half = STRAP / 2
    needs = [half(c2) + into + 0.5 + DEVICE_GAP + m1.active.width() + DEVICE_GAP + stack_half,
             half(cvd) + into + 0.5 + DEVICE_GAP + mvd.active.width() + PAIR_GAP + mvg.active.width()
             + DEVICE_GAP + 0.5]
    needs += [half(unit["drain_cap"]) + into + 0.5 + DEVICE_GAP + unit["switch"].active.width() + DEVICE_GAP
              + stack_half for unit in banks.values()]
    first = max(needs) + TRACK_CLEAR + GROUND_WIDTH / 2
    offsets = {net: first + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    right_half = max(half(c1), half(cvg), *(half(unit["gate_cap"]) for unit in banks.values()))
    span = max(lb.center().x - la.center().x, offsets[TRACKS[-1]] + TRACK_WIDTH / 2 + TRACK_CLEAR + right_half)
    middle = (la.center().x + lb.center().x) / 2
    xo, xb = snap(middle - span / 2), snap(middle + span / 2)
    track_x = {net: snap(xo + offset) for net, offset in offsets.items()}

    def top_rung():
        rung = Rung("top", c2, c1, [m1, m1_tie], [mp])
        wires = rung.wires
        centre_cap(c2, xo, 0.0)
        centre_cap(c1, xb, 0.0)
        x_a = c2.at(c2.bottom_plate).right + into
        y_d = c2.at(c2.plate).top - STRAP / 2 - 0.1
        put(m1, "d", x_a + 0.5 + DEVICE_GAP, y_d)
        tie_below(m1_tie, m1)
        x_b = m1.at(m1.active).right + DEVICE_GAP + stack_half

        # M1's drain to C2's top plate, its source to both bottom plates, its gate to C1's top plate
        carry(wires, m1, m1.bands["d"], x_a)
        stack(wires, x_a, y_d, "metal2", "topmetal1")
        to_top_plate(wires, c2, x_a, y_d)
        y_s = carry(wires, m1, m1.bands["s"], x_a)
        carry(wires, m1, m1.bands["s"], x_b)
        stack(wires, x_a, y_s, "metal2", "metal5")
        to_bottom_plate(wires, c2, x_a, y_s)
        stack(wires, x_b, y_s, "metal2", "metal5")
        to_bottom_plate(wires, c1, x_b, y_s)
        stack(wires, track_x["vss"], y_s, "metal3", "metal5")
        y_g = carry(wires, m1, m1.bands["g"], x_b)
        stack(wires, x_b, y_g, "metal2", "topmetal1")
        to_top_plate(wires, c1, x_b, y_g)
        y_t = carry(wires, m1_tie, m1_tie.strip, track_x["vss"])
        stack(wires, track_x["vss"], y_t, "metal2", "metal3")
        rung.points["vss"] = (track_x["vss"], y_s)

        # MP's drain to C2's top plate from the other side
        x_s = c2.at(c2.bottom_plate).left - PLATE_GAP - 0.5
        y_p = c2.at(c2.plate).center().y
        put(mp, "d", x_s - 0.5 - DEVICE_GAP - mp.active.width(), y_p)
        carry(wires, mp, mp.bands["d"], x_s)
        stack(wires, x_s, y_p, "metal2", "topmetal1")
        to_top_plate(wires, c2, x_s, y_p)
        rung.outer = [("pbias", mp, "g"), ("vdd", mp, "s"), ("vdd", mp, "strip")]
        return rung

    def bank_rung(bit):
        unit = banks[bit]
        switch, tie = unit["switch"], unit["tie"]
        drain_cap, gate_cap = unit["drain_cap"], unit["gate_cap"]
        drain_res, gate_res = unit["drain_res"], unit["gate_res"]
        rung = Rung(f"bank{bit}", drain_cap, gate_cap, [switch, tie], [drain_res, gate_res])
        wires = rung.wires
        centre_cap(drain_cap, xo, 0.0)
        centre_cap(gate_cap, xb, 0.0)
        x_a = drain_cap.at(drain_cap.bottom_plate).right + into
        y_s = gate_cap.at(gate_cap.plate).center().y
        put(switch, "s", x_a + 0.5 + DEVICE_GAP, y_s)
        tie_below(tie, switch)
        x_b = switch.at(switch.active).right + DEVICE_GAP + stack_half

        # drain to CKkD's bottom plate, source to CKkG's top plate, gate and tie to their tracks
        y_d = carry(wires, switch, switch.bands["d"], x_a)
        stack(wires, x_a, y_d, "metal2", "metal5")
        to_bottom_plate(wires, drain_cap, x_a, y_d)
        carry(wires, switch, switch.bands["s"], x_b)
        stack(wires, x_b, y_s, "metal2", "topmetal1")
        to_top_plate(wires, gate_cap, x_b, y_s)
        track = track_x[f"b{bit}"]
        y_g = carry(wires, switch, switch.bands["g"], track)
        stack(wires, track, y_g, "metal2", "metal3")
        y_t = carry(wires, tie, tie.strip, track_x["vss"])
        stack(wires, track_x["vss"], y_t, "metal2", "metal3")
        rung.points[f"b{bit}"] = (track, y_g)

        # CKkG's bottom plate rises to an island of TopMetal1 under the outb rail
        island = square(xb, gate_cap.at(gate_cap.plate).top + ISLAND_LIFT + ISLAND / 2, ISLAND)
        wires.add("metal5", xb - ISLAND / 2, gate_cap.at(gate_cap.mim).top + 0.05, xb + ISLAND / 2, island.top)
        wires.add_box("topmetal1", island)
        cuts(wires, "topvia1", island.enlarged(-0.5, -0.5))
        cuts(wires, "topvia2", island.enlarged(-0.5, -0.5))
        rung.islands.append(island)
        rung.rail["outb"] = []

        # resistors to vss beside the columns
        plate = drain_cap.at(drain_cap.bottom_plate)
        x_s, y = plate.left - PLATE_GAP - 0.5, plate.center().y
        align(drain_res, drain_res.ends[1], x_s, y)
        stack(wires, x_s, y, "metal2", "metal5")
        to_bottom_plate(wires, drain_cap, x_s, y)
        wires.label("metal3_text", f"bank{bit}_d", x_s, y)
        plate = gate_cap.at(gate_cap.bottom_plate)
        x_s, y = plate.right + PLATE_GAP + stack_half, gate_cap.at(gate_cap.plate).center().y
        align(gate_res, gate_res.ends[0], x_s, y)
        stack(wires, x_s, y, "metal2", "topmetal1")
        to_top_plate(wires, gate_cap, x_s, y)
        wires.label("metal3_text", f"bank{bit}_g", x_s, y)
        rung.outer = [("vss", drain_res, 0), ("vss", gate_res, 1)]
        return rung

    def varactor_rung():
        rung = Rung("varactor", cvd, cvg, [mvd, mvg], [rvd, rvg])
        wires = rung.wires
        centre_cap(cvd, xo, 0.0)
        centre_cap(cvg, xb, 0.0)
        x_a = cvd.at(cvd.bottom_plate).right + into
        y_g = cvd.at(cvd.bottom_plate).center().y
        put(mvd, "g", x_a + 0.5 + DEVICE_GAP, y_g)
        put(mvg, "g", mvd.at(mvd.active).right + PAIR_GAP, y_g)
        x_b = mvg.at(mvg.active).right + DEVICE_GAP + 0.5
        wires.add_box("nwell", mvd.at(mvd.well) + mvg.at(mvg.well))

        # gates to the blocks' bottom plates, the joined wells to their track
        carry(wires, mvd, mvd.bands["g"], x_a)
        stack(wires, x_a, y_g, "metal2", "metal5")
        to_bottom_plate(wires, cvd, x_a, y_g)
        carry(wires, mvg, mvg.bands["g"], x_b)
        stack(wires, x_b, y_g, "metal2", "metal5")
        to_bottom_plate(wires, cvg, x_b, y_g)
        track = track_x["varactor_well"]
        y_w = carry(wires, mvd, mvd.bands["d"], track)
        stack(wires, track, y_w, "metal2", "metal3")
        y_t = carry(wires, mvd, mvd.strip, track)
        stack(wires, track, y_t, "metal2", "metal3")
        rung.points["varactor_well"] = (track, y_w)

        # gate bias resistors to vdd beside the columns
        plate = cvd.at(cvd.bottom_plate)
        x_s, y = plate.left - PLATE_GAP - 0.5, plate.center().y
        align(rvd, rvd.ends[1], x_s, y)
        stack(wires, x_s, y, "metal2", "metal5")
        to_bottom_plate(wires, cvd, x_s, y)
        wires.label("metal3_text", "varactor_d", x_s, y)
        x_s = cvg.at(cvg.bottom_plate).right + PLATE_GAP + 0.5
        align(rvg, rvg.ends[0], x_s, y)
        stack(wires, x_s, y, "metal2", "metal5")
        to_bottom_plate(wires, cvg, x_s, y)
        wires.label("metal3_text", "varactor_g", x_s, y)
        rung.outer = [("vdd", rvd, 0), ("vdd", rvg, 1)]
        return rung

    # rungs from the spiral down
    rungs = []
    y_top = -KEEPOUT
    for make in [top_rung] + [lambda bit=bit: bank_rung(bit) for bit in BITS] + [varactor_rung]:
        rung = make()
        rung.move(y_top - rung.extent().top)
        rungs.append(rung)
        y_top = rung.extent().bottom - RUNG_GAP
    ladder_bottom = y_top + RUNG_GAP
    routing = Drawing("routing")
    drawings = [routing] + [one for rung in rungs for one in rung.drawings()]

    # Buses run down beside the columns, vss nearest to them, then vdd, and pbias furthest out on the left.
    outside = [one.at(one.bbox()) for rung in rungs for one in rung.outside]
    bus = {"vss_left": snap(min(one.left for one in outside if one.right < xo) - BUS_GAP - BUS_WIDTH / 2),
           "vss_right": snap(max(one.right for one in outside if one.left > xb) + BUS_GAP + BUS_WIDTH / 2)}
    bus["vdd_left"] = bus["vss_left"] - BUS_PITCH
    bus["pbias"] = bus["vdd_left"] - BUS_PITCH
    bus["vdd_right"] = bus["vss_right"] + BUS_PITCH
    reach = {name: [] for name in bus}

    def to_bus(name, shape, start):
        """A Metal2 line as tall as shape from start to a bus, and a via onto it."""
        routing.add("metal2", min(start, bus[name]), shape.bottom, max(start, bus[name]), shape.top)
        stack(routing, bus[name], shape.center().y, "metal2", "metal3", BUS_WIDTH, shape.height())
        reach[name].append(shape.center().y)

    for rung in rungs:
        for net, one, key in rung.outer:
            shape = outer_shape(one, key)
            side = "left" if shape.center().x < xo else "right"
            to_bus(net if net == "pbias" else f"{net}_{side}", shape, shape.center().x)

    # reference beside the left buses, CB above MR
    cb.place(bus["pbias"] - PLATE_GAP - 1.0 - cb.bottom_plate.right, -KEEPOUT - cb.bottom_plate.top)
    plate = cb.at(cb.bottom_plate)
    y = plate.top - 1.5
    stack(routing, bus["pbias"], y, "metal3", "metal5")
    to_bottom_plate(routing, cb, bus["pbias"], y)
    reach["pbias"].append(y)
    y = plate.bottom + 1.5
    stack(routing, bus["vdd_left"], y, "metal3", "topmetal1")
    to_top_plate(routing, cb, bus["vdd_left"], y)
    reach["vdd_left"].append(y)
    outline = mr.bbox()
    mr.place(bus["pbias"] - 1.5 - outline.right, plate.bottom - RUNG_GAP - outline.top)
    diode = mr.at(mr.bands["g"]) + mr.at(mr.bands["d"])
    to_bus("pbias", diode, diode.left)
    for key in ("s", "strip"):
        shape = outer_shape(mr, key)
        to_bus("vdd_left", shape, shape.left)
    drawings += [cb, mr]

    # bottom row of RR and RT
    row_top = min(ladder_bottom, min(one.at(one.bbox()).bottom for one in (cb, mr))) - RUNG_GAP
    align(rr, rr.ends[1], track_x["vss"], 0.0)
    align(rt, rt.ends[0], track_x["varactor_well"], 0.0)
    for one in (rr, rt):
        one.place(one.x, one.y + row_top - one.at(one.bbox()).top)
    rr_left, rr_right = (rr.at(end).center() for end in rr.ends)
    rt_left, rt_right = (rt.at(end).center() for end in rt.ends)
    stack(routing, rr_right.x, rr_right.y, "metal2", "metal3")
    to_bus("pbias", rr.at(rr.ends[0]), rr_left.x)
    stack(routing, rt_left.x, rt_left.y, "metal2", "metal3")
    stack(routing, rt_right.x, rt_right.y, "metal2", "metal3")
    drawings += [rr, rt]
    for name in ("vss_right", "vdd_right"):
        if abs(rt_right.x - bus[name]) < BUS_WIDTH + TRACK_WIDTH:
            raise Refused(f"RT's vtune end at x = {rt_right.x:g} um falls on the {name} bus; rtune_l reaches too far")

    # supply bars and edge pins
    row_bottom = min(one.at(one.bbox()).bottom for one in (rr, rt))
    vss_bar = snap(row_bottom - EDGE_GAP - BAR_WIDTH / 2)
    vdd_bar = vss_bar - BAR_PITCH
    edge = snap(vdd_bar - BAR_WIDTH / 2 - EDGE_GAP - PIN_HEIGHT)
    wire(routing, "metal4", bus["vss_left"], vss_bar, bus["vss_right"], vss_bar, BAR_WIDTH)
    wire(routing, "metal4", bus["vdd_left"], vdd_bar, bus["vdd_right"], vdd_bar, BAR_WIDTH)
    ends = {"vss_left": vss_bar, "vss_right": vss_bar, "vdd_right": vdd_bar, "vdd_left": edge,
            "pbias": min(reach["pbias"])}
    for name, end in ends.items():
        wire(routing, "metal3", bus[name], max(reach[name]), bus[name], end, BUS_WIDTH)
    for name, bar in (("vss_left", vss_bar), ("vss_right", vss_bar), ("vdd_left", vdd_bar), ("vdd_right", vdd_bar)):
        stack(routing, bus[name], bar, "metal3", "metal4", BUS_WIDTH, BAR_WIDTH)
    stack(routing, track_x["vss"], vss_bar, "metal3", "metal4", GROUND_WIDTH, BAR_WIDTH)
    routing.label("metal3_text", "pbias", bus["pbias"], max(reach["pbias"]))

    def edge_pin(net, x, width):
        bottom = edge - width / 2
        routing.pin("metal3", net, box(x - width / 2, bottom, x + width / 2, bottom + PIN_HEIGHT))

    edge_pin("vdd", bus["vdd_left"], BUS_WIDTH)

    # tracks down the middle of the ladder
    starts = {}
    for rung in rungs:
        for net, (x, y) in rung.points.items():
            starts[net] = max(starts.get(net, y), y)
    for net in TRACKS:
        width = GROUND_WIDTH if net == "vss" else TRACK_WIDTH
        if net == "varactor_well":
            wire(routing, "metal3", track_x[net], starts[net], track_x[net], rt_left.y, width)
            routing.label("metal3_text", net, track_x[net], starts[net])
        else:
            wire(routing, "metal3", track_x[net], starts[net], track_x[net], edge, width)
            edge_pin(net, track_x[net], width)
    wire(routing, "metal3", rt_right.x, rt_right.y, rt_right.x, edge, TRACK_WIDTH)
    edge_pin("vtune", rt_right.x, TRACK_WIDTH)

    # The leads come down on both top metals and the rails run on TopMetal2 over the caps' top plates,
    # which reach them through TopVia2. A rail that stands apart from its lead is joined to it by a jog.
    lead_end = -KEEPOUT + LEAD_STOP
    islands = [rung.wires.at(island) for rung in rungs for island in rung.islands]
    for net, lead, x in (("out", la, xo), ("outb", lb, xb)):
        centre = lead.center().x
        routing.add("topmetal1", centre - RAIL / 2, lead_end, centre + RAIL / 2, -0.5)
        routing.add("topmetal2", centre - RAIL / 2, lead_end, centre + RAIL / 2, -2.0)
        cuts(routing, "topvia2", box(centre - RAIL / 2 + 0.5, lead_end + 0.5, centre + RAIL / 2 - 0.5, -2.5))
        if abs(centre - x) > 1e-6:
            routing.add("topmetal2", min(centre, x) - RAIL / 2, lead_end, max(centre, x) + RAIL / 2, lead_end + RAIL)
        plates = [one.at(one.plate) for rung in rungs for one in rung.rail[net]]
        ends = [plate.bottom for plate in plates] + ([island.bottom for island in islands] if net == "outb" else [])
        rail = box(x - RAIL / 2, min(ends) + 0.5, x + RAIL / 2, lead_end + RAIL)
        routing.add_box("topmetal2", rail)
        for plate in plates:
            cuts(routing, "topvia2", (plate & rail).enlarged(-0.5, -0.5))
        routing.pin("topmetal2", net, box(x - RAIL / 2, lead_end - 2.0, x + RAIL / 2, lead_end))

    kit.top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans()))
    return kit.finish(drawings)


def main():
    try:
        layout = build(read_sizes(sizes, KEYS))
    except Refused as error:
        fail(str(error))
    layout.write(out)


main()
