#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import header, lookup, npn_table, rppd_length, run_ngspice  # noqa: E402

# BUDGET AND TARGETS
VDD = 1.5
POWER = 2.4e-3
POWER_RESERVE = 0.03
IBIAS = 50e-6
SWING = 0.3
LOAD = 100e-15
WIRE = 10e-15
LO = 5.425e9
INPUT_SLOPE = 28e-3 / 1e-12
AREA_SIGMA = 0.10
THERMAL_VOLTAGE = 0.0259


def mirror_gain(ratio, drain):
    """Output over input current of the tail mirror with its drain at the given voltage."""
    deck = f"""tail mirror gain
{header("tt", 27)}
Iref 0 ref {IBIAS}
XMref ref ref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Vtail tail 0 {drain}
XMtail tail ref 0 0 sg13_lv_nmos w={4 * ratio}u l=0.5u ng={ratio}
.control
set num_threads=1
op
let gain = -i(Vtail) / {IBIAS * ratio}
wrdata gain.dat gain
.endc
.end
"""
    return float(run_ngspice(deck, ["gain.dat"])["gain.dat"][0, 1])


def main():
    spare = (1 - POWER_RESERVE) * POWER / VDD - IBIAS
    ratio = math.floor(spare / IBIAS)
    table = npn_table(nx=1, vce=0.8)
    emitter = VDD - SWING / 2 - lookup(table, "ic", 0.4e-3, "vbe")
    gain = mirror_gain(ratio, emitter)
    while (ratio * gain + 1) * IBIAS > spare:
        ratio -= 1
        gain = mirror_gain(ratio, emitter)
    tail = ratio * gain * IBIAS
    print(f"tail {tail * 1e3:.2f} mA from a {ratio}x mirror (gain {gain:.3f} with its drain at {emitter:.2f} V), "
          f"{(tail + IBIAS) * VDD * 1e3:.2f} mW")

    load = SWING / tail
    length = rppd_length(load, 6e-6)
    print(f"load {load:.0f} Ohm for {SWING} V, rppd w=6u l={length * 1e6:.2f}u, "
          f"sigma {1.5 / math.sqrt(6 * length * 1e6):.2f}%")

    tau = load * (LOAD + WIRE)
    half_period = 1 / LO / 2
    print(f"output time constant {tau * 1e12:.1f} ps, {half_period / tau:.1f} of them in a half period at {LO / 1e9} GHz")

    for instances in (1, 2, 4, 8):
        offset = THERMAL_VOLTAGE * math.log(1 + AREA_SIGMA) * math.sqrt(2 / instances)
        shift = offset / INPUT_SLOPE
        degrees = shift * LO * 360
        print(f"{instances} npn13G2 a side: offset sigma {offset * 1e3:.2f} mV, "
              f"edge shift {shift * 1e12:.3f} ps, {degrees:.2f} deg on one edge")
    print("four a side keep the edge shift near 0.1 deg while the input load stays small")


if __name__ == "__main__":
    main()
