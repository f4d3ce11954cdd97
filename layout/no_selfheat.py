#!/usr/bin/env python3
# Extracted netlist without HBT self-heating

import re
import sys
from pathlib import Path

NPN = re.compile(r"^(x\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$", re.IGNORECASE)

HEADER = """\
* {cell}, extracted by Magic, with selft=0 on every npn13G2
* Written by layout/no_selfheat.py from {source}; edit neither by hand.
* Magic's netlist carries only the drawn geometry, so each npn13G2 takes the kit's
* default selft=1. The schematic turns self-heating off, because at a few uA a unit
* heats by a few mK. In DC sweeps over temperature the extracted self-heating ends
* in a NaN temperature, so this copy sets selft=0 and changes nothing else.
"""


def rewrite(text, cell, source):
    lines, count = [], 0
    for line in text.splitlines():
        match = NPN.match(line)
        if match:
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise SystemExit(f"no_selfheat: {source} already sets selft: {line}")
            line = f"{match.group(1)} selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit(f"no_selfheat: {source} holds no npn13G2")
    return HEADER.format(cell=cell, source=source) + "\n".join(lines) + "\n", count


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: no_selfheat.py EXTRACTED.spice OUT.spice")
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        raise SystemExit(f"no_selfheat: {source}: no such file")
    text, count = rewrite(source.read_text(), source.stem, source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"no_selfheat: {count} npn13G2 in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
