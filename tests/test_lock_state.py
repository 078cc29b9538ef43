import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import lock_state  # noqa: E402

LOCKED = "outputs band=1 trim=11 p=1111 hold=0 cp_en=1 bias_en=1 lock=1\n"
PORTS = ["clk", "rst_n", "state"]
INSTANCES = [
    ("sg13g2_nand2_1", "gate", {"A": "state", "B": "rst_n", "Y": "next"}),
    ("sg13g2_dfrbpq_1", "state_reg", {"CLK": "clk", "D": "next", "RESET_B": "rst_n", "Q": "state"}),
]


def run_output(next_level="0", state_level="1", flop_level="1", outputs=LOCKED):
    return outputs + f"net next {next_level}\nnet state {state_level}\nflop state_reg {flop_level}\n"


@pytest.fixture
def cells(monkeypatch):
    """Fixed cell levels in place of the cell operating point run."""
    seen = {}

    def levels(keys, library, inside, corner, folder):
        seen.update(keys)
        return {key: {"net1": 0.25} if key[0] == "sg13g2_nand2_1" else {"net5": 1.0, "net2": 0.0}
                for key in set(keys.values())}

    monkeypatch.setattr(lock_state, "cell_levels", levels)
    return seen


def initial_conditions(output, tmp_path):
    return lock_state.initial_conditions(PORTS, INSTANCES, output, "xlogic", 1, 11, 31, tmp_path)


# KNOWN LOCK STATE

def test_nets_and_cell_nodes_become_ic_lines(cells, tmp_path):
    lines = initial_conditions(run_output(), tmp_path).splitlines()
    assert lines == [
        ".ic v(xlogic.next)={0}",
        ".ic v(state)={vddl}",
        ".ic v(xlogic.xgate.net1)={vddl*0.2500}",
        ".ic v(xlogic.xstate_reg.net5)={vddl*1.0000}",
        ".ic v(xlogic.xstate_reg.net2)={vddl*0.0000}",
    ]
    assert cells["gate"] == ("sg13g2_nand2_1", (("A", True), ("B", True)), None)
    assert cells["state_reg"] == ("sg13g2_dfrbpq_1", (("CLK", False), ("D", False), ("RESET_B", True)), True)


# UNKNOWN LEVELS

@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_net_fails(cells, tmp_path, level):
    with pytest.raises(lock_state.StateError, match=f"net next is {level} in lock"):
        initial_conditions(run_output(next_level=level), tmp_path)


@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_flop_fails(cells, tmp_path, level):
    with pytest.raises(lock_state.StateError, match=f"flop state_reg is {level} in lock"):
        initial_conditions(run_output(flop_level=level), tmp_path)


@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_output_fails(cells, tmp_path, level):
    outputs = LOCKED.replace("hold=0", f"hold={level}")
    with pytest.raises(lock_state.StateError, match="not the lock state"):
        initial_conditions(run_output(outputs=outputs), tmp_path)


# OTHER BAD RUNS

def test_run_away_from_lock_fails(cells, tmp_path):
    with pytest.raises(lock_state.StateError, match="not the lock state"):
        initial_conditions(run_output(outputs=LOCKED.replace("lock=1", "lock=0")), tmp_path)
    with pytest.raises(lock_state.StateError, match="no outputs"):
        initial_conditions("net next 0\n", tmp_path)


def test_missing_flop_fails(cells, tmp_path):
    output = run_output().replace("flop state_reg 1\n", "")
    with pytest.raises(lock_state.StateError, match="0 flip-flops of 1"):
        initial_conditions(output, tmp_path)
