"""jormash measurement code: the figures that the benches print, computed from what ngspice wrote.

Each function raises MeasurementError on an input it cannot read or judge; a bench that
calls it then prints nothing for that figure, which the sign-off reads as a failed run.
"""


class MeasurementError(ValueError):
    """An input that is missing, garbled, too short or not finite."""
