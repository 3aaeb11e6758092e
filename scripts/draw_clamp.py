import argparse
import math

from draw_core import LINE_LIMIT, Drawing, Mos, center, cap, fet, read_subckts, res, size, split, tie

ZAP_CURRENT = 1220.0  # mA, the 2 kV HBM peak
RAIL_WIDTH = ZAP_CURRENT / LINE_LIMIT["TM1"][1]  # TopMetal1 across the zap current
CLAMP_PARTS = 4
CLAMP_GAP = 3.0
CLAMP_Y = 8.0  # the big NMOS's active, over the vss rail
RESISTOR_SPACE = 1.5  # between the trigger's pieces
STAGE_PITCH = 6.0


# DEVICES FROM THE SCHEMATIC
def devices_of(path, top):
    return {name: {"name": name, "nets": nets, "kind": model, "params": params}
            for name, nets, model, params in read_subckts([path])[top]["devices"]}


def trigger_pieces(devices):
    """The rppd pieces from vdd to trig in series order; they must be equal to be drawn side by side."""
    pieces, net = [], "vdd"
    left = {name: d for name, d in devices.items() if d["kind"] == "rppd"}
    while net != "trig":
        found = [d for d in left.values() if net in d["nets"][:2]]
        if len(found) != 1:
            raise SystemExit(f"{net}: {len(found)} rppd pieces on the way to trig, one expected")
        piece = left.pop(found[0]["name"])
        net = piece["nets"][1] if piece["nets"][0] == net else piece["nets"][0]
        pieces.append(piece)
    if left:
        raise SystemExit("rppd off the trigger chain: " + ", ".join(left))
    if len({(p["params"]["w"], p["params"]["l"]) for p in pieces}) > 1:
        raise SystemExit("the trigger's rppd pieces differ in size")
    return pieces


# CLAMP DEVICE
def clamp_device(d, device, width):
    """The big NMOS as parts side by side, sources down to the vss rail and drains up to the vdd rail."""
    part = split(device, CLAMP_PARTS)
    y = CLAMP_Y
    x = 2.0
    parts = []
    for _ in range(CLAMP_PARTS):
        m = Mos(d, part, x, y, gate="top")
        parts.append(m)
        x = m.strips[-1] + 0.08 + CLAMP_GAP
    first, last = parts[0], parts[-1]
    left, right = first.strips[0] - 0.5, last.strips[-1] + 0.5

    # sources on Metal2 columns down to a sheet over the tie row
    tie(d, left, 1.0, right, 1.8)
    d.via("M1", "M2", left + 0.1, 1.1, right - 0.1, 1.7)
    d.rect("M2", left, 1.0, right, y - 0.3)
    for m in parts:
        for box in m.stacks("even", y + 0.05, m.top - 0.05, 0.25, top="M2"):
            d.rect("M2", box[0], y - 0.3, box[2], box[1])
    d.via("M2", "TM1", left, 1.2, right, y - 0.5)

    # drains on Metal3 columns up over the gate line to a sheet under the vdd rail
    drain = (0.5, first.top + 0.9, width - 6.0, first.top + 7.0)
    for m in parts:
        for box in m.stacks("odd", y + 0.05, m.top - 0.05, 0.25):
            d.rect("M3", box[0], box[3], box[2], drain[1])
    d.rect("M3", *drain)
    d.via("M3", "TM1", drain[0], drain[1] + 0.3, drain[2], drain[3] - 0.2)

    # one Metal1 gate line over every part, out to the right
    gate = (first.gate_x[0], first.gate[0], width - 5.0, first.gate[1])
    d.rect("M1", *gate)
    return drain, gate


# DRIVER CHAIN
def stage(d, nmos, pmos, x, y_n, y_p):
    """One inverter: NMOS below, PMOS above, gates joined on a Metal2 strap at the left, drains on Metal3."""
    n = fet(d, nmos, x, y_n)
    p = fet(d, pmos, x, y_p)
    strap = x - 1.0
    for pad in (n.gate_pad, p.gate_pad):
        d.rect("M2", strap, pad[1], pad[2], pad[3])
    d.rect("M2", strap, n.gate_pad[1], strap + 0.3, p.gate_pad[3])
    a, b = center(n.inner), center(p.inner)
    middle = y_p - 1.0
    d.wire("M3", 0.5, [a, (a[0], middle), (b[0], middle), b], low="M2")
    return {"n": n, "p": p, "strap": strap + 0.15, "out": b[0] if a[0] == b[0] else a[0]}


def draw(d, devices):
    pieces = trigger_pieces(devices)
    width_r = size(pieces[0])
    pitch = width_r + RESISTOR_SPACE
    resistor_right = 1.5 + (len(pieces) - 1) * pitch + width_r + 0.2
    cap_x = max(45.0, resistor_right + 5.0)
    cap_w = size(devices["xctrig"])
    width = math.ceil(max(RAIL_WIDTH + 7.0, cap_x + cap_w + 7.5) * 2) / 2

    drain, gate = clamp_device(d, devices["xmclamp"], width)
    y = drain[3] + 4.0

    # SUPPLY RAILS
    # Both rails span the whole cell in TopMetal1, at least 1.22 A / 15 mA/um = 81.4 um, so the
    # level above may take the zap current out of them anywhere along their length.
    vss_rail = (0, 0, width, CLAMP_Y - 0.5)
    vdd_rail = (0, drain[1], width, drain[3])
    d.rect("TM1", *vss_rail)
    d.rect("TM1", *vdd_rail)
    d.label("TM1", "vss", width / 2, vss_rail[3] / 2)
    d.label("TM1", "vdd", width / 2, center(vdd_rail)[1])

    # vss up the right edge in Metal5, vdd beside it in TopMetal1
    vss_strap = (width - 4.5, 1.2, width - 2.5)
    vdd_strap = (width - 2.0, vdd_rail[1], width)
    d.via("M5", "TM1", vss_strap[0], 1.2, vss_strap[2], vss_rail[3] - 0.2)

    # TRIGGER RESISTOR
    low, high = res(d, {"params": {"w": pieces[0]["params"]["w"],
                                   "l": f"{sum(size(p, 'l') for p in pieces)}u"}},
                    1.5, y + 1.0, pieces=len(pieces), pitch=pitch)
    c = d.head(low, "M3", -1)
    d.rect("M3", low[0], drain[3] - 0.5, low[2], c[1])
    c = d.head(high, "M4", -1)
    trig_x = cap_x - 3.4
    d.wire("M4", 0.5, [c, (c[0], y - 1.0), (trig_x, y - 1.0), (trig_x, y + 2.0)])

    # TRIGGER CAP
    top, bottom = cap(d, devices["xctrig"], cap_x, y + 2.0)
    stack = (trig_x - 0.85, y + 2.0, trig_x + 0.85, y + 3.7)
    d.via("M4", "TM1", *stack)
    d.rect("TM1", stack[0], stack[1], top[0] + 2.0, stack[3])
    d.rect("M5", bottom[2] - 0.6, bottom[1] + 2.0, vss_strap[2], bottom[1] + 4.0)

    # DRIVER ROWS
    y_n = bottom[3] + 3.5
    y_p = y_n + 8.0
    x = cap_x + 2.2
    stages = []
    for n, p in (("xmn1", "xmp1"), ("xmn2", "xmp2"), ("xmn3", "xmp3")):
        stages.append(stage(d, devices[n], devices[p], x, y_n, y_p))
        x += STAGE_PITCH
    row_right = x - STAGE_PITCH + 4.0

    # trig to the first stage's gates
    strap = stages[0]["strap"]
    d.wire("M4", 0.5, [(trig_x, stack[3] - 0.25), (trig_x, y_p - 2.0), (strap, y_p - 2.0)], end="M2")

    # each stage's drains to the next stage's gates, the last to the clamp's gate line
    for here, after in zip(stages, stages[1:]):
        d.wire("M3", 0.5, [(here["out"], y_p - 2.0), (after["strap"], y_p - 2.0)], end="M2")
    gate_x = gate[2] - 0.25
    d.wire("M3", 0.5, [(stages[-1]["out"], y_p - 2.0), (gate_x, y_p - 2.0)], end="M2")
    d.rect("M2", gate_x - 0.25, gate[1], gate_x + 0.25, y_p - 2.0)
    d.via("M1", "M2", gate_x - 0.25, gate[1], gate_x + 0.25, gate[3])

    # vss: the NMOS sources on a tie row, out to the Metal5 strap
    tie(d, cap_x, y_n - 2.0, row_right, y_n - 1.2)
    for s in stages:
        bar = s["n"].bar
        d.rect("M1", bar[0], y_n - 1.3, bar[2], bar[3])
    d.rect("M1", cap_x, y_n - 2.0, vss_strap[2], y_n - 1.2)
    d.via("M1", "M5", vss_strap[0], y_n - 2.0, vss_strap[2], y_n - 1.2)
    d.rect("M5", vss_strap[0], vss_strap[1], vss_strap[2], y_n - 1.2)

    # vdd: the PMOS sources and the well's tap on a Metal1 line, up from the TopMetal1 strap
    d.rect("NWell", cap_x + 0.5, y_p - 0.5, row_right + 3.0, y_p + 12.0)
    tap_x = row_right + 1.0
    d.place(d.kit.cell("ntap1", w="1u", l="2u"), tap_x, y_p)
    d.rect("M1", tap_x + 0.08, y_p - 0.82, tap_x + 0.92, y_p + 1.92)
    first = stages[0]["p"].bar
    d.rect("M1", first[0], y_p - 0.82, width, y_p - 0.22)
    d.via("M1", "TM1", vdd_strap[0], y_p - 1.4, vdd_strap[2], y_p + 0.3)
    d.rect("TM1", vdd_strap[0], vdd_strap[1], vdd_strap[2], y_p + 0.3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="circuits/clamp.spice")
    parser.add_argument("--top", default="clamp")
    parser.add_argument("--out", default="build/layout/clamp.gds")
    args = parser.parse_args()
    drawing = Drawing(args.top)
    draw(drawing, devices_of(args.schematic, args.top))
    drawing.write(args.out)


if __name__ == "__main__":
    main()
