"""Extracted netlist with the NPNs' self-heating off, as the schematic has it.

python3 -m fulcra.extracted build/extracted/brokaw_cell.spice build/extracted/brokaw_cell.selft.spice

Magic writes npn13G2 instances without selft=0, so the kit's default thermal
node comes back in the extracted cell. A unit dissipates under 1 uW, and
with the thermal nodes Newton diverges at typ (NaN in the HBT's temperature
limit) where the schematic solves.
"""
import re
import sys
from pathlib import Path

NPN = re.compile(r"^X\S*\s.*\snpn13g2\b", re.I)


class ExtractedError(ValueError):
    pass


def without_self_heating(text: str) -> str:
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractedError("no subcircuit in the extracted netlist")
    count = 0
    out = []
    for line in lines:
        if NPN.match(line):
            if re.search(r"\bselft\s*=", line, re.I):
                raise ExtractedError(f"selft already set: {line}")
            line = f"{line.rstrip()} selft=0"
            count += 1
        out.append(line)
    if count == 0:
        raise ExtractedError("no npn13G2 instance in the extracted netlist")
    return "\n".join(out) + "\n"


def main(argv) -> int:
    if len(argv) != 3:
        print("usage: python3 -m fulcra.extracted IN OUT", file=sys.stderr)
        return 2
    try:
        text = without_self_heating(Path(argv[1]).read_text())
    except (OSError, ExtractedError) as exc:
        print(f"extracted: {exc}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
