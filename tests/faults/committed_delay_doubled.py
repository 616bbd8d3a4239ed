"""Fault patch writer: one committed cell_rise doubled"""

import difflib
import re
import sys
from pathlib import Path

LIBRARY = Path("lib/evf16__tt_025C_1v80.lib")
PATCH = Path("tests/faults/committed_delay_doubled.patch")
CELL = "evf16__inv_4"
ROW = 2      # slew 0.2 ns
COLUMN = 3   # load 0.1 pF

HEADER = f"""\
Deliberate test bug: doubles the committed typical cell_rise of {CELL} at
0.2 ns and 0.1 pF, so the committed Liberty no longer equals the one just built.
Written by tests/faults/committed_delay_doubled.py from {LIBRARY};
make views runs it again whenever it copies that file.

"""


def main():
    lines = LIBRARY.read_text().splitlines(keepends=True)

    # Find the first row of the cell's cell_rise values
    cell = next(index for index, line in enumerate(lines) if f'cell ("{CELL}")' in line)
    table = next(index for index in range(cell, len(lines)) if "cell_rise (" in lines[index])
    first = next(index for index in range(table, len(lines)) if "values (" in lines[index])
    target = first + ROW

    # Double one value of that row
    numbers = list(re.finditer(r"-?[0-9][0-9.eE+-]*", lines[target].split("(")[-1]))
    offset = len(lines[target]) - len(lines[target].split("(")[-1])
    value = numbers[COLUMN]
    doubled = f"{2 * float(value.group()):.6g}"
    changed = lines[:]
    changed[target] = (lines[target][:offset + value.start()] + doubled + lines[target][offset + value.end():])

    # Write the patch for patch -p1
    diff = difflib.unified_diff(lines, changed, f"a/{LIBRARY}", f"b/{LIBRARY}")
    PATCH.write_text(HEADER + "".join(diff))
    print(f"committed_delay_doubled: {value.group()} -> {doubled} on line {target + 1} of {LIBRARY}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
