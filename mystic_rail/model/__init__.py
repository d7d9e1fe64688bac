# ------------------------------------------------------------------------------
# __init__.py    nodal small-signal model of the regulator
# ------------------------------------------------------------------------------


class ModelError(Exception):
    """A block simulation, parameter file or model figure that cannot be used."""
