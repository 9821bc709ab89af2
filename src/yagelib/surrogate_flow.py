# Surrogate flow

import json
from dataclasses import dataclass
from pathlib import Path

from . import arcs as arcmodule
from . import characterise, netlist, spice
from .cells import load_cell


class FlowError(Exception):
    pass


@dataclass
class Context:
    """What every command of the surrogate reads: its configuration, run, kit, corner and header,
    the conditions of the ageing file and the build folder."""
    config: dict
    run: str
    kit: object
    corner: object
    header: object
    conditions: dict
    build: Path

    def fresh_rows(self):
        source = self.results("fresh")
        try:
            return json.loads(source.read_text())["points"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise FlowError(f"cannot read the fresh results {source}: {error}") from None

    def results(self, condition):
        return self.build / "results" / f"{self.corner.name}_{condition}.json"

    def fit_path(self, cell, arc, state):
        return self.build / "fits" / f"{cell}_{arc}_{state}.json"

    def unseen_path(self, cell):
        return self.build / "results" / f"unseen_{cell}.json"


@dataclass
class Selection:
    """Cell, arc and state that a command names, None for every one."""
    cell: str = None
    arc: str = None
    state: str = None


def cell_inputs(context, cell):
    """The shiftable netlist of a cell, its shifted devices, its groups as {name: devices} and the
    reach of the configured conditions."""
    from . import stress
    from .ageing import write_shiftable
    from .reach import Reach, ReachError

    kit, corner, header = context.kit, context.corner, context.header
    fresh_netlist = netlist.write_fresh(kit, cell.name, corner, context.build)
    states, groups = stress.analyse(kit, context.build / "stress" / "runs" / cell.name, cell, fresh_netlist,
                                    corner.section, temperature=header.temperature, vdd=header.voltage)
    devices = [device for group in groups for device in group.devices]
    shiftable = write_shiftable(kit, cell.name, corner, context.build, fresh_netlist, devices)
    try:
        reach = Reach(cell, states, groups, context.conditions)
    except ReachError as error:
        raise FlowError(str(error)) from None
    return shiftable, devices, {group.name: group.devices for group in groups}, reach


def cells(context, selection, folder, workers):
    """Each cell of a command with its groups, reach, fresh rows, and a runner and measurer on its
    shiftable netlist that set every shift source. The caller closes the runner."""
    rows = context.fresh_rows()
    for name in [selection.cell] if selection.cell else context.config["cells"]:
        cell = load_cell(name)
        shiftable, devices, groups, reach = cell_inputs(context, cell)
        runner = spice.Runner(context.kit, folder, workers)
        measurer = characterise.Characteriser(context.kit, context.corner, context.header, runner,
                                              spice.Cache(context.build / "cache"), {cell.name: shiftable},
                                              log=lambda message: None, shiftable={cell.name: devices})
        yield cell, groups, reach, rows, runner, measurer


def listed_fits(config, cell):
    """(arc, state) pairs of a configuration's fixed list of fits, each an arc and state of the cell."""
    entries = config["fits"]
    known = {(arc.name, state.name) for arc in arcmodule.cell_arcs(cell) for state in arc.states}
    if not isinstance(entries, list) or not entries:
        raise FlowError("fits must list at least one arc and state")
    listed = []
    for entry in entries:
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(name, str) for name in entry)):
            raise FlowError(f"fits: {entry!r} is not an [arc, state] pair")
        if tuple(entry) not in known:
            raise FlowError(f"fits: {cell.name} has no arc {entry[0]} with a state {entry[1]}")
        listed.append(tuple(entry))
    return listed


def selected_arcs(cell, selection, config=None):
    """Arcs and states of a cell that a selection names. Where it names none, a configuration's
    list of fits, or every arc and state where it has no list."""
    listed = None
    if config is not None and "fits" in config and not (selection.arc or selection.state):
        listed = listed_fits(config, cell)
    chosen = []
    for arc in arcmodule.cell_arcs(cell):
        if selection.arc and arc.name != selection.arc:
            continue
        states = [state for state in arc.states if (not selection.state or state.name == selection.state)
                  and (listed is None or (arc.name, state.name) in listed)]
        if states:
            chosen.append((arc, states))
    if not chosen:
        raise FlowError(f"{cell.name} has no arc {selection.arc or ''} with a state {selection.state or ''}")
    return chosen


def fitted_states(context, cell, selection, rows):
    """Each selected arc and state of a cell with its slew index, saved fit and fresh table."""
    from .sampling import fresh_table, load_fit

    for arc, states in selected_arcs(cell, selection, context.config):
        axes = characterise.axes(context.header, arc, cell)
        for state in states:
            fresh = {point: value for point, (value, _) in fresh_table(rows, cell.name, arc.name, state.name).items()}
            yield arc, state, axes, load_fit(context.fit_path(cell.name, arc.name, state.name)), fresh


def fit(context, selection, workers):
    """Screen, sample and fit every selected arc and state, and save each fit. Returns 1 where a
    cell failed."""
    from threadpoolctl import threadpool_limits

    # Keep the screening and sampling to one thread as well, because the cores belong to ngspice
    with threadpool_limits(limits=1):
        return _fit(context, selection, workers)


def _fit(context, selection, workers):
    from .sampling import SamplingError, Sampler, fit_arc, fit_axes, fresh_table, load_fit, screen_arc
    from .surrogate import SurrogateError

    status = 0
    for cell, groups, reach, rows, runner, measurer in cells(context, selection, context.build / "fit", workers):
        print(f"run {context.run}: fits of {cell.name}, {len(groups)} groups, sampled at "
              f"{', '.join(name for name, _ in reach.vectors())} and uniformly")
        try:
            for arc, states in selected_arcs(cell, selection, context.config):
                # screen once for every state of the arc
                first = fresh_table(rows, cell.name, arc.name, arc.states[0].name)
                sampler = Sampler(measurer, cell, arc, arc.states[0], context.header, groups)
                screening = screen_arc(sampler, fit_axes(arc.kind, first), first)
                screen_runs = sampler.runs

                # start later states from the first state's fit, its saved one where it is not fitted again
                base = None
                if arc.states[0] not in states:
                    base = load_fit(context.fit_path(cell.name, arc.name, arc.states[0].name))
                for state in states:
                    fresh = fresh_table(rows, cell.name, arc.name, state.name)
                    result = fit_arc(measurer, cell, arc, state, context.header, fresh, groups, reach,
                                     screening=screening, base=base)
                    if state is arc.states[0]:
                        result.runs += screen_runs
                        base = result
                    met = result.loo_worst_ps < result.bound_ps / 3
                    print(f"{cell.name} {arc.name} {state.name}: {len(result.kept)} groups kept of {len(groups)}, "
                          f"{len(result.samples)} fit points ({result.edge_limited} limited by their edges), "
                          f"{result.runs} runs, leave-one-out worst {result.loo_worst_ps:.2f} ps "
                          f"{'under' if met else 'not under'} the stop rule of {result.bound_ps / 3:.2f} ps")
                    path = context.fit_path(cell.name, arc.name, state.name)
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(json.dumps(result.record(context.run), indent=1))
        except (SamplingError, SurrogateError) as error:
            print(f"FAIL {error}")
            status = 1
        finally:
            print(f"{cell.name}: {runner.runs} ngspice runs, {measurer.hits} answered from the cache")
            runner.close()
    return status


def check_unseen(context, selection, workers):
    """Hold every selected fit to the unseen points of the gate's stream, save each cell's
    comparisons and left-out arcs, and return 1 where any point misses or a cell fails."""
    from .checks import unseen
    from .sampling import SamplingError

    status = 0
    folder = context.build / "checks" / "unseen"
    for cell, groups, reach, rows, runner, measurer in cells(context, selection, folder, workers):
        comparisons, runs = [], 0
        try:
            for arc, state, axes, fitted, fresh in fitted_states(context, cell, selection, rows):
                found, used = unseen.check_state(measurer, cell, arc, state, context.header, fitted, reach, groups,
                                                 axes, fresh)
                comparisons += found
                runs += used
                worst = max(found, key=lambda comparison: comparison.error - comparison.bound)
                print(f"{'pass' if all(c.passed for c in found) else 'FAIL'} {cell.name} {arc.name} {state.name}: "
                      f"{len(found)} unseen points, worst {worst.error * 1e3:.2f} ps against "
                      f"{worst.bound * 1e3:.2f} ps at {'/'.join(f'{slew:g}' for slew in worst.slews)} ns "
                      f"({worst.condition or 'uniform'}, K {worst.scale_mv:.1f} mV)")
        except (SamplingError, unseen.UnseenError) as error:
            print(f"FAIL {cell.name}: {error}")
            status = 1
            continue
        finally:
            runner.close()
        misses = unseen.save(context.unseen_path(cell.name), context.run, comparisons, runs, measurer.hits)
        for (cell_name, arc_name), worst in sorted(misses.items()):
            print(f"FAIL {cell_name} {arc_name} is left out with all its states: {worst.error * 1e3:.2f} ps against "
                  f"{worst.bound * 1e3:.2f} ps ({worst.state})")
            status = 1
    return status


def replay(context, selection, workers, seed, points):
    """Fit each selected first state again on its first points, batch by batch, and score every
    size on points of a later stream. Streams 1 and 2 are refused."""
    from threadpoolctl import threadpool_limits
    from .checks import unseen
    from .sampling import FIT_SEED

    # refuse the streams of the fit and of the gate
    if seed in (FIT_SEED, unseen.SEED):
        raise FlowError(f"stream {seed} draws the fits or the unseen-point gate, and no sample size may be "
                        "chosen on it")
    with threadpool_limits(limits=1):
        return _replay(context, selection, workers, seed, points)


def _replay(context, selection, workers, seed, points):
    from . import replay as replays
    from .checks import unseen
    from .sampling import PER_INPUT, SamplingError, covering

    status = 0
    for cell, groups, reach, rows, runner, measurer in cells(context, selection, context.build / "replay", workers):
        entries = {}
        try:
            for arc, state, axes, fitted, fresh in fitted_states(context, cell, selection, rows):
                print(f"run {context.run}: {cell.name} {arc.name} {state.name} from the fit of run {fitted.run}, "
                      f"{points} points of stream {seed}")
                draws, shifts, shifted, unshifted, runs = unseen.measure_state(
                    measurer, cell, arc, state, context.header, fitted, reach, groups, axes, fresh, count=points,
                    seed=seed)
                first = PER_INPUT * fitted.domain.dimensions + len(covering(reach, fitted.axes))
                found = replays.replay(fitted, first, draws, shifted, unshifted, shifts, context.header.slew_fraction)
                entries[f"{cell.name} {arc.name} {state.name}"] = (found, runs)
        except (SamplingError, unseen.UnseenError) as error:
            print(f"FAIL {cell.name}: {error}")
            status = 1
        finally:
            runner.close()
        replays.save(context.build / "results" / f"replay_{cell.name}.json", context.run, seed, entries)
    return status


def predict_condition(context, cells_of_run, condition):
    """Save the results of an aged condition as the surrogate predicts them, and return the arcs
    that yagelib check unseen left out."""
    from . import stress
    from .predicted import PredictionError, condition_rows, meets_of
    from .reach import Reach, ReachError
    from .sampling import SamplingError, load_fit

    kit, corner, header = context.kit, context.corner, context.header
    source = context.results("fresh")
    try:
        fresh = json.loads(source.read_text())
        fresh_rows = fresh["points"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read the fresh results {source}: {error}") from None
    fits, shifts, leave_out, fit_runs = {}, {}, set(), set()
    try:
        for cell in cells_of_run:
            path = context.unseen_path(cell.name)
            try:
                unseen = json.loads(path.read_text())
                leave_out |= {tuple(entry.split()) for entry in unseen["left_out"]}
                checked = {(entry["arc"], entry["state"]) for entry in unseen["comparisons"]}
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise FlowError(f"cannot read {path}, so the fits of {cell.name} are not checked: {error}") from None
            for arc in arcmodule.cell_arcs(cell):
                if (cell.name, arc.name) in leave_out:
                    continue
                for state in arc.states:
                    if (arc.name, state.name) not in checked:
                        raise FlowError(f"{path} holds no unseen point of {cell.name} {arc.name} {state.name}")
                    fitted = load_fit(context.fit_path(cell.name, arc.name, state.name))
                    fits[(cell.name, arc.name, state.name)] = fitted
                    fit_runs.add(fitted.run)
            netlist_path = netlist.write_fresh(kit, cell.name, corner, context.build)
            states, groups = stress.analyse(kit, context.build / "stress" / "runs" / cell.name, cell, netlist_path,
                                            corner.section, temperature=header.temperature, vdd=header.voltage)
            shifts[cell.name] = Reach(cell, states, groups, context.conditions).condition_shifts(condition)
        rows = condition_rows(fits, fresh_rows, shifts, header.slew_fraction, condition)
    except (SamplingError, PredictionError, ReachError) as error:
        raise FlowError(f"{condition}: {error}") from None
    for (cell_name, arc_name), slews in sorted(meets_of(rows, fresh_rows).items()):
        print(f"{condition}: {cell_name} {arc_name} meets its ramp at {', '.join(f'{slew:g}' for slew in slews)} ns")
    characterise.save({"run": context.run, "corner": corner.name, "condition": condition, "surrogate": sorted(fit_runs),
                       "fresh": fresh["run"], "shifts_mv": shifts, "left_out": sorted(" ".join(key) for key in leave_out),
                       "points": rows}, context.results(condition))
    for cell_name, arc_name in sorted(leave_out):
        print(f"{condition}: {cell_name} {arc_name} left out, because yagelib check unseen found it past its bound")
    return leave_out
