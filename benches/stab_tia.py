"""stab_tia: phase margin of the TIA's shunt-feedback loop, worst of full gain, fully reduced gain
and the replica (tia_ref's own loop).

Command bench. The loop is broken at fb, between the follower Q3's emitter and the rest of the
node (Rf, Mg, the sink), by a bench-side injection source; the replica's loop likewise at its
follower's emitter. Middlebrook's double injection (a voltage and a current run, .ac) gives the
loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2) (autia13.meas.loop_gain_middlebrook), then the margin at
the first crossover (autia13.meas.phase_margin). Fully reduced gain: the AGC loop opened at the
detector and overdriven so that vagc rails at vmax.
"""
import lib
import numpy as np

FIX_TAIL = lib.FIXTURE.split(".include", 1)[0]


def deck(netlist, top, inj, tag):
    av, ai = ("1", "0") if inj == "v" else ("0", "1")
    return (f"* stab_tia {tag} {inj}\n.include {lib.env('SIGNOFF_HEADER')}\n{netlist}\n{lib.ASSEMBLIES}\n"
            f"{top}\n"
            "vcc vcc 0 {vdd}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
            "Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\nIph 0 j dc 0\n"
            ".control\nop\n"
            "let vagc0 = v(xdut.vagc)\necho \"vagc_now = $&vagc0\"\n"
            "ac dec 40 1e7 3e11\n"
            f"wrdata {tag}_{inj}.txt v(yy) v(xx) i(vinjsrc)\n.endc\n.end\n"
            .replace("v(yy)", "v(" + tag_nodes[tag][0] + ")")
            .replace("v(xx)", "v(" + tag_nodes[tag][1] + ")")
            .replace("i(vinjsrc)", "i(" + tag_nodes[tag][2] + ")")
            .replace("AV", av).replace("AI", ai))


base = lib.netlist_text()
tia_brk = lib.replace_subckt(base, "tia", lambda b: lib.break_emitter(
    b, "XQ3", "fb", "fbq", "Vinjt fb fbq dc 0 ac {inj_v}", "Iinjt 0 fb dc 0 ac {inj_i}"))
ref_brk = lib.replace_subckt(base, "tia_ref", lambda b: lib.break_emitter(
    b, "XQ3R", "inr", "inrq", "Vinjr inr inrq dc 0 ac {inj_v}", "Iinjr 0 inr dc 0 ac {inj_i}"))
tag_nodes = {
    "full": ("xdut.xcore.xtia.fb", "xdut.xcore.xtia.fbq", "v.xdut.xcore.xtia.vinjt"),
    "reduced": ("xdut.xcore.xtia.fb", "xdut.xcore.xtia.fbq", "v.xdut.xcore.xtia.vinjt"),
    "replica": ("xdut.xref.inr", "xdut.xref.inrq", "v.xdut.xref.vinjr"),
}
cases = [("full", tia_brk, lib.top_text()), ("reduced", tia_brk, lib.top_text(0.4)),
         ("replica", ref_brk, lib.top_text())]
res = []
for tag, net, top in cases:
    data = {}
    for inj in ("v", "i"):
        p = ".param inj_v=1 inj_i=0\n" if inj == "v" else ".param inj_v=0 inj_i=1\n"
        log = lib.run(f"stab_{tag}_{inj}", p + deck(net, top, inj, tag))
        data[inj] = lib.data(f"{tag}_{inj}.txt", width=2)
        vagc = lib.value(log, "vagc_now")
    if tag == "full" and vagc > 0.4:
        raise SystemExit(f"stab_tia: vagc {vagc:.3f} V at no signal: not full gain")
    dv, di = data["v"], data["i"]
    f = dv[:, 0]
    y = dv[:, 1] + 1j * dv[:, 2]
    x = dv[:, 3] + 1j * dv[:, 4]
    tv = -x / y
    iv = di[:, 5] + 1j * di[:, 6]          # current through the source, from y to x inside it
    ti = iv / (1.0 - iv)
    T = lib.meas.loop_gain_middlebrook(f, tv, ti)
    pm, fc = lib.meas.phase_margin(f, T)
    print(f"stab_tia: {tag}: vagc {vagc:.3f} V, |T(10 MHz)| = {abs(T[0]):.2f}, crossover {fc / 1e9:.2f} GHz, PM {pm:.1f} deg")
    res.append((tag, pm))
name, pm = lib.meas.worst_pm(res)
print(f"stab_tia: worst is {name}")
print(f"pm_deg = {pm:.3f}")
