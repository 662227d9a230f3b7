"""Datasheet plots"""

import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from baltrin import measure, model, trim
from baltrin.post import BAND, WAKEUP_EDGE, WAKEUP_HZ

# files only, no display
matplotlib.use("Agg")

LIMITS = Path("signoff/baltrin.limits.toml")
LEAVES = ("input_stage", "gain_stage", "notch", "bias", "buffer")
CODES = range(8)

# figure size and resolution
SIZE = (6.5, 4.0)
DPI = 110

# wakeup bench: a -40 dBm tone, its envelope in 1 ns windows, the final gain from the last 20 ns
WAKEUP_TONE_DBM = -40.0
WAKEUP_WINDOW = 1e-9
WAKEUP_FINAL_SPAN = 20e-9
WAKEUP_TOLERANCE_DB = 1.0
WAKEUP_CORNERS = ("tt", "ss_cold")
WAKEUP_CASES = {"switched": "IREF switched at the edge", "on": "IREF already on"}

# trim bench sweeps and the corner the notch plot shows
NOTCH_CORNER = "tt"
NOTCH_SPAN = (3.1e9, 6.5e9)


def specification(path=None):
    """The specification's corners and rows, by name."""
    try:
        path = Path(path or LIMITS)
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasurementError(f"cannot read the specification {path}: {error}") from error
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if not corners:
        raise measure.MeasurementError(f"{path} names no corners")
    return corners, rows


def limit(rows, name, bound, unit):
    if name not in rows or bound not in rows[name]:
        raise measure.MeasurementError(f"the specification has no {bound} for the row {name}")
    if rows[name].get("unit") != unit:
        raise measure.MeasurementError(f"the row {name} is given in {rows[name].get('unit')}, not {unit}")
    return float(rows[name][bound])


def check_extracted(folder, bench, corner):
    """Fail unless the run simulated every leaf from its extracted layout."""
    path = Path(folder) / corner / f"{bench}_cells.spice"
    try:
        headers = [line.strip() for line in open(path) if line.startswith("* ")]
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    for leaf in LEAVES:
        if f"* {leaf}, extracted by Magic" not in headers:
            raise measure.MeasurementError(f"{bench} at {corner} did not simulate {leaf} from its extracted "
                                           f"layout ({path})")


def run_name(bench, corners):
    return f"extracted leaves, signoff sim {bench}, {', '.join(corners)}"


def decibels(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude <= 0):
        raise measure.MeasurementError("a response magnitude is zero")
    return 20 * np.log10(magnitude)


def noise_figure_curve(frequency, input_noise):
    """Noise figure at each frequency (dB), by the noise figure row's own measurement at a single point."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    return np.array([measure.noise_figure_db(frequency, input_noise, point, point) for point in frequency])


def trim_response(band_frequency, band_output, notch_frequency, notch_output):
    """One code's response across both trim sweeps, as S21 in dB.

    The trim decks drive port 1 with an ac 1 source behind its 50 ohm, so S21 is twice v(out).
    """
    frequency = np.concatenate([np.real(band_frequency), np.real(notch_frequency)])
    output = np.concatenate([np.asarray(band_output), np.asarray(notch_output)])
    frequency, unique = np.unique(frequency, return_index=True)
    if frequency.size < 3 or frequency[0] > NOTCH_SPAN[0] * (1 + 1e-9) or frequency[-1] < NOTCH_SPAN[1] * (1 - 1e-9):
        raise measure.MeasurementError(f"the trim sweeps do not cover {NOTCH_SPAN[0] / 1e9:g} to "
                                       f"{NOTCH_SPAN[1] / 1e9:g} GHz")
    return frequency, decibels(2 * output[unique])


def wakeup_gain(time, signal):
    """Gain of the 4 GHz tone in 1 ns windows after the enable edge: window end (s from the edge) and dB."""
    time = np.asarray(time, dtype=float)
    ends, amplitudes = measure.envelope(time, signal, WAKEUP_HZ, WAKEUP_EDGE, time[-1], WAKEUP_WINDOW)
    tone = measure.dbm_to_amplitude(WAKEUP_TONE_DBM)
    return ends - WAKEUP_EDGE, 20 * np.log10(np.maximum(amplitudes, 1e-30) / tone)


def final_gain_db(after_edge, gain_db):
    """Mean gain over the last 20 ns of the run, taken as wakeup_time takes it."""
    final = after_edge > after_edge[-1] - WAKEUP_FINAL_SPAN
    return float(20 * np.log10(np.mean(10 ** (gain_db[final] / 20))))


def finish(figure, path, note):
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


# S-parameters

def load_sparam(folder, corners):
    curves = {}
    for corner in corners:
        check_extracted(folder, "sparam", corner)
        columns = measure.read_columns(Path(folder) / corner / "sparam.txt")
        frequency = measure.column(columns, "frequency")
        s21, s11 = measure.column(columns, "S_2_1"), measure.column(columns, "S_1_1")
        worst = (measure.band_extreme_db(frequency, s21, *BAND, "min"),
                 measure.band_extreme_db(frequency, s11, *BAND, "max"))
        curves[corner] = (np.real(frequency), decibels(s21), decibels(s11), worst)
    return curves


def plot_sparam(curves, rows, path):
    s21_min, s11_max = limit(rows, "s21", "min", "dB"), limit(rows, "s11", "max", "dB")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (frequency, s21, s11, (s21_worst, s11_worst)) in curves.items():
        top.plot(frequency / 1e9, s21, label=f"{corner} (lowest {s21_worst:.1f} dB)")
        bottom.plot(frequency / 1e9, s11, label=f"{corner} (highest {s11_worst:.1f} dB)")
        print(f"plots: sparam {corner}: S21 lowest {s21_worst:.2f} dB, S11 highest {s11_worst:.2f} dB")
    for axis, bound, name in ((top, s21_min, "S21"), (bottom, s11_max, "S11")):
        axis.hlines(bound, BAND[0] / 1e9, BAND[1] / 1e9, colors="k", linestyles="--", linewidth=1,
                    label=f"limit {bound:g} dB")
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(True, alpha=0.3)
    # room for each legend below the limit and the curves
    top.set_ylim(bottom=min(s21_min, min(s21.min() for _, s21, _, _ in curves.values())) - 8)
    bottom.set_ylim(bottom=min(s11.min() for _, _, s11, _ in curves.values()) - 14)
    top.legend(fontsize=6, ncol=3, loc="lower center")
    bottom.legend(fontsize=6, ncol=3, loc="lower center")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title("S21 and S11 after trim, five corners", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, run_name("sparam", curves))


# noise figure

def load_noise(folder, corners):
    curves = {}
    for corner in corners:
        check_extracted(folder, "noise", corner)
        columns = measure.read_columns(Path(folder) / corner / "noise.txt")
        frequency = measure.column(columns, "frequency")
        input_noise = measure.column(columns, "inoise_spectrum")
        worst = measure.noise_figure_db(frequency, input_noise, *BAND)
        curves[corner] = (np.real(frequency), noise_figure_curve(frequency, input_noise), worst)
    return curves


def plot_noise(curves, rows, path):
    nf_max = limit(rows, "noise_figure", "max", "dB")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (frequency, noise_figure, worst) in curves.items():
        axis.plot(frequency / 1e9, noise_figure, label=f"{corner} (highest {worst:.2f} dB)")
        print(f"plots: noise {corner}: noise figure highest {worst:.2f} dB")
    axis.hlines(nf_max, BAND[0] / 1e9, BAND[1] / 1e9, colors="k", linestyles="--", linewidth=1,
                label=f"limit {nf_max:g} dB")
    # headroom above the limit for the legend
    highest = max(max(noise_figure.max() for _, noise_figure, _ in curves.values()), nf_max)
    axis.set_ylim(top=highest + 0.9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title("Noise figure after trim, 290 K source, five corners", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper center")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, run_name("noise", curves))


# notch at every trim code

def load_notch(folder, corner=NOTCH_CORNER):
    check_extracted(folder, "trim", corner)
    base = Path(folder) / corner
    sweeps = [trim.read_sweep(base, code) for code in CODES]
    kept = measure.trim_code([sweep.level for sweep in sweeps])
    responses = {}
    for code, sweep in zip(CODES, sweeps):
        parts = [sweep.band_frequency, sweep.band, sweep.notch_frequency, sweep.notch]
        frequency, response = trim_response(*parts)
        centre, depth = measure.notch(*parts)
        responses[code] = (frequency, response, centre, depth)
    return kept, responses


def plot_notch(kept, responses, rows, path, corner=NOTCH_CORNER):
    low, high = limit(rows, "notch_center", "min", "GHz"), limit(rows, "notch_center", "max", "GHz")
    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(responses)))
    for (code, (frequency, response, centre, depth)), colour in zip(responses.items(), colours):
        bold = code == kept
        label = f"code {code}: {centre / 1e9:.3f} GHz, {depth:.1f} dB" + (" (kept)" if bold else "")
        axis.plot(frequency / 1e9, response, color="k" if bold else colour, linewidth=2.4 if bold else 1.0,
                  zorder=3 if bold else 2, label=label)
    frequency, response, centre, depth = responses[kept]
    print(f"plots: trim {corner}: keeps code {kept}, notch at {centre / 1e9:.3f} GHz, {depth:.1f} dB deep")
    axis.axvspan(low, high, color="0.85", zorder=1, label=f"notch centre limits, {low:g} to {high:g} GHz")
    axis.set_xlim(NOTCH_SPAN[0] / 1e9, NOTCH_SPAN[1] / 1e9)
    # room below the deepest notch for the legend
    lowest = min(response.min() for _, response, _, _ in responses.values())
    axis.set_ylim(bottom=lowest - 12)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title(f"Response at each trim code, {corner}; the code the trim procedure keeps in bold", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=3, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, run_name("trim", [corner]))


# wake-up

def load_wakeup(folder, corners=WAKEUP_CORNERS):
    curves = {}
    for corner in corners:
        check_extracted(folder, "wakeup", corner)
        for case in WAKEUP_CASES:
            columns = measure.read_columns(Path(folder) / corner / f"wakeup_{case}.txt")
            time, signal = measure.column(columns, "time"), measure.column(columns, "v(out)")
            wakeup = measure.wakeup_time(time, signal, WAKEUP_HZ, WAKEUP_EDGE, WAKEUP_WINDOW,
                                         WAKEUP_TOLERANCE_DB, WAKEUP_FINAL_SPAN)
            after_edge, gain = wakeup_gain(time, signal)
            curves[corner, case] = (after_edge, gain, final_gain_db(after_edge, gain), wakeup)
    return curves


def plot_wakeup(curves, path):
    figure, axis = plt.subplots(figsize=SIZE)
    colours = dict(zip(WAKEUP_CORNERS, ("tab:blue", "tab:orange")))
    finals = []
    for (corner, case), (after_edge, gain, final, wakeup) in curves.items():
        style = "-" if case == "switched" else "--"
        axis.plot(after_edge * 1e9, gain, style, color=colours.get(corner), linewidth=1.3,
                  label=f"{corner}, {WAKEUP_CASES[case]}: {wakeup * 1e9:.0f} ns")
        print(f"plots: wakeup {corner}, {WAKEUP_CASES[case]}: final gain {final:.2f} dB, "
              f"within {WAKEUP_TOLERANCE_DB:g} dB after {wakeup * 1e9:.1f} ns")
        if case == "switched":
            axis.axvline(wakeup * 1e9, color=colours.get(corner), linestyle=":", linewidth=1)
            axis.axhspan(final - WAKEUP_TOLERANCE_DB, final + WAKEUP_TOLERANCE_DB, color=colours.get(corner),
                         alpha=0.15, label=f"{corner}, final gain {final:.1f} dB \u00b1 {WAKEUP_TOLERANCE_DB:g} dB")
        finals.append(final)
    axis.set_ylim(min(finals) - 15, max(finals) + 4)
    axis.set_xlim(0, max(after_edge[-1] for after_edge, *_ in curves.values()) * 1e9)
    axis.set_xlabel("time after the enable edge (ns)")
    axis.set_ylabel("gain at 4 GHz, 1 ns windows (dB)")
    axis.set_title("Gain after the enable edge, -40 dBm tone at 4 GHz; dotted: wake-up time", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, run_name("wakeup", WAKEUP_CORNERS))


# the model

def load_model(folder, corners, corner=NOTCH_CORNER):
    """Each corner's fitted parameters, and the transistors' response at the kept code at one corner."""
    parameters = {}
    for name in corners:
        check_extracted(folder, "model", name)
        parameters[name] = model.load(Path(folder) / name / "model_parameters.json")
    kept, responses = load_notch(folder, corner)
    return parameters, kept, responses[kept]


def plot_model(parameters, kept, transistors, rows, path, corner=NOTCH_CORNER):
    low, high = limit(rows, "notch_center", "min", "GHz"), limit(rows, "notch_center", "max", "GHz")
    figure, (response_axis, centre_axis) = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]),
                                                        gridspec_kw={"width_ratios": [3, 2]})

    # response at the kept code, model against transistors
    frequency, response, _, _ = transistors
    fitted = parameters[corner]
    sweep = np.linspace(NOTCH_SPAN[0], NOTCH_SPAN[1], 341)
    modelled = model.gain_db(fitted, sweep, kept, fitted["temperature"])
    response_axis.plot(frequency / 1e9, response, color="k", linewidth=2.2, label="transistors")
    response_axis.plot(sweep / 1e9, modelled, color="tab:red", linestyle="--", label="model")
    response_axis.set_xlabel("frequency (GHz)")
    response_axis.set_ylabel("S21 (dB)")
    response_axis.set_title(f"{corner}, code {kept}", fontsize=9)
    response_axis.grid(True, alpha=0.3)
    response_axis.legend(fontsize=7, loc="lower left")

    # notch centre against code at every corner
    for name, fitted in parameters.items():
        centres = [model.notch(fitted, code, fitted["temperature"])[0] / 1e9 for code in CODES]
        kept_here = model.trim_code(fitted, fitted["temperature"])
        line, = centre_axis.plot(list(CODES), centres, marker="o", markersize=3, linewidth=1, label=name)
        centre_axis.plot([kept_here], [centres[kept_here]], marker="o", markersize=7, color=line.get_color())
        print(f"plots: model {name}: notch {centres[0]:.3f} to {centres[-1]:.3f} GHz, trim keeps code {kept_here}")
    centre_axis.axhspan(low, high, color="0.85", zorder=0)
    centre_axis.set_xlabel("trim code")
    centre_axis.set_ylabel("notch centre (GHz)")
    centre_axis.set_title("notch centre; large dot: kept code", fontsize=9)
    centre_axis.grid(True, alpha=0.3)
    centre_axis.legend(fontsize=6)
    figure.suptitle("Model against transistors, and the notch over code and corner", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, "model from signoff sim model at each corner; transistors: extracted leaves, "
                         f"signoff sim trim, {corner}")


def main(arguments):
    if len(arguments) > 2:
        print("usage: python3 -m baltrin.plots [DATA [OUTPUT]]", file=sys.stderr)
        return 2
    folder = Path(arguments[0] if arguments else "build/datasheet")
    output = Path(arguments[1] if len(arguments) > 1 else "doc")
    try:
        corners, rows = specification()
        # read every data file before the first plot, so a failure leaves the old plots in place
        print(f"plots: reading {folder} at {', '.join(corners)}")
        sparam = load_sparam(folder, corners)
        noise = load_noise(folder, corners)
        kept, responses = load_notch(folder)
        wakeup = load_wakeup(folder)
        fitted, kept_code, transistors = load_model(folder, corners)
        output.mkdir(parents=True, exist_ok=True)
        plot_sparam(sparam, rows, output / "datasheet_sparam.png")
        plot_noise(noise, rows, output / "datasheet_noise.png")
        plot_notch(kept, responses, rows, output / "datasheet_notch.png")
        plot_wakeup(wakeup, output / "datasheet_wakeup.png")
        plot_model(fitted, kept_code, transistors, rows, output / "datasheet_model.png")
    except measure.MeasurementError as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
