"""Figures of the whole-circuit benches, from the raw file and netlist of one run.

python3 -m lulad.post drive | power_up | vdd_fast | together | supply_order | vdd_absent | rails_reapplied | stage | bias_up, run by signoff after the deck, in the project's root with SIGNOFF_DIR set.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, raw, soa

SUPPLIES = ("vvdd", "vv3", "vv6", "vv9")
RAILS = {0: None, 1: "v3", 3: "v6", 2: "v9"}  # gray code of level1 level0


def soa_lines(folder, vectors, start=None):
    found = netlist.devices([folder / "run.sp"])
    if start is not None:
        kept = vectors["time"] >= start
        vectors = {name: values[kept] for name, values in vectors.items()}
    worst = soa.check(vectors, found)
    lines = [f"soa: {len(found)} MOS devices checked"]
    for key, item in worst.items():
        lines.append(f"soa: worst {key} {item.value:.4f} V on {item.device} at {item.time * 1e6:.4f} us")
        lines.append(f"{key}_max_v = {item.value:.6g}")
    return lines


def commands(vectors, width=2):
    """[(time, level code)] at each change of the level pins, from their crossings of half the supply."""
    time, half = vectors["time"], raw.voltage(vectors, "vdd") / 2
    code = sum((raw.voltage(vectors, f"level{bit}") > half).astype(int) << bit for bit in range(width))
    changes = np.flatnonzero(np.diff(code)) + 1
    return [(float(time[index]), int(code[index])) for index in changes]


def levels(vectors):
    """[(command, end, rail or None)] of the six levels of 0-3-6-9-6-3-0, the last ending with the data."""
    steps = commands(vectors)
    if len(steps) != 6:
        raise ValueError(f"the bench should command six steps, and {len(steps)} were found")
    ends = [start for start, _ in steps[1:]] + [float(vectors["time"][-1])]
    return [(start, stop, RAILS[code]) for (start, code), stop in zip(steps, ends)]


def target(vectors, rail, at):
    """The voltage of a level's rail at one instant, 0 V for level 0."""
    return float(np.interp(at, vectors["time"], raw.voltage(vectors, rail))) if rail else 0.0


def drive(folder):
    vectors = raw.read(folder / "drive.raw")
    lines, figures = drive_lines(vectors, levels(vectors), SUPPLIES)
    return lines + figures + soa_lines(folder, vectors)


def drive_lines(vectors, steps, supplies, span=0.5e-6):
    """(step and level lines, figure lines) of a drive over [(command, end, rail or None)], with the
    quiescent power taken over the last span of each level."""
    time, out = vectors["time"], raw.voltage(vectors, "piezo")
    pairs = [(raw.voltage(vectors, source[1:]), raw.current(vectors, source)) for source in supplies]
    ends = [stop for _, stop, _ in steps]
    lines, settles, errors = [], [], []
    previous = "0"
    for start, stop, name in steps:
        target_v = target(vectors, name, stop)
        settle = measure.settle_time(time, out, target_v, start, stop)
        error = measure.hold_error(time, out, target_v, stop)
        settles.append(settle)
        errors.append(error)
        label = name or "0"
        lines.append(f"step {previous} to {label}: settled {settle * 1e9:.1f} ns after the command, {error * 1e3:.2f} mV from the rail at the end")
        previous = label
    worst, each = measure.quiescent_power(time, pairs, ends, span)
    for (_, _, name), power in zip(steps, each):
        lines.append(f"level {name or '0'}: {power * 1e6:.2f} uW over the last {span * 1e6:g} us")
    figures = [f"hold_error_mv = {max(errors) * 1e3:.6g}",
               f"settle_ns = {max(settles) * 1e9:.6g}",
               f"power_uw = {measure.mean_power(time, pairs, steps[0][0], ends[-1]) * 1e6:.6g}",
               f"quiescent_uw = {worst * 1e6:.6g}"]
    return lines, figures


DRIVERS = ("en9", "off6", "on6", "on3", "off3", "en0")
STAGE_RAILS = ("v3", "v6", "v9", "v6", "v3", None)


def sequences(vectors, gap=0.5e-6):
    """The first driver edge of each sequence, edges closer than gap taken as one sequence."""
    time, half = vectors["time"], raw.voltage(vectors, "vdd") / 2
    edges = []
    for name in DRIVERS:
        high = raw.voltage(vectors, name) > half
        edges += [float(time[index]) for index in np.flatnonzero(np.diff(high.astype(int))) + 1]
    firsts = []
    for edge in sorted(edges):
        if not firsts or edge - last > gap:
            firsts.append(edge)
        last = edge
    return firsts


def stage(folder):
    vectors = raw.read(folder / "stage.raw")
    time, out = vectors["time"], raw.voltage(vectors, "piezo")
    firsts = sequences(vectors)
    # S0 is turned on once before the steps, to set the load at 0 V
    if len(firsts) != len(STAGE_RAILS) + 1:
        raise ValueError(f"the bench should drive one preset and six sequences, and {len(firsts)} were found")
    starts = [edge - 100e-9 for edge in firsts[1:]]
    ends = starts[1:] + [float(time[-1])]
    lines, settles, previous = [], [], "0"
    for start, stop, rail in zip(starts, ends, STAGE_RAILS):
        settle = measure.settle_time(time, out, target(vectors, rail, stop), start, stop)
        settles.append(settle)
        lines.append(f"step {previous} to {rail or '0'}: settled {settle * 1e9:.1f} ns after {start * 1e6:.3f} us")
        previous = rail or "0"
    lines.append(f"settle_ns = {max(settles) * 1e9:.6g}")
    return lines + soa_lines(folder, vectors)


def bias_up(folder):
    worst, lines = {}, []
    for order in ("rails_first", "vdd_first"):
        vectors = raw.read(folder / f"bias_up_{order}.raw")
        time = vectors["time"]
        ramp_end = supplies_up(vectors, ("vvdd", "vv6", "vv9"))
        for name in ("vbias9", "vbias6"):
            settle = settle_shown(time, raw.voltage(vectors, name), ramp_end,
                                  f"{order}: {name} is not shown settled: it entered its final band less than 5 us before the run ended")
            lines.append(f"{order}: {name} settled {settle * 1e6:.3f} us after the supplies were up at {ramp_end * 1e6:.3f} us")
            worst[name] = max(worst.get(name, 0.0), settle)
        found = peaks(vectors)
        lines += [f"{order}: {line}" for line in peak_lines(found)]
        for bias, (_, peak, _) in found.items():
            worst[f"{bias}_peak"] = max(worst.get(f"{bias}_peak", peak), peak)
    lines += [f"{name}_settle_us = {worst[name] * 1e6:.6g}" for name in ("vbias9", "vbias6")]
    lines += [f"bias9_peak_v = {worst['vbias9_peak']:.6g}", f"bias6_peak_v = {worst['vbias6_peak']:.6g}"]
    return lines


def settle_shown(time, volts, start, refusal):
    """Seconds from start until volts stays within its final band, which must be entered at least
    5 us before the data ends, so that the final value is shown and not merely the last sample."""
    settle = measure.settle_after(time, volts, start)
    if start + settle > time[-1] - 5e-6:
        raise ValueError(refusal)
    return settle


def power_up(folder):
    vectors = raw.read(folder / "power_up.raw")
    time = vectors["time"]
    ramp_end = supplies_up(vectors, SUPPLIES)
    lines = [f"supplies up at {ramp_end * 1e6:.3f} us"]
    for name in ("vbias9", "vbias6"):
        settle = settle_shown(time, raw.voltage(vectors, name), ramp_end,
                              f"{name} is not shown settled: it entered its final band less than 5 us before the run ended")
        lines.append(f"{name}_settle_us = {settle * 1e6:.6g}")
    return lines + soa_lines(folder, vectors)


def peaks(vectors):
    """{bias: (rail, peak of rail - bias, its time)} for both domains."""
    found = {}
    for rail, bias in (("v9", "vbias9"), ("v6", "vbias6")):
        across = raw.voltage(vectors, rail) - raw.voltage(vectors, bias)
        index = int(np.argmax(across))
        found[bias] = (rail, float(across[index]), float(vectors["time"][index]))
    return found


def peak_lines(found):
    return [f"{rail} - {bias} peaks at {peak:.4f} V at {at * 1e6:.3f} us" for bias, (rail, peak, at) in found.items()]


def bias_peaks(vectors):
    return peak_lines(peaks(vectors))


def vdd_fast(folder):
    return ramped(folder, "vdd_fast")


def together(folder):
    return ramped(folder, "together")


def ramped(folder, bench):
    vectors = raw.read(folder / f"{bench}.raw")
    return bias_peaks(vectors) + soa_lines(folder, vectors)


def rails_reapplied(folder):
    vectors = raw.read(folder / "rails_reapplied.raw")
    time = vectors["time"]
    first = commands(vectors)
    if not first:
        raise ValueError("the bench should command a level after the rails are back, and none was found")
    command = first[0][0]
    lines = []
    for rail, bias in (("v9", "vbias9"), ("v6", "vbias6")):
        volts = raw.voltage(vectors, rail)
        across = volts - raw.voltage(vectors, bias)
        full = float(np.max(volts))
        up = np.flatnonzero(volts >= 0.99 * full)
        down = np.flatnonzero((volts < 0.01 * full) & (time < command) & (time > time[up[0]]))
        if not len(down):
            raise ValueError(f"{rail} is never removed before the command")
        window = (time > time[down[-1]]) & (time < command)
        settled = (time >= command - 1e-6) & (time < command)
        peak = float(np.max(across[window]))
        final = float(np.mean(across[settled]))
        lines.append(f"{rail} - {bias}: {final:.4f} V settled, peak {peak:.4f} V after the rail returned")
        lines.append(f"bias{rail[1:]}_peak_v = {peak:.6g}")
        lines.append(f"bias{rail[1:]}_rise_v = {peak - final:.6g}")
    return lines + soa_lines(folder, vectors)


def supply_order(folder):
    vectors = raw.read(folder / "supply_order.raw")
    time = vectors["time"]
    lines = bias_peaks(vectors)
    biases = {name: raw.voltage(vectors, name) for name in ("vbias9", "vbias6")}
    worst = dict.fromkeys(biases, 0.0)
    for start, stop in supply_windows(time, [raw.voltage(vectors, name) for name in ("vdd", "vref")]):
        kept = (time >= start) & (time <= stop)
        for name, volts in biases.items():
            settle = settle_shown(time[kept], volts[kept], start,
                                  f"{name} is not shown settled after the supplies came up at {start * 1e6:.3f} us")
            lines.append(f"supplies up at {start * 1e6:.3f} us: {name} settled {settle * 1e6:.3f} us later")
            worst[name] = max(worst[name], settle)
    lines += [f"{name}_settle_us = {settle * 1e6:.6g}" for name, settle in worst.items()]
    return lines + soa_lines(folder, vectors)


def supply_windows(time, supplies, share=0.99):
    """[(start, stop)] of each stretch with every supply at its full value, from the later rise to the next fall.
    Full is within 1%, so that a few millivolts coupled onto vref through its source resistance end no window."""
    full = np.logical_and.reduce([volts >= share * float(np.max(volts)) for volts in supplies])
    edges = np.flatnonzero(np.diff(full.astype(int))) + 1
    rises = [int(index) for index in edges if full[index]]
    falls = [int(index) for index in edges if not full[index]]
    if full[0] or not rises:
        raise ValueError("the supplies must start below their full values and reach them")
    windows = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        stop = time[after[0] - 1] if after else time[-1]
        windows.append((float(time[rise]), float(stop)))
    return windows


def vdd_absent(folder):
    vectors = raw.read(folder / "vdd_absent.raw")
    time = vectors["time"]
    amps = sum(raw.current(vectors, source) for source in SUPPLIES[1:])
    drawn = measure.mean_power(time, [(np.ones_like(time), amps)], time[0], time[-1])
    lines = [f"vbias9 {raw.voltage(vectors, 'vbias9')[-1]:.4f} V, vbias6 {raw.voltage(vectors, 'vbias6')[-1]:.4f} V"]
    lines.append(f"out_v = {float(np.max(np.abs(raw.voltage(vectors, 'piezo')))):.6g}")
    lines.append(f"rail_current_ua = {drawn * 1e6:.6g}")
    # The ramp itself is judged in rails_first, whose VDD is 0 V for its first 10 us, at a finer step.
    hold = supplies_up(vectors, SUPPLIES[1:]) + 10e-6
    held = time >= hold
    drives = {name: drive[held] for name, drive in switch_drives(vectors).items()}
    for name, drive in drives.items():
        lines.append(f"{name}: largest gate drive {float(np.max(drive)):.4f} V in the hold")
    lines.append(f"switch_drive_v = {max(float(np.max(drive)) for drive in drives.values()):.6g}")
    return lines + [f"hold from {hold * 1e6:.3f} us"] + soa_lines(folder, vectors, hold)


def switch_drives(vectors):
    """Gate drive of each output switch at each instant, the source taken by potential, positive towards on."""
    def node(name):
        return raw.voltage(vectors, name)

    out = node("out")
    return {
        "S9": np.maximum(node("v9"), out) - node("xdut.g9"),
        "S6": np.maximum(node("v6"), out) - node("xdut.xout.g6"),
        "S3": node("xdut.xout.g3") - np.minimum(node("v3"), out),
        "S0": node("xdut.g0") - np.minimum(0.0, out),
    }


def supply_up(time, volts, share=0.999):
    """The first instant at which a supply reaches its final value (within 0.1%)."""
    final = volts[-1]
    if not final > 0:
        raise ValueError("a supply ends at or below 0 V")
    reached = np.flatnonzero(volts >= share * final)
    return float(time[reached[0]])


def supplies_up(vectors, sources):
    """The end of the later ramp of these supply sources."""
    return max(supply_up(vectors["time"], raw.voltage(vectors, source[1:])) for source in sources)


def run(argv, benches, module="lulad.post"):
    """Print the figures of the bench named in argv, from the run folder in SIGNOFF_DIR."""
    if len(argv) != 1 or argv[0] not in benches:
        raise SystemExit(f"usage: python3 -m {module} {'|'.join(benches)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = benches[argv[0]](folder)
    except ValueError as error:
        raise SystemExit(f"{module} {argv[0]}: {error}") from None
    print("\n".join(lines))


def main(argv):
    run(argv, {"drive": drive, "power_up": power_up, "vdd_fast": vdd_fast, "together": together,
               "supply_order": supply_order, "vdd_absent": vdd_absent, "rails_reapplied": rails_reapplied,
               "stage": stage, "bias_up": bias_up})


if __name__ == "__main__":
    main(sys.argv[1:])
