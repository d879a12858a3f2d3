# ------------------------------------------------------------------------------
# __init__.py   SOUBIQ biquad model
# ------------------------------------------------------------------------------
"""Node-equation model of the SOUBIQ biquad core, fed by block simulations."""
import os

# BLAS must run on one thread. OpenBLAS's worker threads made the small dense
# solves of harmonic balance a hundred times slower on a loaded machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")


class ModelError(Exception):
    """A parameter file or a model solution that can't give a figure."""
