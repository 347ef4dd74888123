class BuildError(Exception):
    """A build input that cannot be turned into views; nothing has been written."""
