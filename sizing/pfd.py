"""Reset pulse and far chain of the phase detector, from ngspice runs at the corners."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim.ngspice import SimulationError, corner_named, header, run
from sizing.tables import chain_delay

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_hot", "tt", "ff_cold")
SKEWS = (-15e-12, 0.0, 15e-12)


def reset_pulse(corner, skew=0.0):
    """Widths of up, upb, dn and dnb and the charge of one cycle, with the pump at code 1 as load."""
    deck = f"""pfd reset pulse
{header(corner)}
.include {ROOT / "blocks" / "pfd.sp"}
.include {ROOT / "blocks" / "cp.sp"}
Vdd vddl 0 {corner.vddl}
Ib vddl ibias 50u
Vr ref_source 0 pulse(0 {corner.vddl} 1n 60p 60p 1.37n 2.857n)
Vf fb_source 0 pulse(0 {corner.vddl} {1e-9 + skew} 60p 60p 1.37n 2.857n)
Rr ref_source ref 100
Rf fb_source fb 100
Cr ref 0 5f
Cf fb 0 5f
Vc clr 0 0
X1 ref fb up upb dn dnb far clr vddl 0 pfd
Xcp up upb dn dnb out ibias vddl vddl 0 vddl 0 cp
Vout out 0 {corner.vddl / 2}
.ic v(x1.up_q)=0 v(x1.dn_q)=0 v(x1.flag)=0
.control
set num_threads=1
tran 2p 7n
let half = {corner.vddl / 2}
meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran upb_width trig v(upb) val=$&half fall=2 targ v(upb) val=$&half rise=2
meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran dnb_width trig v(dnb) val=$&half fall=2 targ v(dnb) val=$&half rise=2
meas tran charge integ i(Vout) from=3.5n to=6.3n
echo "$&up_width $&upb_width $&dn_width $&dnb_width $&charge" > width.dat
.endc
.end
"""
    data = run(deck, outputs=["width.dat"])[1]["width.dat"][0]
    return data[:4], -data[4]


def main():
    # The nine runs are independent, so they go side by side, each on one thread.
    with ThreadPoolExecutor(max_workers=len(CORNERS) * len(SKEWS)) as pool:
        jobs = {(name, skew): pool.submit(reset_pulse, corner_named(name), skew) for name in CORNERS for skew in SKEWS}
        results = {key: job.result() for key, job in jobs.items()}
    for name in CORNERS:
        charges = []
        for skew in SKEWS:
            widths, charge = results[(name, skew)]
            charges.append(charge)
            if skew == 0.0:
                print(f"{name}: up {widths[0] * 1e12:.0f} ps, upb {widths[1] * 1e12:.0f} ps, "
                      f"dn {widths[2] * 1e12:.0f} ps, dnb {widths[3] * 1e12:.0f} ps at zero phase")
        slope = np.polyfit(SKEWS, charges, 1)[0]
        print(f"  charge against skew over +-15 ps: {abs(slope) * 1e6:.0f} uA, against 120 uA at code 1")

    # FAR CHAIN
    # far must stay low for the union of up and dn at zero phase and set at about twice the pulse.
    # Four minimum inverters are the shortest chain, and the detector bench measures the threshold.
    corner = corner_named("ss_hot")
    for length in (0.13e-6, 0.25e-6):
        delay = chain_delay(4, length, corner=corner.process, temp=corner.temp, vdd=corner.vddl)
        print(f"four inverters at W 0.42 um, L {length * 1e6:.2f} um, ss_hot: {delay * 1e12:.0f} ps")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as exc:
        print(f"pfd sizing: {exc}", file=sys.stderr)
        sys.exit(1)
