# ==============================================================================
# cells.py    cell description files: text, benches, kit comparison
# ==============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

from jetcml.char import RUNNERS, CharError, read_toml
from jetcml.char.supply import FIGURES as SUPPLY_FIGURES


class CellFileError(CharError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str


@dataclass(frozen=True)
class Bench:
    deck: str
    title: str
    setup: str
    figures: tuple
    supply: str | None = None
    runner: str | None = None

    @property
    def names(self):
        return [figure.name for figure in self.figures]


@dataclass(frozen=True)
class Kit:
    name: str
    title: str
    netlist: str
    lef: str
    cells: tuple
    corners: tuple
    setup: str
    benches: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    summary: str
    function: str
    bias: str
    signoff_bench: str
    pins: dict
    benches: tuple
    transfer_bench: str | None
    transfer_setup: str | None
    kit: Kit | None
    uses: tuple = ()
    transfer_title: str | None = None
    transfer_axes: tuple = ()
    transfer_sweep: tuple = ()
    kit_netlists: tuple = ()
    more_benches: tuple = ()

    @property
    def figures(self):
        return [figure for bench in self.benches for figure in bench.figures]


# ------------------------------------------------------------------ fields
def field(table, key, where, kind=str, default=...):
    if key not in table:
        if default is ...:
            raise CellFileError(f"{where} has no {key}")
        return default
    value = table[key]
    if not isinstance(value, kind) or (kind is str and not value.strip()):
        raise CellFileError(f"{where}: {key} is garbled")
    return value


def expand(path):
    """A path with $PDK_ROOT, which must be set when it is used."""
    if "$PDK_ROOT" in path and not os.environ.get("PDK_ROOT"):
        raise CellFileError(f"{path} needs PDK_ROOT, which is not set")
    return os.path.expandvars(path)


def read_benches(entries, where):
    if not isinstance(entries, list) or not entries:
        raise CellFileError(f"{where} has no bench")
    benches = []
    seen = set()
    for number, entry in enumerate(entries, start=1):
        place = f"{where} bench {number}"
        if not isinstance(entry, dict):
            raise CellFileError(f"{place} is garbled")
        figures = []
        for item in field(entry, "figures", place, list):
            if not isinstance(item, dict):
                raise CellFileError(f"{place} has a garbled figure")
            figure = Figure(field(item, "name", place), field(item, "label", place),
                            field(item, "unit", place))
            if figure.name in seen:
                raise CellFileError(f"{place} repeats the figure {figure.name}")
            seen.add(figure.name)
            figures.append(figure)
        if not figures:
            raise CellFileError(f"{place} has no figure")
        supply = field(entry, "supply", place, default=None)
        if supply is not None and [figure.name for figure in figures] != SUPPLY_FIGURES:
            raise CellFileError(f"{place} is a supply bench and must list {', '.join(SUPPLY_FIGURES)}")
        runner = field(entry, "runner", place, default=None)
        if runner is not None and runner not in RUNNERS:
            raise CellFileError(f"{place} names the unknown runner {runner!r}")
        if runner is not None and supply is not None:
            raise CellFileError(f"{place} is both a supply bench and a runner")
        benches.append(Bench(field(entry, "deck", place), field(entry, "title", place),
                             field(entry, "setup", place), tuple(figures), supply, runner))
    return tuple(benches)


def read_uses(data, cell, where):
    """Other cells whose netlists the cell's benches instantiate."""
    names = field(data, "uses", where, list, default=[])
    if not all(isinstance(name, str) and name.strip() for name in names):
        raise CellFileError(f"{where}: uses is garbled")
    if cell in names:
        raise CellFileError(f"{where}: uses names the cell itself")
    if len(set(names)) != len(names):
        raise CellFileError(f"{where}: uses names a cell twice")
    return tuple(names)


def read_kit_netlists(data, where):
    """Kit netlists whose cells the cell's benches instantiate, such as a load gate."""
    paths = field(data, "kit_netlists", where, list, default=[])
    if not all(isinstance(path, str) and path.strip() for path in paths):
        raise CellFileError(f"{where}: kit_netlists is garbled")
    return tuple(paths)


def read_sweep(table, where):
    """From, to and step of a transfer sweep, which must hold a whole number of steps."""
    sweep = field(table, "sweep", where, list)
    if len(sweep) != 3 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                  for value in sweep):
        raise CellFileError(f"{where}: sweep is garbled")
    start, stop, step = (float(value) for value in sweep)
    count = (stop - start) / step if step > 0 else 0.5
    if not stop > start or abs(count - round(count)) > 1e-6:
        raise CellFileError(f"{where}: sweep {start:g} to {stop:g} in steps of {step:g} is garbled")
    return start, stop, step


def read_more_benches(data, where):
    """Other sign-off benches whose rows judge the cell, beside signoff_bench."""
    benches = field(data, "more_benches", where, list, default=[])
    if not all(isinstance(bench, str) and bench.strip() for bench in benches) \
            or len(set(benches)) != len(benches) or data.get("signoff_bench") in benches:
        raise CellFileError(f"{where}: more_benches is garbled")
    return tuple(benches)


def read_kit(table, where):
    place = f"{where} [kit]"
    cells = field(table, "cells", place, list)
    corners = field(table, "corners", place, list)
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise CellFileError(f"{place}: cells is garbled")
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise CellFileError(f"{place}: corners is garbled")
    return Kit(field(table, "name", place), field(table, "title", place),
               field(table, "netlist", place), field(table, "lef", place), tuple(cells),
               tuple(corners), field(table, "setup", place),
               read_benches(table.get("bench"), place))


# ------------------------------------------------------------------ file
def load(cell, root="."):
    path = Path(root) / "cells" / cell / f"{cell}.toml"
    if not path.is_file():
        raise CellFileError(f"cell {cell} has no description file {path}")
    data = read_toml(path, "description file", CellFileError)
    where = str(path)
    pins = field(data, "pins", where, dict)
    if not all(isinstance(text, str) and text.strip() for text in pins.values()):
        raise CellFileError(f"{where}: a pin description is garbled")
    transfer = field(data, "transfer", where, dict, default=None)
    place = f"{where} [transfer]"
    kit = field(data, "kit", where, dict, default=None)
    return Cell(
        name=cell,
        summary=field(data, "summary", where),
        function=field(data, "function", where),
        bias=field(data, "bias", where),
        signoff_bench=field(data, "signoff_bench", where),
        pins=pins,
        benches=read_benches(data.get("bench"), where),
        transfer_bench=field(transfer, "bench", place) if transfer else None,
        transfer_setup=field(transfer, "setup", place) if transfer else None,
        kit=read_kit(kit, where) if kit is not None else None,
        uses=read_uses(data, cell, where),
        transfer_title=field(transfer, "title", place) if transfer else None,
        transfer_axes=(field(transfer, "input", place), field(transfer, "output", place))
        if transfer else (),
        transfer_sweep=read_sweep(transfer, place) if transfer else (),
        kit_netlists=read_kit_netlists(data, where),
        more_benches=read_more_benches(data, where),
    )
