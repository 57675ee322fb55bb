from dataclasses import dataclass, field

from .errors import UsageError

PREFIX = "sky130_fd_sc_hd__"

SPECIFIED = ("dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1")


@dataclass(frozen=True)
class ConstraintArc:
    pin: str
    related: str
    related_edge: str
    timing_types: dict
    output: str
    side: dict = field(default_factory=dict)
    when: str | None = None
    sdf_cond: str | None = None


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related: str
    timing_type: str
    timing_sense: str
    data: str


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clocks: tuple
    state: dict
    functions: dict
    constraints: tuple
    delays: tuple
    power: tuple = ("VPWR", "VGND", "VPB", "VNB")

    @property
    def full_name(self) -> str:
        return PREFIX + self.name


CATALOGUE = {
    "dfxtp_1": Cell(
        name="dfxtp_1",
        inputs=("CLK", "D"),
        outputs=("Q",),
        clocks=("CLK",),
        state={"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
        functions={"Q": "IQ"},
        constraints=(
            ConstraintArc(
                pin="D", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
            ),
        ),
        delays=(
            DelayArc(pin="Q", related="CLK", timing_type="rising_edge", timing_sense="non_unate", data="D"),
        ),
    ),
}


def lookup(name: str) -> Cell:
    short = name[len(PREFIX):] if name.startswith(PREFIX) else name
    if short in CATALOGUE:
        return CATALOGUE[short]
    if short in SPECIFIED:
        raise UsageError(f"cell {short} is not characterised yet")
    raise UsageError(f"unknown cell {name}")


def parse_cells(text: str) -> list[Cell]:
    names = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in names):
        raise UsageError(f"malformed cell list '{text}'")
    cells = [lookup(item) for item in names]
    if len({cell.name for cell in cells}) != len(cells):
        raise UsageError(f"repeated cell in list '{text}'")
    return cells
