"""Coupling onto the integrating nodes of the extracted core, and the balance of each pair's two sides.

Run: python3 -m lagwell.coupling [build/core_gds/lagwell_core_extracted.spice]. Only the extraction's
capacitor elements are summed. Device capacitances are left to the models, and the Cd arrays are
devices, so neither is in a side's total."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "core_gds", "lagwell_core_extracted.spice")
CELL = "lagwell_core"
CD = 12e-12
SUPPLIES = ("vdd", "vss")

# the lowpass's integrating nodes and the first all-pass core's, as the extraction names them
PAIRS = [("l0p", "l0n"), ("xap1_corep", "xap1_coren")]

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)")
DEVICES = "xmrdq"


class NetlistError(Exception):
    pass


def farads(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{where}: capacitance {text} not understood")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not value > 0:
        raise NetlistError(f"{where}: capacitance {text} is not positive")
    return value


def logical_lines(text):
    """Lines with continuations joined and inline comments removed, with their first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"[$;]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def capacitors(path, cell=CELL):
    """{(net, net): farads} of the cell's capacitor elements, nets in sorted order, parallel ones summed."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    caps = {}
    inside = None
    found = False
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and inside is None:
            inside = words[1]
            found |= inside == cell
        elif head == ".ends" and inside is not None:
            inside = None
        elif head == ".end" and inside is None:
            break
        elif inside is None:
            raise NetlistError(f"{where}: line outside a subcircuit not understood: {line}")
        elif head[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"{where}: capacitor line not understood: {line}")
            value = farads(words[3], where)
            if inside == cell and words[1] != words[2]:
                key = tuple(sorted(words[1:3]))
                caps[key] = caps.get(key, 0.0) + value
        elif head[0] not in DEVICES or len(words) < 3:
            raise NetlistError(f"{where}: line not understood: {line}")
    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {inside} has no .ends")
    if not found:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    if not caps:
        raise NetlistError(f"{path}: {cell} has no capacitors")
    return caps


def label(positive, negative):
    common = os.path.commonprefix([positive, negative]).rstrip("_")
    return common or f"{positive}_{negative}"


def coupling(caps, positive, negative, with_partner=False, supplies=SUPPLIES, cd=CD):
    """The largest coupling onto either node from a net other than the supplies (and the partner, unless
    with_partner), and each side's total."""
    nets = {net for key in caps for net in key}
    for node in (positive, negative):
        if node not in nets:
            raise NetlistError(f"net {node} is not in the netlist")
    if positive == negative:
        raise NetlistError(f"{positive} is paired with itself")

    totals = {positive: 0.0, negative: 0.0}
    candidates = []
    for (first, second), value in sorted(caps.items()):
        for node, other in ((first, second), (second, first)):
            if node not in totals:
                continue
            totals[node] += value
            if other in supplies or (other in totals and not with_partner):
                continue
            candidates.append((value, other, node))
    if not candidates:
        raise NetlistError(f"no signal net couples to {positive} or {negative}")
    largest, net, side = max(candidates, key=lambda item: item[0])
    mean = (totals[positive] + totals[negative]) / 2
    return {"label": label(positive, negative), "positive": positive, "negative": negative,
            "coupling": largest, "net": net, "side": side, "share": largest / cd,
            "total_p": totals[positive], "total_n": totals[negative],
            "difference": (totals[positive] - totals[negative]) / mean}


def table(results, cd=CD):
    lines = [f"| pair | largest coupling | from net | onto | share of Cd ({cd * 1e12:g} pF) | total, p side | "
             "total, n side | p - n |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['positive']}/{result['negative']} | {result['coupling'] * 1e15:.2f} fF | "
                     f"{result['net']} | {result['side']} | {result['share'] * 100:.3f} % | "
                     f"{result['total_p'] * 1e15:.1f} fF | {result['total_n'] * 1e15:.1f} fF | "
                     f"{result['difference'] * 100:+.2f} % |")
    return "\n".join(lines)


def values(results):
    lines = []
    for result in results:
        name = result["label"]
        lines += [f"{name}_coupling_fF = {result['coupling'] * 1e15:.4g}",
                  f"{name}_coupling_net = {result['net']}",
                  f"{name}_coupling_onto = {result['side']}",
                  f"{name}_coupling_share_pct = {result['share'] * 100:.4g}",
                  f"{name}_total_p_fF = {result['total_p'] * 1e15:.4g}",
                  f"{name}_total_n_fF = {result['total_n'] * 1e15:.4g}",
                  f"{name}_difference_pct = {result['difference'] * 100:.4g}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=EXTRACTED)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--pair", nargs=2, action="append", metavar=("P", "N"),
                        help="an integrating node pair (default: l0p l0n and xap1_corep xap1_coren)")
    parser.add_argument("--with-partner", action="store_true",
                        help="count the coupling between the two nodes of a pair as well")
    parser.add_argument("--cd", type=float, default=CD, help="integrating capacitance in F (default 12 pF)")
    args = parser.parse_args(argv)
    if not args.cd > 0:
        parser.error("--cd must be positive")
    try:
        caps = capacitors(args.netlist, args.cell)
        results = [coupling(caps, positive, negative, args.with_partner, cd=args.cd)
                   for positive, negative in args.pair or PAIRS]
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    partner = "counted" if args.with_partner else "left out"
    print(f"{args.netlist}, {args.cell}: capacitor elements only, supplies ({', '.join(SUPPLIES)}) left out, "
          f"each node's partner {partner}\n")
    print(table(results, args.cd))
    print()
    print(values(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
