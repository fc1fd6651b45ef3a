#!/usr/bin/env python3
"""Draw the DULTRA core amplifier (dultra_core) in SKY130 from the kit's layers.

Usage: dultra_core.py OUT.gds
"""

import sys

import klayout.db as db


LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "met3.label": (70, 5), "met4.label": (71, 5),
    "met3.pin": (70, 16), "met4.pin": (71, 16),
}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}

SD = 0.29  # diffusion from a gate to the next gate or to the end, with one contact column


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.rails = []      # (net, layer, box) that a trunk may land on
        self.owned = {}      # layer -> [(net, box)] for the spacing check of routing metal

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)
        if net is not None:
            self.owned.setdefault(layer, []).append((net, box))
        return box

    def label(self, layer, net, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.DText(net, snap(x), snap(y)))

    def pin(self, layer, net, box):
        self.top.shapes(self.index[layer + ".pin"]).insert(box)
        self.label(layer, net, box.center().x, box.center().y)

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit, centred; the box is the cuts' own extent."""
        size, space = CUTS[layer]
        pitch = size + space
        nx = int((x2 - x1 - size) / pitch + 1e-6) + 1
        ny = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        x0 = snap(x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2)
        y0 = snap(y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def rail(self, net, layer, box):
        self.rails.append((net, layer, box))

    # routing

    def trunk(self, net, x1, y1, x2, y2, layer="met3"):
        """A met3 (or met4) wire with cuts down to every rail of its net that it crosses."""
        box = self.rect(layer, x1, y1, x2, y2, net)
        below = {"met3": ("met1", "met2"), "met4": ("met3",)}[layer]
        for rail_net, rail_layer, rail in self.rails:
            if rail_net != net or rail_layer not in below:
                continue
            common = box & rail
            if common.empty() or common.width() < 0.28 or common.height() < 0.28:
                continue
            self.stack(rail_layer, layer, common)
        self.rail(net, layer, box)
        return box

    def stack(self, lower, upper, box):
        order = ["met1", "met2", "met3", "met4"]
        via = {"met1": "via1", "met2": "via2", "met3": "via3"}
        # preferred and least enclosure of each cut within the overlap
        inset = {"via1": (0.085, 0.055), "via2": (0.085, 0.045), "via3": (0.09, 0.065)}
        for level in range(order.index(lower), order.index(upper)):
            cut = via[order[level]]
            if level > order.index(lower):
                self.rect(order[level], box.left, box.bottom, box.right, box.top)
            size = CUTS[cut][0]
            best, least = inset[cut]
            dx = max(least, min(best, (box.width() - size) / 2))
            dy = max(least, min(best, (box.height() - size) / 2))
            self.cuts(cut, box.left + dx, box.bottom + dy, box.right - dx, box.top - dy)

    def check_spacing(self):
        space = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
        for layer, shapes in self.owned.items():
            for i, (net_a, a) in enumerate(shapes):
                grown = a.enlarged(space[layer] - 0.001, space[layer] - 0.001)
                for net_b, b in shapes[i + 1:]:
                    if net_a != net_b and grown.overlaps(b):
                        raise RuntimeError(f"{layer}: {net_a} {a} too near {net_b} {b}")


def mos(d, x, y, w, l, columns, gate, kind, lvt=False, bands=None, taps=(True, True), body=None):
    """One row of fingers of width w and length l; columns names the net of each source or
    drain column from left to right. Returns the met2 rail of each net and of the gate."""
    nf = len(columns) - 1
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    body = body or ("VSS" if kind == "n" else "VDD")

    d.rect("diff", x, y, x + width, y + w)
    d.rect(implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if lvt:
        d.rect("lvtn", x - 0.18, y - 0.31, x + width + 0.18, y + w + 0.18)

    # gates, joined by a bar above the diffusion
    for i in range(nf):
        gx = x + SD + i * pitch
        d.rect("poly", gx, y - 0.13, gx + l, y + w + 0.2)
    bar_x1 = x + SD
    bar_x2 = x + width - SD
    if bar_x2 - bar_x1 < 0.45:
        middle = (bar_x1 + bar_x2) / 2
        bar_x1, bar_x2 = middle - 0.225, middle + 0.225
    top = y + w
    d.rect("poly", bar_x1, top + 0.12, bar_x2, top + 0.5)
    d.rect("npc", bar_x1 - 0.05, top + 0.15, bar_x2 + 0.05, top + 0.52)
    d.cuts("licon", bar_x1 + 0.08, top + 0.25, bar_x2 - 0.08, top + 0.42)
    d.rect("li", bar_x1, top + 0.25, bar_x2, top + 0.42)
    d.cuts("mcon", bar_x1 + 0.06, top + 0.25, bar_x2 - 0.06, top + 0.42)
    gate_box = d.rect("met1", bar_x1, top + 0.19, bar_x2, top + 0.48)
    d.rect("met2", bar_x1, top + 0.19, bar_x2, top + 0.48, gate)
    d.cuts("via1", bar_x1 + 0.085, top + 0.25, bar_x2 - 0.085, top + 0.42)
    d.rail(gate, "met2", gate_box)

    # source and drain columns
    nets = bands or list(dict.fromkeys(columns))
    band = (w - 0.4 - 0.3 * (len(nets) - 1)) / len(nets)
    band_y = {net: y + 0.2 + k * (band + 0.3) for k, net in enumerate(nets)}
    rails = {"gate": gate_box}
    for net in nets:
        rails[net] = d.rect("met2", x, band_y[net], x + width, band_y[net] + band, net)
        d.rail(net, "met2", rails[net])
    for j, net in enumerate(columns):
        cx = x + j * pitch + SD / 2
        d.cuts("licon", cx - 0.085, y + 0.14, cx + 0.085, y + w - 0.14)
        d.rect("li", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        d.cuts("mcon", cx - 0.085, y + 0.2, cx + 0.085, y + w - 0.2)
        d.rect("met1", cx - 0.13, y + 0.14, cx + 0.13, y + w - 0.14)
        d.cuts("via1", cx - 0.075, band_y[net] + 0.085, cx + 0.075, band_y[net] + band - 0.085)

    # body taps below and above
    spans = []
    if taps[0]:
        spans.append((y - 0.9, y - 0.4))
    if taps[1]:
        spans.append((y + w + 0.7, y + w + 1.2))
    for t1, t2 in spans:
        d.rect("tap", x, t1, x + width, t2)
        d.rect(tap_implant, x - 0.125, t1 - 0.125, x + width + 0.125, t2 + 0.125)
        d.cuts("licon", x + 0.12, t1 + 0.165, x + width - 0.12, t2 - 0.165)
        d.rect("li", x, t1 + 0.08, x + width, t2 - 0.08)
        d.cuts("mcon", x + 0.06, t1 + 0.165, x + width - 0.06, t2 - 0.165)
        d.rail(body, "met1", d.rect("met1", x, t1 + 0.05, x + width, t2 - 0.05, body))
    return rails


def ring(d, layer, x1, y1, x2, y2, width):
    d.rect(layer, x1, y1, x2, y1 + width)
    d.rect(layer, x1, y2 - width, x2, y2)
    d.rect(layer, x1, y1, x1 + width, y2)
    d.rect(layer, x2 - width, y1, x2, y2)


def deep_well(d, x1, y1, x2, y2):
    """Deep n-well on VDD with its n-well ring and tap ring; the p-well inside is the caller's."""
    d.rect("dnwell", x1, y1, x2, y2)
    ring(d, "nwell", x1 - 0.45, y1 - 0.45, x2 + 0.45, y2 + 0.45, 1.5)
    o = 0.2
    ring(d, "tap", x1 - o, y1 - o, x2 + o, y2 + o, 0.7)
    ring(d, "nsdm", x1 - o - 0.125, y1 - o - 0.125, x2 + o + 0.125, y2 + o + 0.125, 0.95)
    ring(d, "li", x1 - o + 0.1, y1 - o + 0.1, x2 + o - 0.1, y2 + o - 0.1, 0.5)
    inner = 0.265
    for a1, b1, a2, b2 in ((x1 - o, y1 - o, x2 + o, y1 + 0.5), (x1 - o, y2 - 0.5, x2 + o, y2 + o)):
        d.cuts("licon", a1 + inner, b1 + inner, a2 - inner, b2 - inner)
        d.cuts("mcon", a1 + inner, b1 + inner, a2 - inner, b2 - inner)
    for a1, a2 in ((x1 - o, x1 + 0.5), (x2 - 0.5, x2 + o)):
        d.cuts("licon", a1 + inner, y1 + 0.6, a2 - inner, y2 - 0.6)
        d.cuts("mcon", a1 + inner, y1 + 0.6, a2 - inner, y2 - 0.6)
    d.rail("VDD", "met1", db.DBox(x1 - o + 0.1, y2 - 0.4, x2 + o - 0.1, y2 + o - 0.1))
    a1, b1, a2, b2 = x1 - o + 0.1, y1 - o + 0.1, x2 + o - 0.1, y2 + o - 0.1
    for box in ((a1, b1, a2, b1 + 0.5), (a1, b2 - 0.5, a2, b2), (a1, b1, a1 + 0.5, b2), (a2 - 0.5, b1, a2, b2)):
        d.rect("met1", *box, "VDD")


def poly_resistor(d, x, y, length, ends):
    """res_high_po of width 1.41 lying along x, its body from x to x + length. Each head is
    2.08 long with two 0.19 x 2.0 contact slots; ends names the left and right nets."""
    w = 1.41
    x1, x2 = x - 2.08, x + length + 2.08
    d.rect("poly", x1, y, x2, y + w)
    d.rect("polyres", x, y, x + length, y + w)
    d.rect("rpm", x1 - 0.2, y - 0.2, x2 + 0.2, y + w + 0.2)
    d.rect("psdm", x1 - 0.2, y - 0.2, x2 + 0.2, y + w + 0.2)
    d.rect("npc", x1 - 0.095, y - 0.095, x2 + 0.095, y + w + 0.095)
    # each head's li reaches 0.08 um over the body
    heads = ((x1, x, x1 + 0.08, x1, x + 0.08), (x + length, x2, x + length, x + length - 0.08, x2))
    for net, (h1, h2, slot, li1, li2) in zip(ends, heads):
        for sy in (y + 0.255, y + w - 0.445):
            d.rect("licon", slot, sy, slot + 2.0, sy + 0.19)
        d.rect("li", li1, y, li2, y + w)
        d.cuts("mcon", h1 + 0.08, y + 0.08, h2 - 0.08, y + w - 0.08)
        box = d.rect("met1", h1 + 0.05, y + 0.05, h2 - 0.05, y + w - 0.05, net)
        d.rail(net, "met1", box)


def mim(d, x, y, size, top, bottom):
    """cap_mim_m3_1 of size x size: capm on a met3 bottom plate, met4 top plate."""
    plate = d.rect("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2, bottom)
    d.rail(bottom, "met3", plate)
    d.rect("capm", x, y, x + size, y + size)
    d.cuts("via3", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
    box = d.rect("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195, top)
    d.rail(top, "met4", box)
    return plate


def extend(d, net, rail, left=0.0, right=0.0):
    """Lengthen a small device's met2 rail so that a trunk can land beside the device."""
    box = d.rect("met2", rail.left - left, rail.bottom, rail.right + right, rail.top, net)
    d.rail(net, "met2", box)


def alternate(first, second, count):
    return [first if j % 2 == 0 else second for j in range(count)]


def spread(count_a, count_b):
    """Order two devices' drain columns so that each is spread evenly along the row."""
    total = count_a + count_b
    order = []
    for k in range(total):
        order.append("b" if (k + 1) * count_b // total > k * count_b // total else "a")
    return order


def draw():
    d = Drawing("dultra_core")

    # NMOS: sink, input pair of rows and sleep clamps
    mos(d, 0, 2, 20, 0.35, alternate("VSS", "VO", 91), "VBN", "n")
    mos(d, 62, 2, 5, 0.25, alternate("VSS", "N1", 61), "IN", "n", lvt=True)
    for y, taps in ((10.5, (True, True)), (18, (False, True))):
        mos(d, 62, y, 5, 0.15, alternate("N1", "D1", 21), "VCN", "n", lvt=True, taps=taps)
    clamps = {}
    for name, x, w, drain, gate in (("XM8", 74, 4, "IN", "ONB"), ("XM9", 79, 1.5, "D1", "ONB"),
                                    ("XM10", 84, 4, "VO", "ONB"), ("XM6", 89, 1.5, "ONB", "ON")):
        rails = mos(d, x, 10.5, w, 0.15, [drain, "VSS"], gate, "n", taps=(False, False))
        extend(d, drain, rails[drain], left=1.6)
        extend(d, "VSS", rails["VSS"], right=1.6)
        clamps[name] = rails

    # follower in its deep n-well, body on VO
    for y in (32, 40):
        mos(d, 10, y, 5, 0.15, alternate("VO", "VDD", 61), "D1", "n", lvt=True, body="VO")
    deep_well(d, 8.05, 29.45, 38.65, 47.85)

    # PMOS: bleed and load interleaved, load cascode, level shift, sleep inverter
    drains = iter(["N1" if k == "a" else "P1" for k in spread(38, 20)])
    columns = ["VDD" if j % 2 == 0 else next(drains) for j in range(117)]
    mos(d, 0, 62, 20, 0.5, columns, "VBP", "p", bands=["VDD", "N1", "P1"])
    mos(d, 96, 62, 20, 0.25, alternate("P1", "D1", 21), "VCP", "p")
    mos(d, 96, 86, 5, 0.5, alternate("VDD", "IN", 16), "VSH", "p")
    inverter = mos(d, 110, 62, 2, 0.15, ["VDD", "ONB"], "ON", "p", taps=(False, False))
    extend(d, "VDD", inverter["VDD"], left=1.6)
    extend(d, "ONB", inverter["ONB"], right=1.6)
    d.rect("nwell", -0.5, 60.5, 111.5, 93.0)

    # feedback network
    # Cf hangs from y 32, so its plates meet the Rf ties whatever its size
    mim(d, 118, 32 - CF_SIZE, CF_SIZE, "IN", "FB")
    rf_x = 120.08
    poly_resistor(d, rf_x, 40, RF_LENGTH, ("FB", "IN"))
    rf_in = rf_x + RF_LENGTH + 1.04

    # vertical trunks on met3
    for x in (1, 28, 55):
        d.trunk("VSS", x, -1.6, x + 1.2, 23.2)
    d.trunk("VSS", 65.2, -1.6, 66.1, 24.3)
    for x in (75, 80, 85, 90):
        d.trunk("VSS", x, -1.6, x + 1.2, 13)
    d.trunk("N1", 63, 4.6, 64.2, 20.4)
    d.trunk("N1", 93.4, 4.6, 94.6, 59.5)
    d.trunk("N1", 85, 58.5, 86.2, 75.2)
    d.trunk("IN", 72.5, 7.0, 73.7, 14.2)
    d.trunk("IN", 106.0, 13, 107.0, 90.9)
    d.trunk("IN", rf_in - 0.6, 33.5, rf_in + 0.6, 41.4)
    d.trunk("D1", 67, 11.5, 68.2, 57.2)
    d.trunk("D1", 77.5, 10.7, 78.7, 12.5)
    d.trunk("D1", 14, 37, 15.2, 57.2)
    d.trunk("D1", 96.5, 56, 97.7, 82)
    d.trunk("VO", 18, 12, 19.2, 46.25)
    d.trunk("VO", 30, 31, 31.2, 46.25)
    d.trunk("VO", 82.5, 10.7, 83.7, 25)
    d.trunk("P1", 88, 70, 89.2, 81.9)
    d.trunk("P1", 98.5, 62, 99.7, 71.9)
    d.trunk("ONB", 74.065, 14.6, 74.665, 17.8)
    d.trunk("ONB", 79.065, 12.1, 79.665, 17.8)
    d.trunk("ONB", 84.065, 14.6, 84.665, 17.8)
    d.trunk("ONB", 87.5, 10.7, 88.7, 17.8)
    d.trunk("ONB", 111, 17, 112.2, 63.9)
    d.trunk("ON", 89.065, 12.1, 89.665, 26.3)
    d.trunk("ON", 110.065, 25.5, 110.665, 64.6)
    d.trunk("VDD", 23, 34, 24.2, 68.5)
    for x in (2, 45, 80):
        d.trunk("VDD", x, 61, x + 1.2, 95.5)
    d.trunk("VDD", 100.5, 61, 101.7, 95.5)
    d.trunk("VDD", 108.5, 62, 109.5, 95.5)
    d.trunk("FB", 118.3, 32, 119.5, 41.4)
    d.trunk("VBN", 30.5, 22, 31.7, 27)
    d.trunk("VCN", 69, 15.5, 70.2, 26)
    d.trunk("VBP", 50, 82, 51.2, 93.5)
    d.trunk("VCP", 102.5, 82, 103.7, 93.5)
    d.trunk("VSH", 104.3, 91, 105.5, 93.5)

    # horizontal straps on met4
    d.trunk("VSS", 0, -1.6, 92, -0.4, layer="met4")
    d.trunk("D1", 67, 11.5, 78.7, 12.5, layer="met4")
    d.trunk("IN", 72.5, 13, 107.0, 14.2, layer="met4")
    d.trunk("IN", 106.0, 36, rf_in + 0.6, 37, layer="met4")
    d.trunk("IN", rf_in - 0.6, 31, rf_in + 0.6, 34.7, layer="met4")
    d.trunk("ONB", 74.065, 17, 112.2, 17.8, layer="met4")
    d.trunk("VO", 18, 24, 83.7, 25, layer="met4")
    d.trunk("ON", 89.065, 25.5, 110.665, 26.3, layer="met4")
    d.trunk("D1", 14, 56, 97.7, 57.2, layer="met4")
    d.trunk("N1", 85, 58.5, 94.6, 59.5, layer="met4")
    d.trunk("P1", 88, 70, 99.7, 71, layer="met4")
    d.trunk("VDD", 0, 94, 110, 95.5, layer="met4")

    # ports, and the inner nets that benches probe
    for net, layer, x, y in (("VDD", "met4", 5, 94.75), ("VSS", "met4", 5, -1.0), ("IN", "met4", 100, 13.6),
                             ("FB", "met3", 120, 31), ("VO", "met3", 18.6, 26), ("VBP", "met3", 50.6, 92),
                             ("VBN", "met3", 31.1, 26), ("VCP", "met3", 103.1, 92), ("VCN", "met3", 69.6, 25),
                             ("VSH", "met3", 104.9, 93), ("ON", "met3", 110.365, 40)):
        half = 0.15
        d.pin(layer, net, db.DBox(x - half, y - half, x + half, y + half))
    for net, x, y in (("D1", 67.6, 40), ("N1", 94, 40), ("P1", 88.6, 76)):
        d.label("met3", net, x, y)

    d.check_spacing()
    return d


# one Rf unit and the 1.8 pF Cf, as in the schematic
RF_LENGTH = 4.4
CF_SIZE = 30


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    d = draw()
    d.layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
