from pathlib import Path

import pytest

from layout import fingers

CASES = Path(__file__).parent / "cases"


def test_counts_merged_and_single_fingers_either_way_round():
    assert fingers.count(CASES / "core_fingers.spice") == {"pass": 999, "sense": 1}
    assert fingers.main(CASES / "core_fingers.spice") == 0


def test_one_finger_short_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text((CASES / "core_fingers.spice").read_text().replace("M=998", "M=997"))
    assert fingers.count(netlist)["pass"] == 998
    assert fingers.main(netlist) == 1


def test_missing_or_garbled_netlist_fails(tmp_path):
    assert fingers.main(tmp_path / "absent.spice") == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 vout vg vin vout sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=1 M\n")
    with pytest.raises(fingers.NetlistError):
        fingers.count(garbled)
    assert fingers.main(garbled) == 1
