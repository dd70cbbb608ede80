"""Pole bench: trim search at 27 C and 3.0 V, then the L0 pole at the point's temperature and supply.

Cells that the configuration does not judge (all but the core, for the core's own configuration) come
from the project's schematics."""

import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import bench, trim  # noqa: E402


def main():
    env = bench.environment()
    code, poles = trim.search(env)
    for tried in sorted(poles):
        print(f"search code {tried}: {poles[tried]:.4g} Hz", file=sys.stderr)
    if not min(poles.values()) <= trim.TARGET_HZ <= max(poles.values()) and len(poles) > 1:
        print("pole search: 100 Hz is outside the trim range", file=sys.stderr)
    pole = trim.l0_pole(env, code, env["temp"], env["vdd"], "point")
    print(f"code = {code}")
    print(f"l0_hz = {pole:.5g}")


if __name__ == "__main__":
    main()
