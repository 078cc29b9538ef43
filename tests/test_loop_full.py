from types import SimpleNamespace

import pytest

import benches.loop_full as loop_full
from sim.bench_cells import CellsError, bench_cells

OUTPUT = """corner = ss_hot
fit band 3 vctrl 0.600 V: 10.8512 GHz
fit_run_minutes = 4.10
full_locked_before_step = 1
  (full_locked_before_step: 200 reference cycles, shorter than the lock count)
full_run_minutes = 150.00
full_points = 600000
locked = 1
"""


# FIGURES AND TIME PER POINT

def test_figures_take_name_value_lines_only():
    found = loop_full.figures(OUTPUT)
    assert found["full_points"] == "600000"
    assert found["locked"] == "1"
    assert "fit band 3 vctrl 0.600 V: 10.8512 GHz" not in " ".join(found)
    assert not any(name.startswith("(") for name in found)


def test_time_per_point_is_in_seconds():
    # 150 minutes over 600000 points is 15 ms a point
    assert loop_full.time_per_point(loop_full.figures(OUTPUT)) * 1e3 == pytest.approx(15.0, abs=1e-9)


@pytest.mark.parametrize("dropped", ["full_run_minutes", "full_points"])
def test_time_per_point_needs_both_figures(dropped):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(dropped))
    with pytest.raises(loop_full.RecordError, match=dropped):
        loop_full.time_per_point(loop_full.figures(text))


@pytest.mark.parametrize("points", ["0", "many"])
def test_time_per_point_refuses_a_garbled_count(points):
    with pytest.raises(loop_full.RecordError):
        loop_full.time_per_point(dict(full_run_minutes="3.0", full_points=points))


def test_extrapolation_scales_with_the_simulated_span():
    seconds = loop_full.extrapolated_seconds(3600.0, 0.8e-6, target=1.6e-6)
    ratio = loop_full.simulated(1.6e-6) / loop_full.simulated(0.8e-6)
    assert seconds / 3600 == pytest.approx(ratio, abs=1e-9)
    assert 1.9 < ratio < 2.0
    assert loop_full.extrapolated_seconds(3600.0, 1.6e-6) == pytest.approx(3600.0, abs=1e-6)
    with pytest.raises(loop_full.RecordError):
        loop_full.extrapolated_seconds(0.0, 1e-6)


def test_a_short_run_says_that_it_ended_before_settled_lock():
    lines = loop_full.summary(loop_full.figures(OUTPUT), "finished", 9000.0, SimpleNamespace(length=0.8e-6))
    text = "\n".join(lines)
    assert "ms_per_point = 15.00" in text
    assert "short of the make target's 1.6 us" in text
    assert "settled_lock_hours_extrapolated = " in text


def test_a_failed_run_keeps_its_status_and_says_why_it_has_no_rate():
    lines = loop_full.summary({}, "failed, exit 1", 60.0, SimpleNamespace(length=1.6e-6))
    assert lines[:2] == ["status = failed, exit 1", "wall_minutes = 1.00"]
    assert "no time per point" in lines[-1]


# CELLS FILE

def project(tmp_path, extracted=True):
    (tmp_path / "signoff" / "parts").mkdir(parents=True)
    (tmp_path / "blocks").mkdir()
    (tmp_path / "build").mkdir()
    for name in ("pfd", "quad_div2", "cp"):
        (tmp_path / "blocks" / f"{name}.sp").write_text(f".subckt {name} a b\n.ends\n")
    if extracted:
        (tmp_path / "build" / "quad_div2_merged.spice").write_text(".subckt quad_div2 a b\n* extracted\n.ends\n")
    (tmp_path / "signoff" / "parts" / "cells.toml").write_text(
        '[[cell]]\nname = "pfd"\nschematic = "blocks/{cell}.sp"\n\n'
        '[[cell]]\nname = "quad_div2"\nschematic = "blocks/{cell}.sp"\nlayout = "build/{cell}.gds"\n'
        'extracted = "build/{cell}_merged.spice"\n\n'
        '[[cell]]\nname = "cp"\nschematic = "blocks/{cell}.sp"\n\n'
        '[[bench]]\nname = "loop"\ncommand = "python3 benches/loop.py"\ncell = ["pfd", "quad_div2", "cp"]\n')
    config = tmp_path / "signoff" / "lo.toml"
    config.write_text('include = ["signoff/parts/cells.toml"]\n')
    return config


def test_the_extracted_cell_comes_first_and_its_schematic_is_left_out(tmp_path):
    text = bench_cells("loop", project(tmp_path), tmp_path)
    assert text.index("* extracted") < text.index(".subckt pfd") < text.index(".subckt cp")
    assert text.count(".subckt quad_div2") == 1


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(CellsError, match="make extracted"):
        bench_cells("loop", project(tmp_path, extracted=False), tmp_path)


def test_an_unknown_bench_fails(tmp_path):
    with pytest.raises(CellsError, match="0 benches"):
        bench_cells("nobench", project(tmp_path), tmp_path)
