"""Kit standard cells for benches"""

import os
import re
import sys
from pathlib import Path

LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"


def _blocks(text):
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if head:
            name, lines = head.group(1), [line]
        elif name is not None:
            lines.append(line)
            if re.match(r"(?i)^\.ends", line):
                blocks[name] = lines
                name = None
    return blocks


def _device(line):
    # OSDI devices must carry an N prefix, and the layout coordinates are dropped
    line = re.sub(r"\s+\$[XY]=\S+", "", line)
    if re.match(r"(?i)^m\S*\s", line):
        line = "N" + line
        line = re.sub(r"(?i)\s+w=\S+", "", line)
    return line


def extract(names, destination):
    """Write the named cells, with the subcircuits they use, to destination."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    source = Path(root) / LIBRARY
    blocks = _blocks(source.read_text())
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise KeyError(f"{name} is not in {source}")
        order.append(name)
        for line in blocks[name]:
            call = re.match(r"(?i)^x\S*\s.*\s(PM_\S+)\s*$", line)
            if call:
                wanted.append(call.group(1))
    # continuation lines can carry the subcircuit name
    for name in list(order):
        text = "\n".join(blocks[name])
        for called in re.findall(r"\b(PM_[\w%]+)", text):
            if called not in order and called in blocks:
                order.append(called)
    out = [f"* kit cells {' '.join(names)}, copied at run time from the PDK"]
    for name in order:
        out.extend(_device(line) for line in blocks[name])
    Path(destination).write_text("\n".join(out) + "\n")
    return destination


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: kitcells.py DESTINATION CELL...")
    extract(sys.argv[2:], sys.argv[1])
    print(f"wrote {sys.argv[1]}")
