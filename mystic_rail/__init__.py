# ------------------------------------------------------------------------------
# __init__.py    mystic-rail extraction and model package
# ------------------------------------------------------------------------------


class ExtractionError(Exception):
    """A waveform or figure that cannot be read or measured."""
