# Crossings of the specification's ranges

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
REPORT = Path("doc/crossings.rst")
# The offsets bench runs 40 mismatch samples, so it goes first.
BENCHES = ["offsets", "read", "amplify", "memory", "headroom", "load", "resolve", "noise", "preselect",
           "bias_loop", "startup"]

# corner, extra --at setting, description
CROSSINGS = [
    ("ss_cold", "vdd=1.98", "slow and cold at the high supply (1.98 V)"),
    ("ff_hot", "vdd=1.62", "fast and hot at the low supply (1.62 V)"),
    ("ss_cold_passives_low", None, "slow transistors, cold, 1.62 V, with low resistors and capacitors"),
    ("ff_hot_passives_high", None, "fast transistors, hot, 1.98 V, with high resistors and capacitors"),
]

ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")


def run(bench, corner, at):
    """Run one bench at one crossing and return its row lines, or raise."""
    out = f"build/signoff/crossings/{bench}.{corner}.{at or 'corner'}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
    if at:
        command += ["--at", at]
    print(f"crossings: {bench} at {corner} {at or ''}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    rows = [ROW.match(line) for line in result.stdout.splitlines()]
    rows = [(match.group(1), match.group(2), match.group(3)) for match in rows if match]
    # A missed row also ends the run non-zero, so only a run that judged no row is an error.
    if not rows:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"{bench} at {corner} {at or ''}: no row judged: {' / '.join(tail)}")
    return rows


def main():
    jobs = [(bench, corner, at, text) for bench in BENCHES for corner, at, text in CROSSINGS]
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as pool:
        futures = [pool.submit(run, bench, corner, at) for bench, corner, at, _ in jobs]
        results = []
        failed = False
        for (bench, corner, at, text), future in zip(jobs, futures):
            try:
                rows = future.result()
            except (RuntimeError, subprocess.TimeoutExpired) as error:
                print(f"crossings: {error}", file=sys.stderr)
                rows = [("(bench)", "did not run", str(error))]
                failed = True
            results.append((bench, corner, at, text, rows))

    # Write the record
    lines = [
        "Crossings",
        "=========",
        "",
        "This file is written by ``make crossings`` (``benches/crossings.py``), which runs each block's",
        "bench once, outside CI, at crossings of the specification's ranges beyond its three corners.",
        "The crossing ss_cold_passives_low has since become a corner of the sign-off configuration.",
        "Benches that reach the core through puf_slice simulate its extraction, and the offsets",
        "bench uses schematic blocks. Every row is judged at every crossing, so switch_drop,",
        "which holds at the slow, cold corners alone, shows as missed at the fast crossings, where",
        "the switches run as cascodes and the pair keeps its margin (pair_headroom).",
        "Edit the generator, not this file.",
        "",
    ]
    for corner, at, text in CROSSINGS:
        lines += [text[0].upper() + text[1:], "-" * len(text), "",
                  f"Corner ``{corner}``" + (f" with ``--at {at}``." if at else "."), "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Row",
                  "     - Status", "     - Figure"]
        for bench, row_corner, row_at, _, rows in results:
            if (row_corner, row_at) != (corner, at):
                continue
            for name, status, figure in rows:
                lines += [f"   * - {bench}", f"     - {name}", f"     - {status}", f"     - {figure}"]
        lines.append("")
    REPORT.write_text("\n".join(lines))
    missed = sum(status != "met" for *_, rows in results for _, status, _ in rows)
    print(f"crossings: {missed} rows missed or not run, record in {REPORT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
