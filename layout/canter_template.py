"""Layout template of the Canter read column: leaves placed by constraint graphs, rows by repetition."""

import argparse
from pathlib import Path

import klayout.db as db

# kit layers by alias, sky130A; only this table and RULES name the kit
LAYERS = {
    "diffusion": (65, 20), "tap": (65, 44), "poly": (66, 20), "contact": (66, 44), "poly_cut": (95, 20),
    "local": (67, 20), "local_via": (67, 44), "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20),
    "nwell": (64, 20), "n_implant": (93, 44), "p_implant": (94, 20), "high_vt": (78, 44),
    "metal1_label": (68, 5), "metal2_label": (69, 5),
    "via2": (69, 44), "metal3": (70, 20), "capm": (89, 44), "via3": (70, 44), "metal4": (71, 20),
}

# rule values in nm
RULES = {
    "diffusion.width": 150, "diffusion.space": 270,
    "poly.space": 210, "poly.endcap": 130, "poly.diffusion_space": 75,
    "contact.size": 170, "contact.gate_space": 55,
    "diffusion.contact_end": 60, "diffusion.contact_side": 60, "tap.contact": 120,
    "poly.contact": 50, "poly.contact_end": 80, "poly_contact.diffusion_space": 235,
    "poly_cut.contact": 100, "poly_cut.diffusion_contact_space": 90,
    "local.space": 170, "local.contact_end": 80,
    "local_via.size": 170, "local_via.space": 190, "metal1.local_via": 45,
    "metal1.width": 260, "metal1.space": 140,
    "via1.size": 150, "via1.enclosure": 55, "via1.enclosure_end": 85,
    "metal2.width": 260, "metal2.space": 140,
    "nwell.width": 840, "nwell.space": 1270, "nwell.p_enclosure": 180, "nwell.n_space": 340,
    "nwell.ptap_space": 130, "implant.enclosure": 125, "implant.width": 380, "implant.space": 380,
    "high_vt.enclosure": 180, "high_vt.space": 380,
    "via2.size": 200, "via2.enclosure": 60, "via2.enclosure_end": 85, "metal3.via2": 65,
    "via3.size": 200, "via3.space": 200, "metal3.via3": 90, "metal4.via3": 65,
    "capm.width": 1000, "capm.via3": 140, "capm.via2": 150, "capm.metal3": 140, "capm.other_metal3": 1340,
}

# device sizes (w, l) in um, as in spice/
SIZES = {
    "cell.pull_up": (0.42, 0.15), "cell.pull_down": (0.42, 0.15), "cell.access": (0.42, 0.15),
    "stack.driver": (0.42, 0.15), "stack.read": (0.42, 0.15),
    "replica.driver": (0.42, 0.15), "replica.read": (0.42, 0.15),
    "precharge": (0.84, 0.15),
    "write.inverter_p": (0.42, 0.15), "write.inverter_n": (0.42, 0.15),
    "write.enable": (1.0, 0.15), "write.data": (1.0, 0.15), "write.pull_up": (0.42, 0.15),
    "latch.tail": (1.0, 0.15), "latch.input": (4.0, 0.15), "latch.cross_n": (1.5, 0.3),
    "latch.cross_p": (1.5, 0.3), "latch.reset": (0.42, 0.15),
    "latch.set_p": (0.42, 0.15), "latch.set_n": (0.42, 0.15),
}

ROWS = 16
NM = 1000


def rule(name):
    return RULES[name]


def size(key):
    width, length = SIZES[key]
    return round(width * NM), round(length * NM)


class Graph:
    """Positions as longest paths from the origin: arc(a, b, d) asks b >= a + d."""

    def __init__(self):
        self.arcs = []

    def arc(self, a, b, distance):
        self.arcs.append((a, b, distance))

    def equal(self, a, b):
        self.arc(a, b, 0)
        self.arc(b, a, 0)

    def solve(self):
        position = {"origin": 0}
        for _ in range(len(self.arcs) + 1):
            changed = False
            for a, b, distance in self.arcs:
                if a in position and position[a] + distance > position.get(b, -10**9):
                    position[b] = position[a] + distance
                    changed = True
            if not changed:
                return position
        raise ValueError("constraint graph has a positive cycle")


# leaves: islands of diffusion left to right, each [kind, size key (or one a gate), net, gate, net, ...]
def cell_half():
    return [["n", ("cell.access", "cell.pull_down"), "BL", "WWL", "OUT", "IN", "VSS"], ["ptap", None, "VSS"],
            ["ntap", None, "VDD"], ["p", "cell.pull_up", "OUT", "IN", "VDD"]]


def read_stack():
    return [["n", ("stack.read", "stack.driver"), "RBL", "RWL", "stack", "qb", "VSS"]]


def replica_stack(tie):
    return [["n", ("replica.read", "replica.driver"), "RBL", "RWL", "stack", tie, "VSS"]]


def precharge():
    return [["ptap", None, "VSS"], ["ntap", None, "VDD"], ["p", "precharge", "RBL", "PREB", "VDD"]]


def write_driver():
    return [["n", ("write.enable", "write.data", "write.data", "write.enable"),
             "WBL", "WEN", "nbl", "db", "VSS", "D", "nblb", "WEN", "WBLB"],
            ["n", "write.inverter_n", "db", "D", "VSS"], ["ptap", None, "VSS"], ["ntap", None, "VDD"],
            ["p", "write.inverter_p", "db", "D", "VDD"], ["p", "write.pull_up", "WBL", "WBLB", "VDD", "WBL", "WBLB"]]


def dummy(kind, key):
    supply = "VSS" if kind == "n" else "VDD"
    return [kind, key, supply, supply, supply]


def latch_input():
    # input pair in one orientation, dummies at both ends
    return [dummy("n", "latch.input"), ["n", "latch.input", "tail", "RBL", "dia"],
            ["n", "latch.input", "tail", "VREF", "dib"], dummy("n", "latch.input"),
            ["n", "latch.tail", "VSS", "SAE", "tail"], ["ptap", None, "VSS"], ["ntap", None, "VDD"],
            ["p", "latch.reset", "dia", "SAE", "VDD", "SAE", "dib"]]


def latch_regeneration():
    # cross-coupled pairs in one orientation, dummies at both ends
    return [dummy("n", "latch.cross_n"), ["n", "latch.cross_n", "dia", "outb", "outa"],
            ["n", "latch.cross_n", "dib", "outa", "outb"], dummy("n", "latch.cross_n"),
            ["ptap", None, "VSS"], ["ntap", None, "VDD"],
            dummy("p", "latch.cross_p"), ["p", "latch.cross_p", "VDD", "outb", "outa"],
            ["p", "latch.cross_p", "VDD", "outa", "outb"], dummy("p", "latch.cross_p"),
            ["p", "latch.reset", "outa", "SAE", "VDD", "SAE", "outb"]]


def latch_output():
    return [["n", "latch.set_n", "Q", "qn", "ns1", "outa", "VSS", "outb", "nr1", "Q", "qn"],
            ["ptap", None, "VSS"], ["ntap", None, "VDD"],
            ["p", "latch.set_p", "VDD", "outa", "Q", "qn", "VDD", "outb", "qn", "Q", "VDD"]]


class Leaf:
    """One leaf: its islands, the tracks and diffusion height inherited from its row, and its width from the column."""

    def __init__(self, islands, tracks, height, width=0, nwell_right=False, nets=None, pads=(), twins=()):
        nets = nets or {}
        self.twins = {net for pair in twins for net in pair}
        self.pads = {nets.get(net, net) for net in pads}
        self.islands = []
        for kind, keys, *names in islands:
            # one size key a gate; the gates of one island must share its width
            keys = keys if isinstance(keys, tuple) else (keys,) * (len(names) // 2)
            if len({size(key)[0] for key in keys if key}) > 1:
                raise ValueError(f"island {names} mixes widths: split it")
            self.islands.append([kind, keys] + [nets.get(net, net) for net in names])
        self.tracks, self.height, self.width = tracks, height, width
        self.nwell_right = nwell_right
        self.build()

    def contacted(self, net):
        return net in self.tracks or net in self.pads

    def build(self):
        x, y = self.horizontal(), self.vertical()
        self.y = y
        self.right, self.top = x["R"], y["T"]
        shapes = []

        def box(layer, x0, x1, y0, y1):
            shapes.append((layer, x0, y0, x1, y1))

        self.stubs = []
        for k, (kind, keys, *names) in enumerate(self.islands):
            top = y["tap.t"] if "tap" in kind else y["d.b"] + size(keys[0])[0]
            box("tap" if "tap" in kind else "diffusion", x[f"{k}.l"], x[f"{k}.r"], y["d.b"], top)
            for j, net in enumerate(names):
                name = f"{k}.{j}"
                if j % 2:
                    box("poly", x[f"{name}.g.l"], x[f"{name}.g.r"], y["poly.b"], y["pad.t"])
                    box("poly", x[f"{name}.pad.l"], x[f"{name}.pad.r"], y["pad.b"], y["pad.t"])
                    box("contact", x[f"{name}.l"], x[f"{name}.r"], y["pc.b"], y["pc.t"])
                    self.stubs.append((net, x[f"{name}.l"], x[f"{name}.r"], y["pc.b"]))
                elif self.contacted(net):
                    bottom = y["tc.b"] if "tap" in kind else y["c.b"]
                    box("contact", x[f"{name}.l"], x[f"{name}.r"], bottom, bottom + rule("contact.size"))
                    self.stubs.append((net, x[f"{name}.l"], x[f"{name}.r"], bottom))

        # A twin's stub runs on up to the highest twin track, so that the stubs of both halves of a
        # pair cross the same tracks and run beside each other for the same length.
        def via_top(net):
            return y[f"track.{self.tracks.index(net)}.b"] + rule("metal1.local_via") + rule("local_via.size")

        twin_top = max((via_top(net) for net in self.twins if net in self.tracks), default=0)
        for net, left, right, bottom in self.stubs:
            if net not in self.tracks:
                box("local", left, right, bottom - 2 * rule("local.contact_end"), bottom + rule("contact.size") + 2 * rule("local.contact_end"))
                continue
            top = max(via_top(net), twin_top) if net in self.twins else via_top(net)
            box("local", left, right, bottom - rule("local.contact_end"), top)
            box("local_via", left, right, via_top(net) - rule("local_via.size"), via_top(net))

        # implants, wells and the poly cut band
        for layer, left, right in self.runs:
            bottom, top = ("implant.b", "implant.t") if layer != "high_vt" else ("high_vt.b", "high_vt.t")
            box(layer, x[left], x[right], y[bottom], y[top])
        if "nwell.l" in x:
            box("nwell", x["nwell.l"], x["nwell.r"], y["nwell.b"], y["nwell.t"])
        box("poly_cut", x["L"], x["R"], y["cut.b"], y["cut.t"])
        self.shapes = shapes

    def horizontal(self):
        graph = Graph()
        arc = graph.arc
        graph.equal("origin", "L")
        arc("L", "R", self.width)
        previous_stub = previous_pad = previous = None
        runs, high_vt, nwell_seen = [], [], False
        for k, (kind, keys, *names) in enumerate(self.islands):
            left, right = f"{k}.l", f"{k}.r"
            arc(left, right, rule("diffusion.width"))
            in_nwell = kind in ("p", "ntap")
            if previous is None:
                arc("L", left, rule("diffusion.space") // 2 + rule("implant.enclosure") + rule("implant.space") // 2)
            else:
                arc(previous, left, rule("diffusion.space"))
            if in_nwell and not nwell_seen:
                nwell_seen = True
                arc("nwell.l", left, rule("nwell.p_enclosure"))
                arc("L", "nwell.l", rule("nwell.space") // 2)
                if previous:
                    before = self.islands[k - 1][0]
                    arc(previous, "nwell.l", rule("nwell.ptap_space") if before == "ptap" else rule("nwell.n_space"))
            if in_nwell:
                arc(right, "nwell.r", rule("nwell.p_enclosure"))

            # implant runs: a change of implant type abuts at one boundary node
            implant = "n_implant" if kind in ("n", "ntap") else "p_implant"
            if runs and runs[-1][0] == implant:
                runs[-1][2] = f"imp.{k}"
            else:
                start = "L" if not runs else f"imp.{k - 1}"
                runs.append([implant, f"imp.start.{k}" if not runs else start, f"imp.{k}"])
                if len(runs) == 1:
                    arc("L", f"imp.start.{k}", rule("implant.space") // 2)
                    arc(f"imp.start.{k}", left, rule("implant.enclosure"))
                else:
                    arc(start, left, rule("implant.enclosure"))
            arc(right, f"imp.{k}", rule("implant.enclosure"))
            if kind == "p":
                if not high_vt:
                    high_vt.append(["high_vt", "hvt.l", "hvt.r"])
                    arc("hvt.l", left, rule("high_vt.enclosure"))
                    arc("L", "hvt.l", rule("high_vt.space") // 2)
                arc(right, "hvt.r", rule("high_vt.enclosure"))

            # contacts, gates and their poly pads
            end = rule("tap.contact") if "tap" in kind else rule("diffusion.contact_end")
            edge = left
            for j, net in enumerate(names):
                name = f"{k}.{j}"
                if j % 2:
                    gate_left, gate_right = f"{name}.g.l", f"{name}.g.r"
                    arc(edge, gate_left, rule("contact.gate_space") if edge != left else rule("diffusion.contact_end"))
                    length = size(keys[j // 2])[1]
                    arc(gate_left, gate_right, length)
                    arc(f"{name}.l", f"{name}.r", rule("contact.size"))
                    arc(f"{name}.l", gate_left, -(rule("contact.size") - length) // 2)
                    arc("L", f"{name}.pad.l", rule("poly.space") // 2)
                    arc(f"{name}.pad.l", f"{name}.l", rule("poly.contact"))
                    arc(f"{name}.r", f"{name}.pad.r", rule("poly.contact"))
                    arc(f"{name}.pad.l", gate_left, 0)
                    arc(gate_right, f"{name}.pad.r", 0)
                    if previous_pad:
                        arc(previous_pad, f"{name}.pad.l", rule("poly.space"))
                    previous_pad = f"{name}.pad.r"
                    if previous_stub:
                        arc(previous_stub, f"{name}.l", rule("local_via.space"))
                    previous_stub = f"{name}.r"
                    edge = gate_right
                elif self.contacted(net) or "tap" in kind:
                    arc(edge, f"{name}.l", end if edge == left else rule("contact.gate_space"))
                    arc(f"{name}.l", f"{name}.r", rule("contact.size"))
                    if previous_stub:
                        arc(previous_stub, f"{name}.l", rule("local_via.space"))
                    previous_stub = edge = f"{name}.r"
                else:
                    # an uncontacted node between two gates
                    arc(edge, f"{name}.s", rule("poly.space"))
                    edge = f"{name}.s"
                    if j == 0 or j == len(names) - 1:
                        raise ValueError(f"island {k} ends in an uncontacted node")
            arc(edge, right, end if edge != left else 0)
            previous = right

        arc(previous, "R", rule("diffusion.space") // 2 + rule("implant.enclosure") + rule("implant.space") // 2)
        arc(previous_pad, "R", rule("poly.space") // 2)
        arc(runs[-1][2], "R", rule("implant.space") // 2)
        if nwell_seen:
            arc("nwell.l", "nwell.r", rule("nwell.width"))
            if self.nwell_right:
                graph.equal("nwell.r", "R")
                graph.equal("hvt.r", "R")
            else:
                arc("nwell.r", "R", rule("nwell.space") // 2)
                arc("hvt.r", "R", rule("high_vt.space") // 2)
        self.runs = runs + high_vt
        return graph.solve()

    def vertical(self):
        graph = Graph()
        arc = graph.arc
        graph.equal("origin", "B")
        arc("B", "d.b", rule("diffusion.space") // 2)
        arc("B", "poly.b", rule("poly.space") // 2)
        arc("poly.b", "d.b", rule("poly.endcap"))
        arc("d.b", "d.t", self.height)
        arc("d.b", "tap.t", 2 * rule("tap.contact") + rule("contact.size"))
        arc("d.b", "c.b", rule("diffusion.contact_side"))
        arc("d.b", "tc.b", rule("tap.contact"))

        # poly contacts above every diffusion
        for top in ("d.t", "tap.t"):
            arc(top, "pad.b", rule("poly.diffusion_space"))
            arc(top, "pc.b", rule("poly_contact.diffusion_space"))
            arc(top, "cut.b", 0)
        arc("pad.b", "pc.b", rule("poly.contact_end"))
        arc("pc.b", "pc.t", rule("contact.size"))
        arc("pc.t", "pad.t", rule("poly.contact_end"))
        arc("cut.b", "pc.b", rule("poly_cut.contact"))
        arc("pc.t", "cut.t", rule("poly_cut.contact"))
        for contact in ("c.b", "tc.b"):
            arc(contact, "cut.b", rule("contact.size") + rule("poly_cut.diffusion_contact_space"))

        # wells and implants
        arc("B", "nwell.b", rule("nwell.space") // 2)
        arc("nwell.b", "d.b", rule("nwell.p_enclosure"))
        arc("nwell.b", "nwell.t", rule("nwell.width"))
        arc("B", "implant.b", rule("implant.space") // 2)
        arc("implant.b", "d.b", rule("implant.enclosure"))
        arc("implant.b", "implant.t", rule("implant.width"))
        arc("B", "high_vt.b", rule("high_vt.space") // 2)
        arc("high_vt.b", "d.b", rule("high_vt.enclosure"))
        for top in ("d.t", "tap.t"):
            arc(top, "nwell.t", rule("nwell.p_enclosure"))
            arc(top, "implant.t", rule("implant.enclosure"))
            arc(top, "high_vt.t", rule("high_vt.enclosure"))

        # channel of metal 1 tracks, the last one on the top edge
        below = "pad.t"
        for index, _ in enumerate(self.tracks):
            bottom, top = f"track.{index}.b", f"track.{index}.t"
            arc(below, bottom, rule("metal1.space") if below != "pad.t" else 0)
            arc(bottom, top, rule("metal1.width"))
            below = top
        # the top edge runs along the middle of the last track, so rows that meet there share it
        arc(below, "T", -rule("metal1.width") // 2)
        arc("nwell.t", "T", rule("nwell.space") // 2)
        return graph.solve()


class Row:
    """Leaves side by side across the column pitch; draws the metal 1 tracks and their vias."""

    def __init__(self, parts, tracks, nets, through, labels=None, dummy=False, twins=()):
        self.parts, self.tracks, self.nets, self.through = parts, tracks, nets, through
        self.labels, self.dummy, self.twins = labels or {}, dummy, twins
        self.height = max(size(keys if isinstance(keys, str) else keys[0])[0]
                          for islands, _ in parts for kind, keys, *_ in islands if keys)
        self.leaves = self.place([0] * len(parts))

    def place(self, widths):
        leaves = []
        for (islands, options), width in zip(self.parts, widths):
            width = max(width, options.get("width", 0))
            leaves.append(Leaf(islands, self.tracks, self.height, width, options.get("nwell_right", False),
                               options.get("nets"), options.get("pads", ()), self.twins))
        return leaves

    @property
    def natural(self):
        return sum(leaf.right for leaf in self.leaves)

    def fit(self, pitch):
        # the extra width is shared out in proportion, so every leaf follows the column
        natural, widths, used = self.natural, [], 0
        for leaf in self.leaves[:-1]:
            share = leaf.right * pitch // natural // 10 * 10
            widths.append(share)
            used += share
        widths.append(pitch - used)
        self.leaves = self.place(widths)
        self.pitch = pitch

    @property
    def vertical(self):
        return self.leaves[0].top

    def draw(self, shapes, texts, lanes, x0, y0, flip):
        """Shapes go in column coordinates; returns (net, y0, y1) of every track for the lanes."""
        height = self.vertical

        def put(layer, left, bottom, right, top, dx):
            if flip:
                bottom, top = height - top, height - bottom
            shapes.append((layer, x0 + dx + left, y0 + bottom, x0 + dx + right, y0 + top))

        stubs = {}
        dx = 0
        for leaf, (_, options) in zip(self.leaves, self.parts):
            for layer, left, bottom, right, top in leaf.shapes:
                if options.get("mirror"):
                    left, right = leaf.right - right, leaf.right - left
                put(layer, left, bottom, right, top, dx)
            for net, left, right, _ in leaf.stubs:
                if options.get("mirror"):
                    left, right = leaf.right - right, leaf.right - left
                stubs.setdefault(net, []).append((dx + left, dx + right))
            dx += leaf.right

        extents = {}
        for name in self.tracks:
            lane = lanes.get(self.nets.get(name, name))
            if name in self.through or self.dummy:
                extents[name] = (0, self.pitch)
                continue
            ends = [edge for span in stubs.get(name, []) for edge in span]
            if lane:
                ends += [lane[0] - rule("via1.enclosure_end") - rule("via1.size"),
                         lane[1] + rule("via1.enclosure_end") + rule("via1.size")]
            if ends:
                extents[name] = (max(min(ends) - 100, rule("metal1.space") // 2),
                                 min(max(ends) + 100, self.pitch - rule("metal1.space") // 2))

        # twin nets of a matched pair share one extent, so each runs beside the same length of its neighbours
        for first, second in self.twins:
            both = extents[first] + extents[second]
            extents[first] = extents[second] = (min(both), max(both))

        y = self.leaves[0].y
        found = []
        for index, name in enumerate(self.tracks):
            if name not in extents:
                continue
            net = self.nets.get(name, name)
            bottom, top = y[f"track.{index}.b"], y[f"track.{index}.t"]
            lane = lanes.get(net)
            left, right = extents[name]
            put("metal1", left, bottom, right, top, 0)
            if lane:
                middle = (lane[0] + lane[1]) // 2
                half = rule("via1.size") // 2
                put("via1", middle - half, bottom + rule("via1.enclosure"), middle + half,
                    bottom + rule("via1.enclosure") + rule("via1.size"), 0)
            ybot, ytop = (height - top, height - bottom) if flip else (bottom, top)
            found.append((net, y0 + ybot, y0 + ytop))
            label = self.labels.get(name)
            if label:
                texts.append(("metal1_label", label, x0 + (left + right) // 2, y0 + (ybot + ytop) // 2))
        return found


# The storage nodes' tracks run across the whole cell, so VDD lies between them and the
# wordlines keep to the far side of the channel: a wordline edge must not kick a stored value.
CELL_TRACKS = ["q", "VDD", "qb", "WBL", "WBLB", "RBL", "RWL", "WWL", "VSS"]


def cell_row(row, dummy=False):
    parts = [(cell_half(), {"nets": {"BL": "WBL", "IN": "qb", "OUT": "q"}, "nwell_right": True}),
             (cell_half(), {"nets": {"BL": "WBLB", "IN": "q", "OUT": "qb"}, "nwell_right": True, "mirror": True}),
             (read_stack(), {"pads": ["stack"]})]
    if dummy:
        # Every terminal and the well go to VSS, so LVS drops the dummy as shorted. The stubs land
        # on the first track, tied to VSS, so the shared VSS track has the contacts of a real row.
        nets = {name: "VSS" for name in CELL_TRACKS}
        tied = {name: "q" for name in ("BL", "IN", "OUT", "VDD", "WWL", "RWL", "RBL", "qb", "stack")}
        parts = [(islands, {**options, "nets": {**options.get("nets", {}), **tied}}) for islands, options in parts]
        return Row(parts, CELL_TRACKS, nets, through=set(), dummy=True)
    return Row(parts, CELL_TRACKS, {"WWL": f"WWL{row}", "RWL": f"RWL{row}"}, through={"WWL", "RWL", "VDD", "VSS"},
               labels={"WWL": f"WWL{row}", "RWL": f"RWL{row}"})


# The latch rows stack each pair's tracks mirrored about SAE, between two quiet tracks, so both
# halves of a pair see the same neighbours. The input row keeps RBL, VREF and the tail outside a
# VSS shield on either side of dia, SAE and dib: no single track sits equally far from both drains.
# VREF, decoupled by 2 pF, runs between the tail and the floating RBL, which the tail's fall would kick.
SHIELDS = {"shield.lower": "VSS", "shield.upper": "VSS"}


def periphery_rows():
    """Bottom to top: latch output, regeneration and input tiers, write driver, precharge."""
    controls = {"VDD", "VSS", "SAE", "VREF", "WEN", "PREB"}
    shielded = controls | set(SHIELDS)
    return [
        Row([(latch_output(), {})], ["Q", "outa", "outb", "qn", "VDD", "VSS"], {}, controls, {"Q": "Q"},
            twins=[("outa", "outb"), ("Q", "qn")]),
        Row([(latch_regeneration(), {})], ["shield.lower", "outa", "dia", "SAE", "dib", "outb", "VDD", "VSS"],
            SHIELDS, shielded, twins=[("outa", "outb"), ("dia", "dib")]),
        Row([(latch_input(), {})],
            ["shield.lower", "dia", "SAE", "dib", "shield.upper", "tail", "VREF", "RBL", "VDD", "VSS"],
            SHIELDS, shielded, {"VREF": "VREF", "SAE": "SAE"}, twins=[("dia", "dib")]),
        Row([(write_driver(), {})], ["WBL", "WBLB", "db", "D", "WEN", "VDD", "VSS"], {}, controls,
            {"D": "D", "WEN": "WEN"}),
        Row([(precharge(), {})], ["RBL", "PREB", "VDD", "VSS"], {}, controls, {"PREB": "PREB"}),
    ]


# Metal 2 lanes, a group from each edge. The latch's lanes are mirrored about SAE. The RBL lane sits
# near the read stacks between its column's own VSS and VDD lanes, at a wider space than the rule,
# because its load sets the read time.
LEFT_LANES = ["WBL", "outa", "dia", "SAE", "dib", "outb"]
RIGHT_LANES = ["VDD", "RBL", "VSS", "WBLB"]
RBL_SPACE = 8 * rule("metal2.space")


class Column:
    def __init__(self, dummies=True, pitch=0):
        self.rows = self.periphery()
        self.first_cell = len(self.rows)
        cells = [self.cell(row) for row in range(ROWS)]
        if dummies:
            cells = [self.cell(None, dummy=True)] + cells + [self.cell(None, dummy=True)]
        self.rows += cells

        # each group is a graph from its own edge; the right one counts leftwards
        groups = []
        for names in (LEFT_LANES, RIGHT_LANES):
            graph = Graph()
            previous = "origin"
            for lane in names:
                space = rule("metal2.space") if previous != "origin" else rule("metal2.space") // 2 + rule("metal1.space")
                if "RBL" in (lane, previous.split(".")[0]):
                    space = RBL_SPACE
                graph.arc(previous, f"{lane}.near", space)
                graph.arc(f"{lane}.near", f"{lane}.far", rule("metal2.width"))
                previous = f"{lane}.far"
            graph.arc(previous, "end", rule("metal2.space"))
            groups.append(graph.solve())
        left, right = groups

        # the pitch is inherited by every row, so the widest leaf row widens the cells too
        self.pitch = -(-max([row.natural for row in self.rows] + [left["end"] + right["end"], pitch]) // 10) * 10
        for row in self.rows:
            row.fit(self.pitch)
        self.lanes = {lane: (left[f"{lane}.near"], left[f"{lane}.far"]) for lane in LEFT_LANES}
        self.lanes.update({lane: (self.pitch - right[f"{lane}.far"], self.pitch - right[f"{lane}.near"]) for lane in RIGHT_LANES})

    def periphery(self):
        return periphery_rows()

    def cell(self, row, dummy=False):
        return cell_row(row, dummy)

    def draw(self, x0=0, rename=None):
        rename = rename or {}
        shapes, texts, tracks = [], [], []
        y0 = 0
        for index, row in enumerate(self.rows):
            cell_index = index - self.first_cell
            flip = cell_index >= 0 and cell_index % 2 == 1
            tracks += row.draw(shapes, texts, self.lanes, x0, y0, flip)
            y0 += row.vertical
        self.height = y0

        # each lane runs between the first and the last track it meets
        for net, (left, right) in self.lanes.items():
            spans = [(bottom, top) for name, bottom, top in tracks if name == net]
            if spans:
                bottom = min(b for b, _ in spans) - rule("via1.enclosure_end")
                top = max(t for _, t in spans) + rule("via1.enclosure_end")
                shapes.append(("metal2", x0 + left, bottom, x0 + right, top))
                if net in ("VDD", "VSS"):
                    texts.append(("metal2_label", net, x0 + (left + right) // 2, (bottom + top) // 2))
        texts = [(layer, rename.get(text, text), x, y) for layer, text, x, y in texts]
        return shapes, texts


# Replica column: the data column's rows with the storage halves left out. Each read stack keeps
# its place and its RBL track, its driver gate goes to VDD in even rows (a read of 0) and to VSS in
# odd rows, and a substrate tap stands where the halves were.
REPLICA_MIM_NM = 3670
REPLICA_UNUSED_LANES = ("WBL", "WBLB")


def replica_row(row, widths, dummy=False):
    tie = "VDD" if row is not None and row % 2 == 0 else "VSS"
    parts = [([["ptap", None, "VSS"]], {"width": widths[0], "mirror": True}),
             (replica_stack(tie), {"pads": ["stack"], "width": widths[1]})]
    if dummy:
        # tied to VSS as the data column's dummies are
        nets = {name: "VSS" for name in CELL_TRACKS}
        tied = {name: "q" for name in ("RWL", "RBL", "stack")}
        parts = [(islands, {**options, "nets": {**options.get("nets", {}), **tied}}) for islands, options in parts]
        return Row(parts, CELL_TRACKS, nets, through=set(), dummy=True)
    return Row(parts, CELL_TRACKS, {"RWL": f"RWL{row}"}, through={"RWL", "VDD", "VSS"}, labels={"RWL": f"RWL{row}"})


class Blank:
    """A row's height with nothing drawn in it."""

    def __init__(self, row):
        self.row = row
        self.natural = 0

    def fit(self, pitch):
        self.row.fit(pitch)

    @property
    def vertical(self):
        return self.row.vertical

    def draw(self, shapes, texts, lanes, x0, y0, flip):
        return []


class ReplicaColumn(Column):
    """The replica on the data column's pitch and row heights, so its wordlines and rows line up."""

    def __init__(self, dummies=True, mim=REPLICA_MIM_NM):
        data = Column(dummies)
        halves = data.rows[data.first_cell].leaves
        self.widths = (sum(leaf.right for leaf in halves[:-1]), halves[-1].right)
        self.mim = mim
        super().__init__(dummies, pitch=data.pitch)
        for lane in REPLICA_UNUSED_LANES:
            self.lanes.pop(lane, None)

    def periphery(self):
        # the write driver's row stays as a blank of its height and carries the MIM
        return [Blank(row) if "WEN" in row.tracks else row for row in periphery_rows()]

    def cell(self, row, dummy=False):
        return replica_row(row, self.widths, dummy)

    def draw(self, x0=0, rename=None):
        shapes, texts = super().draw(x0, {"Q": "REP_Q", **(rename or {})})
        y0 = 0
        for row in self.rows:
            if isinstance(row, Blank):
                shapes += self.load(x0, y0, row.vertical)
            y0 += row.vertical
        return shapes, texts

    def load(self, x0, y0, height):
        """The MIM on RBL over the blank row: bottom plate to the VSS lane, top plate to the RBL lane."""
        shapes = []

        def box(layer, left, bottom, right, top):
            shapes.append((layer, x0 + left, bottom, x0 + right, top))

        def via(layer, x, y, size):
            box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

        side, middle = self.mim, y0 + height // 2
        vss = sum(self.lanes["VSS"]) // 2
        rbl = sum(self.lanes["RBL"]) // 2
        cut2, cut3 = rule("via2.size"), rule("via3.size")

        # top plate, its right edge kept off the VSS lane's via2
        right = vss - cut2 // 2 - rule("capm.via2")
        left, bottom = right - side, middle - side // 2
        if left < rule("capm.metal3") or side < rule("capm.width"):
            raise ValueError(f"a MIM of {side} nm does not fit the pitch or the width rule")
        box("capm", left, bottom, right, bottom + side)
        enclosure = rule("capm.metal3")
        plate_right = vss + cut2 // 2 + rule("metal3.via2")
        box("metal3", left - enclosure, bottom - enclosure, max(right + enclosure, plate_right), bottom + side + enclosure)
        via("via2", vss, middle, cut2)
        box("metal2", vss - cut2 // 2 - rule("via2.enclosure"), middle - cut2 // 2 - rule("via2.enclosure_end"),
            vss + cut2 // 2 + rule("via2.enclosure"), middle + cut2 // 2 + rule("via2.enclosure_end"))

        # a column of via3 along the top plate's right edge
        column = right - rule("capm.via3") - cut3 // 2
        count = (side - 2 * rule("capm.via3") + rule("via3.space")) // (cut3 + rule("via3.space"))
        first = middle - (count - 1) * (cut3 + rule("via3.space")) // 2
        for index in range(count):
            via("via3", column, first + index * (cut3 + rule("via3.space")), cut3)

        # RBL pad: via3 above via2 on one metal 3 island, kept clear of the bottom plate
        island = rbl - cut3 // 2 - rule("metal3.via3")
        if island - right < rule("capm.other_metal3"):
            raise ValueError("RBL's metal 3 pad is too close to the MIM")
        lift = cut2 // 2 + cut3 // 2 + rule("via3.space")
        box("metal3", island, middle - cut2 // 2 - rule("metal3.via3"), rbl + cut3 // 2 + rule("metal3.via3"),
            middle + lift + cut3 // 2 + rule("metal3.via3"))
        via("via2", rbl, middle, cut2)
        box("metal2", rbl - cut2 // 2 - rule("via2.enclosure"), middle - cut2 // 2 - rule("via2.enclosure_end"),
            rbl + cut2 // 2 + rule("via2.enclosure"), middle + cut2 // 2 + rule("via2.enclosure_end"))
        via("via3", rbl, middle + lift, cut3)

        # metal 4 over the top plate's vias and across to the pad
        reach = rule("metal4.via3")
        box("metal4", left, bottom, right, bottom + side)
        box("metal4", column - cut3 // 2 - reach, middle + lift - cut3 // 2 - reach,
            rbl + cut3 // 2 + reach, middle + lift + cut3 // 2 + reach)
        return shapes


def write(path, name, columns, dummies, kind=Column):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    column = kind(dummies)
    index = {alias: layout.layer(*LAYERS[alias]) for alias in LAYERS}
    for count in range(columns):
        rename = {"D": f"D{count}", "Q": f"Q{count}"} if columns > 1 else {}
        shapes, texts = column.draw(count * column.pitch, rename)
        for layer, x0, y0, x1, y1 in shapes:
            top.shapes(index[layer]).insert(db.Box(x0, y0, x1, y1))
        for layer, text, x, y in texts:
            if count and text[0] not in "DQ":
                continue
            top.shapes(index[layer]).insert(db.Text(text, db.Trans(x, y)))
    # merge each layer so abutting pieces form one polygon
    for alias, layer in index.items():
        if alias.endswith("label"):
            continue
        region = db.Region(top.shapes(layer))
        region.merge()
        top.shapes(layer).clear()
        top.shapes(layer).insert(region)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return column


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--no-dummies", action="store_true")
    args = parser.parse_args()
    column = write(Path(args.out) / "canter_column.gds", "canter_column", 1, not args.no_dummies)
    write(Path(args.out) / "canter_column3.gds", "canter_column3", 3, not args.no_dummies)
    replica = write(Path(args.out) / "canter_replica_column.gds", "canter_replica_column", 1, not args.no_dummies, ReplicaColumn)
    print(f"canter_column: pitch {column.pitch / NM:.2f} um, height {column.height / NM:.2f} um")
    print(f"canter_replica_column: pitch {replica.pitch / NM:.2f} um, height {replica.height / NM:.2f} um")


if __name__ == "__main__":
    main()
