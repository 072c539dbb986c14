"""The one error type of the measurement code."""


class MeasError(ValueError):
    """An input that the measurement can't use: a missing or garbled file,
    too few samples, a window outside the record, a result that can't be
    right (a swapped sign, a supply that absorbs power). A post script lets
    it propagate, so the run fails instead of printing a wrong figure."""
