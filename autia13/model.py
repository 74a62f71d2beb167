"""Behavioural model of autia13, with every parameter from block simulations (benches/model.py)."""

import dataclasses
import json
import math

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares
from scipy.special import i0

# s = j 2 pi f; photocurrent flows out of the photodiode into the input, so Zt is inverting
K_B = 1.380649e-23
Q_E = 1.602176634e-19
CJ = 150e-15          # photodiode junction
RS = 50.0             # photodiode series resistance
LPEAK = 0.6e-9
RLPEAK = 3.77         # Q = 10 at 10 GHz
RLOAD = 100.0         # across outp/outn


@dataclasses.dataclass
class Params:
    temp_c: float
    # amplifier: Q1, cascode and col node (col over Q1's base), follower Q3 into fb
    a0: float
    amp_poles: list
    amp_zeros: list
    h3: float
    follower_poles: list
    zo3: float
    # Q1's base: rb in series with g_pi || C_pi; the rest of the input node: g_sh and C_sh, and
    # the snubber's C_sn through R_sn
    rb: float
    g_pi: float
    c_pi: float
    g_sh: float
    c_sh: float
    c_sn: float
    r_sn: float
    # feedback: Rf with its parasitics (zeros and poles), Mg + Rs across it
    rf: float
    fb_zeros: list
    fb_poles: list
    r_gc_ceiling: float
    # post-amplifier pair and output followers, small signal
    gp: float
    pair_poles: list
    pair_zeros: list
    go: float
    out_poles: list
    out_zeros: list
    # noise: Q1's bias and intrinsic base admittance for its shot noise, and its own resistances
    # and Re1 as resistances at its base; densities on the grid noise_f of the rest of the
    # amplifier (V/rtHz at Q1's base), the offset loop and the rest of the input node (A/rtHz
    # into it); the pair's input noise (V/rtHz) on its own grid
    ic1: float
    ib1: float
    gm1: float
    gpi1: float
    cbe1: float
    rn1: float
    re1: float
    noise_f: list
    load_noise: list
    sink_noise: list
    node_noise: list
    pair_noise_f: list
    pair_noise: list
    # static transfers
    stage_lin: list        # linear prediction of col's deviation (V), full gain
    stage_full: list       # col's deviation at full gain (V)
    pair_k: float          # RL I_T
    pair_vr: float         # Re I_T
    pair_vt: float         # n kT/q of the pair
    pair_sat: float        # QA saturates: the level of op - on's knee,
    pair_sharp: float      # its sharpness
    pair_slope: float      # and the slope left past it, relative
    out_gain: float        # followers' static gain
    out_lim: float         # followers' output limit (V, differential)
    out_sharp: float
    # detector: the replica's base over the outputs' common mode
    det_thr: float

    def save(self, path):
        with open(path, "w") as fh:
            json.dump(dataclasses.asdict(self), fh, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as fh:
            d = json.load(fh)
        names = {f.name for f in dataclasses.fields(cls)}
        if set(d) != names:
            raise ValueError(f"{path}: fields {sorted(set(d) ^ names)} missing or unknown")
        p = cls(**d)
        p.check()
        return p

    def check(self):
        for f in dataclasses.fields(self):
            v = getattr(self, f.name)
            vals = v if isinstance(v, list) else [v]
            if not vals and not f.name.endswith(("_zeros", "_poles")):
                raise ValueError(f"parameter {f.name} is empty")
            if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
                raise ValueError(f"parameter {f.name} is not a finite number")
        for name in ("a0", "rf", "rb", "c_pi", "gp", "go", "ic1", "gm1", "r_gc_ceiling", "det_thr",
                     "pair_k", "pair_vt", "pair_sat", "pair_sharp", "out_gain", "out_lim", "out_sharp"):
            if not getattr(self, name) > 0:
                raise ValueError(f"parameter {name} must be positive")
        for name in ("c_sh", "c_sn", "r_sn", "gpi1", "cbe1", "rn1", "re1"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} must not be negative")
        if not 0 <= self.pair_slope <= 1:
            raise ValueError("parameter pair_slope must lie between 0 and 1")
        if len(self.stage_lin) != len(self.stage_full):
            raise ValueError("a static transfer table has unequal columns")
        for grid, names in (("noise_f", ("load_noise", "sink_noise", "node_noise")),
                            ("pair_noise_f", ("pair_noise",))):
            f = np.asarray(getattr(self, grid))
            if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
                raise ValueError(f"parameter {grid} must be increasing positive frequencies")
            for name in names:
                d = np.asarray(getattr(self, name))
                if d.size != f.size or np.any(d <= 0):
                    raise ValueError(f"parameter {name} must be a positive density on {grid}")

    @property
    def vt(self):
        return K_B * (self.temp_c + 273.15) / Q_E


def _s(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or np.any(f <= 0) or not np.all(np.isfinite(f)):
        raise ValueError("frequencies must be a non-empty list of positive numbers")
    return 2j * np.pi * f


def rational(f, k, zeros, poles):
    """k (1 + s/wz)... / (1 + s/wp)..., zeros and poles in Hz on the real axis."""
    s = _s(f)
    h = np.full(s.shape, complex(k))
    for z in zeros:
        h *= 1 + s / (2 * np.pi * z)
    for p in poles:
        h /= 1 + s / (2 * np.pi * p)
    return h


def fit_rational(f, h, nzeros, npoles, fmax=None):
    """(k, zeros, poles) of rational() fitted to a measured response h(f), relative error."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape or f.size < 2 * (1 + nzeros + npoles):
        raise ValueError("too few points for the fit")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ValueError("response has zeros or non-finite values")
    keep = f <= (fmax or f[-1])
    f, h = f[keep], h[keep]
    k0 = float(np.real(h[0]))
    fz0 = np.geomspace(2 * f[-1], 4 * f[-1], nzeros) if nzeros else []
    fp0 = np.geomspace(f[-1] / 10, f[-1] * 2, npoles) if npoles else []
    x0 = np.concatenate(([k0], np.log(fz0), np.log(fp0)))
    span = (math.log(f[0] / 10), math.log(f[-1] * 100))
    lo = [-np.inf] + [span[0]] * (nzeros + npoles)
    hi = [np.inf] + [span[1]] * (nzeros + npoles)

    def unpack(x):
        return x[0], np.exp(x[1:1 + nzeros]), np.exp(x[1 + nzeros:])

    def res(x):
        k, z, p = unpack(x)
        e = (rational(f, k, z, p) - h) / np.abs(h)
        return np.concatenate((e.real, e.imag))

    r = least_squares(res, x0, bounds=(lo, hi), max_nfev=20000)
    k, z, p = unpack(r.x)
    return float(k), sorted(float(x) for x in z), sorted(float(x) for x in p)


# photodiode and peaking inductor
def front_end(f):
    """Two-port from the photodiode's junction to the TIA's input: Cj across, Rs and the
    peaking inductor (L with its series loss) in series."""
    s = _s(f)
    freq = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")

    def abcd(a, b, c, d):
        m = np.zeros((s.size, 2, 2), dtype=complex)
        m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1] = a, b, c, d
        return skrf.Network(frequency=freq, a=m)

    one, zero = np.ones_like(s), np.zeros_like(s)
    shunt_cj = abcd(one, zero, s * CJ, one)
    series_rs = abcd(one, RS * one, zero, one)
    series_l = abcd(one, s * LPEAK + RLPEAK, zero, one)
    return shunt_cj ** series_rs ** series_l


def current_gain(net, z_load):
    """Current into z_load at port 2 per ampere of a current source at port 1."""
    a = net.a
    return 1.0 / (a[:, 1, 0] * z_load + a[:, 1, 1])


# shunt-feedback stage
def amplifier(f, p):
    """A_col: col over Q1's base voltage, the loop open."""
    return rational(f, -p.a0, p.amp_zeros, p.amp_poles)


def follower(f, p):
    """Q3 from col to fb, unloaded; its output resistance zo3 is loaded by the feedback."""
    return rational(f, p.h3, [], p.follower_poles)


def q1_input(f, p):
    s = _s(f)
    return 1.0 / (p.rb + 1.0 / (p.g_pi + s * p.c_pi))


def input_shunt(f, p):
    """The input node's own admittance: a conductance and capacitance, and the snubber's series
    R-C branch."""
    s = _s(f)
    return p.g_sh + s * p.c_sh + s * p.c_sn / (1 + s * p.c_sn * p.r_sn)


def feedback(f, p, r_gc=math.inf):
    """Transfer admittance of Rf with its parasitics, and the gain-control branch (Mg + Rs) of
    resistance r_gc across it."""
    y_rf = rational(f, 1.0 / p.rf, p.fb_zeros, p.fb_poles)
    return y_rf + (0.0 if math.isinf(r_gc) else 1.0 / r_gc)


def stage(f, p, r_gc=math.inf):
    """(Z_in, Z_col): input impedance of the closed stage and col per ampere into the input.

    KCL at the input, with fb = (H3 A v_in + zo3 Yf v_in) / (1 + zo3 Yf):
    i = v_in [Y_q1 + Y_sh + Yf (1 - H3 A) / (1 + zo3 Yf)]."""
    a = amplifier(f, p)
    yf = feedback(f, p, r_gc)
    y = q1_input(f, p) + input_shunt(f, p) + yf * (1 - follower(f, p) * a) / (1 + p.zo3 * yf)
    z_in = 1.0 / y
    return z_in, a * z_in


def r_feedback(p, r_gc=math.inf):
    return 1.0 / (1.0 / p.rf + (0.0 if math.isinf(r_gc) else 1.0 / r_gc))


# post-amplifier
def pair(f, p):
    return rational(f, p.gp, p.pair_zeros, p.pair_poles)


def output_followers(f, p):
    """Emitter followers into 100 ohm across and 100 fF a side."""
    return rational(f, p.go, p.out_zeros, p.out_poles)


def transimpedance(f, p, r_gc=math.inf):
    """outp - outn per ampere of photocurrent, and col per ampere (the stage's part)."""
    z_in, z_col = stage(f, p, r_gc)
    z_col = current_gain(front_end(f), z_in) * z_col
    return z_col * pair(f, p) * output_followers(f, p), z_col


# compression
def stage_static(v_lin, p):
    """col's deviation for a linear prediction v_lin, from the measured curve at full gain.
    Mg's gate follows its channel through the bootstrap capacitor at signal frequencies, so the
    gain-control branch is taken as linear and the amplifier's own limits as the same at every
    gain."""
    return np.interp(v_lin, p.stage_lin, p.stage_full)


def pair_static(vd, p):
    """op - on of the pair on one tail I_T with Re in each emitter: vd = 2 Vt atanh(x) + Re I_T x
    and out = RL I_T x, x by bisection (monotonic in vd). As col rises QA saturates, which bends
    the positive side at pair_sat to a fraction r = pair_slope of its slope:
    r out + (1 - r) out / (1 + (out / pair_sat)^n)^(1/n), n = pair_sharp."""
    vd = np.asarray(vd, dtype=float)
    lo, hi = np.full(vd.shape, -1.0), np.full(vd.shape, 1.0)
    for _ in range(60):
        x = 0.5 * (lo + hi)
        g = 2 * p.pair_vt * np.arctanh(np.clip(x, -1 + 1e-15, 1 - 1e-15)) + p.pair_vr * x
        up = g < vd
        lo, hi = np.where(up, x, lo), np.where(up, hi, x)
    out = p.pair_k * 0.5 * (lo + hi)
    # the knee in log form, so that a sharp knee does not overflow
    ratio = np.log(np.maximum(out, 1e-300) / p.pair_sat)
    bent = out * np.exp(-np.logaddexp(0.0, p.pair_sharp * ratio) / p.pair_sharp)
    return np.where(out > 0, p.pair_slope * out + (1 - p.pair_slope) * bent, out)


def followers_static(v, p):
    """Followers into the load: gain out_gain up to the sinks' limit out_lim, with a knee of
    sharpness out_sharp."""
    g = p.out_gain * np.asarray(v, dtype=float)
    return g / (1 + np.abs(g / p.out_lim) ** p.out_sharp) ** (1 / p.out_sharp)


def _filter(x, h):
    return np.fft.irfft(np.fft.rfft(x) * h, x.size)


def waveform(i_ac, dt, p, r_gc=math.inf, noise=None, seed=1):
    """outp - outn for one period of a periodic photocurrent i_ac (average removed, as the offset
    loop removes it), sampled every dt. Linear front end and stage, the stage's compression,
    the pair's tanh, its poles, the followers' limit and their poles. noise: output noise
    density (V/rtHz) as a function of frequency, added as seeded Gaussian noise."""
    i_ac = np.asarray(i_ac, dtype=float)
    n = i_ac.size
    f = np.fft.rfftfreq(n, dt)
    f[0] = f[1] * 1e-3
    _, z_col = transimpedance(f, p, r_gc)
    z_col[0] = z_col[1].real
    col = _filter(i_ac - i_ac.mean(), z_col)
    col = stage_static(col, p)
    hp = pair(f, p) / p.gp
    ho = output_followers(f, p) / p.go
    hp[0], ho[0] = 1, 1
    v = _filter(pair_static(col, p), hp)
    v = _filter(followers_static(v, p), ho)
    if noise is not None:
        rng = np.random.default_rng(seed)
        dens = noise(f)
        dens[0] = 0
        spec = (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) * dens * math.sqrt(n / (2 * dt))
        v = v + np.fft.irfft(spec, n)
    return v


def detector_balance(v, p):
    """The detector's peak-hold transistors against its replica, at equilibrium when zero:
    mean(cosh(v / 2Vt)) = exp(thr / Vt) / 2, in log form."""
    vt = p.vt
    x = np.asarray(v, dtype=float) / (2 * vt)
    m = np.max(np.abs(x))
    lhs = m + math.log(np.mean(np.exp(x - m) + np.exp(-x - m)) / 2)
    return lhs - (p.det_thr / vt - math.log(2))


def agc_equilibrium(i_ac, dt, p):
    """r_gc at which the detector holds the output: inf at full gain, the ceiling's value when
    the gain control runs out."""
    def bal(g):
        return detector_balance(waveform(i_ac, dt, p, 1 / g if g > 0 else math.inf), p)

    gmax = 1 / p.r_gc_ceiling
    if bal(0.0) <= 0:
        return math.inf
    if bal(gmax) >= 0:
        return p.r_gc_ceiling
    return 1 / brentq(bal, 0.0, gmax, xtol=gmax * 1e-7, rtol=1e-6)


def sine(amplitude_pp, f0, ncycles=4, npc=256):
    t = np.arange(ncycles * npc) / (f0 * npc)
    return t, 0.5 * amplitude_pp * np.sin(2 * np.pi * f0 * t)


# noise
def density(f, grid_f, grid):
    """A measured noise density at f, interpolated in log-log and held flat beyond its grid."""
    return np.exp(np.interp(np.log(f), np.log(grid_f), np.log(grid)))


def noise_sources(f, p, r_gc=math.inf):
    """Output noise densities (V^2/Hz) of each source, by name.

    The front end loads the input node with y_src (its port 1 open). A current into the input
    node reaches col as A / (y_src + Y_in). A voltage e at Q1's base that draws no base current
    (a collector-side current referred through A) gives v_in = e Yf H3 A / (1 + zo3 Yf) /
    (y_src + Y_in) and col = A (v_in + e); a voltage in series with the base also drives
    e Y_q1 into the base, which acts as a current of -e Y_q1 into the input node.

    Q1's base shot noise flows in behind rb, so it is also a series voltage of i rb. Its collector
    shot noise i is a series voltage i / gm1 together with the intrinsic base current that it
    takes, i (gpi1 + s cbe1) / gm1 into the input node. The feedback network's own noise current
    reaches the input node divided by 1 + zo3 Yf, because fb is driven through zo3. The
    photodiode's series resistances act as a photocurrent of e s Cj. The rest of the amplifier
    (collector load, cascode and bias) is measured as a voltage at Q1's base, and the offset loop
    and the rest of the input node (snubber, follower) as currents into it, with the loop broken."""
    s = _s(f)
    four_kt = 4 * K_B * (p.temp_c + 273.15)
    zt, _ = transimpedance(f, p, r_gc)
    z_in, _ = stage(f, p, r_gc)
    a_fe = front_end(f).a
    y_src = a_fe[:, 1, 0] / a_fe[:, 1, 1]
    a = amplifier(f, p)
    yf = feedback(f, p, r_gc)
    y_node = y_src + 1 / z_in
    post = pair(f, p) * output_followers(f, p)
    z_node = a / y_node * post
    z_c = a * (1 + yf * follower(f, p) * a / (1 + p.zo3 * yf) / y_node) * post
    z_e = z_c - q1_input(f, p) * z_node
    y_pi1 = p.gpi1 + s * p.cbe1
    return {
        "feedback": four_kt * np.real(yf) * np.abs(z_node / (1 + p.zo3 * yf)) ** 2,
        "q1_base_shot": 2 * Q_E * p.ib1 * np.abs(z_node + p.rb * z_e) ** 2,
        "q1_collector_shot": 2 * Q_E * p.ic1 / p.gm1 ** 2 * np.abs(z_e + y_pi1 * z_node) ** 2,
        "q1_resistances": four_kt * p.rn1 * np.abs(z_e) ** 2,
        "re1": four_kt * p.re1 * np.abs(z_e) ** 2,
        "collector_load": density(f, p.noise_f, p.load_noise) ** 2 * np.abs(z_c) ** 2,
        "photodiode_rs": four_kt * (RS + RLPEAK) * np.abs(s * CJ * zt) ** 2,
        "offset_loop": density(f, p.noise_f, p.sink_noise) ** 2 * np.abs(z_node) ** 2,
        "input_node": density(f, p.noise_f, p.node_noise) ** 2 * np.abs(z_node) ** 2,
        "post_amplifier": density(f, p.pair_noise_f, p.pair_noise) ** 2 * np.abs(post) ** 2,
    }


def output_noise(f, p, r_gc=math.inf):
    return np.sqrt(sum(noise_sources(f, p, r_gc).values()))


def input_noise(f, p, r_gc=math.inf):
    """Input-referred noise current density, output over |Zt|."""
    return output_noise(f, p, r_gc) / np.abs(transimpedance(f, p, r_gc)[0])


def input_noise_rms(p, f1=0.1e9, f2=7e9, r_gc=math.inf):
    f = np.geomspace(f1, f2, 400)
    d = input_noise(f, p, r_gc) ** 2
    return math.sqrt(float(np.sum(np.diff(f) * (d[1:] + d[:-1]) / 2)))


def noise_by_source(p, f1=0.1e9, f2=7e9, r_gc=math.inf, fref=100e6):
    """Average input-referred noise density of each source (A/rtHz) as the noise bench takes it:
    the root of its output noise integrated from f1 to f2, over |Zt(fref)| and the root of the
    bandwidth."""
    from . import meas
    if not 0 < f1 < f2:
        raise ValueError("the band needs 0 < f1 < f2")
    f = np.linspace(f1, f2, 691)
    zref = abs(transimpedance(np.array([fref]), p, r_gc)[0][0])
    return {name: meas.irn_avg(f, np.sqrt(psd), zref, f1, f2)
            for name, psd in noise_sources(f, p, r_gc).items()}


def input_noise_avg(p, f1=0.1e9, f2=7e9, r_gc=math.inf, fref=100e6):
    """The sources of noise_by_source together."""
    return math.sqrt(sum(v ** 2 for v in noise_by_source(p, f1, f2, r_gc, fref).values()))


# distortion and dynamic range
def thd_settled(amplitude_pp, p, f0=1e9):
    """(THD in %, r_gc) of a sine photocurrent with the gain control at its equilibrium."""
    from . import meas
    t, i = sine(amplitude_pp, f0)
    dt = t[1] - t[0]
    r_gc = agc_equilibrium(i, dt, p)
    v = waveform(i, dt, p, r_gc)
    return meas.thd_pct(t, v, f0, 3), r_gc


def amplitude_at_thd(p, thd_pct=5.0, lo=20e-6, hi=50e-3, f0=1e9):
    """Peak-to-peak photocurrent at which the settled THD reaches thd_pct, by bisection in log
    amplitude between lo and hi."""
    if thd_settled(lo, p, f0)[0] >= thd_pct:
        raise ValueError(f"THD is already {thd_pct} % at {lo * 1e3:g} mA peak-to-peak")
    if thd_settled(hi, p, f0)[0] < thd_pct:
        raise ValueError(f"THD stays under {thd_pct} % up to {hi * 1e3:g} mA peak-to-peak")
    for _ in range(30):
        mid = math.sqrt(lo * hi)
        if thd_settled(mid, p, f0)[0] < thd_pct:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1.002:
            break
    return math.sqrt(lo * hi)


# PAM4 records
def pam4_current(symbols, amplitude_pp, ui, spu, edge):
    """Photocurrent of a PAM4 sequence (one period): levels 0, 1/3, 2/3, 1 of amplitude_pp,
    straight edges of length edge from each symbol's start."""
    s = np.asarray(symbols, dtype=int)
    if s.ndim != 1 or s.size < 4 or np.any((s < 0) | (s > 3)):
        raise ValueError("symbols must be a sequence of 0..3")
    if not 0 < edge < ui:
        raise ValueError("edge must lie between 0 and ui")
    level = amplitude_pp * s / 3.0
    prev = np.roll(level, 1)
    tau = (np.arange(spu) / spu) * ui
    ramp = np.minimum(tau / edge, 1.0)
    i = prev[:, None] + (level - prev)[:, None] * ramp[None, :]
    return i.ravel(), ui / spu


def pam4_record(symbols, amplitude_pp, p, ui=80e-12, spu=16, edge=16e-12 / 0.6, noise=None, seed=1,
                r_gc=None):
    """(t, outp - outn, r_gc) of a periodic PAM4 record; r_gc None: the gain control's
    equilibrium for this record."""
    i, dt = pam4_current(symbols, amplitude_pp, ui, spu, edge)
    if r_gc is None:
        r_gc = agc_equilibrium(i, dt, p)
    v = waveform(i, dt, p, r_gc, noise=noise, seed=seed)
    return np.arange(i.size) * dt, v, r_gc
