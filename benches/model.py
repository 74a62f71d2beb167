"""model: the behavioural model built from block simulations, held against the transistors."""

import numpy as np
from scipy.optimize import least_squares

import lib
from autia13 import model

TOP = lib.expand(lib.ROOT / "spice" / "autia13.spice")
VCORE = "xdut.xcore"
TIA = "xdut.xcore.xtia"
F_AC = "dec 40 1e8 1e11"


def sub(text, old, new):
    if old not in text:
        raise SystemExit(f"cannot find '{old}' in the assembly")
    return text.replace(old, new)


def deck(title, netlist, top, body, stim="Iph 0 j dc 0"):
    return (f"* {title}\n.include {lib.env('SIGNOFF_HEADER')}\n{netlist}\n"
            f"{lib.ASSEMBLIES}\n{lib.PD_MODEL}\n{top}\n"
            "vcc vcc 0 {vdd}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
            f"Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\n{stim}\n"
            f".control\n{body}\n.endc\n.end\n")


def echo(name, expr):
    return f"let {name}_ = {expr}\necho \"{name} = $&{name}_\"\n"


# operating point
def operating_point(tag, top):
    q = f"@q.{TIA}.xq1.qnpn13g2"
    body = ("op\n" + echo("q1_ic", f"{q}[ic]") + echo("q1_ib", f"{q}[ib]") + echo("q1_gm", f"{q}[gm]")
            + echo("q1_rbx", f"1/{q}[gx]") + echo("q1_gpi", f"{q}[gpi]") + echo("q1_cbe", f"{q}[cbe]")
            + echo("re1", f"v({TIA}.e1)/(-{q}[ie])")
            + echo("vagc", "v(xdut.vagc)") + echo("vmax", "v(xdut.vmax)")
            + echo("det_thr", "v(xdut.xagc.b)-(v(outp)+v(outn))/2") + echo("vin", "v(xdut.in)")
            + echo("bs", "v(xdut.xdcoc.bs)") + echo("pair_load", f"v({VCORE}.xpair.vl)-v(xdut.op)"))
    log = lib.run(f"{tag}_op", deck(f"model: operating point at rest, {tag}", lib.netlist_text(), top, body))
    names = ("q1_ic", "q1_ib", "q1_gm", "q1_rbx", "q1_gpi", "q1_cbe", "re1", "vagc", "vmax", "det_thr", "vin",
             "bs", "pair_load")
    return {k: lib.value(log, k) for k in names}


def sink_drive():
    """The offset loop's sink drive at 250 uA. A sweep from no photocurrent carries the
    operating point there, because a plain .op at 250 uA does not converge at every corner."""
    body = ("op\ndc Iph 0 250u 10u\n" + echo("bs250", "v(xdut.xdcoc.bs)[length(v(xdut.xdcoc.bs)) - 1]")
            + echo("npts", "length(v(xdut.xdcoc.bs))"))
    log = lib.run("op250", deck("model: operating point at 250 uA", lib.netlist_text(), TOP, body))
    if lib.value(log, "npts") != 26:
        raise SystemExit("op250: the sweep did not reach 250 uA")
    return lib.value(log, "bs250")


# stage, pair and followers, AC
def broken(top, op, extra=()):
    """(netlist, top) with the loop broken at Q1's base: the base and the input node are each held
    at the input's operating point by a source, and the offset loop's sink drive at its own, so
    that the rest of the circuit keeps its operating point. extra: more lines in tia."""
    vin = f"{op['vin']:.10g}"
    brk = [f"Vdq inq gnd dc {vin} ac {{ac_q}}", f"Vgi in gnd dc {vin} ac {{ac_in}}", *extra]
    net = lib.replace_subckt(lib.netlist_text(), "tia", lambda b: lib.move_pin(b, "XQ1", 1, "in", "inq", brk))
    net = lib.replace_subckt(net, "dcoc", lambda b: b + [f"Vhb bs gnd dc {op['bs']:.10g}"])
    return net, sub(top, "Xl pd in lpeak", f"Xl pd inl lpeak\nVbl inl 0 dc {vin}")


def stage_ac(tag, top, op):
    """Driving the base gives the gains, driving the input node the node's own admittance.
    Returns the responses of both runs on one grid."""
    net, top = broken(top, op)
    probes = (f"v({VCORE}.col) v({VCORE}.fb) v(xdut.in) v({TIA}.inq) v(xdut.op) v(xdut.on) "
              f"v(outp) v(outn) v(xdut.colref) i(v.{TIA}.vdq) i(v.{TIA}.vgi)")
    out = {}
    for run, (aq, ai) in (("base", (1, 0)), ("node", (0, 1))):
        body = (f"op\n{echo('vagc_now', 'v(xdut.vagc)')}{echo('vfb_now', f'v({VCORE}.fb)')}ac {F_AC}\n"
                f"wrdata {tag}_{run}.txt {probes}\n")
        log = lib.run(f"{tag}_{run}", deck(f"model: stage {tag}, {run} driven",
                                           f".param ac_q={aq} ac_in={ai}\n{net}", top, body))
        d = lib.data(f"{tag}_{run}.txt", width=2)
        if d.shape[1] != 23:
            raise SystemExit(f"{tag}_{run}: unexpected columns")
        cols = ["col", "fb", "in", "inq", "op", "on", "outp", "outn", "colref", "idq", "igi"]
        out[run] = {c: d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k] for k, c in enumerate(cols)}
        out[run]["vagc"] = lib.value(log, "vagc_now")
        out[run]["vfb"] = lib.value(log, "vfb_now")
        out["f"] = d[:, 0]
    return out


# static transfers
def transfer(tag, vagc, bs, span):
    top = sub(TOP, ".ends autia13", f"Vhv vagc 0 dc {vagc}\n.ends autia13")
    net = lib.replace_subckt(lib.netlist_text(), "dcoc", lambda b: b + [f"Vhb bs gnd dc {bs}"])
    asm = sub(lib.ASSEMBLIES, "Xpair col colref", "Vsw cols col dc 0\nXpair cols colref")
    # each sweep starts at the operating point and runs outwards, because a start out in the
    # stage's clipping does not converge at every corner
    step = span / 100
    stage_probes = (f"v({VCORE}.col) v({VCORE}.fb) v(xdut.in) v(xdut.op)-v(xdut.on) v(outp)-v(outn) "
                    "v(xdut.colref)")
    pair_probes = f"v({VCORE}.cols)-v(xdut.colref) v(xdut.op)-v(xdut.on) v(outp)-v(outn)"
    body = (f"dc Iph 250u {250e-6 + span:.6e} {step:.6e}\nwrdata {tag}_stage_up.txt {stage_probes}\n"
            f"dc Iph 250u {250e-6 - span:.6e} {-step:.6e}\nwrdata {tag}_stage_dn.txt {stage_probes}\n"
            f"dc v.{VCORE}.vsw 0 1 5m\nwrdata {tag}_pair_up.txt {pair_probes}\n"
            f"dc v.{VCORE}.vsw 0 -1 -5m\nwrdata {tag}_pair_dn.txt {pair_probes}\n")
    d = (f"* model: static transfers, {tag}\n.include {lib.env('SIGNOFF_HEADER')}\n{net}\n{asm}\n"
         f"{lib.PD_MODEL}\n{top}\nvcc vcc 0 {{vdd}}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
         "Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\nIph 0 j dc 250u\n"
         f".control\n{body}.endc\n.end\n")
    lib.run(f"{tag}_transfer", d)

    def joined(name):
        up, dn = lib.data(f"{name}_up.txt"), lib.data(f"{name}_dn.txt")
        return np.concatenate((dn[::-1], up[1:]))
    return joined(f"{tag}_stage"), joined(f"{tag}_pair")


# stage noise by device
def read_raw(path):
    """(frequency, {vector: values}) of an ngspice ASCII raw file of one real plot."""
    try:
        return lib.meas.read_raw(path.read_text())
    except ValueError as err:
        raise SystemExit(f"{path.name}: {err}")


def by_device(vectors):
    """Output noise density of each device (V/rtHz), its sources added in quadrature, grouped as
    autia13.meas.noise_devices groups the noise summary."""
    names = [n[len("onoise_"):] for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    try:
        groups = lib.meas.noise_devices(names)
    except ValueError as err:
        raise SystemExit(str(err))
    devices = {}
    for name, group in groups.items():
        devices[group] = np.hypot(devices.get(group, 0.0), vectors["onoise_" + name])
    if not devices or "onoise_spectrum" not in vectors:
        raise SystemExit("no noise entries by device")
    total = np.sqrt(sum(v ** 2 for v in devices.values()))
    if np.max(np.abs(total / vectors["onoise_spectrum"] - 1)) > 0.01:
        raise SystemExit("the devices' noise does not add up to the total")
    return devices


def pick(devices, names):
    missing = [n for n in names if n not in devices]
    if missing:
        raise SystemExit(f"no noise entries for {missing}")
    return [devices.pop(n) for n in names]


def tia_resistors(*nets):
    """Instance paths of tia's rppd resistors that join each pair of nets."""
    text = lib.netlist_text()
    return [f"{TIA}.{lib.device_on(text, 'tia', 'rppd', pair)[0].lower()}" for pair in nets]


def stage_noise(op, temp):
    """The stage's noise by device with the loop broken as in stage_ac. From col, referred to Q1's
    base through A: Q1 itself, Re1 and every other device there (the collector load). Into the held
    input node, with col also held so that only what enters the node directly counts: the offset
    loop, the feedback resistor (which the model takes as 4kT Re(Yf)) and every other device."""
    runs = {"base": ([], f"v({VCORE}.col) v.{TIA}.vdq", "ac_q=1 ac_in=0"),
            "node": (["Hns ns gnd Vgi 1", "Cch col gnd 1"], f"v({TIA}.ns) v.{TIA}.vgi", "ac_q=0 ac_in=1")}
    spectra = {}
    for run, (extra, ports, drive) in runs.items():
        net, top = broken(TOP, op, extra)
        body = (f"op\nnoise {ports} dec 20 1e8 1e10 1\nsetplot noise1\n"
                f"set filetype=ascii\nwrite noise_{run}.raw\n")
        lib.run(f"noise_{run}", deck(f"model: stage noise, {run}", f".param {drive}\n{net}", top, body))
        spectra[run] = read_raw(lib.rundir() / f"noise_{run}.raw")

    f, v = spectra["base"]
    gain = v["onoise_spectrum"] / v["inoise_spectrum"]
    base = {k: d / gain for k, d in by_device(v).items()}
    q1, _ = pick(base, [f"{TIA}.xq1", *tia_resistors(("e1", "gnd"))])
    load = np.sqrt(sum(d ** 2 for d in base.values()))
    # Q1's own resistances: what remains of its noise at the base after its collector shot noise
    resist = (q1 ** 2 - 2 * model.Q_E * op["q1_ic"] / op["q1_gm"] ** 2) / (4 * model.K_B * (temp + 273.15))
    if np.any(resist <= 0):
        raise SystemExit("Q1's noise at its base is below its collector shot noise")

    fn, v = spectra["node"]
    if not np.allclose(fn, f):
        raise SystemExit("the two noise runs have different grids")
    node = by_device(v)
    pick(node, tia_resistors(("fb", "mid"), ("mid", "in")))
    sink = [node.pop(k) for k in list(node) if k.startswith("xdut.xdcoc.")]
    if not sink:
        raise SystemExit("no offset-loop devices in the input node's noise")
    return {"noise_f": [float(x) for x in f], "rn1": float(np.median(resist)),
            "load_noise": [float(x) for x in load],
            "sink_noise": [float(x) for x in np.sqrt(sum(d ** 2 for d in sink))],
            "node_noise": [float(x) for x in np.sqrt(sum(d ** 2 for d in node.values()))]}


# post-amplifier noise
def pair_noise():
    asm = sub(lib.ASSEMBLIES, "Xpair col colref",
              "Lbx colx col 1k\nCdx colx dx 1\nVdx dx gnd dc 0 ac 1\nXpair colx colref")
    d = (f"* model: post-amplifier noise\n.include {lib.env('SIGNOFF_HEADER')}\n{lib.netlist_text()}\n{asm}\n"
         f"{lib.PD_MODEL}\n{TOP}\nvcc vcc 0 {{vdd}}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
         "Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\nIph 0 j dc 0\n"
         f".control\nop\nnoise v(outp,outn) v.{VCORE}.vdx dec 20 1e8 1e10\nsetplot noise1\n"
         "wrdata pair_noise.txt inoise_spectrum\n.endc\n.end\n")
    lib.run("pair_noise", d)
    return lib.data("pair_noise.txt")


# the transistors, whole circuit
def transistors_ac():
    """The whole circuit's transimpedance at full gain, as benches/ac.sp runs it."""
    body = (f"op\n{echo('vagc_now', 'v(xdut.vagc)')}ac {F_AC}\n"
            "wrdata whole_ac.txt v(outp)-v(outn)\n")
    log = lib.run("whole_ac", deck("model: whole circuit .ac at full gain", lib.netlist_text(), TOP, body,
                                   "Iph 0 j dc 0 ac 1"))
    if lib.value(log, "vagc_now") > 0.4:
        raise SystemExit("model: vagc is not at its low rail at no signal: not full gain")
    d = lib.data("whole_ac.txt", width=2)
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def transistors_noise(z100):
    """The whole circuit's average input-referred noise at full gain as the noise bench takes it,
    and its devices' integrated output noise (0.1 to 7 GHz, V rms)."""
    body = (f"op\n{echo('vagc_now', 'v(xdut.vagc)')}"
            "noise v(outp,outn) Iph dec 100 1e8 7.5e9 1\nsetplot noise1\n"
            "wrdata whole_noise.txt onoise_spectrum\nset filetype=ascii\nwrite whole_noise.raw\n")
    log = lib.run("whole_noise", deck("model: whole circuit .noise at full gain", lib.netlist_text(), TOP,
                                      body, "Iph 0 j dc 0 ac 1"))
    if lib.value(log, "vagc_now") > 0.4:
        raise SystemExit("model: vagc is not at its low rail at no signal: not full gain")
    on = lib.data("whole_noise.txt")
    irn = lib.meas.irn_avg(on[:, 0], on[:, 1], z100, 0.1e9, 7e9)
    f, vectors = read_raw(lib.rundir() / "whole_noise.raw")
    try:
        _, devices = lib.meas.noise_by_device(f, vectors, 0.1e9, 7e9)
    except ValueError as err:
        raise SystemExit(f"model: whole circuit noise by device: {err}")
    return irn, devices


# the model's parameters
def fit_input(f, y):
    """rb, g_pi, C_pi of Q1's base admittance 1 / (rb + 1 / (g_pi + s C_pi))."""
    def res(x):
        rb, g, c = np.exp(x)
        e = (1 / (rb + 1 / (g + 2j * np.pi * f * c)) - y) / np.abs(y)
        return np.concatenate((e.real, e.imag))
    x0 = np.log([20.0, np.real(y[0]), np.imag(y[0]) / (2 * np.pi * f[0])])
    return [float(v) for v in np.exp(least_squares(res, x0, method="lm").x)]


def fit_shunt(f, y):
    """g_sh, C_sh, C_sn, R_sn of the input node's own admittance
    g_sh + s C_sh + s C_sn / (1 + s C_sn R_sn)."""
    def res(x):
        g, c, cs, r = np.exp(x)
        s = 2j * np.pi * f
        e = (g + s * c + s * cs / (1 + s * cs * r) - y) / np.abs(y)
        return np.concatenate((e.real, e.imag))
    c0 = np.imag(y[0]) / (2 * np.pi * f[0])
    x0 = np.log([np.real(y[0]), c0 / 2, c0 / 2, 50.0])
    return [float(v) for v in np.exp(least_squares(res, x0, method="lm").x)]


def static_table(i, col):
    """col's deviation against its linear prediction from the slope at 250 uA, sorted."""
    c0 = np.interp(250e-6, i, col)
    slope = (np.interp(260e-6, i, col) - np.interp(240e-6, i, col)) / 20e-6
    lin = slope * (i - 250e-6)
    k = np.argsort(lin)
    return [float(x) for x in lin[k]], [float(x) for x in (col - c0)[k]]


def build(opf, full, ceil, sf, pf, pn, sn, temp):
    f = full["f"]
    band = f <= 30e9
    b, n = full["base"], full["node"]
    ac = b["col"] / b["inq"]
    yf = b["igi"] / b["fb"]
    k_fb = n["fb"] / n["in"]
    zo3 = float(np.real(k_fb[0] / ((1 - k_fb[0]) * yf[0])))
    h3 = b["fb"] / b["col"] * (1 + zo3 * yf)
    y_q = -b["idq"] / b["inq"]
    y_sh = -n["igi"] / n["in"] - yf * (1 - k_fb)
    rf = float(1 / np.real(yf[0]))
    # two zeros and two poles: Mg's capacitance through Rs and the bootstrap leaves a dip near 9 GHz
    _, fb_z, fb_p = model.fit_rational(f, yf * rf, 2, 2, 30e9)
    g_sh, c_sh, c_sn, r_sn = fit_shunt(f[band], y_sh[band])
    yf_ceil = ceil["base"]["igi"] / ceil["base"]["fb"]
    r_gc = float(1 / (np.real(yf_ceil[0]) - np.real(yf[0])))
    rb, g_pi, c_pi = fit_input(f[band], y_q[band])
    a0, amp_z, amp_p = model.fit_rational(f, -ac, 1, 3, 30e9)
    h3_k, _, h3_p = model.fit_rational(f, h3, 0, 1, 30e9)
    gp = (b["op"] - b["on"]) / (b["col"] - b["colref"])
    go = (b["outp"] - b["outn"]) / (b["op"] - b["on"])
    gp_k, gp_z, gp_p = model.fit_rational(f, gp, 1, 2, 30e9)
    go_k, go_z, go_p = model.fit_rational(f, go, 1, 2, 30e9)
    lin_f, dev_f = static_table(sf[:, 0], sf[:, 1])
    pair_p, out_p = fit_post(pf, model.K_B * (temp + 273.15) / model.Q_E, opf["pair_load"])
    return model.Params(
        temp_c=temp, a0=a0, amp_poles=amp_p, amp_zeros=amp_z, h3=h3_k, follower_poles=h3_p, zo3=zo3,
        rb=rb, g_pi=g_pi, c_pi=c_pi, g_sh=g_sh, c_sh=c_sh, c_sn=c_sn, r_sn=r_sn,
        rf=rf, fb_zeros=fb_z, fb_poles=fb_p, r_gc_ceiling=r_gc,
        gp=gp_k, pair_poles=gp_p, pair_zeros=gp_z, go=go_k, out_poles=go_p, out_zeros=go_z,
        ic1=opf["q1_ic"], ib1=opf["q1_ib"], gm1=opf["q1_gm"], gpi1=opf["q1_gpi"], cbe1=opf["q1_cbe"],
        re1=opf["re1"], **sn,
        pair_noise_f=[float(x) for x in pn[:, 0]], pair_noise=[float(x) for x in pn[:, 1]],
        stage_lin=lin_f, stage_full=dev_f,
        det_thr=opf["det_thr"], **pair_p, **out_p)


def fit_post(pf, vt, load):
    """The pair's degenerated tanh, QA's saturation and the followers' limit from the swept pair
    input. The tanh's full swing RL I_T is twice the load's drop at rest, and Re I_T follows from
    the slope. QA's knee is fitted on the rising side up to its peak, past which a saturated QA
    folds op - on back."""
    vd, opn, out = pf[:, 1], pf[:, 2], pf[:, 3]
    small = np.abs(vd) < 0.1
    slope = float(np.polyfit(vd[small], opn[small], 1)[0])
    k = 2 * load
    probe = model.Params.__new__(model.Params)
    probe.pair_k, probe.pair_vr, probe.pair_vt = k, k / slope - 2 * vt, vt
    top = int(np.argmax(opn))
    rising = (vd > 0) & (np.arange(vd.size) <= top)
    if np.count_nonzero(rising) < 10:
        raise SystemExit("model: too few points on the pair's rising side")

    def knee(x):
        probe.pair_sat, probe.pair_sharp = np.exp(x[:2])
        probe.pair_slope = 1 / (1 + np.exp(-x[2]))

    def res_sat(x):
        knee(x)
        return model.pair_static(vd[rising], probe) - opn[rising]
    knee(least_squares(res_sat, [np.log(opn[top]), np.log(4.0), 0.0]).x)
    pair_p = {"pair_k": k, "pair_vr": probe.pair_vr, "pair_vt": vt, "pair_sat": float(probe.pair_sat),
              "pair_sharp": float(probe.pair_sharp), "pair_slope": float(probe.pair_slope)}

    g0 = float(np.polyfit(opn[np.abs(opn) < 0.1], out[np.abs(opn) < 0.1], 1)[0])

    def res_out(x):
        probe.out_gain, probe.out_lim, probe.out_sharp = g0, np.exp(x[0]), np.exp(x[1])
        return model.followers_static(opn, probe) - out
    x = least_squares(res_out, np.log([0.36, 4.0])).x
    return pair_p, {"out_gain": g0, "out_lim": float(np.exp(x[0])), "out_sharp": float(np.exp(x[1]))}


if __name__ == "__main__":
    opf = operating_point("full", TOP)
    opc = operating_point("ceil", lib.top_text(lib.HOLD_CURRENT))
    if opf["vagc"] > 0.4 or opc["vagc"] < opc["vmax"] - 0.1:
        raise SystemExit(f"model: vagc {opf['vagc']:.3f} V at rest and {opc['vagc']:.3f} V with the hold node driven: "
                         "not full gain and ceiling")
    bs250 = sink_drive()
    full = stage_ac("full", TOP, opf)
    ceil = stage_ac("ceil", lib.top_text(lib.HOLD_CURRENT), opc)
    sf, pf = transfer("tfull", opf["vagc"], bs250, 0.6e-3)
    pn = pair_noise()
    temp = float(lib.env("SIGNOFF_TEMP"))
    sn = stage_noise(opf, temp)
    fw, zw = transistors_ac()
    p = build(opf, full, ceil, sf, pf, pn, sn, temp)
    p.check()
    p.save(lib.rundir() / "model_params.json")
    zm, _ = model.transimpedance(fw, p)
    z0, bw_t, pk_t = lib.meas.bw_and_peaking(fw, np.abs(zw))
    zm0, bw_m, pk_m = lib.meas.bw_and_peaking(fw, np.abs(zm))
    print(f"model: transistors {z0:.1f} ohm, {bw_t / 1e9:.3f} GHz, {pk_t:.2f} dB; model {zm0:.1f} ohm, {bw_m / 1e9:.3f} GHz, {pk_m:.2f} dB")
    # both -3 dB points from the 100 MHz transimpedance
    print(f"bw_err_pct = {abs(bw_m - bw_t) / bw_t * 100:.3f}")

    # average input-referred noise, both as the noise bench takes it
    irn_t, devices = transistors_noise(z0)
    scale = 1e12 / (z0 * np.sqrt(7e9 - 0.1e9))
    shown = [f"{name} {v * scale:.2f}" for name, v in lib.meas.largest(devices, len(devices))
             if v * scale >= 1]
    print(f"model: transistors' devices over 1 pA/rtHz: {', '.join(shown)}")
    sources = model.noise_by_source(p)
    shown = [f"{name} {v * 1e12:.2f}" for name, v in lib.meas.largest(sources, len(sources))]
    print(f"model: model's sources, pA/rtHz: {', '.join(shown)}")
    irn_m = model.input_noise_avg(p)
    print(f"model: average input-referred noise 0.1 to 7 GHz, model {irn_m * 1e12:.3f} pA/rtHz, "
          f"transistors {irn_t * 1e12:.3f} pA/rtHz, difference {(irn_m - irn_t) / irn_t * 100:+.2f} %")

    # dynamic range: rms of the 1 GHz sine whose settled THD is 5 %, over the rms input-referred
    # noise from 0.1 to 7 GHz at full gain
    i_n = model.input_noise_rms(p)
    a5 = model.amplitude_at_thd(p)
    thd500, r500 = model.thd_settled(500e-6, p)
    print(f"model: noise floor {i_n * 1e6:.3f} uA rms (0.1 to 7 GHz), 5 % THD at {a5 * 1e3:.3f} mA peak-to-peak; "
          f"THD {thd500:.3f} % at 500 uApp with Mg + Rs at {r500:.0f} ohm")
    print(f"dr_db = {20 * np.log10(a5 / (2 * np.sqrt(2)) / i_n):.3f}")

    # rlm: IEEE Standard for Ethernet Amendment 10: Media Access Control Parameters, Physical
    # Layers, and Management Parameters for 200 Gb/s and 400 Gb/s Operation (IEEE 802.3bs),
    # clause 120D.3.1.2; a noiseless PRBS13 record at 500 uApp, gain control at its equilibrium
    syms = lib.meas.gray_pam4(lib.meas.prbs(13, 2 * 8191))
    t, v, r_gc = model.pam4_record(syms, 500e-6, p)
    ui = 80e-12
    t0 = lib.meas.best_delay(t, v, ui, syms, (0.0, 3 * ui), invert=True, skip=8)
    eye = lib.meas.pam4_eye(t, v, ui, t0, syms, invert=True, skip=8)
    print(f"model: PRBS13 PAM4 at 500 uApp, Mg + Rs at {r_gc:.0f} ohm, levels "
          f"{[round(1e3 * x, 2) for x in eye['levels']]} mV, eye {eye['eye_pct']:.1f} %")
    print(f"rlm = {lib.meas.rlm(eye['levels']):.4f}")
