"""Nodesets for the channel benches, from the running channel at tt, 27 C and 3.0 V.

ngspice's sparse solver picks its pivot order at the first factorisation. From the all-zero start the
channel's order can carry seven times the fill-in, which made one ss_0C_2v5 mismatch run of the
impulse bench take 18 minutes instead of 3. A nodeset on every net puts a large conductance on each
diagonal at that first factorisation, so the order is a good one whatever the corner. The nodesets
only start the Newton iteration, so they change no result.

Run: python3 -m lagwell.nodeset build/nodeset. Both the schematic and the extracted core are solved,
and their nets share one file, because ngspice ignores a nodeset on a net that a netlist lacks.

Each net's nodeset is a quadratic in the deck's supply parameter vdd through its levels at 2.5, 3.0
and 3.6 V (tt, 27 C). With the rebuilt start-up, nodesets taken at 3.0 V alone left .op at 2.5 and
3.6 V to fail Newton's iteration and both kinds of stepping, and ngspice's fallback transient then
stopped with the start-up still on. Levels at the deck's own supply converge at once, at the
process corners and temperatures tried."""

import os
import subprocess
import sys

from . import bench, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "core_gds", "lagwell_core_extracted.spice")


# channel ports that the benches drive through resistors, and so can take a nodeset
PORTS = {"inp", "inn", "outp", "outn", "vcm", "wcm", "w0p", "w0n", "w1p", "w1n", "w2p", "w2n"}


def cell_files(core):
    folder = os.path.join(ROOT, "cells")
    files = [os.path.join(folder, name) for name in sorted(os.listdir(folder))
             if name.endswith(".sp") and name != "lagwell_core.sp"]
    return files + [core]


def bench_sources():
    return bench.read(os.path.join(ROOT, "benches", "channel.inc"))


SUPPLIES = (2.5, 3.0, 3.6)


def deck(core, vdd=3.0):
    lines = ["* channel operating point for the benches' nodesets"]
    lines += bench.kit_header("tt", 27, vdd)
    lines += [f".include {path}" for path in cell_files(core)]
    # The levels are taken 10 ms after a 100 us supply ramp, not from .op, because the start-up's
    # hysteresis leaves .op from the cells' own guesses in a state with the start-up on.
    lines += [
        f".include {os.path.join(ROOT, 'benches', 'supply_ramp.inc')}",
        bench_sources(),
        "vquietp sp spc 0",
        "vquietn spc sn 0",
        ".options method=gear trtol=1",
        ".control",
        "set num_threads=1",
        "tran 10u 10m 0 20u",
        "write op.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start(folder, core, vdd=3.0):
    os.makedirs(folder, exist_ok=True)
    bench.write_spiceinit(folder)
    with open(os.path.join(folder, "op.sp"), "w") as handle:
        handle.write(deck(core, vdd))
    log = open(os.path.join(folder, "op.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def levels(folder):
    vectors = raw.read_raw(os.path.join(folder, "op.raw"))
    result = {}
    for name, value in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        net = name[2:-1]
        if "#" in net or net.startswith("n."):
            continue
        if net.startswith("xdut.") or net in PORTS:
            result[net] = float(value[-1])
    return result


def supply_fit(levels_at):
    """Coefficients (a, b, c) of a + b (vdd - 3) + c (vdd - 3)^2 through one net's level at each
    of SUPPLIES, from LEVELS_AT, a level for each supply."""
    (x0, x1, x2), (y0, y1, y2) = [v - 3.0 for v in SUPPLIES], [levels_at[v] for v in SUPPLIES]
    slope01, slope12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    c = (slope12 - slope01) / (x2 - x0)
    b = slope01 - c * (x0 + x1)
    a = y0 - b * x0 - c * x0 * x0
    return a, b, c


def main(out):
    if not os.path.exists(EXTRACTED):
        raise SystemExit(f"{EXTRACTED} is missing: run make core-extracted first")
    cores = {"schematic": os.path.join(ROOT, "cells", "lagwell_core.sp"), "extracted": EXTRACTED}
    runs = {(view, vdd): os.path.join(out, f"{view}_{vdd:g}v") for view in cores for vdd in SUPPLIES}
    jobs = {key: start(folder, cores[key[0]], key[1]) for key, folder in runs.items()}
    failed = [f"{view} at {vdd:g} V" for (view, vdd), job in jobs.items() if job.wait() != 0]
    if failed:
        raise SystemExit(f"operating point failed for {', '.join(failed)}: see {out}/*/op.log")

    found = {}
    counts = {}
    for (view, vdd), folder in runs.items():
        nets = levels(folder)
        if len(nets) < 100:
            raise SystemExit(f"{view} at {vdd:g} V: only {len(nets)} channel nets in {folder}/op.raw")
        counts[view] = len(nets)
        for net, value in nets.items():
            found.setdefault(net, {})[vdd] = value
    partial = sorted(net for net, values in found.items() if len(values) != len(SUPPLIES))
    if partial:
        raise SystemExit(f"{len(partial)} nets lack a level at some supply, first {partial[0]}")

    fits = {net: supply_fit(values) for net, values in found.items()}
    with open(os.path.join(out, "channel.inc"), "w") as handle:
        handle.write("* generated by python3 -m lagwell.nodeset: the channel at tt and 27 C, a quadratic in vdd "
                     f"through 2.5, 3.0 and 3.6 V, {counts['schematic']} schematic and {counts['extracted']} "
                     "extracted nets\n")
        for net in sorted(fits):
            a, b, c = fits[net]
            handle.write(f".nodeset v({net})={{{a:.5g}+({b:.5g})*(vdd-3)+({c:.5g})*(vdd-3)*(vdd-3)}}\n")
    print(f"{os.path.join(out, 'channel.inc')}: {len(fits)} nodesets")

    # the same nets at zero, for the benches that start from a zero supply
    write(os.path.join(out, "zero.inc"), dict.fromkeys(fits, 0.0),
          "generated by python3 -m lagwell.nodeset: every net of channel.inc at 0 V")


def write(path, nets, title):
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        for net in sorted(nets):
            handle.write(f".nodeset v({net})={nets[net]:.5g}\n")
    print(f"{path}: {len(nets)} nodesets")


if __name__ == "__main__":
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1].startswith("-")):
        raise SystemExit("usage: python3 -m lagwell.nodeset [FOLDER]")
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "nodeset"))
