# ------------------------------------------------------------------------------
# report.py   Short characterisation report from the results
# ------------------------------------------------------------------------------

import json
import statistics
from pathlib import Path

from fortick import cells as catalogue
from fortick import digest
from fortick import kit as kits
from fortick import pending
from fortick.characterise import energy, grid


ITEM_NAMES = {"cmax": "C_max search", "grid": "delay and slew grid", "centre": "centre check",
              "clear-grid": "clear grid", "clear-centre": "clear centre check",
              "capacitance": "pin capacitance", "leakage": "leakage state", "energy": "input energy event",
              "energy history": "clock edge history",
              "D constraints": "D setup and hold search", "RESET_B constraints": "recovery and removal search",
              "CLK pulse width": "CLK pulse width search", "RESET_B pulse width": "RESET_B pulse width search"}
KIT_CELL_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
PENDING         = "signoff/pending"
HALF_BOUND      = grid.REFINE_SHARE


class ReportError(RuntimeError):
    pass


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"can't read {path}: {error}") from error


def corner_section(number, build, name):
    report = load(build / "char" / name / "report.json")
    try:
        command, commit = digest.run_of(report, build / "char" / name / "report.json")
    except digest.DigestError as error:
        raise ReportError(str(error)) from error
    lines = [f"## {number} {name}", "",
             f"Every figure of this section comes from the results of `{command}` {commit}. "
             f"The corner lookup gave: {report['lookup']}. The conventions came from the header of "
             f"{report['conventions']}. The run took {report['command']['wall_s']:.0f} s of wall time and "
             f"{report['command']['cpu_s']:.0f} CPU-s for {report['command']['jobs_run']} ngspice jobs "
             f"({report['command']['jobs_reused']} reused) on {report['command']['workers']} workers.", ""]

    for cell, summary in sorted(report["cells"].items()):
        if "failed" in summary:
            lines += [f"{cell} failed: {summary['failed']}", ""]
            continue
        folder = build / "char" / name / cell
        delay = load(folder / "delay.json")
        capacitance = load(folder / "capacitance.json")
        leakage = load(folder / "leakage.json")

        arcs = " and ".join(f"{arc['related_pin']} to {arc['output']}" for arc in delay["arcs"])
        lines += [f"The {arcs} {'arcs' if len(delay['arcs']) > 1 else 'arc'} of {cell} and its other "
                  "figures are summarised in the table below.", "",
                  "| figure | value |", "|---|---|"]
        for arc in delay["arcs"]:
            last = arc["refinement"][-1]
            worst = last["worst_centre"]
            timed = f"{arc['related_pin']} to {arc['output']}"
            sides = len(arc.get("side_states") or [{}])
            lines += [
                f"| {timed}, C_max | {arc['cmax_pf'] * 1000:.1f} fF |",
                f"| {timed}, slowest slew at C_max, largest input slew and largest over the input slews | "
                f"{arc['cmax_slowest_slew_ns'] * 1000:.1f} ps, {arc['cmax_column_slew_ns'] * 1000:.1f} ps |",
                f"| {timed}, grid, slews by loads, side states | {len(arc['index_1'])} by {len(arc['index_2'])}, "
                f"{sides} |",
                f"| {timed}, refinement rounds | {len(arc['refinement'])} |",
                f"| {timed}, centre misses left | {arc['remaining_misses']} |",
                f"| {timed}, worst centre error | {worst['share']:.2f} of the bound, {worst['quantity']} at "
                f"{worst['slew'] * 1000:.1f} ps and {worst['load'] * 1000:.2f} fF |",
            ]
            lines.append(f"| {timed}, points measured, with window doublings, with step reruns | {arc['points']}, "
                         f"{arc['points_with_window_doublings']}, {arc['points_with_step_reruns']} |")
        by_item = summary.get("job_cpu_s_by_item", {})
        for item in sorted(by_item, key=lambda name: (list(ITEM_NAMES).index(name) if name in ITEM_NAMES
                                                      else len(ITEM_NAMES), name)):
            lines.append(f"| {ITEM_NAMES.get(item, item)} jobs, job CPU | {summary['jobs_by_item'][item]}, "
                         f"{by_item[item]:.1f} s |")
        for pin, figures in sorted(capacitance["pins"].items()):
            lines.append(f"| {pin} capacitance, rise and fall | {figures['rise_capacitance'] * 1000:.3f} and "
                         f"{figures['fall_capacitance'] * 1000:.3f} fF |")
        powers = [row["power_nw"] * 1000 for row in leakage["states"]]
        lines += [f"| leakage over {len(powers)} states | {min(powers):.1f} to {max(powers):.1f} pW, "
                  f"mean {leakage['cell_leakage_power_nw'] * 1000:.1f} pW |",
                  f"| jobs run, job CPU | {summary['jobs_run']}, {summary['job_cpu_s']:.0f} s |", ""]
        lines += energy_lines(cell, delay, load(folder / "energy.json"))
        kit_file = report["conventions"] if report.get("present") else None
        listed = {key[2:]: reason for key, reason in pending.listed_arcs(PENDING).items()
                  if key[:2] == (cell, name)}
        lines += constraint_lines(cell, load(folder / "constraints.json"), kit_file, listed)
    for cell, reason in sorted(report.get("left_out", {}).items()):
        lines.append(f"{cell} was left out because {reason}.")
    return lines + [""]


def energy_lines(name, delay, events):
    """Internal energy of each group at the middle slew, and of Q at the grid's corners."""
    cell = catalogue.lookup(name)
    try:
        groups = energy.groups(cell, delay["arcs"], events)
    except (energy.EnergyError, KeyError) as error:
        raise ReportError(f"{name}: can't assign its energies to groups: {error}") from error
    middle = len(events["slews"]) // 2
    lines = [f"The internal energy of {name} is given in the table below, per group, in fJ. The input "
             f"groups are read at the middle slew of {events['slews'][middle] * 1000:.1f} ps. Each "
             "energy is the supply's, less leakage over its window and less the load's share on a rise.", "",
             "| pin | related pin or when | rise | fall |", "|---|---|---|---|"]
    for item in groups["outputs"]:
        state = f", when {item['when']}" if item["when"] else ""
        for row, column, where in ((0, 0, "smallest slew and load"), (-1, -1, "largest slew and load")):
            figures = [f"{item[kind][row][column] * 1000:.2f}" if kind in item else "-"
                       for kind in ("rise_power", "fall_power")]
            lines.append(f"| {item['pin']} | {item['related_pin']}{state}, {where} | {figures[0]} | {figures[1]} |")
    for item in groups["inputs"]:
        lines.append(f"| {item['pin']} | {item['when']} | {item['rise_power'][middle] * 1000:.2f} | "
                     f"{item['fall_power'][middle] * 1000:.2f} |")

    lines += ["", f"The clock edges of {name} that move no output are given in the table below at the same "
              "slew, in fJ, after the walk and after a phase opened by the opposite clock edge in which D held "
              "or moved away and back. The CLK group holds the middle of the least and the greatest.", "",
              "| edge | when | walk | D held | D toggled | group |", "|---|---|---|---|---|---|"]
    for item in energy.hidden_clock_edges(cell):
        found = energy.history_energies(events, item.pin, item.state)
        figures = [found[history][middle] for history in ("walk", *energy.HISTORIES)]
        figures.append(energy.billed_event(cell, events, item)[middle])
        lines.append(f"| {item.pin} {item.edge} | {item.when(cell)} | "
                     + " | ".join(f"{value * 1000:.2f}" for value in figures) + " |")
    return lines + [""]


def constraint_lines(name, found, kit_file, listed=None):
    """Each constraint table in ps, beside the kit's where it ships the corner, and the searches' cost."""
    kit_tables = {}
    if kit_file:
        kit_tables = kits.constraint_tables(kits.pdk_root() / KIT_CELL_FOLDER / kit_file, name)
    lines = [f"The constraints of {name} are given in the tables below in ps, searched to "
             f"{found['resolution_ns'] * 1000:g} ps with a push-out limit of {100 * found['push_out']:g}% and "
             f"an excursion limit of {100 * found['excursion_share']:g}% of vdd, into a load of "
             f"{found['load_pf'] * 1000:g} fF. Rows are the related pin's slew and columns the constrained "
             "pin's." + (f" The kit's own value from {kit_file} follows in brackets, read for this comparison "
                         "only." if kit_file else ""), ""]
    lines += centre_table(found["arcs"])
    differences = []
    for arc in found["arcs"]:
        where = f"{arc['timing_type']} of {arc['pin']}"
        if arc["failed"]:
            lines += [f"{where} is left out: {'; '.join(arc['failed'])}.", ""]
            continue
        for kind in (kind for kind in ("rise_constraint", "fall_constraint") if kind in arc):
            kit = kit_tables.get((arc["pin"], arc["timing_type"], kind))
            lines += [f"{where}, {kind}:", ""]
            lines += constraint_table(arc, kind, kit, differences)
            floored = arc.get("floored", {}).get(kind)
            if floored and any(floored):
                slews = ", ".join(f"{slew * 1000:g} ps" for slew, flag in zip(arc["index_1"], floored) if flag)
                lines += [f"The ramp-time floor applied at {slews}.", ""]
        rounds = arc.get("refinement") or []
        worst = arc.get("worst_centre")
        if worst:
            verdict = ("over the whole bound, so the library leaves it out" if arc.get("over_bound")
                       else "within half the bound" if worst["share"] <= HALF_BOUND
                       else "between half and the whole bound")
            lines += [f"The worst centre of {where} on its final grid of {grid_points(arc)} points, after "
                      f"{len(rounds) - 1} refinement rounds, misses by {worst['share']:.2f} of the bound, "
                      f"{verdict}: {worst['table'][1]} at {worst['pair'][0] * 1000:.4g} and "
                      f"{worst['pair'][1] * 1000:.4g} ps, lookup {worst['lookup'] * 1000:.2f} ps against "
                      f"{worst['measured'] * 1000:.2f} ps searched.", ""]
        reason = (listed or {}).get((arc["timing_type"], arc["pin"]))
        if reason:
            lines += [f"The library of this corner leaves {where} out, because the pending list names it: "
                      f"{reason.rstrip('.')}.", ""]
    if differences:
        lines += [f"Over {len(differences)} grid points, Fortick less the kit has a median of "
                  f"{statistics.median(differences):+.1f} ps and a median magnitude of "
                  f"{statistics.median(abs(value) for value in differences):.1f} ps.", ""]
    pairs = [pair for family in found["pairs"].values() for pair in family]
    if pairs:
        iterations = [pair["iterations"] for pair in pairs]
        lines += [f"The searches took {len(pairs)} slew pairs, each one reference job and "
                  f"{min(iterations)} to {max(iterations)} iterations, "
                  f"{sum(iterations) / len(iterations):.1f} on average, with "
                  f"{sum(pair['window_doublings'] for pair in pairs)} window doublings.", ""]
    return lines


def grid_points(arc):
    """A constraint arc's grid as "8 by 8", or "8" for a pulse width over one slew."""
    return f"{len(arc['index_1'])} by {len(arc['index_2'])}" if arc["index_2"] else f"{len(arc['index_1'])}"


def centre_table(arcs):
    """Final grid and worst centre of each arc, where its centres were searched."""
    rows = [arc for arc in arcs if arc.get("worst_centre")]
    if not rows:
        return []
    lines = ["The final grid of each arc and its worst centre, as a share of the larger of 5% and 2 ps, are "
             "given in the table below.", "",
             "| arc | grid | rounds | worst centre | table | related, constrained (ps) |",
             "|---|---|---|---|---|---|"]
    for arc in rows:
        worst = arc["worst_centre"]
        size = grid_points(arc)
        lines.append(f"| {arc['timing_type']} of {arc['pin']} | {size} | {len(arc['refinement']) - 1} | "
                     f"{worst['share']:.2f} | {worst['table'][1]} | {worst['pair'][0] * 1000:.4g}, "
                     f"{worst['pair'][1] * 1000:.4g} |")
    return lines + [""]


def constraint_table(arc, kind, kit, differences):
    values = arc[kind]
    if arc["index_2"] is None:
        header = "| related slew (ps) | value |"
        rows = [(arc["index_1"][i], [(None, values[i], kit_value(kit, arc["index_1"][i], None))])
                for i in range(len(values))]
        lines = [header, "|---|---|"]
    else:
        header = "| related slew (ps) | " + " | ".join(f"{slew * 1000:g}" for slew in arc["index_2"]) + " |"
        rows = [(arc["index_1"][i], [(arc["index_2"][j], values[i][j], kit_value(kit, arc["index_1"][i],
                                                                                   arc["index_2"][j]))
                                     for j in range(len(arc["index_2"]))])
                for i in range(len(values))]
        lines = [header, "|---|" + "---|" * len(arc["index_2"])]
    for slew, cells in rows:
        texts = []
        for _, value, reference in cells:
            text = f"{value * 1000:.1f}"
            if reference is not None:
                text += f" ({reference * 1000:.1f})"
                differences.append((value - reference) * 1000)
            texts.append(text)
        lines.append(f"| {slew * 1000:g} | " + " | ".join(texts) + " |")
    return lines + [""]


def kit_value(kit, related, constrained):
    """The kit's entry at a grid point both tables hold, else None."""
    if kit is None:
        return None
    index_1, index_2, values = kit
    if related not in index_1 or (constrained is not None and (index_2 is None or constrained not in index_2)):
        return None
    if constrained is None:
        return values[index_1.index(related)]
    return values[index_1.index(related)][index_2.index(constrained)]


def write(build, corners, out, command):
    build = Path(build)
    lines = ["# Characterisation report", "",
             f"Generated by fortick report (fortick/report.py) with `{command}`, "
             f"from the results in {build.as_posix()}/char/.", ""]
    for number, name in enumerate(corners, start=1):
        lines += corner_section(number, build, name)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
