"""Yield report"""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from everyfinger import checkout
from everyfinger import template as rule_table

WRITER = "evf yield"
ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
KIT_PREFIX = "sky130_fd_sc_hd__"
# The kit's cells draw their outline on 81/4 only
KIT_BOUNDARY = (81, 4)
SINGLE = "single contact"
PAD = "one-licon poly pad"
SPACING = "spacing under margin"
DRC_ERROR = "under the minimum (DRC error)"
NO_FREE_TRACK = "no free track"

# Every cell must draw its rails, and a cell with gates or ties its licons. Diffusion
# alone may be density fill, as in the kit's sky130_ef_sc_hd__fill_2
RAIL_LAYERS = ("li1", "mcon", "met1")
CONTACTED_LAYERS = ("tap", "poly")
CONDUCTORS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1")
LABEL_LAYERS = {"li1": ("li1_label", "li1_pin"), "met1": ("met1_label", "met1_pin")}

# Spacing rule of each checked layer
SPACING_RULES = {"diff": "difftap.3", "poly": "poly.2", "li1": "li.3", "met1": "m1.2"}

# Size and spacing rules of each cut layer
CUT_RULES = {"licon": ("licon.1", "licon.2"), "mcon": ("ct.1", "ct.2")}

# Net name layers, in the order that picks the shape naming an unlabelled net
NAMING_LAYERS = ("sd", "tap", "poly", "li1", "met1")

# Probe offsets around a point on an edge, in database units
PROBES = ((0, 1), (0, -1), (1, 0), (-1, 0), (1, 1), (1, -1), (-1, 1), (-1, -1))

# Net names that evf synth writes beside each GDS, probed on these layers
NETS_WRITER = "evf synth"
NAMED_LAYERS = ("sd", "li1", "poly")
CROWDED_LAYERS = ("li1", "met1")

# A spacing counts as crowded within this distance of the box of the two li1 node centres
CROWDED_REACH = 0.12


class YieldError(RuntimeError):
    pass


@dataclass(frozen=True)
class Connection:
    """Two layers joined by a cut, with each layer's enclosure of the cut

    An enclosure is a pair of rule names: the rule that holds on every side and the
    rule that holds on two opposite sides only (None where the kit has no such rule).
    """
    bottom: str
    top: str
    cut: str
    bottom_enclosure: tuple
    top_enclosure: tuple
    keepout: tuple | None = None


CONNECTIONS = (
    # The channel counts as diffusion for licon.5c, as in Magic's rule deck, so the
    # enclosure is taken from the whole diffusion and licon.11 keeps the cuts off the gates
    Connection("diff", "li1", "licon", ("licon.5a", "licon.5c"), (None, "li.5"), ("poly", "licon.11")),
    # A tie takes licon.7 on two opposite sides and nothing on the other two, as in Magic
    Connection("tap", "li1", "licon", (None, "licon.7"), (None, "li.5")),
    Connection("poly", "li1", "licon", ("licon.8", "licon.8a"), (None, "li.5"), ("diff", "licon.14")),
    # li1 must cover an mcon but need not extend past it
    Connection("li1", "met1", "mcon", (None, None), ("m1.4", "m1.5")),
)


@dataclass
class NetNames:
    """Points that name nets, and li1 of two nets that the router kept on neighbouring tracks.
    Each record keeps its line number first."""
    path: Path
    points: list
    crowded: list


@dataclass
class Report:
    path: Path
    title: str
    entries: list
    singles: int
    pads: int
    spacings: int


def _parse_layer(text):
    match = re.fullmatch(r"(\d+)/(\d+)", text)
    if not match:
        raise YieldError(f"layer '{text}' is not LAYER/DATATYPE, for example 235/4")
    return int(match[1]), int(match[2])


def _um(value):
    return f"{value:.3f}"


def _point(x, y):
    return f"({_um(x)}, {_um(y)})"


class Drawing:
    """One cell read from GDS, with its nets"""

    def __init__(self, path, name, rules, boundary, library=False, side_file=None):
        self.path = Path(path)
        self.name = name
        self.rules = rules
        where = f"cell {name} of {self.path}" if library else str(self.path)
        self.source = where

        # Read the file
        if not self.path.is_file():
            raise YieldError(f"no GDS file {self.path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "unreadable"
            raise YieldError(f"{self.path} is not a readable GDS file: {reason}") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise YieldError(f"{self.path} has no cell {name}")
        self.dbu = self.layout.dbu

        # Check the required layers
        def flat(pair):
            index = self.layout.find_layer(*pair)
            if index is None:
                return db.Region()
            return db.Region(self.cell.begin_shapes_rec(index)).merged()

        if flat(boundary).is_empty():
            raise YieldError(f"{where}: no cell boundary on {boundary[0]}/{boundary[1]} "
                             f"(the kit's cells draw theirs on 81/4, see --boundary)")

        # Take the geometry from flat copies, because the netlist extractor's own layers are
        # deep regions, whose results change while another deep region is being iterated
        self.merged = {layer: flat(rules.layer(layer)) for layer in CONDUCTORS}
        self.merged["sd"] = self.merged["diff"] - self.merged["poly"]
        for layer in RAIL_LAYERS:
            if self.merged[layer].is_empty():
                raise YieldError(f"{where}: no {self._layer_name(layer)}, "
                                 f"which every cell needs for its rails")
        devices = [layer for layer in CONTACTED_LAYERS if not self.merged[layer].is_empty()]
        if devices and self.merged["licon"].is_empty():
            raise YieldError(f"{where}: {devices[0]} is drawn but there is no "
                             f"{self._layer_name('licon')}")

        self._connect()
        self._name_nets(read_nets(side_file, name) if side_file else None)

    def _layer_name(self, layer):
        pair = self.rules.layer(layer)
        return f"{layer} ({pair[0]}/{pair[1]})"

    def _connect(self):
        layout = self.layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.cell, []))
        layers = {}
        for name in CONDUCTORS:
            layers[name] = self.l2n.make_layer(layout.layer(*self.rules.layer(name)), name)

        # Cut the gates out of the diffusion, leaving source and drain
        layers["sd"] = layers["diff"] - layers["poly"]
        self.l2n.register(layers["sd"], "sd")

        # Connect through the cuts
        for name in ("sd", "tap", "poly", "li1", "met1"):
            self.l2n.connect(layers[name])
        for bottom in ("sd", "tap", "poly"):
            self.l2n.connect(layers[bottom], layers["licon"])
        self.l2n.connect(layers["licon"], layers["li1"])
        self.l2n.connect(layers["li1"], layers["mcon"])
        self.l2n.connect(layers["mcon"], layers["met1"])

        # Attach labels
        self.texts = []
        for conductor, names in LABEL_LAYERS.items():
            for label in names:
                texts = self.l2n.make_text_layer(layout.layer(*self.rules.layer(label)), label)
                self.l2n.connect(layers[conductor], texts)
                self.texts.append(texts)

        self.l2n.extract_netlist()
        self.layers = layers
        self._names = {}

    def _name_nets(self, names):
        """Names given to the nets by the side file, and its crowded li1 in database units"""
        self.given = {}
        self.crowded = []
        if names is None:
            return

        # Look for the shape on the flat copy first, because probe_net also finds a net where
        # only a cut of a connected layer lies at the point
        def probe(number, layer, x, y):
            point = db.Point(self.dbu_of(x), self.dbu_of(y))
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            net = self.l2n.probe_net(self.layers[layer], point)
            if (self.merged[layer] & spot).is_empty() or net is None:
                raise YieldError(f"{names.path}: line {number}: no {layer} of {self.path} "
                                 f"at {_point(x, y)}")
            return net

        for number, net, layer, x, y in names.points:
            self.given.setdefault(probe(number, layer, x, y).cluster_id, set()).add(net)
        for number, layer, net, other, x0, y0, x1, y1 in names.crowded:
            probe(number, layer, x0, y0)
            probe(number, layer, x1, y1)
            self.crowded.append((layer, net, other, *(self.dbu_of(value) for value in (x0, y0, x1, y1))))

    def no_free_track(self, layer, nets, x, y):
        """Whether a spacing between two nets at a point in database units is one that the
        router kept for want of a free track"""
        reach = self.dbu_of(CROWDED_REACH)
        for crowded_layer, net, other, x0, y0, x1, y1 in self.crowded:
            if crowded_layer != layer or sorted((net, other)) != sorted(nets):
                continue
            if (min(x0, x1) - reach <= x <= max(x0, x1) + reach
                    and min(y0, y1) - reach <= y <= max(y0, y1) + reach):
                return True
        return False

    def dbu_of(self, value):
        return round(value / self.dbu)

    def net_name(self, net):
        """Label texts and side file names of a net, or the lower-left corner of its first shape"""
        if net.cluster_id in self._names:
            return self._names[net.cluster_id]
        labels = set(self.given.get(net.cluster_id, ()))
        for texts in self.texts:
            labels.update(text.string for text in self.l2n.shapes_of_net(net, texts, True).each())
        if labels:
            name = ",".join(sorted(labels))
        else:
            name = "unnamed"
            for layer in NAMING_LAYERS:
                shapes = self.l2n.shapes_of_net(net, self.layers[layer], True).merged()
                if shapes.is_empty():
                    continue
                corners = sorted((box.bottom, box.left) for box in (p.bbox() for p in shapes.each()))
                y, x = corners[0]
                name = f"{layer}@{_um(x * self.dbu)},{_um(y * self.dbu)}"
                break
        self._names[net.cluster_id] = name
        return name

    def net_at(self, layer, point):
        """Name of the net of layer at a point in database units, or None"""
        net = self.l2n.probe_net(self.layers[layer], db.Point(point[0], point[1]))
        return None if net is None else self.net_name(net)


# Single contacts

def _orientations(rules, enclosure, scale):
    """Enclosure on the pair's ends and on its sides: the one-direction rule goes on one
    pair of opposite sides and the all-round rule on the other, both ways tried"""
    all_round, one_way = enclosure
    around = round(rules.rule(all_round) / scale) if all_round else 0
    if one_way is None:
        return [(around, around)]
    way = max(around, round(rules.rule(one_way) / scale))
    return [(way, around), (around, way)]


def _two_fit(drawing, connection, cut_box, piece):
    """Whether two cuts fit in the overlap around a cut, with their spacing and enclosures"""
    rules = drawing.rules

    # Work at half a database unit, so that every half width is a whole number
    scale = drawing.dbu / 2
    double = db.ICplxTrans(2.0)
    size_rule, space_rule = CUT_RULES[connection.cut]
    size = round(rules.rule(size_rule) / scale)
    length = 2 * size + round(rules.rule(space_rule) / scale)

    probe = db.Region(cut_box)
    bottom = drawing.merged[connection.bottom].interacting(probe).transformed(double)
    top = drawing.merged[connection.top].interacting(probe).transformed(double)
    piece = db.Region(piece).transformed(double)
    keepout = None
    if connection.keepout:
        # The kit's own licons stand 0.05 um from their gates, under licon.11, so a
        # second cut keeps only as far from the keep-out layer as the first one does
        layer, rule = connection.keepout
        shapes = drawing.merged[layer]
        space = drawing.dbu_of(rules.rule(rule))
        for pair in db.Region(cut_box).separation_check(shapes, space).each():
            space = min(space, math.floor(_segment_gap(pair.first, pair.second)[0]))
        keepout = (shapes.transformed(double), 2 * space)

    for along_x in (True, False):
        width, height = (length, size) if along_x else (size, length)
        centres = None
        for region, enclosure in ((bottom, connection.bottom_enclosure),
                                  (top, connection.top_enclosure)):
            # Shrink one unit short of the full amount, so that an exact fit leaves a sliver
            room = db.Region()
            for ends, sides in _orientations(rules, enclosure, scale):
                ex, ey = (ends, sides) if along_x else (sides, ends)
                room += region.sized(1 - width // 2 - ex, 1 - height // 2 - ey, 2)
            centres = room if centres is None else centres & room
        if keepout and not centres.is_empty():
            shapes, space = keepout
            centres -= shapes.sized(space + width // 2 - 1, space + height // 2 - 1, 2)
        if centres.is_empty():
            continue
        pairs = centres.sized(width // 2, height // 2, 2)
        if not (pairs & piece).is_empty():
            return True
    return False


def single_contacts(drawing):
    entries = []
    for connection in CONNECTIONS:
        conductor = "sd" if connection.bottom == "diff" else connection.bottom
        cuts = drawing.merged[connection.cut]
        overlap = (drawing.merged[conductor] & drawing.merged[connection.top]).merged()
        for piece in overlap.each():
            inside = cuts.overlapping(db.Region(piece))
            if inside.count() != 1:
                continue
            cut_box = next(iter(inside.each())).bbox()
            kind = SINGLE
            if not _two_fit(drawing, connection, cut_box, piece):
                # A gate's pad too small for two is listed apart, as the split halves are,
                # unless its poly carries a second licon on another pad
                if connection.bottom != "poly":
                    continue
                gate = drawing.merged["poly"].interacting(db.Region(piece))
                if cuts.interacting(gate).count() > 1:
                    continue
                kind = PAD
            centre = cut_box.center()
            net = drawing.net_at(connection.top, (centre.x, centre.y)) or "unconnected"
            box = piece.bbox()
            entries.append(
                f"{kind}: {net}: {connection.cut} from {connection.bottom} to {connection.top} "
                f"at {_point(centre.x * drawing.dbu, centre.y * drawing.dbu)}, "
                f"overlap {_um(box.width() * drawing.dbu)} x {_um(box.height() * drawing.dbu)} um")
    return entries


# Spacings under the margin

def _segment_gap(a, b):
    """Least distance between two edges, and the centre of the stretch where it is met"""
    def nearest(p, q0, q1):
        dx, dy = q1[0] - q0[0], q1[1] - q0[1]
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((p[0] - q0[0]) * dx + (p[1] - q0[1]) * dy) / length))
        return (q0[0] + t * dx, q0[1] + t * dy)

    ends_a = ((a.p1.x, a.p1.y), (a.p2.x, a.p2.y))
    ends_b = ((b.p1.x, b.p1.y), (b.p2.x, b.p2.y))
    candidates = []
    for p, (q0, q1) in [(p, ends_b) for p in ends_a] + [(p, ends_a) for p in ends_b]:
        q = nearest(p, q0, q1)
        candidates.append((math.dist(p, q), ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2)))
    gap = min(distance for distance, _ in candidates)
    middles = [middle for distance, middle in candidates if distance < gap + 1e-6]
    xs, ys = [x for x, _ in middles], [y for _, y in middles]
    return gap, ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def _owner(drawing, polygons, edge):
    """Index of the polygon on the inside of an edge, and a point inside it"""
    x, y = (edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2
    for dx, dy in PROBES:
        point = db.Point(x + dx, y + dy)
        for index, polygon in enumerate(polygons):
            if polygon.inside(point):
                return index, (point.x, point.y)
    raise YieldError(f"{drawing.source}: no shape beside the edge {edge}")


def _edge_net(drawing, layer, point):
    if layer != "diff":
        return drawing.net_at(layer, point) or "unconnected"
    net = drawing.net_at("sd", point)
    if net is not None:
        return net
    gate = drawing.net_at("poly", point)
    return f"channel of {gate}" if gate else "unconnected"


def spacings(drawing, margin):
    rules = drawing.rules
    entries = []
    for layer, rule in SPACING_RULES.items():
        minimum = rules.rule(rule)
        merged = drawing.merged[layer]
        polygons = list(merged.each())
        closest = {}
        for pair in merged.isolated_check(drawing.dbu_of(minimum + margin)).each():
            first, first_point = _owner(drawing, polygons, pair.first)
            second, second_point = _owner(drawing, polygons, pair.second)
            gap, (x, y) = _segment_gap(pair.first, pair.second)

            # Keep the closest place of each pair, the lowest and then leftmost among equals
            key = (min(first, second), max(first, second))
            candidate = (round(gap, 6), math.floor(y + 0.5), math.floor(x + 0.5), first_point, second_point)
            if key not in closest or candidate < closest[key]:
                closest[key] = candidate

        for gap, y, x, first_point, second_point in closest.values():
            nets = sorted((_edge_net(drawing, layer, first_point), _edge_net(drawing, layer, second_point)))
            entry = (f"{SPACING}: {nets[0]} / {nets[1]}: {layer} {_um(gap * drawing.dbu)} um at "
                     f"{_point(x * drawing.dbu, y * drawing.dbu)}, "
                     f"{rule} {_um(minimum)} + margin {_um(margin)}")
            if gap < drawing.dbu_of(minimum) - 1e-6:
                entry += f", {DRC_ERROR}"
            if drawing.no_free_track(layer, nets, x, y):
                entry += f", {NO_FREE_TRACK}"
            entries.append(entry)
    return entries


# Report lines

NUMBER = r"-?\d+\.\d{3}"
TITLE = re.compile(r"# Yield report, written by evf yield from \S.*")
SINGLE_LINE = re.compile(
    rf"{SINGLE}: (?P<net>.+): (?P<cut>licon|mcon) from (?P<bottom>diff|tap|poly|li1) to (?P<top>li1|met1) "
    rf"at \((?P<x>{NUMBER}), (?P<y>{NUMBER})\), overlap {NUMBER} x {NUMBER} um")
PAD_LINE = re.compile(
    rf"{PAD}: (?P<net>.+): (?P<cut>licon) from (?P<bottom>poly) to (?P<top>li1) "
    rf"at \((?P<x>{NUMBER}), (?P<y>{NUMBER})\), overlap {NUMBER} x {NUMBER} um")
SPACING_LINE = re.compile(
    rf"{SPACING}: (?P<net>.+ / .+): (?P<layer>diff|poly|li1|met1) (?P<distance>{NUMBER}) um "
    rf"at \((?P<x>{NUMBER}), (?P<y>{NUMBER})\), (?P<rule>[a-z0-9.]+) {NUMBER} \+ margin {NUMBER}"
    rf"(, {re.escape(DRC_ERROR)})?(, {NO_FREE_TRACK})?")
SUMMARY = re.compile(r"summary: single contacts (?P<singles>\d+), one-licon poly pads (?P<pads>\d+), "
                     r"spacings under margin (?P<spacings>\d+)")


def _match(line):
    return SINGLE_LINE.fullmatch(line) or PAD_LINE.fullmatch(line) or SPACING_LINE.fullmatch(line)


def _count(entries, kind):
    return sum(1 for line in entries if line.startswith(f"{kind}: "))


def _sort_key(line):
    match = _match(line)
    kind = [SINGLE, PAD, SPACING].index(line.split(": ", 1)[0])
    layer = match.groupdict().get("layer") or match.groupdict().get("bottom")
    return (kind, match["net"], layer, float(match["y"]), float(match["x"]), line)


def summary(singles, pads, spacing_count):
    return f"summary: single contacts {singles}, one-licon poly pads {pads}, spacings under margin {spacing_count}"


def report_lines(drawing, margin):
    entries = sorted(single_contacts(drawing) + spacings(drawing, margin), key=_sort_key)
    counts = [_count(entries, kind) for kind in (SINGLE, PAD, SPACING)]
    return [f"# Yield report, written by {WRITER} from {drawing.source}"] + entries + [summary(*counts)]


def read_report(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise YieldError(f"cannot read the yield report {path}: {error.strerror}") from None
    if not lines or not TITLE.fullmatch(lines[0]):
        raise YieldError(f"{path}: line 1 is not a yield report title")
    if len(lines) < 2 or not SUMMARY.fullmatch(lines[-1]):
        raise YieldError(f"{path}: the last line is not the summary")
    entries = lines[1:-1]
    for number, line in enumerate(entries, start=2):
        if not _match(line):
            raise YieldError(f"{path}: line {number} is garbled: {line!r}")
    if len(set(entries)) != len(entries):
        raise YieldError(f"{path}: an entry is listed twice")
    counts = [_count(entries, kind) for kind in (SINGLE, PAD, SPACING)]
    stated = SUMMARY.fullmatch(lines[-1])
    if [int(stated[key]) for key in ("singles", "pads", "spacings")] != counts:
        raise YieldError(f"{path}: the summary does not match the {len(entries)} entries")
    return Report(path, lines[0], entries, *counts)


def report_counts(path):
    """Single contacts, one-licon poly pads and spacings under the margin of one cell's report"""
    report = read_report(path)
    return report.singles, report.pads, report.spacings


# Net names beside the GDS

NET = r"[^\s,]+"
COORDINATE = r"-?\d+(?:\.\d+)?"
NAME_RECORD = re.compile(rf"name (?P<net>{NET}) (?P<layer>\S+) (?P<x>{COORDINATE}) (?P<y>{COORDINATE})")
CROWDED_RECORD = re.compile(rf"crowded (?P<layer>\S+) (?P<net>{NET}) (?P<other>{NET}) "
                            rf"(?P<x0>{COORDINATE}) (?P<y0>{COORDINATE}) (?P<x1>{COORDINATE}) (?P<y1>{COORDINATE})")


def nets_title(name):
    return f"# Net names of {name}, written by {NETS_WRITER}"


def write_nets(geometry, path):
    """Write the points that name the nets of a drawn cell, and its crowded li1"""
    lines = [nets_title(geometry.name)]
    points = sorted({(net, layer, round(x, 3), round(y, 3)) for net, layer, x, y in geometry.names})
    lines += [f"name {net} {layer} {_um(x)} {_um(y)}" for net, layer, x, y in points]
    crowded = sorted({(layer, net, other, *(round(value, 3) for value in centres))
                      for layer, net, other, *centres in geometry.crowded})
    lines += [f"crowded {layer} {net} {other} {' '.join(_um(value) for value in centres)}"
              for layer, net, other, *centres in crowded]
    Path(path).write_text("\n".join(lines) + "\n")


def read_nets(path, name):
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise YieldError(f"no net names file {path}, which evf synth writes beside the GDS") from None
    except OSError as error:
        raise YieldError(f"cannot read the net names file {path}: {error.strerror}") from None
    if not lines or lines[0] != nets_title(name):
        raise YieldError(f"{path}: line 1 is not the title '{nets_title(name)}'")

    # Read the records
    names = NetNames(path, [], [])
    for number, line in enumerate(lines[1:], start=2):
        point, crowded = NAME_RECORD.fullmatch(line), CROWDED_RECORD.fullmatch(line)
        record = point or crowded
        if record is None:
            raise YieldError(f"{path}: line {number} is garbled: {line!r}")
        layers = NAMED_LAYERS if point else CROWDED_LAYERS
        if record["layer"] not in layers:
            raise YieldError(f"{path}: line {number}: unknown layer '{record['layer']}', "
                             f"expected {' or '.join(layers)}")
        if point:
            names.points.append((number, point["net"], point["layer"], float(point["x"]), float(point["y"])))
        else:
            centres = (float(crowded[key]) for key in ("x0", "y0", "x1", "y1"))
            names.crowded.append((number, crowded["layer"], crowded["net"], crowded["other"], *centres))
    return names


# Commands

def write_reports(names, gds_dir, library, boundary, out, rules):
    margin = rules.raw["yield"]["margin"]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in names:
        start = time.monotonic()
        path = Path(library) if library else Path(gds_dir) / f"{name}.gds"
        try:
            # A library such as the kit's has no side file, so its nets keep position names
            side_file = None if library else path.with_suffix(".nets")
            drawing = Drawing(path, name, rules, boundary, library=bool(library), side_file=side_file)
            lines = report_lines(drawing, margin)
        except YieldError as error:
            print(f"evf: {error}", file=sys.stderr)
            failed.append(name)
            continue
        (out / f"{name}.txt").write_text("\n".join(lines) + "\n")
        print(f"{WRITER}: {name}: {lines[-1].removeprefix('summary: ')} "
              f"({time.monotonic() - start:.3f} s)", flush=True)
    return failed


def compare(built, committed, names=None):
    """Print the entries of each built report that its committed twin lacks; return
    the count of new entries and a list of problems"""
    built, committed = Path(built), Path(committed)
    if not names:
        names = sorted({path.stem for folder in (built, committed) for path in folder.glob("*.txt")})
    if not names:
        return 0, [f"no yield reports in {built} or {committed}"]
    new = gone = 0
    problems = []
    for name in names:
        reports = []
        for folder, what in ((built, "built"), (committed, "committed")):
            path = folder / f"{name}.txt"
            if not path.is_file():
                problems.append(f"{name}: no {what} yield report {path}")
                continue
            try:
                reports.append(read_report(path))
            except YieldError as error:
                problems.append(str(error))
        if len(reports) != 2:
            continue
        now, before = reports
        known, kept = set(before.entries), set(now.entries)
        for line in now.entries:
            if line not in known:
                kind, rest = line.split(": ", 1)
                print(f"new {kind}: {name}: {rest}")
                new += 1
        for line in before.entries:
            if line not in kept:
                print(f"gone: {name}: {line}")
                gone += 1
    print(f"{WRITER} --compare: {len(names)} cells, {new} new entries, {gone} gone")
    return new, problems


def kit_page(names, built, kit_built, command, revision):
    """Markdown table of each cell's counts beside those of the kit's cell of the same name"""
    lines = [
        "# Yield report beside the kit",
        "",
        f"Written by `{command}` at commit {revision}.",
        "",
        "Each cell's yield report (`reports/yield/NAME.txt`) is set beside the same report on the kit's "
        "cell of the same name, read from the kit's GDS. A single contact is a licon or mcon alone in an "
        "overlap where two fit with the kit's cut size, spacing and enclosures. A one-licon poly pad is a "
        "gate contact too small for two whose poly carries no other licon. A spacing under the margin is "
        "a pair of diff, poly, li1 or met1 shapes closer than the minimum spacing plus 0.03 um.",
        "",
        "| cell | single contacts | one-licon poly pads | spacings under margin | kit cell "
        "| kit single contacts | kit one-licon poly pads | kit spacings under margin |",
        "| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |",
    ]
    for name in names:
        kit = KIT_PREFIX + name.split("__", 1)[1]
        own = report_counts(Path(built) / f"{name}.txt")
        theirs = report_counts(Path(kit_built) / f"{kit}.txt")
        lines.append(f"| `{name}` | {own[0]} | {own[1]} | {own[2]} | `{kit}` | "
                     f"{theirs[0]} | {theirs[1]} | {theirs[2]} |")
    return "\n".join(lines) + "\n"


def _revision():
    try:
        return checkout.label(ROOT)
    except checkout.CheckoutError as error:
        raise YieldError(str(error)) from None


def kit_main(args, rules):
    """Reports of the kit's cells of the same names, and the page that sets them side by side"""
    kit_gds = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS
    names = args.cells or sorted(path.stem for path in Path(args.out).glob("*.txt"))
    if not names:
        raise YieldError(f"no yield reports in {args.out}, run evf yield first")
    kit_out = Path(args.out) / "kit"
    kits = [KIT_PREFIX + name.split("__", 1)[1] for name in names]
    failed = write_reports(kits, None, kit_gds, KIT_BOUNDARY, kit_out, rules)
    if failed:
        raise YieldError(f"no yield report for {' '.join(failed)} from {kit_gds}")
    command = args.command or " ".join([WRITER, "--kit", *args.cells])
    page = kit_page(names, args.out, kit_out, command, _revision())
    Path(args.kit_page).parent.mkdir(parents=True, exist_ok=True)
    Path(args.kit_page).write_text(page)
    print(f"{WRITER}: wrote {args.kit_page} with {len(names)} cells", flush=True)
    return 0


def _parser():
    parser = argparse.ArgumentParser(prog=WRITER, description="single contacts and spacings under the "
                                     "yield margin of each cell, read from its GDS")
    parser.add_argument("cells", nargs="*", help="cell names; every GDS in --gds-dir when none is given")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of NAME.gds files")
    parser.add_argument("--gds", help="library GDS that holds every named cell, such as the kit's")
    parser.add_argument("--boundary", help="layer/datatype of the cell boundary, the template's by default")
    parser.add_argument("--out", default="build/yield", help="folder for the built reports")
    parser.add_argument("--compare", action="store_true",
                        help="compare the built reports with the committed ones")
    parser.add_argument("--committed", default="reports/yield", help="folder of the committed reports")
    parser.add_argument("--kit", action="store_true",
                        help="report the kit's cells of the same names and write the page that compares them")
    parser.add_argument("--kit-page", default="reports/yield/kit.md", help="page written by --kit")
    parser.add_argument("--command", help="command named on the page written by --kit")
    return parser


def main(argv):
    args = _parser().parse_args(argv)
    if args.compare:
        new, problems = compare(args.out, args.committed, args.cells)
        for problem in problems:
            print(f"evf: {problem}", file=sys.stderr)
        return 1 if new or problems else 0

    rules = rule_table.load()
    if args.kit:
        return kit_main(args, rules)
    boundary = _parse_layer(args.boundary) if args.boundary else rules.layer("boundary")
    names = args.cells
    if not names:
        if args.gds:
            raise YieldError(f"name the cells to read from {args.gds}")
        names = sorted(path.stem for path in Path(args.gds_dir).glob("*.gds"))
        if not names:
            raise YieldError(f"no GDS files in {args.gds_dir}")
    failed = write_reports(names, args.gds_dir, args.gds, boundary, args.out, rules)
    if failed:
        print(f"evf: {len(failed)} cells have no yield report: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0
