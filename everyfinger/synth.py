"""Cell synthesis from cell file to GDS"""

import sys
import time
import tomllib
import traceback
from pathlib import Path

from . import draw, euler, fold, function, geometry, netlist, place, route, sizing, yieldcheck
from . import template as rule_table
from .model import Subckt


# Ranked orders tried by the router before the cell is given up
ROUTE_TRIES = 24

# Stages of routing: with every via pad clear of other nets' met1 by the margin, without
# that margin, and without the margin or stacked poly licons
MARGIN = "with the via pad margin"
NO_MARGIN = "without the via pad margin"
UNSTACKED = "without the via pad margin or stacked licons"


class SynthError(RuntimeError):
    pass


def cell_names(root):
    return sorted(path.stem for path in (Path(root) / "cells").glob("*.toml"))


def _special(name, table, template):
    kind = table.get("kind")
    sites = table.get("sites")
    extra = set(table) - {"kind", "sites", "ports", "function", "characterise"}
    if extra:
        raise SynthError(f"cells/{name}.toml: unknown key '{sorted(extra)[0]}'")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise SynthError(f"cells/{name}.toml: key 'sites' must be a whole number of sites")
    if kind == "tap":
        return geometry.tap_cell(name, sites, template)
    return geometry.fill_cell(name, sites, template)


def _draw(cell, template, out):
    """Draw with PDKMaster; fall back to gdstk only where PDKMaster fails"""
    try:
        return draw.draw(cell, template, out, draw.PDKMASTER), ""
    except Exception as error:
        reason = f"PDKMaster failed: {type(error).__name__}: {error}"
        print(f"evf: {cell.name}: {reason}; drawing with gdstk", file=sys.stderr)
        traceback.print_exc()
        return draw.draw(cell, template, out, draw.GDSTK), reason


def route_first(name, ranked, template, tries=ROUTE_TRIES, unstacked=None):
    """Route the ranked orders in turn and keep the first that routes with every via pad
    clear of other nets' met1 by the yield margin; where none does, the first that routes
    with pads within it; and where none does either, the first of unstacked() (the orders
    placed without stacked licons) that routes so. Return the order, its routing, the
    failures (rank, stage, reason), the stage that routed and the rank among how many."""
    if not ranked:
        raise SynthError(f"{name}: the orderer gave no order")
    failures = []
    stages = [(MARGIN, ranked), (NO_MARGIN, ranked)]
    if unstacked is not None:
        stages.append((UNSTACKED, None))
    for stage, orders in stages:
        if orders is None:
            orders = unstacked()
        for rank, candidate in enumerate(orders[:tries], start=1):
            try:
                routing = route.route(candidate.placement, template, stage == MARGIN)
                return candidate, routing, failures, stage, (rank, len(orders))
            except route.RouteError as error:
                failures.append((rank, stage, str(error)))
    first = failures[0][2]
    raise SynthError(f"{name}: none of the first {min(tries, len(ranked))} of {len(ranked)} "
                     f"ranked orders routes; rank 1: {first}")


def synth_cell(name, root, build, template):
    root, build = Path(root), Path(build)
    path = root / "cells" / f"{name}.toml"
    try:
        table = tomllib.loads(path.read_text())
    except OSError:
        raise SynthError(f"no cell file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SynthError(f"{path} is not valid TOML: {error}") from None

    schematic = build / "schematic" / f"{name}.spice"
    report = [f"# Synthesis report, written by evf synth {name}", f"cell {name}"]
    if table.get("kind") in function.NO_LOGIC:
        ports = function.read_cell(path, template=template).ports
        cell = _special(name, table, template)
        sizing.write_schematic(Subckt(name=name, ports=ports, devices=()), schematic,
                               f"{table['kind']} cell, no devices")
        report.append(f"kind {table['kind']}")
    else:
        spec = sizing.load_cell(name, root)
        family = netlist.read(spec.netlist, template)
        sized = sizing.size(family, spec, template)
        sizing.write_schematic(sized, schematic, spec.netlist.relative_to(root).as_posix())

        fingers = fold.fold(sized, template)
        ranked = euler.rank(name, fingers, template, ports=sized.ports)
        chosen, routing, failures, stage, (rank, orders) = route_first(
            name, ranked, template,
            unstacked=lambda: euler.rank(name, fingers, template, ports=sized.ports, stack=False))
        order, placement = chosen.order, chosen.placement
        cell = geometry.logic_cell(placement, routing, template)

        report.append(f"family {spec.family}, drive {spec.drive}")
        report.extend(str(trim) for trim in sized.trims)
        for device in sized.devices:
            count = sum(1 for finger in fingers if finger.device == device.name)
            widths = sorted({finger.w for finger in fingers if finger.device == device.name})
            report.append(f"device {device.name} {device.kind} W {device.w:.3f} um in "
                          f"{count} {'finger' if count == 1 else 'fingers'} of "
                          f"{', '.join(f'{w:.3f}' for w in widths)} um")
        report.append(f"order rank {rank} of {orders}: "
                      f"diffusion breaks {order.breaks}, width {chosen.slots} half sites, "
                      f"poly contacts with one licon {chosen.single_poly}")
        report.extend(f"order rank {rank} not routed {kind}: {reason}"
                      for rank, kind, reason in failures)
        report.append(f"routed {stage}")
        report.append(f"columns {len(placement.columns)} on half sites")
        report.extend(placement.notes)
        report.append(f"router passes {routing.passes}")

    gds = build / "gds" / f"{name}.gds"
    backend, reason = _draw(cell, template, gds)

    # Name the nets beside the GDS for the yield report
    yieldcheck.write_nets(cell, gds.with_suffix(".nets"))

    sites = round(cell.width / template.row.site_width)
    report.insert(2, f"drawn by {backend}" + (f" ({reason})" if reason else ""))
    report.append(f"size {cell.width:.3f} x {cell.height:.3f} um, {sites} sites, "
                  f"area {cell.width * cell.height:.4f} um2")
    for entry in cell.single_contacts:
        report.append(f"single contact: {entry}")

    out = build / "report" / f"{name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(report) + "\n")
    return backend


def main(args):
    template = rule_table.load()
    root = Path(args.root)
    names = args.cells or cell_names(root)
    if not names:
        raise SynthError(f"no cells under {root / 'cells'}")
    failed = []
    for name in names:
        start = time.monotonic()
        print(f"evf synth: {name} ...", flush=True)
        try:
            backend = synth_cell(name, root, root / "build", template)
        except (SynthError, netlist.NetlistError, sizing.CellError, fold.FoldError,
                euler.OrderError, place.PlaceError, route.RouteError, draw.DrawError,
                ValueError) as error:
            print(f"evf: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"evf synth: {name} drawn by {backend} in {time.monotonic() - start:.1f} s",
              flush=True)
    if failed:
        print(f"evf: {len(failed)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0
