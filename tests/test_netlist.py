import pytest

from covet.errors import RunError, UsageError
from covet.kit import Kit, open_kit
from covet.netlist import Netlist, prepare, source_netlist, subckt_ports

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
