"""autia13: measurement code for the TIA benches (see autia13.meas)."""

from .meas import (  # noqa: F401
    read_wrdata, thd_pct, fundamental_amplitude,
    prbs7, gray_pam4, pam4_eye, best_delay,
    phase_margin, loop_gain_middlebrook, worst_pm,
    integrate_psd, irn_avg, bw_and_peaking, worst,
)
