import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.power import cycle_window, supply_power, total_power, window_mean
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from gate_netlist import NetlistError, cell_ports, spice  # noqa: E402

PERIOD = 1 / 350e6


def clock(time, period):
    return np.sin(2 * np.pi * time / period - 0.5)


def write_wrdata(path, time, columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table)


# WHOLE CYCLES AND AVERAGES

def test_whole_cycles_remove_the_ripple():
    time = np.linspace(0, 10.3 * PERIOD, 50001)
    current = -(2e-3 + 1.5e-3 * np.sin(2 * np.pi * time / PERIOD + 1.0))
    start, end = cycle_window(time, clock(time, PERIOD), 0.0, 4)
    assert end - start == pytest.approx(4 * PERIOD, rel=1e-4)
    assert supply_power(time, 1.5, current, start, end) == pytest.approx(3e-3, rel=1e-4)


def test_part_cycle_would_be_wrong():
    period = 1e-9
    time = np.linspace(0, 10e-9, 10001)
    current = -(1e-3 + 1e-3 * np.sin(2 * np.pi * time / period))
    assert supply_power(time, 1.2, current, 0.0, 0.25e-9) != pytest.approx(1.2e-3, rel=0.1)


def test_sign_and_voltage_waveform():
    time = np.linspace(0, 1e-6, 1001)
    voltage = np.full_like(time, 1.2)
    drawn = supply_power(time, voltage, np.full_like(time, -1e-3), 0.0, 1e-6)
    returned = supply_power(time, voltage, np.full_like(time, 1e-3), 0.0, 1e-6)
    assert drawn == pytest.approx(1.2e-3)
    assert returned == pytest.approx(-1.2e-3)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert window_mean(time, time, 0.5, 2.5) == pytest.approx(1.5)


def test_too_few_edges_and_bad_inputs_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        cycle_window(time, clock(time, 1e-9), 0.0, 3)
    with pytest.raises(MeasureError):
        cycle_window(time, clock(time, 1e-10), 0.0, 0)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(50), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones_like(time), 0.0, 2e-9)
    with pytest.raises(MeasureError):
        window_mean(time[::-1], np.ones_like(time), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.full_like(time, np.inf), 0.0, 1e-9)


# TOTAL

def test_total_adds_every_part():
    assert total_power({"vdd": 18e-3, "vddl": 1.5e-3, "logic": 0.4e-3}) == pytest.approx(19.9e-3)


def test_total_rejects_a_swapped_sign_and_a_missing_part():
    with pytest.raises(MeasureError, match="logic"):
        total_power({"vdd": 18e-3, "vddl": 1.5e-3, "logic": -0.4e-3})
    with pytest.raises(MeasureError, match="vdd"):
        total_power({"vdd": -18e-3, "vddl": 1.5e-3, "logic": 0.4e-3})
    with pytest.raises(MeasureError):
        total_power({"vdd": 18e-3, "vddl": 0.0})
    with pytest.raises(MeasureError):
        total_power({"vdd": float("nan")})
    with pytest.raises(MeasureError):
        total_power({})


# BENCH REDUCTIONS

def chip_file(path, idd=-12e-3, iddl=-1e-3):
    time = np.linspace(0, 8.3 * PERIOD, 40001)
    reference = np.where((time / PERIOD) % 1 < 0.5, 1.2, 0.0)
    supply = idd + 4e-3 * np.sin(2 * np.pi * time / PERIOD)
    supply_low = iddl * (1 + np.cos(2 * np.pi * time / PERIOD))
    tank = 0.25 * np.sin(2 * np.pi * 10.85e9 * time)
    write_wrdata(path, time, (reference, supply, supply_low, 1.5 + tank, 1.5 - tank))


def logic_file(path, codes=None):
    codes = codes or {"band": 1, "trim": 11, "hold": 0, "cp_en": 1, "lock": 1}
    period = 4 * PERIOD
    time = np.linspace(0, 2.3 * period, 20001)
    clk = np.where((time / period) % 1 < 0.5, 1.2, 0.0)
    iddl = -(0.25e-3 + 0.2e-3 * np.sin(2 * np.pi * time / period))
    drive = np.full_like(time, 1.2)
    iclk = np.full_like(time, -10e-6)
    ifb4 = np.full_like(time, -2e-6)
    bits = [(codes["band"] >> i) & 1 for i in range(3)] + [(codes["trim"] >> i) & 1 for i in range(5)]
    flags = [codes["hold"], codes["cp_en"], codes["lock"]]
    levels = [np.full_like(time, 1.2 * bit) for bit in bits + flags]
    write_wrdata(path, time, [clk, iddl, drive, iclk, drive, ifb4] + levels)


def test_chip_reduction_known_answer(tmp_path):
    from benches.power import chip_figures

    chip_file(tmp_path / "power.dat")
    chip = chip_figures(tmp_path / "power.dat", 1.5, 1.2)
    assert chip["vdd"] == pytest.approx(18e-3, rel=1e-3)
    assert chip["vddl"] == pytest.approx(1.2e-3, rel=1e-3)
    assert chip["oscillator_ghz"] == pytest.approx(10.85, rel=1e-3)
    assert chip["tank_peak_diff_v"] == pytest.approx(0.5, rel=1e-2)


def test_logic_reduction_counts_the_clock_drives(tmp_path):
    from benches.power import logic_figures

    logic_file(tmp_path / "logic.dat")
    logic = logic_figures(tmp_path / "logic.dat", 1.2)
    assert logic["supply"] == pytest.approx(0.3e-3, rel=1e-3)
    assert logic["clocks"] == pytest.approx(14.4e-6, rel=1e-3)
    assert (logic["band"], logic["trim"]) == (1, 11)


def test_total_is_the_sum_of_both_runs(tmp_path):
    from benches.power import chip_figures, figures, logic_figures

    chip_file(tmp_path / "power.dat")
    logic_file(tmp_path / "logic.dat")
    result = figures(chip_figures(tmp_path / "power.dat", 1.5, 1.2), logic_figures(tmp_path / "logic.dat", 1.2))
    assert result["logic_mw"] == pytest.approx(0.3144, rel=1e-3)
    assert result["total_mw"] == pytest.approx(18.0 + 1.2 + 0.3144, rel=1e-3)
    assert result["total_mw"] == pytest.approx(result["vdd_mw"] + result["vddl_mw"] + result["logic_mw"])


def test_swapped_supply_sign_fails(tmp_path):
    from benches.power import chip_figures, figures, logic_figures

    chip_file(tmp_path / "power.dat", idd=12e-3)
    logic_file(tmp_path / "logic.dat")
    with pytest.raises(MeasureError, match="vdd"):
        figures(chip_figures(tmp_path / "power.dat", 1.5, 1.2), logic_figures(tmp_path / "logic.dat", 1.2))


def test_logic_out_of_lock_fails(tmp_path):
    from benches.power import logic_figures

    logic_file(tmp_path / "logic.dat", {"band": 4, "trim": 16, "hold": 1, "cp_en": 0, "lock": 0})
    with pytest.raises(MeasureError, match="lock state"):
        logic_figures(tmp_path / "logic.dat", 1.2)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    from benches.power import chip_figures, logic_figures

    with pytest.raises(MeasureError, match="power.dat"):
        chip_figures(tmp_path / "power.dat", 1.5, 1.2)
    (tmp_path / "logic.dat").write_text("0 1\n1 2 3 4\n")
    with pytest.raises(MeasureError):
        logic_figures(tmp_path / "logic.dat", 1.2)


def test_bench_without_gate_netlist_fails(tmp_path, monkeypatch):
    import benches.power as bench
    from sim.ngspice import corner_named

    monkeypatch.setattr(bench, "GATES", tmp_path / "lo_ctrl.sp")
    with pytest.raises(bench.BenchError, match="gate_netlist"):
        bench.logic_deck(corner_named("tt"))


def test_bench_script_fails_on_bad_environment():
    script = ROOT / "benches" / "power.py"
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "high", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "total_mw" not in result.stdout


# GATE NETLIST

LIBRARY = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}

VERILOG = """module toggle(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(q[0]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(q[0]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
endmodule
"""


def test_gate_netlist_follows_the_cell_port_order():
    lines = spice(VERILOG, LIBRARY).splitlines()
    assert ".subckt toggle clk rst_n q0 q1 vddl gnd" in lines
    assert "X_1_ _0_ q0 vddl gnd sg13g2_inv_1" in lines
    assert "X_3_ q1 clk q0 rst_n vddl gnd sg13g2_dfrbpq_1" in lines


def test_gate_netlist_rejects_assign_unknown_cell_and_open_input():
    with pytest.raises(NetlistError, match="assign"):
        spice(VERILOG.replace("endmodule", "assign q[1] = q[0];\nendmodule"), LIBRARY)
    with pytest.raises(NetlistError, match="sg13g2_inv_1"):
        spice(VERILOG, {"sg13g2_dfrbpq_1": LIBRARY["sg13g2_dfrbpq_1"]})
    with pytest.raises(NetlistError, match="RESET_B"):
        spice(VERILOG.replace(".RESET_B(rst_n)\n  );\n  sg13g2_dfrbpq_1 _3_", ".RESET_B()\n  );\n  sg13g2_dfrbpq_1 _3_"),
              LIBRARY)


def test_kit_cells_are_read(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert cell_ports(cells) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(NetlistError):
        cell_ports(tmp_path / "empty.spice")
    with pytest.raises(NetlistError):
        cell_ports(tmp_path / "missing.spice")


def test_chip_deck_starts_from_the_stored_seed(monkeypatch, tmp_path):
    import benches.power as power
    from sim.ngspice import corner_named

    deck = power.chip_deck(corner_named("tt"))
    head, _, control = deck.partition("\n.control\n")
    seed = [line for line in power.SEED.read_text().splitlines() if line.startswith(".nodeset")]
    assert seed and all(line in head.splitlines() for line in seed)
    assert ".nodeset" not in control
    empty = tmp_path / "seed.ns"
    empty.write_text("* no operating point\n")
    monkeypatch.setattr(power, "SEED", empty)
    with pytest.raises(power.BenchError, match="no .nodeset"):
        power.chip_deck(corner_named("tt"))
    monkeypatch.setattr(power, "SEED", tmp_path / "missing.ns")
    with pytest.raises(power.BenchError, match="missing"):
        power.chip_deck(corner_named("tt"))


# CHIP OPERATING POINT

SOURCE_STEPPING = "Note: Starting source stepping\nNote: Source stepping completed\nInitial Transient Solution\n"
FALLBACK = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
            "Note: Transient op finished successfully\n")


def test_operating_point_from_source_stepping_passes():
    from benches.power import check_operating_point

    check_operating_point(SOURCE_STEPPING)


def test_transient_fallback_and_missing_note_fail():
    from benches.power import BenchError, check_operating_point

    with pytest.raises(BenchError, match="transient operating point"):
        check_operating_point(FALLBACK)
    with pytest.raises(BenchError, match="transient operating point"):
        check_operating_point(SOURCE_STEPPING + "Note: Transient op started\n")
    with pytest.raises(BenchError, match="source stepping"):
        check_operating_point("Initial Transient Solution\n")
    with pytest.raises(BenchError):
        check_operating_point("")


def test_chip_run_fails_clearly_on_a_failed_operating_point(monkeypatch, tmp_path):
    import benches.power as power
    from sim.ngspice import SimulationError, corner_named

    def failed(deck, folder, name, outputs=(), stops=False):
        (folder / f"{name}.log").write_text(FALLBACK + "Error: Transient op failed, timestep too small\n")
        raise SimulationError("ngspice failed")

    monkeypatch.setattr(power, "run", failed)
    with pytest.raises(power.BenchError, match="transient operating point"):
        power.run_chip(corner_named("tt"), tmp_path)


def test_chip_deck_holds_the_filter_until_the_control_block_opens_it():
    from benches.power import chip_deck
    from sim.ngspice import corner_named

    head, _, control = chip_deck(corner_named("tt")).partition("\n.control\n")
    assert "Rstart start_drive xtop.cpout 100" in head.splitlines()
    assert control.index("tran ") < control.index("alter rstart = 1e12") < control.index("resume")
    assert "optran 1 0 1 " in control
