"""Family netlist reader"""

import re
from pathlib import Path

from everyfinger.model import Device, Subckt

BULK = {"nmos": "VNB", "pmos": "VPB"}
NUMBER = re.compile(r"^(\d+\.?\d*|\.\d+)$")
EXPRESSION = re.compile(r"[{}'\"]")


class NetlistError(ValueError):
    pass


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


def _parameters(path, number, words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in ("w", "l"):
            raise NetlistError(f"{path}:{number}: unexpected field '{word}', only w and l are allowed")
        if key in values:
            raise NetlistError(f"{path}:{number}: {key} is given twice")
        if not NUMBER.match(value):
            raise NetlistError(f"{path}:{number}: {key}={value} is not a plain number in um")
        values[key] = float(value)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{path}:{number}: {key} is missing")
    return values["w"], values["l"]


def _device(path, number, line, template):
    if EXPRESSION.search(line):
        raise NetlistError(f"{path}:{number}: parameter expressions are not allowed, give w and l as numbers")

    # Join "w = 0.5" into one field
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if not words[0].upper().startswith("X"):
        raise NetlistError(f"{path}:{number}: '{words[0]}' is not an X instance")
    if len(positional) != 6 or words[:6] != positional:
        raise NetlistError(
            f"{path}:{number}: expected 'XNAME D G S B MODEL w=W l=L', found {len(positional)} fields before the parameters")
    name, drain, gate, source, bulk, model = positional
    w, l = _parameters(path, number, parameters)

    kinds = {template.nmos.device: "nmos", template.pmos.device: "pmos"}
    if model not in kinds:
        raise NetlistError(f"{path}:{number}: unknown device model '{model}'")
    kind = kinds[model]

    # Check against the rule table
    if abs(l - template.raw[kind]["l"]) > 1e-9:
        raise NetlistError(f"{path}:{number}: {name} has L {l}, the template allows only {template.raw[kind]['l']}")
    if abs(w / template.grid - round(w / template.grid)) > 1e-6:
        raise NetlistError(f"{path}:{number}: {name} has W {w}, off the {template.grid} um grid")
    if w < template.min_w(kind) - 1e-9:
        raise NetlistError(f"{path}:{number}: {name} has W {w}, under the {model} minimum {template.min_w(kind)}")
    if bulk != BULK[kind]:
        raise NetlistError(f"{path}:{number}: {name} is a {model} with bulk {bulk}, it must be {BULK[kind]}")
    return Device(name=name, kind=kind, model=model, drain=drain, gate=gate,
                  source=source, bulk=bulk, w=w, l=l, line=number)


def read(path, template):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    header = None
    devices = []
    names = {}
    ended = False
    for number, line in _logical_lines(path, text):
        directive = line.split()[0].lower()
        if ended:
            if directive == ".subckt":
                raise NetlistError(f"{path}:{number}: a second subcircuit, a family netlist holds exactly one")
            raise NetlistError(f"{path}:{number}: text after .ends")
        if directive == ".subckt":
            if header is not None:
                raise NetlistError(f"{path}:{number}: a second subcircuit, a family netlist holds exactly one")
            header = (number, line.split()[1:])
            continue
        if directive == ".ends":
            if header is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            closing = line.split()[1:]
            if closing and closing[0] != header[1][0]:
                raise NetlistError(f"{path}:{number}: .ends {closing[0]} closes .subckt {header[1][0]}")
            ended = True
            continue
        if directive.startswith("."):
            raise NetlistError(f"{path}:{number}: unexpected directive '{directive}'")
        if header is None:
            raise NetlistError(f"{path}:{number}: device before .subckt")
        device = _device(path, number, line, template)
        key = device.name.upper()
        if key in names:
            raise NetlistError(f"{path}:{number}: duplicate instance {device.name}, first on line {names[key]}")
        names[key] = number
        devices.append(device)

    if header is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not ended:
        raise NetlistError(f"{path}: missing .ends")

    # Check the ports
    number, fields = header
    if len(fields) < 2:
        raise NetlistError(f"{path}:{number}: .subckt needs a name and ports")
    name, ports = fields[0], fields[1:]
    if any("=" in port for port in ports):
        raise NetlistError(f"{path}:{number}: .subckt parameters are not allowed")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{path}:{number}: a port is listed twice")
    touched = {net for device in devices
               for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in ports:
        if port not in touched:
            raise NetlistError(f"{path}:{number}: port {port} of .subckt {name} is not connected to any device")
    return Subckt(name=name, ports=tuple(ports), devices=tuple(devices), source=str(path))
