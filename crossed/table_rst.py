"""Turn the table of `make crossed` (build/crossed/spec/table.md) into the reStructuredText
table of doc/crossed_corners.rst, one line for each row and a column for each crossing.

    python3 crossed/table_rst.py build/crossed/spec/table.md > table.rst
"""
import re
import sys

CROSSINGS = ["ss_cold_vbat5", "ff_hot_vdd162", "ss_hot", "ff_cold", "sf", "fs"]
LIMIT = re.compile(r"^(at most|at least) (\S+)$")


def parse(text):
    """Rows of the Markdown table as (block, bench, figure, limit, unit, crossing, worst, met)."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where"):
        raise ValueError("not a table of make crossed: the header is missing")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"a row with {len(cells)} cells in place of 8: {line}")
        name, limit, worst, unit, where, _least, _greatest, status = cells
        match = re.match(r"^([^:]+): (\w+), (.+)$", name)
        if not match or not LIMIT.match(limit) or where not in CROSSINGS:
            raise ValueError(f"a row that cannot be read: {line}")
        float(worst)
        if not status.startswith(("met", "missed")):
            raise ValueError(f"a row with no verdict: {line}")
        block, bench, figure = match.groups()
        rows.append((block, bench, figure, limit, unit, where, worst, status.startswith("met")))
    if not rows:
        raise ValueError("the table has no rows")
    return rows


def render(rows):
    """list-table with one line for each figure and its value at each crossing."""
    table = {}
    for block, bench, figure, limit, unit, where, worst, met in rows:
        key = (block, bench, figure, limit, unit)
        table.setdefault(key, {})[where] = worst if met else f"{worst} (missed)"
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Bench",
           "     - Figure", "     - Limit"]
    out += [f"     - {crossing}" for crossing in CROSSINGS]
    for (block, bench, figure, limit, unit), values in table.items():
        sign = "≤" if limit.startswith("at most") else "≥"
        bound = f"{sign} {limit.split()[-1]} {unit}".strip()
        out += [f"   * - {block}", f"     - {bench}", f"     - {figure}", f"     - {bound}"]
        out += [f"     - {values[crossing]}" if crossing in values else "     -"
                for crossing in CROSSINGS]
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: table_rst.py build/crossed/spec/table.md")
    try:
        with open(sys.argv[1], encoding="utf-8") as handle:
            rows = parse(handle.read())
    except (OSError, ValueError) as error:
        sys.exit(f"table_rst: {error}")
    sys.stdout.write(render(rows))


if __name__ == "__main__":
    main()
