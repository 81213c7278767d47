# ------------------------------------------------------------------
# test_seq_resets.py: the wake bench's reset-pin probe
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq_resets  # noqa: E402

NETLIST = """\
.subckt ook_seq_cells VDDS VSS CLK PD DATA
X1 PD sync.1 VSS VSS VDDS VDDS rst_n sky130_fd_sc_hd__nor2b_1
X4 clk_r sync.0 _003_ VSS VSS VDDS VDDS sync.1 sky130_fd_sc_hd__dfrtp_1
X6 CLK DATA rst_n VSS VSS VDDS VDDS d0 sky130_fd_sc_hd__dfrtp_1
X7 CLK d0 rst_n VSS VSS VDDS VDDS d1 sky130_fd_sc_hd__dfrtp_2
X15 CLK pdg_next rst_n VSS VSS VDDS VDDS PDG sky130_fd_sc_hd__dfstp_1
X16 CLK x set_n VSS VSS VDDS VDDS y sky130_fd_sc_hd__dfstp_1
X32 PD VSS VSS VDDS VDDS _003_ sky130_fd_sc_hd__clkinv_1
.ends ook_seq_cells
"""


def test_every_reset_and_set_net_once_in_order():
    assert seq_resets.reset_nets(NETLIST.splitlines()) == ["_003_", "rst_n", "set_n"]


def test_the_data_and_clock_pins_are_not_taken():
    nets = seq_resets.reset_nets(NETLIST.splitlines())
    assert "DATA" not in nets and "CLK" not in nets and "sync.0" not in nets


def test_probe_is_the_maximum_of_all_nets():
    line = seq_resets.probe(["a", "b", "c"], "xseq.xcells.")
    assert line == "Bresetb RESETB_MAX 0 V = max(max(v(xseq.xcells.a), v(xseq.xcells.b)), v(xseq.xcells.c))"


def test_probe_of_one_net():
    assert seq_resets.probe(["r"], "x.") == "Bresetb RESETB_MAX 0 V = v(x.r)"


def test_no_flops_fails():
    with pytest.raises(seq_resets.NetlistError):
        seq_resets.reset_nets(["X1 A Y VSS VSS VDDS VDDS sky130_fd_sc_hd__inv_1"])


def test_a_garbled_flop_line_fails():
    with pytest.raises(seq_resets.NetlistError):
        seq_resets.reset_nets(["X4 CLK D VSS VSS VDDS VDDS Q sky130_fd_sc_hd__dfrtp_1"])


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert seq_resets.main([str(tmp_path / "none.spice")]) == 1


def test_main_writes_the_source(tmp_path, capsys):
    path = tmp_path / "ook_seq.spice"
    path.write_text(NETLIST)
    assert seq_resets.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("* ")
    assert out[1] == ("Bresetb RESETB_MAX 0 V = max(max(v(xseq.xcells._003_), v(xseq.xcells.rst_n)), "
                      "v(xseq.xcells.set_n))")
