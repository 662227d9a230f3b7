"""Baltrin model"""

import copy
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from baltrin import measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_OHMS = 50.0
TRIM_HZ = 5.5e9

TOP_LEVEL = Path(__file__).resolve().parents[1] / "design" / "baltrin.spice"
COIL_INSTANCES = {"ls": "Xls", "ld1": "Xld1", "ld2": "Xld2", "lf": "Xlf"}
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(measure.MeasurementError):
    pass


def spice_number(text):
    """A SPICE value such as 8.5n, 5.5g or 2meg, in SI units."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SPICE_SCALES.get(found.group(2), 1.0)


def top_level_coils(path=TOP_LEVEL):
    """Each coil's inductance, design frequency and Q as the top level instantiates it."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the top level {path}: {error}") from error
    words = {line.split()[0]: line.split() for line in lines if line.strip() and not line.startswith("*")}
    coils, quality = {}, set()
    for name, instance in COIL_INSTANCES.items():
        if instance not in words or "coil" not in words[instance]:
            raise ModelError(f"the top level has no coil {instance}")
        values = dict(word.split("=", 1) for word in words[instance] if "=" in word)
        if not {"l", "f0", "q"} <= values.keys():
            raise ModelError(f"{instance} lacks l, f0 or q: {' '.join(words[instance])}")
        coils[name] = {"henry": spice_number(values["l"]), "design_hz": spice_number(values["f0"])}
        # a dropped scale letter still reads as a number, so hold each coil to an on-chip range
        if not (0.1e-9 <= coils[name]["henry"] <= 100e-9 and 0.1e9 <= coils[name]["design_hz"] <= 100e9):
            raise ModelError(f"{instance} is outside an on-chip coil's range: {' '.join(words[instance])}")
        quality.add(spice_number(values["q"]))
    if len(quality) != 1:
        raise ModelError(f"the top level's coils differ in Q: {sorted(quality)}")
    return coils, quality.pop()


# The coils come from the top level. The model holds its own copy of the other passives and of the
# bench around the IP, so a slip in their netlist shows up as a disagreement with the transistors.
COILS, COIL_Q = top_level_coils()
DESIGN = {
    "coils": COILS,
    "coil_q": COIL_Q,
    "capacitors": {
        "cc": {"w": 26e-6, "l": 26e-6},
        "cout": {"w": 36e-6, "l": 36e-6},
        "cd1": {"w": 58e-6, "l": 58e-6},
        "cdec": {"w": 70e-6, "l": 70e-6, "count": 2},
    },
    "resistors": {
        "rd1": {"w": 20e-6, "l": 1.2e-6},
        "rb": {"w": 1e-6, "l": 3.5e-6},
    },
    "routes": {"rfin": 10e-15, "a": 8e-15, "t": 4e-15, "b": 6e-15, "g2": 3e-15, "out": 5e-15},
    "bench": {"pad": 100e-15, "mixer_ohms": 2e3, "mixer_farad": 200e-15, "supply_ohms": 0.5,
              "supply_henry": 0.5e-9},
}

BLOCKS = ("input", "gain", "buffer")
BLOCK_PORTS = {"input": ("rfin", "a"), "gain": ("g2", "b"), "buffer": ("b", "out", "vdd")}
NODES = ("rfin", "a", "t", "g2", "b", "out", "rfout", "vdd", "vdd1")
CODES = range(8)
BAND = (3.1e9, 4.8e9)
NOTCH_SWEEP = (4.8e9, 6.5e9)


# Elements

def coil_impedance(omega, henry, design_hz, q):
    """L with a series and a parallel loss, each giving 2q at the design frequency."""
    reactance = 2 * math.pi * design_hz * henry
    series = reactance / (2 * q)
    parallel = 2 * q * reactance
    branch = series + 1j * omega * henry
    return branch * parallel / (branch + parallel)


def capacitor_impedance(omega, farad, ohms):
    """A MIM capacitor with its plate resistance."""
    return ohms + 1 / (1j * omega * farad)


def block_admittance(omega, block):
    """Y(w) = G + jwC + w^2 D, entry by entry; D holds the roll-off of each transconductance."""
    conductance = np.asarray(block["conductance"])[None, :, :]
    capacitance = np.asarray(block["capacitance"])[None, :, :]
    rolloff = np.asarray(block["rolloff"])[None, :, :]
    omega = omega[:, None, None]
    return conductance + 1j * omega * capacitance + omega ** 2 * rolloff


def notch_admittance(omega, code):
    """The notch leaf between A and T: a shunt at A, the bank at T, and the pair between them.

    Between A and T the pair gives -G_n plus a capacitance; the bank's switches give it a series
    resistance, so its conductance rises as w^2 C^2 R.
    """
    between = code["between_siemens"] + 1j * omega * code["between_farad"]
    skew = code["skew_siemens"] + 1j * omega * code["skew_farad"]
    shunt_a = code["a_siemens"] + 1j * omega * code["a_farad"]
    bank = (code["bank_siemens"] + 1j * omega * code["bank_farad"]
            + omega ** 2 * code["bank_farad"] ** 2 * code["bank_ohms"])
    admittance = np.empty((omega.size, 2, 2), complex)
    admittance[:, 0, 0] = shunt_a + between
    admittance[:, 0, 1] = -between + skew
    admittance[:, 1, 0] = -between - skew
    admittance[:, 1, 1] = bank + between
    return admittance


# Noise

def thermal(temperature):
    """4kT in W/Hz at a temperature in C."""
    return 4 * BOLTZMANN * (temperature + KELVIN)


def interpolate_noise(frequency_hz, table, name="current"):
    """Short-circuit noise current density (A^2/Hz) of a block port, from its bench table."""
    return np.interp(frequency_hz, table["frequency"], table[name])


def block_noise(frequency_hz, parameters, block, temperature):
    """C_Y of an active block.

    The common-gate device's channel noise flows from drain to source, so it appears at both ports
    with opposite signs. The cascode and the follower put theirs at the output, and their input
    feeds add the thermal noise of the input conductance.
    """
    output = interpolate_noise(frequency_hz, parameters["noise"][block])
    size = len(BLOCK_PORTS[block])
    noise = np.zeros((frequency_hz.size, size, size), complex)
    if block == "input":
        noise[:, 0, 0] = noise[:, 1, 1] = output
        noise[:, 0, 1] = noise[:, 1, 0] = -output
    else:
        conductance = max(parameters["blocks"][block]["conductance"][0][0], 0.0)
        noise[:, 0, 0] = thermal(temperature) * conductance
        noise[:, 1, 1] = output
    return noise


def notch_noise(frequency_hz, parameters):
    """C_Y of the notch leaf: the pair's noise between A and T, the tail's in common to both."""
    table = parameters["noise"]["notch"]
    single = 0.5 * (interpolate_noise(frequency_hz, table, "a") + interpolate_noise(frequency_hz, table, "t"))
    common = 0.25 * interpolate_noise(frequency_hz, table, "tied")
    differential = np.maximum(single - common, 0.0)
    noise = np.empty((frequency_hz.size, 2, 2), complex)
    noise[:, 0, 0] = noise[:, 1, 1] = differential + common
    noise[:, 0, 1] = noise[:, 1, 0] = common - differential
    return noise


# The trap

def trap(frequency_hz, parameters, code, temperature):
    """Admittance of the trap seen at node A and its noise current, with node T left internal.

    Lf joins A and T, the notch leaf spans both, and T's route loads T.
    """
    omega = 2 * math.pi * frequency_hz
    coil = DESIGN["coils"]["lf"]
    coil_admittance = 1 / coil_impedance(omega, coil["henry"], coil["design_hz"], DESIGN["coil_q"])
    admittance = notch_admittance(omega, parameters["notch"][code])
    admittance[:, 0, 0] += coil_admittance
    admittance[:, 0, 1] -= coil_admittance
    admittance[:, 1, 0] -= coil_admittance
    admittance[:, 1, 1] += coil_admittance + 1j * omega * parameters["passives"]["route_t"]

    noise = notch_noise(frequency_hz, parameters)
    coil_noise = thermal(temperature) * np.real(coil_admittance)
    noise += coil_noise[:, None, None] * np.array([[1, -1], [-1, 1]])

    # Norton equivalent at A
    ratio = admittance[:, 0, 1] / admittance[:, 1, 1]
    total = admittance[:, 0, 0] - ratio * admittance[:, 1, 0]
    vector = np.stack([np.ones_like(ratio), -ratio], axis=1)
    current = np.einsum("fi,fij,fj->f", vector, noise, np.conj(vector)).real
    return total, current


# Nodal equations

class Nodes:
    """Admittance matrix Y and noise current correlation matrix C_Y of the IP's nodes, per frequency."""

    def __init__(self, frequency_hz):
        self.frequency = frequency_hz
        self.omega = 2 * math.pi * frequency_hz
        size = len(NODES)
        self.admittance = np.zeros((frequency_hz.size, size, size), complex)
        self.noise = np.zeros_like(self.admittance)

    def element(self, first, second, admittance, noise=0.0):
        """A two-terminal element between two nodes; None is ground. noise is its current density."""
        for node, other in ((first, second), (second, first)):
            if node is None:
                continue
            i = NODES.index(node)
            self.admittance[:, i, i] += admittance
            self.noise[:, i, i] += noise
            if other is not None:
                j = NODES.index(other)
                self.admittance[:, i, j] -= admittance
                self.noise[:, i, j] -= noise

    def passive(self, first, second, admittance, temperature):
        self.element(first, second, admittance, thermal(temperature) * np.real(admittance))

    def block(self, nodes, admittance, noise):
        """A multi-port measured against ground, at the given nodes."""
        index = np.array([NODES.index(node) for node in nodes])
        self.admittance[:, index[:, None], index[None, :]] += admittance
        self.noise[:, index[:, None], index[None, :]] += noise

    def two_port(self, first, second):
        """Reduce to a two-port between two nodes, the other nodes left internal (Kron reduction).

        Each internal noise current is moved to the ports as i_p - Y_pi Y_ii^-1 i_i.
        """
        ports = [NODES.index(first), NODES.index(second)]
        inner = [i for i in range(len(NODES)) if i not in ports]
        y_pp = self.admittance[:, ports][:, :, ports]
        y_pi = self.admittance[:, ports][:, :, inner]
        y_ip = self.admittance[:, inner][:, :, ports]
        y_ii = self.admittance[:, inner][:, :, inner]
        transfer = y_pi @ np.linalg.inv(y_ii)
        reduced = y_pp - transfer @ y_ip
        order = ports + inner
        mover = np.concatenate([np.broadcast_to(np.eye(2), transfer.shape[:1] + (2, 2)), -transfer], axis=2)
        noise = self.noise[:, order][:, :, order]
        return reduced, mover @ noise @ np.conj(np.transpose(mover, (0, 2, 1)))


def core(frequency_hz, parameters, code, temperature):
    """KCL at every node of the IP between RFIN and RFOUT, with its supply pin."""
    nodes = Nodes(frequency_hz)
    omega = nodes.omega
    passives = parameters["passives"]
    coils = DESIGN["coils"]
    q = DESIGN["coil_q"]
    bench = DESIGN["bench"]

    def coil(name):
        return 1 / coil_impedance(omega, coils[name]["henry"], coils[name]["design_hz"], q)

    def capacitor(name):
        return 1 / capacitor_impedance(omega, passives[name + "_farad"], passives[name + "_ohms"])

    def block(name):
        return block_admittance(omega, parameters["blocks"][name])

    # wires between the leaves
    for name in DESIGN["routes"]:
        nodes.passive(name, None, 1j * omega * passives["route_" + name], temperature)

    # input match and the common-gate stage
    nodes.passive("rfin", None, coil("ls"), temperature)
    nodes.block(BLOCK_PORTS["input"], block("input"), block_noise(frequency_hz, parameters, "input", temperature))

    # node A: Ld1 on its RC return
    nodes.passive("a", "vdd1", coil("ld1"), temperature)
    nodes.passive("vdd1", "vdd", 1 / passives["rd1_ohms"], temperature)
    nodes.passive("vdd1", None, capacitor("cd1"), temperature)

    # trap: Lf and the notch leaf
    admittance, noise = trap(frequency_hz, parameters, code, temperature)
    nodes.element("a", None, admittance, noise)

    # coupling and the cascode stage
    nodes.passive("a", "g2", capacitor("cc"), temperature)
    nodes.block(BLOCK_PORTS["gain"], block("gain"), block_noise(frequency_hz, parameters, "gain", temperature))

    # node B: Ld2 and Rb to the supply
    nodes.passive("b", "vdd", coil("ld2"), temperature)
    nodes.passive("b", "vdd", passives["rb_siemens"] + 1j * omega * passives["rb_farad"], temperature)

    # follower, its drain on the supply, and the output coupling
    nodes.block(BLOCK_PORTS["buffer"], block("buffer"), block_noise(frequency_hz, parameters, "buffer", temperature))
    nodes.passive("out", "rfout", capacitor("cout"), temperature)

    # supply pin: decoupling and the bench's feed
    nodes.passive("vdd", None, DESIGN["capacitors"]["cdec"]["count"] * capacitor("cdec"), temperature)
    feed = 1 / (bench["supply_ohms"] + 1j * omega * bench["supply_henry"])
    nodes.passive("vdd", None, feed, temperature)
    return nodes


# Two-ports as scikit-rf networks

def network(frequency, abcd, noise):
    """A two-port from its chain matrix and the chain form of its noise correlation matrix."""
    result = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, SOURCE_OHMS), z0=SOURCE_OHMS)
    result.noise = noise
    result.noise_freq = frequency
    return result


def shunt(frequency, admittance):
    """A noiseless shunt admittance, as the bench's pad and mixer are."""
    abcd = np.zeros((frequency.npoints, 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return network(frequency, abcd, np.zeros_like(abcd))


def active(frequency, admittance, noise_admittance):
    """A two-port from its Y matrix and its noise currents' correlation matrix C_Y.

    C_A = T C_Y T^H with T = [[0, B], [1, D]].
    """
    y11, y12, y21, y22 = (admittance[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    if np.any(np.abs(y21) == 0):
        raise ModelError("the two-port has no forward transadmittance")
    abcd = np.empty_like(admittance)
    abcd[:, 0, 0] = -y22 / y21
    abcd[:, 0, 1] = -1 / y21
    abcd[:, 1, 0] = -(y11 * y22 - y12 * y21) / y21
    abcd[:, 1, 1] = -y11 / y21
    transform = np.zeros_like(admittance)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    noise = transform @ noise_admittance @ np.conj(np.transpose(transform, (0, 2, 1)))
    return network(frequency, abcd, noise)


def trap_resistance(parameters, code, span=(4.5e9, 7.5e9), points=3001):
    """Real part of the trap's impedance at its series resonance, where |Z| is least."""
    frequency = np.linspace(*span, points)
    admittance, _ = trap(frequency, parameters, code, 27.0)
    index = int(np.argmax(np.abs(admittance)))
    if index in (0, points - 1):
        raise ModelError(f"the trap at code {code} has no series resonance between {span[0] / 1e9:g} and "
                         f"{span[1] / 1e9:g} GHz")
    return float(np.real(1 / admittance[index]))


def enhancement_ratio(parameters, code):
    """k, the fraction of the trap's loss that the pair cancels: 1 - R_trap / R_trap without G_n."""
    passive = copy.deepcopy(parameters)
    passive["notch"][code]["between_siemens"] = 0.0
    return 1 - trap_resistance(parameters, code) / trap_resistance(passive, code)


def lna(frequency_hz, parameters, code, temperature):
    """The LNA between 50 ohm ports: the pad, the IP's two-port and the mixer, cascaded."""
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, float))
    frequency = skrf.Frequency.from_f(frequency_hz, unit="hz")
    omega = 2 * math.pi * frequency_hz
    bench = DESIGN["bench"]
    admittance, noise = core(frequency_hz, parameters, code, temperature).two_port("rfin", "rfout")
    pad = shunt(frequency, 1j * omega * bench["pad"])
    mixer = shunt(frequency, 1 / bench["mixer_ohms"] + 1j * omega * bench["mixer_farad"])
    return skrf.network.cascade_list([pad, active(frequency, admittance, noise), mixer])


def gain_db(parameters, frequency_hz, code, temperature):
    return 20 * np.log10(np.abs(lna(frequency_hz, parameters, code, temperature).s[:, 1, 0]))


def noise_figure_db(parameters, frequency_hz, code, temperature):
    return 10 * np.log10(np.real(lna(frequency_hz, parameters, code, temperature).nf(SOURCE_OHMS)))


def notch(parameters, code, temperature):
    """Notch centre (Hz) and depth (dB) at one code, measured as the trim bench measures it."""
    band = np.linspace(*BAND, 69)
    sweep = np.linspace(*NOTCH_SWEEP, 341)
    band_s21 = lna(band, parameters, code, temperature).s[:, 1, 0]
    notch_s21 = lna(sweep, parameters, code, temperature).s[:, 1, 0]
    return measure.notch(band, band_s21, sweep, notch_s21)


def worst_depth(parameters, temperature):
    """The shallowest notch over the eight codes, and the code that gives it."""
    depths = [notch(parameters, code, temperature)[1] for code in CODES]
    code = int(np.argmin(depths))
    return depths[code], code


def gain_error_db(model_db, transistors_db):
    """Magnitude of the model's gain error against the transistors."""
    return abs(model_db - transistors_db)


def trim_levels(parameters, temperature):
    """|S21| at 5.5 GHz at each code, the levels that the trim procedure compares."""
    return [abs(lna([TRIM_HZ], parameters, code, temperature).s[0, 1, 0]) for code in CODES]


def trim_code(parameters, temperature):
    """The trim procedure on the model: the code with the lowest response at 5.5 GHz."""
    return measure.trim_code(trim_levels(parameters, temperature))


# Parameters

REQUIRED = {
    "passives": ("cc_farad", "cc_ohms", "cout_farad", "cout_ohms", "cd1_farad", "cd1_ohms", "cdec_farad",
                 "cdec_ohms", "rd1_ohms",
                 "rb_siemens", "rb_farad", "route_rfin", "route_a", "route_t", "route_b", "route_g2", "route_out"),
    "notch": ("between_siemens", "between_farad", "skew_siemens", "skew_farad", "a_siemens", "a_farad",
              "bank_siemens", "bank_farad", "bank_ohms"),
}


def check(parameters):
    """Refuse a parameter set with a missing or unreadable entry."""
    try:
        temperature = float(parameters["temperature"])
        for name in REQUIRED["passives"]:
            _finite(parameters["passives"][name], f"passives.{name}")
        for name in BLOCKS:
            size = len(BLOCK_PORTS[name])
            for part in ("conductance", "capacitance", "rolloff"):
                matrix = np.asarray(parameters["blocks"][name][part], float)
                if matrix.shape != (size, size):
                    raise ModelError(f"blocks.{name}.{part} is not a {size} by {size} matrix")
                _finite(matrix, f"blocks.{name}.{part}")
        if len(parameters["notch"]) != 8:
            raise ModelError("the notch needs parameters at all eight codes")
        for code, entry in enumerate(parameters["notch"]):
            for name in REQUIRED["notch"]:
                _finite(entry[name], f"notch[{code}].{name}")
            if entry["bank_farad"] <= 0:
                raise ModelError(f"notch[{code}].bank_farad is not positive")
        for name in BLOCKS:
            _table(parameters["noise"][name], ("frequency", "current"), f"noise.{name}")
        _table(parameters["noise"]["notch"], ("frequency", "a", "t", "tied"), "noise.notch")
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the parameter set is incomplete or garbled: {error!r}") from error
    return temperature


def _finite(value, name):
    if not np.all(np.isfinite(np.asarray(value, float))):
        raise ModelError(f"{name} is not a finite number")


def _table(table, names, label):
    lengths = {len(table[name]) for name in names}
    if len(lengths) != 1 or lengths == {0}:
        raise ModelError(f"{label} has columns of unequal or zero length")
    for name in names:
        _finite(table[name], f"{label}.{name}")


def load(path):
    """Read a parameter file that the model bench wrote."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from error
    check(parameters)
    return parameters


def at_temperature(cold, hot, temperature):
    """Blend two parameter sets of one process corner linearly in temperature."""
    span = hot["temperature"] - cold["temperature"]
    if span <= 0:
        raise ModelError("the hot parameter set is not hotter than the cold one")
    weight = (temperature - cold["temperature"]) / span

    def blend(low, high):
        if isinstance(low, dict):
            return {key: blend(low[key], high[key]) for key in low}
        if isinstance(low, list):
            return [blend(a, b) for a, b in zip(low, high)]
        if isinstance(low, (int, float)) and not isinstance(low, bool):
            return low + weight * (high - low)
        return low

    result = blend(cold, hot)
    result["temperature"] = temperature
    return result


def main():
    """Print the model's figures from a parameter file."""
    if len(sys.argv) != 2:
        print("usage: python3 -m baltrin.model PARAMETERS.json", file=sys.stderr)
        return 2
    parameters = load(sys.argv[1])
    temperature = parameters["temperature"]
    band = np.linspace(*BAND, 18)
    for code in CODES:
        centre, depth = notch(parameters, code, temperature)
        print(f"code {code}: notch {centre / 1e9:.3f} GHz, depth {depth:.1f} dB, "
              f"k {enhancement_ratio(parameters, code):.2f}")
    code = trim_code(parameters, temperature)
    gains = gain_db(parameters, band, code, temperature)
    figures = noise_figure_db(parameters, band, code, temperature)
    print(f"trimmed code {code}: S21 {gains.min():.2f} to {gains.max():.2f} dB, "
          f"noise figure up to {figures.max():.2f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
