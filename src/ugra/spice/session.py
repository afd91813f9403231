"""ngspice sessions, one thread each"""

import functools
import os
import re
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined
from tqdm import tqdm

from ugra.spice.tools import deck_limit, kill_running, run_tool

DECKS = Path(__file__).parent / "decks"

COMBINATIONAL_NAME = r"s\d+b\d+p\d+_[a-z]+"
ANALYSIS_LINE = re.compile(r"^[ \t]*(tran|ac)\s", re.M | re.I)


@functools.lru_cache(maxsize=None)
def _measure_lines(name: str) -> tuple[re.Pattern, re.Pattern, re.Pattern]:
    return (
        re.compile(rf"^\s*({name})\s*=\s*([-+0-9.eE]+)(?:\s|$)"),
        re.compile(rf"^\s*meas\s+\S+\s+({name})\s.*failed!"),
        re.compile(rf"^Error: measure\s+({name})\s+(.*)$"),
    )


class SessionError(Exception):
    """An ngspice run that ended without a usable result."""


@dataclass
class ShardResult:
    values: dict[str, float] = field(default_factory=dict)
    failures: dict[str, str] = field(default_factory=dict)
    samples_done: set[int] = field(default_factory=set)
    searches: list[str] = field(default_factory=list)
    retries: int = 0


def render(template: str, **fields) -> str:
    environment = Environment(
        loader=FileSystemLoader(DECKS),
        undefined=StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**fields)


def run_deck(deck: Path, scale: float = 1.0, limit_s: float | None = None) -> str:
    """Run one deck; scale is the window scale of its transients, and limit_s overrides the time limit."""
    folder = deck.parent

    # Pin every session to one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Bound the session by its own analysis count
    if limit_s is None:
        limit_s = deck_limit(len(ANALYSIS_LINE.findall(deck.read_text())), scale)
    completed = run_tool(["ngspice", "-b", deck.name], folder, limit_s, SessionError, {"OMP_NUM_THREADS": "1"})
    output = completed.stdout + "\n" + completed.stderr
    (folder / (deck.stem + ".out")).write_text(output)
    if completed.returncode != 0:
        raise SessionError(f"ngspice exited {completed.returncode} on {deck}: {_first_error(output)}")
    return output


def _first_error(output: str) -> str:
    for line in output.splitlines():
        if line.startswith("Error") and "measure" not in line:
            return line.strip()
    return "no error line"


STALLED_STEP = "doAnalyses: TRAN:  Timestep too small"


def parse_output(output: str, expected: list[str], name: str = COMBINATIONAL_NAME,
                 outcomes: str | None = None, retries: bool = False) -> ShardResult:
    """Measures named by the name pattern; a failed measure named by outcomes is an outcome, not an error.

    With retries, a deck may run a stalled transient once more with half the step. Each stall must then be
    matched by a retry line of the deck, because ngspice prints the stall on stderr, apart from the echoes.
    """
    measure_line, failed_line, measure_error = _measure_lines(name)
    outcome_line = re.compile(rf"^(Error: measure\s+|\s*meas\s+\S+\s+)({outcomes})\s") if outcomes else None
    result = ShardResult()
    reasons = {}
    stalls = retried = 0
    for line in output.splitlines():
        if outcome_line and outcome_line.match(line):
            continue
        if retries and STALLED_STEP in line:
            stalls += 1
            continue
        if retries and line.strip() == "tran simulation(s) aborted":
            continue
        if retries and line.startswith("ugra retry "):
            retried += 1
            continue
        if line.startswith("ugra abandoned "):
            raise SessionError(f"ngspice stalled twice: {line.strip()}")
        if match := measure_line.match(line):
            result.values[match.group(1)] = float(match.group(2))
        elif match := measure_error.match(line):
            reasons[match.group(1)] = match.group(2).strip()
        elif match := failed_line.match(line):
            result.failures[match.group(1)] = reasons.get(match.group(1), "measure failed")
        elif match := re.match(r"^ugra sample (\d+) end", line):
            result.samples_done.add(int(match.group(1)))
        elif line.startswith(("ugra probe ", "ugra search ")):
            result.searches.append(line.strip())

        # Stop on simulator errors other than a failed measure
        elif line.startswith("Error") or "simulation(s) aborted" in line or "doAnalyses:" in line:
            raise SessionError(f"ngspice error: {line.strip()}")

    # Attach ngspice's reason, which stderr prints after the failed line
    for measure in result.failures:
        if measure in reasons:
            result.failures[measure] = reasons[measure]

    if stalls != retried:
        raise SessionError(f"ngspice stalled {stalls} times and the deck ran {retried} retries")
    result.retries = retried

    missing = [measure for measure in expected if measure not in result.values and measure not in result.failures]
    if missing:
        raise SessionError(f"{len(missing)} measures were neither printed nor failed, first {missing[0]}")
    return result


def run_shards(shards: list[tuple[Path, list[str]]], workers: int, label: str,
               scale: float = 1.0, parse: Callable[[str, list[str]], ShardResult] = parse_output,
               limits: dict[Path, float] | None = None,
               check: Callable[[Path, ShardResult], None] | None = None) -> list[ShardResult]:
    """Run decks that are not marked done; each returns its parsed measures.

    A deck is marked done only when its output parses and passes check, and a done deck whose stored output
    fails either loses its mark, so that the next start runs it again.
    """

    def one(item):
        deck, expected = item
        done = deck.with_suffix(".done")
        output_path = deck.with_suffix(".out")
        try:
            if done.exists():
                output = output_path.read_text()
            else:
                output = run_deck(deck, scale) if limits is None else run_deck(deck, scale, limits[deck])
            result = parse(output, expected)
            if check is not None:
                check(deck, result)
        except SessionError:
            done.unlink(missing_ok=True)
            raise
        done.write_text("done\n")
        return result

    results: list[ShardResult | None] = [None] * len(shards)
    errors = []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(one, item): index for index, item in enumerate(shards)}
        try:
            with tqdm(total=len(shards), desc=label, unit="shard", leave=False) as bar:
                for future in as_completed(futures):
                    index = futures[future]
                    try:
                        results[index] = future.result()
                    except SessionError as error:
                        errors.append(str(error))
                    bar.update(1)

        # Start no further shard and kill the running sessions. Only Ctrl-C or
        # a signal stops later tools too, so that an error here leaves this
        # process able to run tools again.
        except BaseException as error:
            pool.shutdown(wait=False, cancel_futures=True)
            kill_running(stop=isinstance(error, (KeyboardInterrupt, SystemExit)))
            raise
    if errors:
        raise SessionError(f"{len(errors)} of {len(shards)} shards failed; {errors[0]}")
    return results  # type: ignore[return-value]


def default_workers() -> int:
    text = os.environ.get("UGRA_WORKERS")
    if text:
        return max(1, int(text))
    return max(1, len(os.sched_getaffinity(0)))
