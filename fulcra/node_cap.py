"""Capacitance of one net to the others, read from an extracted netlist."""

import os
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


def spice_value(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def logical_lines(text: str):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before the first line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text: str, cell: str):
    """Element lines of one subcircuit."""
    body, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if found:
                raise NetlistError(f"subcircuit {cell} appears twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return body


def coupling(text: str, cell: str, node: str) -> dict:
    """Capacitance in farads from node to every other net, summed over capacitor elements."""
    body = subckt_body(text, cell)
    nets = {word.lower() for words in body for word in words[1:] if "=" not in word}
    if node.lower() not in nets:
        raise NetlistError(f"no net {node} in {cell}")
    totals = {}
    for words in body:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without a value: {' '.join(words)}")
        first, second = words[1].lower(), words[2].lower()
        value = spice_value(words[3])
        if value < 0:
            raise NetlistError(f"negative capacitor: {' '.join(words)}")
        if node.lower() in (first, second) and first != second:
            other = second if first == node.lower() else first
            totals[other] = totals.get(other, 0.0) + value
    if not any(words[0][0].lower() == "c" for words in body):
        raise NetlistError(f"{cell} holds no capacitor: not an extracted netlist")
    if not totals:
        raise NetlistError(f"no capacitor on net {node}: its wiring was not extracted")
    return totals


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m fulcra.node_cap CELL NODE [EXCLUDED_NET ...]", file=sys.stderr)
        return 2
    cell, node, excluded = argv[0], argv[1], {net.lower() for net in argv[2:]}
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path or not os.path.isfile(path):
            raise NetlistError(f"extracted netlist missing: {path!r}")
        with open(path) as handle:
            totals = coupling(handle.read(), cell, node)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    kept = {net: value for net, value in totals.items() if net not in excluded}
    for net in sorted(kept, key=kept.get, reverse=True):
        print(f"{node} to {net}: {kept[net] * 1e15:.2f} fF")
    print(f"coupling_ff = {sum(kept.values()) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
