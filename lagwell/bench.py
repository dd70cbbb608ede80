"""Helpers for the command benches: decks around signoff's header and cells, run by ngspice."""

import os
import re
import subprocess

from . import raw
from .tables import pdk_models

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# resistors, capacitors and HBTs at the extreme that goes with the transistors, as in the lock's corners
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench from signoff") from None


def commit():
    """HEAD of the project, marked when the cells, benches, package or layout differ from it."""
    def git(*words):
        return subprocess.run(["git", "-C", ROOT, *words], capture_output=True, text=True, check=True).stdout.strip()

    head = git("rev-parse", "--short=7", "HEAD")
    if git("status", "--porcelain", "--", "cells", "benches", "lagwell", "layout"):
        head += " with uncommitted changes"
    return head


def kit_header(process, temp, vdd):
    """The kit's corner libraries, temperature and supply, in the form of signoff's header."""
    models = os.path.join(pdk_models(), "models")
    passive = PASSIVES[process]
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 reltol=1e-4",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]


def write_spiceinit(folder):
    """One thread, and the kit's compiled device models, for ngspice runs outside signoff."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi '{pdk_models()}/osdi/psp103.osdi'\n"
                     f"osdi '{pdk_models()}/osdi/r3_cmc.osdi'\n")


def ap1_core_nets(netlist):
    """The first all-pass core's net pair in the channel. The drawn core's extracted netlist is flat,
    so the net is xap1_corep there."""
    if is_flat(netlist, "lagwell_core", "xap1"):
        return "xdut.xcore.xap1_corep", "xdut.xcore.xap1_coren"
    return "xdut.xcore.xap1.corep", "xdut.xcore.xap1.coren"


def read(path):
    with open(path) as handle:
        return handle.read()


def channel_text():
    return read(os.path.join(ROOT, "cells", "lagwell_channel.sp"))


def defined(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def project_cells():
    """Every subcircuit of the project's schematics in cells/, by lower-case name."""
    cells = {}
    for name in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        if name.endswith(".sp"):
            text = read(os.path.join(ROOT, "cells", name))
            for cell in sorted(defined(text)):
                cells.setdefault(cell, subckt(text, cell))
    return cells


def missing_cells(netlist):
    """The project's schematic cells that NETLIST does not define, for a configuration that
    judges only part of the channel (the drawn core) and needs the rest around it. The channel
    itself comes from channel_text()."""
    have = defined(netlist) | {"lagwell_channel"}
    return "\n".join(text for cell, text in project_cells().items() if cell not in have)


# temperatures of the nodeset files of make nodesets (lagwell/nodeset.py)
NODESET_TEMPERATURES = (0, 27, 70)


def channel_sources():
    """The channel benches' sources around the channel under test."""
    return read(os.path.join(ROOT, "benches", "channel.inc"))


def bench_include(temp=None, nodesets=None):
    """The channel benches' sources, and the nodesets of make nodesets (lagwell/nodeset.py): the
    corners' file, or at TEMP the file of the nearest temperature, or the file NODESETS."""
    if nodesets is None:
        name = "channel.inc"
        if temp is not None:
            name = f"channel_{min(NODESET_TEMPERATURES, key=lambda grid: abs(grid - float(temp)))}C.inc"
        nodesets = os.path.join(ROOT, "build", "nodeset", name)
    return channel_sources() + f".include {nodesets}\n"


def op_fell_back(log):
    """Whether ngspice's log LOG shows .op ending in its fallback, a 10 us transient that can end
    with the bias still starting."""
    return "Transient op" in log


def measured(log, name):
    """The one value that ngspice's meas printed as NAME in LOG ('name = value from= ... to= ...')."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the log prints {len(found)} values of {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    return match.group(0)


def cmfb_break(text, cell, name, node, ports="", amplifier="xcmfb", control="cmctl"):
    """CELL's subcircuit renamed NAME, with its AMPLIFIER driving NODE instead of CONTROL.

    PORTS, if given, are added to the renamed subcircuit's port list."""
    lines = subckt(text, cell).splitlines()
    hits = [i for i, line in enumerate(lines) if line.lower().startswith(f"{amplifier} ")]
    if len(hits) != 1 or f" {control} " not in f" {lines[hits[0]]} ":
        raise BenchError(f"{cell}: no single {amplifier} line driving {control}")
    lines[hits[0]] = re.sub(rf"\b{control}\b", node, lines[hits[0]])
    lines[0] = re.sub(rf"\b{cell}\b", name, lines[0], count=1) + (f" {ports}" if ports else "")
    return lines


def is_flat(text, cell, instance):
    """True when CELL in TEXT is an extracted, flat netlist rather than the schematic that places INSTANCE."""
    body = subckt(text, cell)
    return not re.search(rf"^{instance}\s", body, re.M | re.I)


def flat_break(text, cell, name, control, node):
    """Flat CELL renamed NAME, with every device that has CONTROL on its drain or source (the CMFB
    amplifier's reference pair and diode) moved onto NODE, and a series source from NODE to CONTROL.
    Devices with CONTROL on the gate only (the controlled sinks) stay on it. An extraction may swap
    drain and source, so both count."""
    lines = subckt(text, cell).splitlines()
    if any(line.startswith("+") for line in lines):
        raise BenchError(f"{cell}: continuation lines are not read by the loop break")
    moved = 0
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 4 and words[0][0] in "xXmM" and control in (words[1], words[3]):
            lines[i] = " ".join([words[0]] + [node if word == control else word for word in words[1:4]]
                                + words[4:])
            moved += 1
    if moved < 3:
        raise BenchError(f"{cell}: {moved} devices on the drain side of {control}, expected the amplifier's")
    lines[0] = re.sub(rf"\b{cell}\b", name, lines[0], count=1)
    lines.insert(-1, f"vbrk {control} {node} dc 0 ac 1")
    return lines


def use_cell(text, instance, cell, name):
    """TEXT with INSTANCE of CELL turned into an instance of NAME."""
    pattern = rf"^({instance}\s.*\s){cell}(\s*)$"
    result, count = re.subn(pattern, rf"\g<1>{name}\g<2>", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"instance {instance} of {cell} is not in the text")
    return result


def run_deck(folder, name, lines, vectors):
    """Write and run a deck, and return the vectors it wrote to NAME.raw."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    path = os.path.join(folder, f"{name}.raw")
    if result.returncode != 0 or errors or not os.path.exists(path):
        raise BenchError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}")
    data = raw.read_raw(path)
    return {key: raw.vector(data, key) for key in vectors} | {"_all": data}
