import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from covet import extract as extract_module
from covet.errors import RunError, UsageError
from covet.extract import canonical_netlist, extract
from covet.kit import open_kit
from covet.netlist import subckt_ports

NAME = "sky130_fd_sc_hd__dfxtp_1"

SHUFFLED = """\
* title line
.subckt cell A B VPWR VGND
X0 A B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 A B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.15
C0 VPWR A 0.2f
C1 B A 0.01f
C2 A VGND 0
C3 A B 0.02f
.ends
"""

CANONICAL = """\
* title line
.subckt cell A B VPWR VGND
X0 A B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 A B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.15
C0 A B 0.03f
C1 A VGND 0
C2 A VPWR 0.2f
.ends
"""

DECK = """\
* extracted dfxtp_1 under the combined models
.lib {models} tt
.include {netlist}
Vpwr VPWR 0 1.8
Vgnd VGND 0 0
Vpb VPB 0 1.8
Vnb VNB 0 0
Vclk CLK 0 PULSE(0 1.8 1n 50p 50p 1n 2n)
Vd D 0 PWL(0 1.8 2.4n 1.8 2.45n 0)
X1 {ports} {name}
.tran 10p 4n
.control
run
meas tran q_high find v(q) at=2.4n
meas tran q_low find v(q) at=3.9n
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def builds(kit, tmp_path_factory):
    first = tmp_path_factory.mktemp("first")
    second = tmp_path_factory.mktemp("second")
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda build: extract(kit, "dfxtp_1", build), (first, second)))
    return first, second


def _forbid_magic(*args):
    raise AssertionError("magic ran")


# canonical form

def test_capacitors_sorted_and_merged():
    assert canonical_netlist(SHUFFLED) == CANONICAL
    assert canonical_netlist(CANONICAL) == CANONICAL

    lines = SHUFFLED.splitlines()
    reordered = lines[:4] + lines[4:8][::-1] + lines[8:]
    assert canonical_netlist("\n".join(reordered) + "\n") == CANONICAL


# extraction

def test_extractions_are_identical(builds):
    first, second = (build / "extracted" / f"{NAME}.sp" for build in builds)
    assert first.read_bytes() == second.read_bytes()

    text = first.read_text()
    assert re.search(rf"^\.subckt {NAME} ", text, re.M)
    numbers = [int(line.split()[0][1:]) for line in text.splitlines() if line.startswith("C")]
    assert numbers == list(range(len(numbers))) and numbers


def test_stamp_skips_magic(kit, builds, monkeypatch):
    netlist = builds[0] / "extracted" / f"{NAME}.sp"
    before = netlist.stat().st_mtime_ns
    monkeypatch.setattr(extract_module, "run_magic", _forbid_magic)
    assert extract(kit, "dfxtp_1", builds[0]) == netlist
    assert netlist.stat().st_mtime_ns == before


def test_changed_stamp_reruns(kit, builds, tmp_path, monkeypatch):
    shutil.copytree(builds[0] / "extracted", tmp_path / "extracted")
    netlist = tmp_path / "extracted" / f"{NAME}.sp"
    stamp = tmp_path / "extracted" / f"{NAME}.stamp.json"
    text = netlist.read_text()
    runs = []

    def fake_magic(kit, name, work):
        runs.append(work)
        return text

    monkeypatch.setattr(extract_module, "run_magic", fake_magic)
    saved = json.loads(stamp.read_text())
    stamp.write_text(json.dumps({**saved, "magic": "0.0"}))
    extract(kit, "dfxtp_1", tmp_path)
    assert runs == [tmp_path / "extracted" / "work" / "dfxtp_1"]
    assert json.loads(stamp.read_text()) == saved

    netlist.write_text(text.replace("VPWR", "VDD"))
    extract(kit, "dfxtp_1", tmp_path)
    assert len(runs) == 2 and netlist.read_text() == text

    extract(kit, "dfxtp_1", tmp_path)
    assert len(runs) == 2


def test_output_without_subckt(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(extract_module, "run_magic", lambda kit, name, work: "* empty\n")
    with pytest.raises(RunError, match=re.escape(str(tmp_path / "extracted" / "work" / "dfxtp_1"))):
        extract(kit, "dfxtp_1", tmp_path)


def test_magic_failure_names_work_folder(kit, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "magic"
    fake.write_text('#!/bin/sh\nif [ "$1" = --version ]; then echo 0.0; exit 0; fi\nexit 3\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    extract_module.magic_version.cache_clear()
    try:
        with pytest.raises(RunError, match=re.escape(str(tmp_path / "extracted" / "work" / "dfxtp_1"))):
            extract(kit, "dfxtp_1", tmp_path)
    finally:
        extract_module.magic_version.cache_clear()


def test_missing_cell(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(extract_module, "run_magic", _forbid_magic)
    with pytest.raises(UsageError, match="nocell_1"):
        extract(kit, "nocell_1", tmp_path)


def test_extracted_netlist_simulates(kit, builds, tmp_path):
    netlist = builds[0] / "extracted" / f"{NAME}.sp"
    name, ports = subckt_ports(netlist)
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(models=kit.models, netlist=netlist, ports=" ".join(ports), name=name))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^(q_high|q_low)\s*=\s*(\S+)", result.stdout, re.M))
    assert float(found["q_high"]) > 1.6
    assert float(found["q_low"]) < 0.2
