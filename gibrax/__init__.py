"""Edge, period, lock and power measurements on ngspice waveforms."""

from gibrax.waveform import MeasurementError

__all__ = ["MeasurementError"]
