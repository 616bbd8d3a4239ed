"""ngspice decks for one cell at one corner"""

from dataclasses import dataclass
from pathlib import Path

from everyfinger.characterise import CharacteriseError

MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
HIGH_SUPPLIES = ("VPWR", "VPB")
LOW_SUPPLIES = ("VGND", "VNB")

# Slew is taken from 20% to 80% of the swing, so a straight ramp lasts slew / 0.6
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_LEVEL = 0.5
LEAD_NS = 0.05

# Largest time step as a share of each half window, and the print step below it
STEPS_PER_HALF = 2000
OPTIONS = "reltol=1e-4 abstol=1e-15 gmin=1e-15"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


@dataclass(frozen=True)
class Point:
    row: int
    column: int
    slew: float
    load: float

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    def half(self, grid):
        """Time from one input edge to the next, in ns"""
        return self.ramp + grid.settle_ns + grid.settle_ns_per_pf * self.load

    def first_edge(self):
        return LEAD_NS

    def second_edge(self, grid):
        return LEAD_NS + self.half(grid)

    def stop(self, grid):
        return LEAD_NS + 2 * self.half(grid)

    def max_step(self, grid):
        return self.half(grid) / STEPS_PER_HALF


def points(grid):
    return [Point(row, column, grid.slews[row], grid.loads[column]) for row, column in grid.points]


def node(port):
    if port in HIGH_SUPPLIES:
        return "vdd"
    if port in LOW_SUPPLIES:
        return "0"
    return port.lower()


def wave_name(arc_index, point):
    return f"arc{arc_index}_{point.row}_{point.column}.txt"


def state_name(state_index):
    return f"state{state_index}.txt"


def _ns(value):
    return f"{value:.9g}n"


def _constant(level, vdd):
    volts = vdd if level else 0
    return f"[ 0 {volts:.9g} 1 {volts:.9g} ]"


def _pulse(point, grid, vdd):
    """Input rises at the first edge and falls at the second, each a straight ramp"""
    first, second, ramp = point.first_edge(), point.second_edge(grid), point.ramp
    corners = [(0, 0), (first, 0), (first + ramp, vdd), (second, vdd), (second + ramp, 0)]
    return "[ " + " ".join(f"{_ns(time)} {volts:.9g}" for time, volts in corners) + " ]"


def deck_text(cell, netlist, corner, arcs, levels_list, grid, pdk_root):
    """Leakage of every input state, then one transient per arc and grid point"""
    missing = sorted(set(HIGH_SUPPLIES + LOW_SUPPLIES) - set(cell.ports))
    if missing:
        raise CharacteriseError(f"{cell.name} has no supply port {', '.join(missing)}")
    vdd = corner.vdd
    lines = [f"* {cell.name} at {corner.name}, written by evf characterise",
             f'.lib "{Path(pdk_root) / MODELS}" {corner.process}',
             f".temp {corner.temp:g}",
             f".param vdd={vdd:g}",
             f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {vdd:g}"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale"]

    # Leakage of each input state
    for index, levels in enumerate(levels_list):
        lines += [f"alter @v{node(pin)}[pwl] = {_constant(level, vdd)}" for pin, level in levels.items()]
        lines += ["op", f"wrdata {state_name(index)} i(vvdd)", "destroy all"]

    # One transient per arc and point, the related input rising then falling
    for index, arc in enumerate(arcs):
        lines += [f"alter @v{node(pin)}[pwl] = {_constant(level, vdd)}" for pin, level in arc.side]
        probes = f"v({node(arc.related)}) v({node(arc.output)}) i(vvdd) i(v{node(arc.related)})"
        for point in points(grid):
            lines += [f"alter @v{node(arc.related)}[pwl] = {_pulse(point, grid, vdd)}",
                      f"alter cload_{node(arc.output)} = {point.load:.9g}p",
                      f"tran {_ns(point.max_step(grid) / 10)} {_ns(point.stop(grid))} 0 {_ns(point.max_step(grid))}",
                      f"wrdata {wave_name(index, point)} {probes}",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
