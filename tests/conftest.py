import os

# One BLAS thread, set before numpy loads: the model's small dense solves slow down many times over
# with a threaded BLAS on a busy machine.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
