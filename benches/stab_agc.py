"""stab_agc: phase margin of the gain-control loop over its control range, with its sign."""
import lib
import numpy as np

NET = lib.netlist_text()
HDR = f".include {lib.env('SIGNOFF_HEADER')}\n{NET}\n{lib.ASSEMBLIES}\n"
F_SIG = 1e9
A_LO, A_HI = 0.15, 0.25            # differential peak amplitudes around the threshold
LADDER = [0.08, 0.35, 0.5, 0.7]    # then below and above it, to the output stage's limit
SETTLE, STAIR = 0.8e-6, 0.8e-6     # length of the steps


def fail(msg):
    raise SystemExit(f"stab_agc: {msg}")


def sweep(tag, title, body, steps):
    """Run a deck of HDR, body and a .control block of per-point steps; return its log."""
    return lib.run(tag, f"* {title}\n{HDR}{body}.control\n{steps}.endc\n.end\n")


def columns(name, n):
    d = lib.data(name, width=2)
    if d.shape[1] != 1 + 2 * n:
        fail(f"{name}: unexpected columns")
    return d[:, 0], [d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k] for k in range(n)]


# zt against a bench-set vagc, loop opened at the core
top = lib.top_text()
top_open = top.replace("Xcore in colref op on vfc vagc ", "Xcore in colref op on vfc vagcf ")
if top_open == top:
    fail("could not open the loop at vagc")
top_open = top_open.replace(".ends autia13", "Vset vagcf 0 dc {vset} ac {yac}\n.ends autia13")
pts = np.round(np.arange(0.2, 2.6001, 0.05), 3)
bench = ("vcc vcc 0 {vdd}\nXdut pd outp outn vcc 0 autia13\nXpd pd j 0 pd_model\n"
         "Rload outp outn 100\nCloadp outp 0 100f\nCloadn outn 0 100f\n")
lines = "".join(f"alterparam vset = {v}\nreset\nop\nlet vm = v(xdut.vmax)\nlet cm = (v(outp)+v(outn))/2\n"
                f"echo \"vmax_{k} = $&vm\"\necho \"cm_{k} = $&cm\"\n"
                f"ac lin 1 1e8 1e8\nlet z = abs(v(outp)-v(outn))\necho \"zt_{k} = $&z\"\n"
                for k, v in enumerate(pts))
log = sweep("agc_zt", "stab_agc zt(vagc)",
            f"{top_open}\n.param vset=0.2 yac=0\n{bench}Iph 0 j dc 0 ac 1\n", lines)
vmax = lib.value(log, "vmax_0")
zt = np.array([lib.value(log, f"zt_{k}") for k in range(len(pts))])
cm_out = np.array([lib.value(log, f"cm_{k}") for k in range(len(pts))])
dz = np.gradient(zt, pts)

# control range: Mg conducts (1 ohm/V or more) and vagc within the ceiling
active = [k for k in range(len(pts)) if pts[k] <= vmax + 1e-3 and abs(dz[k]) >= 1.0]
if not active:
    fail("vagc changes Zt nowhere below vmax: the gain control has no range")
rng = pts[active]
print(f"stab_agc: vmax {vmax:.3f} V, Zt {zt[0]:.0f} ohm at {pts[0]:.2f} V; Mg acts from {rng[0]:.2f} V "
      f"to {rng[-1]:.2f} V")

# the core's admittance on vagc
lines = "".join(f"alterparam vset = {pts[k]}\nreset\nac dec 20 10 1e8\nwrdata agc_ycore_{k}.txt i(v.xdut.vset)\n"
                for k in active)
sweep("agc_ycore", "stab_agc core admittance on vagc",
      f"{top_open}\n.param vset=0.2 yac=1\n{bench}Iph 0 j dc 0\n", lines)
y_core = {}
for k in active:
    f_y, (i_src,) = columns(f"agc_ycore_{k}.txt", 1)
    y_core[k] = -i_src              # the source delivers -i(V) into the core

# the amplifier: current into vagc against h - r, vagc held at each point
cell = ("Xbias ibn vcas vref vmax vcc 0 bias\nXagc outp outn vagc ibn vref vmax vcc 0 agc\n"
        "vcc vcc 0 {vdd}\nVcm ocm 0 dc {ocmv}\nEp outp ocm dd 0 0.5\nEn outn ocm dd 0 -0.5\n")
# reference for the sign of a source current: 1 uA pushed into ncal reads as i(Vcal)
ref = "Ical 0 ncal dc 1u\nVcal ncal 0 dc 0\n"
lines = "".join(f"alterparam vh = {pts[k]}\nalterparam ocmv = {cm_out[k]}\nreset\n"
                f"dc Vd 0 0.6 0.001\nwrdata agc_gm_{k}.txt v(xagc.h)-v(xagc.r) i(Vh) i(Vcal)\n"
                for k in active)
sweep("agc_amp", "stab_agc amplifier",
      f"{cell}{ref}.param vh=1 ocmv=1\nVd dd 0 dc 0\nVh vagc 0 dc {{vh}}\n", lines)
amp = {}
for k in active:
    g = lib.data(f"agc_gm_{k}.txt")
    x, i_src, i_cal = g[:, 1], g[:, 2], g[:, 3]
    if not np.allclose(i_cal, 1e-6, rtol=1e-3):
        fail(f"i(Vcal) reads {i_cal[0]:.3g} A for 1 uA pushed into its node: source current sign unknown")
    i_in = i_src                    # current the cell pushes into vagc (by the reference above)
    z = np.nonzero(np.diff(np.sign(i_in)) != 0)[0]
    if z.size == 0:
        print(f"stab_agc: vagc {pts[k]:.2f} V: the amplifier cannot hold vagc here "
              f"(current {i_in.min() * 1e6:.2f} to {i_in.max() * 1e6:.2f} uA): outside its reach")
        continue
    if z.size > 1:
        fail(f"at vagc {pts[k]:.2f} V the amplifier's current changes sign {z.size} times over the sweep")
    j = int(z[0])
    near = slice(max(j - 5, 0), min(j + 7, x.size))
    if np.ptp(x[near]) <= 0:
        fail(f"at vagc {pts[k]:.2f} V h - r does not move with the detector's input")
    gm = float(np.polyfit(x[near], i_in[near], 1)[0])
    x_bal = float(x[j] - i_in[j] * (x[j + 1] - x[j]) / (i_in[j + 1] - i_in[j]))
    d_bal = float(g[j, 0] - i_in[j] * (g[j + 1, 0] - g[j, 0]) / (i_in[j + 1] - i_in[j]))
    amp[k] = (gm, x_bal, d_bal)
if not amp:
    fail("the amplifier cannot hold vagc anywhere in the control range")

# the agc cell at that balance: admittance on vagc, and transconductance against frequency
lines = "".join(f"alterparam vh = {pts[k]}\nalterparam ocmv = {cm_out[k]}\nalterparam vd = {amp[k][2]}\n"
                f"alterparam yac = 1\nalterparam xac = 0\nreset\nac dec 20 10 1e8\n"
                f"wrdata agc_ycell_{k}.txt i(Vh)\n"
                f"alterparam yac = 0\nalterparam xac = 1\nreset\nac dec 20 10 1e8\n"
                f"wrdata agc_gmf_{k}.txt i(Vh) v(xagc.h)-v(xagc.r)\n" for k in amp)
sweep("agc_yamp", "stab_agc amplifier small signal",
      f"{cell}.param vh=1 ocmv=1 vd=0 yac=0 xac=0\nVd dd 0 dc {{vd}} ac {{xac}}\nVh vagc 0 dc {{vh}} ac {{yac}}\n",
      lines)
y_cell, gm_f = {}, {}
for k in amp:
    f_c, (i_src,) = columns(f"agc_ycell_{k}.txt", 1)
    f_g, (i_out, x_ac) = columns(f"agc_gmf_{k}.txt", 2)
    if not (np.allclose(f_c, f_y) and np.allclose(f_g, f_y)):
        fail("small-signal sweeps on different frequencies")
    y_cell[k] = -i_src
    gm_f[k] = i_out / x_ac
    if np.sign(gm_f[k][0].real) != np.sign(amp[k][0]):
        fail(f"at vagc {pts[k]:.2f} V the small-signal transconductance and the DC sweep disagree in sign")


# detector: amplitude steps up and down around the threshold, then a ladder from 0.08 to 0.7 V
k_mid = active[len(active) // 2]
w = 2 * np.pi * F_SIG
steps = [(A_LO, SETTLE), (A_HI, SETTLE), (A_LO, SETTLE)] + [(a, STAIR) for a in LADDER]
edges = np.cumsum([0.0] + [d for _, d in steps])
pwl = " ".join(f"{t0 + (1e-9 if k else 0):.4e} {a} {t1:.4e} {a}" for k, ((a, _), t0, t1)
               in enumerate(zip(steps, edges[:-1], edges[1:])))
deck = (f"* stab_agc detector\n{HDR}Xbias ibn vcas vref vmax vcc 0 bias\n"
        "Xagc outp outn vagc ibn vref vmax vcc 0 agc\nvcc vcc 0 {vdd}\nVh vagc 0 dc 1.2\n"
        f"Vamp amp 0 pwl({pwl})\n"
        f"Bp outp 0 V = {cm_out[k_mid]} + 0.5*v(amp)*sin({w}*time)\n"
        f"Bn outn 0 V = {cm_out[k_mid]} - 0.5*v(amp)*sin({w}*time)\n"
        ".option method=gear\n.save v(xagc.h) v(xagc.r)\n"
        f".control\ntran 50p {edges[-1]:.4e} 0 50p\nwrdata agc_det.txt v(xagc.h)-v(xagc.r)\n.endc\n.end\n")
lib.run("agc_det", deck)
h = lib.data("agc_det.txt")
per = 1.0 / F_SIG
tu = np.arange(0.0, edges[-1] - per / 2, per / 32)
xu = np.interp(tu, h[:, 0], h[:, 1])
ncyc = tu.size // 32
tc = tu[:ncyc * 32:32] + per / 2
xc = xu[:ncyc * 32].reshape(ncyc, 32).mean(axis=1)     # cycle mean, what the amplifier integrates


def plateau(k):
    sel = (tc > edges[k + 1] - 0.2 * (edges[k + 1] - edges[k])) & (tc < edges[k + 1])
    v = xc[sel]
    if np.ptp(v) > 1e-3:
        fail(f"the detector has not settled at the end of step {k} "
             f"({np.ptp(v) * 1e3:.1f} mV over its last fifth)")
    return float(v.mean())


x_steps = [plateau(k) for k in range(len(steps))]
x_lo, x_hi = x_steps[0], x_steps[1]
if abs(x_steps[2] - x_lo) > 1e-3:
    fail(f"the detector does not return to {x_lo * 1e3:.1f} mV after the step down "
         f"({x_steps[2] * 1e3:.1f} mV)")
amp_det = np.array([A_LO, A_HI] + LADDER)
x_det = np.array([x_lo, x_hi] + x_steps[3:])
order = np.argsort(amp_det)
amp_det, x_det = amp_det[order], x_det[order]
if np.any(np.diff(x_det) == 0) or np.any(np.diff(np.sign(np.diff(x_det))) != 0):
    fail("the detector's output is not monotonic in the output amplitude")


def tau(k, v0, v1):
    sel = tc > edges[k]
    j = np.nonzero(np.abs(xc[sel] - v0) >= 0.632 * abs(v1 - v0))[0]
    if j.size == 0:
        fail("the detector did not follow an amplitude step")
    return float(tc[sel][j[0]] - edges[k])


t_att, t_dec = tau(1, x_lo, x_hi), tau(2, x_hi, x_lo)
tpole = max(t_att, t_dec)
print("stab_agc: detector h - r against differential peak amplitude: "
      + ", ".join(f"{x * 1e3:.1f} mV at {a * 1e3:.0f} mV" for a, x in zip(amp_det, x_det))
      + f"; attack {t_att * 1e9:.0f} ns, decay {t_dec * 1e9:.0f} ns")


def detector_at(x_bal):
    """(A_eq, dx/dA) where the detector's output meets the amplifier's balance; None beyond reach."""
    if (x_bal - x_det[0]) * (x_bal - x_det[-1]) > 0:
        return None
    j = int(np.clip(np.searchsorted(x_det, x_bal) if x_det[-1] > x_det[0]
                    else np.searchsorted(-x_det, -x_bal), 1, x_det.size - 1))
    slope = (x_det[j] - x_det[j - 1]) / (amp_det[j] - amp_det[j - 1])
    return amp_det[j - 1] + (x_bal - x_det[j - 1]) / slope, slope


# loop gain at each point of the control range
# a rise dv of vagc moves the amplitude by dA = A_eq * (d|Zt|/dvagc) / |Zt| * dv, h - r by
# k_det * dA and the current into vagc by gm * k_det * dA, which the node's admittance turns
# back into vagc: T > 0 at low frequency is negative feedback, and vagc then drifts up below
# its equilibrium and down above it, which is what lib.agc_settle accepts
s = 2j * np.pi * f_y
res, model = [], {}
for k in amp:
    gm, x_bal, _ = amp[k]
    eq = detector_at(x_bal)
    if eq is None:
        print(f"stab_agc: vagc {pts[k]:.2f} V: the amplifier balances at h - r = {x_bal * 1e3:.1f} mV, "
              f"which no output amplitude up to {amp_det[-1] * 1e3:.0f} mV gives: outside the loop's reach")
        continue
    a_eq, k_det = eq
    da_dv = a_eq * dz[k] / zt[k]
    y = y_cell[k] + y_core[k]
    cap = float(np.median(y.imag / (2 * np.pi * f_y)))
    if cap <= 0:
        fail(f"at vagc {pts[k]:.2f} V the node admittance is not capacitive")
    gain = -da_dv * k_det * gm
    T = -da_dv * k_det * gm_f[k] / (y * (1 + s * tpole))
    if np.abs(T).max() < 1:
        print(f"stab_agc: vagc {pts[k]:.2f} V: |T| below 1 at every frequency "
              f"({np.abs(T).max():.2f} at most): no crossover, stable by small gain")
        continue
    try:
        pm, fc = lib.meas.phase_margin(f_y, T)
    except ValueError as e:
        fail(f"vagc {pts[k]:.2f} V: no phase margin ({e})")
    kind = "negative" if gain > 0 else "POSITIVE"
    print(f"stab_agc: vagc {pts[k]:.2f} V: Zt {zt[k]:.0f} ohm, dZt/dvagc {dz[k]:.0f} ohm/V, "
          f"A_eq {a_eq * 1e3:.0f} mV, gm {gm * 1e6:.2f} uS, C {cap * 1e12:.2f} pF, |T(10 Hz)| {abs(T[0]):.0f}, "
          f"{kind} feedback, crossover {fc / 1e3:.1f} kHz, PM {pm:.1f} deg")
    res.append((f"{pts[k]:.2f} V", pm))
    model[k] = (a_eq, gain > 0)
if not res:
    fail("the loop gain reaches 1 nowhere in the control range")
name, pm = lib.meas.worst_pm(res)

# closed-loop check: a stimulus whose equilibrium is mid-range (in dB of Zt), drift runs either side
z_mid = np.sqrt(max(zt[k] for k in model) * min(zt[k] for k in model))
k_c = min(model, key=lambda k: abs(np.log(zt[k] / z_mid)))
a_eq, negative = model[k_c]
ipk = a_eq / zt[k_c]
lo = [k for k in model if k < k_c and zt[k] >= 1.3 * zt[k_c]]
hi = [k for k in model if k > k_c and zt[k] <= zt[k_c] / 1.3]
if not lo or not hi:
    fail("the control range is too narrow to bracket an equilibrium for the drift check")
stim = f"Iph 0 j dc {ipk:.4e} sin({ipk:.4e} {ipk:.4e} {F_SIG} 0)"
drift = {}
for tag, k in (("below", max(lo)), ("above", min(hi))):
    log = lib.run(f"agc_drift_{tag}", lib.drift_deck(stim, pts[k], 60e-9, 160e-9))
    drift[tag] = lib.value(log, "va2") - lib.value(log, "va1")
    print(f"stab_agc: closed loop at {ipk * 2e6:.0f} uApp: from vagc {pts[k]:.2f} V ({tag} "
          f"{pts[k_c]:.2f} V) vagc drifts {drift[tag] * 1e3:+.1f} mV in 100 ns")
seen = "negative" if drift["below"] > 0 > drift["above"] else \
       "positive" if drift["below"] < 0 < drift["above"] else None
if seen is None:
    fail("the closed-loop drift runs do not bracket the predicted equilibrium")
if seen != ("negative" if negative else "positive"):
    fail(f"the loop model says {'negative' if negative else 'positive'} feedback, "
         f"the closed-loop transient {seen}")
print(f"stab_agc: worst at vagc {name}; closed-loop transient agrees ({seen} feedback)")
print(f"pm_deg = {pm:.3f}")
