"""Thresholds of the vctrl window comparator from a ramp up and down."""

import numpy as np

from measure.wave import MeasureError, crossings

MARGIN = 0.3


def _one(times, name, edge):
    if times.size != 1:
        raise MeasureError(f"{name}: {times.size} {edge} edges on the ramp, expected exactly one")
    return float(times[0])


def switching_levels(time, vctrl, flag, vddl, name, rises_with_vctrl):
    """vctrl at the rising and falling edge of flag, which must switch once each way.

    A flag that rises with vctrl must rise while vctrl climbs and fall while it
    drops, and the other way round, so a flag of the wrong sense fails.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if flag.max() < 0.9 * vddl or flag.min() > 0.1 * vddl:
        raise MeasureError(f"{name}: stays between {flag.min():.3f} and {flag.max():.3f} V, never switches")
    rise = _one(crossings(time, flag, vddl / 2, "rise"), name, "rising")
    fall = _one(crossings(time, flag, vddl / 2, "fall"), name, "falling")

    slope = np.gradient(vctrl, time)
    levels = {}
    for edge, moment in (("rise", rise), ("fall", fall)):
        climbing = np.interp(moment, time, slope) > 0
        if climbing != (rises_with_vctrl == (edge == "rise")):
            raise MeasureError(f"{name}: {edge}s while vctrl {'climbs' if climbing else 'drops'}")
        levels[edge] = float(np.interp(moment, time, vctrl))
    return levels


def window_figures(time, vctrl, vc_lo, vc_hi, vddl):
    """Threshold levels and the worst error of each against 0.3 V and vddl - 0.3 V."""
    vddl = float(np.median(np.asarray(vddl, dtype=float)))
    if not 0.5 < vddl < 2.0:
        raise MeasureError(f"vddl reads {vddl:.3f} V")
    low = switching_levels(time, vctrl, vc_lo, vddl, "vc_lo", rises_with_vctrl=False)
    high = switching_levels(time, vctrl, vc_hi, vddl, "vc_hi", rises_with_vctrl=True)
    return {
        "low_falling_v": low["rise"],
        "low_rising_v": low["fall"],
        "high_rising_v": high["rise"],
        "high_falling_v": high["fall"],
        "low_error_mv": 1e3 * max(abs(level - MARGIN) for level in low.values()),
        "high_error_mv": 1e3 * max(abs(level - (vddl - MARGIN)) for level in high.values()),
    }
