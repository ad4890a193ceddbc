# ------------------------------------------------------------------------------
# tdc_core.py   Layout of the time amplifier and arbiter line
# ------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers (sky130A, GDS layer and datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# ------------------------------------------------------------------------------
# Grid and row frame, um
# ------------------------------------------------------------------------------
PITCH = 0.46           # column and track pitch
MARGIN = 0.46          # first column from the cell edge
RAIL = 0.48            # supply rail height
TAP_LICON = 0.24       # tap contact centre from the row edge
GATE_CONTACT = 0.35    # poly contact centre from the diffusion edge
DIFF_END = 0.145       # diffusion past an end contact centre
LICON_PITCH = 0.34
STUB = 0.26            # metal 1 stub and metal 2 track width


def grid(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, name, x1, y1, x2, y2):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                              grid(max(x1, x2)), grid(max(y1, y2))))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def column_x(column):
    return MARGIN + column * PITCH


def gate_reach(length):
    return math.ceil((length / 2 + 0.055 + 0.085) / PITCH - 1e-9)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A device is (column, left, gate, right, w, l, fingers). Fingers alternate
# left and right terminals, and a terminal column shared by two devices
# merges their diffusion.
def mos(column, left, gate, right, w, l=0.15, fingers=1):
    return (column, left, gate, right, w, l, fingers)


def mirror_devices(devices, last_column, nets):
    mirrored = []
    for column, left, gate, right, w, l, fingers in devices:
        end = column + 2 * gate_reach(l) * fingers
        if fingers % 2:
            left, right = right, left
        mirrored.append(mos(last_column - end, nets.get(left, left), nets.get(gate, gate),
                            nets.get(right, right), w, l, fingers))
    return mirrored


# ------------------------------------------------------------------------------
# Row cell
# ------------------------------------------------------------------------------
class Frame:
    """Vertical positions shared by every cell of one row."""

    def __init__(self, max_wn, max_wp, tracks):
        self.n_top = 0.75 + max_wn
        self.n_gate = self.n_top + GATE_CONTACT
        self.track = [self.n_gate + PITCH * (index + 1) for index in range(tracks)]
        self.p_gate = self.track[-1] + PITCH
        self.p_bottom = self.p_gate + GATE_CONTACT
        self.p_top = self.p_bottom + max_wp
        self.ntap_bottom = self.p_top + 0.3
        self.vdd = self.ntap_bottom + 0.205
        self.height = self.vdd + RAIL / 2


# A row holds n devices above the vss rail and p devices below the vdd rail,
# with a channel of metal 2 tracks between them. Every gate, source and drain
# has a column of its own in its half, and a metal 1 stub takes it to the
# track of its net. An n and a p terminal in one column join on one stub when
# they share a net. Nets in edges run to the cell's left (L) or right (R) edge,
# drops leave a track for metal 3 or 4, jumpers join two tracks, shields are
# vss tracks, extend runs a track on idle to a column, and narrow tracks are
# drawn at the minimum width.
class Row:
    def __init__(self, layout, name, frame, columns, nmos, pmos, tracks,
                 edges=None, drops=None, jumpers=(), shields=(), extend=None, narrow=()):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Shapes(layout, self.cell)
        self.frame = frame
        self.columns = columns
        self.width = (columns + 1) * PITCH
        self.track_of = {}
        for index, nets in enumerate(tracks):
            for net in nets:
                self.track_of[net] = index
        self.edges = edges or {}
        self.drops = drops or []
        self.jumpers = jumpers
        self.shields = shields
        self.extend = extend or {}
        self.narrow = set(narrow)
        self.terminals = {"n": {}, "p": {}}
        self.gates = {"n": {}, "p": {}}
        for column, left, gate, right, w, l, fingers in nmos:
            self.device("n", column, left, gate, right, w, l, fingers)
        for column, left, gate, right, w, l, fingers in pmos:
            self.device("p", column, left, gate, right, w, l, fingers)
        self.frame_shapes()
        self.contacts()
        self.wiring()

    # diffusion, gates and gate contacts
    def device(self, kind, column, left, gate, right, w, l, fingers):
        reach = gate_reach(l)
        end = column + 2 * reach * fingers
        assert end < self.columns, f"{self.cell.name}: device past the last column"
        if kind == "n":
            y1, y2, contact = self.frame.n_top - w, self.frame.n_top, self.frame.n_gate
        else:
            y1, y2, contact = self.frame.p_bottom, self.frame.p_bottom + w, self.frame.p_gate
        self.draw.box("diff", column_x(column) - DIFF_END, y1, column_x(end) + DIFF_END, y2)

        for finger in range(fingers + 1):
            at = column + 2 * reach * finger
            net = left if finger % 2 == 0 else right
            low, high = y1, y2
            held = self.terminals[kind].get(at)
            if held:
                assert held[0] == net, f"{self.cell.name}: column {at} holds {held[0]} and {net}"
                low, high = min(low, held[1]), max(high, held[2])
            self.terminals[kind][at] = (net, low, high)

        for finger in range(fingers):
            at = column + reach * (2 * finger + 1)
            assert at not in self.gates[kind], f"{self.cell.name}: two gates in column {at}"
            self.gates[kind][at] = (gate, l)
            x = column_x(at)
            self.draw.box("poly", x - l / 2, min(y1 - 0.13, contact), x + l / 2, max(y2 + 0.13, contact))
            pad = max(l / 2, 0.135)
            self.draw.box("poly", x - pad, contact - 0.165, x + pad, contact + 0.165)
            self.draw.square("licon", x, contact, 0.17)
            self.draw.box("li", x - 0.085, contact - 0.185, x + 0.085, contact + 0.185)

    # wells, implants, taps and rails
    def frame_shapes(self):
        frame, draw, width = self.frame, self.draw, self.width
        draw.box("nwell", -0.2, frame.p_bottom - 0.3, width + 0.2, frame.height + 0.2)
        draw.box("psdm", -0.2, -0.2, width + 0.2, 0.6)
        draw.box("nsdm", -0.2, 0.6, width + 0.2, frame.n_top + 0.2)
        draw.box("psdm", -0.2, frame.p_bottom - 0.2, width + 0.2, frame.p_top + 0.15)
        draw.box("nsdm", -0.2, frame.p_top + 0.15, width + 0.2, frame.height + 0.2)
        draw.box("npc", 0, frame.n_gate - 0.185, width, frame.n_gate + 0.185)
        draw.box("npc", 0, frame.p_gate - 0.185, width, frame.p_gate + 0.185)
        # taps and their li run to the row edge, to merge with the next row
        for rail_y, tap_y1, tap_y2, li_y1, li_y2 in (
                (TAP_LICON, 0, 0.445, 0, TAP_LICON + 0.165),
                (frame.vdd, frame.ntap_bottom, frame.height, frame.vdd - 0.165, frame.height)):
            draw.box("tap", 0, tap_y1, width, tap_y2)
            draw.box("li", 0, li_y1, width, li_y2)
            draw.box("met1", 0, rail_y - RAIL / 2, width, rail_y + RAIL / 2)
            for column in range(self.columns):
                draw.square("licon", column_x(column), rail_y, 0.17)
                draw.square("mcon", column_x(column), rail_y, 0.17)

    # source and drain contacts
    def contacts(self):
        self.anchors = {"n": {}, "p": {}}
        for kind in ("n", "p"):
            for column, (net, y1, y2) in self.terminals[kind].items():
                count = int((y2 - y1 - 0.12 - 0.17) / LICON_PITCH + 1e-9) + 1
                first = snap((y1 + y2) / 2 - (count - 1) * LICON_PITCH / 2)
                centres = [first + index * LICON_PITCH for index in range(count)]
                x = column_x(column)
                for y in centres:
                    self.draw.square("licon", x, y, 0.17)
                self.draw.box("li", x - 0.085, centres[0] - 0.185, x + 0.085, centres[-1] + 0.185)
                inner, outer = (centres[-1], centres[0]) if kind == "n" else (centres[0], centres[-1])
                self.anchors[kind][column] = (net, inner, outer)
            for column, (net, l) in self.gates[kind].items():
                contact = self.frame.n_gate if kind == "n" else self.frame.p_gate
                self.anchors[kind][column] = (net, contact, contact)

    # stubs, tracks and vias
    def wiring(self):
        frame = self.frame
        columns_of = {}
        for kind in ("n", "p"):
            for column, (net, _, _) in self.anchors[kind].items():
                if net not in ("vdd", "vss"):
                    columns_of.setdefault(net, set()).add(column)
        spans = {}
        for column in sorted(set(self.anchors["n"]) | set(self.anchors["p"])):
            n = self.anchors["n"].get(column)
            p = self.anchors["p"].get(column)
            if n and n[0] == "vss":
                self.stub(column, TAP_LICON, n[2])
                n = None
            if p and p[0] == "vdd":
                self.stub(column, frame.vdd, p[2])
                p = None
            if n and p and n[0] == p[0]:
                net = n[0]
                routed = self.routed(net, columns_of)
                self.stub(column, n[1], p[1])
                if routed:
                    self.via(column, net, spans)
                continue
            if n and p and self.routed(n[0], columns_of) and self.routed(p[0], columns_of):
                assert self.track_of[p[0]] > self.track_of[n[0]], \
                    f"{self.cell.name}: column {column} needs {p[0]} above {n[0]}"
            for side in (n, p):
                if side and self.routed(side[0], columns_of):
                    self.stub(column, side[1], frame.track[self.track_of[side[0]]])
                    self.via(column, side[0], spans)
        for net, column, _ in self.drops:
            spans.setdefault(net, []).append(column)
        for net in self.edges:
            spans.setdefault(net, [])
        for net, column in self.extend.items():
            spans[net].append(column)
        for column, low, high in self.jumpers:
            self.stub(column, frame.track[low], frame.track[high])
            for index in (low, high):
                self.via1(column, frame.track[index])
                spans.setdefault(self.net_on(index), []).append(column)
        self.tracks(spans)
        self.shield()

    def net_on(self, index):
        for net, held in self.track_of.items():
            if held == index and net in self.edges:
                return net
        raise AssertionError(f"{self.cell.name}: no edge net on track {index}")

    def routed(self, net, columns_of):
        dropped = any(drop[0] == net for drop in self.drops)
        if len(columns_of.get(net, ())) > 1 or net in self.edges or dropped:
            assert net in self.track_of, f"{self.cell.name}: {net} has no track"
            return True
        return False

    def stub(self, column, y1, y2):
        x = column_x(column)
        low, high = min(y1, y2), max(y1, y2)
        self.draw.box("met1", x - STUB / 2, low - 0.16, x + STUB / 2, high + 0.16)
        for y in (y1, y2):
            if not any(abs(y - t) < 1e-6 for t in self.frame.track):
                self.draw.square("mcon", x, y, 0.17)

    def via(self, column, net, spans):
        self.via1(column, self.frame.track[self.track_of[net]])
        spans.setdefault(net, []).append(column)

    def via1(self, column, y):
        x = column_x(column)
        self.draw.square("via1", x, y, 0.15)
        self.draw.box("met2", x - 0.16, y - STUB / 2, x + 0.16, y + STUB / 2)

    def tracks(self, spans):
        by_track = {}
        for net, columns in spans.items():
            side = self.edges.get(net, "")
            x1 = column_x(min(columns)) - 0.16 if columns else self.width
            x2 = column_x(max(columns)) + 0.16 if columns else 0
            for name, column, _ in self.drops:
                if name == net:
                    x1, x2 = min(x1, column_x(column) - 0.185), max(x2, column_x(column) + 0.185)
            if "L" in side:
                x1 = 0
            if "R" in side:
                x2 = self.width
            by_track.setdefault(self.track_of[net], []).append((x1, x2, net))
        for index, first, last, _ in self.shields:
            by_track.setdefault(index, []).append((column_x(first) - 0.16, column_x(last) + 0.16, "vss"))
        for index, pieces in by_track.items():
            y = self.frame.track[index]
            for x1, x2, net in pieces:
                half = 0.07 if net in self.narrow else STUB / 2
                self.draw.box("met2", x1, y - half, x2, y + half)
            pieces.sort()
            for (a1, a2, a), (b1, b2, b) in zip(pieces, pieces[1:]):
                assert b1 - a2 >= 0.14 - 1e-9, f"{self.cell.name}: {a} and {b} meet on track {index}"
        for net, column, upper in self.drops:
            x, y = column_x(column), self.frame.track[self.track_of[net]]
            self.draw.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            self.draw.square("via2", x, y, 0.2)
            if upper == "met4":
                self.draw.box("met3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)
                self.draw.square("via3", x, y, 0.2)

    # vss shield tracks, tied to the rail through free columns
    def shield(self):
        tied = {}
        for index, first, last, columns in self.shields:
            for column in columns:
                tied[column] = max(tied.get(column, 0), index)
                self.via1(column, self.frame.track[index])
        for column, index in tied.items():
            held = self.anchors["p"].get(column)
            assert column not in self.anchors["n"] and (not held or held[0] == "vdd"), \
                f"{self.cell.name}: shield tie on a device in {column}"
            self.stub(column, TAP_LICON, self.frame.track[index])

    def drop_points(self, net):
        return [(column_x(column), self.frame.track[self.track_of[net]])
                for name, column, _ in self.drops if name == net]


# ------------------------------------------------------------------------------
# Gates, each an (nmos, pmos) pair of device lists
# ------------------------------------------------------------------------------
def span(devices):
    return max(column + 2 * gate_reach(l) * fingers for column, _, _, _, _, l, fingers in devices)


def flipped(gate, column):
    """The same gate mirrored in place, from its first column."""
    last = column + max(span(devices) for devices in gate if devices)
    return tuple(mirror_devices(devices, last, {}) for devices in gate)


def combine(*gates):
    return [d for gate in gates for d in gate[0]], [d for gate in gates for d in gate[1]]


def inverter(column, a, y, wn, wp, l=0.15, fingers_n=1, fingers_p=1):
    return ([mos(column, "vss", a, y, wn, l, fingers_n)], [mos(column, "vdd", a, y, wp, l, fingers_p)])


def nand2(column, a, b, y, mid, wn=0.84, wp=0.84, ln=(0.15, 0.15), wn_b=None):
    """a next to the supply, b next to the output."""
    second_n = column + 2 * gate_reach(ln[0])
    return ([mos(column, "vss", a, mid, wn, ln[0]), mos(second_n, mid, b, y, wn_b or wn, ln[1])],
            [mos(column, "vdd", a, y, wp), mos(column + 2, y, b, "vdd", wp)])


def nor2(column, a, b, y, mid, wn, wp, fingers=1):
    """a next to the supply in the series pull-up."""
    if fingers == 1:
        return ([mos(column, "vss", a, y, wn), mos(column + 2, y, b, "vss", wn)],
                [mos(column, "vdd", a, mid, wp), mos(column + 2, mid, b, y, wp)])
    return ([mos(column + 2, "vss", a, y, wn), mos(column + 4, y, b, "vss", wn)],
            [mos(column, mid, a, "vdd", wp, 0.15, 2), mos(column + 4, mid, b, y, wp, 0.15, 2)])


def line_buffer(column, a, y, mid):
    return combine(flipped(inverter(column, a, mid, 0.84, 1.68), column),
                   inverter(column + 2, mid, y, 0.84, 1.68, fingers_n=2, fingers_p=2))


def driver(column, a, mid, y):
    # spine and clock drivers, four fingers a device to fit the row
    return combine(inverter(column, a, mid, 0.84, 0.84, fingers_p=2),
                   inverter(column + 4, mid, y, 0.84, 1.68, fingers_n=4, fingers_p=4))


def arbiter(column, s, r, t):
    # the dummy output inverter comes first so that q and qb carry equal loads
    return combine(flipped(inverter(column, "qb", "td", 0.42, 0.84), column),
                   nand2(column + 2, s, "qb", "q", "ns", wn=0.5, wp=0.42, wn_b=0.84),
                   flipped(nand2(column + 8, r, "q", "qb", "nr", wn=0.5, wp=0.42, wn_b=0.84), column + 8),
                   inverter(column + 12, "q", t, 0.42, 0.84))


def register_bit(column, d, clk, q):
    input_stage = ([mos(column, "x", d, "vss", 0.42)],
                   [mos(column, "vdd", d, "n1", 0.84), mos(column + 2, "n1", clk, "x", 0.84)])
    evaluate = ([mos(column + 2, "vss", clk, "n2", 0.84), mos(column + 4, "n2", "x", "y", 0.84)],
                [mos(column + 6, "y", clk, "vdd", 0.84)])
    output_stage = ([mos(column + 8, "vss", "y", "n3", 0.84), mos(column + 10, "n3", clk, "hold", 0.84)],
                    [mos(column + 8, "vdd", "y", "hold", 0.84)])
    return combine(input_stage, evaluate, output_stage, inverter(column + 14, "hold", q, 0.5, 1.0))


# ------------------------------------------------------------------------------
# Arbiter line slice: line buffer and arbiter above, register bit below
# ------------------------------------------------------------------------------
# The register bit sits in a second row under the arbiter, flipped to share the
# vss rail, which halves the slice pitch and so the wire on every tap and on
# the spine and clock.
LINE = Frame(max_wn=0.84, max_wp=1.68, tracks=8)
REGISTER = Frame(max_wn=0.84, max_wp=1.0, tracks=3)
SLICE_COLUMNS = 24
# The tap line runs narrow with an empty track on each side, because its wire
# sets the stage delay and so the step.
LINE_TRACKS = [["m", "q"], ["qb", "d"], [], [], ["br"], [], ["ain", "aout"], []]
LINE_NARROW = ["ain", "aout", "early"]


class Slice:
    def __init__(self, layout):
        nmos, pmos = combine(line_buffer(0, "ain", "aout", "m"), arbiter(8, "aout", "br", "d"))
        edges = {"ain": "L", "aout": "R", "br": "LR"}
        upper = Row(layout, "tdc_core_slice_arbiter", LINE, SLICE_COLUMNS, nmos, pmos, LINE_TRACKS,
                    edges, [("d", SLICE_COLUMNS - 1, "met3")], narrow=LINE_NARROW)
        nmos, pmos = flipped(register_bit(5, "d", "clk", "t"), 5)
        lower = Row(layout, "tdc_core_slice_register", REGISTER, SLICE_COLUMNS, nmos, pmos,
                    [["hold", "x"], ["y", "d"], ["clk"]], {"clk": "LR"}, [("d", SLICE_COLUMNS - 1, "met3")])
        self.cell = layout.create_cell("tdc_core_slice")
        self.width = upper.width
        self.cell.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans()))
        self.cell.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, 0))))
        draw = Shapes(layout, self.cell)
        (x, y_upper), = upper.drop_points("d")
        (_, y_lower), = lower.drop_points("d")
        draw.box("met3", x - 0.18, -y_lower - 0.165, x + 0.18, y_upper + 0.165)
        supply_strap(draw, column_x(0), -REGISTER.vdd, LINE.vdd)
        self.output = (column_x(5), -REGISTER.track[0])


# ------------------------------------------------------------------------------
# Line head: late buffers, spine driver, register strobe and clock driver
# ------------------------------------------------------------------------------
def head_cell(layout):
    late_line = [line_buffer(8 * stage, "late" if stage == 0 else f"b{stage - 1}", f"b{stage}", f"m{stage}")
                 for stage in range(8)]
    nmos, pmos = combine(*late_line, driver(64, "b7", "bx", "br"),
                         inverter(80, "br", "brb", 0.84, 1.68),
                         flipped(nand2(86, "start", "stop", "ins", "ni"), 86),
                         nor2(92, "brb", "ins", "go", "no", 0.5, 1.0, fingers=2),
                         driver(102, "go", "clkb", "clk"))
    tracks = [[f"m{stage}" for stage in range(8)] + ["bx", "ins", "clkb"],
              [f"b{stage}" for stage in range(8)] + ["brb"],
              ["late", "stop", "start", "go", "clk"], ["no"], ["br"], [], ["early"], []]
    edges = {"early": "R", "br": "R"}
    shields = [(3, 102, 116, (101,))]
    drops = [("late", 61, "met3"), ("early", 115, "met3"), ("stop", 86, "met3"), ("start", 90, "met3"),
             ("clk", 114, "met3")]
    # The late edge runs back to the first late buffer, so the early track runs
    # on idle to column 36, where the extracted early and late agree within 0.1 fF.
    extend = {"early": 36}
    return Row(layout, "tdc_core_head", LINE, 117, nmos, pmos, tracks, edges, drops, shields=shields,
               extend=extend, narrow=LINE_NARROW)


def clock_tap_cell(layout):
    # the register clock drops from the head to the lower row here
    return Row(layout, "tdc_core_clock_tap", REGISTER, 6, [], [], [[], [], ["clk"]], {"clk": "R"},
               [("clk", 3, "met3")])


# ------------------------------------------------------------------------------
# Time amplifier
# ------------------------------------------------------------------------------
TA = Frame(max_wn=2.1, max_wp=2.1, tracks=10)
TA_AXIS = 48
HEAD_AXIS = 88         # head column between the stop and start inputs
TA_MIRROR = {"stop": "start", "rd1": "sd1", "rd": "sd", "sd": "rd", "q2": "qb1", "qb2": "q1",
             "ns2": "nr1", "nr2": "ns1", "gq2": "gb1", "gb2": "gq1", "nd2": "nd1", "np2": "np1",
             "late": "early"}


def ta_delay(column, a, mid, y):
    return combine(inverter(column, a, mid, 2.1, 2.1, 0.3, fingers_p=2),
                   inverter(column + 4, mid, y, 2.1, 2.1, 0.3, fingers_p=2))


def gated_inverter(column, a, y, supply):
    return ([mos(column, "vss", a, y, 0.42)], [mos(column, supply, a, y, 0.9, 0.6, 2)])


def ta_detector(column, q, qb, done, gq, gb, nd, np):
    return combine(gated_inverter(column, q, gq, qb),
                   flipped(gated_inverter(column + 6, qb, gb, q), column + 6),
                   nor2(column + 12, gq, gb, nd, np, 0.42, 1.0),
                   ([mos(column + 16, "vss", nd, done, 1.0)], [mos(column + 18, done, nd, "vdd", 2.0)]))


def ta_latch(column, s, r, q, qb, ns, nr):
    # n devices at the schematic's 0.45 and 0.75 um lengths, p devices at minimum
    sizes = {"wn": 1.26, "wp": 0.42, "ln": (0.45, 0.75), "wn_b": 2.1}
    return combine(nand2(column, s, qb, q, ns, **sizes),
                   flipped(nand2(column + 8, r, q, qb, nr, **sizes), column + 8))


def ta_half():
    """Stop side: late detector, latch 2 and the delays of stop."""
    # The delays sit next to the axis, so that rd and sd cross to the other
    # latch over a few um and add little to the offset time.
    return [ta_detector(0, "q2", "qb2", "late", "gq2", "gb2", "nd2", "np2"),
            flipped(ta_latch(22, "sd", "stop", "q2", "qb2", "ns2", "nr2"), 22),
            ta_delay(38, "stop", "rd1", "rd")]


def ta_cell(layout):
    # The start side is the stop side mirrored about the axis, with start for stop
    # and q1 for qb2, so the two latches, their loads and the start and stop
    # routes are mirror images of each other.
    nmos, pmos = [], []
    last = 2 * TA_AXIS
    for left_n, left_p in ta_half():
        right_n = mirror_devices(left_n, last, TA_MIRROR)
        right_p = mirror_devices(left_p, last, TA_MIRROR)
        nmos += left_n + right_n
        pmos += left_p + right_p
    # The mirrored nor would put gb1 next to vdd in the series pull-up, so its
    # inputs go back to the schematic's order on both of its halves.
    swap = {"gq1": "gb1", "gb1": "gq1"}
    nor_columns = range(2 * TA_AXIS - 16, 2 * TA_AXIS - 13)
    nmos = [d[:2] + (swap.get(d[2], d[2]),) + d[3:] if d[0] in nor_columns else d for d in nmos]
    pmos = [d[:2] + (swap.get(d[2], d[2]),) + d[3:] if d[0] in nor_columns else d for d in pmos]
    tracks = [["stop", "start"], ["rd1", "sd1"], ["q2", "qb1"], ["qb2", "q1"], [],
              ["gq2", "late", "early", "gq1"], ["gb2", "gb1"], ["nd2", "nd1"], ["rd"], ["sd"]]
    # Both latch output pairs run between vss shields, so q and qb each see one
    # shield and their partner, and no input edge couples into one side only.
    left_ties = (5, 21, 37)
    right_ties = tuple(2 * TA_AXIS - column for column in left_ties)
    shields = [(index, 0, 38, left_ties) for index in (1, 4)]
    shields += [(index, 2 * TA_AXIS - 38, 2 * TA_AXIS, right_ties) for index in (1, 4)]
    drops = [("stop", 46, "met3"), ("start", 50, "met3"), ("late", 21, "met3"), ("early", 75, "met3")]
    drops += [(net, column, "met4") for net, column in MIM_UNITS]
    # The qb2 track reaches the outer load units, so the q2 track and its mirror
    # qb1 run on idle to columns 42 and 54, where the extracted pairs agree
    # within 0.1 fF.
    extend = {"q2": 42, "qb1": 2 * TA_AXIS - 42}
    row = Row(layout, "tdc_core_ta", TA, last + 1, nmos, pmos, tracks, drops=drops, shields=shields,
              extend=extend)
    mim_group(row)
    return row


# Each 3.8 um square load is drawn as two 1.9 x 3.8 um units, so that every latch
# has its q and qb loads in a common-centroid ABBA group, and the two groups are
# mirrored with the latches (q2 mirrors qb1, qb2 mirrors q1).
MIM_UNITS = [("qb2", 20), ("q2", 26), ("q2", 32), ("qb2", 38),
             ("q1", 58), ("qb1", 64), ("qb1", 70), ("q1", 76)]
MIM_WIDTH, MIM_LENGTH = 1.9, 3.8


def mim_group(row):
    """Latch loads below the vss rail, in the cell's own frame."""
    draw = row.draw
    top = -0.8
    bottom = top - MIM_LENGTH
    half = MIM_WIDTH / 2
    first, last = column_x(MIM_UNITS[0][1]), column_x(MIM_UNITS[-1][1])
    draw.box("met3", first - half - 0.14, bottom - 0.14, last + half + 0.14, 0.45)
    for net, column in MIM_UNITS:
        x = column_x(column)
        draw.box("capm", x - half, bottom, x + half, top)
        draw.box("met4", x - half + 0.1, bottom + 0.1, x + half - 0.1, top - 0.1)
        across = int((MIM_WIDTH - 0.6) / 0.4 + 1e-9) + 1
        along = int((MIM_LENGTH - 0.6) / 0.4 + 1e-9) + 1
        for i in range(across):
            for j in range(along):
                draw.square("via3", x + 0.4 * (i - (across - 1) / 2),
                            (top + bottom) / 2 + 0.4 * (j - (along - 1) / 2), 0.2)
        track_y = row.frame.track[row.track_of[net]]
        draw.box("met4", x - 0.2, top - 0.3, x + 0.2, track_y + 0.31)
    # bottom plate to the vss rail
    for (_, left), (_, right) in zip(MIM_UNITS, MIM_UNITS[1:]):
        x = column_x((left + right) / 2)
        draw.square("via1", x, TAP_LICON, 0.15)
        draw.square("met2", x, TAP_LICON, 0.37)
        draw.square("via2", x, TAP_LICON, 0.2)


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
def supply_strap(draw, x, y1, y2):
    draw.box("met3", x - 0.18, y1 - 0.165, x + 0.18, y2 + 0.165)
    for y in (y1, y2):
        draw.square("via1", x, y, 0.15)
        draw.square("met2", x, y, 0.37)
        draw.square("via2", x, y, 0.2)


def test_cell(path, name):
    """One MOS or one slice alone, for DRC runs on small pieces."""
    layout = db.Layout()
    layout.dbu = 0.001
    if name == "mos":
        frame = Frame(max_wn=0.42, max_wp=0.42, tracks=1)
        row = Row(layout, "tdc_core_mos", frame, 3, [mos(0, "vss", "a", "y", 0.42)], [], [["a"]],
                  {"a": "L"})
    else:
        row = Slice(layout)
    layout.write(path)
    print(f"{row.cell.name}: {row.width:.2f} um wide, written to {path}")


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    head, line_slice, ta = head_cell(layout), Slice(layout), ta_cell(layout)
    clock_tap = clock_tap_cell(layout)
    top = layout.create_cell("tdc_core")
    draw = Shapes(layout, top)
    count = 16

    # arbiter line
    top.insert(db.CellInstArray(head.cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(line_slice.cell.cell_index(), db.Trans(db.Vector(grid(head.width), 0)),
                                db.Vector(grid(line_slice.width), 0), db.Vector(0, 0), count, 1))

    # register clock down to the lower row
    tap_x = head.width - clock_tap.width
    top.insert(db.CellInstArray(clock_tap.cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(grid(tap_x), 0))))
    (x_head, y_head), = head.drop_points("clk")
    (x_tap, y_tap), = clock_tap.drop_points("clk")
    assert abs(x_tap + tap_x - x_head) < 1e-6, "clock drops do not line up"
    draw.box("met3", x_head - 0.18, -y_tap - 0.165, x_head + 0.18, y_head + 0.165)

    # time amplifier, flipped so both rows share the vdd rail
    ta_x = (HEAD_AXIS - TA_AXIS) * PITCH
    ta_y = LINE.height + TA.height
    top.insert(db.CellInstArray(ta.cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(grid(ta_x), grid(ta_y)))))

    # start, stop, early and late between the rows, on straps mirrored about the axis
    for net in ("start", "stop", "early", "late"):
        (x, y_ta), = ta.drop_points(net)
        (x_head, y_head), = head.drop_points(net)
        assert abs(x + ta_x - x_head) < 1e-6, f"{net} drops do not line up"
        draw.box("met3", x_head - 0.18, y_head - 0.165, x_head + 0.18, ta_y - y_ta + 0.165)

    # vss of the two rows
    for column in (4, 2 * TA_AXIS - 4):
        supply_strap(draw, column_x(column) + ta_x, TAP_LICON, ta_y - TAP_LICON)

    # ports
    draw.label("met1.label", "vdd", 1.0, LINE.vdd)
    draw.label("met1.label", "vss", 1.0, TAP_LICON)
    for net in ("stop", "start"):
        (x, y), = ta.drop_points(net)
        draw.label("met2.label", net, x + ta_x, ta_y - y)
    for bit in range(count):
        x, y = line_slice.output
        draw.label("met1.label", f"t{bit}", head.width + bit * line_slice.width + x, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"tdc_core: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        test_cell(sys.argv[1], sys.argv[2])
    else:
        build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tdc_core.gds")
