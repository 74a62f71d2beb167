"""Tests of autia13.meas on signals with known answers."""

import filecmp
import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from autia13 import meas  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def _load_make_cases():
    spec = importlib.util.spec_from_file_location(
        "make_cases", os.path.join(CASES, "make_cases.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


make_cases = _load_make_cases()


def case(name):
    return os.path.join(CASES, name)


# wrdata

def test_case_files_match_generator(tmp_path):
    make_cases.main(str(tmp_path))
    names = sorted(n for n in os.listdir(tmp_path))
    assert names == sorted(n for n in os.listdir(CASES) if n.endswith(".txt"))
    for n in names:
        assert filecmp.cmp(tmp_path / n, case(n), shallow=False), n
        assert os.path.getsize(case(n)) < 50_000


def test_read_multiscale_and_singlescale_agree():
    t, va, vb = make_cases.tran_data()
    a = meas.read_wrdata(case("tran_multi.txt"), ncols=4)
    b = meas.read_wrdata(case("tran_single.txt"), ncols=3, singlescale=True)
    c = meas.read_wrdata(case("tran_names.txt"), ncols=4, vecnames=True)
    assert a.shape == (make_cases.NROWS, 3)
    np.testing.assert_array_equal(a, b)
    np.testing.assert_array_equal(a, c)
    np.testing.assert_allclose(a[:, 0], t, rtol=1e-8, atol=1e-25)
    np.testing.assert_allclose(a[:, 1], va, rtol=0, atol=1e-8)
    np.testing.assert_allclose(a[:, 2], vb, rtol=1e-8)


def test_read_complex_ac():
    f, za, zb = make_cases.ac_data()
    a = meas.read_wrdata(case("ac_complex.txt"), ncols=6, width=2)
    assert a.shape == (make_cases.NROWS, 5)
    np.testing.assert_allclose(a[:, 0], f, rtol=1e-8)
    np.testing.assert_allclose(a[:, 1] + 1j * a[:, 2], za, rtol=1e-7)
    np.testing.assert_allclose(a[:, 3] + 1j * a[:, 4], zb, rtol=1e-7,
                               atol=1e-15)


@pytest.mark.parametrize("name", ["bad_nonnumeric.txt", "bad_ragged.txt",
                                  "bad_nan.txt", "bad_inf.txt",
                                  "bad_scale.txt", "empty.txt",
                                  "does_not_exist.txt"])
def test_read_bad_files_raise(name):
    with pytest.raises(ValueError):
        meas.read_wrdata(case(name))


def test_read_layout_mismatch_raises():
    with pytest.raises(ValueError):          # wrong column count
        meas.read_wrdata(case("tran_multi.txt"), ncols=3)
    with pytest.raises(ValueError):          # singlescale file read as multi
        meas.read_wrdata(case("tran_single.txt"))
    with pytest.raises(ValueError):          # name line not declared
        meas.read_wrdata(case("tran_names.txt"))


# THD

F0 = 1e9
PERIOD = 1 / F0


def nonuniform_t(t_begin, t_end, per_cycle=200, seed=1):
    """Random time steps 0.3..1.7 x PERIOD/per_cycle, ending exactly at t_end."""
    rng = np.random.default_rng(seed)
    h = PERIOD / per_cycle
    n = int(1.2 * (t_end - t_begin) / h) + 10
    steps = h * rng.uniform(0.3, 1.7, n)
    t = t_begin + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end - 0.3 * h]
    return np.append(t, t_end)


def distorted(t, a=0.2):
    w = 2 * np.pi * F0
    return (0.9 + a * np.sin(w * t + 0.3) + 0.03 * a * np.sin(2 * w * t + 1.1)
            + 0.04 * a * np.cos(3 * w * t - 0.4))


def test_thd_known_harmonics_nonuniform():
    t = nonuniform_t(0.0, 8.37 * PERIOD)
    v = distorted(t)
    assert meas.thd_pct(t, v, F0, 5) == pytest.approx(5.0, abs=0.05)
    assert meas.fundamental_amplitude(t, v, F0, 5) == pytest.approx(0.2,
                                                                    rel=1e-3)


def test_thd_pure_sine():
    t = nonuniform_t(0.0, 6.61 * PERIOD, seed=2)
    v = 1.1 + 0.3 * np.sin(2 * np.pi * F0 * t + 0.7)
    assert meas.thd_pct(t, v, F0, 4) < 0.01


def test_thd_uses_whole_cycles_from_the_end():
    ncyc = 5
    t_s, t_end = 3e-9, 3e-9 + ncyc * PERIOD
    t_clean = nonuniform_t(t_s, t_end, seed=3)
    t_junk = np.linspace(t_s - PERIOD / 2, t_s, 60, endpoint=False)
    rng = np.random.default_rng(4)
    v_junk = rng.uniform(-1.0, 2.0, t_junk.size)
    t = np.concatenate((t_junk, t_clean))
    v = np.concatenate((v_junk, distorted(t_clean)))
    assert meas.thd_pct(t, v, F0, ncyc) == pytest.approx(5.0, abs=0.05)
    clean = meas.thd_pct(t_clean, distorted(t_clean), F0, ncyc)
    assert meas.thd_pct(t, v, F0, ncyc) == pytest.approx(clean, abs=0.005)
    with pytest.raises(ValueError):          # 5.5 cycles hold no 6 whole ones
        meas.thd_pct(t, v, F0, ncyc + 1)


def test_thd_errors():
    t = nonuniform_t(0.0, 4.5 * PERIOD)
    v = distorted(t)
    with pytest.raises(ValueError):
        meas.thd_pct(t, v, F0, 5)                   # record too short
    with pytest.raises(ValueError):
        meas.thd_pct(t[::-1], v[::-1], F0, 2)       # t not increasing
    with pytest.raises(ValueError):
        meas.thd_pct(t, np.full_like(t, 0.7), F0, 2)   # no fundamental
    with pytest.raises(ValueError):                 # only a 2nd harmonic
        meas.thd_pct(t, np.sin(4 * np.pi * F0 * t), F0, 2)


# PAM4

UI = 80e-12          # 25 Gb/s PAM4 = 12.5 GBd
T0 = 1.2345e-9       # planted output delay (start of symbol 0)


def test_prbs7_and_gray():
    b = meas.prbs7(400)
    assert b[:127] == b[127:254]                            # period 127
    assert sum(b[:127]) == 64                               # maximal length
    assert len(set(tuple(b[i:i + 7]) for i in range(127))) == 127
    assert all(b[k] == b[k - 6] ^ b[k - 7] for k in range(7, 400))
    assert meas.prbs7(5, seed=0x7F) == meas.prbs7(5)
    with pytest.raises(ValueError):
        meas.prbs7(10, seed=0)
    assert meas.gray_pam4([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    with pytest.raises(ValueError):
        meas.gray_pam4([0, 1, 1])


def pam4_wave(amps, t0=T0, edge=0.4, per_ui=32, seed=5):
    """Waveform stepping through amps[i] in UI i (from t0), raised-cosine
    edges of `edge` UI centred on the UI boundaries, non-uniform steps."""
    amps = np.asarray(amps, float)
    n = amps.size
    rng = np.random.default_rng(seed)
    h = UI / per_ui
    t_end = t0 + (n + 0.5) * UI
    steps = h * rng.uniform(0.3, 1.7, int(1.2 * t_end / h))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= t_end]
    x = (t - t0) / UI
    v = amps[np.clip(np.floor(x).astype(int), 0, n - 1)]
    k = np.round(x).astype(int)
    d = (x - k) / edge
    e = (np.abs(d) < 0.5) & (k >= 1) & (k <= n - 1)
    ke = k[e]
    v[e] = amps[ke - 1] + (amps[ke] - amps[ke - 1]) * (
        1 - np.cos(np.pi * (d[e] + 0.5))) / 2
    return t, v


def symbols(n=254):
    return meas.gray_pam4(meas.prbs7(2 * n))


def jittered(sym, levels_with_jitter):
    """Amplitudes 0,1,2,3 with +-0.1 alternating on the given levels."""
    amps, seen = [], {1: 0, 2: 0}
    for s in sym:
        a = float(s)
        if s in levels_with_jitter:
            a += 0.1 if seen[s] % 2 == 0 else -0.1
            seen[s] += 1
        amps.append(a)
    return amps


def test_eye_jitter_on_level1():
    # +-0.1 on level 1 narrows the two eyes next to it to 0.9: 90 %
    sym = symbols()
    t, v = pam4_wave(jittered(sym, {1}))
    r = meas.pam4_eye(t, v, UI, T0, sym, skip=4)
    assert r["eye_pct"] == pytest.approx(90.0, abs=1e-6)
    assert r["openings"] == pytest.approx([0.9, 0.9, 1.0], abs=1e-9)
    assert r["symbol_errors"] == 0
    assert 0.35 <= r["phase"] <= 0.65
    assert r["levels"][0] == pytest.approx(0.0, abs=1e-9)
    assert r["levels"][3] == pytest.approx(3.0, abs=1e-9)
    assert r["nsym"] == len(sym) - 4


def test_eye_jitter_on_levels_1_and_2():
    # the middle eye sees 1.9 - 1.1 = 0.8: 80 %
    sym = symbols()
    t, v = pam4_wave(jittered(sym, {1, 2}))
    r = meas.pam4_eye(t, v, UI, T0, sym, skip=4)
    assert r["eye_pct"] == pytest.approx(80.0, abs=1e-6)
    assert r["symbol_errors"] == 0


def test_eye_inverted_polarity():
    sym = symbols()
    t, v = pam4_wave(jittered(sym, {1}))
    vout = 1.6 - 0.05 * v            # inverting output, 50 mV per level
    r = meas.pam4_eye(t, vout, UI, T0, sym, invert=True, skip=4)
    assert r["eye_pct"] == pytest.approx(90.0, abs=1e-6)
    assert r["symbol_errors"] == 0
    assert r["levels"] == pytest.approx([1.6, 1.55, 1.5, 1.45], abs=1e-3)
    wrong = meas.pam4_eye(t, vout, UI, T0, sym, invert=False, skip=4)
    assert wrong["eye_pct"] < -100
    assert wrong["symbol_errors"] > 0


def test_eye_swapped_levels_is_closed():
    sym = symbols()
    amps = [[0, 2, 1, 3][s] for s in sym]
    t, v = pam4_wave(amps)
    r = meas.pam4_eye(t, v, UI, T0, sym, skip=4)
    assert r["eye_pct"] == pytest.approx(-100.0, abs=1e-6)
    assert r["symbol_errors"] == sum(1 for s in sym[4:] if s in (1, 2))


def test_eye_errors():
    sym = symbols()
    t, v = pam4_wave(sym)
    with pytest.raises(ValueError):
        meas.pam4_eye(t, v, UI, T0, sym, skip=len(sym) - 10)
    short = [0, 1, 2] * 20
    t2, v2 = pam4_wave(short)
    with pytest.raises(ValueError):
        meas.pam4_eye(t2, v2, UI, T0, short)       # level 3 never sent


@pytest.mark.parametrize("invert", [False, True])
def test_best_delay_finds_planted_delay(invert):
    sym = symbols()
    t, v = pam4_wave(jittered(sym, {1}))
    if invert:
        v = 1.6 - 0.05 * v
    d = meas.best_delay(t, v, UI, sym, search=(T0 - 3.3 * UI, T0 + 4.1 * UI),
                        invert=invert)
    assert abs(d - T0) < 0.02 * UI


# stability

def two_pole(f, a0=1000.0, p1=1e6, p2=1e9):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_exact(a0=1000.0, p1=1e6, p2=1e9):
    # |T| = 1: x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0, x = f^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    return pm, fc


F = np.logspace(3, 12, 901)


def test_pm_two_pole():
    pm, fc = meas.phase_margin(F, two_pole(F))
    pm_x, fc_x = two_pole_exact()
    assert pm == pytest.approx(pm_x, abs=0.5)
    assert fc == pytest.approx(fc_x, rel=5e-3)
    assert 30 < pm_x < 60                    # the case is not trivial


def test_pm_positive_feedback_is_not_healthy():
    pm, _ = meas.phase_margin(F, -two_pole(F))
    pm_x, _ = two_pole_exact()
    assert pm == pytest.approx(pm_x - 180, abs=0.5)
    assert pm < 0


def test_pm_phase_unwrapped_beyond_180():
    # three equal poles, A0 = 100: crossover after the phase passes -180
    T = 100 / (1 + 1j * F / 1e6) ** 3
    u = math.sqrt(100 ** (2 / 3) - 1)
    pm_x = 180 - 3 * math.degrees(math.atan(u))
    pm, fc = meas.phase_margin(F, T)
    assert pm == pytest.approx(pm_x, abs=0.5)
    assert pm < 0
    assert fc == pytest.approx(u * 1e6, rel=5e-3)


def test_pm_no_crossover_raises():
    with pytest.raises(ValueError):
        meas.phase_margin(F, 0.5 * two_pole(F, a0=1.0))   # |T| < 1 at DC
    with pytest.raises(ValueError):
        meas.phase_margin(F, 10 + 0 * F)                   # never below 1


def integrator(f, k=2 * math.pi * 1e6, pole=None):
    s = 2j * math.pi * f
    t = k / s
    return t if pole is None else t / (1 + s / (2 * math.pi * pole))


def test_pm_integrator_both_signs():
    pm, fc = meas.phase_margin(F, integrator(F))
    assert pm == pytest.approx(90.0, abs=0.1)
    assert fc == pytest.approx(1e6, rel=5e-3)
    pm, fc = meas.phase_margin(F, integrator(F, k=-2 * math.pi * 1e6))
    assert pm == pytest.approx(-90.0, abs=0.1)
    assert fc == pytest.approx(1e6, rel=5e-3)


def test_pm_reversed_integrator_with_pole_is_not_healthy():
    # starts at +89.9 deg, which once read as a 269 deg margin
    pole = 3e5
    fc = math.sqrt(pole ** 2 * (math.sqrt(1 + 4 * (1e6 / pole) ** 2) - 1) / 2)
    lag = math.degrees(math.atan(fc / pole))
    good, fc_good = meas.phase_margin(F, integrator(F, pole=pole))
    bad, fc_bad = meas.phase_margin(F, -integrator(F, pole=pole))
    assert good == pytest.approx(90.0 - lag, abs=0.2)
    assert bad == pytest.approx(-90.0 - lag, abs=0.2)
    assert fc_good == pytest.approx(fc, rel=5e-3)
    assert fc_bad == pytest.approx(fc, rel=5e-3)
    assert 20 < lag < 70
    assert -180 < bad <= 0 < good <= 180


def test_pm_double_integrator_with_zero():
    z = 2e5
    s = 2j * math.pi * F
    T = (2 * math.pi * 1e6) ** 2 * (1 + s / (2 * math.pi * z)) / s ** 2
    pm, fc = meas.phase_margin(F, T)
    assert pm == pytest.approx(math.degrees(math.atan(fc / z)), abs=0.2)
    assert 70 < pm < 90
    pm_rev, _ = meas.phase_margin(F, -T)
    assert pm_rev == pytest.approx(pm - 180, abs=0.2)


def test_pm_no_figure_without_crossover_or_beyond_360():
    with pytest.raises(ValueError):          # crossover above the sweep
        meas.phase_margin(F, integrator(F, k=2 * math.pi * 1e13))
    with pytest.raises(ValueError):          # five poles: 404 deg of lag at crossover
        meas.phase_margin(F, 1e4 / (1 + 1j * F / 1e6) ** 5)
    with pytest.raises(ValueError):
        meas.phase_margin(F, np.where(F > 1e9, np.nan, integrator(F)))


def resonant_loop(ph1, ph3):
    # |T| falls through 1 at 1 MHz, rises through it at 100 MHz and falls again at 1 GHz;
    # the phase runs linearly in log f from ph1 at 1 MHz to ph3 at 1 GHz
    lf = np.log10(F)
    mag = np.interp(lf, [3, 6, 7, 8, 8.5, 9, 12], [1e3, 1.0, 0.5, 1.0, 1.5, 1.0, 1e-3])
    ph = np.interp(lf, [3, 6, 9, 12], [-90.0, ph1, ph3, ph3 - 60.0])
    return mag * np.exp(1j * np.radians(ph))


def test_pm_worst_of_several_crossovers_both_orders():
    pm, fc = meas.phase_margin(F, resonant_loop(-100.0, -150.0))
    assert pm == pytest.approx(30.0, abs=0.5)
    assert fc == pytest.approx(1e9, rel=5e-3)
    pm, fc = meas.phase_margin(F, resonant_loop(-150.0, -100.0))
    assert pm == pytest.approx(30.0, abs=0.5)
    assert fc == pytest.approx(1e6, rel=5e-3)


def test_pm_rising_crossover_counts():
    # the worst phase sits where |T| comes back up through 1 (100 MHz)
    lf = np.log10(F)
    T = resonant_loop(-100.0, -100.0) * np.exp(1j * np.radians(np.interp(lf, [6, 8, 9], [0.0, -60.0, 0.0])))
    pm, fc = meas.phase_margin(F, T)
    assert pm == pytest.approx(20.0, abs=0.5)
    assert fc == pytest.approx(1e8, rel=5e-3)


def test_pm_no_figure_when_the_sweep_ends_above_one():
    lf = np.log10(F)
    mag = np.interp(lf, [3, 6, 9, 12], [1e3, 1.0, 0.5, 2.0])
    with pytest.raises(ValueError):
        meas.phase_margin(F, mag * np.exp(-1j * np.radians(100.0)))


def test_worst_pm_both_orders():
    assert meas.worst_pm([("tt", 62.0), ("ss_cold", 48.5)]) == ("ss_cold", 48.5)
    assert meas.worst_pm([("ss_cold", 48.5), ("tt", 62.0)]) == ("ss_cold", 48.5)
    with pytest.raises(ValueError):
        meas.worst_pm([])
    assert meas.worst([3, -1, 2], key=min) == -1
    assert meas.worst([3, -1, 2]) == 3


def test_middlebrook_hand_values():
    f = np.array([1e6, 1e7, 1e8])
    tv = np.array([3.0, 10.0, 1e12])
    ti = np.array([3.0, 4.0, 5.0])
    T = meas.loop_gain_middlebrook(f, tv, ti)
    # Tv = Ti = 3: (9-1)/8 = 1 = (T-1)/2 ; Tv=10, Ti=4: 39/16 ; Ti -> Tv at Tv>>
    assert T[0] == pytest.approx(1.0)
    assert T[1] == pytest.approx(39 / 16)
    assert T[2] == pytest.approx(5.0, rel=1e-9)
    z = 2 - 1j
    Tz = meas.loop_gain_middlebrook([1.0], [z], [z])
    assert Tz[0] == pytest.approx((z - 1) / 2)


# noise

FN = np.logspace(7, 10.5, 351)       # 100 points/decade; 7 GHz is off-grid


def test_irn_white():
    onoise = np.full(FN.size, 1e-8)                 # 1e-16 V^2/Hz
    assert meas.integrate_psd(FN, onoise ** 2, 0.1e9, 7e9) == pytest.approx(
        1e-16 * (7e9 - 0.1e9), rel=1e-12)
    assert meas.irn_avg(FN, onoise, 1000.0) == pytest.approx(10e-12,
                                                             rel=1e-12)


def noise_plot():
    with open(case("noise_plot.txt")) as fh:
        return fh.read()


def test_noise_by_device_known_plot():
    f, vectors = meas.read_raw(noise_plot())
    assert f == pytest.approx(make_cases.NOISE_F, rel=1e-12)
    total, dev = meas.noise_by_device(f, vectors, 0.1e9, 7e9)
    band = math.sqrt(7e9 - 0.1e9)
    rf = 2e-18 * math.sqrt((7e9 ** 3 - 0.1e9 ** 3) / 3)
    assert set(dev) == {"xdut.x1.xq1", "xdut.x1.xrf", "xpd", "rload"}
    assert dev["xdut.x1.xq1"] == pytest.approx(math.hypot(3.0e-9, 1.2e-9) * band, rel=1e-9)
    assert dev["xpd"] == pytest.approx(2.4e-9 * band, rel=1e-9)
    assert dev["rload"] == pytest.approx(1.0e-9 * band, rel=1e-9)
    assert dev["xdut.x1.xrf"] == pytest.approx(rf, rel=2e-3)
    assert total == pytest.approx(math.sqrt(sum(v * v for v in dev.values())), rel=1e-5)
    names = [name for name, _ in meas.largest(dev, 4)]
    assert names == ["xdut.x1.xrf", "xdut.x1.xq1", "xpd", "rload"]


def test_noise_devices_groups_and_drops_sources():
    names = ["q.xdut.x1.xq1.qnpn13g2", "q.xdut.x1.xq1.qnpn13g2_ic", "r.xdut.x1.xq1.rsub",
             "r.xdut.x1.xq1.rsub_thermal", "rload", "rload_thermal"]
    assert meas.noise_devices(names) == meas.noise_devices(names[::-1]) == {
        "q.xdut.x1.xq1.qnpn13g2": "xdut.x1.xq1", "r.xdut.x1.xq1.rsub": "xdut.x1.xq1", "rload": "rload"}
    with pytest.raises(ValueError):
        meas.noise_devices(["qq.xdut.x1.xq1.qnpn13g2"])


def test_largest_both_orders():
    a = {"q1": 5.7, "rf": 3.5, "pd": 3.4}
    b = dict(reversed(list(a.items())))
    assert meas.largest(a, 2) == meas.largest(b, 2) == [("q1", 5.7), ("rf", 3.5)]
    assert meas.largest({"b": 1.0, "a": 1.0}, 1) == [("a", 1.0)]
    with pytest.raises(ValueError):
        meas.largest(a, 0)


def test_noise_by_device_bad_input():
    good = noise_plot()
    f, vectors = meas.read_raw(good)
    with pytest.raises(ValueError):          # a nan density
        meas.read_raw(good.replace("\t" + good.split("Values:\n")[1].splitlines()[3].strip(), "\tnan", 1))
    with pytest.raises(ValueError):          # truncated
        meas.read_raw(good[:-40])
    with pytest.raises(ValueError):
        meas.read_raw("")
    with pytest.raises(ValueError):          # a device missing: the rest no longer add up
        meas.noise_by_device(f, {k: v for k, v in vectors.items() if "xpd" not in k}, 0.1e9, 7e9)
    with pytest.raises(ValueError):          # no total
        meas.noise_by_device(f, {k: v for k, v in vectors.items() if k != "onoise_spectrum"}, 0.1e9, 7e9)
    with pytest.raises(ValueError):          # totals only
        meas.noise_by_device(f, {k: vectors[k] for k in ("frequency", "onoise_spectrum")}, 0.1e9, 7e9)
    with pytest.raises(ValueError):          # the band is not covered
        meas.noise_by_device(f, vectors, 0.1e9, 8e9)


def test_psd_f_squared():
    k = 1e-36
    f1, f2 = 1.3e8, 7e9
    exact = k * (f2 ** 3 - f1 ** 3) / 3
    assert meas.integrate_psd(FN, k * FN ** 2, f1, f2) == pytest.approx(
        exact, rel=1e-3)
    irn = meas.irn_avg(FN, np.sqrt(k) * FN, 316.0, f1, f2)
    assert irn == pytest.approx(math.sqrt(exact) / (316.0 * math.sqrt(f2 - f1)),
                                rel=1e-3)


def test_noise_errors():
    f = np.logspace(7, math.log10(6e9), 200)
    with pytest.raises(ValueError):
        meas.irn_avg(f, np.full(f.size, 1e-8), 1000.0)     # stops at 6 GHz
    bad = np.full(FN.size, 1e-8)
    bad[100] = -1e-9
    with pytest.raises(ValueError):
        meas.irn_avg(FN, bad, 1000.0)
    bad[100] = np.nan
    with pytest.raises(ValueError):
        meas.irn_avg(FN, bad, 1000.0)


# AC

FA = np.logspace(6, 11, 501)


def lowpass2(f, q, f0=10e9, z0=316.0):
    u = f / f0
    return np.abs(z0 / (1 - u ** 2 + 1j * u / q))


def test_bw_butterworth():
    zr, bw, pk = meas.bw_and_peaking(FA, lowpass2(FA, 1 / math.sqrt(2)))
    assert zr == pytest.approx(316.0, rel=1e-6)
    assert bw == pytest.approx(10e9, rel=5e-3)
    assert pk == 0.0


def test_bw_q1_peaking():
    zr, bw, pk = meas.bw_and_peaking(FA, lowpass2(FA, 1.0))
    assert pk == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.02)
    assert bw == pytest.approx(10e9 * math.sqrt((1 + math.sqrt(5)) / 2),
                               rel=5e-3)


def test_bw_errors():
    z = lowpass2(FA, 0.7)
    with pytest.raises(ValueError):
        meas.bw_and_peaking(FA, z, fref=1e5)                # fref off range
    f = np.logspace(6, 9.5, 100)
    with pytest.raises(ValueError):
        meas.bw_and_peaking(f, lowpass2(f, 0.7))           # no -3 dB point


# time above a level

def test_time_above_ramps_both_ways():
    t = np.array([0.0, 1.0, 3.0])
    # up through 1.5 at t = 0.5, down through it at t = 2.0
    assert meas.time_above(t, [1.0, 2.0, 1.0], 1.5) == pytest.approx(1.5)
    assert meas.time_above(t, [2.0, 1.0, 2.0], 1.5) == pytest.approx(1.5)
    # unequal slopes: above until 0.25, below until 2.0, above to the end
    assert meas.time_above(t, [1.7, 0.9, 2.1], 1.5) == pytest.approx(1.25)


def test_time_above_sine():
    t = np.linspace(0.0, 1e-6, 20001)
    v = 1.5 + 0.5 * np.sin(2 * math.pi * 5e6 * t)
    # above 1.75 for a third of each period (30 to 150 deg)
    assert meas.time_above(t, v, 1.75) == pytest.approx(1e-6 / 3, rel=1e-3)
    assert meas.time_above(t, v, 2.5) == 0.0
    assert meas.time_above(t, v, 0.5) == pytest.approx(1e-6)


def test_time_above_errors():
    with pytest.raises(ValueError):
        meas.time_above([0.0, 1.0], [1.0, float("nan")], 1.5)
    with pytest.raises(ValueError):
        meas.time_above([0.0, 1.0, 0.5], [1.0, 2.0, 3.0], 1.5)
    with pytest.raises(ValueError):
        meas.time_above([0.0, 1.0], [1.0], 1.5)


def test_settle_time_exponential():
    t = np.linspace(0.0, 10e-6, 100001)
    tau = 1e-6
    v = np.where(t < 1e-6, 0.0, 1.0 - np.exp(-(t - 1e-6) / tau))
    # within 1 % of the final 1.0 after tau * ln(100) from the step
    assert meas.settle_time(t, v, 1e-6, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert meas.settle_time(t, v, 1e-6, 1.0, 0.1) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_settle_time_last_exit_counts():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # out of the band from 0.2 to 1.8: the return at 1.8 sets the time
    assert meas.settle_time(t, [0.0, 0.5, 0.0, 0.05, 0.0], 0.0, 0.0, 0.1) == pytest.approx(1.8)
    assert meas.settle_time(t, [0.0, 0.5, 0.0, 0.05, 0.0], 0.5, 0.0, 0.1) == pytest.approx(1.3)
    # a falling and a rising approach give the same time
    assert meas.settle_time(t, [1.0, 1.0, 0.2, 0.0, 0.0], 0.0, 0.0, 0.1) == pytest.approx(2.5)
    assert meas.settle_time(t, [-1.0, -1.0, -0.2, 0.0, 0.0], 0.0, 0.0, 0.1) == pytest.approx(2.5)
    assert meas.settle_time(t, [0.0, 0.0, 0.0, 0.0, 0.0], 1.0, 0.0, 0.1) == 0.0


def test_settle_time_errors():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        meas.settle_time(t, [0.0, 0.0, 1.0], 0.0, 0.0, 0.1)  # outside at the end
    with pytest.raises(ValueError):
        meas.settle_time(t, [0.0, float("nan"), 0.0], 0.0, 0.0, 0.1)
    with pytest.raises(ValueError):
        meas.settle_time(t, [0.0, 0.0, 0.0], 5.0, 0.0, 0.1)
    with pytest.raises(ValueError):
        meas.settle_time(t, [0.0, 0.0, 0.0], 0.0, 0.0, 0.0)


# PRBS and RLM

@pytest.mark.parametrize("order", [7, 13, 15])
def test_prbs_period_and_balance(order):
    n = (1 << order) - 1
    bits = meas.prbs(order, 2 * n)
    assert np.array_equal(bits[:n], bits[n:])
    assert int(bits[:n].sum()) == 1 << (order - 1)
    # no shorter period
    assert not np.array_equal(bits[:n // 3], bits[1:1 + n // 3])


def test_prbs7_matches_prbs():
    assert list(meas.prbs(7, 200, seed=0x7F)) == meas.prbs7(200)


def test_prbs_refuses_unknown_order_and_zero_seed():
    with pytest.raises(ValueError):
        meas.prbs(8, 10)
    with pytest.raises(ValueError):
        meas.prbs(7, 10, seed=0)


def test_rlm_equal_spacing_is_one():
    assert meas.rlm([0.0, 1.0, 2.0, 3.0]) == pytest.approx(1.0)
    assert meas.rlm([0.3, 0.1, -0.1, -0.3]) == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [[0.0, 1.2, 2.05, 3.0], [0.0, 0.95, 1.8, 3.0],
                                    [3.0, 1.8, 0.95, 0.0], [-3.0, -1.8, -0.95, 0.0]])
def test_rlm_takes_the_worst_side(levels):
    # one inner level 0.3 off its place, the other 0.05: RLM = 3 * 0.2 = 0.6 in either order
    assert meas.rlm(levels) == pytest.approx(0.6)


def test_rlm_inner_levels_pushed_out():
    # ES1 = ES2 = 0.4: RLM = 2 - 3 * 0.4 = 0.8
    assert meas.rlm([0.0, 0.9, 2.1, 3.0]) == pytest.approx(0.8)


def test_rlm_refuses_garbled_levels():
    with pytest.raises(ValueError):
        meas.rlm([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        meas.rlm([0.0, 1.0, float("nan"), 3.0])
    with pytest.raises(ValueError):
        meas.rlm([1.0, 0.5, 0.7, 1.0])
