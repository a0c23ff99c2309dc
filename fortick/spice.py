# ------------------------------------------------------------------------------
# spice.py   Stimulus builder, deck filling and ngspice log reading
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from importlib import resources
from string import Template

SPICEINIT = (
    "set ngbehavior=hsa\n"
    "set ng_nomodcheck\n"
    "set num_threads=1\n"
)


class StimulusError(ValueError):
    pass


class DeckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def spice_number(value):
    return f"{value:.9g}"


class Stimulus:
    """One PWL source, built from ramps placed by their 50% crossing times."""

    def __init__(self, name, node, vdd, initial):
        self.name = name
        self.node = node
        self.vdd = vdd
        self.level = initial
        self.points = [(0.0, initial * vdd)]
        self.last_mid = None
        self.last_ramp = None

    def ramp(self, mid, level, ramp_time):
        if level not in (0, 1):
            raise StimulusError(f"{self.name}: level {level} is neither 0 nor 1")
        if level == self.level:
            return
        if ramp_time <= 0:
            raise StimulusError(f"{self.name}: ramp time {ramp_time} is not positive")

        if self.last_mid is not None:
            width = mid - self.last_mid
            shortest = max(ramp_time, self.last_ramp)
            if width < shortest * (1 - 1e-9):
                raise StimulusError(
                    f"{self.name}: pulse of {width * 1e9:.4g} ns at 50% is narrower than the "
                    f"full-swing ramp time of {shortest * 1e9:.4g} ns"
                )

        start = mid - ramp_time / 2
        end = mid + ramp_time / 2

        # A pulse exactly as wide as its ramps starts where the last ramp ended
        previous_time, previous_value = self.points[-1]
        if not (abs(start - previous_time) <= 1e-9 * ramp_time and previous_value == self.level * self.vdd):
            self.add_point(start, self.level * self.vdd)
        self.add_point(end, level * self.vdd)
        self.level = level
        self.last_mid = mid
        self.last_ramp = ramp_time

    def add_point(self, time, value):
        previous = self.points[-1][0]
        if time <= previous:
            raise StimulusError(
                f"{self.name}: PWL time {time * 1e9:.6g} ns does not come after {previous * 1e9:.6g} ns"
            )
        self.points.append((time, value))

    def line(self):
        return line_from_points(self.name, self.node, self.points)


def line_from_points(name, node, points):
    times = [time for time, _ in points]
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise StimulusError(f"{name}: PWL time points do not strictly increase at {after:.6g} s")
    body = " ".join(f"{spice_number(time)} {spice_number(value)}" for time, value in points)
    return f"v{name} {node} 0 PWL({body})"


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def crossing_spec(node, level, edge, after):
    return f"v({node}) val={spice_number(level)} td={spice_number(after)} {edge}=1"


def measure_delay(name, from_node, from_edge, to_node, to_edge, after, from_level, to_level):
    return (f".meas tran {name} trig {crossing_spec(from_node, from_level, from_edge, after)} "
            f"targ {crossing_spec(to_node, to_level, to_edge, after)}")


def measure_find(name, expression, at):
    return f".meas tran {name} find {expression} at={spice_number(at)}"


def measure_integral(name, expression, start, stop):
    return f".meas tran {name} integ {expression} from={spice_number(start)} to={spice_number(stop)}"


def measure_energy(name, source, vdd, start, stop):
    """Energy that a supply source delivers between two times, in joules."""
    return measure_integral(name, f"par('-{spice_number(vdd)}*i({source})')", start, stop)


def measure_average(name, expression, start, stop):
    return f".meas tran {name} avg {expression} from={spice_number(start)} to={spice_number(stop)}"


def measure_names(lines):
    names = []
    for line in lines:
        match = re.match(r"^\.meas\s+(?:tran|dc|ac)\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.append(match[1].lower())
    return names


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def template(name, package="fortick.decks"):
    text = resources.files(package).joinpath(f"{name}.sp").read_text()
    if not text.startswith("*"):
        raise DeckError(f"deck template {name}.sp has no title line")
    return Template(text)


@dataclass
class Deck:
    name: str
    text: str
    measures: list
    may_fail: list = field(default_factory=list)


def fill(template_name, title, measures, may_fail=(), package="fortick.decks", **values):
    text = template(template_name, package).substitute(title=title, measures="\n".join(measures), **values)
    names = measure_names(measures)
    unknown = sorted(set(name.lower() for name in may_fail) - set(names))
    if unknown:
        raise DeckError(f"may-fail list names measures the deck lacks: {', '.join(unknown)}")
    return Deck(template_name, text, names, [name.lower() for name in may_fail])


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

VALUE_LINE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)(\s|$)")
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error:\s+measure\s+(\w+)\b", re.IGNORECASE)
SOURCE_WARNING = re.compile(r"warning.*\b(source|pwl|pulse)\b", re.IGNORECASE)


def read_log(text, deck, where):
    """Measured values of a finished run; raises DeckError on any fault."""
    values = {}
    failed = set()
    problems = []

    for line in text.splitlines():
        stripped = line.strip()
        match = FAILED_MEASURE.match(stripped)
        if match:
            failed.add(match[1].lower())
            continue
        match = MEASURE_ERROR.match(stripped)
        if match:
            failed.add(match[1].lower())
            continue
        if SOURCE_WARNING.search(stripped):
            problems.append(f"source warning: {stripped}")
            continue
        if re.search(r"\bwarning\b", stripped, re.IGNORECASE):
            problems.append(f"warning: {stripped}")
            continue
        if re.search(r"\b(error|fatal|aborted|too small)\b", stripped, re.IGNORECASE):
            problems.append(f"error: {stripped}")
            continue
        match = VALUE_LINE.match(stripped)
        if match and match[1].lower() in deck.measures:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                problems.append(f"garbled value: {stripped}")

    for name in deck.measures:
        if name in values:
            continue
        if name in failed and name in deck.may_fail:
            continue
        if name in failed:
            problems.append(f"measure {name} failed")
        else:
            problems.append(f"measure {name} missing from the log")

    if problems:
        shown = "; ".join(problems[:5])
        more = f" and {len(problems) - 5} more" if len(problems) > 5 else ""
        raise DeckError(f"{where}: {shown}{more}")
    return values
