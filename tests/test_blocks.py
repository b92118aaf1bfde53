#-------------------------------------------------------------------------------
# test_blocks.py  tests of the block runs' measurements
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from pumod import blocks
from pumod.blocks import BlockError

INTEGRATOR = """
* two-unit Cs, one-unit Ci, a continuation line and a stray capacitor
.subckt pumod_int VDDA VSS OUTP OUTN
XCSP1 GP AP cap_cmim w=12.85u l=12.85u
XCSP2 GP AP cap_cmim
+ w=12.85u l=12.85u
XCSN1 GN AN cap_cmim w=12.85u l=12.85u
XCSN2 AN GN cap_cmim l=12.85u w=12.85u
XCIP1 XP OUTP cap_cmim w=20u l=10u $ feedback
XCIN1 xn outn cap_cmim w=20u l=10u
XDUM  VSS VSS cap_cmim w=12.85u l=12.85u
XCC   xota_cmc OUTP cap_cmim w=5.16u l=5.16u
.ends pumod_int
.subckt other A B
XC1 GP AP cap_cmim w=1u l=1u
.ends other
"""


#-------------------------------------------------------------------------------
# Netlist and numbers
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("12.85u", 12.85e-6), ("1meg", 1e6), ("2e-15", 2e-15), ("3.3K", 3.3e3),
    ("0.5", 0.5), ("40f", 40e-15), ("1.5pF", 1.5e-12), ("-2m", -2e-3)])
def test_spice_number(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u12", "1.2.3u", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(BlockError):
        blocks.spice_number(text)


def test_capacitors_by_net():
    found = blocks.capacitors(INTEGRATOR)
    assert sorted(side for side, _, _ in found["cs"]) == ["n", "n", "p", "p"]
    assert all((w, l) == (pytest.approx(12.85e-6), pytest.approx(12.85e-6))
               for _, w, l in found["cs"])
    assert found["ci"] == [("p", pytest.approx(20e-6), pytest.approx(10e-6)),
                           ("n", pytest.approx(20e-6), pytest.approx(10e-6))]
    assert blocks.unit_sizes(found) == [(pytest.approx(12.85e-6), pytest.approx(12.85e-6)),
                                        (pytest.approx(20e-6), pytest.approx(10e-6))]


def test_capacitors_unequal_sides_fail():
    text = INTEGRATOR.replace("XCIN1 xn outn cap_cmim w=20u l=10u\n", "")
    with pytest.raises(BlockError, match="ci"):
        blocks.capacitors(text)


def test_capacitors_missing_subckt_fails():
    with pytest.raises(BlockError):
        blocks.capacitors(INTEGRATOR.replace(".ends pumod_int", ""))
    with pytest.raises(BlockError):
        blocks.capacitors(".subckt pumod_int A B\n.ends pumod_int\n")


def test_ktc_noise():
    # 4 kT / C at 27 C and 1 pF: 16.58e-9 V^2, 129 uV rms
    assert blocks.ktc_noise(1e-12, 27.0) == pytest.approx(1.6576e-8, rel=1e-4)
    # inversely with C, with absolute temperature
    assert blocks.ktc_noise(2e-12, 27.0) == pytest.approx(0.5 * blocks.ktc_noise(1e-12, 27.0))
    assert blocks.ktc_noise(1e-12, 125.0) / blocks.ktc_noise(1e-12, -40.0) == \
        pytest.approx(398.15 / 233.15)
    with pytest.raises(BlockError):
        blocks.ktc_noise(0.0, 27.0)


def test_mismatch_header():
    header = (".lib /kit/models/cornerMOSlv.lib mos_ss\n"
              ".lib /kit/models/cornerMOShv.lib mos_ss\n.temp -40\n")
    text = blocks.mismatch_header(header)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss\n" in text
    with pytest.raises(BlockError):
        blocks.mismatch_header(".temp 27\n")


def test_fill_leaves_no_placeholder():
    assert blocks.fill("a @X@ b", {"X": "1"}) == "a 1 b"
    with pytest.raises(BlockError, match="@Y@"):
        blocks.fill("a @X@ @Y@", {"X": "1"})


def test_kit_osdi_missing_fails(tmp_path):
    header = f".lib {tmp_path}/models/cornerMOSlv.lib mos_tt\n"
    with pytest.raises(BlockError, match="missing"):
        blocks.kit_osdi(header)
    with pytest.raises(BlockError):
        blocks.kit_osdi(".temp 27\n")


def test_echoed():
    log = "noise\nwindow 1 -0.04 3.2E-06\nthreshold 1 3.90625E-05\nthreshold 2 -1e-3\n"
    assert blocks.echoed(log, "threshold") == [[1.0, 3.90625e-5], [2.0, -1e-3]]
    assert blocks.echoed(log, "window") == [[1.0, -0.04, 3.2e-6]]


#-------------------------------------------------------------------------------
# Loop gain
#-------------------------------------------------------------------------------
def probe(gm, g_driver, y_load):
    """Tian probe readings on a driver (transconductance gm from the load side's
    voltage, output conductance g_driver) into a load admittance y_load."""
    s = g_driver + gm + y_load
    v1 = (gm + y_load) / s
    i1 = y_load * (v1 - 1)
    v2 = 1 / s
    i2 = y_load * v2
    return v1, i1, v2, i2


def test_tian_recovers_loop_gain():
    frequency = np.logspace(2, 9, 141)
    y_load = 1e-6 + 2j * np.pi * frequency * 1e-12
    gm = 1e-3 / (1 + 1j * frequency / 1e9)
    loop = blocks.tian(*probe(gm, 1e-6, y_load))
    assert loop == pytest.approx(gm / (1e-6 + y_load), rel=1e-9)


def test_crossover_two_pole_loop():
    # 60 dB, poles at 10 kHz and 100 MHz: crossing near 10 MHz, margin 84.3 degrees
    frequency = np.logspace(2, 9, 701)
    loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e8))
    ugf, margin = blocks.crossover(frequency, loop)
    exact = np.abs(loop)
    assert ugf == pytest.approx(frequency[np.argmin(np.abs(exact - 1))], rel=0.02)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(ugf / 1e4) + np.arctan(ugf / 1e8)),
                                   abs=0.2)
    assert 80 < margin < 90


def test_crossover_without_crossing_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(BlockError):
        blocks.crossover(frequency, 1000 / (1 + 1j * frequency / 1e8))


#-------------------------------------------------------------------------------
# Transfer
#-------------------------------------------------------------------------------
def sweep(gain=2000.0, knee=0.6, offset=1e-4):
    """A transfer whose incremental gain falls as 1 / cosh^2 beyond a knee."""
    vod = np.arange(-1.0, 1.0001, 0.02)
    # vid = offset + vod / gain * (1 + sinh((|vod| / knee)^6))
    vid = offset + vod / gain * (1 + np.sinh((np.abs(vod) / knee) ** 6))
    return vod, vid


def test_transfer_table_swing_and_order():
    vod, vid = sweep()
    table, swing = blocks.transfer_table(vod, vid)
    # the gain is 10 where d(vid)/d(vod) = 0.1
    fine = np.linspace(0, 1, 100001)
    slope = np.gradient(sweep_function(fine), fine)
    expected = fine[np.argmax(slope > 0.1)]
    assert swing == pytest.approx(expected, abs=0.03)
    assert table[0, 0] == pytest.approx(-swing)
    assert table[-1, 0] == pytest.approx(swing)
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table.shape[0] >= 40
    assert np.interp(0.0, table[:, 0], table[:, 1]) == pytest.approx(1e-4, abs=1e-9)
    # the same sweep given in the other order
    again, swing2 = blocks.transfer_table(vod[::-1], vid[::-1])
    assert swing2 == swing
    assert np.array_equal(again, table)


def sweep_function(vod, gain=2000.0, knee=0.6, offset=1e-4):
    return offset + vod / gain * (1 + np.sinh((np.abs(vod) / knee) ** 6))


def test_transfer_table_nearer_side_sets_swing():
    vod, vid = sweep()
    # the negative side held at the nulling limit beyond -0.5 V
    vid = np.where(vod < -0.5, -blocks.NULL_LIMIT_V, vid)
    table, swing = blocks.transfer_table(vod, vid)
    assert swing == pytest.approx(0.5, abs=0.021)
    assert table[0, 0] == pytest.approx(-swing)


def test_transfer_table_garbled_fails():
    vod, vid = sweep()
    with pytest.raises(BlockError):
        blocks.transfer_table(vod[vod > 0], vid[vod > 0])
    with pytest.raises(BlockError):
        blocks.transfer_table(np.concatenate((vod, vod[:1])), np.concatenate((vid, vid[:1])))
    with pytest.raises(BlockError):
        blocks.transfer_table(vod, vod / 5.0)


#-------------------------------------------------------------------------------
# Steps
#-------------------------------------------------------------------------------
def step_wave(slew=40e6, tau=3e-9, big=0.5, small=0.05):
    """Output of the step deck: slewing then exponential settling at each edge."""
    time = np.linspace(0, blocks.STEP_END_S, 11201)
    out = np.zeros_like(time)
    level = 0.0
    targets = [big, 0.0, small]
    for edge, target in zip(blocks.STEP_EDGES_S, targets):
        after = time >= edge
        t = time[after] - edge
        step = target - level
        if abs(step) > slew * tau:
            t_slew = abs(step) / slew - tau
            value = np.where(t < t_slew, level + np.sign(step) * slew * t,
                             target - np.sign(step) * slew * tau * np.exp(-(t - t_slew) / tau))
        else:
            value = target - step * np.exp(-t / tau)
        out[after] = value
        level = target
    return time, out


def test_step_figures_known_wave():
    time, out = step_wave()
    result = blocks.step_figures(time, out)
    assert result["slew"] == pytest.approx(40e6, rel=0.01)
    assert result["tau"] == pytest.approx(3e-9, rel=0.02)
    # slewing 0.5 - 0.12 V at 40 V/us, then 0.12 V down to 0.5 mV
    expected = (0.5 / 40e6 - 3e-9) + 3e-9 * np.log(0.12 / 0.5e-3)
    assert result["settle"] == pytest.approx(expected, rel=0.02)


def test_step_figures_slower_direction_counts():
    time, out = step_wave()
    slow = out.copy()
    second = time >= blocks.STEP_EDGES_S[1]
    # the falling step twice as slow: the figures keep the worse direction
    time2, out2 = step_wave(slew=20e6)
    slow[second] = out2[second]
    result = blocks.step_figures(time, slow)
    assert result["slew"] == pytest.approx(20e6, rel=0.02)
    reverse = out2.copy()
    reverse[second] = out[second]
    assert blocks.step_figures(time, reverse)["slew"] == pytest.approx(20e6, rel=0.02)


def test_step_figures_flat_fails():
    time = np.linspace(0, blocks.STEP_END_S, 11201)
    with pytest.raises(BlockError):
        blocks.step_figures(time, np.zeros_like(time))


#-------------------------------------------------------------------------------
# Noise
#-------------------------------------------------------------------------------
def test_noise_figures_white():
    frequency = np.logspace(0, 9.5, 2001)
    whole = np.full_like(frequency, 1e-16)
    result = blocks.noise_figures(frequency, whole, 0 * whole, feedback=0.6)
    band = 1e-16 * (blocks.BAND_HZ - blocks.NOISE_LOW_HZ) * 0.36
    assert result["band"] == pytest.approx(band, rel=1e-3)
    assert result["density"] == pytest.approx(0.36e-16, rel=1e-3)
    white = 1e-16 * (frequency[-1] - blocks.NOISE_LOW_HZ) * 0.36
    assert result["white"] == pytest.approx(white, rel=1e-3)
    # the virtual ground's sample at the end of P2 enters the input with weight 1
    assert result["sampled"] == pytest.approx(white, rel=1e-3)
    assert blocks.OSR == pytest.approx(128)


def test_noise_figures_flicker():
    frequency = np.logspace(0, 9.5, 4001)
    flicker = 1e-12 / frequency
    result = blocks.noise_figures(frequency, flicker, flicker, feedback=0.5)
    band = 0.25e-12 * np.log(blocks.BAND_HZ / blocks.NOISE_LOW_HZ)
    assert result["band"] == pytest.approx(band, rel=1e-3)
    assert result["white"] == pytest.approx(0.0, abs=1e-20)
    # slow noise reaches the input as itself, kept at its in-band level
    assert result["sampled"] == pytest.approx(blocks.OSR * band, rel=1e-3)


#-------------------------------------------------------------------------------
# Referral against the integrator's charge equations
#-------------------------------------------------------------------------------
CS, CI, CP = 1e-12, 2e-12, 0.24e-12
CYCLES = 1 << 20
SEGMENT = 4096


def integrate(x, vg1, vg2, cs=CS, ci=CI, cp=CP):
    """Output at the end of each P1 of a delaying SC integrator, phase by phase.
    The OTA holds its virtual ground at vg1 (end of P1) and vg2 (end of P2); the
    charge on that node (Ci, Cp and, in P2, Cs's bottom plate) is conserved."""
    out = np.empty(x.size)
    charge = ci * vg1[0] + cp * vg1[0]
    for n in range(x.size):
        # P1: Cs samples x with its bottom plate at the common mode
        out[n] = vg1[n] + (cp * vg1[n] - charge) / ci
        charge -= cs * x[n]
        # P2: Cs's bottom plate joins the node, its top plate goes to the reference
        held = vg2[n] + (cp * vg2[n] + cs * vg2[n] - charge) / ci
        charge = ci * (vg2[n] - held) + cp * vg2[n]
    return out


def inband_psd(x, out, gain=CS / CI, osr=128):
    """Input-referred PSD in the band, in V^2 per sample (white noise of variance s
    added to x reads s), from Hann-windowed segments."""
    error = np.diff(out) / gain - x[:-1]
    count = error.size // SEGMENT
    segments = error[:count * SEGMENT].reshape(count, SEGMENT)
    window = np.hanning(SEGMENT)
    power = np.abs(np.fft.rfft((segments - segments.mean(axis=1, keepdims=True)) * window,
                               axis=1)) ** 2 / np.sum(window ** 2)
    edge = SEGMENT // (2 * osr)
    return float(np.mean(power[:, 2:edge + 1]))


def white_density(variance, feedback):
    """Whole closed-loop output density whose white part at the virtual ground is variance."""
    frequency = np.logspace(0, 9.5, 2001)
    return frequency, np.full_like(frequency, variance / (frequency[-1] - blocks.NOISE_LOW_HZ)
                                   / feedback ** 2)


@pytest.mark.parametrize("p1, p2", [(4e-8, 1e-8), (1e-8, 4e-8), (2e-8, 2e-8)])
def test_referral_follows_the_p2_sample(p1, p2):
    rng = np.random.default_rng(23)
    x = np.zeros(CYCLES)
    vg1 = rng.normal(0, np.sqrt(p1), CYCLES)
    vg2 = rng.normal(0, np.sqrt(p2), CYCLES)
    measured = inband_psd(x, integrate(x, vg1, vg2))
    feedback = CI / (CI + CS + CP)
    frequency, whole = white_density(p2, feedback)
    sampled = blocks.noise_figures(frequency, whole, 0 * whole, feedback)["sampled"]
    assert sampled == pytest.approx(measured, rel=0.1)
    # the P1 sample is first-order shaped: it fills the band's outside, not the band
    assert inband_psd(x, integrate(x, vg1, 0 * vg2)) < 0.02 * p1


def test_integrate_passes_the_input():
    x = np.full(64, 0.1)
    out = integrate(x, 0 * x, 0 * x)
    assert np.diff(out) == pytest.approx(np.full(63, 0.05))


def test_noise_figures_garbled_fails():
    frequency = np.logspace(2, 9.5, 101)
    flat = np.full_like(frequency, 1e-16)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, flat, 0 * flat, 0.6)
    frequency = np.logspace(0, 6, 101)
    flat = np.full_like(frequency, 1e-16)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, flat, 0 * flat, 0.6)
    frequency = np.logspace(0, 9.5, 101)
    flat = np.full_like(frequency, 1e-16)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, flat, 2 * flat, 0.6)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, flat, 0 * flat, 1.5)
    holed = flat.copy()
    holed[40] = np.nan
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, holed, 0 * flat, 0.6)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, flat[:-1], 0 * flat, 0.6)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency[:8], flat[:8], 0 * flat[:8], 0.6)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency[::-1], flat, 0 * flat, 0.6)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, ["1e-16"] * 100 + ["x"], 0 * flat, 0.6)


def test_ota_contributions_leave_out_current_noise():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xi.xc.xm1.nsg13_lv_pmos",
             "onoise_n.xi.xc.xm1.nsg13_lv_pmos_flicker",
             "onoise_n.xi.xc.xm1.nsg13_lv_pmos_igs",
             "onoise_n.xi.xc.xm1.nsg13_lv_pmos_ibd",
             "onoise_n.xi.xc.xrcn.nr1",
             "onoise_n.xi.xc.xrcn.nr1_body",
             "onoise_n.xi.xm2p.nsg13_lv_nmos",
             "onoise_n.xi.xm2p.nsg13_lv_nmos_flicker",
             "onoise_n.xb.xm1.nsg13_lv_nmos"]
    values = [1.0, 9.0, 9.0, 10.0, 6.0, 3.0, 0.5, 2.0, 2.0, 100.0, 50.0, 1.0]
    columns = [np.array([v]) for v in values]
    whole, flicker, chopped = blocks.ota_contributions(names, columns, chopped=("xi.xc.xm1",))
    # 10 - 3 - 0.5 for the input device, 2 for the resistor, 1 for the bias; the
    # integrator's switch is kT/C, not the OTA
    assert whole[0] == pytest.approx(9.5)
    assert flicker[0] == pytest.approx(6.0)
    assert chopped[0] == pytest.approx(6.0)
    with pytest.raises(BlockError):
        blocks.ota_contributions(names[:3], columns[:3])


def chop_columns(inside, outside):
    """Noise columns with four chopped devices of flicker inside each and, beside
    them, devices of flicker outside each whose names come close: XM10 of the
    core, XM3 of the CMFB, XM1 of the bias. The PSP card lists its flicker twice,
    once as zeros, as the kit's does."""
    rows = [("frequency", 1.0)]
    for device in ("xi.xc.xm1", "xi.xc.xm2", "xi.xc.xm3", "xi.xc.xm4"):
        rows += [(f"onoise_n.{device}.nsg13_lv_pmos", inside + 1.0),
                 (f"onoise_n.{device}.nsg13_lv_pmos_flicker", 0.0),
                 (f"onoise_n.{device}.nsg13_lv_pmos_flicker", inside)]
    for device in ("xi.xc.xm10", "xi.xf.xm3", "xb.xm1"):
        rows += [(f"onoise_n.{device}.nsg13_lv_nmos", outside + 1.0),
                 (f"onoise_n.{device}.nsg13_lv_nmos_flicker", outside)]
    return [name for name, _ in rows], [np.array([value]) for _, value in rows]


@pytest.mark.parametrize("inside, outside", [(5.0, 2.0), (2.0, 5.0)])
def test_ota_contributions_split_the_chopped_flicker(inside, outside):
    whole, flicker, chopped = blocks.ota_contributions(*chop_columns(inside, outside))
    assert whole[0] == pytest.approx(4 * (inside + 1) + 3 * (outside + 1))
    assert flicker[0] == pytest.approx(4 * inside + 3 * outside)
    assert chopped[0] == pytest.approx(4 * inside)


def test_ota_contributions_missing_chopped_device_fails():
    names, columns = chop_columns(5.0, 2.0)
    keep = [k for k, name in enumerate(names) if not name.startswith("onoise_n.xi.xc.xm4.")]
    with pytest.raises(BlockError, match="xi.xc.xm4"):
        blocks.ota_contributions([names[k] for k in keep], [columns[k] for k in keep])
    renamed = [name.replace("xi.xc.xm2.", "xi.xc.xm2a.") for name in names]
    with pytest.raises(BlockError, match="xi.xc.xm2"):
        blocks.ota_contributions(renamed, columns)


#-------------------------------------------------------------------------------
# Chopped noise
#-------------------------------------------------------------------------------
def flicker_case(share):
    """1/f flicker of which share is in chopped devices, and a white floor."""
    frequency = np.logspace(0, 9.5, 20001)
    flicker = 1e-12 / frequency
    whole = flicker + 1e-18
    return frequency, whole, flicker, share * flicker


def folded_exact(feedback, coefficient):
    """Integral of coefficient/f within the band's width of each odd multiple of
    fs/2 up to the sweep's end, times feedback^2."""
    total, centre = 0.0, blocks.CHOP_HZ
    while centre + blocks.BAND_HZ <= 10 ** 9.5:
        total += coefficient * np.log((centre + blocks.BAND_HZ) / (centre - blocks.BAND_HZ))
        centre += 2 * blocks.CHOP_HZ
    return total * feedback ** 2


@pytest.mark.parametrize("share", [0.25, 0.75])
def test_noise_figures_drop_the_chopped_flicker(share):
    frequency, whole, flicker, chopped = flicker_case(share)
    result = blocks.noise_figures(frequency, whole, flicker, 0.5, chopped)
    band = 0.25e-12 * np.log(blocks.BAND_HZ / blocks.NOISE_LOW_HZ)
    assert result["flicker"] == pytest.approx(band, rel=1e-3)
    assert result["chopped"] == pytest.approx(share * band, rel=1e-3)
    folded = folded_exact(0.5, share * 1e-12)
    assert result["folded"] == pytest.approx(folded, rel=1e-3)
    # 2 B / (k fs/2) of 1/f over the odd k: about a hundredth of the band's part
    assert result["folded"] < 0.02 * result["chopped"]
    white = 1e-18 * (frequency[-1] - blocks.NOISE_LOW_HZ) * 0.25
    assert result["white"] == pytest.approx(white, rel=1e-3)
    assert result["sampled"] == pytest.approx(white + blocks.OSR * band, rel=1e-3)
    assert result["sampled_chopped"] == pytest.approx(
        white + blocks.OSR * ((1 - share) * band + folded), rel=1e-3)


def test_noise_figures_nothing_chopped_keeps_all():
    frequency, whole, flicker, _ = flicker_case(0.0)
    result = blocks.noise_figures(frequency, whole, flicker, 0.5, 0 * flicker)
    assert result["sampled_chopped"] == pytest.approx(result["sampled"], rel=1e-12)
    assert "sampled_chopped" not in blocks.noise_figures(frequency, whole, flicker, 0.5)


def test_noise_figures_garbled_chopped_fails():
    frequency, whole, flicker, chopped = flicker_case(0.5)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, whole, flicker, 0.5, 2 * flicker)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, whole, flicker, 0.5, -chopped)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, whole, flicker, 0.5, chopped[:-1])
    holed = chopped.copy()
    holed[100] = np.nan
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, whole, flicker, 0.5, holed)
    with pytest.raises(BlockError):
        blocks.noise_figures(frequency, whole, flicker, 0.5, ["x"] * frequency.size)


#-------------------------------------------------------------------------------
# Chopper: offsets and gate capacitance
#-------------------------------------------------------------------------------
def test_chop_offsets_both_orders():
    parts = blocks.chop_offsets(3e-3, -1e-3)
    assert parts["chopped"] == pytest.approx(2e-3)
    assert parts["unchopped"] == pytest.approx(1e-3)
    parts = blocks.chop_offsets(-1e-3, 3e-3)
    assert parts["chopped"] == pytest.approx(-2e-3)
    assert parts["unchopped"] == pytest.approx(1e-3)


@pytest.mark.parametrize("straight, crossed", [(float("nan"), 0.0), (0.0, float("inf")),
                                               ("x", 0.0), (0.0, None)])
def test_chop_offsets_garbled_fail(straight, crossed):
    with pytest.raises(BlockError):
        blocks.chop_offsets(straight, crossed)


def test_crossed_offset_at_zero_output():
    vod = np.array([0.04, -0.04, 0.0, 0.02, -0.02])
    vid = -1.5e-3 + vod / 2000
    assert blocks.crossed_offset(vod, vid) == pytest.approx(-1.5e-3, abs=1e-12)


def test_crossed_offset_garbled_fails():
    vod = np.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    vid = vod / 2000
    with pytest.raises(BlockError):
        blocks.crossed_offset(vod[2:], vid[2:])
    with pytest.raises(BlockError):
        blocks.crossed_offset(vod, np.where(vod > 0, blocks.NULL_LIMIT_V, vid))
    with pytest.raises(BlockError):
        blocks.crossed_offset(vod, np.where(vod > 0, np.nan, vid))
    with pytest.raises(BlockError):
        blocks.crossed_offset(vod, vid[:-1])


def input_currents(capacitance, conductance=1e-6):
    """Currents of the input deck's two sources (ngspice's sign: into their positive
    node) with each input loaded by capacitance and conductance, at +0.5 and -0.5 V."""
    frequency = np.logspace(5, 7, 41)
    admittance = conductance + 2j * np.pi * frequency * capacitance
    return frequency, -0.5 * admittance, 0.5 * admittance


@pytest.mark.parametrize("capacitance", [80e-15, 160e-15])
def test_gate_capacitance_known(capacitance):
    frequency, current_p, current_n = input_currents(capacitance)
    assert blocks.gate_capacitance(frequency, current_p, current_n) == \
        pytest.approx(capacitance, rel=1e-9)


def test_gate_capacitance_garbled_fails():
    frequency, current_p, current_n = input_currents(100e-15)
    # the sources swapped: a negative capacitance
    with pytest.raises(BlockError):
        blocks.gate_capacitance(frequency, current_n, current_p)
    with pytest.raises(BlockError):
        blocks.gate_capacitance(frequency[:10], current_p[:10], current_n[:10])
    with pytest.raises(BlockError):
        blocks.gate_capacitance(frequency, current_p[:-1], current_n)
    holed = current_p.copy()
    holed[20] = np.nan
    with pytest.raises(BlockError):
        blocks.gate_capacitance(frequency, holed, current_n)
    with pytest.raises(BlockError):
        blocks.gate_capacitance(frequency[::-1], current_p, current_n)


def test_check_figures():
    figures = {name: 1.0 for name in blocks.REQUIRED}
    figures["ota_transfer"] = [[-0.5, -1e-3], [0.5, 1e-3]]
    assert blocks.check(figures) is figures
    with pytest.raises(BlockError, match="missing"):
        blocks.check({k: v for k, v in figures.items() if k != "int_tau_s"})
    with pytest.raises(BlockError, match="finite"):
        blocks.check(dict(figures, cmp_offset_v=float("nan")))
