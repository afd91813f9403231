"""ngspice session tests"""

import math
from pathlib import Path

import pytest

from ugra.spice import session
from ugra.spice.session import SessionError, parse_output

CASES = Path(__file__).parent / "cases" / "session"
FIGURES = ("cf", "ft", "cr", "rt")


def names(sample, point=0, bench=0):
    return [f"s{sample}b{bench}p{point}_{code}" for code in FIGURES]


def saved(name):
    return (CASES / name).read_text()


# Values and sample markers

def test_values_of_two_samples():
    result = parse_output(saved("inv1_two_samples.out"), names(0) + names(1))
    print(f"values {result.values}")
    assert set(result.values) == set(names(0) + names(1))
    assert result.failures == {}
    assert result.values["s0b0p0_cf"] == pytest.approx(1.026888e-11, rel=1e-12)
    assert result.values["s1b0p0_rt"] == pytest.approx(1.129118e-11, rel=1e-12)
    assert result.samples_done == {0, 1}


def test_stopped_output_marks_only_finished_samples():
    text = saved("inv1_two_samples.out")
    stopped = text[: text.index("s1b0p0_cf")]
    result = parse_output(stopped, names(0))
    print(f"samples done {result.samples_done}")
    assert result.samples_done == {0}

    # The unfinished sample's measures were never printed
    with pytest.raises(SessionError, match="neither printed nor failed"):
        parse_output(stopped, names(0) + names(1))


def test_unprinted_measure_raises():
    with pytest.raises(SessionError, match="neither printed nor failed, first s0b0p1_cr"):
        parse_output(saved("inv1_two_samples.out"), names(0) + ["s0b0p1_cr"])


def test_garbled_value_line_raises():
    text = saved("inv1_two_samples.out").replace("s0b0p0_cr           =  1.722478e-11", "s0b0p0_cr           =  garbled")
    with pytest.raises(SessionError, match="s0b0p0_cr"):
        parse_output(text, names(0) + names(1))


# Failed measures

def test_failed_measure_is_stored_without_value():
    result = parse_output(saved("inv1_trig_never.out"), names(0))
    print(f"values {result.values}, failures {result.failures}")
    assert set(result.failures) == {"s0b0p0_cf"}
    assert "s0b0p0_cf" not in result.values
    assert set(result.values) == {"s0b0p0_ft", "s0b0p0_cr", "s0b0p0_rt"}
    assert result.samples_done == {0}


def test_failed_measure_keeps_ngspice_reason():
    result = parse_output(saved("inv1_trig_never.out"), names(0))
    print(f"failure reason {result.failures['s0b0p0_cf']!r}")
    assert "out of interval" in result.failures["s0b0p0_cf"]


# Simulator errors

def test_error_that_is_not_a_measure_raises():
    text = saved("inv1_bad_alter.out")
    assert "Error: no such device or model name nosuchdevice" in text
    with pytest.raises(SessionError, match="nosuchdevice"):
        parse_output(text, names(0) + names(1))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node \"out0\"",
    "tran simulation(s) aborted",
    "Error: unknown subckt: xdut0 in0 vgnd vgnd vpwr vpwr out0 sky130_fd_sc_hd__inv_1",
])
def test_simulator_failure_lines_raise(line):
    text = saved("inv1_two_samples.out").replace("ugra sample 1 begin\n", f"ugra sample 1 begin\n{line}\n")
    with pytest.raises(SessionError):
        parse_output(text, names(0) + names(1))


def test_empty_output_raises():
    with pytest.raises(SessionError):
        parse_output("", names(0))


# Shards, markers and the tool

def fake_output(expected, error_line=None):
    lines = [f"{name}           =  {1e-11 * (index + 1):e} targ=  1e-10 trig=  9e-11" for index, name in enumerate(expected)]
    if error_line:
        lines.append(error_line)
    return "\n".join(lines + ["ugra sample 0 end"]) + "\n"


def test_failed_shard_leaves_finished_shards_marked(tmp_path, monkeypatch):
    shards = []
    for shard in range(3):
        folder = tmp_path / f"shard{shard:04d}"
        folder.mkdir()
        deck = folder / "deck.sp"
        deck.write_text(f"* shard {shard}\n")
        shards.append((deck, names(shard)))

    def fake_run(deck, scale=1.0):
        expected = dict(shards)[deck]
        output = fake_output(expected, "Error: no such device or model name nosuchdevice" if "shard0001" in str(deck) else None)
        deck.with_suffix(".out").write_text(output)
        return output

    monkeypatch.setattr(session, "run_deck", fake_run)
    with pytest.raises(SessionError, match="1 of 3 shards failed.*nosuchdevice") as error:
        session.run_shards(shards, 2, "test")
    print(f"error: {error.value}")
    assert "\n" not in str(error.value)
    assert [deck.with_suffix(".done").exists() for deck, _ in shards] == [True, False, True]
    assert all(deck.with_suffix(".out").exists() for deck, _ in shards)


def test_done_shard_is_read_back_not_run(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* done shard\n")
    deck.with_suffix(".out").write_text(fake_output(names(0)))
    deck.with_suffix(".done").write_text("done\n")

    def refuse(deck, scale=1.0):
        raise AssertionError(f"{deck} is marked done and must not run")

    monkeypatch.setattr(session, "run_deck", refuse)
    (result,) = session.run_shards([(deck, names(0))], 1, "test")
    assert set(result.values) == set(names(0))
    assert math.isclose(result.values["s0b0p0_cf"], 1e-11)


def test_done_shard_with_short_output_raises(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* done shard\n")
    deck.with_suffix(".out").write_text(fake_output(names(0)[:2]))
    deck.with_suffix(".done").write_text("done\n")
    monkeypatch.setattr(session, "run_deck", lambda deck, scale=1.0: pytest.fail("must not run"))
    with pytest.raises(SessionError, match="neither printed nor failed"):
        session.run_shards([(deck, names(0))], 1, "test")


def test_done_shard_with_short_output_loses_its_mark(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* done shard\n")
    deck.with_suffix(".out").write_text(fake_output(names(0)[:2]))
    deck.with_suffix(".done").write_text("done\n")
    monkeypatch.setattr(session, "run_deck", lambda deck, scale=1.0: pytest.fail("must not run"))
    with pytest.raises(SessionError):
        session.run_shards([(deck, names(0))], 1, "test")
    assert not deck.with_suffix(".done").exists()


def test_shard_that_fails_its_check_is_not_marked_done(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* checked shard\n")
    monkeypatch.setattr(session, "run_deck", lambda deck, scale=1.0: fake_output(names(0)))
    checked = []

    def refuse(checked_deck, result):
        checked.append(checked_deck)
        raise SessionError("probe 3 disagrees")

    with pytest.raises(SessionError, match="probe 3 disagrees"):
        session.run_shards([(deck, names(0))], 1, "test", check=refuse)
    assert checked == [deck]
    assert not deck.with_suffix(".done").exists()

    # Pass the check on the next start
    (result,) = session.run_shards([(deck, names(0))], 1, "test", check=lambda checked_deck, result: None)
    assert set(result.values) == set(names(0))
    assert deck.with_suffix(".done").exists()


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* no tool\n")
    with pytest.raises(SessionError, match="ngspice is not on PATH"):
        session.run_deck(deck)


def test_ngspice_exit_code_raises(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'Error: cannot open deck'\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tool.parent))
    deck = tmp_path / "deck.sp"
    deck.write_text("* failing tool\n")
    with pytest.raises(SessionError, match="exited 1.*cannot open deck"):
        session.run_deck(deck)
    assert (tmp_path / "deck.out").is_file()


# Stalled transients that the deck runs again

STALL = "doAnalyses: TRAN:  Timestep too small; time = 1.955e-08, timestep = 2.5e-24: trouble with node \"vd#branch\""


def with_lines(*lines):
    return saved("inv1_two_samples.out").replace("ugra sample 1 begin\n", "ugra sample 1 begin\n" + "".join(
        f"{line}\n" for line in lines))


def test_stall_matched_by_a_retry_is_read():
    text = with_lines(STALL, "tran simulation(s) aborted", "ugra retry s1p0 at 1.955E-08")
    result = parse_output(text, names(0) + names(1), retries=True)
    print(f"retries {result.retries}")
    assert result.retries == 1
    assert set(result.values) == set(names(0) + names(1))


@pytest.mark.parametrize("lines, message", [
    ((STALL, "tran simulation(s) aborted"), "stalled 1 times and the deck ran 0 retries"),
    (("ugra retry s1p0 at 1.955E-08",), "stalled 0 times and the deck ran 1 retries"),
    ((STALL, STALL, "ugra retry s1p0 at 1.955E-08"), "stalled 2 times and the deck ran 1 retries"),
    ((STALL, "ugra retry s1p0 at 1.955E-08", "ugra abandoned s1p0 at 2.1E-08"), "stalled twice"),
])
def test_unmatched_stall_or_retry_raises(lines, message):
    with pytest.raises(SessionError, match=message):
        parse_output(with_lines(*lines), names(0) + names(1), retries=True)


def test_stall_without_retries_raises():
    with pytest.raises(SessionError, match="Timestep too small"):
        parse_output(with_lines(STALL, "ugra retry s1p0 at 1.955E-08"), names(0) + names(1))
