class LibertyError(Exception):
    def __init__(self, message, source=None, line=None):
        self.message = message
        self.source = source
        self.line = line
        place = [str(part) for part in (source, line) if part is not None]
        super().__init__(": ".join([":".join(place), message]) if place else message)
