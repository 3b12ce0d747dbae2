# ----------------------------------------------------------------------------
# measure.py     Sine fit, SNDR, chopper translation, phase margin
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np


RATE = 32e6
PERIOD = 1 / RATE

# The benches release pd at this time, with 0.5 ns edges.
PD_FALL = 100e-9

# Codes are read this long after each rising clock edge, half a period away
# from the falling edge on which they change.
SAMPLE_OFFSET = 1e-9


class MeasureError(ValueError):
    pass


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def run_post(name, main):
    """Run a post script's main, turning a bad or missing input into exit 1."""
    try:
        status = main()
    except (MeasureError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite_vector(name, values, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a vector, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name}: {array.size} points, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


def read_columns(path, count):
    """Read a whitespace table of at least `count` numeric columns."""
    return _read_rows(path, count, skip=0)


def _read_rows(path, count, skip):
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if number <= skip:
                    continue
                text = line.strip()
                if not text or text.startswith(("#", "*")):
                    continue
                fields = text.split()
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: unparsed line {text[:60]!r}") from None
                if len(values) < count:
                    raise MeasureError(f"{path}:{number}: {len(values)} columns, {count} needed")
                rows.append(values[:count])
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows).T


def read_named_columns(path, scale="time"):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no header line starting with '{scale}'")
    columns = _read_rows(path, len(header), skip=1)
    if columns.shape[0] != len(header):
        raise MeasureError(f"{path}: {columns.shape[0]} columns under {len(header)} names")
    return dict(zip(header, columns))


def read_ascii_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = {}
    names = []
    i = 0
    while i < len(lines) and not lines[i].startswith("Values:"):
        line = lines[i]
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for row in lines[i + 1:i + 1 + count]:
                fields = row.split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {row!r}")
                names.append(fields[1])
            i += count
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        i += 1
    if i == len(lines) or not names:
        raise MeasureError(f"{path}: no Variables or Values section")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count") from None
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")

    values = []
    for line in lines[i + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: unparsed value line {line[:60]!r}") from None
    if len(values) != points * len(names):
        raise MeasureError(f"{path}: {len(values)} values for {points} points of {len(names)} vectors")
    table = np.array(values).reshape(points, len(names)).T
    return dict(zip(names, table))


def _spice_lines(text):
    """Logical lines of a SPICE netlist, lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"netlist: continuation with no line before it: {raw[:60]!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Each subcircuit's ports and instance lines (name, nets, subcircuit), by name."""
    circuits = {}
    current = None
    for line in _spice_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"netlist: .subckt {fields[1]} inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            circuits[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasureError("netlist: .ends with no .subckt")
            current = None
        elif current is not None and fields[0].startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise MeasureError(f"netlist: garbled instance {line[:60]!r}")
            circuits[current][1].append((fields[0], positional[:-1], positional[-1]))
    if current is not None:
        raise MeasureError(f"netlist: .subckt {current} has no .ends")
    return circuits


def kit_devices(text, top, instance):
    """Kit devices under one instance of a subcircuit, with their nets in its scope.

    Keys are the simulator's instance paths (instance.x1.x2); nets inside
    lower levels are named as a flat extraction names them (x1_x2_net).
    """
    circuits = read_subcircuits(text)
    if top not in circuits:
        raise MeasureError(f"netlist: no subcircuit {top}")
    devices = {}

    def walk(name, path, scope, nets):
        ports, instances = circuits[name]
        if len(ports) != len(nets):
            raise MeasureError(f"netlist: {path} has {len(nets)} nets for {len(ports)} ports of {name}")
        binding = dict(zip(ports, nets))

        def net(local):
            return binding.get(local, scope + local)

        for label, pins, circuit in instances:
            inner = [net(pin) for pin in pins]
            if circuit in circuits:
                walk(circuit, f"{path}.{label}", f"{scope}{label}_", inner)
            else:
                devices[f"{path}.{label}"] = inner

    ports = circuits[top][0]
    walk(top, instance, "", ports)
    if not devices:
        raise MeasureError(f"netlist: {top} holds no device")
    return devices


def read_figures(path):
    """Every 'name = number' line of a run log, by name; a later line wins."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
                if not match:
                    continue
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{path}: {match.group(1)} is not a number ({match.group(2)!r})") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return figures


# ----------------------------------------------------------------------------
# Quantizer
# ----------------------------------------------------------------------------

def threshold_error_pct(thresholds, step):
    """Worst error of the thresholds (-step, 0, +step), as a share of step."""
    values = _finite_vector("thresholds", thresholds, 3)
    if values.size != 3:
        raise MeasureError(f"thresholds: 3 expected, got {values.size}")
    if step <= 0:
        raise MeasureError("threshold step must be positive")
    nominal = np.array([-step, 0.0, step])
    return float(np.max(np.abs(values - nominal)) / step * 100)


def worst_decision(times, period):
    """Slowest decision, and how many decisions missed their period."""
    values = _finite_vector("decision times", times, 1)
    return float(values.max()), int(np.count_nonzero((values < 0) | (values > period)))


# ----------------------------------------------------------------------------
# Modulator records
# ----------------------------------------------------------------------------

def _first_crossing(time, wave, level, after):
    above = (wave > level) & (time > after)
    rising = np.nonzero(above[1:] & ~above[:-1])[0]
    if rising.size == 0:
        return None
    i = rising[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def record_window(time, ready, vdd, pd_fall, settle, length):
    """Clock periods [start, stop) of a record that begins `settle` periods after ready rises."""
    time = _finite_vector("time", time, 2)
    ready = _finite_vector("ready", ready, 2)
    if time.size != ready.size:
        raise MeasureError("time and ready differ in length")
    ready_time = _first_crossing(time, ready, vdd / 2, pd_fall)
    if ready_time is None:
        raise MeasureError("ready never rises after pd falls")
    start = int(math.ceil(ready_time / PERIOD)) + settle
    stop = start + length
    if (stop - 1) * PERIOD + SAMPLE_OFFSET > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, before the record's last code")
    return start, stop, ready_time


def sample_codes(time, code1, code0, vdd, start, length):
    """Offset-binary codes read once a period after each rising clock edge."""
    time = _finite_vector("time", time, 2)
    instants = (start + np.arange(length)) * PERIOD + SAMPLE_OFFSET
    if instants[-1] > time[-1]:
        raise MeasureError("the record runs past the end of the run")
    high = np.interp(instants, time, _finite_vector("code1", code1, 2)) > vdd / 2
    low = np.interp(instants, time, _finite_vector("code0", code0, 2)) > vdd / 2
    return 2 * high.astype(int) + low.astype(int)


def trim_code(time, bits, vdd, at):
    """Trim code from its bit waves, most significant first, read at one instant."""
    time = _finite_vector("time", time, 2)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e6:.3f} us is outside the run")
    code = 0
    for number, wave in enumerate(bits):
        level = float(np.interp(at, time, _finite_vector(f"trim bit {number}", wave, 2)))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"trim bit {len(bits) - 1 - number} sits at {level:.2f} V, between levels")
        code = 2 * code + int(level > vdd / 2)
    return code


# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

def sine_fit(samples, cycles_per_sample):
    """Three-parameter least-squares fit at a known frequency.

    Returns (amplitude, phase in radians, offset) of
    offset + amplitude * sin(2 pi f n + phase).
    """
    y = _finite_vector("samples", samples, 4)
    if not 0 < cycles_per_sample < 0.5:
        raise MeasureError(f"frequency {cycles_per_sample} cycles per sample is outside (0, 0.5)")
    n = np.arange(y.size)
    angle = 2 * math.pi * cycles_per_sample * n
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a_sin, a_cos, offset), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return math.hypot(a_sin, a_cos), math.atan2(a_cos, a_sin), offset


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def code_levels(codes):
    """Offset-binary 2-bit codes to DAC levels -1, -1/3, 1/3, 1 of full scale."""
    values = _finite_vector("codes", codes, 1)
    if np.any((values != np.round(values)) | (values < 0) | (values > 3)):
        raise MeasureError("codes: expected whole numbers 0 to 3")
    return (2 * values - 3) / 3


def hann_power(signal):
    """Power of each bin up to half the rate, Hann window, in full-scale units.

    The window-weighted mean is removed before the window, not the plain one
    (see sndr_db). A full-scale sine of amplitude 1 on a bin reads 1.
    """
    x = _finite_vector("signal", signal, 16)
    length = x.size
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(length) / length)
    weighted_mean = np.dot(x, window) / window.sum()
    return np.abs(np.fft.rfft((x - weighted_mean) * window)) ** 2 / (window.sum() / 2) ** 2


def sndr_db(signal, sample_rate, tone, band_low, band_high):
    """SNDR in a band from a coherent record, Hann window.

    The tone must fall exactly on a bin. The tone's main lobe (three bins)
    is the signal; every other bin of the band is noise and distortion, and
    the noise under the lobe is taken as their mean.

    The window-weighted mean is removed, not the plain one. The plain mean
    leaves a residue of the large out-of-band noise's end-point terms in the
    window's DC lobe, which lands in bin 1 and so in a band that starts there.
    """
    x = _finite_vector("signal", signal, 16)
    length = x.size
    resolution = sample_rate / length
    tone_bin = tone / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise MeasureError(f"tone {tone} Hz is not coherent with {length} samples at {sample_rate} Hz")
    tone_bin = int(round(tone_bin))
    low_bin = max(1, int(math.ceil(band_low / resolution - 1e-9)))
    high_bin = int(math.floor(band_high / resolution + 1e-9))
    if not low_bin <= tone_bin <= high_bin:
        raise MeasureError("tone is outside the band")

    power = hann_power(x)

    lobe = [k for k in (tone_bin - 1, tone_bin, tone_bin + 1) if k >= 1]
    band = list(range(low_bin, high_bin + 1))
    noise_bins = [k for k in band if k not in lobe]
    if len(noise_bins) < 2:
        raise MeasureError("band holds too few noise bins")
    signal_power = power[lobe].sum()
    noise_power = power[noise_bins].mean() * len(set(band) | set(lobe))
    if noise_power <= 0:
        raise MeasureError("no noise in band")
    return 10 * math.log10(signal_power / noise_power)


# ----------------------------------------------------------------------------
# Chopper translation
# ----------------------------------------------------------------------------

def chopper_translate(frequency, psd, chop_frequency, at, harmonics=99):
    """Noise density at `at` of a source chopped by a square wave.

    psd is the unchopped power density on the grid `frequency`, interpolated
    log-log. Odd harmonic k of the square wave has power (2/(pi k))^2 and
    moves the source's noise at k*fc -+ at down to `at`. The harmonics above
    `harmonics` carry the source's density at the top of the grid.
    """
    f = _finite_vector("frequency", frequency, 2)
    s = _finite_vector("psd", psd, 2)
    if f.size != s.size:
        raise MeasureError("frequency and psd differ in length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if np.any(s < 0):
        raise MeasureError("psd must not be negative")
    if chop_frequency is None:
        return float(np.exp(np.interp(math.log(at), np.log(f), np.log(np.maximum(s, 1e-300)))))
    if chop_frequency <= at:
        raise MeasureError("chopping frequency must lie above the frequency of interest")

    log_f = np.log(f)
    log_s = np.log(np.maximum(s, 1e-300))

    def density(x):
        return float(np.exp(np.interp(math.log(x), log_f, log_s)))

    total = 0.0
    weight_sum = 0.0
    for k in range(1, harmonics + 1, 2):
        weight = (2 / (math.pi * k)) ** 2
        total += weight * (density(k * chop_frequency - at) + density(k * chop_frequency + at))
        weight_sum += 2 * weight
    return total + (1 - weight_sum) * s[-1]


def chopped_output_density(frequency, total, thermal, chop_frequency, at):
    """Output noise density at `at` of a device chopped at its own terminals.

    total and thermal are the device's output noise densities (V/rtHz), all of
    it and its white channel noise alone. The thermal part traces the shape of
    the device's gain to the output, which chopping does not move, so the
    device's own noise is taken out of that shape, translated, and put back
    through the gain at `at`.
    """
    f = _finite_vector("frequency", frequency, 2)
    out = _finite_vector("total", total, 2)
    white = _finite_vector("thermal", thermal, 2)
    if not (f.size == out.size == white.size):
        raise MeasureError("frequency, total and thermal differ in length")
    if np.any(white <= 0):
        raise MeasureError("thermal noise must be positive at every frequency")
    shape = (white / np.exp(np.interp(math.log(at), np.log(f), np.log(white)))) ** 2
    own = out**2 / shape
    return chopper_translate(f, own, chop_frequency, at)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def phase_margin_deg(frequency, loop_gain):
    """Smallest phase margin over every unity-gain crossing of a loop gain.

    loop_gain is complex, with the sign chosen so that the loop is stable
    when its phase at the crossing lies above -180 degrees.
    """
    f = _finite_vector("frequency", frequency, 3)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != f.shape:
        raise MeasureError("frequency and loop gain differ in length")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain holds NaN or infinity")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be rising")

    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # The first point of a loop gain with gain lies in (-180, 180].
    phase -= 360 * round(phase[0] / 360)

    margins = []
    for i in range(f.size - 1):
        a, b = magnitude_db[i], magnitude_db[i + 1]
        if (a >= 0 > b) or (a < 0 <= b):
            share = a / (a - b)
            crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
            margins.append(180 + crossing_phase)
    if not margins:
        raise MeasureError("loop gain never crosses unity in the swept range")
    return min(margins)
