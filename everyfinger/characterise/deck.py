"""ngspice decks for one cell at one corner"""

from dataclasses import dataclass, replace
from pathlib import Path

from everyfinger.characterise import CharacteriseError
from everyfinger.characterise.arcs import COMBINATIONAL, DISABLE, ENABLE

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
OPTIONS = "reltol=1e-4 gmin=1e-15"

# An enabling edge starts from the operating point of the disabled driver with the output held at
# the other rail through a switch and resistor. Every inner node has then settled, as in a driver
# that has been idle; one whose inner nodes still hold charge from its last level enables sooner.
# The hold opens RELEASE_NS before the edge.
PULL_KOHM = 5.0
RELEASE_NS = 0.2
HOLD_MODEL = f".model swhold sw vt=0.5 vh=0.2 ron={PULL_KOHM * 1e3:g} roff=1e15"
OPEN = 1e15

# Disable: Z is held by a source this share of the swing from the rail it is driven to, through a
# resistance small enough that the source sets Z; the driver's current into it is what turns off
DISABLE_HELD = 0.1
HELD_OHM = 1.0

# Off-state capacitance: Z is swept from rail to rail through the hold switch
SWEEP_NS = 1.0
SWEEP_SETTLE_NS = 1.0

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
    lead: float = LEAD_NS     # ns before the first measured edge

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    def half(self, grid):
        """Time from one input edge to the next, in ns"""
        return self.ramp + grid.settle_ns + grid.settle_ns_per_pf * self.load

    def first_edge(self):
        return self.lead

    def second_edge(self, grid):
        return self.lead + self.half(grid)

    def stop(self, grid):
        return self.lead + 2 * self.half(grid)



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


def capacitance_name(output, levels):
    held = "_".join(f"{pin}{level}" for pin, level in sorted(levels.items()))
    return f"offcap_{output.lower()}_{held}.txt"


def sweep_times():
    """Windows of the rising and the falling sweep of an off-state capacitance run, in ns.

    Each window runs from the start of its ramp until the output has settled after it."""
    rise_start = SWEEP_SETTLE_NS
    fall_start = rise_start + SWEEP_NS + SWEEP_SETTLE_NS
    return (rise_start, fall_start), (fall_start, fall_start + SWEEP_NS + SWEEP_SETTLE_NS)


def _ns(value):
    return f"{value:.9g}n"


def _constant(level, vdd):
    volts = vdd if level else 0
    return f"[ 0 {volts:.9g} 1 {volts:.9g} ]"


def _wave(corners):
    return "[ " + " ".join(f"{_ns(time)} {volts:.9g}" for time, volts in corners) + " ]"


def _pulse(point, grid, vdd, start=0):
    """Input leaves its start level at the first edge and returns at the second, each a straight ramp"""
    first, second, ramp = point.first_edge(), point.second_edge(grid), point.ramp
    low, high = (vdd, 0) if start else (0, vdd)
    return _wave([(0, low), (first, low), (first + ramp, high), (second, high), (second + ramp, low)])


def _hold_until(end):
    """Hold switch control: closed at the operating point and opened at end"""
    return _wave([(0, 1), (end, 1), (end + 0.001, 0)])


def after_hold(point):
    """The grid point with its first edge RELEASE_NS after the hold opens at LEAD_NS"""
    return replace(point, lead=LEAD_NS + RELEASE_NS)


def _enable_pulse(point, grid, vdd, enabling):
    """Disabled from the operating point, enabled at the first edge and disabled again at the second"""
    on, off = (vdd, 0) if enabling else (0, vdd)
    first, second, ramp = point.first_edge(), point.second_edge(grid), point.ramp
    return _wave([(0, off), (first, off), (first + ramp, on), (second, on), (second + ramp, off)])


def _sweep(vdd):
    (rise_start, _), (fall_start, _) = sweep_times()
    return _wave([(0, 0), (rise_start, 0), (rise_start + SWEEP_NS, vdd), (fall_start, vdd),
                  (fall_start + SWEEP_NS, 0)])


def held_level(arc, vdd):
    """Voltage at which Z is held while a disable arc turns its driver off"""
    return vdd * (1 - DISABLE_HELD) if arc.driven else vdd * DISABLE_HELD


def _three_state_setup(arc, point, vdd):
    """Hold switch, held level and load resistor of one three-state transient"""
    out = node(arc.output)
    other = 1 - arc.driven
    if arc.kind == ENABLE:
        # Output held at the other rail from the operating point, and released before the enabling edge
        return [f"alter @vhold_{out}[pwl] = {_hold_until(LEAD_NS)}",
                f"alter @vzhold_{out}[pwl] = {_constant(other, vdd)}",
                f"alter rload_{out} = {OPEN:g}"]

    # Enabled output driving current into Z, which a source holds near the driven rail
    level = held_level(arc, vdd)
    return [f"alter @vhold_{out}[pwl] = {_constant(0, vdd)}",
            f"alter @vzload_{out}[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]",
            f"alter rload_{out} = {HELD_OHM:g}"]


def _plain_setup(output):
    out = node(output)
    return [f"alter @vhold_{out}[pwl] = {_constant(0, 1)}", f"alter rload_{out} = {OPEN:g}"]




def disable_points(grid):
    """Grid points of a disable transient: one a slew, at the nominal load.

    Z is held by a source, so the load carries no current and every load of a slew has the same delay."""
    column = grid.nominal_index()[1]
    return [point for point in points(grid) if point.column == column]


def disable_stop(point, grid):
    """End of a disable transient, in ns: only its first edge is measured"""
    return point.first_edge() + point.ramp + grid.settle_ns


def deck_text(cell, netlist, corner, arcs, levels_list, grid, pdk_root, three_state=()):
    """Leakage of every input state, one transient per arc and grid point, and off-state capacitances.

    three_state lists (output, disabled input levels) for each off-state capacitance run."""
    missing = sorted(set(HIGH_SUPPLIES + LOW_SUPPLIES) - set(cell.ports))
    if missing:
        raise CharacteriseError(f"{cell.name} has no supply port {', '.join(missing)}")
    floating = sorted({arc.output for arc in arcs if arc.kind != COMBINATIONAL})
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

    # Three-state outputs: a hold switch to a set level, and a resistor to a set level
    for pin in floating:
        out = node(pin)
        lines += [f"shold_{out} {out} zhold_{out} hold_{out} 0 swhold",
                  f"vhold_{out} hold_{out} 0 pwl(0 0 1 0)",
                  f"vzhold_{out} zhold_{out} 0 pwl(0 0 1 0)",
                  f"rload_{out} {out} zload_{out} {OPEN:g}",
                  f"vzload_{out} zload_{out} 0 pwl(0 0 1 0)"]
    if floating:
        lines.append(HOLD_MODEL)
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale"]

    # Leakage of each input state
    for index, levels in enumerate(levels_list):
        lines += [f"alter @v{node(pin)}[pwl] = {_constant(level, vdd)}" for pin, level in levels.items()]
        lines += ["op", f"wrdata {state_name(index)} i(vvdd)", "destroy all"]

    # One transient per arc and point: the related input leaves its start level and returns
    for index, arc in enumerate(arcs):
        lines += [f"alter @v{node(pin)}[pwl] = {_constant(level, vdd)}" for pin, level in arc.side]
        probes = f"v({node(arc.related)}) v({node(arc.output)}) i(vvdd) i(v{node(arc.related)})"
        arc_points = points(grid)
        if arc.kind == DISABLE:
            # Record the current into the held output in place of the supply's
            out = node(arc.output)
            probes = f"v({node(arc.related)}) v({out}) i(vzload_{out}) i(v{node(arc.related)})"
            arc_points = disable_points(grid)
        for point in arc_points:
            if arc.kind == ENABLE:
                point = after_hold(point)
                setup = _three_state_setup(arc, point, vdd)
                stop = point.stop(grid)
                pulse = _enable_pulse(point, grid, vdd, arc.enabling)
            elif arc.kind == DISABLE:
                setup = _three_state_setup(arc, point, vdd)
                stop = disable_stop(point, grid)
                pulse = _pulse(point, grid, vdd, arc.enabling)
            else:
                setup = _plain_setup(arc.output) if arc.output in floating else []
                stop = point.stop(grid)
                pulse = _pulse(point, grid, vdd)
            step = (stop - point.first_edge()) / (2 * STEPS_PER_HALF)
            lines += setup
            lines += [f"alter @v{node(arc.related)}[pwl] = {pulse}",
                      f"alter cload_{node(arc.output)} = {point.load:.9g}p",
                      f"tran {_ns(step / 10)} {_ns(stop)} 0 {_ns(step)}",
                      f"wrdata {wave_name(index, point)} {probes}",
                      "destroy all"]

    # Off-state capacitance: the output swept through the closed hold switch, the load taken away
    stop = sweep_times()[1][1]
    for output, levels in three_state:
        out = node(output)
        lines += [f"alter @v{node(pin)}[pwl] = {_constant(level, vdd)}" for pin, level in sorted(levels.items())]
        lines += [f"alter @vhold_{out}[pwl] = {_constant(1, 1)}",
                  f"alter @vzhold_{out}[pwl] = {_sweep(vdd)}",
                  f"alter rload_{out} = {OPEN:g}",
                  f"alter cload_{out} = 1e-21",
                  f"tran {_ns(SWEEP_NS / STEPS_PER_HALF / 10)} {_ns(stop)} 0 {_ns(SWEEP_NS / STEPS_PER_HALF)}",
                  f"wrdata {capacitance_name(output, levels)} v({out}) i(vzhold_{out})",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
