class MeasureError(ValueError):
    """A measurement could not be made from the given data."""


class SpiceDataError(MeasureError):
    """A simulator output file is missing, empty or malformed."""


class SignalError(MeasureError):
    """A waveform or its arguments cannot give a meaningful figure."""
