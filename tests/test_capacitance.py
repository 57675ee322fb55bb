from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.kit import open_kit
from covet.pool import Deck, Pool

ROOT = Path(__file__).parent.parent
DECK = Path(__file__).parent / "cases" / "capacitance" / "pin_charge.sp"

# 0.05 ns at the kit's 20 to 80 % thresholds, 83 ps full swing
RAMP = 0.05e-9 / 0.6
STEP = 0.5e-12
BOUND = 0.05


def committed(cell, corner: str, pin: str) -> dict:
    path = ROOT / "liberty" / corner / f"{cell.full_name}.lib"
    [group] = [group for group in parse_liberty(path.read_text()).get_groups("cell")
               if str(group.args[0]).strip('"') == cell.full_name]
    [found] = [group for group in group.get_groups("pin") if str(group.args[0]).strip('"') == pin]
    return {edge: float(found[f"{edge}_capacitance"]) * 1e-12 for edge in ("rise", "fall")}


def simulated(tmp_path, cell, vdd: float, pin: str, window: float) -> dict:
    pool = Pool(tmp_path, 1, cache=False)
    corner = Corner("tt", vdd, 25)
    context = Context.open(open_kit(), cell, corner, tmp_path, "extracted", pool)
    rise_start = 1e-9
    fall_start = rise_start + RAMP + window
    held = "\n".join(f"V{other} {other} VGND 0" for other in cell.inputs if other != pin)
    text = Template(DECK.read_text()).substitute(
        cell=cell.full_name, corner=corner.name, pin=pin, models=context.kit.models,
        netlist=Path(context.netlist.path).resolve(), temp=25, vdd=vdd, held=held,
        ports=" ".join(context.netlist.ports), subckt=context.netlist.subckt, output=cell.outputs[0],
        load="0.5e-15", step=f"{STEP:.6e}", stop=f"{fall_start + RAMP + window:.6e}",
        rise_start=f"{rise_start:.6e}", rise_end=f"{rise_start + RAMP:.6e}",
        rise_window=f"{rise_start + RAMP + window:.6e}",
        fall_start=f"{fall_start:.6e}", fall_end=f"{fall_start + RAMP:.6e}",
        fall_window=f"{fall_start + RAMP + window:.6e}",
    )
    [result] = pool.run([Deck(text=text, files=[context.kit.models, context.netlist.path],
                              required=["qrise_c0", "qfall_c0"], label=f"{cell.name} pin charge")])
    return {edge: abs(result.values[f"q{edge}_c0"]) / vdd for edge in ("rise", "fall")}


# cell, corner, VDD, pin and the settling window after each edge, 30 ns being over 4 clock to Q
# delays of dfxtp_1 at 0.9 V
ROWS = [
    ("dfxtp_1", "tt_025C_0v90", 0.9, "D", 30e-9),
]


@pytest.mark.parametrize("name, corner, vdd, pin, window", ROWS)
def test_capacitance_agrees_with_a_second_simulation(tmp_path, name, corner, vdd, pin, window):
    cell = lookup(name)
    written = committed(cell, corner, pin)
    seen = simulated(tmp_path, cell, vdd, pin, window)
    for edge in ("rise", "fall"):
        assert abs(written[edge] - seen[edge]) <= BOUND * seen[edge], (edge, written[edge], seen[edge])
