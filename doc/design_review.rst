Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases was later found by
reading them. Each row below gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. A row whose part
is not built yet names the pending row that holds it. Findings of the first
round are R1 to R12, cases of the second reading are C1 to C5, and faults
found while this slice was built are B1 to B4. The changes B1 to B4 alter
the architecture, so they were reviewed in turn by a reviewer who had only
the requirements and the changes. That reviewer's findings are V1 to V5.
A review of the first slice after it landed found W1 to W4, which the
repairs that follow it fix. X1 was found while those repairs were built.
The repairs change the architecture, so a reviewer who had only the
requirements and the change reviewed them in turn. That reviewer's findings
are Y1 to Y9. X2 and X3 were found while the flip-flop screening was built,
and a reviewer who had only the requirements and that change found Z1 to
Z6. X4 to X7 were found while the flip-flop was put into the library, and
a reviewer who had only the requirements and that change found U1 to U9.
The split into a release library and a CI sample changed the plan again.
A reviewer who had no part in it read the specification and the whole plan
and found S1 to S5, each checked against the project's measured figures.
A reviewer who had only the requirements and the change that built the split
found G1 to G5, and X8 was found while it was built. The repair that made
imports run one way changed the layout, so a reviewer who had only the
issue, the layout rule and the change compared it with the code before it
and found I1 to I9. K1 to K4 come from the Ctrl-C part of that repair, M1
to M3 are the survivors of a mutation draw (seed 20261220, 12 mutants in
stats, liberty and checks/libsigma), and X9 was found while their tests were
written. Setup and hold changed the plan in four places (kept lists of
their own, a curved surface, LVF at the middle point of the release too,
and the search's time step), so X10 to X16 were found while they were built
and a reviewer who had only the requirements and that change found the
T rows. X10 to X13 rest on development runs of 2026-12-21 whose commits
were not kept, so their figures cannot be made again from this tree. X18
was found by a direct search between the grid points of setup, hold and
pulse width.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One flip-flop sample was costed at 25 s, while the shipped grids give
       49 clk-to-q transients, 36 constraint searches and 6 pulse-width
       searches, 45 to 240 s.
     - high
     - Brackets centred on each sample's nominal value or on the surface's
       prediction, Monte Carlo only at check points, nested fit designs,
       and setup and hold fitted and judged at the middle of their grid.
     - ``ugra bench dfxtp``, the README's CI table, pending
       ``unbuilt:setup_hold_grid_lvf``
   * - R2
     - A setup probe that misses capture fails its meas and the whole sample
       was stored as failed. A window that misses the boundary returns a
       value at the window edge. A hold probe can cross 50% and flip back.
     - high
     - Each probe is classed as captured, pushed out or not captured, and
       both ends are simulated first.
     - test_constraint_search.py (a window that misses on each side, a hold
       probe that crosses and flips back)
   * - R3
     - With one sample's parameters reused, Monte Carlo and fitted sigma are
       both zero and every check that compares them passes.
     - high
     - A zero, negative or non-finite reference sigma fails. The reuse
       fault is aimed at the exposure check against the kit's own tt_mm
       draws, which do not pass through UGRA's sampler.
     - ``[[fault]] reused_sample``, tests in test_exposure.py and
       test_checks.py
   * - R4
     - A variance patch in a statistics function shared by both sides
       squares the ratio and passes.
     - high
     - The checks compute reference sigmas with their own numpy lines
       (``checks.reference_sigma``) and fit a known surface whose analytic
       sigma is 3 ps.
     - ``[[fault]] variance_for_sigma``, ``ugra check known``,
       ``ugra check sigma --lib``
   * - R5
     - ``ugra vsweep nand2`` with the 1.8 V window fails every low-supply
       sample.
     - high
     - Windows follow a nominal run at the same point and supply, with a
       fixed number of extensions. The sweep itself is not built yet.
     - windows: ``runs.run_job``; sweep: pending ``unbuilt:vsweep``
   * - R6
     - A 200-sample reference for a 30 ps setup sigma has a standard error
       of 1.4 to 2 ps, so the 2 ps bound fails a perfect model.
     - high
     - The constraint reference is the paired Monte Carlo of the plan,
       from 50 draws doubled until its bootstrap standard error is at most
       0.67 ps, at the middle point.
     - ``ugra check constraints dfxtp``, test_constraint_reference.py
   * - R7
     - Screening summed squared effects in SI units, so an energy-only
       parameter was never kept.
     - medium
     - Effects are to be normalised per response. Not built yet.
     - pending ``unbuilt:screen``
   * - R8
     - The specified lowrank and quad counts can fall below each method's
       least samples.
     - medium
     - A count below the least is refused with a message that gives the
       least count.
     - test_designs.py, test_cli.py
   * - R9
     - OpenSTA 3.1.0 spells its constraint LVF groups with two i's and
       ignores the standard ones without a warning.
     - medium
     - Standard names are kept. ``ugra check pocv`` compares one delay and
       one setup time with mean plus quantile times sigma. The setup part
       fails on this OpenSTA and stands in pending with a 'tool:' reason,
       and a read-back of the constraint tables with liberty-parser stands
       in for it.
     - ``ugra check pocv``, the listed misses in test_liberty.py and
       test_pocv.py, pending ``pocv:setup_constraint_sigma``
   * - R10
     - The empirical 99.865th percentile of 200 samples sits about 0.34
       sigma low.
     - medium
     - The Monte Carlo worst value is mean plus three sigma with a
       bootstrap interval (``stats.worst_late``). The comparison report is
       not built yet.
     - test_stats.py, pending ``unbuilt:compare``
   * - R11
     - A spread over three seeds has two degrees of freedom.
     - medium
     - The spread is to be pooled over each table's points and printed with
       the analytic standard error (``stats.sigma_standard_error``).
     - test_stats.py, pending ``unbuilt:seed_spread``
   * - R12
     - CI with three seeds, a flip-flop reuse fault and 10⁶ draws per point
       runs past 60 minutes.
     - medium
     - CI runs seed 11 only, the reuse fault runs on one inv_1 point, and
       surface moments are exact. The README keeps each CI step's time.
     - README, CI step table
   * - C1
     - Dropping searches that fail to bracket truncates the setup and hold
       sigma to that of a normal cut at about one sigma.
     - high
     - A window that does not bracket is widened twice and searched
       again, and a constraint sigma with any failed sample fails.
     - test_constraint_search.py (widened reruns),
       test_constraint_reference.py (a failed sample)
   * - C2
     - Regula falsi on pushout has no value for a probe that is not
       captured and stalls on a flat pushout curve.
     - high
     - The search bisects on the probe's class with a step count set by
       the window and 0.1 ps, and false position on the pushout only
       places the boundary inside the last bracket.
     - test_constraint_search.py
   * - C3
     - Parameters kept for one arc are used to fit every arc, so the B
       pfet of nand2 is dropped from the B to Y surface.
     - high
     - This slice screens nothing and varies every exposed parameter in
       every fit. The rule for screening is written into the pending row.
     - pending ``unbuilt:screen``
   * - C4
     - ``ugra fit dfxtp --method lowrank --rank 3 --samples 80`` is refused
       when screening keeps 20 or more parameters.
     - medium
     - The rule (cap each surface's parameters, strongest first, and print
       the variance left out) is written into the pending row.
     - pending ``unbuilt:screen``
   * - C5
     - A global parameter applied at half its sigma, or to one device kind,
       passes every check because all runs share the derived models.
     - high
     - A test copies the kit's parameter file with sw_polycd, then
       sw_activecd, at its one-sigma value and compares nfet-driven and
       pfet-driven delays with UGRA's run at that parameter set to 1.
     - test_derived_models.py (agreement to 0.1%, shift above 0.2%)
   * - B1
     - The kit's 7 by 7 grid fails the between-point bound. The first
       sign-off run gave nand2_1 A to Y fall 72.9 ps from the table against
       77.4 ps from ngspice at 466 ps slew and 2.39 fF (5.8%).
     - high
     - ``ugra char`` simulates the grid with every interval halved and
       splits each interval whose middle point differs from the
       interpolation by more than 0.8 of the bound, for at most three
       rounds. It fails if a point of the last grid still misses the bound
       itself.
     - ``flow.between_misses`` tests, ``signoff run`` arcs
   * - B2
     - ABC refuses a library of two function classes, and its mapper
       crashes on a library without a buffer, so ``abc -liberty`` cannot map
       onto inv_1 and nand2_1.
     - medium
     - The path check maps with ``abc -g`` onto the gates that the
       library's functions provide and a techmap generated from them.
     - test_paths.py, ``ugra check paths``
   * - B3
     - The worst STA path of the adder cannot be sensitised, because a side
       input toggles with the start input.
     - medium
     - The path check takes the latest-arriving path that can be
       sensitised among 100 reported, prints the false paths it passed
       over, and fails if none can be.
     - test_paths.py, ``ugra check paths``
   * - B4
     - A low-rank fit can stop in a local minimum below the quad count, and
       a fault that keeps the smallest eigenvalues is then hidden at some
       counts by Gauss-Newton recovery.
     - medium
     - The known-surface check fits at each method's least count and with
       n more samples. Restarts were not added. The local minima are listed
       misses in test_surfaces.py.
     - ``ugra check known``, ``[[fault]] smallest_eigenvalues``
   * - V1
     - ``ugra char`` split intervals in its last round without simulating
       the grid that it wrote, and wrote it even when rounds ran out. An
       inv_4 run ended its first round at 1.28 of the bound.
     - medium
     - The loop now simulates every grid it may write, and fails after
       the last round if a point still misses the bound itself.
     - ``flow.between_misses`` tests, ``ugra char`` in CI
   * - V2
     - The cell centre is not the worst point. Opposite curvatures cancel
       there, and an inv_4 rise_transition cell was at 0.04 of the bound at
       its centre and 0.58 at an edge middle.
     - low
     - The refinement simulates edge middles as well as centres, and an
       edge middle splits only the interval it spans.
     - test_flow.py edge-middle tests
   * - V3
     - Refinement multiplies the points of every full-grid fit (inv_1 49 to
       169, nand2_1 to 120), so full-grid fits of the next cells in CI would
       pass the 60-minute budget on 2 cores.
     - low
     - None in this slice. CI fits inv_1 and nand2_1 only, in the measured
       time in the README. Whether later cells fit only at the check points
       in CI is decided when they are added.
     - README CI step table
   * - V4
     - Nothing compared the mapped adder's function with a+b+cin. A
       techmap that reverses pin order passed every test, and with
       a21oi_1 in the library the netlist differed on 94 of 512 vectors.
     - medium
     - The path check evaluates the mapped netlist on all 512 vectors
       against a+b+cin and fails on any difference.
     - test_paths.py, with a planted pin swap in tests/cases/paths
   * - V5
     - The known-surface check caught the smallest-eigenvalue fault only
       through Gauss-Newton's local minima on one surface. With the second
       eigenvalue's sign reversed, clean low-rank fits give 5.81 ps at
       rank 2 on 19 samples and 3.31 ps at rank 3 on 25, against 3 ps.
     - medium
     - Two items fit rank 2 and rank 3 with no Gauss-Newton step at the
       quad count, where only the eigenpair choice decides (3.000 ps clean,
       1.989 and 2.025 ps under the fault). The two clean misses stay as
       listed misses. Multi-start was not added.
     - ``ugra check known``, ``[[fault]] smallest_eigenvalues``,
       test_surfaces.py listed misses
   * - W1
     - The ocv_sigma tables held the sigma over global and mismatch
       parameters together. At inv_1 (6,6) ocv_sigma_rise_transition was
       1.40 ps against 0.37 ps for the mismatch part alone. POCV adds arc
       sigmas as independent per instance, so die-to-die variation does not
       belong there.
     - high
     - ``ugra lib`` writes each surface's local sigma, its mismatch block
       with the global parameters at zero, and ``--variation total`` writes
       the total. The header comment names the population. ``ugra mc
       --variation local`` draws the mismatch parameters alone, with the
       sampler that the exposure check uses against the kit's tt_mm draws.
     - test_surfaces.py (local sigma of a surface with global, mismatch and
       cross blocks, by hand to 1e-9), test_verdicts.py (written tables of
       each population), ``ugra check sigma --variation local``, ``ugra
       check libsigma``, ``ugra check exposure inv1``
   * - W2
     - No check read ocv_sigma_rise_transition or
       ocv_sigma_fall_transition, so swapping them or writing twice their
       value passed ``make test``.
     - high
     - ``ugra check sigma`` and ``ugra check libsigma`` judge all four
       timing figures at every check point, and fail when a figure has no
       Monte Carlo values.
     - test_checks.py (the two transition tables swapped in a copy of a
       written library, and each doubled), CI
   * - W3
     - ``make run`` wrote the library with no check, ``make test`` ran
       ``lib`` before the checks, and ``ugra lib`` left cells out on
       whatever verdicts an earlier run had saved.
     - medium
     - The held-out, sigma and exposure checks run before ``ugra lib``.
       Each verdict is stamped with the fit (method, rank, samples, grid,
       parameters, surfaces) and Monte Carlo (population, seed, samples,
       grid) that it judged, and an exposure verdict with a digest of each
       derived device model. ``ugra lib`` refuses a missing or stale
       verdict, leaves out a cell that missed and fails unless
       signoff/pending holds each missed arc with its measured error.
     - test_verdicts.py (stale, missing and garbled verdicts, a miss with
       and without its row, a row with an old error, a held-out miss)
   * - W4
     - A CI run with no TERM hung in a Yosys mapping test, with Yosys and
       its ABC co-process at 0% CPU, and the only limit was 900 s.
     - medium
     - ABC reads Yosys's ``source <TMPDIR>/yosys-abc-XXXXXX/abc.script``
       line through readline, which with TERM unset or dumb takes an
       80-column screen and echoes a longer line scrolled. Yosys then waits
       after ABC has finished. The project's private TMPDIR under the run's
       work folder made the line longer than 80 columns. Every Yosys run
       now sets COLUMNS=4096. Every external run has a limit of five times
       its measured time, at least 30 s, and fails with the tool, its
       command line and the limit. Its whole process group is killed, and
       a Yosys run that runs out is started once more.
     - test_tools.py (stand-in tools that never end and that hang once),
       the reproduction in test_paths.py with no TERM and with TERM=dumb
   * - X1
     - With transitions judged, in a run of ``make char mc fit checks`` on a
       copy of this slice with 4 workers on 2026-12-20, the least-count
       low-rank fit of nand2_1 (rank 3, 25 samples) gave a local B to Y
       fall_transition sigma of 0.874 ps at (4,5) against 0.751 ps from
       the mismatch-only Monte Carlo (16.3%), and 32 samples gave 23.8%.
       A fit with as many free unknowns as runs carries each run's
       measurement noise (about 50 fs of residual on a 71 ps transition)
       into its coefficients, and the local sigma there is under 1 ps.
     - medium
     - CI fits at 1.6 times each least count (inv_1 28 samples, nand2_1
       40), where the same point gives 0.809 ps (7.8%). Six scrambles of
       the Sobol design at that point (seeds 20261219 to 20261224, 56 runs
       each, simulated at that point alone) gave a worst local sigma error
       over its eight figures of 16.3% at 25 runs and 23.8% at 32, both
       from the CI's own scramble, and 9.4%, 9.7% and 9.2% at 40, 48 and
       56. Reducing the noise itself, with a smaller time step at the 20%
       and 80% points, was not tried.
     - listed misses at 25 and 32 samples in test_fit_counts.py, on the
       stored runs of that point; ``ugra check sigma --variation local``
       in CI
   * - Y1
     - The least-count fit that missed was replaced by a passing count and
       kept only in prose, so no test showed the miss.
     - high
     - The stored runs and local Monte Carlo of nand2_1 B to Y (4,5)
       fall_transition are a test case, with their generator. The fits at
       25 and 32 samples are listed misses, and 40 must pass. The scramble
       spread of X1 was measured before the count was kept.
     - test_fit_counts.py
   * - Y2
     - Every tool ran in a process group of its own, so a SIGTERM to the
       job's group or a Ctrl-C left a hung ngspice or Yosys running with
       no limit, and queued shards still started after Ctrl-C.
     - medium
     - Running tools are registered. A SIGTERM or SIGHUP handler, an exit
       hook and Ctrl-C in ``run_shards`` kill their groups, and Ctrl-C
       cancels the queued shards.
     - test_tools.py (SIGTERM to a process running a stand-in tool, and
       Ctrl-C with one shard running and one queued)
   * - Y3
     - An exposure verdict with a zero UGRA sigma (variance ratio nan), as
       the reused-sample fault gives, could stand in signoff/pending, so
       ``make check-exposure`` would pass with the fault in.
     - medium
     - Only a verdict whose every comparison has a finite variance ratio
       and no failed sample can stand in the list. Any other failed
       exposure fails the check and ``ugra lib``.
     - test_verdicts.py (nan ratio, no comparison, a failed sample),
       ``[[fault]] reused_sample``
   * - Y4
     - Tripling the kit's nfet mismatch slope in models_global.spice left
       the exposure digests unchanged, and a finished run folder returned
       the old delays, because the deck text and its done marker stayed.
     - medium
     - A digest of every file of the kit's combined model tree, the
       derived models and the cell netlist stands in each deck's title, so
       a change reruns the deck. The nominal tables, Monte Carlo, fits and
       exposure verdicts carry it, and loading any of them on other models
       is refused.
     - test_flow.py (deck of other models, tree digest), test_cli.py,
       test_verdicts.py
   * - Y5
     - A pending row covered any miss whose error text was a substring of
       its reason, so a row for 0.2381 held a later 0.238 or 0.2.
     - medium
     - A row must state the miss exactly, with its point, figure, error
       and limit.
     - test_verdicts.py (errors in both orders, another point)
   * - Y6
     - A sigma verdict on a 3-sample Monte Carlo, a held-out verdict on one
       point and an exposure verdict on 3 samples were all accepted.
     - low
     - ``ugra check sigma`` refuses a Monte Carlo below 200 samples, and
       ``ugra lib`` refuses verdicts on fewer than 200 Monte Carlo
       samples, 20 held-out points or 200 exposure samples a side, and a
       sigma verdict judged against the other population.
     - test_verdicts.py (one below and at each size)
   * - Y7
     - ``ugra check libsigma`` passed a cell missing from the library on
       any pending row that began with the cell's name.
     - low
     - The absence passes only when the cell's own misses for the
       library's population all stand in the list.
     - test_verdicts.py
   * - Y8
     - The README's CI step table no longer matched the steps.
     - low
     - The table is measured again on a 2-core clean-clone run.
     - README CI table
   * - Y9
     - The verdict file was written by two functions, ``Miss`` named two
       different things, a held total-sigma miss said that the cell was
       left out of the library, and ``make run`` did not check the
       library that it wrote.
     - low
     - One writer, ``CheckMiss``, a message that names the library that
       needs the verdict, and ``lib-checks`` in ``make run``.
     - test_verdicts.py, Makefile
   * - X2
     - The first screening run searched each varied sample within plus and
       minus 50 ps of the nominal setup (75.3 ps for D rising). 19 of the
       48 Plackett-Burman rows missed that window for D rising, from
       27.8 ps to beyond 125 ps, because every row moves all 34 parameters
       and the data inverter's nfet (X21) alone moves setup by 26.5 ps a
       sigma. The 11 reruns that the budget of 60 left could not cover
       them, so the screen failed.
     - high
     - The screening window is plus and minus 200 ps, which costs two
       more probes a search (14 instead of 12). A miss still fails the
       figure and reruns the sample with the window doubled, within the
       budget.
     - CI screen step (58 of 60 runs spent, no rerun), test_sequential.py
       (a window that misses on each side)
   * - X3
     - The exposure check compared only clock-to-output sigma. The
       screen gives the special_nfet_01v8 terms less than 1% of either
       clock-to-output variance (m_x13_toxe 0.33% and 0.65%), so a
       special term exposed at the wrong size would still pass the
       F-test.
     - medium
     - ``ugra check exposure dfxtp`` also compares the drain current of
       one special_nfet_01v8 of the flip-flop's size, 200 kit tt_mm draws
       against 200 UGRA draws of its three terms. A direct test compares
       each derived card's vth0, toxe and voff with the kit's slopes.
     - CI check-exposure step, test_special_nfet.py, test_exposure.py
   * - X4
     - The flip-flop's grid step was a tenth of the fastest outer slew, as
       for the combinational cells. At a 1.5 ns clock transition and
       162 fF that is 69 ps, while the flip-flop's inner nets switch in
       tens of picoseconds whatever the outer slews. Halving that step
       moved cell_fall by 12.1 ps (limit 3.99 ps) and cell_rise by 4.8 ps.
     - high
     - The step of a flip-flop grid point is capped at 10 ps. Halving it
       then moves no corner's delay by more than 0.086 of the limit.
     - test_flop_tables.py (halved step at the four grid corners, with
       generous and nominal windows)
   * - X5
     - The nominal flip-flop run at a 1.5 ns clock transition and 0.5 fF
       stalled at the second clock edge with "Timestep too small" (step
       2.5e-24 s), which voided its whole shard. A 1 ps or 5 ps step
       passed the same point, so the stall is a rounding fault on the
       breakpoint.
     - medium
     - The deck runs a stalled point once more with half the step. The
       parser counts ngspice's stall lines, which come on stderr apart
       from the echoes, and requires as many retry lines from the deck. A
       point that stalls twice fails its shard.
     - test_session.py (matched, unmatched and doubled stalls)
   * - X6
     - An 80-sample fit of the flip-flop over its whole 7x7 grid costs
       about 33 s of simulation a sample, 44 minutes in all, which the
       60-minute CI on 2 cores cannot hold beside the rest. A fit at the
       middle point alone, as the CI check points are, gives no surface
       for the other entries of the ocv_sigma tables.
     - high
     - CI fits the 3x3 grid of the ends and middle of each of the kit's
       axes, and the flip-flop's ocv_sigma tables carry that grid as
       their own indices. The release library fits the whole grid
       (`ugra fit dfxtp --full`) in `make run`.
     - test_flop_tables.py (fit points), test_checks.py (library sigma
       on its own indices), `make run` (fit-full step)
   * - X7
     - OpenSTA times no register-to-register path through a flip-flop
       whose Liberty has no setup check on D, so the mapped counter's
       register-to-register path could not be reported as constrained
       before setup and hold are built.
     - low
     - A library without a setup check on D now fails `ugra check seqmap`,
       and the register-to-register path's library setup time is judged
       against the setup_rising table at the path's CLK and D slews.
     - test_seqmap.py
   * - U1
     - The flow called a pulse-width search that had not landed yet, so
       `ugra char dfxtp` stopped with an AttributeError after writing its
       grid, and `ugra check pulse` did not exist.
     - high
     - The search landed before CI ran, and `ugra char dfxtp` runs it.
     - CI char and checks steps
   * - U2
     - The flip-flop's ocv_sigma tables were fitted on a 3x3 grid whose
       load axis jumps from 9 to 162 fF. Sigma grows with load like
       sqrt(s0^2 + (kC)^2), so OpenSTA's interpolation at 61.8 fF gave a
       local cell_rise sigma of 15.9 ps against 13.46 ps from a direct
       200-sample Monte Carlo (+18%).
     - high
     - The sigma grid takes the next to last load too (61.8 fF), so it is
       3x4. A direct 200-sample local Monte Carlo (seed 11) at 23.6 fF
       and 61.8 fF on the middle slew row and at 282 ps and 23.6 fF then
       gave interpolated sigmas within +12.4% (cell_rise at 23.6 fF), and
       every other figure within +8.5%.
     - the one-off Monte Carlo above, test_flop_tables.py (fit points).
       The release carries the whole grid (S1).
   * - U3
     - Only the middle point of the flip-flop's sigma grid is judged
       against Monte Carlo in CI, so a regression at the other points
       would pass. A direct Monte Carlo at the 3x3 points passed, worst
       +13.2% (fall_transition at the lightest load).
     - medium
     - None in CI, because a Monte Carlo at every point of the grid would
       take CI past 60 minutes. The release's whole-grid fit is judged at
       both ends and the middle of the table in `make run`, and the
       points between them are not judged by Monte Carlo.
     - `make run` (checks-full and release-checks steps)
   * - U4
     - Surfaces were capped by linear weight alone. A parameter that acts
       only through curvature (2 ps, 8% of the variance) was dropped, the
       printed share left out was 0.066%, and the capped sigma came out
       43% high.
     - medium
     - The share of each parameter is b_i^2 + 2 A_ii^2, with A the
       minimum-norm estimate from the linear fit's residual, which is the
       low-rank fit's own start. The case now keeps the parameter, and
       its sigma is within 0.2%.
     - test_surfaces.py (curvature-only parameter, weights in both
       orders)
   * - U5
     - min_pulse_width is written without ocv_sigma constraint tables,
       and no pending row said so.
     - medium
     - A pending row states it, with the reason that a Monte Carlo at
       the 1500 ps clock transition would have samples whose search
       cannot bracket.
     - pending ``unbuilt:min_pulse_width_sigma``
   * - U6
     - A flip-flop grid deck's time limit assumed 0.5 s a transient, as
       the screening decks take, while a doubled-grid shard of slow-slew
       points took 2.5 s a transient, within 1.6 times of its limit.
     - medium
     - Grid decks take 2.5 s a transient in their limit, the measured
       figure of that shard.
     - none beyond the constant and its measured shard in tools.py
   * - U7
     - Stored fits and their verdicts carry no digest of the windows, so
       a store made before the step was capped still passes the library
       gate.
     - low
     - None. A deck whose text changes runs again, CI starts from an
       empty store, and a store from older code must be rebuilt with
       `make run`.
     - CI
   * - U8
     - A stamp with no record of the varied parameters passed the kept
       list check for any kept list.
     - low
     - A flip-flop's stamp must name the varied parameters, or it is
       refused.
     - test_flop_tables.py (missing and other kept lists)
   * - U9
     - The README's CI table still gave the times without the
       flip-flop, and the 2-core time was only estimated (about 43
       minutes).
     - low
     - The table holds the step times of the 2-core run of this change.
     - README, CI
   * - Z1
     - At budgets 35 to 44 the screen moved one factor at a time to plus
       one sigma and took each effect against the nominal run, which had
       been run with the wide first window (settle 1.270 ns, step 2.0 ps)
       while the rows used the nominal window (0.882 ns, 4.52 ps). The
       difference (cell_fall 0.092 ps, energy_fall 0.0105 fJ) entered
       every effect. A screen at budget 40 kept 33 of 34 parameters
       instead of 27, dropped m_x2_vth and added seven parameters.
     - high
     - The wide-window run only sets the windows and counts against the
       budget. The design's nominal row runs in the same job with the
       same windows and step as every other row, and a rerun widens only
       the search windows. The least budget is n + 2.
     - test_cli.py (budgets 35, 34, 0 and -5 refused), CI screen step
   * - Z2
     - The leakage was the mean supply current over the last quarter of
       the clock-high phase, 14 to 27 nA, while the cell's settled supply
       current is about 32 pA. The tail decays over microseconds, so the
       subtracted term (0.052 fJ, spread 0.010 fJ over the rows) was as
       large as the strongest energy effect, kept m_x12_voff on its own
       and made energy depend on the window's length.
     - medium
     - The leakage is the supply current of the operating point at the
       start of the transient. An operating point can land on a balanced
       latch (5 of 57 samples, Q at 0.75 V, 14 µA), so varied samples
       start from the nominal's node voltages and the energy is refused
       when Q at the operating point is not within 10% of a rail.
     - test_sequential.py (hand value, Q just inside and outside each
       band, missing node), CI screen step
   * - Z3
     - Probes were classed in the deck at full precision and again in
       Python from six printed digits. A delay 0.25 fs past the limit
       printed equal to it and changed class, and because the shard was
       already marked done, every restart failed the same way. The
       committed run had a probe 0.21 fs from its limit.
     - medium
     - The deck prints the lateness over the limit and Q's distance into
       the settled band, whose signs decide the class. A shard is marked
       done only after its probes pass, and a done shard whose output
       fails loses its mark.
     - test_sequential.py (margin sign), test_session.py (check hook,
       lost mark)
   * - Z4
     - The lone special_nfet_01v8 check compared only the drain current
       at 0.9 V. Per sigma, vth0 and toxe move it by 1.81 and 1.89 µA and
       voff by 0.38 µA, 2% of the variance, so voff left out or 4.7 times
       too large both passed the F-test.
     - medium
     - The check also compares the vth0, toxe and voff of the device's
       model card, each on its own, between 200 kit tt_mm draws and 200
       UGRA draws.
     - CI check-exposure step, test_exposure.py
   * - Z5
     - The budget was checked only before reruns, so a design larger than
       what was left of the budget ran whole, for example 50 runs on a
       budget of 49.
     - low
     - A job refuses samples beyond its budget before its first pass,
       and the design is chosen from what the window run left.
     - test_sequential.py (three samples on a budget of two)
   * - Z6
     - Only Sylvester and Paley I orders were offered, so a budget of 60
       used a design of 48 runs where 56 fit, and budgets 37 to 44 fell
       back to one factor at a time where orders 36 and 40 exist.
     - low
     - Paley II orders and the doubles of every available order are
       added, and every order up to 64 is tested for orthogonality.
     - test_screen.py
   * - S1
     - The CI sample as first planned had to hold every arc type and
       every check. CI took 2,736 to 2,926 s before setup and hold, and
       the constraint fits, held-out points and references would add 13
       to 53 minutes, mux2 about 5 and a pulse-width sigma about 60.
     - high
     - The CI sample is inv_1, nand2_1 and dfxtp_1, listed in
       lib/ugra_ci.cells. `make run` writes the release library with
       every built cell on its whole grids, and CI signs off the
       committed release with the sign-off's own ngspice runs. A figure
       that does not fit in CI runs in `make run` only and says so.
     - the README's CI table (2 cores), test_release.py (sign-off cell
       lists)
   * - S2
     - At the 1500 ps clock transition about 13.6% of draws capture even
       the narrowest pulse, so a pulse-width search cannot bracket and no
       sigma could ever be written. A sigma over survivors is about 0.81
       of the true one.
     - high
     - A draw whose narrowest pulse captures takes the definition's
       floor as its width, counted and printed. Not built yet, because
       the pulse-width sigma is not built.
     - pending ``unbuilt:min_pulse_width_sigma``. Its test comes with the
       pulse-width sigma.
   * - S3
     - The paired constraint reference passes with reused draws (both
       sample sigmas zero) and with draws at half scale (error 0.17 ps).
     - medium
     - s_f must lie within the 99% interval of the surface's exact sigma
       for N draws, with the surface's exact kurtosis, and a zero s_y or
       s_f fails.
     - test_constraint_reference.py (reused draws, draws at half scale)
   * - S4
     - A landing that moves the sample's sigmas makes the rebuilt check
       fail, the committed sample is renewed and CI passes, while the
       release keeps the old sigmas, which the sign-off never reads.
     - medium
     - `make run` writes both libraries from one store and names the
       SHA-256 of the sample that it wrote, and the commit, in the
       release's header. A test fails when the committed sample does not
       match that digest.
     - test_release.py (committed pair, another digest, no digest, a
       commit with uncommitted changes)
   * - S5
     - Eight modules import from a later stage, and measure, which is
       third, needs the Liberty function parser and the header reader
       that the plan put in liberty, which is fifth.
     - medium
     - libheader and the function parser moved to kit, the store's paths
       and loaders to spice (spice/store.py), and the choice of bench to
       measure (measure/benches.py), which hands spice a bench kind to
       call, so spice never imports measure. flow calls the verdict gate
       and then the Liberty writer. The three pairs of files that
       imported each other were parted.
     - test_imports.py (every module's imports, no circle, a copy of the
       package with a planted back import)
   * - G1
     - The digest tied only the sample. A release from an older run whose
       digest line was changed to the new sample's SHA-256 passed, with
       inv_1's sigmas from the older fit, and any 40-digit commit passed.
     - medium
     - `ugra check release` also requires every pin attribute and table
       value of the sample to equal the release's at the same indices,
       which holds exactly because both come from the same runs. The
       named commit is checked for form only and not for being in the
       history, because a CI clone may be shallow and the check could
       then not run.
     - test_release.py (one delay and one sigma changed, a cell and an
       index missing, the committed pair)
   * - G2
     - `make run` read HEAD at the release step, about 30 minutes in, and
       ignored untracked files, so the header could name a commit made
       during the run or one without a file that the run used. A tree
       with changes gave a marked header that only a later test refused.
     - low
     - `make run` refuses a tree with any change, untracked files
       included, and passes the commit it started from to `ugra lib`,
       which refuses a moved HEAD or a changed tree. `make run` runs
       `ugra check release` after copying the libraries.
     - test_release.py (changed tree, untracked file, moved HEAD)
   * - G3
     - Nothing required signoff/ugra_ci.toml to include the locked
       limits, because no locked file carries its name, and the sign-off
       only noted its absence.
     - low
     - A test requires both configurations to include
       signoff/ugra.limits.toml.
     - test_release.py
   * - G4
     - lib/ugra_ci.cells accepted the kit's cell names, which the
       Makefile reads verbatim and keys the fit counts by short name, so
       a kit name gave a fit with no sample count.
     - low
     - The list takes short names only.
     - test_release.py (garbled lists)
   * - G5
     - The README still named the removed pending row and said that
       `make run` wrote build/lib/ugra_tt.lib.
     - low
     - The README describes both libraries and their commands.
     - README
   * - X8
     - A clean-clone `.ci/run` of the split on 2 cores, alone on the
       machine, took 858 s for pytest, 716 s for char and 474 s for the
       screen, against 645, 474 and 353 s in the earlier CI table, which
       projects the whole run to about 66 minutes.
     - high
     - CI takes the screen's committed kept lists (reports/screen_dfxtp.json)
       after checking that their stamp names the same command and models,
       and `make run` runs the screen again and requires both committed
       files to equal its own, as Budgets in the plan allows. pytest runs
       its slowest files in a second process. The next CI run took
       3365 s, less than 4 minutes inside the limit.
     - test_flop_tables.py (a committed screen of another command, other
       models, a garbled file), the README's CI table
   * - I1
     - `ugra check capacitance` of a flip-flop loaded the cell with its
       kept list, so it refused to run before `ugra screen` although it
       varies no parameter. The repair loads the stored grid alone, which
       changes the first error on a store without a screen.
     - low
     - Kept. The check reads the nominal tables and the grid, and nothing
       of the screen.
     - The CI checks step runs it on a store with a screen. No test runs
       it on a store without one.
   * - I2
     - `ugra lib` now loads every listed cell before it checks the release
       options, signoff/pending and git, so a command with two faults
       names another one first (an empty store with `--cells inv1` gives
       "no grid for inv1" where it gave "signoff/pending does not exist").
     - low
     - None. Every fault is still refused with exit code 2. The order
       follows from loading each cell once.
     - test_release.py (a cell list naming a cell the store lacks)
   * - I3
     - Exceptions changed class under their callers. FlowError is now
       StoreError, raised in spice/store.py. The function parser raises
       FunctionError (a ValueError) from kit, not PathCheckError. The
       nominal charge check moved with its code to measure and first
       raised SessionError.
     - low
     - The charge check raises StoreError as before the move. The timed
       path check turns a FunctionError into a PathCheckError when it
       reads a library. The command line catches every one of them.
     - test_paths.py (garbled functions, a garbled library function)
   * - I4
     - The timed-path check now refuses a library with a garbled function
       when it reads it, where it refused it only when a truth table of
       that cell was built.
     - low
     - Kept, because a library that cannot be read whole is no input for
       the check.
     - test_paths.py (a garbled library function)
   * - I5
     - Two cell setups of one cell compared unequal, because the new bench
       kind was a plain object.
     - low
     - The bench kinds are frozen dataclasses.
     - test_flop_tables.py (setups of one cell are equal)
   * - I6
     - The import test missed importlib.import_module and __import__ with
       a written module name. A string annotation (CellSetup.flop names
       FlopSetup), star imports and attribute access after a bare
       `import ugra` are missed too. store.py repeated the rule for a
       flip-flop's clock arc.
     - low
     - Imports by a written name are read. The package uses none of the
       other forms to reach a later stage. The clock arc rule is in
       libheader, which kit, spice and measure share.
     - test_imports.py (imports by a written name)
   * - I7
     - `ugra bench inv1` reads the cell's entry seven times, because it
       runs char, the Monte Carlo and each fit as commands of their own.
       `ugra check libsigma` parses the header of the library under test
       once a figure.
     - low
     - None. bench is a cost measure over several commands, and the
       library under test is not the kit's entry.
     - none
   * - I8
     - The layout in the plan lists neither spice/store.py nor
       measure/benches.py, the modules of the split flip-flop bench, or
       the cost command (bench), which imports flow.
     - low
     - bench sits at the top beside flow, and the import test places it
       there. The plan's layout is not changed here.
     - test_imports.py
   * - I9
     - FlowError no longer exists, so a script outside the repository that
       catches it fails.
     - low
     - None. Nothing in the repository catches it.
     - none
   * - K1
     - test_ctrl_c_stops_the_sessions_and_starts_no_more failed whenever
       pytest started with SIGINT ignored, as a shell sets it for a
       background command, because the child Python inherited it.
     - medium
     - The child starts with Python's own Ctrl-C handler.
     - test_tools.py, run with SIGINT ignored and from a background shell
   * - K2
     - A tool joined the running set only after Popen returned, so a
       Ctrl-C between the two found the set empty and the pool then waited
       on that tool until its limit.
     - medium
     - A stop flag under the set's lock. A tool that joins after the stop
       is killed at once, and no tool starts after it. An error other than
       Ctrl-C or a signal kills the running sessions and asks for no stop.
     - test_tools.py (the gap forced, no start after a stop, an error in
       the pool)
   * - K3
     - A tool run in the main thread (Yosys and OpenSTA in the checks) can
       outlive a signal that Python handles inside Popen after the fork, or
       before Popen's result is assigned, because it never joins the set.
     - low
     - None. Blocking signals around Popen would pass the blocked mask on
       to the tool.
     - none
   * - K4
     - After an error in the shard pool that is not a stop, a session that
       was just starting can still be waited on until its limit.
     - low
     - None. Only a stop closes the gap, so that the process can run tools
       again after an ordinary error.
     - none
   * - M1
     - The library sigma check passed the mutant that reads its limit as
       strictly less than 15%.
     - low
     - A test judges a sigma exactly at 15%, which must pass, and one float
       past it, which must fail, on each side.
     - test_checks.py
   * - M2
     - lu_table_template placeholder indices written as -1, 0, 1 passed,
       and OpenSTA and Yosys read that library too.
     - low
     - A test reads every template back and requires 1 to N.
     - test_liberty.py
   * - M3
     - The symmetry tolerance of a surface's matrix at 2e-12 instead of
       1e-12 passed.
     - low
     - A test refuses an asymmetry of 1.5e-12 and takes 0.5e-12.
     - test_surfaces.py
   * - X9
     - The README said that each of the three planted faults fails a sigma
       check. Two fail `ugra check known` and one the exposure check, and
       the checks of stored runs never run under them.
     - low
     - The README names the check that each fault must fail.
     - README, signoff/ugra_ci.toml
   * - X10
     - Setup and hold surfaces over the 99% kept lists missed the held-out
       bound (worst 2.05 and 3.35 ps against 2 ps), and lists that left out
       up to a quarter of the 2 ps bound still reached 2.004 ps.
     - high
     - Each constraint keeps parameters until the root-sum-square of the
       screened effects that it leaves out is at most 0.25 ps a sigma, an
       eighth of the bound. The lists hold 17 or 18 of the 34 parameters.
     - test_screen.py (just past and just short of 0.25 ps),
       ``ugra check constraints dfxtp`` in CI
   * - X11
     - The longer setup and hold lists grew the union that the
       clock-to-output Monte Carlo and fits vary from 24 to 31 parameters.
       With 80 samples each surface is capped at 19 of them, and the
       release's local fall_transition sigma at (0,0) then missed, 16.94%
       against 15%.
     - high
     - Hold's lists and the constraint lists stay out of the kept union,
       which remains the union of the 99% lists of clock to output, setup
       and energy (24 parameters). The constraint fit varies the union of
       the four constraint lists (26).
     - test_screen.py (hold stays out of the union), reports/screen_dfxtp.json
   * - X12
     - Low-rank constraint surfaces whose directions came from the samples
       missed the held-out bound (2.44 ps).
     - medium
     - Each constraint surface is quadratic in its list's two strongest
       parameters and linear in the rest. Fitted on 1.5 times its n + 4
       unknowns (33 samples), setup_rise still missed the held-out bound
       at one of the 50 reference draws (2.092 of 2.000 ps, a trial of
       commit db1f92c), so the fit takes twice its unknowns.
     - test_surfaces.py, ``ugra check constraints dfxtp``
   * - X13
     - Whole-grid constraint surfaces missed at the slowest corner (CLK
       and D at 1500 ps, constraint sigmas near 100 ps): setup_rise
       held-out 2.335 of 2.000 ps, setup_fall sigma error 2.003 ps at N 200,
       hold_rise held-out 4.087 of 2.000 ps. The lists come from the screen
       at the middle point.
     - medium
     - The release carries the constraint LVF at the middle point, as the
       CI sample does, and the whole grid stands in pending.
     - pending ``unbuilt:setup_hold_grid_lvf``
   * - X14
     - A constraint probe ran 7.1 ns at a 2 ps maximum step, 0.6 to 1.5 s a
       probe. A larger maximum step alone moved the relaxed fall delay by
       2.4 ps at 20 ps, because ngspice's default chgtol of 1e-14 C exceeds
       the charge on the cell's nodes, so the truncation error never
       shortens the step.
     - medium
     - The constraint decks run at a 20 ps maximum step with chgtol 1e-18,
       trtol 1 and reltol 5e-4. At three points and three samples every
       setup, hold and relaxed value stayed within 0.09 ps of the 2 ps
       runs, and a probe costs 0.23 to 0.41 s.
     - test_constraint_search.py (halved step at points 0 and 8)
   * - X15
     - A hold probe's data lead shortened to the nominal setup plus the
       window's reach moved hold_fall by 0.37 ps at 500/500 and 0.56 ps at
       1500/1500.
     - low
     - The lead stays at the whole reach, so hold probes are not shortened.
     - none, the waveform is unchanged
   * - X16
     - A surface that is exact still fails the s_f interval for about one
       draw set in a hundred. In the flow test's known response, seed 11's
       first mismatch column has a sample sigma of 1.17 over 50 draws and
       puts hold_rise's s_f at 26.78 ps against an interval that ends at
       26.60 ps.
     - low
     - None. The interval is the plan's guard against reused and
       half-scale draws, and a check at 99% must miss at that rate.
     - test_constraint_flow.py
   * - T1
     - The constraints add to CI a nominal grid in char (653 transients),
       a fit and a reference at the middle point, and slow tests, while the
       CI run before them took 2,143 to 3,365 s. Counted at the search's
       cost before X14, they would take CI to about 90 minutes.
     - high
     - The probes run at a fifth to a third of their former cost (X14),
       the reference windows sit on the surface's prediction, and the CI
       run is measured again.
     - the README's CI table
   * - T2
     - No check read the constraint sigma that the library holds. The
       constraint check judges the surface's own sigma, libsigma read only
       the delay and transition tables, and the POCV read-back only parses
       the tables, so a copy with setup's two edges swapped and hold's
       sigma doubled passed.
     - high
     - ``ugra check libsigma dfxtp`` also reads the four
       ocv_sigma_*_constraint values and the nominal values at the fitted
       point from the written library and holds each sigma to the
       paired reference of the sigma verdict within 2 ps.
     - test_constraint_flow.py (swapped edges, a doubled sigma, 2.01 and
       1.99 ps off)
   * - T3
     - The kit median of setup and hold has no bound. Measured on the
       nominal grid it is 30.8% by the plain relative error, and a library
       with every setup value doubled still passes `ugra check kitmedian`.
     - medium
     - None in this change. The issue records
       kit_median_error_tt_constraints_pct as a goal of the sign-off,
       which itself does not judge constraints because their definitions
       vary (the kit's pulse widths are the full clock ramp). The README
       gives the figures apart with their definitions.
     - the README's kit median figures, signoff/ugra.toml
   * - T4
     - `ugra lib --variation total` stopped for any library that holds
       dfxtp, because the constraint verdict judges the local sigma alone.
     - medium
     - A library of the total population writes setup_rising and
       hold_rising without ocv_sigma tables and needs only the held-out
       verdict, and pending holds the total constraint sigma.
     - test_constraint_flow.py, pending ``unbuilt:setup_hold_total_lvf``
   * - T5
     - `ugra lib` took a constraint verdict of another seed or of fewer
       draws.
     - low
     - The gate requires seed 11, the local population and at least 50
       draws of each figure.
     - test_constraint_flow.py
   * - T6
     - The plain Monte Carlo of setup_rise, the second method of the plan,
       was neither run nor tested.
     - low
     - A test runs it on a known response against a hand figure, and the
       README gives its one run.
     - test_constraint_flow.py, the README
   * - X17
     - A nominal hold_fall search within 5 ps of the committed value gave
       -43.443 ps at CLK and D of 10 ps, where the committed search from
       the wide first window gave -43.623 ps, 0.18 ps apart, and -411.875
       against -412.029 ps at 1500 ps (0.15 ps). The other three figures
       moved by under 0.05 ps. A search's value therefore depends on its
       window by more than its 0.1 ps resolution for hold_fall.
     - low
     - None yet. The cause (a class that is not monotonic in the arrival
       near the boundary, or the false-position step) is not found. The
       halved-step test searches near the committed values and judges only
       the step.
     - test_constraint_search.py prints both values
   * - X18
     - setup_rising, hold_rising and min_pulse_width stood on the kit's
       grids, whose interpolation missed direct searches between points by
       up to 3.8 times the between-point bound.
     - high
     - Their grids are refined on doubled grids, as the NLDM grids are.
     - test_between_points.py, test_search_grids.py
   * - X19
     - Pin capacitance was whole-swing charge over VDD, up to 28% above
       a driver's delay load, so a path to D timed 11% slow.
     - high
     - Charge to the delay threshold is written.
     - test_short_paths.py, test_capacitance.py
   * - X20
     - Straight input ramps lack a gate-driven edge's tail, so an inv_1
       chain at fanout 4 timed 12% fast under 20-80% slews.
     - high
     - Inputs are ramps through a low-pass, declared as the
       normalized_driver_waveform, under the kit's 20% and 80%.
     - test_short_paths.py, test_committed_header.py, test_measure.py
