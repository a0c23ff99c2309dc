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
        arcs = [delay.characterise_arc(ctx, arc) for arc in ctx.cell.arcs]
        found = searched.result()
    ctx.save("delay", {"arcs": arcs})
    ctx.save("constraints", found)
    pins = capacitance.characterise(ctx)
    ctx.save("capacitance", pins)
    events = energy.characterise(ctx, energy.energy_slews(ctx.conventions))
    ctx.save("energy", events)
    return {"arcs": arcs, "capacitance": pins, "leakage": states, "energy": events, "constraints": found,
            "netlist": netlist_kind}


def plan(cell):
    """Job counts of one cell at one corner, before and at most after refinement.

    Each delay point is one job; a point run again with a longer window adds one job a doubling.
    A constraint slew pair is one reference job and one job an iteration, counted at the
    measured mean of iterations and at most at the limit.
    """
    sides = sum(len(arc.side_states) for arc in cell.arcs)
    points = grid.GRID_POINTS
    refined = grid.GRID_POINTS + grid.ADDED_PER_AXIS
    cmax = len(delay.CMAX_LOADS_PF) + len(delay.CMAX_NEAR)
    cmax_most = cmax + 2 * (delay.CMAX_EXTENSIONS - 1)
    rows = [
        ("C_max search", cmax * sides, cmax_most * sides),
        ("delay and slew grid", points * points * sides, refined * refined * sides),
        ("centre checks", (points - 1) ** 2 * sides, (refined - 1) ** 2 * sides),
        ("pin capacitance", 1, 1),
        ("leakage states", 2, 2),
        ("input energy events", grid.GRID_POINTS, grid.GRID_POINTS),
    ]
    for family in constraints.FAMILIES.get(cell.kind, ()):
        pairs, most = constraints.pair_counts(family)
        name = "pulse width searches" if family.pulse else f"{family.pin} constraint searches"
        rows.append((name, pairs * (1 + constraints.EXPECTED_ITERATIONS), most * (1 + constraints.ITERATIONS)))
    return rows
