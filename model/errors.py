# ----------------------------------------------------------------------------
# errors.py
# Error raised on bad model input
# ----------------------------------------------------------------------------


class ModelError(Exception):
    """A missing or garbled parameter, a failed block run, or a corner that
    the model can't describe."""
