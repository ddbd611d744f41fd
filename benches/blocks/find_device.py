#!/usr/bin/env python3
"""Find the one device of a cell with the given model, drain, gate and source, for a deck to read.

    python3 benches/blocks/find_device.py cells.spice ldo_core sg13_hv_nmos VIN EAOUT GATE

Magic numbers the devices of an extraction (X0, X1, ...), so a deck cannot name them. This prints the
device's path in the cell (x41 extracted, xbuffer.xmf from the schematic) and 1, or -1 where drain and
source were extracted the other way round, so that its ids reads negative. Anything but exactly one
match exits non-zero.
"""

import sys
from pathlib import Path


def read_cells(path):
    """Each subcircuit of the netlist as (ports, instances); an instance is (name, nets, model)."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = cells.setdefault(words[1].lower(), (ports, []))[1]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            if len(terminals) >= 2:
                current.append((keyword, terminals[:-1], terminals[-1]))
    return cells


def devices(cells, cell, prefix="", nets=None):
    """Every leaf instance under the cell, with its path and its nets as the top cell names them."""
    ports, instances = cells[cell]
    rename = dict(zip(ports, nets)) if nets else {}
    for name, terminals, model in instances:
        outer = [rename.get(net, prefix + net) for net in terminals]
        if model in cells:
            yield from devices(cells, model, f"{prefix}{name}.", outer)
        else:
            yield prefix + name, outer, model


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__)
    netlist = argv[0]
    cell, model, drain, gate, source = [word.lower() for word in argv[1:]]
    cells = read_cells(netlist)
    if cell not in cells:
        sys.exit(f"find_device: {netlist} defines no subcircuit {cell}")

    found = []
    for path, nets, kind in devices(cells, cell):
        if kind != model or len(nets) < 3 or nets[1] != gate:
            continue
        if nets[0] == drain and nets[2] == source:
            found.append((path, 1))
        elif nets[0] == source and nets[2] == drain:
            found.append((path, -1))
    if len(found) != 1:
        names = ", ".join(path for path, _ in found) or "none"
        sys.exit(f"find_device: {len(found)} devices {model} in {cell} with drain {drain}, gate {gate} "
                 f"and source {source} in {netlist} ({names}), one expected")
    print(*found[0])


if __name__ == "__main__":
    main(sys.argv[1:])
