from .fcs import DRAWN_RATIO, fcs_current, fcs_fit, fcs_gm
from .figures import HALF_POWER_DB, MeasureError, bandpass_figures, gain_at_db, integrate_noise, peak_gain, worst
from .headroom import margins, node_voltage, slice_margins
from .noise import ADJOINT_LIMIT, adjoint_error, thermal_current
from .raw import Plot, RawFileError, find_plot, read_raw
from .tone import gain_db, period_amplitudes, tone_figures, wake_time
