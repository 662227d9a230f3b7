"""Figures from the data that a bench deck wrote"""

import os
import sys

import numpy as np

from baltrin import measure

BAND = (3.1e9, 4.8e9)
STABILITY_SPAN = (0.1e9, 20e9)

# wanted and interferer tones of the function bench
WANTED_HZ, WANTED_DBM = 4.0e9, -50.0
INTERFERER_HZ, INTERFERER_DBM = 5.5e9, -30.0
FUNCTION_WINDOW = (10e-9, 30e-9)

# two tones of the iip3 bench, 100 MHz apart around 4 GHz
IIP3_LOW_HZ, IIP3_HIGH_HZ, IIP3_TONE_DBM = 3.95e9, 4.05e9, -40.0
IIP3_WINDOW = (10e-9, 30e-9)

# enable edge and tone of the wakeup bench
WAKEUP_EDGE = 5e-9
WAKEUP_HZ = 4.0e9
# the gain step is read from 10 ns after the wake-up time, past the end of the approach
STEP_DELAY = 10e-9

# code step and tone of the dwell bench
DWELL_EDGE = 20e-9
DWELL_HZ = 5.5e9
# Neighbouring codes near the notch differ by about 1 dB at 5.5 GHz, so the level must settle to 0.1 dB.
DWELL_TOLERANCE_DB = 0.1

# kick of the kick bench
KICK_TIME = 2e-9

# start-up windows, 180 to 200 ns after the enable edge and after the end of the supply ramp
STARTUP_EDGE_WINDOW = (185e-9, 205e-9)
STARTUP_RAMP_WINDOW = (10.18e-6, 10.2e-6)

# devices listed in the noise budget
BUDGET_DEVICES = 10

# step into the loop's gate line of the loop bench
LOOP_STEP = 2e-9

# codes of the bank bench that turn each bit on alone, and the pair's states
BANK_BITS = (1, 2, 4)
BANK_STATES = (("on", 1), ("off", 0))


def data(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.read_columns(os.path.join(folder, name))


def sparam():
    columns = data("sparam.txt")
    frequency = measure.column(columns, "frequency")
    yield "s21_min_db", measure.band_extreme_db(frequency, measure.column(columns, "S_2_1"), *BAND, "min")
    yield "s11_max_db", measure.band_extreme_db(frequency, measure.column(columns, "S_1_1"), *BAND, "max")


def noise():
    columns = data("noise.txt")
    yield "nf_max_db", measure.noise_figure_db(measure.column(columns, "frequency"),
                                               measure.column(columns, "inoise_spectrum"), *BAND)


def stability():
    worst = np.inf
    for code in range(8):
        columns = data(f"stability_c{code}.txt")
        parameters = [measure.column(columns, name) for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")]
        k = measure.k_min(measure.column(columns, "frequency"), *parameters, *STABILITY_SPAN)
        yield f"k_min_c{code}", k
        worst = min(worst, k)
    yield "k_min", worst


def wakeup():
    worst, steepest = 0.0, 0.0
    for case in ("switched", "on"):
        columns = data(f"wakeup_{case}.txt")
        time, signal = measure.column(columns, "time"), measure.column(columns, "v(out)")
        time_ns = 1e9 * measure.wakeup_time(time, signal, WAKEUP_HZ, WAKEUP_EDGE)
        step_db = measure.gain_step_db(time, signal, WAKEUP_HZ, WAKEUP_EDGE + 1e-9 * time_ns + STEP_DELAY)
        yield f"wakeup_{case}_ns", time_ns
        yield f"gain_step_{case}_db", step_db
        worst, steepest = max(worst, time_ns), max(steepest, step_db)
    yield "wakeup_ns", worst
    yield "gain_step_db", steepest


def dwell():
    columns = data("dwell.txt")
    time, signal = measure.column(columns, "time"), measure.column(columns, "v(out)")
    yield "dwell_ns", 1e9 * measure.wakeup_time(time, signal, DWELL_HZ, DWELL_EDGE, tolerance_db=DWELL_TOLERANCE_DB)


def kick():
    worst = -np.inf
    for code in (0, 7):
        columns = data(f"kick_c{code}.txt")
        residual = measure.kick_residual(measure.column(columns, "time"), measure.column(columns, "v(out)"),
                                         KICK_TIME)
        yield f"residual_c{code}_db", residual
        worst = max(worst, residual)
    yield "residual_db", worst


def function():
    columns = data("function.txt")
    yield "si_improvement_db", measure.si_improvement_db(
        measure.column(columns, "time"), measure.column(columns, "v(out)"),
        WANTED_HZ, INTERFERER_HZ, WANTED_DBM, INTERFERER_DBM, *FUNCTION_WINDOW)


def iip3():
    columns = data("iip3.txt")
    yield "iip3_dbm", measure.iip3_dbm(measure.column(columns, "time"), measure.column(columns, "v(out)"),
                                       IIP3_LOW_HZ, IIP3_HIGH_HZ, IIP3_TONE_DBM, *IIP3_WINDOW)


def startup():
    columns = data("startup.txt")
    time = measure.column(columns, "time")
    held, edge, ramp = (measure.column(columns, name) for name in ("tail_held", "tail_edge", "tail_ramp"))
    ratios = []
    for case, tail, window in (("edge", edge, STARTUP_EDGE_WINDOW), ("ramp", ramp, STARTUP_RAMP_WINDOW)):
        reference = measure.window_average(time, held, *window)
        if reference <= 0:
            raise measure.MeasurementError("the held loop carries no tail current")
        ratio = measure.window_average(time, tail, *window) / reference
        yield f"loop_ratio_{case}", ratio
        ratios.append(ratio)
    yield "loop_ratio", measure.farthest_from_one(ratios)


def loop():
    worst = -np.inf
    for code in (0, 7):
        columns = data(f"loop_c{code}.txt")
        ripple = measure.ripple_decay_db(measure.column(columns, "time"), measure.column(columns, "tail"), LOOP_STEP)
        yield f"ripple_c{code}_db", ripple
        worst = max(worst, ripple)
    yield "ripple_db", worst


def bank():
    worst = 0.0
    for state, enable in BANK_STATES:
        capacitance = {}
        for code in (0,) + BANK_BITS:
            columns = data(f"bank_e{enable}_c{code}.txt")
            # The source drives T with 1 V, and its current flows out of T into the source.
            admittance = -measure.column(columns, "i(vt)")
            capacitance[code] = measure.shunt_capacitance(measure.column(columns, "frequency"), admittance)
        added = [capacitance[code] - capacitance[0] for code in BANK_BITS]
        for bit, value in enumerate(added):
            yield f"added_ff_b{bit}_{state}", 1e15 * value
        ratios, error = measure.bank_weight_error(added)
        for bit, ratio in zip((1, 2), ratios):
            yield f"ratio_b{bit}_{state}", ratio
        worst = max(worst, error)
    yield "weight_error", worst


def noise_budget():
    devices, blocks = measure.noise_shares(measure.read_noise_totals(
        os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_totals.txt")))
    for block, share in sorted(blocks.items()):
        yield f"{block}_pct", 100 * share
    for name, share in sorted(devices.items(), key=lambda item: -item[1])[:BUDGET_DEVICES]:
        yield f"{measure.noise_source_name(name)}_pct", 100 * share


BENCHES = {"sparam": sparam, "noise": noise, "stability": stability, "wakeup": wakeup,
           "kick": kick, "dwell": dwell, "function": function, "iip3": iip3, "startup": startup, "loop": loop,
           "noise_budget": noise_budget, "bank": bank}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m baltrin.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        for name, value in BENCHES[arguments[0]]():
            print(f"{name} = {value:.6g}")
    except measure.MeasurementError as error:
        print(f"{arguments[0]}: measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
