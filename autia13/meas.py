"""Measurements on ngspice results; every function raises ValueError on input it cannot judge."""

import math
import os

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = [
    "read_wrdata", "thd_pct", "fundamental_amplitude",
    "prbs7", "gray_pam4", "pam4_eye", "best_delay",
    "phase_margin", "loop_gain_middlebrook", "worst_pm",
    "integrate_psd", "irn_avg", "bw_and_peaking", "worst", "time_above", "settle_time",
]


# helpers

def _vec(x, name, n=None, cplx=False):
    """1-D finite float (or complex) array, optionally of length n."""
    a = np.asarray(x, dtype=complex if cplx else float)
    if a.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if n is not None and a.size != n:
        raise ValueError(f"{name} has {a.size} points, expected {n}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} contains NaN or inf")
    return a


def _increasing(x, name, min_len=2):
    if x.size < min_len:
        raise ValueError(f"{name} needs at least {min_len} points")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


def _loglog_at(x, y, x0):
    """y at x0 by interpolation in log-log (linear where y is not > 0)."""
    k = int(np.searchsorted(x, x0))
    if k < x.size and x[k] == x0:
        return float(y[k])
    if k == 0 or k == x.size:
        raise ValueError(f"{x0:g} is outside [{x[0]:g}, {x[-1]:g}]")
    xa, xb, ya, yb = x[k - 1], x[k], y[k - 1], y[k]
    if ya > 0 and yb > 0:
        w = math.log(x0 / xa) / math.log(xb / xa)
        return float(math.exp(math.log(ya) + w * math.log(yb / ya)))
    return float(ya + (yb - ya) * (x0 - xa) / (xb - xa))


def worst(values, key=max):
    """The worst of a list of numbers, with key=max or key=min."""
    v = [float(x) for x in values]
    if not v or any(math.isnan(x) for x in v):
        raise ValueError("worst() needs a non-empty list without NaN")
    return key(v)


def time_above(t, v, level):
    """Time that v(t) spends above level, with linear crossings between samples."""
    t = _vec(t, "t")
    v = _vec(v, "v", t.size)
    _increasing(t, "t")
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    a, b = v[:-1] - level, v[1:] - level
    cross = (a > 0) != (b > 0)
    span = np.where(cross, np.abs(a - b), 1.0)
    share = np.where(cross, np.maximum(a, b) / span, (a > 0) * 1.0)
    return float(np.sum(np.diff(t) * share))


# wrdata

def read_wrdata(path, ncols=None, *, singlescale=False, width=1,
                vecnames=False):
    """Read an ngspice `wrdata` table.

    Returns an array with one row per point: column 0 is the scale (time,
    frequency, sweep value), then the values of each vector in the order
    they were written.  A complex vector takes two columns (real, imag).

    ncols       number of columns in the FILE as written (None: not checked)
    singlescale True if the deck set `wr_singlescale` (scale written once);
                otherwise the scale is repeated before every vector, and the
                repeated columns are checked against column 0 and dropped
    width       values per vector: 1 for real vectors, 2 for complex (AC)
    vecnames    True if the deck set `wr_vecnames` (first line holds names)
    Blank lines (written between sweep segments) are skipped.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [(i + 1, ln.split()) for i, ln in enumerate(fh)]
    lines = [(i, tok) for i, tok in lines if tok]
    if vecnames:
        if not lines:
            raise ValueError(f"{path}: empty file")
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")
    rows = []
    for lineno, tok in lines:
        try:
            rows.append([float(s) for s in tok])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric entry") from None
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{lineno}: {len(tok)} columns, "
                             f"first row has {len(rows[0])}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        bad = int(np.nonzero(~np.all(np.isfinite(a), axis=1))[0][0])
        raise ValueError(f"{path}:{lines[bad][0]}: NaN or inf")
    nc = a.shape[1]
    if ncols is not None and nc != ncols:
        raise ValueError(f"{path}: {nc} columns, expected {ncols}")
    if width not in (1, 2):
        raise ValueError("width must be 1 (real) or 2 (complex)")
    if singlescale:
        if nc < 1 + width or (nc - 1) % width:
            raise ValueError(f"{path}: {nc} columns do not fit "
                             f"scale + vectors of width {width}")
        return a
    grp = 1 + width
    if nc % grp:
        raise ValueError(f"{path}: {nc} columns are not groups of "
                         f"scale + {width} value(s); singlescale file?")
    for c in range(grp, nc, grp):
        if not np.array_equal(a[:, c], a[:, 0]):
            raise ValueError(f"{path}: column {c} is not a repeat of the "
                             "scale; singlescale file or wrong width?")
    keep = [0] + [c for c in range(nc) if c % grp]
    return a[:, keep]


# THD

def _last_cycles(t, v, f0, ncycles, npc):
    """v resampled on npc points per cycle over the last ncycles cycles."""
    t = _vec(t, "t")
    v = _vec(v, "v", t.size)
    _increasing(t, "t", 4)
    if not (f0 > 0 and math.isfinite(f0)):
        raise ValueError("f0 must be positive")
    if int(ncycles) != ncycles or ncycles < 1:
        raise ValueError("ncycles must be a positive integer")
    if npc < 16 or npc & (npc - 1):
        raise ValueError("npc must be a power of two >= 16")
    ncycles = int(ncycles)
    period = 1.0 / f0
    span = ncycles * period
    t_start = t[-1] - span
    if t_start < t[0] - 1e-9 * period:
        raise ValueError(f"record is {(t[-1] - t[0]) / period:.3f} cycles, "
                         f"shorter than ncycles={ncycles}")
    # Spline from the last sample at (or a hair after) the window start:
    # samples before the window do not bend the fit inside it.
    i0 = max(int(np.searchsorted(t, t_start + 1e-6 * period, "right")) - 1, 0)
    if t.size - i0 < 4:
        raise ValueError("too few samples inside the last cycles")
    n = ncycles * npc
    tu = t_start + np.arange(n) * (span / n)
    return CubicSpline(t[i0:], v[i0:])(tu), ncycles


def _harmonic_amps(t, v, f0, ncycles, nharm, npc):
    if nharm < 2 or 2 * nharm >= npc:
        raise ValueError("need 2 <= nharm < npc/2")
    vu, nc = _last_cycles(t, v, f0, ncycles, npc)
    spec = np.abs(np.fft.rfft(vu)) * (2.0 / vu.size)   # peak amplitudes
    amps = spec[nc * np.arange(1, nharm + 1)]
    # Resampling leaves a floor near 1e-8 of the swing in every bin: a
    # fundamental below 1e-6 of the peak AC swing counts as absent.
    ac_peak = np.max(np.abs(vu - vu.mean()))
    if not amps[0] > 1e-6 * ac_peak or amps[0] == 0.0:
        raise ValueError("fundamental is zero")
    return amps


def fundamental_amplitude(t, v, f0, ncycles, npc=256):
    """Peak amplitude of the f0 component over the last ncycles cycles."""
    return float(_harmonic_amps(t, v, f0, ncycles, 2, npc)[0])


def thd_pct(t, v, f0, ncycles, nharm=9, npc=256):
    """THD in percent: sqrt(sum of harmonics 2..nharm squared) / fundamental.

    The FFT runs over exactly the last `ncycles` whole cycles of the record
    (counted back from its last sample), after cubic-spline resampling of
    the non-uniform ngspice time steps onto `npc` points per cycle.
    """
    a = _harmonic_amps(t, v, f0, ncycles, nharm, npc)
    return float(100.0 * math.sqrt(np.sum(a[1:] ** 2)) / a[0])


# PAM4

def prbs7(n, seed=0x7F):
    """n bits of PRBS7, polynomial x^7 + x^6 + 1 (b[k] = b[k-6] ^ b[k-7])."""
    state = int(seed)
    if not 0 < state < 128:
        raise ValueError("seed must be a non-zero 7-bit value")
    out = []
    for _ in range(int(n)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


# feedback taps of the usual PRBS polynomials (PRBS13: x^13 + x^12 + x^2 + x + 1)
_PRBS_TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 13: (13, 12, 2, 1), 15: (15, 14), 23: (23, 18), 31: (31, 28)}


def prbs(order, n, seed=1):
    """n bits of the PRBS of that order (Fibonacci register, b[k] = XOR of b[k - tap])."""
    if order not in _PRBS_TAPS:
        raise ValueError(f"no PRBS of order {order}; known: {sorted(_PRBS_TAPS)}")
    state = int(seed)
    if not 0 < state < (1 << order):
        raise ValueError(f"seed must be a non-zero {order}-bit value")
    taps = _PRBS_TAPS[order]
    out = np.empty(int(n), dtype=np.int8)
    for k in range(int(n)):
        bit = 0
        for tap in taps:
            bit ^= (state >> (tap - 1)) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        out[k] = bit
    return out


def rlm(levels):
    """Level separation mismatch ratio of four PAM4 levels V0..V3 (in symbol order), as IEEE
    802.3bs defines it: Vmid = (V0 + V3)/2, ES1 = (V1 - Vmid)/(V0 - Vmid),
    ES2 = (V2 - Vmid)/(V3 - Vmid), RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)."""
    v = _vec(levels, "levels", 4)
    vmid = (v[0] + v[3]) / 2
    if v[0] == vmid:
        raise ValueError("levels 0 and 3 are equal")
    es1 = (v[1] - vmid) / (v[0] - vmid)
    es2 = (v[2] - vmid) / (v[3] - vmid)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


_GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def gray_pam4(bits):
    """Bit pairs (MSB first) to PAM4 levels: 00->0, 01->1, 11->2, 10->3."""
    bits = [int(b) for b in bits]
    if len(bits) % 2 or any(b not in (0, 1) for b in bits):
        raise ValueError("gray_pam4 needs an even number of 0/1 bits")
    return [_GRAY[(bits[i], bits[i + 1])] for i in range(0, len(bits), 2)]


def _symbols(symbols):
    s = np.asarray(symbols, dtype=int)
    if s.ndim != 1 or np.any((s < 0) | (s > 3)):
        raise ValueError("symbols must be a sequence of ints 0..3")
    return s


def pam4_eye(t, v, ui, t0, symbols, invert=False, skip=0, nphase=32):
    """Vertical PAM4 eye of v(t), judged against the sent symbols.

    Symbol i occupies [t0 + i*ui, t0 + (i+1)*ui) at the output.  At each of
    `nphase` sampling phases the three eyes are min(level k+1) - max(level k);
    eye_pct = smallest eye / mean level spacing * 100, where the spacing is
    (mean(level 3) - mean(level 0)) / 3.  invert=True: symbol 0 is the
    HIGHEST output voltage (inverting TIA).  The first `skip` symbols and
    symbols not wholly inside the record are not judged.

    Returns dict: eye_pct (best phase, negative if closed), phase (fraction
    of UI), symbol_errors (decisions at mid-level thresholds that differ
    from the sent symbols, at the best phase), levels (mean output voltage
    per symbol 0..3, as measured), openings (three eyes in V), nsym,
    eye_pct_by_phase.
    """
    t = _vec(t, "t")
    v = _vec(v, "v", t.size)
    _increasing(t, "t")
    sym = _symbols(symbols)
    if not ui > 0:
        raise ValueError("ui must be positive")
    y = -v if invert else v
    idx = np.arange(int(skip), sym.size)
    start = t0 + idx * ui
    idx = idx[(start >= t[0]) & (start + ui <= t[-1])]
    if idx.size < 16:
        raise ValueError(f"only {idx.size} symbols to judge (need 16)")
    s = sym[idx]
    for k in range(4):
        if not np.any(s == k):
            raise ValueError(f"level {k} has no sample")

    phases = np.arange(nphase) / nphase
    eyes, opens = np.empty(nphase), np.empty((nphase, 3))
    for j, p in enumerate(phases):
        ys = np.interp(t0 + (idx + p) * ui, t, y)
        means = np.array([ys[s == k].mean() for k in range(4)])
        opens[j] = [ys[s == k + 1].min() - ys[s == k].max() for k in range(3)]
        spacing = abs(means[3] - means[0]) / 3.0
        eyes[j] = (100.0 * opens[j].min() / spacing if spacing > 0
                   else -math.inf)

    # Best phase: middle of the run of phases (circular) at the maximum.
    top = eyes >= eyes.max() - 1e-9 * max(1.0, abs(eyes.max()))
    jb = int(np.argmax(eyes))
    lo = hi = 0
    while lo < nphase - 1 and top[(jb - lo - 1) % nphase]:
        lo += 1
    while hi < nphase - 1 - lo and top[(jb + hi + 1) % nphase]:
        hi += 1
    jb = (jb + (hi - lo) // 2) % nphase

    ys = np.interp(t0 + (idx + phases[jb]) * ui, t, y)
    means = np.array([ys[s == k].mean() for k in range(4)])
    thr = (means[:-1] + means[1:]) / 2.0       # in symbol order, not sorted
    decided = np.sum(ys[:, None] > thr[None, :], axis=1)
    return {
        "eye_pct": float(eyes[jb]),
        "phase": float(phases[jb]),
        "symbol_errors": int(np.sum(decided != s)),
        "levels": [float(m) for m in (-means if invert else means)],
        "openings": [float(o) for o in opens[jb]],
        "nsym": int(idx.size),
        "eye_pct_by_phase": [float(e) for e in eyes],
    }


def best_delay(t, v, ui, symbols, search, invert=False, skip=0, step=None):
    """Output delay t0 (start of symbol 0) that best aligns v with symbols.

    For each candidate t0 in search=(tmin, tmax), on a grid of `step`
    (default ui/64), v is averaged over each UI (integrate and dump) and
    correlated (Pearson) with the sent levels; the maximum is refined by a
    parabola.  The window must be shorter than the pattern period.
    """
    t = _vec(t, "t")
    v = _vec(v, "v", t.size)
    _increasing(t, "t")
    sym = _symbols(symbols).astype(float)
    tmin, tmax = (float(x) for x in search)
    if not (ui > 0 and tmax > tmin):
        raise ValueError("need ui > 0 and search=(tmin, tmax) with tmax > tmin")
    step = ui / 64 if step is None else float(step)
    y = -v if invert else v
    cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    i_lo = max(int(skip), math.ceil((t[0] - tmin) / ui - 1e-9))
    i_hi = min(sym.size, math.floor((t[-1] - tmax) / ui + 1e-9))  # exclusive
    if i_hi - i_lo < 16:
        raise ValueError(f"only {max(i_hi - i_lo, 0)} symbols inside the "
                         "record for every delay in the search window")
    s = sym[i_lo:i_hi]
    if np.ptp(s) == 0:
        raise ValueError("symbols are constant")
    cand = np.arange(tmin, tmax + step / 2, step)
    edges = cand[:, None] + np.arange(i_lo, i_hi + 1)[None, :] * ui
    avg = np.diff(np.interp(edges, t, cum), axis=1) / ui
    a = avg - avg.mean(axis=1, keepdims=True)
    b = s - s.mean()
    den = np.sqrt(np.sum(a * a, axis=1) * np.sum(b * b))
    corr = np.where(den > 0, (a @ b) / np.where(den > 0, den, 1.0), -1.0)
    k = int(np.argmax(corr))
    d = cand[k]
    if 0 < k < cand.size - 1:
        c0, c1, c2 = corr[k - 1], corr[k], corr[k + 1]
        curv = c0 - 2 * c1 + c2
        if curv < 0:
            d += step * 0.5 * (c0 - c2) / curv
    return float(d)


# stability

def phase_margin(f, T):
    """(pm_deg, fc) of a loop gain T(f) (return ratio, closed loop 1/(1+T)).

    A crossover is a frequency where |T| passes through 1, falling or rising
    (log-log interpolation); a loop whose |T| comes back above 1 has several.
    pm = 180 + phase(T(fc)) at each, with the phase unwrapped from the lowest
    frequency and referred there by the loop's sign, and the worst (smallest)
    of them is returned with its frequency.  The slope of |T| at the lowest
    frequencies gives the number n of integrators, so that T ~ K/(jw)^n
    there; K > 0 is negative feedback and starts at -90n deg, K < 0 is
    positive feedback and starts at -180 - 90n deg, so a reversed loop gives
    a margin at or below 0.  The result lies in (-180, 180]; a crossover
    whose phase lies outside that window (more than 360 deg of lag), or |T|
    still at or above 1 at the top of the sweep, gives no figure.
    """
    f = _vec(f, "f")
    T = _vec(T, "T", f.size, cplx=True)
    _increasing(f, "f")
    if f[0] <= 0:
        raise ValueError("frequencies must be positive")
    mag = np.abs(T)
    if mag[0] < 1:
        raise ValueError("|T| < 1 at the lowest frequency: no crossover")
    if not np.any(mag < 1):
        raise ValueError("|T| never falls below 1")
    if mag[-1] >= 1:
        raise ValueError("|T| is at or above 1 at the top of the sweep: a crossover lies beyond it")
    lf = np.log(f)
    lm = np.log(np.maximum(mag, 1e-300))

    # low-frequency reference: integrators from the slope, sign from K
    n = int(round(-(lm[1] - lm[0]) / (lf[1] - lf[0])))
    ph = np.degrees(np.unwrap(np.angle(T)))
    k_deg = math.degrees(math.remainder(math.radians(ph[0] + 90.0 * n), 2 * math.pi))
    if k_deg > 90.0:
        k_deg -= 360.0
    ph += (k_deg - 90.0 * n) - ph[0]

    found = []
    for k in np.nonzero((mag[:-1] >= 1) != (mag[1:] >= 1))[0]:
        x = lf[k] - lm[k] * (lf[k + 1] - lf[k]) / (lm[k + 1] - lm[k])
        w = (x - lf[k]) / (lf[k + 1] - lf[k])
        pm = 180.0 + ph[k] + w * (ph[k + 1] - ph[k])
        if not -180.0 < pm <= 180.0:
            raise ValueError(f"phase at the crossover near {math.exp(x):.4g} Hz gives {pm:.1f} deg, "
                             "outside (-180, 180]: no margin to state")
        found.append((float(pm), float(math.exp(x))))
    return min(found)


def loop_gain_middlebrook(f, tv, ti):
    """Loop gain from Middlebrook's voltage and current return ratios:
    T = (Tv*Ti - 1) / (Tv + Ti + 2)."""
    f = _vec(f, "f")
    tv = _vec(tv, "tv", f.size, cplx=True)
    ti = _vec(ti, "ti", f.size, cplx=True)
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise ValueError("Tv + Ti + 2 = 0")
    return (tv * ti - 1.0) / den


def worst_pm(items):
    """(name, pm) with the smallest phase margin from [(name, pm), ...]."""
    items = list(items)
    if not items:
        raise ValueError("worst_pm needs at least one (name, pm)")
    for name, pm in items:
        if not math.isfinite(pm):
            raise ValueError(f"phase margin of {name} is not finite")
    name, pm = min(items, key=lambda it: it[1])
    return name, float(pm)


# noise

def integrate_psd(f, s, f1, f2):
    """Integral of a PSD s(f) from f1 to f2 (trapezoid on the sweep points,
    band edges interpolated in log-log)."""
    f = _vec(f, "f")
    s = _vec(s, "psd", f.size)
    _increasing(f, "f")
    if np.any(s < 0):
        raise ValueError("PSD has negative values")
    if not 0 < f1 < f2:
        raise ValueError("need 0 < f1 < f2")
    tol = 1e-9
    if f[0] > f1 * (1 + tol) or f[-1] < f2 * (1 - tol):
        raise ValueError(f"data [{f[0]:g}, {f[-1]:g}] Hz do not cover "
                         f"[{f1:g}, {f2:g}] Hz")
    f1c, f2c = max(f1, f[0]), min(f2, f[-1])
    inside = (f > f1c) & (f < f2c)
    ff = np.concatenate(([f1c], f[inside], [f2c]))
    ss = np.concatenate(([_loglog_at(f, s, f1c)], s[inside],
                         [_loglog_at(f, s, f2c)]))
    return float(np.sum(np.diff(ff) * (ss[1:] + ss[:-1]) / 2.0))


def irn_avg(f, onoise_v_rthz, zt_ohm, f1=0.1e9, f2=7e9):
    """Average input-referred noise current density in A/rtHz:
    sqrt(integral of onoise^2 over [f1, f2]) / (zt * sqrt(f2 - f1))."""
    onoise = _vec(onoise_v_rthz, "onoise")
    if np.any(onoise < 0):
        raise ValueError("onoise has negative values")
    if not (zt_ohm > 0 and math.isfinite(zt_ohm)):
        raise ValueError("zt_ohm must be positive")
    p = integrate_psd(f, onoise ** 2, f1, f2)
    return math.sqrt(p) / (zt_ohm * math.sqrt(f2 - f1))


def noise_devices(names):
    """{entry: device} for the device-level entries among ngspice noise entry names (without the
    onoise_ prefix). An entry whose name extends another's by '_...' is one source of that device
    (its shot, thermal or flicker part) and is left out. Devices are instance paths, the name
    without its last element (q.xdut.x1.xq1.qnpn13g2 and r.xdut.x1.xq1.rsub are both
    xdut.x1.xq1); a top-level element keeps its own name."""
    names = sorted(set(names))
    found = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        kind, _, path = name.partition(".")
        if not path:
            found[name] = name               # an element at the top level (rload)
        elif len(kind) == 1:
            found[name] = path.rpartition(".")[0] or path
        else:
            raise ValueError(f"unreadable device name in the noise summary: {name!r}")
    return found


def read_raw(text):
    """(frequency, {vector: values}) of an ngspice ASCII raw file of one real plot."""
    lines = text.splitlines()
    try:
        start, stop = lines.index("Variables:") + 1, lines.index("Values:")
        head = dict(line.split(": ", 1) for line in lines[:start] if ": " in line)
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
        names = [line.split("\t")[2] for line in lines[start:stop]]
        values = np.array([float(line.split()[-1]) for line in lines[stop + 1:] if line.strip()])
    except (ValueError, KeyError, IndexError) as err:
        raise ValueError(f"not an ASCII raw file ({err})") from None
    if (head.get("Flags") != "real" or names[:1] != ["frequency"] or len(names) != nvar
            or values.size != nvar * npts or not np.all(np.isfinite(values))):
        raise ValueError(f"{len(names)} names and {values.size} values for {nvar} by {npts}")
    table = values.reshape(npts, nvar)
    vectors = {n: table[:, k] for k, n in enumerate(names)}
    return vectors["frequency"], vectors


def noise_by_device(f, vectors, f1, f2, tol=0.01):
    """(total, {device: rms}) from a noise1 plot run with the summary flag: each device's
    output noise density (its onoise_ vector, V/rtHz) integrated in power from f1 to f2, in V rms,
    grouped by noise_devices. The devices must add in quadrature to the integral of
    onoise_spectrum within tol, or the plot was not read whole."""
    if "onoise_spectrum" not in vectors:
        raise ValueError("no onoise_spectrum in the noise plot")
    names = [n[len("onoise_"):] for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    if not names:
        raise ValueError("no device entries in the noise plot")
    total = math.sqrt(integrate_psd(f, vectors["onoise_spectrum"] ** 2, f1, f2))
    if total <= 0:
        raise ValueError("no output noise in the noise plot")
    devices = {}
    for name, group in noise_devices(names).items():
        power = integrate_psd(f, vectors["onoise_" + name] ** 2, f1, f2)
        devices[group] = math.sqrt(devices.get(group, 0.0) ** 2 + power)
    summed = math.sqrt(sum(v * v for v in devices.values()))
    if abs(summed - total) > tol * total:
        raise ValueError(f"devices add to {summed:.4g} V against a total of {total:.4g} V")
    return total, devices


def largest(values, n):
    """The n largest (name, value) pairs of a dict, largest first, equal values by name."""
    if n < 1:
        raise ValueError("n must be at least 1")
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:n]


# AC

def bw_and_peaking(f, zmag, fref=100e6):
    """(z_ref, bw_hz, peaking_db) of a transimpedance magnitude |Z(f)|.

    z_ref: |Z| at fref (log-log interpolation).  bw: first frequency above
    fref where |Z| falls to z_ref/sqrt(2) (log-log interpolation).
    peaking: 20 log10(max |Z| above fref / z_ref), the maximum refined by a
    parabola in (log f, dB), clipped at 0.
    """
    f = _vec(f, "f")
    z = np.abs(_vec(zmag, "zmag", f.size, cplx=np.iscomplexobj(zmag)))
    _increasing(f, "f")
    if f[0] <= 0 or np.any(z <= 0):
        raise ValueError("f and |Z| must be positive")
    if not f[0] <= fref <= f[-1]:
        raise ValueError(f"fref={fref:g} outside [{f[0]:g}, {f[-1]:g}]")
    zr = _loglog_at(f, z, fref)
    k0 = int(np.searchsorted(f, fref, "right"))
    fx = np.concatenate(([fref], f[k0:]))
    zx = np.concatenate(([zr], z[k0:]))
    zth = zr / math.sqrt(2.0)
    below = np.nonzero(zx < zth)[0]
    if below.size == 0:
        raise ValueError("|Z| never falls 3 dB below z_ref")
    j = int(below[0])
    la, lb = math.log(fx[j - 1]), math.log(fx[j])
    ya, yb = math.log(zx[j - 1]), math.log(zx[j])
    bw = math.exp(la + (math.log(zth) - ya) * (lb - la) / (yb - ya))

    m = int(np.argmax(zx))
    db = 20 * np.log10(zx / zr)
    pk = db[m]
    if 0 < m < zx.size - 1:
        a, b, c = np.polyfit(np.log(fx[m - 1:m + 2]), db[m - 1:m + 2], 2)
        if a < 0:
            pk = max(pk, c - b * b / (4 * a))
    return float(zr), float(bw), float(max(pk, 0.0))


# settling

def settle_time(t, v, t0, target, tol):
    """Time from t0 until v(t) enters target +- tol for the rest of the record, with linear
    crossings between samples. 0 if it is already inside at t0; an error if it is outside at the
    end of the record (not settled)."""
    t = _vec(t, "t")
    v = _vec(v, "v", t.size)
    _increasing(t, "t")
    if not (math.isfinite(t0) and math.isfinite(target) and math.isfinite(tol)) or tol <= 0:
        raise ValueError("t0, target and tol must be finite, tol positive")
    if not t[0] <= t0 < t[-1]:
        raise ValueError(f"t0 = {t0:g} is outside the record")
    err = np.abs(v - target) - tol
    if err[-1] > 0:
        raise ValueError("v is outside the band at the end of the record: not settled")
    out = np.nonzero((err > 0) & (t >= t0))[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    a, b = err[k], err[k + 1]
    return float(t[k] + (t[k + 1] - t[k]) * a / (a - b) - t0)
