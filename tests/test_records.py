import hashlib
import json

import pytest

from measure import records
from measure.signals import ReadoutError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband transimpedance at 100 kHz, 1 MHz range | at least 78.5, at most 81.5 | 78.98 | dBOhm | fast_cold range_mhz=1 | 78.98 | 80.1 | met |
"""
VALUES = """row,where,value,unit,netlist
gain_1m,typical range_mhz=1,79.98,dBOhm,layout
gain_1m,fast_cold range_mhz=1,78.98,dBOhm,layout
"""


def run_folder(tmp_path, inputs=None):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    report = {"name": "tia", "verdict": "PASS", "not_run": [], "inputs": inputs or {},
              "figures": {"spec.gain_1m": 78.98},
              "checks": {"spec": {"status": "pass", "items": [{"name": "gain_1m", "status": "pass",
                                                              "text": "78.98 dBOhm"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    config = tmp_path / "tia.toml"
    config.write_text('[[spec]]\nname = "gain_1m"\nabout = "Passband transimpedance at 100 kHz, 1 MHz range"\n')
    return folder, config


def test_record_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "_run_commit", lambda inputs: "abc1234")
    folder, config = run_folder(tmp_path)
    path = records.write([str(config)], str(folder), "signoff run signoff/tia.toml", str(tmp_path / "tia.csv"))
    header, lines = records.read(path)
    assert header["commit"] == "abc1234" and header["verdict"] == "SIGNOFF PASS"
    assert header["command"] == "signoff run signoff/tia.toml"
    rows = [line for line in lines if line["section"] == "row"]
    assert [(r["name"], r["value"], r["where"]) for r in rows] == [("gain_1m", "78.98", "fast_cold range_mhz=1")]
    values = {line["where"]: float(line["value"]) for line in lines if line["section"] == "value"}
    assert values == {"typical range_mhz=1": 79.98, "fast_cold range_mhz=1": 78.98}
    assert any(line["section"] == "check" and line["status"] == "pass" for line in lines)


def test_a_row_of_no_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "_run_commit", lambda inputs: "abc1234")
    folder, config = run_folder(tmp_path)
    config.write_text('[[spec]]\nname = "gain_4m"\nabout = "another row"\n')
    with pytest.raises(ReadoutError):
        records.write([str(config)], str(folder), "signoff run", str(tmp_path / "tia.csv"))


def test_a_run_of_other_files_is_refused(tmp_path):
    # README.md is tracked; a digest that is not HEAD's means the run read another file
    with pytest.raises(ReadoutError):
        records._run_commit({"README.md": hashlib.sha256(b"not the readme").hexdigest()})


def test_a_partial_run_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "_run_commit", lambda inputs: "abc1234")
    folder, config = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["not_run"] = ["faults"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(ReadoutError):
        records.write([str(config)], str(folder), "signoff run", str(tmp_path / "tia.csv"))


@pytest.mark.parametrize("text", [
    "# command: x\n# date: d\n# commit: c\nsection,name,about,limit,unit,where,value,status\n",
    "# command: x\n# date: d\n# commit: c\n# verdict: v\nsection,name\nrow,a\n",
    "# command: x\n# date: d\n# commit: c\n# verdict: v\n"
    "section,name,about,limit,unit,where,value,status\nrow,a,b,c,d,e,f\n",
    "# command: x\n# date: d\n# commit: c\n# verdict: v\n"
    "section,name,about,limit,unit,where,value,status\nother,a,b,c,d,e,f,g\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(ReadoutError):
        records.read(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReadoutError):
        records.read(str(tmp_path / "none.csv"))


CI_LOG = "ci commit: abc1234\nci date: 2026-12-24\nci cores: 8\n... make test ...\nci time: 1187 s\n"


def test_ci_record_from_the_output_of_ci(tmp_path):
    (tmp_path / "ci.log").write_text(CI_LOG)
    path = records.write_ci(str(tmp_path / "ci.log"), str(tmp_path / "ci.csv"))
    assert records.read_ci(path) == {"commit": "abc1234", "date": "2026-12-24", "cores": 8, "seconds": 1187}


@pytest.mark.parametrize("text", [CI_LOG.replace("ci time: 1187 s\n", ""),
                                  CI_LOG + "ci time: 12 s\n",
                                  CI_LOG.replace("1187 s", "soon")])
def test_ci_record_of_a_log_without_one_time_fails(tmp_path, text):
    (tmp_path / "ci.log").write_text(text)
    with pytest.raises(ReadoutError):
        records.write_ci(str(tmp_path / "ci.log"), str(tmp_path / "ci.csv"))


# stamps of the runs that documents are made from

def git_tree(tmp_path):
    import subprocess
    root = tmp_path / "tree"
    (root / "doc").mkdir(parents=True)
    (root / "circuit.sp").write_text("* one\n")
    (root / "doc" / "note.md").write_text("note\n")
    for command in (["init", "-q"], ["add", "."],
                    ["-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm", "one"]):
        subprocess.run(["git", *command], cwd=root, check=True)
    return root


def test_stamp_names_the_clean_head_and_ignores_the_documents(tmp_path, monkeypatch):
    root = git_tree(tmp_path)
    monkeypatch.setattr(records, "ROOT", str(root))
    (root / "doc" / "note.md").write_text("rewritten by a generator\n")
    commit = records.stamp(str(root / "build" / "run"))
    assert records.stamped(str(root / "build" / "run")) == commit


def test_a_dirty_tree_is_refused_before_and_after_the_run(tmp_path, monkeypatch):
    root = git_tree(tmp_path)
    monkeypatch.setattr(records, "ROOT", str(root))
    records.stamp(str(root / "build" / "run"))
    (root / "circuit.sp").write_text("* two\n")
    with pytest.raises(ReadoutError, match="uncommitted"):
        records.stamped(str(root / "build" / "run"))
    with pytest.raises(ReadoutError, match="uncommitted"):
        records.stamp(str(root / "build" / "run"))


def test_a_run_of_an_earlier_commit_is_refused(tmp_path, monkeypatch):
    import subprocess
    root = git_tree(tmp_path)
    monkeypatch.setattr(records, "ROOT", str(root))
    records.stamp(str(root / "build" / "run"))
    (root / "circuit.sp").write_text("* two\n")
    subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qam", "two"],
                   cwd=root, check=True)
    with pytest.raises(ReadoutError, match="made on commit"):
        records.stamped(str(root / "build" / "run"))


def test_a_run_without_a_stamp_or_with_a_garbled_one_fails(tmp_path, monkeypatch):
    root = git_tree(tmp_path)
    monkeypatch.setattr(records, "ROOT", str(root))
    with pytest.raises(ReadoutError, match="no stamp"):
        records.stamped(str(root / "build" / "run"))
    records.stamp(str(root / "build" / "run"))
    path = root / "build" / "stamps" / "build_run"
    path.write_text("commit:\n")
    with pytest.raises(ReadoutError, match="garbled"):
        records.stamped(str(root / "build" / "run"))


def test_a_sign_off_run_is_checked_against_its_record(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "_run_commit", lambda inputs: "abc1234")
    monkeypatch.setattr(records, "RECORDS", str(tmp_path))
    folder, config = run_folder(tmp_path)
    records.write([str(config)], str(folder), "signoff run signoff/tia.toml", str(tmp_path / "tia.csv"))
    assert records.check_run(str(folder), "tia") == "abc1234"
    later = (folder / "report.json").stat().st_mtime + 120
    import os
    os.utime(folder / "report.json", (later, later))
    with pytest.raises(ReadoutError, match="not of the run"):
        records.check_run(str(folder), "tia")
