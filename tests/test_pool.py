import math
import re
from pathlib import Path

import pytest

from covet import judge as judge_module
from covet import constrain, criteria
from covet import pool as pool_module
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.errors import RunError
from covet.kit import open_kit
from covet.pool import Deck, Pool, deck_key, parse_log, simulator_identity

LOG = Path(__file__).parent / "cases" / "pool" / "fail_end.log"
REQUIRED = ["vset_c5", "vobs_c5", "vmax_c5", "vmin_c5"]
MAY_FAIL = ["tx_c5", "tl_c5"]

RC = """\
* rc step
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
meas tran vout_c0 find v(out) at=4n
meas tran tx_c0 when v(out)=0.5 cross=1
.endc
.end
"""

MISSPELLED = RC.replace(".control", ".tarn 10p 5n\n.control")

# ngspice drops a load with no value, warns and simulates without it
NO_VALUE = RC.replace(".control", "CLOAD out 0\n.control")

EXIT_THREE = """\
* early exit
R1 in 0 1k
.control
quit 3
.endc
.end
"""


# ngspice logs

def edited(tmp_path, change):
    path = tmp_path / "deck.out"
    path.write_text(change(LOG.read_text()))
    return path.read_text()


def test_fail_end_log():
    values, load_seconds = parse_log(LOG.read_text(), REQUIRED, MAY_FAIL, "fail_end")
    assert values == {"vset_c5": 2.233011e-08, "vobs_c5": 7.494331e-09, "vmax_c5": 4.079050e-04,
                      "vmin_c5": -1.015971e-03}
    assert load_seconds == pytest.approx(5.98301)


def test_crossing_may_not_fail(tmp_path):
    folder = tmp_path / "runs" / "fail_end"
    with pytest.raises(RunError, match=re.escape(str(folder))) as error:
        parse_log(LOG.read_text(), REQUIRED, ["tl_c5"], folder)
    assert "tx_c5" in str(error.value)


def duplicate_vobs(text):
    line = next(line for line in text.splitlines() if line.startswith("vobs_c5"))
    return text.replace(line, f"{line}\n{line}")


@pytest.mark.parametrize("change, reason", [
    (lambda text: text + "Error: something else\n", "something else"),
    (lambda text: re.sub(r"^vobs_c5 .*$", "vobs_c5 = garbage", text, flags=re.M), "garbage"),
    (lambda text: re.sub(r"^vmax_c5 .*\n", "", text, flags=re.M), "vmax_c5"),
    (duplicate_vobs, "twice"),
], ids=["other error", "garbage", "missing", "twice"])
def test_bad_log(tmp_path, change, reason):
    text = edited(tmp_path, change)
    folder = tmp_path / "runs" / "fail_end"
    with pytest.raises(RunError, match=re.escape(str(folder))) as error:
        parse_log(text, REQUIRED, MAY_FAIL, folder)
    assert reason in str(error.value)


# cache keys

def test_deck_key(tmp_path):
    model = tmp_path / "model.sp"
    model.write_text("R1 a b 1k\n")
    deck = Deck(RC, [model], ["vout_c0"])
    key = deck_key(deck, "ngspice-45 a")

    assert deck_key(Deck(RC, [model], ["vout_c0"]), "ngspice-45 a") == key
    assert deck_key(deck, "ngspice-45 b") != key
    assert deck_key(Deck(RC.replace("5n", "6n"), [model], ["vout_c0"]), "ngspice-45 a") != key

    model.write_text("R1 a b 2k\n")
    assert deck_key(deck, "ngspice-45 a") != key


# decks of the kit

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def relaxed_case(context):
    judge = judge_module.Judge(context.pool, criteria.PUSHOUT)
    arc = context.cell.constraints[0]
    point = constrain.Point(arc, "setup", "rise", 0, 0, 10e-12, 10e-12, context=context)
    case, _ = judge.case(point, 500e-12, 0.3e-9, 0.3e-9, judge_module.STEPS_PER_D0)
    decks = context.decks(constrain.TEMPLATE, "constraint", [case], constrain.REQUIRED, judge_module.MAY_FAIL,
                          **point.deck(False)[3])
    assert len(decks) == 1
    return decks[0]


def included(text):
    return re.findall(r'^\.include "(.*)"$', text, re.M)


def test_builds_include_their_netlists(kit, build):
    cell = lookup("dfxtp_1")
    corner = Corner("tt", 1.8, 25)
    pool = Pool(build, 1)
    netlists = {}
    for kind in ("extracted", "plain"):
        context = Context.open(kit, cell, corner, build, kind, pool)
        deck = relaxed_case(context)
        [netlist] = included(deck.text)
        assert Path(netlist).is_file()
        assert Path(netlist) == Path(context.netlist.path).resolve()
        assert context.netlist.path in deck.files
        assert f"X1 {' '.join(context.netlist.ports)} sky130_fd_sc_hd__dfxtp_1" in deck.text
        netlists[kind] = Path(netlist)

    assert netlists["extracted"] != netlists["plain"]
    assert netlists["extracted"].read_text() != netlists["plain"].read_text()


def test_port_order_does_not_matter(kit, build, tmp_path):
    cell = lookup("dfxtp_1")
    corner = Corner("tt", 1.8, 25)
    pool = Pool(tmp_path, 2, cache=False)
    original = Context.open(kit, cell, corner, build, "extracted", pool)

    lines = Path(original.netlist.path).read_text().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    assert not lines[number + 1].startswith("+")
    words = lines[number].split()
    lines[number] = " ".join(words[:2] + words[:1:-1]) + "\n"
    permuted = tmp_path / "permuted" / Path(original.netlist.path).name
    permuted.parent.mkdir()
    permuted.write_text("".join(lines))

    shuffled = Context.open(kit, cell, corner, build, "extracted", pool, netlist_path=permuted)
    assert shuffled.netlist.ports == tuple(reversed(original.netlist.ports))

    first, second = pool.run([relaxed_case(original), relaxed_case(shuffled)])
    assert not first.cached and not second.cached
    states = {f"s{index}_c0" for index in range(len(original.netlist.nets))}
    assert set(first.values) == {"vset_c0", "vobs_c0", "vmax_c0", "vmin_c0", "tx_c0", "tl_c0"} | states
    assert first.values["vobs_c0"] == pytest.approx(1.8, abs=0.01)
    assert second.values == first.values


# runs

def counting(monkeypatch):
    calls = []

    def simulate(deck, folder):
        calls.append(folder)
        return real(deck, folder)

    real = pool_module.simulate
    monkeypatch.setattr(pool_module, "simulate", simulate)
    return calls


@pytest.mark.parametrize("text", [MISSPELLED, NO_VALUE, EXIT_THREE], ids=["misspelled", "no value", "exit"])
def test_failed_run_keeps_folder(tmp_path, text):
    deck = Deck(text, [], ["vout_c0"])
    folder = tmp_path / "runs" / deck_key(deck, simulator_identity())
    with pytest.raises(RunError, match=re.escape(str(folder))):
        Pool(tmp_path, 1).run([deck])
    assert (folder / "deck.sp").read_text() == text
    assert (folder / "deck.out").is_file()


def test_run_is_cached(tmp_path, monkeypatch):
    calls = counting(monkeypatch)
    deck = Deck(RC, [], ["vout_c0", "tx_c0"])
    folder = tmp_path / "runs" / deck_key(deck, simulator_identity())

    pool = Pool(tmp_path, 1)
    [first] = pool.run([deck])
    assert not first.cached
    assert first.values["vout_c0"] == pytest.approx(1 - math.exp(-3), abs=0.01)
    assert not folder.exists()

    [again] = pool.run([deck])
    [fresh] = Pool(tmp_path, 1).run([deck])
    assert again.cached and fresh.cached
    assert again.values == fresh.values == first.values
    assert (pool.decks_run, pool.cache_hits) == (1, 1)
    assert len(calls) == 1

    bypass = Pool(tmp_path, 1, cache=False)
    [forced] = bypass.run([deck])
    assert not forced.cached
    assert (bypass.decks_run, bypass.cache_hits) == (1, 0)
    assert forced.values == first.values
    assert len(calls) == 2


def test_refined_deck_holds_the_grid(kit, build):
    # a time scale above the step limit adds breakpoints around the related edge
    context = Context.open(kit, lookup("dfxtp_1"), Corner("tt", 0.9, 25), build, "extracted", Pool(build, 2))
    judge = judge_module.Judge(context.pool, criteria.PUSHOUT)
    arc = context.cell.constraints[0]
    point = constrain.Point(arc, "setup", "rise", 0, 0, 10e-12, 10e-12, context=context)
    reference = 2 * judge_module.STEP_LIMIT * judge_module.STEPS_PER_D0
    case, expected = judge.case(point, 500e-12, reference, reference, judge_module.STEPS_PER_D0)
    [deck] = context.decks(constrain.TEMPLATE, "constraint", [case], constrain.REQUIRED, judge_module.MAY_FAIL,
                           **point.deck(True)[3])
    [grid] = [line for line in deck.text.splitlines() if line.startswith("VGRID")]
    assert grid.count("*wh}") == judge_module.GRID_POINTS
    start, spacing = float(case["params"]["wa"]), float(case["params"]["wh"])
    # the data edge starts 0.5 ns before the related edge, within D0 / 2 of it, so the
    # window opens D0 / 4 before D0 / 2 ahead of the related edge
    assert start == pytest.approx(expected.related_time - 0.75 * reference, rel=1e-6)
    assert start + judge_module.GRID_POINTS * spacing == pytest.approx(expected.related_time + 1.5 * reference, rel=1e-6)
    assert start + judge_module.GRID_POINTS * spacing < float(case["stop"])

    # a time scale under the limit leaves the deck without it
    plain = context.decks(constrain.TEMPLATE, "constraint", [case], constrain.REQUIRED, judge_module.MAY_FAIL,
                          **point.deck(False)[3])[0]
    assert "VGRID" not in plain.text


def test_grid_starts_after_the_initial_point(kit, build):
    # a stored case whose related edge comes early keeps its grid after time zero
    context = Context.open(kit, lookup("dfxtp_1"), Corner("tt", 0.9, 25), build, "extracted", Pool(build, 2))
    judge = judge_module.Judge(context.pool, criteria.PUSHOUT)
    point = constrain.Point(context.cell.constraints[0], "setup", "rise", 0, 0, 10e-12, 10e-12, context=context)
    point.state = tuple(0.0 for _ in context.netlist.nets)
    reference = 2 * judge_module.STEP_LIMIT * judge_module.STEPS_PER_D0
    case, expected = judge.case(point, 0.0, reference, reference, judge_module.STEPS_PER_D0)
    assert expected.related_time < reference / 2
    assert float(case["params"]["wa"]) > 0


def test_grid_opens_before_an_early_data_edge(kit, build):
    context = Context.open(kit, lookup("dfxtp_1"), Corner("tt", 0.9, 25), build, "extracted", Pool(build, 2))
    judge = judge_module.Judge(context.pool, criteria.PUSHOUT)
    point = constrain.Point(context.cell.constraints[0], "setup", "rise", 0, 0, 10e-12, 10e-12, context=context)
    reference = 2 * judge_module.STEP_LIMIT * judge_module.STEPS_PER_D0
    case, expected = judge.case(point, 1.5 * reference, reference, reference, judge_module.STEPS_PER_D0)
    data_start = float(case["params"]["t1"]) - float(case["params"]["rd"]) / 2
    assert data_start < expected.related_time - reference / 2
    assert float(case["params"]["wa"]) == pytest.approx(data_start - reference / 4, rel=1e-6)
