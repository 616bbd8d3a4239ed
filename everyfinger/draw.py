"""GDS from cell geometry"""

from pathlib import Path

PDKMASTER = "pdkmaster"
GDSTK = "gdstk"

# Layers that PDKMaster's SKY130 technology has, by the names geometry uses
PDKMASTER_WIRES = {"li1": "li", "met1": "m1", "poly": "poly"}
PDKMASTER_MASKS = {"diff": "difftap", "tap": "difftap", "nwell": "nwm", "nsdm": "nsdm",
                   "psdm": "psdm", "standardc": "areaid_sc", "boundary": "prBoundary"}
# Layers drawn after the export, which PDKMaster's technology lacks
AFTER_EXPORT = ("npc",)


class DrawError(RuntimeError):
    pass


def _canvas(template):
    """flexcell's canvas, configured from the rule table"""
    from c4m.flexcell.canvas import StdCellCanvas
    from c4m.pdk.sky130 import pdkmaster as kit

    prims = kit.tech.primitives
    return StdCellCanvas(
        tech=kit.tech,
        nmos=prims["nfet_01v8"], nmos_min_w=template.nmos.min_w,
        pmos=prims["pfet_01v8"], pmos_min_w=template.pmos.min_w,
        l=template.nmos.l,
        cell_height=template.row.height,
        cell_horplacement_grid=template.row.site_width,
        m1_vssrail_width=template.rails.width,
        m1_vddrail_width=template.rails.width,
        well_edge_height=template.middle.nwell_bottom,
        inside=prims["areaid_sc"],
    )


def _nets(geometry):
    names = set()
    for rect in geometry.rects:
        if rect.net:
            names.add(rect.net)
    for cut in geometry.cuts:
        names.add(cut.net)
    for transistor in geometry.transistors:
        names.update((transistor.gate, transistor.left, transistor.right))
    for label in geometry.labels:
        names.add(label.text)
    names.update(("VGND", "VPWR", "VNB", "VPB"))
    return sorted(names)


def _well_net(geometry):
    """Net of the n-well: VPB in a logic cell, VPWR in a tap"""
    wells = {rect.net for rect in geometry.rects if rect.layer == "nwell"}
    if len(wells) != 1 or None in wells:
        raise DrawError(f"{geometry.name}: the n-well must carry one net, not {sorted(map(str, wells))}")
    return wells.pop()


def _pdkmaster_layout(geometry, template):
    from c4m.pdk.sky130 import pdkmaster as kit
    from pdkmaster.io.klayout import export2db
    from pdkmaster.technology import geometry as geo
    from pdkmaster.technology import property_ as prp

    canvas = _canvas(template)
    prims = kit.tech.primitives
    circuit = kit.cktfab.new_circuit(name=geometry.name)
    ports = {label.text for label in geometry.labels}
    nets = {name: circuit.new_net(name=name, external=name in ports) for name in _nets(geometry)}

    # Transistors as circuit instances
    devices = []
    for index, transistor in enumerate(geometry.transistors):
        if transistor.kind == "nmos":
            prim = canvas._nmos
            w = transistor.y1 - transistor.y0
            if w < prim.computed.min_w - 1e-9:
                prim = prims["nfet_01v8_sc"]
            bulk = "VNB"
        else:
            prim = canvas._pmos
            w = transistor.y1 - transistor.y0
            bulk = "VPB"
        inst = circuit.instantiate(prim, name=f"M{index}", l=canvas._l, w=round(w, 3))
        nets[transistor.left].childports += inst.ports["sourcedrain1"]
        nets[transistor.gate].childports += inst.ports["gate"]
        nets[transistor.right].childports += inst.ports["sourcedrain2"]
        nets[bulk].childports += inst.ports["bulk"]
        devices.append((inst, transistor))

    layouter = kit.layoutfab.new_circuitlayouter(
        circuit=circuit, boundary=geo.Rect(left=0.0, bottom=0.0, right=geometry.width,
                                           top=geometry.height))
    layout = layouter.layout

    for inst, transistor in devices:
        layouter.place(inst, x=transistor.x, y=(transistor.y0 + transistor.y1) / 2,
                       sd_width=transistor.sd_width)

    # Contacts and vias
    licon, mcon = prims["licon"], prims["mcon"]
    difftap, poly = prims["difftap"], prims["poly"]
    implant = {"nmos": canvas._nimplant, "pmos": canvas._pimplant}
    tall = prp.Enclosure((template.rule("licon.5a"), template.rule("licon.5c"))).tall()
    tap_enclosure = prp.Enclosure((template.rule("licon.5a"), template.rule("licon.7"))).tall()
    poly_enclosure = prp.Enclosure((template.rule("licon.8"), template.rule("licon.8a"))).tall()
    li_enclosure = prp.Enclosure((0.0, template.rule("li.5"))).tall()
    pad_li_enclosure = prp.Enclosure((0.0, template.rule("li.5"))).wide()
    m1_enclosure = prp.Enclosure((template.rule("m1.4"), template.rule("m1.5"))).wide()
    for cut in geometry.cuts:
        net = nets[cut.net]
        if cut.layer == "mcon":
            layouter.add_wire(net=net, wire=mcon, x=cut.x, y=cut.y, rows=1, columns=1,
                              top_enclosure=m1_enclosure)
        elif cut.bottom == "poly":
            layouter.add_wire(net=net, wire=licon, x=cut.x, y=cut.y, bottom=poly, rows=1,
                              columns=1, bottom_enclosure=poly_enclosure,
                              top_enclosure=pad_li_enclosure)
        else:
            # Give a tie the implant opposite to its strip's devices
            kind = cut.kind
            if cut.bottom == "tap":
                kind = "pmos" if cut.kind == "nmos" else "nmos"
            params = dict(bottom=difftap, bottom_implant=implant[kind], rows=1, columns=1,
                          bottom_enclosure=tap_enclosure if cut.bottom == "tap" else tall,
                          top_enclosure=li_enclosure)
            if cut.kind == "pmos":
                params.update(bottom_well=canvas._nwell, well_net=nets[_well_net(geometry)])
            layouter.add_wire(net=net, wire=licon, x=cut.x, y=cut.y, **params)

    # Wires and masks
    for rect in geometry.rects:
        shape = geo.Rect(left=rect.x0, bottom=rect.y0, right=rect.x1, top=rect.y1)
        if rect.layer in PDKMASTER_WIRES:
            layouter.add_wire(net=nets[rect.net] if rect.net else nets["VGND"],
                              wire=prims[PDKMASTER_WIRES[rect.layer]], shape=shape)
        elif rect.layer in PDKMASTER_MASKS:
            net = nets[rect.net] if rect.net and rect.layer in ("diff", "tap", "nwell") else None
            layout.add_shape(layer=prims[PDKMASTER_MASKS[rect.layer]], net=net, shape=shape)
        elif rect.layer not in AFTER_EXPORT:
            raise DrawError(f"{geometry.name}: PDKMaster has no layer for {rect.layer}")

    return export2db(layout, gds_layers=kit.gds_layers, cell_name=geometry.name, merge=True)


def _finish(db_layout, geometry, template):
    """Draw what PDKMaster's technology lacks: npc, tap diffusion and the kit's label layers"""
    import klayout.db as db

    cell = db_layout.cell(geometry.name)
    dbu = db_layout.dbu

    def layer(name):
        number, datatype = template.layer(name)
        return db_layout.layer(number, datatype)

    def box(x0, y0, x1, y1):
        return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))

    for rect in geometry.rects:
        if rect.layer in AFTER_EXPORT:
            cell.shapes(layer(rect.layer)).insert(box(rect.x0, rect.y0, rect.x1, rect.y1))

    # Tap diffusion goes on the kit's tap layer
    taps = [rect for rect in geometry.rects if rect.layer == "tap"]
    if taps:
        diff = cell.shapes(layer("diff"))
        cell.shapes(layer("tap")).insert(db.Region(diff))
        diff.clear()

    for label in geometry.labels:
        cell.shapes(layer(label.pin_layer)).insert(box(*label.pin))
        cell.shapes(layer(label.layer)).insert(
            db.Text(label.text, db.Trans(round(label.x / dbu), round(label.y / dbu))))
    return db_layout


def _gdstk_library(geometry, template):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(geometry.name)
    half = {"licon": template.rule("licon.1") / 2, "mcon": template.rule("ct.1") / 2}

    for rect in geometry.rects:
        number, datatype = template.layer(rect.layer)
        cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                 layer=number, datatype=datatype))
    for cut in geometry.cuts:
        number, datatype = template.layer(cut.layer)
        size = half[cut.layer]
        cell.add(gdstk.rectangle((cut.x - size, cut.y - size), (cut.x + size, cut.y + size),
                                 layer=number, datatype=datatype))
    for label in geometry.labels:
        number, datatype = template.layer(label.pin_layer)
        cell.add(gdstk.rectangle(label.pin[:2], label.pin[2:], layer=number, datatype=datatype))
        number, datatype = template.layer(label.layer)
        cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=datatype))
    return library


def draw(geometry, template, out, backend=PDKMASTER):
    """Write the GDS; return the backend that drew it"""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if backend == PDKMASTER:
        db_layout = _pdkmaster_layout(geometry, template)
        _finish(db_layout, geometry, template)
        db_layout.write(str(out))
    elif backend == GDSTK:
        _gdstk_library(geometry, template).write_gds(str(out))
    else:
        raise DrawError(f"unknown drawing backend {backend}")
    if not out.is_file() or out.stat().st_size == 0:
        raise DrawError(f"{geometry.name}: {backend} wrote no GDS")
    return backend
