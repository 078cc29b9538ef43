import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.osc import sweep_worst, tracking_walk
from measure.wave import MeasureError
from test_osc import core_wave, write_wave

ROOT = Path(__file__).resolve().parents[1]


# TRACKING WALK

def test_tracking_walk_known_codes():
    assert tracking_walk(7, [0.1]) == 7
    assert tracking_walk(7, [0.6, 0.2]) == 6
    assert tracking_walk(7, [1.0, 1.0, 1.0, 0.0]) == 4
    assert tracking_walk(2, [1.0, 1.0, 1.0]) == 0
    assert tracking_walk(0, [1.0]) == 0


def test_tracking_walk_reads_half_of_vddl_as_high():
    assert tracking_walk(5, [0.5, 0.49]) == 4


def test_tracking_walk_rejects_a_walk_that_stops_early_or_runs_on():
    with pytest.raises(MeasureError):
        tracking_walk(7, [1.0])
    with pytest.raises(MeasureError):
        tracking_walk(7, [0.1, 1.0])
    with pytest.raises(MeasureError):
        tracking_walk(1, [1.0, 1.0, 1.0])


def test_tracking_walk_rejects_bad_levels():
    with pytest.raises(MeasureError):
        tracking_walk(7, [])
    with pytest.raises(MeasureError):
        tracking_walk(7, [-0.8])
    with pytest.raises(MeasureError):
        tracking_walk(7, [float("nan")])


# WORST OVER A SWEEP

def test_sweep_worst_known():
    # peak V_BC = (vbias - vdd) + A (1 + k) = -0.4 + 0.2 * 1.6
    peak, least = sweep_worst([core_wave(swing=0.2)], 0.0)
    assert 1000 * peak == pytest.approx(-80.0, abs=0.1)
    assert 1000 * least == pytest.approx(200.0, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_worst_takes_each_worst_in_both_orders(order):
    # the wide run sets the base-collector peak and the narrow one the amplitude
    waves = [core_wave(swing=0.2), core_wave(swing=0.1), core_wave(swing=0.24)][::order]
    peak, least = sweep_worst(waves, 0.0)
    assert 1000 * peak == pytest.approx(1000 * (-0.4 + 0.24 * 1.6), abs=0.1)
    assert 1000 * least == pytest.approx(100.0, abs=0.2)


def test_sweep_worst_rejects_missing_runs():
    with pytest.raises(MeasureError):
        sweep_worst([], 0.0)
    broken = core_wave()
    del broken["base_n"]
    with pytest.raises(MeasureError):
        sweep_worst([core_wave(), broken], 0.0)


# BENCH SCRIPT

SETUP = "setup 4 2 105 -40 1.2"


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "osc_tracking.py"), str(folder)],
                          capture_output=True, text=True)


def run_wave(swing):
    return core_wave(swing=swing, cycles=24, steps=100)


def write_tracking_run(folder, swings=None, skip=None):
    """Search to code 7 at 105 C, then code 6 held at 32.5 C and code 5 at -40 C.

    A run with amp_hi high swings 0.24 V, which the held codes' figures must leave out.
    """
    swings = swings or {}
    lines = ["start", SETUP]
    for trial, level in ((16, 1.2), (8, 1.2), (4, 0.0), (6, 0.0), (7, 0.1)):
        lines.append(f"search {trial} {level}")
    lines.append("code 7")
    walks = [(105, [(7, 0.1)]), (32.5, [(7, 0.9), (6, 0.0)]), (-40, [(6, 1.2), (5, 0.2)])]
    for step, (temp, runs) in enumerate(walks):
        for code, level in runs:
            lines.append(f"track {step} {temp} {code} {level}")
            name = f"tracking_s{step}_t{code}_mid.dat"
            if name != skip:
                write_wave(folder / name, run_wave(swings.get(name, 0.2 + 0.04 * (level > 0.6))))
        for end in ("low", "high"):
            name = f"tracking_s{step}_{end}.dat"
            if name != skip:
                write_wave(folder / name, run_wave(swings.get(name, 0.2)))
        lines.append(f"held {step} {temp} {runs[-1][0]}")
    lines += ["points 1000", "Transient analysis time = 60", "done"]
    (folder / "tracking_record.txt").write_text("\n".join(lines) + "\n")


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_script_known_run(tmp_path):
    write_tracking_run(tmp_path)
    figures = figures_of(run_script(tmp_path))
    assert figures["bc_margin_mv"] == pytest.approx(80.0, abs=0.1)
    assert figures["amp_min_mv"] == pytest.approx(200.0, abs=0.2)
    assert figures["trim_code_hot"] == 7
    assert figures["trim_code_cold"] == 5
    assert figures["step1_trim_code"] == 6
    assert figures["step2_temp_c"] == -40
    assert figures["tran_minutes"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("name", ["tracking_s0_low.dat", "tracking_s2_t5_mid.dat"])
def test_script_takes_the_worst_step_first_or_last(tmp_path, name):
    write_tracking_run(tmp_path, swings={name: 0.1, "tracking_s1_high.dat": 0.26})
    figures = figures_of(run_script(tmp_path))
    assert figures["amp_min_mv"] == pytest.approx(100.0, abs=0.2)
    assert figures["bc_margin_mv"] == pytest.approx(1000 * (0.4 - 0.26 * 1.6), abs=0.1)


def test_script_catches_a_halved_amplitude(tmp_path):
    write_tracking_run(tmp_path, swings={"tracking_s1_t6_mid.dat": 0.1})
    figures = figures_of(run_script(tmp_path))
    assert figures["amp_min_mv"] == pytest.approx(100.0, abs=0.2)
    assert figures["step1_amp_min_mv"] == pytest.approx(100.0, abs=0.2)
    assert figures["step0_amp_min_mv"] == pytest.approx(200.0, abs=0.2)


def test_script_without_record_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no record" in result.stderr


def test_script_without_a_wave_fails(tmp_path):
    write_tracking_run(tmp_path, skip="tracking_s2_high.dat")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such waveform" in result.stderr


@pytest.mark.parametrize("old, new, says", [
    ("track 1 32.5 6 0.0", "track 1 32.5 6 zero", "cannot read"),
    ("held 2 -40 5", "held 2 -40 4", "walk gives 5"),
    ("code 7", "code 6", "search gives 7"),
    ("track 2 -40 5 0.2", "track 2 -40 5 -1", "failed"),
    ("track 1 32.5 6 0.0", "track 1 27 6 0.0", "expected 32.5"),
    ("Transient analysis time = 60\n", "", "stopped early"),
    ("held 1 32.5 6\n", "", "expected 0 to 2"),
])
def test_script_rejects_a_garbled_record(tmp_path, old, new, says):
    write_tracking_run(tmp_path)
    record = (tmp_path / "tracking_record.txt").read_text()
    assert old in record
    (tmp_path / "tracking_record.txt").write_text(record.replace(old, new))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert says in result.stderr


def test_script_without_folder_fails(tmp_path):
    result = run_script(tmp_path / "missing")
    assert result.returncode == 2
