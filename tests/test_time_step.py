import pytest

from covet import constrain, criteria
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.kit import open_kit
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
                         constrain.MAY_FAIL, count=1,
                         **judge.deck_data(context, point.arc, False, constrain.GRID_POINTS if fine else 0))
    seen = criteria.observation(values, case["name"])
    return criteria.delay(seen, expected)


def test_finer_window_at_low_vdd(tmp_path_factory):
    # at D0 / 50, about 150 ps here, the delay near the pushout boundary falls short of a run
    # at D0 / 400; the breakpoints of the finer window bring it back
    build = tmp_path_factory.mktemp("build")
    pool = Pool(build, 1, cache=False)
    context = Context.open(open_kit(), lookup("dfxtp_1"), Corner("tt", 0.9, 25), build, "extracted", pool)
    point = constrain.Point(context.cell.constraints[0], "setup", "rise", 2, 1, 1.5e-9, 0.5e-9, context=context)
    judge = constrain.Judge(pool, criteria.PUSHOUT)
    assert constrain.refined(REFERENCE, constrain.STEPS_PER_D0)

    coarse = delay(judge, point, constrain.STEPS_PER_D0, fine=False)
    refined = delay(judge, point, constrain.STEPS_PER_D0, fine=True)
    finest = delay(judge, point, 8 * constrain.STEPS_PER_D0, fine=False)
    assert abs(refined - finest) < 0.5e-12
    assert finest - coarse > 5e-12
