#!/usr/bin/env python3
"""Delay of the flip-flop's inverter at its load, against the 350 MHz half period."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import header, run_ngspice  # noqa: E402

HALF_PERIOD = 1 / 350e6 / 2
LOAD = 6e-15                # NAND, pass gate and wire behind each inverter


def inverter_delay(width_n, load, corner="ss", temp=105, vddl=1.14):
    deck = f"""inverter delay
{header(corner, temp)}
Vdd vdd 0 {vddl}
Vin in 0 pulse(0 {vddl} 100p 30p 30p 1n 2n)
XMn out in 0 0 sg13_lv_nmos w={width_n} l=0.13u ng=1
XMp out in vdd vdd sg13_lv_pmos w={2 * width_n} l=0.13u ng=1
Cl out 0 {load}
.control
set num_threads=1
tran 1p 2.2n
meas tran fall trig v(in) val={vddl / 2} rise=1 targ v(out) val={vddl / 2} fall=1
meas tran rise trig v(in) val={vddl / 2} fall=1 targ v(out) val={vddl / 2} rise=1
let delays = vector(2)
let delays[0] = fall
let delays[1] = rise
wrdata delay.dat delays
.endc
.end
"""
    data = run_ngspice(deck, ["delay.dat"])["delay.dat"]
    return float(data[0, 1]), float(data[1, 1])


def main():
    for width in (0.3e-6, 0.6e-6):
        fall, rise = inverter_delay(width, LOAD)
        stages = HALF_PERIOD / max(fall, rise)
        print(f"nmos {width * 1e6:.1f} um, ss_hot: fall {fall * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps, "
              f"{stages:.0f} such delays fit in half a 350 MHz period")
    energy = 40 * 1.5e-15 * 1.2 ** 2
    print(f"about 40 switched nodes of 1.5 fF per input cycle: {energy * 350e6 * 1e6:.0f} uW")


if __name__ == "__main__":
    main()
