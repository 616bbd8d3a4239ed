"""Characterisation runs and the corner Liberty files"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from everyfinger import function, lef, netlist
from everyfinger.characterise import CharacteriseError, arcs, deck, flop, liberty, measure, setup

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = Path("signoff") / "evf16.limits.toml"
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|no such command|undefined parameter|could not find a valid modelname|"
                        r"too (few|many) parameters|unknown (subckt|model)", re.I | re.M)
LOG_TAIL = 20


@dataclass
class Job:
    cell: object
    corner: object
    grid: object
    arcs: list
    states: list
    folder: Path
    floating: list = ()    # (output, disabled input levels) of each off-state capacitance run
    constraints: object = None   # setup, hold and pulse width settings of a clocked cell
    ports: tuple = ()            # the extracted netlist's order of the cell's ports
    nets: tuple = ()             # the extracted netlist's inner nets
    netlist: Path = None
    pdk_root: Path = None


def area(lef_path, name):
    """Width times height of the cell's LEF macro, in um2"""
    try:
        return round(math.prod(lef.macro_size(lef_path, name)), 6)
    except lef.LefError as error:
        raise CharacteriseError(str(error)) from None


def check_netlist(path, cell):
    """The extracted netlist holds the cell with the ports of its model"""
    try:
        subckts = netlist.parse(path)
    except netlist.NetlistError as error:
        raise CharacteriseError(f"extracted netlist of {cell.name}: {error}") from None
    found = [subckt for subckt in subckts if subckt.name == cell.name]
    if len(found) != 1:
        raise CharacteriseError(f"{path} holds no .subckt {cell.name}")
    if sorted(found[0].ports) != sorted(cell.ports):
        raise CharacteriseError(f"{path}: ports {' '.join(found[0].ports)} differ from the model's "
                                f"{' '.join(cell.ports)}")
    if not found[0].devices:
        raise CharacteriseError(f"{path}: {cell.name} has no transistor")
    return found[0]


def _tail(text):
    return "\n".join(text.rstrip().splitlines()[-LOG_TAIL:])


def batch(ngspice, folder, deck_name, what):
    """Run one deck in batch in its own folder and return the log; any error in the log stops the run"""
    log = Path(folder) / "ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run([ngspice, "-b", deck_name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(Path(folder).resolve())})
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise CharacteriseError(f"ngspice failed on {what} ({reason}); {log} ends:\n{_tail(text)}")
    return text


def simulate(job, ngspice):
    batch(ngspice, job.folder, "deck.sp", f"{job.cell.name} at {job.corner.name}")

    # A clocked cell's leakage is an operating point started from the states its deck set
    if job.cell.clocked_on:
        batch(ngspice, job.folder, flop.write_leakage_deck(job), f"{job.cell.name} leakage at {job.corner.name}")


def prepare(job, netlist_path, pdk_root):
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    (job.folder / ".spiceinit").write_text(deck.SPICEINIT)
    if job.cell.clocked_on:
        text = flop.deck_text(job.cell, netlist_path, job.ports, job.nets, job.corner, job.grid, job.constraints,
                              pdk_root)
    else:
        text = deck.deck_text(job.cell, netlist_path, job.corner, job.arcs, job.states, job.grid, pdk_root,
                              job.floating)
    (job.folder / "deck.sp").write_text(text)


def _table(values, points, figure):
    table = [[None] * (1 + max(point.column for point in points)) for _ in range(1 + max(point.row for point in points))]
    for point in points:
        table[point.row][point.column] = figure(values[(point.row, point.column)])
    return table


def merge_slower(kept, new):
    """The slower of two figures at every place, where each is an Edge or a delay in ns"""
    def delay(value):
        return value.delay if isinstance(value, measure.Edge) else value
    return {place: value if place not in kept or delay(value) > delay(kept[place]) else kept[place]
            for place, value in new.items()}


def _power_table(edges, points):
    return _table(edges, points, lambda value: value)


def combinational_entries(measured, points):
    """Liberty entries of each output's combinational arcs, from (arc, {place: {edge name: Edge}}) pairs.

    Each related pin, output and sense gets one entry that keeps the slowest side state at every
    point and edge. A pin with both senses gives two entries, and the internal power of each
    carries a when that names the side states of its sense."""
    merged = {}
    for arc, edges_by_place in measured:
        key = (arc.output, arc.related, arc.sense)
        entry = merged.setdefault(key, {"sides": [], "edges": {}})
        entry["sides"].append(arc.side_levels)
        for place, edges in edges_by_place.items():
            for edge_name, edge in edges.items():
                entry["edges"][(place, edge_name)] = measure.slower(entry["edges"].get((place, edge_name)), edge)

    # Count the senses of each related pin and output
    senses = {}
    for output, related, sense in merged:
        senses.setdefault((output, related), set()).add(sense)

    entries = {}
    for (output, related, sense), found in sorted(merged.items()):
        entry = {"related": related, "sense": sense}
        if len(senses[(output, related)]) > 1:
            entry["power_when"] = arcs.any_of(found["sides"])
        for edge_name in ("rise", "fall"):
            edges = {place: edge for (place, name), edge in found["edges"].items() if name == edge_name}
            if len(edges) != len(points):
                raise CharacteriseError(f"{related} to {output} {sense}: {len(edges)} {edge_name} edges "
                                        f"were measured, expected {len(points)}")
            entry[f"delay_{edge_name}"] = _table(edges, points, lambda edge: edge.delay)
            entry[f"slew_{edge_name}"] = _table(edges, points, lambda edge: edge.slew)
            entry[f"energy_{edge_name}"] = _table(edges, points, lambda edge: edge.energy)
        entries.setdefault(output, []).append(entry)
    return entries


def figures(job, cell_area, footprint):
    """The cell's Liberty figures from the files of a finished run"""
    vdd = job.corner.vdd
    leakage = [measure.supply_power(job.folder / deck.state_name(index), vdd) for index in range(len(job.states))]
    by_state = {tuple(sorted(levels.items())): power for levels, power in zip(job.states, leakage)}
    points = deck.points(job.grid)
    combinational = []
    capacitance = {}
    nominal = job.grid.nominal_index()

    def leak(arc, level):
        return by_state[tuple(sorted({**arc.side_levels, arc.related: level}.items()))]

    def note_capacitance(pin, rising_charge, falling_charge):
        old = capacitance.get(pin, (0.0, 0.0))
        capacitance[pin] = (max(old[0], rising_charge / vdd), max(old[1], -falling_charge / vdd))

    three_state = {}
    for index, arc in enumerate(job.arcs):
        wave = {(point.row, point.column): job.folder / deck.wave_name(index, point) for point in points}
        found = three_state.setdefault(arc.output, {"enable": {}, "disable": {}, "power": {}})

        if arc.kind == arcs.ENABLE:
            disabled, enabled = leak(arc, 1 - arc.enabling), leak(arc, arc.enabling)
            measured = {place: measure.enable_point(wave[place], arc, deck.after_hold(point), job.grid, vdd,
                                                    disabled, enabled)
                        for place, point in zip(wave, points)}
            edge_name = "rise" if arc.driven else "fall"
            # Keep the slowest data state at each point
            kept = found["enable"].setdefault(arc.related, {"sense": arc.sense, "edges": {}})["edges"]
            kept[edge_name] = merge_slower(kept.get(edge_name, {}), {place: result.edge
                                                                     for place, result in measured.items()})

            # Enabling and disabling energy of this data state, keyed by the output's direction
            other_name = "fall" if arc.driven else "rise"
            found["power"][(arc.related, arcs.when(arc.side_levels))] = {
                edge_name: {place: result.edge.energy for place, result in measured.items()},
                other_name: {place: result.disable_energy for place, result in measured.items()}}

            result = measured[nominal]
            charges = (result.edge.charge, result.disable_charge)
            note_capacitance(arc.related, max(charges), min(charges))
            continue

        if arc.kind == arcs.DISABLE:
            # The held output carries no current into its load, so each slew's delay stands in every column
            edge_name = "fall" if arc.driven else "rise"
            by_row = {point.row: measure.disable_point(job.folder / deck.wave_name(index, point), arc, point, vdd,
                                                       deck.held_level(arc, vdd), deck.disable_stop(point, job.grid))
                      for point in deck.disable_points(job.grid)}
            delays = {(point.row, point.column): by_row[point.row] for point in points}
            kept = found["disable"].setdefault(arc.related, {"sense": arc.sense, "edges": {}})["edges"]
            kept[edge_name] = merge_slower(kept.get(edge_name, {}), delays)
            continue

        measured = {place: measure.arc_point(wave[place], arc, point, job.grid, vdd, leak(arc, 0), leak(arc, 1))
                    for place, point in zip(wave, points)}
        combinational.append((arc, measured))

        # Input capacitance at the nominal point, the largest over side states
        edges = measured[nominal]
        rising, falling = (edges["fall"], edges["rise"]) if arc.sense == arcs.NEGATIVE else (edges["rise"], edges["fall"])
        note_capacitance(arc.related, rising.charge, falling.charge)

    # Off-state capacitance of each three-state output, the largest over disabled states
    off = {}
    for output, levels in job.floating:
        rising, falling = measure.off_capacitance(job.folder / deck.capacitance_name(output, levels), vdd,
                                                  deck.sweep_times())
        off[output] = max(off.get(output, 0.0), (rising + falling) / 2)

    output_pins = []
    timing = combinational_entries(combinational, points)
    for output in job.cell.outputs:
        pin = {"name": output, "function": liberty.driven_function(
                   next(a for a in job.cell.assignments if a.output == output).expression),
               "arcs": timing.get(output, [])}
        condition = arcs.three_state_condition(job.cell, output)
        if condition:
            pin.update(_three_state_entries(three_state.get(output), points, condition, off.get(output), output))
        output_pins.append(pin)

    return {
        "name": job.cell.name,
        "area": cell_area,
        "footprint": footprint,
        "slews": list(job.grid.slews),
        "loads": list(job.grid.loads),
        "nominal": list(job.grid.nominal),
        "max_transition": job.grid.slews[-1],
        "max_capacitance": job.grid.loads[-1],
        "leakage": [(arcs.when(levels), power) for levels, power in zip(job.states, leakage)],
        "inputs": [{"name": pin, "rise_capacitance": capacitance[pin][0], "fall_capacitance": capacitance[pin][1]}
                   for pin in job.cell.inputs],
        "outputs": output_pins,
    }


def _three_state_entries(found, points, condition, off_capacitance, output):
    """Liberty entries of a three-state output: its condition, off-state capacitance and arcs"""
    if not found or not found["enable"] or not found["disable"]:
        raise CharacteriseError(f"{output} floats when {condition} but no enable or disable arc was simulated")
    if off_capacitance is None:
        raise CharacteriseError(f"{output} floats when {condition} but its off-state capacitance was not simulated")
    timing = []
    for kind, key in ((arcs.ENABLE, "enable"), (arcs.DISABLE, "disable")):
        for related, entry in sorted(found[key].items()):
            missing = {"rise", "fall"} - set(entry["edges"])
            if missing:
                raise CharacteriseError(f"{related} to {output}: no {key} {missing.pop()} edge was simulated")
            tables = {}
            for edge_name, by_place in entry["edges"].items():
                if kind == arcs.ENABLE:
                    tables[f"delay_{edge_name}"] = _table(by_place, points, lambda edge: edge.delay)
                    tables[f"slew_{edge_name}"] = _table(by_place, points, lambda edge: edge.slew)
                else:
                    tables[f"delay_{edge_name}"] = _table(by_place, points, lambda delay: delay)
            timing.append({"related": related, "sense": entry["sense"], "type": kind, **tables})
    power = [{"related": related, "when": when, "rise": _power_table(edges["rise"], points),
              "fall": _power_table(edges["fall"], points)}
             for (related, when), edges in sorted(found["power"].items())]
    return {"three_state": condition, "capacitance": off_capacitance, "three_state_arcs": timing,
            "three_state_power": power}


def _processes():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_jobs(jobs, ngspice, processes=None, log=print, label="evf characterise"):
    """One ngspice process per cell and corner, one thread each, as many at once as there are cores"""
    workers = min(processes or _processes(), len(jobs))
    log(f"{label}: {len(jobs)} runs on {workers} processes")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(simulate, job, ngspice): job for job in jobs}
        failures = []
        for future, job in running.items():
            try:
                future.result()
                log(f"{label}: {job.cell.name} at {job.corner.name} simulated")
            except CharacteriseError as error:
                failures.append(str(error))
    if failures:
        raise CharacteriseError("\n".join(failures))


def find_ngspice():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH; install ngspice 45 to characterise")
    return ngspice


def characterise(cell_files, corners, build, pdk_root, library, processes=None, log=print):
    """Characterise every logic cell at every corner and write one Liberty file per corner"""
    ngspice = find_ngspice()
    build = Path(build)
    cells = [function.read_cell(path) for path in cell_files]
    areas = {cell.name: area(build / "lef" / "cells" / f"{cell.name}.lef", cell.name) for cell in cells}

    jobs = []
    for path, cell in zip(cell_files, cells):
        if cell.kind in function.NO_LOGIC:
            continue
        grid = setup.read_grid(path)
        constraints = setup.constraint_table(path)
        if cell.clocked_on:
            constraints = flop.read_constraints(constraints, path)
        elif constraints is not None:
            raise CharacteriseError(f"{path}: [characterise.constraints] is only for a cell with clocked_on")
        netlist_path = build / "extracted" / f"{cell.name}.spice"
        extracted = check_netlist(netlist_path, cell)
        if cell.clocked_on:
            for corner in corners:
                job = Job(cell, corner, grid, [], [], build / "char" / corner.name / cell.name,
                          constraints=constraints, ports=tuple(extracted.ports), nets=flop.inner_nets(extracted),
                          netlist=netlist_path, pdk_root=Path(pdk_root))
                prepare(job, netlist_path, pdk_root)
                jobs.append(job)
            continue
        cell_arcs = arcs.find_arcs(cell)
        floating = arcs.floating_states(cell)
        for corner in corners:
            job = Job(cell, corner, grid, cell_arcs, arcs.states(cell), build / "char" / corner.name / cell.name,
                      floating)
            prepare(job, netlist_path, pdk_root)
            jobs.append(job)
    if not jobs:
        raise CharacteriseError("no cell with logic to characterise")

    run_jobs(jobs, ngspice, processes, log)

    # Figures, then one Liberty file per corner
    written = []
    families = {path.stem: _family(path) for path in cell_files}
    for corner in corners:
        entries = []
        for cell in cells:
            footprint = f"{library}__{families[cell.name]}" if families[cell.name] else None
            if cell.kind in function.NO_LOGIC:
                entries.append({"name": cell.name, "area": areas[cell.name], "supplies": cell.supplies})
                continue
            job = next(job for job in jobs if job.cell.name == cell.name and job.corner.name == corner.name)
            if cell.clocked_on:
                entry = flop.figures(job, areas[cell.name], footprint, job.constraints)
            else:
                entry = figures(job, areas[cell.name], footprint)
            (job.folder / "figures.json").write_text(json.dumps(entry, indent=1) + "\n")
            entries.append(entry)
        path = liberty.write_library(build / "lib" / corner.lib_name, corner, entries)
        log(f"evf characterise: wrote {path}")
        written.append(path)
    return written


def _family(path):
    try:
        return tomllib.loads(Path(path).read_text()).get("family")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the family of {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="evf characterise",
                                     description="Simulate each cell at each corner and write the Liberty files.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every file in cells/)")
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=ROOT / LIMITS, help="file whose [[corner]] entries to use")
    parser.add_argument("--corner", action="append", help="only this corner (may be given again)")
    parser.add_argument("--processes", type=int, help="parallel ngspice processes (default: the cores given)")
    args = parser.parse_args(argv)

    try:
        corners = setup.read_corners(args.limits)
        if args.corner:
            unknown = sorted(set(args.corner) - {corner.name for corner in corners})
            if unknown:
                raise CharacteriseError(f"no corner {unknown[0]} in {args.limits}")
            corners = [corner for corner in corners if corner.name in args.corner]
        if args.cells:
            files = [args.cells_dir / f"{name}.toml" for name in args.cells]
        else:
            files = sorted(args.cells_dir.glob("*.toml"))
        if not files:
            raise CharacteriseError(f"no cell files in {args.cells_dir}")
        library = corners[0].library.split("__")[0]
        characterise(files, corners, args.build, lef.pdk_root(), library, args.processes)
    except (CharacteriseError, function.FunctionError, lef.LefError) as error:
        print(f"evf characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
