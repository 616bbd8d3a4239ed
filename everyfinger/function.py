"""The cell-function model: a cell file's function parsed into nodes, and its evaluation

The Verilog writer, the LEF writer and the characteriser all read cells through this module."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from everyfinger import netlist
from everyfinger import template as rule_table

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
NO_LOGIC = ("tap", "fill")
# A tap ties its wells to the rails inside the cell, so it has no well ports
NO_LOGIC_PORTS = {"tap": ("VGND", "VPWR"), "fill": SUPPLIES}
HIGH_Z = "z"

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])"
                   r"|(?P<symbol>[!&|^()?:=,;]))")




class FunctionError(ValueError):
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
    # Edge-triggered cells: the input whose rising edge loads the function into the outputs
    clocked_on: str = None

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
        raise FunctionError(f"function '{self.text}' of {self.cell}: {message} at column {column + 1}")

    def _tokenize(self):
        tokens = []
        index = 0
        while index < len(self.text):
            if self.text[index:].strip() == "":
                break
            match = TOKEN.match(self.text, index)
            if not match:
                column = len(self.text) - len(self.text[index:].lstrip())
                raise FunctionError(f"function '{self.text}' of {self.cell}: "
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
            raise FunctionError(f"no level for port {node.name}")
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
            raise FunctionError("z cannot be an operand")
        return {"&": left & right, "|": left | right, "^": left ^ right}[node.operator]
    if isinstance(node, Choice):
        select = evaluate(node.select, levels)
        if select == HIGH_Z:
            raise FunctionError("z cannot select")
        return evaluate(node.high if select else node.low, levels)
    raise FunctionError(f"cannot evaluate {node!r}")


def _check_high_z(assignment, text, cell):
    expression = assignment.expression
    if not _has_high_z(expression):
        return
    if (isinstance(expression, Choice) and not _has_high_z(expression.select)
            and isinstance(expression.high, HighZ) != isinstance(expression.low, HighZ)
            and not _has_high_z(expression.high if isinstance(expression.low, HighZ) else expression.low)):
        return
    raise FunctionError(f"function '{text}' of {cell}: z may only be one branch of the outer "
                       f"'?:' of {assignment.output}, as in 'Z = TE ? !A : z'")


def parse_function(text, ports=None, cell="cell"):
    """Parse a function string into assignments, checked against the cell's ports"""
    if not isinstance(text, str) or not text.strip():
        raise FunctionError(f"{cell} has an empty function")
    assignments = _Parser(text, cell).assignments()

    # Check outputs and inputs
    outputs = [assignment.output for assignment in assignments]
    inputs = sorted({name for assignment in assignments for name in _names(assignment.expression)})
    for output in outputs:
        if outputs.count(output) > 1:
            raise FunctionError(f"function '{text}' of {cell}: output {output} is assigned twice")
        if output in SUPPLIES:
            raise FunctionError(f"function '{text}' of {cell}: supply {output} cannot be an output")
        if ports is not None and output not in ports:
            raise FunctionError(f"function '{text}' of {cell}: output {output} is not a port of the cell")
        if output in inputs:
            raise FunctionError(f"function '{text}' of {cell}: output {output} is also read by the function")
    for name in inputs:
        if name in SUPPLIES:
            raise FunctionError(f"function '{text}' of {cell}: supply {name} cannot be a logic input")
        if ports is not None and name not in ports:
            raise FunctionError(f"function '{text}' of {cell}: unknown port {name}")
    if ports is not None:
        unused = sorted(set(ports) - set(inputs) - set(outputs) - set(SUPPLIES))
        if unused:
            raise FunctionError(f"function '{text}' of {cell}: port {', '.join(unused)} is not in the function")
    for assignment in assignments:
        _check_high_z(assignment, text, cell)
    return tuple(assignments)


def _family_ports(path, family, template):
    netlist_path = path.parent.parent / "netlists" / f"{family}.sp"
    try:
        return netlist.read(netlist_path, template or rule_table.load()).ports
    except netlist.NetlistError as error:
        raise FunctionError(f"{path}: cannot take the ports of family {family}: {error}") from None


def _table(path):
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise FunctionError(f"cannot read the cell file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"cell file {path} is not valid TOML: {error}") from None


def _listed_ports(path, data, ports, template):
    """The ports argument, else the file's ports key, else its family netlist's, else None"""
    if ports is None:
        ports = data.get("ports")
    if ports is None and isinstance(data.get("family"), str):
        ports = _family_ports(path, data["family"], template)
    if ports is None:
        return None
    if (not isinstance(ports, (list, tuple)) or not ports
            or not all(isinstance(port, str) and port for port in ports)):
        raise FunctionError(f"{path}: ports must be a list of port names")
    if len(set(ports)) != len(ports):
        raise FunctionError(f"{path}: ports lists a port twice")
    return tuple(ports)


def read_ports(path, template=None):
    """Port order and signal directions of a cell file, as its LEF needs them.

    A logic cell takes its order from its ports key or family netlist, whether
    or not the file states a function, and its directions are None without one.
    A tap or fill cell has its fixed ports."""
    path = Path(path)
    data = _table(path)
    if data.get("kind", "logic") in NO_LOGIC:
        cell = read_cell(path, template=template)
        return cell.ports, cell.directions()

    # Refuse the sorted fallback of read_cell, which is not the schematic's order
    ports = _listed_ports(path, data, None, template)
    if ports is None:
        raise FunctionError(f"{path}: no family netlist and no ports, so the port order is unknown")
    if data.get("function") is None:
        return ports, None
    return ports, read_cell(path, ports, template).directions()


def read_cell(path, ports=None, template=None):
    """Read cells/NAME.toml.

    The ports come from the ports argument, else the file's ports key, else
    the .subckt line of its family netlist (netlists/FAMILY.sp beside cells/),
    else from the function itself."""
    path = Path(path)
    name = path.stem
    data = _table(path)
    ports = _listed_ports(path, data, ports, template)

    # Handle tap and fill cells
    kind = data.get("kind", "logic")
    function = data.get("function")
    if kind in NO_LOGIC:
        if function is not None:
            raise FunctionError(f"{path}: a {kind} cell has no function, but the file gives '{function}'")
        ports = ports or NO_LOGIC_PORTS[kind]
        signals = sorted(set(ports) - set(SUPPLIES))
        if signals:
            raise FunctionError(f"{path}: a {kind} cell has only supplies, not {', '.join(signals)}")
        if sorted(ports) != sorted(NO_LOGIC_PORTS[kind]):
            raise FunctionError(f"{path}: the ports of a {kind} cell are {' '.join(NO_LOGIC_PORTS[kind])}, "
                                f"not {' '.join(sorted(ports))}")
        return Cell(name, kind, "", tuple(sorted(ports)), (), (), ())

    # Parse the function
    if function is None:
        raise FunctionError(f"{path}: no function, and kind is not tap or fill")
    clock = _clock(path, data, ports)
    function_ports = None if ports is None else tuple(port for port in ports if port != clock)
    assignments = parse_function(function, function_ports, name)
    outputs = tuple(sorted(assignment.output for assignment in assignments))
    read = {port for assignment in assignments for port in _names(assignment.expression)}
    if clock in read:
        raise FunctionError(f"{path}: the clock {clock} is also read by the function '{function}'")
    inputs = tuple(sorted(read | ({clock} if clock else set())))
    # Keep the order of a port list or family netlist, as the kit orders a flip-flop's Q after its supplies
    if ports is None:
        ports = tuple(sorted(inputs + outputs + tuple(SUPPLIES)))
    return Cell(name, kind, function, ports, inputs, outputs, assignments, clock)


def _clock(path, data, ports):
    """The clocked_on port of an edge-triggered cell, or None"""
    clock = data.get("clocked_on")
    if clock is None:
        return None
    if not isinstance(clock, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", clock) or clock == HIGH_Z:
        raise FunctionError(f"{path}: clocked_on must name one input port, not {clock!r}")
    if clock in SUPPLIES:
        raise FunctionError(f"{path}: supply {clock} cannot be the clock")
    if ports is not None and clock not in ports:
        raise FunctionError(f"{path}: clocked_on names {clock}, which is not a port of the cell")
    return clock
