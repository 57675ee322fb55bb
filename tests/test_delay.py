import types

import pytest

from covet import delay
from covet.cells import lookup
from covet.context import Context
from covet.errors import RunError

NS = 1e-9
VDD = 1.8
DELAY_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.3, 0.7, 1.5]
DELAY_LOADS = [0.0005, 0.001, 0.003, 0.01, 0.03, 0.1, 0.2]


def stand_in():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "output_threshold_pct_rise": 50, "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]},
               "delay": {"index_1": DELAY_SLEWS, "index_2": DELAY_LOADS}},
        vdd=VDD,
        cell=lookup("dfxtp_1"),
    )
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


# settling

def settle_values(pre_one=0.0, pre_two=VDD, end=0.0):
    return {"vpre1_c0": pre_one, "vpre2_c0": pre_two, "vend_c0": end}


def test_settled_at_limit():
    assert delay._settled(settle_values(), "c0", VDD)
    assert delay._settled(settle_values(pre_one=0.01 * VDD), "c0", VDD)
    assert delay._settled(settle_values(pre_two=0.99 * VDD), "c0", VDD)
    assert delay._settled(settle_values(end=0.01 * VDD), "c0", VDD)


@pytest.mark.parametrize("values", [
    settle_values(pre_one=0.01 * VDD + 1e-6),
    settle_values(pre_two=0.99 * VDD - 1e-6),
    settle_values(end=0.01 * VDD + 1e-6),
])
def test_settled_past_limit(values):
    assert not delay._settled(values, "c0", VDD)


# table entry from crossings

CASE = {"rise_reference": 10.0 * NS, "fall_reference": 20.0 * NS}
CROSSINGS = {"rmid_c0": 10.31 * NS, "rlow_c0": 10.27 * NS, "rhigh_c0": 10.36 * NS,
             "fmid_c0": 20.42 * NS, "fhigh_c0": 20.39 * NS, "flow_c0": 20.46 * NS}


def test_entry_by_hand():
    entry = delay._entry(CROSSINGS, CASE, "c0")
    assert entry["cell_rise"] == pytest.approx(0.31 * NS)
    assert entry["cell_fall"] == pytest.approx(0.42 * NS)
    assert entry["rise_transition"] == pytest.approx(0.09 * NS)
    assert entry["fall_transition"] == pytest.approx(0.07 * NS)


@pytest.mark.parametrize("missing", sorted(CROSSINGS))
def test_entry_missing_crossing(missing):
    values = {key: value for key, value in CROSSINGS.items() if key != missing}
    with pytest.raises(RunError, match=missing.split("_")[0]):
        delay._entry(values, CASE, "c0")


# case timeline

def increasing(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("slew", [0.01, 0.3, 1.5])
@pytest.mark.parametrize("load", [0.0005, 0.2])
@pytest.mark.parametrize("scale", [0.1 * NS, 0.3 * NS, 2.0 * NS])
def test_case_timeline(slew, load, scale):
    context = stand_in()
    phase = 4 * scale + 4 * context.full_ramp(slew * NS)
    case = delay.delay_case(context, "c0", slew * NS, load * 1e-12, phase, scale)
    p = {name: float(value) for name, value in case["params"].items()}
    rc, rf = p["rc"], p["rf"]

    related = [0, p["e0"], p["e0"] + rc, p["f0"], p["f0"] + rc, p["e1"], p["e1"] + rc,
               p["f1"], p["f1"] + rc, p["e2"], p["e2"] + rc]
    data = [0, p["u1"], p["u1"] + rf, p["u2"], p["u2"] + rf]
    assert increasing(related), related
    assert increasing(data), data

    # data moves halfway through the low phase before each measured capture
    assert p["u1"] == pytest.approx((p["f0"] + rc + p["e1"]) / 2, rel=1e-5)
    assert p["u2"] == pytest.approx((p["f1"] + rc + p["e2"]) / 2, rel=1e-5)

    assert rc == pytest.approx(context.full_ramp(slew * NS), rel=1e-5)
    assert p["cload"] == pytest.approx(load * 1e-12, rel=1e-5)
    assert case["rise_reference"] == pytest.approx(p["e1"] + rc / 2, rel=1e-5)
    assert case["fall_reference"] == pytest.approx(p["e2"] + rc / 2, rel=1e-5)
    assert float(case["end"]) > p["e2"] + rc
    assert float(case["end"]) < float(case["stop"])
