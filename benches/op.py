"""op: operating points of every cell at rest, for the schematics' annotations (no row)."""
import re

import lib

PATHS = {"xdut.xcore": "core", "xdut.xcore.xtia": "tia", "xdut.xcore.xpair": "pa_pair", "xdut.xref": "tia_ref",
         "xdut.xout": "pa_out", "xdut.xagc": "agc", "xdut.xdcoc": "dcoc", "xdut.xbias": "bias"}
TOP = ["in", "colref", "op", "on", "vfc", "vagc", "vcas", "ibn", "vtrk", "vref", "vmax"]

text = lib.netlist_text() + "\n" + lib.ASSEMBLIES + "\n" + lib.expand(lib.ROOT / "spice" / "autia13.spice")
subs = lib.subckts(text)
probes = [("top", n, f"v(xdut.{n})", "V") for n in TOP] + [("top", n, f"v({n})", "V") for n in ("outp", "outn")]


def walk(name, prefix):
    ports = subs[name][0]
    cell = PATHS.get(prefix.rstrip("."))
    seen = set()
    for tok in subs[name][1]:
        if tok[0][0].lower() not in "xmq":
            continue
        plain = [t.lower() for t in tok if "=" not in t]
        model, nodes = plain[-1], plain[1:-1]
        here = prefix + plain[0]
        if cell is not None:
            for n in nodes:
                if n not in ports and n not in seen and not n.startswith("net_") and n != "0":
                    seen.add(n)
                    probes.append((cell, n, f"v({prefix}{n})", "V"))
        if model in subs:
            walk(model, here + ".")
            continue
        if cell is None:
            continue
        if model == "npn13g2" and nodes[0] != nodes[2]:
            probes.append((cell, plain[0] + ".ic", f"@q.{here}.qnpn13g2[ic]", "A"))
        elif model.startswith("sg13_hv_") and not re.fullmatch(r"x\d+", plain[0]):
            # an extracted cell numbers its MOS devices, so their currents are not probed by name
            probes.append((cell, plain[0] + ".id", f"@n.{here}.n{model}[ids]", "A"))


# inner nets, HBT collector and MOS drain currents by cell; core holds the nets between tia and pa_pair
walk("autia13", "xdut.")
lines = [f"print {expr}" for _, _, expr, _ in probes]
deck = (f"* op: operating point at rest\n{lib.header()}{lib.FIXTURE}\nIph 0 j dc 0\n"
        ".control\nop\n" + "\n".join(lines) + "\nprint i(vcc)\n.endc\n.end\n")
log = lib.run("op", deck)
# a fallback to a transient operating point leaves the loops in a wrong state
if re.search(r"transient op|source stepping failed", log, re.I):
    raise SystemExit("op: the operating point did not converge as a true .op")

values = {}
for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
    values[m.group(1).lower()] = float(m.group(2))
missing = [expr for _, _, expr, _ in probes if expr.lower() not in values]
if missing:
    raise SystemExit(f"op: no value for {len(missing)} probes, e.g. {missing[:3]}")
for cell, name, expr, unit in probes:
    v = values[expr.lower()]
    print(f"op {cell} {name} {abs(v) * 1e3:.4g} mA" if unit == "A" else f"op {cell} {name} {v:.4g} V")
print(f"supply_ma = {abs(values['i(vcc)']) * 1e3:.4g}")
