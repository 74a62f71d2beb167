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


# noise1 plot: (entry, density in V/rtHz at frequency f); device entries precede their sources
NOISE_F = np.logspace(8, np.log10(7.5e9), NROWS)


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
    total = np.sqrt(sum(v ** 2 for v in devices))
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
