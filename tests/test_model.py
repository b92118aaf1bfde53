#-------------------------------------------------------------------------------
# test_model.py  tests of the model's chopper: charge equations and parameters
#-------------------------------------------------------------------------------
import os
import subprocess

import numpy as np
import pytest

from pumod import blocks, model
from pumod.blocks import BlockError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAIN = 0.5


#-------------------------------------------------------------------------------
# The integrator's charge equations, node by node
#-------------------------------------------------------------------------------
def circuit(inputs, states, amplifier, gate, offset=0.0, chopped=0.0, parasitic=0.0):
    """Differential output at the end of each P2 of the chopped integrator, from the
    charge on each virtual-ground node, capacitances in units of Ci and Cs = 1/2.
    Each node holds Ci to its output, a parasitic, Cs's bottom plate in P2 and the
    pair gate that the chopper connects to it; a gate keeps its charge while the
    chopper hands it over. The OTA sets XP - XN = -(v/A + offset + m chopped) in
    state m and its CMFB holds OUTP = -OUTN. Reset leaves the OTA settled at 0 V
    out, straight, as the model assumes."""
    side = 1.0 + parasitic + gate

    def settle(charge_p, charge_n, state, plate):
        # unknowns XP, XN, OUTP, OUTN
        total = side + plate
        matrix = np.array([[total, 0.0, -1.0, 0.0],
                           [0.0, total, 0.0, -1.0],
                           [1.0, -1.0, 1.0 / amplifier, -1.0 / amplifier],
                           [0.0, 0.0, 1.0, 1.0]])
        target = [charge_p, charge_n, -(offset + state * chopped), 0.0]
        return np.linalg.solve(matrix, target)

    # reset: settled at zero output in the straight state
    xp, xn, outp, outn = settle(0.0, 0.0, +1, 0.0)
    xp_v, xn_v = -(offset + chopped) / 2, (offset + chopped) / 2
    charge_p, charge_n = side * xp_v, side * xn_v
    gates = [gate * xp_v, gate * xn_v]            # gate 1 on XP when straight
    state = +1
    out = []
    for x, new in zip(inputs, states):
        # P1 samples x; then the chopper may hand each node the other's gate
        if new != state:
            on_p, on_n = (0, 1) if state > 0 else (1, 0)
            charge_p += gates[on_n] - gates[on_p]
            charge_n += gates[on_p] - gates[on_n]
            state = new
        # P2: Cs's bottom plate joins with the charge of its sample
        charge_p -= GAIN * x / 2
        charge_n += GAIN * x / 2
        xp, xn, outp, outn = settle(charge_p, charge_n, state, GAIN)
        out.append(outp - outn)
        on_p, on_n = (0, 1) if state > 0 else (1, 0)
        gates[on_p], gates[on_n] = gate * xp, gate * xn
        # P1: Cs's bottom plate leaves with its charge, the top plate at 0
        charge_p -= GAIN * xp
        charge_n -= GAIN * xn
    return np.array(out)


def alternating(cycles):
    return np.array([-1 if n % 2 == 0 else +1 for n in range(cycles)])


@pytest.mark.parametrize("gate", [0.05, 0.1])
def test_toggle_adds_twice_the_gate_ratio_to_the_leak(gate):
    amplifier, cycles = 200.0, 60
    inputs = np.zeros(cycles)
    inputs[0] = 1.0
    chopped = circuit(inputs, alternating(cycles), amplifier, gate)
    held = circuit(inputs, np.ones(cycles), amplifier, gate)
    keep_chopped = (chopped[-1] / chopped[1]) ** (1 / (cycles - 2))
    keep_held = (held[-1] / held[1]) ** (1 / (cycles - 2))
    assert 1 - keep_held == pytest.approx(GAIN / amplifier, rel=0.02)
    assert 1 - keep_chopped == pytest.approx((GAIN + 2 * gate) / amplifier, rel=0.02)
    assert (1 - keep_chopped) / (1 - keep_held) == \
        pytest.approx(blocks.chop_leak(GAIN, gate), rel=0.02)


def test_toggle_weights_the_unchopped_offset():
    # no leak: the unchopped offset drifts the output by (b + 2c) of itself a cycle
    # and the chopped one only alternates
    amplifier, gate, cycles = 1e9, 0.05, 40
    inputs = np.zeros(cycles)
    drift = circuit(inputs, alternating(cycles), amplifier, gate, offset=1e-3)
    assert np.diff(drift) == pytest.approx(np.full(cycles - 1, -(GAIN + 2 * gate) * 1e-3), rel=1e-6)
    ripple = circuit(inputs, alternating(cycles), amplifier, gate, chopped=1e-3)
    assert ripple[2::2] == pytest.approx(np.full(ripple[2::2].size, ripple[0]), abs=1e-9)
    assert abs(ripple[1] - ripple[0]) == pytest.approx((2 + GAIN) * 1e-3, rel=1e-6)


def test_chop_leak():
    assert blocks.chop_leak(0.5, 0.05) == pytest.approx(1.2)
    assert blocks.chop_leak(0.5, 0.0) == pytest.approx(1.0)
    with pytest.raises(BlockError):
        blocks.chop_leak(0.0, 0.05)
    with pytest.raises(BlockError):
        blocks.chop_leak(0.5, -0.05)


#-------------------------------------------------------------------------------
# The SystemVerilog integrator against the charge equations
#-------------------------------------------------------------------------------
def run_integrator(tmp_path, amplifier, gate, offset, chopped, toggle, cycles):
    binary = tmp_path / "integrator.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    os.path.join(ROOT, "model", "pumod_model.sv"),
                    os.path.join(ROOT, "tests", "cases", "integrator_tb.sv"),
                    os.path.join(ROOT, "rtl", "pumod_ctrl.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+gain={amplifier}", f"+ratio={gate}",
                             f"+offset={offset}", f"+chopped={chopped}", "+first=0.4",
                             f"+cycles={cycles}", f"+toggle={toggle}"],
                            check=True, capture_output=True, text=True)
    out = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("v ")]
    assert len(out) == cycles
    return np.array(out)


@pytest.mark.parametrize("toggle, offset, chopped", [(1, 2e-3, 5e-3), (1, 5e-3, 2e-3),
                                                     (0, 2e-3, 5e-3)])
def test_model_integrator_follows_the_charge_equations(tmp_path, toggle, offset, chopped):
    amplifier, gate, cycles = 300.0, 0.08, 24
    out = run_integrator(tmp_path, amplifier, gate, offset, chopped, toggle, cycles)
    inputs = np.zeros(cycles)
    inputs[0] = 0.4
    states = alternating(cycles) if toggle else np.ones(cycles)
    expected = circuit(inputs, states, amplifier, gate, offset=offset, chopped=chopped)
    assert out == pytest.approx(expected, abs=1e-9)


#-------------------------------------------------------------------------------
# Parameters
#-------------------------------------------------------------------------------
def figures(**changes):
    values = {
        "ota_transfer": [[-0.5, -1e-3 + 2e-3], [0.0, 2e-3], [0.5, 1e-3 + 2e-3]],
        "cmp_offset_v": 1e-3, "cmp_offset_sigma_v": 1e-3, "cmp_decision_s": 1e-9,
        "cs_f": 1e-12, "ci_f": 2e-12, "int_tau_s": 4e-9, "int_slew_v_per_s": 3e7,
        "ota_swing_v": 0.5, "ota_gate_f": 0.1e-12, "ktc_v2": 2e-8,
        "ota_noise_v2": 1.3e-7, "ota_noise_chopped_v2": 0.5e-7,
        "ota_offset_v": 2e-3, "ota_offset_chopped_v": 1.5e-3, "ota_offset_unchopped_v": 0.5e-3,
    }
    values.update(changes)
    return values


def read(text):
    lines = text.splitlines()
    values = {}
    for k, line in enumerate(lines):
        name, value = line.split()
        if name == "transfer":
            table = np.array([[float(w) for w in row.split()] for row in lines[k + 1:]])
            return values, table
        values[name] = float(value)
    raise AssertionError("no transfer table")


@pytest.mark.parametrize("chopped, unchopped", [(1.5e-3, 0.5e-3), (0.5e-3, 1.5e-3)])
def test_parameters_split_offset_and_noise(chopped, unchopped):
    values, table = read(model.parameters(figures(ota_offset_chopped_v=chopped,
                                                  ota_offset_unchopped_v=unchopped)))
    assert values["noise1_v2"] == pytest.approx(2e-8 + 0.5e-7)
    assert values["noise2_v2"] == pytest.approx(2e-8 + 1.3e-7)
    assert values["offset1_v"] == pytest.approx(unchopped)
    assert values["offset1_chopped_v"] == pytest.approx(chopped)
    assert values["offset2_v"] == pytest.approx(2e-3)
    assert values["gate_ratio"] == pytest.approx(0.05)
    # the table loses its offset, which the integrators take apart
    assert table[:, 1] == pytest.approx([-1e-3, 0.0, 1e-3])


def test_parameters_missing_or_garbled_fail():
    broken = figures()
    del broken["ota_offset_chopped_v"]
    with pytest.raises(KeyError):
        model.parameters(broken)
    with pytest.raises(ValueError):
        model.parameters(figures(ota_gate_f=float("nan")))
    with pytest.raises(ValueError):
        model.parameters(figures(ota_noise_chopped_v2=float("inf")))


#-------------------------------------------------------------------------------
# Chop state of the modulator
#-------------------------------------------------------------------------------
def test_chop_state_straight_through_reset_then_toggles(tmp_path):
    binary = tmp_path / "chop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    os.path.join(ROOT, "model", "pumod_model.sv"),
                    os.path.join(ROOT, "tests", "cases", "chop_tb.sv"),
                    os.path.join(ROOT, "rtl", "pumod_ctrl.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("p2 ")]
    assert len(rows) == 12
    # RST falls on the 3rd CLK rising edge: three P2 phases in reset, all straight
    assert rows[:3] == [["1", "0"]] * 3
    # then one toggle a period, crossed first
    assert [state for _, state in rows[3:]] == ["1", "0"] * 4 + ["1"]
    assert all(reset == "0" for reset, _ in rows[3:])
