# ----------------------------------------------------------------------------
# test_measure.py     Known-answer tests of the measurement code
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from measure import (  # noqa: E402
    PERIOD,
    MeasureError,
    chopped_output_density,
    chopper_translate,
    code_levels,
    hann_power,
    kit_devices,
    phase_margin_deg,
    read_ascii_raw,
    read_columns,
    read_figures,
    read_named_columns,
    record_window,
    sample_codes,
    sine_fit,
    threshold_error_pct,
    trim_code,
    worst_decision,
    sndr_db,
)

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

def test_sine_fit_known_answer():
    n = np.arange(320)
    y = 0.1 + 0.37 * np.sin(2 * math.pi * n / 320 + 0.5)
    amplitude, phase, offset = sine_fit(y, 1 / 320)
    assert amplitude == pytest.approx(0.37, rel=1e-9)
    assert phase == pytest.approx(0.5, abs=1e-9)
    assert offset == pytest.approx(0.1, abs=1e-9)


def test_sine_fit_sign_of_phase():
    n = np.arange(320)
    _, phase, _ = sine_fit(np.sin(2 * math.pi * n / 320 - 0.5), 1 / 320)
    assert phase == pytest.approx(-0.5, abs=1e-9)


def test_sine_fit_rejects_garbled_input():
    with pytest.raises(MeasureError):
        sine_fit([0.0, 1.0, float("nan"), 0.0, 1.0], 0.1)
    with pytest.raises(MeasureError):
        sine_fit(["a", "b", "c", "d"], 0.1)
    with pytest.raises(MeasureError):
        sine_fit([0.0, 1.0], 0.1)
    with pytest.raises(MeasureError):
        sine_fit(np.zeros(64), 0.7)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def test_code_levels_map_offset_binary():
    assert list(code_levels([0, 1, 2, 3])) == pytest.approx([-1, -1 / 3, 1 / 3, 1])


def test_code_levels_reject_other_codes():
    with pytest.raises(MeasureError):
        code_levels([0, 4])
    with pytest.raises(MeasureError):
        code_levels([0, 1.5])


def test_sndr_of_tone_in_white_noise():
    rate, length = 32e6, 128000
    tone = 100e3
    n = np.arange(length)
    generator = np.random.default_rng(7)
    amplitude, sigma = 0.5, 0.05
    x = amplitude * np.sin(2 * math.pi * tone * n / rate) + generator.normal(0, sigma, length)
    band_fraction = (500e3 - 10e3) / (rate / 2)
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * band_fraction))
    assert sndr_db(x, rate, tone, 10e3, 500e3) == pytest.approx(expected, abs=0.3)


def plain_mean_sndr_db(x, tone_bin, high_bin):
    # The estimate as it stood before, plain mean removed ahead of the window
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(x.size) / x.size)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    lobe = [tone_bin - 1, tone_bin, tone_bin + 1]
    noise = [k for k in range(1, high_bin + 1) if k not in lobe]
    return 10 * math.log10(power[lobe].sum() / (power[noise].mean() * high_bin))


def test_sndr_ignores_out_of_band_end_terms():
    # A strong incoherent tone far out of band stands in for the modulator's
    # shaped noise. Its partial period shifts the plain mean, and that
    # residue leaks through the window's DC lobe into bin 1 (33.3 kHz).
    rate, length = 32e6, 960
    n = np.arange(length)
    amplitude, sigma = 0.5, 0.003
    band_fraction = (500e3 - 10e3) / (rate / 2)
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * band_fraction))
    tone = amplitude * np.sin(2 * math.pi * 100e3 * n / rate)
    far = np.sin(2 * math.pi * 5.31e6 * n / rate + 1.0)

    weighted, plain = [], []
    for seed in range(32):
        x = tone + far + np.random.default_rng(seed).normal(0, sigma, length)
        weighted.append(sndr_db(x, rate, 100e3, 10e3, 500e3))
        plain.append(plain_mean_sndr_db(x, 3, 15))

    # average noise power over the seeds, since one 960-code record holds
    # only twelve noise bins
    def pooled(figures):
        return -10 * math.log10(np.mean(10 ** (-np.array(figures) / 10)))

    assert pooled(weighted) == pytest.approx(expected, abs=1)
    assert pooled(plain) < expected - 3


def test_hann_power_reads_full_scale_and_drops_offset():
    length = 960
    n = np.arange(length)
    full = hann_power(0.3 + np.sin(2 * math.pi * 3 * n / length))
    half = hann_power(0.5 * np.sin(2 * math.pi * 3 * n / length))
    assert full[3] == pytest.approx(1.0, rel=1e-9)
    assert full[2] == pytest.approx(0.25, rel=1e-9)
    assert full[0] < 1e-20
    assert half[3] == pytest.approx(0.25, rel=1e-9)
    with pytest.raises(MeasureError):
        hann_power(np.append(np.zeros(20), np.nan))
    with pytest.raises(MeasureError):
        hann_power(np.zeros(4))


def test_sndr_follows_amplitude():
    rate, length = 32e6, 32000
    n = np.arange(length)
    noise = np.random.default_rng(3).normal(0, 0.02, length)
    full = sndr_db(0.5 * np.sin(2 * math.pi * 100e3 * n / rate) + noise, rate, 100e3, 10e3, 500e3)
    half = sndr_db(0.25 * np.sin(2 * math.pi * 100e3 * n / rate) + noise, rate, 100e3, 10e3, 500e3)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sndr_counts_harmonic_in_band_only():
    rate, length = 32e6, 3200
    n = np.arange(length)
    tone = np.sin(2 * math.pi * 100e3 * n / rate)
    floor = np.random.default_rng(5).normal(0, 1e-5, length)
    in_band = tone + 0.01 * np.sin(2 * math.pi * 300e3 * n / rate) + floor
    out_of_band = tone + 0.01 * np.sin(2 * math.pi * 1.5e6 * n / rate) + floor
    assert sndr_db(in_band, rate, 100e3, 10e3, 500e3) < 41
    assert sndr_db(out_of_band, rate, 100e3, 10e3, 500e3) > 70


def test_sndr_rejects_incoherent_tone_and_bad_record():
    n = np.arange(960)
    x = np.sin(2 * math.pi * 100e3 * n / 32e6)
    with pytest.raises(MeasureError):
        sndr_db(x, 32e6, 101e3, 10e3, 500e3)
    with pytest.raises(MeasureError):
        sndr_db(x[:8], 32e6, 100e3, 10e3, 500e3)
    with pytest.raises(MeasureError):
        sndr_db(np.append(x, np.inf), 32e6, 100e3, 10e3, 500e3)


# ----------------------------------------------------------------------------
# Chopper translation
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(2, 10, 801)


def test_chopper_translation_keeps_white_noise():
    white = np.full(FREQUENCY.size, 4e-17)
    assert chopper_translate(FREQUENCY, white, 4e6, 20e3) == pytest.approx(4e-17, rel=1e-3)


def test_chopper_translation_of_flicker_noise():
    corner = 1e-12
    flicker = corner / FREQUENCY
    chop, at = 4e6, 20e3
    expected = sum(
        (2 / (math.pi * k)) ** 2 * (corner / (k * chop - at) + corner / (k * chop + at))
        for k in range(1, 200, 2)
    )
    result = chopper_translate(FREQUENCY, flicker, chop, at, harmonics=199)
    assert result == pytest.approx(expected, rel=0.02)
    assert result < 1e-2 * corner / at


def test_chopper_translation_scales_with_chopping_frequency():
    flicker = 1e-12 / FREQUENCY
    slow = chopper_translate(FREQUENCY, flicker, 4e6, 20e3)
    fast = chopper_translate(FREQUENCY, flicker, 8e6, 20e3)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_unchopped_source_is_read_in_place():
    flicker = 1e-12 / FREQUENCY
    assert chopper_translate(FREQUENCY, flicker, None, 20e3) == pytest.approx(1e-12 / 20e3, rel=1e-3)


def test_chopper_translation_rejects_bad_input():
    with pytest.raises(MeasureError):
        chopper_translate(FREQUENCY[::-1], np.ones(FREQUENCY.size), 4e6, 20e3)
    with pytest.raises(MeasureError):
        chopper_translate(FREQUENCY, -np.ones(FREQUENCY.size), 4e6, 20e3)
    with pytest.raises(MeasureError):
        chopper_translate(FREQUENCY, np.ones(FREQUENCY.size), 10e3, 20e3)
    with pytest.raises(MeasureError):
        chopper_translate(FREQUENCY, np.ones(10), 4e6, 20e3)


def test_chopped_device_keeps_its_gain_shape():
    white, corner = 1e-17, 1e-11
    gain_squared = 1 + (FREQUENCY / 1e6) ** 2
    total = np.sqrt((white + corner / FREQUENCY) * gain_squared)
    thermal = np.sqrt(white * gain_squared)
    chop, at = 4e6, 20e3
    flicker = sum(
        (2 / (math.pi * k)) ** 2 * (corner / (k * chop - at) + corner / (k * chop + at))
        for k in range(1, 200, 2)
    )
    expected = (white + flicker) * (1 + (at / 1e6) ** 2)
    assert chopped_output_density(FREQUENCY, total, thermal, chop, at) == pytest.approx(expected, rel=0.02)


def test_chopped_device_rejects_silent_thermal():
    total = np.ones(FREQUENCY.size)
    with pytest.raises(MeasureError):
        chopped_output_density(FREQUENCY, total, np.zeros(FREQUENCY.size), 4e6, 20e3)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def delayed_integrator(frequency, unity, delay):
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity / s) * np.exp(-s * delay)


def test_phase_margin_known_answer():
    frequency = np.logspace(5, 10, 2001)
    unity = 100e6
    delay = (60 / 360) / unity
    gain = delayed_integrator(frequency, unity, delay)
    assert phase_margin_deg(frequency, gain) == pytest.approx(30.0, abs=0.2)


def test_phase_margin_sign_of_loop_gain():
    frequency = np.logspace(5, 10, 2001)
    gain = delayed_integrator(frequency, 100e6, (60 / 360) / 100e6)
    assert phase_margin_deg(frequency, -gain) != pytest.approx(30.0, abs=5)


def test_phase_margin_two_pole_amplifier():
    frequency = np.logspace(2, 10, 4001)
    low, high, dc_gain = 1e3, 10e6, 1e4

    def magnitude(f):
        return dc_gain / math.sqrt((1 + (f / low) ** 2) * (1 + (f / high) ** 2))

    below, above = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(below * above)
        below, above = (middle, above) if magnitude(middle) > 1 else (below, middle)
    unity = math.sqrt(below * above)
    expected = 180 - math.degrees(math.atan(unity / low) + math.atan(unity / high))

    s = 2j * math.pi * frequency
    gain = dc_gain / ((1 + s / (2 * math.pi * low)) * (1 + s / (2 * math.pi * high)))
    assert expected == pytest.approx(51.8, abs=0.1)
    assert phase_margin_deg(frequency, gain) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize(
    "phase",
    [
        [-90.0, -150.0, -160.0, -120.0, -100.0, -100.0],
        [-90.0, -100.0, -110.0, -120.0, -150.0, -150.0],
    ],
    ids=["worst_first", "worst_last"],
)
def test_phase_margin_picks_worst_crossing(phase):
    # crossings at points 1 and 3 and halfway between 4 and 5: margins 30, 60, 80 in either order
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([10.0, 1.0, 0.1, 1.0, 10.0, 0.1])
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert phase_margin_deg(frequency, gain) == pytest.approx(30.0, abs=1e-9)


def test_phase_margin_rejects_no_crossing_and_garbage():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, np.full(10, 10.0 + 0j))
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, np.full(9, 10.0 + 0j))
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, np.full(10, np.nan + 0j))


# ----------------------------------------------------------------------------
# Reading tables
# ----------------------------------------------------------------------------

def test_read_columns_reads_case(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n4 5 6\n")
    columns = read_columns(path, 3)
    assert list(columns[1]) == [2.0, 5.0]


def test_read_columns_fails_on_missing_garbled_or_empty(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 four\n")
    with pytest.raises(MeasureError):
        read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3\n")
    with pytest.raises(MeasureError):
        read_columns(short, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        read_columns(empty, 2)


def test_read_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = read_named_columns(path)
    assert list(table["v(b)"]) == [2.0, 4.0]
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        read_named_columns(headless)
    with pytest.raises(MeasureError):
        read_named_columns(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Modulator records
# ----------------------------------------------------------------------------

def digital_wave(codes, vdd, bit):
    """Piecewise-linear code bit that changes 16 ns into each period."""
    time, value = [0.0], [0.0]
    for n, code in enumerate(codes):
        level = vdd * ((code >> bit) & 1)
        edge = n * PERIOD + 16e-9
        time += [edge, edge + 0.2e-9]
        value += [value[-1], level]
    time.append(len(codes) * PERIOD + 16e-9)
    value.append(value[-1])
    return np.array(time), np.array(value)


def test_sample_codes_reads_each_period():
    codes = [0, 1, 2, 3, 3, 2, 1, 0, 2, 1]
    time1, wave1 = digital_wave(codes, 1.8, 1)
    time0, wave0 = digital_wave(codes, 1.8, 0)
    assert np.allclose(time1, time0)
    sampled = sample_codes(time1, wave1, wave0, 1.8, 1, 9)
    assert list(sampled) == codes[:9]


def test_sample_codes_order_of_bits_matters():
    codes = [1, 1, 2, 2]
    time, wave1 = digital_wave(codes, 1.8, 1)
    _, wave0 = digital_wave(codes, 1.8, 0)
    assert list(sample_codes(time, wave0, wave1, 1.8, 1, 3)) == [2, 2, 1]


def test_record_window_after_ready():
    time = np.array([0, 2.0e-6, 2.0001e-6, 40e-6])
    ready = np.array([0, 0, 1.8, 1.8])
    start, stop, ready_time = record_window(time, ready, 1.8, 100e-9, 64, 960)
    assert ready_time == pytest.approx(2.00005e-6, rel=1e-6)
    assert start == math.ceil(2.00005e-6 / PERIOD) + 64
    assert stop - start == 960


def test_record_window_fails_without_ready_or_time():
    time = np.array([0, 2.0e-6, 2.0001e-6, 40e-6])
    with pytest.raises(MeasureError):
        record_window(time, np.zeros(4), 1.8, 100e-9, 64, 960)
    with pytest.raises(MeasureError):
        record_window(time, np.array([0, 0, 1.8, 1.8]), 1.8, 100e-9, 64, 1300)


# ----------------------------------------------------------------------------
# ngspice raw files
# ----------------------------------------------------------------------------

def test_read_ascii_raw_case():
    table = read_ascii_raw(os.path.join(CASES, "noise_small.raw"))
    assert list(table["frequency"]) == [1e3, 1e4]
    assert list(table["onoise_spectrum"]) == [4e-6, 1e-6]


def test_read_ascii_raw_fails_on_short_or_missing(tmp_path):
    text = open(os.path.join(CASES, "noise_small.raw")).read()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError):
        read_ascii_raw(short)
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("1.000000000000000e-06", "one"))
    with pytest.raises(MeasureError):
        read_ascii_raw(garbled)


# ----------------------------------------------------------------------------
# Quantizer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("thresholds", [[-240.0, 1.0, 233.0], [-233.0, 1.0, 240.0]], ids=["low_worst", "high_worst"])
def test_threshold_error_picks_worst_either_side(thresholds):
    assert threshold_error_pct(thresholds, 233.0) == pytest.approx(7 / 233 * 100, rel=1e-9)


def test_threshold_error_sign_of_thresholds():
    assert threshold_error_pct([233.0, 0.0, -233.0], 233.0) == pytest.approx(200.0)


def test_threshold_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        threshold_error_pct([-233.0, 0.0], 233.0)
    with pytest.raises(MeasureError):
        threshold_error_pct([-233.0, float("nan"), 233.0], 233.0)
    with pytest.raises(MeasureError):
        threshold_error_pct([-233.0, 0.0, 233.0], 0.0)


@pytest.mark.parametrize("times", [[0.8, 1.9, 1.1], [1.9, 1.1, 0.8]], ids=["slow_middle", "slow_first"])
def test_worst_decision_either_order(times):
    assert worst_decision(times, 31.25) == (1.9, 0)


def test_worst_decision_counts_misses():
    slowest, missed = worst_decision([0.8, 1e9, 1.1], 31.25)
    assert slowest == 1e9
    assert missed == 1


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nth_lo_mv = -232.1\nnoise line = here\ntd = 1e-9\n")
    assert read_figures(log) == {"th_lo_mv": -232.1, "td": 1e-9}
    log.write_text("th_lo_mv = nan(x)\n")
    with pytest.raises(MeasureError):
        read_figures(log)
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "absent.log")


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

def trim_waves(code, vdd=1.8, at=1e-6):
    time = np.linspace(0, 2e-6, 201)
    bits = [np.where(time >= at, vdd * ((code >> bit) & 1), 0.0) for bit in (3, 2, 1, 0)]
    return time, bits


@pytest.mark.parametrize("code", [0, 1, 8, 11, 15])
def test_trim_code_known_answer(code):
    time, bits = trim_waves(code)
    assert trim_code(time, bits, 1.8, 1.5e-6) == code


def test_trim_code_is_most_significant_first():
    time, bits = trim_waves(0b0001)
    assert trim_code(time, bits[::-1], 1.8, 1.5e-6) == 0b1000


def test_trim_code_before_the_search_is_zero():
    time, bits = trim_waves(13)
    assert trim_code(time, bits, 1.8, 0.5e-6) == 0


def test_trim_code_fails_between_levels():
    time, bits = trim_waves(15)
    bits[2] = bits[2] * 0.5
    with pytest.raises(MeasureError):
        trim_code(time, bits, 1.8, 1.5e-6)


def test_trim_code_fails_outside_the_run():
    time, bits = trim_waves(3)
    with pytest.raises(MeasureError):
        trim_code(time, bits, 1.8, 3e-6)


# ----------------------------------------------------------------------------
# Kit devices of a netlist
# ----------------------------------------------------------------------------

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_kit_devices_of_hierarchy_are_named_as_the_simulator_does():
    devices = kit_devices(read_case("int1_hier.spice"), "tatchop_int1", "xint1")
    assert len(devices) == 18
    assert devices["xint1.xota.xpb.xmp"] == ["xota_xpb_dp", "vgp", "xota_xpb_src", "xota_xpb_src"]
    assert devices["xint1.xota.xpc.xmsn"] == ["xota_xpc_dn", "vdd", "xota_sumn", "vss"]
    assert devices["xint1.xota.xmop"] == ["outp", "xota_sump", "vss", "vss"]
    assert devices["xint1.xr1p"] == ["vgp", "vinp", "vss"]


def test_kit_devices_give_the_same_nets_flat_and_hierarchical():
    hier = kit_devices(read_case("int1_hier.spice"), "tatchop_int1", "xint1")
    flat = kit_devices(read_case("int1_flat.spice"), "tatchop_int1", "xint1")
    assert len(flat) == len(hier)
    assert sorted(map(tuple, flat.values())) == sorted(map(tuple, hier.values()))
    assert flat["xint1.x0"] == hier["xint1.xota.xpa.xmp"]


@pytest.mark.parametrize(
    "text, says",
    [
        ("* nothing\n", "no subcircuit"),
        (".subckt tatchop_int1 a b\nX1 a b sky130_fd_pr__res_high_po_5p73 l=2\n", "no .ends"),
        (".subckt tatchop_int1 a b\nX1 a inner\n.ends\n.subckt inner p q\n.ends\n", "1 nets for 2 ports"),
        (".subckt tatchop_int1 a b\nX1 a\n.ends\n", "garbled instance"),
        (".subckt tatchop_int1 a b\nC1 a b 1f\n.ends\n", "holds no device"),
        ("+ a b\n", "continuation"),
    ],
)
def test_kit_devices_reject_garbled_netlists(text, says):
    with pytest.raises(MeasureError, match=says):
        kit_devices(text, "tatchop_int1", "xint1")
