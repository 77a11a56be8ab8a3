# Enrollment sequencer bench

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("puf_read_ctrl.sv", "puf_enroll.sv", "puf_ctrl.sv")]
BENCH = ROOT / "benches" / "sequencer_tb.sv"
CELLS = 48
WORDS = CELLS * 15
STEPS = range(7, 0, -1)

NAME = re.compile(r"^[A-Za-z0-9_.-]+$")
WORD = re.compile(r"^[0-9a-fA-F]{4}$")
EXPECT = re.compile(r"^([0-9a-fA-F]{12}) ([0-7]) ([01])$")
ENROLLMENT = re.compile(r"^sequencer_tb: enrollment (\d+) mask (\S+) step (\S+) fail (\S+) "
                        r"done (\d+) cycles (\d+)$", re.MULTILINE)
FAILURES = re.compile(r"^sequencer_tb: failures (\d+)$", re.MULTILINE)
ENROLLMENTS = 2


def log(message):
    print(f"sequencer: {message}", file=sys.stderr, flush=True)


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error


def case_names(folder):
    """Return the case names listed in cases.txt, one a line."""
    names = [line.strip() for line in read_lines(folder / "cases.txt") if line.strip()]
    if not names:
        raise ValueError(f"{folder / 'cases.txt'} lists no case")
    for name in names:
        if not NAME.match(name):
            raise ValueError(f"{folder / 'cases.txt'}: {name!r} is not a case name")
    if len(set(names)) != len(names):
        raise ValueError(f"{folder / 'cases.txt'} lists a case twice")
    return names


def check_answers(path):
    """Check that a reads table holds exactly one 4-digit hex word for every address and code."""
    lines = read_lines(path)
    if len(lines) != WORDS:
        raise ValueError(f"{path} has {len(lines)} lines, expected {WORDS}")
    for number, line in enumerate(lines, start=1):
        if not WORD.match(line.strip()):
            raise ValueError(f"{path}:{number}: {line!r} is not a 4-digit hex word")


def read_expect(path):
    """Return (mask, step, fail) from an expect file."""
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) != 1:
        raise ValueError(f"{path} has {len(lines)} lines, expected one")
    match = EXPECT.match(lines[0].strip())
    if not match:
        raise ValueError(f"{path}: {lines[0]!r} is not MASK STEP FAIL")
    mask, step, fail = int(match.group(1), 16), int(match.group(2)), int(match.group(3))
    if (fail == 1) != (step == 0):
        raise ValueError(f"{path}: step {step} with fail {fail}")
    if fail and mask != (1 << CELLS) - 1:
        raise ValueError(f"{path}: a failed enrollment with cells kept")
    return mask, step, fail


def parse_summary(text):
    """Return the result of each enrollment and the failure count, or raise when a line is missing."""
    found = ENROLLMENT.findall(text)
    numbers = [int(row[0]) for row in found]
    if numbers != list(range(1, ENROLLMENTS + 1)):
        raise ValueError(f"the bench printed enrollments {numbers}, expected 1 and 2 in turn")
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        raise ValueError(f"the bench printed {len(counts)} failure counts, expected one")
    enrollments = [{"mask": mask, "step": step, "fail": fail, "done": int(done),
                    "cycles": int(cycles)} for _, mask, step, fail, done, cycles in found]
    return {"enrollments": enrollments, "failures": int(counts[0])}


def summary_line(line):
    return bool(ENROLLMENT.match(line) or FAILURES.match(line))


def mismatches(expect, outcome):
    """Count the differences of mask, step, fail and the done strobe from the expected ones."""
    mask, step, fail = expect
    count = 0
    if outcome["mask"].lower() != f"{mask:012x}":
        count += 1
    if outcome["step"] != str(step):
        count += 1
    if outcome["fail"] != str(fail):
        count += 1
    if outcome["done"] != 1:
        count += 1
    return count


def compile_bench(image, sources):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog exited with {result.returncode}:\n{result.stdout}{result.stderr}")


def simulate(image, arguments):
    """Run a compiled bench and return its output, which must end without a simulator error."""
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def write_cases(folder):
    """Run the model's case writer into folder."""
    log(f"writing the model's cases into {folder}")
    result = subprocess.run([sys.executable, "-m", "model.sequencer_cases", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        raise ValueError(f"the model's case writer exited with {result.returncode}: {lines[-1]}\n"
                         + "\n".join(lines))


def run(case_folder, work):
    """Simulate every case and return the printed figures."""
    names = case_names(case_folder)
    cases = []
    for name in names:
        check_answers(case_folder / f"{name}.reads.hex")
        cases.append((name, read_expect(case_folder / f"{name}.expect")))
    log(f"{len(cases)} cases in {case_folder}")

    image = work / "sequencer_tb.vvp"
    compile_bench(image, RTL + [BENCH])

    failures = 0
    reached = {}
    for index, (name, expect) in enumerate(cases):
        # Enroll again from the next case's table, the last case from the first one's
        second, second_expect = cases[(index + 1) % len(cases)]

        # Vary the start against the SoC read and the SoC addresses from case to case
        arguments = [f"+reads={case_folder / f'{name}.reads.hex'}",
                     f"+second={case_folder / f'{second}.reads.hex'}", f"+lead={index % 13}",
                     f"+first={7 * index % CELLS}", f"+last={(7 * index + 23) % CELLS}"]
        text = simulate(image, arguments)
        for line in text.splitlines():
            if line.startswith("sequencer_tb:") and not summary_line(line):
                log(f"{name}: {line}")
        outcome = parse_summary(text)
        count = outcome["failures"]
        for label, wanted, enrolled in zip((name, second), (expect, second_expect),
                                           outcome["enrollments"]):
            count += mismatches(wanted, enrolled)
            log(f"{name}: {label} expected mask {wanted[0]:012x} step {wanted[1]} fail {wanted[2]}, "
                f"enrolled mask {enrolled['mask']} step {enrolled['step']} fail {enrolled['fail']} "
                f"in {enrolled['cycles']} cycles")
        failures += count
        reached[expect[1]] = reached.get(expect[1], 0) + 1
        log(f"{name}: {count} failures")

    # Show the steps that the cases reach
    listing = ", ".join(f"step {step}: {reached.get(step, 0)}" for step in STEPS)
    log(f"cases reaching {listing}, failure flag: {reached.get(0, 0)}")
    return {"cases": len(cases), "steps_reached": sum(1 for step in STEPS if step in reached),
            "fail_cases": reached.get(0, 0), "failures": failures}


def main():
    parser = argparse.ArgumentParser(description="Enrollment sequencer bench around the model's cases")
    parser.add_argument("--cases", type=Path, help="folder of cases to use in place of the model's")
    options = parser.parse_args()

    try:
        with tempfile.TemporaryDirectory(prefix="sequencer_") as scratch:
            work = Path(os.environ.get("SIGNOFF_DIR") or scratch).resolve()
            case_folder = options.cases.resolve() if options.cases else work / "cases"
            if not options.cases:
                case_folder.mkdir(parents=True, exist_ok=True)
                write_cases(case_folder)
            result = run(case_folder, work)
    except ValueError as error:
        print(f"sequencer: error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
