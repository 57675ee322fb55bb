class UsageError(Exception):
    """A bad argument: the command exits with status 2."""


class RunError(Exception):
    """A failed simulation, search or check: the command exits with status 1."""
