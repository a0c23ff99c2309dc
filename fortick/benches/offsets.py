# ------------------------------------------------------------------------------
# offsets.py   Offsets bench: fixed offsets judged apart from the search
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from fortick import spice
from fortick.benches import constraints as bench
from fortick.benches import pins
from fortick.benches.pins import BenchError
from fortick.characterise.constraints import LOAD_PF, STOP_SHARE, TRIAL_STEP_SHARE, frame
from fortick.characterise.context import NS, PF
from fortick.characterise.delay import MeasurementError
from fortick.characterise.sequence import Schedule
from fortick.jobs import Job

OFFSET_STEP_NS    = 0.00025
OFFSET_STEPS      = 4
SETTLE            = 2.0

# The pass rule is set here apart from the search's, from the kit's violation_delay_degrade_pct
PUSH_OUT          = 0.10
EXCURSION_SHARE   = 0.10
CROSSING_SHARE    = 0.90

# Reference deck, from first guesses of the delay to 90% and the output edge
WINDOW_FACTOR     = 3.0
FIRST_DELAY_NS    = 0.6
FIRST_OUTPUT_NS   = 0.01
PHASE_DOUBLINGS   = 3
STEP_RERUNS       = 2

WAVES             = "waves.txt"
DIGITS            = 10
PICOSECOND_NS     = 1e-3

# A table that the sweep does not place counts one step more than the whole span
SPAN_PS           = 2 * OFFSET_STEPS * OFFSET_STEP_NS / PICOSECOND_NS
UNPLACED_PS       = SPAN_PS + OFFSET_STEP_NS / PICOSECOND_NS

CLEARS            = ("clear", "clear_reference")
RELEASES          = ("recovery", "removal")
REFERENCES        = ("reference", "clear_reference")

# Ramps that an offset moves past the related edge, and the slew that each takes
LATE_RAMPS        = {"hold": "data", "removal": "data", "high": "clock", "clear": "clock"}


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timeline:
    """Edge times of one sweep deck in seconds, by the 50% point of each ramp.

    phase is the search's clock phase. The prepare pulse stays high for twice the search's
    high phase, the clock stays low for twice the search's low phase before the related edge
    at edge, and the deck runs on for twice the search's runs after that edge and after the
    latest ramp that an offset moves.
    """

    clock_ramp: float
    data_ramp:  float
    fast_ramp:  float
    phase:      float
    prepare:    float
    fall:       float
    data_set:   float
    edge:       float
    tail:       float


def timeline(ctx, pair, phase):
    """The search's frame at the pair and phase, with every settle time doubled."""
    search = frame(ctx, pair[0], pair[1], phase)
    high, low = search.fall - search.prepare, search.edge - search.fall
    fall = search.prepare + SETTLE * high
    return Timeline(search.clock_ramp, search.data_ramp, search.fast_ramp, phase, search.prepare, fall,
                    search.prepare + (SETTLE * high + search.fast_ramp) / 2, fall + SETTLE * low,
                    SETTLE * search.tail)


def stop_time(times, trials):
    """STOP_SHARE of the tail after the related edge, or the whole tail after the end of the
    latest ramp that an offset moves past it, where that comes later."""
    ramps = {"data": times.data_ramp, "clock": times.clock_ramp}
    ends = [times.edge + offset * NS + ramps[LATE_RAMPS[kind.moved]] / 2 + times.tail
            for kind, offset in trials if kind.moved in LATE_RAMPS]
    return max([times.edge + STOP_SHARE * times.tail] + ends)


# ------------------------------------------------------------------------------
# Edges of each kind
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Ramp:
    pin:   str
    mid:   float
    ramp:  float
    level: int


def starting_levels(family, kind):
    """Input levels at time zero.

    Recovery and removal copies start with the clear asserted and D high, so the clear holds
    Q low with no prepare pulse. Clear pulse copies start released with D high, so the
    prepare pulse stores a 1 for the clear to pull down.
    """
    levels = {"CLK": 0, "D": kind.start, **dict(family.held)}
    if kind.moved in RELEASES:
        levels.update(D=1, RESET_B=0)
    elif kind.moved in CLEARS:
        levels.update(D=1, RESET_B=1)
    return levels


def ramps(kind, times, offset):
    """The input ramps of one copy in time order, with offset in ns.

    The prepare pulse clocks the starting value in, and the data takes the value to capture
    in the middle of that pulse, while the master is closed.
    """
    shift = offset * NS
    fast, clock, data = times.fast_ramp, times.clock_ramp, times.data_ramp
    moved = kind.moved
    found = []

    if moved in RELEASES:
        release = times.edge - shift if moved == "recovery" else times.edge + shift
        found += [Ramp("RESET_B", release, data, 1), Ramp("CLK", times.edge, clock, 1)]
        return sorted(found, key=lambda ramp: ramp.mid)

    found.append(Ramp("CLK", times.prepare, fast, 1))

    if moved in CLEARS:
        if dict(kind.side)["CLK"] == 0:
            found.append(Ramp("CLK", times.fall, fast, 0))
        found.append(Ramp("RESET_B", times.edge, clock, 0))
        if moved == "clear":
            found.append(Ramp("RESET_B", times.edge + shift, clock, 1))
    elif moved == "low":
        found += [Ramp("D", times.data_set, fast, kind.value), Ramp("CLK", times.edge - shift, clock, 0),
                  Ramp("CLK", times.edge, clock, 1)]
    elif moved in ("setup", "hold", "high", "reference"):
        found.append(Ramp("CLK", times.fall, fast, 0))
        if moved == "setup":
            found.append(Ramp("D", times.edge - shift, data, kind.value))
        else:
            found.append(Ramp("D", times.data_set, fast, kind.value))
        found.append(Ramp("CLK", times.edge, clock, 1))
        if moved == "hold":
            found.append(Ramp("D", times.edge + shift, data, 1 - kind.value))
        if moved == "high":
            found.append(Ramp("CLK", times.edge + shift, clock, 0))
    else:
        raise BenchError(f"kind {kind.name} moves {moved!r}, for which the offsets bench has no sequence")
    return sorted(found, key=lambda ramp: ramp.mid)


def related_edge(kind):
    """Pin and direction of the edge that times a copy; it lies at the timeline's edge."""
    return ("RESET_B", "fall") if kind.moved in CLEARS else ("CLK", "rise")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    """One copy of the cell in a deck, with its offset in ns (0 for a reference)."""

    tag:    str
    kind:   object
    offset: float

    @property
    def output(self):
        return f"q_{self.tag}"

    @property
    def related(self):
        return f"{related_edge(self.kind)[0].lower()}_{self.tag}"

    @property
    def direction(self):
        return related_edge(self.kind)[1]

    @property
    def vectors(self):
        return [self.output, self.related]


def reference_copies(family):
    return [Copy(f"r{number}", kind, 0.0) for number, kind in enumerate(family.references)]


def copy_lines(ctx, family, copy, times):
    levels = starting_levels(family, copy.kind)
    if set(levels) != set(ctx.cell.inputs):
        raise BenchError(f"{ctx.cell.name}: inputs {', '.join(sorted(ctx.cell.inputs))} differ from the "
                         f"pins {', '.join(sorted(levels))} that the {copy.kind.name} sequence drives")
    schedule = Schedule(ctx.vdd, levels, suffix=f"_{copy.tag}")
    for ramp in ramps(copy.kind, times, copy.offset):
        schedule.at(ramp.mid, ramp.ramp, **{ramp.pin: ramp.level})

    nets = ctx.supply_nets()
    nets.update({pin: schedule.net(pin) for pin in levels})
    nets.update({pin: copy.output for pin in ctx.cell.outputs})
    return schedule.lines() + [ctx.instance(copy.tag, nets), f"cl_{copy.tag} {copy.output} 0 {LOAD_PF * PF:.6g}"]


def sweep_deck(ctx, family, pair, times, copies, max_step, what):
    """One deck of copies at one slew pair, every output and related input written to WAVES."""
    stop = float(spice.spice_number(stop_time(times, [(copy.kind, copy.offset) for copy in copies])))
    body = [line for copy in copies for line in copy_lines(ctx, family, copy, times)]
    vectors = " ".join(f"v({net})" for copy in copies for net in copy.vectors)
    title = (f"{family.pin} against {family.related}, {what}, related slew {pair[0]:g} ns, "
             f"constrained slew {pair[1]:g} ns")
    deck = ctx.filled("offsets", title, body, [], stop, max_step, digits=DIGITS, vectors=vectors, waves=WAVES)
    return deck, stop


def run_decks(ctx, decks, attempts=None):
    """Run folder of each deck by name, once every job has finished."""
    attempts = attempts or {}
    jobs = [Job(name, deck, ctx.netlist, ctx.header_text, ctx.runs, attempts.get(name, 0))
            for name, deck in decks.items()]
    ctx.pool.run(jobs)
    return {job.name: job.run_folder for job in jobs}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

@dataclass
class Waves:
    """The vectors that one deck wrote, sampled at the simulator's own time points."""

    folder:  Path
    time:    numpy.ndarray
    columns: dict

    def vector(self, net):
        name = f"v({net})"
        if name not in self.columns:
            raise BenchError(f"{self.folder}: {WAVES} lacks {name}")
        return self.columns[name]


def read_waves(folder, nets, stop):
    """Every vector of a run folder's WAVES; a file that is missing, empty, garbled, short of
    the deck's stop or without one of nets fails."""
    folder = Path(folder)
    path = folder / WAVES
    if not path.is_file():
        raise BenchError(f"{folder}: no {WAVES}, so the deck's waveforms can't be judged")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise BenchError(f"{folder}: {WAVES} is empty or holds fewer than two samples")

    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{folder}: {WAVES} has a garbled header line {lines[0][:80]!r}")
    lacking = [f"v({net})" for net in nets if f"v({net})" not in names]
    if lacking:
        raise BenchError(f"{folder}: {WAVES} lacks {', '.join(lacking)}")

    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{folder}: {WAVES} is garbled ({error})") from None
    if data.shape[1] != len(names) or not numpy.isfinite(data).all():
        raise BenchError(f"{folder}: {WAVES} is garbled: rows of {data.shape[1]} numbers under "
                         f"{len(names)} names, or a value that is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise BenchError(f"{folder}: {WAVES} is garbled: its time runs backwards")
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{folder}: {WAVES} ends at {time[-1] / NS:.4f} ns, before the deck's stop "
                         f"at {stop / NS:.4f} ns")
    return Waves(folder, time, {name: data[:, column] for column, name in enumerate(names)})


def crossing(time, values, level, direction, after):
    """First time at or after `after` that values cross level in direction, by linear
    interpolation between samples, or None."""
    before, later = values[:-1], values[1:]
    if direction == "rise":
        found = numpy.nonzero((before < level) & (later >= level))[0]
    else:
        found = numpy.nonzero((before > level) & (later <= level))[0]
    times = time[found] + (level - before[found]) / (later[found] - before[found]) * (time[found + 1] - time[found])
    times = times[times >= after]
    return float(times[0]) if times.size else None


def opposite(direction):
    return "fall" if direction == "rise" else "rise"


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    """Q of one copy after its related edge, in seconds.

    Delays run from the related edge's 50% crossing to Q's crossings of 50% and 90% of its
    swing towards the kind's value. back is the time at which Q then crossed 90% the other
    way. The excursion is Q's largest distance from its starting rail, as a share of vdd,
    from the start of the related ramp to the end of the deck.
    """

    related:   float
    half:      float = None
    most:      float = None
    back:      float = None
    excursion: float = 0.0
    edge:      float = None


def response(waves, copy, times, vdd, conventions):
    kind = copy.kind
    time, output, related = waves.time, waves.vector(copy.output), waves.vector(copy.related)
    where = f"{waves.folder}: copy {copy.tag} ({kind.name})"

    # related edge
    direction = copy.direction
    level = vdd * getattr(conventions, f"input_threshold_pct_{direction}") / 100
    opens = times.edge - times.clock_ramp / 2
    at = crossing(time, related, level, direction, times.edge - times.clock_ramp)
    if at is None or abs(at - times.edge) > 1e-3 * times.clock_ramp:
        shown = "never" if at is None else f"at {at / NS:.4f} ns"
        raise BenchError(f"{where}: the related input crosses 50% {shown}, where the deck puts its edge "
                         f"at {times.edge / NS:.4f} ns")

    # starting state
    rail = kind.start * vdd
    if abs(numpy.interp(opens, time, output) - rail) > EXCURSION_SHARE * vdd:
        raise BenchError(f"{where}: Q is not at {kind.start} when the related edge starts, so the copy's "
                         "state was not set")
    later = output[time >= opens]
    excursion = float(numpy.max(numpy.abs(later - rail))) / vdd if later.size else 0.0

    # crossings towards the value
    towards = "rise" if kind.value else "fall"
    half_level = vdd * getattr(conventions, f"output_threshold_pct_{towards}") / 100
    most_level = vdd * (CROSSING_SHARE if kind.value else 1 - CROSSING_SHARE)
    half = crossing(time, output, half_level, towards, at)
    most = crossing(time, output, most_level, towards, at)
    back = crossing(time, output, most_level, opposite(towards), most) if most is not None else None
    lower = vdd * getattr(conventions, f"slew_lower_threshold_pct_{towards}") / 100
    upper = vdd * getattr(conventions, f"slew_upper_threshold_pct_{towards}") / 100
    first, second = (lower, upper) if kind.value else (upper, lower)
    start = crossing(time, output, first, towards, at)
    end = crossing(time, output, second, towards, start) if start is not None else None
    return Response(at, None if half is None else half - at, None if most is None else most - at, back,
                    excursion, None if end is None else end - start)


def judge(kind, found, reference):
    """True where a copy passes.

    A toggling copy passes when Q reaches 50% and 90% of its swing no more than PUSH_OUT later
    than the reference does and never crosses back past 90%. A still copy passes when Q stays
    within EXCURSION_SHARE of vdd of its rail.
    """
    if kind.form == "still":
        return found.excursion <= EXCURSION_SHARE
    if found.half is None or found.most is None or found.back is not None:
        return False
    limit = 1 + PUSH_OUT
    return found.half <= limit * reference.half and found.most <= limit * reference.most


def settled(found, copy, folder):
    """A wide-margin copy's response, which must cross 50% and 90% in order and stay there."""
    if found.half is None or found.most is None or found.edge is None or found.back is not None:
        raise BenchError(f"{folder}: the wide-margin copy {copy.tag} ({copy.kind.name}) did not settle "
                         "before the deck's stop")
    if not 0 < found.half < found.most or found.edge <= 0:
        raise BenchError(f"{folder}: the wide-margin copy {copy.tag} gives delays of {found.half:.4g} s to "
                         f"50% and {found.most:.4g} s to 90% and an edge of {found.edge:.4g} s, out of order")
    return found


# ------------------------------------------------------------------------------
# Boundaries
# ------------------------------------------------------------------------------

BELOW, PLACED, ABOVE = "below", "placed", "above"


@dataclass(frozen=True)
class Boundary:
    place: str
    value: float = None

    def text(self):
        return f"{self.value:.7f}" if self.place == PLACED else self.place


def swept_offsets(value, floor=None):
    """Offsets in ns about a table value, and whether they start at a pulse's floor.

    A pulse is never narrower than its ramp time, so where the span would reach below the
    floor it starts at the floor and keeps its count of offsets.
    """
    offsets = [value + step * OFFSET_STEP_NS for step in range(-OFFSET_STEPS, OFFSET_STEPS + 1)]
    if floor is not None and offsets[0] < floor:
        return [floor + step * OFFSET_STEP_NS for step in range(2 * OFFSET_STEPS + 1)], True
    return offsets, False


def kind_boundary(offsets, passes, floored=False):
    """Least offset that passes with every larger offset passing.

    Where every offset passes, the boundary lies below the span, or at the floor where the
    span starts there; where the largest fails, it lies above.
    """
    if len(offsets) != len(passes) or not offsets:
        raise BenchError(f"{len(passes)} verdicts for {len(offsets)} offsets")
    if not passes[-1]:
        return Boundary(ABOVE)
    least = len(passes) - 1
    while least > 0 and passes[least - 1]:
        least -= 1
    if least > 0 or floored:
        return Boundary(PLACED, offsets[least])
    return Boundary(BELOW)


def table_boundary(boundaries):
    """The largest over a table's kinds; a kind below the span is the largest only where all are."""
    if any(boundary.place == ABOVE for boundary in boundaries):
        return Boundary(ABOVE)
    placed = [boundary.value for boundary in boundaries if boundary.place == PLACED]
    return Boundary(PLACED, max(placed)) if placed else Boundary(BELOW)


def error_ps(boundary, value):
    """Boundary less the table value, or UNPLACED_PS on the side where the sweep left it."""
    if boundary.place == PLACED:
        return (boundary.value - value) / PICOSECOND_NS
    return UNPLACED_PS if boundary.place == ABOVE else -UNPLACED_PS


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def slowest_pair(family, table):
    """The last related and last constrained slew of the index; one slew for a pulse."""
    related = table.index_1[-1]
    return (related, related) if family.pulse else (related, table.index_2[-1])


def value_at(table, family):
    return table.values[-1] if family.pulse else table.values[-1][-1]


def pair_tag(ctx, family, pair):
    return (f"{ctx.cell.short}-{family.tag.replace(' ', '-')}-offsets-{pair[0] * 1000:.4g}ps-"
            f"{pair[1] * 1000:.4g}ps")


def reference_phase(ctx, family, pair, tag):
    """The search's phase and the sweep's maximum step, from a deck of the wide-margin copies.

    The phase is three times the slower reference's delay to 90% plus half a clock ramp, and
    the step TRIAL_STEP_SHARE of the faster reference's 20 to 80% edge. The deck's own phase
    starts from a guess and doubles until each reference settles within a third of it. Its
    step starts from the Liberty's transition, or from FIRST_OUTPUT_NS without one, and where
    the measured edge asks a finer step than the deck took, the deck runs again at that step.
    """
    ramp = ctx.ramp_time(pair[0])
    phase = WINDOW_FACTOR * (FIRST_DELAY_NS * NS + ramp / 2) + ramp / 2
    step = TRIAL_STEP_SHARE * (bench.reference_edge_ns(ctx, family, pair) or FIRST_OUTPUT_NS) * NS
    copies = reference_copies(family)
    nets = [net for copy in copies for net in copy.vectors]
    doublings, reruns = 0, 0
    while True:
        times = timeline(ctx, pair, phase)
        name = f"{tag}-references-w{doublings}-s{reruns}"
        deck, stop = sweep_deck(ctx, family, pair, times, copies, step, "wide-margin references")
        folder = run_decks(ctx, {name: deck}, {name: doublings})[name]
        waves = read_waves(folder, nets, stop)
        found = [response(waves, copy, times, ctx.vdd, ctx.conventions) for copy in copies]

        short = any(item.most is None or item.back is not None or item.edge is None for item in found)
        if short or WINDOW_FACTOR * max(item.most for item in found) > phase:
            if doublings == PHASE_DOUBLINGS:
                raise BenchError(f"{folder}: the wide-margin copies still do not settle within a third of "
                                 f"a {phase / NS:.4g} ns phase after {PHASE_DOUBLINGS} doublings")
            phase, doublings = 2 * phase, doublings + 1
            continue
        for copy, item in zip(copies, found):
            settled(item, copy, folder)

        edge = min(item.edge for item in found)
        if step > TRIAL_STEP_SHARE * edge * (1 + 1e-9):
            if reruns == STEP_RERUNS:
                raise BenchError(f"{folder}: the step is still over {TRIAL_STEP_SHARE:g} of the "
                                 f"{edge / NS * 1000:.4g} ps output edge after {STEP_RERUNS} reruns")
            step, reruns = TRIAL_STEP_SHARE * edge, reruns + 1
            continue
        return WINDOW_FACTOR * max(item.most for item in found) + ramp / 2, TRIAL_STEP_SHARE * edge


@dataclass
class KindSweep:
    kind:     object
    offsets:  list
    passes:   list
    boundary: Boundary

    @property
    def pattern(self):
        return "".join("+" if passed else "-" for passed in self.passes)


@dataclass
class TableSweep:
    cell:     str
    family:   str
    arc:      str
    pair:     tuple
    liberty:  float
    kinds:    list
    boundary: Boundary

    @property
    def error_ps(self):
        return error_ps(self.boundary, self.liberty)


def sweep_family(ctx, family, tables):
    """Every kind of a family at its slowest pair, one deck a kind, judged against the
    references of the same deck."""
    pair = slowest_pair(family, next(iter(tables.values())))
    tag = pair_tag(ctx, family, pair)
    phase, max_step = reference_phase(ctx, family, pair, tag)
    times = timeline(ctx, pair, phase)
    floor = times.clock_ramp / NS if family.pulse else None

    plans, decks = {}, {}
    for kind in family.kinds:
        offsets, floored = swept_offsets(value_at(tables[kind.table], family), floor)
        copies = [Copy(f"s{number}", kind, offset) for number, offset in enumerate(offsets)]
        copies += reference_copies(family)
        name = f"{tag}-{kind.name}"
        deck, stop = sweep_deck(ctx, family, pair, times, copies, max_step, f"{kind.name} at {len(offsets)} offsets")
        plans[kind.name] = (offsets, floored, copies, stop)
        decks[name] = deck
    folders = run_decks(ctx, decks)

    swept = {}
    for kind in family.kinds:
        offsets, floored, copies, stop = plans[kind.name]
        folder = folders[f"{tag}-{kind.name}"]
        waves = read_waves(folder, [net for copy in copies for net in copy.vectors], stop)
        found = {copy.tag: response(waves, copy, times, ctx.vdd, ctx.conventions) for copy in copies}
        references = {copy.kind.name: settled(found[copy.tag], copy, folder)
                      for copy in copies if copy.kind.moved in REFERENCES}
        if kind.form != "still" and kind.reference not in references:
            raise BenchError(f"{folder}: {kind.name} is timed against {kind.reference}, which the deck lacks")
        passes = [judge(kind, found[copy.tag], references.get(kind.reference))
                  for copy in copies if copy.kind is kind]
        swept[kind.name] = KindSweep(kind, offsets, passes, kind_boundary(offsets, passes, floored))

    rows = []
    for table, liberty in tables.items():
        kinds = [swept[kind.name] for kind in family.kinds if kind.table == table]
        rows.append(TableSweep(ctx.cell.short, family.tag, bench.arc_name(family, table), pair,
                               value_at(liberty, family), kinds,
                               table_boundary([item.boundary for item in kinds])))
    return rows


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_bench(library, locked, setting, pool, stream=None):
    stream = stream or sys.stdout
    cases = [(ctx, family, tables) for ctx, families in bench.cell_cases(library, locked, setting, pool, stream)
             for family, tables in families]

    with ThreadPoolExecutor(max_workers=len(cases)) as executor:
        rows = [row for found in executor.map(lambda case: sweep_family(*case), cases) for row in found]

    figure = max(abs(row.error_ps) for row in rows)
    print_kinds(rows, stream)
    print_tables(rows, stream)
    print("", file=stream)
    pins.print_cost(pool, stream)
    print(f"offset_error_ps = {figure:.4f}", file=stream)
    return {"offset_error_ps": figure}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_kinds(rows, stream):
    print(f"\nEach kind swept at the slowest constrained ramp of its family, one copy of the cell an offset, "
          f"{2 * OFFSET_STEPS + 1} offsets {OFFSET_STEP_NS / PICOSECOND_NS:g} ps apart about the Liberty value T, "
          f"or up from the ramp-time floor of a pulse, in decks whose settle times and stop are {SETTLE:g} times "
          "the search's. passes reads from the least offset up, + for a pass and - for a fail, and the "
          "boundary is the least passing offset above the last failing one.", file=stream)
    print(f"{'cell':<10} {'arc':<26} {'related (ns)':>12} {'constrained (ns)':>16} {'kind':<20} "
          f"{'from (ns)':>10} {'passes':<9} {'boundary (ns)':>13}", file=stream)
    for row in rows:
        for item in row.kinds:
            print(f"{row.cell:<10} {row.arc:<26} {row.pair[0]:>12.4f} {row.pair[1]:>16.4f} {item.kind.name:<20} "
                  f"{item.offsets[0]:>10.5f} {item.pattern:<9} {item.boundary.text():>13}", file=stream)


def print_tables(rows, stream):
    print(f"\nEach table's boundary is the largest over its kinds, and its error is the boundary less T. "
          f"A table that the sweep leaves below or above its span counts as {UNPLACED_PS:g} ps, one step "
          f"more than the span of {SPAN_PS:g} ps.", file=stream)
    print(f"{'cell':<10} {'family':<22} {'arc':<26} {'related (ns)':>12} {'constrained (ns)':>16} "
          f"{'T (ns)':>10} {'boundary (ns)':>13} {'error (ps)':>10}", file=stream)
    for row in rows:
        print(f"{row.cell:<10} {row.family:<22} {row.arc:<26} {row.pair[0]:>12.4f} {row.pair[1]:>16.4f} "
              f"{row.liberty:>10.7f} {row.boundary.text():>13} {row.error_ps:>+10.2f}", file=stream)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None, environment=None):
    return pins.bench_main("offsets", "Liberty setup, hold and pulse width against fixed offset sweeps judged "
                           "apart from the search", run_bench, argv, environment, (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
