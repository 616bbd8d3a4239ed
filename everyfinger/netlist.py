"""Netlist reader"""

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from everyfinger.model import Device, Subckt

BULK = {"nmos": "VNB", "pmos": "VPB"}
PREFIX = "sky130_fd_pr__"
FLAVOUR = re.compile(r"^(special_)?([np])fet_\w+$")
KINDS = {"n": "nmos", "p": "pmos"}

SIZES = ("w", "l")
COUNTS = ("m", "mult", "nf")
GEOMETRY = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "topography", "area", "perim")

VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SUFFIXES = {"f": "1e-15", "p": "1e-12", "n": "1e-9", "u": "1e-6", "m": "1e-3",
            "k": "1e3", "meg": "1e6", "g": "1e9", "t": "1e12"}
INTEGER = re.compile(r"^\d+$")
QUOTED = re.compile(r"[{}'\"]")
ARITHMETIC = re.compile(r"[()*/^]|(?<=[^eE])[-+]")

# Lengths in um that a cell netlist can hold; a value outside them has a unit that cannot be told
SPAN_UM = (Decimal("0.01"), Decimal("1000"))
METRES = (Decimal("1e-8"), Decimal("1e-3"))
MAGIC_UM = (Decimal("1e-2"), Decimal("1e3"))
MICRON = Decimal("1e6")

ELEMENTS = {"R": "resistor", "D": "diode", "L": "inductor", "Q": "bipolar transistor",
            "J": "JFET", "V": "voltage source", "I": "current source"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class ParsedSubckt(Subckt):
    line: int = 0
    capacitors: int = 0
    refused: str = ""


def _logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def _words(line):
    # Join "w = 0.5" into one field
    return re.sub(r"\s*=\s*", "=", line).split()


def _number(where, key, text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: {key}={text} is not a number")
    value = Decimal(match[1])
    if value <= 0:
        raise NetlistError(f"{where}: {key}={text} must be positive")
    suffix = match[2]
    if suffix:
        value *= Decimal(SUFFIXES[suffix.lower()])
    return value, suffix is not None


def _length(where, key, text, scale):
    value, suffixed = _number(where, key, text)
    if scale is not None:
        um = value * scale * MICRON
    elif not suffixed:
        um = value
    elif METRES[0] <= value <= METRES[1]:
        um = value * MICRON
    elif MAGIC_UM[0] <= value <= MAGIC_UM[1]:
        um = value
    else:
        raise NetlistError(
            f"{where}: {key}={text} is {value:g} m, neither metres (1e-8 to 1e-3) nor Magic's "
            f"um-scaled form (1e-2 to 1e3), so its unit cannot be told")
    if not SPAN_UM[0] <= um <= SPAN_UM[1]:
        raise NetlistError(
            f"{where}: {key}={text} reads as {um:g} um, outside 0.01 to 1000 um, so its unit cannot be told")
    return um


def _count(where, key, text):
    if not INTEGER.match(text) or int(text) < 1:
        raise NetlistError(f"{where}: {key}={text} must be a positive integer")
    return int(text)


def model_kind(model):
    """Kit model name and kind of a transistor model, or None for any other model"""
    base = model.lower()
    if base.startswith(PREFIX):
        base = base[len(PREFIX):]
    match = FLAVOUR.match(base)
    if not match:
        return None
    return PREFIX + base, KINDS[match[2]]


def _split(where, words):
    positional = [word for word in words if "=" not in word]
    if words[:len(positional)] != positional:
        raise NetlistError(f"{where}: a parameter comes before the nets and model of {words[0]}")
    return positional, words[len(positional):]


def _parameters(where, words, scale):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or "=" in value:
            raise NetlistError(f"{where}: '{word}' is not a parameter")
        if key not in SIZES + COUNTS + GEOMETRY:
            raise NetlistError(f"{where}: unknown parameter '{key}'")
        if key in values:
            raise NetlistError(f"{where}: {key} is given twice")
        if ARITHMETIC.search(value):
            raise NetlistError(f"{where}: parameter expressions are not allowed, give {key} as a number")
        values[key] = value
    for key in SIZES:
        if key not in values:
            raise NetlistError(f"{where}: {key} is missing")
    w = _length(where, "w", values["w"], scale)
    l = _length(where, "l", values["l"], scale)
    counts = {key: _count(where, key, values[key]) if key in values else 1 for key in COUNTS}
    return w, l, counts


def _transistor(where, number, positional, parameters, scale):
    instance, drain, gate, source, bulk, written = positional
    known = model_kind(written)
    if known is None:
        raise NetlistError(f"{where}: unknown device model '{written}'")
    model, kind = known
    w, l, counts = _parameters(where, parameters, scale)

    # Expand m and mult into parallel devices and nf into fingers of equal W
    copies = counts["m"] * counts["mult"]
    fingers = counts["nf"]
    total = copies * fingers
    width = float(w / fingers)
    names = [instance] if total == 1 else [f"{instance}_{index}" for index in range(1, total + 1)]
    return [Device(name=name, kind=kind, model=model, drain=drain, gate=gate, source=source,
                   bulk=bulk, w=width, l=float(l), line=number, instance=instance)
            for name in names]


def _instance_reason(positional):
    name, model = positional[0], positional[-1]
    nets = len(positional) - 2
    if model_kind(model) is not None:
        return f"expected 'XNAME D G S B MODEL' for {model}, found {nets} nets"
    if nets == 4:
        return f"unknown device model '{model}', so {name} is a subcircuit instance"
    return f"{name} is an instance of subcircuit {model}, not a transistor"


def _scale(path, lines):
    scale = None
    for number, line in lines:
        words = _words(line)
        if words[0].lower() not in (".option", ".options"):
            continue
        where = f"{path}:{number}"
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() != "scale":
                raise NetlistError(f"{where}: option '{word}' is not read, only scale is")
            found, _ = _number(where, "scale", value)
            if scale is not None and found != scale:
                raise NetlistError(f"{where}: a second scale {value}, the first was {scale:g}")
            scale = found
    return scale


class _OpenSubckt:
    def __init__(self, path, number, words):
        self.path = path
        self.number = number
        if len(words) < 2:
            raise NetlistError(f"{path}:{number}: .subckt needs a name")
        self.name, self.ports = words[1], tuple(words[2:])
        if any("=" in port for port in self.ports):
            raise NetlistError(f"{path}:{number}: .subckt parameters are not allowed")
        if len({port.upper() for port in self.ports}) != len(self.ports):
            raise NetlistError(f"{path}:{number}: a port is listed twice")
        self.devices = []
        self.names = {}
        self.capacitors = 0
        self.refused = ""

    def refuse(self, number, reason):
        if not self.refused:
            self.refused = f"{self.path}:{number}: {reason}"

    def add(self, number, line, scale):
        where = f"{self.path}:{number}"
        if QUOTED.search(line):
            raise NetlistError(f"{where}: parameter expressions are not allowed, give values as numbers")
        words = _words(line)
        letter = words[0][0].upper()

        # Extracted parasitic capacitors
        if letter == "C":
            self.capacitors += 1
            return

        if letter in "MX":
            positional, parameters = _split(where, words)
            if letter == "X" and (len(positional) != 6 or model_kind(positional[-1]) is None):
                if len(positional) < 2:
                    raise NetlistError(f"{where}: {words[0]} names no subcircuit")
                self.refuse(number, _instance_reason(positional))
                return
            if len(positional) != 6:
                raise NetlistError(
                    f"{where}: expected 'MNAME D G S B MODEL w=W l=L', "
                    f"found {len(positional)} fields before the parameters")
            for device in _transistor(where, number, positional, parameters, scale):
                key = device.name.upper()
                if key in self.names:
                    raise NetlistError(f"{where}: duplicate instance {device.name}, first on line {self.names[key]}")
                self.names[key] = number
                self.devices.append(device)
            return

        if letter.isalpha():
            element = ELEMENTS.get(letter, f"'{letter}' element")
            self.refuse(number, f"{words[0]} is a {element}, not a transistor")
            return
        raise NetlistError(f"{where}: '{words[0]}' is not an element, a directive or a comment")

    def close(self, number, words):
        if len(words) > 2:
            raise NetlistError(f"{self.path}:{number}: .ends takes at most a name")
        if len(words) == 2 and words[1].upper() != self.name.upper():
            raise NetlistError(f"{self.path}:{number}: .ends {words[1]} closes .subckt {self.name}")
        return ParsedSubckt(
            name=self.name, ports=self.ports,
            devices=() if self.refused else tuple(self.devices), source=str(self.path),
            line=self.number, capacitors=self.capacitors, refused=self.refused)


def parse(path):
    """Every .subckt of a netlist file, with the reason where one cannot be ordered"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    lines = _logical_lines(path, text)
    scale = _scale(path, lines)

    cells = []
    first = {}
    current = None
    ended = False
    for number, line in lines:
        words = line.split()
        directive = words[0].lower()
        if ended:
            raise NetlistError(f"{path}:{number}: text after .end")

        if directive == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            current = _OpenSubckt(path, number, _words(line))
            key = current.name.upper()
            if key in first:
                raise NetlistError(f"{path}:{number}: a second .subckt {current.name}, first on line {first[key]}")
            first[key] = number
        elif directive == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            cells.append(current.close(number, words))
            current = None
        elif directive == ".end":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .end inside .subckt {current.name}")
            ended = True
        elif directive in (".option", ".options"):
            continue
        elif directive.startswith("."):
            raise NetlistError(f"{path}:{number}: unexpected directive '{directive}'")
        elif current is None:
            place = "before .subckt" if not cells else "outside .subckt"
            raise NetlistError(f"{path}:{number}: device {place}")
        else:
            current.add(number, line, scale)

    if current is not None:
        raise NetlistError(f"{path}: missing .ends for .subckt {current.name} on line {current.number}")
    return cells


def _check_device(path, device, template):
    where = f"{path}:{device.line}"
    kind, name, model = device.kind, device.name, device.model
    allowed = template.raw[kind]["device"]
    if model != allowed:
        raise NetlistError(f"{where}: {name} is a {model}, the template allows only {allowed}")
    if abs(device.l - template.raw[kind]["l"]) > 1e-9:
        raise NetlistError(f"{where}: {name} has L {device.l:g}, the template allows only {template.raw[kind]['l']}")
    if abs(device.w / template.grid - round(device.w / template.grid)) > 1e-6:
        raise NetlistError(f"{where}: {name} has W {device.w:g}, off the {template.grid} um grid")
    if device.w < template.min_w(kind) - 1e-9:
        raise NetlistError(f"{where}: {name} has W {device.w:g}, under the {model} minimum {template.min_w(kind)}")
    if device.bulk != BULK[kind]:
        raise NetlistError(f"{where}: {name} is a {model} with bulk {device.bulk}, it must be {BULK[kind]}")


def read(path, template):
    """The one .subckt of a family netlist, every device allowed by the rule table"""
    path = Path(path)
    cells = parse(path)
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    if len(cells) > 1:
        raise NetlistError(f"{path}:{cells[1].line}: a second subcircuit, a family netlist holds exactly one")
    cell = cells[0]
    if cell.refused:
        raise NetlistError(cell.refused)
    if cell.capacitors:
        raise NetlistError(
            f"{path}:{cell.line}: .subckt {cell.name} holds {cell.capacitors} capacitors, "
            f"a family netlist holds transistors only")
    if not cell.ports:
        raise NetlistError(f"{path}:{cell.line}: .subckt needs a name and ports")
    for device in cell.devices:
        _check_device(path, device, template)

    # Check the ports
    touched = {net for device in cell.devices
               for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in cell.ports:
        if port not in touched:
            raise NetlistError(f"{path}:{cell.line}: port {port} of .subckt {cell.name} is not connected to any device")
    return Subckt(name=cell.name, ports=cell.ports, devices=cell.devices, source=str(path))
