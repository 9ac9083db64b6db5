"""One exception type for bad input: the CLI prints its message on one line and exits 2."""


class FimoraError(Exception):
    """A user-facing error: say what was wrong and what to do."""
