# ------------------------------------------------------------------------------
# report.py   Short characterisation report from the results
# ------------------------------------------------------------------------------

import json
from pathlib import Path

from fortick import cells as catalogue
from fortick.characterise import energy


ITEM_NAMES = {"cmax": "C_max search", "grid": "delay and slew grid", "centre": "centre check",
              "capacitance": "pin capacitance", "leakage": "leakage state", "energy": "input energy event"}


class ReportError(RuntimeError):
    pass


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"can't read {path}: {error}") from error


def corner_section(number, build, name):
    report = load(build / "char" / name / "report.json")
    lines = [f"## {number} {name}", "",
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

        lines += [f"The CLK to Q arc of {cell} is summarised in the table below.", "",
                  "| figure | value |", "|---|---|"]
        for arc in delay["arcs"]:
            last = arc["refinement"][-1]
            worst = last["worst_centre"]
            lines += [
                f"| C_max | {arc['cmax_pf'] * 1000:.1f} fF |",
                f"| slowest slew of the grid run at C_max | {arc['cmax_slowest_slew_ns'] * 1000:.1f} ps |",
                f"| grid, slews by loads | {len(arc['index_1'])} by {len(arc['index_2'])} |",
                f"| refinement rounds | {len(arc['refinement'])} |",
                f"| centre misses left | {arc['remaining_misses']} |",
                f"| worst centre error | {worst['share']:.2f} of the bound, {worst['quantity']} at "
                f"{worst['slew'] * 1000:.1f} ps and {worst['load'] * 1000:.2f} fF |",
            ]
            lines.append(f"| points measured, with window doublings, with step reruns | {arc['points']}, "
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
        for row, column, where in ((0, 0, "smallest slew and load"), (-1, -1, "largest slew and load")):
            lines.append(f"| {item['pin']} | {item['related_pin']}, {where} | "
                         f"{item['rise_power'][row][column] * 1000:.2f} | {item['fall_power'][row][column] * 1000:.2f} |")
    for item in groups["inputs"]:
        lines.append(f"| {item['pin']} | {item['when']} | {item['rise_power'][middle] * 1000:.2f} | "
                     f"{item['fall_power'][middle] * 1000:.2f} |")
    return lines + [""]


def write(build, corners, out, command):
    build = Path(build)
    lines = ["# Characterisation report", "",
             f"Generated by fortick report (fortick/report.py) with `{command}`, "
             f"from the results in {build.as_posix()}/char/.", ""]
    for number, name in enumerate(corners, start=1):
        lines += corner_section(number, build, name)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
