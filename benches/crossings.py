"""Crossing runs: each block's shortest bench at the corners that the locked three leave out.

Writes doc/notes/crossings.md from signoff's own tables. Run by `make crossings`, outside CI."""

import argparse
import concurrent.futures
import os
import shlex
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings.toml"
OUT = os.path.join("build", "crossings")
NOTE = os.path.join("doc", "notes", "crossings.md")

# name, corner, temperature, supply, other --at settings, what it crosses
CASES = [
    ("ss_0C_3v6", "ss_0C_2v5", 0, 3.6, "", "slow and cold at the high supply"),
    ("ff_70C_2v5", "ff_70C_3v6", 70, 2.5, "", "fast and hot at the low supply"),
    ("tt_27C_3v0_rcwcs", "tt_27C_3v0_rcwcs", 27, 3.0, "", "typical MOS, slow resistors and capacitors"),
    ("tt_27C_3v0_rcbcs", "tt_27C_3v0_rcbcs", 27, 3.0, "", "typical MOS, fast resistors and capacitors"),
    ("ss_0C_2v5_rcbcs", "ss_0C_2v5_rcbcs", 0, 2.5, "", "slow MOS, fast resistors and capacitors"),
    ("ff_70C_3v6_rcwcs", "ff_70C_3v6_rcwcs", 70, 3.6, "", "fast MOS, slow resistors and capacitors"),
    ("sf_27C_3v0", "sf_27C_3v0", 27, 3.0, "", "slow nMOS, fast pMOS"),
    ("fs_27C_3v0", "fs_27C_3v0", 27, 3.0, "", "fast nMOS, slow pMOS"),
    ("tt_incm_low", "tt_27C_3v0", 27, 3.0, "incm=-0.2", "input common mode 200 mV below vcm"),
    ("tt_incm_high", "tt_27C_3v0", 27, 3.0, "incm=0.2", "input common mode 200 mV above vcm"),
    ("ss_incm_low", "ss_0C_2v5", 0, 2.5, "incm=-0.2", "input common mode 200 mV below vcm"),
    ("ss_incm_high", "ss_0C_2v5", 0, 2.5, "incm=0.2", "input common mode 200 mV above vcm"),
    ("ff_incm_low", "ff_70C_3v6", 70, 3.6, "incm=-0.2", "input common mode 200 mV below vcm"),
    ("ff_incm_high", "ff_70C_3v6", 70, 3.6, "incm=0.2", "input common mode 200 mV above vcm"),
]

# benches that drive no channel input, so the input common-mode cases leave incm off
NO_INPUT = {"multiplier"}

BENCHES = ["startup", "blocks", "cmfb", "pole", "multiplier", "impulse", "noise", "thd"]


def command(bench, corner, temp, vdd, at, out):
    """One run at the case's own temperature and supply, with the weights' common mode on wcm, so
    that rows with `at` lists (pole, multiplier) run once and not at every point of their list."""
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "--samples", "0", "-j", "1",
             "--out", out, "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--at", "wshift=0"]
    if at and bench not in NO_INPUT:
        words += ["--at", at]
    return words


def run(case, bench):
    name, corner, temp, vdd, at, _ = case
    out = os.path.join(OUT, f"{name}_{bench}")
    words = command(bench, corner, temp, vdd, at, out)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    printed = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} ")]
    with open(os.path.join(ROOT, out, "crossing.txt"), "w") as handle:
        handle.write("\n".join([shlex.join(words), f"exit {result.returncode}", head()] + printed) + "\n")
    return outcome(name, bench)


def outcome(name, bench):
    """The command, printed figures and judged rows of one run, from its folder."""
    out = os.path.join(ROOT, OUT, f"{name}_{bench}")
    with open(os.path.join(out, "crossing.txt")) as handle:
        words, status, commit, *printed = handle.read().splitlines()
    code = int(status.split()[1])
    rows = read_table(os.path.join(out, "spec", "table.md"))
    if code == 0 and not rows and printed:
        # mismatch rows are not judged at --samples 0, so the nominal figures are reported as printed
        figures = printed[0].split(": ", 1)[-1]
        rows = [("figures as printed, rows judged on mismatch samples only", "", figures, "", "printed")]
    elif code != 0 or not rows:
        rows = [("(no row judged)", "", "", "", f"FAILED to run, exit {code}")]
    return name, bench, f"{words}  # at {commit}", printed, rows


def head():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown commit"


def read_table(path):
    if not os.path.exists(path):
        return []
    rows = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8 or cells[0] in ("Row", "---"):
                continue
            about, limit, worst, unit, where, _, _, status = cells
            rows.append((about, limit, worst, unit, status))
    return rows


def write_note(results):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the corners that the three locked corners do",
        "not cover, on the schematic, by `make crossings` (benches/crossings.py, which wrote this",
        "file). The corners are defined in benches/crossings.toml; input common-mode offsets use the",
        "bench parameter incm. Every figure below is signoff's own judgement of the row at that case,",
        "except the impulse bench's, whose rows are judged on mismatch samples only, so its nominal",
        "figures are given as printed. Each command names the commit it ran at.",
        "",
    ]
    misses = []
    for case in CASES:
        name, corner, temp, vdd, at, about = case
        point = f"{temp} C, {vdd} V" + (f", {at}" if at else "")
        lines += [f"## {name}", "", f"{about.capitalize()} (corner {corner}, {point})",
                  "", "| bench | row | worst | limit | status |", "|---|---|---|---|---|"]
        commands = []
        for bench in BENCHES:
            key = (name, bench)
            if key not in results:
                continue
            _, _, words, _, rows = results[key]
            commands.append(words)
            for row_about, limit, worst, unit, status in rows:
                lines.append(f"| {bench} | {row_about} | {worst} {unit} | {limit} | {status} |")
                if not status.startswith(("met", "printed")):
                    misses.append(f"{name}, {bench}: {row_about} ({worst} {unit}, {status})")
        lines += ["", "Commands:", "", "```"] + commands + ["```", ""]
    lines += ["## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    with open(os.path.join(ROOT, NOTE), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, help="runs at once")
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args()
    benches = args.bench or BENCHES
    jobs = [(case, bench) for case in CASES for bench in benches]
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        for name, bench, _, _, rows in pool.map(lambda job: run(*job), jobs):
            print(f"{name} {bench}: " + "; ".join(f"{r[2]} {r[3]} {r[4]}" for r in rows), flush=True)

    # the note covers every case and bench run so far, so that a rerun of some benches keeps the rest
    results = {}
    for case in CASES:
        for bench in BENCHES:
            if os.path.exists(os.path.join(ROOT, OUT, f"{case[0]}_{bench}", "crossing.txt")):
                results[(case[0], bench)] = outcome(case[0], bench)
    misses = write_note(results)
    print(f"{len(misses)} misses; table in {NOTE}")


if __name__ == "__main__":
    sys.exit(main())
