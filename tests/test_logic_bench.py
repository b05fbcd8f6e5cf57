import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl", "tb"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COUNTS = {"clock_period_ns": 50.0, "reset_clocks": 256, "settle_1m_clocks": 160, "settle_4m_clocks": 40}


def case(name):
    return os.path.join(CASES, name)


def write_csv(tmp_path, *rows):
    path = tmp_path / "range_change.csv"
    path.write_text("transition,range_mhz,settle_us\n" + "".join(row + "\n" for row in rows))
    return str(path)


def test_results_known_answer():
    values = logic_bench.parse_results("FAIL 1.0 us: x\nchecks = 12\nfailures = 3\n", ["checks", "failures"])
    assert values == {"checks": 12, "failures": 3}


@pytest.mark.parametrize("text", ["checks = 12\n", "checks = 12\nfailures = many\n",
                                  "checks = 12\nfailures = 0\nfailures = 0\n", "checks = 12\nfailures = nan\n"])
def test_results_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.parse_results(text, ["checks", "failures"])


def test_settling_known_answer():
    rows = logic_bench.read_settling(case("range_change_met.csv"))
    assert rows[0] == ("4m_to_1m", 1, 6.1)
    assert [row[1] for row in rows] == [1, 1, 4, 4]
    assert logic_bench.settle_misses(COUNTS, rows, 10.0) == []


@pytest.mark.parametrize("name", ["range_change_garbled.csv", "range_change_no_4m.csv", "absent.csv"])
def test_settling_garbled_or_missing(name):
    with pytest.raises(BenchError):
        logic_bench.read_settling(case(name))


@pytest.mark.parametrize("rows", [("a,1,6.1", "b,2,1.2"), ("a,1,-6.1", "b,4,1.2"), ("a,1", "b,4,1.2"),
                                  ("a,1,inf", "b,4,1.2"), (",1,6.1", "b,4,1.2")])
def test_settling_bad_rows(tmp_path, rows):
    with pytest.raises(BenchError):
        logic_bench.read_settling(write_csv(tmp_path, *rows))


def test_settling_comments(tmp_path):
    path = tmp_path / "range_change.csv"
    path.write_text("# made by a generator\ntransition,range_mhz,settle_us\na,1,6.1\n# note\nb,4,1.2\n\n")
    assert logic_bench.read_settling(str(path)) == [("a", 1, 6.1), ("b", 4, 1.2)]
    path.write_text("transition,range_mhz,settle_us\na,1,6.1\n\nb,4,1.2\n")
    with pytest.raises(BenchError):
        logic_bench.read_settling(str(path))


def test_settling_bad_header(tmp_path):
    path = tmp_path / "range_change.csv"
    path.write_text("transition,range,settle_us\na,1,6.1\nb,4,1.2\n")
    with pytest.raises(BenchError):
        logic_bench.read_settling(str(path))


def test_settle_count_must_exceed():
    # 160 clocks of 50 ns are 8 us: exactly 8 us is a miss, as is any longer settling
    rows = logic_bench.read_settling(case("range_change_slow_1m.csv"))
    misses = logic_bench.settle_misses(COUNTS, rows, 10.0)
    assert len(misses) == 1 and "1 MHz" in misses[0]
    assert logic_bench.settle_misses(COUNTS, [("a", 1, 7.99), ("b", 4, 1.99)], 10.0) == []
    assert len(logic_bench.settle_misses(dict(COUNTS, settle_1m_clocks=80), [("a", 1, 4.1)], 10.0)) == 1


def test_ranges_not_swapped():
    # 3 us fits the 1 MHz count but not the 4 MHz one
    misses = logic_bench.settle_misses(COUNTS, [("a", 4, 3.0), ("b", 1, 3.0)], 10.0)
    assert len(misses) == 1 and "4 MHz" in misses[0]


def test_every_row_judged_in_both_orders():
    slow, fast = ("a", 1, 8.5), ("b", 1, 7.0)
    assert len(logic_bench.settle_misses(COUNTS, [slow, fast], 10.0)) == 1
    assert len(logic_bench.settle_misses(COUNTS, [fast, slow], 10.0)) == 1


def test_reset_hold():
    assert logic_bench.settle_misses(dict(COUNTS, reset_clocks=200), [], 10.0) == []
    assert len(logic_bench.settle_misses(dict(COUNTS, reset_clocks=199), [], 9.0)) == 1
    # 200 clocks of 25 ns are 5 us, under the 10 us start-up limit
    assert len(logic_bench.settle_misses(dict(COUNTS, reset_clocks=200, clock_period_ns=25.0), [], 10.0)) == 1
    assert len(logic_bench.settle_misses(COUNTS, [("startup", 4, 13.0)], 10.0)) == 1
    assert logic_bench.settle_misses(COUNTS, [("startup", 4, 12.0)], 10.0) == []


def test_startup_limit(tmp_path):
    assert logic_bench.startup_limit_us() == 10.0
    other = tmp_path / "other.limits.toml"
    other.write_text('[[spec]]\nname = "gain"\nmax = 3\n')
    with pytest.raises(BenchError):
        logic_bench.startup_limit_us(str(other))
    other.write_text("[[spec]\n")
    with pytest.raises(BenchError):
        logic_bench.startup_limit_us(str(other))
    with pytest.raises(BenchError):
        logic_bench.startup_limit_us(str(tmp_path / "absent.toml"))


def test_bench_passes_and_counts_the_settling(tmp_path, capsys):
    assert logic_bench.main(["--settling", case("range_change_met.csv"), "--work", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "failures = 0\n" in output and "unknown_outputs = 0\n" in output
    assert logic_bench.main(["--settling", case("absent.csv"), "--work", str(tmp_path)]) == 0
    assert "failures = 1\n" in capsys.readouterr().out


def test_bench_fails_when_iverilog_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tia_ctrl (input logic clk\n")
    assert logic_bench.main(["--rtl", str(broken), "--work", str(tmp_path)]) != 0


def test_netlist_check(tmp_path, capsys):
    # the RTL stands in for a netlist here; the check reads only its ports
    assert logic_bench.check_netlist(logic_bench.RTL, logic_bench.RTL, str(tmp_path)) == 0
    assert "netlist_failures = 0\n" in capsys.readouterr().out
    with open(logic_bench.RTL) as handle:
        text = handle.read()
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace("park1m       <= !want_1m;", "park1m       <= want_1m;"))
    assert logic_bench.check_netlist(logic_bench.RTL, str(wrong), str(tmp_path)) == 1
    assert logic_bench.check_netlist(logic_bench.RTL, str(tmp_path / "absent.v"), str(tmp_path)) == 1
