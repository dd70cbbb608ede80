"""Startup bench: bias ratio after each event, the released start-up's leak, and the injection with the K branch open."""

import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import raw, startup  # noqa: E402

SWITCH = "@n.xdut.xbias.xminject_switch.nsg13_hv_nmos"
BYPASS = "@n.xdut.xbias.xmbypass.nsg13_hv_nmos"
LEAKS = [f"{device}[{part}]" for device in (SWITCH, BYPASS) for part in ("ids", "ijd", "ijs", "igidl", "igisl")]

# raw file, figure, start of the window (4 ms after the event)
RATIOS = (
    ("startup_fast", "iref_ratio", 4.1e-3),
    ("startup_fast", "restart_ratio", 11.02e-3),
    ("startup_slow", "iref_ratio", 14e-3),
    ("startup_ramp100", "slow_ramp_ratio", 104e-3),
    ("startup_heavy_fast", "heavy_ratio", 4.1e-3),
    ("startup_heavy_slow", "heavy_ratio", 14e-3),
    ("startup_heavy_ramp100", "heavy_ratio", 104e-3),
)


def load(name):
    return raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.raw"))


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    failures = []
    for name, figure, start in RATIOS:
        vectors = load(name)
        t = raw.vector(vectors, "time")
        stop = start + 1e-3
        ratio = startup.bias_ratio(t, raw.vector(vectors, "xdut.xbias.ksource"), temp, start, stop)
        print(f"{figure} = {ratio:.4g}")
        components = [raw.vector(vectors, leak) for leak in LEAKS]
        wake = raw.vector(vectors, "xdut.xbias.wake")
        supply = raw.vector(vectors, "vdd")
        try:
            leak = startup.released_leak(t, components, wake, supply, start, stop)
        except startup.StartupError as error:
            failures.append(f"{name}: {error}")
            continue
        print(f"startup_leak_pa = {leak * 1e12:.4g}")

    vectors = load("startup_open")
    t = raw.vector(vectors, "time")
    inject = startup.injection_floor(t, raw.vector(vectors, f"{SWITCH}[ids]"), 4.1e-3, 5.1e-3)
    print(f"open_injection_na = {inject * 1e9:.4g}")

    # A start-up that has not released prints no leak, and the run fails.
    for failure in failures:
        print(failure, file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
