import os

# results must not hang on the core count, so numpy's BLAS runs one thread like every ngspice run
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"
