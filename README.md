# yagelib

yagelib characterises the recovery, removal and minimum pulse width of sequential cells of the IHP SG13G2 standard-cell library in ngspice, fresh and aged by NBTI, and writes them as Liberty. Each constraint is found by bisection on the kit's own cell netlists and PSP models at the typical corner (`mos_tt`, 1.2 V, 25 °C). An aged condition is either measured directly on its aged netlists (see Ageing) or written from a Gaussian-process surrogate of the moves from fresh (see Surrogate). You get one Liberty file for each ageing condition, `build/lib/yagelib_tt_1p20V_25C_CONDITION.lib`. Each cell holds its area from the kit's LEF, its `ff` or `latch` group, the pin functions and its `recovery_rising` or `recovery_falling`, `removal_rising` or `removal_falling` and `min_pulse_width` groups. Delay arcs are not written yet (row `arc:delay` of `signoff/pending`).

| cell | storage | reference edge | asynchronous pins | data paths | aged libraries |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | ff | CLK rising | RESET_B | D | every condition from the surrogate, and the reset_idle series measured directly |
| sg13g2_dfrbpq_2 | ff | CLK rising | RESET_B | D | every condition from the surrogate, and the reset_idle series measured directly |
| sg13g2_sdfrbp_2 | ff | CLK rising | RESET_B | D with SCE low, SCD with SCE high | every condition from the surrogate |
| sg13g2_sdfbbp_1 | ff | CLK rising | RESET_B, SET_B | D with SCE low, SCD with SCE high | every condition from the surrogate |
| sg13g2_dllrq_1 | latch | GATE_N rising (closing) | RESET_B | D | every condition from the surrogate |
| sg13g2_dlhrq_1 | latch | GATE falling (closing) | RESET_B | D | every condition from the surrogate |

The repository holds these libraries, each of which passed its sign-off (see Running):

| folder | cells | conditions | run |
|---|---|---|---|
| `libs/` | all six above | fresh | 013eb92-e23b4a9e |
| `libs/` | sg13g2_dfrbp_1, sg13g2_dfrbpq_2 | reset_idle_36mv, reset_idle_69mv and reset_idle_100mv, measured directly | 847f52d-625bf15e |
| `libs/surrogate/` | all six above | every condition of `config/ageing.toml` (the three above, clock_parked_low and clock_parked_high), from the surrogate | b82f610-8c9a6f9a |

This release writes aged libraries of all six cells at every condition of `config/ageing.toml`, from the surrogate, and of both plain flops along the reset_idle series also measured directly. Every fresh table of both folders is on the index committed in its cell's description.

## Requirements

| tool | used for |
|---|---|
| Python 3.11 or later | yagelib itself, with numpy, scipy, scikit-learn, threadpoolctl, matplotlib and liberty-parser |
| ngspice 45 | every measurement |
| Yosys | mapping a small design onto each written library |
| OpenSTA (`sta`) | linking the mapped design and reporting its checks |
| `signoff` | sign-off of the written libraries (installed on the machine, see `signoff help`) |
| IHP SG13G2 PDK | cell netlists, models and the Liberty header, found under `$PDK_ROOT` with `PDK=ihp-sg13g2` |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. Everything that is not met or not built yet stands in `signoff/pending`, a row each with its reason.

## Running

Set `PDK_ROOT` to the folder that holds the kit. To set up a virtual environment and run the main job on the default configuration, run this from the top of the repository:

    python3 -m venv build/venv && build/venv/bin/pip install -e '.[test]' && build/venv/bin/yagelib run --config config/ci.toml --workers 2

To run the tests:

    build/venv/bin/python -m pytest -q tests

`config/ci.toml` holds the CI sample, sg13g2_dfrbp_1 fresh, and you sign off its build with `signoff run signoff/yagelib.toml`. sg13g2_dfrbpq_2 left the sample by count, because both flops took CI past 50 minutes on two cores (CI budget, section Earlier samples). You run every other configuration outside CI and sign off its build with its own file, which gives each aged condition its own corner:

| configuration | holds | sign-off |
|---|---|---|
| `config/full.toml` | every built cell, fresh | `signoff run signoff/yagelib-full.toml` |
| `config/aged.toml` | both flops, fresh and at the three conditions of the reset_idle series, measured directly | `signoff run signoff/yagelib-aged.toml` |
| `config/surrogate.toml` | sg13g2_dfrbp_1, fresh and at every condition of `config/ageing.toml` from the surrogate | `signoff run signoff/yagelib-surrogate.toml` |
| `config/surrogate_full.toml` | all six cells, as `config/surrogate.toml` | `signoff run signoff/yagelib-surrogate-full.toml` |
| `config/scan_flop.toml`, `config/set_reset_flop.toml`, `config/latches.toml` | sg13g2_sdfrbp_2, sg13g2_sdfbbp_1 or both latches, fresh, for `yagelib run --refine` | none, because the index that it writes to `build/index/CELL.toml` is committed in the cell's description and checked by the builds above |

A release of cells outside the CI sample must pass `signoff run signoff/yagelib-full.toml`. Each sign-off has its own name, so each keeps its own `build/signoff/NAME/report.json`, and `yagelib report` refuses a sign-off report whose cells or library differ from the results that it reports. `reports/fresh_tt.md` and `reports/kit_tt.md` are the reports of run 013eb92-e23b4a9e of `config/full.toml`, whose fresh points were all answered from the cache of earlier runs at the same points and whose `yagelib check results` made 10,787 runs of its own. The fresh report was written with `yagelib report --against` the report of run 0fde759-84fbd0bb (`git show 95eec18:reports/fresh_tt.md`). `reports/ageing_tt.md` gives the stress groups of every cell, the moves of the aged tables and the slacks of `yagelib check sta`, and its Surrogate section gives the fits of every cell of a surrogate configuration, their unseen points, the differences of its libraries from the directly measured ones, its series point and its cost.

The tests that run ngspice take their runs from `build/cache` where a characterisation has already made them, so they are much faster after `yagelib run`. Everything that a run generates is placed under `build/`.

| command | does |
|---|---|
| `yagelib run` | writes the fresh netlists to `build/netlists/tt/` and the aged ones of every other condition of the configuration to `build/netlists/CONDITION/`, characterises every arc at every point of its committed index at each condition, adds to each aged pulse table the slews where its widths meet the ramp, saves `build/results/tt_CONDITION.json` and writes one Liberty file per condition. With `--refine` it refines each index from the kit's first and writes it to `build/index/CELL.toml`, for the condition fresh only |
| `yagelib write` | writes the Liberty files of every condition again from the saved results |
| `yagelib check tools` | maps a small design onto each flop and latch of each library with Yosys and links it in OpenSTA |
| `yagelib check grid` | reads every written table between its grid points as STA does and compares it with direct runs of every state |
| `yagelib check results` | holds every measured recovery and removal to an open capture window, and measures every written value again in ngspice |
| `yagelib check sta` | reads the library of each condition of the reset_idle series, fresh first, in OpenSTA on a reset-heavy design, holds every slack to the direct values, and requires recovery and clock pulse-width slack to fall at every step where the cell's direct steps can show it |
| `yagelib report` | writes `build/reports/fresh_tt.md` from the results and the last `signoff run` |
| `yagelib report kit` | writes `reports/kit_tt.md` and one histogram per arc class (recovery, removal, clock or enable pulse, asynchronous pulse) of the error against the kit's tables, from the comparison file and the `arcs` check of the last `signoff run` |
| `yagelib age` | finds the PMOS stress groups of each cell, writes aged netlists for every condition of `config/ageing.toml`, measures every arc at one point on them and writes `build/reports/ageing_tt.md`. With `--aged config/aged.toml` the report adds the moves of every table of that build's aged libraries and the slacks of its `yagelib check sta`. The Surrogate section of the earlier report at that path is kept at the end |
| `yagelib fit` | screens the PMOS groups of each arc, samples each arc and state (only those of the configuration's `fits` list where it has one) over its slews and the shifts that the pin probabilities reach, and fits a Gaussian process to the move from the fresh grid value (below). It prints the leave-one-out worst error beside a third of the bound and writes `build/fits/CELL_ARC_STATE.json` |
| `yagelib replay` | fits each saved first state again on its first points, one size for each batch, and holds every size to 32 points of the third Sobol stream (`--seed 3`), run shifted and unshifted. It refuses the streams of the fits and of the unseen check, prints the leave-one-out and replayed errors of each size and writes `build/results/replay_CELL.json` |
| `yagelib check unseen` | runs 16 unseen points of every fitted arc and state shifted and unshifted and holds the surrogate to the shifted runs |
| `yagelib check direct` | compares each library that the surrogate wrote with the directly measured library of the same condition (`--direct`, `libs` by default) at every grid point that both hold |
| `yagelib report surrogate` | writes the fits, unseen points, comparisons, series point and cost of a surrogate configuration as the Surrogate section of the ageing report (`--output`, `build/reports/ageing_tt.md` by default). It replaces an earlier Surrogate section, or appends the section, and leaves every other line as it was. It refuses a report that `yagelib age` has not written and one with two Surrogate sections |
| `yagelib bench` | characterises recovery of sg13g2_dfrbp_1 at four points with the code of commit 95eec18 and with this tree, side by side on one worker each, and prints the CPU time per bisected point of both |
| `yagelib peer charlib` | writes CharLib's configuration for both flops, runs CharLib in `build/charlib` and writes the peer report (below) |

## Peer characteriser

`yagelib peer charlib` runs CharLib 1.0.0 on sg13g2_dfrbp_1 and sg13g2_dfrbpq_2, fresh, at the corner `tt`, and writes a report that sets the arcs it produced beside yagelib's, each held to the kit's tables. It writes CharLib's configuration for each cell from the kit's netlist, models and Liberty header, with the kit's thresholds, supply and temperature, the kit's delay index with its constraint index as slews and the kit's loads of the cell. CharLib runs in `build/charlib/runs/CELL/`, beside the kit's `.spiceinit` with one ngspice thread, and `reports/peer_charlib.md` is the report of such a run. The peer run is recorded outside CI, and CI runs only the tests of its configuration writer and report (`tests/test_peer.py`).

CharLib pins numpy below 2, so it has an environment of its own under `build/`, and it is no dependency of yagelib. CharLib imports PySpice without declaring it, and its README asks for a patched PySpice from a source repository, which is not a registry package. The peer step uses the registry's PySpice 1.5 and the machine's ngspice shared library, `/usr/local/lib/libngspice.so`, instead:

    python3 -m venv build/charlib/venv && build/charlib/venv/bin/pip install charlib==1.0.0 PySpice
    build/venv/bin/yagelib peer charlib --yagelib-results RESULTS --yagelib-library LIBRARY --output reports/peer_charlib.md

`RESULTS` and `LIBRARY` are the fresh results and Liberty file of one `yagelib run` of both flops (`build/results/tt_fresh.json` and `build/lib/yagelib_tt_1p20V_25C_fresh.lib` by default). The command refuses a library that another run wrote. CharLib is started through `src/yagelib/charlib_launcher.py`, which counts its ngspice analyses and its CPU time. The launcher runs CharLib as installed first. Where that stops, it runs CharLib once more with ngspice's notes on stderr (such as `Note: Starting dynamic gmin stepping`) no longer failing a command, because PySpice 1.5 takes any such line for an error. The command exits with 1 when CharLib writes no Liberty file for a cell, after writing the report.

## Method

Every measured edge is a straight ramp whose 20 to 80% time is the table's slew, so the ramp from rail to rail lasts slew / 0.6. The preset sequence that puts the cell into its start state uses the smallest index slew (0.0186 ns) and clock phases of 0.25 ns. Input times are taken at 50% of the supply and Q is judged at the kit's output threshold (50%). Q and Q_N carry 1 fF each. Each run gets its own timeline. The clock edge of recovery and removal is placed so that the earlier of the clock ramp and the release ramp starts 0.5 ns after the preset, wherever in its bracket the release lies.

| arc | start state | swept quantity | pass |
|---|---|---|---|
| recovery (flops) | the asynchronous pin asserted, the data path loading the level opposite the forced one, the clock cycled twice or held low under the assertion (both are states) | release x before the clock edge | Q crosses towards the loaded level no later than 1.1 times the point's nominal delay after the clock edge and stays there to the window's end |
| recovery (latches) | as for flops, the enable open, and cycled twice or left open under the assertion (both are states) | release x before the closing edge | Q crosses towards the loaded level no later than 1.1 times its delay with the early release, timed from the release, and stays there after the latch closes to the window's end |
| removal | as for recovery | release x after the clock or closing edge | Q never crosses the threshold before the window's end |
| clock or enable pulse | Q holds the opposite of the data path (both values are states) | width x between 50% crossings | Q takes the data's level no later than 1.1 times its delay for a long pulse after the edge that launches it, and holds it |
| asynchronous pulse | Q at the level opposite the forced one, a flop's clock parked low or high (both are states), a latch's enable held closed | width x | Q crosses to the forced level no later than 1.1 times its delay for a long pulse after the asserting edge, and stays there |

A flop's clock pulse is launched by the edge that captures, so its low pulse is timed from the trailing rising edge. A latch's enable pulse is launched by the opening edge, and only the open level is constrained (a high pulse of GATE, a low pulse of GATE_N), because a pulse to the closed level never moves Q. A transparent latch passes the release straight to Q, so its recovery is timed from the release and not from the closing edge. Timed from the closing edge, the 1.1 rule would give a latch a recovery near 2.2 ns, where the early release of the nominal run already loaded Q.

A scan flop is measured through both data paths, D with SCE low and SCD with SCE high, and the deselected data input is held at the opposite level. Each path is a state with its own `when` (for example `D&!SCE`). Its two clock histories share that condition, so the group holds the worse of the two. On sg13g2_sdfbbp_1 the arcs of SET_B hold RESET_B released and those of RESET_B hold SET_B released, so both pins are never asserted at the start of a measurement. Its `ff` group carries `clear_preset_var1 : H` and `clear_preset_var2 : L`, because SET_B wins in the kit's Verilog model.

The nominal delay is measured once per point, with the release 1 ns ahead of the arc's own bracket (2 ns before the clock edge) or with a pulse 1 ns longer than it. It does not follow a narrowed bracket, because the nominal delay of a low clock pulse moves with the pulse's length. The window ends 2.0 ns after the clock edge, or after the pulse's trailing edge. Without the 1.1 rule on recovery, recovery equals minus removal. Without it on pulses, a narrower clock pulse is accepted that leaves Q resolving slowly, as `tests/test_pulse_push_out.py` shows and prints.

The arc's own bracket is [-1, +1] ns for recovery and removal. A pulse is first run with no flat top. If that passes, the width is its own ramp and the point is marked as limited by its edges, otherwise the search bisects over the ramp plus 2 ns. The search runs the middle of the bracket first and takes its low end to fail and its high end to pass. It runs an end only when the interval that still touches it has shrunk to an eighth of the bracket, because a bracket usually holds its boundary well inside. An end that does not straddle doubles the bracket's width by moving that end, at most three times, and each new end is run at once. The search stops at 0.1 ps between a run that fails and one that passes, or after 28 steps, and reports the passing run.

Most points start from a prediction instead, with a bracket of ±5 ps around it. Three doublings then reach 75 ps past the prediction on the side that missed, and a search that still does not straddle starts again from the arc's own bracket, so a poor prediction costs runs but never fails a point. A pulse bracket never reaches below the pulse's own ramp. Each point starts as soon as its prediction can be made, in this order of preference:

| prediction | from |
|---|---|
| interpolation | the nearest finished points on both sides along an axis |
| plane | the three finished corners of an adjacent grid cell |
| extrapolation | the next two grid points along an axis |

Every line is straight in the slews, as STA reads a table. The first state of recovery and of each pulse starts from the arc's own bracket at its first grid points, (0.0186, 0.0186), (0.0186, 0.51636) and (0.51636, 0.0186) ns for recovery and the two smallest slews for a pulse. Each other point of such a table waits until every point nearer the first corner has finished, so that a plane can be drawn through its neighbours. Every other table is predicted from a related table at the same point, plus a residual that its own finished points give. A later state is related to the arc's first state, with no residual to start from. The first state of removal is related to minus recovery, with a residual of 20 ps to start from, because recovery plus removal lay between 3.8 and 70.4 ps on both cells in run 0fde759-84fbd0bb.

Each process locks the `runs` folder of its build folder, so a second `yagelib` process started in the same checkout stops with an error before it touches a worker (the cache in `build/cache` can be shared through a link). Each worker keeps one ngspice session in pipe mode for each of the last sixteen decks and netlists it ran, so the kit's models are parsed once per worker and deck. Each point runs under its own marker after `destroy all`, and `alter` sets every source of the point. Before a session starts, its circuit is loaded once in batch mode with one operating point, because ngspice in pipe mode would ask on stdin whether to run a circuit with parameter errors and take the points' commands as answers. An ngspice error or warning in a point's part of the log fails that point alone, and a session that ends, or whose circuit does not load cleanly, fails the points still sent to it. `alterparam` would need a `reset`, which parses the whole model library again for every point. A failed run is never retried, cached or given a value, and an arc with a failed point in any state is left out of the Liberty with all its states. `yagelib run` then lists it and exits non-zero. Three rounds in a row that ask for no run and finish no point stop the run with an error that names every table still waiting, so a fault in the scheduler fails instead of looping. Runs use `reltol=1e-4` and one ngspice thread. ngspice's own truncation-error control sets the time step, with `trtol=0.02` and a largest step of 20 ps for recovery and removal, and `trtol=0.05` and a largest step of 20 ps for pulses. `tests/test_convergence.py` tightens both controls so that every step they allow is halved (the largest step by half and `trtol` by an eighth) and holds every kind of arc to a move of less than 0.1 ps. `tests/test_convergence_cells.py` does the same for the first state of every arc of sg13g2_dlhrq_1 and sg13g2_sdfbbp_1 at both extreme slews. The guide Performance gives the measurements that chose these settings. Results are cached in `build/cache` by the SHA-256 of the deck text, the netlist, the expanded `.spiceinit`, the model files and `.osdi` binaries that the deck loads and the ngspice version.

An arc with several states gets one unconditional group with the largest value of its states at every point, and one group with `when` and `sdf_cond` for each state that a pin condition describes. The two clock histories of recovery and removal have no such condition, so they give only the unconditional group. The clock's activity under reset leaves an internal node of the flop at another level, and the quiet history gives the larger removal.

## Slew index

The kit's constraint index (0.0186, 0.51636, 1.263 and 2.5074 ns) is too coarse for the bound between grid points. Its first interval holds the sharp bend of recovery against the related slew, and the slew where a pulse width turns from bisected to limited by its edges. Each arc of a cell therefore has its own index, committed in the cell's description under `[index]`, and every state of the arc shares it. The kit's four values always stay in it, so that the kit's tables are compared at their own points.

`yagelib run --refine` makes the index by direct runs, one axis at a time. For each interval of an axis, the midpoint is run at every index value of the other axis and compared with linear interpolation along the axis. Where any state differs by more than a quarter of the bound (0.75 ps for recovery and removal, the larger of 1.25% and 0.5 ps for a pulse), the midpoint joins that axis only. This repeats until every midpoint agrees or the axis holds 10 values. A residual left at the cap is reported with the arc. A pulse table first gains, for each state, the slew where its bisected width meets the ramp, found by bisection on the slew to a quarter of the bound in width. CI measures at the committed index and does not refine.

`yagelib check grid` reads every written table as STA does, linear in each slew between index values, at two points that are no index value: 37% into the first interval and 63% into the last interval of every axis. A pulse table is also read around each meet that it holds, where a bisected width is followed by one limited by its edges: below the meet at the slew whose ramp equals the last bisected width (kept 2% of the interval off either index value), because a table that lacks the meet misses most there, and 37% into the interval above it. It runs every state of the arc at the points of every table of the arc, holds the unconditional table to the worst state and each `when` table to its own state, and fails when any differs by more than the specification's bound (3 ps for recovery and removal, the larger of 5% and 2 ps for a pulse). An arc that misses is left out of the library with all its states, and the check fails. This is an accuracy gate, so it never stands on `signoff/pending`.

## Ageing

Ageing enters as a threshold shift of PMOS groups. `yagelib age` runs every static state of a cell's inputs and stored bit, where a state is reached by loading the bit with a clock edge or an open enable and then settling the inputs at their levels. A state whose bit an asserted asynchronous pin or an open latch contradicts cannot be held, so it is not run. A PMOS is stressed in a state when its gate sits more than half the supply below the higher of its source and drain at the end of that run. Each run must end with Q and the stored node named in the cell's description (`stored`) within a tenth of the supply of the state's bit, or the analysis fails with the state's name, because a state that was not held stresses other devices. Devices stressed in exactly the same states form a group, named after its gate net, with the first device added where several groups share a gate net. sg13g2_dfrbp_1 has 17 PMOS in 12 groups (run f012533-e23b4a9e, and `tests/test_stress.py`).

`config/ageing.toml` gives each condition the static probability that each input is high, the inputs being independent, and A and the years. The stored bit is high with the probability that the next-state function is high, unless a pin forces it. A group's stress probability is the sum of the probabilities of its states, and its shift is

    dVth = A (beta t / 10 years)^(1/4)

after equation 10 of the reference survey (section 4.1). A is the shift of a device under continuous stress for 10 years. It stands in for foundry reliability data, and every report says so. The shift domain is 0 to 100 mV per group, so a condition whose continuous-stress shift after its years passes 100 mV is refused, as is any shift of a group past it.

An aged netlist keeps the kit's subcircuit name and ports. Each shifted PMOS has its gate moved to a node of its own behind a DC source of the shift, positive at the device, so the PSP models stay untouched and no NMOS changes. `yagelib age` writes the groups to `build/stress/CELL.json`, the aged netlists to `build/netlists/CONDITION/CELL.sp`, and measures the first state of every arc at (0.0186, 0.0186) ns fresh and at every condition into `build/reports/ageing_tt.md`.

`yagelib run` characterises every condition that a configuration lists after `fresh` on that condition's aged netlists, at every grid point of every arc and state, and writes its own Liberty file. Each point starts from a bracket of ±5 ps around the value of the condition before it in the list, plus the residual of its table, the difference between the two conditions that its finished neighbours give. A coarse grid of every other index value and the last runs first, each point waiting for the coarse points nearer the first corner. The points off the coarse grid in one axis then interpolate the residual between their coarse neighbours, and the points off it in both axes between those. The move is not flat across a table: a 36 mV shift moved recovery by 3 ps at the smallest slews and by 41 ps at the largest (run 703c7cf-625bf15e), because a slow ramp crosses a moved threshold later.

A shift also moves the slew where a pulse width meets its own ramp, and the fresh index holds only the fresh meets. In the aged libraries of run 703c7cf-625bf15e, the low clock pulse of sg13g2_dfrbp_1 was bisected at 0.089569 ns and limited by its edges at the next index value, 0.51636 ns, so at reset_idle_69mv its table read 180.24 ps at 0.09896 ns, where a direct run gives 166.72 ps (`yagelib check grid` of commit 311425c on those libraries). After the grid points of an aged condition, each pulse table therefore gains, for each state, the slew where its bisected width meets the ramp, found by bisection on the slew as the fresh refinement finds it, and every state is measured there. Such a slew is only in that condition's index, and the ageing report lists it. The moves of the ageing report are taken at the fresh index values only. `yagelib check grid` and `yagelib check results` check every condition's library on its own netlists, and `signoff/yagelib-aged.toml` gives each aged condition its own corner, with `unlike_kit` saying why the kit's fresh tables are not its reference.

## Surrogate

The surrogate writes a cell's aged libraries from its fresh characterisation and one Gaussian-process fit for each arc and state, which predicts the move from the fresh value at any group shifts. A configuration with `surrogate = true` (`config/surrogate.toml`, `config/surrogate_full.toml`) characterises only fresh. You run `yagelib run`, `yagelib fit`, `yagelib check unseen` and `yagelib write` on it in that order, and then the checks below and its sign-off.

The surrogate's runs use a shiftable netlist, `build/netlists/shiftable/CELL.sp`, which carries a 0 V source on the gate of every PMOS of every group. Each run sets every source by `alter`, because an ngspice session keeps the last value of a source. `tests/test_shift_sources.py` holds a run shifted this way to the same netlist aged statically, and an unshifted run in the same session to the fresh netlist.

A condition's group shifts are not free. They follow from the static probability of each input pin and one scale, K = A (t / 10 years)^(1/4), because a group of stress probability beta shifts by K beta^(1/4). Every condition therefore lies in a set of one dimension more than the cell has input pins (four for sg13g2_dfrbp_1), while the groups span twelve. The sample is drawn in the pin probabilities, K (0 to 100 mV) and the slews, and the stress groups turn each draw into group shifts. Every other draw sits at the probability vector of a condition of `config/ageing.toml`, the conditions taken in turn, with K and the slews drawn. The others draw each probability uniformly between 0.001 and 0.999. Each half takes consecutive points of its own Sobol stream, because consecutive points of one stream fall in opposite halves of every dimension. A condition whose probabilities lie outside that range, or whose K passes 100 mV, is refused.

`yagelib fit` screens, samples and fits every arc and state of the cells of a configuration. You can narrow it with `--cell`, `--arc` and `--state`, and a configuration can fix its arcs and states with a `fits` list, as `config/ci.toml` does. Each group is shifted alone to 100 mV at the two extreme slew corners of the arc's first state, and the weakest groups are declared inert as long as all of them shifted together move the arc by at most 0.3 ps at both corners. The states of an arc share its screening. The inputs of the fit are the slews, taken linearly, and the shifts of the kept groups, and inert groups are still shifted in every run. Slews are drawn from the committed index values, so the move of a point is taken from the measured fresh grid value, which carries no interpolation error. A scrambled Sobol sample (seed 1, 8 points per input) starts the fit, and a Gaussian process (constant times anisotropic RBF plus white noise, `normalize_y`, `random_state=0`) is fitted to the moves in ps. Batches of 8 points of the largest predictive deviation, from later draws of the same stream, are added until the largest leave-one-out error is under a third of the bound (1 ps for recovery and removal) or the arc holds 16·d + 32 points for d inputs. This stop rule only ends the sampling, and `yagelib check unseen` and `yagelib check grid` decide whether an arc is written. Each fit is written to `build/fits/CELL_ARC_STATE.json` with its sample and kernel.

The first sample is measured in rounds of 2·d points. A point of the first round starts from ±20 ps around its fresh value, and every later point from its predicted value ± three predictive deviations of a fit of the points before it, kept between ±0.25 and ±20 ps. A later state whose slew axes are those of the arc's first state (the second clock history of recovery and removal) is fitted to the difference between its move and the first state's predicted move, and its first round starts from ±5 ps around that prediction. The two clock histories moved recovery within 0.16 ps and removal within 0.85 ps of each other at the points that both shared in the fits of run a7d43f5-aa656da5, and in run 3077083-aa656da5 such a state met its stop rule with its first sample (Surrogate fit, section Fits on the reachable set). Its fit file names the first state's fit and is refused once that fit has changed, so when you fit a first state again, fit its later state again too.

A pulse width is the larger of its own ramp and an intrinsic width that the shifts move, and above its fresh meet with the ramp no fresh value tells the intrinsic width. A pulse's move is therefore fitted only at index slews where the fresh width was bisected, and its bound is taken at the smallest of them. Above the last bisected slew, the fresh width continues along the line to the first fresh width above it that its ramp limits, which the refined index places at the state's own meet, where the width equals the ramp. Where no limited width lies above, the line runs through the last two bisected fresh values. The move at the last bisected slew is added, and the larger of that and the ramp is taken. A sampled point that comes out limited by its edges stays out of the fit and is counted.

`yagelib write` gives every aged condition the measured fresh value at each grid point plus the move that the surrogate predicts at the condition's group shifts, and a pulse the larger of that and its ramp. Each pulse state's predicted width meets the ramp at a slew that joins its arc's index at that condition, where it lies below the last index value. The writer refuses a condition whose shift of a kept group lies outside the shifts that the fit sampled, naming the group and its shift, and leaves out every arc that `yagelib check unseen` left out. `yagelib check results` refuses such a library, because a predicted value is not a bisection boundary. `yagelib check grid` holds it to direct runs on the condition's aged netlists, and `yagelib check direct` to the directly measured library of the same condition, for every cell that library holds. It names each cell that the directly measured library lacks as not compared. `yagelib check sta` measures the worst value of recovery, removal and both clock pulses at the design's slews directly at every condition of the series, and holds each written value there within half the smallest step that the direct values take along the series, because two values each within 3 ps could otherwise reverse it. That rule needs a cell whose direct recovery moves by more than 3 ps at every step. A cell with a smaller step cannot show its direction through fits held to 3 ps, so its written values are held to the direct ones within the gates' bound (3 ps, or the larger of 5% and 2 ps for a pulse), the check prints its direct steps, and its slacks need not fall. An arc that misses any of these checks is left out of that library with all its states.

`yagelib check unseen` draws 16 points of each arc and state from a second Sobol stream (seed 2), half at the conditions' probability vectors and half over the whole range, with slews anywhere between the ends of each axis and one point moved into the last interval of each axis. A pulse draws its slews between the first index value and twice its last bisected fresh slew instead, where an aged meet can fall, because above that its width is its own ramp and a draw over the whole axis put 15 of 16 points there (run 3b336ee-717acd21). Each point is run with every group shifted, inert ones included, and unshifted at the same slews. The surrogate's value, the unshifted run plus the predicted move, must lie within the specification's bound of the shifted run (3 ps for recovery and removal, the larger of 5% and 2 ps for a pulse). An arc that misses in any state is left out with all its states and fails the check, which writes `build/results/unseen_CELL.json`. This is an accuracy gate, so it never stands on `signoff/pending`.

Every library in `libs/surrogate/` holds every arc of the six cells, and `signoff/pending` lists none of them. In run b82f610-8c9a6f9a, every one of the 80 arcs and states of the six cells passed `yagelib check unseen`, `yagelib check grid` found no table value past its bound at any condition (272 values at each), and `signoff run signoff/yagelib-surrogate-full.toml` gave SIGNOFF PASS for the six cells, fresh and at all five conditions. `yagelib check sta` of run 013eb92-8c9a6f9a, on the same libraries, held the series point of sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 within half their smallest direct step. sg13g2_sdfrbp_2, whose direct recovery moves by 2.87 to 2.93 ps a step, sg13g2_sdfbbp_1, whose SET_B recovery moves by 0.92 to 1.04 ps a step, and both latches, whose recovery shortens by 0.92 to 1.28 ps a step, were held within the gates' bound (1.47 ps at most). `yagelib check direct` compared both other flops with the directly measured libraries (3.11 ps against 6.48 ps at most, run fac89ac-6a85642f). The guide Surrogate fit gives every fit and check in its sections Fits on the reachable set, Both flops, The scan flop, The set-and-reset flop and Both latches, and in its section Earlier fits the older fits whose libraries lacked recovery, removal and the asynchronous pulse. The surrogate's cost stands on `signoff/pending` in the row `surrogate:cost`.

Both plain flops were first fitted on the reachable set in runs 3077083-aa656da5 (sg13g2_dfrbp_1) and 3077083-08dac12e (sg13g2_dfrbpq_2), and checked in runs 187f356-aa656da5 and 187f356-08dac12e. The worst unseen error of each arc over its states, against the bound at that point, was:

| arc | sg13g2_dfrbp_1, run 187f356-aa656da5 (ps) | sg13g2_dfrbpq_2, run 187f356-08dac12e (ps) |
|---|---|---|
| recovery | 1.04 against 3.00 | 0.89 against 3.00 |
| removal | 1.40 against 3.00 | 1.38 against 3.00 |
| clock_high | 2.38 against 6.35 | 0.88 against 4.96 |
| clock_low | 1.37 against 7.06 | 3.50 against 8.46 |
| reset_b_pulse | 1.00 against 5.74 | 0.27 against 6.01 |

CI fits a fixed list of arcs and states of sg13g2_dfrbp_1, given in `config/ci.toml` (recovery d1_clocked), by the same rule on its own fresh results, and holds each to `yagelib check unseen` (CI budget, sections The list of fits and Sample size).

## Checks

`yagelib check tools` checks every cell of a library that has an `ff` or `latch` group, one cell at a time, with the other storage cells kept out. For a plain flop, Yosys maps `designs/shift4.v`, a four-flop shift register with an active-low asynchronous reset, with `sta/yosys_map.tcl`. For a latch, it maps four of Yosys's own latch cells with an active-low reset, whose enable polarity follows the cell's `enable`. Yosys's `dfflibmap` cannot map onto a flop whose `next_state` is an expression, so a scan flop is instantiated four times as a shift register (SCE tied low, every asynchronous pin on a port of its own), and the check says that it was not mapped by Yosys. OpenSTA then links the netlist with `sta/link_check.tcl` under a 2 ns clock.

The cell fails when a storage element is left unmapped or cells outside the library remain, when either tool prints any warning or error, or when an instance lacks its recovery or removal check on any asynchronous pin, or its pulse-width checks (both clock levels of a flop, the open level of a latch's enable). A tool that is missing, fails, times out or writes a report that cannot be read fails the check.

`yagelib check results` first pairs every measured recovery with the removal of the same state and point, and fails when their sum is not positive, because no release time would then violate both. It then reads every value of the written Liberty and measures it again in ngspice, for every state that its group covers. These runs are never answered from the cache, and a recovery or removal run is placed as the search's first bracket would place it, not where the search's last runs stood. Every state must pass 0.1 ps above the written value, a recovery or pulse with its delay within 1.1 times the point's nominal delay, and at least one state must fail 0.2 ps below it. The two margins are the bisection width and the half-step bound of the time step. A pulse whose width is its own ramp gets only the run above, because no shorter full-swing pulse exists.

`tests/test_hand_check.py` brackets the product's recovery and removal at (0.0186, 0.0186), (0.0186, 2.5074) and (2.5074, 0.0186) ns and its low clock pulse at 0.0186 ns with decks of its own in `tests/cases/`, 0.5 ps to either side. For recovery and the pulse it measures the nominal delay in its own deck too, and the product's must lie within 1% of it. `tests/test_hand_check_latch.py` does the same for the recovery of sg13g2_dlhrq_1 at (0.0186, 0.0186) ns, timed from the release, in a deck of its own that closes the latch on a falling GATE. `tests/test_scan_paths.py` runs a scan flop's recovery and removal again with the deselected data input at the loaded level instead of the opposite one, and requires the same value within 0.2 ps.

`yagelib check sta` writes a reset-heavy design for each library: one instance of every flop and latch, all on one clock and one port for each asynchronous pin, scan enables low. `sta/check_types.tcl` constrains it with a 2 ns clock, every other input launched 0.5 ns after the clock edge and every slew at 0.0186 ns, a grid point of every table. It lists the recovery and removal slack of every endpoint, which `report_check_types` gives only for the worst, and checks that `report_check_types` names that worst, and it lists every clock pulse-width check. Every slack must equal the one that the condition's directly measured worst state gives by hand, within 0.1 ps. The clock rises at 0 and falls at half the period, and each cell is checked against its closing edge, read from its Liberty group: the rising edge for the flops and sg13g2_dllrq_1, the falling edge for sg13g2_dlhrq_1, whose GATE closes falling. Recovery slack is the first closing edge after the release minus the release time minus the recovery, removal slack is the release time minus the closing edge one period before that minus the removal, as OpenSTA pairs them, and pulse slack is half the period minus the width. Along fresh and the reset_idle series, recovery and pulse-width slack must fall at every step. Removal slack is held to the direct values and its direction is printed, because the capture window stays near zero. OpenSTA checks pulse width on clock pins only, so the asynchronous pulse is not timed there. OpenSTA 3.1.0 keeps only the last `min_pulse_width` group of a pin, whatever its `when`, so the writer puts the unconditional group, the worst state, after the conditional ones. With the conditional groups last, OpenSTA read 134.0 ps for the low clock pulse of sg13g2_dfrbp_1 in the library of run 9249ac4-e23b4a9e, where the worst state needs 149.3 ps. `tests/test_sta_series.py` compares OpenSTA's slacks on a library of made-up values with the hand calculation.

Sign-off is run by `signoff run signoff/yagelib.toml`. It reads the libraries with OpenSTA and Yosys, simulates the logic against the transistors, checks that each cell works at its constraints and is disturbed 30% short of them, and compares the constraints with the kit's typical tables, whose median error must stay within the specification's 25%.

## Continuous integration

`bash .ci/run` performs the whole flow from a fresh clone. It installs the package into `build/venv`, characterises `config/ci.toml` afresh with one worker per core, fits the arcs and states of its `fits` list on those fresh results and holds each to `yagelib check unseen`. It then runs the tests, the grid, tool and results checks, `signoff run` and both reports (`yagelib report` and `yagelib report kit`, into `build/reports`), and prints `signoff/pending` at the end. Every step is timed, and the script exits non-zero when any step fails, a point of the unseen check past its bound included. The CI budget keeps the measured time of each step and the count of runs that chose the list of fits.

CI writes no aged library. The aged builds of `config/aged.toml` and `config/surrogate.toml`, their checks, `yagelib check sta` and their sign-offs run outside CI by count, and the row `ci:reset_idle_series` of `signoff/pending` gives the count. CI runs the tests of the aged schedule, of the series check and of the ageing code.
