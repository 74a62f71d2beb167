#!/usr/bin/env python3
"""Lay out a first xschem schematic and symbol from a device list.

Used once per cell to place its kit devices; from then on the schematic
(cells/NAME.sch) is the source and is edited as a schematic.  Every device
pin carries a net label (lab_pin), so connectivity is by name and needs no
wire geometry; the text after ';' on a device line becomes a note beside the
device (the reason for its size).

Input (a SPICE-like device list, one device a line):

    .subckt NAME port1 port2 ...
    XQ1 c b e sub npn13G2 Nx=4            ; reason
    XM1 d g s b sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; reason
    XR1 p m sub rppd w=1u l=4u b=0        ; reason   (third node is the body)
    XC1 top bot cap_cmim w=10u l=10u      ; reason
    CW1 col gnd capa value=10f            ; estimated wire load
    * a comment line becomes a free note
    .ends

usage: netlist2sch.py LIST.net OUTDIR   (writes OUTDIR/NAME.sch, NAME.sym)
"""
import re
import sys

PINS = {  # kit symbol: [(pin name, dx, dy)] in SPICE order
    "npn13G2": [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
    "sg13_hv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_hv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
    "rhigh": [("P", 0, -30), ("M", 0, 30)],
    "rsil": [("P", 0, -30), ("M", 0, 30)],
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "capa": [("p", 0, -30), ("m", 0, 30)],  # estimated wire load only
}
RES = ("rppd", "rhigh", "rsil")
DEFAULTS = {
    "npn13G2": "spiceprefix=X",
    "sg13_hv_nmos": "spiceprefix=X",
    "sg13_hv_pmos": "spiceprefix=X",
    "cap_cmim": "spiceprefix=X m=1",
}


def parse(path):
    name, ports, devs, notes = None, [], [], []
    for raw in open(path):
        line = raw.rstrip("\n")
        if not line.strip():
            continue
        if line.startswith("*"):
            notes.append(line[1:].strip())
            continue
        body, _, note = line.partition(";")
        tok = body.split()
        if tok[0].lower() == ".subckt":
            name, ports = tok[1], tok[2:]
        elif tok[0].lower() == ".ends":
            break
        else:
            model = next(t for t in tok[1:] if t in PINS)
            k = tok.index(model)
            nodes = tok[1:k]
            params = tok[k + 1:]
            want = len(PINS[model]) + (1 if model in RES else 0)
            if len(nodes) != want:
                sys.exit(f"{path}: {tok[0]} has {len(nodes)} nodes, {model} takes {want}")
            devs.append((tok[0] if model == "capa" else tok[0][1:], model, nodes, params, note.strip()))
    if name is None:
        sys.exit(f"{path}: no .subckt line")
    return name, ports, devs, notes


def write(name, ports, devs, notes, outdir):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lab = 0
    for i, p in enumerate(ports):
        out.append(f"C {{iopin.sym}} -400 {i * 20} 0 0 {{name=p{i + 1} lab={p}}}")
    cols = 4
    for n, (inst, model, nodes, params, note) in enumerate(devs):
        x, y = (n % cols) * 500, (n // cols) * 260 + 100
        attrs = [f"name={inst}", f"model={model}"]
        pdict = dict(p.split("=", 1) for p in params)
        if model in RES:
            attrs.append(f"body={nodes[-1]}")
            pdict.setdefault("b", "0")
            pdict.setdefault("m", "1")
            attrs.append("spiceprefix=X")
        attrs += [f"{k}={v}" for k, v in pdict.items()]
        if model in DEFAULTS:
            for kv in DEFAULTS[model].split():
                if kv.split("=")[0] not in pdict:
                    attrs.append(kv)
        sym = "capa.sym" if model == "capa" else f"sg13g2_pr/{model}.sym"
        if model == "capa":
            attrs = [a for a in attrs if not a.startswith("model=")]
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{' '.join(attrs)}}}")
        for (pin, dx, dy), net in zip(PINS[model], nodes):
            lab += 1
            flip = 1 if dx >= 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{lab} lab={net}}}")
        if note:
            txt = note.replace("{", "(").replace("}", ")")
            out.append(f"T {{{txt}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}")
    for i, t in enumerate(notes):
        t = t.replace("{", "(").replace("}", ")")
        out.append(f"T {{{t}}} -400 {-200 - 20 * (len(notes) - i)} 0 0 0.2 0.2 {{}}")
    open(f"{outdir}/{name}.sch", "w").write("\n".join(out) + "\n")

    h = 20 * len(ports) + 20
    sym = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -60 -10 60 -10 {{}}", f"L 4 -60 {h - 10} 60 {h - 10} {{}}",
           f"L 4 -60 -10 -60 {h - 10} {{}}", f"L 4 60 -10 60 {h - 10} {{}}",
           f"T {{@symname}} -50 -30 0 0 0.2 0.2 {{}}", f"T {{@name}} -50 {h} 0 0 0.2 0.2 {{}}"]
    for i, p in enumerate(ports):
        y = 10 + 20 * i
        sym.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=inout}}")
        sym.append(f"L 4 -80 {y} -60 {y} {{}}")
        sym.append(f"T {{{p}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    open(f"{outdir}/{name}.sym", "w").write("\n".join(sym) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    write(*parse(sys.argv[1]), sys.argv[2])
