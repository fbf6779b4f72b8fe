import os

# numpy's BLAS would start a thread per core for the small polynomial work here
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
