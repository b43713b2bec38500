"""python3 -m lulad.plot RAW PNG: the drive bench's output stepping through its levels."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import raw  # noqa: E402


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m lulad.plot RAW PNG")
    vectors = raw.read(argv[0])
    time = vectors["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, raw.voltage(vectors, "piezo"), label="piezo", linewidth=1.2)
    for name in ("vbias9", "vbias6"):
        upper.plot(time, raw.voltage(vectors, name), linewidth=0.8, linestyle="--", label=name)
    upper.set_ylabel("V")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)
    for name in ("level0", "level1"):
        lower.plot(time, raw.voltage(vectors, name), linewidth=0.8, label=name)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="upper left", fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=110)
    print(f"wrote {argv[1]}")


if __name__ == "__main__":
    main(sys.argv[1:])
