"""Timing arcs and leakage states from a cell's function"""

import itertools
from dataclasses import dataclass

from everyfinger import function
from everyfinger.characterise import CharacteriseError

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    side: tuple
    kind: str = COMBINATIONAL
    enabling: int = 1     # level of the related input that drives the output (three-state arcs)
    driven: int = 0       # level the output is driven to while enabled (three-state arcs)

    @property
    def three_state(self):
        return self.kind != COMBINATIONAL

    @property
    def side_levels(self):
        return dict(self.side)

    def label(self):
        held = " ".join(f"{pin}={level}" for pin, level in self.side)
        what = {COMBINATIONAL: "", ENABLE: " enable", DISABLE: " disable"}[self.kind]
        return f"{self.related} to {self.output}{what}" + (f" with {held}" if held else "")


def states(cell):
    """Every input vector, as {pin: level}, in counting order"""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(levels):
    """Liberty condition for an input vector"""
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))


def find_arcs(cell):
    """Each input to each output, for every side state in which the input alone switches the output.

    An input that takes the output between a level and high impedance gives an
    enable and a disable arc for each side state. An input that is not unate, such
    as a multiplexer's select, gives arcs of both senses, each with its own side states."""
    arcs = []
    for assignment in cell.assignments:
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = function.evaluate(assignment.expression, {**side, related: 0})
                high = function.evaluate(assignment.expression, {**side, related: 1})
                if low == high:
                    continue
                if function.HIGH_Z in (low, high):
                    enabling = 1 if low == function.HIGH_Z else 0
                    driven = high if enabling else low
                    on, off = (POSITIVE, NEGATIVE) if enabling else (NEGATIVE, POSITIVE)
                    for kind, sense in ((ENABLE, on), (DISABLE, off)):
                        arcs.append(Arc(related, assignment.output, sense, tuple(sorted(side.items())),
                                        kind, enabling, driven))
                    continue
                sense = POSITIVE if high == 1 else NEGATIVE
                arcs.append(Arc(related, assignment.output, sense, tuple(sorted(side.items()))))
    if not arcs:
        raise CharacteriseError(f"{cell.name}: no input switches an output")
    return arcs


def any_of(levels_list):
    """Liberty condition that holds in any of the given input vectors"""
    terms = sorted({when(levels) for levels in levels_list})
    if not terms:
        raise CharacteriseError("no input vector to write as a condition")
    return terms[0] if len(terms) == 1 else "(" + ")|(".join(terms) + ")"


def three_state_condition(cell, output):
    """The input states in which output is high impedance, as a Liberty condition, or None"""
    assignment = next(assignment for assignment in cell.assignments if assignment.output == output)
    floating = [levels for levels in states(cell)
                if function.evaluate(assignment.expression, levels) == function.HIGH_Z]
    if not floating:
        return None

    # Keep only the inputs that decide whether the output floats
    deciding = [pin for pin in cell.inputs
                if any((function.evaluate(assignment.expression, {**levels, pin: 1 - levels[pin]})
                        == function.HIGH_Z) != (levels in floating) for levels in states(cell))]
    return any_of([{pin: levels[pin] for pin in deciding} for levels in floating])


def floating_states(cell):
    """(output, input levels) of every state in which a three-state output floats"""
    found = []
    for assignment in cell.assignments:
        for levels in states(cell):
            if function.evaluate(assignment.expression, levels) == function.HIGH_Z:
                found.append((assignment.output, levels))
    return found
