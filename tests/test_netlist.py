import pytest

from covet.errors import RunError, UsageError
from covet.kit import Kit, open_kit
from covet.netlist import Netlist, internal_nets, prepare, source_netlist, subckt_ports

NAME = "sky130_fd_sc_hd__dfxtp_1"
PORTS = {"CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"}


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


# sources

def test_plain_and_extracted_sources(kit, build):
    plain = source_netlist(kit, "dfxtp_1", build, "plain")
    extracted = source_netlist(kit, "dfxtp_1", build)
    assert plain == build / "plain" / "source" / f"{NAME}.sp"
    assert extracted == build / "extracted" / f"{NAME}.sp"
    assert plain.read_text() != extracted.read_text()

    plain_name, plain_ports = subckt_ports(plain)
    extracted_name, extracted_ports = subckt_ports(extracted)
    assert plain_name == extracted_name == NAME
    assert set(plain_ports) == set(extracted_ports) == PORTS
    assert plain_ports != extracted_ports


def test_plain_source_is_one_subckt(kit, build):
    text = source_netlist(kit, "inv_1", build, "plain").read_text()
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    assert text.rstrip().endswith(".ends")
    assert text.count(".subckt") == 1


def test_plain_source_follows_kit(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\nR1 A Y 1k\n.ends\n")
    kit = Kit(tmp_path, tmp_path, tmp_path, tmp_path, tmp_path, tmp_path, spice)
    source = source_netlist(kit, "inv_1", tmp_path / "build", "plain")
    assert "1k" in source.read_text()

    spice.write_text(spice.read_text().replace("1k", "2k"))
    assert "2k" in source_netlist(kit, "inv_1", tmp_path / "build", "plain").read_text()


def test_unknown_kind(kit, tmp_path):
    with pytest.raises(UsageError, match="spf"):
        source_netlist(kit, "dfxtp_1", tmp_path, "spf")


def test_missing_cell(kit, tmp_path):
    with pytest.raises(UsageError, match="nocell_1"):
        source_netlist(kit, "nocell_1", tmp_path, "plain")
    with pytest.raises(UsageError, match="nocell_1"):
        prepare(kit, "nocell_1", tmp_path, "plain")


# characterisation copies

@pytest.mark.parametrize("kind, folder", [("extracted", "netlists"), ("plain", "plain/netlists")])
def test_prepare(kit, build, kind, folder):
    netlist = prepare(kit, "dfxtp_1", build, kind)
    source = source_netlist(kit, "dfxtp_1", build, kind)
    assert isinstance(netlist, Netlist)
    assert netlist.path == build / folder / f"{NAME}.sp"
    assert netlist.path.read_text() == source.read_text()
    assert netlist.subckt == NAME
    assert netlist.ports == subckt_ports(source)[1]


# the .subckt line

def test_continuation_and_parameters(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("* cell\n.SUBCKT cell A B\n+ C\n+ D params: w=1\nR1 A B 1k\n.ends cell\n")
    assert subckt_ports(path) == ("cell", ("A", "B", "C", "D"))


@pytest.mark.parametrize("text", [
    "* no subckt here\nR1 A B 1k\n",
    ".subckt\n.ends\n",
    ".subckt cell\n.ends\n",
    ".subckt cell A (B\n.ends\n",
    ".subckt cell A B A\n.ends\n",
    ".subckt cell A B\nR1 A B 1k\n",
])
def test_garbled_subckt(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    with pytest.raises(RunError, match="cell.sp"):
        subckt_ports(path)


# nets the stored state covers

INTERNAL = ("a_1017_47#", "a_1059_315#", "a_193_47#", "a_27_47#", "a_381_47#", "a_466_413#",
            "a_561_413#", "a_592_47#", "a_634_159#", "a_891_413#", "a_975_413#")


def test_internal_nets_of_both_sources(kit, build):
    for kind in ("plain", "extracted"):
        assert internal_nets(source_netlist(kit, "dfxtp_1", build, kind)) == INTERNAL


def test_internal_nets_by_hand(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt cell A Y VPWR VGND\n"
                    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 Y A n1 VPWR\n+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                    "X2 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                    "C0 Y n2 0.1f\nR0 n2 0 1k\n.ends\n")
    assert internal_nets(path) == ("n1", "n2")


@pytest.mark.parametrize("line", ["L0 Y n1 1n", "X0 Y A=1 VGND sky130_fd_pr__nfet_01v8", "C0 Y"],
                         ids=["inductor", "garbled terminal", "one terminal"])
def test_internal_nets_refuses_unread_lines(tmp_path, line):
    path = tmp_path / "cell.sp"
    path.write_text(f".subckt cell A Y VPWR VGND\n{line}\n.ends\n")
    with pytest.raises(RunError):
        internal_nets(path)
