# ------------------------------------------------------------------------------
# __init__.py    KUVAS aged Liberty kit
# ------------------------------------------------------------------------------

import os

# numpy's BLAS would start a thread per core beside the ngspice pool's, so it
# keeps one, like every simulator process.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")


class KuvasError(Exception):
    """An input the user must mend; the message names it."""
