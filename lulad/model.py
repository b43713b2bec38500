"""Fits model/lulad.va at one corner from block runs, and compares it with transistor periods of steps and of jumps.

python3 -m lulad.model, run by signoff as a command bench in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Every simulation is made here, at the corner of the run.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

STEPS = (0, 3, 6, 9, 6, 3, 0)
JUMPS = (0, 6, 0, 9, 3, 9, 0)

# output stage runs: release at t0 + n tstep, engage 2 tedge later
BLOCK_T0, BLOCK_STEP, BLOCK_EDGE = 1.5e-6, 1.5e-6, 100e-9
STAGE = ROOT / "benches" / "shifter_stage.inc"
DRIVERS = ("ven9", "voff6", "von6", "von3", "voff3", "ven0")

# the switch fit's search range
RON_OHM = (1.0, 1e5)
RVOLT_OHM_PER_V = (0.0, 2000.0)

# the periods' sequencer: 10 MHz, commands 90.5 ns ahead of the sampling edge
CLOCK_S = 100e-9
SAMPLE_S = 90.5e-9
LEVEL_OF_CODE = {0: 0, 1: 3, 3: 6, 2: 9}
COMMAND_SKEW_S = 10e-9

# at most two ngspice runs at once
WORKERS = 2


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


def step_points(time, out, start, stop, before, after, tolerance=TOLERANCE_V):
    """(10% time, settle time) of a step, seconds from start; settled is the last entry into tolerance before stop."""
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
    t10 = float(np.interp(0.1, fraction, time[index - 1:index + 1])) - start
    try:
        settled = measure.settle_time(time, out, after, start, stop, tolerance)
    except ValueError as error:
        raise ModelError(str(error)) from None
    if settled <= t10:
        raise ModelError("the output settled before it moved 10%")
    return t10, settled


def switch_voltage(remaining, ron, rvolt, series=SERIES_OHM):
    """Voltage across a switch of resistance ron + rvolt |v| in series with the load resistor, rail to piezo remaining."""
    linear = ron + series - rvolt * remaining
    return 2 * remaining * ron / (linear + np.sqrt(linear ** 2 + 4 * rvolt * remaining * ron))


def switch_times(size, ton, ron, rvolt, load=LOAD_F, series=SERIES_OHM, tolerance=TOLERANCE_V):
    """(10% time, settle time) of a step of size volts through a switch engaged ton after the start.

    The load charges through ron + rvolt |v| and the series resistor, so the time from a switch voltage
    of a down to b is C ((ron + Rs) ln(a / b) + rvolt (a - b) - Rs ln((ron + rvolt a) / (ron + rvolt b))).
    """
    size = abs(size)

    def span(high, low):
        a = switch_voltage(high, ron, rvolt, series)
        b = switch_voltage(low, ron, rvolt, series)
        return load * ((ron + series) * np.log(a / b) + rvolt * (a - b)
                       - series * np.log((ron + rvolt * a) / (ron + rvolt * b)))

    return ton + span(size, 0.9 * size), ton + span(size, tolerance)


def fit_switch(steps, load=LOAD_F, series=SERIES_OHM, tolerance=TOLERANCE_V):
    """(ton, ron, rvolt, worst error) of one switch and direction, least squares on each step's 10% and settle times.

    steps holds (size in volts, 10% time, settle time) with the times from the engage. Steps of one size
    cannot tell ron from rvolt, so rvolt stays 0 and the switch is the plain exponential.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 2 or steps.shape[1] != 3 or not len(steps):
        raise ModelError("a switch fit needs rows of step size, 10% time and settle time")
    if not np.all(np.isfinite(steps)):
        raise ModelError("a step reading is not a number")
    sizes, measured = np.abs(steps[:, 0]), steps[:, 1:]
    if np.any(sizes <= 2 * tolerance):
        raise ModelError("a step is too small to time")
    sloped = sizes.max() > 1.5 * sizes.min()

    low, high = np.log(RON_OHM[0]), np.log(RON_OHM[1])
    slope_low, slope_high = RVOLT_OHM_PER_V if sloped else (0.0, 0.0)
    points = 41
    for _ in range(14):
        ron = np.exp(np.linspace(low, high, points))[:, None]
        rvolt = np.linspace(slope_low, slope_high, points if sloped else 1)[None, :]
        predicted = np.array([switch_times(size, 0.0, ron, rvolt, load, series, tolerance) for size in sizes])
        residual = measured[:, :, None, None] - predicted
        ton = np.maximum(residual.mean(axis=(0, 1)), 0.0)
        cost = ((residual - ton) ** 2).sum(axis=(0, 1))
        row, column = np.unravel_index(np.argmin(cost), cost.shape)

        # next grid: three points either side of the best, inside the range
        centre, width = np.log(ron[row, 0]), (high - low) / (points - 1)
        low = max(centre - 3 * width, np.log(RON_OHM[0]))
        high = min(centre + 3 * width, np.log(RON_OHM[1]))
        if sloped:
            width = (slope_high - slope_low) / (points - 1)
            slope_low = max(rvolt[0, column] - 3 * width, RVOLT_OHM_PER_V[0])
            slope_high = min(rvolt[0, column] + 3 * width, RVOLT_OHM_PER_V[1])

    ron, rvolt, ton = float(ron[row, 0]), float(rvolt[0, column]), float(ton[row, column])
    if ron <= RON_OHM[0] * 1.001:
        raise ModelError(f"a step settles faster than the load alone allows ({series:g} ohm, {load:g} F)")
    if ron >= RON_OHM[1] * 0.999 or rvolt >= RVOLT_OHM_PER_V[1] * 0.999:
        raise ModelError(f"the switch fit ran out of its range at ron {ron:g} ohm, rvolt {rvolt:g} ohm/V")
    predicted = np.array([switch_times(size, ton, ron, rvolt, load, series, tolerance) for size in sizes])
    return ton, ron, rvolt, float(np.max(np.abs(measured - predicted)))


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


def settle_error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"the transistor settle is {transistors:g} s")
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

def bias_parameters(text, temperature):
    try:
        readings = trim.parse(text, [temperature])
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


def jump_stage(stage, drivers):
    """The block bench's circuit with its sequencer sources swapped for those of the jumps."""
    kept, dropped, skipping = [], set(), False
    for line in stage.splitlines():
        words = line.split()
        if words and words[0].lower() in DRIVERS:
            dropped.add(words[0].lower())
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    missing = sorted(set(DRIVERS) - dropped)
    if missing:
        raise ModelError(f"the block bench has no source {', '.join(missing)} to replace")
    return "\n".join(kept) + "\n\n" + drivers


def block_steps(vectors, levels):
    """[(before, after, release, stop, start volts, end volts, 10% time, settle time)] of a block run."""
    time, out = vectors["time"], raw.voltage(vectors, "piezo")
    rails = {0: np.zeros_like(time), 3: raw.voltage(vectors, "v3"), 6: raw.voltage(vectors, "v6"),
             9: raw.voltage(vectors, "v9")}
    releases = [BLOCK_T0 + index * BLOCK_STEP for index in range(len(levels) - 1)]
    stops = releases[1:] + [float(time[-1])]
    rows = []
    for release, stop, before, after in zip(releases, stops, levels, levels[1:]):
        engage = release + 2 * BLOCK_EDGE
        start_v = float(np.interp(release, time, out))
        target = float(np.interp(stop, time, rails[after]))
        t10, settled = step_points(time, out, engage, stop, start_v, target)
        rows.append((before, after, release, stop, start_v, float(np.interp(stop, time, out)), t10, settled))
    return rows


def block_parameters(steps_raw, jumps_raw):
    vectors = raw.read(steps_raw)
    time = vectors["time"]
    timed = {}
    extra = {supply: [] for supply in SUPPLIES}
    quiescent = {supply: [] for supply in SUPPLIES}
    lines = []
    for before, after, release, stop, start_v, end_v, t10, settled in block_steps(vectors, STEPS):
        timed.setdefault((after, "up" if after > before else "down"), []).append((end_v - start_v, t10, settled))
        for supply in SUPPLIES:
            charge, current = window_charge(time, raw.current(vectors, f"v{supply}"), release, stop)
            charge -= current * (stop - release)
            if supply == f"v{after}":
                charge -= LOAD_F * (end_v - start_v)
            extra[supply].append(charge)
            quiescent[supply].append(current)
        lines.append(f"step {before} to {after}: 10% at {t10 * 1e9:.2f} ns, settled at {settled * 1e9:.2f} ns "
                     "after the engage; " + ", ".join(f"{supply} {extra[supply][-1] * 1e12:.3f} pC"
                                                        for supply in SUPPLIES))
    for before, after, _, _, start_v, end_v, t10, settled in block_steps(raw.read(jumps_raw), JUMPS):
        timed.setdefault((after, "up" if after > before else "down"), []).append((end_v - start_v, t10, settled))
        lines.append(f"jump {before} to {after}: 10% at {t10 * 1e9:.2f} ns, settled at {settled * 1e9:.2f} ns "
                     "after the engage")

    fitted, switches = {}, {}
    for key, rows in timed.items():
        switches[key] = fit_switch(rows)
        ton, ron, rvolt, worst = switches[key]
        lines.append(f"switch {key[0]} {key[1]}: ton {ton * 1e9:.2f} ns, ron {ron:.1f} ohm, rvolt {rvolt:.2f} ohm/V, "
                     f"worst time error {worst * 1e9:.2f} ns over {len(rows)} steps")
    # a switch that the block runs only drive one way takes that way's figures for both
    for switch in SWITCHES:
        for way, other in (("up", "down"), ("down", "up")):
            key = (switch, way) if (switch, way) in switches else (switch, other)
            if key not in switches:
                raise ModelError(f"no step engages the {switch} V switch")
            ton, ron, rvolt, _ = switches[key]
            fitted.update({f"ton{switch}_{way}": ton, f"ron{switch}_{way}": ron, f"rvolt{switch}_{way}": rvolt})
    for supply in SUPPLIES:
        charges, worst = fit_charges(STEPS, extra[supply])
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

def period_levels(vectors, levels):
    """[(command, end, rail or None)] of each level after the first; bits that change within a few ns are one command."""
    commands = []
    for time, code in post.commands(vectors):
        if commands and time - commands[-1][0] < COMMAND_SKEW_S:
            commands[-1] = (commands[-1][0], code)
        else:
            commands.append((time, code))
    found = tuple([levels[0]] + [LEVEL_OF_CODE[code] for _, code in commands])
    if found != tuple(levels):
        raise ModelError(f"the period commands {'-'.join(map(str, found))}, not {'-'.join(map(str, levels))}")
    ends = [time for time, _ in commands[1:]] + [float(vectors["time"][-1])]
    return [(time, end, post.RAILS[code]) for (time, code), end in zip(commands, ends)]


def period_figures(path, levels=STEPS):
    path = Path(path)
    vectors = raw.read(path)
    time, out = vectors["time"], raw.voltage(vectors, "piezo")
    steps = period_levels(vectors, levels)
    starts = [start for start, _, _ in steps]
    pairs = [(raw.voltage(vectors, supply), raw.current(vectors, f"v{supply}")) for supply in SUPPLIES]
    total, quiescent, drive = drive_power(time, pairs, starts, float(time[-1]))
    try:
        settles = [measure.settle_time(time, out, post.target(vectors, rail, stop), start, stop)
                   for start, stop, rail in steps]
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}") from None
    bias9 = raw.voltage(vectors, "v9") - raw.voltage(vectors, "vbias9")
    return {"total": total, "quiescent": quiescent, "drive": drive, "settle": max(settles), "settles": settles,
            "bias9": float(bias9[-1]), "first_bias9": float(np.interp(starts[0], time, bias9))}


def model_card(fitted):
    timing = {"tclk": CLOCK_S, "tsample": SAMPLE_S}
    return " ".join(f"{name}={value:.6g}" for name, value in {**timing, **fitted}.items())


def printed(name, value):
    """A fitted parameter as a figure line, in the unit its name ends with."""
    units = (("ton", "ns", 1e9), ("toff", "ns", 1e9), ("ron", "ohm", 1), ("rvolt", "ohm_per_v", 1), ("iq_", "ua", 1e6),
             ("q", "pc", 1e12),
             ("_a", "v", 1), ("_b", "mv", 1e3), ("_c", "uv", 1e6))
    for key, unit, scale in units:
        if name.startswith(key) or name.endswith(key):
            return f"{name}_{unit} = {value * scale:.6g}"
    raise ModelError(f"no unit for the parameter {name}")


def run_all(decks):
    """Runs each (deck, log) with at most WORKERS at once; the logs' text in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda pair: simulate(*pair), decks))


def main():
    try:
        folder, header, netlist, vdd, temperature = trim.environment()
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad environment variable {error}", file=sys.stderr)
        return 2

    periods = {"period": ("steps", STEPS), "jumps": ("jumps", JUMPS)}
    try:
        osdi = folder / "lulad.osdi"
        done = subprocess.run(["openvaf", str(MODEL / "lulad.va"), "-o", str(osdi)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0 or not osdi.is_file():
            raise ModelError(f"openvaf failed: {done.stdout.strip()[-400:]}")

        # fits and transistor periods, two at a time; the block runs are short, so they go first
        trim.write_deck(folder / "bias.sp", header, netlist, vdd, [temperature])
        (folder / "jump_stage.inc").write_text(jump_stage(STAGE.read_text(), (MODEL / "jump_drivers.sp").read_text()))
        write("blocks.sp", folder / "blocks.sp", header=header, netlist=netlist, stage=STAGE,
              levels="adjacent 3 V steps", name="blocks")
        write("blocks.sp", folder / "jump_blocks.sp", header=header, netlist=netlist, stage=folder / "jump_stage.inc",
              levels="jumps 0-6-0-9-3-9-0", name="jump_blocks")
        for name, (levels, _) in periods.items():
            write("period.sp", folder / f"{name}.sp", header=header, netlist=netlist, levels=levels, name=name)
        names = ["bias", "blocks", "jump_blocks", *periods]
        texts = run_all([(folder / f"{name}.sp", folder / f"{name}.log") for name in names])

        bias, bias_lines = bias_parameters(texts[0], temperature)
        blocks, block_lines = block_parameters(folder / "blocks.raw", folder / "jump_blocks.raw")
        fitted = {**bias, **blocks}
        transistors = {name: period_figures(folder / f"{name}.raw", sequence)
                       for name, (_, sequence) in periods.items()}
        for name, figures in transistors.items():
            if not 4.2 <= figures["first_bias9"] <= 4.8:
                raise ModelError(f"{name}: rail - vbias9 is {figures['first_bias9']:.3f} V at the first command, "
                                 "so the bias chain is off its on state")

        for name, (levels, _) in periods.items():
            write("period_model.sp", folder / f"{name}_model.sp", header=header, osdi=osdi,
                  parameters=model_card(fitted), levels=levels, name=f"{name}_model")
        run_all([(folder / f"{name}_model.sp", folder / f"{name}_model.log") for name in periods])
        model = {name: period_figures(folder / f"{name}_model.raw", sequence)
                 for name, (_, sequence) in periods.items()}
        errors = {name: (model[name]["settle"] - transistors[name]["settle"],
                         settle_error_pct(model[name]["settle"], transistors[name]["settle"]))
                  for name in periods}
        power_errors = {name: power_error_pct(model[name]["drive"], transistors[name]["drive"]) for name in periods}
    except (ModelError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for line in bias_lines + block_lines:
        print(line)
    for name, (_, sequence) in periods.items():
        for before, after, measured, modelled in zip(sequence, sequence[1:], transistors[name]["settles"],
                                                     model[name]["settles"]):
            print(f"{name} {before} to {after}: settled {measured * 1e9:.1f} ns after the command on the transistors, "
                  f"{modelled * 1e9:.1f} ns on the model")
    for name, value in fitted.items():
        print(printed(name, value))

    # the steps period keeps the figure names that the specification rows read
    steps, jumps = transistors["period"], transistors["jumps"]
    print(f"transistor_drive_power_uw = {steps['drive'] * 1e6:.6g}")
    print(f"transistor_quiescent_uw = {steps['quiescent'] * 1e6:.6g}")
    print(f"transistor_settle_ns = {steps['settle'] * 1e9:.6g}")
    print(f"transistor_bias9_v = {steps['bias9']:.6g}")
    print(f"drive_power_uw = {model['period']['drive'] * 1e6:.6g}")
    print(f"quiescent_uw = {model['period']['quiescent'] * 1e6:.6g}")
    print(f"settle_ns = {model['period']['settle'] * 1e9:.6g}")
    print(f"bias9_v = {model['period']['bias9']:.6g}")
    print(f"power_error_pct = {power_errors['period']:.6g}")
    print(f"steps_settle_error_ns = {errors['period'][0] * 1e9:.6g}")
    print(f"steps_settle_error_pct = {errors['period'][1]:.6g}")
    print(f"transistor_jumps_drive_power_uw = {jumps['drive'] * 1e6:.6g}")
    print(f"transistor_jumps_settle_ns = {jumps['settle'] * 1e9:.6g}")
    print(f"jumps_drive_power_uw = {model['jumps']['drive'] * 1e6:.6g}")
    print(f"jumps_settle_ns = {model['jumps']['settle'] * 1e9:.6g}")
    print(f"jumps_power_error_pct = {power_errors['jumps']:.6g}")
    print(f"jumps_settle_error_ns = {errors['jumps'][0] * 1e9:.6g}")
    print(f"jumps_settle_error_pct = {errors['jumps'][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
