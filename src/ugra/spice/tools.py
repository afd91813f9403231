"""External tool runs"""

import atexit
import os
import shlex
import shutil
import signal
import subprocess
import threading
from pathlib import Path

NAMES = {"yosys": "Yosys", "sta": "OpenSTA", "ngspice": "ngspice"}

# Seconds measured on the 8-core development machine, one thread each, while
# other jobs shared it
YOSYS_MAP_S = 0.45      # map.tcl on adder4, slowest of the mapping runs in test_paths.py
YOSYS_READ_S = 0.08     # read_liberty of the written library in test_liberty.py
STA_S = 0.14            # path.tcl on the mapped adder4, slowest OpenSTA run in test_paths.py
YOSYS_SEQMAP_S = 0.25    # seqmap.tcl on counter4 with the made-up library of test_seqmap.py, slowest of 8 runs
STA_SEQMAP_S = 0.07      # seqmap.tcl on the mapped counter4, slowest of the same 8 runs
SPICE_PATH_S = 25.0     # whole mapped adder4 deck, slower of the two slow tests in test_paths.py
SPICE_PROBE_S = 28.5    # probe library deck of test_paths.py, one transient over 78 benches
KIT_LOAD_S = 11.0       # kit and a cell's derived models loaded, no analysis, slowest of 7 runs
TRANSIENT_S = 0.1       # nand2 nominal deck with all 437 points of a doubled grid, less its load
FLOP_TRANSIENT_S = 0.5  # dfxtp_1 nominal sample with wide search windows, 38 transients in 22.7 s less a 5.2 s load
FLOP_GRID_TRANSIENT_S = 2.5  # dfxtp_1 doubled-grid shard of 40 slow-slew points with generous windows, 99.9 s
PULSE_TRANSIENT_S = 1.2  # dfxtp_1 nominal pulse searches at its slowest CLK transition, 73 transients in 91 s less a
                        # 5 s load

# Stop a run at five times its measured time, but never sooner than 30 s,
# because start-up alone can take seconds on a loaded machine
SAFETY = 5
LEAST_LIMIT_S = 30.0


def limit(measured_s: float) -> float:
    return max(SAFETY * measured_s, LEAST_LIMIT_S)


YOSYS_MAP_LIMIT_S = limit(YOSYS_MAP_S)
YOSYS_READ_LIMIT_S = limit(YOSYS_READ_S)
STA_LIMIT_S = limit(STA_S)
YOSYS_SEQMAP_LIMIT_S = limit(YOSYS_SEQMAP_S)
STA_SEQMAP_LIMIT_S = limit(STA_SEQMAP_S)
SPICE_PATH_LIMIT_S = limit(SPICE_PATH_S)
SPICE_PROBE_LIMIT_S = limit(SPICE_PROBE_S)


def deck_limit(transients: int, scale: float = 1.0, transient_s: float = TRANSIENT_S) -> float:
    """Time limit of an ngspice session from its analysis count and window scale."""
    return limit(KIT_LOAD_S + transients * transient_s * scale)


# ABC reads its commands through readline, which takes an 80-column screen
# when TERM is unset or dumb and echoes a longer line scrolled, as "\r<" and
# its tail. Yosys 0.69 sends ABC `source <TMPDIR>/yosys-abc-XXXXXX/abc.script`
# and, given that echo, goes on waiting after ABC has finished the script. A
# wide COLUMNS keeps readline from scrolling. Upstream pull requests on other
# hangs of a reused ABC process (YosysHQ/yosys 5593 and 5671, on script errors
# and on prompts that ABC does not flush) do not cover this case.
YOSYS_COLUMNS = "4096"
YOSYS_STARTS = 2
KILL_WAIT_S = 10


# Tools that run now, each in a process group of its own, and whether a stop
# was asked for. The lock is reentrant, because a signal handler calls
# kill_running in the main thread, which may hold the lock at that moment.
_running: set[subprocess.Popen] = set()
_running_lock = threading.RLock()
_stopping = False


def kill_running(stop: bool = True) -> None:
    """Kill the process group of every tool that runs now, and with stop, of every tool started later."""
    global _stopping
    with _running_lock:
        _stopping = _stopping or stop
        processes = list(_running)
    for process in processes:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def stop_on_signals() -> None:
    """Kill the running tools when this process is asked to stop.

    Each tool leads a group of its own, so neither a terminal's Ctrl-C nor a
    signal to this process's group reaches it.
    """

    def stop(number, frame):
        kill_running()
        raise SystemExit(128 + number)

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGHUP, stop)


atexit.register(kill_running)


def tool_name(command: list[str]) -> str:
    program = Path(command[0]).name
    return NAMES.get(program, program)


def require_tool(name: str, error: type[Exception]) -> str:
    path = shutil.which(name)
    if path is None:
        raise error(f"{name} is not on PATH")
    return path


def run_tool(command: list[str], workdir: Path, limit_s: float, error: type[Exception],
             env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool to its end, or fail once it has run limit_s seconds."""
    command = [str(part) for part in command]
    require_tool(command[0], error)
    name = tool_name(command)
    environment = {**os.environ, **(env or {})}

    # Give Yosys a wide screen and a second start
    starts = 1
    if Path(command[0]).name == "yosys":
        environment["COLUMNS"] = YOSYS_COLUMNS
        starts = YOSYS_STARTS

    for start in range(1, starts + 1):
        run = _start(command, workdir, environment, limit_s, name, error)
        if run is not None:
            return run
        if start < starts:
            print(f"{name} did not finish within {limit_s:g} s, starting it again", flush=True)
    again = f" on each of {starts} starts" if starts > 1 else ""
    raise error(f"{name} did not finish within {limit_s:g} s{again}: {shlex.join(command)}")


def _start(command: list[str], workdir: Path, environment: dict, limit_s: float, name: str,
           error: type[Exception]) -> subprocess.CompletedProcess | None:
    # Start no tool once a stop was asked for
    with _running_lock:
        if _stopping:
            raise error(f"{name} was not started because the run is stopping")

    # Start the tool as the leader of its own process group, so that the
    # children it starts (yosys-abc) can be killed with it
    try:
        process = subprocess.Popen(command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except OSError as failure:
        raise error(f"{name} could not start: {failure}") from failure
    try:
        # Join the running set and read the stop flag under one lock. A stop
        # asked for while Popen ran found the set without this tool, so the
        # tool is killed here and ends as a tool killed by kill_running does.
        with _running_lock:
            _running.add(process)
            stopping = _stopping
        if stopping:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        stdout, stderr = process.communicate(timeout=limit_s)
    except subprocess.TimeoutExpired:
        _kill_group(process)
        return None
    except BaseException:
        _kill_group(process)
        raise
    finally:
        with _running_lock:
            _running.discard(process)
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def _kill_group(process: subprocess.Popen) -> None:
    # Kill the whole group, because a child that holds the output pipes would
    # keep communicate() waiting after the tool itself was killed
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    try:
        process.communicate(timeout=KILL_WAIT_S)
    except subprocess.TimeoutExpired:
        process.stdout.close()
        process.stderr.close()
        process.wait()
