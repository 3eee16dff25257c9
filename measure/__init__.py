from .fcs import DRAWN_RATIO, fcs_current, fcs_fit, fcs_gm
from .figures import HALF_POWER_DB, MeasureError, bandpass_figures, integrate_noise, peak_gain, worst
from .raw import Plot, RawFileError, find_plot, read_raw
from .tone import gain_db, period_amplitudes, tone_figures, wake_time
