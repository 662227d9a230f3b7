"""Known answers for the datasheet plots"""

import json

import numpy as np
import pytest

from baltrin import measure, model, plots, trim
from baltrin.measure import MeasurementError
from conftest import ROOT
from test_model import ideal_parameters

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SOURCE_NOISE = np.sqrt(4 * measure.BOLTZMANN * measure.REFERENCE_KELVIN * 50)


@pytest.fixture(autouse=True)
def specification(monkeypatch):
    monkeypatch.setattr(plots, "LIMITS", ROOT / "signoff" / "baltrin.limits.toml")


def write_columns(path, header, *columns):
    rows = np.column_stack(columns)
    path.write_text(" " + " ".join(header) + "\n" + "".join(" " + " ".join(f"{value:.10e}" for value in row) + "\n"
                                                              for row in rows))


def write_cells(folder, bench, leaves=plots.LEAVES):
    lines = [f"* The cells of bench {bench}"] + [f"* {leaf}, extracted by Magic\n.subckt {leaf} A\n.ends"
                                                 for leaf in leaves]
    (folder / f"{bench}_cells.spice").write_text("\n".join(lines) + "\n")


def write_data_set(root):
    """Flat S21 of 5 and S11 of 0.2, a noise figure of 3 dB, a notch at 5.5 GHz, a gain that settles to 20 dB."""
    for corner in CORNERS:
        folder = root / corner
        folder.mkdir(parents=True)
        for bench in ("sparam", "noise", "trim", "wakeup", "model"):
            write_cells(folder, bench)
        parameters = ideal_parameters()
        # the bank follows the top level's Lf, so the model's notch stays near 5.5 GHz
        scale = 14e-9 / model.DESIGN["coils"]["lf"]["henry"]
        for code, entry in enumerate(parameters["notch"]):
            entry["bank_farad"] = (64 - 2 * code) * 1e-15 * scale
        (folder / "model_parameters.json").write_text(json.dumps(parameters))
        frequency = np.linspace(3.1e9, 4.8e9, 69)
        write_columns(folder / "sparam.txt", ["frequency", "S_1_1", "S_1_1", "S_2_1", "S_2_1"],
                      frequency, 0.2 * np.ones(69), np.zeros(69), np.zeros(69), -5 * np.ones(69))
        frequency = np.linspace(3.1e9, 4.8e9, 35)
        write_columns(folder / "noise.txt", ["frequency", "inoise_spectrum"], frequency, SOURCE_NOISE * np.ones(35))
        for code in range(8):
            centre = 5.2e9 + 0.1e9 * code
            frequency = np.linspace(*trim.SWEEP)
            output = 2.5 * (np.abs(frequency - centre) / 1e9 + 0.02)
            write_columns(folder / f"sweep_c{code}.txt", ["frequency", "v(out)", "v(out)"],
                          frequency, output, np.zeros(frequency.size))
        time = np.arange(0, 105e-9 + 1e-15, 10e-12)
        for case in ("switched", "on"):
            after_edge = np.clip(time - plots.WAKEUP_EDGE, 0, None)
            amplitude = 10 * measure.dbm_to_amplitude(plots.WAKEUP_TONE_DBM) * (1 - np.exp(-after_edge / 5e-9))
            write_columns(folder / f"wakeup_{case}.txt", ["time", "v(out)"],
                          time, amplitude * np.sin(2 * np.pi * plots.WAKEUP_HZ * time))


# measurements

def test_noise_figure_curve_of_a_source_noise_input_is_3_db():
    print("noise figure at each point, added noise equal to the source's")
    frequency = np.linspace(3.1e9, 4.8e9, 5)
    curve = plots.noise_figure_curve(frequency, SOURCE_NOISE * np.array([1, 1, np.sqrt(3), 1, 1]))
    assert curve == pytest.approx([3.0103, 3.0103, 6.0206, 3.0103, 3.0103], abs=1e-3)


def test_trim_response_is_twice_the_output_and_joins_the_sweeps():
    print("trim response from the band and notch sweeps")
    band = np.linspace(3.1e9, 4.8e9, 3)
    notch = np.linspace(4.8e9, 6.5e9, 3)
    frequency, response = plots.trim_response(band, 5 * np.ones(3), notch, -5j * np.ones(3))
    assert frequency == pytest.approx([3.1e9, 3.95e9, 4.8e9, 5.65e9, 6.5e9])
    assert response == pytest.approx(20 * np.ones(5))


def test_trim_response_refuses_a_short_sweep():
    with pytest.raises(MeasurementError):
        plots.trim_response(np.linspace(3.1e9, 4.8e9, 3), np.ones(3), np.linspace(4.8e9, 6.0e9, 3), np.ones(3))


def test_wakeup_gain_of_a_tenfold_tone_is_20_db():
    print("wake-up gain of a steady tone ten times the -40 dBm input")
    time = np.arange(0, 45e-9 + 1e-15, 10e-12)
    signal = 10 * measure.dbm_to_amplitude(plots.WAKEUP_TONE_DBM) * np.sin(2 * np.pi * plots.WAKEUP_HZ * time)
    after_edge, gain = plots.wakeup_gain(time, signal)
    assert after_edge[0] == pytest.approx(1e-9)
    assert gain == pytest.approx(20 * np.ones(gain.size), abs=0.05)
    assert plots.final_gain_db(after_edge, gain) == pytest.approx(20, abs=0.05)


def test_limits_come_from_the_specification():
    print("limits and corners from the specification")
    corners, rows = plots.specification()
    assert tuple(corners) == CORNERS
    assert plots.limit(rows, "s21", "min", "dB") == 10
    assert plots.limit(rows, "noise_figure", "max", "dB") == 5.5
    with pytest.raises(MeasurementError):
        plots.limit(rows, "notch_center", "min", "dB")


# the script

def test_known_data_set_gives_five_small_plots(tmp_path, capsys):
    print("plots from a known data set")
    write_data_set(tmp_path / "data")
    assert plots.main([str(tmp_path / "data"), str(tmp_path / "doc")]) == 0
    output = capsys.readouterr().out
    assert "sparam tt: S21 lowest 13.98 dB, S11 highest -13.98 dB" in output
    assert "noise ff_hot: noise figure highest 3.01 dB" in output
    assert "trim tt: keeps code 3, notch at 5.500 GHz" in output
    assert "model tt: notch" in output
    for name in ("sparam", "noise", "notch", "wakeup", "model"):
        path = tmp_path / "doc" / f"datasheet_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 0 < path.stat().st_size < 200_000


@pytest.mark.parametrize("name", ["ss_hot/noise.txt", "tt/sweep_c5.txt", "ss_cold/wakeup_on.txt",
                                  "ff_cold/sparam_cells.spice", "ff_hot/model_parameters.json"])
def test_missing_file_fails(tmp_path, capsys, name):
    print(f"plots without {name}")
    write_data_set(tmp_path / "data")
    (tmp_path / "data" / name).unlink()
    assert plots.main([str(tmp_path / "data"), str(tmp_path / "doc")]) == 1
    assert name.split("/")[1] in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_garbled_file_fails(tmp_path, capsys):
    print("plots with a garbled noise file")
    write_data_set(tmp_path / "data")
    (tmp_path / "data" / "tt" / "noise.txt").write_text(" frequency inoise_spectrum\n 3.1e9 abc\n")
    assert plots.main([str(tmp_path / "data"), str(tmp_path / "doc")]) == 1
    assert "noise.txt" in capsys.readouterr().err


def test_schematic_leaf_fails(tmp_path, capsys):
    print("plots from a run with the notch from its schematic")
    write_data_set(tmp_path / "data")
    write_cells(tmp_path / "data" / "ff_hot", "sparam", leaves=("input_stage", "gain_stage", "bias", "buffer"))
    assert plots.main([str(tmp_path / "data"), str(tmp_path / "doc")]) == 1
    assert "notch from its extracted layout" in capsys.readouterr().err
