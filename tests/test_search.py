"""The trim search must fail, never pick a code, on a circuit that cannot work."""

import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_search_fails_on_unpowered_circuit():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(
        ["signoff", "sim", "tests/cases/search.toml", "unpowered", "--corner", "typical", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    logs = glob.glob(os.path.join(ROOT, "build/signoff/search.sim.unpowered/spec/unpowered/*/run.log"))
    assert len(logs) == 1, result.stdout + result.stderr
    with open(logs[0]) as handle:
        log = handle.read()
    assert result.returncode != 0
    assert "trim search failed" in log
    assert "trim_code =" not in log
