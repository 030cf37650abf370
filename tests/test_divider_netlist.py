"""Divider chain generator tests."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import divider_netlist  # noqa: E402


def test_chain_nodes():
    lines = divider_netlist.chain("r1", "vss", "d", 3, "vss")
    assert lines == [
        "xr11 vss r1_1 vss rppd w=2u l=0.615u",
        "xr12 r1_1 r1_2 vss rppd w=2u l=0.615u",
        "xr13 r1_2 d vss rppd w=2u l=0.615u",
    ]


def test_files_hold_their_chains():
    assert divider_netlist.main(["--check"]) == 0


def test_check_fails_on_a_changed_file(tmp_path, monkeypatch):
    copy = tmp_path / "cells"
    copy.mkdir()
    text = (divider_netlist.ROOT / "cells" / "kotar_core.sp").read_text()
    (copy / "kotar_core.sp").write_text(text.replace("xr2a5 r2a_4 m", "xr2a5 r2a_4 x"))
    monkeypatch.setattr(divider_netlist, "ROOT", tmp_path)
    monkeypatch.setattr(divider_netlist, "CHAINS", {"cells/kotar_core.sp": divider_netlist.CHAINS["cells/kotar_core.sp"]})
    assert divider_netlist.main(["--check"]) == 1
