import os

# One BLAS thread, to share the machine with the simulations. Threaded fits ran ten times slower
# on a loaded machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
