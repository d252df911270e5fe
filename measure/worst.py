import math


def worst(values, sense):
    """Return (key, value) of the worst entry: the largest for sense 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if not values:
        raise ValueError("no values to pick from")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{key} has no finite value ({value!r})")
    pick = max if sense == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]
