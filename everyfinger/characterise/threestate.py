"""Own checks of three-state figures that sign-off does not simulate"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from everyfinger import function, lef
from everyfinger.characterise import CharacteriseError, arcs, deck, liberty, run, setup
from everyfinger.characterise.measure import TURN_OFF_SHARE

# Liberty figure against its reference, as a share of the reference, or in ns where that is larger
CAPACITANCE_BAND = 0.25
DELAY_BAND = 0.05
DELAY_FLOOR_NS = 0.002

# Second simulation of a disable delay: time step as a share of the input ramp, and time after it
STEPS_PER_RAMP = 2000
AFTER_RAMP_NS = 1.0

# Second simulation of an enable delay: Z is held at the other rail through a resistor from the
# operating point of the disabled driver until the hold opens, and the enable moves a while after
ENABLE_HOLD_OHM = 5000.0
ENABLE_HOLD_NS = 0.05
ENABLE_RELEASE_NS = 0.2

# Z must be within this share of the swing of the other rail as the enable moves, and of its driven
# rail at the end of the window
ENABLE_SETTLED = 0.01

DEVICE_KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
FIGURE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str    # w, l, ad, pd, as, ps as written


@dataclass(frozen=True)
class Extracted:
    devices: tuple
    wires: tuple       # (net, net, farads)
    ports: tuple = ()


def read_extracted(path, name):
    """Transistors and wiring capacitors of one subcircuit of an extracted netlist"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the extracted netlist {path}: {error.strerror}") from None

    # Join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise CharacteriseError(f"{path}:{number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))

    devices, wires, ports, inside, found = [], [], (), False, False
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = tuple(words[2:])
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x"):
            model = next((word for word in words[1:] if word in DEVICE_KINDS), None)
            if model is None or words.index(model) != 5:
                raise CharacteriseError(f"{path}:{number}: not a transistor of {', '.join(DEVICE_KINDS)}: {line}")
            parameters = words[6:]
            if not all(re.fullmatch(r"\w+=\S+", word) for word in parameters):
                raise CharacteriseError(f"{path}:{number}: cannot read the parameters of {words[0]}")
            devices.append(Device(words[0], DEVICE_KINDS[model], words[1], words[2], words[3], words[4], model,
                                  " ".join(parameters)))
        elif head.startswith("c"):
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise CharacteriseError(f"{path}:{number}: cannot read the capacitor {line}") from None
            if len(words) != 4 or not math.isfinite(value) or value < 0:
                raise CharacteriseError(f"{path}:{number}: cannot read the capacitor {line}")
            wires.append((words[1], words[2], value))
        else:
            raise CharacteriseError(f"{path}:{number}: an element that is neither a transistor nor a "
                                    f"capacitor: {line}")
    if not found:
        raise CharacteriseError(f"{path} holds no .subckt {name}")
    if not devices:
        raise CharacteriseError(f"{path}: {name} has no transistor")
    return Extracted(tuple(devices), tuple(wires), ports)


def net_levels(extracted, levels):
    """Logic level of every net that the inputs and rails settle, by switch-level propagation"""
    known = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0, **levels}
    changed = True
    while changed:
        changed = False
        for device in extracted.devices:
            if not _conducts(device, known):
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near not in known and far in ("VPWR", "VGND"):
                    known[near] = 1 if far == "VPWR" else 0
                    changed = True
    return known


def _conducts(device, known):
    level = known.get(device.gate)
    return level == (1 if device.kind == "n" else 0)


def floating_group(extracted, output, known):
    """The nets joined to a floating output through conducting transistors"""
    group, frontier = {output}, [output]
    while frontier:
        net = frontier.pop()
        for device in extracted.devices:
            if not _conducts(device, known):
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near == net and far not in group:
                    if far in ("VPWR", "VGND"):
                        raise CharacteriseError(f"{output} is driven to {far} through {device.name} in this "
                                                "state, so it does not float")
                    group.add(far)
                    frontier.append(far)
    return group


def wiring(extracted, group):
    """Wiring capacitance between the group and every other net, in F"""
    return sum(value for first, second, value in extracted.wires if (first in group) != (second in group))


def device_deck(extracted, group, known, corner, pdk_root, vdd):
    """A deck that prints the capacitances of every transistor touching the group, at three group voltages"""
    touching = [device for device in extracted.devices if group & {device.drain, device.source}]
    lines = ["* device capacitances, written by evf three-state",
             f'.lib "{Path(pdk_root) / deck.MODELS}" {corner.process}',
             f".temp {corner.temp:g}",
             "vgroup group 0 0", f"vhigh high 0 {vdd:g}"]
    probes = []
    for index, device in enumerate(touching):
        def node(net):
            if net in group:
                return "group"
            return "high" if known.get(net, 0 if device.kind == "n" else 1) else "0"
        bulk = "high" if device.kind == "p" else "0"
        instance = f"xc{index}"
        lines.append(f"{instance} {node(device.drain)} {node(device.gate)} {node(device.source)} {bulk} "
                     f"{device.model} {device.parameters}")
        vector = f"@m.{instance}.m{device.model}"
        probes += [f"{vector}[{name}]" for name in ("capbd", "capbs", "cgdo", "cgso", "cdd", "cds", "csd", "css")]
    lines += [".control"]
    for bias in (0, vdd / 2, vdd):
        lines += [f"alter vgroup = {bias:.9g}", "op"]
        lines += [f"print {probe}" for probe in probes]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return touching, "\n".join(lines) + "\n"


def device_capacitance(touching, group, printed, vdd):
    """Junction, overlap and channel capacitance of the transistors on the group, in F, averaged over the swing"""
    per_bias = [0.0, 0.0, 0.0]
    for index, device in enumerate(touching):
        vector = f"@m.xc{index}.m{device.model}"
        for bias in range(3):
            def value(name):
                key = f"{vector}[{name}]"
                values = printed.get(key)
                if values is None or len(values) != 3:
                    raise CharacteriseError(f"ngspice printed no {key} at each of the three group voltages")
                return values[bias]
            drain, source = device.drain in group, device.source in group
            total = 0.0
            if drain:
                total += value("capbd") + value("cgdo") + value("cdd")
            if source:
                total += value("capbs") + value("cgso") + value("css")
            if drain and source:
                total += value("cds") + value("csd")
            per_bias[bias] += abs(total)

    # Simpson's rule over the swing
    return (per_bias[0] + 4 * per_bias[1] + per_bias[2]) / 6


def read_printed(text):
    """Values printed as name = number, in order, for each name"""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1].startswith("@"):
            try:
                printed.setdefault(match[1].lower(), []).append(float(match[2]))
            except ValueError:
                raise CharacteriseError(f"ngspice printed '{line.strip()}', which is not a number") from None
    return printed


@dataclass(frozen=True)
class Hand:
    capacitance: float   # F, of the floating group
    group: frozenset


def hand_values(extracted, output, levels, corner, pdk_root, folder, ngspice):
    """Capacitance of the floating output in one disabled state"""
    known = net_levels(extracted, levels)
    group = floating_group(extracted, output, known)
    touching, text = device_deck(extracted, group, known, corner, pdk_root, corner.vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "devices.sp").write_text(text)
    printed = read_printed(run.batch(ngspice, folder, "devices.sp", f"the device capacitances in {folder}"))
    devices = device_capacitance(touching, group, printed, corner.vdd)
    return Hand(wiring(extracted, group) + devices, frozenset(group))


def turn_off_deck(cell_name, extracted_path, ports, arc, corner, pdk_root, slew):
    """A deck in which ngspice's own measurements give one disable delay.

    Z is tied to a plain voltage source at the held level, the enable input leaves its enabling level
    in a straight ramp, and the delay runs from its 50% crossing until the current into the source has
    fallen to TURN_OFF_SHARE of its value before the edge."""
    vdd = corner.vdd
    ramp = slew / (deck.SLEW_HIGH - deck.SLEW_LOW)
    start = deck.LEAD_NS
    stop = start + ramp + AFTER_RAMP_NS
    step = ramp / STEPS_PER_RAMP
    held = deck.held_level(arc, vdd)
    on, off = (vdd, 0.0) if arc.enabling else (0.0, vdd)
    lines = [f"* {cell_name} {arc.label()}, written by evf three-state",
             f'.lib "{Path(pdk_root) / deck.MODELS}" {corner.process}',
             f".temp {corner.temp:g}",
             f'.include "{Path(extracted_path).resolve()}"',
             f"xdut {' '.join(deck.node(port) for port in ports)} {cell_name}",
             f"vvdd vdd 0 {vdd:g}"]
    lines += [f"vin_{deck.node(pin)} {deck.node(pin)} 0 {vdd * level:g}" for pin, level in arc.side]
    lines += [f"venable {deck.node(arc.related)} 0 pwl(0 {on:g} {start:g}n {on:g} {start + ramp:.9g}n {off:g})",
              f"vheld {deck.node(arc.output)} 0 {held:.9g}",
              f".option {deck.OPTIONS}",
              ".control",
              f"tran {step / 10:.9g}n {stop:.9g}n 0 {step:.9g}n",
              f"meas tran enabled find i(vheld) at={start:g}n",
              f"let limit = {TURN_OFF_SHARE:g} * enabled",
              f"meas tran middle when v({deck.node(arc.related)})={vdd / 2:.9g} {'fall' if arc.enabling else 'rise'}=1",
              f"meas tran off when i(vheld)=$&limit {'fall' if arc.driven else 'rise'}=1 td={start:g}n",
              "let delay = off - middle",
              "print delay",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_figure(printed_text, name, what):
    """The one value that a deck printed as name = value"""
    found = [match[2] for match in (FIGURE.match(line.strip()) for line in printed_text.splitlines())
             if match and match[1] == name]
    if len(found) != 1:
        raise CharacteriseError(f"{what}: ngspice printed {len(found)} {name}s, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise CharacteriseError(f"{what}: ngspice printed the {name} '{found[0]}', which is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{what}: ngspice printed the {name} {value}")
    return value


def simulated_delay(printed_text, what):
    """The delay in ns that a turn-off deck printed"""
    return simulated_figure(printed_text, "delay", what) / 1e-9


def turn_off_delay(cell_name, extracted_path, ports, arc, corner, pdk_root, slew, folder, ngspice):
    """One disable delay in ns from its own simulation"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "turn_off.sp").write_text(turn_off_deck(cell_name, extracted_path, ports, arc, corner, pdk_root, slew))
    what = f"{cell_name} {arc.label()} at {corner.name}"
    return simulated_delay(run.batch(ngspice, folder, "turn_off.sp", what), what)


@dataclass(frozen=True)
class EnableCase:
    arc: object
    slew: float        # ns, 20% to 80%
    load: float        # pF
    settle_ns: float   # time after the ramp


def enable_deck(cell_name, extracted_path, ports, cases, corner, pdk_root):
    """A deck in which ngspice's own measurements give enable delays from a settled disabled driver.

    Each case drives its own copy of the cell. The operating point has each enable at its disabling
    level and each Z held at the other rail through ENABLE_HOLD_OHM. The holds open at ENABLE_HOLD_NS,
    and ENABLE_RELEASE_NS later the enables move in straight ramps. A delay runs from the enable's 50%
    crossing to Z's, and is printed as delayN beside Z's level before the edge and at the end."""
    vdd = corner.vdd
    start = ENABLE_HOLD_NS + ENABLE_RELEASE_NS
    ramps = [case.slew / (deck.SLEW_HIGH - deck.SLEW_LOW) for case in cases]
    stop = max(start + ramp + case.settle_ns for ramp, case in zip(ramps, cases))
    step = min(min(ramp, case.settle_ns) for ramp, case in zip(ramps, cases)) / STEPS_PER_RAMP
    lines = [f"* {cell_name} enable delays, written by evf three-state",
             f'.lib "{Path(pdk_root) / deck.MODELS}" {corner.process}',
             f".temp {corner.temp:g}",
             f'.include "{Path(extracted_path).resolve()}"',
             f"vvdd vdd 0 {vdd:g}",
             f"vgrip grip 0 pwl(0 1 {ENABLE_HOLD_NS:g}n 1 {ENABLE_HOLD_NS + 0.001:.9g}n 0)",
             f".model grip sw vt=0.5 vh=0.2 ron={ENABLE_HOLD_OHM:g} roff=1e15",
             f".option {deck.OPTIONS}"]
    measures = []
    for index, (case, ramp) in enumerate(zip(cases, ramps)):
        arc = case.arc

        # Copy of the cell with its own inputs and output
        def node(port):
            name = deck.node(port)
            return name if name in ("vdd", "0") else f"{name}_{index}"
        on, off = (vdd, 0.0) if arc.enabling else (0.0, vdd)
        enable, out = node(arc.related), node(arc.output)
        lines.append(f"xdut{index} {' '.join(node(port) for port in ports)} {cell_name}")
        lines += [f"vin{index}_{deck.node(pin)} {node(pin)} 0 {vdd * level:g}" for pin, level in arc.side]
        lines += [f"venable{index} {enable} 0 pwl(0 {off:g} {start:g}n {off:g} {start + ramp:.9g}n {on:g})",
                  f"cz{index} {out} 0 {case.load:.9g}p",
                  f"sgrip{index} {out} rail{index} grip 0 grip",
                  f"vrail{index} rail{index} 0 {0.0 if arc.driven else vdd:g}"]

        # Meas names differ from the printed ones, because meas prints its own
        measures += [f"meas tran z_start{index} find v({out}) at={start:g}n",
                     f"meas tran z_end{index} find v({out}) at={stop:.9g}n",
                     f"meas tran middle{index} when v({enable})={vdd / 2:.9g} {'rise' if arc.enabling else 'fall'}=1",
                     f"meas tran reached{index} when v({out})={vdd / 2:.9g} {'rise' if arc.driven else 'fall'}=1 "
                     f"td={ENABLE_HOLD_NS:g}n",
                     f"let before{index} = z_start{index}",
                     f"let after{index} = z_end{index}",
                     f"let delay{index} = reached{index} - middle{index}",
                     f"print before{index} after{index} delay{index}"]
    lines += [".control", f"tran {step / 10:.9g}n {stop:.9g}n 0 {step:.9g}n", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_delays(cell_name, extracted_path, ports, cases, corner, pdk_root, folder, ngspice):
    """Each case's enable delay in ns from one simulation of its own"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "enable.sp").write_text(enable_deck(cell_name, extracted_path, ports, cases, corner, pdk_root))
    printed = run.batch(ngspice, folder, "enable.sp", f"{cell_name} enable delays at {corner.name}")
    return [enable_figure(printed, index, case.arc, corner.vdd, f"{cell_name} {case.arc.label()} at {corner.name}")
            for index, case in enumerate(cases)]


def enable_figure(printed, index, arc, vdd, what):
    """One enable delay in ns that an enable deck printed, once Z's level before the edge and at the end
    is checked"""
    other, driven = (0.0, vdd) if arc.driven else (vdd, 0.0)
    for name, level, when in (("before", other, "as the enable moves"), ("after", driven, "at the end")):
        value = simulated_figure(printed, f"{name}{index}", what)
        if abs(value - level) > ENABLE_SETTLED * vdd:
            raise CharacteriseError(f"{what}: Z is at {value:.4g} V {when}, not within "
                                    f"{ENABLE_SETTLED:.0%} of the swing of {level:g} V")
    return simulated_figure(printed, f"delay{index}", what) / 1e-9


def within(value, reference, band, floor=0.0):
    return (math.isfinite(value) and math.isfinite(reference)
            and abs(value - reference) <= max(band * abs(reference), floor))


@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    figure: str
    table: float
    reference: float
    band: float
    unit: str
    source: str = "hand"
    floor: float = 0.0

    @property
    def passed(self):
        return within(self.table, self.reference, self.band, self.floor)

    def text(self):
        share = (self.table / self.reference - 1) if self.reference != 0 else math.nan
        verdict = "pass" if self.passed else "FAIL"
        allowed = f"{self.band:.0%}" + (f" or {self.floor:g} {self.unit}" if self.floor else "")
        return (f"{verdict}  {self.cell} {self.corner} {self.figure}: Liberty {self.table:.4g} {self.unit}, "
                f"{self.source} {self.reference:.4g} {self.unit} ({share:+.1%}, allowed {allowed})")


def _timing(pin, arc, liberty_path, cell_name):
    """The Liberty timing group of a three-state arc's kind from its related pin"""
    timing = next((timing for timing in pin.all("timing")
                   if timing.attributes.get("related_pin") == [arc.related]
                   and timing.attributes.get("timing_type") == [arc.kind]), None)
    if timing is None:
        what = "enable" if arc.kind == arcs.ENABLE else "disable"
        raise CharacteriseError(f"{liberty_path}: {cell_name} has no {what} arc from {arc.related}")
    return timing


def check_cell(cell, cell_file, liberty_path, corner, extracted_path, pdk_root, folder, ngspice):
    """Rows comparing the Liberty's off-state capacitance with its hand value, and each disable delay at
    the nominal point with a second simulation"""
    grid = setup.read_grid(cell_file)
    extracted = read_extracted(extracted_path, cell.name)
    group = liberty.cell_group(liberty_path, cell.name)
    rows = []
    for output in cell.outputs:
        condition = arcs.three_state_condition(cell, output)
        if condition is None:
            continue
        pin = group.one("pin", output)
        if pin.attributes.get("three_state", [None])[0] != condition:
            raise CharacteriseError(f"{liberty_path}: {cell.name} pin {output} does not float when {condition}")
        try:
            table_capacitance = float(pin.attributes["capacitance"][0])
        except (KeyError, ValueError):
            raise CharacteriseError(f"{liberty_path}: {cell.name} pin {output} has no capacitance") from None

        # Hand capacitance of every disabled state, the largest compared as the Liberty keeps the largest
        floating = [levels for pin_name, levels in arcs.floating_states(cell) if pin_name == output]
        hands = [hand_values(extracted, output, levels, corner, pdk_root, Path(folder) / f"state{index}", ngspice)
                 for index, levels in enumerate(floating)]
        rows.append(Row(cell.name, corner.name, f"{output} off-state capacitance", table_capacitance,
                        max(hand.capacitance for hand in hands) / 1e-12, CAPACITANCE_BAND, "pF"))

        # Each disable edge at the nominal point, against its own simulation
        disables = [arc for arc in arcs.find_arcs(cell) if arc.kind == arcs.DISABLE and arc.output == output]
        if not disables:
            raise CharacteriseError(f"{cell.name}: {output} floats but has no disable arc")
        slew, load = grid.nominal
        for index, arc in enumerate(disables):
            timing = _timing(pin, arc, liberty_path, cell.name)
            table_name = "cell_fall" if arc.driven else "cell_rise"
            table_delay = liberty.interpolate(timing.one(table_name), slew, load)
            delay = turn_off_delay(cell.name, extracted_path, extracted.ports, arc, corner, pdk_root, slew,
                                   Path(folder) / f"turn_off{index}", ngspice)
            edge = "1 to Z" if arc.driven else "0 to Z"
            rows.append(Row(cell.name, corner.name, f"{arc.related} disable {edge} ({table_name}) at {slew:g} ns, "
                            f"{load:g} pF", table_delay, delay, DELAY_BAND, "ns", "ngspice", DELAY_FLOOR_NS))
    return rows


def check_enable(cell, cell_file, liberty_path, corner, extracted_path, pdk_root, folder, ngspice):
    """Rows comparing each enable delay at the table's largest slew and smallest load with a second
    simulation that starts from the settled disabled driver"""
    grid = setup.read_grid(cell_file)
    extracted = read_extracted(extracted_path, cell.name)
    group = liberty.cell_group(liberty_path, cell.name)
    rows = []
    for output in cell.outputs:
        if arcs.three_state_condition(cell, output) is None:
            continue
        pin = group.one("pin", output)
        enables = [arc for arc in arcs.find_arcs(cell) if arc.kind == arcs.ENABLE and arc.output == output]
        if not enables:
            raise CharacteriseError(f"{cell.name}: {output} floats but has no enable arc")
        cases, found = [], []
        for arc in enables:
            timing = _timing(pin, arc, liberty_path, cell.name)
            table_name = "cell_rise" if arc.driven else "cell_fall"
            slews, loads, values = timing.one(table_name).table()
            if any(later <= earlier for index in (slews, loads) for earlier, later in zip(index, index[1:])):
                raise CharacteriseError(f"{liberty_path}: {cell.name} enable {table_name} from {arc.related} has "
                                        "an index that does not increase")
            slew, load = slews[-1], loads[0]
            cases.append(EnableCase(arc, slew, load, grid.settle_ns + grid.settle_ns_per_pf * load))
            found.append((table_name, float(values[-1][0])))
        delays = enable_delays(cell.name, extracted_path, extracted.ports, cases, corner, pdk_root,
                               Path(folder) / f"enable_{output.lower()}", ngspice)
        for case, (table_name, table_delay), delay in zip(cases, found, delays):
            edge = "Z to 1" if case.arc.driven else "Z to 0"
            rows.append(Row(cell.name, corner.name, f"{case.arc.related} enable {edge} ({table_name}) at "
                            f"{case.slew:g} ns, {case.load:g} pF, settled start", table_delay, delay, DELAY_BAND,
                            "ns", "ngspice", DELAY_FLOOR_NS))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="evf three-state",
                                     description="Compare each three-state output's off-state capacitance with "
                                                 "its hand value, its disable delays at the nominal point with a "
                                                 "second simulation, and its enable delays at the largest slew "
                                                 "and smallest load with a second simulation from the settled "
                                                 "disabled driver.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell with a three-state output)")
    parser.add_argument("--cells-dir", type=Path, default=run.ROOT / "cells")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=run.ROOT / run.LIMITS)
    args = parser.parse_args(argv)

    try:
        ngspice = run.find_ngspice()
        corners = setup.read_corners(args.limits)
        files = ([args.cells_dir / f"{name}.toml" for name in args.cells] if args.cells
                 else sorted(args.cells_dir.glob("*.toml")))
        checked = []
        for path in files:
            cell = function.read_cell(path)
            if cell.kind in function.NO_LOGIC or not any(arcs.three_state_condition(cell, output)
                                                       for output in cell.outputs):
                if args.cells:
                    raise CharacteriseError(f"{cell.name} has no three-state output")
                continue
            checked.append((path, cell))
        if not checked:
            raise CharacteriseError(f"no cell with a three-state output in {args.cells_dir}")

        rows = []
        for path, cell in checked:
            for corner in corners:
                print(f"evf three-state: {cell.name} at {corner.name} ...", flush=True)
                found = check_cell(cell, path, args.build / "lib" / corner.lib_name, corner,
                                   args.build / "extracted" / f"{cell.name}.spice", lef.pdk_root(),
                                   args.build / "three-state" / corner.name / cell.name, ngspice)
                found += check_enable(cell, path, args.build / "lib" / corner.lib_name, corner,
                                      args.build / "extracted" / f"{cell.name}.spice", lef.pdk_root(),
                                      args.build / "three-state" / corner.name / cell.name, ngspice)
                for row in found:
                    print(row.text(), flush=True)
                rows += found
    except (CharacteriseError, function.FunctionError, lef.LefError) as error:
        print(f"evf three-state: error: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("evf three-state: error: no figure was compared", file=sys.stderr)
        return 1
    failed = [row for row in rows if not row.passed]
    if failed:
        print(f"evf three-state: {len(failed)} of {len(rows)} figures are off their references", file=sys.stderr)
        return 1
    print(f"evf three-state: {len(rows)} figures within their bands")
    return 0


if __name__ == "__main__":
    sys.exit(main())
