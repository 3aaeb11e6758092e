import argparse

from draw_core import Drawing, read_subckts, res, snap, tie

# Body of the kit's esd PCells, and the Metal2 comb of their second terminal across x
BODY = 9.72, 37.05
SUPPLY_COMB = 7.34, 10.94
RAIL = 2.0
DIODE_GAP = 4.4
COLUMN_SPACE = 2.0
RESISTOR_SPACE = 3.4  # from an esd body to the resistor beside it
BOTTOM, TOP = -1.0 - RAIL, BODY[1] + 1.45
JOINT = 7.755, 29.305  # the PAD combs' common height
RF_STRAP = 0.3, 1.0, 0.8  # Metal4 width, head stack and gap via toward a dpantenna
RESISTOR_Y = 9.5  # its pad head then lies in the joint's height, level with the pad via


# PINS FROM THE SCHEMATIC
def pins(devices):
    """One entry per pad, in schematic order: its ESD pair, its series resistor, and on the core
    side either a dpantenna or a second ESD pair."""
    left = list(devices)

    def take(model, net, position, needed=True):
        found = [d for d in left if d["model"] == model and d["nets"][position] == net]
        if len(found) > 1:
            raise SystemExit(f"{net}: {len(found)} {model} devices, one expected")
        if needed and not found:
            raise SystemExit(f"{net}: no {model}")
        if found:
            left.remove(found[0])
        return found[0] if found else None

    def pair(net):
        return {"net": net, "up": take("diodevdd_2kv", net, 1), "down": take("diodevss_2kv", net, 1)}

    cores = {d["nets"][1] for d in devices if d["model"] == "rppd"}
    columns = []
    for up in [d for d in devices if d["model"] == "diodevdd_2kv" and d["nets"][1] not in cores]:
        pad = up["nets"][1]
        column = {"pad": pair(pad), "resistor": take("rppd", pad, 0)}
        core = column["resistor"]["nets"][1]
        column["antenna"] = take("dpantenna", core, 0, needed=False)
        if column["antenna"] is None:
            column["core"] = pair(core)
        column["core_net"] = core
        columns.append(column)
    if left:
        raise SystemExit("devices the drawing has no place for: " + ", ".join(d["name"] for d in left))
    return columns


def sizes(device):
    return {key: device["params"][key] for key in ("w", "l")}


def microns(value):
    if not value.endswith("u"):
        raise SystemExit(f"{value}: sizes are read in um, as 2u")
    return float(value[:-1])


# ESD PAIR
def esd_pair(d, pair, x0):
    """Draw one kit pair from x0, joined in Metal2 between them; returns the left edge of
    diodevdd and the right edge of diodevss, the pair's two sides of the gap."""
    # diodevss is mirrored, so that the PAD combs of both face each other across the gap.
    vss_right = x0 + BODY[0] + 1.26
    vdd_left = vss_right + DIODE_GAP
    d.place(d.kit.cell("esd", model=pair["down"]["model"]), vss_right, 0, mirror=True)
    d.place(d.kit.cell("esd", model=pair["up"]["model"]), vdd_left, 0)

    # joint and label
    # The joint spans exactly the combs' common height, to avoid a notch at its ends (M2.b).
    d.rect("M2", vss_right + 2.0, JOINT[0], vdd_left - 2.0, JOINT[1])
    d.label("M2", pair["net"], vss_right + 2.2, 12.0)

    # vss from diodevdd's outer ring and diodevss's comb
    d.via("M1", "M3", vdd_left + 0.6, 0.15, vdd_left + 9.1, 1.2)
    d.rect("M3", vdd_left + 0.6, BOTTOM, vdd_left + 9.1, 1.2)
    comb = (vss_right - SUPPLY_COMB[1] - 0.04, vss_right - SUPPLY_COMB[0] - 0.04)
    d.rect("M2", comb[0] + 0.2, BOTTOM, comb[1] - 0.2, 4.0)
    d.via("M2", "M3", comb[0] + 0.2, BOTTOM, comb[1] - 0.2, BOTTOM + RAIL)

    # vdd from diodevss's outer ring and diodevdd's comb
    d.via("M1", "M3", vss_right - 6.5, 35.85, vss_right - 0.5, 36.9)
    d.rect("M3", vss_right - 6.5, 35.85, vss_right - 0.5, TOP + RAIL)
    comb = (vdd_left + SUPPLY_COMB[0], vdd_left + SUPPLY_COMB[1])
    d.rect("M2", comb[0] + 0.3, 33.0, comb[1] - 0.3, TOP + RAIL)
    d.via("M2", "M3", comb[0] + 0.3, TOP, comb[1] - 0.3, TOP + RAIL)
    return vss_right, vdd_left


def strap(d, head, side, gap_x, width, stack=None):
    """Metal4 from a resistor head across an esd body to a Metal2 to Metal4 via in a pair's gap;
    the head's stack covers its whole width, or only stack um at the end nearer the gap."""
    if stack is not None:
        head = (head[0], head[1], head[0] + stack, head[3]) if gap_x < head[0] else \
            (head[2] - stack, head[1], head[2], head[3])
    c = d.head(head, "M4", side)
    via = RF_STRAP[2] if stack is not None else 1.5
    d.via("M2", "M4", gap_x, c[1] - via / 2, gap_x + via, c[1] + via / 2)
    d.rect("M4", min(gap_x, head[0]), c[1] - width / 2, max(gap_x + via, head[2]), c[1] + width / 2)


# ONE COLUMN
def column(d, pin, x0):
    """Draw one pad's column from x0 and return its right edge."""
    vss_right, vdd_left = esd_pair(d, pin["pad"], x0)

    # SERIES RESISTOR
    # Its pad end is at the bottom, strapped across diodevdd to the pad via in the gap. Where a
    # dpantenna ends the resistor the strap is narrow and its stack short, for the pad's capacitance:
    # the taps and the -30 dBm tester tone draw well under Metal4's 0.6 mA floor. A DC pin's strap is
    # as wide as its via and its stack spans the head, for the zap current into the core pair.
    x = vdd_left + BODY[0] + RESISTOR_SPACE
    width, length = (microns(pin["resistor"]["params"][key]) for key in ("w", "l"))
    low, high = res(d, pin["resistor"], x, RESISTOR_Y)
    if pin["antenna"]:
        strap(d, low, -1, vss_right + 1.4, RF_STRAP[0], RF_STRAP[1])
    else:
        strap(d, low, -1, vss_right + 1.4, 1.5)

    # substrate tie below the resistor
    tie(d, x - 0.5, RESISTOR_Y - 3.5, x + 1.5, RESISTOR_Y - 2.5)
    d.via("M1", "M3", x - 0.42, RESISTOR_Y - 3.4, x + 1.42, RESISTOR_Y - 2.6)
    d.rect("M3", x - 0.42, BOTTOM, x + 1.42, RESISTOR_Y - 2.6)

    if pin["antenna"]:
        return antenna(d, pin, x, high, length, width)

    # CORE PAIR
    # A second column of the same arrangement, its joint fed from the resistor's top head.
    core_x0 = x + width + RESISTOR_SPACE - 1.26
    if high[3] + 0.3 + 0.75 > JOINT[1] - 0.2:
        raise SystemExit(f"{pin['core_net']}: an rppd {length} um long ends above the core pair's joint")
    _, core_vdd_left = esd_pair(d, pin["core"], core_x0)
    strap(d, high, 1, core_vdd_left - 2.9, 1.5)
    return core_vdd_left + SUPPLY_COMB[1]


# TAP DPANTENNA
def antenna(d, pin, x, high, length, width):
    # It sits 1.6 um over the resistor's drawn extent, which ends 0.61 um past its body.
    y = snap(RESISTOR_Y + length + 0.61 + 1.6)
    if y + 2.6 > BODY[1]:
        raise SystemExit(f"{pin['core_net']}: an rppd {length} um long leaves no room for the dpantenna")

    # Its Metal1 is grown by 0.05 um on every side for M1.c1.
    d.place(d.kit.cell("dpantenna", **sizes(pin["antenna"])), x + 3.0, y)
    d.rect("M1", x + 3.09, high[1], x + 3.69, y + 0.69)
    d.label("M1", pin["core_net"], x + 3.39, y + 0.39)

    # dpantenna's well, tied to vdd
    d.rect("NWell", x + 2.4, y - 0.6, x + 6.1, y + 2.6)
    d.place(d.kit.cell("ntap1", w="1u", l="2u"), x + 4.5, y)
    d.via("M1", "M3", x + 4.58, y + 0.3, x + 5.42, y + 1.7)
    d.rect("M3", x + 4.58, y + 0.3, x + 5.42, TOP + RAIL)
    return x + max(6.1, width + 0.2)


def draw(d, devices):
    x = 0.0
    for pin in pins(devices):
        x = column(d, pin, x) + COLUMN_SPACE
    width = x - COLUMN_SPACE

    # SUPPLY RAILS
    d.rect("M3", 0, BOTTOM, width, BOTTOM + RAIL)
    d.rect("M3", 0, TOP, width, TOP + RAIL)
    d.label("M3", "vss", 1.0, BOTTOM + RAIL / 2)
    d.label("M3", "vdd", 1.0, TOP + RAIL / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="circuits/protection.spice")
    parser.add_argument("--top", default="protection")
    parser.add_argument("--out", default="build/layout/protection.gds")
    args = parser.parse_args()
    devices = [{"name": name, "nets": nets, "model": model, "params": params}
               for name, nets, model, params in read_subckts([args.schematic])[args.top]["devices"]]
    drawing = Drawing(args.top)
    draw(drawing, devices)
    drawing.write(args.out)


if __name__ == "__main__":
    main()
