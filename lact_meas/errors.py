# ----------------------------------------------------------------------------
# errors.py   measurement failure type and input checks
# ----------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def finite_array(values, name, minimum=1):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasurementError(f"{name} cannot be read as an array: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} points, at least {minimum} needed")
    if not (np.issubdtype(array.dtype, np.number) and not np.issubdtype(array.dtype, np.timedelta64)):
        raise MeasurementError(f"{name} is not numeric (dtype {array.dtype})")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def increasing_scale(values, name, minimum=2):
    array = finite_array(values, name, minimum)
    if np.iscomplexobj(array):
        raise MeasurementError(f"{name} must be real")
    array = array.astype(float)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(
            f"{name} is not strictly increasing at point {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})")
    return array


def paired(scale, values, scale_name, values_name, minimum=2):
    scale = increasing_scale(scale, scale_name, minimum)
    values = finite_array(values, values_name, minimum)
    if values.size != scale.size:
        raise MeasurementError(
            f"{values_name} has {values.size} points but {scale_name} has {scale.size}")
    return scale, values
