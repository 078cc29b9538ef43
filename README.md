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

lo_ctrl, the calibration logic in SystemVerilog, trims the tail current, searches the band by
counting, closes the loop and watches lock. An edge-by-edge Python model of the loop is fitted at
each corner to block runs on transistors, and the logic's bench closes lo_ctrl around it.

## Results

Figures from the specification rows of the clean-clone CI run of 4f79d7f (`bash .ci/run` with an
empty HOME), with quad_div2 simulated from its extracted layout in every bench of the chip and the
other blocks from their schematics with estimated wire loads. Rows whose benches did not change since
the signoff run of 81fcad6 gave the same figures again. "Schematic" means the transistor netlists in
`blocks/`, "extracted divider" Magic's extraction of quad_div2's layout with its MOS fingers merged,
and "model" the loop model fitted at the corner to block runs on those netlists. Rows with mismatch
take the worst of 20 fixed-seed samples at each corner. The divider's own configuration,
`signoff/quad_div2.toml`, holds its DRC, LVS, planted via fault and systematic I/Q row on the
extracted layout.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| tuning_low | at most 10.42 GHz | 10.20 GHz | ff_cold | osc, schematic, extracted divider |
| tuning_high | at least 10.93 GHz | 11.20 GHz | ss_hot | osc, schematic, extracted divider |
| band_overlap | at least 25% | 55.44% | ss_hot | osc, schematic, extracted divider |
| bc_reverse_margin | at least 0 mV, -40 and 105 C | 24.2 mV | ff_cold, -40 C | osc, schematic, extracted divider |
| squegging_margin | at least 1 | 1.55 | ff_cold | osc, schematic, extracted divider |
| peak_vce (project) | at most 1.6 V | 1.40 V | ss_hot, -40 C | osc, schematic, extracted divider |
| amplitude_floor (project) | at least 150 mV a side | 163.1 mV | ss_hot, -40 C | osc, schematic, extracted divider |
| loop_bw_n30, loop_bw_n31 | 3 to 7 MHz | 8.00 and 8.39 MHz (farthest from 5 MHz, the worse of the 2 and 10 degree slopes), open | ff_cold | model bench, model on the measured Q(phi) (signoff sim of 9926247) |
| phase_margin_n30, _n31 | at least 50 deg | 49.63 and 48.28 deg, open | ss_hot | model bench, model (signoff sim of 9926247) |
| jitter | at most 1.5 ps (stretch 1.1) | 0.494 ps, estimate | ss_hot | model bench, model |
| lock_time | at most 20 us | 17.68 us | ss_hot | model bench, logic closed around the model |
| ref_spur | at most -42 dBc | -75.3 dBc over 59 samples; ff_cold sample 15 has no operating point, open | ff_cold, 20 samples | pump, schematic, extracted divider (clean-clone CI run of 72bf61e) |
| pfd_reset (project) | at most 150 ps | 139.9 ps | ss_hot | detector, schematic |
| static_phase_error | within 1 deg | -0.73 to +0.88 deg at vddl/2; the three vctrl points are not built | ff_cold | detector, schematic (signoff sim of 9926247) |
| detector_gain | 0.9 to 1.1 | 1.33 to 1.42, open | every corner | detector, schematic (signoff sim of 9926247) |
| iq_phase_error | at most 2 deg | 3.34 deg, open | ss_hot, 20 samples | quad, extracted divider |
| duty_low, duty_high | 48 to 52% | 49.63 to 50.50% | ss_hot, 20 samples | quad, extracted divider |
| power | at most 40 mW | 26.82 mW | tt | power, extracted divider, the logic's routed gate netlist (clean-clone CI run of 4f79d7f) |
| logic_bench, logic_reset | 0 | 4 failures at ss_hot on the refitted model, open; 0 unknown outputs | ss_hot | logic, RTL in Icarus (clean-clone CI run of fbe1ffe) |
| lock_transistors, _typical | locked | locked at every corner, static error within 0.67 deg of the bench's own balance | every corner | loop, schematic, extracted divider (signoff sim of 5591f30) |
| settling_agreement | within 20% | 12.5% at tt, 85.4% at ss_hot, 92.6% at ff_cold, open | ff_cold | loop, schematic against the model from block runs (signoff sim of 5591f30) |
| settling_zero_crossing, settling_overshoot (project) | 20%, 0.25 deg | 10.3% and 0.498 deg, overshoot open | tt | loop, four-cycle moving average of run and model (signoff sim of 5591f30) |
| lo_ctrl_lock (project) | set | set 2.183 us after cp_en at every corner | every corner | loop, settling run with lo_ctrl (CI run of 4f79d7f) |
| tracking_bc_margin, tracking_amplitude (project) | 0 mV, 150 mV | 35.6 mV, 180.6 mV | ff_cold | osc_tracking, schematic (CI run of 4f79d7f) |
| pump_charge_gain, _offset, _recovery | 20%, 1 fC, 2 cycles, against the balance | 34.3%, 5.26 fC, 3 cycles, open | ff_cold, tt | pump_charge, schematic (signoff sim of 9926247) |
| fit rows (project) | 10 MHz, 5%, exact | 0 at every corner | every corner | model bench against model/fitted |
| flow_setup, flow_hold | at least 0 ns | 5.40 and 0.066 ns | slow and fast Liberty, 5% derate | flow, routed logic (CI run of 4f79d7f) |
| flow_drc, flow_lvs | 0 | 0 markers, 0 errors | | flow, the routed and filled GDS on the kit's DRC and LVS decks (CI run of 4f79d7f) |

In the run of 81fcad6 the pump_charge bench's tt run ran over its 6-minute time-out while the loop
bench ran beside it, so those rows gave no value at tt there; with 10 minutes the CI run of ab20318
gave every corner.

The pump bench runs over the mismatch samples and gives the spur from one run at the lock voltage
(warm-up, a sweep of fb through the balance, and ten cycles at the balance with the filter free). The
detector bench runs at the three corners alone and holds the pfd's timing, the balance, the detector
gain and the static phase error from its held runs and its lock run.

The project's rows on the window monitor's thresholds (13.7 mV worst against 20), the prescaler
chain's ratios, div4, edgemon and the bias start-up (1.52 us worst against 3 us) are met at every
corner. The loop locks on transistors at every corner in the loop bench of this run. Its settling run
keeps the loop path on transistors with the oscillator and the dividers fitted, and its ten cycles
have every block on transistors (first cycle's charge 0.97 at tt and 1.01 at ff_cold times the pump
current times the error on 20ff50b, held within 30%). The settling run counts as locked only when its
static error lies within 1.5 degrees of the balance from the bench's own pfd and pump run, after a
start 10 degrees and 1 MHz off. The model that it is compared with takes every pfd, pump, detector and filter parameter from
block runs made at the corner inside the loop bench, with fb into the pfd through the prescaler's
last cell and cml2cmos as in the loop, and it settles within 20% of the run at tt (8.1% on
20ff50b, and 2.7% at ss_hot in the CI run of 4f79d7f). At ff_cold the run's error moves by 0.37
degree long after the step, so the record gives no settle time. The cascoded pump keeps a charge gain error near 30%, its charge at zero
skew is the detector's static offset, and the phase detector's charge per skew near lock is about
1.4 to 1.6 times the pump current, which the model takes from its measured Q(phi). The datasheet gives the causes. Every
row that is not met, every part not built yet and every bench stand-in stands in `signoff/pending`,
which CI prints.

The loop bench's settling run gives lo_ctrl a working reset and lasts until lo_ctrl sets lock,
2.183 us after it enables the pump, at every corner (project row lo_ctrl_lock). Before lo_ctrl was
reset in the run, the signoff run of 81fcad6 read 10.7, 5.8 and 8.9% for settle_error_pct.

## Commands

The project needs these tools on the machine, none of which comes from a package registry:

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells, KLayout DRC and LVS decks |
| OpenROAD and the kit's OpenROAD flow (ORFS) under `$FLOW_HOME` | lo_ctrl's floorplan, placement, clock tree and routing |
| ngspice (with XSPICE and d_cosim) | every bench |
| Icarus Verilog (iverilog, vvp) | the logic bench, the loop bench's lo_ctrl and the lock state of the gate netlist |
| Yosys (read_slang built in) | synthesis |
| KLayout, with its Python module in `$PYTHON_EXE` | the divider's layout cells, the flow's DRC and the kit's LVS |
| `signoff`, with Magic | sign-off, and the divider's extraction |
| python3 with venv, make, patch, rsync | the scripts, the build and the planted faults |

The Python packages (numpy, matplotlib, pytest, cocotb, gdstk) go into a virtual environment under
`build/`. With these in place, on a fresh clone:

```
make lock-typical
```

sets up the Python packages, synthesises the logic, draws and extracts the divider, runs the loop
bench at the typical corner, prints its figures, draws the lock transient to
`doc/img/lock_transient.png` and names the rows of that run that are not met. On a fresh clone of
60c9d6f with an empty HOME it exited 0: the loop locked at tt, the plot was drawn and no row was
named as not met.

```
make test
```

runs the unit tests and `signoff run` whole on each configuration in `signoff/`, then prints the open
items; the unit tests run beside signoff and their output follows its own. `.ci/run` installs what it
needs and calls `make build` and `make test`. The last whole CI run on a clean clone (4f79d7f) took
53.8 minutes of wall time on 8 cores (3230 s), over the 30 minutes that it aims at, and ended in
SIGNOFF OPEN for the chip with the planted faults caught (480 s) and SIGNOFF PASS for quad_div2. The
build, with lo_ctrl's OpenROAD flow, took about 8 minutes and the specification rows 2394 s. The loop
bench, whose settling run now lasts to lo_ctrl's lock, ran 21.7 to 23.4 minutes a corner under load
and ends the rows. `signoff/pending` gives the breakdown under ci_time and the design failures the
three attempts.

`make refit` runs the model bench at tt, ss_hot and ff_cold and writes the loop model's parameters
to `model/fitted/`. It must be run whenever a block that the model measures changes, because the
model bench holds a fresh fit against the committed one and fails a stale file. The stored operating
point of the top (`benches/loop/seed.ns`), from which the loop and power benches start, is written
again whenever a block of the top changes, with `SIGNOFF_NETLIST=CELLS python benches/loop.py
--corner tt --band 3 --write-seed`, where CELLS is the loop bench's `cells.spice` of a signoff run
or the same file from `python sim/bench_cells.py loop CELLS`, so that the seed holds the extracted
divider's nodes. `make extracted` (part of `make build`) writes that divider netlist from the layout.

Make targets outside CI: `make crossings` (every block's shortest bench at the crossings of the
specification's ranges, results under `runs/crossings`), `make loop-full`, `make presc` and
`make tuning-plot`. `make loop-full CORNER=ss_hot` runs the whole transistor loop to settled lock and
through the 10 degree step (`LENGTH=1.6e-6`, `STEP_AT=0.8e-6`, and `STEP_AT=0` for a run without the
step) on the cells that signoff gives the loop bench, the extracted divider included, one ngspice run
at a time. It writes `runs/loop_full/CORNER.txt` with the commit, the wall time, the time per point
and the run's figures, and a failed or stopped run leaves its record as well. The runs of 4f1bd1f,
0.6 us at tt and ss_hot and 0.5 us at ff_cold without the step, locked at every corner at 18.9 to
25.2 ms a point, so the make target's 1.6 us would take 4.6 to 6.1 hours a corner.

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
| rtl/ | lo_ctrl in SystemVerilog, one module a file |
| model/ | the edge-by-edge loop model, its fitted parameters and the jitter estimate |
| benches/ | ngspice decks, the model, loop, power, logic and flow benches, and the scripts that reduce waveforms to figures |
| measure/ | measurement code shared by the benches |
| sim/ | the ngspice runner and corner header that every bench and sizing script shares |
| sizing/ | sizing scripts on gm/ID, gm/IC and delay tables made with ngspice |
| flow/ | the logic's synthesis, its run through the kit's OpenROAD flow (settings, constraints and density fill), and its routed gate netlist for the power bench |
| layout/ | quad_div2's layout script (gdstk, with the kit's device cells drawn through KLayout), and the merge of its extracted MOS fingers |
| runs/ | recorded results of the make targets outside CI (crossings, loop_full), failures too |
| signoff/ | the configurations (the chip's, and quad_div2's of kind analog), the locked limits and the pending list |
| tests/ | unit tests, planted faults in tests/faults/ and test inputs in tests/cases/ |
| plots/ | scripts that draw the datasheet's plots |
| doc/ | datasheet, design review and design failures |

The model's fitted parameters in `model/fitted/` are generated by the model bench with `make refit`
(`MODEL_WRITE`, see `benches/model.py`) and read by the logic bench. The model bench fails its fit
rows when a change to the blocks leaves them stale.
