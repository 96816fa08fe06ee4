class MeasurementError(Exception):
    """A figure cannot be measured from the data that the deck wrote."""
