"""Parameters of the real-number core model: the extracted cell, its fits and the parameter file."""

import math
import re

import numpy as np
from scipy import optimize

BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15


class FitError(ValueError):
    """A block run gave data that the model's equations cannot be fitted to."""


# EXTRACTED CELL
def subcircuit(netlist, name):
    """The body lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise FitError(f"the netlist holds no whole subcircuit {name}")


def cell_copy(netlist, row, column, name="tapram_model_cell"):
    """One extracted data cell as a subcircuit with its storage node as a port.

    Devices are those on the cell's storage and middle nodes, capacitors those on its storage
    node. Every other net they reach is tied to vss, which is an AC ground for the capacitance.
    """
    body = subcircuit(netlist, "tapram_array")
    ports = {f"wwl{row}": "wwl", f"wbl{column}": "wbl", f"rwl{row}": "rwl", f"rbl{column}": "rbl",
             f"xc{row}_{column}_sn": "sn", f"xc{row}_{column}_mid": "mid", "vss": "vss"}
    own = {f"xc{row}_{column}_sn", f"xc{row}_{column}_mid"}
    devices, capacitors = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and own & set(words[1:5]):
            nodes = [ports.get(node, "vss") for node in words[1:5]]
            devices.append(" ".join([words[0], *nodes, *words[5:]]))
        elif kind == "C" and len(words) >= 4 and own & set(words[1:3]) and f"xc{row}_{column}_sn" in words[1:3]:
            nodes = [ports.get(node, "vss") for node in words[1:3]]
            if nodes[0] != nodes[1]:
                capacitors.append(" ".join([words[0], *nodes, *words[3:]]))
    if len(devices) != 3:
        raise FitError(f"cell {row},{column} of the extracted array has {len(devices)} devices, not 3")
    roles = {device_role(line) for line in devices}
    if roles != {"write", "storage", "select"}:
        raise FitError(f"cell {row},{column}: its devices are not one write, one storage and one select device")
    text = [f".subckt {name} wwl wbl rwl rbl sn vss", *devices, *capacitors, f".ends {name}"]
    return "\n".join(text) + "\n", wiring_capacitance(capacitors)


def device_role(line):
    drain, gate, source = line.split()[1:4]
    if gate == "sn":
        return "storage"
    if gate == "wwl":
        return "write"
    if gate == "rwl":
        return "select"
    return "other"


def wiring_capacitance(lines):
    total = 0.0
    for line in lines:
        total += spice_number(line.split()[3])
    return total


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


# NGSPICE OUTPUT
def figures(text):
    """Every "name = number" line of an ngspice log, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise FitError(f"{name} = {value} is not a number") from None
    return found


def table(path, columns):
    """A wrdata file as an array of rows, each row x then the vectors, checked for its width."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} numbers, not rows of {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    # wrdata repeats the scale before each vector
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


# FITS
def fit_arrhenius(temps_c, currents_a, reference_c=25.0):
    """I = I_ref exp(Ea / k (1 / T_ref - 1 / T)): (I_ref in A, Ea in eV), least squares on ln I."""
    temps_c, currents_a = np.asarray(temps_c, float), np.asarray(currents_a, float)
    if temps_c.size < 2 or np.unique(temps_c).size < 2:
        raise FitError("an Arrhenius fit needs two or more temperatures")
    if np.any(currents_a <= 0) or not np.all(np.isfinite(currents_a)):
        raise FitError(f"leakage currents {currents_a} are not all positive")
    x = 1.0 / (reference_c + KELVIN) - 1.0 / (temps_c + KELVIN)
    slope, intercept = np.polyfit(x, np.log(currents_a), 1)
    return float(np.exp(intercept)), float(slope * BOLTZMANN_EV)


def arrhenius(current_a, activation_ev, temp_c, reference_c=25.0):
    x = 1.0 / (reference_c + KELVIN) - 1.0 / (temp_c + KELVIN)
    return current_a * math.exp(activation_ev / BOLTZMANN_EV * x)


def fit_subthreshold(levels_v, currents_a, temp_c):
    """I = I0 exp(-V / (n kT/q)) into a stored 0: (I0 in A, n), least squares on ln I."""
    levels_v, currents_a = np.asarray(levels_v, float), np.asarray(currents_a, float)
    if levels_v.size < 2 or np.any(currents_a <= 0):
        raise FitError("the leakage into a stored 0 must be positive at two or more levels")
    slope, intercept = np.polyfit(levels_v, np.log(currents_a), 1)
    if slope >= 0:
        raise FitError("the leakage into a stored 0 does not fall as the node rises")
    thermal_v = BOLTZMANN_EV * (temp_c + KELVIN)
    return float(np.exp(intercept)), float(-1.0 / (slope * thermal_v))


def fit_read_current(levels_v, currents_a, reference_v):
    """I = I_ref ((V - Vt) / (V_ref - Vt))^alpha: (I_ref in A, Vt in V, alpha).

    Fitted on the points above 2 % of the largest current, where the stack conducts.
    """
    levels_v, currents_a = np.asarray(levels_v, float), np.asarray(currents_a, float)
    keep = currents_a > 0.02 * np.max(currents_a)
    if np.count_nonzero(keep) < 4:
        raise FitError("the read current sweep has fewer than four conducting points")
    v, i = levels_v[keep], currents_a[keep]

    def model(level, gain, vt, alpha):
        return gain * np.clip(level - vt, 1e-9, None) ** alpha

    start = (float(i[-1] / max(v[-1] - v[0], 0.1) ** 1.5), float(v[0] - 0.05), 1.5)
    try:
        (gain, vt, alpha), _ = optimize.curve_fit(model, v, i, p0=start, sigma=i, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the read current fit failed: {error}") from None
    if not (0.0 < vt < reference_v and 0.5 < alpha < 3.0):
        raise FitError(f"the read current fit gave Vt {vt:.3f} V and alpha {alpha:.2f}, outside any stack")
    return float(gain * (reference_v - vt) ** alpha), float(vt), float(alpha)


def fit_knee(bitline_v, currents_a):
    """I(V_bl) = I_sat (1 - exp(-V_bl / V_knee)) of the select device leaving saturation: V_knee in V."""
    bitline_v, currents_a = np.asarray(bitline_v, float), np.asarray(currents_a, float)
    if bitline_v.size < 4 or currents_a[-1] <= 0:
        raise FitError("the bitline sweep needs four or more points and a positive current at its top")
    share = currents_a / currents_a[-1]
    keep = (bitline_v > 0) & (share > 0.02) & (share < 0.98)
    if np.count_nonzero(keep) < 3:
        raise FitError("the bitline sweep has fewer than three points on its knee")
    # -ln(1 - share) = V / V_knee, a line through the origin
    y = -np.log(1.0 - share[keep])
    knee = float(np.sum(bitline_v[keep] ** 2) / np.sum(bitline_v[keep] * y))
    if not 0.0 < knee < bitline_v[-1]:
        raise FitError(f"the bitline knee fit gave {knee:g} V")
    return knee


def fit_sense(signals_v, delays_ns, reference_v):
    """t = t_ref + tau ln(s_ref / |s|) of a regenerative latch: (t_ref in ns, tau in ns)."""
    signals = np.abs(np.asarray(signals_v, float))
    delays = np.asarray(delays_ns, float)
    if signals.size < 2 or np.any(signals <= 0) or np.ptp(np.log(signals)) < 0.05:
        raise FitError("the sense delays need two or more distinct bitline signals")
    slope, intercept = np.polyfit(np.log(reference_v / signals), delays, 1)
    return float(intercept), float(max(slope, 0.0))


def fit_storage_leak(levels_v, into_a, level_one, temp_c, window_v=0.1):
    """Net current into the storage node against its level: (I_one, I_zero in A, ideality).

    I_net(V) = I_zero exp(-V / (n kT/q)) - I_one. I_one is read at the written 1, where the
    inflow has died out, and the inflow is fitted over the lowest window_v of the sweep.
    """
    levels_v, into_a = np.asarray(levels_v, float), np.asarray(into_a, float)
    one_a = -interpolate(levels_v, into_a, level_one)
    if one_a <= 0:
        raise FitError(f"the storage node at {level_one:.3f} V gains {-one_a:.3g} A instead of losing it")
    low = levels_v <= levels_v[0] + window_v + 1e-9
    zero_a, ideality = fit_subthreshold(levels_v[low], into_a[low] + one_a, temp_c)
    return one_a, zero_a, ideality


def interpolate(x, y, at):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not x[0] <= at <= x[-1]:
        raise FitError(f"{at:g} is outside the sweep from {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def ramp_capacitance(time, voltage, current, low, high):
    """Charge over swing between two levels of a monotonic ramp: C in F."""
    time, voltage, current = (np.asarray(a, float) for a in (time, voltage, current))
    window = (voltage >= low) & (voltage <= high)
    if np.count_nonzero(window) < 3:
        raise FitError(f"the ramp has fewer than three points between {low:g} and {high:g} V")
    t, v, i = time[window], voltage[window], current[window]
    swing = v[-1] - v[0]
    if swing <= 0:
        raise FitError("the ramp does not rise through its window")
    charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return abs(charge / swing)


# PARAMETER FILE
def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.6e}")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise FitError(f"{path}:{number}: not a name and a value")
        found[words[0]] = spice_number(words[1])
    return found
