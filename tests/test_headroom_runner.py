# Headroom runner: its devices named by their terminals

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import headroom  # noqa: E402
from model.simulate import SimulationError  # noqa: E402


def every_role():
    """One stand-in device for each side of the pair and each bias role, named after its place."""
    found = []
    for number, (model, gate, ends) in enumerate([headroom.PAIR_P, headroom.PAIR_N] + list(headroom.BIAS_ROLES.values())):
        channel = ends + ["elsewhere"] if len(ends) == 1 else ends
        found.append((f"xtest.x{number}", model, [channel[0], gate, channel[1], "0"]))
    return found


def test_resolve_names_every_device():
    print("resolving a stand-in with one device for each role")
    names, roles = headroom.resolve(every_role(), "")
    assert names["pair_p"] == "m.xtest.x0.msky130_fd_pr__nfet_01v8"
    assert names["pair_n"] == "m.xtest.x1.msky130_fd_pr__nfet_01v8"
    assert len(roles) == len(headroom.BIAS_ROLES)
    assert roles["m.xtest.x2.msky130_fd_pr__pfet_01v8_lvt"] == "resistor bias diode"
    assert names["bias_devices"].split() == list(roles)


def test_resolve_drain_and_source_swapped():
    print("the pair drawn source first")
    found = every_role()
    path, model, nets = found[0]
    found[0] = (path, model, [nets[2], nets[1], nets[0], nets[3]])
    names, _ = headroom.resolve(found, "")
    assert names["pair_p"] == "m.xtest.x0.msky130_fd_pr__nfet_01v8"


def test_resolve_refuses_missing_and_doubled_devices():
    print("a missing bias role and a doubled pair side")
    found = every_role()
    with pytest.raises(SimulationError, match="no device matches the loop driver"):
        headroom.resolve([device for device in found if device[2][1] != "xbias.out"], "")
    with pytest.raises(SimulationError, match="2 devices match pair_p"):
        headroom.resolve(found + [("xtest.extra", found[0][1], found[0][2])], "")


def test_runner_outside_signoff_fails(tmp_path):
    print("the runner with no corner set")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], capture_output=True,
                            text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr and " = " not in result.stdout
