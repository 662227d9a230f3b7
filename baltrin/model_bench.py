"""Model bench: block benches, the model's fit, and the whole LNA at 4 GHz"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from baltrin import measure, model, trim

ROOT = Path.cwd()
GAIN_HZ = 4e9
FIT_POINTS = 8
FIT_BAND = (3e9, 6.5e9)

# The whole LNA after the trim procedure
LNA = """* Whole LNA at 4 GHz after trim
{preamble}
.include {root}/benches/trim_procedure.spice
.include {root}/benches/tail_current.spice
.control
sp lin 1 4g 4g
let lna_gain_db = db(S_2_1)
echo "lna_gain_db = $&lna_gain_db"
.endc
.end
"""

# Ports of the block benches: block, port node, and the node that feeds its DC through a choke
PORTS = {
    "input": (("rfin_x", "rfin_dc"), ("a_x", "a_dc")),
    "gain": (("g2_x", None), ("b_x", "b_dc")),
    "buffer": (("bo_x", "b_dc"), ("out_x", None), ("do_x", "vdd")),
    "notch": (("an_x", "a_dc"), ("tn_x", "t_dc")),
    "tied": (("at_x", "a_dc"),),
}

# The top level's decoupling, gate feeds and bypasses, taken from its netlist with their nets renamed for the block benches
FEEDS = ("XCdec1", "XCdec2", "XCg1", "XRf1", "XRf2", "XCcas", "XCgo", "XRfo")
FEED_NETS = {"VDD": "vdd", "G1": "g1", "R1": "r1", "R2": "r2", "G2": "g2_x", "VCAS": "vcas", "GO": "go", "RO": "ro",
             "VSS": "0"}

BLOCKS = """* Block benches for the model
.include {header}
.include {netlist}
{schematic_leaves}
.include {root}/design/coil.spice

* supply feed as the bench environment gives it, and the IP's decoupling
Vsupply sup 0 {{vdd}}
Rsupply sup sup1 {supply_ohms:g}
Lsupply sup1 vdd {supply_henry:g}

* reference, enable and trim drives as the bench environment gives them
Ireference vdd iref 20u
Rreference vdd iref 1meg
Venable endrive 0 {{vdd}}
Renable endrive en 1k
Vtrim2 t2drive 0 0
Vtrim1 t1drive 0 0
Vtrim0 t0drive 0 0
Rtrim2 t2drive trim2 1k
Rtrim1 t1drive trim1 1k
Rtrim0 t0drive trim0 1k

* bias leaf with the top level's feeds and bypasses, so each leaf sits at its own operating point
Xbias iref en eni vcas r1 r2 ro g1 g2_x go vdd 0 bias
{feeds}

* DC paths of the top level: Ld1 on its return, Lf, Ld2, and Ls beside the 50 ohm source
* The coils' series loss moves the operating points by tens of millivolts, so the feeds keep it.
XRd1 vdd vdd1 0 rppd w={rd1_w} l={rd1_l} m=1 b=0
Xfeed_ld1 vdd1 a_dc coil l={ld1}
Xfeed_lf a_dc t_dc coil l={lf}
Xfeed_ld2 vdd b_dc coil l={ld2}
Xfeed_ls rfin_dc 0 coil l={ls}
Rfeed_source rfin_dc 0 50

* leaves under test
Xinput a_x rfin_x g1 0 input_stage
Xgain b_x g2_x vcas 0 gain_stage
Xbuffer bo_x out_x go eni do_x 0 buffer
Xnotch an_x tn_x trim2 trim1 trim0 eni vdd 0 notch
Xtied at_x at_x trim2 trim1 trim0 eni vdd 0 notch

* Each port has a 1 H choke for its DC, a 1 F block and a noiseless 1 ohm sense resistor to its test source.
{fixtures}

* top-level passives as the model draws them, each on its own test source
{passives}

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(sup)
set supply_volts = $&supply

* passives at 4 GHz
ac lin 1 4g 4g
wrdata passives.txt {passive_currents}
destroy all
{runs}
.endc
.end
"""


def fixture(node, feed):
    lines = [f"Cblock_{node} {node} {node}_c 1",
             f"Rsense_{node} {node}_c {node}_s 1 noisy=0",
             f"Vtest_{node} {node}_s 0 dc 0 ac 0"]
    if feed is not None:
        lines.insert(0, f"Lchoke_{node} {feed} {node} 1")
    return "\n".join(lines)


def feed_lines(path=ROOT / "design" / "baltrin.spice"):
    """The gate feeds and bypasses as the top level draws them."""
    try:
        lines = {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.strip()}
    except OSError as error:
        raise measure.MeasurementError(f"cannot read the top level {path}: {error}") from error
    result = []
    for name in FEEDS:
        if name not in lines:
            raise measure.MeasurementError(f"the top level has no {name}")
        words = lines[name]
        kinds = [index for index, word in enumerate(words) if word in ("cap_cmim", "rppd")]
        if not kinds:
            raise measure.MeasurementError(f"{name} in the top level is neither cap_cmim nor rppd")
        nets = words[1:kinds[0]]
        if any(net not in FEED_NETS for net in nets):
            raise measure.MeasurementError(f"{name} joins nets that the block benches don't have: {nets}")
        result.append(" ".join([name] + [FEED_NETS[net] for net in nets] + words[kinds[0]:]))
    return "\n".join(result)


def passive_lines():
    design = model.DESIGN
    lines, names = [], []
    for name, size in design["capacitors"].items():
        # one of a group of equal capacitors stands for all
        lines.append(f"Xpassive_{name} p_{name} 0 cap_cmim w={size['w']:.4g} l={size['l']:.4g} m=1")
        names.append(name)
    for name, size in design["resistors"].items():
        lines.append(f"Xpassive_{name} p_{name} 0 0 rppd w={size['w']:.4g} l={size['l']:.4g} m=1 b=0")
        names.append(name)
    for name, farad in design["routes"].items():
        lines.append(f"Xpassive_route_{name} p_route_{name} 0 cparasitic c={farad:.4g}")
        names.append("route_" + name)
    for name in names:
        lines.append(f"Vpassive_{name} p_{name} 0 dc 0 ac 1")
    return "\n".join(lines), " ".join(f"i(vpassive_{name})" for name in names), names


def excite(block, node, label):
    """One AC run with one test source driven, writing both ports' voltages and currents."""
    ports = [port for port, _ in PORTS[block]]
    vectors = []
    lines = [f"alter @vtest_{node}[acmag] = 1",
             f"ac lin {FIT_POINTS} {FIT_BAND[0]:.4g} {FIT_BAND[1]:.4g}"]
    for index, port in enumerate(ports, 1):
        lines.append(f"let v{index} = v({port})")
        lines.append(f"let i{index} = v({port}_s) - v({port}_c)")
        vectors += [f"v{index}", f"i{index}"]
    lines.append(f"wrdata {label}.txt {' '.join(vectors)}")
    lines.append("destroy all")
    lines.append(f"alter @vtest_{node}[acmag] = 0")
    return lines


def set_code(code):
    lines = []
    for bit in (2, 1, 0):
        level = (code >> bit) & 1
        lines.append(f"let level = {level}*$supply_volts")
        lines.append(f"alter vtrim{bit} dc = level")
    return lines


def noise_run(node, reference, label):
    return [f"noise v({node}_s, {node}_c) vtest_{reference} lin {FIT_POINTS} {FIT_BAND[0]:.4g} {FIT_BAND[1]:.4g}",
            "setplot previous",
            f"wrdata {label}.txt onoise_spectrum",
            "destroy all"]


def blocks_deck(preamble_parts, kept_code):
    passives, currents, _ = passive_lines()
    fixtures = "\n".join(fixture(node, feed) for ports in PORTS.values() for node, feed in ports)
    runs = []

    # the RF leaves, one port driven at a time
    for block in model.BLOCKS:
        for index, (node, _) in enumerate(PORTS[block], 1):
            runs.append(f"* {block} block driven at port {index}")
            runs += excite(block, node, f"{block}_{index}")

    # the notch leaf at every code
    for code in model.CODES:
        runs.append(f"* notch leaf at code {code}")
        runs += set_code(code)
        for index, (node, _) in enumerate(PORTS["notch"], 1):
            runs += excite("notch", node, f"notch_c{code}_{index}")

    # short-circuit noise currents at the kept code
    runs.append("* noise currents at the kept code")
    runs += set_code(kept_code)
    runs += noise_run("a_x", "rfin_x", "noise_input")
    runs += noise_run("b_x", "g2_x", "noise_gain")
    runs += noise_run("out_x", "bo_x", "noise_buffer")
    runs += noise_run("an_x", "an_x", "noise_notch_a")
    runs += noise_run("tn_x", "an_x", "noise_notch_t")
    runs += noise_run("at_x", "at_x", "noise_notch_tied")

    resistor = model.DESIGN["resistors"]["rd1"]
    coils = {name: f"{coil['henry']:.4g} f0={coil['design_hz']:.4g} q={model.DESIGN['coil_q']:g}"
             for name, coil in model.DESIGN["coils"].items()}
    bench = model.DESIGN["bench"]
    return BLOCKS.format(**preamble_parts, **coils, root=ROOT, feeds=feed_lines(), fixtures=fixtures, passives=passives,
                         supply_ohms=bench["supply_ohms"], supply_henry=bench["supply_henry"],
                         passive_currents=currents, runs="\n".join(runs), rd1_w=f"{resistor['w']:.4g}",
                         rd1_l=f"{resistor['l']:.4g}")


# Fits

def admittance(folder, label, size=2):
    """Y(f) of a multi-port from one excitation per port: Y = I V^-1 at each frequency."""
    runs = [measure.read_columns(folder / f"{label}_{index}.txt") for index in range(1, size + 1)]
    frequency = measure.column(runs[0], "frequency")
    voltage = np.empty((frequency.size, size, size), complex)
    current = np.empty_like(voltage)
    for column, run in enumerate(runs):
        if not np.allclose(measure.column(run, "frequency"), frequency):
            raise measure.MeasurementError(f"the excitations of {label} have different frequencies")
        for row in range(size):
            voltage[:, row, column] = measure.column(run, f"v{row + 1}")
            current[:, row, column] = measure.column(run, f"i{row + 1}")
    if np.any(np.abs(np.linalg.det(voltage)) < 1e-12):
        raise measure.MeasurementError(f"the excitations of {label} are not independent")
    return frequency, current @ np.linalg.inv(voltage)


def quadratic_fit(omega, values):
    """a and b of values = a + b w^2, least squares; w is scaled to 1e10 rad/s for conditioning."""
    scale = 1e10
    basis = np.stack([np.ones_like(omega), (omega / scale) ** 2], axis=1)
    (constant, slope), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return constant, slope / scale ** 2


def fit_block(frequency, matrix):
    """G, C and D for each entry of Y(w) = G + jwC + w^2 D, least squares over the band."""
    omega = 2 * math.pi * np.asarray(frequency)
    size = matrix.shape[1]
    real = np.real(matrix).reshape(omega.size, size * size)
    conductance, rolloff = quadratic_fit(omega, real)
    capacitance = (np.imag(matrix) * omega[:, None, None]).sum(axis=0) / (omega ** 2).sum()
    return {"conductance": conductance.reshape(size, size).tolist(), "capacitance": capacitance.tolist(),
            "rolloff": rolloff.reshape(size, size).tolist()}


def fit_residual(frequency, matrix, fitted):
    """Largest error of the fit, relative to the largest entry at each frequency."""
    omega = 2 * math.pi * np.asarray(frequency)
    error = np.abs(model.block_admittance(omega, fitted) - matrix).max(axis=(1, 2))
    return float((error / np.abs(matrix).max(axis=(1, 2))).max())


def fit_notch(frequency, matrix):
    """The notch leaf's pair, shunt and bank from its Y matrix between A and T."""
    omega = 2 * math.pi * np.asarray(frequency)
    between = -(matrix[:, 0, 1] + matrix[:, 1, 0]) / 2
    skew = (matrix[:, 0, 1] - matrix[:, 1, 0]) / 2
    shunt_a = matrix[:, 0, 0] - between
    bank = matrix[:, 1, 1] - between

    def constant_and_capacitance(values):
        return float(np.real(values).mean()), float((np.imag(values) * omega).sum() / (omega ** 2).sum())

    between_siemens, between_farad = constant_and_capacitance(between)
    skew_siemens, skew_farad = constant_and_capacitance(skew)
    a_siemens, a_farad = constant_and_capacitance(shunt_a)
    bank_farad = float((np.imag(bank) * omega).sum() / (omega ** 2).sum())
    # Re Y_bank = g + w^2 C^2 R
    bank_siemens, slope = quadratic_fit(omega, np.real(bank))
    return {"between_siemens": between_siemens, "between_farad": between_farad,
            "skew_siemens": skew_siemens, "skew_farad": skew_farad,
            "a_siemens": a_siemens, "a_farad": a_farad,
            "bank_siemens": float(bank_siemens), "bank_farad": bank_farad,
            "bank_ohms": float(slope / bank_farad ** 2)}


def fit_passives(folder):
    columns = measure.read_columns(folder / "passives.txt")
    omega = 2 * math.pi * measure.column(columns, "frequency")[0]
    result = {}
    for name in model.DESIGN["capacitors"]:
        impedance = 1 / -measure.column(columns, f"i(vpassive_{name})")[0]
        result[f"{name}_farad"] = float(-1 / (omega * impedance.imag))
        result[f"{name}_ohms"] = float(impedance.real)
    rd1 = -measure.column(columns, "i(vpassive_rd1)")[0]
    result["rd1_ohms"] = float(1 / rd1.real)
    rb = -measure.column(columns, "i(vpassive_rb)")[0]
    result["rb_siemens"] = float(rb.real)
    result["rb_farad"] = float(rb.imag / omega)
    for name in model.DESIGN["routes"]:
        route = -measure.column(columns, f"i(vpassive_route_{name})")[0]
        result[f"route_{name}"] = float(route.imag / omega)
    return result


def noise_table(folder, label):
    columns = measure.read_columns(folder / f"{label}.txt")
    frequency = measure.column(columns, "frequency")
    # the sense resistor is 1 ohm, so its voltage density is the current density
    density = np.abs(measure.column(columns, "onoise_spectrum")) ** 2
    return frequency.tolist(), density.tolist()


def fit(folder, temperature, kept_code):
    parameters = {"temperature": temperature, "kept_code": kept_code, "blocks": {}, "notch": [],
                  "noise": {}, "passives": fit_passives(folder)}
    for block in model.BLOCKS:
        frequency, matrix = admittance(folder, block, len(PORTS[block]))
        fitted = fit_block(frequency, matrix)
        parameters["blocks"][block] = fitted
        print(f"model: {block} block fitted, largest error {100 * fit_residual(frequency, matrix, fitted):.1f}%",
              file=sys.stderr)
    for code in model.CODES:
        frequency, matrix = admittance(folder, f"notch_c{code}")
        parameters["notch"].append(fit_notch(frequency, matrix))
    for block in model.BLOCKS:
        frequency, current = noise_table(folder, f"noise_{block}")
        parameters["noise"][block] = {"frequency": frequency, "current": current}
    notch = {}
    for part in ("a", "t", "tied"):
        frequency, notch[part] = noise_table(folder, f"noise_notch_{part}")
    parameters["noise"]["notch"] = {"frequency": frequency, **notch}
    model.check(parameters)
    return parameters


def figure(output, name):
    """The number that a run printed as 'name = number'."""
    values = [found.group(2) for found in map(trim.FIGURE.match, output.splitlines())
              if found and found.group(1) == name]
    if not values:
        raise measure.MeasurementError(f"the LNA run printed no {name}")
    try:
        return float(values[0])
    except ValueError as error:
        raise measure.MeasurementError(f"{name} is not a number: {values[0]}") from error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    schematic_leaves = "\n".join(f".include {ROOT}/build/netlist/{leaf}.spice" for leaf in sys.argv[1:])
    parts = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "schematic_leaves": schematic_leaves}
    trim.spice_init(folder)

    # whole LNA at the trimmed code
    output = trim.run(folder, "lna.sp", LNA.format(preamble=trim.PREAMBLE.format(**parts, root=ROOT), root=ROOT))
    kept_code = int(figure(output, "trim_code"))
    transistors_db = figure(output, "lna_gain_db")
    trim.print_tail(output)

    # block benches and the fit
    trim.run(folder, "blocks.sp", blocks_deck(parts, kept_code))
    parameters = fit(folder, temperature, kept_code)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))

    # the model at the transistors' code, and over every code
    model_db = float(model.gain_db(parameters, [GAIN_HZ], kept_code, temperature)[0])
    print(f"model: S21 at 4 GHz, code {kept_code}: model {model_db:.2f} dB, transistors {transistors_db:.2f} dB",
          file=sys.stderr)
    for code in model.CODES:
        centre, depth = model.notch(parameters, code, temperature)
        print(f"model: code {code} notch {centre / 1e9:.3f} GHz, depth {depth:.1f} dB, "
              f"k {model.enhancement_ratio(parameters, code):.2f}", file=sys.stderr)
    worst, worst_code = model.worst_depth(parameters, temperature)
    band = np.linspace(*model.BAND, 18)
    figures = model.noise_figure_db(parameters, band, kept_code, temperature)
    print(f"model_gain_4g_db = {model_db:.3f}")
    print(f"lna_gain_4g_db = {transistors_db:.3f}")
    print(f"gain_error_db = {model.gain_error_db(model_db, transistors_db):.3f}")
    print(f"model_trim_code = {model.trim_code(parameters, temperature)}")
    print(f"model_nf_max_db = {figures.max():.3f}")
    print(f"notch_depth_min_db = {worst:.3f}")
    print(f"notch_depth_min_code = {worst_code}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
