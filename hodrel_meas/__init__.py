from .errors import MeasurementError
from .waveform import CHOP_PERIOD, FCH

__all__ = ["CHOP_PERIOD", "FCH", "MeasurementError"]
