"""ngspice sessions, one thread each"""

import os
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined
from tqdm import tqdm

from ugra.tools import deck_limit, kill_running, run_tool

DECKS = Path(__file__).parent / "decks"

MEASURE_LINE = re.compile(r"^\s*(s\d+b\d+p\d+_[a-z]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
ANALYSIS_LINE = re.compile(r"^[ \t]*(tran|ac)\s", re.M | re.I)
FAILED_LINE = re.compile(r"^\s*meas\s+\S+\s+(s\d+b\d+p\d+_[a-z]+)\s.*failed!")
MEASURE_ERROR = re.compile(r"^Error: measure\s+(s\d+b\d+p\d+_[a-z]+)\s+(.*)$")


class SessionError(Exception):
    """An ngspice run that ended without a usable result."""


@dataclass
class ShardResult:
    values: dict[str, float] = field(default_factory=dict)
    failures: dict[str, str] = field(default_factory=dict)
    samples_done: set[int] = field(default_factory=set)


def render(template: str, **fields) -> str:
    environment = Environment(
        loader=FileSystemLoader(DECKS),
        undefined=StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**fields)


def run_deck(deck: Path, scale: float = 1.0) -> str:
    """Run one deck; scale is the window scale of its transients."""
    folder = deck.parent

    # Pin every session to one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Bound the session by its own analysis count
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


def parse_output(output: str, expected: list[str]) -> ShardResult:
    result = ShardResult()
    reasons = {}
    for line in output.splitlines():
        if match := MEASURE_LINE.match(line):
            result.values[match.group(1)] = float(match.group(2))
        elif match := MEASURE_ERROR.match(line):
            reasons[match.group(1)] = match.group(2).strip()
        elif match := FAILED_LINE.match(line):
            result.failures[match.group(1)] = reasons.get(match.group(1), "measure failed")
        elif match := re.match(r"^ugra sample (\d+) end", line):
            result.samples_done.add(int(match.group(1)))

        # Stop on simulator errors other than a failed measure
        elif line.startswith("Error") or "simulation(s) aborted" in line or "doAnalyses:" in line:
            raise SessionError(f"ngspice error: {line.strip()}")

    # Attach ngspice's reason, which stderr prints after the failed line
    for name in result.failures:
        if name in reasons:
            result.failures[name] = reasons[name]

    missing = [name for name in expected if name not in result.values and name not in result.failures]
    if missing:
        raise SessionError(f"{len(missing)} measures were neither printed nor failed, first {missing[0]}")
    return result


def run_shards(shards: list[tuple[Path, list[str]]], workers: int, label: str,
               scale: float = 1.0) -> list[ShardResult]:
    """Run decks that are not marked done; each returns its parsed measures."""

    def one(item):
        deck, expected = item
        done = deck.with_suffix(".done")
        output_path = deck.with_suffix(".out")
        if done.exists():
            return parse_output(output_path.read_text(), expected)
        output = run_deck(deck, scale)
        result = parse_output(output, expected)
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

        # Start no further shard and stop the running sessions on Ctrl-C
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            kill_running()
            raise
    if errors:
        raise SessionError(f"{len(errors)} of {len(shards)} shards failed; {errors[0]}")
    return results  # type: ignore[return-value]


def default_workers() -> int:
    text = os.environ.get("UGRA_WORKERS")
    if text:
        return max(1, int(text))
    return max(1, len(os.sched_getaffinity(0)))
