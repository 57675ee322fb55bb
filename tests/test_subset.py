import dataclasses
import os
import re
import shutil
import types
from pathlib import Path

import pytest

from covet import constrain, criteria, delay, pulse
from covet import kit as kit_module
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.errors import UsageError
from covet.judge import STEPS_PER_D0, Judge
from covet.kit import Kit, model_files, model_subset, netlist_devices, open_kit
from covet.pool import Deck, Pool

CASES = Path(__file__).parent / "cases" / "subset"
CELL = "sky130_fd_sc_hd__cell"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
SEED = 11

# about the relaxed delay of dfxtp_1 at each supply
SCALES = {1.8: 0.3e-9, 0.9: 7e-9}


def blocks(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)


def section_lines(text, section):
    match = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}\n", text, re.M | re.S)
    assert match, section
    return match.group(1).splitlines()


def forget_files():
    # the section's file list is kept for the life of the process, so an edited kit needs it cleared
    model_files.cache_clear()
    kit_module._scopes.cache_clear()


def netlist(folder, *lines):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cell.sp"
    path.write_text(f".subckt {CELL} A Y VGND VPWR\n" + "".join(f"{line}\n" for line in lines) + ".ends\n")
    return path


# a small kit

@pytest.fixture
def small(tmp_path):
    root = tmp_path / "kit"
    shutil.copytree(CASES, root)
    forget_files()
    return Kit(root, root / "sky130.lib.spice", *(root for _ in range(5)))


def test_devices_of_a_netlist():
    assert netlist_devices(CASES / "cell.sp") == (
        "sky130_fd_pr__nfet_g5v0d16v0", "sky130_fd_pr__pfet_01v8_hvt", SPECIAL,
    )


def test_missing_netlist(small, tmp_path):
    with pytest.raises(UsageError, match="nothing.sp"):
        model_subset(small, tmp_path / "nothing.sp", tmp_path / "build", CELL)


def test_netlist_without_devices(small, tmp_path):
    with pytest.raises(UsageError, match="no device"):
        model_subset(small, netlist(tmp_path, "R0 A Y 1k"), tmp_path / "build", CELL)


def test_small_subset(small, tmp_path):
    subset = model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)
    assert subset.sections == ("tt", "tt_mm")
    assert subset.library.parent == tmp_path / "build" / "kit" / "models"

    # the base device comes with the block that instantiates it
    source = (small.root / "continuous" / "models_fet.spice").read_text()
    kept = subset.fet_models.read_text()
    assert blocks(kept) == ["sky130_fd_pr__nfet_g5v0d16v0", "sky130_fd_pr__nfet_g5v0d16v0_base",
                            "sky130_fd_pr__pfet_01v8_hvt"]
    for name in blocks(kept):
        block = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", source, re.M | re.S).group()
        assert block in kept

    # every line of both sections, with every file named by its absolute path
    text = subset.library.read_text()
    for section in ("tt", "tt_mm"):
        written = section_lines(text, section)
        original = section_lines(small.models.read_text(), section)
        assert len(written) == len(original)
        for line, before in zip(written, original):
            if not before.startswith(".include"):
                assert line == before
                continue
            path = small.root / before.split()[1]
            expected = subset.fet_models if path.name == "models_fet.spice" else path
            assert line == f'.include "{expected}"'


def test_special_nfet_comes_from_the_corner_file(small, tmp_path):
    subset = model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)
    assert SPECIAL in subset.devices
    assert SPECIAL not in blocks(subset.fet_models.read_text())

    corner = small.root / "corners" / "tt.spice"
    corner.write_text("* discrete models of the typical corner\n")
    forget_files()
    with pytest.raises(UsageError, match=f"{SPECIAL} of {CELL} is defined nowhere in section tt "):
        model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)


def test_device_defined_nowhere(small, tmp_path):
    path = netlist(tmp_path, "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                   "X1 Y A VGND VGND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9")
    with pytest.raises(UsageError, match=f"sky130_fd_pr__nfet_05v0_nvt of {CELL} is defined nowhere"):
        model_subset(small, path, tmp_path / "build", CELL)


def test_model_of_a_transistor_line(small, tmp_path):
    path = netlist(tmp_path, "M0 Y A VGND VGND sky130_fd_pr__special_nfet_01v8__model w=0.42 l=0.15")
    assert model_subset(small, path, tmp_path / "build", CELL).devices == ("sky130_fd_pr__special_nfet_01v8__model",)
    path = netlist(tmp_path, "M0 Y A VGND VGND nshort_model w=0.42 l=0.15")
    # a model inside a block belongs to that block only
    with pytest.raises(UsageError, match="nshort_model"):
        model_subset(small, path, tmp_path / "build", CELL)


def test_name_follows_the_devices(small, tmp_path):
    build = tmp_path / "build"
    nfet = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    pfet = "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15"
    one = model_subset(small, netlist(tmp_path / "one", nfet), build, CELL)
    wider = model_subset(small, netlist(tmp_path / "wider", nfet.replace("0.42", "0.84")), build, CELL)
    both = model_subset(small, netlist(tmp_path / "both", nfet, pfet), build, CELL)

    assert wider == one
    assert both.library != one.library and both.fet_models != one.fet_models
    assert blocks(one.fet_models.read_text()) == ["sky130_fd_pr__nfet_01v8"]
    assert blocks(both.fet_models.read_text()) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert one.library.read_text() != both.library.read_text()

    # an existing subset is not written again
    stamp = one.library.stat().st_mtime_ns
    assert model_subset(small, netlist(tmp_path / "one", nfet), build, CELL) == one
    assert one.library.stat().st_mtime_ns == stamp


def test_name_follows_the_sources_not_their_dates(small, tmp_path):
    build = tmp_path / "build"
    first = model_subset(small, CASES / "cell.sp", build, CELL)
    parameters = small.root / "continuous" / "parameters_fet_tt.spice"
    status = parameters.stat()
    parameters.write_text(parameters.read_text().replace("= 0.0", "= 0.001", 1))
    os.utime(parameters, ns=(status.st_atime_ns, status.st_mtime_ns))
    assert model_subset(small, CASES / "cell.sp", build, CELL).library != first.library


@pytest.mark.parametrize("stray", [".param stray=1", "+ l = 2", "Xstray d g s b sky130_fd_pr__pfet_01v8"])
def test_statement_outside_every_block(small, tmp_path, stray):
    path = small.root / "continuous" / "models_fet.spice"
    lines = path.read_text().splitlines(keepends=True)
    number = lines.index("* the base device of the block above\n")
    lines.insert(number, f"{stray}\n")
    path.write_text("".join(lines))
    with pytest.raises(UsageError, match=rf"models_fet.spice:{number + 1} lies outside every .subckt block"):
        model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)


def test_unterminated_block(small, tmp_path):
    path = small.root / "continuous" / "models_fet.spice"
    path.write_text(path.read_text().rsplit(".ends", 1)[0])
    with pytest.raises(UsageError, match="ends inside the .subckt block of sky130_fd_pr__pfet_01v8"):
        model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)


def test_repeated_block(small, tmp_path):
    path = small.root / "continuous" / "models_fet.spice"
    text = path.read_text()
    block = re.search(r"^\.subckt\s+sky130_fd_pr__pfet_01v8\s.*?^\.ends[^\n]*\n", text, re.M | re.S).group()
    path.write_text(text + "\n" + block)
    with pytest.raises(UsageError, match="defines sky130_fd_pr__pfet_01v8 a second time"):
        model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)


def test_section_without_the_fet_models(small, tmp_path):
    small.models.write_text(small.models.read_text().replace(".include continuous/models_fet.spice\n", "", 1))
    forget_files()
    with pytest.raises(UsageError, match="section tt .*does not include models_fet.spice"):
        model_subset(small, CASES / "cell.sp", tmp_path / "build", CELL)


# the kit

@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def contexts(kit, build):
    pool = Pool(build, 2, cache=False)
    return {vdd: Context.open(kit, lookup("dfxtp_1"), Corner("tt", vdd, 25), build, "extracted", pool)
            for vdd in SCALES}


def test_kit_subset_of_dfxtp_1(kit, contexts):
    subset = contexts[1.8].subset
    assert subset.devices == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", SPECIAL)
    assert blocks(subset.fet_models.read_text()) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    [fet] = [path for path in model_files(kit, "tt") if path.name == "models_fet.spice"]
    assert SPECIAL not in blocks(fet.read_text())
    assert contexts[0.9].subset == subset


def test_deck_files_cover_the_subset(kit, contexts):
    context = contexts[1.8]
    [deck] = constraint_decks(context)
    assert f'.lib "{context.subset.library}" tt\n' in deck.text
    assert str(kit.models) not in deck.text
    assert set(deck.files) == {*model_files(kit, "tt"), context.subset.library, context.subset.fet_models,
                               context.netlist.path}


@pytest.mark.parametrize("change", [{"subset": None}, {"section": "ss"}], ids=["no subset", "other section"])
def test_deck_without_its_subset(contexts, change):
    context = dataclasses.replace(contexts[1.8], **change)
    with pytest.raises(UsageError, match="no model subset"):
        constraint_decks(context)


# decks of each kind with a few short cases

# the decks are built as for one core, so that each kind of case comes in one deck
ONE_CORE = types.SimpleNamespace(jobs=1)


def constraint_decks(context):
    judge = Judge(ONE_CORE, criteria.PUSHOUT)
    scale = SCALES[context.vdd]
    point = constrain.Point(context.cell.constraints[0], "setup", "rise", 0, 0, 0.01e-9, 0.01e-9, context=context)
    requests = [(point, share * scale, scale, scale, STEPS_PER_D0) for share in (2.0, 0.4, -0.5)]
    return next(judge.simulation(requests))


def pulse_decks(context):
    judge = Judge(ONE_CORE, criteria.PUSHOUT)
    scale = SCALES[context.vdd]
    point = pulse.PulsePoint(context, pulse.clock_arc(context.cell, "CLK"), "high", "rise", 0, 0.01e-9,
                             reference=scale)
    requests = [(point, point.floor + share * scale, scale, scale, STEPS_PER_D0) for share in (0.1, 2.0)]
    return next(judge.simulation(requests))


def recorded(context, call):
    """The decks that a covet step hands to context.run, answered with stand-in values."""
    decks = []

    def run(template, kind, cases, required, may_fail, count=None, **data):
        decks.extend(context.decks(template, kind, cases, required, may_fail, count=count, **data))
        return {f"{measure}_{case['name']}": context.vdd for case in cases for measure in required}

    context.run = run
    try:
        call()
    finally:
        del context.run
    return decks


def delay_decks(context):
    scale = SCALES[context.vdd]
    cases = [delay.delay_case(context, f"c{index}", slew, 0.0005e-12, 4 * scale + 4 * context.full_ramp(slew), scale)
             for index, slew in enumerate((0.01e-9, 0.5e-9))]
    return recorded(context, lambda: delay._run(context, context.cell.delays[0], cases))


def capacitance_decks(context):
    # the first input's deck
    return recorded(context, lambda: delay.capacitance(context, SCALES[context.vdd]))[:1]


def library_line(context):
    return f'.lib "{context.models}" {context.section}'


def whole_library(context, deck):
    line = library_line(context)
    assert deck.text.count(line) == 1, deck.label
    text = deck.text.replace(line, f'.lib "{context.kit.models}" {context.section}')
    files = [path for path in deck.files if path not in (context.subset.library, context.subset.fet_models)]
    return Deck(text, files, deck.required, deck.may_fail, f"{deck.label} whole library")


def seeded(context, deck):
    line = library_line(context)
    return dataclasses.replace(deck, text=deck.text.replace(line, f"{line}\n.option seed={SEED}"))


def test_subset_prints_what_the_whole_library_prints(contexts):
    decks = []
    for context in contexts.values():
        for make in (constraint_decks, delay_decks, capacitance_decks, pulse_decks):
            [deck] = make(context)
            decks.append((context, deck))
    mismatch = dataclasses.replace(contexts[1.8], section="tt_mm")
    [deck] = constraint_decks(mismatch)
    decks.append((mismatch, seeded(mismatch, deck)))

    pool = contexts[1.8].pool
    results = pool.run([deck for _, deck in decks] + [whole_library(context, deck) for context, deck in decks])
    subset, whole = results[:len(decks)], results[len(decks):]
    for (context, deck), mine, full in zip(decks, subset, whole):
        assert mine.values, deck.label
        moved = sorted(name for name in {*mine.values, *full.values} if mine.values.get(name) != full.values.get(name))
        assert not moved, f"{deck.label} {context.section}: {moved[:5]}"

    # the mismatch section draws its own devices
    typical, drawn = subset[0].values, subset[-1].values
    assert set(typical) == set(drawn)
    assert any(typical[name] != drawn[name] for name in typical)
