"""Blocks bench: all-pass gains at 10 Hz and the pole of every wide-band node, code 16.

An all-pass output is (gm3 core - gm5 in)/(gm4 + s C), so out/(core - in) leaves the output
node's own pole. The summing pole is the roll-off of out/L0 with only weight 0 set. The first
all-pass core is read inside the drawn core, whose extracted netlist is flat (xap1_corep)."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import bench  # noqa: E402


def wideband_pole(freq, ratio):
    """The -3 dB frequency of RATIO against its value at 100 Hz. A one-pole fit up to 1 MHz read
    the drawn core 20 % low, because above a few hundred kHz the core node carries the layout's
    coupling from the section input and the ratio no longer isolates the output node."""
    magnitude = np.abs(ratio / ratio[np.argmin(np.abs(freq - 100.0))])
    above = np.nonzero((freq >= 100.0) & (magnitude < 1 / np.sqrt(2)))[0]
    if above.size == 0:
        raise bench.BenchError("the wide-band ratio never falls 3 dB")
    i = above[0]
    if freq[i - 1] < 100.0:
        raise bench.BenchError("the wide-band ratio is 3 dB down at 100 Hz")
    fraction = (magnitude[i - 1] - 1 / np.sqrt(2)) / (magnitude[i - 1] - magnitude[i])
    return float(np.exp(np.log(freq[i - 1]) + fraction * np.log(freq[i] / freq[i - 1])))


def main():
    env = bench.environment()
    netlist = bench.read(env["netlist"])
    lines = [
        "* blocks: all-pass gains at 10 Hz and the wide-band poles, code 16",
        f".include {env['header']}",
        f".include {env['netlist']}",
        bench.missing_cells(netlist),
        bench.channel_text(),
        "vsup vdd 0 {vdd}",
        bench.bench_include(),
        ".param w0=40m",
        "vacp sp spc dc 0 ac 0.5",
        "vacn spc sn dc 0 ac 0.5",
        ".control",
        "set num_threads=1",
        "ac dec 20 1 10meg",
        "let l0 = v(xdut.l0p) - v(xdut.l0n)",
        "let l1 = v(xdut.l1p) - v(xdut.l1n)",
        "let l2 = v(xdut.l2p) - v(xdut.l2n)",
        "let core1 = v({}) - v({})".format(*bench.ap1_core_nets(netlist)),
        "let core2 = v(xdut.xap2.corep) - v(xdut.xap2.coren)",
        "let out = v(outp) - v(outn)",
        "write blocks.raw l0 l1 l2 core1 core2 out",
        ".endc",
        ".end",
    ]
    data = bench.run_deck(env["dir"], "blocks", lines, ["frequency", "l0", "l1", "l2", "core1", "core2", "out"])
    freq, l0, l1, l2 = data["frequency"], data["l0"], data["l1"], data["l2"]
    at_10hz = np.argmin(np.abs(freq - 10.0))
    print(f"ap_gain = {abs(l1[at_10hz] / l0[at_10hz]):.4g}")
    print(f"ap_gain = {abs(l2[at_10hz] / l1[at_10hz]):.4g}")
    for core, section_in, section_out in (("core1", l0, l1), ("core2", l1, l2)):
        print(f"wideband_pole_khz = {wideband_pole(freq, section_out / (data[core] - section_in)) / 1e3:.4g}")
    print(f"wideband_pole_khz = {wideband_pole(freq, data['out'] / l0) / 1e3:.4g}")


if __name__ == "__main__":
    main()
