import re
from pathlib import Path


def dump_lines(path="state.raw"):
    """Control lines that write every node at the end of a transient whose start time skips the rest."""
    return ["set filetype=ascii", f"write {path} all"]


def read_state(path):
    """Node voltages at the last point of an ASCII raw file, less the devices' own internal nodes."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no state file {path}")
    text = path.read_text()
    head, _, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t(\S+)", head)
    count = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not names or not count or not values.strip():
        raise ValueError(f"{path} is not an ASCII raw file with values")
    numbers = values.split()
    width = len(names) + 1
    if len(numbers) < width * int(count[1]):
        raise ValueError(f"{path} is cut short")
    last = numbers[width * (int(count[1]) - 1):width * int(count[1])]
    state = {}
    for (name, kind), value in zip(names, last[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and kind == "voltage" and "#" not in name:
            state[match[1]] = float(value)
    return state


def ic_lines(state, skip=()):
    """.ic cards that hold every node at its saved voltage while ngspice finds the operating point."""
    lines, row = [], []
    for node, volts in sorted(state.items()):
        if node in skip:
            continue
        row.append(f"v({node})={volts:.6g}")
        if len(row) == 8:
            lines.append(".ic " + " ".join(row))
            row = []
    if row:
        lines.append(".ic " + " ".join(row))
    return lines
