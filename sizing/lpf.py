"""Third-order loop filter values from the open-loop gain of the synthesizer."""

import math

import numpy as np

PUMP = 150e-6
KVCO = 575e6
DIVIDE = 31
REFERENCE = 350e6
TARGET_BANDWIDTH = 4.5e6
R1 = 10e3
R3 = 5e3
SHEET = 260.0
CMIM = 1.5e-3
VARACTOR_LOAD = 0.2e-12


def impedance(f, c1, c2, r3, c3, r1=R1):
    """Transfer from pump current to vctrl, the oscillator's input capacitance included."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    load = c3 + VARACTOR_LOAD
    branch1 = r1 + 1 / (s * c1)
    branch3 = r3 + 1 / (s * load)
    z_in = 1 / (s * c2 + 1 / branch1 + 1 / branch3)
    return z_in / (1 + s * r3 * load)


def open_loop(f, c1, c2, r3, c3, r1=R1, pump=PUMP, kvco=KVCO, divide=DIVIDE):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return pump * kvco * impedance(f, c1, c2, r3, c3, r1) / (divide * s)


def crossover(c1, c2, r3, c3, **loop):
    f = np.logspace(5, 9, 4000)
    response = open_loop(f, c1, c2, r3, c3, **loop)
    index = np.nonzero(np.abs(response) < 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * round(phase[0] / 360 + 0.5)
    return f[index], 180 + phase[index]


def design():
    best = None
    for c1 in np.arange(12e-12, 16e-12, 0.25e-12):
        for c2 in np.arange(0.2e-12, 2.5e-12, 0.05e-12):
            c3 = c2
            fc, margin = crossover(c1, c2, R3, c3)
            ripple = abs(impedance(REFERENCE, c1, c2, R3, c3))
            score = abs(fc - TARGET_BANDWIDTH) / 0.1e6 + 2 * max(0, 60 - margin) + ripple / 100
            if best is None or score < best[0]:
                best = (score, c1, c2, c3, fc, margin)
    return best[1:]


def main():
    c1, c2, c3, fc, margin = design()
    r3 = R3
    ripple = abs(impedance(REFERENCE, c1, c2, r3, c3))
    print(f"Icp {PUMP * 1e6:.0f} uA, Kvco {KVCO / 1e6:.0f} MHz/V, N {DIVIDE}, R1 {R1 / 1e3:.1f} kOhm")
    print(f"C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF, R3 {r3 / 1e3:.1f} kOhm, C3 {c3 * 1e12:.2f} pF")
    print(f"crossover {fc / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    print(f"zero {1 / (2 * math.pi * R1 * c1) / 1e6:.2f} MHz, transimpedance at 350 MHz {ripple:.1f} Ohm")
    for name, value in (("R1", R1), ("R3", r3)):
        print(f"{name} in rppd at W 1 um: L {value / SHEET:.1f} um")
    for name, value in (("C1", c1), ("C2", c2), ("C3", c3)):
        print(f"{name} in cmim: {math.sqrt(value / CMIM) * 1e6:.1f} um square")
    for scale in (0.7, 1.3):
        fc_local, margin_local = crossover(c1, c2, r3, c3, kvco=KVCO * scale)
        print(f"local gain {scale:.1f} of the mean: {fc_local / 1e6:.2f} MHz, {margin_local:.1f} deg")


if __name__ == "__main__":
    main()
