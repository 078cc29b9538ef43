#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import (  # noqa: E402
    header, lookup, mismatch_parameter, mos_table, npn_table, rppd_length, run_ngspice,
)

ROOT = Path(__file__).resolve().parents[1]

# BUDGET AND TARGETS
VDD = 1.5
POWER = 4.5e-3
POWER_RESERVE = 0.03
IBIAS = 50e-6
DIVIDER_CURRENT = 20e-6
SWING = 0.3
CLOCK_BIAS = 0.9
TANK_AMPLITUDE = 0.25
COUPLING_TRANSFER = 0.87
CLOCK = 10.85e9
PHASE_SIGMA_TARGET = 0.25
CLOCK_LENGTH = 0.13e-6
AREA_SIGMA = 0.10


def tail_current():
    spare = (1 - POWER_RESERVE) * POWER / VDD - IBIAS - DIVIDER_CURRENT
    ratio = math.floor(spare / 2 / IBIAS)
    return ratio, ratio * IBIAS


def clock_pair(tail, gate_amplitude):
    """Width of the clock devices for the phase sigma target, from the kit's VT matching."""
    avt = mismatch_parameter("sg13g2_lv_nmos_delvto_mm") * 1e-6
    slope = 2 * math.pi * CLOCK * 2 * gate_amplitude
    lo_period = 2 / CLOCK

    def sigma_deg(width):
        pair = math.sqrt(2) * avt / math.sqrt(width * CLOCK_LENGTH)
        one_latch = pair / slope / lo_period * 360
        return math.sqrt(2) * one_latch

    width = 10e-6
    while sigma_deg(width) > PHASE_SIGMA_TARGET and width < 100e-6:
        width += 2e-6
    table = mos_table("n", w=width, l=CLOCK_LENGTH, vds=0.3)
    return width, sigma_deg(width), lookup(table, "id", tail / 2, "gm_id")


def mirror_width(length=0.5e-6, target_gm_id=10.0):
    """Reference width that puts 50 uA nearest the target gm/id."""
    table = mos_table("n", w=1e-6, l=length, vds=0.5)
    choices = []
    for width in (1e-6, 2e-6, 4e-6, 8e-6):
        gm_id = lookup(table, "id_w", IBIAS / width, "gm_id")
        choices.append((abs(gm_id - target_gm_id), width, gm_id))
    _, width, gm_id = min(choices)
    return width, gm_id


def clock_port():
    """Capacitance and shunt resistance that one clock input shows the tank, driven differentially."""
    netlist = (ROOT / "blocks" / "quad_div2.sp").read_text()
    deck = f"""clock port admittance
{header("tt", 27)}
{netlist}
Vdd vdd 0 {VDD}
Ibias vdd ibias 50u
Vp ckp 0 dc {VDD} ac 1
Vn ckn 0 dc {VDD} ac 1 180
Xquad ckp ckn ip in qp qn ibias vdd 0 quad_div2
.control
set num_threads=1
ac lin 3 10.5e9 10.85e9
let admittance = -i(Vp)
let capacitance = real(imag(admittance) / (2 * pi * frequency))
let resistance = real(1 / real(admittance))
wrdata capacitance.dat capacitance
wrdata resistance.dat resistance
.endc
.end
"""
    data = run_ngspice(deck, ["capacitance.dat", "resistance.dat"])
    # complex analyses write a real and an imaginary column, so take the real one after the scale
    capacitance = data["capacitance.dat"][:, 1]
    resistance = data["resistance.dat"][:, 1]
    return float(capacitance.mean()), float(resistance.mean())


def main():
    ratio, tail = tail_current()
    print(f"tail current {tail * 1e3:.2f} mA per latch, mirror ratio {ratio} from the 50 uA input")

    load = SWING / tail
    print(f"load {load:.0f} Ohm for {SWING} V swing")
    for width in (2e-6, 6e-6):
        length = rppd_length(load, width)
        sigma = 1.5 / math.sqrt(width * length * 1e12)
        print(f"  rppd w={width * 1e6:.0f}u l={length * 1e6:.2f}u, sigma {sigma:.2f}%")

    top = (VDD - CLOCK_BIAS) / DIVIDER_CURRENT
    bottom = CLOCK_BIAS / DIVIDER_CURRENT
    print(f"clock bias divider {top / 1e3:.0f} and {bottom / 1e3:.0f} kOhm, "
          f"l={rppd_length(top, 0.5e-6) * 1e6:.0f}u and {rppd_length(bottom, 0.5e-6) * 1e6:.0f}u at w=0.5u")
    feed = 10e3
    print(f"gate feed {feed / 1e3:.0f} kOhm, l={rppd_length(feed, 0.5e-6) * 1e6:.1f}u at w=0.5u")

    # 1 pF coupling against about 150 fF of gate and wiring
    gate_amplitude = COUPLING_TRANSFER * TANK_AMPLITUDE
    width, sigma, gm_id = clock_pair(tail, gate_amplitude)
    print(f"clock pair w={width * 1e6:.0f}u l={CLOCK_LENGTH * 1e6:.2f}u: I/Q sigma {sigma:.2f} deg "
          f"at {gate_amplitude:.3f} V on the gates, gm/id {gm_id:.1f} at the crossing")

    reference, gm_id = mirror_width()
    print(f"mirror reference w={reference * 1e6:.0f}u l=0.5u at gm/id {gm_id:.1f}")

    for corner, temp in (("tt", 27), ("ff", -40), ("ss", 105)):
        table = npn_table(nx=1, vce=0.8, corner=corner, temp=temp)
        print(f"npn13G2 Nx=1 at {tail * 1e3:.1f} mA, {corner} {temp} C: vbe {lookup(table, 'ic', tail, 'vbe'):.3f} V")
    print(f"the kit gives every npn13G2 instance {AREA_SIGMA:.0%} area sigma whatever its Nx, and it scales "
          f"the capacitance too, so each latch device stays one Nx=1 instance")

    capacitance, resistance = clock_port()
    print(f"clock input, differential drive: {capacitance * 1e15:.0f} fF and {resistance / 1e3:.1f} kOhm shunt per side")


if __name__ == "__main__":
    main()
