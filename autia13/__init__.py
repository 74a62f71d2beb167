"""autia13: the measurement code of the benches (autia13.meas) and the behavioural model (autia13.model)."""

from .meas import (  # noqa: F401
    read_wrdata, thd_pct, fundamental_amplitude,
    prbs7, gray_pam4, pam4_eye, best_delay,
    phase_margin, loop_gain_middlebrook, worst_pm,
    integrate_psd, irn_avg, noise_devices, noise_by_device, read_raw, largest, bw_and_peaking, worst,
)
