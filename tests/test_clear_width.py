from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from covet import criteria, pulse
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.judge import Judge, reference_round
from covet.kit import open_kit
from covet.pool import Pool

ROOT = Path(__file__).parent.parent
NS = 1e-9


def committed_width(cell, corner: str, pin: str, slew: float) -> float:
    """The committed lib's min_pulse_width of the pin's asserted level at a tabled slew."""
    path = ROOT / "liberty" / corner / f"{cell.full_name}.lib"
    [group] = parse_liberty(path.read_text()).get_groups("cell")
    [found] = [group for group in group.get_groups("pin") if str(group.args[0]).strip('"') == pin]
    [timing] = [timing for timing in found.get_groups("timing")
                if str(timing["timing_type"]).strip('"') == "min_pulse_width"]
    [table] = timing.get_groups(pulse.TABLES[cell.pulses[pin]])
    index = [float(value) for value in table.get_array("index_1")[0]]
    values = [float(value) for value in table.get_array("values")[0]]
    return values[index.index(slew)] * NS


# cell, corner, VDD, clear pin, its slew (ns) and the clock level held during the pulse; the clock
# first captures a 1 with D at 1, and D stays at 1
ROWS = [
    ("dfrtp_4", "tt_025C_1v80", 1.8, "RESET_B", 0.01, "low"),
    ("dfrtp_4", "tt_025C_1v80", 1.8, "RESET_B", 0.01, "high"),
]


@pytest.fixture(scope="module")
def contexts(tmp_path_factory):
    opened = {}

    def open_context(cell, vdd):
        if (cell.name, vdd) not in opened:
            build = tmp_path_factory.mktemp(cell.name)
            pool = Pool(build, 1, cache=False)
            opened[cell.name, vdd] = Context.open(open_kit(), cell, Corner("tt", vdd, 25), build, "extracted", pool)
        return opened[cell.name, vdd]
    return open_context


@pytest.mark.parametrize("name, corner, vdd, pin, slew, clock", ROWS)
def test_committed_clear_width_clears(contexts, name, corner, vdd, pin, slew, clock):
    cell = lookup(name)
    width = committed_width(cell, corner, pin, slew)
    context = contexts(cell, vdd)
    pool = context.pool
    row = context.grids["constraint"]["index_1"].index(slew)
    point = pulse.PulsePoint(context, pulse.clock_arc(cell, cell.clocks[0]), cell.pulses[pin], "fall", row,
                             slew * NS, cleared=pin, clock=clock)
    judge = Judge(pool, criteria.PUSHOUT)
    reference_round(judge, [point])

    [(seen, expected, _)] = judge.simulate([(point, width, point.reference, point.reference, pulse.STEPS)])
    assert criteria.judge(seen, expected, judge.fraction) == {"pass-fail": True, "pushout": True}, (width, seen)
