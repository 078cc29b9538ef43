# Quadrature LO synthesizer on IHP SG13G2

An integer-N charge-pump PLL that gives I and Q local-oscillator outputs at 5.25 and 5.425 GHz for a
5 GHz transceiver. A Class-C LC oscillator on npn13G2 HBTs runs at 10.50 or 10.85 GHz and is locked
to a 350 MHz reference with N = 30 or 31. A CML divide-by-2 gives I and Q, and two CML buffers drive
the mixers with 100 fF per side. The oscillator's core pair has its bases AC-coupled through cap_cmim
and biased below the supply from an HBT replica, with a large tail capacitor across a trimmed tail
current. A peak detector whose threshold follows vdd and vbias keeps the base-collector junctions
reverse biased. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
ref 350 MHz --+--> pfd --> cp --> lpf --> vco + coil_pi --+--> quad_div2 --> lo_buf x2 --> LO I, Q
              |     ^                                     +--> presc23 x4 --> cml2cmos --+--> fb
              |     +------------------- fb <-------------+------------------------------+
              |                                           +--> peakdet --> amp_hi
              +--> div4 --> clk 87.5 MHz          fb --> div4 --> fb/4
              +--> edgemon --> ref_ok             fb --> edgemon --> fb_ok
vctrl --> vcmon --> vc_lo, vc_hi                  pfd --> far
bias (band gap) --> every block
```

The calibration logic (band search and amplitude trim) is not built yet, so the loop runs from
preset band, trim and program codes that the benches set.

## Results

Figures from the whole `signoff run signoff/lo.toml` of this tree (CI), on schematics with
estimated wire loads. "Schematic" means the transistor netlists in `blocks/`, with no layout
extracted. Rows with mismatch take the worst of 20 fixed-seed samples at each corner.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| tuning_low | at most 10.42 GHz | 10.29 GHz | ff_cold | osc, schematic |
| tuning_high | at least 10.93 GHz | 11.24 GHz | ss_hot | osc, schematic |
| band_overlap | at least 25% | 55.1% | ss_hot | osc, schematic |
| bc_reverse_margin | at least 0 mV, -40 and 105 C | 32 mV | ff_cold, -40 C | osc, schematic |
| squegging_margin | at least 1 | 1.49 | ff_cold | osc, schematic |
| ref_spur | at most -42 dBc | -59.3 dBc | ff_cold, sample 3 of 20 | pump, schematic |
| iq_phase_error | at most 2 deg | 1.82 deg | ss_hot, sample 12 of 20 | quad, schematic |
| iq_phase_error_stretch | at most 1 deg | 1.82 deg, missed (17 of 60 samples above) | ss_hot | quad, schematic |
| duty_low, duty_high | 48 to 52% | 49.45 to 50.71% | ss_hot | quad, schematic |
| lock_transistors_typical | locked | locked | tt | loop, split runs on schematics |
| lock_transistors | locked at every corner | open: tt locked, ss_hot and ff_cold not | | loop, split runs on schematics |
| power | at most 40 mW | open: 18.1 mW analog at tt from an earlier tree, logic not included | tt | power, schematic |
| loop bandwidth, phase margin, jitter, lock time, settling agreement | | open: the model is not built yet | | |
| logic bench, reset, flow | | open: lo_ctrl is not built yet | | |

The loop bench at tt has three parts, each named in its figures. The oscillator fit runs the whole
transistor top at three vctrl levels (700 MHz/V at the lock point, vctrl 0.408 V in band 2). The
settling run has pfd, cp and lpf on transistors with the fitted oscillator and feedback divider as
twins, and settles to a static error of -4.05 degrees within 0.21 us. Ten reference cycles with every
block on transistors, started in lock, count 30.93 to 31.07 oscillator cycles per reference cycle and
show a pump correction of the right sign.

Every row that is not met, and every part not built yet, stands in `signoff/pending`, which CI
prints.

## Commands

On a fresh machine with the kit, ngspice and `signoff` installed:

```
python3 -m pip install numpy matplotlib pytest && make lock-typical
```

sets up the Python packages, runs the closed transistor loop at the typical corner, prints its
figures and writes the lock transient to `doc/img/lock_transient.png`.

```
make test
```

runs the unit tests of the measurement code and `signoff run` whole on each configuration in
`signoff/`, then prints the open items. `.ci/run` installs what it needs and calls `make build`
and `make test`. The last whole CI run took 38.5 minutes of wall time on 8 cores,
above the 30 minutes that it aims at, and most of it is the loop bench (15 minutes a corner) and the
planted fault's three oscillator runs, which follow the rows.

## Sign-off

The project needs the `signoff` command installed on the machine. It judges every row of the
specification from the project's own benches, at the typical, slow-hot and fast-cold corners. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the tree

| Folder | Content |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the parents lo_top.sp and presc_chain.sp |
| behav/ | the behavioural view of each block, used by the loop bench's settling run |
| benches/ | ngspice decks and the scripts that reduce their waveforms to figures |
| measure/ | measurement code shared by the benches |
| sizing/ | sizing scripts on gm/ID, gm/IC and delay tables made with ngspice |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, and planted faults in tests/faults/ |
| plots/ | scripts that draw the datasheet's plots |
| doc/ | datasheet, design review and design failures |

Make targets that CI does not run are listed in the Makefile (the full transistor lock, the
prescaler bench, the bias start-up bench).
