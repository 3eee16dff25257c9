from .fcs import DRAWN_RATIO, QUAD_UNIT, fcs_current, fcs_fit, fcs_gm, floating_capacitance, quad_currents, ratio_errors
from .figures import HALF_POWER_DB, MeasureError, bandpass_figures, gain_at_db, integrate_noise, peak_gain, worst
from .headroom import margins, node_voltage, slice_margins
from .noise import ADJOINT_LIMIT, adjoint_error, thermal_current
from .raw import Plot, RawFileError, find_plot, read_raw
from .tone import gain_db, period_amplitudes, tone_figures, wake_time
