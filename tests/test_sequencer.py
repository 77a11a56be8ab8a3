# Enrollment sequencer and reset benches

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer"
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402
import sequencer_reset  # noqa: E402

FIRST_LINE = "sequencer_tb: enrollment 1 mask 810000420009 step 7 fail 0 done 1 cycles 18443\n"
SECOND_LINE = "sequencer_tb: enrollment 2 mask ffffffffffff step 0 fail 1 done 1 cycles 129031\n"
FAILURES_LINE = "sequencer_tb: failures 0\n"
GOOD_SUMMARY = FIRST_LINE + SECOND_LINE + FAILURES_LINE


def run_script(script, *arguments, root=ROOT):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(root / "benches" / script), *arguments],
                          capture_output=True, text=True, env=environment, cwd=root)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: int(value) for name, value in pairs}


def judged(*arguments, root=ROOT):
    result = run_script("sequencer.py", *arguments, root=root)
    print(result.stderr)
    assert result.returncode == 0
    return figures(result.stdout)


def one_case(folder, name="steady", expect=None):
    """Copy one known case into folder, optionally with another expect line."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{name}.reads.hex", folder / f"{name}.reads.hex")
    if expect is None:
        shutil.copy(CASES / f"{name}.expect", folder / f"{name}.expect")
    else:
        (folder / f"{name}.expect").write_text(expect + "\n")
    (folder / "cases.txt").write_text(name + "\n")
    return folder


def enroll(words):
    """Enroll a reads table in Python: 16 reads at +step and at -step, at least 32 cells kept."""
    mask = 0
    for step in range(7, 0, -1):
        mask = 0
        for address in range(48):
            reads = {(words[address * 15 + 7 + code] >> read) & 1
                     for code in (step, -step) for read in range(16)}
            if len(reads) > 1:
                mask |= 1 << address
        if 48 - bin(mask).count("1") >= 32:
            return mask, step, 0
    return (1 << 48) - 1, 0, 1


def test_own_cases_agree_with_python_enrollment():
    names = sequencer.case_names(CASES)
    for name in names:
        words = [int(line, 16) for line in (CASES / f"{name}.reads.hex").read_text().split()]
        print(f"{name}: enrolled in Python")
        assert enroll(words) == sequencer.read_expect(CASES / f"{name}.expect")
    steps = {sequencer.read_expect(CASES / f"{name}.expect")[1] for name in names}
    assert steps == {7, 4, 1, 0}


def test_known_cases_pass():
    print("four known cases, steps 7, 4 and 1 and the failure flag")
    values = judged("--cases", str(CASES))
    assert values == {"cases": 4, "steps_reached": 3, "fail_cases": 1, "failures": 0}


# A single case is also its own second enrollment, so each wrong field counts twice
@pytest.mark.parametrize("expect, failures", [
    ("810000420008 7 0", 2),
    ("810000420009 6 0", 2),
    ("010000420009 5 0", 4),
    ("ffffffffffff 0 1", 6),
])
def test_wrong_expectation_counted(tmp_path, expect, failures):
    print(f"steady case, enrolled twice, against {expect}")
    values = judged("--cases", str(one_case(tmp_path, expect=expect)))
    assert values["failures"] == failures
    assert values["cases"] == 1


def test_steps_reached_from_expectations(tmp_path):
    folder = tmp_path / "cases"
    for name in ("steady", "failed"):
        one_case(folder, name)
    (folder / "cases.txt").write_text("steady\nfailed\n")
    values = judged("--cases", str(folder))
    assert values == {"cases": 2, "steps_reached": 1, "fail_cases": 1, "failures": 0}


def garble(folder, name, edit):
    path = folder / name
    path.write_text(edit(path.read_text()))


GARBLED = {
    "no cases.txt": lambda folder: (folder / "cases.txt").unlink(),
    "empty cases.txt": lambda folder: (folder / "cases.txt").write_text("\n"),
    "case listed twice": lambda folder: (folder / "cases.txt").write_text("steady\nsteady\n"),
    "bad case name": lambda folder: (folder / "cases.txt").write_text("steady case\n"),
    "no reads table": lambda folder: (folder / "steady.reads.hex").unlink(),
    "no expect file": lambda folder: (folder / "steady.expect").unlink(),
    "short reads table": lambda folder: garble(folder, "steady.reads.hex",
                                               lambda text: text.split("\n", 1)[1]),
    "long reads table": lambda folder: garble(folder, "steady.reads.hex",
                                              lambda text: text + "0000\n"),
    "five-digit word": lambda folder: garble(folder, "steady.reads.hex",
                                             lambda text: "00000" + text[4:]),
    "non-hex word": lambda folder: garble(folder, "steady.reads.hex",
                                          lambda text: "00g0" + text[4:]),
    "step out of range": lambda folder: (folder / "steady.expect").write_text("810000420009 8 0\n"),
    "step with fail": lambda folder: (folder / "steady.expect").write_text("810000420009 3 1\n"),
    "no step with no fail": lambda folder: (folder / "steady.expect").write_text("810000420009 0 0\n"),
    "fail with cells kept": lambda folder: (folder / "steady.expect").write_text("810000420009 0 1\n"),
    "short mask": lambda folder: (folder / "steady.expect").write_text("10000420009 7 0\n"),
    "long mask": lambda folder: (folder / "steady.expect").write_text("0810000420009 7 0\n"),
    "two expect lines": lambda folder: (folder / "steady.expect").write_text("810000420009 7 0\n"
                                                                             "810000420009 7 0\n"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_or_missing_case_fails(tmp_path, case):
    print(f"case folder with {case}")
    folder = one_case(tmp_path / "cases")
    GARBLED[case](folder)
    result = run_script("sequencer.py", "--cases", str(folder))
    print(result.stderr)
    assert result.returncode != 0
    assert "sequencer: error:" in result.stderr
    assert " = " not in result.stdout


def test_summary_parsed():
    outcome = sequencer.parse_summary("sequencer_tb: FAIL at 10 ns: something\n" + GOOD_SUMMARY)
    assert outcome == {
        "enrollments": [
            {"mask": "810000420009", "step": "7", "fail": "0", "done": 1, "cycles": 18443},
            {"mask": "ffffffffffff", "step": "0", "fail": "1", "done": 1, "cycles": 129031},
        ],
        "failures": 0,
    }


@pytest.mark.parametrize("text", [
    "",
    "sequencer_tb: error: no +reads=FILE\n",
    FIRST_LINE + SECOND_LINE,
    FIRST_LINE + FAILURES_LINE,
    SECOND_LINE + FIRST_LINE + FAILURES_LINE,
    FIRST_LINE + FIRST_LINE + SECOND_LINE + FAILURES_LINE,
    GOOD_SUMMARY + FAILURES_LINE,
    GOOD_SUMMARY.replace("failures 0", "failures"),
    GOOD_SUMMARY.replace(" cycles 18443", ""),
])
def test_summary_missing_fails(text):
    with pytest.raises(ValueError):
        sequencer.parse_summary(text)


def test_mismatches_counted_one_each():
    expect = (0x810000420009, 7, 0)
    outcome = sequencer.parse_summary(GOOD_SUMMARY)["enrollments"][0]
    assert sequencer.mismatches(expect, outcome) == 0
    assert sequencer.mismatches(expect, dict(outcome, mask="81000042000x")) == 1
    assert sequencer.mismatches(expect, dict(outcome, step="x")) == 1
    assert sequencer.mismatches(expect, dict(outcome, done=0)) == 1
    assert sequencer.mismatches(expect, dict(outcome, done=2)) == 1
    assert sequencer.mismatches(expect, dict(outcome, step="0", fail="1")) == 2


def project_copy(folder):
    """Copy the RTL and benches, so the runner's own root is folder."""
    for name in ("rtl", "benches"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def test_model_writer_used_and_required(tmp_path):
    root = project_copy(tmp_path / "project")
    print("no model package")
    result = run_script("sequencer.py", root=root)
    assert result.returncode != 0
    assert "case writer exited" in result.stderr
    assert " = " not in result.stdout

    print("a writer that copies the steady case")
    model = root / "model"
    model.mkdir()
    (model / "__init__.py").write_text("")
    (model / "sequencer_cases.py").write_text(
        "import shutil, sys\n"
        "from pathlib import Path\n"
        f"source = Path({str(CASES)!r})\n"
        "for name in ('steady.reads.hex', 'steady.expect'):\n"
        "    shutil.copy(source / name, Path(sys.argv[1]) / name)\n"
        "(Path(sys.argv[1]) / 'cases.txt').write_text('steady\\n')\n")
    assert judged(root=root) == {"cases": 1, "steps_reached": 1, "fail_cases": 0, "failures": 0}

    print("a writer that fails")
    (model / "sequencer_cases.py").write_text("import sys\nsys.exit('no population')\n")
    result = run_script("sequencer.py", root=root)
    assert result.returncode != 0
    assert "no population" in result.stderr


def planted(folder, fault):
    """Copy the project and apply one fault patch to the copy."""
    root = project_copy(folder)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    print(f"applying {patch.name} to a copy")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True)
    return root


# The failed case runs first, so its first enrollment takes the start pulse
# below step 7 and its second enrollment, from the steady case, must clear
# enroll_fail.
@pytest.mark.parametrize("fault", ["enroll_step_low", "enroll_fail_kept", "enroll_restart_busy", "wake_too_short",
                                   "lock_cleared_by_read"])
def test_planted_fault_caught(tmp_path, fault):
    root = planted(tmp_path / "project", fault)
    folder = tmp_path / "cases"
    for name in ("failed", "steady"):
        one_case(folder, name)
    (folder / "cases.txt").write_text("failed\nsteady\n")
    values = judged("--cases", str(folder), root=root)
    assert values["failures"] > 0


def test_reset_bench_clean():
    result = run_script("sequencer_reset.py")
    print(result.stderr)
    assert result.returncode == 0
    assert result.stdout == "unknown_outputs = 0\n"


def test_reset_fault_caught(tmp_path):
    root = planted(tmp_path / "project", "psel_mag_no_reset")
    result = run_script("sequencer_reset.py", root=root)
    print(result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["unknown_outputs"] > 0


@pytest.mark.parametrize("text", [
    "",
    "sequencer_reset_tb: error: enrollment still busy after reset\n",
    "sequencer_reset_tb: 100 samples, 0 unknown outputs\n",
    "sequencer_reset_tb: 41074 samples, 0 unknown outputs\n" * 2,
])
def test_reset_summary_missing_fails(text):
    with pytest.raises(ValueError):
        sequencer_reset.parse_summary(text)


def test_reset_summary_parsed():
    assert sequencer_reset.parse_summary("sequencer_reset_tb: 41074 samples, 3 unknown outputs\n") == (41074, 3)
