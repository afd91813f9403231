"""External tool run tests"""

import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from ugra.checks.paths import PathCheckError
from ugra.spice import session
from ugra.spice import tools
from ugra.spice.session import SessionError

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


# Stopping the process that runs the tools

SOURCE = Path(__file__).parents[1] / "src"


def wait_for(check, seconds=10.0):
    deadline = time.monotonic() + seconds
    while not check() and time.monotonic() < deadline:
        time.sleep(0.1)
    return check()


def stand_in_pids(path: Path) -> list[int]:
    return [int(line.split()[1]) for line in path.read_text().splitlines()] if path.exists() else []


def child_python(script: str, tmp_path: Path, stand_in_folder: Path) -> subprocess.Popen:
    environment = {**os.environ, "PYTHONPATH": str(SOURCE),
                   "PATH": f"{stand_in_folder}{os.pathsep}{os.environ['PATH']}"}

    # Give the child Python's own Ctrl-C handler. A shell that starts the tests
    # in the background has them ignore SIGINT, the child inherits that, and
    # Python installs no handler for an ignored SIGINT.
    script = "import signal\nsignal.signal(signal.SIGINT, signal.default_int_handler)\n" + script
    return subprocess.Popen([sys.executable, "-c", script], cwd=tmp_path, env=environment)


def test_sigterm_kills_the_running_tool(tmp_path, stand_in):
    stand_in("hang.sh", "sta")
    starts = tmp_path / "starts"
    script = ("from pathlib import Path\nfrom ugra.spice import tools\nfrom ugra.checks.paths import PathCheckError\n"
              "tools.stop_on_signals()\n"
              f"tools.run_tool(['sta', '{starts}'], Path('.'), 600, PathCheckError)\n")
    process = child_python(script, tmp_path, tmp_path / "bin")
    try:
        assert wait_for(lambda: stand_in_pids(starts))
        (pid,) = stand_in_pids(starts)
        print(f"stand-in sta runs as {pid}; sending SIGTERM to the Python process {process.pid}")
        process.send_signal(signal.SIGTERM)
        print(f"Python exited {process.wait(timeout=10)}")
        assert wait_for(lambda: gone(pid), 5), f"stand-in {pid} outlived the Python process"
    finally:
        process.kill()
        for pid in stand_in_pids(starts):
            if not gone(pid):
                os.kill(pid, signal.SIGKILL)


def test_ctrl_c_stops_the_sessions_and_starts_no_more(tmp_path, stand_in):
    stand_in("hang.sh", "ngspice")
    decks = []
    for shard in range(2):
        folder = tmp_path / f"shard{shard:04d}"
        folder.mkdir()
        (folder / "deck.sp").write_text(f"* shard {shard}\n.control\ntran 1p 1n\nquit\n.endc\n.end\n")
        decks.append(folder / "deck.sp")

    # ngspice -b deck.sp makes the stand-in write its starts to the file -b in the deck's folder
    starts = [deck.parent / "-b" for deck in decks]
    script = ("from pathlib import Path\nfrom ugra.spice import session\n"
              f"session.run_shards([(Path('{decks[0]}'), []), (Path('{decks[1]}'), [])], 1, 'test')\n")
    process = child_python(script, tmp_path, tmp_path / "bin")
    try:
        assert wait_for(lambda: stand_in_pids(starts[0]))
        (pid,) = stand_in_pids(starts[0])
        print(f"stand-in ngspice runs as {pid}; sending SIGINT to the Python process {process.pid}")
        begin = time.monotonic()
        process.send_signal(signal.SIGINT)
        code = process.wait(timeout=20)
        print(f"Python exited {code} after {time.monotonic() - begin:.1f} s")
        assert code != 0 and time.monotonic() - begin < 10
        assert wait_for(lambda: gone(pid), 5), f"stand-in {pid} outlived the Python process"
        assert stand_in_pids(starts[1]) == [], "the second deck started after Ctrl-C"
    finally:
        process.kill()
        for path in starts:
            for pid in stand_in_pids(path):
                if not gone(pid):
                    os.kill(pid, signal.SIGKILL)


# Stop asked for in this process

GAP_LIMIT_S = 20.0


def stopped_deck(tmp_path: Path) -> Path:
    folder = tmp_path / "shard0000"
    folder.mkdir()
    deck = folder / "deck.sp"
    deck.write_text("* stopped shard\n.control\ntran 1p 1n\nquit\n.endc\n.end\n")
    return deck


@pytest.mark.parametrize("moment", ["while it runs", "between its start and the running set"])
def test_stop_kills_a_session_at_once(tmp_path, stand_in, monkeypatch, moment):
    stand_in("hang.sh", "ngspice")
    monkeypatch.setattr(tools, "_stopping", False)
    deck = stopped_deck(tmp_path)
    starts = deck.parent / "-b"
    started = []

    def ask_for_the_stop():
        assert wait_for(lambda: stand_in_pids(starts))
        print(f"stand-in ngspice runs as {stand_in_pids(starts)[0]}; asking for the stop {moment}")
        tools.kill_running()

    # Ask from another thread while the session runs, or from inside Popen
    # after the tool has started and before it joins the running set
    if moment == "while it runs":
        asker = threading.Thread(target=ask_for_the_stop)
        asker.start()
    else:
        popen = subprocess.Popen

        def start_then_stop(*args, **kwargs):
            process = popen(*args, **kwargs)
            started.append(process.pid)
            ask_for_the_stop()
            return process

        monkeypatch.setattr(tools.subprocess, "Popen", start_then_stop)

    begin = time.monotonic()
    try:
        with pytest.raises(SessionError) as error:
            session.run_deck(deck, limit_s=GAP_LIMIT_S)
        elapsed = time.monotonic() - begin
        print(f"error after {elapsed:.1f} s: {error.value}")
        assert str(error.value).startswith(f"ngspice exited {-signal.SIGKILL} on {deck}")
        assert elapsed < 5
        (pid,) = stand_in_pids(starts)
        assert started == ([] if moment == "while it runs" else [pid])
        assert gone(pid), f"stand-in {pid} outlived the stop"
    finally:
        if moment == "while it runs":
            asker.join()
        for pid in stand_in_pids(starts):
            if not gone(pid):
                os.kill(pid, signal.SIGKILL)


def test_no_tool_starts_once_the_stop_was_asked_for(tmp_path, stand_in, monkeypatch):
    stand_in("hang.sh", "yosys")
    monkeypatch.setattr(tools, "_stopping", False)
    starts = tmp_path / "starts"
    print("asking for the stop, then running yosys")
    tools.kill_running()
    try:
        with pytest.raises(PathCheckError) as error:
            tools.run_tool(["yosys", str(starts)], tmp_path, LIMIT_S, PathCheckError)
        print(f"error: {error.value}")
        assert str(error.value) == "Yosys was not started because the run is stopping"
        assert stand_in_pids(starts) == []
    finally:
        for pid in stand_in_pids(starts):
            if not gone(pid):
                os.kill(pid, signal.SIGKILL)


def test_error_in_the_shard_pool_asks_for_no_stop(tmp_path, monkeypatch):
    monkeypatch.setattr(tools, "_stopping", False)
    deck = stopped_deck(tmp_path)

    def broken_run(deck, scale=1.0):
        raise ValueError("broken parser")

    monkeypatch.setattr(session, "run_deck", broken_run)
    with pytest.raises(ValueError, match="broken parser"):
        session.run_shards([(deck, [])], 1, "test")
    print(f"stop asked for after a ValueError in the pool: {tools._stopping}")
    assert not tools._stopping
