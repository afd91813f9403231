"""ugra command line"""

import argparse
import os
import sys
from dataclasses import asdict
from pathlib import Path

import pandas as pd

from ugra import flow
from ugra.checks import checks
from ugra.checks.checks import CheckError, CheckResult
from ugra.checks.checks import save_verdict
from ugra.checks.pending import PendingError, read_pending
from ugra.checks.verdicts import (VERDICTS, arc_misses, cell_misses, digest, exposure_misses, fit_stamp,
                                  model_digests, uncovered, verdict_name)
from ugra.kit.kit import KitError, open_kit, resolve_cell, short_name
from ugra.spice.session import SessionError, default_workers
from ugra.spice.store import STORE, VARIATIONS, check_point_indices, load_fit, load_mc
from ugra.spice.tools import stop_on_signals
from ugra.stats import designs

PENDING = Path("signoff/pending")
FULL_HELP = "the release's runs: a flip-flop's whole grid, judged at both ends and the middle of its table"
NOT_BUILT = {
    "compare": "unbuilt:compare",
    "vsweep": "unbuilt:vsweep",
}


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="ugra", description="Timing sigma from few transistor-level runs")
    parser.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice sessions at once (default: cores)")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="write the cell netlists")
    cells.add_argument("action", choices=["build"])
    cells.add_argument("--out", type=Path, default=Path("tests/cases"))

    char = commands.add_parser("char", help="nominal tables and pin capacitance")
    char.add_argument("cells", nargs="+")
    char.add_argument("--search-grids", type=Path,
                      help="take a flip-flop's setup, hold and pulse-width grids from this library, unrefined")

    mc = commands.add_parser("mc", help="Monte Carlo at the check points")
    mc.add_argument("cell")
    mc.add_argument("--samples", type=int, required=True)
    mc.add_argument("--seed", type=int, required=True)
    mc.add_argument("--variation", choices=VARIATIONS, default="total",
                    help="draw every parameter (total) or the mismatch parameters alone (local)")
    mc.add_argument("--full", action="store_true", help=FULL_HELP)

    screen = commands.add_parser("screen", help="rank the statistical parameters of a flip-flop arc")
    screen.add_argument("cell")
    screen.add_argument("clock", help="clock pin of the arc (CLK)")
    screen.add_argument("output", help="output pin of the arc (Q)")
    screen.add_argument("--budget", type=int, required=True, help="most simulations to spend")
    screen.add_argument("--seed", type=int, default=11, help="seed of the design's column assignment")
    screen.add_argument("--report", type=Path, default=None, help="report path (default reports/screen_CELL.md)")
    screen.add_argument("--kept", type=Path, default=None,
                        help="take the kept lists of this committed screen, made by the same command, and run nothing")

    fit = commands.add_parser("fit", help="fit response surfaces over the grid")
    fit.add_argument("cell")
    fit.add_argument("--method", choices=designs.METHODS, required=True)
    fit.add_argument("--rank", type=int, default=None)
    fit.add_argument("--samples", type=int, required=True)
    fit.add_argument("--full", action="store_true",
                     help="a flip-flop: fit every grid point, not the ends and middle of each axis")

    constraint = commands.add_parser("constraints", help="setup and hold surfaces of a flip-flop, or a plain "
                                                         "Monte Carlo of one constraint")
    constraint.add_argument("action", choices=["fit", "mc"])
    constraint.add_argument("cell")
    constraint.add_argument("--samples", type=int, default=None, help="mc: samples of the plain Monte Carlo")
    constraint.add_argument("--seed", type=int, default=None, help="mc: its seed")
    constraint.add_argument("--figure", default=None, help="mc: the constraint drawn (setup_rise)")

    lib = commands.add_parser("lib", help="write a Liberty library with LVF")
    lib.add_argument("--method", choices=designs.METHODS, required=True)
    lib.add_argument("--out", type=Path, required=True)
    cells_of = lib.add_mutually_exclusive_group()
    cells_of.add_argument("--cells", default="inv1,nand2")
    cells_of.add_argument("--cells-from", type=Path, default=None,
                          help="a file that lists the cells, one a line (lib/ugra_ci.cells for the CI sample)")
    lib.add_argument("--full", action="store_true", help=FULL_HELP)
    lib.add_argument("--sample", type=Path, default=None,
                     help="a release (with --full): name this CI sample's SHA-256 and the commit in the header")
    lib.add_argument("--commit", default=None, help="a release: the commit that its run started from")
    lib.add_argument("--variation", choices=VARIATIONS, default="local",
                     help="population of the ocv_sigma tables (default local, for POCV beside corner libraries)")
    lib.add_argument("--pending", type=Path, default=PENDING)

    check = commands.add_parser("check", help="the project's own accuracy checks")
    kinds = check.add_subparsers(dest="kind", required=True)
    heldout = kinds.add_parser("heldout")
    heldout.add_argument("cell")
    heldout.add_argument("--method", choices=designs.METHODS, required=True)
    heldout.add_argument("--count", type=int, default=checks.HELDOUT_COUNT)
    heldout.add_argument("--full", action="store_true", help=FULL_HELP)
    sigma = kinds.add_parser("sigma")
    sigma.add_argument("cell")
    sigma.add_argument("--method", choices=designs.METHODS, required=True)
    sigma.add_argument("--seed", type=int, default=11)
    sigma.add_argument("--variation", choices=VARIATIONS, default="total")
    sigma.add_argument("--full", action="store_true", help=FULL_HELP)
    sigma.add_argument("--pending", type=Path, default=PENDING)
    libsigma = kinds.add_parser("libsigma", help="a written library's ocv_sigma tables against Monte Carlo")
    libsigma.add_argument("cell")
    libsigma.add_argument("--lib", type=Path, required=True)
    libsigma.add_argument("--method", choices=designs.METHODS, required=True)
    libsigma.add_argument("--seed", type=int, default=11)
    libsigma.add_argument("--variation", choices=VARIATIONS, default="local")
    libsigma.add_argument("--full", action="store_true", help=FULL_HELP)
    libsigma.add_argument("--pending", type=Path, default=PENDING)
    kinds.add_parser("known")
    constraints_check = kinds.add_parser("constraints", help="setup and hold sigma against the paired reference")
    constraints_check.add_argument("cell")
    constraints_check.add_argument("--seed", type=int, default=11)
    constraints_check.add_argument("--pending", type=Path, default=PENDING)
    exposure = kinds.add_parser("exposure")
    exposure.add_argument("cell", nargs="?", default="inv1")
    exposure.add_argument("--samples", type=int, default=checks.EXPOSURE_SAMPLES)
    exposure.add_argument("--seed", type=int, default=11)
    exposure.add_argument("--pending", type=Path, default=PENDING)
    paths = kinds.add_parser("paths")
    paths.add_argument("--lib", type=Path, required=True)
    seqmap = kinds.add_parser("seqmap", help="map a counter onto a library with Yosys and time it in OpenSTA")
    seqmap.add_argument("--lib", type=Path, required=True)
    pocv = kinds.add_parser("pocv")
    pocv.add_argument("--lib", type=Path, required=True)
    pocv.add_argument("--pending", type=Path, default=PENDING)
    kitmedian = kinds.add_parser("kitmedian", help="setup, hold and pulse width against the kit's tt tables")
    kitmedian.add_argument("--lib", type=Path, required=True)
    kitmedian.add_argument("--cell", default="dfxtp")
    release = kinds.add_parser("release", help="a release library against the CI sample that its run wrote")
    release.add_argument("--lib", type=Path, required=True)
    release.add_argument("--sample", type=Path, required=True)
    screen_check = kinds.add_parser("screen", help="screened effects against one-factor runs")
    screen_check.add_argument("cell")
    pulse_check = kinds.add_parser("pulse", help="minimum pulse width searches against a direct sweep")
    pulse_check.add_argument("cell")
    capacitance = kinds.add_parser("capacitance")
    capacitance.add_argument("cell")

    bench = commands.add_parser("bench", help="count sessions, samples and transients of Monte Carlo and fits")
    bench.add_argument("cells", nargs="+")

    pending = commands.add_parser("pending", help="print the list of unmet figures and check it")
    pending.add_argument("path", type=Path, nargs="?", default=Path("signoff/pending"))

    for name in NOT_BUILT:
        stub = commands.add_parser(name, help="not built yet")
        stub.add_argument("rest", nargs=argparse.REMAINDER)
    return parser


def _finish(result: CheckResult, pending: Path | None = None) -> int:
    """Print and save a verdict. A miss fails unless pending is given and holds a row for every missed arc."""
    for note in result.notes:
        print(f"note: {note}")
    for item in result.items:
        print(item.line())
    result.save(VERDICTS)
    worst = result.worst()
    verdict = "PASS" if result.passed else "MISS"
    print(f"{result.name}: {verdict}, {len(result.items)} items, worst {worst.cell} {worst.arc} {worst.point} "
          f"{worst.figure} error {worst.error:.4g} against {worst.limit:.4g}")
    if result.passed:
        return 0
    check = result.name.rsplit("_", 1)[0]
    return _held_by_pending(arc_misses(worst.cell, check, [asdict(item) for item in result.items]), pending)


def _held_by_pending(misses, pending: Path | None) -> int:
    if pending is None or not misses:
        return 1
    missing = uncovered(misses, read_pending(pending))
    for miss in missing:
        print(f"{pending} must hold: {miss.row()}")
    if missing:
        return 1
    print(f"every miss stands in {pending}; a library that needs this verdict leaves the cell out")
    return 0


def _names(setup) -> tuple[dict, dict]:
    arcs = {index: f"{arc.related_pin}->{arc.pin}" for index, arc in enumerate(setup.arcs)}
    columns = len(setup.arcs[0].index_2)
    points = {index: f"({index // columns},{index % columns})" for index in range(len(setup.arcs[0].points))}
    return arcs, points


def _run(arguments: argparse.Namespace) -> int:
    workers = arguments.workers or default_workers()

    if arguments.command in NOT_BUILT:
        print(f"ugra {arguments.command} is not built yet; signoff/pending lists it as {NOT_BUILT[arguments.command]}")
        return 2

    if arguments.command == "pending":
        from ugra.checks.pending import check_pending
        rows = check_pending(arguments.path)
        print(f"{arguments.path}: {len(rows)} rows")
        for row in rows:
            print(f"  {row.key:34s} {row.reason}")
        return 0

    if arguments.command == "check" and arguments.kind == "seqmap":
        return _check_seqmap(arguments)

    kit = open_kit(arguments.kit)

    if arguments.command == "cells":
        from ugra.kit.cells import build_cells
        for path in build_cells(kit, arguments.out):
            print(f"wrote {path}")
        return 0

    if arguments.command == "char":
        for cell in arguments.cells:
            records = flow.char(kit, cell, workers, search_grids=arguments.search_grids)
            print(f"{resolve_cell(cell)}: {len(records)} nominal measures")
        return 0

    if arguments.command == "mc":
        records = flow.mc(kit, arguments.cell, arguments.samples, arguments.seed, workers,
                          variation=arguments.variation, full=arguments.full)
        failed = records[records["status"] != "ok"]
        print(f"{resolve_cell(arguments.cell)}: {arguments.variation} variation, {arguments.samples} samples, "
              f"seed {arguments.seed}, "
              f"{records['sample'].nunique()} stored, {failed['sample'].nunique()} with a failed measure")
        return 0

    if arguments.command == "screen" and arguments.kept is not None:
        kept, stamp = flow.take_screen(kit, arguments.cell, arguments.clock, arguments.output, arguments.budget,
                                       arguments.seed, arguments.kept)
        print(f"{resolve_cell(arguments.cell)}: kept {len(kept)} parameters from {arguments.kept}, made by "
              f"`{stamp['command']}` with {stamp['spent']} simulations")
        return 0

    if arguments.command == "screen":
        result, spent = flow.screen(kit, arguments.cell, arguments.clock, arguments.output, arguments.budget,
                                    arguments.seed, workers, arguments.report)
        for response, names in result.kept.items():
            print(f"{response}: kept {len(names)}, strongest {names[0]}")
        print(f"{resolve_cell(arguments.cell)}: kept {len(result.union)} of {len(result.names)} parameters, "
              f"{spent} of {arguments.budget} simulations spent")
        return 0

    if arguments.command == "fit":
        result = flow.fit(kit, arguments.cell, arguments.method, arguments.rank, arguments.samples, workers,
                          full=arguments.full)
        print(f"{result['cell']}: {arguments.method} fitted on {arguments.samples} samples at "
              f"{len(result['points'])} grid points over {len(result['varied'])} of {len(result['parameters'])} "
              f"parameters, at most {result['cap']} a surface, {len(result['failed_samples'])} failed samples left out")
        return 0

    if arguments.command == "constraints" and arguments.action == "fit":
        result = flow.fit_constraints(kit, arguments.cell, workers)
        print(f"{result['cell']}: setup and hold fitted on {result['samples']} samples at constraint point "
              f"{result['point']}, lists of " + ", ".join(f"{len(names)} for {figure}"
                                                         for figure, names in result["lists"].items()))
        return 0

    if arguments.command == "constraints":
        if arguments.samples is None or arguments.seed is None or arguments.figure is None:
            raise CheckError("ugra constraints mc needs --samples, --seed and --figure")
        for line in flow.plain_constraint_mc(kit, arguments.cell, arguments.figure, arguments.samples,
                                             arguments.seed, workers):
            print(line)
        return 0

    if arguments.command == "bench":
        from ugra.bench import bench, bench_flop
        from ugra.kit.libheader import clock_arc, read_cell
        infos = {cell: read_cell(kit.tt_liberty, resolve_cell(cell)) for cell in arguments.cells}
        flops = [cell for cell in arguments.cells if clock_arc(infos[cell])]
        others = [cell for cell in arguments.cells if cell not in flops]
        if others:
            bench(kit, others, workers)
        for cell in flops:
            bench_flop(kit, cell, infos[cell])
        print(f"bench: {workers} workers on {len(os.sched_getaffinity(0))} cores")
        return 0

    if arguments.command == "lib":
        from ugra.kit.kit import read_cell_list
        if arguments.cells_from is not None:
            cells = read_cell_list(arguments.cells_from)
        else:
            cells = [cell for cell in arguments.cells.split(",") if cell]
        path, written, left_out = flow.build_library(kit, cells, arguments.method, arguments.out, arguments.variation,
                                                     arguments.pending, full=arguments.full, sample=arguments.sample,
                                                     commit=arguments.commit, cells_from=arguments.cells_from)
        for miss in left_out:
            print(f"left out {miss.cell}: {miss.detail} (pending {miss.key})")
        print(f"wrote {path} with {', '.join(written)}, {arguments.variation} ocv_sigma"
              f"{', whole grids' if arguments.full else ''}")
        return 0

    if arguments.command == "check":
        return _check(kit, arguments, workers)
    raise AssertionError(arguments.command)


def _check(kit, arguments, workers) -> int:

    if arguments.kind == "known":
        result = CheckResult("known", checks.known_surface_items())
        return _finish(result)

    if arguments.kind == "heldout":
        setup = flow.load_setup(kit, arguments.cell)
        fit_data = load_fit(setup, arguments.method, full=arguments.full)
        points, direct = flow.heldout_runs(setup, arguments.count, workers, full=arguments.full)
        arcs, names = _names(setup)
        result = checks.judge_heldout(setup.cell.name, arcs, points, direct, fit_data["surfaces"], names)
        result.name = verdict_name("heldout", setup, arguments.full)
        result.stamp = {"fit": fit_stamp(fit_data),
                        "points": {"seed": designs.HELDOUT_SEED, "count": arguments.count,
                                   "grid_points": check_point_indices(setup, arguments.full)}}
        return _finish(result)

    if arguments.kind == "constraints":
        from ugra.checks.constraints import reference_lines
        setup, fit_data, results = flow.check_constraints(kit, arguments.cell, workers, seed=arguments.seed)
        short = short_name(setup.cell.name)
        stamp = {"fit": digest(fit_data), "seed": arguments.seed, "variation": "local",
                 "draws": {figure: result.count for figure, result in results.items()}}
        for result in results.values():
            for line in reference_lines(result):
                print(line)
        sigma = CheckResult(f"sigma_constraints_{short}", [result.item() for result in results.values()],
                            stamp=stamp)
        heldout = CheckResult(f"heldout_constraints_{short}",
                              [result.heldout for result in results.values() if result.heldout is not None],
                              stamp=stamp)
        if len(heldout.items) != len(results):
            heldout.notes.append("a reference with a failed search judges no held-out point, which fails")
            heldout.items.append(next(result.item() for result in results.values() if result.heldout is None))
        gate = _finish(heldout)
        return _finish(sigma, arguments.pending) or gate

    if arguments.kind == "sigma":
        from ugra.spice.runs import arc_values
        setup = flow.load_setup(kit, arguments.cell)
        fit_data = load_fit(setup, arguments.method, full=arguments.full)
        records, mc_stamp = load_mc(setup, arguments.seed, arguments.variation, full=arguments.full)
        if mc_stamp["samples"] < checks.SIGMA_SAMPLES:
            raise CheckError(f"the {arguments.variation} Monte Carlo of {arguments.cell} has {mc_stamp['samples']} "
                             f"samples; the 15% bound needs {checks.SIGMA_SAMPLES}")
        arcs, names = _names(setup)
        columns = setup.mismatch_columns if arguments.variation == "local" else None
        result = checks.judge_sigma(setup.cell.name, arcs, arc_values(setup, records), fit_data["surfaces"], names,
                                    name=verdict_name(f"sigma_{arguments.variation}", setup, arguments.full),
                                    columns=columns)
        result.stamp = {"fit": fit_stamp(fit_data), "mc": mc_stamp}
        return _finish(result, arguments.pending)

    if arguments.kind == "libsigma":
        from ugra.checks.libsigma import judge_library_sigma
        from ugra.spice.runs import arc_values
        setup = flow.load_setup(kit, arguments.cell)
        if not _library_holds(arguments.lib, setup.cell.name):
            fit_data = load_fit(setup, arguments.method, full=arguments.full)
            return _left_out_of_library(kit, setup, fit_data, arguments)
        records, mc_stamp = load_mc(setup, arguments.seed, arguments.variation, full=arguments.full)
        result = judge_library_sigma(arguments.lib, setup, arc_values(setup, records),
                                     name=verdict_name("libsigma", setup, arguments.full))
        result.stamp = {"library": str(arguments.lib), "mc": mc_stamp}

        # Judge a flip-flop's setup and hold sigma against their paired reference too
        if setup.flop is not None and arguments.variation == "local":
            result.items += flow.check_library_constraints(kit, arguments.cell, arguments.lib)
        return _finish(result)

    if arguments.kind == "exposure":
        from ugra.checks.exposure import check_exposure
        from ugra.kit.cells import load_cell
        cell = resolve_cell(arguments.cell)
        result = check_exposure(kit, cell, samples=arguments.samples, seed=arguments.seed, workers=workers)
        passed = _report(result)
        models = model_digests(kit, load_cell(kit, cell))
        stamp = {"cell": cell, "point": list(result.point), "samples": result.samples, "seed": result.seed,
                 "models": models}
        verdict = {"name": f"exposure_{short_name(cell)}", "passed": passed, "stamp": stamp,
                   "items": [asdict(comparison) for comparison in result.comparisons], "notes": result.failures}
        save_verdict(VERDICTS, **verdict)
        return 0 if passed else _held_by_pending(exposure_misses(verdict, cell, sorted(models)), arguments.pending)

    if arguments.kind == "paths":
        from ugra.checks.paths import check_paths
        result = check_paths(arguments.lib, Path("tests/cases"), STORE / "paths")
        return 0 if _report(result) else 1

    if arguments.kind == "pocv":
        from ugra.checks.pocv import check_library
        result = check_library(arguments.lib, STORE / "pocv", arguments.pending)
        return 0 if _report(result) else 1

    if arguments.kind == "kitmedian":
        from ugra.checks.kitmedian import kit_median
        result = kit_median(arguments.lib, kit.tt_liberty, resolve_cell(arguments.cell))
        return 0 if _report(result) else 1

    if arguments.kind == "release":
        from ugra.checks.release import check_release
        found = check_release(arguments.lib, arguments.sample)
        print(f"release: PASS, {arguments.lib} written at commit {found.commit} names {arguments.sample} "
              f"(SHA-256 {found.digest}) and holds its {found.values} values of {', '.join(found.cells)} unchanged")
        return 0

    if arguments.kind == "screen":
        results = flow.check_screen(kit, arguments.cell, workers)
        for item in results:
            print(item.line())
        passed = bool(results) and all(item.passed for item in results)
        print(f"screen {short_name(resolve_cell(arguments.cell))}: {'PASS' if passed else 'FAIL'}, "
              f"{len(results)} responses")
        return 0 if passed else 1

    if arguments.kind == "pulse":
        from ugra.kit.libheader import clock_arc, read_cell
        from ugra.measure.clock_to_output import FlopError, setup_flop
        from ugra.measure.pulse_width import check_pulse
        cell = resolve_cell(arguments.cell)
        info = read_cell(kit.tt_liberty, cell)
        arc = clock_arc(info)
        if arc is None:
            raise FlopError(f"{cell} has no sequential arc, so it has no clock pulse to search")
        stored = STORE / short_name(cell) / "pulse" / "records.csv"
        if not stored.is_file():
            raise FlopError(f"no pulse widths for {short_name(cell)}: run `ugra char {short_name(cell)}` first")
        print(f"{cell}: the searches of `ugra char {short_name(cell)}` in {stored}")
        result = check_pulse(setup_flop(kit, cell, arc.related_pin, arc.pin, info),
                             STORE / short_name(cell) / "pulse_check", workers,
                             pd.read_csv(stored, keep_default_na=False, na_values=[""]))
        for line in result.lines:
            print(line)
        print(f"pulse {short_name(cell)}: {'PASS' if result.passed else 'FAIL'}, {len(result.lines)} searches")
        return 0 if result.passed else 1

    if arguments.kind == "capacitance":
        result = flow.check_capacitance(kit, arguments.cell)
        return 0 if _report(result) else 1
    raise AssertionError(arguments.kind)


def _check_seqmap(arguments) -> int:
    # Open the kit inside the check, so that a missing PDK or an unknown kit name
    # ends in a FAIL line like any other missing input
    from ugra.checks.seqmap import check_seqmap
    try:
        open_kit(arguments.kit)
        result = check_seqmap(arguments.lib, STORE / "seqmap")
    except (KitError, CheckError, OSError) as error:
        print(f"seqmap: FAIL: {error}")
        return 1
    for line in result.lines():
        print(line)
    print(result.summary())
    return 0


def _library_holds(library: Path, cell: str) -> bool:
    from ugra.kit.libheader import cell_group
    try:
        cell_group(library, cell)
    except KeyError:
        return False
    return True


def _left_out_of_library(kit, setup, fit_data: dict, arguments) -> int:
    """A cell that the library leaves out passes only where its own misses all stand in signoff/pending."""
    cell = setup.cell.name
    misses = cell_misses(kit, setup, fit_data, arguments.variation, full=arguments.full)
    missing = uncovered(misses, read_pending(arguments.pending))
    if not misses or missing:
        print(f"{arguments.lib} does not hold {cell}, and its checks give no miss that {arguments.pending} holds")
        return 1
    for miss in misses:
        print(f"{cell} is left out of {arguments.lib}: {miss.row()}")
    return 0


def _report(result) -> bool:
    for line in getattr(result, "lines", lambda: [str(result)])():
        print(line)
    passed = getattr(result, "passed", None)
    if passed is None:
        raise CheckError(f"{type(result).__name__} has no verdict")
    return bool(passed)


def main(argv: list[str] | None = None) -> int:
    arguments = _parser().parse_args(argv)
    stop_on_signals()
    try:
        return _run(arguments)
    except (KitError, flow.StoreError, SessionError, CheckError, PendingError, ValueError, FileNotFoundError,
            KeyError) as error:
        message = str(error).strip("'\"")
        print(f"ugra: error: {message}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
