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
    nets: tuple = ()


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


def internal_nets(path) -> tuple:
    """Nets of the first .subckt that are not its ports, in sorted order. Device
    lines give their terminals: X lines every word before the subcircuit name,
    M lines four and R and C lines two."""
    name, ports = subckt_ports(path)
    lines = Path(path).read_text(errors="replace").splitlines()
    inside = False
    logical = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("+") and logical:
            logical[-1] += words[0][1:].split() + words[1:]
        else:
            logical.append(words)

    nets = set()
    for words in logical:
        kind = words[0][0].upper()
        named = [index for index, word in enumerate(words) if "=" in word]
        plain = words[:named[0]] if named else words
        if named and any("=" not in word for word in words[named[0]:]):
            raise RunError(f"{path} has a garbled device line: {' '.join(words)}")
        if kind == "X":
            terminals = plain[1:-1]
        elif kind in "MRC":
            count = 4 if kind == "M" else 2
            terminals = plain[1:1 + count]
            if len(terminals) != count:
                raise RunError(f"{path} has a garbled device line: {' '.join(words)}")
        elif words[0].startswith("."):
            continue
        else:
            raise RunError(f"{path} holds a device line that covet does not read: {' '.join(words)}")
        if not terminals or any(net != "0" and not PORT.fullmatch(net) for net in terminals):
            raise RunError(f"{path} has a garbled device line: {' '.join(words)}")
        nets.update(terminals)
    return tuple(sorted(nets - set(ports) - {"0"}))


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
    return Netlist(path=path, subckt=subckt, ports=ports, nets=internal_nets(source))
