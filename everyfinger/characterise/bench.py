"""Own benches outside sign-off"""

import re
import shutil
import subprocess
from pathlib import Path

from everyfinger.characterise import CharacteriseError, deck
from everyfinger.characterise.run import batch, find_ngspice

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def deck_text(bench, corner, netlists, pdk_root, rename=None):
    """The bench with the corner's models and the given cell netlists, as signoff would feed it"""
    try:
        lines = Path(bench).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"cannot read the bench {bench}: {error.strerror}") from None
    if not lines:
        raise CharacteriseError(f"the bench {bench} is empty")
    body = "\n".join(lines[1:])
    for old, new in (rename or {}).items():
        body, count = re.subn(rf"\b{re.escape(old)}\b", new, body)
        if not count:
            raise CharacteriseError(f"the bench {bench} never names {old}")
    header = [lines[0],
              f'.lib "{Path(pdk_root) / deck.MODELS}" {corner.process}',
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    header += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return "\n".join(header) + "\n" + body + "\n"


def figures(log_text):
    """Every 'name = number' that the bench printed"""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


def run(bench, corner, netlists, folder, pdk_root, rename=None):
    """Run a bench at one corner in its own folder and return its printed figures"""
    ngspice = find_ngspice()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    (folder / "bench.sp").write_text(deck_text(bench, corner, netlists, pdk_root, rename))
    return figures(batch(ngspice, folder, "bench.sp", f"{bench} at {corner.name}"))


def extract(config, cell, folder):
    """The cell's netlist with parasitics from signoff extract, for kit cells too"""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CharacteriseError("signoff is not on PATH, and the extracted netlists come from signoff extract")
    folder = Path(folder).resolve()
    config = Path(config).resolve()

    # Run from the project's root, where the configuration's paths start
    result = subprocess.run([signoff, "extract", str(config), cell, "--out", str(folder / "log"), "--to", str(folder)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=config.parent.parent)
    path = folder / f"{cell}.spice"
    if result.returncode != 0 or not path.is_file():
        raise CharacteriseError(f"signoff extract of {cell} failed:\n{(result.stdout + result.stderr).strip()[-2000:]}")
    return path
