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
    "local_via.size": 170, "local_via.space": 190, "metal1.local_via": 45, "metal1.local_via_end": 60,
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
def precharge():
    return [["ptap", None, "VSS"], ["ntap", None, "VDD"], ["p", "precharge", "RBL", "PREB", "VDD"]]


def write_driver():
    """The pull-down stacks and the data inverter's nfet, then the pfets."""
    return ([["n", ("write.enable", "write.data", "write.data", "write.enable"),
              "WBL", "WEN", "nbl", "db", "VSS", "D", "nblb", "WEN", "WBLB"],
             ["n", "write.inverter_n", "db", "D", "VSS"], ["ptap", None, "VSS"]],
            [["ntap", None, "VDD"], ["p", "write.inverter_p", "db", "D", "VDD"],
             ["p", "write.pull_up", "WBL", "WBLB", "VDD", "WBL", "WBLB"]])


def dummy(kind, key):
    supply = "VSS" if kind == "n" else "VDD"
    return [kind, key, supply, supply, supply]


def latch_input():
    # input pair in one orientation, dummies at both ends. dia's right neighbour is the second
    # device's tail diffusion, so the right dummy holds tail on both sides (gate off), and dib
    # sees tail beside it as dia does.
    return [dummy("n", "latch.input"), ["n", "latch.input", "tail", "RBL", "dia"],
            ["n", "latch.input", "tail", "VREF", "dib"], ["n", "latch.input", "tail", "VSS", "tail"]]


def latch_tail():
    return [["n", "latch.tail", "VSS", "SAE", "tail"], ["ptap", None, "VSS"]]


def latch_reset():
    return [["ntap", None, "VDD"], ["p", "latch.reset", "outa", "SAE", "VDD", "SAE", "outb"],
            ["p", "latch.reset", "dia", "SAE", "VDD", "SAE", "dib"]]


def latch_regeneration():
    # cross-coupled pairs in one orientation, dummies at both ends, nfets and pfets in rows of their own
    return ([dummy("n", "latch.cross_n"), ["n", "latch.cross_n", "dia", "outb", "outa"],
             ["n", "latch.cross_n", "dib", "outa", "outb"], dummy("n", "latch.cross_n")],
            [dummy("p", "latch.cross_p"), ["p", "latch.cross_p", "VDD", "outb", "outa"],
             ["p", "latch.cross_p", "VDD", "outa", "outb"], dummy("p", "latch.cross_p")])


def latch_output_n():
    return [["n", "latch.set_n", "Q", "qn", "ns1", "outa", "VSS", "outb", "nr1", "Q", "qn"], ["ptap", None, "VSS"]]


def latch_output_p():
    return [["ntap", None, "VDD"], ["p", "latch.set_p", "VDD", "outa", "Q", "qn", "VDD", "outb", "qn", "Q", "VDD"]]


class Leaf:
    """One leaf: its islands, the tracks and diffusion height inherited from its row, and its width from the column."""

    def __init__(self, islands, tracks, height, width=0, full=False, nets=None, twins=()):
        nets = nets or {}
        self.twins = {net for pair in twins for net in pair}
        self.islands = []
        for kind, keys, *names in islands:
            # one size key a gate; the gates of one island must share its width
            keys = keys if isinstance(keys, tuple) else (keys,) * (len(names) // 2)
            if len({size(key)[0] for key in keys if key}) > 1:
                raise ValueError(f"island {names} mixes widths: split it")
            self.islands.append([kind, keys] + [nets.get(net, net) for net in names])
        self.tracks, self.height, self.width = tracks, height, width
        self.full = full
        self.build()

    def contacted(self, net):
        return net in self.tracks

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
                arc("L", left, self.margin())
            else:
                arc(previous, left, rule("diffusion.space"))
            if in_nwell and not nwell_seen:
                nwell_seen = True
                arc("nwell.l", left, rule("nwell.p_enclosure"))
                if self.full and k == 0:
                    graph.equal("L", "nwell.l")
                else:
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
                if len(runs) == 1 and self.full:
                    graph.equal("L", f"imp.start.{k}")
                    arc(f"imp.start.{k}", left, rule("implant.enclosure"))
                elif len(runs) == 1:
                    arc("L", f"imp.start.{k}", rule("implant.space") // 2)
                    arc(f"imp.start.{k}", left, rule("implant.enclosure"))
                else:
                    arc(start, left, rule("implant.enclosure"))
            arc(right, f"imp.{k}", rule("implant.enclosure"))
            if kind == "p":
                if not high_vt:
                    high_vt.append(["high_vt", "hvt.l", "hvt.r"])
                    arc("hvt.l", left, rule("high_vt.enclosure"))
                    if self.full:
                        graph.equal("L", "hvt.l")
                    else:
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

        arc(previous, "R", self.margin())
        arc(previous_pad, "R", rule("poly.space") // 2)
        if self.full:
            graph.equal(runs[-1][2], "R")
        else:
            arc(runs[-1][2], "R", rule("implant.space") // 2)
        if nwell_seen:
            arc("nwell.l", "nwell.r", rule("nwell.width"))
            if self.full:
                graph.equal("nwell.r", "R")
                graph.equal("hvt.r", "R")
            else:
                arc("nwell.r", "R", rule("nwell.space") // 2)
                arc("hvt.r", "R", rule("high_vt.space") // 2)
        self.runs = runs + high_vt
        return graph.solve()

    def margin(self):
        # A full row takes its implants and well to both edges, where the next column's row of the
        # same kind meets them, so only the diffusion's half space is left at each end.
        if self.full:
            if {kind in ("p", "ntap") for kind, *_ in self.islands} == {True, False}:
                raise ValueError("a full row holds either n devices and substrate taps or p devices and well taps")
            return rule("diffusion.space") // 2
        return rule("diffusion.space") // 2 + rule("implant.enclosure") + rule("implant.space") // 2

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

    def __init__(self, parts, tracks, nets, through, labels=None, twins=(), joined_well=False):
        self.parts, self.tracks, self.nets, self.through = parts, tracks, nets, through
        self.joined_well = joined_well
        self.labels, self.twins = labels or {}, twins
        self.height = max(size(keys if isinstance(keys, str) else keys[0])[0]
                          for islands, _ in parts for kind, keys, *_ in islands if keys)
        self.leaves = self.place([0] * len(parts))

    def place(self, widths):
        leaves = []
        for (islands, options), width in zip(self.parts, widths):
            width = max(width, options.get("width", 0))
            leaves.append(Leaf(islands, self.tracks, self.height, width, options.get("full", False),
                               options.get("nets"), self.twins))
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
            if name in self.through:
                extents[name] = (0, self.pitch)
                continue
            ends = [edge for span in stubs.get(name, []) for edge in span]
            for lane in lanes.get(self.nets.get(name, name), []):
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
            left, right = extents[name]
            put("metal1", left, bottom, right, top, 0)
            for lane in lanes.get(net, []):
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


class BitCell:
    """The 8T cell drawn by hand at its own width: five vertical strips of diffusion, the storage
    pfets in a well that runs down the whole array, and contacts shared with the mirrored rows.

    Left to right: the read stack (E), the true half's access and pull-down (A), the two pull-ups
    (B, C) in the well, and the complement half's pull-down and access (D). The true inverter's
    gate crosses E, A and B at y = gate_true and the complement's crosses C and D lower down, so
    both can reach the other side's drains through poly contacts in the gap between B and C.
    """

    def __init__(self, stack="stack.read", frame=None):
        contact, gate = rule("contact.size"), size("cell.access")[1]
        half = contact // 2
        pad_x, pad_y = contact + 2 * rule("poly.contact_end"), contact + 2 * rule("poly.contact")
        self.contact, self.gate, self.pad_x, self.pad_y = contact, gate, pad_x, pad_y
        reach = rule("poly_contact.diffusion_space")
        endcap, width, stack_width = rule("poly.endcap"), size("cell.access")[0], size(stack)[0]
        well_gap = rule("nwell.n_space") + rule("nwell.p_enclosure")

        # strips and poly contacts, left to right
        x = {"rwl": rule("poly.space") // 2 + rule("poly.contact_end")}
        x["E"] = x["rwl"] + contact + reach
        x["A"] = x["E"] + stack_width + 2 * endcap + rule("poly.space")
        x["well"] = x["A"] + width + rule("nwell.n_space")
        x["B"] = x["well"] + rule("nwell.p_enclosure")
        x["q"] = x["B"] + width + reach
        x["qb"] = x["q"] + contact + rule("local.space")
        x["C"] = x["qb"] + contact + reach
        x["well.r"] = x["C"] + width + rule("nwell.p_enclosure")
        x["D"] = x["C"] + width + well_gap
        x["wwl"] = x["D"] + width + reach
        self.width = x["wwl"] + contact + rule("poly.contact_end") + rule("poly.space") // 2
        self.x, self.stack_width, self.strip = x, stack_width, width

        # rows of gates and contacts; the boundary contacts sit on y = 0 and y = height
        y = {"word": max(half + rule("contact.gate_space") + gate // 2, rule("poly.space") // 2 + pad_y // 2)}
        y["q"] = y["word"] + gate // 2 + rule("poly.diffusion_space") + rule("diffusion.contact_end") + half
        y["gate.c"] = y["q"] + half + rule("contact.gate_space") + gate // 2
        y["gate.t"] = y["gate.c"] + pad_y + rule("poly.space")
        self.height = max(y["gate.t"] + gate // 2 + rule("contact.gate_space") + half,
                          y["gate.t"] + pad_y // 2 + rule("poly.space") // 2)
        self.y = y

        # metal 1: via pads on both boundaries, then the two wordlines between them
        self.pad_half = rule("via1.size") // 2 + rule("via1.enclosure_end")
        track = rule("metal1.width")
        self.tracks = {"WWL": self.pad_half + rule("metal1.space")}
        self.tracks["RWL"] = self.tracks["WWL"] + track + rule("metal1.space")
        if self.tracks["RWL"] + track + rule("metal1.space") > self.height - self.pad_half:
            raise ValueError("the wordline tracks do not fit the cell's height")

        # metal 2 lanes; the RBL sits over the read stack between VSS and VDD at a widened space
        lane = rule("metal2.width")
        centre = {"E": x["E"] + stack_width // 2, "A": x["A"] + width // 2, "D": x["D"] + width // 2}
        self.centre = centre
        edge = rule("metal2.space") // 2
        rbl = (centre["E"] - lane // 2, centre["E"] + lane // 2)
        vdd = (rbl[1] + RBL_SPACE, rbl[1] + RBL_SPACE + lane)
        wbl = max(vdd[1] + rule("metal2.space"), centre["A"] - lane // 2)
        self.lanes = [("VSS", edge, edge + lane), ("RBL", *rbl), ("VDD", *vdd), ("WBL", wbl, wbl + lane),
                      ("WBLB", centre["D"] - lane // 2, centre["D"] + lane // 2),
                      ("VSS", self.width - edge - lane, self.width - edge)]
        if rbl[0] - edge - lane < RBL_SPACE or self.lanes[5][1] - self.lanes[4][2] < RBL_SPACE:
            raise ValueError("the RBL space or the edge lanes do not fit")

        # a replica stack takes the data cell's width and lanes, whatever its own size
        if frame:
            self.width, self.lanes = frame.width, frame.lanes

    def lane(self, net, which=0):
        return [(left, right) for name, left, right in self.lanes if name == net][which]

    def shapes(self, kind="data"):
        """Shapes in the cell's own frame; kind is data, or replica_vdd / replica_vss for a tied read stack."""
        x, y, contact, gate = self.x, self.y, self.contact, self.gate
        half, H, W = contact // 2, self.height, self.width
        out = []

        def box(layer, x0, y0, x1, y1):
            out.append((layer, x0, y0, x1, y1))

        def licon(cx, cy):
            box("contact", cx - half, cy - half, cx + half, cy + half)

        def diffusion_contact(cx, cy):
            licon(cx, cy)
            box("local", cx - half, cy - half - rule("local.contact_end"), cx + half, cy + half + rule("local.contact_end"))

        def mcon(cx, cy):
            box("local_via", cx - half, cy - half, cx + half, cy + half)

        def pad(cx, cy):
            # poly pad, its contact and the local interconnect over it
            box("poly", cx - self.pad_x // 2, cy - self.pad_y // 2, cx + self.pad_x // 2, cy + self.pad_y // 2)
            licon(cx, cy)

        def via_pad(cx, cy, contact_x=None):
            # metal 1 from a local via at contact_x to a via1 at cx, on a boundary
            contact_x = cx if contact_x is None else contact_x
            left = min(cx - rule("metal1.width") // 2, contact_x - half - rule("metal1.local_via_end"))
            right = max(cx + rule("metal1.width") // 2, contact_x + half + rule("metal1.local_via_end"))
            box("metal1", left, cy - self.pad_half, right, cy + self.pad_half)
            mcon(contact_x, cy)
            box("via1", cx - rule("via1.size") // 2, cy - rule("via1.size") // 2, cx + rule("via1.size") // 2, cy + rule("via1.size") // 2)

        def middle(lane):
            return (lane[0] + lane[1]) // 2

        gate_low, gate_high = y["gate.c"], y["gate.t"]
        word, endcap = y["word"], rule("poly.endcap")
        end = half + rule("diffusion.contact_end")
        rwl = x["rwl"] + half
        e, stack = x["E"], self.stack_width
        # the stack's boundary contacts keep to the left end of a wide stack, under the RBL lane
        e_contact = min(self.centre["E"], e + rule("diffusion.contact_side") + half) if stack > self.strip else self.centre["E"]

        # read stack, its wordline and its contacts
        box("diffusion", e, -end, e + stack, H + end)
        box("poly", x["rwl"] - rule("poly.contact_end"), word - gate // 2, e + stack + endcap, word + gate // 2)
        pad(rwl, word)
        rwl_track = self.tracks["RWL"] + rule("metal1.width") // 2
        # local interconnect over a poly contact reaches 0.08 um past two opposite sides
        box("local", rwl - half - rule("local.contact_end"), word - half, rwl + half + rule("local.contact_end"), word + half)
        box("local", rwl - half, word - half, rwl + half, rwl_track + half)
        mcon(rwl, rwl_track)
        box("poly_cut", 0, 0, x["rwl"] + contact + rule("poly_cut.contact"), word + half + rule("poly_cut.contact"))
        for cy in (0, H):
            diffusion_contact(e_contact, cy)
        via_pad(middle(self.lane("RBL")), 0, e_contact)

        # VSS along the top boundary in local interconnect, to the left VSS lane
        vss = middle(self.lane("VSS"))
        reach = e_contact + half if kind != "data" else self.centre["A"] + half
        box("local", vss - half, H - half - rule("local.contact_end"), reach, H + half + rule("local.contact_end"))
        # the contact keeps the pad's metal 1 half a space inside the column's edge
        via_pad(vss, H, max(vss, self.lane("VSS")[0] + rule("metal1.local_via_end") + half))
        box("metal1", 0, self.tracks["RWL"], W, self.tracks["RWL"] + rule("metal1.width"))

        if kind != "data":
            # the driver's gate is tied through a pad right of the stack
            tie = e + stack + rule("poly_contact.diffusion_space") + half
            box("poly", e - endcap, gate_high - gate // 2, tie, gate_high + gate // 2)
            pad(tie, gate_high)
            box("poly_cut", tie - half - rule("poly_cut.contact"), gate_high - half - rule("poly_cut.contact"),
                tie + half + rule("poly_cut.contact"), H)
            if kind == "replica_vss":
                box("local", e_contact - half, gate_high - half, tie + half + rule("local.contact_end"), gate_high + half)
                box("local", e_contact - half, gate_high - half, e_contact + half, H)
            else:
                box("local", tie - half - rule("local.contact_end"), gate_high - half, tie + half + rule("local.contact_end"),
                    gate_high + half)
                vdd = middle(self.lane("VDD"))
                left = min(vdd - rule("via1.size") // 2 - rule("via1.enclosure_end"), tie - half - rule("metal1.local_via_end"))
                right = max(vdd + rule("via1.size") // 2 + rule("via1.enclosure_end"), tie + half + rule("metal1.local_via_end"))
                box("metal1", left, gate_high - rule("via1.size") // 2 - rule("via1.enclosure"), right,
                    gate_high + rule("via1.size") // 2 + rule("via1.enclosure"))
                mcon(tie, gate_high)
                box("via1", vdd - rule("via1.size") // 2, gate_high - rule("via1.size") // 2,
                    vdd + rule("via1.size") // 2, gate_high + rule("via1.size") // 2)
            box("n_implant", 0, 0, W, H)
            return out

        a, b, c, d = x["A"], x["B"], x["C"], x["D"]
        strip = self.strip
        ca, cb, cc, cd = a + strip // 2, b + strip // 2, c + strip // 2, d + strip // 2
        bottom = y["q"] - end

        # diffusion: the n strips run across both boundaries, the pull-ups from the storage contact up
        box("diffusion", a, -end, a + strip, H + end)
        box("diffusion", d, -end, d + strip, H + end)
        box("diffusion", b, bottom, b + strip, H + end)
        box("diffusion", c, bottom, c + strip, H + end)
        for cx in (ca, cd):
            diffusion_contact(cx, 0)
        for cx in (ca, cb, cc, cd):
            diffusion_contact(cx, y["q"])
        for cx in (ca, cb, cc, cd):
            diffusion_contact(cx, H)

        # write wordline poly under the pull-ups, its pad at the right edge
        wwl = x["wwl"] + half
        box("poly", a - endcap, word - gate // 2, wwl + half + rule("poly.contact_end"), word + gate // 2)
        pad(wwl, word)
        wwl_track = self.tracks["WWL"] + rule("metal1.width") // 2
        box("local", wwl - half - rule("local.contact_end"), word - half, wwl + half + rule("local.contact_end"), word + half)
        box("local", wwl - half, word - half, wwl + half, wwl_track + half)
        mcon(wwl, wwl_track)
        box("poly_cut", x["wwl"] - rule("poly_cut.contact"), 0, W, word + half + rule("poly_cut.contact"))
        box("metal1", 0, self.tracks["WWL"], W, self.tracks["WWL"] + rule("metal1.width"))

        # the true inverter's gate over E, A and B, and the complement's over C and D
        q, qb = x["q"] + half, x["qb"] + half
        box("poly", e - endcap, gate_high - gate // 2, qb + self.pad_x // 2, gate_high + gate // 2)
        pad(qb, gate_high)
        box("poly", q - self.pad_x // 2, gate_low - gate // 2, d + strip + endcap, gate_low + gate // 2)
        pad(q, gate_low)
        box("poly_cut", q - half - rule("poly_cut.contact"), gate_low - half - rule("poly_cut.contact"),
            qb + half + rule("poly_cut.contact"), H)

        # storage nodes in local interconnect, each to the other inverter's gate pad
        box("local", ca - half, y["q"] - half, q + half, y["q"] + half)
        box("local", q - half, y["q"] - half, q + half, gate_low + half + rule("local.contact_end"))
        box("local", qb - half, y["q"] - half, cd + half, y["q"] + half)
        box("local", qb - half, y["q"] - half, qb + half, gate_high + half)
        box("local", qb - half - rule("local.contact_end"), gate_high - half, qb + half + rule("local.contact_end"), gate_high + half)

        # bitlines on the bottom boundary, supplies on the top
        via_pad(middle(self.lane("WBL")), 0, ca)
        via_pad(middle(self.lane("WBLB")), 0, cd)
        vdd = middle(self.lane("VDD"))
        box("metal1", vdd - rule("metal1.width") // 2, H - self.pad_half, cc + half + rule("metal1.local_via_end"), H + self.pad_half)
        for cx in (cb, cc):
            mcon(cx, H)
        box("via1", vdd - rule("via1.size") // 2, H - rule("via1.size") // 2, vdd + rule("via1.size") // 2, H + rule("via1.size") // 2)
        via_pad(middle(self.lane("VSS", 1)), H, cd)

        # implants and the well
        box("n_implant", 0, 0, x["well"], H)
        box("n_implant", x["well.r"], 0, W, H)
        box("p_implant", x["well"], 0, x["well.r"], H)
        box("nwell", x["well"], 0, x["well.r"], H)
        box("high_vt", x["well"], 0, x["well.r"], H)
        return out


def transform(shapes, x0, y0, height, flip):
    for layer, left, bottom, right, top in shapes:
        if flip:
            bottom, top = height - top, height - bottom
        yield layer, x0 + left, y0 + bottom, x0 + right, y0 + top


class CellRow:
    """One row of the array: a bit cell, or a replica read stack tied by the row's parity."""

    def __init__(self, cell, row, kind="data"):
        self.cell, self.row, self.kind = cell, row, kind
        self.natural, self.vertical = cell.width, cell.height

    def fit(self, pitch):
        if pitch != self.cell.width:
            raise ValueError("the column's pitch is the cell's own width")

    def draw(self, shapes, texts, lanes, x0, y0, flip):
        cell = self.cell
        shapes += transform(cell.shapes(self.kind), x0, y0, cell.height, flip)
        words = ["RWL"] if self.kind != "data" else ["WWL", "RWL"]
        for word in words:
            middle = cell.tracks[word] + rule("metal1.width") // 2
            texts.append(("metal1_label", f"{word}{self.row}", x0 + cell.width // 2,
                          y0 + (cell.height - middle if flip else middle)))
        nets = {"VSS", "RBL", "VDD"} | ({"WBL", "WBLB"} if self.kind == "data" else set())
        return [(net, y0 - cell.pad_half, y0 + cell.height + cell.pad_half) for net in nets]


class TapRow:
    """Substrate and well taps at each end of the array. The array side faces the cells' bitline
    boundary, whose diffusion reaches half a contact past it, so the taps keep a diffusion space
    from there; the far side keeps the well half a well space from the periphery's wells."""

    def __init__(self, cell, nets, dummy=True):
        self.cell, self.nets, self.dummy = cell, nets, dummy
        contact, half = rule("contact.size"), rule("contact.size") // 2
        overhang = half + rule("diffusion.contact_end")
        tap_half = half + rule("tap.contact")
        self.well_bottom = rule("nwell.space") // 2
        self.centre = self.well_bottom + rule("nwell.p_enclosure") + tap_half
        # the implant strip that covers the cells' overhang must itself be an implant width tall
        self.vertical = self.centre + tap_half + max(rule("diffusion.space") + overhang,
                                                     rule("implant.width") + rule("implant.enclosure"))
        self.natural = cell.width

    def fit(self, pitch):
        pass

    def draw(self, shapes, texts, lanes, x0, y0, flip):
        cell, H = self.cell, self.vertical
        half, W, x = rule("contact.size") // 2, cell.width, cell.x
        centre, tap_half = self.centre, half + rule("tap.contact")
        out = []

        def box(layer, left, bottom, right, top):
            out.append((layer, left, bottom, right, top))

        def strip(kind, left, right, net_lanes):
            # a tap strip with contacts at the contact pitch, local interconnect and a rail over them
            box("tap", left, centre - tap_half, right, centre + tap_half)
            first = left + rule("tap.contact") + half
            pitch = rule("contact.size") + rule("local_via.space")
            count = (right - rule("tap.contact") - half - first) // pitch + 1
            spots = [first + index * pitch for index in range(count)]
            box("local", spots[0] - half, centre - half - rule("local.contact_end"), spots[-1] + half,
                centre + half + rule("local.contact_end"))
            for spot in spots:
                box("contact", spot - half, centre - half, spot + half, centre + half)
                box("local_via", spot - half, centre - half, spot + half, centre + half)
            ends = [spots[0] - half - rule("metal1.local_via_end"), spots[-1] + half + rule("metal1.local_via_end")]
            for left_lane, right_lane in net_lanes:
                ends += [left_lane, right_lane]
                middle = (left_lane + right_lane) // 2
                box("via1", middle - rule("via1.size") // 2, centre - rule("via1.size") // 2,
                    middle + rule("via1.size") // 2, centre + rule("via1.size") // 2)
            rail = rule("via1.size") // 2 + rule("via1.enclosure_end")
            box("metal1", min(ends), centre - rail, max(ends), centre + rail)
            if kind == "ptap":
                box("p_implant", x["well.r"] if left > edge else 0,
                    centre - tap_half - rule("implant.enclosure"),
                    W if right == W - edge else right + rule("implant.enclosure"), H - overhang_implant)
            else:
                box("n_implant", x["well"], centre - tap_half - rule("implant.enclosure"), x["well.r"], H - overhang_implant)

        overhang_implant = rule("implant.width")
        vdd = cell.lane("VDD")
        edge = rule("diffusion.space") // 2
        strip("ptap", edge, vdd[0] - rule("metal1.space") - rule("metal1.local_via_end") + rule("tap.contact"), [cell.lane("VSS", 0)])
        strip("ntap", x["B"], x["C"] + cell.strip, [vdd])
        strip("ptap", x["well.r"] + rule("nwell.ptap_space"), W - edge, [cell.lane("VSS", 1)])
        box("nwell", x["well"], self.well_bottom, x["well.r"], H)

        # the cells' n diffusion that reaches past the array edge keeps its implant
        box("n_implant", 0, H - overhang_implant, W, H)

        # Edge dummy: a poly line where the next row's wordline poly would lie, so the edge cells'
        # gates see the same poly on both sides. It crosses no diffusion and stays unconnected.
        if self.dummy:
            line = H - half - rule("diffusion.contact_end") - rule("poly.diffusion_space")
            box("poly", rule("poly.space") // 2, line - size("cell.access")[1], W - rule("poly.space") // 2, line)
        shapes += transform(out, x0, y0, H, flip)
        return [(net, y0, y0 + H) for net in self.nets]


# The latch rows stack each pair's tracks mirrored about the middle, between two quiet tracks, so both
# halves of a pair see the same neighbours. The input row keeps RBL, VREF and the tail outside a
# VSS shield on either side of dia, SAE and dib: no single track sits equally far from both drains.
# VREF, decoupled by 2 pF, runs between the tail and the floating RBL, which the tail's fall would kick.
SHIELDS = {"shield.lower": "VSS", "shield.upper": "VSS"}
CONTROLS = {"VDD", "VSS", "SAE", "VREF", "WEN", "PREB"}


def periphery_rows():
    """Bottom to top: the latch's output, regeneration, reset and input rows, the write driver, the precharge.
    Each row holds one kind of device where it can, so its implants and well run to both edges."""
    shielded = CONTROLS | set(SHIELDS)
    full = {"full": True}
    output_tracks = ["Q", "outa", "outb", "qn", "VDD", "VSS"]
    regeneration = ["shield.lower", "outa", "dia", "SAE", "dib", "outb", "VDD", "VSS"]
    cross_n, cross_p = latch_regeneration()
    write_n, write_p = write_driver()
    return [
        Row([(latch_output_n(), full)], output_tracks, {}, CONTROLS, {"Q": "Q"}, twins=[("outa", "outb"), ("Q", "qn")]),
        Row([(latch_output_p(), full)], output_tracks, {}, CONTROLS, twins=[("outa", "outb"), ("Q", "qn")]),
        Row([(cross_n, full)], regeneration, SHIELDS, shielded, twins=[("outa", "outb"), ("dia", "dib")]),
        # no well tap here: this row's well joins the reset row's, which has one
        Row([(cross_p, full)], ["shield.lower", "outa", "shield.upper", "outb", "VDD", "VSS"], SHIELDS, shielded,
            twins=[("outa", "outb")], joined_well=True),
        Row([(latch_reset(), full)], regeneration, SHIELDS, shielded, twins=[("outa", "outb"), ("dia", "dib")]),
        Row([(latch_input(), full)],
            ["shield.lower", "dia", "SAE", "dib", "shield.upper", "tail", "VREF", "RBL", "VDD", "VSS"],
            SHIELDS, shielded, {"VREF": "VREF", "SAE": "SAE"}, twins=[("dia", "dib")]),
        Row([(latch_tail(), full)], ["shield.lower", "tail", "SAE", "VDD", "VSS"], SHIELDS, shielded),
        Row([(write_n, full)], ["WBL", "WBLB", "db", "D", "WEN", "VDD", "VSS"], {}, CONTROLS, {"D": "D", "WEN": "WEN"}),
        Row([(write_p, full)], ["WBL", "WBLB", "db", "D", "VDD", "VSS"], {}, CONTROLS),
        Row([(precharge(), {})], ["RBL", "PREB", "VDD", "VSS"], {}, CONTROLS, {"PREB": "PREB"}),
    ]


# RBL lane space, beyond the rule on both sides: its load sets the read time
RBL_SPACE = 340

# The data RBL's MIM (width, length): the read of 1 takes the input pair's kick on the floating RBL,
# and the RBL's wire alone (12.8 fF without the MIM) leaves too little charge to take it (design review, DR40)
DATA_MIM_NM = (2300, 2300)


def latch_lanes(cell):
    """The latch's lanes mirrored about SAE in the space between the VDD lane and the right VSS lane. The
    output rows' Q and qn and the write driver's D and db reuse those places above or below the latch lanes."""
    pitch = rule("metal2.width") + 2 * rule("metal2.space")
    low, high = cell.lane("VDD")[1] + rule("metal2.space"), cell.lane("VSS", 1)[0] - rule("metal2.space")
    middle = (low + high) // 2 // 10 * 10
    half = rule("metal2.width") // 2
    # the tail takes both outer places, so that dia and dib see it alike
    places = [("outa", -2), ("dia", -1), ("SAE", 0), ("dib", 1), ("outb", 2), ("Q", -1), ("qn", 1),
              ("tail", -2), ("tail", 2), ("D", -1), ("db", 1)]
    lanes = [(net, middle + step * pitch - half, middle + step * pitch + half) for net, step in places]
    if lanes[0][1] < low or lanes[4][2] > high:
        raise ValueError("the latch's lanes do not fit between the VDD and VSS lanes")
    return lanes


class Column:
    """Periphery rows, a tap row, the 16 cells mirrored in pairs, and a tap row, all at the cell's pitch."""

    def __init__(self, dummies=True):
        self.cell = BitCell()
        self.pitch = self.cell.width
        self.lanes = {}
        for net, left, right in self.cell.lanes + latch_lanes(self.cell):
            self.lanes.setdefault(net, []).append((left, right))
        self.rows = [(row, False) for row in self.periphery()]
        self.rows.append((TapRow(self.cell, ["VSS", "VDD", "RBL", "WBL", "WBLB"], dummies), False))
        self.first_cell = len(self.rows)
        self.rows += [(self.cell_row(row), row % 2 == 1) for row in range(ROWS)]
        self.rows.append((TapRow(self.cell, ["VSS", "VDD"], dummies), True))
        for row, _ in self.rows:
            if row.natural > self.pitch:
                raise ValueError(f"a row of {row.natural} nm does not fold into the {self.pitch} nm pitch")
            row.fit(self.pitch)

    def periphery(self):
        return periphery_rows()

    def cell_row(self, row):
        return CellRow(self.cell, row)

    def draw(self, x0=0, rename=None):
        rename = rename or {}
        shapes, texts, tracks = [], [], []
        y0 = 0
        below = None
        for row, flip in self.rows:
            tracks += row.draw(shapes, texts, self.lanes, x0, y0, flip)
            if below and getattr(below[0], "joined_well", False) and hasattr(row, "leaves"):
                # the well of a row without a tap runs on into the next row's
                shapes.append(("nwell", x0, below[1] + below[0].leaves[0].y["nwell.t"], x0 + self.pitch,
                               y0 + row.leaves[0].y["nwell.b"]))
            below = (row, y0)
            y0 += row.vertical
        self.height = y0

        # each lane runs between the first and the last track it meets
        for net, places in self.lanes.items():
            spans = [(bottom, top) for name, bottom, top in tracks if name == net]
            if not spans:
                continue
            bottom = min(b for b, _ in spans) - rule("via1.enclosure_end")
            top = max(t for _, t in spans) + rule("via1.enclosure_end")
            for left, right in places:
                shapes.append(("metal2", x0 + left, bottom, x0 + right, top))
                if net in ("VDD", "VSS"):
                    texts.append(("metal2_label", net, x0 + (left + right) // 2, (bottom + top) // 2))
        texts = [(layer, rename.get(text, text), x, y) for layer, text, x, y in texts]
        return shapes + self.load(x0), texts

    def rows_of(self, test):
        """The span from the first to the last row for which test holds."""
        y0, spans = 0, []
        for row, _ in self.rows:
            if test(row):
                spans.append((y0, y0 + row.vertical))
            y0 += row.vertical
        return spans[0][0], spans[-1][1] - spans[0][0]

    def load(self, x0):
        """The data RBL's MIM over the write driver's rows, centred on the SAE lane, so that the twin
        lanes D and db lie under its plates alike."""
        y0, height = self.rows_of(lambda row: "WBL" in getattr(row, "tracks", ()))
        width, length = DATA_MIM_NM
        sae = sum(self.lanes["SAE"][0]) // 2
        return rbl_mim(self.lanes, x0, y0, height, width, length, sae + width // 2)


# Replica column: the data column's rows with the storage halves left out. Each read stack keeps
# its place and its RBL contact, and its driver gate goes to VDD in even rows (a read of 0) and to
# VSS in odd rows.
REPLICA_MIM_NM = (2900, 6000)
REPLICA_UNUSED_LANES = ("WBL", "WBLB", "D", "db")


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
        self.mim = mim
        self.stack = BitCell("replica.read", frame=BitCell())
        super().__init__(dummies)
        for lane in REPLICA_UNUSED_LANES:
            self.lanes.pop(lane, None)

    def periphery(self):
        # the write driver's rows stay as blanks of their height and carry the MIM
        return [Blank(row) if "WBL" in row.tracks else row for row in periphery_rows()]

    def cell_row(self, row):
        return CellRow(self.stack, row, "replica_vss" if row % 2 else "replica_vdd")

    def draw(self, x0=0, rename=None):
        return super().draw(x0, {"Q": "REP_Q", **(rename or {})})

    def load(self, x0):
        """The replica RBL's MIM over the blank rows, as far right as the VSS lane allows."""
        y0, height = self.rows_of(lambda row: isinstance(row, Blank))
        return rbl_mim(self.lanes, x0, y0, height, *self.mim)


def rbl_mim(lanes, x0, y0, height, width, length, right=None):
    """A MIM on RBL in the rows from y0 up by height: bottom plate to the right VSS lane, top plate to the
    RBL lane through metal 4 and a metal 3 pad. Its top plate is width wide and length tall, centred on
    the rows, with its right edge at right, or as far right as the VSS lane's via2 allows."""
    shapes = []

    def box(layer, left, bottom, right, top):
        shapes.append((layer, x0 + left, bottom, x0 + right, top))

    def via(layer, x, y, size):
        box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    middle = y0 + height // 2
    # the bottom plate's via2 sits at the VSS lane's inner side, so that its metal 2 pad stays inside
    # the column's edge and clear of the next column's VSS lane
    vss = lanes["VSS"][1][1] - rule("via2.size") // 2 - rule("via2.enclosure")
    rbl = sum(lanes["RBL"][0]) // 2
    cut2, cut3 = rule("via2.size"), rule("via3.size")

    # top plate, its right edge kept off the VSS lane's via2
    furthest = vss - cut2 // 2 - rule("capm.via2")
    right = furthest if right is None else right
    if right > furthest:
        raise ValueError("the MIM reaches the VSS lane's via2")
    left, bottom = right - width, middle - length // 2
    island = rbl + cut3 // 2 + rule("metal3.via3")
    if left - island < rule("capm.other_metal3") or min(width, length) < rule("capm.width") \
            or length + 2 * rule("capm.metal3") > height:
        raise ValueError(f"a MIM of {width} x {length} nm does not fit beside the RBL pad or in its rows")
    box("capm", left, bottom, right, bottom + length)
    enclosure = rule("capm.metal3")
    plate_right = vss + cut2 // 2 + rule("metal3.via2")
    box("metal3", left - enclosure, bottom - enclosure, max(right + enclosure, plate_right), bottom + length + enclosure)
    via("via2", vss, middle, cut2)
    box("metal2", vss - cut2 // 2 - rule("via2.enclosure"), middle - cut2 // 2 - rule("via2.enclosure_end"),
        vss + cut2 // 2 + rule("via2.enclosure"), middle + cut2 // 2 + rule("via2.enclosure_end"))

    # a column of via3 along the top plate's left edge
    column = left + rule("capm.via3") + cut3 // 2
    count = (length - 2 * rule("capm.via3") + rule("via3.space")) // (cut3 + rule("via3.space"))
    first = middle - (count - 1) * (cut3 + rule("via3.space")) // 2
    for index in range(count):
        via("via3", column, first + index * (cut3 + rule("via3.space")), cut3)

    # RBL pad: via3 above via2 on one metal 3 island, kept clear of the bottom plate
    lift = cut2 // 2 + cut3 // 2 + rule("via3.space")
    box("metal3", rbl - cut3 // 2 - rule("metal3.via3"), middle - cut2 // 2 - rule("metal3.via3"), island,
        middle + lift + cut3 // 2 + rule("metal3.via3"))
    via("via2", rbl, middle, cut2)
    box("metal2", rbl - cut2 // 2 - rule("via2.enclosure"), middle - cut2 // 2 - rule("via2.enclosure_end"),
        rbl + cut2 // 2 + rule("via2.enclosure"), middle + cut2 // 2 + rule("via2.enclosure_end"))
    via("via3", rbl, middle + lift, cut3)

    # metal 4 over the top plate's vias and across to the pad
    reach = rule("metal4.via3")
    box("metal4", left, bottom, right, bottom + length)
    box("metal4", rbl - cut3 // 2 - reach, middle + lift - cut3 // 2 - reach,
        column + cut3 // 2 + reach, middle + lift + cut3 // 2 + reach)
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
    column.box = top.dbbox()
    return column


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--no-dummies", action="store_true")
    args = parser.parse_args()
    column = write(Path(args.out) / "canter_column.gds", "canter_column", 1, not args.no_dummies)
    write(Path(args.out) / "canter_column3.gds", "canter_column3", 3, not args.no_dummies)
    replica = write(Path(args.out) / "canter_replica_column.gds", "canter_replica_column", 1, not args.no_dummies, ReplicaColumn)
    cell, box = column.cell, column.box
    print(f"canter_column: width {box.width():.2f} um, height {box.height():.2f} um, "
          f"{box.width() * box.height() / ROWS:.1f} um2 a bit; bit cell {cell.width / NM:.2f} x {cell.height / NM:.2f} um, "
          f"{cell.width * cell.height / NM**2:.2f} um2")
    print(f"canter_replica_column: width {replica.box.width():.2f} um, height {replica.box.height():.2f} um")

if __name__ == "__main__":
    main()
