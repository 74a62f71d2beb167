"""stab_tia: phase margin of the shunt-feedback loop at full and fully reduced gain, and of the replica."""
import lib

# loops broken at the followers' emitters, fully reduced gain by a current into the detector's hold node

base = lib.netlist_text()
tia_brk = lib.replace_subckt(base, "tia", lambda b: lib.break_pin(b, "XQ3", 2, "fb", "fbq", "Vinjt", "Iinjt", moved="driver"))
ref_brk = lib.replace_subckt(base, "tia_ref", lambda b: lib.break_pin(b, "XQ3R", 2, "inr", "inrq", "Vinjr", "Iinjr", moved="driver"))
chk = ("let vg = v(xdut.vagc)\necho \"vagc_now = $&vg\"\n"
       "let vm = v(xdut.vmax)\necho \"vmax_now = $&vm\"\n")
# (loaded node y, driving node x, series source); fb is a port of tia, so it takes core's name
MAIN = ("xdut.xcore.fb", "xdut.xcore.xtia.fbq", "v.xdut.xcore.xtia.vinjt")
REPL = ("xdut.xref.inr", "xdut.xref.inrq", "v.xdut.xref.vinjr")
cases = [("full", tia_brk, lib.top_text(), MAIN), ("reduced", tia_brk, lib.top_text(lib.HOLD_CURRENT), MAIN),
         ("replica", ref_brk, lib.top_text(), REPL)]
res = []
for tag, net, top, (y, x, vs) in cases:
    # the offset loop's own gain still reaches into 10 MHz and bends |T| there, so the sweep
    # starts a decade above it
    f, T, log = lib.loop_gain(f"stab_{tag}", net, top, y, x, vs, fstart=1e8, check=chk)
    vagc = lib.value(log, "vagc_now")
    if tag == "full" and vagc > 0.4:
        raise SystemExit(f"stab_tia: vagc {vagc:.3f} V at no signal: not full gain")
    if tag == "reduced" and vagc < lib.value(log, "vmax_now") - 0.1:
        raise SystemExit(f"stab_tia: vagc {vagc:.3f} V with the hold node driven: not at the ceiling")
    pm, fc = lib.meas.phase_margin(f, T)
    print(f"stab_tia: {tag}: vagc {vagc:.3f} V, |T(100 MHz)| = {abs(T[0]):.2f}, worst crossover {fc / 1e9:.2f} GHz, PM {pm:.1f} deg")
    res.append((tag, pm))
name, pm = lib.meas.worst_pm(res)
print(f"stab_tia: worst is {name}")
print(f"pm_deg = {pm:.3f}")
