"""Known answers for the trim bench's sweep split"""

import numpy as np
import pytest

from baltrin import trim
from baltrin.measure import MeasurementError


def write_sweep(path, frequency, output):
    rows = "".join(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n" for f, value in zip(frequency, output))
    path.write_text(" frequency v(out) v(out)\n" + rows)


def ramp_sweep(folder, code=0, points=trim.SWEEP[2]):
    """A sweep whose output is its frequency in GHz, times -1j, so each point names itself."""
    frequency = np.linspace(trim.SWEEP[0], trim.SWEEP[1], points)
    write_sweep(folder / f"sweep_c{code}.txt", frequency, -1j * frequency / 1e9)
    return frequency


# the split

def test_level_band_and_notch_are_the_old_sweeps_points(tmp_path):
    print("split of one code's sweep")
    ramp_sweep(tmp_path, code=3)
    sweep = trim.read_sweep(tmp_path, 3)
    assert sweep.level == pytest.approx(5.5)
    assert sweep.band_frequency.size == 69 and sweep.notch_frequency.size == 171
    assert np.allclose(sweep.band_frequency, np.linspace(3.1e9, 4.8e9, 69), rtol=0, atol=1.0)
    assert np.allclose(sweep.notch_frequency, np.linspace(4.8e9, 6.5e9, 171), rtol=0, atol=1.0)
    assert sweep.band[1] == pytest.approx(-3.125j)
    assert sweep.notch[-1] == pytest.approx(-6.5j)


def test_level_keeps_its_sign_free_magnitude(tmp_path):
    print("5.5 GHz level is a magnitude")
    frequency = np.linspace(trim.SWEEP[0], trim.SWEEP[1], trim.SWEEP[2])
    output = np.where(np.isclose(frequency, 5.5e9), -0.3 + 0.4j, 1.0)
    write_sweep(tmp_path / "sweep_c0.txt", frequency, output)
    assert trim.read_sweep(tmp_path, 0).level == pytest.approx(0.5)


def test_a_coarser_sweep_fails(tmp_path):
    print("a 10 MHz sweep lacks the band's 25 MHz points")
    ramp_sweep(tmp_path, points=341)
    with pytest.raises(MeasurementError, match="does not hold"):
        trim.read_sweep(tmp_path, 0)


def test_a_short_sweep_fails(tmp_path):
    print("a sweep ending below 6.5 GHz")
    frequency = np.linspace(3.1e9, 6.0e9, 581)
    write_sweep(tmp_path / "sweep_c0.txt", frequency, np.ones(frequency.size, dtype=complex))
    with pytest.raises(MeasurementError, match="does not hold"):
        trim.read_sweep(tmp_path, 0)


def test_a_falling_sweep_fails(tmp_path):
    print("a sweep in falling order")
    frequency = np.linspace(trim.SWEEP[1], trim.SWEEP[0], trim.SWEEP[2])
    write_sweep(tmp_path / "sweep_c0.txt", frequency, np.ones(frequency.size, dtype=complex))
    with pytest.raises(MeasurementError, match="rising"):
        trim.read_sweep(tmp_path, 0)


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    print("missing and garbled sweeps")
    with pytest.raises(MeasurementError):
        trim.read_sweep(tmp_path, 5)
    (tmp_path / "sweep_c5.txt").write_text(" frequency v(out) v(out)\n 3.1e9 0.1 nan-ish\n")
    with pytest.raises(MeasurementError):
        trim.read_sweep(tmp_path, 5)
