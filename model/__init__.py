import os

# One BLAS thread a process, set before numpy loads: the small dense solves run many times slower
# with a threaded BLAS on a busy machine.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
