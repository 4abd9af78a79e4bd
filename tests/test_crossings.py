import pytest

from torrentmeas import crossings
from torrentmeas.crossings import RunError, parse_run

PRINTED = """bridge ss temp=85.0 vbat=3.6: dead_rise_ns=2.8874, dead_fall_ns=0.9, overlap_ns=0, ron_ohm=2.9198
row dead_time_rise, met on the schematic: 2.88744 ns (at least 1.5, at most 4) at ss temp=85.0 vbat=3.6
row dead_time_fall, missed on the schematic: 0.9 ns (at least 1.5, at most 4) at ss temp=85.0 vbat=3.6
Not a sign-off. Schematic of predrv, hbridge; runs in build/crossings/bridge/ss_hot/spec
"""

ROWS = {"bridge.dead_rise_ns": [{"name": "dead_time_rise", "min": 1.5, "max": 4, "unit": "ns"}],
        "bridge.dead_fall_ns": [{"name": "dead_time_fall", "min": 1.5, "max": 4, "unit": "ns"}]}


def test_parse_reads_figures_conditions_and_verdicts():
    where, figures, verdicts = parse_run(PRINTED, "bridge")
    assert where == "ss temp=85.0 vbat=3.6"
    assert figures["dead_rise_ns"] == pytest.approx(2.8874)
    assert figures["dead_fall_ns"] == pytest.approx(0.9)
    assert verdicts == {"dead_time_rise": True, "dead_time_fall": False}


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", "SIGNOFF ERROR: the deck of bench bridge never uses {vbat}\n",
                                  PRINTED.replace("overlap_ns=0", "overlap_ns"), PRINTED + PRINTED.splitlines()[0] + "\n"])
def test_parse_fails_on_missing_garbled_or_doubled_figures(text):
    with pytest.raises(RunError):
        parse_run(text, "bridge")


def test_battery_is_dropped_only_for_a_deck_without_one():
    arguments = ["--corner", "ss", "--at", "temp=-20", "--at", "vbat=5.0"]
    assert crossings.arguments_for(arguments, "Vbat_drive vbat_drive 0 {vbat}\n") == arguments
    assert crossings.arguments_for(arguments, "Vmid mid 0 {0.5*VBAT}\n") == arguments
    assert crossings.arguments_for(arguments, "vdd vdda 0 {vdd}\n* no vbat here\n") == ["--corner", "ss", "--at", "temp=-20"]


def one_bench(monkeypatch, runs):
    monkeypatch.setattr(crossings, "BENCHES", [("bridge", "predrv, hbridge", ["dead_rise_ns", "dead_fall_ns"])])
    monkeypatch.setattr(crossings, "CROSSINGS", [("ss_hot", [], "ss, 85 C"), ("ff_cold", [], "ff, -20 C")])
    return {("bridge", name): run for name, run in runs.items()}


def test_table_marks_only_the_missed_row(monkeypatch):
    where, figures, verdicts = parse_run(PRINTED, "bridge")
    good = {"where": where, "figures": dict(figures, dead_fall_ns=2.2), "verdicts": {"dead_time_rise": True, "dead_time_fall": True}}
    bad = {"where": where, "figures": figures, "verdicts": verdicts}
    for first, second in ((good, bad), (bad, good)):
        results = one_bench(monkeypatch, {"ss_hot": first, "ff_cold": second})
        text, misses, failures = crossings.table(results, ROWS)
        fall = next(line for line in text.splitlines() if "dead_fall_ns" in line)
        rise = next(line for line in text.splitlines() if "dead_rise_ns" in line)
        assert fall.count("✗") == 1 and "0.9 ✗" in fall and "✗" not in rise
        assert [miss[1] for miss in misses] == ["ss_hot" if first is bad else "ff_cold"]
        assert failures == []


def test_table_fails_a_missing_run_figure_or_verdict(monkeypatch):
    where, figures, verdicts = parse_run(PRINTED.replace("dead_fall_ns=0.9", "dead_fall_ns=0.9..1.2"), "bridge")
    unjudged = {"where": where, "figures": figures, "verdicts": {"dead_time_fall": False}}
    results = one_bench(monkeypatch, {"ss_hot": "signoff sim exited with 2", "ff_cold": unjudged})
    text, misses, failures = crossings.table(results, ROWS)
    assert "no figure" in text
    assert any("ss_hot" in failure for failure in failures)
    assert any("no figure dead_fall_ns" in failure for failure in failures)
    assert len(failures) == len(set(failures))
    assert any("dead_time_rise was not judged" in failure for failure in failures)
