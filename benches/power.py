"""Power bench: the supply current averaged over a quiet 10 ms of a transient, never from .op, at
the trim code that the pole bench chooses for the corner at 27 C and 3.0 V, since a typical part
runs trimmed. Every current of the channel is a copy of the bias reference, which rises by the tap
ratio with each code down, so the untrimmed code 16 would read the wrong part."""

import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import bench, measure, trim  # noqa: E402

# the levels that the datasheet reads, averaged over the same window as the current
LEVELS = ("vcm", "wcm")


def main():
    env = bench.environment()
    code, _ = trim.search(env)
    sources = ["vsup vdd 0 {vdd}", bench.bench_include(), "vquietp sp spc 0", "vquietn spc sn 0",
               ".options method=gear reltol=1e-4"]
    analysis = ["tran 10u 15m 0 50u",
                "meas tran iavg avg i(vsup) from=5m to=15m",
                "meas tran vavg avg v(vdd) from=5m to=15m",
                *(f"meas tran {level}_v avg v({level}) from=5m to=15m" for level in LEVELS),
                "write power.raw v(vdd) i(vsup)"]
    lines = trim.deck(env, "power", sources, code, env["temp"], env["vdd"], analysis)
    bench.run_deck(env["dir"], "power", lines, [])
    log = bench.read(os.path.join(env["dir"], "power.log"))
    print(f"code = {code}")
    print(f"total_uw = {measure.supply_power_uw(bench.measured(log, 'iavg'), bench.measured(log, 'vavg')):.5g}")
    for level in LEVELS:
        print(f"{level}_v = {bench.measured(log, f'{level}_v'):.5g}")


if __name__ == "__main__":
    main()
