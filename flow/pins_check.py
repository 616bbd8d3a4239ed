"""Pin access verdict"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

CHECKER = "pins"
PLACED = re.compile(r"pins: placed (\S+) (\S+) (\S+) \S+ \S+$")
EXITED = re.compile(r"pins: openroad exited with (\d+)$")
FINISHED = re.compile(r"pins: finished with (\d+) nets, (\d+) violations and (\d+) unrouted nets$")
UNROUTED = re.compile(r"pins: net (\S+) has no wire$")
NO_ACCESS = re.compile(r"\[\w+ DRT-0073\] No access point for (\S+)/(\S+?) \((\S+)\)")
ERROR = re.compile(r"\[ERROR |^Error")
OUTCOME = re.compile(r"pins: (finished|openroad exited)\b")
VIOLATION = re.compile(r"violation type: (.+)$")
LAYER = re.compile(r"bbox = .* on Layer (\S+)")
TAIL = 15
ORIENTATIONS = ("N", "FN", "FS", "S")


def count_violations(report):
    """Count of each violation kind of a detailed routing report, keyed 'kind on layer'"""
    counts = Counter()
    kind = None
    for line in Path(report).read_text(errors="replace").splitlines():
        if match := VIOLATION.search(line):
            kind = match.group(1).strip()
        elif (match := LAYER.search(line)) and kind is not None:
            counts[f"{kind} on {match.group(1)}"] += 1
            kind = None
    return counts


def describe(counts):
    """Violation counts as 'kind on layer (count)', in order of kind"""
    return ", ".join(f"{name} ({count})" for name, count in sorted(counts.items()))


def violation_summary(report):
    """Violation kinds of a detailed routing report, as 'kind on layer (count)'"""
    return describe(count_violations(report))


def check(log, report, cells):
    """Failures found in the OpenROAD log, with the number of routed nets"""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        return [f"cannot read the OpenROAD log {log}: {error.strerror}"], 0

    # Collect the placements and the outcome
    placed, orientations, access, unrouted, errors, garbled = {}, {}, {}, [], [], []
    exits, finishes = [], []
    for line in lines:
        line = line.rstrip()
        if match := PLACED.match(line):
            placed[match.group(1)] = match.group(3)
            orientations.setdefault(match.group(2), set()).add(match.group(3))
        elif match := EXITED.match(line):
            exits.append(int(match.group(1)))
        elif match := FINISHED.match(line):
            finishes.append(tuple(int(value) for value in match.groups()))
        elif match := UNROUTED.match(line):
            unrouted.append(match.group(1))
        elif match := NO_ACCESS.search(line):
            instance, pin, cell = match.groups()
            access.setdefault((cell, pin), []).append(placed.get(instance, instance))
        elif ERROR.search(line):
            errors.append(line.strip())
        elif OUTCOME.match(line):
            garbled.append(line)

    # Name each pin without access
    failures = [f"{cell} pin {pin} has no access point ({' '.join(orientations)})"
                for (cell, pin), orientations in sorted(access.items())]

    # Refuse errors and outcome lines that do not parse
    failures += errors
    failures += [f"{log} has an outcome line that cannot be read: {line}" for line in garbled]
    if len(finishes) > 1:
        failures.append(f"{log} reports the routing {len(finishes)} times")
    if len(exits) > 1:
        failures.append(f"{log} reports {len(exits)} exits of OpenROAD")
    finished = finishes[-1] if finishes else None
    exited = exits[-1] if exits else None

    # Judge the routing
    if finished is not None:
        nets, violations, left = finished
        try:
            counts = count_violations(report)
        except OSError as error:
            counts = None
            failures.append(f"cannot read the violation report {report}: {error.strerror}")
        if violations:
            kinds = f": {describe(counts)}" if counts else ""
            failures.append(f"detailed routing left {violations} violations, listed in {report}{kinds}")
        if counts is not None and sum(counts.values()) != violations:
            failures.append(f"{report} lists {sum(counts.values())} violations "
                            f"but the log counts {violations}")
        if left:
            failures.append(f"{left} nets are left unrouted: {' '.join(unrouted)}")
        elif unrouted:
            failures.append(f"{log} counts no unrouted net but names {' '.join(unrouted)} without wire")
        if not nets:
            failures.append("the top has no net to route")
    elif not access and not garbled:
        failures.append("OpenROAD stopped before routing was finished; last lines of "
                        f"{log}:\n" + "\n".join(lines[-TAIL:]))

    # Check that every row cell stood in every orientation
    for cell in cells:
        missing = [name for name in ORIENTATIONS if name not in orientations.get(cell, set())]
        if missing:
            failures.append(f"{cell} was not placed {' '.join(missing)} in {log}")

    # Check the exit
    if exited is None:
        failures.append(f"{log} holds no exit status of OpenROAD")
    elif exited and not failures:
        failures.append(f"OpenROAD exited with {exited}; see {log}")
    if not placed and not failures:
        failures.append(f"{log} names no placed cell")
    return failures, finished[0] if finished else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CHECKER, description="Judge the pin access run.")
    parser.add_argument("log", type=Path, help="OpenROAD log")
    parser.add_argument("report", type=Path, help="detailed routing violation report")
    parser.add_argument("--cells", nargs="+", required=True, help="row cells that must stand in every orientation")
    args = parser.parse_args(argv)

    failures, nets = check(args.log, args.report, args.cells)
    for failure in failures:
        print(f"{CHECKER}: error: {failure}", file=sys.stderr)
    if failures:
        print(f"{CHECKER}: FAIL", file=sys.stderr)
        return 1
    print(f"{CHECKER}: every pin reached, {nets} nets routed with no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
