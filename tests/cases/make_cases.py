"""Write the read_wrdata test cases into this folder (tests/cases/).

Run:  python3 tests/cases/make_cases.py [OUTDIR]

It writes these files, in the text layout of ngspice `wrdata`
(numdgt=8: each value as "% .8e" followed by one space):

  tran_multi.txt    time v(a) time v(b)          (default: scale repeated)
  tran_single.txt   time v(a) v(b)               (set wr_singlescale)
  tran_names.txt    as tran_multi, with a name line (set wr_vecnames)
  ac_complex.txt    freq re im freq re im        (two complex AC vectors)
  bad_nonnumeric.txt, bad_ragged.txt, bad_nan.txt, bad_inf.txt,
  bad_scale.txt (second scale column differs), empty.txt

and noise_summary.txt, in the layout of ngspice's `print all` of a noise2 plot: five devices
whose integrated output noise adds in quadrature to onoise_total, each with its sources, a
duplicated source name and an inoise line, as ngspice prints them.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NROWS = 101


def tran_data():
    """(t, va, vb): a 1 GHz sine and its RC-filtered copy, 10 ns."""
    t = np.linspace(0.0, 10e-9, NROWS)
    va = 0.5 * np.sin(2 * np.pi * 1e9 * t)
    vb = 1.2 + 0.25 * np.cos(2 * np.pi * 1e9 * t)
    return t, va, vb


def ac_data():
    """(f, za, zb): two complex responses on a log sweep, 1 MHz..100 GHz."""
    f = np.logspace(6, 11, NROWS)
    za = 316.0 / (1 + 1j * f / 7e9)
    zb = 1.0 / (1 + 1j * f / 1e9) ** 2
    return f, za, zb


# (name, V rms) of the noise summary; device lines precede their sources
NOISE = [
    ("q.xdut.x1.xq1.qnpn13g2", 3.0e-4), ("q.xdut.x1.xq1.qnpn13g2_ib", 1.8e-4),
    ("q.xdut.x1.xq1.qnpn13g2_ic", 2.4e-4),
    ("r.xdut.x1.xq1.rsub", 1.2e-4), ("r.xdut.x1.xq1.rsub_thermal", 1.2e-4),
    ("n.xdut.x1.xrf.nr1", 2.0e-4), ("n.xdut.x1.xrf.nr1_body thermal noise", 1.6e-4),
    ("n.xdut.x1.xrf.nr1_end 1 resistance thermal noise", 0.848528e-4),
    ("n.xdut.x1.xrf.nr1_end 2 resistance thermal noise", 0.848528e-4),
    ("n.xdut.x2.xmn1.nsg13_hv_nmos", 0.5e-4), ("n.xdut.x2.xmn1.nsg13_hv_nmos_flicker", 0.0),
    ("n.xdut.x2.xmn1.nsg13_hv_nmos_flicker", 1.0e-6), ("n.xdut.x2.xmn1.nsg13_hv_nmos_idid", 0.5e-4),
    ("r.xpd.rs", 2.4e-4), ("r.xpd.rs_thermal", 2.4e-4),
    ("rload", 1.0e-4), ("rload_thermal", 1.0e-4),
]
NOISE_TOTAL = 4.631414e-4


def noise_text():
    lines = ["inoise_total = 1.0000000000e-06", f"onoise_total = {NOISE_TOTAL:.10e}"]
    lines += [f"inoise_total_{n} = {v * 2e-3:.10e}" for n, v in NOISE[:3]]
    lines += [f"onoise_total_{n} = {v:.10e}" for n, v in NOISE]
    return "\n".join(lines) + "\n"


def fmt(row):
    return "".join(f"{x: .8e} " for x in row) + "\n"


def header(names):
    return "".join(f" {n:<15}" for n in names) + "\n"


def write(outdir, name, text):
    with open(os.path.join(outdir, name), "w", encoding="ascii") as fh:
        fh.write(text)


def main(outdir=HERE):
    os.makedirs(outdir, exist_ok=True)
    t, va, vb = tran_data()
    multi = [fmt((t[i], va[i], t[i], vb[i])) for i in range(NROWS)]
    single = [fmt((t[i], va[i], vb[i])) for i in range(NROWS)]
    write(outdir, "tran_multi.txt", "".join(multi))
    write(outdir, "tran_single.txt", "".join(single))
    write(outdir, "tran_names.txt",
          header(("time", "v(a)", "time", "v(b)")) + "".join(multi))

    f, za, zb = ac_data()
    write(outdir, "ac_complex.txt", "".join(
        fmt((f[i], za[i].real, za[i].imag, f[i], zb[i].real, zb[i].imag))
        for i in range(NROWS)))

    bad = list(multi[:10])
    bad[5] = bad[5].replace(f"{va[5]: .8e}", " 1.2e-03V", 1)
    write(outdir, "bad_nonnumeric.txt", "".join(bad))
    bad = list(multi[:10])
    bad[6] = fmt((t[6], va[6], t[6]))
    write(outdir, "bad_ragged.txt", "".join(bad))
    bad = list(multi[:10])
    bad[3] = fmt((t[3], float("nan"), t[3], vb[3]))
    write(outdir, "bad_nan.txt", "".join(bad))
    bad = list(multi[:10])
    bad[4] = fmt((t[4], va[4], t[4], float("inf")))
    write(outdir, "bad_inf.txt", "".join(bad))
    bad = list(multi[:10])
    bad[7] = fmt((t[7], va[7], t[7] + 1e-12, vb[7]))
    write(outdir, "bad_scale.txt", "".join(bad))
    write(outdir, "empty.txt", "")
    write(outdir, "noise_summary.txt", noise_text())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
