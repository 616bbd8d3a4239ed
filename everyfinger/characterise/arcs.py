"""Timing arcs and leakage states from a cell's function"""

import itertools
from dataclasses import dataclass

from everyfinger import verilog
from everyfinger.characterise import CharacteriseError

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    side: tuple

    @property
    def side_levels(self):
        return dict(self.side)

    def label(self):
        held = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.related} to {self.output}" + (f" with {held}" if held else "")


def states(cell):
    """Every input vector, as {pin: level}, in counting order"""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(levels):
    """Liberty condition for an input vector"""
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))


def find_arcs(cell):
    """Each input to each output, for every side state in which the input alone switches the output"""
    arcs = []
    for assignment in cell.assignments:
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            senses = set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = verilog.evaluate(assignment.expression, {**side, related: 0})
                high = verilog.evaluate(assignment.expression, {**side, related: 1})
                if verilog.HIGH_Z in (low, high):
                    raise CharacteriseError(f"{cell.name}: three-state output {assignment.output} "
                                            "is not characterised yet")
                if low == high:
                    continue
                sense = POSITIVE if high == 1 else NEGATIVE
                senses.add(sense)
                arcs.append(Arc(related, assignment.output, sense, tuple(sorted(side.items()))))
            if len(senses) > 1:
                raise CharacteriseError(f"{cell.name}: {related} to {assignment.output} is not unate, "
                                        "and non-unate arcs are not characterised yet")
    if not arcs:
        raise CharacteriseError(f"{cell.name}: no input switches an output")
    return arcs
