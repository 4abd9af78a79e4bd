import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X") and "fet" in line:
            fields = line.split()
            values = dict(item.split("=") for item in fields[6:])
            found[fields[0]] = (fields[1:5], {name: float(value) for name, value in values.items()})
    return found


def test_parallel_fingers_become_one_device(tmp_path):
    out = tmp_path / "pair.spice"
    merge_fingers.main([str(CASES / "pair_flat.spice"), str(CASES / "pair.spice"), str(out)])
    merged = devices(out)

    # two 2 um fingers, the second with drain and source swapped
    nets, values = merged["X0"]
    assert nets == ["out", "inp", "tail", "gnd"]
    assert values["w"] == pytest.approx(4) and values["nf"] == 2 and values["l"] == 1
    assert values["ad"] == pytest.approx(1.16) and values["as"] == pytest.approx(0.58)
    assert values["pd"] == pytest.approx(9.16) and values["ps"] == pytest.approx(4.58)

    # a finger of another width keeps its own bin, so it is not merged
    assert merged["X2"][1]["w"] == pytest.approx(1) and merged["X2"][1]["nf"] == 1
    assert merged["X3"][1]["nf"] == 1
    # the shorted dummies merge with each other
    assert merged["X4"][1]["nf"] == 2 and merged["X4"][1]["as"] == pytest.approx(0.58)
    assert set(merged) == {"X0", "X2", "X3", "X4"}


def test_ports_in_schematic_order_and_capacitors_sorted(tmp_path):
    out = tmp_path / "pair.spice"
    merge_fingers.main([str(CASES / "pair_flat.spice"), str(CASES / "pair.spice"), str(out)])
    text = out.read_text()
    assert re.search(r"(?m)^\.subckt pair vdd gnd inp out$", text)
    assert "X6 vdd vdd out sky130_fd_pr__res_high_po w=1 l=50" in text
    caps = [line.split()[1:] for line in text.splitlines() if line.startswith("C")]
    assert caps == [["gnd", "out", "1.2f"], ["gnd", "tail", "0.5f"], ["inp", "out", "0.02f"]]


def test_other_ports_fail(tmp_path):
    schematic = tmp_path / "other.spice"
    schematic.write_text(".subckt pair vdd gnd inp outx\n.ends\n")
    with pytest.raises(SystemExit, match="ports"):
        merge_fingers.main([str(CASES / "pair_flat.spice"), str(schematic), str(tmp_path / "out.spice")])


def test_truncated_or_garbled_netlist_fails(tmp_path):
    lines = (CASES / "pair_flat.spice").read_text().splitlines()
    truncated = tmp_path / "truncated.spice"
    truncated.write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(SystemExit, match="one subcircuit"):
        merge_fingers.main([str(truncated), str(CASES / "pair.spice"), str(tmp_path / "out.spice")])

    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(line.replace("w=4 l=2", "w4 l=2") for line in lines) + "\n")
    with pytest.raises(SystemExit, match="unreadable"):
        merge_fingers.main([str(garbled), str(CASES / "pair.spice"), str(tmp_path / "out.spice")])
