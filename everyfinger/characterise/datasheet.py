"""Datasheets beside the kit's cells"""

import argparse
import dataclasses
import datetime
import shutil
import subprocess
import sys
from pathlib import Path

from everyfinger import lef, verilog
from everyfinger.characterise import CharacteriseError, arcs, bench, liberty, run, setup

ROOT = Path(__file__).resolve().parent.parent.parent
KIT = "sky130_fd_sc_hd"
KIT_LEF = Path("sky130A") / "libs.ref" / KIT / "lef" / f"{KIT}.lef"
KIT_LIB = Path("sky130A") / "libs.ref" / KIT / "lib"
PICTURE = Path(__file__).resolve().parent.parent / "klayout" / "picture.py"
LAYER_PROPERTIES = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WRITER = "evf datasheet"


def at_nominal(figures):
    """Figures of the first arc's tables and the input pins at the grid's nominal point"""
    row, column = figures["slews"].index(figures["nominal"][0]), figures["loads"].index(figures["nominal"][1])
    arc = figures["outputs"][0]["arcs"][0]
    leakage = [value for _, value in figures["leakage"]]
    inputs = figures["inputs"]
    return {
        "capacitance_ff": 1000 * max((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2 for pin in inputs),
        "table_rise_ps": 1000 * arc["delay_rise"][row][column],
        "table_fall_ps": 1000 * arc["delay_fall"][row][column],
        "slew_rise_ps": 1000 * arc["slew_rise"][row][column],
        "slew_fall_ps": 1000 * arc["slew_fall"][row][column],
        "energy_fj": 1000 * (arc["energy_rise"][row][column] + arc["energy_fall"][row][column]),
        "leakage_nw": sum(leakage) / len(leakage),
    }


def kit_table_delays(pdk_root, corner, kit_cell, related, output, nominal):
    """(rise, fall) in ps from the kit's own Liberty of the corner"""
    path = Path(pdk_root) / KIT_LIB / f"{KIT}__{corner.library.split('__', 1)[1]}.lib"
    group = liberty.cell_group(path, kit_cell)
    timing = next((timing for timing in group.one("pin", output).all("timing")
                   if timing.attributes.get("related_pin") == [related]), None)
    if timing is None:
        raise CharacteriseError(f"{path}: {kit_cell} has no arc from {related} to {output}")
    return tuple(1000 * liberty.interpolate(timing.one(table), *nominal) for table in ("cell_rise", "cell_fall"))


def _commit(out_dir):
    """The commit of the sources, leaving out the datasheets that the run rewrites"""
    leave_out = f":(exclude){Path(out_dir).resolve().relative_to(ROOT)}" if Path(out_dir).resolve().is_relative_to(ROOT) else "."
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=ROOT, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", leave_out],
                               capture_output=True, text=True, cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CharacteriseError("cannot read the commit that the datasheet run is made at") from None
    return head + (" with uncommitted changes" if dirty else "")


def _number(value, digits=1):
    return f"{value:.{digits}f}"


def _share(value, reference):
    change = 100 * (value - reference) / reference
    return f"{abs(change):.0f}% {'slower' if change > 0 else 'faster'}"


def write_markdown(path, cell, kit_cell, sizes, picture, results, commit, day):
    """results: {corner name: {'own': {...}, 'kit': {...}}}"""
    own_size, kit_size = sizes
    lines = [f"# {cell.name}", "",
             f"<!-- Written by {WRITER} (make datasheets); edit the generator, not this file. -->", "",
             f"`{cell.name}` computes `{cell.function}`. It is {own_size[0]:.3f} um wide and "
             f"{own_size[1]:.3f} um tall. The table sets it beside `{kit_cell}`, the kit's cell of the same "
             "function and drive.", "",
             f"![{cell.name}]({picture.name})", "",
             "## Figures", "",
             "| figure | unit | corner | " + f"`{cell.name}` | `{kit_cell}` | run |",
             "| --- | --- | --- | --- | --- | --- |",
             f"| area | um2 | | {own_size[0] * own_size[1]:.3f} | {kit_size[0] * kit_size[1]:.3f} | LEF |"]
    rows = (
        ("delay, worse edge", "ps", "drive_ps", "drive"),
        ("delay, output rising", "ps", "drive_rise_ps", "drive"),
        ("delay, output falling", "ps", "drive_fall_ps", "drive"),
        ("delay, output rising", "ps", "table_rise_ps", "characterise"),
        ("delay, output falling", "ps", "table_fall_ps", "characterise"),
        ("delay, output rising", "ps", "kit_rise_ps", "kit Liberty"),
        ("delay, output falling", "ps", "kit_fall_ps", "kit Liberty"),
        ("output slew, rising", "ps", "slew_rise_ps", "characterise"),
        ("output slew, falling", "ps", "slew_fall_ps", "characterise"),
        ("input capacitance", "fF", "capacitance_ff", "characterise"),
        ("internal energy, rise plus fall", "fJ", "energy_fj", "characterise"),
        ("leakage, mean of the input states", "nW", "leakage_nw", "characterise"),
    )
    for label, unit, key, source in rows:
        for corner, pair in results.items():
            own, kit = pair["own"].get(key), pair["kit"].get(key)
            digits = 3 if key in ("capacitance_ff", "leakage_nw") else 1
            values = [_number(value, digits) if value is not None else "" for value in (own, kit)]
            lines.append(f"| {label} | {unit} | {corner} | {values[0]} | {values[1]} | {source} |")
    lines += ["", "## Notes", ""]
    for corner, pair in results.items():
        own, kit = pair["own"], pair["kit"]
        lines.append(f"At {corner}, the worse edge of `{cell.name}` is {_share(own['drive_ps'], kit['drive_ps'])} "
                     f"than that of `{kit_cell}` on the same bench, and its leakage is "
                     f"{own['leakage_nw'] / kit['leakage_nw']:.3g} times the kit cell's. The kit's own Liberty gives "
                     f"{kit['kit_rise_ps']:.1f} ps rising and {kit['kit_fall_ps']:.1f} ps falling where the bench gives "
                     f"{kit['drive_rise_ps']:.1f} ps and {kit['drive_fall_ps']:.1f} ps on the kit cell.")
        lines.append("")
    lines.append(f"`{cell.name}` takes {own_size[0] * own_size[1] / (kit_size[0] * kit_size[1]):.3g} times the "
                 "kit cell's area.")
    lines += ["", "## Runs", "",
              f"Every figure comes from one run of `make datasheets` at commit {commit} on {day}. "
              "Both cells were extracted from their layouts with `signoff extract` and simulated with "
              "ngspice 45 and the kit's `libs.tech/combined` models, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).",
              "",
              "| run | what it is |",
              "| --- | --- |",
              "| drive | `benches/drive.sp`, the sign-off's drive bench: a straight input ramp of 0.2 ns from "
              "20% to 80%, a 100 fF load, delay at 50% |",
              "| characterise | `evf characterise` on the extracted netlist, read at the cell's nominal point "
              "(0.2 ns, 0.1 pF) of its 5 x 5 grid; leakage is the mean over every input state |",
              "| kit Liberty | the kit's own Liberty of that corner, interpolated at 0.2 ns and 0.1 pF |",
              "| LEF | width times height of the LEF macro |", ""]
    Path(path).write_text("\n".join(lines))


def make(cell_name, kit_cell, cells_dir, build, out_dir, limits, config, pdk_root, processes=None):
    cell_file = Path(cells_dir) / f"{cell_name}.toml"
    cell = verilog.read_cell(cell_file)
    grid = setup.read_grid(cell_file)
    corners = setup.read_corners(limits)
    build, out_dir = Path(build), Path(out_dir)
    work = build / "datasheet" / cell_name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Netlists: the built one of the cell, and the kit's cell extracted the same way
    own_netlist = build / "extracted" / f"{cell_name}.spice"
    kit_netlist = bench.extract(config, kit_cell, work / "kit")
    kit = dataclasses.replace(cell, name=kit_cell)
    run.check_netlist(own_netlist, cell)
    run.check_netlist(kit_netlist, kit)

    # Characterise both cells at every corner
    cell_arcs = arcs.find_arcs(cell)
    jobs = {}
    for corner in corners:
        for key, model, netlist_path in (("own", cell, own_netlist), ("kit", kit, kit_netlist)):
            job = run.Job(model, corner, grid, cell_arcs, arcs.states(model), work / corner.name / key)
            run.prepare(job, netlist_path, pdk_root)
            jobs[(corner.name, key)] = job
    run.run_jobs(list(jobs.values()), run.find_ngspice(), processes, label=WRITER)

    # Drive bench on both, and the kit's own tables
    results = {}
    short = cell_name.split("__", 1)[1]
    related, output = cell_arcs[0].related, cell_arcs[0].output
    for corner in corners:
        results[corner.name] = {}
        for key, model, netlist_path in (("own", cell, own_netlist), ("kit", kit, kit_netlist)):
            figures = run.figures(jobs[(corner.name, key)], 0.0, None)
            values = at_nominal(figures)
            rename = {cell_name: kit_cell} if key == "kit" else None
            printed = bench.run(ROOT / "benches" / "drive.sp", corner, [netlist_path],
                                work / corner.name / f"drive_{key}", pdk_root, rename)
            names = [f"{short}_{related.lower()}_{output.lower()}_{suffix}" for suffix in ("ps", "rise_ps", "fall_ps")]
            missing = [name for name in names if name not in printed]
            if missing:
                raise CharacteriseError(f"benches/drive.sp printed no {missing[0]} for {model.name} at {corner.name}")
            values.update(drive_ps=printed[names[0]], drive_rise_ps=printed[names[1]], drive_fall_ps=printed[names[2]])
            if key == "kit":
                values["kit_rise_ps"], values["kit_fall_ps"] = kit_table_delays(
                    pdk_root, corner, kit_cell, related, output, grid.nominal)
            results[corner.name][key] = values
            print(f"{WRITER}: {model.name} at {corner.name}: worse-edge delay {values['drive_ps']:.1f} ps")

    # Picture and page
    out_dir.mkdir(parents=True, exist_ok=True)
    picture = out_dir / f"{cell_name}.png"
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CharacteriseError("klayout is not on PATH, and the datasheet's picture comes from klayout -zz")
    subprocess.run([klayout, "-zz", "-r", str(PICTURE), "-rd", f"gds={build / 'gds' / f'{cell_name}.gds'}",
                    "-rd", f"png={picture}", "-rd", f"lyp={Path(pdk_root) / LAYER_PROPERTIES}"], check=True)
    sizes = (lef.macro_size(build / "lef" / "cells" / f"{cell_name}.lef", cell_name),
             lef.macro_size(Path(pdk_root) / KIT_LEF, kit_cell))
    page = out_dir / f"{cell_name}.md"
    write_markdown(page, cell, kit_cell, sizes, picture, results, _commit(out_dir), datetime.date.today().isoformat())
    print(f"{WRITER}: wrote {page}")
    return page


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="Write a cell's datasheet beside the kit's cell.")
    parser.add_argument("cell", help="cell name, such as evf16__inv_4")
    parser.add_argument("--kit", required=True, help="kit cell to set beside it, such as sky130_fd_sc_hd__inv_4")
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "cells")
    parser.add_argument("--limits", type=Path, default=ROOT / run.LIMITS)
    parser.add_argument("--config", type=Path, default=Path("signoff") / "evf16.toml")
    parser.add_argument("--processes", type=int)
    args = parser.parse_args(argv)
    try:
        make(args.cell, args.kit, args.cells_dir, args.build, args.out, args.limits, args.config,
             lef.pdk_root(), args.processes)
    except (CharacteriseError, verilog.VerilogError, lef.LefError, subprocess.CalledProcessError) as error:
        print(f"{WRITER}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
