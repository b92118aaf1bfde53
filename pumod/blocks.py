#-------------------------------------------------------------------------------
# blocks.py  block runs at the corner for the real-number model
#-------------------------------------------------------------------------------
"""Simulate the OTA, the integrator, the comparator and the capacitors at one corner
and return the figures that parameterise the real-number model (pumod.model)."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from . import measure as wave, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Modulator
SAMPLE_RATE_HZ = 2.56e6
BAND_HZ = 10e3
OSR = SAMPLE_RATE_HZ / (2 * BAND_HZ)

# Settling band of the specification's settle row: 0.1 % of the step
SETTLE_ACCURACY = 1e-3

# Transfer: outputs swept to +-1.0 V differential in 20 mV steps; the swing ends
# where the incremental gain has fallen to 20 dB
TRANSFER_HALF_MAX_V = 0.5
TRANSFER_HALF_STEP_V = 0.01
SWING_GAIN = 10.0
NULL_LIMIT_V = 0.3

# Comparator
CMP_SAMPLES = 10
CMP_WINDOW_V = 0.04

# Step deck: edges of its plate sources, end of the run
STEP_EDGES_S = (10e-9, 210e-9, 410e-9)
STEP_END_S = 560e-9
FINAL_WINDOW_S = 20e-9
EDGE_S = 0.2e-9

# Noise: the band's low edge is about the model's FFT bin (80 kS/s, 4096 points);
# the OTA is the core and its CMFB in the fixture, with the bias that feeds it
NOISE_LOW_HZ = 20.0
NOISE_BLOCKS = ("xi.xc", "xi.xf", "xb")
CURRENT_NOISE = ("_igs", "_igd", "_ibs", "_ibd")

# Devices between the first OTA's choppers: the input pair and the folding sinks
CHOPPED = ("xi.xc.xm1", "xi.xc.xm2", "xi.xc.xm3", "xi.xc.xm4")
CHOP_HZ = SAMPLE_RATE_HZ / 2

# Capacitor units are read at 1 MHz, far below their series resistance's corner
CAP_FREQUENCY_HZ = 1e6

NGSPICE = "ngspice"


class BlockError(Exception):
    """A block run failed or gave no figure."""


#-------------------------------------------------------------------------------
# Netlist and numbers
#-------------------------------------------------------------------------------
_SCALE = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


def spice_number(text):
    """Value of a SPICE number such as 12.85u, 1meg or 2e-15."""
    match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)\s*", text)
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for name, scale in _SCALE:
        if suffix.startswith(name):
            return value * scale
    return value


def subckt_lines(text, name):
    """Instance lines of subcircuit name, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    body = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(line.split("$")[0].split(";")[0].strip())
    raise BlockError(f"no complete subcircuit {name} in the netlist")


def capacitors(text, subckt="pumod_int"):
    """The integrator's Cs and Ci instances: {"cs": [...], "ci": [...]} per side, each
    a (side, width, length) tuple, read from its cap_cmim instances by their nets."""
    roles = {frozenset(("gp", "ap")): ("cs", "p"), frozenset(("gn", "an")): ("cs", "n"),
             frozenset(("xp", "outp")): ("ci", "p"), frozenset(("xn", "outn")): ("ci", "n")}
    found = {"cs": [], "ci": []}
    for line in subckt_lines(text, subckt):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        model = [w for w in words[1:] if "=" not in w]
        if len(model) != 3 or model[2].lower() != "cap_cmim":
            continue
        role = roles.get(frozenset((model[0].lower(), model[1].lower())))
        if role is None:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if "w" not in params or "l" not in params:
            raise BlockError(f"cap_cmim without w and l: {line}")
        found[role[0]].append((role[1], spice_number(params["w"]), spice_number(params["l"])))
    for kind in ("cs", "ci"):
        sides = [unit[0] for unit in found[kind]]
        if sides.count("p") == 0 or sides.count("p") != sides.count("n"):
            raise BlockError(f"{subckt}: {kind} has {sides.count('p')} units on the P side "
                             f"and {sides.count('n')} on the N side")
    return found


def unit_sizes(found):
    """Distinct (width, length) of the capacitor units, in a fixed order."""
    return sorted({(w, l) for units in found.values() for _, w, l in units})


def ktc_noise(cs_f, temp_c):
    """kT/C of a differential pair of sampling capacitors, both phases, in V^2:
    kT/Cs per capacitor and phase, two capacitors and two phases."""
    if cs_f <= 0:
        raise BlockError("Cs must be positive")
    return 4 * BOLTZMANN * (temp_c + KELVIN) / cs_f


#-------------------------------------------------------------------------------
# Loop gain, transfer, steps, noise
#-------------------------------------------------------------------------------
def tian(v1, i1, v2, i2):
    """Loop gain from a Tian probe: v1, i1 with the voltage injected, v2, i2 with the
    current injected (the driver's node voltage and the current through the probe's
    voltage source towards the load)."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin (degrees) of a loop gain."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if below.size == 0:
        raise BlockError("the loop gain never crosses unity")
    k = below[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    ugf = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    # the loop gain of negative feedback starts near 0 degrees here: its margin is
    # the distance of the crossing phase from -180
    margin = 180 + (angle - 360 * round(phase[0] / 360))
    return ugf, margin


def transfer_table(vod, vid, limit=NULL_LIMIT_V, gain=SWING_GAIN):
    """Table of [vod, vid] over the swing, and the swing: the output, on the nearer
    side, at which the incremental gain dvod/dvid has fallen to gain or the nulling
    loop reached its limit."""
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    if vod.size < 8 or np.any(np.diff(vod) <= 0):
        raise BlockError("the transfer sweep has too few or repeated outputs")
    if not vod[0] < 0 < vod[-1]:
        raise BlockError("the transfer sweep does not span the common mode")
    held = np.abs(vid) < 0.9 * limit
    slope = np.diff(vid) / np.diff(vod)
    ok = held[:-1] & held[1:] & (slope > 0) & (slope < 1 / gain)
    middle = 0.5 * (vod[:-1] + vod[1:])
    centre = int(np.argmin(np.abs(middle)))
    if not ok[centre]:
        raise BlockError("the OTA has less than the swing gain at the common mode")
    upper = centre
    while upper + 1 < ok.size and ok[upper + 1]:
        upper += 1
    lower = centre
    while lower - 1 >= 0 and ok[lower - 1]:
        lower -= 1
    swing = min(vod[upper + 1], -vod[lower])
    inside = (vod > -swing) & (vod < swing)
    table_vod = np.concatenate(([-swing], vod[inside], [swing]))
    table_vid = np.interp(table_vod, vod, vid)
    keep = np.concatenate(([True], np.diff(table_vod) > 1e-9))
    return np.column_stack((table_vod[keep], table_vid[keep])), float(swing)


def step_figures(time, vod, edges=STEP_EDGES_S, end=STEP_END_S):
    """Slew rate, linear time constant and settling time of the step deck's output:
    two full-scale steps (edges 0 and 1) and a small one (edge 2)."""
    try:
        return _step_figures(np.asarray(time, dtype=float), np.asarray(vod, dtype=float),
                             edges, end)
    except wave.MeasureError as error:
        raise BlockError(f"step response: {error}") from None


def _step_figures(time, vod, edges, end):
    bounds = list(edges) + [end]
    finals, starts = [], []
    for k, edge in enumerate(edges):
        stop = bounds[k + 1]
        starts.append(float(wave.sample(time, vod, edge)[0]))
        finals.append(wave.mean(time, vod, stop - FINAL_WINDOW_S, stop))

    slews, settles = [], []
    for k in (0, 1):
        step = finals[k] - starts[k]
        if abs(step) < 0.1:
            raise BlockError(f"full-scale step {k + 1} moved the output only {step:.3g} V")
        direction = "rise" if step > 0 else "fall"
        level20 = starts[k] + 0.2 * step
        level80 = starts[k] + 0.8 * step
        t20 = wave.first_crossing(time, vod, level20, direction, after=edges[k])
        t80 = wave.first_crossing(time, vod, level80, direction, after=t20)
        slews.append(0.6 * abs(step) / (t80 - t20))
        settles.append(wave.settling_time(time, vod, edges[k], finals[k],
                                             SETTLE_ACCURACY * abs(step),
                                             bounds[k + 1] - 1e-9))

    # linear settling of the small step: log of the error from 30 % to 1 %
    step = finals[2] - starts[2]
    if abs(step) < 1e-2:
        raise BlockError("the small step did not move the output")
    window = (time > edges[2] + EDGE_S) & (time < end - FINAL_WINDOW_S)
    error = np.abs(vod[window] - finals[2]) / abs(step)
    t = time[window]
    fit = (error < 0.3) & (error > 0.01)
    first = np.argmax(error < 0.3)
    fit &= np.arange(error.size) >= first
    if np.count_nonzero(fit) < 5:
        raise BlockError("too few points on the small step's tail to fit a time constant")
    slope = np.polyfit(t[fit], np.log(error[fit]), 1)[0]
    if slope >= 0:
        raise BlockError("the small step's error does not decay")
    return {"slew": min(slews), "tau": -1 / slope, "settle": max(settles)}


def ota_contributions(names, columns, blocks=NOISE_BLOCKS, chopped=CHOPPED):
    """Output noise density of the OTA and its bias: whole, flicker alone, and the
    flicker of the chopped devices alone.

    Each device counts with its total less its gate and junction current noise. Those
    currents flow into the floating virtual ground, where the static loop integrates
    them on Ci; the switched integrator turns them into a small white charge per
    sample instead, so the continuous-time figure would overstate them by orders of
    magnitude at low frequency. Every chopped device must show its flicker, so that a
    renamed device is not silently counted as unchopped."""
    whole, flicker, inside = None, None, None
    found = set()
    for name, column in zip(names, columns):
        lower = name.lower()
        if not lower.startswith("onoise_") or lower == "onoise_spectrum":
            continue
        path = lower[len("onoise_"):]
        if not any(f".{block}." in f".{path}" for block in blocks):
            continue
        leaf = path.rsplit(".", 1)[-1]
        if leaf.startswith("n") and "_" not in leaf.replace("sg13_lv_", ""):
            whole = column if whole is None else whole + column
        elif leaf.endswith(CURRENT_NOISE):
            whole = -column if whole is None else whole - column
        elif leaf.endswith("_flicker"):
            flicker = column if flicker is None else flicker + column
            # ngspice puts the device's letter in front of its path (n.xi.xc.xm1)
            device = re.sub(r"^[a-z]\.", "", path.rsplit(".", 1)[0])
            if device in chopped:
                found.add(device)
                inside = column if inside is None else inside + column
    if whole is None or flicker is None:
        raise BlockError("the noise run holds no contribution of the OTA's devices")
    missing = sorted(set(chopped) - found)
    if missing:
        raise BlockError(f"the noise run holds no flicker of the chopped devices {', '.join(missing)}")
    return whole, flicker, inside


def noise_figures(frequency, whole, flicker, feedback, chopped=None, low=NOISE_LOW_HZ,
                  band=BAND_HZ, osr=OSR, chop_hz=CHOP_HZ):
    """OTA noise from its output noise density in the closed loop of the integrate
    phase (V^2/Hz), whole and flicker alone; feedback is that loop's feedback factor.

    The virtual ground follows the OTA's input noise vn, which is the output noise
    times feedback^2. The charge on the virtual-ground node (Ci, its parasitic Cp and,
    in P2, the bottom plate of Cs) is conserved through both phases, so the output at
    the end of each P1 steps as

        v[n+1] = v[n] + g (x[n] + vn2[n]) + (1 + Cp/Ci) (vn1[n+1] - vn1[n])

    with g = Cs/Ci, vn2 the virtual ground at the end of P2 and vn1 at the end of P1.
    The P2 sample enters the input with weight 1, whatever the feedback factor and
    the coefficient. The P1 sample stays at the output, first-order shaped, and
    leaves the band. The sampled value per cycle is therefore the white part's
    variance at the virtual ground, plus OSR times the in-band flicker, which keeps
    that at its continuous-time level in the band.

    With the chopped flicker density (chopped) the figures of the chopped first OTA
    follow too. Its choppers turn the noise vc of the pair and the sinks into m(t) vc(t)
    at the virtual ground, where m is the chop state and P2 runs in one state, so the
    P2 samples are (-1)^n vc[n]. That moves the sampled spectrum of vc by fs/2: the
    white part stays white, and the band receives vc's density at the odd multiples
    of fs/2 in place of its own. The chopped devices' in-band flicker is dropped and
    their flicker within the band's width of each odd multiple of fs/2 (folded) is
    added, while the other devices keep all of theirs. ngspice cannot run .noise on a
    circuit that switches, so this is an estimate from the straight state's
    small-signal noise. It holds because the chopper only reverses the sign of the
    chopped devices' contribution at the virtual ground, sample by sample, and the
    loop's bandwidth, far above fs, lets each P2 sample settle in one state."""
    try:
        arrays = [np.asarray(a, dtype=float) for a in (frequency, whole, flicker)]
        if chopped is not None:
            arrays.append(np.asarray(chopped, dtype=float))
    except (TypeError, ValueError):
        raise BlockError("a noise sweep is not a list of numbers") from None
    frequency, whole, flicker = arrays[:3]
    if frequency.ndim != 1 or frequency.size < 16 or any(a.shape != frequency.shape for a in arrays) \
            or not all(np.all(np.isfinite(a)) for a in arrays) or np.any(np.diff(frequency) <= 0):
        raise BlockError("the noise sweep must be equal vectors of finite numbers over rising frequencies")
    if frequency[0] > low or frequency[-1] < 100 * SAMPLE_RATE_HZ:
        raise BlockError("the noise sweep must run from the band's low edge to far beyond the clock")
    if np.any(whole < 0) or np.any(flicker < 0) or np.any(flicker > whole * (1 + 1e-9)):
        raise BlockError("a noise density is negative or the flicker exceeds the whole")
    if chopped is not None:
        chopped = arrays[3]
        if np.any(chopped < 0) or np.any(chopped > flicker * (1 + 1e-9)):
            raise BlockError("the chopped flicker is negative or exceeds the whole flicker")
    if not 0 < feedback <= 1:
        raise BlockError("the feedback factor must lie in (0, 1]")
    used = frequency >= low
    frequency, whole, flicker = frequency[used], whole[used], flicker[used]
    inband = frequency <= band
    band_v2 = float(np.trapezoid(whole[inband], frequency[inband])) * feedback ** 2
    flicker_v2 = float(np.trapezoid(flicker[inband], frequency[inband])) * feedback ** 2
    white_v2 = float(np.trapezoid(whole - flicker, frequency)) * feedback ** 2
    result = {"density": band_v2 / (band - low), "band": band_v2, "flicker": flicker_v2,
              "white": white_v2, "sampled": white_v2 + osr * flicker_v2}
    if chopped is None:
        return result

    chopped = chopped[used]
    inside_v2 = float(np.trapezoid(chopped[inband], frequency[inband])) * feedback ** 2
    folded_v2 = 0.0
    centre = chop_hz
    while centre + band <= frequency[-1]:
        folded_v2 += band_integral(frequency, chopped, centre - band, centre + band)
        centre += 2 * chop_hz
    folded_v2 *= feedback ** 2
    result.update({"chopped": inside_v2, "folded": folded_v2,
                   "sampled_chopped": white_v2 + osr * (flicker_v2 - inside_v2 + folded_v2)})
    return result


def band_integral(frequency, density, start, stop):
    """Integral of a density from start to stop, linear between its points."""
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    return float(np.trapezoid(np.interp(points, frequency, density), points))


#-------------------------------------------------------------------------------
# Chopper: offset parts, gate capacitance, leak
#-------------------------------------------------------------------------------
def chop_offsets(straight, crossed):
    """Chopped and unchopped parts of the OTA's input offset from its offsets in the
    straight and the crossed chopper state. The pair's and the sinks' offset changes
    sign with the state at the virtual ground and the rest does not:

        straight = unchopped + chopped,   crossed = unchopped - chopped"""
    try:
        values = [float(straight), float(crossed)]
    except (TypeError, ValueError):
        raise BlockError("an offset is not a number") from None
    if not all(math.isfinite(v) for v in values):
        raise BlockError("an offset is not a finite number")
    return {"chopped": (values[0] - values[1]) / 2, "unchopped": (values[0] + values[1]) / 2}


def gate_capacitance(frequency, current_p, current_n, at=CAP_FREQUENCY_HZ):
    """Differential capacitance on each of the OTA's inputs, from the currents drawn
    by the two input sources (ngspice's sign, into their positive node) of an AC run
    driving the inputs with +0.5 and -0.5 V about their common mode."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        admittance = -(np.asarray(current_p, dtype=complex) - np.asarray(current_n, dtype=complex))
    except (TypeError, ValueError):
        raise BlockError("the input admittance run is not a list of numbers") from None
    if frequency.ndim != 1 or frequency.size < 2 or admittance.shape != frequency.shape \
            or not np.all(np.isfinite(admittance)) or np.any(np.diff(frequency) <= 0):
        raise BlockError("the input admittance run must be equal vectors over rising frequencies")
    if not frequency[0] <= at <= frequency[-1]:
        raise BlockError(f"the input admittance run does not reach {at:g} Hz")
    # each side takes w C times its 0.5 V, so the two currents differ by w C times 1 V
    capacitance = np.interp(at, frequency, admittance.imag) / (2 * math.pi * at)
    if not capacitance > 0:
        raise BlockError("the OTA's input capacitance is not positive")
    return capacitance


def chop_leak(gain, gate_ratio):
    """The first integrator's finite-gain leak with the chopper running, relative to
    the static one. Each toggle hands XP the gate charge that XN held, so the
    virtual ground's charge equation of one cycle becomes

        v+ + (1 + b + c) e(v+) = v + (1 - c) e(v) + b x

    with b = Cs/Ci and c = Cg/Ci; without a toggle the right side has (1 + c). For
    e(v) = v/A the output keeps 1 - (b + 2c)/A of itself, against 1 - b/A."""
    if not gain > 0 or not gate_ratio >= 0:
        raise BlockError("the integrator's coefficient must be positive and its gate ratio not negative")
    return (gain + 2 * gate_ratio) / gain


#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------
def kit_osdi(header_text):
    """The kit's OSDI models, next to the model libraries that the header loads."""
    match = re.search(r"^\s*\.lib\s+(\S+)/models/cornerMOSlv\.lib", header_text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BlockError("the header loads no cornerMOSlv.lib")
    folder = os.path.join(match.group(1), "osdi")
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    paths = [os.path.join(folder, name) for name in names]
    missing = [p for p in paths if not os.path.exists(p)]
    if missing:
        raise BlockError(f"kit models missing: {', '.join(missing)}")
    return paths


def mismatch_header(header_text):
    """The header with the MOS library's mismatch section in place of its corner."""
    text, count = re.subn(r"(cornerMOSlv\.lib\s+)(mos_[a-z]+)(?!_mismatch)(\s*)$",
                          r"\1\2_mismatch\3", header_text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise BlockError("the header's MOS corner could not be set to its mismatch section")
    return text


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def run_deck(folder, name, values):
    """Write deck name from benches/model with values filled in, run it, return its log."""
    with open(os.path.join(DECKS, name)) as handle:
        deck = fill(handle.read(), values)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    # A gmin or source stepping that fails is followed by the next method; only
    # the end of the sequence counts, which ngspice reports as no convergence.
    failures = ("simulation(s) aborted", "timestep too small", "transient op",
                "no convergence", "iteration limit reached")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
                or any(failure in line.lower() for failure in failures)]
    if result.returncode != 0 or problems:
        raise BlockError(f"ngspice failed on {name} (exit {result.returncode}): "
                         + "; ".join(problems[:3]) + f" (see {log})")
    return text


def load(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise BlockError(f"{path} is missing: the deck did not write it")
    return raw.read_one(path)


def echoed(log, tag):
    """Numbers of the lines '<tag> k value...' that a deck echoed."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            rows.append([float(w) for w in words[1:]])
    return rows


def prepare(folder, header, netlist):
    """Fixture, run configuration and placeholder values shared by the decks."""
    os.makedirs(folder, exist_ok=True)
    with open(header) as handle:
        header_text = handle.read()
    with open(netlist) as handle:
        netlist_text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        handle.writelines(f"osdi {path}\n" for path in kit_osdi(header_text))
    with open(os.path.join(folder, "mismatch_header.spice"), "w") as handle:
        handle.write(mismatch_header(header_text))

    caps = capacitors(netlist_text)
    lines, nets = [], {"cs": ("G{s}", "A{s}"), "ci": ("X{s}", "F{s}")}
    for kind in ("cs", "ci"):
        for k, (side, w, l) in enumerate(caps[kind]):
            a, b = (n.format(s=side.upper()) for n in nets[kind])
            lines.append(f"X{kind.upper()}{k + 1:<3d} {a:<5s} {b:<5s} cap_cmim w={w:.6g} l={l:.6g}")
    nxt = []
    for k, (side, w, l) in enumerate(caps["cs"]):
        s = side.upper()
        nxt.append(f"XCS2{s}{k + 1:<2d} B{s}    S{s}    cap_cmim w={w:.6g} l={l:.6g}")
    with open(os.path.join(DECKS, "int_fixture.inc")) as handle:
        fixture = fill(handle.read(), {"INT_CAPS": "\n".join(lines), "NEXT_CAPS": "\n".join(nxt)})
    with open(os.path.join(folder, "int_fixture.inc"), "w") as handle:
        handle.write(fixture)

    sizes = unit_sizes(caps)
    probes = []
    for k, (w, l) in enumerate(sizes):
        probes.append(f"VCU{k + 1} cu{k + 1} 0 dc 0 ac 1")
        probes.append(f"XCU{k + 1} cu{k + 1} 0 cap_cmim w={w:.6g} l={l:.6g}")
    values = {
        "HEADER": os.path.abspath(header),
        "NETLIST": os.path.abspath(netlist),
        "CAP_PROBES": "\n".join(probes),
        "CAP_CURRENTS": " ".join(f"i(vcu{k + 1})" for k in range(len(sizes))),
        "VOD_HALF_MAX": f"{TRANSFER_HALF_MAX_V:g}",
        "VOD_HALF_STEP": f"{TRANSFER_HALF_STEP_V:g}",
    }
    return caps, sizes, values


def loop_figures(folder, values, caps, sizes):
    run_deck(folder, "ota_loop.sp", values)
    v_run = load(folder, "ota_loop_v.raw")
    i_run = load(folder, "ota_loop_i.raw")
    frequency = np.real(v_run["frequency"])
    v1 = (v_run["v(op)"] - v_run["v(on)"]) / 2
    i1 = (v_run["i(vdp)"] - v_run["i(vdn)"]) / 2
    v2 = (i_run["v(op)"] - i_run["v(on)"]) / 2
    i2 = (i_run["i(vdp)"] - i_run["i(vdn)"]) / 2
    loop = tian(v1, i1, v2, i2)
    ugf, margin = crossover(frequency, loop)
    # open-loop gain of the OTA at 100 Hz: differential output over the input (INP - INN)
    gain = (v_run["v(op)"] - v_run["v(on)"]) / (v_run["v(xn)"] - v_run["v(xp)"])

    at = int(np.argmin(np.abs(frequency - CAP_FREQUENCY_HZ)))
    unit = {}
    for k, size in enumerate(sizes):
        current = v_run[f"i(vcu{k + 1})"][at]
        unit[size] = abs(current.imag) / (2 * math.pi * frequency[at])
    cs = sum(unit[(w, l)] for side, w, l in caps["cs"] if side == "p")
    ci = sum(unit[(w, l)] for side, w, l in caps["ci"] if side == "p")
    # feedback factor: loop gain over open-loop gain in the band, clear of the
    # operating-point inductors' corner below 100 Hz
    band = (frequency >= 1e3) & (frequency <= BAND_HZ)
    feedback = float(np.median(np.abs(loop[band]) / np.abs(gain[band])))
    return {"ota_gain_db": 20 * math.log10(abs(gain[0])), "ota_ugf_hz": ugf,
            "ota_pm_deg": margin, "ota_loop_gain_db": 20 * math.log10(abs(loop[0])),
            "ota_feedback": feedback, "cs_f": cs, "ci_f": ci}


def transfer_figures(folder, values):
    run_deck(folder, "ota_transfer.sp", values)
    vod, vid = [], []
    for name in ("ota_transfer_up.raw", "ota_transfer_down.raw"):
        plot = load(folder, name)
        vod.append(plot["v(op)"] - plot["v(on)"])
        vid.append(plot["v(xn)"] - plot["v(xp)"])
    vod = np.concatenate((vod[1][::-1], vod[0][1:]))
    vid = np.concatenate((vid[1][::-1], vid[0][1:]))
    table, swing = transfer_table(vod, vid)
    near = np.abs(table[:, 0]) <= 0.1
    centre = np.polyfit(table[near, 0], table[near, 1], 1)[0] if np.count_nonzero(near) >= 3 else np.nan
    straight = float(np.interp(0.0, table[:, 0], table[:, 1]))

    vod, vid = [], []
    for name in ("ota_crossed_up.raw", "ota_crossed_down.raw"):
        plot = load(folder, name)
        vod.append(plot["v(op)"] - plot["v(on)"])
        vid.append(plot["v(xn)"] - plot["v(xp)"])
    crossed = crossed_offset(np.concatenate((vod[1][::-1], vod[0][1:])),
                             np.concatenate((vid[1][::-1], vid[0][1:])))
    parts = chop_offsets(straight, crossed)
    return {"ota_transfer": table.tolist(), "ota_swing_v": swing,
            "ota_offset_v": straight, "ota_offset_crossed_v": crossed,
            "ota_offset_chopped_v": parts["chopped"], "ota_offset_unchopped_v": parts["unchopped"],
            "ota_dc_gain_db": 20 * math.log10(1 / centre)}


def crossed_offset(vod, vid, limit=NULL_LIMIT_V):
    """Input at zero output from the crossed state's short sweeps about the common mode."""
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    if vod.ndim != 1 or vid.shape != vod.shape:
        raise BlockError("the crossed state's sweep must be two equal vectors")
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    if vod.size < 3 or not np.all(np.isfinite(vid)) \
            or np.any(np.diff(vod) <= 0) or not vod[0] < 0 < vod[-1]:
        raise BlockError("the crossed state's sweep does not span the common mode")
    if np.any(np.abs(vid) >= 0.9 * limit):
        raise BlockError("the crossed state's nulling loop reached its limit")
    return float(np.interp(0.0, vod, vid))


def step_figures_run(folder, values):
    run_deck(folder, "int_step.sp", values)
    plot = load(folder, "int_step.raw")
    result = step_figures(plot["time"], plot["v(op)"] - plot["v(on)"])
    return {"int_slew_v_per_s": result["slew"], "int_tau_s": result["tau"],
            "int_settle_ns": result["settle"] * 1e9}


def noise_run(folder, values, feedback):
    run_deck(folder, "ota_noise.sp", values)
    plot = load(folder, "ota_noise.raw")
    frequency = np.real(plot["frequency"])
    columns = [np.real(plot.data[:, k]) for k in range(len(plot.names))]
    check_resistor_noise(plot.names, columns)
    whole, flicker, chopped = ota_contributions(plot.names, columns)
    result = noise_figures(frequency, whole, flicker, feedback, chopped)
    return {"ota_noise_v2_per_hz": result["density"], "ota_noise_band_v2": result["band"],
            "ota_noise_white_v2": result["white"], "ota_noise_v2": result["sampled"],
            "ota_flicker_band_v2": result["flicker"], "ota_flicker_chopped_v2": result["chopped"],
            "ota_flicker_folded_v2": result["folded"], "ota_noise_chopped_v2": result["sampled_chopped"]}


def input_figures(folder, values, cs, ci):
    run_deck(folder, "ota_input.sp", values)
    plot = load(folder, "ota_input.raw")
    gate = gate_capacitance(np.real(plot["frequency"]), plot["i(vgp)"], plot["i(vgn)"])
    return {"ota_gate_f": gate, "chop_leak_ratio": chop_leak(cs / ci, gate / ci)}


def check_resistor_noise(names, columns):
    """The OTA's poly resistors must make noise, or the kit's model has lost it."""
    found = [column for name, column in zip(names, columns)
             if re.fullmatch(r"onoise_n\.xi\.xc\.xr\w+\.nr1", name.lower())]
    if not found or any(np.max(column) <= 0 for column in found):
        raise BlockError("the OTA's rppd resistors show no noise")


def comparator_figures(folder, values):
    log = run_deck(folder, "cmp_offset.sp", values)
    windows = sorted(echoed(log, "window"), key=lambda row: row[1])
    half = float(values["VDD"]) / 2
    if len(windows) != 2 or windows[1][2] - windows[0][2] < half:
        raise BlockError(f"the comparator does not decide both ways over its window: {windows}")
    threshold = echoed(log, "threshold")
    if len(threshold) != 1:
        raise BlockError("the offset deck echoed no threshold")
    plot = load(folder, "cmp_decision.raw")
    time, clock, y = plot["time"], plot["v(ck1)"], plot["v(y1)"]
    delays = []
    for rise in wave.crossings(time, clock, half, "rise"):
        if rise < 20e-9:
            continue
        edges = np.concatenate((wave.crossings(time, y, half, "rise"),
                                wave.crossings(time, y, half, "fall")))
        after = edges[(edges > rise) & (edges < rise + 10e-9)]
        if after.size == 0:
            raise BlockError(f"Y did not flip within 10 ns of the clock edge at {rise * 1e9:.1f} ns")
        delays.append(float(after.min() - rise))
    if len(delays) != 2:
        raise BlockError("the decision run did not give two flips")

    mismatch = dict(values, HEADER=os.path.join(folder, "mismatch_header.spice"))
    log = run_deck(folder, "cmp_mismatch.sp", mismatch)
    thresholds = [row[1] for row in echoed(log, "threshold")]
    windows = echoed(log, "window")
    if len(thresholds) != CMP_SAMPLES or len(windows) != 2 * CMP_SAMPLES:
        raise BlockError(f"the mismatch deck gave {len(thresholds)} of {CMP_SAMPLES} thresholds")
    for sample in range(1, CMP_SAMPLES + 1):
        ends = sorted((row[1], row[2]) for row in windows if int(row[0]) == sample)
        if len(ends) != 2 or ends[1][1] - ends[0][1] < half:
            raise BlockError(f"mismatch sample {sample} does not decide both ways over its window")
    limit = CMP_WINDOW_V * 0.99
    if any(abs(t) >= limit for t in thresholds):
        raise BlockError("a mismatch sample's threshold lies at the edge of the search window")
    # the decision flips at the threshold; the model adds its offset to the input
    return {"cmp_offset_v": -threshold[0][1],
            "cmp_offset_sigma_v": float(np.std(thresholds, ddof=1)),
            "cmp_decision_s": max(delays)}


def measure_blocks(folder, header, netlist, vdd, temp):
    caps, sizes, values = prepare(folder, header, netlist)
    values["VDD"] = f"{vdd:g}"
    figures = {}
    figures.update(loop_figures(folder, values, caps, sizes))
    figures.update(transfer_figures(folder, values))
    figures.update(step_figures_run(folder, values))
    figures.update(noise_run(folder, values, figures["ota_feedback"]))
    figures.update(input_figures(folder, values, figures["cs_f"], figures["ci_f"]))
    figures.update(comparator_figures(folder, values))
    figures["ktc_v2"] = ktc_noise(figures["cs_f"], temp)
    return figures


REQUIRED = ["ota_gain_db", "ota_ugf_hz", "ota_pm_deg", "ota_transfer", "ota_swing_v",
            "int_slew_v_per_s", "int_tau_s", "int_settle_ns", "cmp_offset_v",
            "cmp_offset_sigma_v", "cmp_decision_s", "cs_f", "ci_f", "ktc_v2",
            "ota_noise_v2_per_hz", "ota_noise_v2", "ota_noise_chopped_v2", "ota_offset_v",
            "ota_offset_chopped_v", "ota_offset_unchopped_v", "ota_gate_f"]


def check(figures):
    """Every required figure present and finite."""
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise BlockError(f"figures missing: {', '.join(missing)}")
    for name, value in figures.items():
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise BlockError(f"figure {name} is not a finite number")
    return figures


def measure(folder, header, netlist, vdd, temp):
    """Figures of the block runs at the corner that header and netlist describe."""
    return check(measure_blocks(folder, header, netlist, vdd, temp))


#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------
def bench_environment():
    """The run folder, header, netlist, supply and temperature that signoff gives a
    command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.exit("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: "
                 "run this as a signoff command bench")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), \
        float(os.environ["SIGNOFF_TEMP"])


def main():
    folder, header, netlist, vdd, temp = bench_environment()
    try:
        figures = measure(os.path.join(folder, "blocks"), header, netlist, vdd, temp)
    except (BlockError, wave.MeasureError, raw.RawError) as error:
        sys.exit(f"block runs failed: {error}")
    for name, value in figures.items():
        if np.isscalar(value):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
