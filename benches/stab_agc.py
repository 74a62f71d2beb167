"""stab_agc: phase margin of the gain-control (envelope) loop over its control range, with sign.

Command bench. The loop gain is built from simulated parts, keeping every sign:
  1. dZt/dvagc: |Zt(100 MHz)| of the whole circuit (.ac) with the AGC loop opened at vagc and
     vagc set by the bench, at points across the range where Mg conducts, up to vmax.
  2. The agc cell alone (with the bias cell), its detector inputs at DC: the amplifier's
     transconductance d i(vagc)/d(differential input) at its balance point (.dc), and the
     capacitance on vagc (.ac admittance).
  3. The detector's attack and decay time constants from a small step of its input (transient);
     the slower one is the envelope loop's pole.
At each point the input amplitude is the one whose output peak meets the threshold there (the
loop's equilibrium), so T(s) = -(I_pk/2) * dZt/dvagc * 2 gm / (s C) / (1 + s tau), with the detector's
peak gain taken as 1.  T > 0 at low
frequency is negative feedback; a reversed loop gives T < 0 and a margin at or below 0.
"""
import lib
import numpy as np

NET = lib.netlist_text()
HDR = f".include {lib.env('SIGNOFF_HEADER')}\n{NET}\n{lib.ASSEMBLIES}\n"

# -- 1. Zt against a bench-set vagc (loop opened at vagc)
top = lib.top_text()
top_open = top.replace("Xcore in colref op on vagc ", "Xcore in colref op on vagcf ")
if top_open == top:
    raise SystemExit("stab_agc: could not open the loop at vagc")
top_open = top_open.replace(".ends autia13", "Vset vagcf 0 {vset}\n.ends autia13")
pts = np.round(np.linspace(1.6, 2.6, 21), 3)
lines = "".join(f"alterparam vset = {v}\nreset\nop\nlet vm = v(xdut.vmax)\necho \"vmax_now = $&vm\"\n"
                f"ac lin 1 1e8 1e8\nlet z = abs(v(outp)-v(outn))\necho \"zt_{k} = $&z\"\n"
                for k, v in enumerate(pts))
deck = (f"* stab_agc zt(vagc)\n{HDR}{top_open}\n.param vset=1.6\n"
        "vcc vcc 0 {vdd}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
        "Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\nIph 0 j dc 0 ac 1\n"
        f".control\n{lines}.endc\n.end\n")
log = lib.run("agc_zt", deck)
vmax = lib.value(log, "vmax_now")
zt = np.array([lib.value(log, f"zt_{k}") for k in range(len(pts))])

# -- 2. the amplifier: transconductance at balance, capacitance on vagc
cell = ("Xbias ibn vcas vref vmax vcc 0 bias\nXagc dp dn vagc ibn vref vmax vcc 0 agc\n"
        "vcc vcc 0 {vdd}\nVcm cm 0 1.0\nEp dp cm dd 0 0.5\nEn dn cm dd 0 -0.5\n")
deck = (f"* stab_agc amplifier\n{HDR}{cell}Vd dd 0 dc 0\nVh vagc 0 dc 1.2 ac 1\n"
        ".control\ndc Vd 0 0.4 0.0005\nwrdata agc_gm.txt i(Vh)\n"
        "ac dec 10 1e3 1e6\nwrdata agc_y.txt i(Vh)\n.endc\n.end\n")
lib.run("agc_amp", deck)
g = lib.data("agc_gm.txt")
d, iv = g[:, 0], -g[:, 1]                      # current the amplifier pushes into vagc
k = np.nonzero(np.diff(np.sign(iv)))[0]
if k.size == 0:
    raise SystemExit("stab_agc: the amplifier's output current never changes sign over the input sweep")
k = int(k[0])
gm = float((iv[k + 1] - iv[k]) / (d[k + 1] - d[k]))
d_bal = float(d[k])
y = lib.data("agc_y.txt", width=2)
cap = float(np.median(-y[:, 2] / (2 * np.pi * y[:, 0])))   # i(Vh) = -Y*v: Im(-Y)/w = -C... sign below
cap = abs(cap)

# -- 3. detector attack and decay: +-10 mV steps of the differential input around balance
deck = (f"* stab_agc detector\n{HDR}{cell}"
        f"Vd dd 0 pwl(0 {d_bal} 2u {d_bal} 2.001u {d_bal + 0.01} 6u {d_bal + 0.01} 6.001u {d_bal} 12u {d_bal})\n"
        "Vh vagc 0 dc 1.2\n.save v(xagc.h)\n.control\ntran 2n 12u\nwrdata agc_det.txt v(xagc.h)\n.endc\n.end\n")
lib.run("agc_det", deck)
h = lib.data("agc_det.txt")
t, vh = h[:, 0], h[:, 1]


def tau(t0, t1):
    w = (t >= t0) & (t <= t1)
    tt, vv = t[w], vh[w]
    v0, v1 = vv[0], vv[-1]
    if abs(v1 - v0) < 1e-3:
        raise SystemExit("stab_agc: the detector did not follow its input step")
    j = np.nonzero(np.abs(vv - v0) >= 0.632 * abs(v1 - v0))[0]
    return float(tt[j[0]] - t0)


t_att, t_dec = tau(2e-6, 6e-6), tau(6e-6, 12e-6)
tpole = max(t_att, t_dec)
print(f"stab_agc: amplifier gm {gm * 1e6:.2f} uS at {d_bal * 1e3:.1f} mV (threshold), C(vagc) {cap * 1e12:.2f} pF, "
      f"detector attack {t_att * 1e9:.0f} ns, decay {t_dec * 1e9:.0f} ns, vmax {vmax:.3f} V")

# -- loop gain over the control range
f = np.logspace(1, 9, 400)
s = 2j * np.pi * f
res = []
dz = np.gradient(zt, pts)
for v, z, dzdv in zip(pts, zt, dz):
    if v > vmax + 1e-3:
        continue
    if abs(dzdv) < 1.0:                 # below 1 ohm/V: Mg not conducting yet, outside the range
        continue
    # d is the differential DC input (the detector's peak sits d/2 above the common mode), so the
    # output's single-ended peak (Zt*I_pk/2) meets the threshold at I_pk = d_bal/Zt, and the
    # amplifier's current per volt of peak is 2*gm
    ipk = d_bal / z
    T = -(ipk / 2) * dzdv * (2 * gm) / (s * cap) / (1 + s * tpole)
    pm, fc = lib.meas.phase_margin(f, T)
    sign = "negative" if T[0].real > 0 else "POSITIVE"
    print(f"stab_agc: vagc {v:.2f} V: Zt {z:.0f} ohm, dZt/dvagc {dzdv:.0f} ohm/V, {sign} feedback, "
          f"crossover {fc / 1e3:.1f} kHz, PM {pm:.1f} deg")
    res.append((f"{v:.2f} V", pm))
if not res:
    raise SystemExit("stab_agc: vagc changes Zt nowhere below vmax: the gain control has no range")
name, pm = lib.meas.worst_pm(res)
print(f"stab_agc: worst at vagc {name}")
print(f"pm_deg = {pm:.3f}")
