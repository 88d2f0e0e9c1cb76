class DesignError(Exception):
    """A bad input or a failed step, reported as one line."""
