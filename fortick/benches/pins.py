# ------------------------------------------------------------------------------
# pins.py   Pins bench: pin capacitance and leakage simulated again
# ------------------------------------------------------------------------------

import argparse
import hashlib
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from fortick import cells as catalogue
from fortick import kit as kits
from fortick import spice
from fortick.characterise import capacitance, leakage
from fortick.characterise.context import NS, subckt_ports
from fortick.characterise.sequence import Schedule
from fortick.cli import UsageError, locked_cells
from fortick.jobs import Job, JobError, Pool, child_cpu_seconds

CAPACITANCE_PCT     = 5.0
CAPACITANCE_FLOOR   = 0.05e-15
LEAKAGE_PCT         = 5.0
LEAKAGE_FLOOR       = 1e-12

HOLD_OHMS           = 100.0
RELEASED_SIEMENS    = 1e-12
CLAMP_SHARE         = 0.1
SWITCH_TIME         = 1e-12
WINDOW_RAMPS        = 8
RATE_SHARE          = 0.01
RATE_RUNS           = 4
STEPS_PER_SPAN      = 100
MIN_BREAK_SHARE     = 1e-3

FIRST_DECADE_NS     = 1.0
DECADES             = 9
SETTLED_SHARE       = 0.01
RAIL_SHARE          = 0.1

VOLTAGE_MATCH_V     = 0.001
TEMPERATURE_MATCH_C = 0.5

FEMTOFARAD          = 1e-15
PICOWATT            = 1e-12
MICROAMP            = 1e-6

EDGES               = ("rise", "fall")
CAPACITANCE_UNITS   = {"ff": 1e-15, "pf": 1e-12}
POWER_PREFIXES      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
POWER_UNIT          = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)w$")
ENVIRONMENT         = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                       "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Allowances
# ------------------------------------------------------------------------------

def allowance(error, reference, percent, floor):
    """Error over the larger of the percentage bound of the reference and the floor; 1.0 is the limit."""
    values = (error, reference, percent, floor)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"allowance of error {error!r} at reference {reference!r} is not a number")
    return abs(error) / max(percent / 100.0 * abs(reference), floor)


@dataclass
class Point:
    """One Liberty figure against the bench's own simulation, which is the reference."""

    cell: str
    item: str
    liberty: float
    bench: float
    percent: float
    floor: float

    @property
    def error(self):
        return self.liberty - self.bench

    @property
    def error_pct(self):
        return 100.0 * self.error / self.bench

    @property
    def allowance(self):
        return allowance(self.error, self.bench, self.percent, self.floor)


def worst(points, figure):
    if not points:
        raise BenchError(f"no {figure} point was judged")
    return max(points, key=lambda point: point.allowance)


# ------------------------------------------------------------------------------
# Liberty under test
# ------------------------------------------------------------------------------

@dataclass
class Library:
    path: Path
    voltage: float
    temperature: float
    default_max_transition: float
    ramp_per_slew: float
    thresholds: dict
    farads: float
    watts: float
    cells: dict

    @property
    def slew_ns(self):
        return capacitance.middle_slew(self)

    @property
    def ramp_time(self):
        return self.ramp_per_slew * self.slew_ns * NS


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise BenchError(f"{what} is {value!r}, not a finite number")
    return number


def positive(value, what):
    number = finite(value, what)
    if number <= 0:
        raise BenchError(f"{what} is {number:g}, not a positive value")
    return number


def capacitance_unit(value, path):
    try:
        return float(value[0]) * CAPACITANCE_UNITS[kits.unquote(value[1]).lower()]
    except (TypeError, ValueError, IndexError, KeyError):
        raise BenchError(f"{path}: capacitive_load_unit {value!r} is not a scale with ff or pf") from None


def power_unit(value, path):
    match = POWER_UNIT.match(kits.unquote(value).strip().lower())
    if not match:
        raise BenchError(f"{path}: leakage_power_unit {value!r} is not a power unit such as 1nW")
    return float(match[1]) * POWER_PREFIXES[match[2]]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"Liberty under test not found: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise BenchError(f"{path}: not valid Liberty ({error})") from error

    def attribute(name):
        if library.get(name) is None:
            raise BenchError(f"{path}: header has no {name}")
        return library[name]

    thresholds = {}
    for edge in EDGES:
        lower = finite(attribute(f"slew_lower_threshold_pct_{edge}"), f"{path}: slew_lower_threshold_pct_{edge}")
        upper = finite(attribute(f"slew_upper_threshold_pct_{edge}"), f"{path}: slew_upper_threshold_pct_{edge}")
        if not 0 < lower < upper <= 100 * (1 - CLAMP_SHARE):
            raise BenchError(f"{path}: {edge} slew thresholds {lower:g}% and {upper:g}% do not lie in order "
                             f"below the current clamp at {100 * (1 - CLAMP_SHARE):g}%")
        thresholds[edge] = (lower, upper)
    try:
        ramp_per_slew = kits.ramp_factor(library, path)
    except kits.KitError as error:
        raise BenchError(str(error)) from error

    cells = {}
    for group in library.get_groups("cell"):
        name = kits.unquote(group.args[0]) if group.args else ""
        if not name or name in cells:
            raise BenchError(f"{path}: cell group {name!r} is unnamed or repeated")
        cells[name] = group

    return Library(
        path=path,
        voltage=finite(attribute("nom_voltage"), f"{path}: nom_voltage"),
        temperature=finite(attribute("nom_temperature"), f"{path}: nom_temperature"),
        default_max_transition=positive(attribute("default_max_transition"), f"{path}: default_max_transition"),
        ramp_per_slew=ramp_per_slew,
        thresholds=thresholds,
        farads=capacitance_unit(attribute("capacitive_load_unit"), path),
        watts=power_unit(attribute("leakage_power_unit"), path),
        cells=cells,
    )


def input_pins(library, cell):
    return sorted(kits.unquote(group.args[0]) for group in library.cells[cell].get_groups("pin")
                  if group.args and kits.unquote(group.get("direction", "")) == "input")


def pin_capacitances(library, cell, pin):
    """Liberty rise and fall capacitance of one input pin, in farads."""
    found = [group for group in library.cells[cell].get_groups("pin")
             if group.args and kits.unquote(group.args[0]) == pin]
    if len(found) != 1:
        raise BenchError(f"{library.path}: {cell} has {len(found)} pin groups named {pin}")
    values = {}
    for edge in EDGES:
        what = f"{library.path}: {cell} pin {pin} {edge}_capacitance"
        if found[0].get(f"{edge}_capacitance") is None:
            raise BenchError(f"{what} is missing")
        values[edge] = positive(found[0][f"{edge}_capacitance"], what) * library.farads
    return values


def state_of(cell, when):
    """The one reachable state that a when condition singles out, in the catalogue's order of
    state pins; a pin that the named ones fix in every reachable state may go unnamed."""
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        name = term[1:] if term.startswith("!") else term
        if name not in cell.state_pins or name in levels:
            raise BenchError(f"{cell.name}: when {when!r} names {name!r}, which is not a state pin "
                             f"({', '.join(cell.state_pins)}) named once")
        levels[name] = 0 if term.startswith("!") else 1
    fits = catalogue.selected_states(cell.leakage_states(), levels)
    if len(fits) != 1:
        raise BenchError(f"{cell.name}: when {when!r} fits {len(fits)} reachable states, not one")
    return {pin: fits[0][pin] for pin in cell.state_pins}


def leakage_states(library, cell):
    """Each leakage state of the cell with its Liberty power in watts; every reachable state must have one."""
    rows = {}
    for group in library.cells[cell.name].get_groups("leakage_power"):
        if group.get("when") is None:
            raise BenchError(f"{library.path}: {cell.name} has a leakage_power group without a when condition")
        when = kits.unquote(group["when"])
        state = state_of(cell, when)
        key = catalogue.when_text(state)
        if key in rows:
            raise BenchError(f"{library.path}: {cell.name} has two leakage_power groups for {key}")
        what = f"{library.path}: {cell.name} leakage_power when {when}"
        if group.get("value") is None:
            raise BenchError(f"{what} has no value")
        rows[key] = (when, state, positive(group["value"], what) * library.watts)

    lacking = [catalogue.when_text(state) for state in cell.leakage_states()
               if catalogue.when_text(state) not in rows]
    if lacking:
        raise BenchError(f"{library.path}: {cell.name} has no leakage_power for {', '.join(lacking)}")
    return list(rows.values())


# ------------------------------------------------------------------------------
# Cells judged
# ------------------------------------------------------------------------------

def judged_cells(library, locked):
    """Cells of both the library and the locked list, and the locked cells that the library lacks."""
    present = []
    for name in library.cells:
        if name not in locked:
            raise BenchError(f"{library.path}: {name} is not in the configuration's cell list, "
                             "so the bench has no case for it")
        try:
            cell = catalogue.lookup(name)
        except catalogue.CellError as error:
            raise BenchError(f"{library.path}: {name} has no case in the bench ({error})") from None
        if cell.kind not in capacitance.PLANS or cell.kind not in leakage.SEQUENCES:
            raise BenchError(f"{library.path}: {name} is a {cell.kind}, for which the bench has no case")
        present.append(cell)
    left_out = [name for name in locked if name not in library.cells]
    return present, left_out


def require_subckt(cell, netlist):
    try:
        subckt_ports(netlist, cell.name)
    except kits.KitError as error:
        raise BenchError(f"{error}; the bench's cell list in the configuration must name every cell "
                         "of the library") from None


def instance(cell, netlist, nets):
    nets = dict(nets, VPWR="vpwr", VPB="vpwr", VGND="vgnd", VNB="vgnd")
    nets.update({output: output.lower() for output in cell.outputs})
    ports = subckt_ports(netlist, cell.name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell.name}: the bench drives no net on ports {', '.join(missing)}")
    return "x0 " + " ".join(nets[port] for port in ports) + f" {cell.name}"


# ------------------------------------------------------------------------------
# Constant-current edges
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    name: str
    start: float
    stop: float
    lower: float
    upper: float
    current: float

    @property
    def level(self):
        return 1 if self.name == "rise" else 0


def edges_for(vdd, thresholds, starts, window, currents):
    return [Edge(name, starts[name], starts[name] + window, thresholds[name][0] / 100.0 * vdd,
                 thresholds[name][1] / 100.0 * vdd, currents[name])
            for name in EDGES]


def drive_lines(tag, node, hold, vdd, edges):
    """Sources that hold node at the level of hold, and release it to a constant current on each edge.

    The current tapers to zero over the last tenth of the swing, so the pin settles at the
    rail instead of running past it, and the hold takes the pin again once the window closes.
    While released, the hold leaves a conductance of 1e-12 S, because a gate node with no
    conductance at all makes the matrix singular.
    """
    if sorted(edge.name for edge in edges) != sorted(EDGES):
        raise BenchError(f"{tag}: the drive needs one rising and one falling edge")
    enable, push = [(0.0, 1.0)], {name: [(0.0, 0.0)] for name in EDGES}
    for edge in sorted(edges, key=lambda item: item.start):
        enable += [(edge.start - SWITCH_TIME, 1.0), (edge.start, 0.0),
                   (edge.stop, 0.0), (edge.stop + SWITCH_TIME, 1.0)]
        push[edge.name] += [(edge.start, 0.0), (edge.start + SWITCH_TIME, 1.0),
                            (edge.stop - SWITCH_TIME, 1.0), (edge.stop, 0.0)]
    currents = {edge.name: spice.spice_number(edge.current) for edge in edges}

    clamp = spice.spice_number(CLAMP_SHARE * vdd)
    held = (f"v(enable_{tag})/{spice.spice_number(HOLD_OHMS)}"
            f" + (1-v(enable_{tag}))*{spice.spice_number(RELEASED_SIEMENS)}")
    return [
        spice.line_from_points(f"enable_{tag}", f"enable_{tag}", enable),
        spice.line_from_points(f"rise_{tag}", f"rise_{tag}", push["rise"]),
        spice.line_from_points(f"fall_{tag}", f"fall_{tag}", push["fall"]),
        f"bdrive_{tag} 0 {node} i = (v({hold})-v({node}))*({held})"
        f" + {currents['rise']}*v(rise_{tag})*u2(({spice.spice_number(vdd)}-v({node}))/{clamp})"
        f" - {currents['fall']}*v(fall_{tag})*u2(v({node})/{clamp})",
    ]


def edge_measures(tag, node, edges):
    measures = []
    for edge in edges:
        for label, level in (("lower", edge.lower), ("upper", edge.upper)):
            measures.append(f".meas tran {tag}_{edge.name}_{label} when v({node})={spice.spice_number(level)} "
                            f"{edge.name}=1 td={spice.spice_number(edge.start)}")
    return measures


def edge_span(values, tag, edge):
    """Time between the threshold crossings; both must lie inside the current window."""
    times = {}
    for label in ("lower", "upper"):
        name = f"{tag}_{edge.name}_{label}"
        if name not in values:
            raise BenchError(f"{tag} {edge.name}: no {label} threshold crossing in the result")
        times[label] = finite(values[name], f"{tag} {edge.name} {label} crossing time")
    first, second = ("lower", "upper") if edge.name == "rise" else ("upper", "lower")
    if not edge.start < times[first] < times[second] < edge.stop - SWITCH_TIME:
        raise BenchError(
            f"{tag} {edge.name}: crossings at {times[first] / NS:.4g} and {times[second] / NS:.4g} ns "
            f"do not both lie inside the current window from {edge.start / NS:.4g} to {edge.stop / NS:.4g} ns"
        )
    return times[second] - times[first]


def edge_capacitance(values, tag, edge):
    """C = I dt / dV between the thresholds, in farads."""
    return edge.current * edge_span(values, tag, edge) / (edge.upper - edge.lower)


# ------------------------------------------------------------------------------
# Capacitance decks
# ------------------------------------------------------------------------------

@dataclass
class CapacitanceCase:
    cell: object
    pin: str
    liberty: dict
    currents: dict

    @property
    def tag(self):
        return self.pin.lower()


def threshold_time(library, edge):
    """Time that the middle index slew's ramp takes between the thresholds of one edge."""
    lower, upper = library.thresholds[edge]
    return library.ramp_time * (upper - lower) / 100.0


def capacitance_deck(cell, pin, library, vdd, currents, header, netlist):
    """One pin in the quiet state of the characterisation's plan, driven by a constant current.

    The output must not move while the pin does.
    """
    plans = capacitance.PLANS[cell.kind](cell)
    if pin not in plans:
        raise BenchError(f"{cell.name}: input pin {pin} has no quiet state in the capacitance plan")
    plan = plans[pin]
    unset = [name for name in cell.inputs if name not in plan["initial"]]
    if unset:
        raise BenchError(f"{cell.name} pin {pin}: the plan sets no level on {', '.join(unset)}")

    ramp = library.ramp_time
    window = WINDOW_RAMPS * ramp
    step = max(capacitance.STEP_NS * NS, window + 2 * ramp)
    tag, hold = pin.lower(), f"hold_{pin.lower()}"

    # quiet state
    schedule = Schedule(vdd, plan["initial"], nets={pin: hold})
    time = step
    for prepared, level in plan["prepare"]:
        if prepared is not None:
            schedule.at(time, ramp, **{prepared: level})
        time += step

    # edges
    starts = {"rise": time, "fall": time + step}
    edges = edges_for(vdd, library.thresholds, starts, window, currents)
    for edge in edges:
        schedule.at((edge.start + edge.stop) / 2, ramp, **{pin: edge.level})

    nets = {name: schedule.net(name) for name in plan["initial"]}
    nets[pin] = tag
    body = schedule.lines() + drive_lines(tag, tag, hold, vdd, edges) + [instance(cell, netlist, nets)]
    measures = edge_measures(tag, tag, edges)
    for output in cell.outputs:
        for kind in ("max", "min"):
            measures.append(f".meas tran {kind}_{output.lower()} {kind} v({output.lower()}) "
                            f"from={spice.spice_number(starts['rise'])} to={spice.spice_number(edges[-1].stop)}")

    max_step = min(threshold_time(library, edge) for edge in EDGES) / STEPS_PER_SPAN
    deck = spice.fill(
        "pins_capacitance",
        package="fortick.benches",
        title=f"{cell.name} pin {pin}, slew {library.slew_ns:g} ns",
        measures=measures,
        header=header, netlist=Path(netlist).resolve(), vdd=spice.spice_number(vdd), body="\n".join(body),
        step=spice.spice_number(max_step), stop=spice.spice_number(starts["fall"] + step),
        max_step=spice.spice_number(max_step), min_break=spice.spice_number(max_step * MIN_BREAK_SHARE),
    )
    return deck, edges


def quiet_outputs(values, cell, pin, vdd):
    for output in cell.outputs:
        name = output.lower()
        if f"max_{name}" not in values or f"min_{name}" not in values:
            raise BenchError(f"{cell.name} pin {pin}: no range of {output} in the result")
        swing = (finite(values[f"max_{name}"], f"{cell.name} pin {pin} highest {output}")
                 - finite(values[f"min_{name}"], f"{cell.name} pin {pin} lowest {output}"))
        if swing > RAIL_SHARE * vdd:
            raise BenchError(f"{cell.name} pin {pin}: {output} moves by {swing:.3g} V while the pin switches, "
                             "so the state is not quiet")


def matched_currents(values, tag, edges, targets):
    """Currents that would take each edge between its thresholds in its target time.

    Returns None when every edge already does so within RATE_SHARE.
    """
    spans = {edge.name: edge_span(values, tag, edge) for edge in edges}
    if all(abs(spans[edge.name] - targets[edge.name]) <= RATE_SHARE * targets[edge.name] for edge in edges):
        return None
    return {edge.name: edge.current * spans[edge.name] / targets[edge.name] for edge in edges}


def capacitance_rows(cases, library, setting, pool):
    """Each pin's edges against their Liberty values, once their currents match the ramp's edge rate.

    The charge that a pin takes between the thresholds depends on its edge rate by a few
    percent, so each pin is run again with every current scaled by its measured time over
    the ramp's, until each edge takes that time within 1%. The first currents come from the
    Liberty values and set only where the runs start.
    """
    header_text = setting.header.read_text()
    targets = {edge: threshold_time(library, edge) for edge in EDGES}
    rows, waiting = {}, list(range(len(cases)))
    for run in range(1, RATE_RUNS + 1):
        decks, names, jobs = {}, {}, []
        for index in waiting:
            case = cases[index]
            netlist = setting.cell_netlist(case.cell)
            decks[index] = capacitance_deck(case.cell, case.pin, library, setting.vdd, case.currents,
                                            setting.header, netlist)
            names[index] = f"{case.cell.short}-{case.pin}-capacitance-{run}"
            jobs.append(Job(names[index], decks[index][0], netlist, header_text, setting.runs))
        results = pool.run(jobs)

        still = []
        for index in waiting:
            case, (_, edges), values = cases[index], decks[index], results[names[index]]
            quiet_outputs(values, case.cell, case.pin, setting.vdd)
            currents = matched_currents(values, case.tag, edges, targets)
            if currents is not None:
                case.currents = currents
                still.append(index)
                continue
            rows[index] = [(Point(case.cell.short, f"{case.pin} {edge.name}", case.liberty[edge.name],
                                  edge_capacitance(values, case.tag, edge), CAPACITANCE_PCT, CAPACITANCE_FLOOR),
                            edge.current, run) for edge in edges]
        waiting = still
        if not waiting:
            return [row for index in range(len(cases)) for row in rows[index]]

    names = ", ".join(f"{cases[index].cell.short} {cases[index].pin}" for index in waiting)
    raise BenchError(f"{names}: edge times stay more than {100 * RATE_SHARE:g}% off the ramp's "
                     f"after {RATE_RUNS} runs")


# ------------------------------------------------------------------------------
# Leakage decks
# ------------------------------------------------------------------------------

@dataclass
class LeakageCase:
    cell: object
    when: str
    state: dict
    liberty: float

    @property
    def job(self):
        return f"{self.cell.short}-leakage-{state_name(self.state)}"


def decade_marks(held):
    return [held + FIRST_DECADE_NS * NS * 10 ** decade for decade in range(DECADES + 1)]


def leakage_deck(cell, state, vdd, header, netlist):
    """The state set by the characterisation's sequence, then held for DECADES decades of time."""
    ramp, step = leakage.RAMP_NS * NS, leakage.STEP_NS * NS
    schedule = Schedule(vdd, {pin: 0 for pin in cell.inputs})
    held = leakage.SEQUENCES[cell.kind](schedule, state, ramp, step) + step
    marks = decade_marks(held)

    measures = [spice.measure_average(f"current_{decade}", "i(vpwr)", marks[decade - 1], marks[decade])
                for decade in range(1, DECADES + 1)]
    measures.append(spice.measure_find("current_end", "i(vpwr)", marks[-1]))
    measures += [spice.measure_find(f"level_{output.lower()}", f"v({output.lower()})", marks[-1])
                 for output in cell.outputs]

    # A flat source with a corner at every mark sets a breakpoint there, so that every decade
    # holds time points; an average over a decade without one fails its measure.
    nets = {pin: schedule.net(pin) for pin in cell.inputs}
    marker = spice.line_from_points("marks", "marks", [(0.0, 0.0)] + [(mark, 0.0) for mark in marks])
    body = schedule.lines() + [marker, instance(cell, netlist, nets)]
    first_step = ramp / 10
    return spice.fill(
        "pins_leakage",
        package="fortick.benches",
        title=f"{cell.name} state {catalogue.when_text(state)}",
        measures=measures,
        header=header, netlist=Path(netlist).resolve(), vdd=spice.spice_number(vdd), body="\n".join(body),
        step=spice.spice_number(first_step), stop=spice.spice_number(marks[-1]),
        max_step=spice.spice_number((marks[-1] - marks[-2]) / 10),
        min_break=spice.spice_number(first_step * MIN_BREAK_SHARE),
    )


def settled_power(values, cell, state, vdd):
    """Supply power over the last decade, which must differ from the decade before by under 1%.

    The current at the end of the run must also lie within 1% of that decade's mean, which
    a run that rings about its mean does not. Returns the power in watts and the first
    decade from which every change stays under 1%.
    """
    where = f"{cell.name} leakage state {catalogue.when_text(state)}"
    powers = []
    for name in [f"current_{decade}" for decade in range(1, DECADES + 1)] + ["current_end"]:
        if name not in values:
            raise BenchError(f"{where}: no {name} in the result")
        powers.append(-finite(values[name], f"{where} {name}") * vdd)
    end = powers.pop()
    if powers[-1] <= 0:
        raise BenchError(f"{where}: the supply delivers {powers[-1]:.4g} W over the last decade")

    changes = [abs(after - before) / abs(after) for before, after in zip(powers, powers[1:])]
    if not changes[-1] < SETTLED_SHARE:
        raise BenchError(f"{where}: supply current still changes by {100 * changes[-1]:.3g}% "
                         f"over decade {DECADES} of {DECADES}")
    if not abs(end - powers[-1]) < SETTLED_SHARE * powers[-1]:
        raise BenchError(f"{where}: supply power ends at {end:.4g} W against a mean of "
                         f"{powers[-1]:.4g} W over the last decade")
    settled = DECADES
    while settled > 2 and changes[settled - 3] < SETTLED_SHARE:
        settled -= 1

    for output in cell.outputs:
        name = f"level_{output.lower()}"
        if name not in values:
            raise BenchError(f"{where}: no level of {output} in the result")
        level = finite(values[name], f"{where} level of {output}")
        if abs(level - state[output] * vdd) > RAIL_SHARE * vdd:
            raise BenchError(f"{where}: {output} sits at {level:.4g} V, "
                             f"not within {100 * RAIL_SHARE:g}% of its rail")
    return powers[-1], settled


def state_name(state):
    return "-".join(f"{pin}{level}" for pin, level in state.items())


def leakage_rows(cases, setting, pool):
    header_text = setting.header.read_text()
    jobs = []
    for case in cases:
        netlist = setting.cell_netlist(case.cell)
        deck = leakage_deck(case.cell, case.state, setting.vdd, setting.header, netlist)
        jobs.append(Job(case.job, deck, netlist, header_text, setting.runs))
    results = pool.run(jobs)
    rows = []
    for case in cases:
        power, settled = settled_power(results[case.job], case.cell, case.state, setting.vdd)
        rows.append((Point(case.cell.short, case.when, case.liberty, power, LEAKAGE_PCT, LEAKAGE_FLOOR), settled))
    return rows


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    """signoff's corner and files for one bench run, and the folder of runs that both sign-off
    configurations share.

    Jobs run under shared, each deck reading the corner header and its cell's subcircuit from
    copies named by their content, so a deck that the other configuration already ran at the
    same corner is the same job and is not run again.
    """

    corner:      str
    vdd:         float
    temperature: float
    folder:      Path
    header:      Path
    netlist:     Path
    shared:      Path = None
    cells:       dict = field(default_factory=dict, compare=False, repr=False)

    @property
    def runs(self):
        return self.folder / "runs" if self.shared is None else self.shared / "runs" / self.corner

    def cell_netlist(self, cell):
        """The cell's subcircuit alone, as a file named by its content under shared, cut once."""
        if self.shared is None:
            return self.netlist
        if cell.name not in self.cells:
            self.cells[cell.name] = content_file(self.shared / "files", cell.name,
                                                 subckt_text(self.netlist, cell.name))
        return self.cells[cell.name]


def subckt_text(netlist, name):
    """The lines of one .subckt of a netlist, through its .ends."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            found.append(line)
            if head == ".ends":
                return "\n".join(found) + "\n"
    raise BenchError(f"{netlist}: no complete .subckt {name}")


def content_file(folder, stem, text):
    """A file of text under folder named by stem and its digest, written once."""
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = (Path(folder) / f"{stem}-{digest}.spice").resolve()
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f"{path.name}.{os.getpid()}.part")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def setting_from(environment, shared=None):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them when it runs the bench")
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"corner header not found: {header}")
    netlist = Path(environment["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise BenchError(f"netlist not found: {netlist}")
    corner = environment["SIGNOFF_CORNER"]
    if shared is not None:
        header = content_file(Path(shared) / "files", f"header-{corner}", header.read_text())
    return Setting(
        corner=corner,
        vdd=positive(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"),
        temperature=finite(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
        folder=Path(environment["SIGNOFF_DIR"]),
        header=header.resolve(),
        netlist=netlist.resolve(),
        shared=None if shared is None else Path(shared).resolve(),
    )


def check_corner(library, setting):
    if (abs(library.voltage - setting.vdd) > VOLTAGE_MATCH_V
            or abs(library.temperature - setting.temperature) > TEMPERATURE_MATCH_C):
        raise BenchError(f"{library.path} is for {library.voltage:g} V and {library.temperature:g} C, "
                         f"but corner {setting.corner} is {setting.vdd:g} V and {setting.temperature:g} C")


def cases(library, cells, setting):
    """Every capacitance and leakage case of the cells."""
    capacitances, leakages = [], []

    for cell in cells:
        require_subckt(cell, setting.netlist)
        pins = input_pins(library, cell.name)
        if pins != sorted(cell.inputs):
            raise BenchError(f"{library.path}: {cell.name} has input pins {', '.join(pins) or 'none'}, "
                             f"where the catalogue has {', '.join(sorted(cell.inputs))}")

        for pin in pins:
            liberty = pin_capacitances(library, cell.name, pin)
            currents = {edge: liberty[edge] * setting.vdd / library.ramp_time for edge in EDGES}
            capacitances.append(CapacitanceCase(cell, pin, liberty, currents))
        for when, state, liberty in leakage_states(library, cell):
            leakages.append(LeakageCase(cell, when, state, liberty))

    return capacitances, leakages


def run_bench(library, locked, setting, pool, stream=None):
    stream = stream or sys.stdout
    check_corner(library, setting)
    present, left_out = judged_cells(library, locked)
    for name in left_out:
        print(f"left out: {name} (in the cell list, not in the library)", file=stream)
    if not present:
        raise BenchError(f"{library.path} holds none of the configuration's cells")

    capacitance_cases, leakage_cases = cases(library, present, setting)
    capacitances = capacitance_rows(capacitance_cases, library, setting, pool)
    leakages = leakage_rows(leakage_cases, setting, pool)

    print_capacitance(capacitances, library, stream)
    print_leakage(leakages, stream)
    figures = {
        "capacitance_allowance": worst([row[0] for row in capacitances], "capacitance").allowance,
        "leakage_allowance":     worst([row[0] for row in leakages], "leakage").allowance,
    }
    print("", file=stream)
    print_cost(pool, stream)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", file=stream)
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_capacitance(rows, library, stream):
    print(f"\nPin capacitance from a constant current between the slew thresholds. Each edge's current "
          f"takes the pin between them within {100 * RATE_SHARE:g}% of the time of the {library.slew_ns:g} ns "
          "middle index slew, and runs gives the runs that it took to find.", file=stream)
    print(f"{'cell':<10} {'pin':<8} {'edge':<5} {'runs':>4} {'current (uA)':>12} {'Liberty (fF)':>13} "
          f"{'bench (fF)':>11} {'error (%)':>10} {'error (fF)':>11} {'allowance':>10}", file=stream)
    for point, current, runs in rows:
        pin, edge = point.item.split()
        print(f"{point.cell:<10} {pin:<8} {edge:<5} {runs:>4} {current / MICROAMP:>12.3f} "
              f"{point.liberty / FEMTOFARAD:>13.4f} {point.bench / FEMTOFARAD:>11.4f} "
              f"{point.error_pct:>+10.2f} {point.error / FEMTOFARAD:>+11.4f} {point.allowance:>10.3f}",
              file=stream)


def print_leakage(rows, stream):
    print(f"\nLeakage of each state held for {DECADES} decades from {FIRST_DECADE_NS:g} ns; settled gives "
          f"the first decade from which the supply current changes by under {100 * SETTLED_SHARE:g}% "
          "a decade.", file=stream)
    print(f"{'cell':<10} {'when':<16} {'settled':>8} {'Liberty (pW)':>13} {'bench (pW)':>11} "
          f"{'error (%)':>10} {'error (pW)':>11} {'allowance':>10}", file=stream)
    for point, settled in rows:
        print(f"{point.cell:<10} {point.item:<16} {settled:>8} {point.liberty / PICOWATT:>13.3f} "
              f"{point.bench / PICOWATT:>11.3f} {point.error_pct:>+10.2f} {point.error / PICOWATT:>+11.3f} "
              f"{point.allowance:>10.3f}", file=stream)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def parser(name, description):
    command = argparse.ArgumentParser(prog=f"python -m fortick.benches.{name}", description=description)
    command.add_argument("--liberty", required=True,
                         help="Liberty under test, where $SIGNOFF_CORNER stands for the corner's name")
    command.add_argument("--limits", required=True, help="locked limits file whose [library] cells are judged")
    command.add_argument("-j", "--jobs", type=int, default=1, help="ngspice processes at once")
    command.add_argument("--shared", metavar="FOLDER",
                         help="run the jobs in FOLDER, shared by the sign-off configurations, so that a job "
                              "that another configuration ran at the corner is not run again")
    return command


BENCH_ERRORS = (BenchError, JobError, UsageError, kits.KitError, spice.StimulusError, spice.DeckError)


def cpu_seconds():
    """CPU of this process and of its ended children, the ngspice jobs among them."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu_seconds()


def print_cost(pool, stream):
    """The bench's ngspice jobs and CPU since the process began, before its figures."""
    print(f"bench cost: {pool.ran} ngspice jobs, {pool.reused} reused, {cpu_seconds():.1f} CPU-s", file=stream)


def bench_main(name, description, run, argv=None, environment=None, errors=()):
    """Reads the settings and the Liberty under test, runs one bench, and exits 1 on any fault."""
    arguments = parser(name, description).parse_args(argv)
    environment = os.environ if environment is None else environment
    try:
        setting = setting_from(environment, arguments.shared)
        library = read_library(arguments.liberty.replace("$SIGNOFF_CORNER", setting.corner))
        print(f"{name} bench at {setting.corner}: {library.path} against {setting.netlist}")
        run(library, locked_cells(arguments.limits), setting, Pool(workers=arguments.jobs, progress=False))
    except BENCH_ERRORS + tuple(errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None, environment=None):
    return bench_main("pins", "pin capacitance and leakage against second simulations", run_bench, argv, environment)


if __name__ == "__main__":
    sys.exit(main())
