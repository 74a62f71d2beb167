"""Device-kind rules that signoff does not check, read from the built netlists."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.sch"))


def netlists():
    built = [ROOT / "build" / "xschem" / f"{c}.spice" for c in CELLS]
    missing = [str(p) for p in built if not p.exists()]
    assert not missing, f"netlists not built: {missing}"
    return built + sorted((ROOT / "spice").glob("*.spice"))


def own_subckts(files):
    names = set()
    for f in files:
        names |= {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", f.read_text(), re.M | re.I)}
    return names


def check(files):
    own = own_subckts(files)
    bad = []
    for f in files:
        for n, line in enumerate(f.read_text().splitlines(), 1):
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            if re.search(r"sg13_lv", s, re.I):
                bad.append(f"{f.name}:{n}: sg13_lv device: {s}")
            if s[0] in "xX":
                tok = [t for t in s.split() if "=" not in t]
                if tok[-1].lower() in own and re.search(r"\bm\s*=", s, re.I):
                    bad.append(f"{f.name}:{n}: m= on own subcircuit {tok[-1]}: {s}")
    return bad


def port_mismatches(files):
    """Instances of the project's own subcircuits whose node count differs from the ports."""
    ports, bad = {}, []
    for f in files:
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", f.read_text(), re.M | re.I):
            ports[m.group(1).lower()] = [t for t in m.group(2).split() if "=" not in t]
    for f in files:
        for n, line in enumerate(f.read_text().splitlines(), 1):
            tok = [t for t in line.split() if "=" not in t]
            if tok and tok[0][0] in "xX" and tok[-1].lower() in ports:
                if len(tok) - 2 != len(ports[tok[-1].lower()]):
                    bad.append(f"{f.name}:{n}: {len(tok) - 2} nodes for {tok[-1]} with "
                               f"{len(ports[tok[-1].lower()])} ports")
    return bad


def test_cells_present():
    assert len(CELLS) >= 5


def test_no_lv_and_no_m_on_own_subckt():
    assert check(netlists()) == []


def test_instances_match_ports():
    assert port_mismatches(netlists()) == []


def test_port_check_catches_a_missing_node(tmp_path):
    f = tmp_path / "bad.spice"
    f.write_text(".subckt blk a b c\nR1 a b 1k\nR2 b c 1k\n.ends\n.subckt top a b c\nX1 a b blk\nX2 a b c blk\n.ends\n")
    bad = port_mismatches([f])
    assert len(bad) == 1 and "2 nodes for blk with 3 ports" in bad[0]


def test_check_catches_both(tmp_path):
    f = tmp_path / "bad.spice"
    f.write_text(".subckt blk a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                 ".subckt top a b\nX1 a b blk m=2\nX2 a b blk\n.ends\n")
    bad = check([f])
    assert len(bad) == 2 and "sg13_lv" in bad[0] and "m= on own" in bad[1]
