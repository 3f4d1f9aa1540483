# ----------------------------------------------------------------------
# characterise.py  NLDM characterisation runs in ngspice
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template

import numpy as np

from . import grid as gridmod
from .arcs import (CAPACITANCE, COMBINATIONAL, DISABLE, EDGES, ENABLE, OPPOSITE, RISING_EDGE,
                   SETUP, arcs_of, assignments, nearest, parse_function)
from .measure import ArcPoint, MeasureError, arc_point, disable_point, edge_charge, read_wrdata
from .runs import fresh_folder, run_batch, run_pool, split_jobs
from .stimulus import ACCURACY, DECKS, Condition, full_swing, slew_span, supply_lines

# ----------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------

T0_NS          = 0.02
STEPS_PER_EDGE = 100
SIZING_NS      = 40.0
SIZING_STEP_NS = 0.005
SETTLE         = 0.02
MAX_RETRIES    = 3

# three-state and clocked decks
PULL_SIEMENS        = 1e-3   # holds a disabled output at the far rail before an enable
DISABLE_PULL_OHM    = 100    # overpowers the driver, so its current shows as an offset
INIT_EDGE_NS        = 0.02   # clock and data edges that set the stored state
CLOCKED_LEAD_NS     = 0.3    # least time a stored state is given to settle
CAPACITANCE_TAIL_NS = 0.5


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ArcKey:
    cell:       str
    output:     str
    related:    str
    sense:      str              # positive_unate or negative_unate
    state:      tuple            # ((pin, bool), ...)
    input_edge: str              # rise or fall
    timing_type: str = COMBINATIONAL
    edge_out:   str = ""         # output edge where the sense does not give it
    init:       tuple = ()       # ((pin, bool), ...) that store the opposite state first

    @property
    def output_edge(self):
        if self.edge_out:
            return self.edge_out
        if self.sense == "positive_unate":
            return self.input_edge
        return "fall" if self.input_edge == "rise" else "rise"

    @property
    def state_text(self):
        return "_".join(f"{pin}{int(level)}" for pin, level in self.state) or "none"

    @property
    def name(self):
        kind = "" if self.timing_type == COMBINATIONAL else f"{self.timing_type}_"
        return f"{self.related}_{self.output}_{kind}{self.state_text}_{self.input_edge}"


@dataclass
class Job:
    key:       ArcKey
    netlist:   str
    ports:     tuple
    pg_types:  tuple             # ((pin, pg_type), ...)
    condition: Condition
    points:    list              # [(tin_ns, cl_pf, tstop_ns, tmax_ns, lead_ns)]
    run_dir:   str
    keep:      bool = False
    owner:     int = -1          # index of the (group, state) that the points belong to
    pin_capacitance: float = 0.0 # pF of the output pin that the load index counts


@dataclass
class JobResult:
    key:       ArcKey
    points:    dict              # (tin, cl) -> ArcPoint in ns and pC
    seconds:   float
    run_dir:   str
    failed:    list = field(default_factory=list)   # (tin, cl, reason)
    owner:     int = -1


# ----------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------

def level(value):
    return "{vdd}" if value else "0"


def lead_of(point):
    return point[4] if len(point) > 4 else T0_NS


def stimulus_lines(key, span):
    """Sources of the related pin and the side pins."""
    related = key.related.lower()
    if key.timing_type != RISING_EDGE:
        start, end = ("0", "{vdd}") if key.input_edge == "rise" else ("{vdd}", "0")
        sides = [f"V{pin} {pin.lower()} 0 {level(value)}" for pin, value in key.state]
        ramp = f"VIN {related} 0 PWL(0 {start} {{t0}} {start} {{t0+tin/{span:.9g}}} {end})"
        return sides, ramp

    # A first clock edge stores the opposite state, the side pins move to
    # their state while the clock is high, and the measured edge starts at lead.
    if key.input_edge != "rise":
        raise CharacteriseError(f"{key.cell} {key.name}: only rising clock edges are characterised")
    init = dict(key.init)
    if set(init) != {pin for pin, _ in key.state}:
        raise CharacteriseError(f"{key.cell} {key.name}: stored state {key.init} does not cover "
                                f"the side pins")
    switch = "t0+0.4*(lead-t0)"
    sides = [f"V{pin} {pin.lower()} 0 PWL(0 {level(init[pin])} {{{switch}}} {level(init[pin])} "
             f"{{{switch}+te}} {level(value)})" for pin, value in key.state]
    fall = "t0+0.5*(lead-t0)"
    ramp = (f"VIN {related} 0 PWL(0 0 {{t0}} 0 {{t0+te}} {{vdd}} {{{fall}}} {{vdd}} {{{fall}+te}} 0 "
            f"{{lead}} 0 {{lead+tin/{span:.9g}}} {{vdd}})")
    return sides, ramp


def load_lines(key):
    output = key.output.lower()
    if key.timing_type == CAPACITANCE:
        return "* none", "* none"
    load = f"CLOAD {output} 0 {{cl-cpin}}"
    if key.timing_type == ENABLE:
        far = "0" if key.output_edge == "rise" else "{vdd}"
        return load, (f"VPULLG pullg 0 PWL(0 {PULL_SIEMENS:g} {{t0/4}} {PULL_SIEMENS:g} {{t0/2}} 0)\n"
                      f"BPULL {output} 0 I=v(pullg)*(v({output})-{far})")
    if key.timing_type == DISABLE:
        rail = "{vdd}" if key.output_edge == "rise" else "0"
        return load, f"RPULL {output} pullrail {DISABLE_PULL_OHM}\nVPULLRAIL pullrail 0 {rail}"
    return load, "* none"


def deck_text(job):
    key, condition = job.key, job.condition
    pg = dict(job.pg_types)
    supplies = supply_lines(key.cell, job.pg_types, "{vdd}")
    driven = {pin for pin, _ in key.state} | {key.related, key.output} | set(pg)
    loose = [port for port in job.ports if port not in driven]
    if loose:
        raise CharacteriseError(f"{key.cell} {key.name}: ports {loose} are neither driven nor loaded")

    span = slew_span(condition, key.input_edge)
    sides, stimulus = stimulus_lines(key, span)
    load, fixture = load_lines(key)
    points = []
    for index, point in enumerate(job.points):
        tin, cl, tstop, tmax = point[:4]
        if key.timing_type != CAPACITANCE and cl < job.pin_capacitance:
            raise CharacteriseError(f"{key.cell} {key.name}: load index {cl:.9g} pF lies below "
                                    f"the {key.output} capacitance {job.pin_capacitance:.9g} pF")
        points += [f"alterparam tin={tin:.9g}n",
                   f"alterparam cl={cl:.9g}p"]
        if key.timing_type == RISING_EDGE:
            points.append(f"alterparam lead={lead_of(point):.9g}n")
        points += ["reset",
                   f"tran {tmax:.6g}n {tstop:.9g}n 0 {tmax:.6g}n",
                   f"wrdata point_{index:03d}.txt v({key.related.lower()}) v({key.output.lower()}) i(vin)",
                   "destroy all"]
    first = job.points[0]
    values = {
        "cell": key.cell, "related": key.related, "output": key.output,
        "edge": key.input_edge, "state": key.state_text,
        "models": condition.models, "process": condition.process,
        "netlist": job.netlist, "temp": f"{condition.temp:g}",
        "vdd": f"{condition.vdd:g}", "tin": f"{first[0]:.9g}n", "cl": f"{first[1]:.9g}p",
        "cpin": f"{job.pin_capacitance:.9g}p",
        "t0": f"{T0_NS:g}n", "lead": f"{lead_of(first):.9g}n", "te": f"{INIT_EDGE_NS:g}n",
        "supplies": "\n".join(supplies), "sides": "\n".join(sides) or "* none",
        "stimulus": stimulus, "load": load, "fixture": fixture,
        "ports": " ".join(port.lower() for port in job.ports),
        "points": "\n".join(points),
        **ACCURACY,
    }
    template = Template((DECKS / "arc.sp").read_text())
    return template.substitute(values)


# ----------------------------------------------------------------------
# Running one job
# ----------------------------------------------------------------------

def run_job(job):
    run_dir = fresh_folder(job.run_dir)
    deck = run_dir / "arc.sp"
    deck.write_text(deck_text(job))
    seconds, log = run_batch(deck)

    key = job.key
    limits = dict(dict(job.condition.thresholds)[key.output_edge])
    limits["input"] = dict(dict(job.condition.thresholds)[key.input_edge])["input"]
    result = JobResult(key=key, points={}, seconds=seconds, run_dir=str(run_dir), owner=job.owner)
    for index, point in enumerate(job.points):
        tin, cl = point[:2]
        wave_path = run_dir / f"point_{index:03d}.txt"
        try:
            wave = read_wrdata(wave_path)
            wave = {name.lower(): values for name, values in wave.items()}
            figures = measure_point(job, wave, limits)
            result.points[(tin, cl)] = ArcPoint(delay=figures.delay * 1e9,
                                                transition=figures.transition * 1e9,
                                                crossings=figures.crossings,
                                                charge=figures.charge * 1e12,
                                                charge_other=figures.charge_other * 1e12)
        except MeasureError as error:
            result.failed.append((tin, cl, f"{error} (deck {deck}, log {log})"))
        if not job.keep and wave_path.exists():
            wave_path.unlink()
    return result


def measure_point(job, wave, limits):
    key, vdd = job.key, job.condition.vdd
    related, output = f"v({key.related.lower()})", f"v({key.output.lower()})"
    if key.timing_type == CAPACITANCE:
        charge = float(np.trapezoid(wave["i(vin)"], wave["time"]))
        return ArcPoint(delay=float("nan"), transition=float("nan"), crossings=0, charge=charge)
    if key.timing_type == DISABLE:
        return disable_point(wave, related, output, vdd, key.input_edge, key.output_edge, limits,
                             before=T0_NS * 1e-9)

    point = arc_point(wave, related, output, "i(vin)", vdd, key.input_edge, key.output_edge,
                      limits, SETTLE)
    if key.timing_type == RISING_EDGE:
        if point.delay <= 0:
            raise MeasureError(f"{output} crossed {-point.delay * 1e12:.1f} ps before the clock edge")
        rise = dict(dict(job.condition.thresholds)["rise"])["input"] * vdd
        fall = dict(dict(job.condition.thresholds)["fall"])["input"] * vdd
        point.charge = edge_charge(wave["time"], wave[related], wave["i(vin)"], rise, "rise")
        point.charge_other = edge_charge(wave["time"], wave[related], wave["i(vin)"], fall, "fall")
    return point


def sizing_points(index_1, index_2, clocked=False):
    """Fastest input at the least and greatest load, with a long window and coarse step."""
    lead = T0_NS + 3 * SIZING_NS / 8 if clocked else T0_NS
    return [(index_1[0], index_2[0], lead + SIZING_NS - T0_NS, SIZING_STEP_NS, lead),
            (index_1[0], index_2[-1], lead + SIZING_NS - T0_NS, SIZING_STEP_NS, lead)]


def settle_time(cl, sizing, output_span):
    """Delay plus full output swing at the fastest input, interpolated in load."""
    (c_low, low), (c_high, high) = sizing
    share = 0.0 if c_high == c_low else (cl - c_low) / (c_high - c_low)
    low_end = low.delay + full_swing(low.transition, output_span)
    high_end = high.delay + full_swing(high.transition, output_span)
    return low_end + share * (high_end - low_end)


def clocked_lead(cl, sizing, output_span):
    """Start of the measured clock edge, after the stored state has settled."""
    return T0_NS + 3 * max(settle_time(cl, sizing, output_span), CLOCKED_LEAD_NS)


def window(tin, cl, sizing, input_span, output_span, lead=T0_NS):
    """Stop time and maximum step of a point from the sizing run of its job."""
    (c_low, low), (c_high, high) = sizing
    share = 0.0 if c_high == c_low else (cl - c_low) / (c_high - c_low)
    duration = settle_time(cl, sizing, output_span)
    out_full = full_swing(low.transition + share * (high.transition - low.transition), output_span)
    tstop = lead + full_swing(tin, input_span) + 4.0 * max(duration, 0.01)
    tmax = min(full_swing(tin, input_span), out_full) / STEPS_PER_EDGE
    return tstop, tmax


# ----------------------------------------------------------------------
# Table groups and refinement passes
# ----------------------------------------------------------------------

@dataclass
class Group:
    """Tables of one output edge of one arc, over every sensitizing state and sense."""
    cell:        str
    output:      str
    related:     str
    output_edge: str
    entries:     list            # [(sense, ((pin, bool), ...)), ...]
    index_1:     list
    index_2:     list
    sizing:      dict = field(default_factory=dict)
    values:      dict = field(default_factory=dict)
    passes:      int = 0
    status:      str = "run"
    misses:      list = field(default_factory=list)
    dropped:     str = ""
    timing_type: str = COMBINATIONAL
    related_edge: str = ""       # input edge where the sense does not give it
    inits:       dict = field(default_factory=dict)     # state -> stored state before it
    figures:     tuple = ("delay", "transition")        # tables refined and written as tables
    pin_capacitance: float = 0.0                        # pF of the output that index_2 counts

    def key(self, entry):
        sense, state = entry
        if self.related_edge:
            input_edge = self.related_edge
        elif sense == "positive_unate":
            input_edge = self.output_edge
        else:
            input_edge = "fall" if self.output_edge == "rise" else "rise"
        if self.timing_type == COMBINATIONAL:
            return ArcKey(self.cell, self.output, self.related, sense, state, input_edge)
        return ArcKey(self.cell, self.output, self.related, sense, state, input_edge,
                      timing_type=self.timing_type, edge_out=self.output_edge,
                      init=self.inits.get(state, ()))

    @property
    def name(self):
        kind = "" if self.timing_type == COMBINATIONAL else f"{self.timing_type}:"
        return f"{self.cell}:{kind}{self.related}->{self.output}:{self.output_edge}"

    def needed(self):
        wanted = gridmod.grid_points(self.index_1, self.index_2)
        wanted += [point for point, _ in gridmod.check_points(self.index_1, self.index_2)]
        result = {}
        for entry in self.entries:
            done = self.values.setdefault(entry, {})
            missing = sorted(set(point for point in wanted if point not in done))
            if missing:
                result[entry] = missing
        return result

    def table(self, figure):
        """Slowest entry at each simulated point, for delay or transition."""
        points = set.intersection(*(set(self.values[entry]) for entry in self.entries))
        return {point: max(getattr(self.values[entry][point], figure) for entry in self.entries)
                for point in points}

    def values_2d(self, figure):
        table = self.table(figure)
        return [[table[(x, y)] for y in self.index_2] for x in self.index_1]

    def check(self, last_pass):
        tables = {figure: self.table(figure) for figure in self.figures}
        refined = gridmod.refine_axes(self.index_1, self.index_2, tables)
        self.misses = refined.misses
        self.dropped = refined.dropped
        if not refined.misses:
            self.status = "done"
        elif refined.dropped or last_pass or (refined.index_1 == list(self.index_1)
                                              and refined.index_2 == list(self.index_2)):
            self.status = "over"
        else:
            self.index_1, self.index_2 = refined.index_1, refined.index_2

    def worst_miss(self):
        name, point, error, limit = max(self.misses, key=lambda miss: abs(miss[2]) / miss[3])
        text = (f"{self.name} {name} at tin {point[0]:.4g} ns, load {point[1]:.4g} pF: "
                f"interpolation off by {1000 * error:+.2f} ps, limit {1000 * limit:.2f} ps "
                f"after {self.passes} passes on a {len(self.index_1)}x{len(self.index_2)} grid")
        if self.dropped:
            text += f", dropped: {self.dropped}"
        return text


@dataclass
class CellSetup:
    cell:     str
    netlist:  str
    ports:    tuple
    pg_types: tuple
    groups:   list
    probes:   list = field(default_factory=list)      # [(ArcKey, tin_ns)] of capacitance runs
    charges:  dict = field(default_factory=dict)      # (pin, edge) -> pC from the probes
    counted:  dict = field(default_factory=dict)      # output -> pF that the kit's index counts
    clock:    str = ""
    next_state: str = ""
    constraints: list = field(default_factory=list)   # clocked.ConstraintJob
    constraint_timings: dict = field(default_factory=dict)   # pin -> [liberty.Timing]


def characterise(setups, condition, run_root, workers, stats, keep=False, log=print):
    """Simulate every group of every cell through the capacitance runs, sizing and the
    refinement passes, adding each run to stats."""
    run_root = Path(run_root)
    setup_of = {setup.cell: setup for setup in setups}
    groups = [group for setup in setups for group in setup.groups]
    spans = {edge: slew_span(condition, edge) for edge in EDGES}

    def make_job(group, state, points, tag, owner):
        setup = setup_of[group.cell]
        key = group.key(state)
        return Job(key=key, netlist=setup.netlist, ports=setup.ports, pg_types=setup.pg_types,
                   condition=condition, points=points,
                   run_dir=str(run_root / condition.corner / group.cell / f"{key.name}_{tag}"),
                   keep=keep, owner=owner, pin_capacitance=group.pin_capacitance)

    def execute(jobs, what):
        log(f"{what}: {len(jobs)} ngspice runs, {sum(len(job.points) for job in jobs)} points")
        results = run_pool(jobs, workers, run_job)
        for job, result in zip(jobs, results):
            stats.add(result, len(job.points))
        return results

    # capacitance runs, first because an output's own capacitance moves its load index
    jobs, owners = [], []
    for setup in setups:
        for key, tin in setup.probes:
            swing = full_swing(tin, spans[key.input_edge])
            jobs.append(Job(key=key, netlist=setup.netlist, ports=setup.ports,
                            pg_types=setup.pg_types, condition=condition,
                            points=[(tin, 0.0, T0_NS + swing + CAPACITANCE_TAIL_NS,
                                     swing / STEPS_PER_EDGE)],
                            run_dir=str(run_root / condition.corner / setup.cell / f"{key.name}_cap"),
                            keep=keep, owner=len(owners)))
            owners.append(setup)
    if jobs:
        for result in execute(jobs, "capacitance"):
            if result.failed:
                raise CharacteriseError(f"{result.key.cell}: capacitance run failed: "
                                        f"{result.failed[0][2]}")
            point = next(iter(result.points.values()))
            owners[result.owner].charges[(result.key.related, result.key.input_edge)] = point.charge
    for setup in setups:
        for output, kit_capacitance in setup.counted.items():
            own = output_capacitance(setup.charges, setup.cell, output, condition.vdd)
            for group in setup.groups:
                if group.output == output:
                    group.index_2 = counted_index(group, kit_capacitance, own)
                    group.pin_capacitance = own

    # sizing
    jobs, owners = [], []
    for group in groups:
        for state in group.entries:
            clocked = group.timing_type == RISING_EDGE
            jobs.append(make_job(group, state, sizing_points(group.index_1, group.index_2, clocked),
                                 "size", len(owners)))
            owners.append((group, state))
    for result in execute(jobs, "sizing"):
        group, state = owners[result.owner]
        if result.failed:
            raise CharacteriseError(f"{group.name}: sizing failed: {result.failed[0][2]}")
        low = result.points[(group.index_1[0], group.index_2[0])]
        high = result.points[(group.index_1[0], group.index_2[-1])]
        group.sizing[state] = ((group.index_2[0], low), (group.index_2[-1], high))

    # refinement passes
    for pass_no in range(1, gridmod.MAX_PASSES + 1):
        active = [group for group in groups if group.status == "run"]
        if not active:
            break
        todo = [(group, state, points) for group in active
                for state, points in group.needed().items()]
        for attempt in range(MAX_RETRIES):
            jobs = []
            for owner, (group, state, points) in enumerate(todo):
                stretch = 2.0 ** attempt
                key = group.key(state)
                timed = []
                for tin, cl in points:
                    lead = T0_NS
                    if group.timing_type == RISING_EDGE:
                        lead = clocked_lead(cl, group.sizing[state], spans[key.output_edge])
                    tstop, tmax = window(tin, cl, group.sizing[state],
                                         spans[key.input_edge], spans[key.output_edge], lead)
                    timed.append((tin, cl, lead + (tstop - lead) * stretch, tmax, lead))
                tag = f"p{pass_no}" + (f"r{attempt}" if attempt else "")
                jobs.append(make_job(group, state, timed, tag, owner))
            jobs = split_jobs(jobs, workers)
            results = execute(jobs, f"pass {pass_no}" + (f" retry {attempt}" if attempt else ""))
            failed = {}
            for result in results:
                group, state, _ = todo[result.owner]
                group.values.setdefault(state, {}).update(result.points)
                if result.failed:
                    failed.setdefault(result.owner, []).extend(result.failed)
            if not failed:
                todo = []
                break
            last_failure = next(iter(failed.values()))[0][2]
            todo = [(todo[owner][0], todo[owner][1], [(tin, cl) for tin, cl, _ in misses])
                    for owner, misses in sorted(failed.items())]
        if todo:
            raise CharacteriseError(f"{len(todo)} runs still fail after {MAX_RETRIES} attempts, "
                                    f"first: {last_failure}")
        for group in active:
            group.passes = pass_no
            group.check(last_pass=pass_no == gridmod.MAX_PASSES)

    return stats


# ----------------------------------------------------------------------
# Cells to groups and back
# ----------------------------------------------------------------------

def check_grids(kit_cell, output, related, timing_type=None):
    from .libread import grid

    index_1, index_2 = grid(kit_cell, output, related, "cell_rise", timing_type)
    kinds = ("cell_fall",) if timing_type == DISABLE else ("cell_fall", "rise_transition",
                                                           "fall_transition")
    for kind in kinds:
        if grid(kit_cell, output, related, kind, timing_type) != (index_1, index_2):
            raise CharacteriseError(f"{kit_cell.name}: {kind} grid of {related} differs from its "
                                    f"cell_rise grid")
    return list(index_1), list(index_2)


def enabling_states(kit_cell, output):
    """Assignments of the three_state pins that enable the output."""
    pin = kit_cell.pins[output]
    expr = parse_function(pin.three_state)
    shared = set(expr.variables()) & set(parse_function(pin.function).variables())
    if shared:
        raise CharacteriseError(f"{kit_cell.name}: pins {sorted(shared)} appear in both the function "
                                f"and three_state of {output}")
    states = [state for state in assignments(expr.variables()) if not expr.evaluate(dict(state))]
    if not states:
        raise CharacteriseError(f"{kit_cell.name}: three_state '{pin.three_state}' never enables "
                                f"{output}")
    return expr, states


def three_state_groups(kit_cell, output):
    """Enable and disable groups of every three_state pin, Z capacitance probes."""
    pin = kit_cell.pins[output]
    expr, _ = enabling_states(kit_cell, output)
    function = parse_function(pin.function)
    names = function.variables()
    groups, probes = [], []
    if len(expr.variables()) != 1:
        raise CharacteriseError(f"{kit_cell.name}: three_state '{pin.three_state}' has more than "
                                f"one pin")
    for related in expr.variables():
        high, low = expr.evaluate({related: True}), expr.evaluate({related: False})
        if high == low:
            raise CharacteriseError(f"{kit_cell.name}: three_state does not depend on {related}")
        enable_edge = "fall" if high else "rise"
        disable_edge = OPPOSITE[enable_edge]
        enable_sense = "negative_unate" if enable_edge == "fall" else "positive_unate"
        disable_sense = "positive_unate" if disable_edge == "rise" else "negative_unate"
        enable_grid = check_grids(kit_cell, output, related, ENABLE)
        disable_grid = check_grids(kit_cell, output, related, DISABLE)
        for edge in EDGES:
            driven = [state for state in assignments(names)
                      if function.evaluate(dict(state)) == (edge == "rise")]
            released = [state for state in assignments(names)
                        if function.evaluate(dict(state)) != (edge == "rise")]
            groups.append(Group(cell=kit_cell.name, output=output, related=related, output_edge=edge,
                                entries=[(enable_sense, state) for state in driven],
                                index_1=enable_grid[0], index_2=enable_grid[1],
                                timing_type=ENABLE, related_edge=enable_edge))
            groups.append(Group(cell=kit_cell.name, output=output, related=related, output_edge=edge,
                                entries=[(disable_sense, state) for state in released],
                                index_1=disable_grid[0], index_2=disable_grid[1],
                                timing_type=DISABLE, related_edge=disable_edge,
                                figures=("delay",)))

        # output capacitance with the driver off
        off = ((related, high),) + tuple((name, False) for name in names)
        for edge in EDGES:
            key = ArcKey(kit_cell.name, output, output, "positive_unate", off, edge,
                         timing_type=CAPACITANCE, edge_out=edge)
            probes.append((key, enable_grid[0][len(enable_grid[0]) // 2]))
    return groups, probes


def clocked_groups(kit_cell, output):
    """Clock to output groups of a flip-flop, each state stored from its nearest opposite."""
    ff = kit_cell.ff
    clock = ff.clocked_on.strip()
    if clock not in kit_cell.inputs:
        raise CharacteriseError(f"{kit_cell.name}: clocked_on '{ff.clocked_on}' is not an input pin")
    function = (kit_cell.pins[output].function or "").strip().strip("()")
    if function not in ff.names:
        raise CharacteriseError(f"{kit_cell.name}: output {output} function "
                                f"'{kit_cell.pins[output].function}' is neither of {ff.names}")
    inverted = function == ff.names[1]
    next_state = parse_function(ff.next_state)
    names = next_state.variables()
    if clock in names:
        raise CharacteriseError(f"{kit_cell.name}: next_state depends on the clock {clock}")
    index_1, index_2 = check_grids(kit_cell, output, clock, RISING_EDGE)

    groups = []
    for edge in EDGES:
        stored = (edge == "rise") != inverted
        states = [state for state in assignments(names)
                  if next_state.evaluate(dict(state)) == stored]
        opposite = [state for state in assignments(names)
                    if next_state.evaluate(dict(state)) != stored]
        if not states or not opposite:
            raise CharacteriseError(f"{kit_cell.name}: next_state '{ff.next_state}' is constant")
        inits = {state: nearest(state, opposite) for state in states}
        sense = "positive_unate" if edge == "rise" else "negative_unate"
        groups.append(Group(cell=kit_cell.name, output=output, related=clock, output_edge=edge,
                            entries=[(sense, state) for state in states],
                            index_1=index_1, index_2=index_2, timing_type=RISING_EDGE,
                            related_edge="rise", inits=inits))
    return clock, groups


def setup_cell(kit_cell, netlist, ports):
    """Groups of every arc of a kit cell on the kit's index grids, and its capacitance runs."""
    if kit_cell.statetable:
        raise CharacteriseError(f"{kit_cell.name}: cells with a statetable are not characterised")
    pg_types = tuple((pg.name, pg.pg_type) for pg in kit_cell.pg_pins)
    setup = CellSetup(cell=kit_cell.name, netlist=str(netlist), ports=tuple(ports),
                      pg_types=pg_types, groups=[])
    for output in kit_cell.outputs:
        pin = kit_cell.pins[output]
        if kit_cell.ff:
            setup.clock, groups = clocked_groups(kit_cell, output)
            setup.groups += groups
            continue
        if not pin.function:
            raise CharacteriseError(f"{kit_cell.name}: output {output} has no function")
        enables = [()]
        if pin.three_state:
            _, enables = enabling_states(kit_cell, output)
        for arc in arcs_of(pin.function, kit_cell.inputs):
            index_1, index_2 = check_grids(kit_cell, output, arc.related_pin,
                                           COMBINATIONAL if pin.three_state else None)
            entries = [(state.sense, tuple(state.values) + enable)
                       for state in arc.states for enable in enables]
            for edge in EDGES:
                setup.groups.append(Group(cell=kit_cell.name, output=output, related=arc.related_pin,
                                          output_edge=edge, entries=list(entries),
                                          index_1=list(index_1), index_2=list(index_2)))
        if pin.three_state:
            groups, probes = three_state_groups(kit_cell, output)
            setup.groups += groups
            setup.probes += probes
            if pin.capacitance is None:
                raise CharacteriseError(f"{kit_cell.name}: three-state output {output} declares "
                                        f"no capacitance in the kit, so its load index is unknown")
            setup.counted[output] = pin.capacitance

    if kit_cell.ff:
        setup.next_state = kit_cell.ff.next_state
        setup.probes += capacitance_probes(kit_cell, setup.clock)
    return setup


def capacitance_probes(kit_cell, clock):
    """Capacitance runs of a flip-flop's data pins, clock low and every other pin low."""
    from .libread import grid

    probes = []
    output = kit_cell.outputs[0]
    for pin in kit_cell.inputs:
        if pin == clock:
            continue
        _, index_2 = grid(kit_cell, pin, clock, "rise_constraint", SETUP)
        state = tuple((name, False) for name in kit_cell.inputs if name != pin)
        for edge in EDGES:
            key = ArcKey(kit_cell.name, output, pin, "positive_unate", state, edge,
                         timing_type=CAPACITANCE, edge_out=edge)
            probes.append((key, index_2[len(index_2) // 2]))
    return probes


LEFT_OUT_ROW = re.compile(r"^liberty:arc:([^/\s]+)/([^/\s]+)/(\w+)-(\w+)/(\w+)\s+left out:\s*\S")


def left_out_arcs(pending, corner):
    """(cell, related, output, timing_type) of every arc that the pending list leaves out of
    the corner's library, from its rows liberty:arc:CELL/CORNER/RELATED-OUTPUT/TIMING_TYPE."""
    path = Path(pending)
    if not path.is_file():
        raise CharacteriseError(f"pending list {path} not found")
    found = set()
    for line in path.read_text().splitlines():
        if not line.startswith("liberty:arc:"):
            continue
        match = LEFT_OUT_ROW.match(line)
        if match is None:
            raise CharacteriseError(f"{path}: arc row of unknown form: {line[:100]}")
        cell, row_corner, related, output, timing_type = match.groups()
        if row_corner == corner:
            found.add((cell, related, output, timing_type))
    return found


def leave_out(cell, arcs):
    """The cell without the listed arcs, or None where no delay arc is left, and the
    (related, output, timing_type) left out. A disable arc alone is no delay arc, because
    its output has no edge to time."""
    wanted = {(related, output, timing_type) for name, related, output, timing_type in arcs
              if name == cell.name}
    outputs, removed = [], []
    for pin in cell.outputs:
        kept = []
        for timing in pin.timings:
            key = (timing.related, pin.name, timing.timing_type)
            if key in wanted:
                removed.append(key)
            else:
                kept.append(timing)
        outputs.append(replace(pin, timings=kept))
    missing = sorted(wanted - set(removed))
    if missing:
        raise CharacteriseError(f"{cell.name}: the pending list leaves out arcs that it does "
                                f"not have: {missing}")
    if removed and not any(timing.timing_type != DISABLE for pin in outputs for timing in pin.timings):
        return None, removed
    return replace(cell, outputs=outputs), removed


def pending_row(cell, corner, reasons):
    """The signoff/pending row that a cell left out of a corner's library must have."""
    return f"coxtalk:liberty:{cell}/{corner}/present  left out: {'; '.join(reasons)}"


def output_capacitance(charges, cell, output, vdd):
    """pF of an output with its driver off, the mean of its rise and fall charges over the
    supply, at the precision that the library is written with."""
    from .liberty import number

    missing = [edge for edge in EDGES if (output, edge) not in charges]
    if missing:
        raise CharacteriseError(f"{cell}: no {'/'.join(missing)} charge for output {output} "
                                f"with the driver off")
    return float(number(0.5 * (abs(charges[(output, "rise")]) + abs(charges[(output, "fall")]))
                        / vdd))


def counted_index(group, kit_capacitance, capacitance):
    """The load index moved from the kit's output capacitance to the measured one.

    A timer looks a table up at the net's total capacitance, which counts the
    output pin itself, and the kit's index counts its own value of that pin.
    The external loads of the kit stay as they are.
    """
    index = [round(value - kit_capacitance + capacitance, 12) for value in group.index_2]
    if index[0] < capacitance:
        raise CharacteriseError(f"{group.name}: load index {index[0]:.9g} pF lies below the "
                                f"{group.output} capacitance {capacitance:.9g} pF")
    return index


def capacitance_point(group):
    """Mid input transition at the least load, on the group's first entry."""
    return group.index_1[len(group.index_1) // 2], group.index_2[0]


def table_names(edge):
    return ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")


def output_timings(kit_cell, setup, output):
    """Timing groups of one output, in the order combinational, enable, disable, clocked."""
    from .liberty import Timing

    pin = kit_cell.pins[output]
    timings, largest = [], 0.0
    plain = [] if kit_cell.ff else [(arc.related_pin, arc.timing_sense, COMBINATIONAL)
                                    for arc in arcs_of(pin.function, kit_cell.inputs)]
    special = []
    for group in setup.groups:
        if group.output == output and group.timing_type != COMBINATIONAL:
            sense = "non_unate" if group.timing_type == RISING_EDGE else group.entries[0][0]
            entry = (group.related, sense, group.timing_type)
            if entry not in special:
                special.append(entry)
    order = {COMBINATIONAL: 0, ENABLE: 1, DISABLE: 2, RISING_EDGE: 3}
    for related, sense, timing_type in plain + sorted(special, key=lambda item: order[item[2]]):
        tables = {}
        for group in setup.groups:
            if group.output != output or group.related != related or group.timing_type != timing_type:
                continue
            delay, transition = table_names(group.output_edge)
            tables[delay] = (group.index_1, group.index_2, group.values_2d("delay"))
            if timing_type == DISABLE:
                # scalar, the slowest release over the table
                slowest = max(max(row) for row in group.values_2d("transition"))
                tables[transition] = ((), (), slowest)
                continue
            tables[transition] = (group.index_1, group.index_2, group.values_2d("transition"))
            largest = max(largest, max(max(row) for row in tables[transition][2]))
        timings.append(Timing(related=related, sense=sense, timing_type=timing_type, tables=tables))
    return timings, largest


def assemble_cell(kit_cell, setup, area, vdd):
    """CellResult from finished groups, or the reasons the cell is left out."""
    from .liberty import CellResult, InputPin, OutputPin

    over = [group.worst_miss() for group in setup.groups if group.status != "done"]
    if over:
        return None, over

    charges = dict(setup.charges)
    for group in setup.groups:
        for entry in group.entries:
            key = group.key(entry)
            point = capacitance_point(group)
            if point not in group.values[entry]:
                continue
            if (key.related, key.input_edge) not in charges:
                charges[(key.related, key.input_edge)] = group.values[entry][point].charge
            other = (key.related, OPPOSITE[key.input_edge])
            if group.timing_type == RISING_EDGE and other not in charges:
                charges[other] = group.values[entry][point].charge_other

    inputs = []
    for name in kit_cell.inputs:
        groups = [group for group in setup.groups if group.related == name]
        constraints = setup.constraint_timings.get(name, [])
        if not groups and not constraints:
            continue
        missing = [edge for edge in EDGES if (name, edge) not in charges]
        if missing:
            raise CharacteriseError(f"{kit_cell.name}: no {'/'.join(missing)} charge for pin {name}")
        limits = [group.index_1[-1] for group in groups]
        limits += [table[1][-1] for timing in constraints for table in timing.tables.values()
                   if name != setup.clock and table[1]]
        limits += [table[0][-1] for timing in constraints for table in timing.tables.values()
                   if name == setup.clock]
        inputs.append(InputPin(name=name,
                               rise_capacitance=abs(charges[(name, "rise")]) / vdd,
                               fall_capacitance=abs(charges[(name, "fall")]) / vdd,
                               max_transition=max(limits), clock=name == setup.clock,
                               timings=list(constraints)))

    outputs = []
    for output in kit_cell.outputs:
        pin = kit_cell.pins[output]
        timings, largest = output_timings(kit_cell, setup, output)
        groups = [group for group in setup.groups if group.output == output]
        limit = max(group.index_1[-1] for group in groups)
        capacitance = None
        if pin.three_state:
            capacitance = output_capacitance(charges, kit_cell.name, output, vdd)
        outputs.append(OutputPin(name=output, function=pin.function,
                                 max_capacitance=max(group.index_2[-1] for group in groups),
                                 max_transition=min(limit, largest), timings=timings,
                                 three_state=pin.three_state or "", capacitance=capacitance))
    pg_pins = [(pg.name, pg.pg_type) for pg in kit_cell.pg_pins]
    ff = None
    if kit_cell.ff:
        ff = (kit_cell.ff.names, kit_cell.ff.clocked_on, kit_cell.ff.next_state)
    return CellResult(name=kit_cell.name, area=area, pg_pins=pg_pins, inputs=inputs,
                      outputs=outputs, ff=ff), []
