# ----------------------------------------------------------------------------
# noise.py   input-referred noise by block from ngspice's noise summary
# ----------------------------------------------------------------------------
import math
import re

from .errors import MeasurementError

TOTAL = "inoise_total"
LINE = re.compile(r"^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$", re.MULTILINE)

# Parts of a device's noise that ngspice also lists beside its total. MOS
# names come with dots (inoise_total.DEVICE.id) and resistors with
# underscores (inoise_total_DEVICE_thermal).
PARTS = re.compile(r"[._](id|1overf|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|thermal|corl)$")


def noise_totals(log):
    """Integrated input-referred noise of the summary run, total and by device, in V rms."""
    totals = {}
    for name, text in LINE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} = {text!r} is not a noise voltage")
        if name in totals:
            raise MeasurementError(f"{name} is printed twice")
        totals[name] = value
    if TOTAL not in totals:
        raise MeasurementError(f"no {TOTAL} in the noise summary")
    devices = {}
    for name, value in totals.items():
        if name == TOTAL or PARTS.search(name):
            continue
        if name[len(TOTAL)] not in "._":
            raise MeasurementError(f"{name} is not a device of the noise summary")
        devices[name[len(TOTAL) + 1:]] = value
    if not devices:
        raise MeasurementError("the noise summary lists no device")
    return totals[TOTAL], devices


def noise_by_block(total, devices, blocks, rest="other", tolerance=0.02):
    """Share of the total noise by block, in V rms, scaled so the blocks add
    in power to the total. blocks maps a name to the device-path prefixes it
    owns; every other device goes to rest."""
    if total <= 0:
        raise MeasurementError(f"total noise {total!r} must be positive")
    power = {name: 0.0 for name in list(blocks) + [rest]}
    for device, value in devices.items():
        owner = rest
        for name, prefixes in blocks.items():
            if any(prefix in device for prefix in prefixes):
                owner = name
                break
        power[owner] += value ** 2
    summed = sum(power.values())
    if abs(math.sqrt(summed) / total - 1) > tolerance:
        raise MeasurementError(
            f"device noise adds to {math.sqrt(summed):.4g} V rms against a total of {total:.4g}")
    return {name: math.sqrt(value / summed) * total for name, value in power.items()}
