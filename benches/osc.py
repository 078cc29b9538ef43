#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.osc import (  # noqa: E402
    WAVE_NAMES, amplitude, amplitude_least, band_overlaps, base_collector_peak, base_current_least,
    collector_emitter_peak, conduction_half_angle, coupling_ratio, drive_from_half_angle, gain_spread,
    squegging_bound, tank_capacitance_per_side, tank_frequency, trim_search)
from measure.wave import MeasureError, read_wrdata  # noqa: E402

BANDS = 8
TRIM_BITS = 5
SETTLED_FROM = 1.2e-9
LOCK_TARGETS = {"n30": 10.50e9, "n31": 10.85e9}


def read_record(path):
    """Parse the record that the deck writes next to its waveforms."""
    if not path.exists():
        raise MeasureError(f"{path}: no record, the deck did not run")
    record = {"steps": {}, "codes": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "setup" and len(fields) == 9:
                values = [float(value) for value in fields[1:]]
                record["window"] = values[0:3]
                record["inductance"], record["tail_capacitance"], record["vddl"] = values[3:6]
                record["base_resistance"], record["coupling_capacitance"] = values[6:8]
            elif fields[0] == "points" and len(fields) == 2:
                record["points"] = int(float(fields[1]))
            elif fields[0] == "step" and len(fields) == 4:
                band, trial, level = int(float(fields[1])), int(float(fields[2])), float(fields[3])
                record["steps"].setdefault(band, []).append((trial, level))
            elif fields[0] == "top" and len(fields) == 3:
                record["top_current"], record["top_tail"] = float(fields[1]), float(fields[2])
            elif fields[0] == "code" and len(fields) == 3:
                record["codes"][int(float(fields[1]))] = int(float(fields[2]))
            elif line.startswith("Transient analysis time"):
                record["run_seconds"] = float(line.split("=")[1])
            elif fields[0] == "start" and len(fields) == 1:
                pass
            elif fields[0] == "done":
                record["done"] = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line!r} ({error})") from error
    for key in ("window", "points", "run_seconds", "top_current", "done"):
        if key not in record:
            raise MeasureError(f"{path}: record has no {key}, the deck stopped early")
    if record["top_current"] <= 0:
        raise MeasureError(f"{path}: the coil current at the top code was not measured")
    if sorted(record["codes"]) != list(range(BANDS)):
        raise MeasureError(f"{path}: trim codes for bands {sorted(record['codes'])}, expected 0 to {BANDS - 1}")
    return record


def picked_code(record, band):
    """Repeat the search from the recorded amp_hi levels and check it against the deck."""
    steps = record["steps"].get(band, [])
    if any(level <= -0.5 for _, level in steps):
        raise MeasureError(f"band {band}: a measure of amp_hi failed")
    code = trim_search([level / record["vddl"] for _, level in steps], TRIM_BITS)
    if code != record["codes"][band]:
        raise MeasureError(f"band {band}: the deck kept code {record['codes'][band]}, the search gives {code}")
    return code


def lock_points(window, ranges_by_point, target):
    """Control voltage at which each band reaches target, by linear steps between its window points."""
    points = {}
    for band, freqs in enumerate(ranges_by_point):
        for (v0, f0), (v1, f1) in zip(zip(window[:-1], freqs[:-1]), zip(window[1:], freqs[1:])):
            if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
                points[band] = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
                break
    return points


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    temp_text = arguments[2] if len(arguments) > 2 else os.environ.get("SIGNOFF_TEMP", "")
    if not folder.is_dir():
        print(f"osc: no run folder {str(folder)!r} (give it or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        temp = float(temp_text)
    except ValueError:
        print(f"osc: no temperature {temp_text!r} (give it or set SIGNOFF_TEMP)", file=sys.stderr)
        return 2

    try:
        record = read_record(folder / "osc_record.txt")
        window = record["window"]
        ranges, bc_peaks, vce_peaks, margins, spreads, gains, amplitudes = [], [], [], [], [], [], []
        angles, couplings, least_amplitudes, base_currents, curves, vbias_levels = [], [], [], [], [], []
        for band in range(BANDS):
            code = picked_code(record, band)
            names = [f"osc_b{band}_low.dat", f"osc_b{band}_t{code}_mid.dat", f"osc_b{band}_high.dat"]
            waves = [read_wrdata(folder / name, WAVE_NAMES) for name in names]
            freqs = [tank_frequency(wave, SETTLED_FROM) for wave in waves]
            ranges.append((min(freqs), max(freqs)))
            bc_peaks.append(max(base_collector_peak(wave, SETTLED_FROM) for wave in waves))
            vce_peaks.append(max(collector_emitter_peak(wave, SETTLED_FROM) for wave in waves))
            amplitudes.append(max(amplitude(wave, SETTLED_FROM) for wave in waves))
            least_amplitudes.append(min(amplitude_least(wave, SETTLED_FROM) for wave in waves))
            base_currents.append(min(base_current_least(wave, SETTLED_FROM, record["base_resistance"],
                                                        record["coupling_capacitance"]) for wave in waves))
            vbias_levels += [float(wave["vbias"][wave["time"] >= SETTLED_FROM].mean()) for wave in waves]
            curves.append(freqs)

            middle = waves[1]
            coupling = coupling_ratio(middle, SETTLED_FROM)
            angle = conduction_half_angle(middle, SETTLED_FROM, temp)
            bound = squegging_bound(tank_capacitance_per_side(freqs[1], record["inductance"]),
                                    coupling, drive_from_half_angle(angle))
            margins.append(bound / record["tail_capacitance"])
            angles.append(angle)
            couplings.append(coupling)
            spreads.append(gain_spread(window, freqs))
            gains.append((freqs[2] - freqs[0]) / (window[2] - window[0]))
        overlaps = band_overlaps(ranges)
    except MeasureError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    worst = min(range(BANDS), key=lambda band: margins[band])
    print(f"f_low_ghz = {min(low for low, _ in ranges) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high for _, high in ranges) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"bc_margin_mv = {-1000 * max(bc_peaks):.1f}")
    print(f"squegging_margin = {min(margins):.3f}")
    print(f"peak_vce_v = {max(vce_peaks):.3f}")
    print(f"amp_min_mv = {1000 * min(least_amplitudes):.1f}")
    print(f"base_current_min_ua = {1e6 * min(base_currents):.2f}")
    print(f"coil_current_code31_ma = {1e3 * record['top_current']:.3f}")
    print(f"tail_code31_v = {record['top_tail']:.3f}")
    print(f"vbias_v = {min(vbias_levels):.4f}")
    print(f"us_per_point = {1e6 * record['run_seconds'] / record['points']:.0f}")
    print(f"tran_minutes = {record['run_seconds'] / 60:.2f}")
    print(f"amplitude_max_v = {max(amplitudes):.3f}")
    print(f"band_width_min_mhz = {min(high - low for low, high in ranges) / 1e6:.0f}")
    print(f"kvco_min_mhz_per_v = {min(gains) / 1e6:.0f}")
    print(f"kvco_max_mhz_per_v = {max(gains) / 1e6:.0f}")
    print(f"kvco_local_ratio_min = {min(low for low, _ in spreads):.2f}")
    print(f"kvco_local_ratio_max = {max(high for _, high in spreads):.2f}")
    print(f"conduction_half_angle_deg = {angles[worst] * 180 / 3.141592653589793:.1f}")
    print(f"coupling_k = {couplings[worst]:.3f}")
    for band in range(BANDS):
        low, high = ranges[band]
        print(f"band{band}_low_ghz = {low / 1e9:.4f}")
        print(f"band{band}_high_ghz = {high / 1e9:.4f}")
        print(f"band{band}_trim_code = {record['codes'][band]}")
        print(f"band{band}_bc_margin_mv = {-1000 * bc_peaks[band]:.1f}")
        print(f"band{band}_amp_min_mv = {1000 * least_amplitudes[band]:.1f}")
    for name, target in LOCK_TARGETS.items():
        for band, vctrl in lock_points(window, curves, target).items():
            print(f"lock_{name}_band{band}_vctrl_v = {vctrl:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
