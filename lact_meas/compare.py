# ----------------------------------------------------------------------------
# compare.py   worst-case picks and model error
# ----------------------------------------------------------------------------
import math

from .errors import MeasurementError


def _checked(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{label}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{label}: {value!r} is not finite")
    return number


def worst_entry(values, pick=max):
    """(key, value) of the worst entry of a mapping, pick being max or min."""
    if pick not in (max, min):
        raise MeasurementError("pick must be max or min")
    if not hasattr(values, "items"):
        raise MeasurementError("worst_entry needs a mapping of labels to values")
    if not values:
        raise MeasurementError("no values to pick the worst from")
    numbers = {key: _checked(value, str(key)) for key, value in values.items()}
    key = pick(numbers, key=numbers.__getitem__)
    return key, numbers[key]


def worst(values, pick=max):
    return worst_entry(dict(enumerate(values)), pick)[1]


def fc_err_pct(model_hz, transistor_hz):
    model = _checked(model_hz, "model cutoff")
    transistor = _checked(transistor_hz, "transistor cutoff")
    if transistor <= 0 or model <= 0:
        raise MeasurementError(f"cutoffs must be positive, got {model!r} and {transistor!r}")
    return abs(model - transistor) / transistor * 100.0
