import re
from dataclasses import dataclass
from pathlib import Path

from covet.errors import RunError, UsageError
from covet.extract import extract
from covet.kit import Kit, full_name, update_text

KINDS = ("extracted", "plain")
PORT = re.compile(r"[A-Za-z_][\w\[\]<>#/.:$-]*")


@dataclass(frozen=True)
class Netlist:
    path: Path
    subckt: str
    ports: tuple


def _plain_source(kit: Kit, cell: str, build) -> Path:
    name = full_name(cell)
    text = kit.plain_spice.read_text(errors="replace")
    match = re.search(
        rf"^\.subckt[ \t]+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I
    )
    if match is None:
        raise UsageError(f"cell {cell} is not in {kit.plain_spice.name}")
    text = match.group().rstrip("\n") + "\n"
    return update_text(Path(build) / "plain" / "source" / f"{name}.sp", text)


def source_netlist(kit: Kit, cell: str, build, netlist: str = "extracted") -> Path:
    if netlist == "extracted":
        return extract(kit, cell, build)
    if netlist == "plain":
        return _plain_source(kit, cell, build)
    raise UsageError(f"unknown netlist kind {netlist!r}: use one of {', '.join(KINDS)}")


def subckt_ports(path) -> tuple:
    """Name and ports of the first .subckt in a netlist, ports in the file's own order."""
    lines = Path(path).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            break
    else:
        raise RunError(f"{path} has no .subckt line")

    for follow in lines[number + 1:]:
        if not follow.startswith("+"):
            break
        words += follow[1:].split()
    keywords = [line.split()[0].lower() for line in lines[number + 1:] if line.split()]
    if ".ends" not in keywords:
        raise RunError(f"{path} has no .ends after its .subckt line")

    words = words[1:]
    ports = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not words or not PORT.fullmatch(words[0]) or not ports:
        raise RunError(f"{path} has a garbled .subckt line: {' '.join(words)!r}")
    bad = [p for p in ports if not PORT.fullmatch(p)]
    if bad or len(set(ports)) != len(ports):
        raise RunError(f"{path} has a garbled .subckt line: ports {' '.join(ports)!r}")
    return words[0], tuple(ports)


def working_copy(text: str) -> str:
    return text


def prepare(kit: Kit, cell: str, build, netlist: str = "extracted") -> Netlist:
    """Characterisation copy of the cell's netlist, with the ports in the source's order."""
    source = source_netlist(kit, cell, build, netlist)
    base = Path(build) if netlist == "extracted" else Path(build) / "plain"
    path = update_text(base / "netlists" / source.name, working_copy(source.read_text()))

    subckt, ports = subckt_ports(source)
    if subckt != full_name(cell):
        raise RunError(f"{source} holds .subckt {subckt}, not {full_name(cell)}")
    return Netlist(path=path, subckt=subckt, ports=ports)
