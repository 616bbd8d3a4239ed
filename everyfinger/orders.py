"""Kit ordering study"""

import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from everyfinger import checkout, euler, fold, minimum, netlist
from everyfinger import template as rule_table
from everyfinger.model import Finger

ROOT = Path(__file__).resolve().parent.parent
KIT_CDL = Path("sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl")
REPORT = ROOT / "reports" / "order" / "sky130_fd_sc_hd.md"

# States of the least-count search per cell; past it the minimum is not computed
STATE_LIMIT = 1_000_000


class StudyError(ValueError):
    pass


def pick(cells, path, name=None):
    """The subckt to order: the only one, or the one named"""
    if name is None:
        if not cells:
            raise netlist.NetlistError(f"{path}: no .subckt line")
        if len(cells) > 1:
            raise netlist.NetlistError(f"{path} holds {len(cells)} subcircuits, name one with --cell")
        chosen = cells[0]
    else:
        found = [cell for cell in cells if cell.name == name]
        if not found:
            raise netlist.NetlistError(f"{path} holds no .subckt {name} among its {len(cells)} subcircuits")
        chosen = found[0]
    if chosen.refused:
        raise netlist.NetlistError(chosen.refused)
    if not chosen.devices:
        raise netlist.NetlistError(f"{path}:{chosen.line}: .subckt {chosen.name} holds no transistor to order")
    return chosen


def fingers(subckt, template):
    """Fingers for ordering, folded by the table's finger height but with no W check"""
    counts = fold.finger_counts(
        subckt.devices, template,
        lambda device, count: device.w / count >= template.min_w(device.kind) - 1e-9)

    found = []
    for device in subckt.devices:
        count = counts[device.name]
        found.extend(
            Finger(device=device.name, index=index, kind=device.kind, drain=device.drain,
                   gate=device.gate, source=device.source, w=round(device.w / count, 6))
            for index in range(count))
    return found


def gate_columns(found):
    return max(sum(1 for finger in found if finger.kind == kind) for kind in euler.KINDS)


@dataclass
class Row:
    name: str
    columns: int = 0
    breaks: int | None = None
    complete: bool = True
    minimum: int | None = None
    note: str = ""
    order_ms: float | None = None
    minimum_ms: float | None = None
    error: str = ""


def study(cell, template, limit=STATE_LIMIT):
    row = Row(name=cell.name)

    # Any exception is kept in the row, because a crash is a result of the study
    try:
        found = fingers(cell, template)
        row.columns = gate_columns(found)
        start = time.perf_counter()
        ordered = euler.order(found, ports=cell.ports)
        row.breaks, row.complete = ordered.breaks, ordered.complete
        row.order_ms = (time.perf_counter() - start) * 1000

        if row.columns > minimum.MAX_COLUMNS:
            row.note = f"not computed: over {minimum.MAX_COLUMNS} gate columns"
        else:
            start = time.perf_counter()
            try:
                row.minimum = minimum.least_breaks(found, state_limit=limit)
                row.minimum_ms = (time.perf_counter() - start) * 1000
            except minimum.MinimumError as error:
                row.note = f"not computed: {error}"
    except Exception as error:
        row.error = f"{type(error).__name__}: {error}"
    return row


def miss(breaks, minimum):
    if breaks is None or minimum is None:
        return "-"
    if breaks > minimum:
        return "yes"
    if breaks < minimum:
        return "below the minimum"
    return "no"


def _refusal(cell):
    if cell.refused:
        line, _, reason = cell.refused.removeprefix(f"{cell.source}:").partition(": ")
        return f"{reason} (line {line})"
    if not cell.devices:
        return "no transistors"
    return ""


def run(path, template, jobs, limit=STATE_LIMIT, log=print):
    """Rows of every readable cell, (name, reason) of every refused one and the count lost to dead workers"""
    cells = netlist.parse(path)
    refused = [(cell.name, _refusal(cell)) for cell in cells if _refusal(cell)]
    readable = [cell for cell in cells if not _refusal(cell)]

    # Largest cells first, so that no long one starts last
    rows = {}
    lost = 0
    queue = sorted(readable, key=lambda cell: -len(cell.devices))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(study, cell, template, limit): cell.name for cell in queue}
        for done, future in enumerate(as_completed(futures), start=1):
            name = futures[future]
            try:
                row = future.result()
            except BrokenProcessPool as error:
                lost += 1
                row = Row(name=name, error=f"worker process died: {error}")
            rows[name] = row
            outcome = row.error or f"breaks {row.breaks}, minimum {_minimum_text(row)}"
            log(f"evf orders: [{done}/{len(queue)}] {name}: {outcome}")
    return [rows[cell.name] for cell in readable], refused, lost


def _minimum_text(row):
    return str(row.minimum) if row.minimum is not None else row.note or "-"


def _ms(value):
    return "-" if value is None else f"{value:.1f}"


def commit():
    """The checked-out commit, with -dirty after it, or why it is unknown"""
    try:
        return checkout.label(ROOT)
    except checkout.CheckoutError as error:
        raise StudyError(str(error)) from None


def report(source, rows, refused, command, revision, seconds, jobs):
    compared = [row for row in rows if row.minimum is not None and row.breaks is not None]
    equal = sum(1 for row in compared if row.breaks == row.minimum)
    small = [row for row in rows if not row.error and row.columns <= minimum.MAX_COLUMNS]
    misses = sum(1 for row in compared if row.breaks > row.minimum)
    below = sum(1 for row in compared if row.breaks < row.minimum)
    skipped = sum(1 for row in small if row.minimum is None)
    errors = sum(1 for row in rows if row.error)
    cut = sum(1 for row in rows if not row.error and not row.complete)
    share = f"{equal / len(compared):.1%} ({equal} of {len(compared)})" if compared else "none compared"

    lines = [
        f"Written by `{command}` at commit {revision}.",
        "",
        f"# Gate column order of {Path(source).stem}",
        "",
        f"You can rerun this study with `make orders`. It reads every subcircuit of `{source}`, "
        "expands `m` and `mult` into parallel devices and `nf` into fingers, and orders the fingers "
        "with the orderer of `evf order`. For a cell of at most "
        f"{minimum.MAX_COLUMNS} gate columns the diffusion break count is compared with the "
        f"least count over every pairing, order and orientation (`minimum.least_breaks`), unless "
        f"its search takes more than {STATE_LIMIT} states. A miss is a cell where the orderer "
        "needs more breaks than that minimum. The orderer stops its search after "
        f"{euler.NODE_LIMIT} nodes and keeps the best order found so far, and such a cell is "
        "marked in the search column, because its break count is then not proven least. "
        "Times are per cell on one core, with "
        f"{jobs} cells run at once, and the whole study took {seconds:.0f} s.",
        "",
        "## Totals",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| Cells read | {len(rows)} |",
        f"| Cells refused | {len(refused)} |",
        f"| Cells of at most {minimum.MAX_COLUMNS} gate columns | {len(small)} |",
        f"| Minimum not computed for such a cell | {skipped} |",
        f"| Misses | {misses} |",
        f"| Orderer below the minimum | {below} |",
        f"| Share equal to the minimum | {share} |",
        f"| Orders kept at the node limit | {cut} |",
        f"| Cells where the orderer failed | {errors} |",
        "",
        "## Refused cells",
        "",
        "| Cell | Reason |",
        "|---|---|",
    ]
    lines += [f"| {name} | {reason} |" for name, reason in refused]
    lines += [
        "",
        "## Read cells",
        "",
        "| Cell | Gate columns | Breaks | Search | Minimum | Miss | Order ms | Minimum ms |",
        "|---|---:|---:|---|---|---|---:|---:|",
    ]
    for row in rows:
        if row.error:
            lines.append(f"| {row.name} | {row.columns or '-'} | error: {row.error} | - | - | - | - | - |")
            continue
        search = "complete" if row.complete else "node limit"
        lines.append(f"| {row.name} | {row.columns} | {row.breaks} | {search} | {_minimum_text(row)} | "
                     f"{miss(row.breaks, row.minimum)} | {_ms(row.order_ms)} | {_ms(row.minimum_ms)} |")
    return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("--cdl", help="netlist to study, the kit's sky130_fd_sc_hd CDL under $PDK_ROOT by default")
    parser.add_argument("--out", help=f"report file, {REPORT.relative_to(ROOT)} by default")
    parser.add_argument("--jobs", type=int, help="processes, one per core by default")
    parser.add_argument("--command", help="command named on the report's first line")


def main(args):
    source = Path(args.cdl) if args.cdl else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CDL
    if not source.is_file():
        raise StudyError(f"no netlist {source}, set PDK_ROOT to the folder holding sky130A")
    jobs = args.jobs if args.jobs is not None else len(os.sched_getaffinity(0))
    if jobs < 1:
        raise StudyError(f"--jobs must be at least 1, not {jobs}")
    out = Path(args.out) if args.out else REPORT
    given = [f"--{key}={getattr(args, key)}" for key in ("cdl", "out", "jobs")
             if getattr(args, key) is not None]
    command = args.command or " ".join(["evf orders", *given])
    revision = commit()

    # Keep each worker on one thread; numerical libraries start one per core otherwise
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    start = time.monotonic()
    rows, refused, lost = run(source, rule_table.load(), jobs)
    seconds = time.monotonic() - start
    if not rows:
        raise StudyError(f"{source} holds no cell that the orderer can read, "
                         f"{len(refused)} subcircuits were refused")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(source, rows, refused, command, revision, seconds, jobs))
    print(f"evf orders: {len(rows)} cells read, {len(refused)} refused in {seconds:.0f} s, "
          f"report {out}", flush=True)

    # A dead worker takes the cells queued with it, so the study is incomplete
    if lost:
        raise StudyError(f"{lost} cells were lost to a worker process that died, see {out}")
    return 0
