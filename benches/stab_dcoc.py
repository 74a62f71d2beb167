"""stab_dcoc: phase margins of the offset loop (0 to 500 uA) and of its integrator's amplifier."""
import lib

base = lib.netlist_text()
brk_sink = lib.replace_subckt(base, "dcoc", lambda b: lib.break_pin(b, "XQS", 1, "bs", "bsq", "Vinjd", "Iinjd"))
# amplifier loop: the outer loop is opened for AC at the sink's base (1 kH in series, 1 F to
# ground, DC kept closed; bench-side elements in the copy), so only the amplifier's own loop
# through the integrating capacitor is measured
cim, cim_nodes = lib.device_on(base, "dcoc", "cap_cmim", ("vm", "out"))
brk_amp = lib.replace_subckt(lib.replace_subckt(base, "dcoc", lambda b: lib.break_pin(
    b, cim, cim_nodes.index("out"), "out", "outq", "Vinja", "Iinja")), "dcoc", lambda b: [
    (ln.replace(" bs es ", " bsac es ") if ln.split() and ln.split()[0].lower() == "xqs" else ln) for ln in b]
    + ["Lacopen bs bsac 1e3", "Cacopen bsac gnd 1"])
top = lib.top_text()

# the offset loop, broken at the sink's base with its DC kept closed
res = []
for i in ("0", "250u", "500u"):
    f, T, _ = lib.loop_gain(f"dcoc_{i}", brk_sink, top, "xdut.xdcoc.bsq", "xdut.xdcoc.bs", "v.xdut.xdcoc.vinjd",
                            stim=f"Iph 0 j dc {i}", fstart=1e2, fstop=1e10)
    pm, fc = lib.meas.phase_margin(f, T)
    print(f"stab_dcoc: offset loop at {i}A: |T(100 Hz)| = {abs(T[0]):.0f}, crossover {fc / 1e6:.3f} MHz, PM {pm:.1f} deg")
    res.append((i, pm))
name, pm = lib.meas.worst_pm(res)
# this loop closes through the integrating capacitor, so its gain rises from zero at DC and the
# sweep starts at 100 kHz, above the integrator's corner
f, T, _ = lib.loop_gain("dcoc_amp", brk_amp, top, "xdut.xdcoc.outq", "xdut.xdcoc.out", "v.xdut.xdcoc.vinja",
                        stim="Iph 0 j dc 250u", fstart=1e5, fstop=1e11)
apm, afc = lib.meas.phase_margin(f, T)
print(f"stab_dcoc: worst offset loop at {name}A; amplifier loop crossover {afc / 1e6:.2f} MHz, PM {apm:.1f} deg")
print(f"pm_deg = {pm:.3f}")
print(f"amp_pm_deg = {apm:.3f}")
