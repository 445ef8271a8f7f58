"""The one error type every command reports as `vewire: error: <file>: <what is wrong>`."""


class VewireError(Exception):
    """An input or run problem tied to a file (deck, Liberty, SPEF, layout)."""

    def __init__(self, path, what):
        self.path = str(path)
        self.what = what
        super().__init__(f"{self.path}: {what}")

    def __reduce__(self):
        """Picklable, so it crosses a process pool intact."""
        return VewireError, (self.path, self.what)
