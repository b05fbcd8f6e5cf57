"""The trim search picks the code that an exhaustive search over the same readings would pick."""

import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests/cases/search_rc.sp")
TRIM = os.path.join(ROOT, "benches/trim.inc")

# every code's bandwidth read as the search reads it: the same ac sweep and -3 dB crossing
SWEEP = """
isweep pdn pdp dc 0 ac 0.5
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $code
  let bit0 = bits - 2 * floor(bits / 2)
  let bit1 = floor(bits / 2) - 2 * floor(bits / 4)
  let bit2 = floor(bits / 4) - 2 * floor(bits / 8)
  let bit3 = floor(bits / 8)
  alter vtrimbit0 dc = $&bit0
  alter vtrimbit1 dc = $&bit1
  alter vtrimbit2 dc = $&bit2
  alter vtrimbit3 dc = $&bit3
  ac dec 40 100k 4e6
  let vd = db(v(outp) - v(outn))
  meas ac gain find vd at=100e3
  let edge = gain - 3.0103
  meas ac f3db when vd=edge fall=1
  echo "sweep: $&f3db"
end
.endc
.end
"""


def run(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "search.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def bandwidths(tmp_path_factory):
    with open(CASE) as handle:
        deck = handle.read()
    out = run(tmp_path_factory.mktemp("sweep"), deck + SWEEP)
    values = [float(x) for x in re.findall(r"^sweep: (\S+)", out, re.MULTILINE)]
    assert len(values) == 16 and all(a > b for a, b in zip(values, values[1:])), out
    return values


def expected(values, nominal):
    """Largest code at or above the nominal, or the next one up when nearer in ratio."""
    above = [code for code in range(16) if values[code] >= nominal]
    if not above:
        return 0
    code = max(above)
    if code < 15:
        here = abs(math.log(values[code] / nominal))
        next_up = abs(math.log(values[code + 1] / nominal))
        if next_up < here:
            return code + 1
    return code


def search(tmp_path, nominal):
    with open(CASE) as handle:
        deck = handle.read().replace(".param bw_nominal = 1e6", f".param bw_nominal = {nominal:.9g}")
    out = run(tmp_path, deck + f".include {TRIM}\n.end\n")
    codes = re.findall(r"^trim_code = (\S+)", out, re.MULTILINE)
    tries = re.findall(r"^trim search: code", out, re.MULTILINE)
    assert codes, out
    return int(codes[-1]), len(tries)


# nominals across the whole trim range, at codes, near the midpoints between them, and past both ends
POINTS = [15.6, 15, 12.45, 11.49, 11.51, 8, 7.55, 3.2, 1, 0.45, 0, -0.6]


@pytest.mark.parametrize("point", POINTS)
def test_search_picks_nearest_code(tmp_path, bandwidths, point):
    low = min(max(int(math.floor(point)), 0), 14)
    ratio = bandwidths[low + 1] / bandwidths[low]
    nominal = bandwidths[low] * ratio ** (point - low)
    code, tries = search(tmp_path, nominal)
    assert code == expected(bandwidths, nominal)
    assert tries <= 5
