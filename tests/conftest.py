import os

# One BLAS thread before numpy loads, as quirnel itself sets for the benches' scripts
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
