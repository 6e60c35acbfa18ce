import os

# Benches run in parallel with one core each. This only takes effect when it runs before numpy is imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from balunlna.spicedata import DataError, read  # noqa: E402

__all__ = ["DataError", "read"]
