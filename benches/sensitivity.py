"""All-pass gain sensitivity to each device group's threshold, for the mismatch budget.

Each group's gates are moved by the group's own Vt sigma (the kit's mismatch figure over the square
root of the group's gate area) through a series source, one group at a time, and the section gain
is read at 10 Hz. The section sits on a bench copy of the bias cell's pMOS diode, mirror and nMOS
diode, and drives a copy of itself, as in the cell bench. The same runs read the output loop's
controlled sink, so the table also gives each group's share of the output nodes' tail-to-sink
imbalance against the loop's range. Run: python3 benches/sensitivity.py [folder] [corner]."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lagwell import bench, raw  # noqa: E402

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNERS = {
    "tt_27C_3v0": ("mos_tt", "res_typ", "cap_typ", 27, 3.0),
    "ss_0C_2v5": ("mos_ss", "res_wcs", "cap_wcs", 0, 2.5),
    "ff_70C_3v6": ("mos_ff", "res_bcs", "cap_bcs", 70, 3.6),
}
CELLS = ("lagwell_pu_array", "lagwell_nu_array", "lagwell_gm", "lagwell_gm_feedback",
         "lagwell_gm_output", "lagwell_cmfb", "lagwell_cmfb_output", "lagwell_ap")

# kit mismatch, V um
AVT = {"p": 4.5e-3, "n": 7.0e-3}


def instance_line(text, name):
    lines = [line for line in text.splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(lines) != 1:
        raise bench.BenchError(f"instance {name} is not in the cell exactly once")
    return lines[0]


# the bench's copies of the bias cell's pMOS diode, pMOS mirror and nMOS diode: bench name, cell name
BIAS_COPIES = (("XMpref", "XMpbias"), ("XMpmirror", "XMmirror"), ("XMnref", "XMunit"))


def bias_copies():
    """The bias cell's three reference devices as the bench's lines (renamed, vss as node 0), each
    one's gate area in um2 and finger count, read from cells/lagwell_bias.sp."""
    cell = bench.subckt(bench.read(os.path.join(bench.ROOT, "cells", "lagwell_bias.sp")), "lagwell_bias")
    lines, areas, fingers = [], {}, {}
    for name, original in BIAS_COPIES:
        words = instance_line(cell, original).split("$")[0].split()
        lines.append(" ".join([name] + ["0" if word == "vss" else word for word in words[1:]]))
        size = dict(word.split("=", 1) for word in words if "=" in word)
        if not (size["w"].endswith("u") and size["l"].endswith("u")):
            raise bench.BenchError(f"{original}: w and l are not in um")
        areas[name] = float(size["w"][:-1]) * float(size["l"][:-1])
        fingers[name] = int(size["ng"])
    return lines, areas, fingers


BIAS_LINES, BIAS_AREAS, BIAS_FINGERS = bias_copies()

# name, devices as (instance path inside lagwell_ap, or bench. for the bench bias), kind, gate
# area of one draw in um2, draws behind one device, copies of the group in a section
GROUPS = [
    ("gm1 tail arrays", ["xgm1a.xtailp"], "p", 80, 8, 4),
    ("gm2 tail arrays", ["xgm2.xtailp"], "p", 80, 8, 2),
    ("gm1 input devices", ["xgm1a.XMinp"], "p", 100, 1, 4),
    ("gm2 input devices", ["xgm2.XMinp"], "p", 100, 1, 2),
    ("gm1 degeneration halves, own input", ["xgm1a.XMdegp"], "p", 9.875, 1, 4),
    ("gm1 degeneration halves, opposite input", ["xgm1a.XMdegpx"], "p", 9.875, 1, 4),
    ("gm2 degeneration halves", [f"xgm2.XMdegp{level}{column}" for level in "123" for column in "abc"],
     "p", 9.875, 9, 4),
    ("core fixed sinks", ["xsinkp1"], "n", 10, 16, 4),
    ("core controlled sinks", ["xctlp"], "n", 10, 16, 2),
    ("core CMFB sense devices", ["xcmfb.XMsensep"], "p", 50, 1, 4),
    ("gm3 tails", ["xgm3.XMtailp_top", "xgm3.XMtailp"], "p", 840, 2, 2),
    ("gm5 tails", ["xgm5.XMtailp_top", "xgm5.XMtailp"], "p", 840, 2, 2),
    ("gm4 tails", ["xgm4.XMtailp_top", "xgm4.XMtailp"], "p", 840, 2, 2),
    ("gm3 input devices", ["xgm3.XMinp"], "p", 100, 1, 2),
    ("gm5 input devices", ["xgm5.XMinp"], "p", 100, 1, 2),
    ("gm4 input devices", ["xgm4.XMinp"], "p", 100, 1, 2),
    ("gm3 degeneration halves", ["xgm3.XMdegp"], "p", 40, 1, 4),
    ("gm5 degeneration halves", ["xgm5.XMdegp"], "p", 40, 1, 4),
    ("gm4 degeneration halves", ["xgm4.XMdegp"], "p", 40, 1, 4),
    ("output fixed sinks", ["XMosinkp"], "n", 1200, 1, 2),
    ("output controlled sinks", ["XMoctlp"], "n", 60, 1, 2),
    ("output CMFB sense devices", ["xocmfb.XMsensep"], "p", 20, 1, 4),
    ("bias pMOS diode", ["bench.XMpref"], "p", BIAS_AREAS["XMpref"], 1, 1),
    ("bias pMOS mirror", ["bench.XMpmirror"], "p", BIAS_AREAS["XMpmirror"], 1, 1),
    ("bias nMOS diode", ["bench.XMnref"], "n", BIAS_AREAS["XMnref"], 1, 1),
]

# The pbias diode carries one unit current a finger, as in the bias cell.
BENCH = """* bench bias
* The nMOS diode is fed by a pMOS mirror as in the bias cell, so the sections see its PU to NU
* ratio and the mismatch of the three devices that set it.
.param iunit={0.8n*(temp_c+273.15)/300.15}
Vdd vdd 0 {vsup}
""" + f"Iref pbias 0 {{{BIAS_FINGERS['XMpref']}*iunit}}\n" + "\n".join(BIAS_LINES) + """
Icm vdd vcm {14*iunit}
XMncm vcm vcm 0 0 sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u

* differential drive around vcm, 10 kOhm a side
Esrcp srcp vcm vdiff 0 0.5
Esrcn srcn vcm vdiff 0 -0.5
Vdiff vdiff 0 dc 0 ac 1
Rsrcp srcp inp 10k
Rsrcn srcn inn 10k

* section under test, loaded by the next section and a Gilbert quad
Xap vdd 0 inp inn outp outn pbias nbias vcm lagwell_ap_sens
Xnext vdd 0 outp outn nextp nextn pbias nbias vcm lagwell_ap
Cgilp outp 0 0.25p
Cgiln outn 0 0.25p
"""


def sigma(kind, area, draws):
    return AVT[kind] / math.sqrt(area * draws)


def shift_gate(text, name, number):
    """TEXT with device NAME's gate fed through a source of value shift{number}."""
    line = instance_line(text, name)
    tokens = line.split()
    node = f"gshift{number}_{name.lower()}"
    tokens[2], gate = node, tokens[2]
    source = f"Vshift{number}_{name.lower()} {node} {gate} dc {{shift{number}}}"
    return text.replace(line, " ".join(tokens) + "\n" + source)


def rename(text, cell, name):
    return re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{name}", text, count=1, flags=re.I)


def deck(groups, corner):
    process, res, cap, temp, vsup = CORNERS[corner]
    cells = {name: bench.subckt(bench.read(os.path.join(bench.ROOT, "cells", f"{name}.sp")), name)
             for name in CELLS}
    section = rename(cells["lagwell_ap"], "lagwell_ap", "lagwell_ap_sens")
    top = BENCH
    copies = {}
    for number, (_, paths, *_) in enumerate(groups):
        for path in paths:
            if path.startswith("bench."):
                top = shift_gate(top, path.split(".")[1], number)
                continue
            if "." not in path:
                section = shift_gate(section, path, number)
                continue
            parent, device = path.split(".")
            line = instance_line(section, parent)
            child = line.split()[-1]
            # a cell already copied for an earlier group is copied again, shifts and all
            copy = child if child.endswith(f"_s{number}") else f"{child}_s{number}"
            if copy != child:
                section = section.replace(line, re.sub(rf"\b{child}\s*$", copy, line))
                copies[copy] = rename(copies.get(child) or cells[child], child, copy)
            copies[copy] = shift_gate(copies[copy], device, number)
    lines = ["* all-pass gain sensitivity",
             f".lib {MODELS}/cornerMOShv.lib {process}",
             f".lib {MODELS}/cornerRES.lib {res}",
             f".lib {MODELS}/cornerCAP.lib {cap}",
             f".temp {temp}",
             f".param temp_c={temp} vsup={vsup}",
             ".options reltol=1e-4",
             ".param " + " ".join(f"shift{number}=0" for number in range(len(groups)))]
    lines += list(cells.values()) + list(copies.values()) + [section, top]
    # ac starts a new plot, so the output loop's diode current is printed before it
    def measure(label):
        return ["op", f"echo {label} sink = $&@n.xap.xocmfb.xmdiode.nsg13_hv_nmos[ids]", "ac lin 1 10 10",
                "let gain = mag(v(outp)-v(outn))", f"echo {label} gain = $&gain"]
    control = [".control", "set num_threads=1", "op",
               "echo unit = $&@n.xmnref.nsg13_hv_nmos[ids]",
               "echo range = $&@n.xap.xocmfb.xmtailp.nsg13_hv_pmos[ids] $&@n.xap.xocmfb.xmtailn.nsg13_hv_pmos[ids]"]
    control += measure("nominal")
    for number, (name, _, kind, area, draws, _) in enumerate(groups):
        for sign in (1, -1):
            control += [f"alterparam shift{number}={sign * sigma(kind, area, draws):.6g}", "reset"]
            control += measure(f"group{number} {'+' if sign > 0 else '-'}")
        control.append(f"alterparam shift{number}=0")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def nodesets(folder, text):
    """Nodesets from a first operating point of TEXT, for the sparse solver's pivot order. Without
    them the ss_0C_2v5 operating points ran for minutes each."""
    path = os.path.join(folder, "nodeset.sp")
    target = os.path.abspath(os.path.join(folder, "nodeset.raw"))
    if os.path.exists(target):
        os.remove(target)
    control = text.index(".control")
    with open(path, "w") as handle:
        handle.write(text[:control] + f".control\nset num_threads=1\nop\nwrite {target} all\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=bench.ROOT, capture_output=True, text=True,
                            timeout=1800)
    if result.returncode != 0 or not os.path.exists(target):
        raise bench.BenchError(f"ngspice failed on {path}")
    lines = []
    for name, value in raw.read_raw(target).items():
        net = name[2:-1] if name.startswith("v(") and name.endswith(")") else ""
        if net and "#" not in net and not net.startswith("n."):
            lines.append(f".nodeset v({net})={float(value[0]):.5g}")
    return text[:control] + "\n".join(lines) + "\n" + text[control:]


def main(folder, corner):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "sensitivity.sp")
    text = nodesets(folder, deck(GROUPS, corner))
    with open(path, "w") as handle:
        handle.write(text)
    # the project's .spiceinit loads the kit's compiled models
    result = subprocess.run(["ngspice", "-b", path], cwd=bench.ROOT, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "sensitivity.log"), "w") as handle:
        handle.write(log)
    gains = {key: float(value) for key, value in re.findall(r"^(nominal|group\d+ [+-]) gain = (\S+)", log, re.M)}
    sinks = {key: float(value) for key, value in re.findall(r"^(nominal|group\d+ [+-]) sink = (\S+)", log, re.M)}
    unit = re.search(r"^unit = (\S+)", log, re.M)
    tails = re.search(r"^range = (\S+) (\S+)", log, re.M)
    if result.returncode != 0 or len(gains) != 1 + 2 * len(GROUPS) or len(sinks) != len(gains) \
            or not unit or not tails:
        raise bench.BenchError(f"ngspice failed on {path}, see sensitivity.log")
    nominal = gains["nominal"]
    # The output loop's diode of 3 NU takes at most both of its tails and mirrors 3:6 into each
    # controlled sink, so each sink can carry from zero to twice the tails' current.
    unit = float(unit.group(1)) / BIAS_FINGERS["XMnref"] / 2
    reach = float(tails.group(1)) + float(tails.group(2))
    print(f"{corner}: nominal gain at 10 Hz {nominal:.5f}")
    print("| group | sigma (mV) | gain per sigma (%) | second order (%) | copies | budget (%) "
          "| controlled sink per sigma (NU) |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    imbalance = 0.0
    for number, (name, _, kind, area, draws, copies) in enumerate(GROUPS):
        plus, minus = gains[f"group{number} +"], gains[f"group{number} -"]
        slope = 100 * (plus - minus) / 2 / nominal
        curve = 100 * ((plus + minus) / 2 - nominal) / nominal
        share = abs(slope) * math.sqrt(copies)
        total += share ** 2
        sink = (sinks[f"group{number} +"] - sinks[f"group{number} -"]) / 2 / unit
        imbalance += copies * sink ** 2
        print(f"| {name} | {1e3 * sigma(kind, area, draws):.3g} | {slope:.3g} | {curve:.2g} | "
              f"{copies} | {share:.3g} | {sink:.3g} |")
    print(f"| root-sum-square | | | | | {math.sqrt(total):.3g} | {math.sqrt(imbalance):.3g} |")
    balance = sinks["nominal"] / unit
    print(f"output loop: controlled sink {balance:.3g} NU at nominal, range 0 to {reach / unit:.3g} NU, "
          f"3 sigma imbalance {3 * math.sqrt(imbalance):.3g} NU")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(bench.ROOT, "build", "sensitivity"),
         sys.argv[2] if len(sys.argv) > 2 else "tt_27C_3v0")
