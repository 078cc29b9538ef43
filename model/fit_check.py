import numpy as np

from model.loop import LoopError, curve


def relative(fresh, committed):
    fresh, committed = float(fresh), float(committed)
    if committed == 0:
        return 0.0 if fresh == 0 else float("inf")
    return abs(fresh - committed) / abs(committed)


def worst(pairs):
    """The largest of (value, where) pairs, whatever their order."""
    if not pairs:
        raise LoopError("nothing to compare")
    return max(pairs, key=lambda pair: pair[0])


def band_gain(params, band):
    """Mean oscillator gain of a band over the window."""
    low, high = params.window
    edges = curve(params, band).frequency(np.array([low, high]))
    return float(edges[1] - edges[0]) / (high - low)


def compare_fits(fresh, committed):
    """How far a committed fit lies from a fresh one at the same corner.

    Band curves are compared in hertz at every vctrl point of the fresh fit, the other figures as
    shares of the committed value, and trim codes for equality.
    """
    if fresh.corner != committed.corner:
        raise LoopError(f"the fits are of corners {fresh.corner!r} and {committed.corner!r}")
    missing = sorted(set(fresh.bands) ^ set(committed.bands))
    if missing:
        raise LoopError(f"bands {missing} are in one fit only")

    bands = []
    for band, points in fresh.bands.items():
        old = curve(committed, band).frequency(np.array(points["vctrl"]))
        for vctrl, new, before in zip(points["vctrl"], points["freq"], old):
            bands.append((abs(new - float(before)), f"band {band} at {vctrl:.3f} V"))

    gains = [(relative(band_gain(fresh, band), band_gain(committed, band)), f"band {band} gain")
             for band in fresh.bands]
    gains.append((relative(fresh.detector_gain(), committed.detector_gain()), "detector gain"))

    pumps = [(relative(fresh.icp, committed.icp), "icp")]
    for vctrl in fresh.pump_curve.get("vctrl", []):
        for name, new, before in zip(("up", "dn"), fresh.pump_currents(vctrl), committed.pump_currents(vctrl)):
            pumps.append((relative(new, before), f"{name} at {vctrl:.3f} V"))

    trims = sorted(set(fresh.amplitude) | set(committed.amplitude))
    mismatched = [band for band in trims
                  if fresh.amplitude.get(band) is None or committed.amplitude.get(band) is None
                  or any(abs(fresh.amplitude[band][key] - committed.amplitude[band][key]) > 1e-9
                         for key in ("trim", "slope"))]

    return dict(band=worst(bands), gain=worst(gains), pump=worst(pumps),
                reset=(relative(fresh.pfd_reset, committed.pfd_reset), "pfd reset"),
                trim_mismatches=len(mismatched), trim_bands=mismatched)
