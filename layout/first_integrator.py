import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
GRID = 0.005
SD = 0.44          # source/drain stripe between gates
TRACK = 0.7        # met2 track pitch in a channel
HEAD = 0.52        # gate contact bar below the diffusion
BAND = 14.6        # room for the passives' channel
PITCH = 23.0       # C1 unit pitch
UNIT = 20.5

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("first_integrator")
layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(text, layer, x, y):
    number = LAYERS[layer][0]
    cell.shapes(layout.layer(number, 5)).insert(db.DText(text, snap(x), snap(y)))


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# CHANNELS
# A channel is a stack of met2 tracks, one net each, listed bottom to top. Device terminals
# reach their track on met1 straps, and risers on met3 join a net's tracks across channels.
class Channel:
    def __init__(self, y, nets):
        self.y, self.nets = y, list(nets)
        self.top = y + TRACK * len(self.nets) + 0.2
        self.spans = defaultdict(list)
        self.straps = []

    def track(self, net):
        return self.y + 0.2 + TRACK * (self.nets.index(net) + 0.5)


channels = []


def open_channel(y, nets):
    channels.append(Channel(y, nets))
    return channels[-1]


def strap(channel, net, x, y):
    level = channel.track(net)
    end = level + 0.16 if level > y else level - 0.16
    low, high = min(y, end), max(y, end)
    # Straps come from the rows on both sides of a channel, so two nets may meet at one x.
    for other, spot, bottom, top in channel.straps:
        if other != net and abs(spot - x) < 0.43 and bottom < high + 0.14 and low < top + 0.14:
            raise ValueError(f"straps of {net} and {other} meet at x {x:.2f}")
    channel.straps.append((net, x, low, high))
    box("met1", x - 0.145, y, x + 0.145, end)
    via1(x, level)
    channel.spans[net].append(x)


def riser(net, x, crossed):
    ys = [channel.track(net) for channel in crossed]
    box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for channel in crossed:
        via2(x, channel.track(net))
        channel.spans[net].append(x)


def drop(channel, net, x, y, layer):
    # met3 or met4 line down or up to the track
    level = channel.track(net)
    box(layer, x - 0.5, min(y, level - 0.3), x + 0.5, max(y, level + 0.3))
    if layer == "met4":
        box("met3", x - 0.3, level - 0.3, x + 0.3, level + 0.3)
        via3(x, level)
    via2(x, level)
    channel.spans[net].append(x)


def tracks():
    for channel in channels:
        for net, xs in channel.spans.items():
            level = channel.track(net)
            box("met2", min(xs) - 0.25, level - 0.17, max(xs) + 0.25, level + 0.17)


# MOSFETS
def tap(x, y, h, kind, channel, net):
    box("tap", x, y, x + 0.41, y + h)
    box("psdm" if kind == "n" else "nsdm", x - 0.2, y - 0.125, x + 0.61, y + h + 0.125)
    contacts(x + 0.205, y, h, channel, net)


def contacts(x, y, h, channel, net):
    # one contacted stripe, centred on x, strapped up
    cuts("licon", x - 0.085, y + 0.08, x + 0.085, y + h - 0.08, 0.17, 0.17)
    box("li", x - 0.085, y, x + 0.085, y + h)
    cuts("mcon", x - 0.085, y + 0.09, x + 0.085, y + h - 0.09, 0.17, 0.19)
    box("met1", x - 0.145, y + 0.03, x + 0.145, y + h)
    strap(channel, net, x, y + 0.03)


def island(x, y, w, l, regions, gates, kind, below, above, lvt=False, taps=(True, True), body=None, roof=0):
    """regions are the nets beside and between the fingers. Returns the right edge."""
    assert len(regions) == len(gates) + 1
    body = body or ("VSS" if kind == "n" else "VDD")
    pitch = SD + l
    right = x + len(regions) * SD + len(gates) * l
    box("diff", x, y, right, y + w)
    box("nsdm" if kind == "n" else "psdm", x - 0.2, y - 0.125, right + 0.2, y + w + 0.125)
    if lvt:
        box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    for j, net in enumerate(regions):
        contacts(x + j * pitch + SD / 2, y, w, above, net)

    # gates, contacted below the diffusion
    box("npc", x, y - HEAD, right, y - 0.15)
    start = 0
    for i, net in enumerate(gates):
        left = x + SD + i * pitch
        box("poly", left, y - 0.15, left + l, y + w + 0.13)
        centre = left + l / 2
        box("licon", centre - 0.085, y - 0.42, centre + 0.085, y - 0.25)
        box("mcon", centre - 0.085, y - 0.42, centre + 0.085, y - 0.25)
        box("met1", centre - 0.145, y - 0.48, centre + 0.145, y - 0.19)
        strap(below, net, centre, y - 0.48)
        if i + 1 == len(gates) or gates[i + 1] != net:
            first = x + SD + start * pitch
            a, b = first, left + l
            if b - a < 0.33:
                a, b = (a + b) / 2 - 0.165, (a + b) / 2 + 0.165
            box("poly", a, y - HEAD, b, y - 0.15)
            box("li", min(a, first + l / 2 - 0.165), y - 0.42, max(b, centre + 0.165), y - 0.25)
            start = i + 1

    # body ties beside the island, joined by a strip along its top for the latch-up rule
    edge = right + 0.81 if taps[1] else right
    ceiling = y + max(w, roof) + 0.6
    strip = (x - 0.81 if taps[0] else x, ceiling, right + 0.81 if taps[1] else right + 0.4, ceiling + 0.41)
    box("tap", *strip)
    box("psdm" if kind == "n" else "nsdm", strip[0] - 0.125, strip[1] - 0.125, strip[2] + 0.125, strip[3] + 0.125)
    cuts("licon", x + 0.12, strip[1] + 0.12, right - 0.12, strip[3] - 0.12, 0.17, 0.34)
    box("li", strip[0] + 0.05, strip[1] + 0.12, right - 0.05, strip[3] - 0.12)
    if taps[0]:
        tap(x - 0.81, y, ceiling + 0.41 - y, kind, above, body)
    if taps[1]:
        tap(right + 0.4, y, ceiling + 0.41 - y, kind, above, body)
    return edge


# POLY RESISTORS
def resistor(x, y, w, l):
    """A res_high_po stripe centred on x with its body from y to y + l, heads as the kit's generator draws them."""
    half = w / 2
    box("poly", x - half, y - 2.08, x + half, y + l + 2.08)
    box("polyres", x - half, y, x + half, y + l)
    box("npc", x - half - 0.095, y - 2.175, x + half + 0.095, y + l + 2.175)
    columns = [x - 0.095] if w < 1 else [x - 0.355 - 0.095, x + 0.355 - 0.095]
    for bottom in (y - 2.0, y + l):
        for left in columns:
            box("licon", left, bottom, left + 0.19, bottom + 2.0)
    for a, b in ((y - 2.08, y + 0.08), (y + l - 0.08, y + l + 2.08)):
        box("li", x - half, a, x + half, b)
        cuts("mcon", x - half + 0.08, a + 0.1, x + half - 0.08, b - 0.1, 0.17, 0.19)
        box("met1", x - max(half - 0.05, 0.125), a + 0.025, x + max(half - 0.05, 0.125), b - 0.03)


def resistor_implants(x1, y1, x2, y2):
    box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)


# MIM CAPACITORS
def mim(x, y, side):
    # the caller draws the met3 bottom plate
    box("capm", x, y, x + side, y + side)
    box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    cuts("via3", x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4, 0.2, 1.0)


# MOSFET GROUPS
def isolated(x, y, body, nmos, pmos, below, above):
    """An lvt NMOS in its own p-well over deep n-well, beside an lvt PMOS in the n-well ring, with both
    wells on body. Returns the right edge."""
    w, l, regions, gates = nmos
    right = island(x + 0.81, y, w, l, regions, gates, "n", below, above, lvt=True, body=body)
    hole = (x - 0.6, y - HEAD - 0.6, right + 0.6, y + w + 1.6)
    w, l, regions, gates = pmos
    start = hole[2] + 1.0
    end = island(start + 0.81, y, w, l, regions, gates, "p", below, above, lvt=True, body=body)
    deep = (hole[0] - 1.03, hole[1] - 1.03, max(hole[2], end) + 1.03, hole[3] + 1.03)
    box("dnwell", *deep)
    a, b, c, d = deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4
    box("nwell", a, b, hole[0], d)
    box("nwell", hole[2], b, c, d)
    box("nwell", a, b, c, hole[1])
    box("nwell", a, hole[3], c, d)
    return c


def row(x, y, parts, below, above):
    roof = max(part[0] for part in parts)
    for n, (w, l, regions, gates, kind, *options) in enumerate(parts):
        x = island(x + 0.81, y, w, l, regions, gates, kind, below, above, lvt="lvt" in options,
                   taps=(True, n == len(parts) - 1), roof=roof) + 0.4
    return x - 0.4


def switches(nets, sources, steering):
    # Each DAC source meets its switches on a short met3 riser beside them. Routed out through the
    # riser field instead, each node would gain about 75 fF and run beside OUTN or OUTP.
    for net in nets:
        riser(net, max(steering.spans[net]) + 0.8, [sources, steering])


def pairs(order, drains, gates, source):
    # finger pairs around their drains, shorted dummies at both ends
    regions, fingers = [source, source], [source]
    for key in order:
        regions += [drains[key], source]
        fingers += [gates[key]] * 2
    return regions + [source], fingers + [source]


# TRANSISTOR STACK
# Rows from the output stage up to the DAC switches. Each row takes its gates from the channel
# below and gives its sources and drains to the channel above.
def stack():
    edges = {}
    # output sinks XM7A and XM7B
    c0 = open_channel(0, ["VSS", "IBOP"])
    y = c0.top + 0.8
    c1 = open_channel(y + 7.3, ["OUTP", "VSS", "OUTN", "IBOP"])
    regions, gates = pairs("ABBABAABBA", {"A": "OUTP", "B": "OUTN"}, {"A": "IBOP", "B": "IBOP"}, "VSS")
    edges[1] = row(0, y, [(6, 5, regions, gates, "n")], c0, c1)

    # tail, CMFB tails and the bias diode share the gate line
    y = c1.top + 0.8
    c2 = open_channel(y + 7.3, ["VSS", "CMTAILA", "CMTAILB", "IBOP", "VGP", "TAIL", "VGN"])
    regions = ["VSS", "VSS", "CMTAILA", "VSS"] + ["TAIL", "VSS"] * 4 + ["CMTAILB", "VSS", "IBOP", "IBOP"]
    gates = ["VSS"] + ["IBOP"] * 14
    edges[2] = row(0, y, [(6, 5, regions, gates, "n")], c1, c2)

    # input pair, ABBA over BAAB
    drains, inputs = {"A": "X1", "B": "X2"}, {"A": "VGP", "B": "VGN"}
    y = c2.top + 0.8
    c3 = open_channel(y + 13.8, ["X1", "X2", "VSS", "VGP", "TAIL", "VGN"])
    edges[3] = row(0, y, [(12.5, 3.5, *pairs("ABBA", drains, inputs, "TAIL"), "n")], c2, c3)
    y = c3.top + 0.8
    c4 = open_channel(y + 13.8, ["X1", "TAIL", "X2", "VSS", "CMSENSE", "VCM", "IBAS"])
    edges[4] = row(0, y, [(12.5, 3.5, *pairs("BAAB", drains, inputs, "TAIL"), "n")], c3, c4)

    # CMFB pair and assistant bias
    y = c4.top + 0.8
    c5 = open_channel(y + 5.3, ["CMTAILA", "PD1", "CMTAILB", "PD2", "PREF", "VSS", "IBAS", "VBP", "DPP", "DPN"])
    edges[5] = row(0, y, [
        (4, 3, ["CMTAILA", "PD1", "CMTAILA"], ["CMSENSE"] * 2, "n"),
        (4, 3, ["CMTAILB", "PD2", "CMTAILB"], ["VCM"] * 2, "n"),
        (2, 3, ["PREF", "VSS", "IBAS", "VSS", "VBP"], ["IBAS"] * 4, "n"),
    ], c4, c5)

    # assistant NMOS mirrors
    y = c5.top + 0.8
    c6 = open_channel(y + 3, ["VSS", "OUTN", "X2", "DPP", "X1", "OUTP", "DPN", "IBDAC"])
    mirror = ["VSS", "O", "VSS", "O", "VSS", "D", "VSS", "O", "VSS", "O", "VSS", "O"]
    edges[6] = row(0, y, [
        (1.5, 3, [{"O": "OUTN", "D": "DPP"}.get(net, net) for net in mirror], ["DPP"] * 11, "n"),
        (1.7, 3, ["X1", "VSS"], ["DPP"], "n"),
        (1.5, 3, [{"O": "OUTP", "D": "DPN"}.get(net, net) for net in mirror], ["DPN"] * 11, "n"),
        (1.7, 3, ["X2", "VSS"], ["DPN"], "n"),
    ], c5, c6)

    # assistant DAC NMOS sources, XMD4 between the two halves of XMD0
    # No dummy may sit on DNO or DPO. Its gate capacitance on the node that the switches swing at
    # every decision moves a charge that reaches C1 as a spike.
    y = c6.top + 0.8
    c7 = open_channel(y + 8.8, ["VSS", "DREF", "DNX", "IBDAC", "DNO", "D", "DB", "RST"])
    edges[7] = row(0, y, [
        (7.5, 6, ["IBDAC", "IBDAC", "VSS", "DNO", "VSS", "IBDAC", "IBDAC"], ["IBDAC"] * 6, "n"),
        (5, 6, ["DREF", "VSS"], ["IBDAC"], "n"),
        (2.75, 6, ["VSS", "DNX"], ["IBDAC"], "n"),
    ], c6, c7)

    # NMOS switches
    y = c7.top + 0.8
    c8 = open_channel(y + 5.3, ["X1", "VGP", "OUTN", "DNO", "VSS", "DNX", "OUTP", "VGN", "X2", "VBN", "VBP"])
    edges[8] = row(0, y, [
        (2, 0.15, ["OUTP", "DNO", "OUTN"], ["D", "DB"], "n"),
        (1, 0.15, ["X2", "DNX", "X1"], ["D", "DB"], "n"),
        (4, 0.5, ["VGP", "OUTN"], ["RST"], "n", "lvt"),
        (4, 0.5, ["VGN", "OUTP"], ["RST"], "n", "lvt"),
    ], c7, c8)
    switches(["DNO", "DNX"], c7, c8)

    # class-AB devices with body on source, each pair over its own deep n-well
    y = c8.top + 2.6
    c9 = open_channel(y + 5.3, ["MID", "VBN", "VBP", "SP", "DNP", "DPP", "SN", "DNN", "DPN", "PD2", "PD1"])
    x = 1.7
    for body, drain_n, drain_p in (("MID", "VBN", "VBP"), ("SP", "DNP", "DPP"), ("SN", "DNN", "DPN")):
        x = isolated(x, y, body, (4, 1, [body, drain_n, body], ["VBN"] * 2),
                     (4, 1, [body, drain_p, body], ["VBP"] * 2), c8, c9) + 7.6
    edges[9] = x

    # first-stage loads and CMFB diodes, in common centroid
    # The band below this row stays free of channels, because the passives' channel crosses the
    # riser field there. The PMOS rows above share one n-well.
    band = c9.top
    y = c9.top + 0.8 + BAND
    well = y - HEAD - 0.4
    c10 = open_channel(y + 5.8, ["PD2", "PD1", "X1", "VDD", "X2"])
    regions = ["PD2", "PD2", "VDD", "X1", "VDD", "X2", "VDD", "PD1", "VDD", "X2", "VDD", "X1", "VDD", "PD2", "PD2"]
    gates = ["PD2"] * 2 + ["PD1"] * 10 + ["PD2"] * 2
    edges[10] = row(0, y, [(4.5, 4.5, regions, gates, "p", "lvt")], c9, c10)

    # second stage XM6A and XM6B
    y = c10.top + 0.8
    c11 = open_channel(y + 8.8, ["OUTP", "VDD", "OUTN", "PREF", "DNP", "DNN"])
    regions, gates = pairs("ABBAABBA", {"A": "OUTP", "B": "OUTN"}, {"A": "X1", "B": "X2"}, "VDD")
    edges[11] = row(0, y, [(7.5, 2, regions, gates, "p", "lvt")], c10, c11)

    # assistant PMOS mirrors and bias
    y = c11.top + 0.8
    c12 = open_channel(y + 3.6, ["OUTN", "X2", "VBN", "X1", "OUTP", "VDD", "PREF", "DNP", "DNN", "DREF"])
    mirror = ["VDD", "O", "VDD", "O", "VDD", "D", "VDD", "O", "VDD", "O", "VDD", "O"]
    edges[12] = row(0, y, [
        (2, 3, ["PREF", "VDD", "VBN"], ["PREF"] * 2, "p", "lvt"),
        (2, 3, [{"O": "OUTN", "D": "DNP"}.get(net, net) for net in mirror], ["DNP"] * 11, "p", "lvt"),
        (2.26, 3, ["X1", "VDD"], ["DNP"], "p", "lvt"),
        (2, 3, [{"O": "OUTP", "D": "DNN"}.get(net, net) for net in mirror], ["DNN"] * 11, "p", "lvt"),
        (2.26, 3, ["X2", "VDD"], ["DNN"], "p", "lvt"),
    ], c11, c12)

    # assistant DAC PMOS sources, XMD3 as four fingers around two drains
    y = c12.top + 0.8
    c13 = open_channel(y + 14.7, ["VDD", "DREF", "DPO", "DPX", "D", "DB", "RSTB"])
    edges[13] = row(0, y, [
        (13.33, 6, ["DREF", "DREF", "VDD", "VDD"], ["DREF", "DREF", "VDD"], "p", "lvt"),
        (10, 6, ["VDD", "VDD", "DPO", "VDD", "DPO", "VDD", "VDD"], ["VDD"] + ["DREF"] * 4 + ["VDD"], "p", "lvt"),
        (5.9, 6, ["VDD", "DPX"], ["DREF"], "p", "lvt"),
    ], c12, c13)

    # PMOS switches
    y = c13.top + 0.8
    c14 = open_channel(y + 9.3, ["X1", "VGP", "OUTN", "DPO", "VDD", "DPX", "OUTP", "VGN", "X2"])
    edges[14] = row(0, y, [
        (4, 0.35, ["OUTN", "DPO", "OUTP"], ["DB", "D"], "p", "lvt"),
        (1, 0.35, ["X1", "DPX", "X2"], ["DB", "D"], "p", "lvt"),
        (8, 0.5, ["VGP", "OUTN"], ["RSTB"], "p", "lvt"),
        (8, 0.5, ["VGN", "OUTP"], ["RSTB"], "p", "lvt"),
    ], c13, c14)
    switches(["DPO", "DPX"], c13, c14)
    box("nwell", -0.2, well, max(edges[key] for key in range(10, 15)) + 0.2, y + 9.2)
    return max(edges.values()), band, c14.top


# C1 ARRAYS
# Ten columns by six rows of equal units. The outer ring is dummies on VSS, columns 1 to 4 are
# C1P and 5 to 8 are C1N. Bottom plates leave on met2 under the ring, since the ring's met3 is
# a different bottom plate and must stay 1.2 um away.
def integrators(x, y, channel):
    def corner(column, line):
        return x + column * PITCH, y + line * PITCH

    for column in range(10):
        for line in range(6):
            mim(*corner(column, line), UNIT)
    outer = db.DBox(x - 1.5, y - 1.5, x + 9 * PITCH + UNIT + 1.5, y + 5 * PITCH + UNIT + 1.5)
    inner = db.DBox(x + UNIT + 0.3, y + UNIT + 0.3, x + 9 * PITCH - 0.3, y + 5 * PITCH - 0.3)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layers["met3"]).insert(ring)

    # dummy top plates tied to the ring outside their capm
    for column in range(10):
        for line in range(6):
            if 0 < column < 9 and 0 < line < 5:
                continue
            a, b = corner(column, line)
            middle = b + UNIT / 2
            if line in (0, 5):
                edge = b - 0.8 if line == 0 else b + UNIT + 0.8
                box("met4", a + UNIT / 2 - 1, middle, a + UNIT / 2 + 1, edge + (0.4 if line == 5 else -0.4))
                via3(a + UNIT / 2 - 0.4, edge)
                via3(a + UNIT / 2 + 0.4, edge)
            else:
                edge = a - 0.8 if column == 0 else a + UNIT + 0.8
                box("met4", a + UNIT / 2, middle - 1, edge + (0.4 if column == 9 else -0.4), middle + 1)
                via3(edge, middle - 0.4)
                via3(edge, middle + 0.4)
    ring_top = y + 5 * PITCH + UNIT + 1.5
    drop(channel, "VSS", x + UNIT + 1.25, ring_top - 0.6, "met3")

    for first, top_net, bottom_net in ((1, "VGP", "OUTN"), (5, "VGN", "OUTP")):
        left, low = corner(first, 1)
        right, high = left + 3 * PITCH + UNIT, low + 3 * PITCH + UNIT
        box("met3", left - 0.3, low - 0.3, right + 0.3, high + 0.3)
        for step in range(4):
            box("met4", left, low + step * PITCH + UNIT / 2 - 1.5, right, low + step * PITCH + UNIT / 2 + 1.5)
            box("met4", left + step * PITCH + UNIT / 2 - 1.5, low, left + step * PITCH + UNIT / 2 + 1.5, high)
        lane = left + PITCH + UNIT + 1.25
        drop(channel, top_net, lane, low + 3 * PITCH + UNIT / 2, "met4")
        lane = left + UNIT + 1.25
        box("met3", lane - 1, high, lane + 1, high + 0.4)
        via2(lane - 0.4, high + 0.15)
        via2(lane + 0.4, high + 0.15)
        box("met2", lane - 0.7, high - 0.1, lane + 0.7, ring_top + 1.1)
        via2(lane, ring_top + 0.8)
        drop(channel, bottom_net, lane, ring_top + 0.5, "met3")


# RESISTOR ARRAYS
def input_array(x, y, channel):
    # R1P, RDP, R1N and RDN units in ABCDDCBA order, dummies at the ends
    # Each resistor has its own met2 line above and below the array for its joints.
    order = "ABCDDCBA" * 5
    ends = {"A": ("VINP", "VGP"), "B": ("DACP", "VGP"), "C": ("VINN", "VGN"), "D": ("DACN", "VGN")}
    pitch, length = 1.89, 64.0
    xs = [x + n * pitch for n in range(42)]
    for centre in xs:
        resistor(centre, y, 1.41, length)
    resistor_implants(xs[0] - 0.705, y - 2.08, xs[-1] + 0.705, y + length + 2.08)
    for centre in (xs[0], xs[-1]):
        box("met1", centre - 0.5, y - 2.055, centre + 0.5, y + length + 2.05)
        strap(channel, "VSS", centre, y - 2.055)
    for level, key in enumerate("ABCD"):
        spots = [xs[n + 1] for n, unit in enumerate(order) if unit == key]
        strap(channel, ends[key][0], spots[0], y - 2.055)
        strap(channel, ends[key][1], spots[-1], y - 2.055)
        for n in range(9):
            a, b = spots[n], spots[n + 1]
            if n % 2 == 0:
                head, line = y + length + 2.05, y + length + 2.93 + level * TRACK
            else:
                head, line = y - 2.055, y - 2.93 - level * TRACK
            box("met2", a - 0.25, line - 0.17, b + 0.25, line + 0.17)
            for spot in (a, b):
                box("met1", spot - 0.145, min(head, line - 0.16), spot + 0.145, max(head, line + 0.16))
                via1(spot, line)


def sense_array(x, y, channel):
    # straight stripes in series, dummies at the ends
    # Even stripe counts put both ends of every resistor at the bottom, next to the channel.
    parts = [("OUTP", "CMSENSE", 30, 66.965), ("OUTN", "CMSENSE", 30, 66.965), ("VINP", "MID", 16, 62.75),
             ("VINN", "MID", 16, 62.75), ("VINP", "SP", 10, 54.66), ("VINN", "SN", 10, 54.66),
             ("CMTAILA", "CMTAILB", 2, 24.65), ("ZC1", "OUTP", 2, 7.055), ("ZC2", "OUTN", 2, 7.055)]
    pitch, tallest = 0.83, 66.965
    resistor(x, y, 0.35, tallest)
    box("met1", x - 0.125, y - 2.055, x + 0.125, y + tallest + 2.05)
    strap(channel, "VSS", x, y - 2.055)
    centre = x
    for first, last, count, length in parts:
        spots = [centre + (n + 1) * pitch for n in range(count)]
        centre = spots[-1]
        for spot in spots:
            resistor(spot, y, 0.35, length)
        for n in range(count - 1):
            a, b = spots[n], spots[n + 1]
            if n % 2 == 0:
                box("met1", a - 0.125, y + length - 0.055, b + 0.125, y + length + 2.05)
            else:
                box("met1", a - 0.125, y - 2.055, b + 0.125, y + 0.055)
        strap(channel, first, spots[0], y - 2.055)
        strap(channel, last, spots[-1], y - 2.055)
    centre += pitch
    resistor(centre, y, 0.35, tallest)
    box("met1", centre - 0.125, y - 2.055, centre + 0.125, y + tallest + 2.05)
    strap(channel, "VSS", centre, y - 2.055)
    resistor_implants(x - 0.175, y - 2.08, centre + 0.175, y + tallest + 2.08)
    return centre + 0.175


# COMPENSATION AND SENSE CAPACITORS
def small_capacitors(x, y, channel):
    side = 31.5
    for low, top_net, bottom_net, lanes in ((y, "X2", "ZC2", False), (y + side + 3.5, "X1", "ZC1", True)):
        mim(x, low, side)
        box("met3", x - 0.3, low - 0.3, x + side + 0.3, low + side + 0.3)
        if lanes:
            box("met4", x + side - 2, low + 8, x + side + 1.5, low + 10)
            drop(channel, top_net, x + side + 1.0, low + 9, "met4")
            box("met3", x + side, low + 20, x + side + 3.5, low + 22)
            drop(channel, bottom_net, x + side + 3.0, low + 21, "met3")
        else:
            drop(channel, top_net, x + 8, low + 2, "met4")
            drop(channel, bottom_net, x + 20, low, "met3")

    # sense capacitors stacked on one bottom plate, the upper one led out to the right
    x += side + 5.5
    side = 7.0
    box("met3", x - 0.3, y - 0.3, x + side + 0.3, y + 2 * side + 3 + 0.3)
    mim(x, y, side)
    mim(x, y + side + 3, side)
    drop(channel, "OUTP", x + side / 2, y + 2, "met4")
    box("met4", x + side - 2, y + side + 5, x + side + 1.5, y + side + 7)
    drop(channel, "OUTN", x + side + 1.0, y + side + 6, "met4")
    drop(channel, "CMSENSE", x + 1.0, y, "met3")


# RISERS AND PORTS
PORTS = ["VDD", "VSS", "VINP", "VINN", "DACP", "DACN", "OUTP", "OUTN", "VGP", "VGN", "D", "DB", "VCM", "IBOP",
         "IBAS", "IBDAC", "RST", "RSTB"]
FIELD = ["VSS", "VGP", "VDD", "VGN", "IBOP", "X1", "IBAS", "X2", "IBDAC", "OUTP", "VCM", "OUTN", "TAIL", "CMTAILA",
         "CMTAILB", "CMSENSE", "PD1", "PD2", "PREF", "VBP", "VBN", "DPP", "DPN", "DREF", "D", "DB",
         "RST", "RSTB", "MID", "SP", "SN", "DNP", "DNN", "VINP", "VINN", "DACP", "DACN"]


def build(path):
    right, band, height = stack()
    passives = open_channel(band + 0.3, ["VGP", "VSS", "VGN", "CMSENSE", "X1", "MID", "X2", "SP", "OUTN", "SN", "OUTP",
                                         "CMTAILA", "ZC1", "CMTAILB", "ZC2", "VINP", "VINN", "DACP", "DACN"])

    # passives right of the riser field, C1 below their channel and the rest above
    field = right + 2.0
    start = field + len(FIELD) * 0.8 + 3.0
    integrators(start + 1.5, passives.y - 2.0 - 5 * PITCH - UNIT - 1.5, passives)
    y = passives.top + 5.7
    input_array(start, y, passives)
    end = sense_array(start + 41 * 1.89 + 3.0, y, passives)
    small_capacitors(end + 3.0, passives.top + 3.0, passives)

    # risers, with every port carried up to the top edge
    summit = max(height, y + 66.965 + 2.08 + 3.5) + 1.0
    for n, net in enumerate(FIELD):
        used = [channel for channel in channels if net in channel.spans]
        x = field + n * 0.8
        if len(used) > 1 or net in PORTS and used:
            riser(net, x, used)
        if net in PORTS:
            box("met3", x - 0.2, max(channel.track(net) for channel in used), x + 0.2, summit)
            label(net, "met3", x, summit - 0.5)
    tracks()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "build/first_integrator.gds")
