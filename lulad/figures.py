"""python3 -m lulad.figures RUN [FOLDER]: the datasheet's plots, from the folder of one sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from . import model, post, raw, trim  # noqa: E402

CORNERS = {
    "tt_27C_1v80": ("tt, 27 C, VDD 1.80 V", 27.0, "black"),
    "ss_n40C_1v62": ("ss, -40 C, VDD 1.62 V", -40.0, "tab:blue"),
    "ff_105C_1v98": ("ff, 105 C, VDD 1.98 V", 105.0, "tab:red"),
}
TYPICAL = "tt_27C_1v80"
SUPPLIES = {"vdd": "vvdd", "v3": "vv3", "v6": "vv6", "v9": "vv9"}
SUPPLY_COLORS = {"vdd": "tab:gray", "v3": "tab:green", "v6": "tab:orange", "v9": "tab:purple"}
CLOCK_PERIOD_S = 100e-9
BAND_V = 0.060
WINDOW_V = (4.2, 4.8)
WIDTH_IN = 8.0
DPI = 100
PNG_METADATA = {"Software": "python3 -m lulad.figures, with matplotlib"}

plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8,
                     "legend.framealpha": 0.9})


# reading the run

def bench_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path


def load(path, nodes=(), sources=()):
    """{name: array} of time, the node voltages and the source currents, each of which must be saved."""
    vectors = raw.read(path)
    loaded = {"time": vectors["time"]}
    for node in nodes:
        try:
            loaded[node] = raw.voltage(vectors, node)
        except ValueError:
            raise ValueError(f"{path}: no vector v({node})") from None
    for source in sources:
        try:
            loaded[source] = raw.current(vectors, source)
        except ValueError:
            raise ValueError(f"{path}: no vector i({source})") from None
    return loaded


def drive_steps_of(vectors, path):
    try:
        return post.levels(vectors)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def trim_readings(run, corner, temperatures):
    path = bench_file(run, "trim", corner, "trim.log")
    try:
        return trim.parse(path.read_text(errors="replace"), temperatures)
    except trim.TrimError as error:
        raise ValueError(f"{path}: {error}") from None


def trim_samples(run):
    """[(die number, folder name)] of the mismatch dies at the typical corner, by die number."""
    folder = Path(run) / "spec" / "trim"
    pattern = re.compile(rf"^{TYPICAL}_sample_(\d+)$")
    found = [(int(match[1]), entry.name) for entry in folder.glob(f"{TYPICAL}_sample_*")
             if (match := pattern.match(entry.name)) and entry.is_dir()]
    if not found:
        raise ValueError(f"{folder}: no mismatch dies ({TYPICAL}_sample_N)")
    return sorted(found)


# plot helpers

def corner_legend(owner, location="best", extra=(), columns=1):
    handles = [Line2D([], [], color=color, label=label) for label, _, color in CORNERS.values()]
    owner.legend(handles=handles + list(extra), loc=location, ncol=columns)


def save(figure, png):
    figure.savefig(png, dpi=DPI, metadata=PNG_METADATA)
    plt.close(figure)
    print(f"wrote {png}")


# output stepping at tt with the supply currents

def running_mean(time, values, span):
    """Mean of values over the span before each instant, from the first full span on."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    mean = (charge - np.interp(time - span, time, charge)) / span
    return np.where(time - span >= time[0], mean, np.nan)


def drive_steps(run, png):
    path = bench_file(run, "drive", TYPICAL, "drive.raw")
    vectors = load(path, ("piezo", "vdd", "level0", "level1"), SUPPLIES.values())
    steps = drive_steps_of(vectors, path)
    time = (vectors["time"] - steps[0][0]) * 1e6
    shown = time >= -0.3
    # supply currents drawn, positive out of the source
    drawn = {name: -vectors[source] * 1e6 for name, source in SUPPLIES.items()}

    figure, (output, currents) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.4), sharex=True, layout="constrained")
    output.plot(time[shown], vectors["piezo"][shown], color="black", linewidth=1.2)
    output.set_ylabel("out (V)")
    output.set_yticks([0, 3, 6, 9])

    # symlog, so that the bias currents of a few microamperes show beside the milliampere load edges
    for name in ("v3", "v6", "v9"):
        currents.plot(time[shown], drawn[name][shown], color=SUPPLY_COLORS[name], linewidth=0.9, label=name)

    # the sequencer's clock edges draw spikes of several hundred uA from VDD every 100 ns, which would hide the rails
    mean = running_mean(vectors["time"], drawn["vdd"], CLOCK_PERIOD_S)
    currents.plot(time[shown], mean[shown], color=SUPPLY_COLORS["vdd"], linewidth=1.2,
                  label="VDD, mean over a clock period")
    currents.set_yscale("symlog", linthresh=10, linscale=0.8)
    currents.set_ylabel("current drawn (uA)")
    currents.set_xlabel("time after the first level command (us)")
    currents.set_xlim(time[shown][0], time[-1])
    currents.legend(loc="upper right", ncol=4)
    save(figure, png)


# settle of the six steps across the corners

def drive_settle(run, png):
    figure, panels = plt.subplots(2, 3, figsize=(WIDTH_IN, 4.8), sharex=True, sharey=True, layout="constrained")
    span_ns = 1000.0
    labels = None
    for corner, (_, _, color) in CORNERS.items():
        path = bench_file(run, "drive", corner, "drive.raw")
        vectors = load(path, ("piezo", "vdd", "level0", "level1", "v3", "v6", "v9"))
        time, out = vectors["time"], vectors["piezo"]
        steps = drive_steps_of(vectors, path)
        names = []
        previous = "0"
        for axes, (start, stop, rail) in zip(panels.flat, steps):
            kept = (time >= start) & (time <= min(stop, start + span_ns * 1e-9))
            target = vectors[rail][kept] if rail else 0.0
            distance = np.abs(out[kept] - target)
            axes.plot((time[kept] - start) * 1e9, np.maximum(distance, 1e-6), color=color, linewidth=1.0)
            names.append(f"{previous} to {rail or '0'}")
            previous = rail or "0"
        if labels is None:
            labels = names
        elif names != labels:
            raise ValueError(f"{path}: the steps {names} differ from those at {TYPICAL}, {labels}")

    for axes, label in zip(panels.flat, labels):
        axes.axhspan(1e-6, BAND_V, color="tab:green", alpha=0.12, linewidth=0)
        axes.axhline(BAND_V, color="tab:green", linewidth=0.8)
        axes.text(0.96, 0.93, label, transform=axes.transAxes, ha="right", va="top",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    panels[0, 0].set_yscale("log")
    panels[0, 0].set_ylim(1e-5, 10)
    panels[0, 0].set_xlim(0, span_ns)
    for axes in panels[:, 0]:
        axes.set_ylabel("|out - target| (V)")
    for axes in panels[1]:
        axes.set_xlabel("time after the command (ns)")
    band = Line2D([], [], color="tab:green", label="60 mV")
    corner_legend(figure, "outside upper center", [band], columns=4)
    save(figure, png)


# bias rails at power-up in both supply orders

def power_up(run, png):
    orders = {"rails_first": "rails, then VDD", "vdd_first": "VDD, then rails"}
    figure, panels = plt.subplots(3, 2, figsize=(WIDTH_IN, 6.4), sharex="col", sharey="row", layout="constrained",
                                  gridspec_kw={"height_ratios": [1.3, 0.8, 2.0]})
    for column, (bench, order) in enumerate(orders.items()):
        rails, supply, bias = panels[:, column]
        for corner, (_, _, color) in CORNERS.items():
            path = bench_file(run, bench, corner, "power_up.raw")
            vectors = load(path, ("vdd", "v3", "v6", "v9", "vbias9", "vbias6"))
            time = vectors["time"] * 1e6
            for name in ("v3", "v6", "v9"):
                rails.plot(time, vectors[name], color=color, linewidth=0.9)
            supply.plot(time, vectors["vdd"], color=color, linewidth=0.9)
            bias.plot(time, vectors["v9"] - vectors["vbias9"], color=color, linewidth=1.0)
            bias.plot(time, vectors["v6"] - vectors["vbias6"], color=color, linewidth=1.0, linestyle="--")
        rails.text(0.98, 0.06, order, transform=rails.transAxes, ha="right", va="bottom",
                   bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
        bias.set_xlabel("time (us)")
        bias.set_xlim(0, time[-1])

    panels[0, 0].set_ylabel("v3, v6, v9 (V)")
    panels[0, 0].set_yticks([0, 3, 6, 9])
    panels[1, 0].set_ylabel("VDD (V)")
    panels[2, 0].set_ylabel("rail - vbias (V)")
    styles = [Line2D([], [], color="gray", label="v9 - vbias9"),
              Line2D([], [], color="gray", linestyle="--", label="v6 - vbias6")]
    corner_legend(panels[2, 1], "lower right", styles)
    save(figure, png)


# trim transfer and the untrimmed spread

def trim_plot(run, png):
    figure, (transfer, spread) = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.0), sharey=True, layout="constrained",
                                              gridspec_kw={"width_ratios": [2.2, 1]})
    codes = np.array(trim.CODES)
    for corner, (_, temperature, color) in CORNERS.items():
        temperatures = [trim.SEARCH_TEMP] if temperature == trim.SEARCH_TEMP else [trim.SEARCH_TEMP, temperature]
        readings = trim_readings(run, corner, temperatures)
        bias9 = [readings[temperature, code][0] for code in codes]
        bias6 = [readings[temperature, code][1] for code in codes]
        transfer.plot(codes, bias9, color=color, linewidth=1.0, marker=".", markersize=3)
        transfer.plot(codes, bias6, color=color, linewidth=1.0, linestyle="--")
        chosen = trim.figures(readings, temperature)["trim_code"]
        transfer.plot(chosen, readings[temperature, chosen][0], color=color, marker="o", markersize=6,
                      markerfacecolor="none", linestyle="none")
    transfer.axhspan(*WINDOW_V, color="tab:green", alpha=0.08, linewidth=0)
    for edge in WINDOW_V:
        transfer.axhline(edge, color="tab:green", linewidth=0.8)
    transfer.set_xlim(-0.5, codes[-1] + 0.5)
    transfer.set_xticks(range(0, 32, 4))
    transfer.set_xlabel("trim code")
    transfer.set_ylabel("rail - vbias (V)")
    styles = [Line2D([], [], color="gray", marker=".", markersize=3, label="v9 - vbias9"),
              Line2D([], [], color="gray", linestyle="--", label="v6 - vbias6"),
              Line2D([], [], color="gray", marker="o", markerfacecolor="none", linestyle="none",
                     label="trimmed code, v9")]
    corner_legend(transfer, "upper left", styles)

    dies = trim_samples(run)
    values = np.array([trim_readings(run, name, [trim.SEARCH_TEMP])[trim.SEARCH_TEMP, trim.NOMINAL_CODE]
                       for _, name in dies])
    # spread the dots sideways in a fixed pattern so that close values stay visible
    offsets = (np.arange(len(dies)) % 7 - 3) * 0.045
    for position, column in ((0, 0), (1, 1)):
        spread.plot(position + offsets, values[:, column], linestyle="none", marker="o", markersize=4,
                    color="black", alpha=0.7)
    spread.axhspan(*WINDOW_V, color="tab:green", alpha=0.08, linewidth=0)
    for edge in WINDOW_V:
        spread.axhline(edge, color="tab:green", linewidth=0.8)
    spread.set_xlim(-0.6, 1.6)
    spread.set_xticks([0, 1], ["v9 - vbias9", "v6 - vbias6"])
    spread.grid(axis="x", visible=False)
    spread.set_xlabel(f"code {trim.NOMINAL_CODE}, {len(dies)} dies at tt")
    save(figure, png)


# the model against its own transistor period

def model_plot(run, png):
    figure, (output, power) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4), width_ratios=(2, 1), layout="constrained")
    path = bench_file(run, "model", TYPICAL, "period.raw")
    transistors = load(path, ("piezo", "vdd", "level0", "level1"))
    modelled = load(bench_file(run, "model", TYPICAL, "period_model.raw"), ("piezo",))
    start = drive_steps_of(transistors, path)[0][0]
    output.plot((transistors["time"] - start) * 1e6, transistors["piezo"], color="black", linewidth=1.6,
                label="transistors")
    output.plot((modelled["time"] - start) * 1e6, modelled["piezo"], color="tab:red", linewidth=0.9,
                linestyle="--", label="model")
    output.set_xlim(-0.3, (transistors["time"][-1] - start) * 1e6)
    output.set_yticks([0, 3, 6, 9])
    output.set_xlabel("time after the first level command (us)")
    output.set_ylabel("out at tt (V)")
    output.legend(loc="upper right")

    labels, pairs = [], []
    for corner in CORNERS:
        try:
            figures = [model.period_figures(bench_file(run, "model", corner, name))
                       for name in ("period.raw", "period_model.raw")]
        except model.ModelError as error:
            raise ValueError(str(error)) from None
        if not figures[0]["drive"] > 0:
            raise ValueError(f"{corner}: the transistor drive power is {figures[0]['drive']:g} W")
        labels.append(corner.split("_")[0])
        pairs.append([item["drive"] * 1e6 for item in figures])
    positions = np.arange(len(labels))
    power.bar(positions - 0.2, [pair[0] for pair in pairs], 0.4, color="black", label="transistors")
    power.bar(positions + 0.2, [pair[1] for pair in pairs], 0.4, color="tab:red", label="model")
    for position, (measured, modelled_uw) in zip(positions, pairs):
        power.annotate(f"{100 * (modelled_uw - measured) / measured:+.1f}%", (position, max(measured, modelled_uw)),
                       textcoords="offset points", xytext=(0, 3), ha="center", fontsize=8)
    power.set_xticks(positions, labels)
    power.set_ylabel("drive power (uW)")
    power.set_ylim(0, 1.45 * max(max(pair) for pair in pairs))
    power.legend(loc="upper left", ncol=2)
    save(figure, png)


PLOTS = {"drive_steps.png": drive_steps, "drive_settle.png": drive_settle, "power_up.png": power_up,
         "trim.png": trim_plot, "model.png": model_plot}


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit("usage: python3 -m lulad.figures RUN [FOLDER]")
    run = Path(argv[0])
    folder = Path(argv[1]) if len(argv) == 2 else Path("doc")
    if not (run / "spec").is_dir():
        raise SystemExit(f"lulad.figures: {run / 'spec'}: no such folder")
    if not folder.is_dir():
        raise SystemExit(f"lulad.figures: {folder}: no such folder")
    for name, plot in PLOTS.items():
        try:
            plot(run, folder / name)
        except ValueError as error:
            raise SystemExit(f"lulad.figures: {name}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
