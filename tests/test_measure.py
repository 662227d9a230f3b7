"""Known answers for the measurements"""

import numpy as np
import pytest

from baltrin import measure, post
from baltrin.measure import MeasurementError


# data files

def test_read_columns_pairs_complex_vectors(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency S_2_1 S_2_1 level\n 1e9 0.5 -0.5 3\n 2e9 1 0 4\n")
    columns = measure.read_columns(path)
    assert columns["S_2_1"][0] == pytest.approx(0.5 - 0.5j)
    assert columns["level"][1] == 4


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 1 abc\n", " time v(out)\n 1 2 3\n",
                                  " time v(out)\n 1 nan\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_columns(path)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_columns(tmp_path / "absent.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        measure.column({"time": np.zeros(3)}, "v(out)")


# trim procedure

@pytest.mark.parametrize("best", [2, 6])
def test_trim_code_keeps_the_lowest_level(best):
    levels = np.linspace(1.0, 2.0, 8)
    levels[best] = 0.5
    levels[7 - best] = 0.6
    assert measure.trim_code(levels) == best


@pytest.mark.parametrize("levels", [np.ones(7), [1, 1, 1, np.nan, 1, 1, 1, 1], [1, 1, 1, 0, 1, 1, 1, 1]])
def test_trim_code_refuses_bad_levels(levels):
    with pytest.raises(MeasurementError):
        measure.trim_code(levels)


# notch

def notch_sweeps(centre=5.5e9, depth_db=24.0, peak=2.0, notch_start=4.8e9, notch_stop=6.5e9):
    band_frequency = np.linspace(3.1e9, 4.8e9, 69)
    band = peak * np.exp(-((band_frequency - 4.0e9) / 1.5e9) ** 2)
    notch_frequency = np.linspace(notch_start, notch_stop, 171)
    floor = peak * 10 ** (-depth_db / 20)
    # a notch shape whose edges stay below the in-band peak but above it at the window's own top
    detune = (notch_frequency - centre) / (0.02 * centre)
    notch = floor * np.sqrt(1 + detune ** 2)
    return band_frequency, band, notch_frequency, np.minimum(notch, 0.9 * peak)


def test_notch_known_centre_and_depth():
    centre, depth = measure.notch(*notch_sweeps())
    assert centre == pytest.approx(5.5e9, abs=3e6)
    assert depth == pytest.approx(24.0, abs=0.05)


def test_notch_depth_uses_the_in_band_peak_not_the_window():
    band_frequency, band, notch_frequency, notch = notch_sweeps()
    centre, depth = measure.notch(band_frequency, band, notch_frequency, notch)
    window_peak_depth = 20 * np.log10(notch.max() / notch.min())
    assert abs(depth - window_peak_depth) > 0.5
    assert depth == pytest.approx(24.0, abs=0.05)


def test_notch_either_sweep_order():
    band_frequency, band, notch_frequency, notch = notch_sweeps(centre=5.37e9, depth_db=21.0)
    forward = measure.notch(band_frequency, band, notch_frequency, notch)
    backward = measure.notch(band_frequency[::-1], band[::-1], notch_frequency[::-1], notch[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(5.37e9, abs=3e6)
    assert forward[1] == pytest.approx(21.0, abs=0.05)


def test_notch_on_the_end_of_the_sweep_fails():
    with pytest.raises(MeasurementError):
        measure.notch(*notch_sweeps(centre=5.2e9, notch_start=5.3e9, notch_stop=5.7e9))


def test_notch_refuses_mismatched_sweeps():
    band_frequency, band, notch_frequency, notch = notch_sweeps()
    with pytest.raises(MeasurementError):
        measure.notch(band_frequency, band[:-1], notch_frequency, notch)


# band extremes

@pytest.mark.parametrize("position", [0, -1])
def test_band_minimum_and_maximum_at_either_end(position):
    frequency = np.linspace(3.0e9, 5.0e9, 41)
    inside = (frequency >= 3.1e9) & (frequency <= 4.8e9)
    response = np.full(frequency.size, 4.0)
    index = np.nonzero(inside)[0][position]
    response[index] = 2.0
    response[np.nonzero(inside)[0][-1 - position]] = 8.0
    assert measure.band_extreme_db(frequency, response, 3.1e9, 4.8e9, "min") == pytest.approx(20 * np.log10(2))
    assert measure.band_extreme_db(frequency, response, 3.1e9, 4.8e9, "max") == pytest.approx(20 * np.log10(8))


def test_band_extreme_needs_the_whole_band():
    frequency = np.linspace(3.2e9, 4.8e9, 20)
    with pytest.raises(MeasurementError):
        measure.band_extreme_db(frequency, np.ones(20), 3.1e9, 4.8e9, "min")


# noise figure

def test_noise_figure_of_a_noiseless_twoport_is_zero():
    frequency = np.linspace(3.1e9, 4.8e9, 5)
    assert measure.noise_figure_db(frequency, np.zeros(5), 3.1e9, 4.8e9) == pytest.approx(0.0)


def test_noise_figure_of_equal_added_noise_is_3db():
    frequency = np.linspace(3.1e9, 4.8e9, 5)
    source = np.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    assert measure.noise_figure_db(frequency, np.full(5, source), 3.1e9, 4.8e9) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figure_takes_the_highest(order):
    frequency = np.linspace(3.1e9, 4.8e9, 5)[::order]
    source = np.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    noise = np.array([0.5, 0.2, 0.1, 0.3, 1.0])[::order] * source
    assert measure.noise_figure_db(frequency, noise, 3.1e9, 4.8e9) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_needs_the_whole_band():
    with pytest.raises(MeasurementError):
        measure.noise_figure_db(np.linspace(3.5e9, 4.8e9, 5), np.zeros(5), 3.1e9, 4.8e9)


# Rollett K

def test_k_of_a_matched_6db_pad():
    assert measure.rollett_k(0, 0.5, 0.5, 0) == pytest.approx(2.125)


def test_k_of_a_potentially_unstable_twoport():
    assert measure.rollett_k(0.9, 0.1, 5.0, 0.9) == pytest.approx(-0.5239, abs=1e-4)


@pytest.mark.parametrize("position", [0, -1])
def test_k_min_at_either_end(position):
    frequency = np.linspace(0.1e9, 20e9, 11)
    s11 = np.zeros(11, complex)
    s11[position] = 0.9
    s22 = s11.copy()
    s21 = np.full(11, 5.0 + 0j)
    s12 = np.full(11, 0.1 + 0j)
    expected = measure.rollett_k(0.9, 0.1, 5.0, 0.9)
    assert measure.k_min(frequency, s11, s12, s21, s22, 0.1e9, 20e9) == pytest.approx(expected)


def test_k_min_needs_the_whole_span():
    frequency = np.linspace(1e9, 20e9, 11)
    ones = np.ones(11, complex)
    with pytest.raises(MeasurementError):
        measure.k_min(frequency, ones * 0, ones * 0.1, ones, ones * 0, 0.1e9, 20e9)


# tones

def uniform(stop, step=2e-12):
    return np.arange(0, stop + step / 2, step)


def test_tone_amplitude_known_answer():
    time = uniform(20e-9)
    signal = 0.3 * np.sin(2 * np.pi * 4e9 * time) + 0.05 * np.sin(2 * np.pi * 5.5e9 * time + 1)
    assert measure.tone_amplitude(time, signal, 4e9, 10e-9, 20e-9) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 5.5e9, 10e-9, 20e-9) == pytest.approx(0.05, rel=1e-3)


def test_tone_window_outside_the_run_fails():
    time = uniform(5e-9)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, np.zeros(time.size), 4e9, 2e-9, 8e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_si_improvement_known_answer_and_sign(swap):
    time = uniform(30e-9)
    wanted, interferer = (0.1, 0.001) if not swap else (0.001, 0.1)
    signal = wanted * np.sin(2 * np.pi * 4e9 * time) + interferer * np.sin(2 * np.pi * 5.5e9 * time)
    value = measure.si_improvement_db(time, signal, 4e9, 5.5e9, -50, -30, 10e-9, 30e-9)
    assert value == pytest.approx(60.0 if not swap else -20.0, abs=0.01)


def two_tone(time, amplitude, cubic, extra=0.0, extra_hz=4.15e9):
    tones = amplitude * (np.sin(2 * np.pi * 3.95e9 * time) + np.sin(2 * np.pi * 4.05e9 * time))
    return tones + cubic * tones ** 3 + extra * np.sin(2 * np.pi * extra_hz * time)


def test_iip3_of_a_cubic_known_answer():
    time = uniform(30e-9, 1e-12)
    amplitude = measure.dbm_to_amplitude(-30)
    signal = two_tone(time, amplitude, -0.1)
    expected = 10 * np.log10((4 / 3 / 0.1) / (2 * 50) / 1e-3)
    assert measure.iip3_dbm(time, signal, 3.95e9, 4.05e9, -30, 10e-9, 30e-9) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("extra_hz", [3.85e9, 4.15e9])
def test_iip3_takes_the_worse_product_on_either_side(extra_hz):
    time = uniform(30e-9, 1e-12)
    amplitude = measure.dbm_to_amplitude(-30)
    clean = measure.iip3_dbm(time, two_tone(time, amplitude, -0.1), 3.95e9, 4.05e9, -30, 10e-9, 30e-9)
    worse = measure.iip3_dbm(time, two_tone(time, amplitude, -0.1, extra=1e-6, extra_hz=extra_hz),
                             3.95e9, 4.05e9, -30, 10e-9, 30e-9)
    assert worse < clean - 1.0


# wake-up

def burst(envelope_of, stop=300e-9, edge=5e-9):
    time = uniform(stop, 5e-12)
    after = np.clip(time - edge, 0, None)
    amplitude = np.where(time >= edge, envelope_of(after), 0.0)
    return time, amplitude * np.sin(2 * np.pi * 4e9 * time)


def test_wakeup_of_a_slow_settling_envelope():
    time, signal = burst(lambda t: 1 - np.exp(-t / 20e-9))
    expected = 20e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert measure.wakeup_time(time, signal, 4e9, 5e-9) == pytest.approx(expected, abs=1.5e-9)


def test_wakeup_of_an_overshooting_envelope():
    time, signal = burst(lambda t: 1 + 0.5 * np.exp(-t / 20e-9))
    expected = 20e-9 * np.log(0.5 / (10 ** (1 / 20) - 1))
    assert measure.wakeup_time(time, signal, 4e9, 5e-9) == pytest.approx(expected, abs=1.5e-9)


def test_wakeup_still_moving_at_the_end_fails():
    time, signal = burst(lambda t: 0.2 + t / 300e-9)
    with pytest.raises(MeasurementError):
        measure.wakeup_time(time, signal, 4e9, 5e-9)


def test_wakeup_with_no_tone_fails():
    time, signal = burst(lambda t: 0 * t)
    with pytest.raises(MeasurementError):
        measure.wakeup_time(time, signal, 4e9, 5e-9)



def test_gain_step_of_a_late_step_in_both_directions():
    # 0.7 dB up at 35 ns after the edge, then down by the same
    up = 10 ** (0.7 / 20)
    time, signal = burst(lambda t: np.where(t < 35e-9, 1.0, up))
    assert measure.gain_step_db(time, signal, 4e9, 20e-9) == pytest.approx(0.7, abs=0.05)
    time, signal = burst(lambda t: np.where(t < 35e-9, up, 1.0))
    assert measure.gain_step_db(time, signal, 4e9, 20e-9) == pytest.approx(0.7, abs=0.05)


def test_gain_step_of_a_smooth_settling_is_small():
    # 35 ns after the edge the envelope is within 0.01 dB of final
    time, signal = burst(lambda t: 1 - np.exp(-t / 5e-9))
    assert measure.gain_step_db(time, signal, 4e9, 40e-9) < 0.02


def test_gain_step_with_a_silent_window_fails():
    time, signal = burst(lambda t: np.where((t > 50e-9) & (t < 60e-9), 0.0, 1.0))
    with pytest.raises(MeasurementError):
        measure.gain_step_db(time, signal, 4e9, 20e-9)


# noise budget

def write_totals(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_shares_known_answer(tmp_path):
    # 0.6 and 0.8 of the total in volts give 36% and 64% of the power; parts are not counted again
    path = write_totals(tmp_path / "totals.txt", [
        "onoise_total = 1.000000e-05",
        "onoise_total_n.xlna.xbench.xdut.xinput.xm1.nsg13_lv_nmos = 6.000000e-06",
        "onoise_total_n.xlna.xbench.xdut.xinput.xm1.nsg13_lv_nmos_idid = 5.900000e-06",
        "onoise_total_r.xlna.xbench.xdut.xlf.r1 = 8.000000e-06",
        "onoise_total_r.xlna.xbench.xdut.xlf.r1_thermal = 8.000000e-06",
        "inoise_total = 3.000000e-06"])
    devices, blocks = measure.noise_shares(measure.read_noise_totals(path))
    assert devices == pytest.approx({"n.xlna.xbench.xdut.xinput.xm1.nsg13_lv_nmos": 0.36,
                                     "r.xlna.xbench.xdut.xlf.r1": 0.64})
    assert blocks == pytest.approx({"input_stage": 0.36, "notch": 0.64})


def test_noise_source_names():
    assert measure.noise_source_name("n.xlna.xbench.xdut.xnotch.xm6.nsg13_lv_nmos") == "notch_m6"
    assert measure.noise_source_name("r.xlna.xbench.xdut.xlf.r1") == "lf_r1"
    with pytest.raises(MeasurementError):
        measure.noise_source_name("r.xother.r1")


def test_noise_totals_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_noise_totals(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        measure.read_noise_totals(write_totals(tmp_path / "a.txt", ["onoise_total_r.x.r1 = 1e-6"]))
    with pytest.raises(MeasurementError):
        measure.read_noise_totals(write_totals(tmp_path / "b.txt", ["onoise_total = 1e-5",
                                                                   "onoise_total_r.x.r1 = abc"]))
    with pytest.raises(MeasurementError):
        measure.noise_shares({"onoise_total": 0.0, "onoise_total_r.x.r1": 1e-6})


# kick

def ringing(quality, kick=10e-9, stop=55e-9, frequency=5.5e9):
    time = uniform(stop, 1e-12)
    after = np.clip(time - kick, 0, None)
    decay = np.exp(-np.pi * frequency * after / quality)
    return time, np.where(time >= kick, decay * np.sin(2 * np.pi * frequency * after), 0.0)


def test_kick_residual_of_a_q50_ring():
    time, signal = ringing(50)
    expected = -20 * np.log10(np.e) * np.pi * 5.5e9 * 30e-9 / 50
    assert measure.kick_residual(time, signal, 10e-9) == pytest.approx(expected, abs=0.5)


def test_kick_of_a_growing_ring_fails():
    time, signal = ringing(-200)
    with pytest.raises(MeasurementError):
        measure.kick_residual(time, signal, 10e-9)


def test_kick_run_too_short_fails():
    time, signal = ringing(50, stop=40e-9)
    with pytest.raises(MeasurementError):
        measure.kick_residual(time, signal, 10e-9)


def test_k_min_ignores_points_outside_the_span():
    frequency = np.array([0.05e9, 0.1e9, 10e9, 20e9, 21e9])
    s11 = np.array([0.9, 0, 0, 0, 0.9], complex)
    ones = np.ones(5, complex)
    assert measure.k_min(frequency, s11, ones * 0.5, ones * 0.5, s11, 0.1e9, 20e9) == pytest.approx(2.125)


# loop ripple

def stepped(time_constant, step=10e-9, stop=215e-9):
    time = uniform(stop, 20e-12)
    after = np.clip(time - step, 0, None)
    ripple = np.exp(-after / time_constant) * np.sin(2 * np.pi * 500e6 * after)
    return time, 1e-4 + np.where(time >= step, 1e-6 * ripple, 0.0)


def test_ripple_decay_known_answer():
    # Both windows open at a crest, so the ratio is the envelope's decay over 100 ns.
    time, signal = stepped(20e-9)
    expected = 20 * np.log10(np.exp(-100e-9 / 20e-9))
    assert measure.ripple_decay_db(time, signal, 10e-9) == pytest.approx(expected, abs=0.5)


def test_ripple_that_grows_reads_above_zero():
    time, signal = stepped(-200e-9)
    assert measure.ripple_decay_db(time, signal, 10e-9) > 0


def test_ripple_run_too_short_fails():
    time, signal = stepped(20e-9, stop=150e-9)
    with pytest.raises(MeasurementError):
        measure.ripple_decay_db(time, signal, 10e-9)


# window average

def test_window_average_of_a_ramp():
    time = uniform(100e-9, 1e-9)
    assert measure.window_average(time, 2 * time / 1e-9, 20e-9, 40e-9) == pytest.approx(60.0)


def test_window_average_between_samples():
    time = np.array([0.0, 10e-9, 20e-9])
    signal = np.array([0.0, 10.0, 0.0])
    assert measure.window_average(time, signal, 5e-9, 15e-9) == pytest.approx(7.5)


def test_window_average_outside_run_fails():
    time = uniform(100e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.window_average(time, time, 90e-9, 110e-9)


def test_window_average_garbled_fails():
    time = uniform(100e-9, 1e-9)
    signal = np.full_like(time, np.nan)
    with pytest.raises(MeasurementError):
        measure.window_average(time, signal, 10e-9, 20e-9)


# worst ratio

def test_farthest_from_one_in_both_orders():
    assert measure.farthest_from_one([0.95, 1.2]) == pytest.approx(1.2)
    assert measure.farthest_from_one([1.2, 0.95]) == pytest.approx(1.2)
    assert measure.farthest_from_one([0.5, 1.5]) == pytest.approx(0.5)
    assert measure.farthest_from_one([1.5, 0.5]) == pytest.approx(0.5)


def test_farthest_from_one_dead_loop_fails():
    with pytest.raises(MeasurementError):
        measure.farthest_from_one([1.0, 0.0])


# trim bank and code steps

def write_bank(folder, added_on, added_off, base=40e-15, sign=1.0):
    """Bank bench files: the source's current at 5.5 GHz for a shunt of base plus each bit's capacitance."""
    omega = 2 * np.pi * 5.5e9
    for enable, added in ((1, added_on), (0, added_off)):
        for code, extra in zip((0, 1, 2, 4), (0.0,) + tuple(added)):
            current = -sign * 1j * omega * (base + extra)
            (folder / f"bank_e{enable}_c{code}.txt").write_text(
                f" frequency i(vt) i(vt)\n 5.5e9 {current.real:.9e} {current.imag:.9e}\n")


def test_bank_known_binary_weights(tmp_path, monkeypatch):
    write_bank(tmp_path, (1.5e-15, 3.0e-15, 6.0e-15), (1.4e-15, 2.8e-15, 5.6e-15))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = dict(post.bank())
    assert figures["added_ff_b0_on"] == pytest.approx(1.5, abs=0.005)
    assert figures["added_ff_b2_off"] == pytest.approx(5.6, abs=0.005)
    assert figures["ratio_b2_on"] == pytest.approx(2.0, abs=1e-3)
    assert figures["weight_error"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("short_state", ["on", "off"])
def test_bank_takes_the_worse_state(tmp_path, monkeypatch, short_state):
    binary, short = (1.5e-15, 3.0e-15, 6.0e-15), (1.5e-15, 3.0e-15, 4.5e-15)
    write_bank(tmp_path, *((short, binary) if short_state == "on" else (binary, short)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = dict(post.bank())
    assert figures[f"ratio_b2_{short_state}"] == pytest.approx(1.5, abs=1e-3)
    assert figures["weight_error"] == pytest.approx(0.25, abs=1e-3)


def test_bank_with_the_current_sign_swapped_fails(tmp_path, monkeypatch):
    write_bank(tmp_path, (1.5e-15, 3.0e-15, 6.0e-15), (1.5e-15, 3.0e-15, 6.0e-15), sign=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        list(post.bank())


def test_bank_with_a_file_missing_fails(tmp_path, monkeypatch):
    write_bank(tmp_path, (1.5e-15, 3.0e-15, 6.0e-15), (1.5e-15, 3.0e-15, 6.0e-15))
    (tmp_path / "bank_e0_c2.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        list(post.bank())


@pytest.mark.parametrize("added", [(1.0, 2.0), (1.0, np.nan, 4.0), (0.0, 2.0, 4.0)])
def test_bank_weight_refuses_bad_input(added):
    with pytest.raises(MeasurementError):
        measure.bank_weight_error(added)


def test_shunt_capacitance_known_answer():
    assert measure.shunt_capacitance([1e9], [2j * np.pi * 1e9 * 10e-15]) == pytest.approx(10e-15)
    with pytest.raises(MeasurementError):
        measure.shunt_capacitance([1e9, 2e9], [1j, 2j])


def test_step_spread_of_even_steps():
    assert measure.step_spread(np.linspace(5.8e9, 5.24e9, 8)) == pytest.approx((1.0, 1.0))


@pytest.mark.parametrize("short", [0, 3, 6])
def test_step_spread_finds_a_short_step_anywhere(short):
    steps = np.full(7, 90e6)
    steps[short] = 10e6
    steps[6 - short if short != 3 else 0] = 170e6
    centres = 5.8e9 - np.concatenate(([0.0], np.cumsum(steps)))
    smallest, largest = measure.step_spread(centres)
    mean = steps.sum() / 7
    assert smallest == pytest.approx(10e6 / mean)
    assert largest == pytest.approx(170e6 / mean)


def test_step_spread_of_a_code_that_moves_back():
    centres = np.linspace(5.8e9, 5.24e9, 8)
    centres[4] = centres[3] + 20e6
    smallest, _ = measure.step_spread(centres)
    assert smallest < 0


@pytest.mark.parametrize("centres", [np.linspace(5.24e9, 5.8e9, 8), np.linspace(5.8e9, 5.24e9, 7),
                                     [5.8e9, 5.7e9, np.nan, 5.5e9, 5.4e9, 5.3e9, 5.2e9, 5.1e9]])
def test_step_spread_refuses_bad_input(centres):
    with pytest.raises(MeasurementError):
        measure.step_spread(centres)


# trim dwell

def test_dwell_of_a_settling_tone(tmp_path, monkeypatch):
    # The level falls from twice to once its final amplitude with a 4 ns time constant; it is within
    # 0.1 dB when exp(-t/4 ns) < 10^(0.1/20) - 1, about 17.8 ns after the code step.
    time = np.arange(0, 80e-9, 5e-12)
    after = np.clip(time - post.DWELL_EDGE, 0, None)
    amplitude = 0.01 * (1 + np.where(time > post.DWELL_EDGE, np.exp(-after / 4e-9), 1.0))
    signal = amplitude * np.sin(2 * np.pi * post.DWELL_HZ * time)
    with open(tmp_path / "dwell.txt", "w") as handle:
        handle.write(" time v(out)\n")
        for t, v in zip(time, signal):
            handle.write(f" {t:.6e} {v:.9e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (name, value), = list(post.dwell())
    assert name == "dwell_ns"
    assert value == pytest.approx(17.8, abs=1.5)


def test_dwell_without_its_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        list(post.dwell())
