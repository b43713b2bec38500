"""Figures of lulad6's whole-circuit benches, from the raw file and netlist of one run.

python3 -m lulad.post6 drive | power_up, run by signoff after the deck, in the project's root with SIGNOFF_DIR set.
"""

import sys

import numpy as np

from . import post, raw

SUPPLIES = ("vvdd", "vv1p8", "vv3p6", "vv5p4", "vv7p2", "vv9")
# gray code of level2 level1 level0; codes 100 and 101 name no level
RAILS = {0b000: None, 0b001: "v1p8", 0b011: "v3p6", 0b010: "v5p4", 0b110: "v7p2", 0b111: "v9"}
STEPS = 10
BIASES = ("vbias9", "vbias7", "vbias5")
# floating shifters by domain: (driver, output, rail of the domain)
SHIFTERS = {
    "9": (("en9", "g9"), ("off7", "p7u"), ("off5", "p5u")),
    "7": (("on7", "p7d"), ("on3", "p3u")),
    "5": (("on5", "p5d"), ("on1", "p1u")),
}
DOMAIN_RAILS = {"9": "v9", "7": "v7p2", "5": "v5p4"}
# the latch swings 4.5 V below its rail, so mid-swing is 2.25 V below it
HALF_SWING_V = 2.25
# the whole period runs at 80 kHz, so a level is held 1.25 us; settled to 60 mV within 1 us,
# it is taken as quiescent over the last 0.25 us
QUIESCENT_SPAN = 0.25e-6


def levels(vectors):
    """[(command, end, rail or None)] of the ten levels after 0, the last ending with the data."""
    steps = post.commands(vectors, 3)
    if len(steps) != STEPS:
        raise ValueError(f"the bench should command {STEPS} steps, and {len(steps)} were found")
    unknown = [code for _, code in steps if code not in RAILS]
    if unknown:
        raise ValueError(f"the bench commands code {unknown[0]:03b}, which names no level")
    ends = [start for start, _ in steps[1:]] + [float(vectors["time"][-1])]
    return [(start, stop, RAILS[code]) for (start, code), stop in zip(steps, ends)]


def crossings(time, volts, level):
    """[(time, rising)] of every crossing of level, interpolated."""
    above = volts > level
    found = []
    for index in np.flatnonzero(np.diff(above.astype(int))) + 1:
        t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
        found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(above[index])))
    return found


def shifter_delays(vectors):
    """{domain: (worst delay, lines)}, from each driver edge at VDD/2 to its shifter output at mid-swing.
    The shifter inverts, so each output edge answers the driver edge of the other sense before it."""
    time, half = vectors["time"], float(np.median(raw.voltage(vectors, "vdd"))) / 2
    found = {}
    for domain, pairs in SHIFTERS.items():
        mid = raw.voltage(vectors, DOMAIN_RAILS[domain]) - HALF_SWING_V
        worst, lines = 0.0, []
        for driver, output in pairs:
            inputs = crossings(time, raw.voltage(vectors, f"xdut.{driver}"), half)
            outputs = crossings(time, raw.voltage(vectors, f"xdut.{output}") - mid, 0.0)
            if not inputs:
                raise ValueError(f"{driver} never switches")
            delays = []
            nexts = [at for at, _ in inputs[1:]] + [float(time[-1])]
            for (edge, rising), following in zip(inputs, nexts):
                answers = [at for at, up in outputs if edge < at < following and up != rising]
                if not answers:
                    raise ValueError(f"{output} never answers the {driver} edge at {edge * 1e6:.4f} us")
                delays.append(answers[0] - edge)
            worst = max(worst, max(delays))
            lines.append(f"{driver} to {output}: {len(delays)} edges, worst {max(delays) * 1e9:.2f} ns")
        found[domain] = (worst, lines)
    return found


def drive(folder):
    vectors = raw.read(folder / "drive.raw")
    lines, figures = post.drive_lines(vectors, levels(vectors), SUPPLIES, QUIESCENT_SPAN)
    for domain, (delay, delay_lines) in shifter_delays(vectors).items():
        lines += delay_lines
        figures.append(f"delay{domain}_ns = {delay * 1e9:.6g}")
    return lines + figures + post.soa_lines(folder, vectors)


def power_up(folder):
    vectors = raw.read(folder / "power_up.raw")
    time = vectors["time"]
    ramp_end = post.supplies_up(vectors, SUPPLIES)
    lines = [f"supplies up at {ramp_end * 1e6:.3f} us"]
    for name in BIASES:
        settle = post.settle_shown(time, raw.voltage(vectors, name), ramp_end,
                                   f"{name} is not shown settled: it entered its final band less than 5 us before the run ended")
        lines.append(f"{name}_settle_us = {settle * 1e6:.6g}")
    return lines + post.soa_lines(folder, vectors)


def main(argv):
    post.run(argv, {"drive": drive, "power_up": power_up}, "lulad.post6")


if __name__ == "__main__":
    main(sys.argv[1:])
