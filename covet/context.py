import copy
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import grid
from . import kit as kits
from . import netlist as netlists
from .cells import Cell
from .corners import Corner
from .errors import UsageError
from .pool import Deck, Pool

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("covet", "decks"),
    trim_blocks=True,
    lstrip_blocks=True,
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

FEWEST_CASES = 48


def format_params(params: dict) -> dict:
    return {name: f"{value:.6e}" if isinstance(value, float) else str(value) for name, value in params.items()}


def with_additions(grids: dict, cell: str, netlist: str = "extracted") -> dict:
    """The kit's index vectors of a cell with the constraint points that the off-grid check
    added for the netlist."""
    grids = copy.deepcopy(grids)
    if grids.get("constraint") is not None:
        extra = grid.added(cell, netlist)
        for axis in grid.AXES:
            grids["constraint"][axis] = grid.merged(grids["constraint"][axis], extra[axis])
    return grids


def build_root(build: Path, netlist: str) -> Path:
    return Path(build) / "plain" if netlist == "plain" else Path(build)


@dataclass
class Context:
    kit: kits.Kit
    cell: Cell
    corner: Corner
    build: Path
    netlist_kind: str
    netlist: object
    header: dict
    grids: dict
    pool: Pool
    section: str = "tt"
    subset: kits.Subset | None = None

    @classmethod
    def open(cls, kit, cell, corner, build, netlist_kind, pool, netlist_path=None):
        root = build_root(build, netlist_kind)
        prepared = netlists.prepare(kit, cell.name, build, netlist_kind)
        if netlist_path is not None:
            subckt, ports = netlists.subckt_ports(Path(netlist_path))
            prepared = netlists.Netlist(Path(netlist_path), subckt, ports, netlists.internal_nets(netlist_path))
        header = kits.library_header(kit, build)
        grids = with_additions(kits.cell_grids(kit, cell.name, build), cell.name, netlist_kind)
        subset = kits.model_subset(kit, prepared.path, build, cell.full_name)
        return cls(kit, cell, corner, root, netlist_kind, prepared, header, grids, pool, subset=subset)

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def full_ramp(self, slew: float) -> float:
        lower = self.header["slew_lower_threshold_pct_rise"]
        upper = self.header["slew_upper_threshold_pct_rise"]
        derate = self.header.get("slew_derate_from_library", 1.0)
        return slew * derate / ((upper - lower) / 100.0)

    @property
    def models(self) -> Path:
        """The cell's model subset, which every deck loads in place of the whole library."""
        if self.subset is None or self.section not in self.subset.sections:
            raise UsageError(f"{self.cell.name} has no model subset of section {self.section}")
        return self.subset.library

    def files(self) -> list:
        return [*kits.model_files(self.kit, self.section), self.models, self.subset.fet_models, self.netlist.path]

    def render(self, template: str, kind: str, **data) -> str:
        return ENVIRONMENT.get_template(template).render(
            cell=self.cell.full_name,
            corner=self.corner.name,
            kind=kind,
            models=self.models,
            section=self.section,
            netlist=Path(self.netlist.path).resolve(),
            temp=self.corner.temp,
            vdd=self.vdd,
            subckt=self.netlist.subckt,
            ports=self.netlist.ports,
            **data,
        )

    def decks(self, template: str, kind: str, cases: list, required, may_fail, count=None, **data) -> list:
        """Deal cases over count decks, by default as many as the pool width allows
        with at least FEWEST_CASES cases each."""
        if count is None:
            count = max(1, min(self.pool.jobs, len(cases) // FEWEST_CASES))
        ordered = sorted(cases, key=lambda case: float(case["stop"]), reverse=True)
        groups = [ordered[index::count] for index in range(count)]
        decks = []
        for group in groups:
            if not group:
                continue
            text = self.render(template, kind, cases=group, params=group[0]["params"], **data)
            names = [case["name"] for case in group]
            decks.append(Deck(
                text=text,
                files=self.files(),
                required=[f"{measure}_{name}" for name in names for measure in required],
                may_fail=[f"{measure}_{name}" for name in names for measure in may_fail],
                label=f"{self.cell.name} {self.corner.name} {kind}",
            ))
        return decks

    def run(self, template: str, kind: str, cases: list, required, may_fail, **data) -> dict:
        if not cases:
            return {}
        decks = self.decks(template, kind, cases, required, may_fail, **data)
        values = {}
        for result in self.pool.run(decks):
            values.update(result.values)
        return values
