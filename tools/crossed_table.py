"""Collect the signoff sim tables of the crossed corners into doc/crossed_corners.rst."""

import sys
from pathlib import Path

CORNERS = {
    "ss_cold_rc_low": "ss, 1.7 V, -40 C, res and cap low",
    "ff_hot_low_supply": "ff, 1.7 V, 85 C, res and cap low",
    "ss_hot": "ss, 1.7 V, 85 C, res and cap high",
    "ff_cold": "ff, 1.9 V, -40 C, res and cap low",
}
INTRO = """Crossed corners
===============

Each block's shortest testbench was run at the corners that the specification's ranges allow
beyond the three locked ones, by ``make crossed`` ({benches}), without
mismatch. The blocks are simulated from their schematics and the matrix from its layout. A row is
judged against its limit as ``signoff sim`` prints it. These corners are not part of the sign-off,
and a row missed here is listed in signoff/pending and in the design notes. This file is written by
tools/crossed_table.py.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
"""


def read_table(path):
    """Rows of a signoff sim table.md: the row's words, its limit, worst value, unit and status."""
    rows = {}
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not a signoff table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: cannot read '{line}'")
        row, limit, worst, unit, _, _, _, status = cells
        rows[row] = (limit, worst, unit, status)
    return rows


def main(argv):
    folder = Path(argv[0] if argv else "build/crossed")
    benches = argv[1] if len(argv) > 1 else "every block testbench"
    tables = {corner: read_table(folder / corner / "spec" / "table.md") for corner in CORNERS}
    names = list(dict.fromkeys(row for table in tables.values() for row in table))
    text = INTRO.format(benches=benches)
    for corner, words in CORNERS.items():
        text += f"   * - {corner}\n     - {words}\n"
    text += "\n.. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n"
    text += "".join(f"     - {corner}\n" for corner in CORNERS)
    for name in names:
        limit = next(table[name][0] + " " + table[name][2] for table in tables.values() if name in table)
        text += f"   * - {name}\n     - {limit}\n"
        for corner in CORNERS:
            if name in tables[corner]:
                _, worst, unit, status = tables[corner][name]
                text += f"     - {worst} ({status.replace(' on the schematic', '')})\n"
            else:
                text += "     - not run\n"
    Path("doc/crossed_corners.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
