# ------------------------------------------------------------------------------
# constraints.py   Setup, hold and pulse width by lockstep searches
# ------------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy

from fortick.characterise import delay, grid
from fortick.characterise.context import NS, PF
from fortick.characterise.delay import MeasurementError, WindowTooShort
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_delay, spice_number

SLEWS_NS             = (0.01, 0.5, 1.5)
LOAD_PF              = grid.FIRST_LOAD_PF
PUSH_OUT             = 0.10
EXCURSION_SHARE      = 0.10
CROSSING_SHARE       = 0.90
RESOLUTION_NS        = 0.0001
ITERATIONS           = 24
EXPECTED_ITERATIONS  = 10
REACH_NS             = 0.6
PREPARE_SHARE        = 0.5
HIGH_PHASE_NS        = 1.0
LOW_PHASE_NS         = 2.0
STOP_SHARE           = 0.5
FIRST_STEP_NS        = 0.05
STEP_NS              = 0.01
TRIAL_STEP_SHARE     = 0.14
STEP_PER_SLEW        = 0.2
CLAMP_SHARE          = 0.45
GUARD_SHARE          = 0.1
GUARD_WIDTHS         = 10
MODEL_PUSH_OUT       = 0.01
PREDICTION_POINTS    = 9
GRID_MATCH           = 1e-6
ADDED_PER_AXIS       = 5
WINDOW_DOUBLINGS     = delay.WINDOW_DOUBLINGS
SEEDED_STEP_SHARE    = 0.99


# ------------------------------------------------------------------------------
# Search kinds
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Kind:
    """One search of a lockstep deck.

    value is the level that Q must capture or keep. A toggling trial starts Q at the other
    level, a still trial starts it at value. moved names what the offset moves: the data edge
    before the clock (setup), the data edge after it (hold), the width of a high or low clock
    pulse (high, low), the release of the clear before the clock (recovery) or after it
    (removal), or the width of a low pulse on the clear (clear). side holds the levels of
    other pins, and against names the wide-margin copy that a toggling trial is timed against.
    """

    name:        str
    timing_type: str
    constraint:  str
    form:        str
    value:       int
    moved:       str
    side:        tuple = ()
    against:     str = ""

    @property
    def start(self):
        return self.value if self.form == "still" else 1 - self.value

    @property
    def table(self):
        return (self.timing_type, self.constraint)

    @property
    def reference(self):
        return self.against or f"reference_{self.value}"


FLOP_DATA = (
    Kind("setup_rise",       "setup_rising", "rise_constraint", "toggle", 1, "setup"),
    Kind("setup_fall",       "setup_rising", "fall_constraint", "toggle", 0, "setup"),
    Kind("hold_rise_toggle", "hold_rising",  "rise_constraint", "toggle", 0, "hold"),
    Kind("hold_rise_still",  "hold_rising",  "rise_constraint", "still",  0, "hold"),
    Kind("hold_fall_toggle", "hold_rising",  "fall_constraint", "toggle", 1, "hold"),
    Kind("hold_fall_still",  "hold_rising",  "fall_constraint", "still",  1, "hold"),
)

FLOP_CLOCK = (
    Kind("high_capture_1", "min_pulse_width", "rise_constraint", "toggle", 1, "high"),
    Kind("high_capture_0", "min_pulse_width", "rise_constraint", "toggle", 0, "high"),
    Kind("low_capture_1",  "min_pulse_width", "fall_constraint", "toggle", 1, "low"),
    Kind("low_capture_0",  "min_pulse_width", "fall_constraint", "toggle", 0, "low"),
)

# Recovery captures a 1 on the edge after the release; removal keeps the cleared 0 through it
CLEAR_RELEASE = (
    Kind("recovery_rise", "recovery_rising", "rise_constraint", "toggle", 1, "recovery"),
    Kind("removal_rise",  "removal_rising",  "rise_constraint", "still",  0, "removal"),
)

# A low pulse on the clear must pull Q low and hold it there, with the clock high, where the
# master holds the captured 1, and with the clock low and D high, where the master follows D
CLEAR_PULSE = (
    Kind("clear_clock_high", "min_pulse_width", "fall_constraint", "toggle", 0, "clear",
         (("CLK", 1), ("D", 1)), "clear_reference_high"),
    Kind("clear_clock_low",  "min_pulse_width", "fall_constraint", "toggle", 0, "clear",
         (("CLK", 0), ("D", 1)), "clear_reference_low"),
)

# Copies that capture with a wide margin, whose delays the push-out is taken against
REFERENCES = (
    Kind("reference_1", "", "", "toggle", 1, "reference"),
    Kind("reference_0", "", "", "toggle", 0, "reference"),
)

# Copies that the clear pulls low and holds low, in each side state of the clear pulse
CLEAR_REFERENCES = (
    Kind("clear_reference_high", "", "", "toggle", 0, "clear_reference", (("CLK", 1), ("D", 1))),
    Kind("clear_reference_low",  "", "", "toggle", 0, "clear_reference", (("CLK", 0), ("D", 1))),
)

# The arc of the seed library that times each kind of wide-margin copy
REFERENCE_ARCS = {"reference": "rising_edge", "clear_reference": "clear"}

# Where a search starts on the first slew pair of a table, before any neighbour is known
FIRST_SEEDS_NS = {"setup": 0.1, "hold": 0.0, "high": 0.0, "low": 0.0, "recovery": 0.1, "removal": 0.0,
                  "clear": 0.0}


@dataclass(frozen=True)
class Family:
    """The searches of one constrained pin, run in lockstep at each slew pair, with other
    inputs of the cell held at the levels of held."""

    pin:        str
    related:    str
    kinds:      tuple
    pulse:      bool = False
    held:       tuple = ()
    references: tuple = REFERENCES

    @property
    def tag(self):
        return f"{self.pin} {'pulse width' if self.pulse else 'constraints'}"

    @property
    def tables(self):
        found = []
        for kind in self.kinds:
            if kind.table not in found:
                found.append(kind.table)
        return found


RELEASED = (("RESET_B", 1),)

FAMILIES = {
    "flop": (Family("D", "CLK", FLOP_DATA), Family("CLK", "CLK", FLOP_CLOCK, pulse=True)),
    "flop_clear": (
        Family("D",       "CLK",     FLOP_DATA,     held=RELEASED),
        Family("RESET_B", "CLK",     CLEAR_RELEASE, held=RELEASED),
        Family("CLK",     "CLK",     FLOP_CLOCK,    pulse=True, held=RELEASED),
        Family("RESET_B", "RESET_B", CLEAR_PULSE,   pulse=True, references=CLEAR_REFERENCES),
    ),
}


def families(cell):
    if cell.kind not in FAMILIES:
        raise MeasurementError(f"{cell.name}: no constraint searches for kind {cell.kind}")
    return FAMILIES[cell.kind]


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    """A judged trial; score is its figure less the limit, None where it gives no figure."""

    passed: bool
    score:  float
    note:   str


def finite_value(values, name, where):
    value = values.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasurementError(f"{where}: measure {name} is missing or not a number ({value!r})")
    return value


def optional_value(values, name, where):
    return finite_value(values, name, where) if name in values else None


def push_out(delays, reference):
    """Largest share by which the 50% and 90% delays exceed those of the reference."""
    return max(delays[0] / reference[0], delays[1] / reference[1]) - 1.0


def judge(kind, values, copy, reference, vdd, where):
    """Pass or fail of one copy.

    A toggling trial passes when Q crosses 50% and 90% of its swing no more than PUSH_OUT
    later than the reference does, and never crosses back past the 90% level before the
    deck ends. A still trial passes when Q stays within EXCURSION_SHARE of vdd of its rail.
    """
    if kind.form == "still":
        peak = finite_value(values, f"peak_{copy}", where)
        excursion = (peak if kind.value == 0 else vdd - peak) / vdd
        return Outcome(excursion <= EXCURSION_SHARE, excursion - EXCURSION_SHARE,
                       f"excursion {100 * excursion:.1f}% of vdd")

    half = optional_value(values, f"half_{copy}", where)
    most = optional_value(values, f"most_{copy}", where)
    back = optional_value(values, f"back_{copy}", where)
    if half is None or most is None:
        return Outcome(False, None, "Q did not cross 90% of its swing")
    if half <= 0 or most <= 0:
        raise MeasurementError(f"{where}: copy {copy} gives a delay of {half:.4g} s to 50% and "
                               f"{most:.4g} s to 90%, not after the clock")
    if back is not None:
        return Outcome(False, None, f"Q moved back past 90% at {back / NS:.4f} ns")
    share = push_out((half, most), reference[kind.reference])
    return Outcome(share <= PUSH_OUT, share - PUSH_OUT, f"push-out {100 * share:.2f}%")


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

@dataclass
class Search:
    """Bracket, then a safeguarded secant step, on one offset in ns.

    A trial passes for offsets above the boundary. The result is the least passing offset
    of a bracket no wider than RESOLUTION_NS. low and high bound the offsets; a search whose
    floor is set ends at low when a trial there passes. besides counts the trials that a seeded
    opening ran beside the seed, which do not double the widening step.
    """

    kind:     Kind
    seed:     float
    step:     float
    low:      float
    high:     float
    floor:    bool = False
    trials:   list = field(default_factory=list)
    result:   float = None
    floored:  bool = False
    bounded:  str = ""
    failure:  str = ""
    brackets: list = field(default_factory=list)
    besides:  int = 0

    @property
    def closed(self):
        return self.result is not None or bool(self.failure)

    def bracket(self):
        """Greatest failing offset and the least passing offset above it."""
        fails = [offset for offset, outcome in self.trials if not outcome.passed]
        fail = max(fails) if fails else None
        passes = [offset for offset, outcome in self.trials
                  if outcome.passed and (fail is None or offset > fail)]
        return fail, (min(passes) if passes else None)

    def score(self, offset):
        return next(outcome.score for at, outcome in self.trials if at == offset)

    def record(self, offset, outcome):
        self.trials.append((offset, outcome))

    def next_offset(self):
        """The next offset to try, or None once the search has closed or failed."""
        if self.closed:
            return None
        if len(self.trials) >= ITERATIONS:
            fail, passing = self.bracket()
            self.failure = (f"not closed after {ITERATIONS} trials, bracket "
                            f"{describe(fail)} to {describe(passing)} ns")
            return None
        if not self.trials:
            return min(max(self.seed, self.low), self.high)

        fail, passing = self.bracket()
        if passing is None:
            return self.widen(fail, +1)
        if fail is None:
            if passing <= self.low and self.floor:
                self.result, self.floored = self.low, True
                return None
            return self.widen(passing, -1)
        width = passing - fail
        if width <= RESOLUTION_NS * (1 + 1e-9):
            self.result = passing
            return None
        return self.inside(fail, passing)

    def widen(self, offset, direction):
        """A step past the furthest trial, doubled on each trial that fails to bracket."""
        limit = self.high if direction > 0 else self.low
        if offset == limit:
            side = "fails" if direction > 0 else "passes"
            self.failure = f"every trial {side} up to the offset limit of {limit:.4f} ns"
            return None
        widening = len(self.trials) - 1 - self.besides
        candidate = offset + direction * self.step * 2 ** widening
        return min(candidate, limit) if direction > 0 else max(candidate, limit)

    def inside(self, fail, passing):
        """Root of a hyperbola through two push-outs of a toggling search, else the middle.

        The push-out of a flop grows without bound as the offset nears the point where the
        capture fails, so a secant on its inverse, a hyperbola in the push-out, closes in far
        fewer trials than one on the push-out itself. A root outside the bracket, or a bracket
        that did not halve over the last two trials, takes the middle. While the bracket is
        wider than GUARD_WIDTHS resolutions, a trial keeps GUARD_SHARE of it from either end,
        so that a root that lands beside a trial still narrows the bracket. A secant trial
        aims CLAMP_SHARE of the resolution past the root, away from the end that the last
        trial moved, so that the next trial can close the bracket from the other side. A still
        trial's excursion jumps from near zero to the far rail, so its search bisects.
        """
        width = passing - fail
        middle = fail + width / 2
        self.brackets.append((fail, passing))
        candidate = middle
        points = self.model_points()
        if points is not None:
            (x1, p1), (x2, p2) = points
            asymptote = (p1 * x1 - p2 * x2) / (p1 - p2)
            root = asymptote + p1 * (x1 - asymptote) / PUSH_OUT
            if fail < root < passing:
                candidate = root
        if len(self.brackets) >= 3:
            earlier = self.brackets[-3]
            if width > (earlier[1] - earlier[0]) / 2:
                candidate = middle
        margin = min(CLAMP_SHARE * RESOLUTION_NS, width / 2)
        if candidate != middle:
            candidate += -margin if self.trials[-1][1].passed else margin
        guard = max(margin, GUARD_SHARE * width) if width > GUARD_WIDTHS * RESOLUTION_NS else margin
        return min(max(candidate, fail + guard), passing - guard)

    def model_points(self):
        """The two (offset, push-out) points whose push-outs lie nearest the limit, or None.

        Near the boundary the push-out of either side follows the hyperbola closely, while a
        push-out below MODEL_PUSH_OUT is mostly the noise of the step and says little about
        where the curve bends.
        """
        if self.kind.form != "toggle":
            return None
        found = sorted((abs(outcome.score), offset, outcome.score + PUSH_OUT) for offset, outcome in self.trials
                       if outcome.score is not None and outcome.score + PUSH_OUT >= MODEL_PUSH_OUT)
        if len(found) < 2:
            return None
        (_, x1, p1), (_, x2, p2) = found[:2]
        if p1 == p2:
            return None
        return (x1, p1), (x2, p2)


def describe(offset):
    return "none" if offset is None else f"{offset:.4f}"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Settle:
    """Multiples of the settle times of a frame, 1 as built.

    high scales the prepare pulse's high phase, low the low phase before the capturing edge,
    and stop the time that a deck runs on after its capturing edge and after its latest moved
    ramp. The doubling runs set each to 2 in turn.
    """

    high: float = 1.0
    low:  float = 1.0
    stop: float = 1.0


BUILT = Settle()


@dataclass(frozen=True)
class Frame:
    """Edge times of one lockstep deck in seconds, by the 50% point of each ramp.

    The prepare edge stores the starting value, and the clock falls again at fall. The data
    takes its captured value at data_set, every searched edge lies within reach of the
    measured edge, and the deck runs on for STOP_SHARE of tail after that edge and for tail
    after the latest moved ramp. The edges that only set the state before the searched ones
    take the fast ramp of the smallest index slew.
    """

    clock_slew: float
    data_slew:  float
    clock_ramp: float
    data_ramp:  float
    fast_ramp:  float
    phase:      float
    reach:      float
    prepare:    float
    fall:       float
    data_set:   float
    edge:       float
    tail:       float
    stop:       float


def frame(ctx, clock_slew, data_slew, phase, settle=BUILT):
    """The earliest searched edge comes after the prepare pulse's fall, after a low pulse's
    widest start, and a full ramp after data_set, and the measured edge a full ramp after the
    fall, so that no pulse is narrower than its ramps. The clock stays low for at least
    LOW_PHASE_NS before the measured edge, so that the master has taken its value long before
    it. Doubling that phase still moves some entries at slow ramps by up to a picosecond, as
    fortick doubling and the offsets bench measure."""
    clock_ramp, data_ramp = ctx.ramp_time(clock_slew), ctx.ramp_time(data_slew)
    fast = ctx.ramp_time(SLEWS_NS[0])
    reach = REACH_NS * NS + (clock_ramp + data_ramp) / 2
    prepare = delay.FIRST_EDGE_NS * NS + fast
    high = settle.high * max(PREPARE_SHARE * phase, fast, HIGH_PHASE_NS * NS)
    fall = prepare + high
    data_set = prepare + high / 2 + fast / 2
    earliest = max(fall + (fast + data_ramp) / 2, data_set + max(fast, data_ramp), prepare + max(fast, clock_ramp))
    low = max(earliest + reach, fall + max(fast, clock_ramp), fall + LOW_PHASE_NS * NS) - fall
    edge = fall + settle.low * low
    tail = settle.stop * phase
    return Frame(clock_slew, data_slew, clock_ramp, data_ramp, fast, phase, reach, prepare, fall, data_set,
                 edge, tail, edge + STOP_SHARE * tail)


def bounds(kind, times):
    """Least and greatest offset in ns that a search may try."""
    reach = times.reach / NS
    if kind.moved in ("high", "low", "clear"):
        return times.clock_ramp / NS, reach
    return -reach, reach


def copy_lines(ctx, family, copy, kind, offset, times):
    """Sources, instance and load of one copy, with offset in ns; returns the lines, the related
    net and edge that time the copy, and its output net."""
    clock, data = "CLK", "D"
    clock_ramp, data_ramp, fast = times.clock_ramp, times.data_ramp, times.fast_ramp
    shift = offset * NS
    initial = {pin: level for pin, level in family.held}
    initial.update({clock: 0, data: kind.start})
    if kind.moved in ("clear", "clear_reference"):
        initial.update({data: 1, "RESET_B": 1})
    if kind.moved in ("recovery", "removal"):
        # The asserted clear already holds Q low, and a copy that starts from the operating
        # point of these levels sees the settled cell. A clock pulse or a data edge while the
        # clear is low leaves a node that settles over nanoseconds, and such copies put removal
        # at CLK 255 ps and RESET_B 1 ns 96 ps short.
        initial.update({data: 1, "RESET_B": 0})
    schedule = Schedule(ctx.vdd, initial, suffix=f"_{copy}")
    related = (schedule.net(clock), "rise")
    if kind.moved not in ("recovery", "removal"):
        schedule.at(times.prepare, fast, **{clock: 1})

    if kind.moved == "low":
        schedule.at(times.data_set, fast, **{data: kind.value})
        schedule.at(times.edge - shift, clock_ramp, **{clock: 0})
        schedule.at(times.edge, clock_ramp, **{clock: 1})
    elif kind.moved in ("clear", "clear_reference"):
        side = dict(kind.side)
        schedule.at(times.fall, fast, **{clock: side[clock]})
        schedule.at(times.edge, clock_ramp, RESET_B=0)
        if kind.moved == "clear":
            schedule.at(times.edge + shift, clock_ramp, RESET_B=1)
        related = (schedule.net("RESET_B"), "fall")
    else:
        if kind.moved not in ("recovery", "removal"):
            schedule.at(times.fall, fast, **{clock: 0})
        if kind.moved == "setup":
            schedule.at(times.edge - shift, data_ramp, **{data: kind.value})
        elif kind.moved not in ("recovery", "removal"):
            schedule.at(times.data_set, fast, **{data: kind.value})
        if kind.moved == "recovery":
            schedule.at(times.edge - shift, data_ramp, RESET_B=1)
        schedule.at(times.edge, clock_ramp, **{clock: 1})
        if kind.moved == "hold":
            schedule.at(times.edge + shift, data_ramp, **{data: 1 - kind.value})
        if kind.moved == "removal":
            schedule.at(times.edge + shift, data_ramp, RESET_B=1)
        if kind.moved == "high":
            schedule.at(times.edge + shift, clock_ramp, **{clock: 0})

    nets = ctx.supply_nets()
    nets.update({pin: schedule.net(pin) for pin in initial})
    output = f"q_{copy}"
    nets.update({pin: output for pin in ctx.cell.outputs})
    lines = schedule.lines() + [ctx.instance(copy, nets), f"cl_{copy} {output} 0 {LOAD_PF * PF:.6g}"]
    return lines, related, output


def copy_measures(ctx, copy, kind, related, output, times):
    """Delays to 50% and 90% and the first move back, or the furthest excursion of a still copy.

    A reference copy also gives its 20 to 80% output edge, which sets the step of the trials.
    """
    c = ctx.conventions
    after = times.edge - times.clock_ramp
    if kind.form == "still":
        extreme = "max" if kind.value == 0 else "min"
        return [f".meas tran peak_{copy} {extreme} v({output}) "
                f"from={spice_number(times.edge - times.clock_ramp / 2)} to={spice_number(times.stop)}"]
    related_net, related_edge = related
    edge = "rise" if kind.value else "fall"
    back = "fall" if kind.value else "rise"
    half = ctx.level(c.output_threshold_pct_rise if kind.value else c.output_threshold_pct_fall)
    most = ctx.vdd * (CROSSING_SHARE if kind.value else 1 - CROSSING_SHARE)
    start = ctx.level(getattr(c, f"input_threshold_pct_{related_edge}"))
    measures = [
        measure_delay(f"half_{copy}", related_net, related_edge, output, edge, after, start, half),
        measure_delay(f"most_{copy}", related_net, related_edge, output, edge, after, start, most),
        f".meas tran back_{copy} when v({output})={spice_number(most)} {back}=1 td={spice_number(after)}",
    ]
    if kind.moved in ("reference", "clear_reference"):
        low = ctx.level(c.slew_lower_threshold_pct_rise if kind.value else c.slew_upper_threshold_pct_fall)
        high = ctx.level(c.slew_upper_threshold_pct_rise if kind.value else c.slew_lower_threshold_pct_fall)
        measures.append(measure_delay(f"edge_{copy}", output, edge, output, edge, after, low, high))
    return measures


def copy_tag(copy, kind):
    """Measure suffix of a copy; ngspice runs a measure's name into its value past 20
    characters, so a wide-margin copy takes a short tag."""
    if kind.moved in ("reference", "clear_reference"):
        return "ref" + kind.name.split("_")[-1]
    return str(copy)


def deck_stop(times, trials):
    """STOP_SHARE of the tail after the capturing edge, or the whole tail after the end of the
    latest ramp that a copy moves after that edge, where that comes later.

    A slow data or clear ramp that starts before the clock can end well after it, and what it
    does to Q shows only then, so a deck that stopped soon after the clock would pass a trial
    that fails. The trailing edge of a high clock pulse or of a clear pulse counts the same.
    """
    ramps = {"hold": times.data_ramp, "removal": times.data_ramp, "high": times.clock_ramp,
             "clear": times.clock_ramp}
    latest = [times.edge + offset * NS + ramps[kind.moved] / 2 + times.tail
              for kind, offset in trials if kind.moved in ramps]
    return max([times.stop] + latest)


def lockstep_deck(ctx, family, times, trials, max_step):
    """One copy of the cell for each (kind, offset) trial, all at one slew pair."""
    times = replace(times, stop=deck_stop(times, trials))
    body, measures, may_fail = [], [], []
    for copy, (kind, offset) in enumerate(trials):
        tag = copy_tag(copy, kind)
        lines, related, output = copy_lines(ctx, family, tag, kind, offset, times)
        body += lines
        measures += copy_measures(ctx, tag, kind, related, output, times)
        if kind.form == "toggle":
            may_fail += [f"half_{tag}", f"most_{tag}", f"back_{tag}"]
        if kind.moved in ("reference", "clear_reference"):
            may_fail.append(f"edge_{tag}")
    searched = sum(kind.moved not in ("reference", "clear_reference") for kind, _ in trials)
    what = f"{searched} searches" if searched else "wide-margin references"
    title = (f"{family.pin} against {family.related}, {what}, related slew {times.clock_slew:g} ns, "
             f"constrained slew {times.data_slew:g} ns")
    return ctx.deck("constraint", title, body, measures, times.stop, max_step, may_fail)


def read_reference(values, family, times, where):
    """50% and 90% delays of the wide-margin copies by name, and their fastest edge in ns."""
    reference, edges = {}, []
    for kind in family.references:
        tag = copy_tag(None, kind)
        if any(f"{name}_{tag}" not in values for name in ("half", "most", "edge")) or f"back_{tag}" in values:
            raise WindowTooShort(f"{where}: the wide-margin copy {tag} did not settle within a "
                                 f"phase of {times.phase / NS:.4g} ns")
        half, most = finite_value(values, f"half_{tag}", where), finite_value(values, f"most_{tag}", where)
        edge = finite_value(values, f"edge_{tag}", where)
        if not 0 < half < most or edge <= 0:
            raise MeasurementError(f"{where}: {tag} delays of {half:.4g} s to 50% and {most:.4g} s to "
                                   f"90% and an edge of {edge:.4g} s are out of order")
        if delay.WINDOW_FACTOR * most > times.phase:
            raise WindowTooShort(f"{where}: the wide-margin copy {tag} needs a phase of "
                                 f"{delay.WINDOW_FACTOR * most / NS:.4g} ns, longer than "
                                 f"{times.phase / NS:.4g} ns")
        reference[kind.name] = (half, most)
        edges.append(edge / NS)
    return reference, min(edges)


# ------------------------------------------------------------------------------
# Slew pairs
# ------------------------------------------------------------------------------

def pair_name(tag, pair, doublings, iteration):
    return (f"{tag.replace(' ', '-')}-{pair[0] * 1000:.4g}ps-{pair[1] * 1000:.4g}ps"
            f"-w{doublings}-i{iteration}")


def outranked(searches):
    """Stops each open search whose boundary lies below another of its table's.

    A table takes the largest result over its kinds, so once a search has passed at an offset
    where another of the same table has failed, its own boundary can no longer be the one
    written. It stops there with that passing offset, an upper bound, as its result.
    """
    for search in searches:
        if search.closed:
            continue
        _, passing = search.bracket()
        for other in searches:
            if other is search or other.kind.table != search.kind.table or other.failure:
                continue
            failing, _ = other.bracket()
            if passing is not None and failing is not None and passing <= failing:
                search.result, search.bounded = passing, other.kind.name
                break


def trial_step(output_edge_ns):
    """TRIAL_STEP_SHARE of the output's 20 to 80% edge.

    The clock and data ramps are straight lines between breakpoints, so unlike the delay
    points the input slew sets no step here. A trial is judged against a reference copy run at
    the same step, so much of the step's error in the crossing times cancels. At four slew
    pairs of the D searches of dfxtp_4 at tt_025C_1v80, run from a script outside the
    repository with the same seeds, a share of 0.14 moved each setup and hold result by at
    most 0.16 ps from a share of 0.07 and took 58% of its job CPU, while 0.25 moved them by up
    to 0.51 ps.
    """
    return TRIAL_STEP_SHARE * output_edge_ns * NS


def trial_phase(ctx, clock_slew, reference):
    """Three times the slower reference's delay to 90%, after the excursion check opens half a
    clock ramp before the edge, and at least one ramp."""
    ramp = ctx.ramp_time(clock_slew)
    slowest = max(most for _, most in reference.values())
    return max(delay.WINDOW_FACTOR * slowest + ramp / 2, ramp)


def references(ctx, family, pair, tag, edge_ns=None, settle=BUILT):
    """Reference delays and output edge of a pair, doubling the phase until they settle.

    The step follows edge_ns, the fastest output edge that the family has measured so far at
    its one load, or a low line before any. Where the pair's own edge turns out faster than
    that, the job runs again once with the step that the edge sets.
    """
    doublings, rerun = 0, 0
    step = trial_step(edge_ns if edge_ns else delay.LOW_EDGE_NS + delay.LOW_EDGE_NS_PF * LOAD_PF)
    while True:
        phase = delay.window_s(ctx, pair[0], LOAD_PF) * 2 ** doublings
        times = frame(ctx, pair[0], pair[1], phase, settle)
        name = pair_name(tag, pair, doublings, 0) + (f"-s{rerun}" if rerun else "")
        deck = lockstep_deck(ctx, family, times, [(kind, 0.0) for kind in family.references], step)
        values = ctx.run({name: deck}, item=tag, attempts={name: doublings})[name]
        try:
            reference, edge = read_reference(values, family, times, f"{ctx.runs / name}")
        except WindowTooShort as error:
            if doublings == WINDOW_DOUBLINGS:
                raise MeasurementError(f"{error}; still short after {WINDOW_DOUBLINGS} doublings") from error
            doublings += 1
            continue
        if step > trial_step(edge) * (1 + 1e-9):
            if rerun == delay.STEP_RERUNS:
                raise MeasurementError(f"{ctx.runs / name}: the reference step is still over the share of its "
                                       f"{edge * 1000:.4g} ps edge after {rerun} reruns")
            step, rerun = trial_step(edge), rerun + 1
            continue
        return doublings, reference, edge


def new_searches(family, times, seeds, steps):
    searches = []
    for kind in family.kinds:
        low, high = bounds(kind, times)
        searches.append(Search(kind, seeds[kind.name], steps[kind.name], low, high, floor=family.pulse))
    return searches


def search_pair(ctx, family, pair, seeds, steps, tag, edge_ns=None, settle=BUILT, seeded=False):
    """Every search of a family at one (related, constrained) slew pair, one job an iteration.

    A first job of the wide-margin copies gives the reference delays and the output edge that
    sets the step of every trial. Where every seed comes from the seed library (seeded) and
    its delay tables give the references, the pair opens instead with one job that holds the
    wide-margin copies and each seed with the offset one resolution below it, which closes
    every search whose seed holds.
    """
    estimate = estimated_references(ctx, family, pair) if seeded else None
    opening = seeded_opening(ctx, family, pair, seeds, steps, tag, estimate, settle) if estimate else None
    if opening and opening["accepted"]:
        doublings, reference, edge = 0, opening["reference"], opening["edge"]
        times, searches, max_step, iteration = opening["times"], opening["searches"], opening["max_step"], 1
    else:
        doublings, reference, edge = references(ctx, family, pair, tag, edge_ns, settle)
        times = frame(ctx, pair[0], pair[1], trial_phase(ctx, pair[0], reference), settle)
        searches = new_searches(family, times, seeds, steps)
        max_step, iteration = trial_step(edge), 0

    while True:
        trials = [(search, search.next_offset()) for search in searches]
        trials = [(search, offset) for search, offset in trials if offset is not None]
        if not trials:
            break
        iteration += 1
        deck = lockstep_deck(ctx, family, times, [(search.kind, offset) for search, offset in trials], max_step)
        name = pair_name(tag, pair, doublings, iteration)
        values = ctx.run({name: deck}, item=tag, attempts={name: doublings})[name]
        for copy, (search, offset) in enumerate(trials):
            search.record(offset, judge(search.kind, values, copy, reference, ctx.vdd, f"{ctx.runs / name}"))
        outranked(searches)

    return {
        "iterations": iteration,
        "window_doublings": doublings,
        "seeded_opening": None if opening is None else opening["outcome"],
        "max_step_ps": round(max_step / NS * 1000, 4),
        "edge_ns": round(edge, 6),
        "phase_ns": round(times.phase / NS, 4),
        "reference_ns": {name: [round(item / NS, 6) for item in delays] for name, delays in reference.items()},
        "searches": {search.kind.name: {"result": search.result, "floored": search.floored,
                                        "bounded_by": search.bounded,
                                        "failure": search.failure, "trials": len(search.trials),
                                        "trace": [[round(offset, 7), outcome.passed, outcome.score]
                                                  for offset, outcome in search.trials]}
                     for search in searches},
    }


# ------------------------------------------------------------------------------
# Seeded pairs in one job
# ------------------------------------------------------------------------------

def estimated_references(ctx, family, pair):
    """Delays to 50% and 90% in s of each wide-margin copy at pair, and their fastest 20 to
    80% edge in ns, from the seed library's delay and transition tables at the related slew and
    the search load, or None where the library lacks a table.

    The transition stands for the edge, and the delay plus the whole transition for the delay
    to 90%, which a straight edge reaches after two thirds of it, so the frame errs long.
    """
    held = getattr(ctx, "seed_tables", None) or {}
    reference, edges = {}, []
    for kind in family.references:
        timing_type = REFERENCE_ARCS[kind.moved]
        outputs = [arc.output for arc in ctx.cell.arcs if arc.timing_type == timing_type]
        if not outputs:
            return None
        sense = "rise" if kind.value else "fall"
        found = [held.get((outputs[0], timing_type, name)) for name in (f"cell_{sense}", f"{sense}_transition")]
        if any(table is None or table[1] is None for table in found):
            return None
        half, edge = (grid.bilinear(*table, pair[0], LOAD_PF) for table in found)
        edge *= ctx.conventions.slew_derate_from_library
        if half <= 0 or edge <= 0:
            return None
        reference[kind.name] = (half * NS, (half + edge) * NS)
        edges.append(edge)
    return reference, min(edges)


def seeded_opening(ctx, family, pair, seeds, steps, tag, estimate, settle=BUILT):
    """The one job of a seeded pair: the wide-margin copies, and each search's seed with the
    offset one resolution below it where that lies within the search's bounds.

    The deck's phase and step follow the estimate, the step SEEDED_STEP_SHARE of the one that
    the estimated edge sets, so that it stays at or under the step of the pair's own edge. The
    trials stand only where the references that the deck measured need no longer phase and
    no finer step than the deck had; otherwise the pair runs as an unseeded one would, and
    this job is spent.
    """
    estimated, estimated_edge = estimate
    phase = trial_phase(ctx, pair[0], estimated)
    max_step = trial_step(SEEDED_STEP_SHARE * estimated_edge)
    times = frame(ctx, pair[0], pair[1], phase, settle)
    searches = new_searches(family, times, seeds, steps)

    trials = []
    for search in searches:
        first = search.next_offset()
        trials.append((search, first))
        beside = first - RESOLUTION_NS
        if beside >= search.low:
            trials.append((search, beside))

    copies = [(search.kind, offset) for search, offset in trials] + [(kind, 0.0) for kind in family.references]
    deck = lockstep_deck(ctx, family, times, copies, max_step)
    name = f"{pair_name(tag, pair, 0, 1)}-seeded"
    values = ctx.run({name: deck}, item=tag)[name]
    where = f"{ctx.runs / name}"
    opening = {"accepted": False, "times": times, "searches": searches, "max_step": max_step}
    try:
        reference, edge = read_reference(values, family, times, where)
    except WindowTooShort as error:
        return {**opening, "outcome": f"spent: {error}"}
    needed_phase, needed_step = trial_phase(ctx, pair[0], reference), trial_step(edge)
    if needed_phase > phase * (1 + 1e-9):
        return {**opening, "outcome": f"spent: the references need a phase of {needed_phase / NS:.4g} ns, "
                                      f"longer than the deck's {phase / NS:.4g} ns"}
    if max_step > needed_step * (1 + 1e-9):
        return {**opening, "outcome": f"spent: the references' {edge * 1000:.4g} ps edge needs a step under "
                                      f"{needed_step / NS * 1000:.4g} ps, finer than the deck's "
                                      f"{max_step / NS * 1000:.4g} ps"}

    for copy, (search, offset) in enumerate(trials):
        search.record(offset, judge(search.kind, values, copy, reference, ctx.vdd, where))
    for search in searches:
        search.besides = len(search.trials) - 1
    outranked(searches)
    return {**opening, "accepted": True, "reference": reference, "edge": edge, "outcome": "one job"}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def log_distance(first, second):
    return max(abs(math.log(a / b)) for a, b in zip(first, second))


def adjacent(pair, others, axes):
    """True where pair lies next to one of others on the merged axes, diagonals included."""
    positions = [{value: index for index, value in enumerate(axis)} for axis in axes]
    for other in others:
        if all(abs(position[a] - position[b]) <= 1 for position, a, b in zip(positions, pair, other)):
            return True
    return False


def library_value(table, pair, pulse):
    """The seed library's value at pair, where pair lies on its grid, else None."""
    index_1, index_2, values = table
    row = [i for i, slew in enumerate(index_1) if math.isclose(slew, pair[0], rel_tol=GRID_MATCH)]
    if pulse:
        return values[row[0]] if row else None
    column = [j for j, slew in enumerate(index_2) if math.isclose(slew, pair[1], rel_tol=GRID_MATCH)]
    return values[row[0]][column[0]] if row and column else None


def library_seeded(family, pair, library):
    """True where the seed library holds every table of the family at pair on its grid."""
    return all(table in library and library_value(library[table], pair, family.pulse) is not None
               for table in family.tables)


def seeds_from(family, store, pair, library=None):
    """Seed and first step of each search at pair, alike for the kinds of one table.

    Where the seed library holds the pair on its grid, its value is the seed and the step is
    the resolution. Elsewhere the seed is a prediction from the measured pairs, with its
    expected error as the step, and before any pair has been measured, the first seeds.
    """
    library = library or {}
    done = [other for other, found in store.items() if not any_failed(found)]
    seeds, steps = {}, {}
    for table in family.tables:
        kinds = [kind for kind in family.kinds if kind.table == table]
        value = library_value(library[table], pair, family.pulse) if table in library else None
        if value is not None:
            seed, step = value, RESOLUTION_NS
        elif not done:
            for kind in kinds:
                seeds[kind.name], steps[kind.name] = FIRST_SEEDS_NS[kind.moved], FIRST_STEP_NS
            continue
        else:
            points = [(other, entry(store[other], table, family)) for other in done]
            seed, error = prediction(points, pair, family.pulse)
            nearest = min(done, key=lambda other: (log_distance(other, pair), other))
            step = STEP_NS + STEP_PER_SLEW * max(abs(a - b) for a, b in zip(nearest, pair))
            if error is not None:
                step = min(step, max(error, RESOLUTION_NS))
        for kind in kinds:
            seeds[kind.name], steps[kind.name] = seed, step
    return seeds, steps


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

TERMS_2D = (lambda x, y: 1.0, lambda x, y: x, lambda x, y: y, lambda x, y: x * y,
            lambda x, y: x * x, lambda x, y: y * y)
TERMS_1D = (lambda x, y: 1.0, lambda x, y: x, lambda x, y: x * x)


def log_point(pair):
    return math.log(pair[0]), math.log(pair[1])


def chosen_terms(coordinates, pulse, most):
    """The first terms of a low-order polynomial in log slew, each kept where it adds to the rank
    of the fit over coordinates, up to most terms."""
    chosen, rank = [], 0
    for term in TERMS_1D if pulse else TERMS_2D:
        if len(chosen) == most:
            break
        trial = chosen + [term]
        matrix = numpy.array([[each(x, y) for each in trial] for x, y in coordinates])
        if numpy.linalg.matrix_rank(matrix) > rank:
            chosen, rank = trial, rank + 1
    return chosen


def fitted(coordinates, values, terms, at):
    matrix = numpy.array([[term(x, y) for term in terms] for x, y in coordinates])
    solution = numpy.linalg.lstsq(matrix, numpy.array(values), rcond=None)[0]
    return float(sum(weight * term(*at) for weight, term in zip(solution, terms)))


def prediction(points, pair, pulse):
    """Value at pair of a least-squares polynomial in log slew through the nearest measured
    points, and its expected error, or None where no point is spare.

    The fit keeps one point spare beyond its terms once three are known, and the expected error
    is the root mean square of the errors that the same terms make at each nearest point when
    it is left out of the fit.
    """
    nearest = sorted(points, key=lambda point: (log_distance(point[0], pair), point[0]))[:PREDICTION_POINTS]
    coordinates = [log_point(other) for other, _ in nearest]
    values = [value for _, value in nearest]
    if len(nearest) == 1:
        return values[0], None
    most = 2 if len(nearest) == 2 else len(nearest) - 1
    terms = chosen_terms(coordinates, pulse, most)
    value = fitted(coordinates, values, terms, log_point(pair))
    if len(nearest) == 2:
        return value, None
    errors = []
    for left in range(len(nearest)):
        others = [index for index in range(len(nearest)) if index != left]
        guess = fitted([coordinates[i] for i in others], [values[i] for i in others], terms, coordinates[left])
        errors.append(guess - values[left])
    return value, math.sqrt(sum(error * error for error in errors) / len(errors))


def any_failed(found):
    return any(item["failure"] for item in found["searches"].values())


def measure_pairs(ctx, family, pairs, store, tag, library=None):
    """Searches at every pair not yet in store, in waves that each start from a measured neighbour."""
    pending = sorted(set(pairs) - set(store))
    while pending:
        axes = [sorted({pair[axis] for pair in list(store) + pending}) for axis in (0, 1)]
        if not store:
            wave = pending[:1]
        else:
            wave = [pair for pair in pending if adjacent(pair, list(store), axes)] or pending

        edges = [found["edge_ns"] for found in store.values()]
        measured = dict(store)

        # Each pair of a wave seeds from the pairs measured before the wave, so that its trials
        # do not depend on which of its neighbours in the wave finished first
        def one(pair):
            seeds, steps = seeds_from(family, measured, pair, library)
            return pair, search_pair(ctx, family, pair, seeds, steps, tag, min(edges, default=None),
                                     seeded=library_seeded(family, pair, library or {}))

        with ThreadPoolExecutor(max_workers=len(wave)) as executor:
            for pair, found in executor.map(one, wave):
                store[pair] = found
        pending = [pair for pair in pending if pair not in store]


def entry(found, table, family):
    """Largest result over the kinds of one table, or None where one of them failed."""
    results = [found["searches"][kind.name] for kind in family.kinds if kind.table == table]
    if any(item["failure"] for item in results):
        return None
    return max(item["result"] for item in results)


def failures(store, table, family):
    found = []
    for pair, item in sorted(store.items()):
        for kind in family.kinds:
            failure = item["searches"][kind.name]["failure"]
            if kind.table == table and failure:
                found.append(f"{kind.name} at {pair[0]:g} and {pair[1]:g} ns: {failure}")
    return found


def pairs_of(family, index_1, index_2):
    if family.pulse:
        return [(slew, slew) for slew in index_1]
    return [(x, y) for x in index_1 for y in index_2]


def centre_pairs(family, index_1, index_2):
    if family.pulse:
        return [(slew, slew) for slew in grid.log_centres(index_1)]
    return [(x, y) for x in grid.log_centres(index_1) for y in grid.log_centres(index_2)]


def table_values(store, table, family, index_1, index_2):
    if family.pulse:
        return [entry(store[(slew, slew)], table, family) for slew in index_1]
    return [[entry(store[(x, y)], table, family) for y in index_2] for x in index_1]


def lookup(values, family, index_1, index_2, pair):
    if family.pulse:
        return grid.linear(index_1, values, pair[0])
    return grid.bilinear(index_1, index_2, values, *pair)


def complete(values):
    rows = values if isinstance(values[0], list) else [values]
    return all(value is not None for row in rows for value in row)


def centre_misses(store, family, index_1, index_2, tables):
    """Grid cells whose geometric centre the lookup misses by more than REFINE_SHARE of the
    bound, and the worst centre of each timing type, largest share first among equals."""
    misses, worst = [], {}
    centres_1 = grid.log_centres(index_1)
    centres_2 = [None] if family.pulse else grid.log_centres(index_2)
    for i, x in enumerate(centres_1):
        for j, y in enumerate(centres_2):
            pair = (x, x) if family.pulse else (x, y)
            cell_worst = 0.0
            for table, values in tables.items():
                measured = entry(store[pair], table, family)
                if measured is None or not complete(values):
                    continue
                looked_up = lookup(values, family, index_1, index_2, pair)
                share = abs(looked_up - measured) / grid.allowed_error(measured)
                cell_worst = max(cell_worst, share)
                held = worst.get(table[0])
                if held is None or share > held["share"]:
                    worst[table[0]] = {"pair": list(pair), "table": list(table), "measured": measured,
                                       "lookup": looked_up, "share": share}
            if cell_worst > grid.REFINE_SHARE:
                misses.append((cell_worst, i, 0 if j is None else j))
    return misses, worst


def worst_of(by_timing_type):
    """The worst centre over every timing type, the first of equals."""
    return max(by_timing_type.values(), key=lambda item: item["share"], default=None)


def middle(index, interval):
    return grid.log_centres(index[interval:interval + 2])[0]


def bend(index, values, interval):
    """Miss of linear interpolation at the geometric middle of one interval, from the second
    divided difference through that interval and the nearer neighbour point, which reads 0 on
    a straight line in slew and exactly on a parabola."""
    if len(index) < 3:
        return 0.0
    start = min(max(interval - 1, 0), len(index) - 3)
    x, y = index[start:start + 3], values[start:start + 3]
    second = ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
    at = middle(index, interval)
    return abs(second * (at - index[interval]) * (index[interval + 1] - at))


def axis_shares(index_1, index_2, tables, i, j):
    """Shares of a cell's centre miss that bends along each axis explain, largest table first.

    A table that bends along one axis only gains nothing from a point on the other, so each
    axis is credited with the larger of its bends at the two edges of the cell.
    """
    bends_1, bends_2 = 0.0, 0.0
    for values in tables.values():
        if not complete(values):
            continue
        bends_1 = max(bends_1, *(bend(index_1, [row[column] for row in values], i) for column in (j, j + 1)))
        bends_2 = max(bends_2, *(bend(index_2, values[row], j) for row in (i, i + 1)))
    total = bends_1 + bends_2
    if total <= 0:
        return 0.5, 0.5
    return bends_1 / total, bends_2 / total


def new_breakpoints(index_1, index_2, misses, added, pulse, tables=None):
    """At most one new point an axis a round, at the geometric middle of the interval whose
    centres miss most, the lower interval of equals.

    These tables bend hardest near the small slews, in log slew as much as in slew, so the
    split follows the centres that were checked. A two-axis cell's miss is credited to each
    axis by the share that its bends explain, and an axis takes a point only where its credit
    reaches REFINE_SHARE of the bound or it has the larger credit of the round, so that points
    go to the axis along which the table bends.
    """
    if pulse:
        credits = {1: [(share, i) for share, i, _ in misses], 2: []}
    else:
        credits = {1: [], 2: []}
        for share, i, j in misses:
            share_1, share_2 = axis_shares(index_1, index_2, tables or {}, i, j)
            credits[1].append((share * share_1, i))
            credits[2].append((share * share_2, j))

    best = {}
    for axis in (1, 2):
        worst = {}
        for credit, interval in credits[axis]:
            worst[interval] = max(worst.get(interval, 0.0), credit)
        if worst and added[axis] < ADDED_PER_AXIS:
            interval = max(worst, key=lambda key: (worst[key], -key))
            best[axis] = (worst[interval], interval)
    if not best:
        return [], []
    leading = max(best, key=lambda axis: (best[axis][0], -axis))
    chosen = {axis: [middle(index_1 if axis == 1 else index_2, interval)]
              for axis, (credit, interval) in best.items()
              if axis == leading or credit >= grid.REFINE_SHARE}
    return chosen.get(1, []), chosen.get(2, [])


def spent(family, added):
    """True once every axis holds all the points that refinement may add."""
    return added[1] >= ADDED_PER_AXIS and (family.pulse or added[2] >= ADDED_PER_AXIS)


def seed_tables(ctx, family):
    """The family's tables in the context's seed library, by (timing_type, constraint)."""
    held = getattr(ctx, "seed_tables", None) or {}
    return {table: held[(family.pin, *table)] for table in family.tables if (family.pin, *table) in held}


def left_out_by_seed(ctx, family):
    """Timing types of the family that the context's seed library names as left out, where the
    sample keeps that library's grid, so that they have nothing to rebuild."""
    named = getattr(ctx, "seed_left_out", None)
    if not getattr(ctx, "seed_grid", False) or named is None:
        return set()
    return {table[0] for table in family.tables if (table[0], family.pin) in named}


def skipped_arc(family, timing_type, reason):
    return {"pin": family.pin, "related_pin": family.related, "timing_type": timing_type, "index_1": None,
            "index_2": None, "failed": [], "refinement": [], "remaining_misses": None, "worst_centre": None,
            "over_bound": False, "skipped": reason}


def seed_grid(family, library):
    """The one index of a family's tables in the seed library."""
    indices = {(tuple(index_1), tuple(index_2) if index_2 else None) for index_1, index_2, _ in library.values()}
    if len(indices) != 1:
        raise MeasurementError(f"the seed library's tables of {family.tag} differ in their index")
    index_1, index_2 = indices.pop()
    return list(index_1), (None if family.pulse else list(index_2))


def characterise_family(ctx, family, slews=SLEWS_NS, spent_centres=True):
    """Tables of one family over the grid, with centre checks and added breakpoints.

    Each round splits, on each axis, the interval whose geometric centres miss most, until
    every centre lies within REFINE_SHARE of the bound or ADDED_PER_AXIS points are spent. A
    timing type whose worst centre then misses the whole bound is marked over_bound, and the
    library leaves it out. Once every added point is spent, the centre searches can only report
    the misses that remain, and spent_centres False skips them; the tables are the same either
    way, and no timing type is then marked. With seed_grid set on the context, a family that
    the seed library holds is measured on that library's grid alone, with no centre searches,
    and the kinds of a timing type that the seed library names as left out are not searched.
    """
    left_out = left_out_by_seed(ctx, family)
    if left_out:
        kept = replace(family, kinds=tuple(kind for kind in family.kinds if kind.timing_type not in left_out))
        found, pairs = characterise_family(ctx, kept, slews, spent_centres) if kept.kinds else ([], [])
        searched = {arc["timing_type"]: arc for arc in found}
        order = dict.fromkeys(table[0] for table in family.tables)
        return [searched.get(timing_type) or skipped_arc(family, timing_type, "the seed library leaves it out")
                for timing_type in order], pairs

    tag = family.tag
    store, worst = {}, {}
    library = seed_tables(ctx, family)
    index_1, index_2 = list(slews), (None if family.pulse else list(slews))
    added = {1: 0, 2: 0}
    rounds = []
    fixed = bool(library) and getattr(ctx, "seed_grid", False)
    if fixed:
        index_1, index_2 = seed_grid(family, library)
    while True:
        measure_pairs(ctx, family, pairs_of(family, index_1, index_2), store, tag, library)
        tables = {table: table_values(store, table, family, index_1, index_2) for table in family.tables}
        if fixed or (spent(family, added) and not spent_centres):
            rounds.append({"index_1": index_1, "index_2": index_2, "misses": None, "worst_centre": None,
                           "worst_by_arc": None, "added_related": [], "added_constrained": [],
                           "centres": "seed library grid" if fixed else "skipped"})
            misses, worst = None, None
            break
        measure_pairs(ctx, family, centre_pairs(family, index_1, index_2), store, tag, library)
        misses, worst = centre_misses(store, family, index_1, index_2, tables)
        new_1, new_2 = new_breakpoints(index_1, index_2, misses, added, family.pulse, tables)
        rounds.append({"index_1": index_1, "index_2": index_2, "misses": len(misses),
                       "worst_centre": worst_of(worst), "worst_by_arc": worst,
                       "added_related": new_1, "added_constrained": new_2})
        if not misses or not (new_1 or new_2):
            break
        index_1 = grid.merged(index_1, new_1)
        if new_2:
            index_2 = grid.merged(index_2, new_2)
        added[1] += len(new_1)
        added[2] += len(new_2)

    arcs = []
    for timing_type in dict.fromkeys(table[0] for table in family.tables):
        own = {table[1]: values for table, values in tables.items() if table[0] == timing_type}
        failed = [line for table in family.tables if table[0] == timing_type
                  for line in failures(store, table, family)]
        centre = (worst or {}).get(timing_type)
        arc = {"pin": family.pin, "related_pin": family.related, "timing_type": timing_type,
               "index_1": index_1, "index_2": index_2, "failed": failed, "refinement": rounds,
               "remaining_misses": None if misses is None else len(misses), "worst_centre": centre,
               "over_bound": bool(centre and centre["share"] > 1.0)}
        if not failed:
            arc.update(own)
        if family.pulse and not failed:
            arc["floored"] = {table[1]: [any(store[(slew, slew)]["searches"][kind.name]["floored"]
                                             for kind in family.kinds if kind.table == table)
                                         for slew in index_1]
                              for table in family.tables if table[0] == timing_type}
        arcs.append(arc)
    pairs = [{"related_slew": pair[0], "constrained_slew": pair[1], **found} for pair, found in sorted(store.items())]
    return arcs, pairs


def characterise(ctx):
    """Every constraint family of the cell; the families run side by side."""
    chosen = families(ctx.cell)
    spent_centres = getattr(ctx, "spent_centres", True)
    with ThreadPoolExecutor(max_workers=len(chosen)) as executor:
        found = list(executor.map(lambda family: characterise_family(ctx, family, spent_centres=spent_centres),
                                  chosen))
    arcs = [arc for family_arcs, _ in found for arc in family_arcs]
    pairs = {family.tag: family_pairs for family, (_, family_pairs) in zip(chosen, found)}
    return {"load_pf": LOAD_PF, "push_out": PUSH_OUT, "excursion_share": EXCURSION_SHARE,
            "resolution_ns": RESOLUTION_NS, "spent_centres": spent_centres, "arcs": arcs, "pairs": pairs}


def pair_counts(family):
    """Slew pairs of a family before refinement, and at most after it."""
    size, most = len(SLEWS_NS), len(SLEWS_NS) + ADDED_PER_AXIS
    if family.pulse:
        return size + (size - 1), most + (most - 1)
    return size * size + (size - 1) ** 2, most * most + (most - 1) ** 2
