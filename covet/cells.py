from dataclasses import dataclass, field

from .errors import UsageError

PREFIX = "sky130_fd_sc_hd__"

SPECIFIED = ("dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1")


@dataclass(frozen=True)
class ConstraintArc:
    """A constrained pin against a clock edge. side holds the levels of the other
    inputs during its cases. clear names an asynchronous pin that clears the state
    while low, whose release (rise) alone is constrained: recovery as the setup of
    the release, removal as its hold, where the clock must then leave the output
    cleared."""

    pin: str
    related: str
    related_edge: str
    timing_types: dict
    output: str
    side: dict = field(default_factory=dict)
    when: str | None = None
    sdf_cond: str | None = None
    edges: tuple = ("rise", "fall")
    clear: bool = False
    # a side pin held at the complement of the output's old value, so that the arc is
    # searched at both old values, and the constrained pin's level while the settling
    # capture stores that value
    opposite: str | None = None
    settle: int | None = None
    # side pins that the constraint cases hold at the complement of the value to capture,
    # so that a capture through the wrong input shows; their side level serves the other decks
    complement: tuple = ()
    # the inputs that the constrained pin's low and high levels select, held at complementary
    # levels and searched both ways, the point's polarity being the first one's level
    select: tuple = ()

    @property
    def polarities(self) -> tuple:
        return (0, 1) if self.opposite or self.select else (None,)
    # the output follows the constrained pin until the related edge closes the latch, so
    # setup moves it at the data edge and hold keeps what it already shows
    transparent: bool = False
    # the level that the output takes whatever the state before the related edge (GCLK
    # low while CLK is low), so that only a capture of the other level moves it
    rest: int | None = None


@dataclass(frozen=True)
class DelayArc:
    """An output arc. tables names the Liberty tables it carries, and side holds
    the levels of inputs that are neither related nor data."""

    pin: str
    related: str
    timing_type: str
    timing_sense: str
    data: str
    tables: tuple = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    side: dict = field(default_factory=dict)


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
    # level of each input that a deck does not drive, where it is not 0
    idle: dict = field(default_factory=dict)
    # asynchronous pins with the pulse level that acts, searched for min_pulse_width
    pulses: dict = field(default_factory=dict)
    # nets that float in some state and keep a charge that can decide a capture, with the
    # histories of the case state that leave them on the losing side
    floating: dict = field(default_factory=dict)
    # clock pins whose min_pulse_width is searched at one level alone, the level at which
    # the cell's latch is open
    widths: dict = field(default_factory=dict)
    # clock_gating_integrated_cell and the pins it names, for a clock gate
    gating: dict = field(default_factory=dict)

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
        # floats while CLK is low and shares charge with the master node when CLK rises; it held
        # 0.552 V after a settling pulse 4 D0 high and 0.529 V after one 7 D0 high at tt_025C_0v90
        floating={"a_561_413#": ("long",)},
    ),
    "dfrtp_4": Cell(
        name="dfrtp_4",
        inputs=("CLK", "D", "RESET_B"),
        outputs=("Q",),
        clocks=("CLK",),
        state={"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D",
               "clear": "!RESET_B"},
        functions={"Q": "IQ"},
        constraints=(
            ConstraintArc(
                pin="D", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
                side={"RESET_B": 1},
            ),
            ConstraintArc(
                pin="RESET_B", related="CLK", related_edge="rise",
                timing_types={"setup": "recovery_rising", "hold": "removal_rising"}, output="Q",
                side={"D": 1}, edges=("rise",), clear=True,
            ),
        ),
        delays=(
            DelayArc(pin="Q", related="CLK", timing_type="rising_edge", timing_sense="non_unate", data="D",
                     side={"RESET_B": 1}),
            DelayArc(pin="Q", related="RESET_B", timing_type="clear", timing_sense="positive_unate", data="D",
                     tables=("cell_fall", "fall_transition")),
        ),
        idle={"RESET_B": 1},
        pulses={"RESET_B": "low"},
        # the master's clocked reset path, precharged to about 1 V by a settling pulse under reset
        # and pulled below 0 V by a fast assertion after a capture (tt_025C_1v80)
        floating={"a_639_47#": ("dc", "clear"), "a_805_47#": ("dc", "clear")},
    ),
    "edfxtp_1": Cell(
        name="edfxtp_1",
        inputs=("CLK", "D", "DE"),
        outputs=("Q",),
        clocks=("CLK",),
        state={"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"},
        functions={"Q": "IQ"},
        constraints=(
            ConstraintArc(
                pin="D", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
                side={"DE": 1}, when="DE", sdf_cond="DE",
            ),
            ConstraintArc(
                pin="DE", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
                opposite="D", settle=1,
            ),
        ),
        delays=(
            DelayArc(pin="Q", related="CLK", timing_type="rising_edge", timing_sense="non_unate", data="D",
                     side={"DE": 1}),
        ),
        idle={"DE": 1},
    ),
    "sdfxtp_1": Cell(
        name="sdfxtp_1",
        inputs=("CLK", "D", "SCD", "SCE"),
        outputs=("Q",),
        clocks=("CLK",),
        state={"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
        functions={"Q": "IQ"},
        constraints=(
            ConstraintArc(
                pin="D", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
                side={"SCE": 0, "SCD": 0}, complement=("SCD",), when="!SCE", sdf_cond="!SCE",
            ),
            ConstraintArc(
                pin="SCD", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
                side={"SCE": 1, "D": 0}, complement=("D",), when="SCE", sdf_cond="SCE",
            ),
            ConstraintArc(
                pin="SCE", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="Q",
                select=("D", "SCD"),
            ),
        ),
        delays=(
            DelayArc(pin="Q", related="CLK", timing_type="rising_edge", timing_sense="non_unate", data="D",
                     side={"SCE": 0}),
        ),
    ),
    "dlxtp_1": Cell(
        name="dlxtp_1",
        inputs=("D", "GATE"),
        outputs=("Q",),
        clocks=("GATE",),
        state={"kind": "latch", "names": ["IQ", "IQ_N"], "enable": "GATE", "data_in": "D"},
        functions={"Q": "IQ"},
        constraints=(
            ConstraintArc(
                pin="D", related="GATE", related_edge="fall",
                timing_types={"setup": "setup_falling", "hold": "hold_falling"}, output="Q",
                transparent=True,
            ),
        ),
        delays=(
            DelayArc(pin="Q", related="GATE", timing_type="rising_edge", timing_sense="non_unate", data="D"),
            DelayArc(pin="Q", related="D", timing_type="combinational", timing_sense="positive_unate", data="D",
                     side={"GATE": 1}),
        ),
        widths={"GATE": "high"},
    ),
    "dlclkp_1": Cell(
        name="dlclkp_1",
        inputs=("CLK", "GATE"),
        outputs=("GCLK",),
        clocks=("CLK",),
        # the kit's form, a statetable with the latch node M0, because OpenSTA warns of every
        # internal pin that differs between the kit's cell and this one
        state={"kind": "statetable", "names": ["CLK GATE", "M0"], "table": "L L : - : L, L H : - : H, H - : - : N"},
        functions={"GCLK": "CLK&M0"},
        constraints=(
            ConstraintArc(
                pin="GATE", related="CLK", related_edge="rise",
                timing_types={"setup": "setup_rising", "hold": "hold_rising"}, output="GCLK", rest=0,
            ),
        ),
        delays=(
            DelayArc(pin="GCLK", related="CLK", timing_type="combinational", timing_sense="positive_unate",
                     data="GATE", side={"GATE": 1}),
        ),
        widths={"CLK": "low"},
        gating={"kind": "latch_posedge", "enable": "GATE", "clock": "CLK", "out": "GCLK"},
    ),
}


def histories(cell: Cell, arc: ConstraintArc) -> tuple:
    """The histories of the case state from which every case of the arc is judged: the
    stored settling pulse and the DC point always, a longer settling pulse where a floating
    net follows the pulse's length, and for a clear pin a capture that its assertion must
    overturn."""
    named = {history for floating in cell.floating.values() for history in floating}
    chosen = ["pulse", "dc"]
    if "long" in named:
        chosen.insert(1, "long")
    if arc.clear:
        chosen.append("clear")
    return tuple(chosen)


def lookup(name: str) -> Cell:
    short = name[len(PREFIX):] if name.startswith(PREFIX) else name
    if short in CATALOGUE:
        return CATALOGUE[short]
    names = list(CATALOGUE)
    catalogue = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
    if short in SPECIFIED:
        raise UsageError(f"cell {short} is not characterised yet, and the catalogue holds {catalogue}")
    raise UsageError(f"cell {name} is not in the catalogue, which holds {catalogue}")


def parse_cells(text: str) -> list[Cell]:
    names = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in names):
        raise UsageError(f"malformed cell list '{text}'")
    cells = [lookup(item) for item in names]
    if len({cell.name for cell in cells}) != len(cells):
        raise UsageError(f"repeated cell in list '{text}'")
    return cells
