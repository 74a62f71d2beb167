"""noise post step: average input-referred noise from 0.1 to 7 GHz."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from autia13 import meas  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
zt = meas.read_wrdata(os.path.join(d, "noise_zt.txt"))
on = meas.read_wrdata(os.path.join(d, "noise_on.txt"))
f = zt[:, 0]
if not f[0] <= 1e8 <= f[-1]:
    raise SystemExit("noise: the .ac sweep does not cover 100 MHz")
z100 = float(np.exp(np.interp(np.log(1e8), np.log(f), np.log(zt[:, 1]))))
# sqrt of the integrated output noise over Zt(100 MHz) and sqrt(6.9 GHz)
irn = meas.irn_avg(on[:, 0], on[:, 1], z100, 0.1e9, 7e9)
print(f"noise: Zt(100 MHz) = {z100:.1f} ohm")

# the five largest devices, input-referred the same way
with open(os.path.join(d, "noise_dev.raw")) as fh:
    fd, vectors = meas.read_raw(fh.read())
total, devices = meas.noise_by_device(fd, vectors, 0.1e9, 7e9)
scale = 1e12 / (z100 * np.sqrt(7e9 - 0.1e9))
print(f"noise: by device, {total * scale:.2f} pA/rtHz in all")
for k, (name, v) in enumerate(meas.largest(devices, 5), 1):
    print(f"noise: {k}. {name} {v * scale:.2f} pA/rtHz ({100 * (v / total) ** 2:.0f} % of the power)")
print(f"irn_pa_rthz = {irn * 1e12:.4f}")
