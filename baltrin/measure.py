"""Baltrin measurements"""

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
KICK_FLOOR_DB = -100.0


class MeasurementError(Exception):
    pass


def read_columns(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is a complex vector (real, imaginary).
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows that don't match its header")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasurementError(f"no vector {name} in the data")
    return columns[name]


def _sorted_sweep(frequency, values):
    frequency = np.real(np.asarray(frequency, dtype=complex)).astype(float)
    values = np.asarray(values)
    if frequency.shape != values.shape or frequency.size < 3:
        raise MeasurementError("a sweep needs at least three points of matching length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a sweep holds a value that is not finite")
    order = np.argsort(frequency)
    return frequency[order], values[order]


def _covers(frequency, low, high):
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                               f"does not cover {low:.4g} to {high:.4g} Hz")


def trim_code(levels):
    """The trim procedure: the code (0 to 7) with the lowest response at 5.5 GHz."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (8,) or not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise MeasurementError("the trim procedure needs eight positive levels")
    return int(np.argmin(levels))


def notch(band_frequency, band_magnitude, notch_frequency, notch_magnitude):
    """Notch centre (Hz) and depth (dB below the in-band peak).

    The peak comes from the in-band sweep, the minimum from the notch sweep, both at
    the same code. A minimum on either end of the notch sweep is not a notch.
    """
    band_frequency, band_magnitude = _sorted_sweep(band_frequency, np.abs(band_magnitude))
    notch_frequency, notch_magnitude = _sorted_sweep(notch_frequency, np.abs(notch_magnitude))
    if np.any(band_magnitude <= 0) or np.any(notch_magnitude <= 0):
        raise MeasurementError("a response magnitude is zero")

    # locate the minimum
    notch_db = 20 * np.log10(notch_magnitude)
    low = int(np.argmin(notch_db))
    if low == 0 or low == notch_db.size - 1:
        raise MeasurementError(f"the notch minimum lies on the end of the sweep, "
                               f"at {notch_frequency[low] / 1e9:.3f} GHz")

    # refine it with a parabola through three points
    x = notch_frequency[low - 1:low + 2]
    y = notch_db[low - 1:low + 2]
    curve = np.polyfit(x - x[1], y, 2)
    if curve[0] > 0:
        offset = -curve[1] / (2 * curve[0])
        offset = float(np.clip(offset, x[0] - x[1], x[2] - x[1]))
        centre = x[1] + offset
        minimum_db = float(np.polyval(curve, offset))
    else:
        centre, minimum_db = x[1], y[1]

    peak_db = 20 * np.log10(band_magnitude.max())
    return float(centre), float(peak_db - minimum_db)


def shunt_capacitance(frequency, admittance):
    """Capacitance (F) of a shunt admittance, from its imaginary part at one frequency."""
    frequency = np.real(np.atleast_1d(np.asarray(frequency, dtype=complex)))
    admittance = np.atleast_1d(np.asarray(admittance, dtype=complex))
    if frequency.shape != (1,) or admittance.shape != (1,):
        raise MeasurementError("a capacitance is read at one frequency")
    if not np.isfinite(frequency[0]) or frequency[0] <= 0 or not np.isfinite(admittance[0]):
        raise MeasurementError("an admittance needs a positive frequency and a finite value")
    return float(np.imag(admittance[0]) / (2 * np.pi * frequency[0]))


def bank_weight_error(added):
    """Worst departure of each bit's added capacitance from twice the bit below it, as a fraction of 2.

    added holds what bits 0, 1 and 2 each add alone, in that order.
    """
    added = np.asarray(added, dtype=float)
    if added.shape != (3,) or not np.all(np.isfinite(added)):
        raise MeasurementError("a bank weight needs the capacitance that each of three bits adds")
    if np.any(added <= 0):
        raise MeasurementError(f"a bit adds no capacitance: {added}")
    ratios = added[1:] / added[:-1]
    return ratios, float(np.max(np.abs(ratios / 2 - 1)))


def step_spread(centres):
    """Smallest and largest notch step between adjacent codes, each over the mean step.

    centres holds the notch centre at codes 0 to 7, which falls as the code rises.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.shape != (8,) or not np.all(np.isfinite(centres)):
        raise MeasurementError("a step spread needs the notch centre at eight codes")
    mean = (centres[0] - centres[-1]) / 7
    if mean <= 0:
        raise MeasurementError("the notch does not fall as the code rises")
    steps = (centres[:-1] - centres[1:]) / mean
    return float(steps.min()), float(steps.max())


def band_extreme_db(frequency, values, low, high, pick):
    """Lowest (pick='min') or highest (pick='max') of 20 log10 |values| from low to high Hz."""
    frequency, values = _sorted_sweep(frequency, values)
    _covers(frequency, low, high)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    magnitude = np.abs(values[inside])
    if np.any(magnitude <= 0):
        raise MeasurementError("a response magnitude is zero")
    decibels = 20 * np.log10(magnitude)
    if pick == "min":
        return float(decibels.min())
    if pick == "max":
        return float(decibels.max())
    raise ValueError(pick)


def noise_figure_db(frequency, input_noise, low, high, source_ohms=50.0):
    """Highest noise figure from low to high Hz, against a 290 K source.

    input_noise is ngspice's inoise_spectrum (V/sqrt(Hz)) with a noiseless source
    resistor, so it holds only the added noise and the source's 4 k T0 R is added here.
    """
    frequency, input_noise = _sorted_sweep(frequency, input_noise)
    _covers(frequency, low, high)
    if np.any(np.iscomplex(input_noise)) or np.any(np.real(input_noise) < 0):
        raise MeasurementError("input noise must be a real, non-negative density")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    added = np.real(input_noise[inside]) ** 2
    factor = 1 + added / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)
    return float(10 * np.log10(factor.max()))


def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return np.where(product > 0, k, np.inf)


def k_min(frequency, s11, s12, s21, s22, low, high):
    """Lowest Rollett K from low to high Hz."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    if frequency.size < 3:
        raise MeasurementError("stability needs at least three frequencies")
    order = np.argsort(frequency)
    frequency = frequency[order]
    _covers(frequency, low, high)
    parameters = [np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22)]
    if any(value.shape != order.shape or not np.all(np.isfinite(value)) for value in parameters):
        raise MeasurementError("S-parameters don't match the frequency list")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.min(rollett_k(*(value[order][inside] for value in parameters))))


def tone_amplitude(time, signal, frequency, start, stop, points=None):
    """Amplitude of one tone between start and stop, by a single-bin DFT on a uniform grid.

    The window should hold a whole number of periods of every tone that is present.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape:
        raise MeasurementError("a waveform needs matching time and value arrays")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    if points is None:
        points = max(64, int(round((stop - start) * frequency * 32)))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * np.abs(np.mean(samples * phasor)))


def envelope(time, signal, frequency, start, stop, window):
    """Tone amplitude over consecutive windows; returns window end times and amplitudes."""
    count = int(np.floor((stop - start) / window + 1e-9))
    if count < 2:
        raise MeasurementError("the run is too short for an envelope")
    ends = start + window * np.arange(1, count + 1)
    amplitudes = np.array([tone_amplitude(time, signal, frequency, end - window, end) for end in ends])
    return ends, amplitudes


def wakeup_time(time, signal, frequency, edge, window=1e-9, tolerance_db=1.0,
                final_span=20e-9, settled_db=0.2):
    """Time from the enable edge until the tone's gain stays within tolerance of its final value.

    The final value is the mean envelope over the last final_span of the run; the run
    fails when the envelope still moves by more than settled_db there.
    """
    time = np.asarray(time, dtype=float)
    ends, amplitudes = envelope(time, signal, frequency, edge, time[-1], window)
    final_windows = ends > ends[-1] - final_span
    if np.count_nonzero(final_windows) < 3:
        raise MeasurementError("the run ends too soon after the edge for a final value")
    final = amplitudes[final_windows].mean()
    if final <= 0:
        raise MeasurementError("no tone reaches the output")
    final_db = 20 * np.log10(np.maximum(amplitudes[final_windows], 1e-30) / final)
    if final_db.max() - final_db.min() > settled_db:
        raise MeasurementError("the gain is still moving at the end of the run")

    error_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error_db > tolerance_db)[0]
    if outside.size == 0:
        return float(ends[0] - edge)
    last = outside[-1]
    if last + 1 >= ends.size:
        raise MeasurementError("the gain never settles within tolerance")
    return float(ends[last + 1] - edge)


def gain_step_db(time, signal, frequency, start, window=2e-9):
    """Largest change of the tone's gain between consecutive windows after start, in dB.

    Taken from the wake-up time on, it shows a late step, such as the end of a precharge window.
    """
    ends, amplitudes = envelope(time, signal, frequency, start, np.asarray(time, dtype=float)[-1], window)
    if np.any(amplitudes <= 0):
        raise MeasurementError("no tone reaches the output in a window")
    return float(np.max(np.abs(np.diff(20 * np.log10(amplitudes)))))


def kick_residual(time, signal, kick, floor_db=KICK_FLOOR_DB):
    """Ringing 30 to 40 ns after the kick against its first 5 ns, in dB.

    Fails when the ringing is above the floor and not smaller in 30 to 40 ns than in
    20 to 30 ns, because then a mode is not decaying.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.shape != signal.shape:
        raise MeasurementError("a kick waveform needs matching time and value arrays")
    if time[0] > kick - 1e-9 or time[-1] < kick + 40e-9 * (1 - 1e-6):
        raise MeasurementError("the run does not cover 1 ns before to 40 ns after the kick")

    baseline = np.mean(signal[(time >= kick - 1e-9) & (time < kick)]) if np.any(
        (time >= kick - 1e-9) & (time < kick)) else signal[0]
    deviation = np.abs(signal - baseline)

    def peak(first, last):
        inside = (time >= kick + first) & (time <= kick + last)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no samples from {first * 1e9:.0f} to {last * 1e9:.0f} ns after the kick")
        return deviation[inside].max()

    early, middle, late = peak(0, 5e-9), peak(20e-9, 30e-9), peak(30e-9, 40e-9)
    if early <= 0:
        raise MeasurementError("the kick moves nothing")
    residual = 20 * np.log10(max(late, 1e-300) / early)
    if residual > floor_db and late >= middle:
        raise MeasurementError(f"the ringing does not decay ({residual:.1f} dB at 30 to 40 ns)")
    return float(residual)


def dbm_to_amplitude(power_dbm, ohms=50.0):
    """Peak amplitude across the load of a tone of this available power."""
    return float(np.sqrt(2 * ohms * 1e-3 * 10 ** (power_dbm / 10)))


def si_improvement_db(time, signal, wanted_hz, interferer_hz, wanted_dbm, interferer_dbm, start, stop):
    """Signal-to-interferer ratio at the output less the one at the input, in dB."""
    wanted = tone_amplitude(time, signal, wanted_hz, start, stop)
    interferer = tone_amplitude(time, signal, interferer_hz, start, stop)
    if wanted <= 0 or interferer <= 0:
        raise MeasurementError("a tone is missing at the output")
    return float(20 * np.log10(wanted / interferer) - (wanted_dbm - interferer_dbm))


def iip3_dbm(time, signal, low_hz, high_hz, tone_dbm, start, stop):
    """Input third-order intercept from two equal tones, against the worse third-order product."""
    spacing = high_hz - low_hz
    if spacing <= 0:
        raise MeasurementError("the tones must be given low first")
    fundamental = np.mean([tone_amplitude(time, signal, f, start, stop) for f in (low_hz, high_hz)])
    third = max(tone_amplitude(time, signal, f, start, stop) for f in (low_hz - spacing, high_hz + spacing))
    if fundamental <= 0 or third <= 0:
        raise MeasurementError("a tone or product is missing at the output")
    return float(tone_dbm + (20 * np.log10(fundamental) - 20 * np.log10(third)) / 2)


def ripple_decay_db(time, signal, step, early=(0.0, 20e-9), late=(100e-9, 200e-9)):
    """Peak-to-peak ripple late after a step against early after it, in dB."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.shape != signal.shape:
        raise MeasurementError("a ripple waveform needs matching time and value arrays")
    if time[-1] < step + late[1] * (1 - 1e-6):
        raise MeasurementError("the run ends before the late window")

    def swing(first, last):
        inside = (time >= step + first) & (time <= step + last)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no samples from {first * 1e9:.0f} to {last * 1e9:.0f} ns after the step")
        return np.ptp(signal[inside])

    first = swing(*early)
    if first <= 0:
        raise MeasurementError("the step moves nothing")
    return float(20 * np.log10(max(swing(*late), 1e-300) / first))


def window_average(time, signal, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise MeasurementError("an average needs matching, finite time and value arrays")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run does not cover {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start))


def farthest_from_one(ratios):
    """The ratio that lies farthest from 1, judged on a log scale."""
    ratios = [float(ratio) for ratio in ratios]
    if not ratios or any(not np.isfinite(ratio) or ratio <= 0 for ratio in ratios):
        raise MeasurementError(f"ratios must be positive and finite: {ratios}")
    return max(ratios, key=lambda ratio: abs(np.log(ratio)))


# blocks of the noise budget, by the instance name under the LNA
NOISE_BLOCKS = {"xinput": "input_stage", "xls": "input_stage", "xld1": "input_stage", "xrd1": "input_stage",
                "xnotch": "notch", "xlf": "notch", "xgain": "gain_stage", "xld2": "gain_stage",
                "xrb": "gain_stage", "xbuffer": "buffer", "xbias": "bias"}


def read_noise_totals(path):
    """Integrated output noise of each source from ngspice's 'print all' of the noise2 plot, in V rms."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("onoise_total"):
            try:
                totals[words[0]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"unreadable noise line: {line!r}")
    if "onoise_total" not in totals:
        raise MeasurementError(f"{path} holds no onoise_total")
    return totals


def noise_shares(totals):
    """Each device's share of the output noise power, and each block's, from read_noise_totals.

    A device's entry is one that no other entry extends, so its parts (idid, igig, thermal) are not counted twice.
    """
    total = totals.get("onoise_total", 0.0)
    if not np.isfinite(total) or total <= 0:
        raise MeasurementError("the total output noise must be positive")
    prefix = "onoise_total_"
    names = [name[len(prefix):] for name in totals if name.startswith(prefix)]
    known = set(names)
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in known for index in cuts):
            continue
        devices[name] = (totals[prefix + name] / total) ** 2
    if not devices:
        raise MeasurementError("no device noise in the totals")
    blocks = {}
    for name, share in devices.items():
        path = name.split(".")
        block = next((NOISE_BLOCKS[part] for part in path if part in NOISE_BLOCKS), "top")
        blocks[block] = blocks.get(block, 0.0) + share
    return devices, blocks


def noise_source_name(name):
    """A short name for a noise source: its instance path below the LNA, without the model's name."""
    path = name.split(".")
    if "xdut" not in path:
        raise MeasurementError(f"noise source {name} is not in the LNA")
    parts = [part for part in path[path.index("xdut") + 1:] if not part.startswith("nsg13")]
    if not parts:
        raise MeasurementError(f"noise source {name} has no instance name")
    return "_".join(part[1:] if part.startswith("x") else part for part in parts)
