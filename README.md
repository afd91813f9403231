# UGRA

UGRA (Uncertainty Gauge by Rank-reduced Approximation) measures how few transistor-level simulations a timing sigma needs. It takes sky130_fd_sc_hd cells from the kit, exposes the kit's statistical variation as named deck parameters in sigma units, runs ngspice 45 on them, fits linear, quadratic and low-rank quadratic response surfaces, compares them with Monte Carlo, and writes a Liberty library with NLDM and LVF tables that OpenSTA and Yosys read.

This release characterises sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__dfxtp_1 at the tt corner (1.8 V, 25 C). The flip-flop's 34 statistical parameters are screened for clock to output, setup and switching energy at one reference point, and its Monte Carlo and fits vary the parameters that the screen keeps. Its setup, hold and minimum pulse width are searched on the kit's grids with points added where interpolation needs them, and setup and hold carry their LVF at the middle of the kit's 3x3 grid. The other three cells are netlisted, and what is not built yet stands in `signoff/pending`.

Two libraries are written from one results store. The release library, lib/ugra_tt.lib, holds every built cell on its whole grids and is written by `make run`. The CI sample, lib/ugra_ci.lib, holds the cells listed in lib/ugra_ci.cells and is written again by every CI run (see The release library and the CI sample).

## Getting started

You need ngspice 45, Yosys, OpenSTA (`sta`), the `signoff` command, Python 3.11 and `PDK_ROOT` pointing at a folder that holds sky130A. Either command below first makes a virtual environment in `.venv` and installs the package into it, so nothing else needs to be set up.

| Command | What it does |
|---|---|
| `make run` | Writes the cell netlists, characterises every built cell, screens dfxtp_1, runs Monte Carlo and the low-rank fits with the checks that each library needs, writes the CI sample and the release into lib/ and ends with `signoff run signoff/ugra.toml` on the release |
| `make test` | Runs pytest, checks the committed netlists, writes the CI sample again into build/lib/ugra_ci.lib with its checks, runs `signoff run signoff/ugra_ci.toml` on it and `signoff run signoff/ugra.toml` on the committed release |

The project needs `signoff`, the machine's tested sign-off command, and configures it in `signoff/ugra.toml` for the release and `signoff/ugra_ci.toml` for the CI sample. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

| Command | Result |
|---|---|
| `ugra cells build` | tests/cases/CELL.sp for all six cells, from the kit's sky130_fd_sc_hd.spice |
| `ugra char inv1 nand2` | nominal tables on the kit's grid, refined where the between-point bound needs it (see below), and pin capacitance |
| `ugra char dfxtp` | the flip-flop's CLK-to-Q tables on the kit's 7x7 grid, CLK and D capacitance, the minimum pulse widths of CLK from the kit's three clock transitions, and setup and hold on D from the kit's 3x3 grid, each grid refined in the same way |
| `ugra char dfxtp --search-grids lib/ugra_ci.lib` | the same, with the pulse-width, setup and hold grids taken from a library as they are, unrefined (CI's char step) |
| `ugra mc inv1 --samples 200 --seed 11` | Monte Carlo over every exposed parameter at the check points (both ends and the middle of each table; for dfxtp the middle alone, over its kept parameters) |
| `ugra mc inv1 --samples 200 --seed 11 --variation local` | the same with only the mismatch parameters drawn and the global ones at zero, in its own store folder |
| `ugra mc dfxtp --samples 200 --seed 11 --full` | the release's Monte Carlo of the flip-flop, at both ends and the middle of its table |
| `ugra screen dfxtp CLK Q --budget 60` | ranks the flip-flop's parameters by their effect on clock to output, setup, hold and energy at the reference point, keeps those that matter, with a list of its own for each setup and hold figure, and writes reports/screen_dfxtp.md and the kept lists in reports/screen_dfxtp.json (see below) |
| `ugra screen dfxtp CLK Q --budget 60 --seed 11 --kept reports/screen_dfxtp.json` | takes the committed kept lists into the store and runs nothing, after checking that the same command made them on the same models |
| `ugra fit nand2 --method lowrank --rank 3 --samples 40` | a surface for every grid point and figure; `linear` and `quad` are the other methods |
| `ugra fit dfxtp --method lowrank --rank 3 --samples 80` | the flip-flop's surfaces over its kept parameters on its 3x4 sigma grid (`--full` for every grid point), each capped at the parameters that the samples determine |
| `ugra constraints fit dfxtp` | the setup and hold surfaces at the middle of their grid, each over its own list (see Setup and hold) |
| `ugra constraints mc dfxtp --figure setup_rise --samples 200 --seed 12` | a plain mismatch-only Monte Carlo of one constraint at that point, the second method beside the paired reference |
| `ugra lib --method lowrank --out build/lib/ugra_ci.lib --cells-from lib/ugra_ci.cells` | Liberty with NLDM tables and ocv_sigma tables (sigma_type early_and_late) of the local sigma; `--variation total` writes the total sigma |
| `ugra lib --method lowrank --out build/lib/ugra_tt.lib --cells inv1,nand2,dfxtp --full --sample build/lib/ugra_ci.lib` | the release: the flip-flop's whole-grid fit, and a header that names the commit and the SHA-256 of the CI sample |
| `ugra check NAME` | the project's own checks, listed below |
| `ugra bench inv1 nand2 dfxtp` | sessions, kit loads, samples, transients and wall time of Monte Carlo and each fit, and for dfxtp the cost of one sample and one setup search |
| `ugra pending` | prints `signoff/pending` and fails if a row names an accuracy check |

Short names (inv1, inv4, nand2, a21oi, mux2, dfxtp) map to the kit's cell names. `--full` gives the release's runs of `ugra mc`, `ugra fit`, `ugra check heldout`, `ugra check sigma`, `ugra check libsigma` and `ugra lib`. It changes the runs of a flip-flop alone and keeps them in store folders and verdicts of their own (for example `mc_full_s11` and `sigma_local_full_dfxtp`), while a combinational cell's release runs are its sample runs. Set `--workers N` or `UGRA_WORKERS` to limit the ngspice sessions that run at once. A stopped command starts again where it left off, because each shard of samples writes a marker when it is done.

A count below a method's least samples is refused, with the least count in the message.

| Method | Least samples over n parameters |
|---|---|
| linear | n + 1 |
| quad | (n + 1)(n + 2)/2 |
| lowrank, rank p | 1 + n + p n |

A fit at its least count is exactly determined, so it carries each run's measurement noise into its coefficients. Where a sigma is under 1 ps this shows. At nand2_1 B to Y (4,5), rank 3 on 25 samples gave a local fall_transition sigma of 0.874 ps against 0.751 ps from Monte Carlo, a 16.3% miss, and 32 samples gave 23.8%, while 40 samples gave 7.8%. These figures come from a run of `make char mc fit checks` with 4 workers on a copy of this release, on 2026-12-20, and tests/test_fit_counts.py keeps the two misses as listed misses on the stored runs of that point. Six scrambles of the Sobol design, simulated at that point alone, gave a worst error over its eight figures of 9.4% at 40 runs and 9.2% at 56, and only the CI's own scramble missed at 25 and 32. `make run` and CI therefore fit at 1.6 times the least count, 28 samples for inv1 and 40 for nand2.

## How a run works

Each ngspice session loads `libs.tech/combined/sky130.lib.spice` once, in its own run folder under `build/ugra` and with one thread. The run folder holds derived device models, which are the kit's own nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 subcircuits with each AGAUSS draw replaced by a named parameter. For each sample the session applies `alterparam` to every parameter and calls `reset`, then runs one transient per grid point in which every arc's bench switches both edges. Every measurement of one sample comes from that one deck.

| Parameter | One sigma | Devices |
|---|---|---|
| g_polycd | 1.5 nm lint shift (the kit's sw_polycd draw) | every device |
| g_activecd | 5 nm wint shift (the kit's sw_activecd draw) | every device |
| m_xN_vth | the kit's threshold mismatch term of device XN | one nfet_01v8 or pfet_01v8_hvt |
| m_xN_vth0, m_xN_toxe, m_xN_voff | the three mismatch terms of the kit's special_nfet_01v8 model cards, each slope over sqrt(l w mult) | one special_nfet_01v8 |

The global parameters do not reach special_nfet_01v8, whose kit model has no sw_polycd or sw_activecd. The kit's relative GAUSS terms on zero nominals (the junction capacitances and sw_nldd of the fet parameter file) evaluate to zero in ngspice, so they are not exposed, and the screening report lists them.

Units, thresholds, derate and index grids are read from the kit's tt Liberty, and every switching input is the shaped edge of Input edges, below. A grid gains points where interpolation between its points would miss the sign-off's between-point bound (5% or 2 ps). `ugra char` simulates the nominal cell on the grid with every interval halved, compares each added point with the interpolation of its grid neighbours, and splits every interval whose error exceeds 0.8 of the bound. After at most three rounds the final grid must keep every added point within the bound, or `ugra char` fails. A flip-flop's setup_rising, hold_rising and min_pulse_width grids are refined in the same way, each timing group on a grid of its own, with one difference. A cell centre that misses splits only the interval of the axis along which it misses the mean of its two neighbours, and both intervals when it misses along both or neither, because a search costs about as much as a whole NLDM sample. The NLDM tables hold nominal runs. Measured values are never replaced. A sample whose output does not cross is rerun twice with longer windows, and then stored as failed with ngspice's reason.

## Pin capacitance

Each input's rise_capacitance and fall_capacitance is the load that the pin presents to the delay of the gate that drives it. The nominal transient at the middle of the kit's table (a 122.5 ps transition and the middle load) integrates the current drawn from the pin's source from the start of each edge to the edge's delay threshold (50% of VDD), and that charge is divided by the swing up to the threshold (0.9 V). Charge that flows after the threshold does not delay the driver. capacitance is the mean of the two edges.

`ugra check capacitance` compares each figure with the capacitor that gives an inv_1 driver the same delay, with each driver's input a straight ramp of the table transition. The written figures come from the `make run` of 4a521e6 that wrote the committed libraries, and the equal-delay figures from `ugra check capacitance` of inv1, nand2 and dfxtp run on that run's store with the code of 19c021e. The last column is the charge over the whole swing over VDD, which the libraries of 312643c wrote for both edges.

| Pin | rise_capacitance | Equal driver delay | fall_capacitance | Equal driver delay | Whole swing (312643c) |
|---|---|---|---|---|---|
| inv_1 A | 1.919 fF | 1.896 fF | 1.636 fF | 1.630 fF | 2.056 fF |
| nand2_1 A | 1.896 fF | 1.872 fF | 1.627 fF | 1.609 fF | 2.056 fF |
| nand2_1 B | 1.942 fF | 1.878 fF | 1.636 fF | 1.629 fF | 2.021 fF and 1.997 fF |
| dfxtp_1 CLK | 1.237 fF | 1.199 fF | 1.063 fF | 1.051 fF | 1.331 fF |
| dfxtp_1 D | 0.963 fF | 0.930 fF | 0.910 fF | 0.897 fF | 1.093 fF and 1.088 fF |


## Input edges

Each bench drives its switching inputs as a gate does. The source is a straight ramp, and a single-pole low-pass whose time constant is 0.3 of the ramp, buffered onto the pin, gives the edge the tail that a gate's output edge has. The ramp is sized so that the shaped edge takes exactly the table transition from 20% to 80% of VDD, the kit's slew thresholds, with the kit's derate of 1, so a 100 ps transition is a 146.5 ps ramp whose shaped edge crosses 50% 113.9 ps after the ramp starts. Both libraries declare this edge as their default normalized_driver_waveform, with the times of 18 normalized voltages for every input transition of their tables. A tool that drives its own benches from the library's waveform, as the sign-off does, therefore applies the same edge. Delays are measured from the shaped edge's 50% point, and pin charges are taken through a sense source between the buffer and the pin. The minimum pulse-width searches keep straight ramps on CLK and D, because a narrow pulse through the low-pass no longer has the width that the source applies, and `signoff/pending` holds that as `unbuilt:pulse_width_driver_waveform`.

A straight ramp with the same 20% to 80% time as a gate's edge lacks its tail, in which the receivers go on drawing charge after their threshold, and the next stage's delay follows that tail. In ngspice runs of the fanout-of-four inv_1 chain, made to choose the shape and not committed, the fourth stage's delay under a straight ramp into the lumped pin capacitance of its four receivers was 7.4% (output rising) and 8.3% (output falling) below the chain's own, and 1.7% below and 0.5% above it with the chain's input edge replayed instead. The time constant 0.3 fits the crossings of that input edge from 2% to 98% of the swing to 0.061 of its 20% to 80% time (rms), against 0.094 for 0.2 and 0.104 for 0.4. tests/test_measure.py checks the shaped edge's slew and 50% point in ngspice.

tests/test_short_paths.py times each path in OpenSTA 3.1.0 on both committed libraries and in ngspice on the same netlist, with the port driven by a straight ramp of 100 ps and 5 fF on Q of dfxtp_1, and holds each to the specification's 10% for whole timed paths. In OpenSTA the loaded chain's wire is `set_load 0.015` on each nand2_1 output net and B is held by `set_case_analysis 1`. In ngspice the wire is a 15 fF capacitor and B is tied to VDD. OpenSTA takes the port's 100 ps as a transition of the library's driver waveform, so the first stage of each path sees a straight ramp in ngspice where the library assumes the shaped edge. Both libraries give the same arrivals.

| Path | Edge at IN | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| one stage: inv_1 from the port, driving dfxtp_1 D and three inv_1 inputs | rise | 55.87 ps | 57.71 ps | -3.19% |
| one stage | fall | 111.50 ps | 106.93 ps | +4.27% |
| chain: eight inv_1, each also driving three inv_1 inputs, the last into dfxtp_1 D | rise | 590.25 ps | 647.16 ps | -8.79% |
| chain | fall | 621.17 ps | 675.86 ps | -8.09% |
| loaded chain: four nand2_1 (B held high, 15 fF of wire on each output), each followed by an inv_1, the last into dfxtp_1 D | rise | 786.81 ps | 787.53 ps | -0.09% |
| loaded chain | fall | 817.42 ps | 803.17 ps | +1.77% |

The 4-bit adder path of `ugra check paths`, 13 stages of inv_1 and nand2_1 with 10 fF on its output, timed at 713.75 ps against 734.69 ps in ngspice (-2.85%). The adder figure comes from the `make run` of 4a521e6 that wrote the committed libraries, and the table from a run of tests/test_short_paths.py on those libraries on 2026-12-22. The chain keeps the least margin, because the lumped pin capacitance of its receivers still gives the driver a faster tail than the receivers themselves do.

The sign-off's reference check compares each written delay and slew with the kit's at the same indices. The kit's tables were characterised with a straight ramp (its header declares a "ramp" driver waveform), so the written delays of a slow input edge lie above the kit's by the tail as well. In build/signoff/ugra/models/reference.tt.csv of the sign-off that ended the same `make run`, the median of |written - kit| / |kit| over every cell's tables was 11.1% (cell_fall), 15.2% (cell_rise), 6.5% (fall_transition) and 13.6% (rise_transition), and the sign-off's own kit_median_error_tt_plain_pct over all of them was 10.66% against the 25% bound. A path through cells of this library and of the kit's library together is not tested.

## The release library and the CI sample

The library holds more than CI can characterise again in 60 minutes on 2 cores, so `make run` writes two libraries from one results store, with the same code and the same seeds.

| Library | Written by | Holds | Signed off by |
|---|---|---|---|
| lib/ugra_tt.lib, the release | `make run` on a clean clone, committed with both libraries | every built cell on its whole grids, with LVF at the NLDM indices | `signoff run signoff/ugra.toml`, at the end of `make run` and in every CI run on the committed file |
| lib/ugra_ci.lib, the CI sample | `make run`, and `make test` into build/lib/ugra_ci.lib in every CI run | the cells of lib/ugra_ci.cells (inv_1, nand2_1 and dfxtp_1) on their whole NLDM grids | `signoff run signoff/ugra_ci.toml`, with the three faults and a check that the committed sample equals the one that CI just wrote |

The two differ only where a cell costs more than CI can spend. A combinational cell's sample runs are its release runs, and both libraries hold the same tables for it. The flip-flop's sample fits a 3x4 sigma grid and judges its middle point alone against Monte Carlo, and this is the sample's design, not a shortfall. Its release fits every point of the 7x7 grid (`ugra fit dfxtp --full`) and is judged at both ends and the middle of the table by the held-out check, by the sigma check of both populations against 200-sample Monte Carlo runs (seed 11) and by the library sigma check. These runs and their verdicts are kept under names of their own (`fit_lowrank_full.json`, `mc_full_s11`, `heldout_full_dfxtp`), so a sample verdict never serves the release. Every verdict is stamped with the grid points that it judged, and `ugra lib` refuses one judged at other points.

`make run` refuses to start on a tree that differs from its commit, because the release's header names that commit. The header also gives the SHA-256 of the CI sample that the same run wrote. `ugra check release --lib lib/ugra_tt.lib --sample lib/ugra_ci.lib` fails when the sample's SHA-256 differs from the one named, when the named commit is not a clean 40-digit hash, or when any pin attribute or table value of the sample differs from the release's value at the same indices. `make run` runs it after copying both libraries into lib/, and tests/test_release.py runs it on the committed pair in every CI run. After any change that moves the sample, run `make run` on a clean clone and commit both libraries together.

The committed libraries were written by `make run` on a clean clone of commit 4a521e6 with 8 workers on the 8-core development machine, on 2026-12-22, and the release's header names 4a521e6. Its screen step made reports/screen_dfxtp.md and .json again byte for byte from the copy that `ugra screen dfxtp CLK Q --budget 60 --seed 11` had made in another clean clone of 4c8bdc9 with 7 workers.

| Step | What it runs | Time |
|---|---|---|
| cells | `ugra cells build` | 4 s |
| char | nominal tables of inv1, nand2 and dfxtp with grid refinement, dfxtp's pulse widths, setup and hold, and the refinement of their grids | 1305 s |
| screen | the flip-flop's screen, its report compared with the committed one, and `ugra check screen dfxtp` | 438 s |
| mc | 200 samples with seed 11 of each population at the sample's check points | 149 s |
| fit | lowrank rank 3 at the sample's fit points | 533 s |
| checks | known, exposure, pulse, heldout and sigma of both populations at the sample's check points | 271 s |
| constraints | `ugra constraints fit dfxtp` and `ugra check constraints dfxtp` | 261 s |
| lib, lib-checks | the CI sample into build/lib/ugra_ci.lib, and its library checks | 101 s |
| mc-full | the flip-flop's 200 samples of each population at both ends and the middle of its table | 201 s |
| fit-full | the flip-flop's 80 samples on its whole 7x7 grid | 1125 s |
| checks-full | the flip-flop's held-out and sigma checks of both populations at those three points | 47 s |
| release, release-checks | the release into build/lib/ugra_tt.lib, libsigma of every cell, paths, seqmap, pocv and kitmedian on it | 54 s |
| libraries, check-release | both libraries copied into lib/, and `ugra check release` | 4 s |
| signoff-release | `signoff run signoff/ugra.toml` on lib/ugra_tt.lib | 12 s |
| total | after the set-up of `.venv` | 4505 s |

## Flip-flop screening

`ugra screen dfxtp CLK Q --budget 60` runs every sample of the flip-flop in one deck at the reference point, which is the middle of the kit's grids. Clock to output and energy use the middle of the CLK-to-Q table (CLK transition 122.5 ps, Q load 9.0 fF). Setup and hold use the middle of the setup_rising template (CLK and D transitions of 500 ps) with the same load.

| Response | How it is measured |
|---|---|
| cell_rise, cell_fall | CLK 50% to Q 50% at the second and third of three clock edges, with D changed right after the previous falling edge and settled before the next rising one |
| setup_rise, setup_fall | the data arrival before the clock's 50% point at which clock to output has pushed out by 10% over its value with relaxed data, for D rising and falling |
| hold_rise, hold_fall | the time after the clock's 50% point at which D may first leave the level that the edge must capture, by the same criterion, for D rising and falling after the edge (see Setup and hold) |
| energy_rise, energy_fall | charge drawn from VPWR over the clock-high phase after the edge that raises or lowers Q, times VDD, less the leakage of the settled operating point over the same phase |

Each setup and hold probe is one transient with two clock edges (see Setup and hold for the hold probe). The first captures the old level of D, and the data edge of the probe comes before the second. A probe is captured when Q crosses 50% for the last time and ends within 10% of the new rail with a delay no more than 10% over the relaxed value. It is pushed out when the delay is later than that, and not captured when Q never crosses or settles back at its old level. Not captured is a result of the probe, never a failed sample.

The deck first simulates both ends of the window. The late end must be captured and the early end must not, or the figure is stored as failed with the reason, and the sample is run again with the search window twice and then four times as wide. The deck then halves the window a fixed number of times, ceil(log2(width / 0.1 ps)), classing each probe. A false-position step on the pushout places the boundary inside the last bracket. The deck prints each probe's lateness over the pushout limit and Q's distance into the settled band, so that the class follows from their signs whatever the print's six digits do to the values. UGRA reads every probe line back, classes it again and fails the shard on a probe that disagrees, is missing, lies off its bracket's middle or was judged against another reference. Such a shard is not marked done, so the next start runs it again. The nominal sample searches a window of plus and minus the two ramps and 0.5 ns around zero, and every other sample searches plus and minus 200 ps around the nominal value.

The supply current that still flows when the clock-high phase ends is the fading tail of the edge, tens of nanoamperes that take microseconds to die, so it is not used as leakage. The leakage is the supply current of the operating point at the start of the transient, about 32 pA. A DC operating point of a flip-flop can land on a latch balanced between its states (5 of 57 screening samples did so without help, with Q at 0.75 V and 14 µA drawn), so every varied sample starts its operating point from the nominal sample's node voltages (`.nodeset`), and the energy is refused when Q at the operating point lies between the rails' 10% bands or when Q has not settled inside the energy window.

The design spends at most the budget. One run, the nominal sample with wide windows, sets the search windows. The design's own nominal row then runs with the same windows and time step as every other row, so that no effect carries the difference between two settings. With 2n + 1 runs left it moves one factor at a time to plus and minus one sigma. Otherwise it takes the largest Plackett-Burman design of order N, at least n + 1, for which N + 1 runs fit, and with less it moves one factor at a time to plus one sigma. The orders are those of the Sylvester, Paley I and Paley II constructions and their doubles (up to 64: 2, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 56, 60 and 64). A budget below n + 2 is refused before anything runs. For 34 parameters and a budget of 60 this is the window run, the nominal row and a Plackett-Burman design of 56 runs, 58 runs in all, and the seed picks which of the 55 columns each parameter takes. A sample rerun with a wider search window counts against the budget too, and a rerun that the budget cannot hold is not started.

Each response's squared effects are divided by that response's own total, so energy in joules and delay in seconds are ranked alike. The kept list is the union of the smallest sets that explain 99% of clock to output, setup and energy. Hold's own 99% sets are reported but do not enter it, and each setup and hold figure keeps a longer list of its own for its surface (see Setup and hold sigma). `ugra screen` writes reports/screen_dfxtp.md with every parameter's share of each response, and stores the kept lists with their effects and stamp in build/ugra/dfxtp/screen/kept.json for the fits and Monte Carlo that follow, with a copy beside the report (reports/screen_dfxtp.json). `make run` runs the screen into build/reports and requires the report and the kept lists to equal the committed ones. CI cannot spend the screen's 58 runs, so it takes the committed kept lists with `--kept`, which refuses them when their stamp names another command or other models. `ugra check screen dfxtp` runs in `make run` only, after the screen, because with the hold searches it took 175 s of CI's 2 cores (pending `ci:check_screen`). To refresh both committed files after a change, run `ugra screen dfxtp CLK Q --budget 60 --seed 11`.

The committed reports/screen_dfxtp.md was made by `ugra screen dfxtp CLK Q --budget 60 --seed 11` on 2026-12-22, and the `make run` that wrote the committed libraries made it again byte for byte. It keeps 24 of the 34 parameters, against 25 of 211 in the response-surface paper, and the setup and hold lists keep 16 to 18 each, 26 in all. Setup, hold and clock to output are each set by a few devices, led by the clock inverter's nfet (X18) and, for D rising, the data inverter's nfet (X21). The energy effects are at most 0.16% of the nominal energy a sigma (energy_fall, 0.033 fJ of 20.5 fJ) and spread over many devices, so each energy response keeps 15 parameters.

`ugra check screen dfxtp` runs the strongest parameter of each response at plus and minus one sigma alone and compares the central difference with the screened effect, within 10%. `ugra check exposure dfxtp` compares the clock-to-output sigma of 200 mismatch-only UGRA samples with 200 samples of the kit's own tt_mm draws. In the screening report the special_nfet_01v8 terms hold about 1.2% of either clock-to-output variance, so the check also runs one special_nfet_01v8 of the flip-flop's size alone, 200 draws a side. It compares the drain current at 0.9 V on gate and drain, and the vth0, toxe and voff of the device's model card each on its own, because voff holds only about 2% of the current's variance.

### Cost

`ugra bench dfxtp` runs each job in a session of its own with one thread. The figures below come from one run on 2026-12-20 on the 8-core development machine at a load average of about 2.8.

| Job | Transients | Probes | Wall time |
|---|---|---|---|
| nominal sample, wide search windows | 38 | 36 | 19.7 s |
| screening sample: clock to output, energy, relaxed reference and both setup searches | 30 | 28 | 9.4 s |
| the same sample, clock to output and energy only | 1 | 0 | 4.6 s |
| one setup search (14 probes), from the two rows above | | | 2.4 s |

The session's kit load is about 4 s of each row. These rows come from before hold joined the screening sample, whose two hold searches now add about as much again as its setup searches. A sample of the whole flip-flop (49 clock-to-output transients, 36 constraint searches and 6 pulse-width searches) needs about 130 s of simulation at these figures, and an 80-sample fit over the full grids about 2.9 core-hours. CI therefore fits the clock-to-output arc on a sigma grid (see The flip-flop in the library) and setup and hold at the middle of their grid (see Setup and hold).

## The flip-flop in the library

`ugra char dfxtp` runs the CLK-to-Q arc (rising_edge, non_unate) through the same table flow as the combinational cells. Each grid point is one transient of the flip-flop bench with three clock edges at the point's CLK transition and Q load. The first edge sets Q low, and D moves right after each falling edge, so it has settled for a whole settling time before the next rising edge. Q rises at the second edge and falls at the third, so both of Q's edges and both transitions come from one transient. The same transient integrates the current drawn from CLK over its edges around Q's rise and from D over each of its edges, for the pin capacitance (see How a run works). The grid is refined where the between-point bound needs it, as for the combinational cells. The kit's 7x7 grid needed no added point in the run below.

A transient of the flip-flop can stall on a clock breakpoint, where ngspice reports "Timestep too small" after rounding the step to 2.5e-24 s (the nominal run at a 1.5 ns clock transition and 0.5 fF did so at the second clock edge). The deck then runs that point once more with half the time step. The parser requires every stall that ngspice prints to be matched by the deck's retry line, and a point that stalls twice fails its shard.

Minimum pulse width is found on CLK from the three clock transitions of the kit's min_pulse_width table, refined where interpolation between them would miss the between-point bound, with Q loaded by the reference load of 9.0 fF. The high pulse is written as rise_constraint and the low pulse as fall_constraint. The width is measured between the 50% points of the two clock edges, and each edge is a straight ramp of the table transition. A width shorter than the full ramp gives a clipped triangle that does not reach the rail, which is the pulse that a slow clock delivers when it is that short.

For the high pulse, a wide first pulse captures the old level of D, D moves while the clock is low, and the probed pulse follows. For the low pulse, a first rising edge captures the old level, D moves while the clock is high, and the probed low pulse ends in the rising edge that must capture the new level. Each probe is classed as the setup probes are: captured when Q crosses 50% and settles within 10% of the new rail no more than 10% later than the clock to output of a wide pulse at the same transition and load, pushed out when it is later than that, and not captured otherwise. Both ends of the window are simulated first and must differ. The bisection then takes ceil(log2(width / 0.1 ps)) steps and a false-position step places the boundary in the last bracket. Each pulse is searched with D rising and with D falling, and the wider of the two is written. A search whose ends do not bracket is stored as failed with its reason, a failed nominal search stops `ugra char`, and no sigma is computed from pulse widths with a failed sample.

| CLK transition | High pulse (D rising, D falling) | Low pulse (D rising, D falling) |
|---|---|---|
| 10 ps | 98.9 ps (98.9, 52.8) | 126.6 ps (91.5, 126.6) |
| 71.25 ps | 102.6 ps (102.6, 78.2) | 139.5 ps (126.1, 139.5) |
| 132.5 ps | 117.9 ps (117.9, 99.3) | 176.9 ps (171.7, 176.9) |
| 255 ps | 146.5 ps (146.5, 125.9) | 241.8 ps (241.8, 240.6) |
| 500 ps | 181.0 ps (181.0, 151.1) | 347.8 ps (347.8, 341.8) |
| 1000 ps | 206.5 ps (206.5, 157.3) | 514.9 ps (514.9, 505.8) |
| 1500 ps | 204.0 ps (204.0, 138.3) | 656.6 ps (656.6, 645.7) |

The kit's 10, 500 and 1500 ps gained four transitions in three refinements. The high pulse rises above both of its neighbours at 1000 ps, which is why the kit's three points could not follow it.

At 500 and 1500 ps every one of these widths is shorter than the clock's ramp, so the pulse that just captures does not reach the rail. The kit's tt table gives exactly the full ramp at those two transitions (0.833 ns and 2.5 ns), so it appears to allow only pulses that reach the rail, and its widths are far above these. The sign-off simulates each pulse width at one grid point, requires the cell to work at it and to be disturbed 30% short of it, and compares pulse widths with the kit's only roughly. It reports the constraints 37% from the kit's at the median and does not judge that. `ugra check pulse dfxtp` sweeps the nominal sample's pulse width in 1 ps steps around each search at 500 ps and requires the class to flip exactly once, inside the step that holds the search's value. The widths above come from `ugra char dfxtp` in the `make run` that wrote the committed libraries.

The flip-flop's Monte Carlo, fits and held-out points vary only the union of the screen's kept lists (24 of the 34 parameters), with the others at zero, so `ugra screen` must run before them. Each surface is capped at the parameters that the sample count determines, (samples - 1)/(p + 1) for rank p, and keeps those with the largest share of the variance on the same samples. A parameter's share is b_i² + 2 A_ii², with b from a linear least-squares fit over all kept parameters and A the minimum-norm estimate from that fit's residual, so that a parameter that acts only through curvature is kept too. The fit prints the largest share that each figure's surfaces leave out. With 80 samples and rank 3, every surface keeps 19 of the 24, and the most that any surface left out was 0.02% of a fall_transition variance.

In the CI sample, Monte Carlo and held-out runs of the flip-flop are at the middle of its grid (CLK transition 122.5 ps, Q load 9.0 fF) alone. The sample's fit runs on a 3x4 sigma grid: the ends and the middle of the kit's clock transitions, and the ends, the middle and the next to last of its loads. The ocv_sigma tables of dfxtp_1 carry that grid as their own indices, while its NLDM tables carry the whole grid. Sigma grows with load like sqrt(s0² + (kC)²), so the load axis needs the extra point: with a 3x3 grid, OpenSTA's interpolation at 61.8 fF was 18% above a direct Monte Carlo. With the 3x4 grid, a direct 200-sample local Monte Carlo (seed 11) at 23.6 fF and at 61.8 fF on the middle slew row, and at 282 ps and 23.6 fF, put the interpolated sigma within 12.4% (cell_rise at 23.6 fF), and every other figure within 8.5%. That run was made once and is not part of CI, which judges the middle point alone. The release fits every grid point instead (`ugra fit dfxtp --full`), and its ocv_sigma tables carry the NLDM indices.

The table gives the worst held-out error of 20 parameter points and the error of the surface sigma against the 200-sample Monte Carlo (seed 11) of each population. The middle point (3,3) is a CLK transition of 122.5 ps and a Q load of 9.0 fF, (0,0) is 10 ps and 0.5 fF, and (6,6) is 1500 ps and 162 fF. The release's surfaces at the middle point equal the sample's, because both fits run the same samples there.

| Point | Figure | Held-out worst error | Sigma error, total | Sigma error, local |
|---|---|---|---|---|
| (0,0) | cell_rise | 1.73 ps of 8.54 ps allowed | 8.3% | 1.4% |
| (0,0) | cell_fall | 0.53 ps of 7.80 ps | 1.9% | 3.2% |
| (0,0) | rise_transition | 0.24 ps of 2.00 ps | 2.9% | 0.7% |
| (0,0) | fall_transition | 0.17 ps of 2.00 ps | 14.9% | 10.3% |
| (3,3) | cell_rise | 1.40 ps of 13.13 ps | 8.2% | 5.2% |
| (3,3) | cell_fall | 1.30 ps of 10.45 ps | 1.7% | 1.1% |
| (3,3) | rise_transition | 0.76 ps of 4.96 ps | 2.6% | 2.6% |
| (3,3) | fall_transition | 0.33 ps of 2.20 ps | 0.8% | 3.3% |
| (6,6) | cell_rise | 21.41 ps of 73.88 ps | 4.0% | 3.3% |
| (6,6) | cell_fall | 8.00 ps of 33.96 ps | 0.1% | 1.4% |
| (6,6) | rise_transition | 12.24 ps of 87.83 ps | 2.6% | 3.3% |
| (6,6) | fall_transition | 9.98 ps of 40.70 ps | 1.6% | 4.4% |

These figures come from the `make run` on a clean clone of commit 4a521e6 that wrote both committed libraries, on 2026-12-22 (`ugra check heldout dfxtp --full` and `ugra check sigma dfxtp --full` of both populations). The total sigma error of fall_transition at (0,0), 14.9%, is the nearest to the 15% bound. The library sigma check of the release gave the same local errors at the three points.

The clock-to-output delays are lower than the kit's tt tables by about 100 ps at light loads (cell_rise 169 ps against the kit's 269 ps at the smallest slew and load). Over its four tables the flip-flop's median error against the kit is 24.7% (cell_rise 29.1%, cell_fall 38.1%, rise_transition 13.6% and fall_transition 15.3%). These medians take each entry against the kit's tt value at the kit's 7x7 indices, from build/signoff/ugra/models/reference.tt.csv of the sign-off run that ended the `make run` of 4a521e6. The kit's tables were most likely characterised with layout parasitics on the inner nets, which the plain netlist lacks. The sign-off's own ngspice runs of the same netlist agree with the written tables. It holds the specification's 25% for plain netlists to the median over the whole library's delays and slews, which was 10.66% in the same run.

### Cost of the flip-flop

| Job | Runs | Time |
|---|---|---|
| one sample over the whole 7x7 grid, nominal windows | 49 transients | 37 s |
| one sample over the 3x4 sigma grid | 12 transients | 13 s |
| one pulse-width search | 16 to 18 transients | 10 s at 10 ps, 12 s at 500 ps, 23 s at 1500 ps |
| the nominal pulse widths, 12 searches and 3 references | 207 transients | 137 s |

An 80-sample fit over the whole grid would take about 49 minutes of simulation, which is why CI fits the sigma grid. The sample rows come from one session with one thread on the 8-core development machine on 2026-12-20, less the session's kit load of 6 s, with a varied sample of the kept parameters at plus and minus one sigma. The pulse-width rows come from the nominal searches of `ugra char dfxtp` on one thread each. The CI table below gives the whole char step.

## Setup and hold

`ugra char dfxtp` searches setup_rising and hold_rising on D, related to CLK, at every point of the kit's 3x3 constraint grid (CLK transitions of 10, 500 and 1500 ps as index_1 and D transitions of the same values as index_2, read from the kit's tables), with Q loaded by the reference load of 9.0 fF. Setup is the data arrival before the clock's 50% point, and hold the time after it at which D may first change, at which clock to output has pushed out by 10% over its value with relaxed data. rise_constraint is searched with D rising and fall_constraint with D falling, so that hold's rise_constraint is the hold of a stored 0.

Each timing group's grid is then refined as described in How a run works, so that interpolation between its points meets the between-point bound. The committed libraries carry these grids.

| Group | CLK transitions (index_1) | D transitions (index_2) |
|---|---|---|
| setup_rising | 10, 71.25, 132.5, 255, 500, 750, 1000 and 1500 ps | 10, 71.25, 132.5, 255, 500, 1000 and 1500 ps |
| hold_rising | 10, 71.25, 132.5, 255, 500, 750, 1000 and 1500 ps | 10, 71.25, 132.5, 255, 500, 1000 and 1500 ps |
| min_pulse_width | 10, 71.25, 132.5, 255, 500, 1000 and 1500 ps | |

Both setup and hold took three refinements in the `make run` of 4a521e6. In the last round's doubled grid two points of setup_rising stayed above 0.8 of the bound and within it, the worst setup_rise at CLK 40.6 ps and D 10 ps (0.90 of the bound). tests/test_between_points.py searches all four figures at seven (CLK, D) points off the kit's grid points and the high and low pulse at 40, 100, 1000 and 1250 ps, and holds each to 5% or 2 ps against the bilinear lookup of both committed libraries. Some of these lie on an added point of a refined grid in one axis or both (CLK 1000 ps, for example), and the test prints which. A run of the test on the committed libraries, on 2026-12-22, passed all 36 rows in both, and the worst against its bound was pulse_low at a CLK transition of 40 ps, 3.71 ps off against a bound of 6.46 ps. On the libraries before the refinement, 14 of the first 24 rows missed in each, by up to 3.8 times the bound. CI searches the committed sample's grids again without refining them, because the doubled grids' searches would take it past 60 minutes, and `signoff/pending` holds that as `ci:search_grids`.

| Figure | D before the probed edge | Q at the probed edge | Relaxed reference |
|---|---|---|---|
| setup_rise | rises at the arrival before the edge | rises | cell_rise |
| setup_fall | falls at the arrival before the edge | falls | cell_fall |
| hold_rise | falls well ahead of the edge, rises again at the arrival after it | falls | cell_fall |
| hold_fall | rises well ahead of the edge, falls again at the arrival after it | rises | cell_rise |

Each probe is one transient with two clock edges, the first of which stores the opposite level in Q. A probe is captured when Q crosses 50% for the last time and ends within 10% of the new rail no more than 10% later than the relaxed clock to output, pushed out when it is later than that, and not captured when Q never crosses or settles back at its old level (a hold probe whose Q crosses and then flips back). Not captured is a result of the probe, never a failed sample. The deck simulates both ends of the window first, and the late end (the early data of a setup probe, the late change of a hold probe) must be captured while the other must not. A window that does not bracket is widened to twice and then four times its half-width and searched again, and only then is the figure stored as failed with its reason. Inside the window the deck halves the bracket ceil(log2(width / 0.1 ps)) times, and a false-position step on the pushout places the boundary in the last bracket.

The nominal values below come from `ugra char dfxtp` in the `make run` that wrote the committed libraries, at the kit's nine points, with the kit's tt values in parentheses for comparison. CLK is the related pin's transition and D the constrained pin's.

| CLK | D | setup_rise | setup_fall | hold_rise | hold_fall |
|---|---|---|---|---|---|
| 10 ps | 10 ps | 33.2 (50.8) | 82.1 (103.3) | -21.3 (-28.5) | -44.1 (-46.8) |
| 10 ps | 500 ps | 112.4 (165.0) | 277.7 (318.8) | -87.3 (-131.7) | -227.2 (-251.3) |
| 10 ps | 1500 ps | 138.1 (243.5) | 523.2 (620.7) | -92.4 (-185.8) | -449.1 (-517.8) |
| 500 ps | 10 ps | 9.5 (-18.1) | 17.7 (-10.8) | -4.0 (35.6) | 18.4 (63.6) |
| 500 ps | 500 ps | 73.7 (83.8) | 210.2 (199.8) | -62.6 (-60.3) | -165.6 (-140.8) |
| 500 ps | 1500 ps | 88.1 (147.7) | 459.5 (498.0) | -67.8 (-114.4) | -401.1 (-414.7) |
| 1500 ps | 10 ps | 41.0 (-45.4) | 5.0 (-96.7) | -40.8 (57.9) | 29.8 (140.9) |
| 1500 ps | 500 ps | 100.5 (50.4) | 195.1 (109.0) | -96.9 (-35.4) | -152.1 (-59.8) |
| 1500 ps | 1500 ps | 111.7 (110.6) | 444.5 (403.6) | -102.4 (-89.6) | -389.9 (-334.9) |

Near the middle of the grid the searched values lie within about 20% of the kit's. With a slow clock and a fast data edge they part from the kit's by up to 100 ps and change sign against it, and along the clock axis at a 10 ps data edge setup falls and then rises where the kit's falls throughout. The cause has not been found. At 1500 ps on CLK and 10 ps on D, setup_rise plus hold_rise is -0.3 ps, so the window in which D must be stable is about zero wide there. Each probe starts from one stored state (Q low for a setup probe of D rising, Q high for the hold probe of D rising), so the two searches do not see the same slave state when the master resolves, and a setup time measured from Q low need not hold from Q high. Halving the time step moved that sum by 0.01 ps.

### Setup and hold sigma

Setup and hold are screening responses of `ugra screen`, and each of the four keeps its own parameter list. A list takes parameters strongest first until the root-sum-square of the screened effects that it leaves out is at most 0.25 ps a sigma, an eighth of the 2 ps sigma bound, because surfaces over the 99% lists missed the held-out bound. Hold's lists do not enter the kept union that the clock-to-output Monte Carlo and fits vary, so setup and hold leave those runs as they were.

`ugra constraints fit dfxtp` fits the four surfaces at the middle of the grid (CLK and D at 500 ps). Each is quadratic in its list's two strongest parameters and linear in the rest, a rank-2 low-rank surface with n + 4 unknowns for a list of n, fitted on twice that count. One Sobol design over the union of the four lists serves all four, and each sample searches all four in a window centred on the nominal value, four screened sigmas wide on each side.

`ugra check constraints dfxtp` judges each local sigma with the paired reference of the plan. Each mismatch-only draw of seed 11 is searched in a window centred on the surface's prediction, with a half-width of four times the screened effect that the list leaves out, and never less than the held-out bound at the prediction. With y the searched values and f the surface's predictions at the same draws, the reference sigma is σ_f + (s_y − s_f), where σ_f is the surface's exact local sigma. N starts at 50 and doubles, up to 400, until the bootstrap standard error of s_y − s_f is at most 0.67 ps. The sigma error |s_y − s_f| must be at most 2 ps, s_f must lie within σ_f (1 ± 2.58 sqrt((k − 1)/4N)) with k the surface's exact kurtosis, a zero s_y or s_f fails, and a failed search fails the figure. The same draws are the held-out points of the surfaces, each held to 5% or 2 ps, and a held-out miss fails CI whatever `signoff/pending` holds. The release and the CI sample both carry ocv_sigma_rise_constraint and ocv_sigma_fall_constraint at the middle point, as those tables' own 1x1 index. Surfaces at the other points are not fitted, which `signoff/pending` holds as `unbuilt:setup_hold_grid_lvf`.

The reference below comes from `ugra check constraints dfxtp` in the `make run` that wrote the committed libraries. Every figure met its standard error at the first 50 draws, and no search failed. The held-out bound is 5% of the searched value or 2 ps, whichever is larger, at the draw with the worst ratio.

| Figure | N | s_y (ps) | s_f (ps) | σ_f, written (ps) | Standard error (ps) | Sigma error (ps) | Held-out worst (ps) |
|---|---|---|---|---|---|---|---|
| setup_rise | 50 | 41.136 | 41.212 | 34.787 | 0.104 | 0.077 | 1.312 of 2.000 |
| setup_fall | 50 | 28.818 | 28.794 | 27.104 | 0.147 | 0.024 | 2.372 of 7.799 |
| hold_rise | 50 | 40.158 | 40.280 | 34.208 | 0.107 | 0.122 | 0.954 of 2.000 |
| hold_fall | 50 | 26.309 | 26.575 | 24.993 | 0.176 | 0.266 | 2.756 of 5.632 |

The 50 draws have a larger spread than the surfaces' exact sigma (s_f against σ_f), which the 99% interval of s_f allows at N = 50. `ugra check libsigma dfxtp` reads the four ocv_sigma constraint values back from the written library and holds each to its reference sigma within 2 ps.

The plan's second method ran once, on the store of the `make run` of 312643c, before the shaped input edges, whose setup and hold tables differ from the committed ones: `ugra constraints mc dfxtp --figure setup_rise --samples 200 --seed 12`, a plain mismatch-only Monte Carlo of setup_rise at the middle point, gave a sigma of 35.179 ps with a standard error of 1.698 ps (sample kurtosis 2.863), against that run's paired reference of 36.496 ps and the written 36.621 ps, 0.85 standard errors apart. Its standard error is close to the 2 ps bound, which is why the constraint check uses the paired reference.

`ugra check kitmedian` compares the written setup, hold and pulse width with the kit's tt tables at the kit's indices, which every refined grid keeps. Both of the kit's setup and hold tables change sign across the grid, so their relative error is taken against the largest magnitude in the same table. The sign-off's kit_median_error_tt_constraints_pct takes every written entry of the three kinds together, on the refined grids, against the kit's table interpolated at the entry's indices, and signoff/ugra.toml records it as a goal without a bound. It was 35.833% on the committed release, while `ugra check kitmedian` takes only the kit's own 42 entries, where nothing is interpolated. The figures come from the `make run` that wrote the committed libraries.

| Kind | Definition | Median |
|---|---|---|
| setup_rising, 18 entries | \|written - kit\| / largest \|kit\| of the same table | 9.3% |
| hold_rising, 18 entries | \|written - kit\| / largest \|kit\| of the same table | 11.9% |
| min_pulse_width, 6 entries | \|written - kit\| / \|kit\| | 66.0% |
| all 42 together | \|written - kit\| / \|kit\| | 39.8% |
| every entry of the refined grids, as the sign-off | \|written - kit\| / \|kit\|, the kit's table interpolated | 35.8% |

The kit's pulse widths are the full clock ramp at 500 and 1500 ps (see The flip-flop in the library), which this project does not take as its definition, so the pulse width and the combined figure are not held to the specification's 25%, and neither does the sign-off judge constraints against the kit.

OpenSTA 3.1.0 reads the constraint sigma only under the names ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint, and ignores the standard names without a warning, so its POCV setup time is the mean. The library keeps the standard names. `ugra check pocv` times a setup check of dfxtp_1 in POCV mode, reports that OpenSTA's setup time lacks its sigma, and passes that part only while `signoff/pending` holds `pocv:setup_constraint_sigma` with a reason that starts with 'tool:'. Its read-back of the setup_rising and hold_rising tables and their sigma tables with liberty-parser, which reports mean plus 3 sigma at the middle point, stands in.

### Cost of a search

Every constraint probe runs at a maximum step of 20 ps with chgtol 1e-18, trtol 1 and reltol 5e-4. ngspice's default chgtol of 1e-14 C is larger than the charge on the flip-flop's nodes, so with it the truncation error never shortens the step, and a 20 ps step alone moved the relaxed fall delay by 2.4 ps. With the tightened tolerances every setup, hold and relaxed value at three grid points and three samples stayed within 0.09 ps of runs at a 2 ps step, which took three to five times as long. The table comes from that comparison, on commit aca2475 of the development branch on 2026-12-21, one thread a run with four runs sharing the machine, so the per-probe figures vary by about a third from run to run.

| Point (CLK, D) | One probe, setup and hold | One sample: relaxed run and four searches of 18 or 19 probes, session start included |
|---|---|---|
| 10 ps, 10 ps | 0.23 to 0.33 s | 24 to 27 s |
| 500 ps, 500 ps | 0.24 to 0.36 s | 23 to 28 s |
| 1500 ps, 1500 ps | 0.29 to 0.41 s | 25 to 33 s |

A search takes ceil(log2(width / 0.1 ps)) probes after its two ends. With the committed screen, a fit sample's windows of 105 to 147 ps each side take 12 and a reference draw's windows of 11.1 to 14.1 ps each side take 8 or 9.

## Which sigma the library holds

Every surface is fitted over all parameters, global and mismatch. By default the ocv_sigma tables hold each surface's local sigma, the sigma of its mismatch block with the global parameters at zero, sqrt(b_mᵀb_m + 2 tr A_mm²). POCV in OpenSTA adds the sigmas of the arcs on a path as if every instance varied on its own, which holds for within-die mismatch and not for die-to-die variation. Die-to-die variation moves every instance together and belongs in corner libraries. Use the default library for POCV beside corner libraries. Use `ugra lib --variation total`, which writes the sigma over all parameters, only in a flow that has no corner libraries. The header comment of every library says which population its tables hold.

| Population | Written by | Checked against |
|---|---|---|
| local (default) | `ugra lib` | `ugra mc CELL --variation local` |
| total | `ugra lib --variation total` | `ugra mc CELL`, over all parameters |

## Checks

| Check | Compares | Bound |
|---|---|---|
| `signoff run signoff/ugra.toml`, `signoff run signoff/ugra_ci.toml` | Liberty reading, logic, delay and slew at grid and between points, capacitance, median against the kit's tt tables | as the sign-off states (5% or 2 ps, median 25% for plain netlists) |
| `ugra check heldout CELL` | surfaces at 20 parameter points from a seed that no fit uses, against direct runs at the check points (for the sample's dfxtp the middle point, for the release's both ends and the middle, over its kept parameters) | worst error 5% or 2 ps |
| `ugra check sigma CELL --variation total` | surface sigma of every timing figure (delays and transitions) against the 200-sample Monte Carlo over all parameters | 15% |
| `ugra check sigma CELL --variation local` | local surface sigma of every timing figure against the 200-sample mismatch-only Monte Carlo | 15% |
| `ugra check libsigma CELL --lib LIB --method M` | the library's four ocv_sigma tables at each check point against the mismatch-only Monte Carlo, and for dfxtp the four ocv_sigma constraint values and nominal values at the middle of the constraint grid against the paired reference and the store, and every entry of the written setup and hold tables against the store's refined tables | 15%; constraint sigma 2 ps, nominal value exact to 1 fs |
| `ugra check known` | each method fitted on a surface whose sigma is 3 ps, at its least count and with n more samples, and the low-rank truncation alone (no Gauss-Newton, 28 samples) | 1% |
| `ugra check exposure inv1` | UGRA's mismatch-only Monte Carlo against the kit's own tt_mm draws | F-test at 99% |
| `ugra check exposure dfxtp` | the same on the flip-flop's clock to output at the reference point, and on one special_nfet_01v8's drain current and each of its three model-card terms | F-test at 99% |
| `ugra check screen dfxtp` | each response's strongest screened effect against one factor at plus and minus one sigma | 10% |
| `ugra check capacitance inv1` | each input's rise and fall capacitance against the capacitor that gives an inv_1 driver the same delay, with the driver's input at the transition and the cell's output at the load of the nominal run that gave the figure | 10% |
| `ugra check capacitance dfxtp` | the same for CLK and D, the drivers following the clock and data of the flip-flop bench (CLK rises while D is high and Q rises, D moves while CLK is low) | 10% |
| `ugra check pulse dfxtp` | the nominal pulse-width searches at the 500 ps clock transition against a direct sweep of widths in 1 ps steps | one flip, in the step that holds the search's value |
| `ugra check seqmap --lib LIB` | a 4-bit counter with enable mapped by Yosys onto the library (dfflibmap for the registers, ABC to NAND gates mapped onto inv_1 and nand2_1, because `abc -liberty` refuses a library of two logic cells), its function checked on all 32 state and enable combinations, and read by OpenSTA with a 2.0 ns clock: a register-to-register and a register-to-output path, with no warning from either tool. A library without a setup check on D fails, and the register-to-register path's library setup time is compared with the setup_rising table at the path's CLK and D transitions, interpolated bilinearly | both paths reported, setup time 0.5% or 0.1 ps |
| `ugra check paths --lib LIB` | a 4-bit adder mapped by Yosys (its function checked on all 512 vectors) and timed by OpenSTA, against ngspice on the whole mapped netlist | 10% |
| `ugra check pocv --lib LIB` | OpenSTA's POCV delay of inv_1 and setup time of dfxtp_1 against mean plus 3 sigma from the written tables, and the setup and hold tables read back with liberty-parser (see Setup and hold) | 0.5% or 0.1 ps |
| `ugra check constraints dfxtp` | each setup and hold local sigma at the middle point against the paired reference, and its draws as held-out points | sigma 2 ps, standard error 0.67 ps; held-out 5% or 2 ps |
| `ugra check kitmedian --lib LIB` | the written setup, hold and pulse width against the kit's tt tables at the kit's indices, apart and together | none, a reported figure |
| `ugra check release --lib LIB --sample LIB` | the release's header against the CI sample's SHA-256, and every pin attribute and table value of the sample against the release | exact |

The held-out, sigma and exposure checks run before `ugra lib`, and each saves its verdict under build/ugra/checks. A verdict is stamped with what it judged: the fit's method, rank, sample count, grid, parameters and surfaces, the grid points that it judged, and the Monte Carlo's population, seed, sample count and grid. An exposure verdict is stamped with a digest of each derived device model that it exercised, taken with the kit's model files. `ugra lib` refuses a cell whose held-out or sigma verdict is missing, was made on another fit or on a smaller reference (200 Monte Carlo samples, 20 held-out points), and a cell with a device model that no exposure verdict of 200 samples a side covers. The message names the cell, the check and the command to run.

Every deck's title line carries a digest of the kit's model files, the derived device models and the cell netlist, so a change to any of them runs a finished deck again. The nominal tables, Monte Carlo runs and fits carry the same digest, and a command refuses results that other models gave.

A cell that misses a check is left out of the library whole, because a cell without one of its arcs would be timed as if that arc did not exist. Its misses must stand in `signoff/pending`, one row per missed arc, with the key `miss:CELL:PIN-PIN:CHECK` and a reason that states the miss exactly as the check prints it (for example `miss:sky130_fd_sc_hd__nand2_1:B-Y:sigma_local  sigma_local missed at (4,5) fall_transition: error 0.1633 against 0.15`). The check and `ugra lib` print the row that is needed and fail until it stands there. A held-out miss is an accuracy gate and fails whatever the list holds, and so does an exposure check that measured no finite variance ratio.

Three deliberate bugs, patches under `tests/faults`, are planted by the sign-off's faults check of `signoff/ugra_ci.toml`, and each must make a check fail. Keeping the smallest eigenvalues in the low-rank fit and writing the variance where the sigma belongs must fail `ugra check known` (`make check-known`), whose surfaces have a known sigma. Reusing one sample's parameters for every sample must fail `ugra check exposure` (`make check-exposure`) with a sigma of zero. The checks of stored runs (held-out points, sigma against Monte Carlo) are not run under these patches, so a fit bug that stays inside their limits is seen only by `ugra check known` and pytest.

## CI

`.ci/run` installs any missing Debian package (make, patch, diffutils, rsync), checks that ngspice, Yosys, OpenSTA and `signoff` are on the path, and runs `make test`. The heavy test files run as a second pytest process in the background from the start, beside the flow, and `pytest-wait` collects them at the end, because the flow's steps leave a core idle at times. The times below come from one run of `.ci/run` on a clean clone of commit 01cb917, with an empty HOME and a copy of shared/ beside it, pinned to 2 cores with `taskset -c 2,3`, on 2026-12-21. For its first 20 minutes another CI run used cores 0 and 1, and the machine was otherwise idle. It ended with `SIGNOFF PASS` from both configurations after 3578 s.

| Step | What it runs | Time |
|---|---|---|
| pending | prints `signoff/pending` and fails if a row names an accuracy check | 3 s |
| pytest-start | starts the heavy test files (the ngspice, Yosys and OpenSTA runs of test_sequential, test_exposure, test_pulse, test_paths, test_cli, test_constraint_search, test_flop_tables, test_flow, test_capacitance, test_derived_models, test_seqmap, test_pocv, test_liberty and test_between_points) in the background; they took 1530 s beside the steps below (821 passed and 2 listed misses) | 0 s |
| pytest-rest | every other test file in the foreground (680 passed and 6 listed misses) | 60 s |
| cells-check | `ugra cells build` into build/cells, compared with tests/cases | 2 s |
| char-sample | nominal tables of inv1, nand2 and dfxtp, with grid refinement on doubled grids, dfxtp's pulse widths, and its setup and hold on the kit's grid and then at every point of the committed sample's grids (`--search-grids lib/ugra_ci.lib`) | 1747 s |
| screen-kept | the committed kept lists of `ugra screen dfxtp CLK Q --budget 60 --seed 11` taken into the store | 3 s |
| mc | 200 samples with seed 11 at the check points of each cell, over all parameters (dfxtp: its kept parameters) and over the mismatch parameters alone | 237 s |
| fit | lowrank rank 3: 28 samples for inv1 and 40 for nand2 on full grids, 80 for dfxtp on its 3x4 sigma grid | 557 s |
| checks | known, pulse, exposure of inv1 and dfxtp, heldout, sigma of both populations, each saving its verdict | 215 s |
| constraints | `ugra constraints fit dfxtp` (44 samples) and `ugra check constraints dfxtp` (50 draws) | 573 s |
| lib | `ugra lib` into build/lib/ugra_ci.lib, local sigma | 4 s |
| lib-checks | libsigma on the written sample (dfxtp with its constraint sigma and whole setup and hold tables), capacitance of inv1 and dfxtp, paths, seqmap, pocv, kitmedian | 58 s |
| signoff | `signoff run signoff/ugra_ci.toml` on the sample, with its three planted faults and the rebuilt check | 71 s |
| signoff-release | `signoff run signoff/ugra.toml` on the committed release | 8 s |
| pytest-wait | the background tests' output and status | 0 s |
| total | `.ci/run`, with the set-up of `.venv` | 3578 s |

The run kept the 60 minutes that CI must keep with only 22 s to spare, and a run of the next commit, ea33976 (the README and `signoff/pending` alone), took 3720 s on cores 0 and 1 of the same machine the same night, over the 60 minutes, which `signoff/pending` holds as `ci:minutes`. The landing CI of the previous change took 2003 s and a run of commit f2a2d1e on this machine took 4062 s, so the machine's speed varies from day to day, and a slower day can take CI past 60 minutes. The char-sample step grew from 1152 s to 1747 s with the searches at the added points of the setup, hold and pulse-width grids, which CI takes from the committed sample rather than refining them again (`ci:search_grids` in `signoff/pending`). The measure of Budgets that is not taken yet is the one for slow tests that repeat a run of the flow (the halved-step tests and the pulse and exposure tests), which would read the flow's store instead. A step that would take CI past 60 minutes on 2 cores moves to `make run`, with a pending row that says so.

## Tool time limits

Every run of Yosys, OpenSTA and ngspice goes through `src/ugra/spice/tools.py`. A run is stopped at five times its time measured on the 8-core development machine, and never sooner than 30 s. It then fails with the tool's name, its command line and the limit, and its whole process group is killed, because yosys-abc would otherwise keep the output pipes open. Only Yosys is started a second time. A SIGTERM, SIGHUP or Ctrl-C to `ugra` kills the running tools too, and no further shard or tool is started after it. A tool that was being started at that moment is killed as soon as it has started. The limit of an ngspice session is computed from its own deck, so a larger shard or a rerun pass with longer windows gets a longer limit. Sample counts, rerun passes and ngspice's iteration limits still bound the simulations, and a limit only stops a run that hangs.

| Run | Measured | Measured in | Limit |
|---|---|---|---|
| Yosys, `yosys/map.tcl` on adder4 | 0.45 s | slowest mapping run of tests/test_paths.py | 30 s, two starts |
| Yosys, `read_liberty` | 0.08 s | tests/test_liberty.py | 30 s, two starts |
| OpenSTA, `sta/path.tcl`, `sta/pocv.tcl` and the test scripts | 0.14 s | path.tcl in `test_adder_path_against_ngspice` (pocv.tcl 0.08 to 0.10 s) | 30 s |
| ngspice, whole mapped adder4 | 25 s | `test_library_with_delays_a_quarter_high_fails` | 125 s |
| ngspice, probe library of tests/test_paths.py | 28.5 s | `characterise_probe_library` | 142.5 s |
| ngspice session, kit load | 11 s | a deck that loads the kit and a cell's derived models and runs nothing, slowest of 7 runs | |
| ngspice session, each transient or AC point | 0.1 s | all 437 points of a nand2 doubled grid in one session, less its load (inv1 0.033 s, nand2 at four times the window 0.38 s) | |
| ngspice session, each flip-flop transient | 0.5 s | the nominal dfxtp_1 sample with wide search windows, 38 transients in 22.7 s less a 5.2 s load | |
| ngspice session | | | 5 × (11 s + 0.1 s × analyses × window scale), at least 30 s |
| flip-flop session | | | 5 × (11 s + 0.5 s × transients × window scale), at least 30 s, with every probe of every search counted |

The session figures were measured with one thread on 2026-12-20, while other jobs shared the machine. A session that only loads the kit took 6 s at a load average of about 2 and 11 s at about 5.5.

Yosys 0.69 hung when TERM was unset or `dumb`, because ABC's readline then takes an 80-column screen and scrolls its echo of the `source <TMPDIR>/.../abc.script` line once TMPDIR is long, and Yosys goes on waiting after ABC has finished, so every Yosys run is given COLUMNS=4096.

## Cost

`make bench` runs each job in a fresh store under `build/bench` and counts what it ran. Each session loads the kit once. The figures below come from one `make bench` run with `--workers 4` on this project's 8-core development machine, on 2026-12-19, before the grid refinement moved to doubled grids (char now runs more nominal transients, see the CI table).

| Cell | Job | Sessions | Samples | Transients | Wall time |
|---|---|---|---|---|---|
| inv1 | char, with grid refinement | 5 | 5 | 496 | 81 s |
| inv1 | mc, 200 samples | 8 | 200 | 600 | 27 s |
| inv1 | fit linear, 5 samples | 2 | 5 | 845 | 27 s |
| inv1 | fit quad, 15 samples | 4 | 15 | 2535 | 32 s |
| inv1 | fit lowrank rank 3, 17 samples | 5 | 17 | 2873 | 56 s |
| nand2 | char, with grid refinement | 4 | 4 | 304 | 93 s |
| nand2 | mc, 200 samples | 8 | 200 | 600 | 39 s |
| nand2 | fit linear, 7 samples | 2 | 7 | 840 | 57 s |
| nand2 | fit quad, 28 samples | 7 | 28 | 3360 | 114 s |
| nand2 | fit lowrank rank 3, 25 samples | 7 | 25 | 3000 | 135 s |

A nand2 transient switches both arcs' benches at once, so it costs more than an inv1 transient. A char job runs one sample per grid, so its sessions run one after another.

## Packages

UGRA imports numpy, scipy, pandas, jinja2, liberty-parser and tqdm, and tests with pytest, all installed from PyPI by `.ci/run`. The specification also names scikit-learn and matplotlib. They are served, but nothing built so far imports them (the error histograms of `ugra compare` will), so they are not installed yet.
