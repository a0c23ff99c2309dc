# ------------------------------------------------------------------------------
# test_context.py   Netlist ports, internal nets and missing netlists
# ------------------------------------------------------------------------------

import pytest

from fortick import cells, corner
from fortick.characterise.context import Context, subckt_nodes, subckt_ports
from fortick.jobs import Pool
from fortick.kit import KitError

FLOP = "sky130_fd_sc_hd__dfxtp_4"

NETLIST = f"""* two cells
.subckt other A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt {FLOP} CLK D VGND VNB
+ VPB VPWR Q
X0 n1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 n2 VGND 1e-17
Cw1 D n1 1e-17
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_ports_follow_continuation_lines(netlist):
    assert subckt_ports(netlist, FLOP) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_ports_of_absent_cell(netlist):
    with pytest.raises(KitError, match="no .subckt sky130_fd_sc_hd__dfrtp_1"):
        subckt_ports(netlist, "sky130_fd_sc_hd__dfrtp_1")


def test_internal_nets_exclude_ports_and_other_cells(netlist):
    ports = subckt_ports(netlist, FLOP)
    assert subckt_nodes(netlist, FLOP, ports) == ["n1", "n2"]


def test_cell_without_internal_nets(netlist):
    with pytest.raises(KitError, match="no internal nets"):
        subckt_nodes(netlist, "other", ["A", "Y", "VGND", "VPWR"])


def test_missing_netlist_fails_clearly(kit, tmp_path):
    requested = corner.parse("tt_025C_1v80")
    with pytest.raises(KitError, match=f"netlist of {FLOP} not found"):
        Context(kit, requested, None, cells.lookup(FLOP), tmp_path / "absent.spice", Pool(1),
                tmp_path / "runs", tmp_path / "char")


def test_unconnected_port_refused(kit, netlist, tmp_path):
    requested = corner.parse("tt_025C_1v80")
    ctx = Context(kit, requested, None, cells.lookup(FLOP), netlist, Pool(1), tmp_path / "runs", tmp_path / "char")
    nets = ctx.supply_nets()
    nets.update(CLK="clk", D="d")
    with pytest.raises(KitError, match="leaves ports Q unconnected"):
        ctx.instance(0, nets)
    nets["Q"] = "q"
    assert ctx.instance(0, nets) == f"x0 clk d VGND VGND VPWR VPWR q {FLOP}"
