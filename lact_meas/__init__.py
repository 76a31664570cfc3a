# ----------------------------------------------------------------------------
# __init__.py   LACT measurement package
# ----------------------------------------------------------------------------
from .errors import MeasurementError
from .wrdata import read_wrdata, read_real, read_complex
from .response import (cutoff_hz, dc_gain_db, gain_db_at, phase_margin_deg,
                       integrated_noise_rms)
from .waveform import thd_dbc, harmonic_dbc, settling_time
from .noise import noise_totals, noise_by_block
from .compare import worst, worst_entry, fc_err_pct
from .ramp import ramp_codes, ramp_error_pct, ramp_intervals
from .fit import (rational_fit, simplest_fit, output_stage, rational_response, conductance_capacitance, bit_weights,
                  dac_current)

__all__ = [
    "MeasurementError",
    "read_wrdata", "read_real", "read_complex",
    "cutoff_hz", "dc_gain_db", "gain_db_at", "phase_margin_deg",
    "integrated_noise_rms",
    "thd_dbc", "harmonic_dbc", "settling_time",
    "noise_totals", "noise_by_block",
    "worst", "worst_entry", "fc_err_pct",
    "ramp_codes", "ramp_error_pct", "ramp_intervals",
    "rational_fit", "simplest_fit", "output_stage", "rational_response", "conductance_capacitance", "bit_weights", "dac_current",
]
