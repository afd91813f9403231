"""External tool run tests"""

import os
import signal
import subprocess
import time
from pathlib import Path

import pytest

from ugra import session, tools
from ugra.paths import PathCheckError
from ugra.session import SessionError

STAND_INS = Path(__file__).parent / "cases" / "tools"
LIMIT_S = 1.0


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a stand-in script on PATH under a tool's name."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def place(script: str, name: str) -> str:
        (folder / name).symlink_to(STAND_INS / script)
        print(f"{name} is {script}")
        return name

    return place


def gone(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return True
    return state == "Z"


# Time limits

def test_tool_that_never_ends_fails_with_name_command_and_limit(tmp_path, stand_in):
    name = stand_in("hang.sh", "sta")
    starts = tmp_path / "starts"
    print(f"running {name} {starts} with a {LIMIT_S:g} s limit")
    begin = time.monotonic()
    with pytest.raises(PathCheckError) as error:
        tools.run_tool([name, str(starts)], tmp_path, LIMIT_S, PathCheckError)
    print(f"error after {time.monotonic() - begin:.1f} s: {error.value}")
    assert str(error.value) == f"OpenSTA did not finish within 1 s: sta {starts}"
    assert starts.read_text().count("start") == 1


def test_yosys_that_hangs_once_ends_on_its_second_start(tmp_path, stand_in):
    name = stand_in("hang_once.sh", "yosys")
    marker = tmp_path / "marker"
    print(f"running {name} {marker} with a {LIMIT_S:g} s limit and COLUMNS=80")
    begin = time.monotonic()
    run = tools.run_tool([name, str(marker)], tmp_path, LIMIT_S, PathCheckError, {"COLUMNS": "80"})
    elapsed = time.monotonic() - begin
    print(f"ended after {elapsed:.1f} s, exit {run.returncode}: {run.stdout.strip()}")
    assert run.returncode == 0
    assert run.stdout.strip() == f"second start, COLUMNS={tools.YOSYS_COLUMNS}"

    # The first start's child held the pipes, so only a group kill ends the wait
    child = int(marker.with_name("marker.child").read_text())
    assert elapsed < 2 * LIMIT_S + tools.KILL_WAIT_S
    deadline = time.monotonic() + 5
    while not gone(child) and time.monotonic() < deadline:
        time.sleep(0.1)
    print(f"child {child} of the first start is gone: {gone(child)}")
    try:
        assert gone(child)
    finally:
        if not gone(child):
            os.kill(child, signal.SIGKILL)


def test_yosys_that_always_hangs_fails_after_two_starts(tmp_path, stand_in):
    name = stand_in("hang.sh", "yosys")
    starts = tmp_path / "starts"
    print(f"running {name} {starts} with a {LIMIT_S:g} s limit")
    with pytest.raises(PathCheckError) as error:
        tools.run_tool([name, str(starts)], tmp_path, LIMIT_S, PathCheckError)
    print(f"error: {error.value}")
    assert starts.read_text().count("start") == tools.YOSYS_STARTS == 2
    assert str(error.value) == f"Yosys did not finish within 1 s on each of 2 starts: yosys {starts}"


@pytest.mark.parametrize("name", ["sta", "ngspice", "hang.sh"])
def test_other_tools_are_not_restarted(tmp_path, stand_in, name):
    stand_in("hang.sh", name)
    starts = tmp_path / "starts"
    print(f"running {name} {starts} with a {LIMIT_S:g} s limit")
    with pytest.raises(SessionError, match=f"did not finish within 1 s: {name} "):
        tools.run_tool([name, str(starts)], tmp_path, LIMIT_S, SessionError)
    print(f"{name} started {starts.read_text().count('start')} time(s)")
    assert starts.read_text().count("start") == 1


def test_missing_tool_fails_with_its_name(tmp_path):
    print("running ugra_absent_tool")
    with pytest.raises(PathCheckError, match="^ugra_absent_tool is not on PATH$"):
        tools.run_tool(["ugra_absent_tool", "-h"], tmp_path, LIMIT_S, PathCheckError)


# ngspice session limits

def test_deck_limit_grows_with_transients_and_window_scale():
    for transients, scale in ((0, 1.0), (400, 1.0), (400, 4.0)):
        expected = tools.SAFETY * (tools.KIT_LOAD_S + transients * tools.TRANSIENT_S * scale)
        print(f"{transients} transients at scale {scale:g}: {tools.deck_limit(transients, scale):g} s")
        assert tools.deck_limit(transients, scale) == pytest.approx(max(expected, tools.LEAST_LIMIT_S))
    assert tools.deck_limit(400, 4.0) > tools.deck_limit(400, 1.0) > tools.deck_limit(0)


def test_session_limit_counts_the_analyses_of_its_deck(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* three transients and two AC points\n.control\n"
                    + "tran 1p 1n\nmeas tran x find v(a) at=1n\n" * 3 + "ac lin 1 1e6 1e6\n" * 2
                    + "quit\n.endc\n.end\n")
    seen = {}

    def fake_run(command, workdir, limit_s, error, env=None):
        seen.update(command=command, limit_s=limit_s, error=error, env=env)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(session, "run_tool", fake_run)
    session.run_deck(deck, 2.0)
    print(f"ran {' '.join(seen['command'])} with a {seen['limit_s']:g} s limit")
    assert seen["limit_s"] == tools.deck_limit(5, 2.0)
    assert seen["error"] is SessionError and seen["env"] == {"OMP_NUM_THREADS": "1"}
