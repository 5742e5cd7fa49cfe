import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from kouvel import spectrum  # noqa: E402

RATE = 5e6
BAND = 25e3
COUNT = 65536
BIN_HZ = RATE / COUNT


def tone(bin_number, amplitude, phase=0.3):
    index = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_number * index / COUNT + phase)


def power(amplitude):
    return amplitude ** 2 / 2


# known answers

def test_spectrum_known_answer():
    # a sine in bin 23, in-band tones at bins 3, 140 and 326 (the band ends at bin 327), a
    # large tone just above the band and a DC term, which must both stay out
    record = (tone(23, 0.5) + tone(3, 1e-3) + tone(140, 3e-3) + tone(326, 2e-3)
              + tone(329, 0.5) + 0.2)
    result = spectrum.measure(record, RATE, 23 * BIN_HZ, BAND)
    noise = power(1e-3) + power(3e-3) + power(2e-3)
    assert result.band_bins == (2, 327)
    assert result.signal_bin == 23
    assert result.signal_power == pytest.approx(power(0.5), rel=1e-9)
    assert result.noise_power == pytest.approx(noise, rel=1e-9)
    assert result.sndr_db == pytest.approx(10 * math.log10(power(0.5) / noise), abs=1e-6)
    assert result.sfdr_db == pytest.approx(10 * math.log10(power(0.5) / power(3e-3)), abs=1e-6)


def test_white_noise_known_answer():
    generator = np.random.default_rng(7)
    sigma = 1e-3
    record = tone(23, 0.5) + generator.normal(0, sigma, COUNT)
    result = spectrum.measure(record, RATE, 23 * BIN_HZ, BAND)
    in_band = sigma ** 2 * 2 * (327 - 2 + 1 - 3) / COUNT
    assert result.sndr_db == pytest.approx(10 * math.log10(power(0.5) / in_band), abs=0.5)


def test_largest_spur_in_both_orders():
    base = tone(23, 0.5)
    first = spectrum.measure(base + tone(60, 1e-3) + tone(200, 4e-3), RATE, 23 * BIN_HZ, BAND)
    second = spectrum.measure(base + tone(60, 4e-3) + tone(200, 1e-3), RATE, 23 * BIN_HZ, BAND)
    expected = 10 * math.log10(power(0.5) / power(4e-3))
    assert first.sfdr_db == pytest.approx(expected, abs=1e-6)
    assert second.sfdr_db == pytest.approx(expected, abs=1e-6)


# records that cannot be measured

def test_truncated_record_fails():
    record = tone(23, 0.5)[:-1]
    with pytest.raises(spectrum.SpectrumError, match="65535 samples"):
        spectrum.measure(record, RATE, 23 * BIN_HZ, BAND)


def test_short_record_against_expected_length_fails():
    record = tone(23, 0.5)[:32768]
    with pytest.raises(spectrum.SpectrumError, match="expected 65536"):
        spectrum.measure(record, RATE, 23 * BIN_HZ, BAND, length=COUNT)


def test_incoherent_input_fails():
    with pytest.raises(spectrum.SpectrumError, match="not a whole number"):
        spectrum.measure(tone(23, 0.5), RATE, 23.5 * BIN_HZ, BAND)


def test_signal_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError, match="within the band"):
        spectrum.measure(tone(400, 0.5), RATE, 400 * BIN_HZ, BAND)


def test_value_not_finite_fails():
    record = tone(23, 0.5)
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.measure(record, RATE, 23 * BIN_HZ, BAND)


# planted bugs: each patch must make a known-answer test fail

PLANTED = sorted((CASES / "planted_spectrum").glob("*.patch"))


@pytest.mark.parametrize("patch", PLANTED, ids=[path.stem for path in PLANTED])
def test_planted_bug_is_caught(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kouvel", copy / "kouvel")
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    run = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", "known_answer",
         "tests/test_spectrum.py"],
        cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr


def test_planted_bugs_present():
    assert {path.stem for path in PLANTED} >= {"swapped_band_edge"}
