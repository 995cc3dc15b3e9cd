"""A cell beside its kit partner at the reference point: delay, output slew, input capacitance and energy.

Both are simulated with the characteriser's deck, each at its own reference load N x C1 and the
reference slew, on the netlists that `signoff extract` writes. The rows that decide a win are the
same for the sizing study, the spec rows and the proof table.
"""

from dataclasses import dataclass
from pathlib import Path

from . import char
from .errors import AgstixError
from .spice import run_ngspice

UNIT_LOAD = char.UNIT_LOADS[0]
REFERENCE_SLEW = char.SLEWS[char.REFERENCE[0]]

# rising and falling delay of a clock cell, as a share of the faster one
CLOCK_SPREAD = 0.05


class CompareError(AgstixError):
    pass


def reference_load(drive: int) -> float:
    """N x C1 in pF, as the characteriser's load index writes it."""
    return char.load_index(drive)[char.REFERENCE[1]]


# figures of one cell

@dataclass(frozen=True)
class Figures:
    name: str
    drive: int
    corner: str
    vdd: float
    load: float
    delay: dict
    slew: dict
    capacitance: float
    energy: float
    leakage: float

    @property
    def worst_delay(self) -> float:
        return max(self.delay.values())

    @property
    def worst_slew(self) -> float:
        return max(self.slew.values())

    @property
    def energy_per_drive(self) -> float:
        return self.energy / self.drive

    @property
    def capacitance_per_drive(self) -> float:
        return self.capacitance / self.drive

    @property
    def spread(self) -> float:
        """Rising against falling delay, as a share of the faster."""
        faster, slower = sorted(self.delay.values())
        return (slower - faster) / faster


def transition_energy(point: char.Point, vdd: float) -> float:
    """Energy per output transition in pJ: half of one output cycle.

    The characteriser's edge energies are what VDD delivers less leakage and less the load's C V^2,
    so the cycle adds that back, and the driver of A pays C_in V^2 on A's rising edge.
    """
    cycle = point.energy["rise"] + point.energy["fall"] + (point.load + point.capacitance["rise"]) * vdd ** 2
    if not cycle > 0:
        raise CompareError(f"an output cycle at {point.load:g} pF takes {cycle:g} pJ, not a positive energy")
    return cycle / 2


def figures(info: char.CellInfo, corner: char.Corner, point: char.Point, leakage: dict) -> Figures:
    if sorted(leakage) != [0, 1]:
        raise CompareError(f"{info.name} at {corner.name}: leakage needs both input states, not {sorted(leakage)}")
    return Figures(info.name, info.drive, corner.name, corner.vdd, point.load, dict(point.delay), dict(point.slew),
                   point.capacitance["rise"], transition_energy(point, corner.vdd), (leakage[0] + leakage[1]) / 2)


def leakage(info: char.CellInfo, corner: char.Corner, folder: Path, ngspice: str = "ngspice") -> dict:
    output = run_ngspice(char.states_deck(info, corner), folder, info.netlist, ngspice)
    return char.read_states(output, info, corner, str(folder))


def measure(info: char.CellInfo, corner: char.Corner, folder: Path, load: float | None = None,
            ngspice: str = "ngspice") -> Figures:
    """One cell at the reference slew and at its reference load, or at another load given in pF."""
    folder = Path(folder)
    load = reference_load(info.drive) if load is None else load
    point = char.measure_point(info, corner, load, folder / "point", ngspice)
    return figures(info, corner, point, leakage(info, corner, folder / "leakage", ngspice))


# rows

@dataclass(frozen=True)
class Row:
    name: str
    value: float
    limit: float
    strict: bool = False

    @property
    def met(self) -> bool:
        return self.value < self.limit if self.strict else self.value <= self.limit


def rows(cell: Figures, partner: Figures, clock: bool) -> list:
    """The drive, slew, capacitance and energy rows against the partner, and the clock row for a clock cell.

    Delay and slew are compared as they are, each cell at its own reference load; input capacitance
    and energy per unit of drive, so that a drive between the kit's is held to the partner's sizing.
    Energy must be strictly lower, so a cell equal to its partner does not win.
    """
    if cell.corner != partner.corner:
        raise CompareError(f"{cell.name} at {cell.corner} cannot be compared with {partner.name} at {partner.corner}")
    found = [
        Row("delay", cell.worst_delay / partner.worst_delay, 1.0),
        Row("slew", cell.worst_slew / partner.worst_slew, 1.0),
        Row("capacitance", cell.capacitance_per_drive / partner.capacitance_per_drive, 1.0),
        Row("energy", cell.energy_per_drive / partner.energy_per_drive, 1.0, strict=True),
    ]
    if clock:
        found.append(Row("clock", cell.spread, CLOCK_SPREAD))
    return found


def wins(cell: Figures, partner: Figures) -> bool:
    """Energy per unit of drive strictly lower and delay no higher."""
    found = {row.name: row for row in rows(cell, partner, clock=False)}
    return found["energy"].met and found["delay"].met
