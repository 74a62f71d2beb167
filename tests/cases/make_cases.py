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

and noise_plot.txt, an ngspice ASCII raw file of a noise1 plot run with the summary flag: five
devices whose output noise densities add in power to onoise_spectrum, each with its sources as
ngspice names them, and inoise_spectrum. Four densities are flat and one (xrf) rises with f.

The files must come out byte for byte the same on every machine, since a test compares them
with a fresh run. So every value written here is made only with +, -, *, / and square roots,
which IEEE 754 rounds exactly, or with the decimal module, which works in integers. numpy's
power, log10, sin and cos are not used: on some processors numpy runs them through vector
routines whose last bit differs, and noise_plot.txt prints 16 digits.
"""

import decimal
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NROWS = 101


def logspace(f1, f2, n):
    """n points from f1 to f2 (strings), evenly spaced in log10. Each point is 10**x
    worked out to 40 digits by the decimal module, then rounded once."""
    with decimal.localcontext() as ctx:
        ctx.prec = 40
        a, b = decimal.Decimal(f1).log10(), decimal.Decimal(f2).log10()
        return np.array([float(decimal.Decimal(10) ** (a + (b - a) * k / (n - 1)))
                         for k in range(n)])


# sin and cos of k * 36 degrees, k = 0..9, in closed form: cos 36 = (1 + sqrt 5) / 4,
# cos 72 = (sqrt 5 - 1) / 4, sin 36 = sqrt(10 - 2 sqrt 5) / 4, sin 72 = sqrt(10 + 2 sqrt 5) / 4
_R5 = math.sqrt(5.0)
_C36, _C72 = (1 + _R5) / 4, (_R5 - 1) / 4
_S36, _S72 = math.sqrt(10 - 2 * _R5) / 4, math.sqrt(10 + 2 * _R5) / 4
SIN36 = np.array((0.0, _S36, _S72, _S72, _S36, 0.0, -_S36, -_S72, -_S72, -_S36))
COS36 = np.array((1.0, _C36, _C72, -_C72, -_C36, -1.0, -_C36, -_C72, _C72, _C36))


def tran_data():
    """(t, va, vb): a 1 GHz sine and its RC-filtered copy, 10 ns in steps of 0.1 ns,
    so sample i is at phase i * 36 degrees."""
    i = np.arange(NROWS)
    t = i * 1e-10
    va = 0.5 * SIN36[i % 10]
    vb = 1.2 + 0.25 * COS36[i % 10]
    return t, va, vb


def ac_data():
    """(f, za, zb): two complex responses on a log sweep, 1 MHz..100 GHz:
    za = 316 / (1 + jx), x = f / 7 GHz, and zb = 1 / (1 + jy)^2, y = f / 1 GHz,
    written out in real and imaginary parts."""
    f = logspace("1e6", "1e11", NROWS)
    x, y = f / 7e9, f / 1e9
    da, db = 1 + x * x, (1 + y * y) * (1 + y * y)
    za, zb = np.empty(NROWS, complex), np.empty(NROWS, complex)
    za.real, za.imag = 316.0 / da, -316.0 * x / da
    zb.real, zb.imag = (1 - y * y) / db, -2 * y / db
    return f, za, zb


# noise1 plot: (entry, density in V/rtHz at frequency f); device entries precede their sources
NOISE_F = logspace("1e8", "7.5e9", NROWS)


def noise_entries(f):
    flat = np.ones_like(f)
    rf = 2.0e-9 * f / 1e9
    return [
        ("q.xdut.x1.xq1.qnpn13g2", 3.0e-9 * flat), ("q.xdut.x1.xq1.qnpn13g2_ib", 1.8e-9 * flat),
        ("q.xdut.x1.xq1.qnpn13g2_ic", 2.4e-9 * flat),
        ("r.xdut.x1.xq1.rsub", 1.2e-9 * flat), ("r.xdut.x1.xq1.rsub_thermal", 1.2e-9 * flat),
        ("n.xdut.x1.xrf.nr1", rf), ("n.xdut.x1.xrf.nr1_body thermal noise", rf),
        ("r.xpd.rs", 2.4e-9 * flat), ("r.xpd.rs_thermal", 2.4e-9 * flat),
        ("rload", 1.0e-9 * flat), ("rload_thermal", 1.0e-9 * flat),
    ]


def noise_raw():
    f = NOISE_F
    entries = noise_entries(f)
    devices = [v for n, v in entries if n in ("q.xdut.x1.xq1.qnpn13g2", "r.xdut.x1.xq1.rsub",
                                                "n.xdut.x1.xrf.nr1", "r.xpd.rs", "rload")]
    total = np.sqrt(sum(v * v for v in devices))
    vectors = [("frequency", f), ("inoise_spectrum", total / 500.0), ("onoise_spectrum", total)]
    vectors += [("onoise_" + n, v) for n, v in entries]
    lines = ["Title: noise case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(vectors)}", f"No. Points: {f.size}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'frequency' if k == 0 else 'voltage-density'}" for k, (n, _) in enumerate(vectors)]
    lines.append("Values:")
    for i in range(f.size):
        lines.append(f" {i}\t{f[i]:.15e}")
        lines += [f"\t{v[i]:.15e}" for _, v in vectors[1:]]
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
    write(outdir, "noise_plot.txt", noise_raw())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
