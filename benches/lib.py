"""Shared code of the command benches."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from autia13 import meas  # noqa: E402,F401


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return v


# decks go in $SIGNOFF_DIR, one ngspice thread each, and nothing is cached between runs
def rundir():
    d = pathlib.Path(env("SIGNOFF_DIR"))
    d.mkdir(parents=True, exist_ok=True)
    init = d / ".spiceinit"
    if not init.exists():
        osdi = sorted((pathlib.Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise SystemExit("no OSDI models under $PDK_ROOT")
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                        + "".join(f"osdi {p}\n" for p in osdi))
    return d


def expand(path, seen=()):
    """Text of a SPICE file with its .include lines inlined (paths relative to the file)."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        return ""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            out.append(expand(path.parent / m.group(1).strip("'\""), seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def header():
    """The corner's models and parameters, and the cells under test (read from signoff's files)."""
    return (f".include {env('SIGNOFF_HEADER')}\n"
            f".include {env('SIGNOFF_NETLIST')}\n")


def netlist_text():
    return pathlib.Path(env("SIGNOFF_NETLIST")).read_text()


FIXTURE = expand(ROOT / "benches" / "fixture.spice")
PD_MODEL = expand(ROOT / "spice" / "pd_model.spice")
ASSEMBLIES = "\n".join(expand(ROOT / "spice" / f) for f in ("core.spice", "lpeak.spice", "pd_model.spice"))


def run(name, deck, timeout_s=3000):
    """Write NAME.sp in the run folder, run ngspice on it; return the log text. Fails loudly."""
    d = rundir()
    (d / f"{name}.sp").write_text(deck)
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True,
                           text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{name}: ngspice timed out")
    log = p.stdout + p.stderr
    (d / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|run aborted", ln, re.I)]
    if p.returncode != 0 or bad:
        raise SystemExit(f"{name}: ngspice failed (rc {p.returncode}): {bad[:3]}")
    return log


def value(log, key):
    """A 'key = number' line that a deck printed (meas or echo); missing is an error."""
    m = re.findall(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise SystemExit(f"no value for {key} in the simulation log")
    return float(m[-1])


def data(name, **kw):
    return meas.read_wrdata(rundir() / name, **kw)


# gain-control settled state
VAGC = "xdut.vagc"


def drift_deck(stim, vic, t1, t2, extra=""):
    ic = f".ic v({VAGC})={vic}\n" if vic is not None else ""
    return (f"* drift of vagc from {vic}\n{header()}{FIXTURE}\n{stim}\n{ic}"
            f".option method=gear\n.save v({VAGC}) v(xdut.vmax)\n{extra}"
            ".control\n"
            f"tran 10p {t2}\n"
            f"meas tran va1 find v({VAGC}) at={t1}\n"
            f"meas tran va2 find v({VAGC}) at={t2}\n"
            "meas tran vm find v(xdut.vmax) at=1n\n"
            "meas tran v0 find v(xdut.vagc) at=0\n"
            ".endc\n.end\n")


def agc_settle(stim, tag, t1=30e-9, t2=130e-9, tol_v=2e-3, iters=7):
    """Settled vagc for a stimulus, by bisection over short runs with the AGC loop closed.

    Each run starts with vagc held at a trial value for the operating point (stimulus at its
    average), then frees it; the drift of vagc from t1 to t2 tells which side the equilibrium is.
    Only a stable equilibrium within the amplifier's reach is accepted: drift up below it and down
    above it, between the low rail and the ceiling vmax. A state at the low rail with the drift
    pushing down is the loop at full gain. Returns (vagc, note); raises SystemExit otherwise.
    """
    n = [0]

    def drift(v):
        n[0] += 1
        log = run(f"{tag}_settle{n[0]}", drift_deck(stim, v, t1, t2))
        return value(log, "va2") - value(log, "va1"), value(log, "v0"), value(log, "vm")

    d0, v0, vmax = drift(None)          # from the loop's own no-signal state
    if abs(d0) < tol_v:
        return v0, f"settled where it started ({v0:.3f} V), drift {d0 * 1e3:.2f} mV"
    if d0 < 0:
        if v0 < 0.4:
            return v0, f"at the low rail {v0:.3f} V (full gain), drift {d0 * 1e3:.2f} mV"
        lo, hi = 0.2, v0
        dlo = drift(lo)[0]
        if dlo <= 0:
            raise SystemExit(f"{tag}: vagc drifts down from {v0:.3f} V to the low rail: no equilibrium above it")
    else:
        lo, hi = v0, vmax - 0.02
        dhi = drift(hi)[0]
        if dhi >= 0:
            raise SystemExit(f"{tag}: vagc still rises at the ceiling ({hi:.3f} V): no stable equilibrium within reach")
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        d = drift(mid)[0]
        if abs(d) < tol_v:
            lo = hi = mid
            break
        if d > 0:
            lo = mid
        else:
            hi = mid
    v = 0.5 * (lo + hi)
    return v, f"stable equilibrium at {v:.3f} V (drift up below, down above; vmax {vmax:.3f} V)"


# hierarchy walk (HBT list)
def subckts(text):
    subs, cur = {}, None
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur][1].append(tok)
    return subs


def hbts(top="autia13", inst="xdut", top_nodes=None):
    """Every npn13G2 under the top instance: (path, collector node, emitter node), with node names
    as ngspice prints them (xdut.xcore.xtia.cn; top-level nets by their own names)."""
    text = netlist_text() + "\n" + ASSEMBLIES + "\n" + expand(ROOT / "spice" / "autia13.spice")
    subs = subckts(text)
    if top not in subs:
        raise SystemExit(f"no subcircuit {top} in the netlists")
    ports = subs[top][0]
    mapping = dict(zip(ports, top_nodes or ports))
    mapping.update({"gnd": "0"} if "gnd" in ports and not top_nodes else {})
    found = []

    def walk(name, prefix, mp):
        for tok in subs[name][1]:
            if tok[0][0].lower() != "x":
                continue
            plain = [t for t in tok if "=" not in t]
            model = plain[-1].lower()
            nodes = [n.lower() for n in plain[1:-1]]
            res = [mp.get(n, "0" if n == "0" else prefix + n) for n in nodes]
            here = prefix + tok[0].lower()
            if model in subs:
                walk(model, here + ".", dict(zip(subs[model][0], res)))
            elif model == "npn13g2":
                found.append((here, res[0], res[2]))

    walk(top, inst + ".", mapping)
    if not found:
        raise SystemExit("no HBT found under the top level")
    return found


def replace_subckt(text, name, new_body_fn):
    """Text with the body of .subckt NAME passed through new_body_fn(list of lines)."""
    out, body, inside = [], [], False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            inside, body = True, []
            out.append(line)
            continue
        if inside and tok and tok[0].lower() == ".ends":
            out.extend(new_body_fn(body))
            inside = False
        if inside:
            body.append(line)
        else:
            out.append(line)
    return "\n".join(out)


def top_text(hold_current=None):
    """The top level autia13 as assembled in spice/autia13.spice; with hold_current (A) a bench
    current flows into the detector's hold node, which rails the gain control at its ceiling
    while the detector stays on the outputs."""
    t = expand(ROOT / "spice" / "autia13.spice")
    if hold_current is not None:
        if not re.search(r"^Xagc\s", t, re.M | re.I):
            raise SystemExit("no gain-control instance Xagc in the top level")
        t = t.replace(".ends autia13", f"Ihold 0 xagc.h dc {hold_current}\n.ends autia13")
    return t


# the most reduction the gain control can command: 3 uA into the hold node puts h 0.3 to 1 V above
# the replica, so the amplifier rails at vmax (benches/ac_min.sp, a plain deck, writes the same 3 uA)
HOLD_CURRENT = 3e-6


def device_on(text, cell, model, nets):
    """(name, nodes) of the one device of MODEL in .subckt CELL whose first nodes are NETS, in
    either order. Devices are found by their nets, because an extracted cell numbers them."""
    subs = subckts(text)
    if cell not in subs:
        raise SystemExit(f"no subcircuit {cell} in the netlists")
    hit = []
    for tok in subs[cell][1]:
        plain = [t.lower() for t in tok if "=" not in t]
        if plain[-1] == model and set(plain[1:1 + len(nets)]) == set(nets):
            hit.append((tok[0], plain[1:-1]))
    if len(hit) != 1:
        raise SystemExit(f"{cell}: {len(hit)} devices {model} on {' and '.join(nets)}")
    return hit[0]


def move_pin(lines, dev, pin, node, newnode, extra=()):
    """Lines of a subcircuit with pin PIN (0-based node position) of DEV moved from NODE to
    NEWNODE, plus extra lines."""
    out, hit = [], False
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == dev.lower():
            if tok[1 + pin].lower() != node:
                raise SystemExit(f"{dev}: pin {pin} is {tok[1 + pin]}, expected {node}")
            tok[1 + pin] = newnode
            line, hit = " ".join(tok), True
        out.append(line)
    if not hit:
        raise SystemExit(f"no device {dev} in the subcircuit")
    return out + list(extra)


def break_pin(lines, dev, pin, node, newnode, vname, iname, moved="load", extra=()):
    """move_pin, plus the Middlebrook injection sources: a series source VNAME with
    v(y) - v(x) = Vz and a current source INAME into y, where y is the loaded side and x the
    driving side. moved says whether the moved pin belongs to the load (y = NEWNODE) or to the
    driver (y = NODE). AC amplitudes are the .params inj_v and inj_i. extra: more lines
    (bench-side) added to the copy."""
    y, x = (newnode, node) if moved == "load" else (node, newnode)
    return move_pin(lines, dev, pin, node, newnode,
                    [f"{vname} {y} {x} dc 0 ac {{inj_v}}", f"{iname} 0 {y} dc 0 ac {{inj_i}}", *extra])


def loop_gain(tag, netlist, top, y, x, vsrc, stim="Iph 0 j dc 0", fstart=1e7, fstop=3e11,
              check=""):
    """Middlebrook double injection on a loop broken by break_pin: returns (f, T, log of the
    voltage run). y/x are the full names of the loaded and driving nodes (a cell's port takes its
    parent's net name), vsrc the series source's full name (v.xdut.xdcoc.vinjd).
    T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = -i_x/i_y."""
    data, logv = {}, ""
    for inj in ("v", "i"):
        p = ".param inj_v=1 inj_i=0\n" if inj == "v" else ".param inj_v=0 inj_i=1\n"
        deck = (f"* loop gain {tag} ({inj} injection)\n{p}.include {env('SIGNOFF_HEADER')}\n{netlist}\n"
                f"{PD_MODEL}\n{top}\n"
                "vcc vcc 0 {vdd}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
                f"Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\n{stim}\n"
                f".control\nop\n{check}ac dec 40 {fstart} {fstop}\n"
                f"wrdata {tag}_{inj}.txt v({y}) v({x}) i({vsrc})\n.endc\n.end\n")
        log = run(f"{tag}_{inj}", deck)
        if inj == "v":
            logv = log
        data[inj] = data_ = meas.read_wrdata(rundir() / f"{tag}_{inj}.txt", width=2)
        if data_.shape[1] != 7:
            raise SystemExit(f"{tag}: unexpected columns in the loop-gain data")
    dv, di = data["v"], data["i"]
    f = dv[:, 0]
    vy = dv[:, 1] + 1j * dv[:, 2]
    vx = dv[:, 3] + 1j * dv[:, 4]
    tv = -vx / vy
    iv = di[:, 5] + 1j * di[:, 6]     # ngspice: current through the source from y to x inside it
    ti = iv / (1.0 - iv)              # i_x = -iv (driver into y), i_y = 1 - iv (into the load)
    return f, meas.loop_gain_middlebrook(f, tv, ti), logv
