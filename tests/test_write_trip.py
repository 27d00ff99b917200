import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "write_trip.py"
sys.path.insert(0, str(ROOT / "scripts"))

import write_trip  # noqa: E402


def run_script(name):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, str(SCRIPT), name], env=environment,
                          capture_output=True, text=True)


# KNOWN CROSSING
# Between 2 and 3 ns q - qb goes from 0.8 to -0.6 V, so it crosses 0.8 / 1.4 = 4/7 of the
# way along, where BL is 0.8 + (4/7)(0.6 - 0.8) = 0.6857 V.

def test_crossing():
    _, bitline, q, qb = write_trip.read_traces(CASES / "write_trip_crossing.dat")
    assert write_trip.trip_voltage(bitline, q, qb) == pytest.approx(0.8 - 0.8 / 7, abs=1e-9)


def test_script_prints_figure():
    result = run_script("write_trip_crossing.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "trip_mv = 685.7"


def test_cell_storing_zero_is_refused():
    _, bitline, q, qb = write_trip.read_traces(CASES / "write_trip_crossing.dat")
    with pytest.raises(write_trip.TraceError, match="holds no 1"):
        write_trip.trip_voltage(bitline, qb, q)


# BAD FILES

@pytest.mark.parametrize("name, message", [("write_trip_missing.dat", "no such file"),
                                           ("write_trip_empty.dat", "file is empty"),
                                           ("write_trip_garbled.dat", "3 columns, 4 expected"),
                                           ("write_trip_no_flip.dat", "did not flip")])
def test_bad_trace_fails(name, message):
    result = run_script(name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
