"""Safe-operating-area check: the largest gate and drain stress of every MOS device over a transient."""

import dataclasses

import numpy as np

from . import raw


@dataclasses.dataclass
class Worst:
    value: float = 0.0
    device: str = ""
    time: float = 0.0


def stress(kind, drain, gate, source):
    """(|Vgs|, |Vds|, |Vgd|) at each instant, the source taken by potential: the lower terminal of an NMOS, the higher of a PMOS."""
    if kind not in ("n", "p"):
        raise ValueError(f"device kind {kind!r} is neither n nor p")
    low, high = np.minimum(drain, source), np.maximum(drain, source)
    source_side, drain_side = (low, high) if kind == "n" else (high, low)
    return np.abs(gate - source_side), high - low, np.abs(gate - drain_side)


def check(vectors, devices):
    """{'vgs': Worst, 'vds': Worst, 'vgd': Worst} over every device and instant."""
    if not devices:
        raise ValueError("no device to check")
    time = vectors["time"]
    worst = {"vgs": Worst(-1.0), "vds": Worst(-1.0), "vgd": Worst(-1.0)}
    for device in devices:
        drain, gate, source = (raw.voltage(vectors, node) for node in (device.drain, device.gate, device.source))
        for key, values in zip(worst, stress(device.kind, drain, gate, source)):
            index = int(np.argmax(values))
            if values[index] > worst[key].value:
                worst[key] = Worst(float(values[index]), device.name, float(time[index]))
    return worst
