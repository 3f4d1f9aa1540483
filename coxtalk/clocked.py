# ----------------------------------------------------------------------
# clocked.py  Setup, hold and pulse width of flip-flops
# ----------------------------------------------------------------------

import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import constraint as search
from .arcs import EDGES, HOLD, PULSE, SETUP, assignments, nearest, parse_function
from .measure import MeasureError, crossings, read_wrdata
from .runs import RunError, Session, checked_log, fresh_folder, run_pool
from .stimulus import ACCURACY, DECKS, slew_span, supply_lines

T0_NS        = 0.02
EDGE_NS      = 0.02      # edges that store the opposite state first
STORE_NS     = 1.0       # stored state settling before the probed edge
GAP_NS       = 0.5       # least clock low time with the old data before a data edge
LOW_NS       = 0.5       # least clock low time before the probed rising edge
WINDOW_NS    = 1.5       # time given to Q after the last edge
RELAXED_NS   = 2.0       # data offset or pulse width that cannot disturb the cell
STEPS_PER_EDGE = 100
SETTLED      = 0.1       # share of the supply within which Q counts as settled

# first ranges, (passing end, failing end) in ns
SETUP_RANGE = (1.0, -0.5)
HOLD_RANGE  = (1.0, -1.0)
PULSE_ABOVE = 1.0


class ClockedError(Exception):
    pass


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ConstraintKey:
    cell:        str
    pin:         str             # constrained pin, the clock for a pulse width
    clock:       str
    output:      str
    inverted:    bool            # output carries the inverted stored state
    timing_type: str             # setup_rising, hold_rising or min_pulse_width
    edge:        str             # rise or fall: the constraint table written
    state:       tuple           # ((pin, bool), ...) of the data pins other than pin
    init:        tuple = ()      # data pins that store the opposite state (pulse width)

    @property
    def name(self):
        state = "_".join(f"{pin}{int(level)}" for pin, level in self.state) or "none"
        return f"{self.pin}_{self.clock}_{self.timing_type}_{self.edge}_{state}"


@dataclass
class ConstraintJob:
    key:     ConstraintKey
    index_1: list                # related (clock) transitions
    index_2: list                # constrained pin transitions, empty for a pulse width
    rows:    list = field(default_factory=list)     # positions in index_1 this job covers


@dataclass
class ConstraintRun:
    job:       ConstraintJob
    netlist:   str
    ports:     tuple
    pg_types:  tuple
    condition: object
    load:      float             # pF
    next_state: str
    run_dir:   str
    keep:      bool = False


@dataclass
class ConstraintResult:
    key:      ConstraintKey
    values:   dict               # (related, constrained) -> ns
    searches: dict               # same keys -> constraint.Search
    seconds:  float
    run_dir:  str
    probes:   int = 0


# ----------------------------------------------------------------------
# States
# ----------------------------------------------------------------------

def constrained_states(next_state, pin, edge, timing_type):
    """Side states of a constrained pin in which a wrong capture shows on Q.

    The pin must steer the stored value, and the other data pins are set,
    where they can be, to the value that a wrong capture would store.  Ties
    are all kept, so a select pin is taken storing either level.
    """
    others = [name for name in next_state.variables() if name != pin]
    old, new = edge == "fall", edge == "rise"
    scored = []
    for state in assignments(others):
        values = dict(state)
        if next_state.evaluate({**values, pin: False}) == next_state.evaluate({**values, pin: True}):
            continue
        expected = next_state.evaluate({**values, pin: new if timing_type == SETUP else old})
        score = sum(level != expected for _, level in state)
        scored.append((score, state))
    if not scored:
        raise ClockedError(f"pin {pin} never steers next_state")
    best = max(score for score, _ in scored)
    return [state for score, state in scored if score == best]


def pulse_states(next_state):
    """One data state storing each level, with the other pins off that level where they can be."""
    names = next_state.variables()
    result = []
    for stored in (False, True):
        states = [state for state in assignments(names) if next_state.evaluate(dict(state)) == stored]
        opposite = [state for state in assignments(names) if next_state.evaluate(dict(state)) != stored]
        best = max(states, key=lambda state: (sum(level != stored for _, level in state),
                                              [not level for _, level in state]))
        result.append((best, nearest(best, opposite)))
    return result


def constraint_jobs(kit_cell, clock):
    """Setup, hold and pulse width jobs of a flip-flop on the kit's constraint grids."""
    from .libread import grid

    ff = kit_cell.ff
    next_state = parse_function(ff.next_state)
    outputs = kit_cell.outputs
    if len(outputs) != 1:
        raise ClockedError(f"{kit_cell.name}: constraints are taken on one output, not {outputs}")
    output = outputs[0]
    inverted = (kit_cell.pins[output].function or "").strip().strip("()") == ff.names[1]

    jobs = []
    for pin in next_state.variables():
        for timing_type in (SETUP, HOLD):
            index_1, index_2 = grid(kit_cell, pin, clock, "rise_constraint", timing_type)
            if grid(kit_cell, pin, clock, "fall_constraint", timing_type) != (index_1, index_2):
                raise ClockedError(f"{kit_cell.name}: {timing_type} grids of {pin} differ by edge")
            for edge in ("rise", "fall"):
                for state in constrained_states(next_state, pin, edge, timing_type):
                    key = ConstraintKey(kit_cell.name, pin, clock, output, inverted, timing_type,
                                        edge, state)
                    jobs += split_rows(ConstraintJob(key, list(index_1), list(index_2)))

    index_1, index_2 = grid(kit_cell, clock, clock, "rise_constraint", PULSE)
    if index_2:
        raise ClockedError(f"{kit_cell.name}: pulse width table of {clock} has two axes")
    for edge in ("rise", "fall"):
        for state, init in pulse_states(next_state):
            key = ConstraintKey(kit_cell.name, clock, clock, output, inverted, PULSE, edge, state,
                                init)
            jobs += split_rows(ConstraintJob(key, list(index_1), []))
    return jobs


def split_rows(job):
    return [ConstraintJob(job.key, job.index_1, job.index_2, [row]) for row in range(len(job.index_1))]


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def ramp(points, start, swing, low_to_high, vdd):
    """Append a straight edge to a PWL list that holds the other level until start."""
    before, after = (0.0, vdd) if low_to_high else (vdd, 0.0)
    if points and start < points[-1][0] - 1e-12:
        raise ClockedError(f"edge at {start:.4g} ns starts before the waveform's last point")
    if points and start <= points[-1][0] + 1e-12:
        if points[-1][1] != before:
            raise ClockedError(f"edge at {start:.4g} ns starts from the wrong level")
    else:
        points.append((start, before))
    points.append((start + swing, after))


@dataclass
class Stimulus:
    sources: dict                # pin -> [(ns, V)]
    tstop:   float
    tmax:    float
    measured: float              # 50% time of the clock edge that should store
    before:  float               # time at which Q must still hold the opposite level
    expected: int                # Q level after the edge


def probe_stimulus(key, offset, related, constrained, vdd, spans, levels):
    """Sources of one probe; offset is the setup, hold or pulse width in ns.

    levels(values) gives the Q level that next_state stores for a pin assignment.
    """
    clock, pin = key.clock, key.pin
    fc = related / spans["rise"]
    state = dict(key.state)
    sources = {clock: [(0.0, 0.0)]}
    ramp(sources[clock], T0_NS, EDGE_NS, True, vdd)
    store_fall = T0_NS + STORE_NS
    base = store_fall + EDGE_NS

    if key.timing_type in (SETUP, HOLD):
        fd = constrained / spans[key.edge]
        old, new = key.edge == "fall", key.edge == "rise"
        late = offset if key.timing_type == SETUP else -offset
        measured = base + max(LOW_NS + fc / 2, GAP_NS + fd / 2 + late)
        ramp(sources[clock], store_fall, EDGE_NS, False, vdd)
        ramp(sources[clock], measured - fc / 2, fc, True, vdd)
        data_mid = measured - offset if key.timing_type == SETUP else measured + offset
        if key.timing_type == SETUP:
            expected = levels({**state, pin: new})
            sources[pin] = [(0.0, vdd * old)]
        else:
            expected = levels({**state, pin: old})
            sources[pin] = [(0.0, vdd * new)]
            ramp(sources[pin], T0_NS + STORE_NS / 2, EDGE_NS, old, vdd)
        ramp(sources[pin], data_mid - fd / 2, fd, new, vdd)
        for name, level in state.items():
            sources[name] = [(0.0, vdd * level)]
        tstop = max(measured + fc / 2, data_mid + fd / 2) + WINDOW_NS
        tmax = min(fc, fd) / STEPS_PER_EDGE
        return Stimulus(sources, tstop, tmax, measured, measured - fc / 2, expected)

    # pulse width: the data moves from the stored state to the probed one
    init = dict(key.init)
    expected = levels(state)
    if levels(init) == expected:
        raise ClockedError(f"{key.name}: stored state {key.init} gives the probed level")
    if key.edge == "rise":
        ramp(sources[clock], store_fall, EDGE_NS, False, vdd)
        switch = base + GAP_NS
        start = base + STORE_NS
        ramp(sources[clock], start, fc, True, vdd)
        ramp(sources[clock], start + offset, fc, False, vdd)
        measured = start + fc / 2
    else:
        switch = T0_NS + STORE_NS / 2
        start = store_fall
        ramp(sources[clock], start, fc, False, vdd)
        ramp(sources[clock], start + offset, fc, True, vdd)
        measured = start + offset + fc / 2
    for name, level in state.items():
        sources[name] = [(0.0, vdd * init[name])]
        if init[name] != level:
            ramp(sources[name], switch, EDGE_NS, level, vdd)
    tstop = start + offset + fc + WINDOW_NS
    return Stimulus(sources, tstop, fc / STEPS_PER_EDGE, measured, start, expected)


def probe_figures(time, q, stimulus, vdd, threshold):
    """Settled level, crossings after the probed edge and clock-to-Q of one probe."""
    ns = time * 1e9
    end = q[-1]
    final = 1 if end > (1 - SETTLED) * vdd else 0 if end < SETTLED * vdd else None
    before = float(np.interp(stimulus.before, ns, q))
    held = 1 if before > (1 - SETTLED) * vdd else 0 if before < SETTLED * vdd else None
    if held != 1 - stimulus.expected:
        raise MeasureError(f"Q is at {before:.3f} V before the probed edge, not at the stored "
                           f"{'high' if stimulus.expected == 0 else 'low'} level")
    after = [t for t in crossings(ns, q, threshold * vdd) if t > stimulus.before]
    delay = after[-1] - stimulus.measured if after else None
    return search.Probe(final_level=final, crossings=len(after), delay=delay)


# ----------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------

def deck_text(run):
    key, condition = run.job.key, run.condition
    supplies = supply_lines(key.cell, run.pg_types, f"{condition.vdd:g}")
    pg = {pin for pin, _ in run.pg_types}
    inputs = [port for port in run.ports if port not in pg and port != key.output]
    values = {
        "cell": key.cell, "pin": key.pin, "clock": key.clock, "timing_type": key.timing_type,
        "edge": key.edge, "state": key.name, "models": condition.models,
        "process": condition.process, "netlist": run.netlist, "temp": f"{condition.temp:g}",
        "supplies": "\n".join(supplies),
        "inputs": "\n".join(f"V{port} {port.lower()} 0 PWL(0 0 1 0)" for port in inputs),
        "output_node": key.output.lower(), "cl": f"{run.load:.9g}p",
        "ports": " ".join(port.lower() for port in run.ports),
        **ACCURACY,
    }
    return Template((DECKS / "clocked.sp").read_text()).substitute(values), inputs


def pwl_text(points):
    return " ".join(f"{time:.9g}n {level:.9g}" for time, level in points)


def run_constraint(run):
    """Relaxed probe, then the search, at every grid point of the job's rows."""
    key, condition = run.job.key, run.condition
    run_dir = fresh_folder(run.run_dir)
    text, inputs = deck_text(run)
    deck = run_dir / "clocked.sp"
    deck.write_text(text)
    vdd = condition.vdd
    spans = {edge: slew_span(condition, edge) for edge in EDGES}
    thresholds = {edge: dict(limits)["output"] for edge, limits in condition.thresholds}
    next_state = parse_function(run.next_state)

    def levels(values):
        return int(next_state.evaluate(values) != key.inverted)

    start = time.monotonic()
    session = Session(deck, run_dir)
    result = ConstraintResult(key=key, values={}, searches={}, seconds=0.0, run_dir=str(run_dir))
    try:
        for row in run.job.rows:
            related = run.job.index_1[row]
            for constrained in run.job.index_2 or [None]:
                point = (related, constrained)

                def simulate(offset):
                    stimulus = probe_stimulus(key, offset, related, constrained, vdd, spans, levels)
                    missing = set(inputs) - set(stimulus.sources)
                    if missing:
                        raise ClockedError(f"{key.name}: inputs {sorted(missing)} have no source")
                    result.probes += 1
                    wave_file = f"probe_{result.probes:04d}.txt"
                    session.send([f"alter @v{port.lower()}[pwl] = [ {pwl_text(stimulus.sources[port])} ]"
                                  for port in inputs] +
                                 [f"tran {stimulus.tmax:.6g}n {stimulus.tstop:.9g}n 0 {stimulus.tmax:.6g}n",
                                  f"wrdata {wave_file} v({key.output.lower()})",
                                  "destroy all"])
                    wave = read_wrdata(run_dir / wave_file)
                    if not run.keep:
                        (run_dir / wave_file).unlink()
                    wave = {name.lower(): values for name, values in wave.items()}
                    edge = "rise" if stimulus.expected else "fall"
                    return stimulus, probe_figures(wave["time"], wave[f"v({key.output.lower()})"],
                                                   stimulus, vdd, thresholds[edge])

                stimulus, relaxed = simulate(RELAXED_NS + (related / spans["rise"]
                                                           if key.timing_type == PULSE else 0.0))
                if relaxed.final_level != stimulus.expected or relaxed.delay is None:
                    raise ClockedError(f"{key.name} at {point}: the relaxed probe does not store "
                                       f"{stimulus.expected} (deck {deck})")

                def probe(offset):
                    stimulus, figures = simulate(offset)
                    return search.classify(figures, stimulus.expected, relaxed.delay)

                if key.timing_type == PULSE:
                    floor = related / spans["rise"]
                    found = search.pulse_width(probe, floor, floor + PULSE_ABOVE)
                else:
                    passing, failing = SETUP_RANGE if key.timing_type == SETUP else HOLD_RANGE
                    found = search.bisect(probe, passing, failing, search.widen_away)
                result.values[point] = found.value
                result.searches[point] = found
    except (MeasureError, search.ConstraintError, ClockedError, RunError) as error:
        session.close()
        raise ClockedError(f"{key.name}: {error} (deck {deck}, log {session.log.name})") from None
    status = session.close()
    result.seconds = time.monotonic() - start
    if status != 0:
        raise ClockedError(f"ngspice failed (exit {status}): deck {deck}")
    checked_log(run_dir / "ngspice.log", deck)
    return result


# ----------------------------------------------------------------------
# Runs and tables
# ----------------------------------------------------------------------

def run_constraints(setups, condition, run_root, workers, stats, keep=False, log=print):
    """Every constraint job of every cell, then the written tables of each pin."""
    from .liberty import Timing

    runs = []
    for setup in setups:
        for job in setup.constraints:
            load = min(group.index_2[0] for group in setup.groups)
            row = "_".join(str(row) for row in job.rows)
            runs.append(ConstraintRun(job=job, netlist=setup.netlist, ports=setup.ports,
                                      pg_types=setup.pg_types, condition=condition, load=load,
                                      next_state=setup.next_state,
                                      run_dir=str(Path(run_root) / condition.corner / setup.cell /
                                                  f"{job.key.name}_r{row}"),
                                      keep=keep))
    log(f"constraints: {len(runs)} ngspice runs, "
        f"{sum(len(run.job.rows) * max(len(run.job.index_2), 1) for run in runs)} points")
    results = run_pool(runs, workers, run_constraint)

    tables = {}
    for run, result in zip(runs, results):
        stats.add(result, result.probes)
        key = run.job.key
        tables.setdefault((key.cell, key.pin, key.timing_type, key.edge), {}) \
              .setdefault(key.state, {}).update(result.values)

    for setup in setups:
        setup.constraint_timings = {}
        grids = {}
        for job in setup.constraints:
            grids[(job.key.pin, job.key.timing_type)] = (job.index_1, job.index_2)
        for (pin, timing_type), (index_1, index_2) in grids.items():
            timing = Timing(related=setup.clock, sense="", timing_type=timing_type)
            for edge in ("rise", "fall"):
                by_state = tables[(setup.cell, pin, timing_type, edge)]
                table = worst_table(by_state, index_1, index_2, f"{setup.cell} {pin} {timing_type}")
                timing.tables[f"{edge}_constraint"] = (index_1, index_2, table)
            setup.constraint_timings.setdefault(pin, []).append(timing)
    return results


def worst_table(by_state, index_1, index_2, what):
    """Greatest constraint over the states at every grid point."""
    rows = []
    for related in index_1:
        row = []
        for constrained in index_2 or [None]:
            values = [(state, found[(related, constrained)]) for state, found in by_state.items()
                      if (related, constrained) in found]
            if len(values) != len(by_state):
                raise ClockedError(f"{what}: point ({related}, {constrained}) was not found in "
                                   f"every state")
            row.append(search.worst(values)[1])
        rows.append(row)
    return rows if index_2 else [row[0] for row in rows]
