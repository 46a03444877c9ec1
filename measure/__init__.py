"""yamber-phase measurements."""

from .errors import MeasureError
from .edges import read_wrdata, trace, crossings, rising_edges, edge_times, frequency, frequency_range, window_average
from .phase import count_difference, demodulated_phase, readout_delays, Delays
from .etf import law_phase, law_slope, ideal_reading, LOGIC_HOLD_DEG
from .trim import search, TrimResult
