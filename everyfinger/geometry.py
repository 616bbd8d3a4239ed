"""Cell geometry from placement and routes"""

from dataclasses import dataclass, field

from .place import CONTACT, GATE, NODE
from .route import LI1


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None


@dataclass
class Cut:
    """One licon or mcon square; bottom is diff, tap, poly or li1"""
    layer: str
    x: float
    y: float
    net: str
    bottom: str
    kind: str | None = None


@dataclass
class Transistor:
    kind: str
    x: float
    y0: float
    y1: float
    gate: str
    left: str
    right: str
    sd_width: float


@dataclass
class Label:
    layer: str
    pin_layer: str
    text: str
    x: float
    y: float
    pin: tuple


@dataclass
class Geometry:
    name: str
    width: float
    height: float
    rects: list = field(default_factory=list)
    cuts: list = field(default_factory=list)
    transistors: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    single_contacts: list = field(default_factory=list)
    # A point on each net's drawn shapes (net, layer, x, y), which names the net in the yield report
    names: list = field(default_factory=list)
    # li1 of two nets on neighbouring tracks, or a via pad within the margin of another
    # net's met1, kept because no route was free of it: (layer, net, other, x0, y0, x1, y1)
    # with the centres of the two nodes
    crowded: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.rects.append(Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def _snap(template, *values):
    return [template.snap(v) for v in values]


def frame(geometry, template, wells=True):
    """Rails, wells, implants, markers and supply labels shared by every cell"""
    t = template
    width, height = geometry.width, geometry.height
    rail = t.rails.width / 2
    li_half = t.rule("li.1") / 2
    cut = t.rule("ct.1") / 2
    overhang = t.middle.nwell_overhang

    for net, y in (("VGND", 0.0), ("VPWR", height)):
        geometry.add("met1", 0.0, y - rail, width, y + rail, net)
        geometry.add("li1", 0.0, y - li_half, width, y + li_half, net)
        m = 0
        while t.track_x(m) + cut <= width:
            geometry.cuts.append(Cut("mcon", t.track_x(m), y, net, "li1"))
            m += 1
        geometry.labels.append(Label("met1_label", "met1_pin", net, width / 2, y,
                                     (0.0, y - rail, width, y + rail)))

    if wells:
        geometry.add("nwell", -overhang, t.middle.nwell_bottom, width + overhang,
                     height + overhang, "VPB")
        geometry.add("nsdm", 0.0, -overhang, width, t.middle.implant_boundary)
        geometry.add("psdm", 0.0, t.middle.implant_boundary, width, height + overhang)

        # Label the wells
        box = t.pins.min_size / 2
        geometry.labels.append(Label("nwell_label", "nwell_pin", "VPB", width / 2, height,
                                     (width / 2 - box, height - box, width / 2 + box, height + box)))
        geometry.labels.append(Label("pwell_label", "pwell_pin", "VNB", width / 2, 0.0,
                                     (width / 2 - box, -box, width / 2 + box, box)))

    geometry.add("standardc", 0.0, 0.0, width, height)
    geometry.add("boundary", 0.0, 0.0, width, height)


def _node_at(columns, index, kind, step):
    """Nearest column on one side of a gate that carries a diffusion node of kind"""
    index += step
    while 0 <= index < len(columns):
        column = columns[index]
        if column.kind in (CONTACT, NODE) and column.net(kind) is not None:
            return column
        index += step
    return None


def _diffusion(geometry, placement, template, routing):
    t = template
    columns = placement.columns
    pitch = t.columns.pitch
    l_half = t.nmos.l / 2
    contact_half = t.derived.contact_half_width

    for index, column in enumerate(columns):
        if column.kind != GATE:
            continue
        gate = column.gate
        for kind, finger, left, right in (("nmos", gate.n, gate.n_left, gate.n_right),
                                           ("pmos", gate.p, gate.p_left, gate.p_right)):
            if finger is None:
                continue
            y0, y1 = t.finger_span(kind, finger.w)

            # A node beside a narrower neighbour keeps its height, so this finger starts past it
            edges = []
            for step in (-1, 1):
                node = _node_at(columns, index, kind, step)
                if node is None:
                    raise ValueError(f"{placement.name}: gate at slot {column.slot} has no "
                                     f"{kind} diffusion node on one side")
                far = abs(node.slot - column.slot) > 1
                edges.append(node.x - step * contact_half if far else node.x)
            geometry.add("diff", t.snap(edges[0]), y0, t.snap(edges[1]), y1, None)
            geometry.transistors.append(Transistor(
                kind=kind, x=column.x, y0=y0, y1=y1, gate=finger.gate, left=left, right=right,
                sd_width=t.snap(pitch - l_half)))

    for net, _, _, x, y0, y1 in routing.nodes:
        geometry.add("diff", x - contact_half, y0, x + contact_half, y1, None)
        geometry.names.append((net, "sd", x, t.snap((y0 + y1) / 2)))

    # Run joined strips on under their gap columns
    for join in placement.joins:
        y0, y1 = t.finger_span(join.kind, join.w)
        geometry.add("diff", t.column_x(join.slots[0]), y0, t.column_x(join.slots[1]), y1, None)

    for strip in routing.strips:
        geometry.add("diff", strip.x - contact_half, strip.y0, strip.x + contact_half,
                     strip.y1, strip.net)
        for y in strip.licons:
            geometry.cuts.append(Cut("licon", strip.x, y, strip.net, "diff", strip.kind))
        geometry.add("li1", strip.x - t.rule("li.1") / 2, strip.li_y0,
                     strip.x + t.rule("li.1") / 2, strip.li_y1, strip.net)
        geometry.names.append((strip.net, "li1", strip.x, t.snap((strip.li_y0 + strip.li_y1) / 2)))
        if len(strip.licons) < 2:
            geometry.single_contacts.append(
                f"{strip.net}: {strip.kind} diffusion contact at x = {strip.x:.3f} has one licon")


def _gates(geometry, placement, template, routing):
    t = template
    l_half = t.nmos.l / 2
    poly_ext = t.rule("poly.8")
    pad_x = t.rule("licon.1") / 2 + t.rule("licon.8")
    pad_y = t.rule("licon.1") / 2 + t.rule("licon.8a")
    bar_half = t.rule("licon.1") / 2
    npc = t.rule("licon.15")
    low_row, high_row = t.middle.poly_contact_rows
    middle = (low_row + high_row) // 2

    # Poly reach of each gate in each contact row: a pad or a bar
    reach = {}
    for bar in routing.bars:
        for slot in bar.slots:
            half = pad_y if slot in bar.licons else bar_half
            reach[(slot, bar.row)] = (bar.net, half)

    for column in placement.gate_columns():
        gate = column.gate
        n_span = t.finger_span("nmos", gate.n.w) if gate.n else None
        p_span = t.finger_span("pmos", gate.p.w) if gate.p else None
        rows = {row: reach[(column.slot, row)] for row in (low_row, high_row)
                if (column.slot, row) in reach}
        if not rows:
            raise ValueError(f"{placement.name}: gate at slot {column.slot} has no poly contact")
        if gate.split:
            _, low_half = rows[low_row]
            _, high_half = rows[high_row]
            geometry.add("poly", column.x - l_half, n_span[0] - poly_ext, column.x + l_half,
                         t.track_y(low_row) + low_half, gate.n_gate)
            geometry.add("poly", column.x - l_half, t.track_y(high_row) - high_half,
                         column.x + l_half, p_span[1] + poly_ext, gate.p_gate)
            continue
        lows = [t.track_y(row) - half for row, (_, half) in rows.items()]
        highs = [t.track_y(row) + half for row, (_, half) in rows.items()]
        lo = n_span[0] - poly_ext if n_span else min(lows)
        hi = p_span[1] + poly_ext if p_span else max(highs)
        geometry.add("poly", column.x - l_half, lo, column.x + l_half, hi,
                     gate.n_gate or gate.p_gate)

    for bar in routing.bars:
        y = t.track_y(bar.row)
        if len(bar.slots) > 1:
            geometry.add("poly", t.column_x(bar.slots[0]) - l_half, y - bar_half,
                         t.column_x(bar.slots[-1]) + l_half, y + bar_half, bar.net)

        # Pads, filled between neighbouring licons so that no notch is left
        for group in bar.groups():
            rows = [bar.row] + ([middle] if any(slot in bar.stacked for slot in group) else [])
            low_y, high_y = min(t.track_y(row) for row in rows), max(t.track_y(row) for row in rows)
            geometry.add("poly", t.column_x(group[0]) - pad_x, low_y - pad_y,
                         t.column_x(group[-1]) + pad_x, high_y + pad_y, bar.net)
            geometry.add("li1", *_pad_li1(t, bar, group), bar.net)
            geometry.names.append((bar.net, "li1", t.column_x(group[0]), y))
            for slot in group:
                geometry.cuts.append(Cut("licon", t.column_x(slot), y, bar.net, "poly"))
                if slot in bar.stacked:
                    geometry.cuts.append(Cut("licon", t.column_x(slot), t.track_y(middle),
                                             bar.net, "poly"))
        if bar.contacts < 2:
            geometry.single_contacts.append(
                f"{bar.net}: poly contact at x = {t.column_x(bar.licons[0]):.3f}, y = {y:.3f} "
                f"has one licon ({_single_reason(bar, placement)})")

    # One npc band over both contact rows keeps npc.2 between neighbouring pads
    if routing.bars:
        low_y = t.track_y(low_row) - t.rule("licon.1") / 2 - npc
        high_y = t.track_y(high_row) + t.rule("licon.1") / 2 + npc
        geometry.add("npc", 0.0, low_y, geometry.width, high_y)


def _pad_li1(t, bar, group):
    """li1 of a licon group, over both rows of a stacked pad"""
    low, high = t.middle.poly_contact_rows
    rows = [bar.row] + ([(low + high) // 2] if any(slot in bar.stacked for slot in group) else [])
    boxes = [t.pad_li1(row, group) for row in rows]
    return boxes[0][0], min(box[1] for box in boxes), boxes[0][2], max(box[3] for box in boxes)


def _single_reason(bar, placement):
    if len(bar.slots) > 1:
        return "its other gates stand beside pads of other nets"
    gate = placement.at(bar.slots[0]).gate
    if gate.split:
        return "half of a split column"
    return "a lone gate beside a pad of another net on the other row"


def _routes(geometry, placement, template, routing):
    t = template
    li_half = t.rule("li.1") / 2
    m1_half = t.rule("m1.1") / 2
    cut_half = t.rule("ct.1") / 2
    m1_long = cut_half + t.rule("m1.5")
    m1_short = cut_half + t.rule("m1.4")

    for net, x, y0, y1 in routing.supplies:
        geometry.add("li1", x - li_half, y0, x + li_half, y1, net)

    for net, (tree, edges) in sorted(routing.paths.items()):
        for a, b in edges:
            if a[0] != b[0]:
                m, k = a[1], a[2]
                x, y = t.column_x(m), t.track_y(k)
                geometry.cuts.append(Cut("mcon", x, y, net, "li1"))
                geometry.add("li1", x - li_half, y - li_half, x + li_half, y + li_half, net)
                geometry.add("met1", x - m1_long, y - m1_short, x + m1_long, y + m1_short, net)
                continue
            half = li_half if a[0] == LI1 else m1_half
            layer = "li1" if a[0] == LI1 else "met1"
            xa, ya = t.column_x(a[1]), t.track_y(a[2])
            xb, yb = t.column_x(b[1]), t.track_y(b[2])
            geometry.add(layer, min(xa, xb) - half, min(ya, yb) - half,
                         max(xa, xb) + half, max(ya, yb) + half, net)

    # Pins on track crossings
    box = t.pins.min_size / 2
    for net, node in sorted(routing.pins.items()):
        x, y = t.column_x(node[1]), t.track_y(node[2])
        geometry.add("li1", x - li_half, y - li_half, x + li_half, y + li_half, net)
        geometry.labels.append(Label("li1_label", "li1_pin", net, x, y,
                                     (x - box, y - box, x + box, y + box)))


def _gap(a, b):
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return dx, dy


def fill_notches(geometry, layer, space, width):
    """Fill the gap between two shapes of one net that face each other closer than the
    spacing rule, which a via pad beside its own net's jog leaves"""
    rects = [r for r in geometry.rects if r.layer == layer and r.net]
    for a, b in [(a, b) for i, a in enumerate(rects) for b in rects[i + 1:] if a.net == b.net]:
        dx, dy = _gap(a, b)
        if dx > 1e-9 and dy < 1e-9 and dx < space - 1e-9:
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            if y1 - y0 >= width - 1e-9:
                geometry.add(layer, min(a.x1, b.x1), y0, max(a.x0, b.x0), y1, a.net)
        elif dy > 1e-9 and dx < 1e-9 and dy < space - 1e-9:
            x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
            if x1 - x0 >= width - 1e-9:
                geometry.add(layer, x0, min(a.y1, b.y1), x1, max(a.y0, b.y0), a.net)


def logic_cell(placement, routing, template):
    geometry = Geometry(placement.name, placement.width, template.row.height)
    frame(geometry, template)
    _diffusion(geometry, placement, template, routing)
    _gates(geometry, placement, template, routing)
    _routes(geometry, placement, template, routing)
    for net, other, node, near in routing.crowded:
        geometry.crowded.append((node[0], net, other, template.column_x(node[1]), template.track_y(node[2]),
                                 template.column_x(near[1]), template.track_y(near[2])))
    fill_notches(geometry, "li1", template.rule("li.3"), template.rule("li.1"))
    fill_notches(geometry, "met1", template.rule("m1.2"), template.rule("m1.1"))
    return geometry


def _check_sites(name, sites, least):
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < least:
        raise ValueError(f"{name}: {sites!r} sites, at least {least} needed")


def fill_cell(name, sites, template):
    _check_sites(name, sites, 1)
    geometry = Geometry(name, template.snap(sites * template.row.site_width), template.row.height)
    frame(geometry, template)
    return geometry


def tap_cell(name, sites, template):
    """Substrate and well ties joined to the VGND and VPWR rails, as in the kit's tapvpwrvgnd_1"""
    # A tie contact with its enclosure needs two sites between the side clearances
    _check_sites(name, sites, 2)
    t = template
    width = t.snap(sites * t.row.site_width)
    height = t.row.height
    geometry = Geometry(name, width, height)
    frame(geometry, template, wells=False)

    overhang = t.middle.nwell_overhang
    implant_enclosure = t.rule("nsd.5a")
    licon = t.rule("licon.1")
    enclosure = t.rule("licon.7")
    li_half = t.rule("li.1") / 2
    centre = width / 2
    half = licon / 2 + enclosure

    # Tie rows share the template's strips, inside the implant bands at the rails
    ties = (
        ("VGND", "psdm", max(t.nmos.diff_bottom, overhang + implant_enclosure), t.nmos.diff_top, 0.0),
        ("VPWR", "nsdm", t.pmos.diff_bottom,
         min(t.pmos.diff_top, height - overhang - implant_enclosure), height),
    )
    geometry.add("nwell", -overhang, t.middle.nwell_bottom, width + overhang,
                 height + overhang, "VPWR")
    geometry.add("nsdm", 0.0, -overhang, width, overhang)
    geometry.add("psdm", 0.0, height - overhang, width, height + overhang)
    for net, implant, y0, y1, rail in ties:
        y0, y1 = t.snap(y0), t.snap(y1)
        geometry.add("tap", centre - half, y0, centre + half, y1, net)
        # The ntap's nsdm reaches down to the ptap's psdm, so that it shares an edge
        # with the neighbours' nsdm rather than touching it at a corner (nsdm.1, nsdm.2)
        low = implant_top if implant == "nsdm" else y0 - implant_enclosure
        implant_top = y1 + implant_enclosure
        geometry.add(implant, 0.0, low, width, implant_top)
        rows = t.licon_rows(y0 + enclosure - t.rule("licon.5c"),
                            y1 - enclosure + t.rule("licon.5c"))
        for y in rows:
            geometry.cuts.append(Cut("licon", centre, y, net, "tap",
                                     "nmos" if implant == "psdm" else "pmos"))

        # Run the tie's li1 on to its rail
        li_y0 = t.snap(rows[0] - licon / 2 - t.rule("li.5"))
        li_y1 = t.snap(rows[-1] + licon / 2 + t.rule("li.5"))
        x0 = t.track_x(0) - li_half
        x1 = t.track_x(sites - 1) + li_half
        geometry.add("li1", x0, min(li_y0, rail), x1, max(li_y1, rail), net)
    return geometry
