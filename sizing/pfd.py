"""Reset delay and far width of the phase detector from delay tables made with ngspice."""

from pathlib import Path

import numpy as np

from sizing.tables import chain_delay, header, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SWITCH_GATES = 40e-15
SET_PATH = 250e-12


def pulse_width(corner="tt", temp=27, vddl=1.2):
    """Width of up and dn at zero phase, loaded with the pump's switch gates."""
    deck = f"""pfd pulse width
{header(corner, temp)}
.include {ROOT / "blocks" / "pfd.sp"}
Vdd vddl 0 {vddl}
Vr ref_source 0 pulse(0 {vddl} 1n 60p 60p 1.37n 2.857n)
Vf fb_source 0 pulse(0 {vddl} 1n 60p 60p 1.37n 2.857n)
Rr ref_source ref 100
Rf fb_source fb 100
Vc clr 0 0
X1 ref fb up upb dn dnb far clr vddl 0 pfd
Cu up 0 {SWITCH_GATES}
Cub upb 0 {SWITCH_GATES}
Cd dn 0 {SWITCH_GATES}
Cdb dnb 0 {SWITCH_GATES}
.ic v(x1.up_q)=0 v(x1.dn_q)=0 v(x1.flag)=0
.control
set num_threads=1
tran 5p 7n
meas tran up_width trig v(up) val={vddl / 2} rise=2 targ v(up) val={vddl / 2} fall=2
meas tran dn_width trig v(dn) val={vddl / 2} rise=2 targ v(dn) val={vddl / 2} fall=2
echo "$&up_width $&dn_width" > width.dat
.endc
.end
"""
    data = run_ngspice(deck, ["width.dat"])["width.dat"]
    return float(np.max(data[0]))


def main():
    width = pulse_width()
    print(f"up and dn at zero phase: {width * 1e12:.0f} ps (NAND flip-flops, one inverter of reset delay)")

    # FAR CHAIN
    # far rises when the delayed copy of up or dn meets the original, so the chain sets the threshold.
    # Four minimum gates outside the chain (either, too_long, the latch and its buffer) add SET_PATH.
    target = 2 * width - SET_PATH
    lengths = np.array([0.13, 0.25, 0.35, 0.5, 0.75, 1.0]) * 1e-6
    delays = np.array([chain_delay(4, length) for length in lengths])
    for length, delay in zip(lengths, delays):
        print(f"  four inverters at W 0.42 um, L {length * 1e6:.2f} um: {delay * 1e12:.0f} ps")
    chosen = float(np.interp(target, delays, lengths))
    drawn = round(chosen * 1e7) / 1e7
    print(f"far chain target {target * 1e12:.0f} ps (twice the pulse less {SET_PATH * 1e12:.0f} ps of set path)")
    print(f"chain length {chosen * 1e6:.2f} um, drawn {drawn * 1e6:.1f} um")


if __name__ == "__main__":
    main()
