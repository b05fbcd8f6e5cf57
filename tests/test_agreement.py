import pytest

from measure import agreement
from measure.signals import ReadoutError


def run_folder(tmp_path, skip=None):
    for corner in agreement.CORNERS:
        for mhz in (1, 4):
            if (corner, mhz) == skip:
                continue
            model = tmp_path / "spec" / "model" / f"{corner}_range_mhz_{mhz}"
            model.mkdir(parents=True)
            (model / "command.log").write_text(
                "trim_code = 7\natt5_transistor_db = 34.767\natt5_model_db = 34.0421\n"
                "att5_error_db = 0.724891\nnoise_model_na = 28.112\n")
            noise = tmp_path / "spec" / "noise" / f"{corner}_range_mhz_{mhz}"
            noise.mkdir(parents=True)
            (noise / "run.log").write_text("search_gain = 80\nnoise_na = 28.235\n")
    return tmp_path


def test_table_of_every_corner_and_range(tmp_path):
    text = agreement.table(agreement.runs(str(run_folder(tmp_path))), "`signoff run signoff/tia.toml`")
    assert "| slow_hot | 4 MHz | 7 | 34.77 | 34.04 | 0.72 | 28.2 | 28.1 |" in text
    assert text.count("| 1 MHz |") == 4


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ReadoutError, match="expected every corner"):
        agreement.runs(str(run_folder(tmp_path, skip=("fast_cold", 1))))


def test_a_run_without_its_figure_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "noise" / "typical_range_mhz_1" / "run.log").write_text("search_gain = 80\n")
    with pytest.raises(ReadoutError, match="no noise_na"):
        agreement.runs(str(folder))
