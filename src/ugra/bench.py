"""Cost of Monte Carlo and fits"""

import shutil
import time
from pathlib import Path

import numpy as np

from ugra import flow
from ugra.kit.kit import Kit, resolve_cell
from ugra.kit.libheader import CellInfo, clock_arc
from ugra.measure import clock_to_output, search
from ugra.spice.store import cell_dir
from ugra.stats import designs


def _count(job_dir: Path) -> tuple[int, int, int]:
    decks = sorted(job_dir.glob("pass*/shard*/deck.sp"))
    samples = transients = 0
    for deck in decks:
        lines = deck.read_text().splitlines()
        samples += sum(1 for line in lines if line.startswith('echo "ugra sample') and line.endswith('begin"'))
        transients += sum(1 for line in lines if line.startswith("tran "))
    return len(decks), samples, transients


def bench(kit: Kit, cells: list[str], workers: int, store: Path = Path("build/bench")) -> list[str]:
    shutil.rmtree(store, ignore_errors=True)
    lines = [f"{'cell':6s} {'job':22s} {'sessions':>8s} {'kit loads':>9s} {'samples':>7s} {'transients':>10s} {'wall s':>7s}"]

    def row(cell, job, job_dir, seconds):
        sessions, samples, transients = _count(job_dir)
        lines.append(f"{cell:6s} {job:22s} {sessions:8d} {sessions:9d} {samples:7d} {transients:10d} {seconds:7.1f}")
        print(lines[-1])

    print(lines[0])
    for cell in cells:
        base = store / "char"
        started = time.time()
        flow.char(kit, cell, workers, base)
        setup = flow.load_setup(kit, cell, base)
        folder = cell_dir(setup, base)
        char_sessions = [job for job in sorted(folder.iterdir()) if job.name.startswith(("doubled", "char"))]
        sessions = samples = transients = 0
        for job_dir in char_sessions:
            counted = _count(job_dir)
            sessions, samples, transients = sessions + counted[0], samples + counted[1], transients + counted[2]
        lines.append(f"{cell:6s} {'char (with refinement)':22s} {sessions:8d} {sessions:9d} {samples:7d} {transients:10d} "
                     f"{time.time() - started:7.1f}")
        print(lines[-1])

        n = len(setup.parameters)
        jobs = [("mc 200", None, None, 200)]
        jobs += [(f"fit {method}" + (f" rank 3" if method == "lowrank" else ""), method, 3 if method == "lowrank" else None,
                  designs.least_samples(method, n, 3 if method == "lowrank" else None))
                 for method in designs.METHODS]
        for job, method, rank, count in jobs:
            job_store = store / job.replace(" ", "_")
            shutil.copytree(folder, cell_dir(setup, job_store), dirs_exist_ok=True)
            started = time.time()
            if method is None:
                flow.mc(kit, cell, count, 11, workers, job_store)
                job_dir = cell_dir(setup, job_store) / "mc_s11"
            else:
                flow.fit(kit, cell, method, rank, count, workers, job_store)
                job_dir = cell_dir(setup, job_store) / "sobol"
            row(cell, f"{job} ({count})", job_dir, time.time() - started)
    return lines


def bench_flop(kit: Kit, cell: str, info: CellInfo, store: Path = Path("build/bench")) -> list[str]:
    """Cost of one flip-flop sample and of one setup or hold search, each in a session of its own."""
    cell_name = resolve_cell(cell)
    edge = clock_arc(info)
    setup = clock_to_output.setup_flop(kit, cell_name, edge.related_pin, edge.pin, info)
    folder = store / cell
    shutil.rmtree(folder, ignore_errors=True)
    lines = [f"{'cell':6s} {'job':34s} {'transients':>10s} {'probes':>6s} {'wall s':>7s}"]
    print(lines[0])

    def timed(job: str, vector: np.ndarray, window: clock_to_output.FlopWindow, searches: bool) -> tuple[dict, float]:
        started = time.time()
        records = search.run_flop_job(setup, folder / job.split()[0], [(0, vector)], 1, 1, window,
                                          searches=searches, extensions=0)
        seconds = time.time() - started
        outputs = (folder / job.split()[0]).glob("pass0/shard*/deck.out")
        probes = sum(line.startswith("ugra probe ") for output in outputs for line in output.read_text().splitlines())
        transients = 1 + (1 + probes if searches else 0)
        lines.append(f"{cell:6s} {job:34s} {transients:10d} {probes:6d} {seconds:7.1f}")
        print(lines[-1])
        return dict(zip(records["figure"], records["value"])), seconds

    # Nominal sample with wide windows, then one varied sample with and without its searches
    zero = np.zeros(len(setup.parameters))
    nominal, _ = timed("nominal (wide windows)", zero, search.first_window(setup), True)
    window = search.nominal_window(setup, nominal)
    vector = np.where(np.arange(len(zero)) % 2, 1.0, -1.0)
    _, whole = timed(f"sample (clk-to-q, energy, {len(search.SEARCHES)} searches)", vector, window, True)
    _, alone = timed("clock (clk-to-q and energy only)", vector, window, False)
    lines.append(f"{cell:6s} {'one search, from the two above':34s} {'':10s} {'':6s} "
                 f"{(whole - alone) / len(search.SEARCHES):7.1f}")
    print(lines[-1])
    return lines
