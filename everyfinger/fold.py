"""Device folding"""

import math

from everyfinger.model import Finger

# LVS matches device widths within 1%, so the folded total must stay inside it
TOLERANCE = 0.01


class FoldError(ValueError):
    pass


def _finger_width(device, count, template):
    kind = device.kind
    units = round(device.w / count / template.grid, 6)
    for candidate in (round(units), math.floor(units), math.ceil(units)):
        width = round(candidate * template.grid, 6)
        if width < template.min_w(kind) - 1e-9 or width > template.max_w(kind) + 1e-9:
            continue
        if abs(width * count - device.w) <= TOLERANCE * device.w + 1e-9:
            return width
    return None


def finger_counts(devices, template, fits):
    """Fingers of each device: as few as the row allows, then matched across gate pairs where fits"""
    counts = {device.name: max(1, math.ceil(device.w / template.max_w(device.kind) - 1e-9))
              for device in devices}

    # Give each gate pair the larger count where both devices still fit
    free = [device for device in devices if device.kind == "pmos"]
    for nmos in (device for device in devices if device.kind == "nmos"):
        pmos = next((device for device in free if device.gate == nmos.gate), None)
        if pmos is None:
            continue
        free.remove(pmos)
        count = max(counts[nmos.name], counts[pmos.name])
        if all(fits(device, count) for device in (nmos, pmos)):
            counts[nmos.name] = counts[pmos.name] = count
    return counts


def fold(subckt, template):
    counts = finger_counts(subckt.devices, template,
                           lambda device, count: _finger_width(device, count, template) is not None)

    # Split each device into equal fingers
    fingers = []
    for device in subckt.devices:
        count = counts[device.name]
        width = _finger_width(device, count, template)
        if width is None:
            raise FoldError(
                f"{device.name}: W {device.w} um with finger count {count} ends more than "
                f"{TOLERANCE:.0%} off on the {template.grid} um grid")
        fingers.extend(
            Finger(device=device.name, index=index, kind=device.kind, drain=device.drain,
                   gate=device.gate, source=device.source, w=width)
            for index in range(count))
    return fingers
