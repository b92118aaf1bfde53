#-------------------------------------------------------------------------------
# model.py  model bench: block runs, real-number model, SNDR
#-------------------------------------------------------------------------------
"""The model bench, run by signoff once for each corner.

The block runs (pumod.blocks) simulate the OTA, the comparator and the capacitors
at the corner; their figures become the parameters of the real-number model
(model/pumod_model.sv), which Icarus runs on the convert bench's DC input and on
a tone swept in amplitude. The bit streams are decimated by sinc3 and the peak
SNDR in the 10 kHz band is the figure of the resolution row.
"""

import os
import shutil
import subprocess

import numpy as np

from . import blocks, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/pumod_model.sv", "model/pumod_model_tb.sv", "rtl/pumod_ctrl.sv"]

#-------------------------------------------------------------------------------
# Stimuli
#-------------------------------------------------------------------------------
PERIOD_S     = 390.625e-9
FULL_SCALE_V = 0.5                 # VREFP - VREFN, differential peak
VREF_V       = 0.85 - 0.35
DECIMATION   = 32
RECORD       = 4096                # decimated samples, 80 kS/s
TONE_BIN     = 101                 # 1972.66 Hz, odd, so its harmonics fall in other bins
SPARE        = 16                  # decimated samples of loop and filter start-up
AMPLITUDES   = [-40.0, -20.0, -10.0, -6.0, -4.0, -3.0, -2.0, -1.0]   # dBFS
CONVERT_FS   = 0.25                # the convert bench's DC input, parts of full scale
CONVERT_BITS = 160
SEED         = 1

# The integrate phase is the low half of CLK less the clock generator's dead
# time; 8 ns is the clk_dead row's bound, so the model never gets more time
# than the circuit is allowed to give.
DEAD_TIME_S  = 8e-9

# The comparator's offset is taken at three standard deviations of its
# mismatch runs, on top of the systematic offset of this run, to show that the
# loop shapes an untrimmed offset.
OFFSET_SIGMAS = 3.0


def tone_frequency():
    return TONE_BIN * (1.0 / PERIOD_S / DECIMATION) / RECORD


#-------------------------------------------------------------------------------
# Parameters
#-------------------------------------------------------------------------------
def parameters(figures):
    """The model's parameter lines from the block runs' figures."""
    transfer = np.asarray(figures["ota_transfer"], dtype=float)
    if transfer.ndim != 2 or transfer.shape[1] != 2 or transfer.shape[0] < 2:
        raise ValueError("the OTA's DC transfer must be a table of [vod, vid] pairs")
    transfer = transfer[np.argsort(transfer[:, 0])]
    if np.any(np.diff(transfer[:, 0]) <= 0):
        raise ValueError("the OTA's DC transfer has repeated outputs")
    # the table was measured straight: its offset goes to the integrators apart
    centred = transfer.copy()
    centred[:, 1] -= np.interp(0.0, transfer[:, 0], transfer[:, 1])

    offset = figures["cmp_offset_v"]
    offset += np.sign(offset or 1.0) * OFFSET_SIGMAS * figures["cmp_offset_sigma_v"]
    values = {
        "gain":              figures["cs_f"] / figures["ci_f"],
        "tau_s":             figures["int_tau_s"],
        "slew_v_s":          figures["int_slew_v_per_s"],
        "swing_v":           figures["ota_swing_v"],
        "t_int_s":           PERIOD_S / 2 - DEAD_TIME_S,
        "gate_ratio":        figures["ota_gate_f"] / figures["ci_f"],
        "vref_v":            VREF_V,
        "noise1_v2":         figures["ktc_v2"] + figures["ota_noise_chopped_v2"],
        "noise2_v2":         figures["ktc_v2"] + figures["ota_noise_v2"],
        "offset1_v":         figures["ota_offset_unchopped_v"],
        "offset1_chopped_v": figures["ota_offset_chopped_v"],
        "offset2_v":         figures["ota_offset_v"],
        "cmp_offset_v":      offset,
        "cmp_decision_s":    figures["cmp_decision_s"],
        "seed":              SEED,
    }
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"model parameter {name} is not a finite number")
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    lines.append(f"transfer {centred.shape[0]}")
    lines += [f"{out:.9g} {need:.9g}" for out, need in centred]
    return "\n".join(lines) + "\n"


#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------
def compile_model(folder):
    binary = os.path.join(folder, "pumod_model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] +
                   [os.path.join(ROOT, source) for source in SOURCES], check=True)
    return binary


def run_model(binary, params, out, bits, dc=0.0, amplitude=0.0, frequency=0.0):
    """One model run; returns the largest outputs of both integrators."""
    result = subprocess.run(
        ["vvp", "-n", binary, f"+params={params}", f"+out={out}", f"+bits={bits}",
         f"+dc={dc:.9g}", f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.9g}"],
        check=True, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("integrator peaks"):
            words = line.split()
            return float(words[2]), float(words[3])
    raise RuntimeError(f"the model run for {out} printed no integrator peaks:\n{result.stdout}")


def convert(binary, params, folder):
    """Ones density at the convert bench's input over the bits after DVALID."""
    out = os.path.join(folder, "convert.bits")
    run_model(binary, params, out, CONVERT_BITS, dc=CONVERT_FS * FULL_SCALE_V)
    return float(np.mean(spectrum.read_bits(out).bits))


def sweep(binary, params, folder):
    """SNDR at each amplitude of the sweep, with the integrators' largest outputs."""
    bits = DECIMATION * (RECORD + SPARE) + len(spectrum.sinc3_kernel(DECIMATION))
    rows = []
    for level in AMPLITUDES:
        out = os.path.join(folder, f"tone_{-level:g}dbfs.bits")
        peaks = run_model(binary, params, out, bits,
                          amplitude=FULL_SCALE_V * 10 ** (level / 20),
                          frequency=tone_frequency())
        stream = spectrum.read_bits(out)
        samples = spectrum.sinc3(stream.bits, DECIMATION)[-RECORD:]
        tone = spectrum.sndr(samples, stream.fs_hz / DECIMATION)
        rows.append((level, tone.sndr_db, peaks[0], peaks[1]))
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("amplitude_dbfs,sndr_db,int1_peak_v,int2_peak_v\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return rows


#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd, temp = blocks.bench_environment()

    figures = blocks.measure(os.path.join(folder, "blocks"), header, netlist, vdd, temp)
    params = os.path.join(folder, "model.params")
    with open(params, "w") as handle:
        handle.write(parameters(figures))

    binary = compile_model(folder)
    density = convert(binary, params, folder)
    rows = sweep(binary, params, folder)
    level, best = spectrum.peak([row[0] for row in rows], [row[1] for row in rows])
    at_peak = rows[[row[0] for row in rows].index(level)]
    shutil.copyfile(os.path.join(folder, f"tone_{-level:g}dbfs.bits"),
                    os.path.join(folder, "peak.bits"))

    report = {name: value for name, value in figures.items() if np.isscalar(value)}
    report.update({
        "ones_density":        density,
        "sndr_peak_db":        best,
        "peak_amplitude_dbfs": level,
        "int1_peak_v":         at_peak[2],
        "int2_peak_v":         at_peak[3],
    })
    for row in rows:
        report[f"sndr_{-row[0]:g}dbfs_db"] = row[1]
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
