"""Verilog models"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from everyfinger import netlist
from everyfinger import template as rule_table

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VGND": "supply0", "VNB": "supply0", "VPB": "supply1", "VPWR": "supply1"}
NO_LOGIC = ("tap", "fill")
HIGH_Z = "z"

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])"
                   r"|(?P<symbol>[!&|^()?:=,;]))")


class VerilogError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str


@dataclass(frozen=True)
class Constant:
    value: int


@dataclass(frozen=True)
class HighZ:
    pass


@dataclass(frozen=True)
class Not:
    operand: object


@dataclass(frozen=True)
class Binary:
    operator: str
    left: object
    right: object


@dataclass(frozen=True)
class Choice:
    select: object
    high: object
    low: object


@dataclass(frozen=True)
class Assignment:
    output: str
    expression: object


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    function: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    assignments: tuple

    @property
    def supplies(self):
        return tuple(port for port in self.ports if port in SUPPLIES)

    def directions(self):
        """Direction of each signal port, as Magic's port classes name them"""
        table = {port: "input" for port in self.inputs}
        table.update({port: "output" for port in self.outputs})
        return table


class _Parser:
    def __init__(self, text, cell):
        self.text = text
        self.cell = cell
        self.tokens = self._tokenize()
        self.position = 0

    def fail(self, message, column=None):
        if column is None:
            column = self.tokens[self.position][2] if self.position < len(self.tokens) else len(self.text)
        raise VerilogError(f"function '{self.text}' of {self.cell}: {message} at column {column + 1}")

    def _tokenize(self):
        tokens = []
        index = 0
        while index < len(self.text):
            if self.text[index:].strip() == "":
                break
            match = TOKEN.match(self.text, index)
            if not match:
                column = len(self.text) - len(self.text[index:].lstrip())
                raise VerilogError(f"function '{self.text}' of {self.cell}: "
                                   f"unexpected character '{self.text[column]}' at column {column + 1}")
            kind = match.lastgroup
            tokens.append((kind, match.group(kind), match.start(kind)))
            index = match.end()
        return tokens

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            self.fail(f"expected {expected!r} but the function ends" if expected else "the function ends too early")
        kind, value, _ = self.tokens[self.position]
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return kind, value

    def assignments(self):
        result = [self.assignment()]
        while self.peek() in (",", ";"):
            self.take()
            result.append(self.assignment())
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return result

    def assignment(self):
        kind, value = self.take()
        if kind != "name" or value == HIGH_Z:
            self.position -= 1
            self.fail("expected an output port")
        self.take("=")
        return Assignment(value, self.choice())

    def choice(self):
        select = self.binary(0)
        if self.peek() != "?":
            return select
        self.take("?")
        high = self.choice()
        self.take(":")
        low = self.choice()
        return Choice(select, high, low)

    # Precedence from loose to tight, as in Verilog
    OPERATORS = ("|", "^", "&")

    def binary(self, level):
        if level == len(self.OPERATORS):
            return self.unary()
        operator = self.OPERATORS[level]
        node = self.binary(level + 1)
        while self.peek() == operator:
            self.take()
            node = Binary(operator, node, self.binary(level + 1))
        return node

    def unary(self):
        if self.peek() == "!":
            self.take()
            return Not(self.unary())
        if self.position >= len(self.tokens):
            self.fail("expected a port, 0, 1 or '(' but the function ends")
        kind, value = self.take()
        if kind == "name":
            return HighZ() if value == HIGH_Z else Port(value)
        if kind == "constant":
            return Constant(int(value))
        if value == "(":
            node = self.choice()
            self.take(")")
            return node
        self.position -= 1
        self.fail(f"expected a port, 0, 1 or '(', found {value!r}")


def _names(node):
    if isinstance(node, Port):
        yield node.name
    elif isinstance(node, Not):
        yield from _names(node.operand)
    elif isinstance(node, Binary):
        yield from _names(node.left)
        yield from _names(node.right)
    elif isinstance(node, Choice):
        for part in (node.select, node.high, node.low):
            yield from _names(part)


def _has_high_z(node):
    if isinstance(node, HighZ):
        return True
    if isinstance(node, Not):
        return _has_high_z(node.operand)
    if isinstance(node, Binary):
        return _has_high_z(node.left) or _has_high_z(node.right)
    if isinstance(node, Choice):
        return any(_has_high_z(part) for part in (node.select, node.high, node.low))
    return False


def evaluate(node, levels):
    """Value of an expression for {port: 0 or 1}: 0, 1 or HIGH_Z"""
    if isinstance(node, Port):
        if node.name not in levels:
            raise VerilogError(f"no level for port {node.name}")
        return levels[node.name]
    if isinstance(node, Constant):
        return node.value
    if isinstance(node, HighZ):
        return HIGH_Z
    if isinstance(node, Not):
        value = evaluate(node.operand, levels)
        return HIGH_Z if value == HIGH_Z else 1 - value
    if isinstance(node, Binary):
        left, right = evaluate(node.left, levels), evaluate(node.right, levels)
        if HIGH_Z in (left, right):
            raise VerilogError("z cannot be an operand")
        return {"&": left & right, "|": left | right, "^": left ^ right}[node.operator]
    if isinstance(node, Choice):
        select = evaluate(node.select, levels)
        if select == HIGH_Z:
            raise VerilogError("z cannot select")
        return evaluate(node.high if select else node.low, levels)
    raise VerilogError(f"cannot evaluate {node!r}")


def _check_high_z(assignment, text, cell):
    expression = assignment.expression
    if not _has_high_z(expression):
        return
    if (isinstance(expression, Choice) and not _has_high_z(expression.select)
            and isinstance(expression.high, HighZ) != isinstance(expression.low, HighZ)
            and not _has_high_z(expression.high if isinstance(expression.low, HighZ) else expression.low)):
        return
    raise VerilogError(f"function '{text}' of {cell}: z may only be one branch of the outer "
                       f"'?:' of {assignment.output}, as in 'Z = TE ? !A : z'")


def parse_function(text, ports=None, cell="cell"):
    """Parse a function string into assignments, checked against the cell's ports"""
    if not isinstance(text, str) or not text.strip():
        raise VerilogError(f"{cell} has an empty function")
    assignments = _Parser(text, cell).assignments()

    # Check outputs and inputs
    outputs = [assignment.output for assignment in assignments]
    inputs = sorted({name for assignment in assignments for name in _names(assignment.expression)})
    for output in outputs:
        if outputs.count(output) > 1:
            raise VerilogError(f"function '{text}' of {cell}: output {output} is assigned twice")
        if output in SUPPLIES:
            raise VerilogError(f"function '{text}' of {cell}: supply {output} cannot be an output")
        if ports is not None and output not in ports:
            raise VerilogError(f"function '{text}' of {cell}: output {output} is not a port of the cell")
        if output in inputs:
            raise VerilogError(f"function '{text}' of {cell}: output {output} is also read by the function")
    for name in inputs:
        if name in SUPPLIES:
            raise VerilogError(f"function '{text}' of {cell}: supply {name} cannot be a logic input")
        if ports is not None and name not in ports:
            raise VerilogError(f"function '{text}' of {cell}: unknown port {name}")
    if ports is not None:
        unused = sorted(set(ports) - set(inputs) - set(outputs) - set(SUPPLIES))
        if unused:
            raise VerilogError(f"function '{text}' of {cell}: port {', '.join(unused)} is not in the function")
    for assignment in assignments:
        _check_high_z(assignment, text, cell)
    return tuple(assignments)


def _family_ports(path, family, template):
    netlist_path = path.parent.parent / "netlists" / f"{family}.sp"
    try:
        return netlist.read(netlist_path, template or rule_table.load()).ports
    except netlist.NetlistError as error:
        raise VerilogError(f"{path}: cannot take the ports of family {family}: {error}") from None


def read_cell(path, ports=None, template=None):
    """Read cells/NAME.toml.

    The ports come from the ports argument, else the file's ports key, else
    the .subckt line of its family netlist (netlists/FAMILY.sp beside cells/),
    else from the function itself."""
    path = Path(path)
    name = path.stem
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise VerilogError(f"cannot read the cell file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise VerilogError(f"cell file {path} is not valid TOML: {error}") from None

    if ports is None:
        ports = data.get("ports")
    if ports is None and isinstance(data.get("family"), str):
        ports = _family_ports(path, data["family"], template)
    if ports is not None:
        if (not isinstance(ports, (list, tuple)) or not ports
                or not all(isinstance(port, str) and port for port in ports)):
            raise VerilogError(f"{path}: ports must be a list of port names")
        if len(set(ports)) != len(ports):
            raise VerilogError(f"{path}: ports lists a port twice")
        ports = tuple(ports)

    # Handle tap and fill cells
    kind = data.get("kind", "logic")
    function = data.get("function")
    if kind in NO_LOGIC:
        if function is not None:
            raise VerilogError(f"{path}: a {kind} cell has no function, but the file gives '{function}'")
        ports = ports or tuple(SUPPLIES)
        signals = sorted(set(ports) - set(SUPPLIES))
        if signals:
            raise VerilogError(f"{path}: a {kind} cell has only supplies, not {', '.join(signals)}")
        return Cell(name, kind, "", tuple(sorted(ports)), (), (), ())

    # Parse the function
    if function is None:
        raise VerilogError(f"{path}: no function, and kind is not tap or fill")
    assignments = parse_function(function, ports, name)
    outputs = tuple(sorted(assignment.output for assignment in assignments))
    inputs = tuple(sorted({port for assignment in assignments for port in _names(assignment.expression)}))
    if ports is None:
        ports = inputs + outputs + tuple(SUPPLIES)
    return Cell(name, kind, function, tuple(sorted(ports)), inputs, outputs, assignments)


def _wrap(node):
    text = expression_text(node)
    if isinstance(node, (Port, Constant, Not)):
        return text
    return f"({text})"


def expression_text(node):
    if isinstance(node, Port):
        return node.name
    if isinstance(node, Constant):
        return f"1'b{node.value}"
    if isinstance(node, Not):
        return "~" + _wrap(node.operand)
    if isinstance(node, Binary):
        # Leave chains of one operator unbracketed
        left = (expression_text(node.left)
                if isinstance(node.left, Binary) and node.left.operator == node.operator
                else _wrap(node.left))
        return f"{left} {node.operator} {_wrap(node.right)}"
    if isinstance(node, Choice):
        return f"{_wrap(node.select)} ? {_wrap(node.high)} : {_wrap(node.low)}"
    raise VerilogError(f"cannot write {node!r} as Verilog")


def _statement(assignment):
    expression = assignment.expression
    if not (isinstance(expression, Choice) and HighZ() in (expression.high, expression.low)):
        return f"    assign {assignment.output} = {expression_text(expression)};"

    # Write a three-state output as a bufif or notif gate, as the kit does
    active_high = isinstance(expression.low, HighZ)
    enable = expression.select
    data = expression.high if active_high else expression.low
    if isinstance(enable, Not):
        enable, active_high = enable.operand, not active_high
    gate = "buf"
    if isinstance(data, Not):
        data, gate = data.operand, "not"
    return (f"    {gate}if{int(active_high)} ({assignment.output}, "
            f"{expression_text(data)}, {expression_text(enable)});")


def specify_delays(cell, liberty_path, nominal):
    """(related, output, delays) of each path, from the Liberty tables at the nominal slew and load.

    A combinational path has (rise, fall). An input that is not unate, such as a multiplexer's
    select, has a timing group for each sense, and its one path takes the larger of the two for
    each output edge. A path from a three-state enable has Verilog's six delays (01, 10, 0z, z1,
    1z, z0): the enable tables for a driven edge, the disable tables for an edge into high impedance."""
    from everyfinger.characterise import CharacteriseError, liberty

    try:
        group = liberty.cell_group(liberty_path, cell.name)
        paths = {}
        for output in cell.outputs:
            pin = group.one("pin", output)
            for timing in pin.all("timing"):
                related = timing.attributes.get("related_pin", [""])[0]
                kind = timing.attributes.get("timing_type", ["combinational"])[0]
                rise = liberty.interpolate(timing.one("cell_rise"), *nominal)
                fall = liberty.interpolate(timing.one("cell_fall"), *nominal)
                paths.setdefault((related, output), {}).setdefault(kind, []).append((rise, fall))
    except CharacteriseError as error:
        raise VerilogError(f"{cell.name}: no delays from {liberty_path}: {error}") from None

    delays = []
    for (related, output), kinds in sorted(paths.items()):
        if set(kinds) == {"combinational"}:
            found = kinds["combinational"]
            delays.append((related, output, (max(rise for rise, _ in found), max(fall for _, fall in found))))
        elif (set(kinds) == {"three_state_enable", "three_state_disable"}
              and all(len(found) == 1 for found in kinds.values())):
            ((to_one, to_zero),), ((from_zero, from_one),) = kinds["three_state_enable"], kinds["three_state_disable"]
            delays.append((related, output, (to_one, to_zero, from_zero, to_one, from_one, to_zero)))
        else:
            listed = ", ".join(f"{len(found)} {kind}" for kind, found in sorted(kinds.items()))
            raise VerilogError(f"{cell.name}: {liberty_path} gives {related} to {output} the timing groups "
                               f"{listed}, which make no specify path")
    missing = sorted(set(cell.inputs) - {related for related, *_ in delays})
    if missing:
        raise VerilogError(f"{cell.name}: {liberty_path} has no arc from {', '.join(missing)}")
    return delays


def module_text(cell, delays=()):
    signals = [port for port in cell.ports if port not in SUPPLIES]
    lines = ["`celldefine", f"module {cell.name} ("]

    # List the ports twice, so each branch is a whole list in alphabetical order
    lines += ["`ifdef USE_POWER_PINS", "    " + ", ".join(cell.ports)]
    if signals:
        lines += ["`else", "    " + ", ".join(signals)]
    lines += ["`endif", ");"]

    # Declare the ports
    for port in signals:
        direction = "output" if port in cell.outputs else "input "
        lines.append(f"    {direction} {port};")
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    inout  {port};" for port in cell.supplies]
    lines.append("`else")
    lines += [f"    {SUPPLIES[port]} {port};" for port in cell.supplies]
    lines.append("`endif")

    # Write the function
    if cell.assignments:
        lines.append("")
        lines += [_statement(assignment) for assignment in cell.assignments]

    # Write the delays at the nominal slew and load of the typical corner
    if delays:
        lines += ["", "    specify"]
        lines += [f"        ({related} => {output}) = ({', '.join(f'{value:.3f}' for value in values)});"
                  for related, output, values in sorted(delays)]
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def _nominal(path):
    from everyfinger.characterise import CharacteriseError, setup

    try:
        return setup.read_grid(path).nominal
    except CharacteriseError as error:
        raise VerilogError(str(error)) from None


def write_verilog(cell_files, out, template=None, liberty=None):
    """Write the models of cell_files into out and return its path.

    With a Liberty file, each logic cell gets a specify block of its delays."""
    template = template or rule_table.load()
    cells = [read_cell(path, template=template) for path in cell_files]
    delays = {}
    if liberty is not None:
        for path, cell in zip(cell_files, cells):
            if cell.kind not in NO_LOGIC:
                delays[cell.name] = specify_delays(cell, liberty, _nominal(path))
    if not cells:
        raise VerilogError("no cell files to write")
    names = [cell.name for cell in cells]
    for name in names:
        if names.count(name) > 1:
            raise VerilogError(f"cell {name} is given twice")

    parts = [f"// {template.name} functional models, written by evf verilog"]
    if liberty is not None:
        parts.append(f"// Delays from {Path(liberty).name} at each cell's nominal input slew and load")
    parts += ["",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             ""]
    for cell in sorted(cells, key=lambda cell: cell.name):
        parts.append(module_text(cell, delays.get(cell.name, ())))
    parts.append("`default_nettype wire")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="evf verilog", description="Write the library's Verilog models.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every file in cells/)")
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--template", type=Path, default=None)
    parser.add_argument("--liberty", type=Path, required=True,
                        help="typical-corner Liberty file whose delays go into the specify blocks")
    args = parser.parse_args(argv)

    try:
        template = rule_table.load(args.template)
        if args.cells:
            files = [args.cells_dir / f"{name}.toml" for name in args.cells]
        else:
            files = sorted(args.cells_dir.glob("*.toml"))
        if not files:
            raise VerilogError(f"no cell files in {args.cells_dir}")
        out = args.build / "verilog" / f"{template.name}.v"
        print(f"evf verilog: writing {len(files)} models to {out}")
        write_verilog(files, out, template, args.liberty)
    except (VerilogError, rule_table.TemplateError) as error:
        print(f"evf verilog: error: {error}", file=sys.stderr)
        return 1
    print(f"evf verilog: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
