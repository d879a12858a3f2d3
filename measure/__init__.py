# ------------------------------------------------------------------------------
# __init__.py   SOUBIQ bench measurements
# ------------------------------------------------------------------------------
"""Figures that the SOUBIQ benches compute from ngspice's wrdata tables."""


class MeasureError(Exception):
    """A table or waveform from which the figure can't be taken."""
