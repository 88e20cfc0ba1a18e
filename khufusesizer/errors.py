# Input errors


class InputError(Exception):
    """Bad input, reported with the file it came from."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = path
        self.reason = reason
