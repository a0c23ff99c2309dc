# ------------------------------------------------------------------------------
# run.py   Every table of one cell, and the job plan
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

from fortick.characterise import capacitance, constraints, delay, energy, grid, leakage


def characterise_cell(ctx, netlist_kind):
    """Leakage comes first, because every energy is taken less the leakage over its window.

    The constraint searches run beside the delay arcs, so that the pool stays full while the
    searches wait on their sequential iterations.
    """
    states = leakage.characterise(ctx)
    ctx.save("leakage", states)
    ctx.leakage = states
    with ThreadPoolExecutor(max_workers=1) as searching:
        searched = searching.submit(constraints.characterise, ctx)
        arcs = characterise_arcs(ctx)
        found = searched.result()
    ctx.save("delay", {"arcs": arcs})
    ctx.save("constraints", found)
    pins = capacitance.characterise(ctx)
    ctx.save("capacitance", pins)
    events = energy.characterise(ctx, energy.energy_slews(ctx.conventions))
    ctx.save("energy", events)
    return {"arcs": arcs, "capacitance": pins, "leakage": states, "energy": events, "constraints": found,
            "netlist": netlist_kind}


def characterise_arcs(ctx):
    """Clocked arcs first; a clear takes the load index of its output's clocked arc."""
    found = {}
    for arc in sorted(ctx.cell.arcs, key=lambda arc: arc.timing_type == "clear"):
        cmax = found[arc.output]["cmax_pf"] if arc.timing_type == "clear" else None
        result = delay.characterise_arc(ctx, arc, cmax)
        found.setdefault(arc.output, result)
        found[(arc.related, arc.output)] = result
    return [found[(arc.related, arc.output)] for arc in ctx.cell.arcs]


def plan(cell):
    """Job counts of one cell at one corner, before and at most after refinement.

    Each delay point is one job a side state; a point run again with a longer window adds one
    job a doubling. A centre runs only the side states that were slowest at its cell's corners,
    counted at CENTRE_SIDES. A clear takes its output's C_max and runs no search of its own. A
    constraint slew pair is one reference job and one job an iteration, counted at the measured
    mean of iterations and at most at the limit.
    """
    points = grid.GRID_POINTS
    refined = grid.GRID_POINTS + grid.ADDED_PER_AXIS
    cmax = len(delay.CMAX_LOADS_PF) + len(delay.CMAX_NEAR)
    cmax_most = cmax + 2 * (delay.CMAX_EXTENSIONS - 1) + delay.CMAX_APPROACHES
    rows = []
    for arc in cell.arcs:
        sides = len(arc.side_states)
        name = "clear" if arc.timing_type == "clear" else "delay"
        if arc.timing_type != "clear":
            rows.append(("C_max search", cmax * sides, cmax_most * sides))
        rows += [
            (f"{name} and slew grid", points * points * sides, refined * refined * sides),
            (f"{name} centre checks", (points - 1) ** 2 * min(sides, delay.CENTRE_SIDES),
             (refined - 1) ** 2 * sides),
        ]
    rows += [
        ("pin capacitance", 1, 1),
        ("leakage states", 2, 2),
        ("input energy events", grid.GRID_POINTS, grid.GRID_POINTS),
        ("clock edge histories", grid.GRID_POINTS, grid.GRID_POINTS),
    ]
    for family in constraints.FAMILIES.get(cell.kind, ()):
        pairs, most = constraints.pair_counts(family)
        rows.append((f"{family.pin} {'pulse width' if family.pulse else 'constraint'} searches",
                     pairs * (1 + constraints.EXPECTED_ITERATIONS), most * (1 + constraints.ITERATIONS)))
    return rows
