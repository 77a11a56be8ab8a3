# CI budget script

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import budget  # noqa: E402

START = 1.8e9


def touch(path, seconds, text="x\n"):
    """Write a file and set its time to START plus seconds."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + seconds, START + seconds))


def bench_run(folder, begin, end):
    touch(folder / "run.sp", begin)
    touch(folder / "run.log", end)


def report(folder, name="puf", faults="pass", drc=None):
    checks = {"lock": {"status": "pass", "seconds": 0.0},
              "spec": {"status": "pass", "seconds": 500.0},
              "faults": {"status": faults, "seconds": 100.0},
              "lef": {"status": "n/a", "seconds": 0.0}}
    if drc is not None:
        checks["drc"] = {"status": "pass", "seconds": drc}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(
        {"name": name, "version": "1.6c", "verdict": "PASS", "checks": checks}))


def spec_folder(tmp_path, first, second):
    folder = tmp_path / "puf"
    report(folder, faults="n/a")
    bench_run(folder / "spec" / "resolve" / "tt", 0, first)
    bench_run(folder / "spec" / "resolve" / "ss_cold", 5, 5 + second)
    bench_run(folder / "spec" / "amplify" / "tt", 0, 30)
    return folder


def rows_by_name(rows):
    return {name: (count, seconds) for _, name, count, seconds in rows}


@pytest.mark.parametrize("first, second", [(60, 180), (180, 60)])
def test_unequal_runs(tmp_path, first, second):
    print(f"resolve runs of {first} s and {second} s")
    _, rows = budget.budget(spec_folder(tmp_path, first, second))
    rows = rows_by_name(rows)
    assert rows["resolve"][0] == 2
    assert rows["resolve"][1] == pytest.approx(240, abs=0.1)
    assert rows["amplify"] == (1, pytest.approx(30, abs=0.1))


def test_table_total(tmp_path):
    print("total of a known folder in core-minutes")
    folder = spec_folder(tmp_path, 60, 180)
    report(folder, faults="n/a", drc=90)
    text = budget.table([(folder, *budget.budget(folder))])
    assert "| puf | spec | resolve | 2 | 4.00 |" in text
    assert "| puf | spec | amplify | 1 | 0.50 |" in text
    assert "| puf | check | drc |  | 1.50 |" in text
    assert "| Total |  |  | 3 | 6.00 |" in text
    assert "lef" not in text
    assert "SIGNOFF PASS" in text


def test_pool_counts_each_process(tmp_path):
    print("four samples at once inside a 100 s run")
    run = tmp_path / "model" / "tt"
    touch(run / "command.log.cmd", 0)
    for sample in range(4):
        touch(run / f"sample_{sample}" / "sample.sp", 10)
        touch(run / f"sample_{sample}" / "sample.log", 70)
    touch(run / "command.log", 100)
    assert budget.core_seconds(run) == pytest.approx(40 + 4 * 60, abs=0.1)


def test_sequential_subfolders_count_once(tmp_path):
    print("two samples one after the other inside a 100 s run")
    run = tmp_path / "model" / "tt"
    touch(run / "command.log.cmd", 0)
    touch(run / "sample_1" / "sample.sp", 10)
    touch(run / "sample_1" / "sample.log", 40)
    touch(run / "sample_2" / "sample.sp", 50)
    touch(run / "sample_2" / "sample.log", 90)
    touch(run / "command.log", 100)
    assert budget.core_seconds(run) == pytest.approx(100, abs=0.1)


def test_output_tree_counts_once(tmp_path):
    print("a flow whose tool writes two folders of its tree at once inside a 100 s run")
    run = tmp_path / "flow" / "tt"
    touch(run / "command.log.cmd", 0)
    for part in ("logs", "results"):
        touch(run / "orfs" / part / "first", 10)
        touch(run / "orfs" / part / "last", 90)
    touch(run / "command.log", 100)
    assert budget.core_seconds(run) == pytest.approx(100, abs=0.1)


def fault_folder(tmp_path, cores):
    """A fault whose copy ran two offsets runs that overlap, with 20 s of its own work."""
    folder = tmp_path / "puf"
    report(folder)
    bench_run(folder / "spec" / "amplify" / "tt", 0, 30)
    fault = folder / "faults" / "latch"
    touch(fault / "patch.log.cmd", 100)
    touch(fault / "patch.log", 101)
    touch(fault / "run.log.cmd", 101, f"signoff run signoff/puf.toml --only =spec -j {cores} --seed 0\n")
    bench_run(fault / "run" / "spec" / "offsets" / "tt", 110, 170)
    bench_run(fault / "run" / "spec" / "offsets" / "ss_cold", 110, 200)
    touch(fault / "run.log", 210)
    return folder


def test_fault(tmp_path):
    print("fault with two runs at once on two cores and 20 s of its own work")
    _, rows = budget.budget(fault_folder(tmp_path, 2))
    count, seconds = rows_by_name(rows)["latch (offsets)"]
    assert count == 2
    assert seconds == pytest.approx(1 + 19 + 60 + 90, abs=0.1)


def test_fault_on_one_core(tmp_path):
    print("fault whose second run waited for the copy's one core")
    _, rows = budget.budget(fault_folder(tmp_path, 1))
    count, seconds = rows_by_name(rows)["latch (offsets)"]
    assert count == 2
    assert seconds == pytest.approx(1 + 19 + 90, abs=0.1)


def test_fault_without_cores_fails(tmp_path):
    print("fault whose command line gives no -j")
    folder = fault_folder(tmp_path, 2)
    touch(folder / "faults" / "latch" / "run.log.cmd", 101, "signoff run signoff/puf.toml --only =spec\n")
    with pytest.raises(budget.BudgetError, match="no -j"):
        budget.budget(folder)


def test_link_to_old_file(tmp_path):
    print("a run that links to a build product from an hour before")
    product = tmp_path / "build" / "bench.vvp"
    touch(product, -3600)
    run = tmp_path / "spec" / "read" / "tt"
    bench_run(run, 0, 120)
    (run / "cosim").symlink_to(product)
    os.utime(run / "cosim", (START + 1, START + 1), follow_symlinks=False)
    assert budget.core_seconds(run) == pytest.approx(120, abs=0.1)


def test_missing_folder_fails(tmp_path):
    print("a folder that is not there")
    with pytest.raises(budget.BudgetError):
        budget.budget(tmp_path / "nothing")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "budget.py"), str(tmp_path / "nothing")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_run_fails(tmp_path):
    print("a run folder without files")
    folder = spec_folder(tmp_path, 60, 180)
    (folder / "spec" / "amplify" / "ff_hot").mkdir()
    with pytest.raises(budget.BudgetError, match="no files"):
        budget.budget(folder)


def test_missing_fault_folder_fails(tmp_path):
    print("faults stage run, but no folder")
    folder = tmp_path / "puf"
    report(folder)
    bench_run(folder / "spec" / "amplify" / "tt", 0, 30)
    with pytest.raises(budget.BudgetError, match="faults"):
        budget.budget(folder)


def test_report_without_checks_fails(tmp_path):
    print("a report without its checks")
    folder = spec_folder(tmp_path, 60, 180)
    (folder / "report.json").write_text(json.dumps({"name": "puf", "version": "1.6c", "verdict": "PASS"}))
    with pytest.raises(budget.BudgetError, match="checks"):
        budget.budget(folder)


def test_run_of_one_time_fails(tmp_path):
    print("a run whose files all carry one time")
    folder = spec_folder(tmp_path, 60, 180)
    bench_run(folder / "spec" / "amplify" / "ss_cold", 40, 40)
    with pytest.raises(budget.BudgetError, match="span"):
        budget.budget(folder)
