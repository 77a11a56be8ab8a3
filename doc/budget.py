# CI time budget of sign-off runs

import argparse
import json
import re
import sys
import time
from pathlib import Path

STAGES = ("spec", "faults")


class BudgetError(Exception):
    pass


def log(message):
    print(f"budget: {message}", file=sys.stderr, flush=True)


def interval(folder):
    """Return the first and last modification time of the files under a folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"{folder} is not a folder")
    # Take a link's own time, since a run may link to a build product made long before it
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_symlink() or path.is_file()]
    if not times:
        raise BudgetError(f"{folder} holds no files")
    return min(times), max(times)


def union_length(intervals):
    """Return the length of time covered by at least one interval."""
    total = 0.0
    end = None
    for start, stop in sorted(intervals):
        if end is None or start > end:
            total += stop - start
            end = stop
        elif stop > end:
            total += stop - end
            end = stop
    return total


def core_seconds(run):
    """Return the core seconds of one run folder.

    A run is one process on one core, except that a command bench may start a
    pool of its own. Each subfolder is then taken as a process of its own, and
    time that several subfolders share is counted once for each of them. Deeper
    folders belong to their subfolder's process, as the folders of a tool's
    output tree do.
    """
    start, stop = interval(run)
    if stop <= start:
        raise BudgetError(f"{run}: every file has the same time, so its span cannot be read")
    children = [child for child in sorted(Path(run).iterdir())
                if child.is_dir() and not child.is_symlink()
                and any(path.is_file() for path in child.rglob("*"))]
    if not children:
        return stop - start
    spans = [interval(child) for child in children]
    inside = sum(stop_ - start_ for start_, stop_ in spans if stop_ > start_)
    return stop - start - union_length(spans) + inside


def run_folders(stage_folder):
    """Return {bench: [run folders]} below a folder of benches."""
    stage_folder = Path(stage_folder)
    if not stage_folder.is_dir():
        raise BudgetError(f"{stage_folder} is missing")
    benches = {}
    for bench in sorted(path for path in stage_folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise BudgetError(f"{bench} holds no run folders")
        benches[bench.name] = runs
    if not benches:
        raise BudgetError(f"{stage_folder} holds no bench folders")
    return benches


def command_seconds(folder, name):
    """Return the time from NAME.log.cmd to NAME.log, None when the step was not run."""
    command = Path(folder) / f"{name}.log.cmd"
    output = Path(folder) / f"{name}.log"
    if not command.exists():
        return None
    if not output.exists():
        raise BudgetError(f"{output} is missing, so the step did not finish")
    seconds = output.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise BudgetError(f"{output} is older than its command")
    return seconds


def check_seconds(report, skip):
    """Return {check: seconds} of the checks that ran, from a report."""
    seconds = {}
    for name, check in report["checks"].items():
        if name in skip or check.get("status") == "n/a":
            continue
        if not isinstance(check.get("seconds"), (int, float)):
            raise BudgetError(f"check {name} gives no seconds")
        seconds[name] = float(check["seconds"])
    return seconds


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    missing = [key for key in ("name", "version", "verdict", "checks") if key not in report]
    if missing:
        raise BudgetError(f"{path} gives no {', '.join(missing)}")
    return report


def copy_cores(folder):
    """Return the cores that a fault's copy was given, from the -j of its command line."""
    path = Path(folder) / "run.log.cmd"
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    match = re.search(r"\s-j\s+(\d+)(\s|$)", text)
    if not match or int(match.group(1)) < 1:
        raise BudgetError(f"{path} gives no -j with a number of cores")
    return int(match.group(1))


def fault_row(folder):
    """Return the bench runs and the core seconds of one planted fault."""
    folder = Path(folder)
    benches = run_folders(folder / "run" / "spec")
    runs = [run for folder_runs in benches.values() for run in folder_runs]

    # Count the bench runs once each, and the copy's own work once
    # A run that waits for one of the copy's cores already has its folder, so the
    # runs together take no more than the copy's cores over their union.
    spans = [interval(run) for run in runs]
    simulated = min(sum(core_seconds(run) for run in runs), copy_cores(folder) * union_length(spans))
    copy = command_seconds(folder, "run")
    if copy is None:
        raise BudgetError(f"{folder} holds no run.log.cmd")
    serial = copy - union_length(spans)
    for step in ("patch", "build"):
        serial += command_seconds(folder, step) or 0.0
    return sorted(benches), len(runs), simulated + max(serial, 0.0)


def budget(folder):
    """Return the report and the rows (stage, name, runs, core seconds) of one sign-off folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"{folder} is missing")
    report = read_report(folder)
    rows = []

    # Time the checks that simulate nothing
    for name, seconds in check_seconds(report, STAGES).items():
        rows.append(("check", name, None, seconds))

    # Time the spec stage bench by bench
    for bench, runs in run_folders(folder / "spec").items():
        log(f"{report['name']}: {bench}, runs: {len(runs)}")
        rows.append(("spec", bench, len(runs), sum(core_seconds(run) for run in runs)))

    # Time each planted fault with its copy
    faults = folder / "faults"
    if report["checks"].get("faults", {}).get("status", "n/a") != "n/a":
        if not faults.is_dir():
            raise BudgetError(f"{faults} is missing")
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            log(f"{report['name']}: fault {fault.name}")
            benches, count, seconds = fault_row(fault)
            rows.append(("faults", f"{fault.name} ({', '.join(benches)})", count, seconds))
    return report, rows


def minutes(seconds):
    value = seconds / 60
    return "< 0.01" if value < 0.01 else f"{value:.2f}"


def table(sources, rst=False):
    """Return the table of every folder's rows with a line that names the runs."""
    lines = []
    for folder, report, _ in sources:
        written = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((Path(folder) / "report.json").stat().st_mtime))
        lines.append(f"From `signoff run` of {report['name']} in {folder} (signoff {report['version']}, "
                     f"SIGNOFF {report['verdict']}, report written {written}).")
    lines.append("")

    header = ("Configuration", "Stage", "Bench or check", "Runs", "Core-minutes")
    body = [(report["name"], stage, name, "" if count is None else str(count), minutes(seconds))
            for _, report, rows in sources for stage, name, count, seconds in rows]
    runs = sum(count for _, _, rows in sources for _, _, count, _ in rows if count is not None)
    total = sum(seconds for _, _, rows in sources for _, _, _, seconds in rows)
    body.append(("Total", "", "", str(runs), minutes(total)))

    # Write the rows in the README's Markdown or as an RST list table
    if rst:
        lines += [".. list-table::", "   :header-rows: 1", ""]
        for row in [header] + body:
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {cell}" for cell in row[1:]]
    else:
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|---|---|---|---:|---:|")
        lines += ["| " + " | ".join(row) + " |" for row in body]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Core-minutes of finished sign-off runs, bench by bench")
    parser.add_argument("folders", nargs="+", help="run folders such as build/signoff/puf")
    parser.add_argument("--rst", action="store_true", help="write an RST list table in place of Markdown")
    options = parser.parse_args(arguments)
    try:
        sources = []
        for folder in options.folders:
            log(f"reading {folder}")
            report, rows = budget(folder)
            sources.append((folder, report, rows))
        sys.stdout.write(table(sources, options.rst))
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
