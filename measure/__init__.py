# ----------------------------------------------------------------------------
# __init__.py  Margin measurements for the SRAM benches
# ----------------------------------------------------------------------------

import os

# One BLAS thread. Each post script runs once a sample beside the ngspice
# runs, and OpenBLAS starting a thread per core took 1.7 s of CPU a run on
# eight cores, against 0.4 s with one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
