import itertools

import numpy as np

from .rawfile import signal

TERMINALS = ("drain", "gate", "source", "bulk")


def device_stress(waves, devices, t_from=0.0):
    """Highest voltage between any two terminals of any listed device.

    devices maps a device name to its four terminal nodes (drain, gate, source, bulk),
    with None for ground. Returns (volts, device, terminal pair).
    """
    t = signal(waves, "time")
    keep = t >= t_from
    if not np.any(keep):
        raise ValueError("no samples after the start of the stress window")
    worst = (-1.0, None, None)
    for name, nodes in devices.items():
        if len(nodes) != len(TERMINALS):
            raise ValueError(f"{name} needs four terminal nodes")
        volts = {
            terminal: np.zeros(np.count_nonzero(keep)) if node is None else signal(waves, node)[keep]
            for terminal, node in zip(TERMINALS, nodes)
        }
        for first, second in itertools.combinations(TERMINALS, 2):
            peak = float(np.max(np.abs(volts[first] - volts[second])))
            if peak > worst[0]:
                worst = (peak, name, f"{first}-{second}")
    return worst
