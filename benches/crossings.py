# Sweep of the specification's whole range

import argparse
import datetime
import itertools
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("build/crossings/crossings.toml")
RUNS = Path("build/crossings/runs")
REPORT = Path("doc/crossings.rst")
BENCHES = ["resolve", "memory", "amplify", "headroom", "load"]

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 110]
PASSIVES = ["low", "high"]

# Targets of the sweep: the specification's limits, and 1.3 times the gain row's
TARGETS = {
    "vout5_mv": ("min", 65),
    "vout5_stress_mv": ("min", 65),
    "pair_margin_mv": ("min", 50),
    "switch_drop_mv": ("max", 100),
    "g_over_budget": ("max", 1.0),
    "wrong_bits": ("max", 0),
    "load_g_us": ("min", 0.5),
    "memory_uv": ("max", 100),
    "bias_margin_mv": ("min", 50),
}

# column, source bench, figure, run label (None for the plain run)
COLUMNS = [
    ("5 mV out (mV)", "amplify", "vout5_mv", None),
    ("+30 mV refs (mV)", "amplify", "vout5_stress_mv", "ref_shift=0.03"),
    ("pair margin (mV)", "headroom", "pair_margin_mv", None),
    ("switch drop (mV)", "headroom", "switch_drop_mv", None),
    ("G (uS)", "headroom", "net_g_us", None),
    ("G budget (uS)", "headroom", "g_budget_us", None),
    ("G / budget", "headroom", "g_over_budget", None),
    ("gm (uS)", "headroom", "pair_gm_us", None),
    ("C (fF)", "headroom", "side_c_ff", None),
    ("tail Vds (mV)", "headroom", "tail_vds_mv", None),
    ("sense CM (mV)", "headroom", "sense_cm_mv", None),
    ("bias margin (mV)", "headroom", "bias_margin_mv", None),
    ("bias device", "headroom", "bias_margin_device", None),
    ("wrong bits", "resolve", "wrong_bits", None),
    ("load G (uS)", "load", "load_g_us", None),
    ("memory (uV)", "memory", "memory_uv", None),
]

# Gain that the 65 mV target needs for 5 mV, and the sensing window
GAIN_TARGET = 13.0
WINDOW_NS = 80.0

FIGURES = re.compile(r"^(\w+) (\S+)((?: \S+=\S+)*): (.*)$")
DEVICE = re.compile(r"^headroom: least saturation margin in the bias generator: (.+)$", re.M)


def points():
    """Every extreme of the range, and the typical corner first."""
    listed = [("tt", "tt", 1.8, 27, None)]
    for process, vdd, temp, passives in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES):
        name = f"{process}_{str(vdd).replace('.', 'v')}_{'m40' if temp < 0 else temp}c_{passives}"
        listed.append((name, process, vdd, temp, passives))
    return listed


def write_config(listed):
    """Add every point as a corner of the block's own configuration."""
    lines = ["# Written by benches/crossings.py", 'include = "signoff/puf.toml"', ""]
    for name, process, vdd, temp, passives in listed:
        if passives is None:
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def parse(text, bench):
    """Figures of each run of one bench, keyed by the run's extra settings."""
    runs = {}
    for line in text.splitlines():
        match = FIGURES.match(line)
        if not match or match.group(1) != bench:
            continue
        extras = [item for item in match.group(3).split() if not item.startswith("vdd=")]
        figures = {}
        for item in match.group(4).split(", "):
            key, _, value = item.partition("=")
            try:
                figures[key] = float(value)
            except ValueError:
                continue
        runs[" ".join(extras) or None] = figures
    return runs


def run(bench, point):
    """Simulate one bench at one point and return its figures by run."""
    name, _, vdd, _, _ = point
    out = RUNS / f"{bench}.{name}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", name, "--at", f"vdd={vdd}",
               "-j", "1", "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    runs = parse(result.stdout, bench)
    if not runs:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"{bench} at {name}: no figure: {' / '.join(tail)}")
    if bench == "headroom":
        runs[None]["bias_margin_device"] = bias_device(out / "spec" / bench / f"{name}_vdd_{vdd}" / "command.log")
    print(f"crossings: {bench} at {name} done", flush=True)
    return runs


def bias_device(log):
    """Role of the bias generator's device with the least saturation margin, from a headroom log."""
    try:
        found = DEVICE.findall(Path(log).read_text(errors="replace"))
    except OSError as error:
        raise RuntimeError(f"{log}: {error}") from error
    if len(found) != 1 or found[0].strip() == "none":
        raise RuntimeError(f"{log}: no device with the least saturation margin")
    return found[0].strip()


def gain(gm_us, g_us, c_ff):
    """Gain of the amplify phase, A = (gm/G)(1 - exp(-G T / C))."""
    return gm_us / g_us * (1 - math.exp(-g_us * WINDOW_NS / c_ff))


def g_budget(gm_us, c_ff):
    """Largest net conductance at which the gain still reaches its target, 0 if none does."""
    if gm_us * WINDOW_NS / c_ff <= GAIN_TARGET:
        return 0.0
    low, high = 1e-6, gm_us
    for _ in range(60):
        middle = (low + high) / 2
        if gain(gm_us, middle, c_ff) > GAIN_TARGET:
            low = middle
        else:
            high = middle
    return low


def value(results, point, bench, figure, label):
    """One figure of one point, or None where its run gave none."""
    runs = results.get((bench, point[0]))
    if not runs:
        return None
    figures = runs.get(label, {})
    if figure == "vout5_stress_mv":
        return figures.get("vout5_mv")
    if figure in ("g_budget_us", "g_over_budget"):
        if not all(name in figures for name in ("pair_gm_us", "side_c_ff", "net_g_us")):
            return None
        budget = g_budget(figures["pair_gm_us"], figures["side_c_ff"])
        if figure == "g_budget_us":
            return budget
        return figures["net_g_us"] / budget if budget > 0 else math.inf
    return figures.get(figure)


def missed(figure, number):
    sense, limit = TARGETS.get(figure, (None, None))
    if number is None:
        return True
    if sense == "min":
        return number < limit
    if sense == "max":
        return number > limit
    return False


def section(title, note, listed, results):
    """The record of one sweep as an RST section."""
    lines = [title, "-" * len(title), "", note, "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Point"]
    lines += [f"     - {heading}" for heading, *_ in COLUMNS]
    worst = {}
    for point in listed:
        lines.append(f"   * - {point[0]}")
        for _, bench, figure, label in COLUMNS:
            number = value(results, point, bench, figure, label)
            if isinstance(number, str):
                lines.append(f"     - {number}")
                continue
            text = "not run" if number is None else f"{number:.4g}"
            if figure in TARGETS and missed(figure, number):
                text += " (miss)"
            lines.append(f"     - {text}")
            if number is not None and figure in TARGETS:
                sense = TARGETS[figure][0]
                best = worst.get(figure)
                if best is None or (number < best[0] if sense == "min" else number > best[0]):
                    worst[figure] = (number, point[0])
    lines += ["", "Worst point of each figure against its target:", ""]
    for heading, _, figure, _ in COLUMNS:
        if figure not in TARGETS:
            continue
        sense, limit = TARGETS[figure]
        if figure in worst:
            number, where = worst[figure]
            verdict = "missed" if missed(figure, number) else "met"
            lines.append(f"- {heading}: {number:.4g} at {where}, "
                         f"{'at least' if sense == 'min' else 'at most'} {limit}, {verdict}")
        else:
            lines.append(f"- {heading}: no figure")
    misses = sum(missed(figure, value(results, point, bench, figure, label))
                 for point in listed for _, bench, figure, label in COLUMNS if figure in TARGETS)
    lines += ["", f"Figures that miss their target or did not run: {misses}.", ""]
    return lines, misses


HEADER = """Crossings
=========

``make crossings`` (``benches/crossings.py``) runs the short benches at every extreme of the
specification's range, every process of the kit (tt, ss, ff, sf, fs) at 1.62 V and 1.98 V,
-40 C and 110 C, with resistors and capacitors both low and both high, and at the typical corner.
It uses one thread a run and eight workers, and takes about ten minutes. Benches that reach the core
through puf_slice simulate its extraction. puf_bias, puf_rows and puf_latch are schematics.

The targets are the specification's limits, with the gain held to 65 mV (1.3 times its limit)
also with both references 30 mV high, the pair's Vds at least 50 mV above its Vdsat, and the
drop across the row and column switches at most 100 mV. The net conductance G of a side has a
budget at each point, the G at which A = (gm/G)(1 - exp(-G T / C)) with T = 80 ns still reaches
13, from the pair's gm and the side's C of the same operating point. A figure that misses is marked (miss). Each section is written by one run of the
generator and names its commit. The section before the repairs comes from an earlier version
of the generator, which held G to 3 uS and printed no gm, C or budget. Edit the generator, not
this file.

"""
MARKER = re.compile(r"Edit the generator, not\s+this file\.\n")


def write_report(title, lines):
    """Replace the section of this title, or add it, and keep the others."""
    sections = []
    if REPORT.exists():
        text = REPORT.read_text()
        parts = MARKER.split(text, 1)
        body = parts[1] if len(parts) == 2 else ""
        current = []
        for line in body.splitlines():
            if current and re.fullmatch(r"-+", line) and len(line) == len(current[-1]):
                sections.append(current[:-1])
                current = [current[-1]]
            current.append(line)
        sections.append(current)
    sections = [part for part in sections if part and any(part)]
    kept = [part for part in sections if part[0] != title]
    if len(kept) == len(sections):
        kept.append(lines)
    else:
        kept = [lines if part[0] == title else part for part in sections]
    REPORT.write_text(HEADER + "\n".join("\n".join(part).strip("\n") + "\n" for part in kept))


def main():
    parser = argparse.ArgumentParser()
    # A section of the same title is replaced, so every sweep names its own
    parser.add_argument("--title", required=True, help="section title, a new one for each sweep")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--points", help="point names, with commas, in place of all")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas")
    arguments = parser.parse_args()

    listed = points()
    if arguments.points:
        wanted = arguments.points.split(",")
        listed = [point for point in listed if point[0] in wanted]
        if len(listed) != len(wanted):
            parser.error("unknown point name")
    write_config(points())

    # Run the long benches first so that the workers finish together
    jobs = [(bench, point) for bench in arguments.benches.split(",") for point in listed]
    print(f"crossings: {len(jobs)} runs on {arguments.workers} workers", flush=True)
    results = {}
    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {pool.submit(run, bench, point): (bench, point) for bench, point in jobs}
        for future, (bench, point) in futures.items():
            try:
                results[(bench, point[0])] = future.result()
            except (RuntimeError, subprocess.TimeoutExpired) as error:
                print(f"crossings: {error}", file=sys.stderr)
                failed += 1

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches", "signoff", ":!benches/crossings.py"],
                           capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes to ip, benches or signoff" if dirty else "")
    note = (f"Run of ``python3 benches/crossings.py --title \"{arguments.title}\"`` on {source}, "
            f"{datetime.date.today().isoformat()}.")
    lines, misses = section(arguments.title, note, listed, results)
    write_report(arguments.title, lines)
    print(f"crossings: {misses} figures miss their target or did not run, record in {REPORT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
