"""Known answers for the model and its fit"""

import copy
import json
import math

import numpy as np
import pytest
import skrf

from baltrin import model, model_bench
from baltrin.measure import MeasurementError

ROOM = 16.85  # 290 K


def ideal_parameters():
    """A complete parameter set: ideal blocks, a passive trap, the drawn passives' nominal values."""
    zero = [[0.0, 0.0], [0.0, 0.0]]
    three = [[0.0] * 3 for _ in range(3)]
    transconductor = {"conductance": [[0.03, 0.0], [-0.03, 0.001]], "capacitance": zero, "rolloff": zero}
    follower = {"conductance": [[0.0, 0.0, 0.0], [-0.03, 0.03, 0.0], [0.0, 0.0, 0.0]],
                "capacitance": three, "rolloff": three}
    code = {"between_siemens": 0.0, "between_farad": 0.0, "skew_siemens": 0.0, "skew_farad": 0.0,
            "a_siemens": 0.0, "a_farad": 0.0, "bank_siemens": 0.0, "bank_farad": 60e-15, "bank_ohms": 5.0}
    passives = {"cc_farad": 1e-12, "cc_ohms": 0.055, "cout_farad": 2e-12, "cout_ohms": 0.055,
                "cd1_farad": 5e-12, "cd1_ohms": 0.055, "cdec_farad": 7e-12, "cdec_ohms": 0.055,
                "rd1_ohms": 19.0, "rb_siemens": 2e-3, "rb_farad": 0.0}
    passives.update({f"route_{name}": 5e-15 for name in model.DESIGN["routes"]})
    table = {"frequency": [1e9, 10e9], "current": [1e-22, 1e-22]}
    return {"temperature": 27.0, "kept_code": 4, "passives": passives,
            "blocks": {"input": transconductor, "gain": copy.deepcopy(transconductor), "buffer": follower},
            "notch": [dict(code) for _ in model.CODES],
            "noise": {"input": table, "gain": table, "buffer": table,
                      "notch": {"frequency": [1e9, 10e9], "a": [0.0, 0.0], "t": [0.0, 0.0], "tied": [0.0, 0.0]}}}


# the trap

LF = model.DESIGN["coils"]["lf"]


def lf_series_ohms():
    return 2 * math.pi * LF["design_hz"] * LF["henry"] / (2 * model.DESIGN["coil_q"])


def trap_minimum(parameters, low=4.5e9, high=6.5e9):
    """Frequency and impedance magnitude where the trap's impedance is least."""
    frequency = np.linspace(low, high, 20001)
    admittance, _ = model.trap(frequency, parameters, 0, 27.0)
    index = int(np.argmax(np.abs(admittance)))
    return frequency[index], 1 / abs(admittance[index])


def test_passive_trap_resonates_at_one_over_root_lc():
    parameters = ideal_parameters()
    parameters["passives"]["route_t"] = 0.0
    centre, _ = trap_minimum(parameters)
    expected = 1 / (2 * math.pi * math.sqrt(LF["henry"] * 60e-15))
    print(f"trap at {centre / 1e9:.4f} GHz, expected {expected / 1e9:.4f} GHz")
    assert centre == pytest.approx(expected, rel=2e-3)


def test_passive_trap_depth_follows_its_loss():
    # At resonance the trap is the coil's and the bank's series loss, beside the coil's parallel loss.
    parameters = ideal_parameters()
    parameters["passives"]["route_t"] = 0.0
    _, impedance = trap_minimum(parameters)
    series = lf_series_ohms() + 5.0
    omega = 1 / math.sqrt(LF["henry"] * 60e-15)
    parallel = 2 * model.DESIGN["coil_q"] * 2 * math.pi * LF["design_hz"] * LF["henry"]
    # the parallel loss across Lf appears at resonance as (w L)^2 / R_p in series
    expected = series + (omega * LF["henry"]) ** 2 / parallel
    print(f"trap impedance {impedance:.2f} ohm, expected {expected:.2f} ohm")
    assert impedance == pytest.approx(expected, rel=0.02)

    # depth at node A loaded by 400 ohm, driven by a current
    depth = 20 * math.log10(1 + 400 / impedance)
    assert depth == pytest.approx(20 * math.log10(1 + 400 / expected), abs=0.2)


def test_k_follows_the_pair_and_cuts_the_residual_loss():
    # Doubling G_n doubles k, and the trap's residual loss falls as 1 - k.
    parameters = ideal_parameters()
    passive = trap_minimum(parameters)[1]
    ratios, residual = [], []
    for conductance in (0.6e-4, 1.2e-4):
        parameters["notch"][0]["between_siemens"] = -conductance
        ratios.append(model.enhancement_ratio(parameters, 0))
        residual.append(trap_minimum(parameters)[1])
    print(f"k {ratios[0]:.3f} and {ratios[1]:.3f}, residual {residual[0]:.2f} and {residual[1]:.2f} ohm")
    assert ratios[1] == pytest.approx(2 * ratios[0], rel=0.03)
    assert 0.2 < ratios[0] < 0.3
    for k, value in zip(ratios, residual):
        assert value == pytest.approx(passive * (1 - k), rel=0.02)


def test_k_of_the_passive_trap_is_zero():
    assert model.enhancement_ratio(ideal_parameters(), 0) == pytest.approx(0.0, abs=1e-9)


def test_a_positive_pair_conductance_adds_loss():
    # A swapped sign on G_n must make the notch shallower, not deeper.
    parameters = ideal_parameters()
    passive = trap_minimum(parameters)[1]
    parameters["notch"][0]["between_siemens"] = +2e-4
    assert trap_minimum(parameters)[1] > passive


# the common-gate stage

def common_gate(gm, gamma=1.0):
    frequency = skrf.Frequency.from_f([4e9], unit="hz")
    admittance = np.array([[[gm, 0.0], [-gm, 0.0]]], complex)
    current = model.thermal(ROOM) * gamma * gm
    noise = current * np.array([[[1, -1], [-1, 1]]], complex)
    return model.active(frequency, admittance, noise)


def test_common_gate_input_match():
    stage = common_gate(0.03)
    expected = (1 / 0.03 - 50) / (1 / 0.03 + 50)
    assert stage.s[0, 0, 0].real == pytest.approx(expected, abs=1e-9)
    assert 20 * math.log10(abs(stage.s[0, 0, 0])) == pytest.approx(-13.98, abs=0.01)


@pytest.mark.parametrize("gm, gamma", [(0.02, 1.0), (0.03, 1.0), (0.03, 2.0)])
def test_common_gate_noise_figure_is_one_plus_gamma_over_gm_rs(gm, gamma):
    stage = common_gate(gm, gamma)
    expected = 1 + gamma / (gm * 50)
    figure = np.real(stage.nf(50.0))[0]
    print(f"gm {gm * 1e3:.0f} mS, gamma {gamma}: F {figure:.4f}, expected {expected:.4f}")
    assert figure == pytest.approx(expected, rel=1e-3)


def test_matched_resistive_pad_reads_its_loss_at_290_kelvin():
    # A 3.01 dB shunt-series-shunt pad at 290 K has a noise figure equal to its loss.
    frequency = skrf.Frequency.from_f([4e9], unit="hz")
    series, shunt = 17.6, 292.4
    admittance = np.array([[[1 / shunt + 1 / series, -1 / series],
                            [-1 / series, 1 / shunt + 1 / series]]], complex)
    noise = model.thermal(ROOM) * np.real(admittance)
    pad = model.active(frequency, admittance, noise)
    loss_db = -20 * math.log10(abs(pad.s[0, 1, 0]))
    assert 10 * math.log10(np.real(pad.nf(50.0))[0]) == pytest.approx(loss_db, abs=0.01)


# the fit

def test_block_fit_recovers_conductance_capacitance_and_rolloff():
    frequency = np.linspace(3e9, 6.5e9, 8)
    omega = 2 * math.pi * frequency
    block = {"conductance": [[0.04, -0.002], [-0.03, 0.003]],
             "capacitance": [[150e-15, -30e-15], [-20e-15, 120e-15]],
             "rolloff": [[0.0, 0.0], [2e-24, 0.0]]}
    matrix = model.block_admittance(omega, block)
    fitted = model_bench.fit_block(frequency, matrix)
    for part in block:
        assert np.allclose(fitted[part], block[part], rtol=1e-6, atol=1e-30)
    assert model_bench.fit_residual(frequency, matrix, fitted) < 1e-9


def test_notch_fit_recovers_pair_and_bank():
    frequency = np.linspace(3e9, 6.5e9, 8)
    code = {"between_siemens": -2.5e-4, "between_farad": 3e-15, "skew_siemens": 1e-6, "skew_farad": 0.0,
            "a_siemens": 1e-4, "a_farad": 8e-15, "bank_siemens": 2e-6, "bank_farad": 50e-15, "bank_ohms": 50.0}
    matrix = model.notch_admittance(2 * math.pi * frequency, code)
    fitted = model_bench.fit_notch(frequency, matrix)
    for name, value in code.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def write_excitation(path, frequency, voltage, current):
    header = " frequency " + " ".join(f"v{i + 1} v{i + 1} i{i + 1} i{i + 1}" for i in range(voltage.shape[1]))
    rows = []
    for index, value in enumerate(frequency):
        cells = [f"{value:.6e}"]
        for port in range(voltage.shape[1]):
            for number in (voltage[index, port], current[index, port]):
                cells += [f"{number.real:.12e}", f"{number.imag:.12e}"]
        rows.append(" ".join(cells))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_admittance_from_two_excitations(tmp_path):
    frequency = np.array([3e9, 4e9, 5e9])
    known = np.array([[0.04 + 0.003j, -0.002 - 0.001j], [-0.03 - 0.001j, 0.003 + 0.002j]])
    drives = [np.array([1.0, 0.02 + 0.01j]), np.array([0.01j, 1.0])]
    for index, drive in enumerate(drives, 1):
        voltage = np.tile(drive, (3, 1))
        current = voltage @ known.T
        write_excitation(tmp_path / f"block_{index}.txt", frequency, voltage, current)
    _, matrix = model_bench.admittance(tmp_path, "block")
    assert np.allclose(matrix, known[None], rtol=1e-9)


def test_admittance_of_a_missing_excitation_fails(tmp_path):
    frequency = np.array([3e9])
    write_excitation(tmp_path / "block_1.txt", frequency, np.array([[1.0, 0.0]]), np.array([[0.1, 0.0]]))
    with pytest.raises(MeasurementError):
        model_bench.admittance(tmp_path, "block")


# the top level's feeds in the block benches

FEEDS_TEXT = """* top level
XCdec1 VDD VSS cap_cmim w=70u l=70u m=1
XCdec2 VDD VSS cap_cmim w=70u l=70u m=1
XCg1 G1 VSS cap_cmim w=40u l=40u m=1
XRf1 R1 G1 VSS rppd w=0.5u l=10u m=1 b=0
XRf2 R2 G2 VSS rppd w=0.5u l=20u m=1 b=0
XCcas VCAS VSS cap_cmim w=20u l=20u m=1
XCgo GO VSS cap_cmim w=20u l=20u m=1
XRfo RO GO VSS rppd w=0.5u l=10u m=1 b=0
"""


def test_feeds_keep_their_sizes_on_renamed_nets(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(FEEDS_TEXT)
    lines = model_bench.feed_lines(path).splitlines()
    assert lines[0] == "XCdec1 vdd 0 cap_cmim w=70u l=70u m=1"
    assert lines[4] == "XRf2 r2 g2_x 0 rppd w=0.5u l=20u m=1 b=0"
    assert lines[5] == "XCcas vcas 0 cap_cmim w=20u l=20u m=1"


@pytest.mark.parametrize("spoil", [lambda text: text.replace("XCgo", "XCgo_moved"),
                                   lambda text: text.replace("XRf1 R1 G1", "XRf1 R1 G7")])
def test_feeds_missing_or_on_unknown_nets_fail(tmp_path, spoil):
    path = tmp_path / "top.spice"
    path.write_text(spoil(FEEDS_TEXT))
    with pytest.raises(MeasurementError):
        model_bench.feed_lines(path)


def test_feeds_of_an_unreadable_top_level_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.feed_lines(tmp_path / "absent.spice")


# worst cases and the printed figures

def test_gain_error_is_a_magnitude_in_both_orders():
    assert model.gain_error_db(24.5, 24.0) == pytest.approx(0.5)
    assert model.gain_error_db(24.0, 24.5) == pytest.approx(0.5)


def test_worst_depth_picks_the_shallowest_code_in_either_order(monkeypatch):
    for depths in ([25.0, 21.0] + [30.0] * 6, [21.0, 25.0] + [30.0] * 6):
        monkeypatch.setattr(model, "notch", lambda parameters, code, temperature, d=depths: (5.5e9, d[code]))
        worst, code = model.worst_depth({}, 27.0)
        assert worst == 21.0 and depths[code] == 21.0


def test_lna_figure_is_read_from_its_own_line():
    assert model_bench.figure("trim_code = 4\nlna_gain_db = 24.31\n", "lna_gain_db") == pytest.approx(24.31)


@pytest.mark.parametrize("text", ["trim_code = 4\n", "lna_gain_db = abc\n", ""])
def test_lna_figure_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        model_bench.figure(text, "lna_gain_db")


# parameter files

def test_complete_parameter_file_loads(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_parameters()))
    assert model.load(path)["kept_code"] == 4


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("spoil", [
    lambda p: p["passives"].pop("cc_farad"),
    lambda p: p["blocks"]["buffer"].update(conductance=[[0.0, 0.0], [0.0, 0.0]]),
    lambda p: p["notch"].pop(),
    lambda p: p["notch"][3].update(bank_farad="fifty"),
    lambda p: p["notch"][3].update(bank_farad=float("nan")),
    lambda p: p["noise"]["notch"].update(tied=[0.0]),
    lambda p: p.pop("temperature"),
])
def test_garbled_parameter_file_fails(tmp_path, spoil):
    parameters = ideal_parameters()
    spoil(parameters)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"temperature": 27, "passives": ')
    with pytest.raises(model.ModelError):
        model.load(path)


def test_temperature_blend_is_linear_between_the_two_sets():
    cold, hot = ideal_parameters(), ideal_parameters()
    cold["temperature"], hot["temperature"] = -40.0, 85.0
    hot["notch"][2]["bank_farad"] = 70e-15
    middle = model.at_temperature(cold, hot, 22.5)
    assert middle["temperature"] == 22.5
    assert middle["notch"][2]["bank_farad"] == pytest.approx(65e-15)
    assert middle["kept_code"] == 4
    with pytest.raises(model.ModelError):
        model.at_temperature(hot, cold, 22.5)


def test_the_ideal_lna_has_gain():
    parameters = ideal_parameters()
    assert model.gain_db(parameters, [4e9], 4, 27.0)[0] > 0


# the top level's coils

@pytest.mark.parametrize("text, value", [("8.5n", 8.5e-9), ("5.5g", 5.5e9), ("2meg", 2e6), ("2m", 2e-3),
                                         ("10", 10.0), ("1.2e-6", 1.2e-6), ("36.8u", 36.8e-6), ("100fF", 100e-15)])
def test_spice_number_reads_its_suffix(text, value):
    print(f"{text} reads {model.spice_number(text):.4g}")
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n8", "4..5n", "{ld1}"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(MeasurementError):
        model.spice_number(text)


TOP_LEVEL_COILS = """* top level
Xls RFIN VSS coil l=8.5n f0=4g q=10
Xld1 VDD1 A coil l=3.6n f0=4g q=10
Xld2 VDD B coil l=7.5n f0=4g q=10
Xlf A T coil l=17n f0=5.5g q=10
"""


def test_top_level_coils_are_read_by_instance(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP_LEVEL_COILS)
    coils, quality = model.top_level_coils(path)
    print(f"coils {coils}, Q {quality}")
    assert coils["ld1"]["henry"] == pytest.approx(3.6e-9) and coils["ld2"]["henry"] == pytest.approx(7.5e-9)
    assert coils["lf"] == {"henry": pytest.approx(17e-9), "design_hz": pytest.approx(5.5e9)}
    assert quality == 10.0


@pytest.mark.parametrize("slip", [("Xlf A T coil l=17n f0=5.5g q=10\n", ""),
                                  ("Xld2 VDD B coil l=7.5n f0=4g q=10", "Xld2 VDD B coil f0=4g q=10"),
                                  ("Xls RFIN VSS coil l=8.5n f0=4g q=10", "Xls RFIN VSS coil l=8.5n f0=4g q=12"),
                                  ("l=3.6n", "l=3.6x")])
def test_top_level_coils_refuse_a_missing_or_garbled_coil(tmp_path, slip):
    path = tmp_path / "top.spice"
    path.write_text(TOP_LEVEL_COILS.replace(*slip))
    with pytest.raises(MeasurementError):
        model.top_level_coils(path)


def test_top_level_coils_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        model.top_level_coils(tmp_path / "absent.spice")
