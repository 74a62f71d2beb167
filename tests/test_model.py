"""Tests of autia13.model on blocks with known answers."""

import dataclasses
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from autia13 import meas, model  # noqa: E402

KT4 = 4 * model.K_B * 300.15


def bench():
    """benches/model.py, which fits the model's parameters, as a module of its own name."""
    import importlib.util
    if os.path.join(ROOT, "benches") not in sys.path:
        sys.path.insert(0, os.path.join(ROOT, "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def params(**kw):
    """A plain stage: an ideal wideband amplifier of gain 100, Rf 1 kohm, no parasitics, unit
    post-amplifier, linear static transfers."""
    base = dict(
        temp_c=27.0, a0=100.0, amp_poles=[], amp_zeros=[], h3=1.0, follower_poles=[], zo3=0.0,
        rb=1e-3, g_pi=1e-12, c_pi=1e-21, g_sh=0.0, c_sh=0.0, c_sn=0.0, r_sn=0.0,
        rf=1000.0, fb_zeros=[], fb_poles=[], r_gc_ceiling=1000.0,
        gp=1.0, pair_poles=[], pair_zeros=[], go=1.0, out_poles=[], out_zeros=[],
        ic1=1e-3, ib1=1e-5, gm1=0.04, gpi1=0.0, cbe1=0.0, rn1=0.0, re1=0.0,
        noise_f=[1e6, 1e12], load_noise=[1e-30, 1e-30], sink_noise=[1e-30, 1e-30], node_noise=[1e-30, 1e-30],
        pair_noise_f=[1e6, 1e12], pair_noise=[1e-15, 1e-15],
        stage_lin=[-10.0, 10.0], stage_full=[-10.0, 10.0],
        pair_k=1e4, pair_vr=1e4 - 0.05, pair_vt=0.025, pair_sat=1e4, pair_sharp=1e3, pair_slope=0.0,
        out_gain=1.0, out_lim=100.0, out_sharp=8.0, det_thr=0.05)
    base.update(kw)
    return model.Params(**base)


# small signal
def test_rational_single_pole_3db():
    f = np.array([1e6, 2e9, 1e12])
    h = model.rational(f, 2.0, [], [2e9])
    assert abs(h[0]) == pytest.approx(2.0, rel=1e-6)
    assert abs(h[1]) == pytest.approx(2.0 / math.sqrt(2), rel=1e-9)
    assert np.angle(h[1], deg=True) == pytest.approx(-45.0, abs=1e-9)


def test_fit_rational_recovers_poles_and_zero():
    f = np.geomspace(1e8, 3e10, 120)
    h = model.rational(f, -9.0, [20e9], [5e9, 12e9])
    k, z, p = model.fit_rational(f, h, 1, 2)
    assert k == pytest.approx(-9.0, rel=1e-4)
    assert z[0] == pytest.approx(20e9, rel=1e-3)
    assert p == pytest.approx([5e9, 12e9], rel=1e-3)


def test_fit_rational_refuses_garbage():
    f = np.geomspace(1e8, 1e10, 20)
    with pytest.raises(ValueError):
        model.fit_rational(f, np.full(20, np.nan), 0, 1)
    with pytest.raises(ValueError):
        model.fit_rational(f[:3], np.ones(3), 1, 2)


def test_series_inductor_two_port():
    f = np.array([1e9, 10e9])
    net = model.front_end(f)
    s = 2j * np.pi * f
    # ABCD of shunt Cj, series Rs, series L + R: B = Rs + sL + R, C = s Cj
    assert net.a[:, 0, 1] == pytest.approx(model.RS + s * model.LPEAK + model.RLPEAK)
    assert net.a[:, 1, 0] == pytest.approx(s * model.CJ)
    # into a short the current divides between Cj and the series branch
    i = model.current_gain(net, 0.0)
    zs = model.RS + s * model.LPEAK + model.RLPEAK
    assert i == pytest.approx((1 / zs) / (1 / zs + s * model.CJ))


def test_front_end_refuses_bad_frequencies():
    with pytest.raises(ValueError):
        model.front_end([0.0, 1e9])
    with pytest.raises(ValueError):
        model.front_end([])


def test_shunt_feedback_pole():
    """A0 = 100, Rf = 1 kohm, Cin = 1 pF, no front end: Zt = Rf A0/(1+A0) / (1 + s Rf Cin/(1+A0))."""
    p = params(c_pi=1e-12, rb=1e-6, g_pi=1e-15)
    f = np.geomspace(1e6, 1e11, 2000)
    z_in, z_col = model.stage(f, p)
    fc = (1 + 100) / (2 * math.pi * 1e3 * 1e-12)
    assert abs(z_col[0]) == pytest.approx(1e3 * 100 / 101, rel=1e-4)
    _, bw, _ = meas.bw_and_peaking(f, np.abs(z_col), fref=1e6)
    assert bw == pytest.approx(fc, rel=0.01)


def test_gain_control_resistance_in_parallel():
    p = params()
    assert model.r_feedback(p, 1000.0) == pytest.approx(500.0)
    assert model.r_feedback(p) == pytest.approx(1000.0)
    f = np.array([1e6])
    _, z_full = model.stage(f, p)
    _, z_half = model.stage(f, p, 1000.0)
    assert abs(z_half[0] / z_full[0]) == pytest.approx(0.5, rel=1e-3)


def test_input_shunt_snubber_branch():
    """At w R_sn C_sn = 1 the series branch is (1 + j) / (2 R_sn)."""
    p = params(g_sh=1e-3, c_sh=10e-15, c_sn=70e-15, r_sn=80.0)
    f0 = 1 / (2 * math.pi * 80.0 * 70e-15)
    y = model.input_shunt(np.array([f0, 1e13]), p)
    assert y[0].real == pytest.approx(1e-3 + 1 / 160.0, rel=1e-9)
    assert y[0].imag == pytest.approx(2 * math.pi * f0 * 10e-15 + 1 / 160.0, rel=1e-9)
    assert y[1].real == pytest.approx(1e-3 + 1 / 80.0, rel=1e-3)


def test_fit_shunt_recovers_the_snubber():
    f = np.geomspace(1e8, 3e10, 121)
    p = params(g_sh=7e-5, c_sh=10e-15, c_sn=75e-15, r_sn=90.0)
    g, c, cs, r = bench().fit_shunt(f, model.input_shunt(f, p))
    assert [g, c, cs, r] == pytest.approx([7e-5, 10e-15, 75e-15, 90.0], rel=1e-3, abs=0)


# noise
def test_feedback_resistor_4kt_over_r():
    p = params(ib1=0.0, ic1=1e-30, rb=1e-9)
    f = np.array([1e6, 1e7])
    src = model.noise_sources(f, p)
    zt = np.abs(model.transimpedance(f, p)[0])
    i_rf = np.sqrt(src["feedback"]) / zt
    assert i_rf == pytest.approx(math.sqrt(KT4 / 1000.0), rel=0.02, abs=0)


def test_base_shot_noise_2qi():
    p = params(ib1=4e-6)
    f = np.array([1e6])
    src = model.noise_sources(f, p)
    zt = np.abs(model.transimpedance(f, p)[0])
    expect = math.sqrt(2 * model.Q_E * 4e-6)
    assert np.sqrt(src["q1_base_shot"]) / zt == pytest.approx(expect, rel=0.02, abs=0)


def test_collector_shot_noise_referred_through_gm():
    """At low frequency a base-series voltage e needs i = e / Rf at the input (A0 >> 1)."""
    p = params(a0=1e5, ic1=2e-3, gm1=0.08)
    f = np.array([1e5])
    src = model.noise_sources(f, p)
    zt = np.abs(model.transimpedance(f, p)[0])
    e = math.sqrt(2 * model.Q_E * 2e-3) / 0.08
    assert np.sqrt(src["q1_collector_shot"]) / zt == pytest.approx(e / 1000.0, rel=0.02, abs=0)


def input_referred(p, name, f=1e5):
    f = np.array([f])
    return float((np.sqrt(model.noise_sources(f, p)[name]) / np.abs(model.transimpedance(f, p)[0]))[0])


def test_feedback_noise_through_the_follower_output():
    """With zo3 in series, Zt is Rf + zo3, and Rf's noise voltage over it is the input current."""
    p = params(a0=1e5, zo3=1000.0)
    assert input_referred(p, "feedback") == pytest.approx(math.sqrt(KT4 * 1000.0) / 2000.0, rel=1e-3, abs=0)


def test_base_resistances_are_a_base_voltage():
    """A voltage in series with the base needs e / Rf at the input, whatever Q1's input admittance."""
    p = params(rn1=50.0, re1=12.5, g_pi=1e-3)
    expect = math.sqrt(KT4 * 50.0) / 1000.0
    assert input_referred(p, "q1_resistances") == pytest.approx(expect, rel=1e-3, abs=0)
    assert input_referred(p, "re1") == pytest.approx(math.sqrt(KT4 * 12.5) / 1000.0, rel=1e-3, abs=0)


def test_collector_load_draws_no_base_current():
    """A collector-side noise e at the base needs e (1/Rf + Y_q1): twice e/Rf when Y_q1 = 1/Rf."""
    p = params(g_pi=1e-3, load_noise=[2e-9, 2e-9])
    assert input_referred(p, "collector_load") == pytest.approx(2 * 2e-9 / 1000.0, rel=1e-3, abs=0)


def test_collector_shot_noise_with_its_base_current():
    """i/gm at the base and i gpi/gm into the node add: i (1/(gm Rf) + 1/beta), beta = 100."""
    p = params(a0=1e5, ic1=2e-3, gm1=0.08, gpi1=0.08 / 100)
    i = math.sqrt(2 * model.Q_E * 2e-3)
    expect = i * (1 / 80.0 + 1 / 100.0)
    assert input_referred(p, "q1_collector_shot") == pytest.approx(expect, rel=1e-3, abs=0)


def test_base_shot_noise_behind_rb():
    """The base current flows in behind rb, so it also drives i rb at the base: i (1 + rb/Rf)."""
    p = params(ib1=4e-6, rb=1000.0)
    i = math.sqrt(2 * model.Q_E * 4e-6)
    assert input_referred(p, "q1_base_shot") == pytest.approx(2 * i, rel=1e-3, abs=0)


def test_node_currents_and_their_density():
    p = params(noise_f=[1e4, 1e6], sink_noise=[3e-12, 3e-14], node_noise=[4e-12, 4e-12])
    assert input_referred(p, "offset_loop", 1e4) == pytest.approx(3e-12, rel=1e-3, abs=0)
    assert input_referred(p, "offset_loop", 1e5) == pytest.approx(3e-13, rel=1e-3, abs=0)
    assert input_referred(p, "input_node") == pytest.approx(4e-12, rel=1e-3, abs=0)
    held = model.density(np.array([1.0, 1e9]), [1e4, 1e6], [3e-12, 3e-14])
    assert held == pytest.approx([3e-12, 3e-14], rel=1e-9, abs=0)


def test_average_noise_as_the_noise_bench_takes_it():
    """White 5 pA/rtHz into the input node with the rest silent; over a band where Zt is flat."""
    p = params(sink_noise=[5e-12, 5e-12])
    by_source = model.noise_by_source(p, 1e5, 2e5, fref=1e5)
    assert by_source["offset_loop"] == pytest.approx(5e-12, rel=1e-3, abs=0)
    assert model.input_noise_avg(p, 1e5, 2e5, fref=1e5) == pytest.approx(
        math.sqrt(sum(v ** 2 for v in by_source.values())), rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        model.noise_by_source(p, 2e5, 1e5)


def test_average_noise_is_referred_to_zt_at_fref():
    """One pole at fc = 101 / (2 pi Rf Cin): the output noise of a white current falls with it,
    while the figure is taken over |Zt(fref)| = Zt0 / |1 + j fref/fc|."""
    p = params(c_pi=1e-9, rb=1e-6, g_pi=1e-15, sink_noise=[5e-12, 5e-12])
    fc = 101 / (2 * math.pi * 1e3 * 1e-9)
    f1, f2, fref = 1e6, 1e8, 3e7
    power = fc * (math.atan(f2 / fc) - math.atan(f1 / fc)) / (f2 - f1)
    expect = 5e-12 * math.sqrt(power) * abs(1 + 1j * fref / fc)
    figure = model.noise_by_source(p, f1, f2, fref=fref)["offset_loop"]
    assert figure == pytest.approx(expect, rel=0.01, abs=0)


def test_photodiode_resistance_noise_grows_with_frequency():
    p = params()
    f = np.array([1e8, 1e9])
    src = model.noise_sources(f, p)
    zt = np.abs(model.transimpedance(f, p)[0])
    i = np.sqrt(src["photodiode_rs"]) / zt
    expect = math.sqrt(KT4 * (model.RS + model.RLPEAK)) * 2 * math.pi * f * model.CJ
    assert i == pytest.approx(expect, rel=1e-6, abs=0)


def test_input_noise_rms_of_white_density():
    p = params(ib1=0.0, ic1=1e-30, rb=1e-9, pair_noise=[1e-30, 1e-30])
    rms = model.input_noise_rms(p, 1e6, 2e6)
    # 4kT/R over 1 MHz, with the photodiode's share negligible at these frequencies
    assert rms == pytest.approx(math.sqrt(KT4 / 1000.0 * 1e6), rel=0.02)


# compression
def test_tanh_pair_third_harmonic():
    """An undegenerated pair: out = K tanh(vd / 2Vt); a sine of amplitude a gives
    HD3 close to (a/2Vt)^2 / 12 for small a."""
    vt = 0.025
    p = params(pair_k=1.0, pair_vr=0.0, pair_vt=vt)
    t = np.arange(4 * 256) / (1e9 * 256)
    a = 0.01
    v = model.pair_static(a * np.sin(2 * np.pi * 1e9 * t), p)
    expect = np.tanh(a * np.sin(2 * np.pi * 1e9 * t) / (2 * vt))
    assert v == pytest.approx(expect, abs=1e-9)
    thd = meas.thd_pct(t, v, 1e9, 3)
    assert thd == pytest.approx(100 * (a / (2 * vt)) ** 2 / 12, rel=0.05)


def test_degeneration_lowers_distortion():
    t = np.arange(4 * 256) / (1e9 * 256)
    x = 0.05 * np.sin(2 * np.pi * 1e9 * t)
    plain = meas.thd_pct(t, model.pair_static(x, params(pair_k=1.0, pair_vr=0.0)), 1e9, 3)
    degen = meas.thd_pct(t, model.pair_static(x, params(pair_k=1.0, pair_vr=0.5)), 1e9, 3)
    assert degen < plain / 10


def test_pair_saturation_clamps_one_side():
    p = params(pair_k=1.0, pair_vr=0.5, pair_sat=0.3)
    assert model.pair_static(np.array([2.0]), p)[0] == pytest.approx(0.3)
    assert model.pair_static(np.array([-2.0]), p)[0] < -0.9


def test_pair_knee_of_qa_saturation():
    """A linear pair (out = vd): at out = pair_sat the knee gives 2^(-1/n) of it, past it the
    slope is pair_slope, and the negative side and small signals are untouched."""
    p = params(pair_k=1.0, pair_vr=1.0, pair_vt=1e-9, pair_sat=0.3, pair_sharp=4.0, pair_slope=0.0)
    assert model.pair_static(np.array([0.3]), p)[0] == pytest.approx(0.3 * 2 ** -0.25, rel=1e-6)
    assert model.pair_static(np.array([-0.3, 0.003]), p) == pytest.approx([-0.3, 0.003], rel=1e-6)
    p.pair_slope, p.pair_sharp = 0.4, 8.0
    assert model.pair_static(np.array([0.3]), p)[0] == pytest.approx(0.12 + 0.18 * 2 ** -0.125, rel=1e-6)
    y = model.pair_static(np.array([0.8, 0.9]), p)
    assert (y[1] - y[0]) / 0.1 == pytest.approx(0.4, rel=0.01)


def test_fit_post_recovers_the_knee():
    vt = 0.0259
    p = params(pair_k=0.65, pair_vr=0.31, pair_vt=vt, pair_sat=0.36, pair_sharp=12.0, pair_slope=0.45,
               out_gain=0.78, out_lim=0.37, out_sharp=7.0)
    vd = np.linspace(-1.0, 0.5, 301)
    opn = model.pair_static(vd, p)
    pf = np.column_stack((vd, vd, opn, model.followers_static(opn, p)))
    pair_p, out_p = bench().fit_post(pf, vt, 0.65 / 2)
    assert pair_p["pair_vr"] == pytest.approx(0.31, rel=0.02)
    assert pair_p["pair_sat"] == pytest.approx(0.36, rel=0.02)
    assert pair_p["pair_slope"] == pytest.approx(0.45, rel=0.02)
    assert pair_p["pair_sharp"] == pytest.approx(12.0, rel=0.1)
    assert out_p["out_lim"] == pytest.approx(0.37, rel=0.02)


def test_followers_limit():
    p = params(out_gain=0.8, out_lim=0.36, out_sharp=8.0)
    assert model.followers_static(0.01, p) == pytest.approx(0.008, rel=1e-6)
    assert abs(model.followers_static(10.0, p)) == pytest.approx(0.36, rel=1e-3)


def test_detector_balance_of_sine():
    """A sine of peak a (differential 2a) balances when I0(a/Vt) = exp(thr/Vt)/2."""
    p = params(det_thr=0.076)
    vt = p.vt
    a = brent(lambda a: math.log(np.i0(a / vt)) - (p.det_thr / vt - math.log(2)), 1e-3, 1.0)
    th = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    assert model.detector_balance(2 * a * np.sin(th), p) == pytest.approx(0.0, abs=1e-6)
    assert model.detector_balance(2.2 * a * np.sin(th), p) > 0
    assert model.detector_balance(1.8 * a * np.sin(th), p) < 0


def brent(fn, lo, hi):
    from scipy.optimize import brentq
    return brentq(fn, lo, hi)


def test_agc_holds_the_output():
    """Large sine: the equilibrium resistance brings the output to the detector's balance."""
    p = params(r_gc_ceiling=10.0, det_thr=0.076)
    t, i = model.sine(2e-3, 1e9)
    r = model.agc_equilibrium(i, t[1] - t[0], p)
    assert 10.0 < r < math.inf
    v = model.waveform(i, t[1] - t[0], p, r)
    assert model.detector_balance(v, p) == pytest.approx(0.0, abs=1e-3)
    t, i = model.sine(1e-6, 1e9)
    assert model.agc_equilibrium(i, t[1] - t[0], p) == math.inf


# records and parameters
def test_pam4_current_levels_and_edges():
    i, dt = model.pam4_current([0, 3, 3, 1], 300e-6, 80e-12, 16, 40e-12)
    assert dt == pytest.approx(5e-12)
    assert i[16 + 15] == pytest.approx(300e-6)
    assert i[16 + 4] == pytest.approx(150e-6)     # halfway up the 40 ps edge
    assert i[48 + 15] == pytest.approx(100e-6)
    with pytest.raises(ValueError):
        model.pam4_current([0, 4, 1, 2], 1e-4, 80e-12, 16, 20e-12)


def test_linear_record_has_unit_rlm():
    p = params(a0=1e4)
    syms = meas.gray_pam4(meas.prbs(7, 2 * 127))
    t, v, r = model.pam4_record(syms, 100e-6, p, r_gc=math.inf)
    t0 = meas.best_delay(t, v, 80e-12, syms, (0.0, 3 * 80e-12), invert=True, skip=4)
    eye = meas.pam4_eye(t, v, 80e-12, t0, syms, invert=True, skip=4)
    assert meas.rlm(eye["levels"]) == pytest.approx(1.0, abs=2e-3)
    assert eye["symbol_errors"] == 0


def test_params_round_trip_and_garbled(tmp_path):
    p = params()
    path = tmp_path / "p.json"
    p.save(path)
    assert model.Params.load(path) == p
    d = json.loads(path.read_text())
    d["rf"] = float("nan")
    path.write_text(json.dumps(d))
    with pytest.raises(ValueError):
        model.Params.load(path)
    d = dataclasses.asdict(p)
    del d["gp"]
    path.write_text(json.dumps(d))
    with pytest.raises(ValueError):
        model.Params.load(path)
    with pytest.raises(FileNotFoundError):
        model.Params.load(tmp_path / "missing.json")


@pytest.mark.parametrize("field, value", [
    ("load_noise", [1e-9, 0.0]), ("sink_noise", [1e-12]), ("noise_f", [1e12, 1e6]),
    ("c_sn", -1e-15), ("pair_slope", 1.5), ("pair_sharp", 0.0), ("rn1", -1.0)])
def test_params_refuse_bad_noise_and_knee(tmp_path, field, value):
    d = dataclasses.asdict(params())
    d[field] = value
    path = tmp_path / "p.json"
    path.write_text(json.dumps(d))
    with pytest.raises(ValueError):
        model.Params.load(path)


def test_raw_reader_refuses_a_truncated_file(tmp_path):
    text = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            "No. Variables: 3\nNo. Points: 2\n"
            "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
            "\t2\tonoise_r.xdut.x1.rsub\tvoltage-density\nValues:\n"
            " 0\t1e8\n\t2e-9\n\t2e-9\n 1\t1e9\n\t3e-9\n\t3e-9\n")
    path = tmp_path / "n.raw"
    path.write_text(text)
    b = bench()
    f, vectors = b.read_raw(path)
    assert f == pytest.approx([1e8, 1e9])
    assert b.by_device(vectors)["xdut.x1"] == pytest.approx([2e-9, 3e-9], rel=1e-9, abs=0)
    path.write_text(text[:-6])
    with pytest.raises(SystemExit):
        b.read_raw(path)
    path.write_text(text.replace("\t2e-9\n 1", "\tnan\n 1"))
    with pytest.raises(SystemExit):
        b.read_raw(path)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(SystemExit):
        b.by_device(vectors)


def test_tia_resistors_found_by_their_nets(monkeypatch):
    """The extracted tia numbers its devices, so Re1 and Rf's halves are found by their nets."""
    text = (".subckt tia in col fb c3 vagc vcas ibn vtrk vcc gnd\n"
            "X3 e1 gnd gnd rppd l=0.5u w=20u\nX19 mid in gnd rppd l=2.08u w=2u\n"
            "C5 mid in 1f\nX21 mid fb gnd rppd l=2.08u w=2u\nXQ1 cn in e1 gnd npn13g2 nx=4\n.ends\n")
    b = bench()
    monkeypatch.setattr(b.lib, "netlist_text", lambda: text)
    assert b.tia_resistors(("e1", "gnd")) == ["xdut.xcore.xtia.x3"]
    assert b.tia_resistors(("fb", "mid"), ("mid", "in")) == ["xdut.xcore.xtia.x21", "xdut.xcore.xtia.x19"]
    monkeypatch.setattr(b.lib, "netlist_text", lambda: text.replace("X21 mid fb", "X21 mid in"))
    with pytest.raises(SystemExit):
        b.tia_resistors(("mid", "in"))
