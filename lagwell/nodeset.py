"""Nodesets for the channel benches, from the running channel at tt and nine temperatures and supplies.

ngspice's sparse solver picks its pivot order at the first factorisation. From the all-zero start the
channel's order can carry seven times the fill-in, which made one ss_0C_2v5 mismatch run of the
impulse bench take 18 minutes instead of 3. A nodeset on every net puts a large conductance on each
diagonal at that first factorisation, so the order is a good one whatever the corner. The nodesets
only start the Newton iteration, so they change no result.

Run: python3 -m lagwell.nodeset build/nodeset. Both the schematic and the extracted core are solved,
and their nets share one file, because ngspice ignores a nodeset on a net that a netlist lacks.

The levels are taken at 0, 27 and 70 C and at 2.5, 3.0 and 3.6 V (tt). Each file holds the sets of
one temperature, and the deck's supply parameter vdd picks the nearest set through .if:
channel_0C.inc, channel_27C.inc and channel_70C.inc for the benches that sweep temperature, and
channel.inc, with each corner's own pair (0 C at 2.5 V, 27 C at 3.0 V, 70 C at 3.6 V), for the
decks that run at the corners. With the rebuilt start-up, nodesets taken at 27 C and 3.0 V alone
left .op elsewhere to fail Newton's iteration and both kinds of stepping, and ngspice's fallback
transient then stopped with the start-up still on; levels at the deck's own supply and temperature
converge at once. The levels are numbers, because ngspice stops with a syntax error on an expression
nodeset of a net that the netlist lacks."""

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
    return bench.channel_sources()


SUPPLIES = (2.5, 3.0, 3.6)
TEMPERATURES = bench.NODESET_TEMPERATURES
CORNER_TEMPERATURE = {2.5: 0, 3.0: 27, 3.6: 70}


def deck(core, vdd=3.0, temp=27, seed=None):
    """The channel 10 ms after a 100 us supply ramp at 27 C, or, with SEED (a nodeset file of the
    same supply), its operating point at another temperature."""
    lines = ["* channel operating point for the benches' nodesets"]
    lines += bench.kit_header("tt", temp, vdd)
    lines += [f".include {path}" for path in cell_files(core)]
    if seed:
        # A ramp at 0 C crawled for minutes through the start-up's hand-over, while .op from the
        # 27 C levels of the same supply converges at once.
        lines += ["vsup vdd 0 {vdd}", bench_sources(), "vquietp sp spc 0", "vquietn spc sn 0",
                  f".include {seed}", ".control", "set num_threads=1", "op", "write op.raw all", ".endc", ".end"]
        return "\n".join(lines) + "\n"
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


def start(folder, core, vdd=3.0, temp=27, seed=None):
    os.makedirs(folder, exist_ok=True)
    bench.write_spiceinit(folder)
    with open(os.path.join(folder, "op.sp"), "w") as handle:
        handle.write(deck(core, vdd, temp, seed))
    log = open(os.path.join(folder, "op.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def levels(folder):
    return levels_of(os.path.join(folder, "op.raw"))


def levels_of(path):
    """Each channel net's level at the end of the run in raw file PATH."""
    vectors = raw.read_raw(path)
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


def main(out):
    if not os.path.exists(EXTRACTED):
        raise SystemExit(f"{EXTRACTED} is missing: run make core-extracted first")
    cores = {"schematic": os.path.join(ROOT, "cells", "lagwell_core.sp"), "extracted": EXTRACTED}
    runs = {(view, temp, vdd): os.path.join(out, f"{view}_{temp}C_{vdd:g}v")
            for view in cores for temp in TEMPERATURES for vdd in SUPPLIES}

    # the ramps at 27 C, then the other temperatures' operating points from their levels
    def run(keys, seeds):
        jobs = {key: start(runs[key], cores[key[0]], key[2], key[1], seeds.get(key)) for key in keys}
        failed = [f"{view} at {temp} C and {vdd:g} V" for (view, temp, vdd), job in jobs.items() if job.wait() != 0]
        failed += [f"{key[0]} at {key[1]} C and {key[2]:g} V (no .op)" for key in keys
                   if bench.op_fell_back(bench.read(os.path.join(runs[key], "op.log")))]
        if failed:
            raise SystemExit(f"operating point failed for {', '.join(failed)}: see {out}/*/op.log")

    run([key for key in runs if key[1] == 27], {})
    seeds = {}
    for view in cores:
        for vdd in SUPPLIES:
            seed = os.path.abspath(os.path.join(runs[(view, 27, vdd)], "seed.inc"))
            write(seed, levels(runs[(view, 27, vdd)]), f"levels at 27 C and {vdd:g} V")
            for temp in TEMPERATURES:
                seeds[(view, temp, vdd)] = seed
    run([key for key in runs if key[1] != 27], seeds)

    found = {}
    for (view, temp, vdd), folder in runs.items():
        nets = levels(folder)
        if len(nets) < 100:
            raise SystemExit(f"{view} at {temp} C and {vdd:g} V: only {len(nets)} channel nets in {folder}/op.raw")
        for net, value in nets.items():
            found.setdefault(net, {})[(temp, vdd)] = value
    partial = sorted(net for net, values in found.items() if len(values) != len(TEMPERATURES) * len(SUPPLIES))
    if partial:
        raise SystemExit(f"{len(partial)} nets lack a level at some point, first {partial[0]}")

    title = "generated by python3 -m lagwell.nodeset: the channel at tt"
    for temp in TEMPERATURES:
        write_by_supply(os.path.join(out, f"channel_{temp}C.inc"),
                        {net: {vdd: values[(temp, vdd)] for vdd in SUPPLIES} for net, values in found.items()},
                        f"{title} and {temp} C, {len(found)} nets of the schematic and the extracted core")
    write_by_supply(os.path.join(out, "channel.inc"),
                    {net: {vdd: values[(CORNER_TEMPERATURE[vdd], vdd)] for vdd in SUPPLIES}
                     for net, values in found.items()},
                    f"{title}, each supply at its corner's temperature, {len(found)} nets of the schematic "
                    "and the extracted core")
    print(f"{out}: {len(found)} nodesets at each of {len(runs) // len(cores)} points")

    # the same nets at zero, for the benches that start from a zero supply
    write(os.path.join(out, "zero.inc"), dict.fromkeys(found, 0.0),
          "generated by python3 -m lagwell.nodeset: every net of channel.inc at 0 V")


def write_by_supply(path, found, title):
    """Nodesets from FOUND, each net's level at each of SUPPLIES, in one .if block a supply, so the
    deck's vdd picks the set nearest to it."""
    bounds = [(low + high) / 2 for low, high in zip(SUPPLIES, SUPPLIES[1:])]
    tests = [f".if (vdd < {bounds[0]:g})"] + [f".elseif (vdd < {bound:g})" for bound in bounds[1:]] + [".else"]
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        for test, vdd in zip(tests, SUPPLIES):
            handle.write(f"{test}\n* levels at {vdd:g} V\n")
            for net in sorted(found):
                handle.write(f".nodeset v({net})={found[net][vdd]:.5g}\n")
        handle.write(".endif\n")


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
