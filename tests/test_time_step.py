from pathlib import Path

import pytest

from covet import judge as judge_module
from covet import constrain, criteria
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.kit import open_kit
from covet.errors import RunError
from covet.pool import Pool

# D0 of setup_rising rise_constraint at 1.5 ns clock and 0.5 ns data slews, tt_025C_0v90, extracted
REFERENCE = 7.676867e-9
OFFSET = 1.30e-9


def delay(judge, point, steps, fine):
    """The relaxed case's delay at OFFSET, with or without the finer window."""
    context = point.context
    case, expected = judge.case(point, OFFSET, REFERENCE, REFERENCE, steps)
    if not fine:
        for name in ("wa", "wh"):
            case["params"].pop(name, None)
    values = context.run(constrain.TEMPLATE, "constraint", [case],
                         (*constrain.REQUIRED, *(f"s{index}" for index in range(len(context.netlist.nets)))),
                         judge_module.MAY_FAIL, count=1,
                         **point.deck(fine)[3])
    seen = criteria.observation(values, case["name"])
    return criteria.delay(seen, expected)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


def open_context(build, vdd):
    pool = Pool(build, 1, cache=False)
    return Context.open(open_kit(), lookup("dfxtp_1"), Corner("tt", vdd, 25), build, "extracted", pool), pool


def test_finer_window_at_low_vdd(build):
    # at D0 / 50, about 150 ps here, the delay near the pushout boundary falls short of a run
    # at D0 / 400; the breakpoints of the finer window bring it back
    context, pool = open_context(build, 0.9)
    point = constrain.Point(context.cell.constraints[0], "setup", "rise", 2, 1, 1.5e-9, 0.5e-9, context=context)
    judge = judge_module.Judge(pool, criteria.PUSHOUT)
    assert judge_module.refined(REFERENCE, judge_module.STEPS_PER_D0)

    coarse = delay(judge, point, judge_module.STEPS_PER_D0, fine=False)
    refined = delay(judge, point, judge_module.STEPS_PER_D0, fine=True)
    finest = delay(judge, point, 8 * judge_module.STEPS_PER_D0, fine=False)
    assert abs(refined - finest) < 0.5e-12
    assert finest - coarse > 5e-12


def run_relaxed(context, point, case):
    required = (*constrain.REQUIRED, *(f"s{index}" for index in range(len(context.netlist.nets))))
    return context.run(constrain.TEMPLATE, "constraint", [case], required, judge_module.MAY_FAIL, count=1,
                       **point.deck(False)[3])


@pytest.mark.parametrize("constrained_slew", [0.3775e-9, 0.01e-9])
def test_end_off_the_cruising_grid(build, constrained_slew):
    # relaxed captures of the reference round (hold_rising rise_constraint at a 0.75 ns clock slew,
    # tt_025C_1v80) that cruise on a grid half a step off their last breakpoint and stopped at every
    # end time on it
    context, pool = open_context(build, 1.8)
    point = constrain.Point(context.cell.constraints[0], "hold", "rise", 0, 0, 0.75e-9, constrained_slew,
                            context=context)
    scale = judge_module.GUESS
    relaxed = 3.0 * scale + context.full_ramp(point.related_slew) + context.full_ramp(point.constrained_slew)
    judge = judge_module.Judge(pool, criteria.PUSHOUT)
    case, expected = judge.case(point, relaxed, scale, scale, judge_module.GUESS_STEPS)

    seen = criteria.observation(run_relaxed(context, point, case), case["name"])
    assert criteria.pass_fail(seen, expected)

    on_grid = dict(case, stop=f"{float(case['stop']) - 0.5 * float(case['step']):.9e}")
    with pytest.raises(RunError, match="ngspice exited") as failure:
        run_relaxed(context, point, on_grid)
    folder = Path(str(failure.value).split(" in ")[-1])
    assert "Timestep too small" in (folder / "deck.out").read_text()
