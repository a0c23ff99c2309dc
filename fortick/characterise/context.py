# ------------------------------------------------------------------------------
# context.py   One cell at one corner: netlist, models, job folder
# ------------------------------------------------------------------------------

import json
import re
from dataclasses import dataclass
from pathlib import Path

from fortick import spice
from fortick.jobs import Job, Pool, new_tally, run_folder_depth_path
from fortick.kit import Conventions, Kit, KitError, cut_model_file, require_file
from fortick.corner import Corner
from fortick.cells import Cell

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9

# ngspice aborts with "timestep too small" where a run of maximum steps ends a rounding
# error short of a PWL corner; a minimum breakpoint distance of a thousandth of the step
# lets it take the corner as reached.
MIN_BREAK_SHARE = 1e-3


class CellDecks:
    """Levels, ramps and instances of one cell, for a context with cell, vdd, conventions and ports."""

    def ramp_time(self, slew_ns):
        return self.conventions.full_swing_time(slew_ns) * NS

    def level(self, percent):
        return self.vdd * percent / 100.0

    def supply_nets(self, power="VPWR", ground="VGND"):
        """Supply pins of one copy: VPB tied to VPWR and VNB to VGND."""
        return {"VPWR": power, "VPB": power, "VGND": ground, "VNB": ground}

    def instance(self, copy, nets):
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise KitError(f"copy {copy} of {self.cell.name} leaves ports {', '.join(missing)} unconnected")
        return f"x{copy} " + " ".join(nets[port] for port in self.ports) + f" {self.cell.name}"


@dataclass
class Context(CellDecks):
    kit: Kit
    corner: Corner
    conventions: Conventions
    cell: Cell
    netlist: Path
    pool: Pool
    runs: Path
    results: Path
    model_folder: Path = None
    spent_centres: bool = True
    seed_tables: dict = None
    seed_left_out: set = None
    seed_grid: bool = False

    def __post_init__(self):
        require_file(self.netlist, f"netlist of {self.cell.name}")
        folder = self.model_folder if self.model_folder is not None else Path(self.runs) / "models"
        self.models, self.section = cut_model_file(self.kit, self.corner.process, folder)
        self.ports = subckt_ports(self.netlist, self.cell.name)
        self.internal_nodes = subckt_nodes(self.netlist, self.cell.name, self.ports)
        self.tally = new_tally()

    @property
    def vdd(self):
        return self.corner.vdd

    def leakage_w(self, levels):
        """Leakage power in W of the measured state that agrees with levels on every state pin."""
        rows = getattr(self, "leakage", None)
        if not rows:
            raise KitError(f"{self.cell.name}: leakage is needed before energy and is not measured yet")
        for row in rows["states"]:
            if all(row["state"].get(pin) == levels.get(pin) for pin in self.cell.state_pins):
                return row["power_nw"] * NW
        raise KitError(f"{self.cell.name}: no leakage state measured for {levels}")

    # --------------------------------------------------------------------------
    # Decks and jobs
    # --------------------------------------------------------------------------

    def deck(self, template, title, body, measures, stop, max_step, may_fail=()):
        return spice.fill(
            template,
            title=f"{self.cell.name} at {self.corner.name}, {title}",
            measures=measures,
            may_fail=may_fail,
            models=run_folder_depth_path(self.runs, self.models),
            process=self.corner.process,
            netlist=run_folder_depth_path(self.runs, self.netlist),
            temp=f"{self.corner.temp:g}",
            vdd=f"{self.vdd:g}",
            body="\n".join(body),
            step=spice.spice_number(max_step),
            stop=spice.spice_number(stop),
            max_step=spice.spice_number(max_step),
            min_break=spice.spice_number(max_step * MIN_BREAK_SHARE),
        )

    def job(self, name, deck, attempt=0):
        return Job(name, deck, self.netlist, self.section, self.runs, attempt)

    def run(self, decks, item=None, attempts=None):
        """Values by deck name; attempts gives the window doublings behind each deck."""
        attempts = attempts or {}
        jobs = (self.job(name, deck, attempts.get(name, 0)) for name, deck in decks.items())
        return self.pool.run(jobs, self.tally, item)

    def save(self, name, data):
        self.results.mkdir(parents=True, exist_ok=True)
        path = self.results / f"{name}.json"
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        return path


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        match = pattern.match(line.strip())
        if match:
            ports = match[1].split()
            following = index + 1
            while following < len(lines) and lines[following].startswith("+"):
                ports += lines[following][1:].split()
                following += 1
            return ports
    raise KitError(f"{netlist}: no .subckt {cell}")


def subckt_nodes(netlist, cell, ports):
    """Nets of a cell's devices that are not its ports, in order of first use."""
    nodes, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("*"):
            continue
        terminals = {"x": 4, "m": 4, "c": 2, "r": 2}.get(head[0], 0)
        for net in words[1:1 + terminals]:
            if net not in ports and net not in nodes:
                nodes.append(net)
    if not nodes:
        raise KitError(f"{netlist}: .subckt {cell} has no internal nets")
    return nodes
