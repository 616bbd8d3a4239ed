"""Figures from ngspice's waveforms"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from everyfinger.characterise import CharacteriseError
from everyfinger.characterise.arcs import NEGATIVE
from everyfinger.characterise.deck import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW

# An output must be within this share of the swing of its rail before an edge and at the end of its window
SETTLED = 0.01
NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9
WAVE_COLUMNS = 5


@dataclass(frozen=True)
class Edge:
    delay: float      # ns
    slew: float       # ns
    energy: float     # pJ, internal
    charge: float     # pC into the related input


def worse(rise, fall):
    """The larger of a rise and a fall figure, with the edge that gave it"""
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in (rise, fall)):
        raise CharacteriseError(f"cannot pick the worse of {rise!r} and {fall!r}")
    return ("fall", fall) if fall > rise else ("rise", rise)


def slower(kept, edge):
    """The edge with the larger delay, where kept may be None"""
    if kept is None or edge.delay > kept.delay:
        return edge
    return kept


def read_columns(path, columns):
    """Rows of a wrdata file, checked for shape and numbers"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CharacteriseError(f"ngspice wrote no {path}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise CharacteriseError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise CharacteriseError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise CharacteriseError(f"{path} is empty")
    return np.array(rows)


def supply_power(path, vdd):
    """Power drawn from the supply at one operating point, in nW"""
    data = read_columns(path, 2)
    if len(data) != 1:
        raise CharacteriseError(f"{path}: {len(data)} operating points, expected 1")
    power = -data[0, 1] * vdd / NW
    if power <= 0:
        raise CharacteriseError(f"{path}: the supply gives no power ({power:.4g} nW), "
                                "so the operating point cannot be a leakage state")
    return power


def crossing(time, values, level, rising, start, end, what):
    """First time in [start, end] at which values pass level in the given direction"""
    inside = (time >= start) & (time <= end)
    indices = np.nonzero(inside)[0]
    if len(indices) < 2:
        raise CharacteriseError(f"{what}: no samples between {start / NS:.4g} and {end / NS:.4g} ns")
    window_time, window = time[indices], values[indices]
    beyond = window >= level if rising else window <= level
    hits = np.nonzero(beyond[1:] & ~beyond[:-1])[0]
    if not len(hits):
        raise CharacteriseError(f"{what} does not pass {level:.4g} V within the simulated window "
                                f"{start / NS:.4g} to {end / NS:.4g} ns")
    at = hits[0]
    t0, t1, v0, v1 = window_time[at], window_time[at + 1], window[at], window[at + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, values, start, end):
    """Trapezoid integral of values over [start, end], with the ends interpolated"""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2)


def level_at(time, values, at):
    return float(np.interp(at, time, values))


def edge(data, start, end, vdd, output_rises, load_pf, leak_before, leak_after, what):
    """Delay, slew, internal energy and input charge of one input edge in the window [start, end]"""
    time, source, output, supply, source_current = data.T
    input_rises = level_at(time, source, end) > vdd / 2
    tolerance = SETTLED * vdd
    before, after = (0.0, vdd) if output_rises else (vdd, 0.0)
    if abs(level_at(time, output, start) - before) > tolerance:
        raise CharacteriseError(f"{what}: the output is not at its rail ({before:g} V) when the input moves")
    if abs(level_at(time, output, end) - after) > tolerance:
        raise CharacteriseError(f"{what}: the output has not settled to {after:g} V by the end of its "
                                f"window at {end / NS:.4g} ns; raise settle_ns or settle_ns_per_pf")

    # Delay at the middle of the swing, slew from 20% to 80%
    source_middle = crossing(time, source, DELAY_LEVEL * vdd, input_rises, start, end, f"{what}: the input")
    output_middle = crossing(time, output, DELAY_LEVEL * vdd, output_rises, start, end, f"{what}: the output")
    first, second = (SLEW_LOW, SLEW_HIGH) if output_rises else (SLEW_HIGH, SLEW_LOW)
    slew_start = crossing(time, output, first * vdd, output_rises, start, end, f"{what}: the output")
    slew_end = crossing(time, output, second * vdd, output_rises, start, end, f"{what}: the output")

    # Energy from the supply, less leakage and the load's charge where the supply gives it
    drawn = -vdd * integral(time, supply, start, end)
    leakage = (leak_before * (source_middle - start) + leak_after * (end - source_middle)) * NW
    energy = drawn - leakage - (load_pf * PF * vdd * vdd if output_rises else 0.0)
    charge = -integral(time, source_current, start, end)
    return Edge(delay=(output_middle - source_middle) / NS, slew=(slew_end - slew_start) / NS,
                energy=energy / PJ, charge=charge / PF)


def arc_point(path, arc, point, grid, vdd, leak_low, leak_high):
    """Both edges of one transient: {'rise': Edge, 'fall': Edge}, keyed by the output's direction.

    leak_low and leak_high are the leakage powers with the related input low and high."""
    data = read_columns(path, WAVE_COLUMNS)
    time = data[:, 0]
    stop = point.stop(grid) * NS
    if time[-1] < stop * (1 - 1e-6):
        raise CharacteriseError(f"{path}: ngspice stopped at {time[-1] / NS:.4g} ns, before {stop / NS:.4g} ns")
    if np.any(np.diff(time) <= 0):
        raise CharacteriseError(f"{path}: time does not increase")
    first, second = point.first_edge() * NS, point.second_edge(grid) * NS
    negative = arc.sense == NEGATIVE
    what = f"{arc.label()} at slew {point.slew:g} ns, load {point.load:g} pF"
    input_up = edge(data, first, second, vdd, not negative, point.load, leak_low, leak_high,
                    f"{what}, input rising")
    input_down = edge(data, second, stop, vdd, negative, point.load, leak_high, leak_low,
                      f"{what}, input falling")
    if input_up.charge <= 0 or input_down.charge >= 0:
        raise CharacteriseError(f"{what}: the input takes no charge on its edges "
                                f"({input_up.charge:.4g} and {input_down.charge:.4g} pC)")
    if negative:
        return {"rise": input_down, "fall": input_up}
    return {"rise": input_up, "fall": input_down}
