"""Fits model/lulad.va at one corner from block runs, and compares its drive power with a transistor period.

python3 -m lulad.model, run by signoff as a command bench in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Every simulation is made here, at the corner of the run.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, post, raw, trim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
LOAD_F = 68e-12
SERIES_OHM = 33.0
TOLERANCE_V = 0.060
QUIET_S = 0.5e-6
NOMINAL_CODE = 16
SWITCHES = (0, 3, 6, 9)
SUPPLIES = ("vdd", "v3", "v6", "v9")

# output stage run: release at t0 + n tstep, engage 2 tedge later
BLOCK_T0, BLOCK_STEP, BLOCK_EDGE = 1.5e-6, 1.5e-6, 100e-9
BLOCK_LEVELS = (0, 3, 6, 9, 6, 3, 0)

# the periods' sequencer: 10 MHz, commands 90.5 ns ahead of the sampling edge
CLOCK_S = 100e-9
SAMPLE_S = 90.5e-9


class ModelError(RuntimeError):
    pass


def fit_bias(codes, values):
    """(a, b, c, worst residual) of a + b (code - 16) + c (code - 16)^2 over the codes."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or len(codes) < 3:
        raise ModelError("the bias fit needs at least three readings, one per code")
    if not np.all(np.isfinite(values)):
        raise ModelError("a bias reading is not a number")
    c, b, a = np.polyfit(codes - NOMINAL_CODE, values, 2)
    residual = values - (a + b * (codes - NOMINAL_CODE) + c * (codes - NOMINAL_CODE) ** 2)
    return float(a), float(b), float(c), float(np.max(np.abs(residual)))


def step_timing(time, out, start, stop, before, after, tolerance=TOLERANCE_V):
    """(delay, tau) of the exponential that enters 10% of the step and then settles into tolerance at the same times."""
    step = after - before
    if abs(step) <= 2 * tolerance:
        raise ModelError(f"a step of {step:g} V is too small to time")
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    moved = np.flatnonzero((time >= start) & (time <= stop) & ((out - before) / step >= 0.1))
    if not len(moved):
        raise ModelError(f"the output never moved 10% of the way from {before:g} to {after:g} V")
    index = moved[0]
    if index == 0:
        raise ModelError("the output had moved before the step started")
    fraction = ((out[index - 1] - before) / step, (out[index] - before) / step)
    t10 = float(np.interp(0.1, fraction, time[index - 1:index + 1]))
    settled = start + measure.settle_time(time, out, after, start, stop, tolerance)
    tau = (settled - t10) / (math.log(abs(step) / tolerance) - math.log(1 / 0.9))
    if tau <= 0:
        raise ModelError("the output settled before it moved 10%")
    return t10 - start - tau * math.log(1 / 0.9), tau


def switch_resistance(tau, load=LOAD_F, series=SERIES_OHM):
    ohms = tau / load - series
    if ohms <= 0:
        raise ModelError(f"a time constant of {tau:g} s is faster than the load alone")
    return ohms


def toggles(levels):
    """Rows of the switch toggle matrix, one per step of levels (old switch off, new switch on)."""
    rows = []
    for before, after in zip(levels, levels[1:]):
        if before == after:
            raise ModelError(f"a step from {before} V to itself toggles nothing")
        row = [0.0] * len(SWITCHES)
        row[SWITCHES.index(before)] = 1.0
        row[SWITCHES.index(after)] = 1.0
        rows.append(row)
    return np.array(rows)


def fit_charges(levels, extra):
    """Charge per toggle of each switch, least squares with the smallest norm, and the worst residual."""
    matrix = toggles(levels)
    extra = np.asarray(extra, dtype=float)
    if extra.shape != (len(matrix),):
        raise ModelError(f"{len(extra)} step charges for {len(matrix)} steps")
    charges, *_ = np.linalg.lstsq(matrix, extra, rcond=None)
    return charges, float(np.max(np.abs(matrix @ charges - extra)))


def window_charge(time, current, start, stop, quiet=QUIET_S):
    """(charge drawn over [start, stop], quiescent current over its last quiet seconds); current is into the source."""
    drawn = -np.asarray(current, dtype=float)
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2 or time[0] > start or time[-1] < stop:
        raise ModelError(f"no data over {start:g} to {stop:g} s")
    kept_time, kept = time[mask], drawn[mask]
    charge = float(np.sum(0.5 * (kept[1:] + kept[:-1]) * np.diff(kept_time)))
    tail = (kept_time >= stop - quiet)
    if np.count_nonzero(tail) < 2:
        raise ModelError(f"no quiescent window before {stop:g} s")
    tail_time, tail_current = kept_time[tail], kept[tail]
    quiescent = float(np.sum(0.5 * (tail_current[1:] + tail_current[:-1]) * np.diff(tail_time))
                      / (tail_time[-1] - tail_time[0]))
    return charge, quiescent


def drive_power(time, pairs, starts, stop, quiet=QUIET_S):
    """(total, quiescent, drive) in watts: mean power from the first command to stop, less the mean of each level's last quiet seconds."""
    ends = list(starts[1:]) + [stop]
    total = measure.mean_power(time, pairs, starts[0], stop)
    _, each = measure.quiescent_power(time, pairs, ends, quiet)
    quiescent = float(np.mean(each))
    return total, quiescent, total - quiescent


def power_error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"the transistor drive power is {transistors:g} W")
    return 100.0 * (model - transistors) / transistors


def simulate(deck, log):
    try:
        text = trim.simulate(deck, log)
    except trim.TrimError as error:
        raise ModelError(f"{Path(deck).name}: {error}") from None
    errors = [line for line in text.splitlines() if trim.SIMULATOR_ERROR.search(line)]
    if errors:
        raise ModelError(f"ngspice failed on {Path(deck).name}: {errors[0].strip()}; see {log}")
    return text


def write(template, path, **fields):
    Path(path).write_text((MODEL / template).read_text().format(root=ROOT, **fields))
    return path


# fits

def bias_parameters(folder, header, netlist, vdd, temperature):
    deck = folder / "bias.sp"
    trim.write_deck(deck, header, netlist, vdd, [temperature])
    try:
        readings = trim.parse(simulate(deck, folder / "bias.log"), [temperature])
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    codes = list(trim.CODES)
    fitted, lines = {}, []
    for index, domain in enumerate(("bias9", "bias6")):
        a, b, c, worst = fit_bias(codes, [readings[float(temperature), code][index] for code in codes])
        fitted.update({f"{domain}_a": a, f"{domain}_b": b, f"{domain}_c": c})
        lines.append(f"{domain}: {a:.4f} V at code 16, {b * 1e3:.3f} mV per code, {c * 1e6:.2f} uV per code^2, "
                     f"worst fit error {worst * 1e3:.2f} mV")
    return fitted, lines


def block_parameters(folder, header, netlist):
    deck = write("blocks.sp", folder / "blocks.sp", header=header, netlist=netlist)
    simulate(deck, folder / "blocks.log")
    vectors = raw.read(folder / "blocks.raw")
    time, out = vectors["time"], raw.voltage(vectors, "piezo")
    rails = {0: np.zeros_like(time), 3: raw.voltage(vectors, "v3"), 6: raw.voltage(vectors, "v6"),
             9: raw.voltage(vectors, "v9")}

    releases = [BLOCK_T0 + index * BLOCK_STEP for index in range(6)]
    stops = releases[1:] + [float(time[-1])]
    delays, taus = {}, {}
    extra = {supply: [] for supply in SUPPLIES}
    quiescent = {supply: [] for supply in SUPPLIES}
    lines = []
    for release, stop, before, after in zip(releases, stops, BLOCK_LEVELS, BLOCK_LEVELS[1:]):
        engage = release + 2 * BLOCK_EDGE
        start_v = float(np.interp(release, time, out))
        target = float(np.interp(stop, time, rails[after]))
        delay, tau = step_timing(time, out, engage, stop, start_v, target)
        way = "up" if after > before else "down"
        delays.setdefault((after, way), []).append(delay)
        taus.setdefault((after, way), []).append(tau)
        end_v = float(np.interp(stop, time, out))
        for supply in SUPPLIES:
            charge, current = window_charge(time, raw.current(vectors, f"v{supply}"), release, stop)
            charge -= current * (stop - release)
            if supply == f"v{after}":
                charge -= LOAD_F * (end_v - start_v)
            extra[supply].append(charge)
            quiescent[supply].append(current)
        lines.append(f"step {before} to {after}: {delay * 1e9:.2f} ns then tau {tau * 1e9:.2f} ns; "
                     + ", ".join(f"{supply} {extra[supply][-1] * 1e12:.3f} pC" for supply in SUPPLIES))

    fitted = {}
    # a switch that the period only drives one way takes that way's figures for both
    for switch in SWITCHES:
        for way, other in (("up", "down"), ("down", "up")):
            key = (switch, way) if (switch, way) in delays else (switch, other)
            if key not in delays:
                raise ModelError(f"no step engages the {switch} V switch")
            fitted[f"ton{switch}_{way}"] = float(np.mean(delays[key]))
            fitted[f"ron{switch}_{way}"] = switch_resistance(float(np.mean(taus[key])))
    for supply in SUPPLIES:
        charges, worst = fit_charges(BLOCK_LEVELS, extra[supply])
        for switch, charge in zip(SWITCHES, charges):
            fitted[f"q{switch}_{supply}"] = float(charge)
        fitted[f"iq_{supply}"] = float(np.mean(quiescent[supply]))
        lines.append(f"{supply}: toggle charges fit the six steps within {worst * 1e12:.3f} pC")

    # release: the slower gate of an upper switch leaving it
    releases_s = []
    for gate, driver, rail in (("g9", "en9", "v9"), ("p6d", "on6", "v6"), ("p3u", "on3", "v6")):
        releases_s.append(gate_release(time, vectors, gate, driver, rail))
    fitted["toff"] = max(releases_s)
    return fitted, lines


def gate_release(time, vectors, gate, driver, rail):
    """Seconds from the driver's first fall through vdd/2 to its gate rising through rail - 2.25 V."""
    half = raw.voltage(vectors, "vdd")[0] / 2
    drive = raw.voltage(vectors, driver)
    falls = np.flatnonzero((drive[:-1] > half) & (drive[1:] <= half))
    if not len(falls):
        raise ModelError(f"{driver} never falls")
    index = falls[0]
    start = float(np.interp(half, [drive[index + 1], drive[index]], [time[index + 1], time[index]]))
    level = raw.voltage(vectors, rail)[0] - 2.25
    signal = raw.voltage(vectors, gate)
    rises = np.flatnonzero((time[:-1] >= start) & (signal[:-1] < level) & (signal[1:] >= level))
    if not len(rises):
        raise ModelError(f"{gate} never rises after {driver} falls")
    index = rises[0]
    return float(np.interp(level, [signal[index], signal[index + 1]], [time[index], time[index + 1]])) - start


# periods

def period_figures(path):
    vectors = raw.read(path)
    time, out = vectors["time"], raw.voltage(vectors, "piezo")
    try:
        steps = post.levels(vectors)
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}") from None
    starts = [start for start, _, _ in steps]
    pairs = [(raw.voltage(vectors, supply), raw.current(vectors, f"v{supply}")) for supply in SUPPLIES]
    total, quiescent, drive = drive_power(time, pairs, starts, float(time[-1]))
    settles = [measure.settle_time(time, out, post.target(vectors, rail, stop), start, stop)
               for start, stop, rail in steps]
    bias9 = raw.voltage(vectors, "v9") - raw.voltage(vectors, "vbias9")
    return {"total": total, "quiescent": quiescent, "drive": drive, "settle": max(settles),
            "bias9": float(bias9[-1]), "first_bias9": float(np.interp(starts[0], time, bias9))}


def model_card(fitted):
    timing = {"tclk": CLOCK_S, "tsample": SAMPLE_S}
    return " ".join(f"{name}={value:.6g}" for name, value in {**timing, **fitted}.items())


def printed(name, value):
    """A fitted parameter as a figure line, in the unit its name ends with."""
    units = (("ton", "ns", 1e9), ("toff", "ns", 1e9), ("ron", "ohm", 1), ("iq_", "ua", 1e6), ("q", "pc", 1e12),
             ("_a", "v", 1), ("_b", "mv", 1e3), ("_c", "uv", 1e6))
    for key, unit, scale in units:
        if name.startswith(key) or name.endswith(key):
            return f"{name}_{unit} = {value * scale:.6g}"
    raise ModelError(f"no unit for the parameter {name}")


def main():
    try:
        folder, header, netlist, vdd, temperature = trim.environment()
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad environment variable {error}", file=sys.stderr)
        return 2

    try:
        osdi = folder / "lulad.osdi"
        done = subprocess.run(["openvaf", str(MODEL / "lulad.va"), "-o", str(osdi)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0 or not osdi.is_file():
            raise ModelError(f"openvaf failed: {done.stdout.strip()[-400:]}")

        bias, bias_lines = bias_parameters(folder, header, netlist, vdd, temperature)
        blocks, block_lines = block_parameters(folder, header, netlist)
        fitted = {**bias, **blocks}

        write("period.sp", folder / "period.sp", header=header, netlist=netlist)
        simulate(folder / "period.sp", folder / "period.log")
        transistors = period_figures(folder / "period.raw")
        if not 4.2 <= transistors["first_bias9"] <= 4.8:
            raise ModelError(f"rail - vbias9 is {transistors['first_bias9']:.3f} V at the first command, "
                             "so the bias chain is off its on state")

        write("period_model.sp", folder / "period_model.sp", header=header, osdi=osdi,
              parameters=model_card(fitted))
        simulate(folder / "period_model.sp", folder / "period_model.log")
        model = period_figures(folder / "period_model.raw")
    except (ModelError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for line in bias_lines + block_lines:
        print(line)
    for name, value in fitted.items():
        print(printed(name, value))
    print(f"transistor_drive_power_uw = {transistors['drive'] * 1e6:.6g}")
    print(f"transistor_quiescent_uw = {transistors['quiescent'] * 1e6:.6g}")
    print(f"transistor_settle_ns = {transistors['settle'] * 1e9:.6g}")
    print(f"transistor_bias9_v = {transistors['bias9']:.6g}")
    print(f"drive_power_uw = {model['drive'] * 1e6:.6g}")
    print(f"quiescent_uw = {model['quiescent'] * 1e6:.6g}")
    print(f"settle_ns = {model['settle'] * 1e9:.6g}")
    print(f"bias9_v = {model['bias9']:.6g}")
    print(f"power_error_pct = {power_error_pct(model['drive'], transistors['drive']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
