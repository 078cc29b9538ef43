#!/usr/bin/env python3
"""Pump, hold capacitor, leak, share pulse and Schmitt thresholds of the missing-edge detector."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import header, run_ngspice  # noqa: E402

CLOCK = 350e6
CMIM = 1.5e-15              # F per um2
BUCKET = 6 * 6 * CMIM
HOLD = 7.4 * 7.4 * CMIM
LEAK = 160e3
LEAK_CAPACITANCE = 20e-15   # leak resistor, Schmitt gates and share drain, fitted to the hold node's decay at tt

# CORNERS AND CROSSINGS
CORNERS = {
    "tt": ("tt", 27, 1.2),
    "ss": ("ss", 105, 1.14),
    "ff": ("ff", -40, 1.26),
    "ss_cold": ("ss", -40, 1.14),
    "ff_hot": ("ff", 105, 1.14),
}


def pulse_width(corner):
    """Width of the share pulse from three long inverters and the NAND."""
    process, temp, vddl = CORNERS[corner]
    stages = []
    for index, (source, sink) in enumerate((("clk", "d1"), ("d1", "d2"), ("d2", "d3"))):
        stages.append(f"XMn{index} {sink} {source} 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1\n"
                      f"XMp{index} {sink} {source} vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1")
    deck = f"""share pulse
{header(process, temp)}
Vdd vdd 0 {vddl}
Vclk clk 0 pulse(0 {vddl} 100p 60p 60p 1.37n 2.857n)
{chr(10).join(stages)}
.control
set num_threads=1
tran 2p 2.5n
meas tran width trig v(clk) val={vddl / 2} rise=1 targ v(d3) val={vddl / 2} fall=1
let widths = width
wrdata pulse.dat widths
.endc
.end
"""
    return float(run_ngspice(deck, ["pulse.dat"])["pulse.dat"][0, 1])


def schmitt_thresholds(corner):
    """Rising and falling thresholds of the Schmitt inverter, from a DC sweep up and back down."""
    process, temp, vddl = CORNERS[corner]
    deck = f"""schmitt thresholds
{header(process, temp)}
Vdd vdd 0 {vddl}
Vhold hold 0 0
XMn1 low hold 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1
XMn2 flag hold low 0 sg13_lv_nmos w=0.9u l=0.13u ng=1
XMnf low flag vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 high hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMp2 flag hold high vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpf high flag 0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.control
set num_threads=1
dc Vhold 0 {vddl} 1m
meas dc upper find v(hold) when v(flag)={vddl / 2} fall=1
let threshold = upper
wrdata upper.dat threshold
dc Vhold {vddl} 0 -1m
meas dc lower find v(hold) when v(flag)={vddl / 2} rise=1
let threshold = lower
wrdata lower.dat threshold
.endc
.end
"""
    data = run_ngspice(deck, ["upper.dat", "lower.dat"])
    return float(data["upper.dat"][0, 1]), float(data["lower.dat"][0, 1])


def main():
    pump = CLOCK * BUCKET
    constant = LEAK * (HOLD + LEAK_CAPACITANCE)
    print(f"pump {pump * 1e6:.1f} uS against the {LEAK / 1e3:.0f} kOhm leak, "
          f"time constant {constant * 1e9:.1f} ns at typical")
    for corner, (_, _, vddl) in CORNERS.items():
        settled = vddl * LEAK * pump / (1 + LEAK * pump)
        upper, lower = schmitt_thresholds(corner)
        width = pulse_width(corner)
        timeout = constant * math.log(settled / lower)
        print(f"{corner}: hold settles near {settled:.2f} V, Schmitt thresholds {upper:.3f} V up and "
              f"{lower:.3f} V down, falls to the lower one in {timeout * 1e9:.1f} ns; share pulse "
              f"{width * 1e12:.0f} ps, {width / (2.5e3 * BUCKET * HOLD / (BUCKET + HOLD)):.1f} time "
              f"constants of the 2 um share switch")
    print(f"leak power {(1.2 * LEAK * pump / (1 + LEAK * pump)) ** 2 / LEAK * 1e6:.1f} uW at typical")


if __name__ == "__main__":
    main()
