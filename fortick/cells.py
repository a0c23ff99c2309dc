# ------------------------------------------------------------------------------
# cells.py   Cell catalogue of the first release
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Arc:
    """A timed arc; each side state is billed on the first of power_whens that it satisfies."""

    related:     str
    output:      str
    timing_type: str
    sense:       str
    side_states: tuple = ({},)
    when:        str = ""
    power_whens: tuple = ("",)

    @property
    def edges(self):
        return output_edges(self.timing_type)

    def power_when(self, side):
        for when in self.power_whens:
            if satisfies(side, when):
                return when
        raise StateError(f"{self.related} to {self.output}: side state {side} meets none of the when "
                         f"conditions {', '.join(self.power_whens)}")


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    footprint: str
    inputs: tuple
    outputs: tuple
    clocks: tuple
    state_group: str
    functions: dict
    arcs: tuple
    state_pins: tuple
    characterised: bool = False
    not_yet: str = ""
    extra_groups: tuple = field(default=())

    @property
    def short(self):
        return self.name[len(KIT_PREFIX):]

    def leakage_states(self):
        """Every reachable assignment of the state pins, as dicts."""
        if self.kind not in REACHABLE:
            raise StateError(f"{self.name}: no state model for kind {self.kind}")
        states = []
        for levels in itertools.product((0, 1), repeat=len(self.state_pins)):
            state = dict(zip(self.state_pins, levels))
            if REACHABLE[self.kind](state):
                states.append(state)
        return states

    def state_when(self, state, free=()):
        """The when condition of a reachable state: every input but those in free, and an
        output only where the inputs named leave it open in the reachable states.

        OpenSTA weighs a when by the probabilities of the pins it names, taken as independent,
        and takes Q's from D. A condition such as "!RESET_B&!Q" then weighs 0 while the clear
        holds Q low, so an output that the inputs already fix is left out. Inputs stay, since
        a condition without one would also weigh the states of its other level.
        """
        named = {name: level for name, level in state.items() if name not in free}
        reachable = self.leakage_states()
        selected = selected_states(reachable, named)
        if not selected:
            raise StateError(f"{self.name}: {when_text(named)} is not a reachable state")
        for name in self.outputs:
            if name in named:
                fewer = {other: level for other, level in named.items() if other != name}
                if selected_states(reachable, fewer) == selected:
                    named = fewer
        return when_text({name: named[name] for name in self.state_pins if name in named})


def output_edges(timing_type):
    """Output edges that an arc of a timing type times; a clear only pulls its output low."""
    return ("fall",) if timing_type == "clear" else ("rise", "fall")


def when_text(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def when_levels(when):
    """Levels that a when condition of and-ed pin names sets, refusing a garbled one."""
    levels = {}
    for term in when.split("&") if when else ():
        name = term.strip().removeprefix("!")
        if not name.isidentifier() or name in levels:
            raise StateError(f"when condition {when!r} is not an and of distinct pin names")
        levels[name] = 0 if term.strip().startswith("!") else 1
    return levels


def satisfies(state, when):
    return all(state.get(name) == level for name, level in when_levels(when).items())


def selected_states(states, levels):
    """The states that agree with every named level."""
    return [state for state in states if all(state[name] == level for name, level in levels.items())]


# ------------------------------------------------------------------------------
# Reachable states
# ------------------------------------------------------------------------------

def any_state(state):
    return True


def cleared_low(state):
    """A low RESET_B holds Q low, so Q high with the clear asserted cannot be held."""
    return state["RESET_B"] == 1 or state["Q"] == 0


def transparent_follows(state):
    """An open latch passes D, so Q unlike D with GATE high cannot be held."""
    return state["GATE"] == 0 or state["Q"] == state["D"]


def gated_low(state):
    """GCLK follows CLK and the latched enable, so it is low while CLK is low."""
    return state["CLK"] == 1 or state["GCLK"] == 0


REACHABLE = {
    "flop":        any_state,
    "flop_clear":  cleared_low,
    "flop_enable": any_state,
    "flop_scan":   any_state,
    "latch":       transparent_follows,
    "clock_gate":  gated_low,
}


# ------------------------------------------------------------------------------
# Energy events
# ------------------------------------------------------------------------------

class StateError(ValueError):
    pass


def flop_next(state, pin, level):
    """State of a rising-edge flop after pin moves to level; Q takes D on a rising CLK."""
    after = dict(state, **{pin: level})
    if pin == "CLK" and level == 1 and state["CLK"] == 0:
        after["Q"] = state["D"]
    return after


def clear_flop_next(state, pin, level):
    """As flop_next, and Q held low while RESET_B is low."""
    after = flop_next(state, pin, level)
    if after["RESET_B"] == 0:
        after["Q"] = 0
    return after


NEXT_STATE = {"flop": flop_next, "flop_clear": clear_flop_next}

# Edges that bring a copy from every input low and an unknown Q to a known state; a low
# RESET_B already holds Q low
PREPARE = {
    "flop":       ((("CLK", 1),), {"CLK": 1, "D": 0, "Q": 0}),
    "flop_clear": ((), {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0}),
}


@dataclass(frozen=True)
class Event:
    """One input edge from one state; toggled names the outputs that it moves."""

    pin: str
    edge: str
    before: tuple
    after: tuple
    toggled: tuple

    @property
    def state(self):
        return dict(self.before)

    @property
    def level(self):
        return 1 if self.edge == "rise" else 0

    def when(self, cell):
        """The state of the cell's other state pins, as the when condition of the pin's own group."""
        return input_group_when(cell, self.pin, dict(self.before))


def next_state(cell, state, pin, level):
    if cell.kind not in NEXT_STATE:
        raise StateError(f"{cell.name}: no state model for kind {cell.kind}")
    if pin not in cell.inputs:
        raise StateError(f"{cell.name}: {pin} is not an input")
    return NEXT_STATE[cell.kind](state, pin, level)


def event(cell, state, pin):
    """The edge of pin that leaves state, with the state it reaches."""
    level = 1 - state[pin]
    after = next_state(cell, state, pin, level)
    toggled = tuple(name for name in cell.outputs if after[name] != state[name])
    order = cell.state_pins
    return Event(pin, "rise" if level else "fall", tuple((name, state[name]) for name in order),
                 tuple((name, after[name]) for name in order), toggled)


def energy_events(cell):
    """Every input edge from every reachable state, in catalogue order."""
    return [event(cell, state, pin) for state in cell.leakage_states() for pin in cell.inputs]


def input_group_states(cell, pin):
    """States with pin low; the other pins of each name one internal_power group of pin, which
    bills pin rising from that state and falling back to it."""
    return [state for state in cell.leakage_states() if state[pin] == 0]


def input_group_when(cell, pin, state):
    """The when condition of pin's own group in state: the levels of the other state pins that
    the reachable states need."""
    return cell.state_when(state, free=(pin,))


def billing_arc(cell, pin, output):
    """The arc whose output group bills an edge of pin that moves output."""
    for arc in cell.arcs:
        if arc.related == pin and arc.output == output:
            return arc
    raise StateError(f"{cell.name}: an edge of {pin} moves {output}, and no arc of {pin} to {output} bills it")


FLOP_CLOCK_TO_Q = Arc("CLK", "Q", "rising_edge", "non_unate")

# The clear pulls Q low whatever the clock and data do, and the master latch flips with it
# only where it held a 1: with CLK high, or with CLK low and D high.
CLEAR_SIDES = ({"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1})
CLEAR_WHENS = ("CLK", "!CLK&D", "!CLK&!D")

CATALOGUE = {
    cell.name: cell for cell in (
        Cell(
            name=KIT_PREFIX + "dfxtp_4",
            kind="flop",
            footprint=KIT_PREFIX + "dfxtp",
            inputs=("CLK", "D"),
            outputs=("Q",),
            clocks=("CLK",),
            state_group='ff ("IQ","IQ_N") {\n  clocked_on : "CLK";\n  next_state : "D";\n}',
            functions={"Q": "IQ"},
            arcs=(FLOP_CLOCK_TO_Q,),
            state_pins=("CLK", "D", "Q"),
            characterised=True,
        ),
        Cell(
            name=KIT_PREFIX + "dfrtp_1",
            kind="flop_clear",
            footprint=KIT_PREFIX + "dfrtp",
            inputs=("CLK", "D", "RESET_B"),
            outputs=("Q",),
            clocks=("CLK",),
            state_group=('ff ("IQ","IQ_N") {\n  clear : "!RESET_B";\n  clocked_on : "CLK";\n'
                         '  next_state : "D";\n}'),
            functions={"Q": "IQ"},
            arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", ({"RESET_B": 1},)),
                  Arc("RESET_B", "Q", "clear", "positive_unate", CLEAR_SIDES, power_whens=CLEAR_WHENS)),
            state_pins=("CLK", "D", "RESET_B", "Q"),
            characterised=True,
        ),
        Cell(
            name=KIT_PREFIX + "edfxtp_1",
            kind="flop_enable",
            footprint=KIT_PREFIX + "edfxtp",
            inputs=("CLK", "D", "DE"),
            outputs=("Q",),
            clocks=("CLK",),
            state_group=('ff ("IQ","IQ_N") {\n  clocked_on : "CLK";\n'
                         '  next_state : "(D&DE) | (IQ&!DE)";\n}'),
            functions={"Q": "IQ"},
            arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", ({"DE": 1},)),),
            state_pins=("CLK", "D", "DE", "Q"),
            not_yet="the enable flop is characterised after the latch and the clock gate",
        ),
        Cell(
            name=KIT_PREFIX + "sdfxtp_1",
            kind="flop_scan",
            footprint=KIT_PREFIX + "sdfxtp",
            inputs=("CLK", "D", "SCD", "SCE"),
            outputs=("Q",),
            clocks=("CLK",),
            state_group=('ff ("IQ","IQ_N") {\n  clocked_on : "CLK";\n'
                         '  next_state : "(D&!SCE) | (SCD&SCE)";\n}'),
            functions={"Q": "IQ"},
            arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", ({"SCE": 0}, {"SCE": 1})),),
            state_pins=("CLK", "D", "SCD", "SCE", "Q"),
            not_yet="the scan flop and its test_cell group are characterised after the clock gate",
        ),
        Cell(
            name=KIT_PREFIX + "dlxtp_1",
            kind="latch",
            footprint=KIT_PREFIX + "dlxtp",
            inputs=("D", "GATE"),
            outputs=("Q",),
            clocks=("GATE",),
            state_group='latch ("IQ","IQ_N") {\n  data_in : "D";\n  enable : "GATE";\n}',
            functions={"Q": "IQ"},
            arcs=(Arc("GATE", "Q", "rising_edge", "non_unate"),
                  Arc("D", "Q", "combinational", "positive_unate")),
            state_pins=("GATE", "D", "Q"),
            not_yet="the latch needs its own sequences, D to Q arc and falling constraints",
        ),
        Cell(
            name=KIT_PREFIX + "dlclkp_2",
            kind="clock_gate",
            footprint=KIT_PREFIX + "dlclkp",
            inputs=("CLK", "GATE"),
            outputs=("GCLK",),
            clocks=("CLK",),
            state_group=('statetable ("CLK GATE", "M0") {\n'
                         '  table : "L L : - : L, L H : - : H, H - : - : N";\n}'),
            functions={"GCLK": "(CLK&M0)"},
            arcs=(Arc("CLK", "GCLK", "combinational", "positive_unate"),),
            state_pins=("CLK", "GATE", "GCLK"),
            not_yet="the clock gate needs glitch-checked GATE constraints and its statetable",
        ),
    )
}


class CellError(KeyError):
    pass


def lookup(name):
    full = name if name.startswith(KIT_PREFIX) else KIT_PREFIX + name
    try:
        return CATALOGUE[full]
    except KeyError:
        raise CellError(f"cell {name!r} is not in the catalogue: {', '.join(sorted(CATALOGUE))}") from None
