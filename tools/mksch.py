#!/usr/bin/env python3
"""Write an xschem schematic (.sch) from a leaf cell's device list (.cell).

The .cell file is the leaf cell's source: one device a line, SPICE-like, with the reason for
its size after a ';'. Every device is placed on a grid, each of its pins is tied to a net label
(lab_pin.sym), the reason is written beside it as schematic text, and the ports become
ipin/opin/iopin symbols. xschem then netlists the .sch as usual (make netlists).

Format of a .cell file:
    * comment                          (kept as a note on the sheet)
    .subckt NAME p1 p2 ...             port order of the netlisted subcircuit
    .dir in p1 p2 / .dir out p3        port directions (default inout)
    M1 d g s b MODEL W=.. L=.. [nf=..] [mult=..] ; reason      MOS (nfet_01v8, pfet_01v8_lvt, ...)
    R1 p m b res_high_po W=.. L=.. [mult=..]     ; reason      kit resistor
    C1 c0 c1 cap_mim_m3_1 W=.. L=.. [MF=..]      ; reason      kit MIM capacitor
    X1 sky130_fd_sc_hd__inv_1 A=n1 Y=n2 VPWR=vdd VGND=vss VPB=vdd VNB=vss ; reason   kit cell
    .param NAME=VALUE                  a design parameter; devices use it as {NAME}
    .variant CELL NAME=VALUE ...       one more cell from the same source, with other values
    .ends

Each variant is written as its own schematic (CELL.sch), so one source and one parameter
give, for example, stage 1 and stages 2 to 5.
"""
import re
import sys
from pathlib import Path
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XLIB = Path(PDK_ROOT) / "sky130A/libs.tech/xschem"
MOS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"}
MOS_PINS = ("D", "G", "S", "B")
SUPPLY_ATTRS = ("VPWR", "VGND", "VPB", "VNB")

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def sym_pins(symfile):
    """Pin name -> centre of its box, read from the symbol file."""
    pins = {}
    for line in Path(symfile).read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)", line)
        if not m:
            continue
        nm = re.search(r"name=(\S+)", m.group(5))
        if nm:
            x = (float(m.group(1)) + float(m.group(3))) / 2
            y = (float(m.group(2)) + float(m.group(4))) / 2
            pins[nm.group(1).rstrip("}")] = (x, y)
    if not pins:
        raise SystemExit(f"mksch: no pins in {symfile}")
    return pins


def parse(text, src):
    cell = {"name": None, "ports": [], "dirs": {}, "devs": [], "notes": [], "params": {},
            "variants": {}}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            cell["notes"].append(line[1:].strip())
            continue
        body, _, reason = line.partition(";")
        tok = body.split()
        key = tok[0].lower()
        if key == ".subckt":
            cell["name"], cell["ports"] = tok[1], tok[2:]
        elif key == ".dir":
            for p in tok[2:]:
                cell["dirs"][p] = tok[1]
        elif key == ".param":
            cell["params"].update(params(tok[1:]))
        elif key == ".variant":
            cell["variants"][tok[1]] = params(tok[2:])
        elif key == ".ends":
            break
        elif tok[0][0] in "MRCX":
            if not reason.strip():
                raise SystemExit(f"{src}:{n}: device {tok[0]} has no reason for its size")
            cell["devs"].append((tok, reason.strip(), n))
        else:
            raise SystemExit(f"{src}:{n}: cannot read '{line}'")
    if not cell["name"]:
        raise SystemExit(f"{src}: no .subckt line")
    return cell


def params(tok):
    return dict(t.split("=", 1) for t in tok if "=" in t)


def device(tok, src, n):
    """-> (symbol, attribute string, {pin: net})"""
    name = tok[0]
    kind = name[0]
    if kind == "M":
        d, g, s, b, model = tok[1:6]
        if model not in MOS:
            raise SystemExit(f"{src}:{n}: unknown MOS model {model}")
        p = params(tok[6:])
        W, L = p["W"], p["L"]
        nf, mult = p.get("nf", "1"), p.get("mult", "1")
        attrs = (f"name={name} W={W} L={L} nf={nf} mult={mult} model={model} spiceprefix=X "
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
        return f"sky130_fd_pr/{model}.sym", attrs, dict(zip(MOS_PINS, (d, g, s, b)))
    if kind == "R":
        pp, m, b, model = tok[1:5]
        if model != "res_high_po":
            raise SystemExit(f"{src}:{n}: designed resistors are res_high_po, not {model}")
        p = params(tok[5:])
        attrs = f"name={name} W={p['W']} L={p['L']} model=res_high_po spiceprefix=X mult={p.get('mult', '1')}"
        return "sky130_fd_pr/res_high_po.sym", attrs, {"P": pp, "M": m, "B": b}
    if kind == "C":
        c0, c1, model = tok[1:4]
        p = params(tok[4:])
        attrs = f"name={name} model={model} W={p['W']} L={p['L']} MF={p.get('MF', '1')} spiceprefix=X"
        return f"sky130_fd_pr/{model}.sym", attrs, {"c0": c0, "c1": c1}
    if kind == "X":
        full = tok[1]
        m = re.match(r"sky130_fd_sc_hd__(\w+)$", full)
        if not m:
            raise SystemExit(f"{src}:{n}: only kit standard cells may be placed in a leaf cell")
        p = params(tok[2:])
        sup = " ".join(f"{k}={p.pop(k)}" for k in SUPPLY_ATTRS)
        attrs = f"name={name} {sup} prefix=sky130_fd_sc_hd__"
        return f"sky130_stdcells/{m.group(1)}.sym", attrs, p
    raise SystemExit(f"{src}:{n}: unknown device {name}")


def substitute(tok, values, src, n):
    def one(m):
        if m.group(1) not in values:
            raise SystemExit(f"{src}:{n}: no parameter {m.group(1)}")
        return values[m.group(1)]
    return [re.sub(r"\{(\w+)\}", one, t) for t in tok]


def write(cell, src, values):
    out = [HEADER.rstrip("\n")]
    vals = " ".join(f"{k}={v}" for k, v in values.items() if k != "_cell")
    out.append(f"T {{{values['_cell']}: generated by tools/mksch.py from {src}; edit that file}} 0 -240 0 0 0.4 0.4 {{}}")
    if vals:
        out.append(f"T {{parameters: {vals}}} 0 -200 0 0 0.3 0.3 {{}}")
    for i, note in enumerate(cell["notes"]):
        out.append(f"T {{{note.replace('{', '(').replace('}', ')')}}} 0 {-160 + 20 * i} 0 0 0.25 0.25 {{}}")
    y0 = 60 + 20 * len(cell["notes"])
    # ports, in netlist order, down the left edge
    for i, p in enumerate(cell["ports"]):
        d = cell["dirs"].get(p, "inout")
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append(f"C {{{sym}}} -400 {y0 + 40 * i} 0 0 {{name=p{i + 1} lab={p} sig_type=std_logic}}")
    # devices on a grid, three columns
    for k, (tok, reason, n) in enumerate(cell["devs"]):
        sym, attrs, pins = device(substitute(tok, values, src, n), src, n)
        x = 200 + 700 * (k % 3)
        y = y0 + 200 * (k // 3)
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        centres = sym_pins(XLIB / sym)
        for pin, net in pins.items():
            if pin not in centres:
                raise SystemExit(f"{src}:{n}: {sym} has no pin {pin}")
            px, py = centres[pin]
            flip = 1 if px < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{k}_{pin} lab={net}}}")
        text = reason.replace("{", "(").replace("}", ")")
        out.append(f"T {{{tok[0]}: {text}}} {x + 90} {y + 40} 0 0 0.18 0.18 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: mksch.py CELL.cell OUTDIR  (writes OUTDIR/CELL.sch and one per variant)")
    src = sys.argv[1]
    cell = parse(Path(src).read_text(), src)
    outdir = Path(sys.argv[2])
    for name, over in [(cell["name"], {})] + list(cell["variants"].items()):
        unknown = set(over) - set(cell["params"])
        if unknown:
            raise SystemExit(f"{src}: variant {name} sets unknown parameters {sorted(unknown)}")
        values = {**cell["params"], **over, "_cell": name}
        (outdir / f"{name}.sch").write_text(write(cell, src, values))


if __name__ == "__main__":
    main()
