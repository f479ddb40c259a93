from wink.errors import MeasureError, SignalError, SpiceDataError

__all__ = ["MeasureError", "SignalError", "SpiceDataError"]
