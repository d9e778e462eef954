"""Netlists for command benches."""
import os
import re
from pathlib import Path

STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def includes(netlist, header, needed, cells_dir="build/cells"):
    """Absolute paths to .include after the header: the bench's netlist, the other needed leaf
    cells' schematic netlists, and the kit's standard cells where the header lacks them."""
    text = Path(netlist).read_text()
    have = subckt_names(text) | subckt_names(Path(header).read_text())
    paths = [str(Path(netlist).resolve())]
    for cell in needed:
        if cell.lower() in have:
            continue
        p = Path(cells_dir) / f"{cell}.spice"
        if not p.is_file():
            raise NetlistError(f"cell {cell} is neither in the netlist nor built ({p})")
        paths.append(str(p.resolve()))
    if "sky130_fd_sc_hd__inv_1" not in have:
        std = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STD_CELLS
        if not std.is_file():
            raise NetlistError(f"no kit standard cells at {std}")
        paths.append(str(std))
    return paths
