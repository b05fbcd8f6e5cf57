import os

import pytest

from measure import convergence
from measure.signals import ReadoutError


def test_each_variant_changes_exactly_its_settings():
    text = convergence.bench_text((3, 2, 250, 1, "gear"))
    assert ".include benches/tone.inc" in text
    assert ".param settle_periods = 3" in text and ".param window_periods = 2" in text
    assert ".param steps_per_bw = 250" in text and ".param max_step_ratio = 1" in text
    assert ".options method=gear" in text and "method=trap" not in text
    assert text.count(".param settle_periods") == 1


def test_the_bench_runs_the_chosen_setting():
    assert convergence.current_settings() == convergence.VARIANTS["chosen"]


def write_run(folder, name, mhz, compression):
    run = folder / "spec" / f"compression_{name}" / f"slow_cold_range_mhz_{mhz}.0_vdd_1.08"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text("done\n")
    (run / "post.log").write_text(f"compression_db = {compression}\ntone_dbohm = 80\n")


def test_record_reads_every_run_and_refuses_a_chosen_setting_off_the_finest(tmp_path):
    for name in convergence.VARIANTS:
        for mhz in (1, 4):
            write_run(tmp_path, name, mhz, -0.05 if name != "chosen" or mhz == 1 else -0.07)
    runs = convergence.read_runs(str(tmp_path))
    assert runs[("chosen", 4)][0] == pytest.approx(-0.07)
    assert runs[("finest", 1)][0] == pytest.approx(-0.05)
    with pytest.raises(ReadoutError):
        convergence.write_record(runs, "make convergence", str(tmp_path / "record.md"), "abc1234")
    assert not os.path.exists(tmp_path / "record.md")


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "finest", 1, -0.05)
    with pytest.raises(ReadoutError):
        convergence.read_runs(str(tmp_path))
