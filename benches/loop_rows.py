"""List the loop bench's rows that a signoff sim run left unmet, and fail on those that signoff/pending does not list."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (not measured|missed|met|measured)(?: on the schematic)?: ?(.*)$")


def pending_rows(path):
    keys = [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.rsplit(":", 1)[1] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def main(output, pending, status):
    lines = Path(output).read_text().splitlines()
    rows = [match.groups() for match in map(ROW.match, lines) if match]
    if not rows:
        print(f"{output}: signoff sim printed no row", file=sys.stderr)
        return 1
    listed = pending_rows(pending)
    open_rows = [(name, state, text) for name, state, text in rows if state in ("not measured", "missed")]
    unexpected = [row for row in open_rows if row[0] not in listed]
    for name, state, text in open_rows:
        print(f"loop row {name}: {state}{' (in signoff/pending)' if name in listed else ''}; {text}")
    if unexpected:
        return 1
    if status and not open_rows:
        print(f"signoff sim exited {status} with every loop row met", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: loop_rows.py SIGNOFF_SIM_OUTPUT PENDING STATUS")
    sys.exit(main(sys.argv[1], sys.argv[2], int(sys.argv[3])))
