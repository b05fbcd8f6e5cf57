import os
import sys

import numpy as np
import pytest

from measure import datasheet, records
from measure.signals import ReadoutError


def row(limit, worst, name="gain_1m", status="met on the schematic", config="tia"):
    return dict(config=config, spec={"name": name, "about": "a row"}, limit=limit,
                worst=worst, unit="dB", where="typical range_mhz=1", status=status)


def test_margin_to_the_nearer_limit():
    assert datasheet.margin(row("at least 78.5, at most 81.5", "81.0")) == pytest.approx(0.5)
    assert datasheet.margin(row("at least 78.5, at most 81.5", "79.0")) == pytest.approx(0.5)
    assert datasheet.margin(row("at least 78.5, at most 81.5", "79.5")) == pytest.approx(1.0)
    assert datasheet.margin(row("at least 78.5, at most 81.5", "80.5")) == pytest.approx(1.0)


def test_margin_sign_of_each_kind():
    assert datasheet.margin(row("at least 45", "57.5")) == pytest.approx(12.5)
    assert datasheet.margin(row("at most 10", "4")) == pytest.approx(6.0)
    assert datasheet.margin(row("at most 10", "14")) == pytest.approx(-4.0)
    assert datasheet.margin(row("at least 0", "-0.25")) == pytest.approx(-0.25)


def test_margin_without_a_limit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin(row("between friends", "1.0"))


def test_unmeasured_row_has_no_margin():
    assert datasheet.margin(row("at most 2", "")) is None


def test_status_words():
    assert datasheet.status(row("at most 2", "1"), set()) == "met"
    stretch = row("at most 20", "31", status="missed on the schematic (stretch)")
    assert datasheet.status(stretch, set()) == "stretch, missed"
    pending = row("at most 2", "", name="model_agreement", status="not measured")
    assert datasheet.status(pending, {"tia:spec:model_agreement"}) == "open"


def test_status_of_a_missed_row_that_is_not_pending_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.status(row("at most 2", "3", status="missed on the schematic"), set())


def test_trim_steps_reader(tmp_path, monkeypatch):
    folder = tmp_path / "typical_range_mhz_4.0"
    folder.mkdir()
    bandwidth = np.linspace(4.9e6, 2.9e6, 16)
    lines = ["code bw_hz"] + [f"{code} {value:.6e}" for code, value in enumerate(bandwidth)]
    (folder / "trim_steps.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(datasheet, "TRIM_STEPS", str(tmp_path))
    assert datasheet.read_trim_steps("typical", 4) == pytest.approx(bandwidth)
    (folder / "trim_steps.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim_steps("typical", 4)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim_steps("typical", 1)


def test_step_range_in_percent():
    steps = {("typical", 4): np.array([4.4e6, 4.0e6, 3.9e6])}
    low, high = datasheet._step_range(steps)
    assert low == pytest.approx(100 * (4.0 / 3.9 - 1))
    assert high == pytest.approx(10.0)


def _record(tmp_path, monkeypatch, table_rows, values):
    """A record of a made-up run of two rows, written as make datasheet writes it."""
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "gain_1m"\nabout = "Passband gain"\nfigure = "ac.gain_dbohm"\n'
        '[[spec]]\nname = "pm_outer"\nabout = "Outer loop margin"\nfigure = "stability.pm_outer_deg"\n')
    spec = tmp_path / "runs" / "tia" / "spec"
    spec.mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"] + table_rows
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "runs" / "tia" / "report.json").write_text(
        '{"name": "tia", "verdict": "PASS", "not_run": [], "inputs": {}, "figures": {}, "checks": {}}')
    monkeypatch.setattr(records, "_run_commit", lambda inputs: "abc1234")
    monkeypatch.setattr(records, "RECORDS", str(tmp_path / "records"))
    records.write([str(tmp_path / "limits.toml")], str(tmp_path / "runs" / "tia"), "signoff run signoff/tia.toml")


def test_rows_read_from_the_record_with_their_typical_values(tmp_path, monkeypatch):
    _record(tmp_path, monkeypatch, [
        "| Passband gain | at least 78.5, at most 81.5 | 78.98 | dBOhm | fast_cold range_mhz=1 | 78.98 | 80.9 | met |",
        "| Outer loop margin | at least 45 | 56.6 | deg | fast_cold range_mhz=1 | 56.6 | 88 | met |"],
        "gain_1m,typical range_mhz=1,79.98,dBOhm,schematic\n"
        "gain_1m,slow_hot range_mhz=1,80.9,dBOhm,schematic\n"
        "pm_outer,typical range_mhz=4,79.7,deg,schematic\n")
    rows = datasheet.read_rows("tia")
    assert [r["spec"]["name"] for r in rows] == ["gain_1m", "pm_outer"]
    assert rows[0]["typical_1"] == pytest.approx(79.98)
    assert rows[0]["typical_4"] is None
    assert rows[1]["typical_4"] == pytest.approx(79.7)
    assert datasheet.margin(rows[0]) == pytest.approx(0.48)
    assert datasheet.values("tia", "gain_1m") == {"typical range_mhz=1": 79.98, "slow_hot range_mhz=1": 80.9}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values("tia", "gain_4m")


def test_rows_of_no_configuration_or_a_missing_record_fail(tmp_path, monkeypatch):
    with pytest.raises(ReadoutError):
        _record(tmp_path, monkeypatch, [
            "| Some other row | at least 45 | 56.6 | deg | fast_cold range_mhz=1 | 56.6 | 88 | met |"], "")
    monkeypatch.setattr(records, "RECORDS", str(tmp_path / "nowhere"))
    with pytest.raises(ReadoutError):
        datasheet.read_rows("tia")


SWEEPS = """Every figure here is from the model, made by `make sweeps, SWEEP_CORNER=slow_cold` on commit abc1234.

## 1 MHz range

| Interferer / BW | Compression at 100 uA (dB) | Level for 1 dB (uA per side) | Peak | Result |
|---|---|---|---|---|
| 2 | 0.000 | 1049 | 1, 2, 3 | within 1 dB |
| 3.5 | 0.000 | 2009 | 1, 2, 3 | within 1 dB |
| 14 | 0.000 | 10648 | 1, 2, 3 | within 1 dB |

## 4 MHz range

| Interferer / BW | Compression at 100 uA (dB) | Level for 1 dB (uA per side) | Peak | Result |
|---|---|---|---|---|
| 2 | 0.000 | 983 | 1, 2, 3 | within 1 dB |
| 3.5 | 0.000 | 1726 | 1, 2, 3 | within 1 dB |
| 14 | 0.000 | over 20 mA | 1, 2, 3 | within 1 dB |
"""


def test_sweep_levels_from_their_record(tmp_path):
    path = tmp_path / "sweeps.md"
    path.write_text(SWEEPS)
    run, levels = datasheet.read_sweeps(str(path))
    assert run == "`make sweeps, SWEEP_CORNER=slow_cold` on commit abc1234"
    assert levels[(1, 3.5)] == 2009 and levels[(4, 3.5)] == 1726 and levels[(4, 2.0)] == 983
    assert levels[(4, 14.0)] == float("inf")
    path.write_text(SWEEPS.replace("| 3.5 | 0.000 | 1726", "| 4 | 0.000 | 1726"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweeps(str(path))


def test_ramp_from_the_startup_deck(tmp_path):
    assert datasheet.read_ramp() == pytest.approx(10.0)
    path = tmp_path / "startup.sp"
    path.write_text(".param ramp = 10u\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_ramp(str(path))


def test_mim_area_of_the_netlists_is_that_of_the_banks():
    # C_IN alone is about 0.26 mm2 a side pair at the top code; the whole IP lies between
    assert 0.3 < datasheet.mim_area_um2() / 1e6 < 0.6


def test_range_change_record(tmp_path):
    path = tmp_path / "range_change.csv"
    path.write_text("# generated by doc/range_change.py from the run `make it` on commit abc\n"
                    "transition,range_mhz,settle_us\n4m_to_1m,1,0.195\ntrim_1m,1,0.005\n"
                    "1m_to_4m,4,0.055\ntrim_4m,4,0.000\n")
    run, settle = datasheet.read_range_change(str(path))
    assert run == "`make it` on commit abc"
    assert settle["4m_to_1m"] == pytest.approx(0.195)
    assert settle["1m_to_4m"] == pytest.approx(0.055)
    path.write_text("transition,range_mhz,settle_us\n4m_to_1m,1,0.195\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_range_change(str(path))
    path.write_text("# generated by x from the run y\ntransition,range_mhz,settle_us\n4m_to_1m,1,0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_range_change(str(path))


def test_counts_from_the_rtl(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("parameter int RESET_CLOCKS = 256,\nparameter int SETTLE_1M_CLOCKS = 160,\n"
                    "parameter int SETTLE_4M_CLOCKS = 40\n")
    assert datasheet.read_counts(str(path)) == {"RESET_CLOCKS": 256, "SETTLE_1M_CLOCKS": 160,
                                                "SETTLE_4M_CLOCKS": 40}
    path.write_text("parameter int RESET_CLOCKS = 256,\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_counts(str(path))
