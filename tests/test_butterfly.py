import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "butterfly.py"
sys.path.insert(0, str(ROOT / "scripts"))

import butterfly  # noqa: E402


def run_script(name):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, str(SCRIPT), name], env=environment,
                          capture_output=True, text=True)


# KNOWN SQUARES
# Symmetric case: both halves are 1 V up to an input of 0.4 V and fall linearly to 0 at 0.6 V.
# In the q-high lobe curve qb is x = 0 for y >= 0.6 and curve q is y = 1 for x <= 0.4, so the
# square from (0, 0.6) to (0.4, 1.0) fits, side 0.4 V. A corner on either slope gives less
# (from (0.25, 0.55) the top corner meets y = 1.75 - 5x at s = 0.2). The other lobe is its mirror.
#
# Skewed case: the q half falls from 1 to 0 between inputs 0.3 and 0.5 V, the qb half between
# 0.5 and 0.7 V. With q high the square runs from (0, 0.7) to (0.3, 1.0), side 0.3 V. With
# q low it runs from (0.5, 0) to (1.0, 0.5), side 0.5 V. The SNM is the smaller, 300 mV.

def test_symmetric_square():
    sweep, out_q, out_qb = butterfly.read_curves(CASES / "butterfly_symmetric.dat")
    high, low = butterfly.lobe_sides(list(zip(sweep, out_q)), list(zip(out_qb, sweep)))
    assert high == pytest.approx(0.4, abs=1e-9)
    assert low == pytest.approx(0.4, abs=1e-9)


def test_skewed_lobes():
    sweep, out_q, out_qb = butterfly.read_curves(CASES / "butterfly_skewed.dat")
    high, low = butterfly.lobe_sides(list(zip(sweep, out_q)), list(zip(out_qb, sweep)))
    assert high == pytest.approx(0.3, abs=1e-9)
    assert low == pytest.approx(0.5, abs=1e-9)
    assert butterfly.static_noise_margin(sweep, out_q, out_qb) == pytest.approx(0.3, abs=1e-9)


def test_skewed_swapped_halves():
    sweep, out_q, out_qb = butterfly.read_curves(CASES / "butterfly_skewed.dat")
    high, low = butterfly.lobe_sides(list(zip(sweep, out_qb)), list(zip(out_q, sweep)))
    assert high == pytest.approx(0.5, abs=1e-9)
    assert low == pytest.approx(0.3, abs=1e-9)
    assert butterfly.static_noise_margin(sweep, out_qb, out_q) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("name, figure", [("butterfly_symmetric.dat", "snm_mv = 400.0"),
                                          ("butterfly_skewed.dat", "snm_mv = 300.0")])
def test_script_prints_figure(name, figure):
    result = run_script(name)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == figure


# BAD FILES

@pytest.mark.parametrize("name, message", [("butterfly_missing.dat", "no such file"),
                                           ("butterfly_empty.dat", "file is empty"),
                                           ("butterfly_garbled.dat", "row 3 is not numeric")])
def test_bad_file_fails(name, message):
    with pytest.raises(butterfly.CurveError, match=message):
        butterfly.read_curves(CASES / name)
    result = run_script(name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
