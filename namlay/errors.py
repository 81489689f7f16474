class NamlayError(Exception):
    """A user-facing error: bad input, a missing file or a failed tool run."""
