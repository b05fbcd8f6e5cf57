import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

FINGER = "X{n} {d} g {s} vss sg13_lv_nmos w=1u l=0.5u as={a_s} ad={a_d} ps={p_s} pd={p_d}"


def finger(n, drain, source, a_s, a_d, p_s=2e-6, p_d=3e-6):
    return FINGER.format(n=n, d=drain, s=source, a_s=a_s, a_d=a_d, p_s=p_s, p_d=p_d)


def parse(line):
    fields = line.split()
    params = dict(item.split("=") for item in fields[6:])
    return fields[:6], {key: float(value) if key not in ("w", "l") else value
                        for key, value in params.items()}


def test_junction_areas_summed_and_shared():
    lines = [finger(0, "a", "b", 1e-12, 3e-12), finger(1, "a", "b", 2e-12, 5e-12),
             finger(2, "a", "b", 3e-12, 4e-12)]
    merged, before, after = merge(lines)
    assert (before, after) == (3, 1)
    nodes, params = parse(merged[0])
    assert nodes == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["m"] == 3
    # m multiplies each value, so 3 x (shared) must equal the fingers' sum
    assert 3 * params["as"] == pytest.approx(6e-12)
    assert 3 * params["ad"] == pytest.approx(12e-12)


def test_drain_and_source_swapped_finger_joins_with_its_areas_swapped():
    lines = [finger(0, "a", "b", 1e-12, 7e-12, 1e-6, 9e-6), finger(1, "b", "a", 7e-12, 1e-12, 9e-6, 1e-6)]
    merged, before, after = merge(lines)
    assert (before, after) == (2, 1)
    nodes, params = parse(merged[0])
    assert nodes[1] == "a" and nodes[3] == "b"
    assert params["as"] == pytest.approx(1e-12) and params["ad"] == pytest.approx(7e-12)
    assert params["ps"] == pytest.approx(1e-6) and params["pd"] == pytest.approx(9e-6)


def test_unequal_fingers_stay_apart_and_other_lines_are_kept():
    lines = [".subckt opampb a b g vss", finger(0, "a", "b", 1e-12, 1e-12),
             finger(1, "a", "b", 1e-12, 1e-12).replace("w=1u", "w=2u"),
             "C0 a vss 1.5f", ".ends"]
    merged, before, after = merge(lines)
    assert (before, after) == (2, 2)
    assert merged[0] == ".subckt opampb a b g vss" and merged[-2:] == ["C0 a vss 1.5f", ".ends"]
    assert not any(" m=" in line for line in merged)


def test_continuation_lines_are_joined():
    merged, _, after = merge(["X0 a g b vss sg13_lv_nmos w=1u l=0.5u", "+ as=1p ad=1p ps=1u pd=1u",
                              finger(1, "a", "b", 1e-12, 1e-12)])
    assert after == 1 and " m=2" in merged[0]


def test_already_multiplied_input_is_refused():
    with pytest.raises(NetlistError):
        merge([finger(0, "a", "b", 1e-12, 1e-12) + " m=4"])


@pytest.mark.parametrize("line", [
    "X0 a g b sg13_lv_nmos w=1u l=0.5u as=1p ad=1p ps=1u pd=1u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.5u as=1p ad=1q ps=1u pd=1u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.5u as=1p ad ps=1u pd=1u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.5u as=1p ps=1u pd=1u",
])
def test_garbled_mos_line_fails(line):
    with pytest.raises(NetlistError):
        merge([line])


def test_command_fails_on_a_netlist_without_mos(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nC0 a b 1f\n.ends\n")
    result = subprocess.run([sys.executable, merge_fingers.__file__, str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
