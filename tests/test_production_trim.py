import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARTS = ROOT / "tests/cases/production_parts.csv"

# intercept quantisation of two half-LSB readings, plus rounding to an eighth
OFFSET_TOLERANCE_LSB = 0.42 + 0.0625


def production_trim(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "model.calibration", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def printed(result):
    values = {}
    for text in result.stdout.splitlines():
        name, value = text.split(" = ")
        values[name] = float(value)
    return values


def parts():
    with PARTS.open() as table:
        return list(csv.DictReader(line for line in table if not line.startswith("#")))


@pytest.mark.parametrize("part", parts(), ids=lambda part: part["part"])
def test_synthetic_part(part):
    result = production_trim("--low", part["low_v"], part["low_count"],
                             "--high", part["high_v"], part["high_count"])
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["trim"] == int(part["trim"])
    assert abs(values["offset_code_lsb"] - float(part["offset_code_lsb"])) <= OFFSET_TOLERANCE_LSB
    assert values["offset_code_lsb"] * 8 == round(values["offset_code_lsb"] * 8)


def test_slow_ramp_codes_exactly():
    values = printed(production_trim("--low", "0.4", "16", "--high", "2.05", "67"))
    assert values == {"trim": 11, "offset_code_lsb": -13.375, "gain": pytest.approx(0.94924)}


def test_swapped_points_fail():
    result = production_trim("--low", "2.05", "67", "--high", "0.4", "16")
    assert result.returncode != 0
    assert "out of order" in result.stderr
    assert "trim" not in result.stdout


def test_missing_reading_fails():
    result = production_trim("--low", "0.4", "16")
    assert result.returncode != 0
    assert "--high" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("count", ["1x", "", "16.5", "128", "-1"])
def test_garbled_reading_fails(count):
    result = production_trim("--low", "0.4", count, "--high", "2.05", "67")
    assert result.returncode != 0
    assert result.stdout == ""
