# Docara core layout: docara_ota with docara_cmfb, drawn from layers in klayout.db
import os

import klayout.db as db

# devices: kind, width of one finger (um), fingers, length (um), nets (d g s b; res and MIM: top/first, second)
DEVICES = {
    # docara_ota
    "xtail": ("pfet_lvt", 15.0, 28, 1.0, ("tail", "vbp", "vdd", "vdd")),
    "xinp": ("pfet_lvt", 25.0, 8, 0.35, ("foldn", "inp", "tail", "tail")),
    "xinn": ("pfet_lvt", 25.0, 8, 0.35, ("foldp", "inn", "tail", "tail")),
    "xsinkp": ("nfet", 20.0, 16, 1.0, ("foldp", "vbn", "vss", "vss")),
    "xsinkn": ("nfet", 20.0, 16, 1.0, ("foldn", "vbn", "vss", "vss")),
    "xncasp": ("nfet", 10.0, 3, 0.5, ("firstp", "vbnc", "foldp", "vss")),
    "xncasn": ("nfet", 10.0, 3, 0.5, ("firstn", "vbnc", "foldn", "vss")),
    "xpcasp": ("pfet_lvt", 10.0, 7, 0.5, ("firstp", "vbpc", "loadp", "vdd")),
    "xpcasn": ("pfet_lvt", 10.0, 7, 0.5, ("firstn", "vbpc", "loadn", "vdd")),
    "xloadp": ("pfet_lvt", 10.0, 10, 1.0, ("loadp", "cmload", "vdd", "vdd")),
    "xloadn": ("pfet_lvt", 10.0, 10, 1.0, ("loadn", "cmload", "vdd", "vdd")),
    "xdrvp": ("nfet", 10.0, 8, 0.5, ("outp", "firstn", "vss", "vss")),
    "xdrvn": ("nfet", 10.0, 8, 0.5, ("outn", "firstp", "vss", "vss")),
    "xsrcp": ("pfet_lvt", 20.0, 12, 1.0, ("outp", "ctrl", "vdd", "vdd")),
    "xsrcn": ("pfet_lvt", 20.0, 12, 1.0, ("outn", "ctrl", "vdd", "vdd")),
    "xzp": ("res", 1.0, 1, 19.0, ("firstn", "zp")),
    "xzn": ("res", 1.0, 1, 19.0, ("firstp", "zn")),
    "xccp": ("mim", 20.0, 1, 20.0, ("zp", "outp")),
    "xccn": ("mim", 20.0, 1, 20.0, ("zn", "outn")),
    "xcompp": ("nfet_lvt", 10.0, 2, 0.15, ("firstn", "comp8b", "zsp", "vss")),
    "xcompn": ("nfet_lvt", 10.0, 2, 0.15, ("firstp", "comp8b", "zsn", "vss")),
    "xcompbp": ("pfet_lvt", 5.0, 2, 0.35, ("firstn", "comp8", "zsp", "vdd")),
    "xcompbn": ("pfet_lvt", 5.0, 2, 0.35, ("firstp", "comp8", "zsn", "vdd")),
    "xzsp": ("res", 1.0, 1, 26.0, ("zsp", "zp8")),
    "xzsn": ("res", 1.0, 1, 26.0, ("zsn", "zn8")),
    "xcc8p": ("mim", 16.0, 1, 16.0, ("zp8", "outp")),
    "xcc8n": ("mim", 16.0, 1, 16.0, ("zn8", "outn")),
    "xrefp": ("nfet", 10.0, 1, 0.5, ("cmref", "firstp", "vss", "vss")),
    "xrefn": ("nfet", 10.0, 1, 0.5, ("cmref", "firstn", "vss", "vss")),
    "xrefd": ("pfet_lvt", 20.0, 3, 1.0, ("cmref", "cmref", "vdd", "vdd")),
    "xrsrc": ("pfet_lvt", 10.0, 3, 1.0, ("replica", "vbp", "vdd", "vdd")),
    "xrdrv": ("nfet", 10.0, 1, 0.5, ("replica", "replica", "vss", "vss")),
    "xsensep": ("nfet_lvt", 10.0, 1, 0.5, ("senseside", "firstp", "sensetp", "vss")),
    "xsenserp": ("nfet_lvt", 10.0, 1, 0.5, ("cmsense", "replica", "sensetp", "vss")),
    "xsensen": ("nfet_lvt", 10.0, 1, 0.5, ("senseside", "firstn", "sensetn", "vss")),
    "xsensern": ("nfet_lvt", 10.0, 1, 0.5, ("cmsense", "replica", "sensetn", "vss")),
    "xsenstp": ("nfet", 10.0, 2, 1.0, ("sensetp", "vbn", "vss", "vss")),
    "xsenstn": ("nfet", 10.0, 2, 1.0, ("sensetn", "vbn", "vss", "vss")),
    "xcmdiode": ("pfet_lvt", 10.0, 2, 1.0, ("cmsense", "cmsense", "vdd", "vdd")),
    "xsidediode": ("pfet_lvt", 10.0, 2, 1.0, ("senseside", "senseside", "vdd", "vdd")),
    # docara_cmfb
    "xcsp": ("mim", 10.0, 1, 10.0, ("outp", "cmfb")),
    "xcsn": ("mim", 10.0, 1, 10.0, ("outn", "cmfb")),
    "xcrp": ("mim", 10.0, 1, 10.0, ("crpo", "crpc")),
    "xcrn": ("mim", 10.0, 1, 10.0, ("crno", "crnc")),
    "xs1a_n": ("nfet_lvt", 1.0, 1, 0.15, ("crpo", "phi1", "vcm", "vss")),
    "xs1a_p": ("pfet_lvt", 2.0, 1, 0.35, ("crpo", "phi1b", "vcm", "vdd")),
    "xs1b_n": ("nfet_lvt", 1.0, 1, 0.15, ("crno", "phi1", "vcm", "vss")),
    "xs1b_p": ("pfet_lvt", 2.0, 1, 0.35, ("crno", "phi1b", "vcm", "vdd")),
    "xs1c_n": ("nfet_lvt", 1.0, 1, 0.15, ("crpc", "phi1", "cmrefh", "vss")),
    "xs1c_p": ("pfet_lvt", 2.0, 1, 0.35, ("crpc", "phi1b", "cmrefh", "vdd")),
    "xs1d_n": ("nfet_lvt", 1.0, 1, 0.15, ("crnc", "phi1", "cmrefh", "vss")),
    "xs1d_p": ("pfet_lvt", 2.0, 1, 0.35, ("crnc", "phi1b", "cmrefh", "vdd")),
    "xs2a_n": ("nfet_lvt", 1.0, 1, 0.15, ("crpo", "phi2", "outp", "vss")),
    "xs2a_p": ("pfet_lvt", 2.0, 1, 0.35, ("crpo", "phi2b", "outp", "vdd")),
    "xs2b_n": ("nfet_lvt", 1.0, 1, 0.15, ("crno", "phi2", "outn", "vss")),
    "xs2b_p": ("pfet_lvt", 2.0, 1, 0.35, ("crno", "phi2b", "outn", "vdd")),
    "xs2c_n": ("nfet_lvt", 1.0, 1, 0.15, ("crpc", "phi2", "cmfb", "vss")),
    "xs2c_p": ("pfet_lvt", 2.0, 1, 0.35, ("crpc", "phi2b", "cmfb", "vdd")),
    "xs2d_n": ("nfet_lvt", 1.0, 1, 0.15, ("crnc", "phi2", "cmfb", "vss")),
    "xs2d_p": ("pfet_lvt", 2.0, 1, 0.35, ("crnc", "phi2b", "cmfb", "vdd")),
    "xdetp": ("pfet_lvt", 10.0, 1, 1.0, ("det", "cmref", "vdd", "vdd")),
    "xdetn": ("nfet", 10.0, 2, 1.0, ("det", "vbn", "vss", "vss")),
    "xinvp": ("pfet_lvt", 2.0, 1, 0.35, ("detb", "det", "vdd", "vdd")),
    "xinvn": ("nfet_lvt", 1.0, 1, 0.15, ("detb", "det", "vss", "vss")),
    "xtrk_n": ("nfet_lvt", 1.0, 1, 0.15, ("cmrefh", "detb", "cmref", "vss")),
    "xtrk_p": ("pfet_lvt", 2.0, 1, 0.35, ("cmrefh", "det", "cmref", "vdd")),
}

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "ctrl", "cmsense", "cmload",
         "vbp", "vbpc", "vbnc", "vbn", "phi1", "phi1b", "phi2", "phi2b", "vcm", "comp8", "comp8b"]
SUPPLIES = {"vdd", "vss", "tail"}
OUTPUTS = {"outp", "outn"}
PAIRS = [("outp", "outn"), ("zp", "zn"), ("zp8", "zn8"), ("zsp", "zsn"), ("firstp", "firstn"), ("loadp", "loadn"),
         ("foldp", "foldn"), ("inp", "inn"), ("sensetp", "sensetn"), ("crpo", "crno"), ("crpc", "crnc")]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2_label": (69, 5), "met3_label": (70, 5),
}

GRID = 0.005
SD = 0.53            # source/drain opening between gates
ISLAND_GAP = 0.6     # diffusion gap between islands of one strip
LANE = 0.8           # met2 lane pitch
STRIP_GAP = 1.0
RING_MARGIN = 0.8
RING = 0.5
TRUNK_GAP = 0.4
TRACK_GAP = 0.4
ITEM_GAP = 2.0
CHANNEL_GAP = 1.0
SHIELD = 0.4
MIM_CLEARANCE = 2.0      # channel met3 to the first MIM column, above the 1.34 um of capm.11


def snap(value):
    return round(value / GRID) * GRID


def spread(low, high, size, pitch):
    """Centres of as many cuts of size at pitch as fit in [low, high], centred."""
    count = int((high - low - size) // pitch + 1e-9) + 1
    if high - low < size - 1e-9:
        return []
    span = size + (count - 1) * pitch
    first = snap(low + (high - low - span) / 2 + size / 2)
    return [snap(first + index * pitch) for index in range(count)]


class Canvas:
    def __init__(self, layout, name, cell=None):
        self.layout = layout
        self.cell = cell or layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# cut sizes
def licon(cv, x, y):
    cv.square("licon", x, y, 0.17)


def mcon(cv, x, y):
    cv.square("mcon", x, y, 0.17)


def via1(cv, x, y):
    cv.square("via1", x, y, 0.15)


def via2(cv, x, y):
    cv.square("via2", x, y, 0.2)


def via3(cv, x, y):
    cv.square("via3", x, y, 0.2)


# finger sequences
class Segment:
    def __init__(self, gates, sds):
        self.gates = gates          # [(gate net, device)], one a finger
        self.sds = sds              # source and drain nets, one more than the fingers


def fingers(name, count=None, start="s"):
    kind, width, nf, length, (drain, gate, source, body) = DEVICES[name]
    count = nf if count is None else count
    first, second = (source, drain) if start == "s" else (drain, source)
    return Segment([(gate, name)] * count, [first if index % 2 == 0 else second for index in range(count + 1)])


def mirrored(segment):
    return Segment(segment.gates[::-1], segment.sds[::-1])


def abba(fingers_each):
    """ABBA order for two devices of fingers_each fingers in two-finger units; an odd finger of
    each goes to the row ends."""
    return ("ABBA" * fingers_each)[: 2 * (fingers_each // 2)], fingers_each % 2 == 1


def interleave(first, second, order, ends=False):
    """Two devices on one source, one letter of order (A first, B second) a two-finger unit.
    With ends, one more finger of A starts the row and one of B ends it."""
    nets = {"A": DEVICES[first][4], "B": DEVICES[second][4]}
    names = {"A": first, "B": second}
    source = nets["A"][2]
    assert source == nets["B"][2], f"{first} and {second} do not share a source"
    gates, sds = [], [source]
    if ends:
        gates, sds = [(nets["A"][1], first)], [nets["A"][0], source]
    for letter in order:
        gates += [(nets[letter][1], names[letter])] * 2
        sds += [nets[letter][0], source]
    if ends:
        gates.append((nets["B"][1], second))
        sds.append(nets["B"][0])
    return Segment(gates, sds)


def matched(first, second, rows_of, row):
    """Row number row of two interleaved devices split over rows_of rows, flipped on odd rows."""
    order, ends = abba(rows(first, rows_of))
    if row % 2:
        first, second = second, first
    return interleave(first, second, order, ends)


def alternated(first, second, order):
    """Two devices on their own sources, one finger a letter (A first, B second). A run of one
    device shares its diffusion, and neighbouring runs face each other on their drains, so the two
    sides couple alike."""
    runs = [[order[0], 0]]
    for letter in order:
        if letter != runs[-1][0]:
            runs.append([letter, 0])
        runs[-1][1] += 1
    segments = []
    for index, (letter, count) in enumerate(runs):
        start = "s" if index == 0 and count % 2 else "d"
        for _ in range(count):
            segments.append(fingers(first if letter == "A" else second, 1, start))
            start = "s" if start == "d" else "d"
    return segments


def dummy(net):
    return Segment([(net, None)], [net, net])


def rows(name, count):
    nf = DEVICES[name][2]
    assert nf % count == 0, f"{name}: {nf} fingers do not split into {count} rows"
    return nf // count


def arranged(nets, shield):
    """Lane or trunk order: each differential pair side by side between two shields, then vss,
    the single nets and vdd. Both halves of a pair then see the same shield on their outer side
    and cross the same wires, whatever the order of the other nets."""
    nets = set(nets)
    pairs = [(p, n) for p, n in PAIRS if p in nets or n in nets]
    for p, n in pairs:
        assert p in nets and n in nets, f"{p} and {n} are not wired alike"
    single = nets - {net for pair in pairs for net in pair}
    order = [(shield, True)] if pairs else []
    for p, n in pairs:
        order += [(p, False), (n, False), (shield, True)]
    rest = [net for net in ("vss",) if net in single] + sorted(single - {"vss", "vdd"}) + \
        [net for net in ("vdd",) if net in single]
    return order + [(net, False) for net in rest]


def strip_order(nets, shield):
    """Lanes of a strip; its shields are lanes of the group's ring net."""
    nets = set(nets)
    order = [net for net, _ in arranged(nets - {shield}, shield)]
    if shield in nets and shield not in order:
        order = [net for net, _ in arranged(nets, shield)]
    return order


# one strip of fingers with a common width and length
def draw_strip(cv, x0, y0, segments, shield):
    devices = [name for segment in segments for _, name in segment.gates if name]
    kinds = {DEVICES[name][0] for name in devices}
    widths = {DEVICES[name][1] for name in devices}
    lengths = {DEVICES[name][3] for name in devices}
    assert len(kinds) == 1 and len(widths) == 1 and len(lengths) == 1, f"mixed strip {devices}"
    kind, width, length = kinds.pop(), widths.pop(), lengths.pop()
    pitch = snap(length + SD)

    # islands: segments that meet on one net share diffusion
    islands = []
    for segment in segments:
        if islands and islands[-1].sds[-1] == segment.sds[0]:
            islands[-1] = Segment(islands[-1].gates + segment.gates, islands[-1].sds + segment.sds[1:])
        else:
            islands.append(segment)

    sd_nets = strip_order((net for island in islands for net in island.sds), shield)
    gate_nets = strip_order((net for island in islands for net, _ in island.gates), shield)
    over = (len(sd_nets) - 1) * LANE <= width - 0.9
    sd_lanes = [(net, (y0 + 0.5 + index * LANE) if over else (y0 - 0.65 - index * LANE))
                for index, net in enumerate(sd_nets)]
    top = y0 + width
    gate_lanes = [(net, top + 1.3 + index * LANE) for index, net in enumerate(gate_nets)]

    x = x0
    columns, runs = [], []
    for island in islands:
        count = len(island.gates)
        x_end = x + SD + count * pitch
        cv.rect("diff", x, y0, x_end, top)
        for index, net in enumerate(island.sds):
            columns.append((x + SD / 2 + index * pitch, net))
        for index, (net, _) in enumerate(island.gates):
            gate_x = x + SD + index * pitch
            if runs and runs[-1][0] == net and runs[-1][2] == gate_x - SD:
                runs[-1][2] = gate_x + length
            else:
                runs.append([net, gate_x, gate_x + length])
            cv.rect("poly", gate_x, y0 - 0.13, gate_x + length, top + 0.73)
        x = x_end + ISLAND_GAP
    x_end = x - ISLAND_GAP

    # source and drain columns
    cuts = spread(y0 + 0.1, top - 0.1, 0.17, 0.36)
    for xc, net in columns:
        for yc in cuts:
            licon(cv, xc, yc)
            mcon(cv, xc, yc)
        cv.rect("li", xc - 0.085, cuts[0] - 0.165, xc + 0.085, cuts[-1] + 0.165)
        ys = [y for lane_net, y in sd_lanes if lane_net == net]
        bottom = cuts[0] - 0.145 if over else min(ys) - 0.2
        cv.rect("met1", xc - 0.13, bottom, xc + 0.13, cuts[-1] + 0.145)
        for y in ys:
            via1(cv, xc, y)

    # gate straps, one a run of fingers on one net
    extend = max(0.0, snap((0.27 - length) / 2 + 0.0049))
    cut_x = []
    for net, start, end in runs:
        left, right = start - extend, end + extend
        cv.rect("poly", left, top + 0.36, right, top + 0.73)
        xs = spread(left + 0.05, right - 0.05, 0.17, 0.36)
        for xc in xs:
            licon(cv, xc, top + 0.545)
            mcon(cv, xc, top + 0.545)
        cut_x += xs
        cv.rect("li", xs[0] - 0.165, top + 0.43, xs[-1] + 0.165, top + 0.66)
        cv.rect("met1", xs[0] - 0.145, top + 0.40, xs[-1] + 0.145, top + 0.69)
        stub = snap((start + end) / 2)
        ys = [y for lane_net, y in gate_lanes if lane_net == net]
        cv.rect("met1", stub - 0.13, top + 0.40, stub + 0.13, max(ys) + 0.2)
        for y in ys:
            via1(cv, stub, y)
    # npc encloses every poly cut by 0.1 um (licon.15): half a cut, 0.085, plus 0.1 beyond the end cuts
    cv.rect("npc", min(cut_x) - 0.185, top + 0.36, max(cut_x) + 0.185, top + 0.73)

    # lanes
    lanes = []
    for net, y in sd_lanes + gate_lanes:
        cv.rect("met2", x0, y - 0.2, x_end, y + 0.2)
        lanes.append((net, y, x0, x_end))

    # implants
    implant = "psdm" if kind.startswith("pfet") else "nsdm"
    cv.rect(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        cv.rect("lvtn", x0 - 0.18, y0 - 0.18, x_end + 0.18, top + 0.18)

    y_low = min([y0 - 0.13] + [y - 0.2 for _, y in sd_lanes])
    y_high = max(y for _, y in gate_lanes) + 0.2
    return (x0, y_low, x_end, y_high), lanes


# tap ring with its supply lanes on the top and bottom sides
def draw_ring(cv, box, net, ntype):
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            cv.rect(layer, *side)
        cv.rect("nsdm" if ntype else "psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    half = RING / 2
    for yc in (y0 + half, y1 - half):
        for xc in spread(x0 + 0.1, x1 - 0.1, 0.17, 0.8):
            licon(cv, xc, yc)
            mcon(cv, xc, yc)
    for xc in (x0 + half, x1 - half):
        for yc in spread(y0 + RING + 0.2, y1 - RING - 0.2, 0.17, 0.8):
            licon(cv, xc, yc)
            mcon(cv, xc, yc)
    lanes = []
    for yc in (y0 + half, y1 - half):
        cv.rect("met2", x0, yc - 0.2, x1, yc + 0.2)
        for xc in spread(x0 + 0.3, x1 - 0.3, 0.15, 2.0):
            via1(cv, xc, yc)
        lanes.append((net, yc, x0, x1))
    return lanes


class Group:
    """Strips stacked bottom to top inside one tap ring."""

    def __init__(self, name, ring_net, well, strips):
        self.name, self.ring_net, self.well, self.strips = name, ring_net, well, strips

    def draw(self, layout):
        cv = Canvas(layout, self.name)
        inset = RING + RING_MARGIN
        y = inset
        lanes, boxes = [], []
        for strip in reversed(self.strips):
            # draw once to find the height below the diffusion, then in place
            probe = Canvas(layout, "probe")
            box, _ = draw_strip(probe, 0, 0, strip, self.ring_net)
            layout.delete_cell(probe.cell.cell_index())
            box, strip_lanes = draw_strip(cv, inset + 0.13, y - box[1], strip, self.ring_net)
            boxes.append(box)
            lanes += [lane + (len(boxes),) for lane in strip_lanes]
            y = box[3] + STRIP_GAP
        right = max(box[2] for box in boxes) + RING_MARGIN + RING
        top = y - STRIP_GAP + RING_MARGIN + RING
        lanes += [lane + ("ring",) for lane in draw_ring(cv, (0, 0, right, top), self.ring_net, self.well)]
        if self.well:
            cv.rect("nwell", -0.3, -0.3, right + 0.3, top + 0.3)
        margin = 0.3 if self.well else 0.125
        return cv.cell, (-margin, -margin, right + margin, top + margin), lanes


class Mim:
    """One MIM capacitor; both plates come out on the left through via stacks."""

    def __init__(self, name):
        self.name = name

    def draw(self, layout):
        cv = Canvas(layout, self.name)
        _, width, _, length, (top_net, bottom_net) = DEVICES[self.name]
        cx, cy = 3.0, 0.8
        cx1, cy1 = cx + width, cy + length
        cv.rect("capm", cx, cy, cx1, cy1)
        cv.rect("met3", cx - 1.6, cy - 0.14, cx1 + 0.14, cy1 + 0.14)
        # top plate
        cv.rect("met4", cx + 0.3, cy + 0.3, cx1 - 0.3, cy1 - 0.3)
        for xc in spread(cx + 0.5, cx1 - 0.5, 0.2, 2.0):
            for yc in spread(cy + 0.5, cy1 - 0.5, 0.2, 2.0):
                via3(cv, xc, yc)
        top_y = cy1 - 0.8
        cv.rect("met4", 0.1, top_y - 0.3, cx + 0.4, top_y + 0.3)
        # bottom plate
        bottom_y = cy + 0.5
        ys = spread(cy + 0.2, cy + length * 0.4, 0.2, 0.8)
        for yc in ys:
            via3(cv, cx - 0.9, yc)
        cv.rect("met4", cx - 1.3, ys[0] - 0.3, cx - 0.5, ys[-1] + 0.3)
        cv.rect("met4", 0.1, bottom_y - 0.3, cx - 0.5, bottom_y + 0.3)
        lanes = []
        for net, y in ((top_net, top_y), (bottom_net, bottom_y)):
            via3(cv, 0.4, y)
            cv.rect("met3", 0.1, y - 0.3, 0.7, y + 0.3)
            via2(cv, 0.4, y)
            cv.rect("met2", 0.0, y - 0.2, 0.7, y + 0.2)
            lanes.append((net, y, 0.0, 0.7, "plate"))
        return cv.cell, (0.0, 0.0, cx1 + 0.14, cy1 + 0.8), lanes


class Resistor:
    """A poly resistor drawn along x; the far head comes back on a lane above the body."""

    def __init__(self, name):
        self.name = name

    def draw(self, layout):
        cv = Canvas(layout, self.name)
        _, width, _, length, (near_net, far_net) = DEVICES[self.name]
        x0, y0 = 1.0, 0.3
        head = 0.6
        x1 = x0 + 2 * head + length
        y1 = y0 + width
        cv.rect("poly", x0, y0, x1, y1)
        cv.rect("polyres", x0 + head, y0, x1 - head, y1)
        ys = spread(y0 + 0.05, y1 - 0.05, 0.17, 0.36)
        lanes = []
        for xc, net, lane_y in ((x0 + 0.3, near_net, (y0 + y1) / 2), (x1 - 0.3, far_net, y1 + 0.8)):
            for yc in ys:
                licon(cv, xc, yc)
                mcon(cv, xc, yc)
            cv.rect("npc", xc - 0.185, ys[0] - 0.185, xc + 0.185, ys[-1] + 0.185)
            cv.rect("li", xc - 0.165, ys[0] - 0.085, xc + 0.165, ys[-1] + 0.085)
            cv.rect("met1", xc - 0.145, ys[0] - 0.145, xc + 0.145, max(ys[-1] + 0.145, lane_y + 0.2))
            via1(cv, xc, lane_y)
            cv.rect("met2", 0.0, lane_y - 0.2, xc + 0.2, lane_y + 0.2)
            lanes.append((net, snap(lane_y), 0.0, xc + 0.2, "head"))
        return cv.cell, (0.0, 0.0, x1 + 0.3, y1 + 1.3), lanes


class Pair(Group):
    """The input pair's group. Each run of gate fingers gets a second strap below the diffusion,
    tied to its strap above by one met1 line over the middle finger, so every finger is fed from
    both ends. One line a run keeps the gate's coupling to the drain and tail columns small."""

    def draw(self, layout):
        cell, box, lanes = super().draw(layout)
        cv = Canvas(layout, self.name, cell)
        polys = [shape.dbox for shape in cell.shapes(layout.layer(*LAYERS["poly"])).each()]
        fingers_of = [poly for poly in polys if poly.height() > 5.0]
        bands = {}
        for strap in [poly for poly in polys if poly.height() < 1.0]:
            run = sorted((finger for finger in fingers_of if strap.left <= finger.left and finger.right <= strap.right
                          and abs(finger.top - strap.top) < 0.01), key=lambda finger: finger.left)
            y0 = run[0].bottom + 0.13
            cv.rect("poly", strap.left, y0 - 0.73, strap.right, y0 - 0.36)
            for finger in run:
                cv.rect("poly", finger.left, y0 - 0.36, finger.right, y0)
            xs = spread(strap.left + 0.05, strap.right - 0.05, 0.17, 0.36)
            for xc in xs:
                licon(cv, xc, y0 - 0.545)
                mcon(cv, xc, y0 - 0.545)
            bands.setdefault(y0, []).extend(xs)
            cv.rect("li", xs[0] - 0.165, y0 - 0.66, xs[-1] + 0.165, y0 - 0.43)
            cv.rect("met1", xs[0] - 0.145, y0 - 0.69, xs[-1] + 0.145, y0 - 0.40)
            middle = run[len(run) // 2]
            xc = (middle.left + middle.right) / 2
            cv.rect("met1", xc - 0.07, y0 - 0.69, xc + 0.07, strap.top - 0.04)
        for y0, xs in bands.items():
            # npc 0.1 um beyond the end cuts (licon.15)
            cv.rect("npc", min(xs) - 0.185, y0 - 0.73, max(xs) + 0.185, y0 - 0.36)
        return cell, box, lanes


class DummyMim:
    """A 4 um MIM strip with both plates on vss, at each end of a capacitor stack; LVS drops it."""

    def __init__(self, name, width=20.0):
        self.name, self.width = name, width

    def draw(self, layout):
        cv = Canvas(layout, self.name)
        cx, cy = 3.0, 0.8
        cx1, cy1 = cx + self.width, cy + 4.0
        cv.rect("capm", cx, cy, cx1, cy1)
        cv.rect("met3", 0.1, cy - 0.14, cx1 + 0.14, cy1 + 0.14)
        cv.rect("met4", 0.1, cy + 0.3, cx1 - 0.3, cy1 - 0.3)
        for xc in spread(cx + 0.5, cx1 - 0.5, 0.2, 2.0):
            for yc in spread(cy + 0.5, cy1 - 0.5, 0.2, 2.0):
                via3(cv, xc, yc)
        y = (cy + cy1) / 2
        via3(cv, 0.4, y)
        via2(cv, 0.4, y)
        cv.rect("met2", 0.0, y - 0.2, 0.7, y + 0.2)
        return cv.cell, (0.0, 0.0, cx1 + 0.14, cy1 + 0.8), [("vss", y, 0.0, 0.7, "plate")]


# floorplan

# input pair rows, first on top; a letter is a two-finger unit (A xinp, B xinn), so the letters
# must change with the pair's finger count
PAIR_ORDER = ("ABBA", "BAAB")


def pair_row(order):
    return [dummy("tail"), interleave("xinp", "xinn", order), dummy("tail")]


def tail_row():
    return [fingers("xtail", rows("xtail", 2))]


COLUMNS = [
    # input stage: tail, pair in its own well, sinks and NMOS cascodes
    ("right", [
        Group("tail", "vdd", True, [tail_row(), tail_row()]),
        Pair("pair", "tail", True, [pair_row(order) for order in PAIR_ORDER]),
        Group("sinks", "vss", False, [
            [matched("xsinkp", "xsinkn", 2, 0)],
            [matched("xsinkp", "xsinkn", 2, 1)],
            alternated("xncasp", "xncasn", "ABBAAB"),
        ]),
    ]),
    # loads, cascodes, output sources with their replicas, drivers and the sense pairs; the output
    # devices fill their rows alone, so each has one finger at every diffusion edge of the pair of rows
    ("right", [
        Group("pmos", "vdd", True, [
            [matched("xloadp", "xloadn", 2, 0), fingers("xcmdiode"), fingers("xsidediode")],
            [matched("xloadp", "xloadn", 2, 1), fingers("xrsrc")],
            alternated("xpcasp", "xpcasn", "ABBAABBAABBAAB"),
            [matched("xsrcp", "xsrcn", 2, 0)],
            [matched("xsrcp", "xsrcn", 2, 1)],
            [fingers("xrefd")],
            [fingers("xcompbp"), mirrored(fingers("xcompbn"))],
        ]),
        Group("nmos", "vss", False, [
            [matched("xdrvp", "xdrvn", 2, 0)],
            [matched("xdrvp", "xdrvn", 2, 1)],
            [fingers("xrefp"), fingers("xrefn", start="d"), fingers("xrdrv")],
            [fingers("xsensep", start="d"), fingers("xsenserp"), fingers("xsensern", start="d"), fingers("xsensen")],
            [fingers("xsenstp"), fingers("xsenstn")],
            [fingers("xcompp"), mirrored(fingers("xcompn"))],
        ]),
    ]),
    # CMFB switches with the overload hold and the CMFB capacitors between dummies
    ("left", [
        Group("cmfb_pmos", "vdd", True, [[
            fingers("xs2a_p"), fingers("xs1a_p", start="d"), fingers("xs1b_p"), fingers("xs2b_p", start="d"),
            fingers("xs2c_p"), fingers("xs1c_p", start="d"), fingers("xs1d_p"), fingers("xs2d_p", start="d"),
            fingers("xtrk_p"), fingers("xinvp", start="d")], [fingers("xdetp")]]),
        Group("cmfb_nmos", "vss", False, [[
            fingers("xs2a_n"), fingers("xs1a_n", start="d"), fingers("xs1b_n"), fingers("xs2b_n", start="d"),
            fingers("xs2c_n"), fingers("xs1c_n", start="d"), fingers("xs1d_n"), fingers("xs2d_n", start="d"),
            fingers("xtrk_n"), fingers("xinvn", start="d")], [fingers("xdetn")]]),
        DummyMim("cmfb_dummy_top", 10.0), Mim("xcsp"), Mim("xcsn"), Mim("xcrp"), Mim("xcrn"),
        DummyMim("cmfb_dummy_bottom", 10.0),
    ]),
    # Miller capacitors, each below its nulling resistor, between dummies
    ("left", [
        DummyMim("miller_dummy_top"), Resistor("xzp"), Mim("xccp"), Resistor("xzn"), Mim("xccn"),
        Resistor("xzsp"), Mim("xcc8p"), Resistor("xzsn"), Mim("xcc8n"), DummyMim("miller_dummy_bottom"),
    ]),
]


# Supply and output trunks are wide enough for a row of via2 cuts at each lane and a square
# of via3 cuts at each met4 track, so every join keeps a spare cut under the kit's limit.
def width_of(net):
    return 1.6 if net in SUPPLIES else 1.2 if net in OUTPUTS else 0.4


def vias(cv, cut, x, y, width, height=0.4):
    for xc in spread(x - width / 2 + 0.065, x + width / 2 - 0.065, 0.2, 0.4):
        for yc in spread(y - height / 2 + 0.065, y + height / 2 - 0.065, 0.2, 0.4):
            cut(cv, xc, yc)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "docara_core")

    # draw every item at its own origin
    columns = []
    for side, items in COLUMNS:
        columns.append((side, [(item,) + item.draw(layout) for item in items]))

    # a lane leaves its item when its net has lanes elsewhere or is a port
    owners = {}
    for _, drawn in columns:
        for item, _, _, lanes in drawn:
            for net, _, _, _, origin in lanes:
                owners.setdefault(net, set()).add((item.name, origin))
    leaving = {net for net, found in owners.items() if len(found) > 1 or net in PORTS}
    channel_nets = [arranged((lane[0] for _, _, _, lanes in drawn for lane in lanes if lane[0] in leaving), "vss")
                    for _, drawn in columns]

    # x: column, its channel on the lane side; the channel order runs outward from the column
    x = 0.0
    trunk_x = []          # per column: {net: centre}
    shields = []          # per column: [[centre, nets beside it]]
    column_x = []
    for (side, drawn), order in zip(columns, channel_nets):
        width = max(box[2] - box[0] for _, _, box, _ in drawn)
        centres, shield_list = {}, []
        if side == "right":
            column_x.append(x)
            x += width + CHANNEL_GAP
        else:
            order = order[::-1]
        for index, (net, shield) in enumerate(order):
            trunk_width = SHIELD if shield else width_of(net)
            centre = snap(x + trunk_width / 2)
            if shield:
                beside = [order[other][0] for other in (index - 1, index + 1)
                          if 0 <= other < len(order) and not order[other][1]]
                shield_list.append([centre, beside])
            else:
                centres[net] = centre
            x += trunk_width + TRUNK_GAP
        if side == "left":
            x += MIM_CLEARANCE - TRUNK_GAP
            column_x.append(x)
            x += width
        x += CHANNEL_GAP
        trunk_x.append(centres)
        shields.append(shield_list)

    # y: items bottom up, columns aligned at the bottom
    spans = {}            # (column, net): [low, high]
    ground_lanes = [[] for _ in columns]
    for index, (side, drawn) in enumerate(columns):
        y = 0.0
        for item, cell, box, lanes in reversed(drawn):
            dx = column_x[index] - box[0]
            dy = y - box[1]
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(dx), snap(dy)))))
            for net, lane_y, lane_x0, lane_x1, _ in lanes:
                if net not in leaving:
                    continue
                lane_y = snap(lane_y + dy)
                centre = trunk_x[index][net]
                half = width_of(net) / 2
                if side == "right":
                    top.rect("met2", lane_x1 + dx, lane_y - 0.2, centre + half, lane_y + 0.2)
                else:
                    top.rect("met2", centre - half, lane_y - 0.2, lane_x0 + dx, lane_y + 0.2)
                vias(top, via2, centre, lane_y, width_of(net))
                span = spans.setdefault((index, net), [lane_y, lane_y])
                span[0], span[1] = min(span[0], lane_y), max(span[1], lane_y)
                if net == "vss":
                    ground_lanes[index].append(lane_y)
            y += box[3] - box[1] + ITEM_GAP
    height = max(spans[key][1] for key in spans)

    # met4 tracks join a net's trunks across channels, in the channel order with vss shields
    shared = arranged((net for net in leaving if sum(net in centres for centres in trunk_x) > 1), "vss")
    reach = {}
    for net, shield in shared:
        if not shield:
            xs = [centres[net] for centres in trunk_x if net in centres]
            reach[net] = (min(xs), max(xs))
    for p, n in PAIRS:
        if p in reach:
            reach[p] = reach[n] = (min(reach[p][0], reach[n][0]), max(reach[p][1], reach[n][1]))
    track_y = snap(height * 0.4)
    for index, (net, shield) in enumerate(shared):
        if shield:
            beside = [reach[shared[other][0]] for other in (index - 1, index + 1)
                      if 0 <= other < len(shared) and not shared[other][1]]
            low, high = min(left for left, _ in beside), max(right for _, right in beside)
            half = SHIELD / 2
        else:
            (low, high), half = reach[net], width_of(net) / 2
        track_y += half
        top.rect("met4", low - half, track_y - half, high + half, track_y + half)
        joined = 0
        for column, centres in enumerate(trunk_x):
            if net in centres and low <= centres[net] <= high:
                vias(top, via3, centres[net], track_y, width_of(net), 2 * half)
                span = spans[(column, net)]
                span[0], span[1] = min(span[0], track_y - half), max(span[1], track_y + half)
                joined += 1
        assert joined, f"met4 track of {net} joins no trunk"
        track_y += half + TRACK_GAP

    # matched dummy wiring: both trunks of a pair cover the same height
    for column in range(len(columns)):
        for p, n in PAIRS:
            if (column, p) in spans:
                low = min(spans[(column, p)][0], spans[(column, n)][0])
                high = max(spans[(column, p)][1], spans[(column, n)][1])
                spans[(column, p)] = [low, high]
                spans[(column, n)] = [low, high]

    # shield trunks cover their pairs' height and tie to the vss lanes that cross them
    for column, shield_list in enumerate(shields):
        for centre, beside in shield_list:
            low = min(spans[(column, net)][0] for net in beside)
            high = max(spans[(column, net)][1] for net in beside)
            if not any(low <= y <= high for y in ground_lanes[column]):
                nearest = min(ground_lanes[column], key=lambda y: min(abs(y - low), abs(y - high)))
                low, high = min(low, nearest), max(high, nearest)
            for y in ground_lanes[column]:
                if low <= y <= high:
                    via2(top, centre, y)
            top.rect("met3", centre - SHIELD / 2, low - 0.3, centre + SHIELD / 2, high + 0.3)

    # trunks and port labels
    labelled = set()
    for (index, net), (low, high) in sorted(spans.items()):
        centre, half = trunk_x[index][net], width_of(net) / 2
        top.rect("met3", centre - half, low - 0.3, centre + half, high + 0.3)
        if net in PORTS and net not in labelled:
            top.label("met3_label", centre, (low + high) / 2, net)
            labelled.add(net)
    missing = set(PORTS) - labelled
    assert not missing, f"ports without a trunk: {missing}"
    return layout, top


def main():
    layout, top = build()
    top.cell.flatten(True)
    for cell in [cell for cell in layout.each_cell() if cell.name != "docara_core"]:
        layout.delete_cell(cell.cell_index())
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/docara_core.gds")
    box = top.cell.dbbox()
    print(f"docara_core: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
