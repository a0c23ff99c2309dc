# ------------------------------------------------------------------------------
# cli.py   The fortick command
# ------------------------------------------------------------------------------

import argparse
import json
import math
import shlex
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fortick import cells as catalogue
from fortick import corner as corner_codec
from fortick import kit as kits
from fortick import beside, digest, liberty, pending, projection, report
from fortick.characterise import constraints, doubling, energy, seeds
from fortick.characterise import run as characterise_run
from fortick.characterise.context import Context
from fortick.jobs import Pool, child_cpu_seconds

SAMPLE_LIMITS = Path("signoff/sample.limits.toml")
FULL_LIMITS   = Path("signoff/fortick.limits.toml")


class UsageError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def lookup_text(kit, requested, shipped):
    found = kits.find_shipped(kit, requested, shipped)
    if found:
        return f"{requested.name} present in kit {kit.name} ({found.path.name})", found
    return f"{requested.name} absent from kit {kit.name}", None


def command_corners(arguments):
    kit = kits.open_kit(arguments.kit)
    shipped = kits.shipped_corners(kit)
    if arguments.check is not None:
        requested = corner_codec.parse(arguments.check)
        text, _ = lookup_text(kit, requested, shipped)
        print(text)
        return 0

    print(f"{'corner':<14} {'process':<8} {'vdd (V)':>8} {'temp (C)':>9}  file")
    for item in shipped:
        names = ", ".join([item.path.name] + [path.name for path in item.duplicates])
        print(f"{item.name:<14} {item.corner.process:<8} {item.voltage:>8.2f} {item.temperature:>9.1f}  {names}")
    print(f"{len(shipped)} corners shipped in kit {kit.name}")
    return 0


# ------------------------------------------------------------------------------
# Cell lists
# ------------------------------------------------------------------------------

def locked_cells(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        return list(data["library"]["cells"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"can't read the cell list of {path}: {error}") from error


def locked_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        names = [corner["name"] for corner in data["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"can't read the corners of {path}: {error}") from error
    if not names:
        raise UsageError(f"{path} names no corner")
    return names


def chosen_cells(text):
    if text == "sample":
        names = locked_cells(SAMPLE_LIMITS)
    elif text == "all":
        names = locked_cells(FULL_LIMITS)
    else:
        names = [name.strip() for name in text.split(",") if name.strip()]
    chosen, left_out = [], []
    for name in names:
        cell = catalogue.lookup(name)
        (chosen if cell.characterised else left_out).append(cell)
    return chosen, left_out


def print_left_out(left_out):
    for cell in left_out:
        print(f"left out: {cell.name} ({cell.not_yet})")


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def library_path(folder, corner_name):
    """A corner's library file in folder, named as the kit names its own."""
    return Path(folder) / f"{catalogue.KIT_PREFIX}{corner_name}.lib"


def netlist_path(kit, cell, kind):
    if kind == "extracted":
        return Path("build/extracted") / f"{cell.name}.spice"
    return kit.plain_spice


def cell_context(kit, requested, conventions, cell, netlist, pool, build, **options):
    """Context of one cell at one corner, with its runs and results under build."""
    return Context(kit, requested, conventions, cell, netlist_path(kit, cell, netlist), pool,
                   build / "runs" / requested.name / cell.name, build / "char" / requested.name / cell.name,
                   build / "models", **options)


def command_characterise(arguments):
    kit = kits.open_kit(arguments.kit)
    corners = [corner_codec.parse(name) for name in arguments.corner]
    cells, left_out = chosen_cells(arguments.cells)
    build = Path(arguments.build)

    if arguments.seed_grid and not arguments.seed_library:
        raise UsageError("--seed-grid takes the grid of a seed library, and none is given")
    if arguments.plan:
        print_plan(cells, corners)
        return 0

    shipped = kits.shipped_corners(kit)
    method = digest.method_digest()
    commit = digest.source_commit()
    print_left_out(left_out)
    seeded = seed_libraries(arguments.seed_library, corners, cells)
    reports, tasks = {}, []
    for requested in corners:
        text, _ = lookup_text(kit, requested, shipped)
        source = kits.nearest_same_process(kit, requested, shipped)
        conventions = kits.read_conventions(source.path)
        print(f"corner lookup: {text}")
        print(f"conventions for {requested.name}: {source.path.name} "
              f"(default_max_transition {conventions.default_max_transition:g} ns)")
        reports[requested.name] = {
            "corner": requested.name,
            "lookup": text,
            "present": kits.find_shipped(kit, requested, shipped) is not None,
            "conventions": source.path.name,
            "netlist": arguments.netlist,
            "left_out": {cell.name: cell.not_yet for cell in left_out},
            "method_digest": method,
            "source": commit,
            "command_line": "fortick " + " ".join(shlex.quote(part) for part in arguments.argv),
            "seed_library": seeded[requested.name][0] if requested.name in seeded else None,
            "seed_grid": arguments.seed_grid and requested.name in seeded,
            "cells": {},
        }
        tasks += [(requested, conventions, cell) for cell in cells]

    pool = Pool(arguments.jobs)
    start_wall, start_cpu = time.monotonic(), child_cpu_seconds()

    def characterise_one(item):
        requested, conventions, cell = item
        ctx = cell_context(kit, requested, conventions, cell, arguments.netlist, pool, build,
                           spent_centres=not arguments.skip_spent_centres,
                           seed_tables=seeded.get(requested.name, (None, {}))[1].get(cell.name),
                           seed_left_out=seed_left_out(seeded, requested, cell),
                           seed_grid=arguments.seed_grid and requested.name in seeded)
        begun = time.monotonic()
        data = characterise_run.characterise_cell(ctx, arguments.netlist)
        arc = data["arcs"][0]
        return requested, cell, {
            "cmax_pf": arc["cmax_pf"],
            "grid": [len(arc["index_1"]), len(arc["index_2"])],
            "remaining_misses": arc["remaining_misses"],
            "jobs_run": ctx.tally["ran"],
            "jobs_reused": ctx.tally["reused"],
            "job_cpu_s": round(ctx.tally["cpu_s"], 1),
            "job_cpu_s_by_item": {item: round(count["cpu_s"], 1) for item, count in ctx.tally["items"].items()},
            "jobs_by_item": {item: count["ran"] + count["reused"] for item, count in ctx.tally["items"].items()},
            "wall_s": round(time.monotonic() - begun, 1),
        }

    # A failed cell is recorded and the others run on, and the command then exits 1. Job, kit
    # and measurement errors are RuntimeErrors; any other exception also prints its traceback.
    def task(item):
        requested, _, cell = item
        try:
            return characterise_one(item)
        except Exception as error:
            if not isinstance(error, RuntimeError):
                traceback.print_exc()
            return requested, cell, {"failed": f"{type(error).__name__}: {error}"}

    status = 0
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as executor:
        for requested, cell, summary in executor.map(task, tasks):
            reports[requested.name]["cells"][cell.name] = summary
            if "failed" in summary:
                print(f"\nFAILED {cell.name} at {requested.name}: {summary['failed']}", file=sys.stderr)
                status = 1
                continue
            print(f"\n{cell.name} at {requested.name}: C_max {summary['cmax_pf']:.4g} pF, "
                  f"grid {summary['grid'][0]} by {summary['grid'][1]}, "
                  f"{summary['remaining_misses']} centre misses left, {summary['jobs_run']} jobs run, "
                  f"{summary['jobs_reused']} reused, {summary['job_cpu_s']:.0f} job CPU-s")

    wall, cpu = time.monotonic() - start_wall, child_cpu_seconds() - start_cpu
    print(f"characterise: {pool.ran} jobs run, {pool.reused} reused, {wall:.0f} s wall, {cpu:.0f} CPU-s")
    for name, record in reports.items():
        record["command"] = {"wall_s": round(wall, 1), "cpu_s": round(cpu, 1), "jobs_run": pool.ran,
                             "jobs_reused": pool.reused, "workers": pool.workers}
        folder = build / "char" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return status


def seed_libraries(paths, corners, cells):
    """Path, constraint tables and left-out arcs of each seed library, by the name of the one
    requested corner it fits."""
    found = {}
    for path in paths or []:
        named = seeds.corner_name(path)
        fitting = [corner for corner in corners if corner.name == named]
        if not fitting:
            requested = ", ".join(corner.name for corner in corners)
            raise UsageError(f"seed library {path} is a library of {named}, not of a requested corner ({requested})")
        corner = fitting[0]
        if corner.name in found:
            raise UsageError(f"two seed libraries for {corner.name}: {found[corner.name][0]} and {path}")
        found[corner.name] = (str(path), seeds.read_seed_library(path, corner, cells), seeds.read_left_out(path))
        print(f"seed library for {corner.name}: {path}")
    return found


def seed_left_out(seeded, requested, cell):
    """(timing_type, pin) of each arc of the cell that the corner's seed library leaves out, or
    None without a seed library."""
    if requested.name not in seeded:
        return None
    return {(timing_type, pin) for name, timing_type, pin in seeded[requested.name][2] if name == cell.name}


def print_plan(cells, corners):
    print(f"{'cell':<26} {'item':<30} {'jobs':>5} {'at most':>8}")
    total, most = 0, 0
    for cell in cells:
        for item, jobs, bound in characterise_run.plan(cell):
            print(f"{cell.name:<26} {item:<30} {jobs:>5} {bound:>8}")
            total += jobs
            most += bound
    print(f"{len(cells)} cells at {len(corners)} corners: {total * len(corners)} jobs, "
          f"at most {most * len(corners)} after refinement")
    print_projection(projection.read_parts(projection.PARTS_FILE))


def print_projection(parts):
    """CI on two cores with six cells at two corners, from the measured parts, at the budget of
    pairs a two-axis family that keeps it within the limit."""
    largest = projection.largest_budget(parts)
    print(f"\nCI on 2 cores, {projection.CELLS} cells at {projection.CORNERS} corners, {largest} pairs a "
          f"two-axis family, from the parts measured by {parts.run}")
    for name, minutes in projection.terms(parts, largest).items():
        print(f"  {name:<28} {minutes:>6.1f} min")
    print(f"projection: {projection.projection_minutes(parts, largest):.1f} min against "
          f"{projection.LIMIT_MINUTES:g} min")
    print(f"budget of pairs a two-axis family: {largest}")

    side = math.isqrt(largest)
    if side >= projection.START_POINTS:
        jobs = 1 + constraints.EXPECTED_ITERATIONS
        plan = projection.refinement_plan(side, side, jobs)
        least, most = (plan.searches * cpu / 3600 for cpu in (parts.least_cpu_per_search_s,
                                                               parts.most_cpu_per_search_s))
        print(f"make libraries, one two-axis family refined to {side} by {side} pairs: {plan.searches} searches "
              f"in {plan.rounds} rounds, {least:.1f} to {most:.1f} CPU-h at the CPU a search measured by "
              f"{parts.search_run}, serial depth {plan.serial_jobs} jobs")


# ------------------------------------------------------------------------------
# Settle times of the search frame
# ------------------------------------------------------------------------------

def command_doubling(arguments):
    kit = kits.open_kit(arguments.kit)
    corners = [corner_codec.parse(name) for name in arguments.corner]
    cells, left_out = chosen_cells(arguments.cells)
    print_left_out(left_out)
    shipped = kits.shipped_corners(kit)
    build = Path(arguments.build)
    pool = Pool(arguments.jobs)
    start_wall, start_cpu = time.monotonic(), child_cpu_seconds()

    def one(item):
        requested, cell = item
        conventions = kits.read_conventions(kits.nearest_same_process(kit, requested, shipped).path)
        ctx = cell_context(kit, requested, conventions, cell, "extracted", pool, build)
        return requested, cell, doubling.cell_moves(ctx)

    tasks = [(requested, cell) for requested in corners for cell in cells]
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as executor:
        found = list(executor.map(one, tasks))

    print(f"\n{'corner':<13} {'cell':<9} {'family':<20} {'pair (ps)':<12} {'table':<32} {'built (ps)':>10} "
          f"{'high x2':>8} {'low x2':>8} {'stop x2':>8}")
    moves = []
    for requested, cell, cell_moves in found:
        moves += cell_moves
        rows = {}
        for move in cell_moves:
            rows.setdefault((move.family, move.pair, move.table), {})[move.variant] = move
        for (family, pair, table), by_variant in rows.items():
            built = next(iter(by_variant.values())).built
            changes = [by_variant[name].change * 1000 for name, _ in doubling.VARIANTS]
            slews = f"{pair[0] * 1000:g}/{pair[1] * 1000:g}"
            print(f"{requested.name:<13} {cell.short:<9} {family:<20} {slews:<12} {' '.join(table):<32} "
                  f"{built * 1000:>10.1f} " + " ".join(f"{change:>+8.2f}" for change in changes))

    wall, cpu = time.monotonic() - start_wall, child_cpu_seconds() - start_cpu
    worst = doubling.worst(moves)
    print(f"\nworst move {worst.change * 1000:+.2f} ps, {worst.variant} doubled, {worst.family} "
          f"{' '.join(worst.table)} at {worst.pair[0] * 1000:g} and {worst.pair[1] * 1000:g} ps; "
          f"{pool.ran} jobs run, {pool.reused} reused, {wall:.0f} s wall, {cpu:.0f} CPU-s")
    over = [move for move in moves if not move.held]
    if over:
        print(f"doubling: {len(over)} of {len(moves)} entries move by more than "
              f"{doubling.LIMIT_NS * 1000:g} ps", file=sys.stderr)
        return 1
    print(f"doubling: every entry stays within {doubling.LIMIT_NS * 1000:g} ps")
    return 0


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def load_cell(folder, kit, cell):
    data = {}
    for name in ("delay", "capacitance", "leakage", "energy", "constraints"):
        path = folder / f"{name}.json"
        try:
            data[name] = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise UsageError(f"{cell.name}: can't read {path}: {error}") from error
    try:
        groups = energy.groups(cell, data["delay"]["arcs"], data["energy"])
    except (energy.EnergyError, catalogue.StateError, KeyError, TypeError) as error:
        raise UsageError(f"{cell.name}: can't assign the energies of {folder} to groups: {error}") from error
    arcs = data["constraints"].get("arcs") if isinstance(data["constraints"], dict) else None
    if not isinstance(arcs, list):
        raise UsageError(f"{cell.name}: {folder / 'constraints.json'} holds no constraint arcs")
    return {"arcs": data["delay"]["arcs"], "capacitance": data["capacitance"],
            "leakage": data["leakage"], "energy_groups": groups, "constraints": arcs,
            "area": kits.area(kit, cell.name)}


def command_liberty(arguments):
    kit = kits.open_kit(arguments.kit)
    shipped = kits.shipped_corners(kit)
    build = Path(arguments.build)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    cells, left_out = chosen_cells(arguments.cells)
    print_left_out(left_out)
    method = digest.method_digest()
    listed = pending.listed_arcs(arguments.pending)

    status = 0
    for requested in (corner_codec.parse(name) for name in arguments.corner):
        report_path = build / "char" / requested.name / "report.json"
        try:
            report = json.loads(report_path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise UsageError(f"can't read {report_path}: {error}") from error
        if report.get("netlist") != "extracted":
            raise UsageError(f"{report_path}: a written library needs the extracted netlists")
        if not isinstance(report.get("cells"), dict):
            raise UsageError(f"{report_path}: no cells recorded")

        # Results of another method would be written under the current digest
        recorded = report.get("method_digest")
        if recorded != method:
            made_by = f"method {recorded[:12]}" if isinstance(recorded, str) else "no recorded method"
            raise UsageError(f"{report_path}: results of {made_by}, the current method is {method[:12]}; "
                             f"run fortick characterise again")

        source = kits.nearest_same_process(kit, requested, shipped)
        conventions = kits.read_conventions(source.path)
        written, left_out_arcs = [], []
        for cell in cells:
            summary = report["cells"].get(cell.name, {"failed": "not characterised"})
            if "failed" in summary:
                print(f"FAILED {cell.name} at {requested.name}: no complete results ({summary['failed']})",
                      file=sys.stderr)
                status = 1
                continue
            data = load_cell(build / "char" / requested.name / cell.name, kit, cell)
            for arc in data["constraints"]:
                arc["listed"] = listed.get((cell.name, requested.name, arc["timing_type"], arc["pin"]), "")
            written.append((cell, data))
            left_out_arcs += liberty.left_out_arcs(cell, data, requested.name)
        for item in left_out_arcs:
            print(f"left out: {liberty.LEFT_OUT_LINE.format(**item).removeprefix('Left out: ')}")

        text, _ = lookup_text(kit, requested, shipped)
        run = " ".join(digest.run_of(report, report_path))
        comment = liberty.header_comment(
            "fortick/liberty.py", "fortick " + " ".join(shlex.quote(part) for part in arguments.argv),
            f"$PDK_ROOT/sky130A/libs.ref/{kit.name}/lib/{source.path.name}", text, method, left_out_arcs, run)
        path = library_path(out, requested.name)
        path.write_text(liberty.library_text(requested, conventions, written, comment))
        print(f"wrote {path} with {len(written)} cells")
    return status


def command_sample(arguments):
    keep = set(locked_cells(SAMPLE_LIMITS))
    source_dir, out = Path(arguments.source), Path(arguments.out)
    sources = [library_path(source_dir, name) for name in locked_corners(SAMPLE_LIMITS)]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise UsageError(f"no library of a sample corner: {', '.join(missing)}")
    stale = []
    for source in sources:
        text = liberty.cut(source.read_text(), keep, source.as_posix())
        target = out / source.name
        if arguments.check:
            if not target.is_file() or target.read_text() != text:
                stale.append(target)
            continue
        out.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target}")
    extra = sorted(set(path.name for path in out.glob("*.lib")) - set(path.name for path in sources))
    if arguments.check:
        for path in stale:
            print(f"stale: {path} differs from its cut of {source_dir}")
        for name in extra:
            print(f"stale: {out / name} has no source in {source_dir}")
        if stale or extra:
            return 1
        print(f"{out} equals the cut of {source_dir}")
    return 0


# ------------------------------------------------------------------------------
# Use beside the kit's library
# ------------------------------------------------------------------------------

def command_beside(arguments):
    kit = kits.open_kit(arguments.kit)
    requested = corner_codec.parse(arguments.corner)
    found = kits.find_shipped(kit, requested)
    if found is None:
        raise UsageError(f"kit {kit.name} ships no library of {requested.name}, so there is none to read beside")
    ours = library_path(arguments.liberty, requested.name)
    if not ours.is_file():
        raise UsageError(f"no Fortick library {ours}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{catalogue.KIT_PREFIX}{requested.name}_kit_rest.lib"
    target.write_text(beside.kit_rest(found.path, ours))
    print(f"wrote {target}")
    print(f"read both with: read_liberty {target}; read_liberty {ours}")
    return 0


# ------------------------------------------------------------------------------
# Method digest
# ------------------------------------------------------------------------------

def command_digest(arguments):
    root = Path(arguments.root)
    current = digest.method_digest(root)
    if not arguments.check:
        for name in digest.method_files(root):
            print(name)
        print(f"method digest {current}")
        return 0

    libraries = []
    for folder in map(Path, arguments.check):
        found = sorted(folder.glob("*.lib"))
        if not found:
            raise UsageError(f"no libraries in {folder}")
        libraries += found
    problems = digest.stale_libraries(libraries, current)
    for problem in problems:
        print(f"stale: {problem}")
    if problems:
        return 1
    print(f"{len(libraries)} libraries carry the current method digest {current[:12]}")
    return 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def command_report(arguments):
    report.write(arguments.build, arguments.corner, arguments.out,
                 "fortick " + " ".join(shlex.quote(part) for part in arguments.argv))
    print(f"wrote {arguments.out}")
    return 0


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def command_pending(arguments):
    rows, problems = pending.screen(arguments.file, Path(arguments.file).parent)
    problems += pending.unlisted_arcs(rows, Path(arguments.liberty))
    width = max((len(row.key) for row in rows), default=0)
    print(f"{arguments.file}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key:<{width}}  {row.reason}")
    for problem in problems:
        print(f"not allowed on the list: {problem}")
    return 1 if problems else 0


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="fortick", description="Sequential cell characteriser for sky130_fd_sc_hd")
    sub = top.add_subparsers(dest="command", required=True)

    corners = sub.add_parser("corners", help="list the kit's shipped corners or look one up")
    corners.add_argument("--kit", default=kits.DEFAULT_KIT)
    corners.add_argument("--check", metavar="CORNER")
    corners.set_defaults(handler=command_corners)

    characterise = sub.add_parser("characterise", help="run ngspice on the tables of cells at corners")
    characterise.add_argument("--kit", default=kits.DEFAULT_KIT)
    characterise.add_argument("--corner", action="append", required=True)
    characterise.add_argument("--cells", default="all", help="sample, all or a comma list")
    characterise.add_argument("--build", default="build")
    characterise.add_argument("--netlist", choices=("extracted", "plain"), default="extracted")
    characterise.add_argument("-j", "--jobs", type=int, default=None)
    characterise.add_argument("--plan", action="store_true", help="print the job counts and run nothing")
    characterise.add_argument("--seed-library", action="append", metavar="FILE",
                              help="a library of a requested corner whose constraint tables seed the searches")
    characterise.add_argument("--seed-grid", action="store_true",
                              help="search each constraint family on the seed library's grid, with no centre "
                                   "searches")
    characterise.add_argument("--skip-spent-centres", action="store_true",
                              help="skip the constraint centre searches that can only report misses, once "
                                   "every added point is spent")
    characterise.set_defaults(handler=command_characterise)

    frame = sub.add_parser("doubling", help="search the end slew pairs again with each settle time doubled")
    frame.add_argument("--kit", default=kits.DEFAULT_KIT)
    frame.add_argument("--corner", action="append", required=True)
    frame.add_argument("--cells", default="all", help="sample, all or a comma list")
    frame.add_argument("--build", default="build/doubling")
    frame.add_argument("-j", "--jobs", type=int, default=None)
    frame.set_defaults(handler=command_doubling)

    lib = sub.add_parser("liberty", help="write one library per corner from the results")
    lib.add_argument("--kit", default=kits.DEFAULT_KIT)
    lib.add_argument("--corner", action="append", required=True)
    lib.add_argument("--cells", default="all")
    lib.add_argument("--build", default="build")
    lib.add_argument("--out", default="liberty")
    lib.add_argument("--pending", default="signoff/pending", help="list whose arc rows name arcs to leave out")
    lib.set_defaults(handler=command_liberty)

    sample = sub.add_parser("sample", help="cut the locked sample cells from the written libraries")
    sample.add_argument("--source", default="liberty")
    sample.add_argument("--out", default="liberty/sample")
    sample.add_argument("--check", action="store_true", help="fail where the committed cut is stale")
    sample.set_defaults(handler=command_sample)

    rest = sub.add_parser("beside", help="write the kit's library of a corner less the cells of Fortick's")
    rest.add_argument("--kit", default=kits.DEFAULT_KIT)
    rest.add_argument("--corner", required=True)
    rest.add_argument("--liberty", default="liberty", help="folder of Fortick's libraries")
    rest.add_argument("--out", default="build/beside")
    rest.set_defaults(handler=command_beside)

    method = sub.add_parser("digest", help="print the method digest, or check the libraries' digests")
    method.add_argument("--root", default=".", help="project root that holds the fortick package")
    method.add_argument("--check", nargs="+", metavar="FOLDER", help="fail where a library's digest is stale")
    method.set_defaults(handler=command_digest)

    summary = sub.add_parser("report", help="write the short characterisation report")
    summary.add_argument("--corner", action="append", required=True)
    summary.add_argument("--build", default="build")
    summary.add_argument("--out", default="reports/characterisation.md")
    summary.set_defaults(handler=command_report)

    listing = sub.add_parser("pending", help="print the pending list and refuse accuracy rows")
    listing.add_argument("--file", default="signoff/pending")
    listing.add_argument("--liberty", default="liberty", help="written libraries whose left-out arcs need rows")
    listing.set_defaults(handler=command_pending)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    arguments.argv = argv
    try:
        return arguments.handler(arguments)
    except (kits.KitError, corner_codec.CornerNameError, catalogue.CellError, UsageError,
            liberty.LibertyError, pending.PendingError, report.ReportError, digest.DigestError,
            seeds.SeedError, doubling.DoublingError, beside.BesideError, projection.ProjectionError) as error:
        print(f"fortick: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
