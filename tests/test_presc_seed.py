import pytest

import benches.presc as presc
from measure.wave import MeasureError

LISTING = """tank_p = 1.5000000000e+00
xchain.out1p = 1.3523000000e+00
ibias1 = 9.7232000000e-01
xbias.pg = 8.2068000000e-01
n.xchain.x1.xmref.nsg13_lv_nmos#gp = 4.0000000000e-01
vdd_chain#branch = -4.1000000000e-03
fb = -2.5000000000e-01
"""


def test_seed_lines_keep_node_voltages_only():
    lines = presc.seed_lines(LISTING, per_line=3)
    assert lines == [
        ".nodeset v(fb)=-0.25 v(ibias1)=0.97232 v(tank_p)=1.5",
        ".nodeset v(xbias.pg)=0.82068 v(xchain.out1p)=1.3523",
    ]


def test_seed_lines_refuse_a_garbled_or_unfinished_listing():
    with pytest.raises(MeasureError, match="reads"):
        presc.seed_lines(LISTING.replace("1.5000000000e+00", "1.5.0"))
    with pytest.raises(MeasureError, match="not finite"):
        presc.seed_lines(LISTING.replace("9.7232000000e-01", "nan"))
    with pytest.raises(MeasureError, match="no xbias.pg"):
        presc.seed_lines("\n".join(line for line in LISTING.splitlines() if not line.startswith("xbias")))
    with pytest.raises(MeasureError):
        presc.seed_lines("")


def test_write_seed(tmp_path, monkeypatch):
    seed = tmp_path / "presc.ns"
    monkeypatch.setattr(presc, "SEED", seed)
    (tmp_path / "operating_point.txt").write_text(LISTING)
    assert presc.main(["presc.py", "--write-seed", str(tmp_path)]) == 0
    lines = seed.read_text().splitlines()
    assert lines[0].startswith("* Operating point of the presc bench at tt")
    assert "v(tank_p)=1.5" in lines[1] and len(lines) == 2

    assert presc.main(["presc.py", "--write-seed", str(tmp_path / "missing")]) == 1
    assert presc.main(["presc.py", "--write-seed"]) == 1
