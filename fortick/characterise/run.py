# ------------------------------------------------------------------------------
# run.py   Every table of one cell, and the job plan
# ------------------------------------------------------------------------------

from fortick.characterise import capacitance, delay, grid, leakage


def characterise_cell(ctx, netlist_kind):
    arcs = [delay.characterise_arc(ctx, arc) for arc in ctx.cell.arcs]
    ctx.save("delay", {"arcs": arcs})
    pins = capacitance.characterise(ctx)
    ctx.save("capacitance", pins)
    states = leakage.characterise(ctx)
    ctx.save("leakage", states)
    return {"arcs": arcs, "capacitance": pins, "leakage": states, "netlist": netlist_kind}


def plan(cell):
    """Job counts of one cell at one corner, before and at most after refinement."""
    bands_per_slew = len(delay.load_bands(grid.geometric(grid.FIRST_LOAD_PF, 0.5)))
    centre_bands = len(delay.load_bands(grid.centres(grid.geometric(grid.FIRST_LOAD_PF, 0.5))))
    sides = sum(len(arc.side_states) for arc in cell.arcs)
    cmax = 2 * sides
    table = grid.GRID_POINTS * bands_per_slew * sides
    centres = (grid.GRID_POINTS - 1) * centre_bands * sides
    added = grid.ADDED_PER_AXIS
    refined_table = (grid.GRID_POINTS + added) * (bands_per_slew + added) * sides
    refined_centres = (grid.GRID_POINTS + added - 1) * (centre_bands + added) * sides
    rows = [
        ("C_max search", cmax, cmax + 2 * sides * (delay.CMAX_EXTENSIONS - 1)),
        ("delay and slew grid", table, refined_table),
        ("centre checks", centres, refined_centres),
        ("pin capacitance", 1, 1),
        ("leakage states", 2, 2),
    ]
    return rows
