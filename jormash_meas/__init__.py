# -------------------------------------------------------------------------
# __init__.py: measurement code behind the benches' figures
# -------------------------------------------------------------------------
# Every function raises MeasurementError on an input it cannot read or judge, so that the
# bench prints no figure and the sign-off reads a failed run.


class MeasurementError(ValueError):
    """An input that is missing, garbled, too short or not finite."""
