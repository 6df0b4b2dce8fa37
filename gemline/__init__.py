from .figures import dc_drift, figure_line, gain_db, peak, supply_tone_v, thd_db
from .tonefit import TAU_RANGE, ToneFit, fit_tones
from .waveform import Waveform, WaveformError, read_wrdata

__all__ = [
    "TAU_RANGE",
    "ToneFit",
    "Waveform",
    "WaveformError",
    "dc_drift",
    "figure_line",
    "fit_tones",
    "gain_db",
    "peak",
    "read_wrdata",
    "supply_tone_v",
    "thd_db",
]
