"""THD bench: the last two of eight periods at L2."""

import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import measure, raw  # noqa: E402

vectors = raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "thd.raw"))
thd = measure.thd_dbc(raw.vector(vectors, "time"), raw.vector(vectors, "l2"), 50.0, periods=2)
print(f"l2_thd_dbc = {thd:.4g}")
