# ------------------------------------------------------------------------------
# loop_break.py             loop-broken cell copies for the loops deck
# ------------------------------------------------------------------------------
"""Writes loops_broken.cir in the run folder from run.sp, cells.spice and the deck's *@ lines.

A line "*@break TAG CELL DEVICE PIN NAME SIDE" moves node PIN (from 1) of DEVICE in a copy
CELL_TAG onto a new net SIDE_NAME; the net it leaves becomes the other side of the break.
Several lines with the same NAME move their pins onto the same net.
Nets that are not ports of CELL get ports of their own, d_NAME before l_NAME. A "*@" line is
circuit text; @TAG in it stands for the extra nodes and the name of CELL_TAG.
"""

import re
import sys
from pathlib import Path


def fail(message):
    print(f"loop_break: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(text):
    found, name, lines = {}, None, []
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name and words and words[0].lower() == ".ends":
            found[name] = lines
            name = None
        elif name:
            lines.append(line)
    return found


def break_copy(lines, cell, tag, breaks):
    head = lines[0].split()
    ports = head[2:]
    body = [line.split() for line in lines[1:]]
    inside, outside = [], []
    for device, pin, name, side in breaks:
        other = "l" if side == "d" else "d"
        rows = [row for row in body if row and row[0].lower() == device.lower()]
        if len(rows) != 1:
            fail(f"{cell} has no single device {device}")
        row = rows[0]
        if not 1 <= pin < len(row):
            fail(f"{device} in {cell} has no node {pin}")
        net = row[pin]
        row[pin] = f"{side}_{name}"
        if f"{side}_{name}" not in inside:
            inside.append(f"{side}_{name}")
            outside.append(f"{side}_{name}")
        if net not in ports and net not in inside:
            inside.append(net)
            outside.append(f"{other}_{name}")
    text = [" ".join([".subckt", f"{cell}_{tag}", *ports, *inside])]
    text += [" ".join(row) for row in body if row] + [".ends"]
    return "\n".join(text), outside


def main():
    if len(sys.argv) != 2:
        fail("usage: loop_break.py DECK")
    deck = Path(sys.argv[1]).read_text()
    run, cells = Path("run.sp"), Path("cells.spice")
    if not run.exists() or not cells.exists():
        fail("run.sp and cells.spice must be in the working folder")
    header = []
    for line in run.read_text().split("\n")[1:]:
        if re.match(r"(?i)\.include\s+cells\.spice", line):
            break
        if re.match(r"(?i)\.(lib|include|option|temp|param)\b", line):
            header.append(line)
    found = subcircuits(cells.read_text())

    breaks, circuit = {}, []
    for line in deck.split("\n"):
        if line.startswith("*@break"):
            words = line.split()
            if len(words) != 7 or words[6] not in ("d", "l"):
                fail(f"bad break line: {line}")
            _, tag, cell, device, pin, name, side = words
            breaks.setdefault(tag, (cell.lower(), []))[1].append((device, int(pin), name, side))
        elif line.startswith("*@ "):
            circuit.append(line[3:])
    if not breaks:
        fail("the deck lists no break")

    copies, names = [], []
    text = "\n".join(circuit)
    for tag, (cell, items) in breaks.items():
        if cell not in found:
            fail(f"cells.spice has no subcircuit {cell}")
        copy, extra = break_copy(found[cell], cell, tag, items)
        copies.append(copy)
        if f"@{tag}" not in text:
            fail(f"no circuit line instantiates @{tag}")
        text = re.sub(rf"@{tag}\b", " ".join([*extra, f"{cell}_{tag}"]), text)
        for _, _, name, _ in items:
            if name not in names:
                names.append(name)

    probes = [f"vx_{name} l_{name} d_{name} dc 0 ac 0\nii_{name} 0 d_{name} dc 0 ac 0" for name in names]
    out = ["* loops broken for double injection", *header, ".include cells.spice", *copies, text, *probes, ".end"]
    Path("loops_broken.cir").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
