"""Transistor-level data shared by the netlist, stick and drawing steps. Lengths are integer nanometres."""

from dataclasses import dataclass, field

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MODELS = (NMOS, PMOS)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    fingers: int = 1

    @property
    def row(self) -> str:
        return "p" if self.model == PMOS else "n"


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    directions: dict
    devices: tuple

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    w: int
    l: int


@dataclass
class Stick:
    """Two rows of gate columns; column i holds p[i] above n[i], and both share one gate net."""

    cell: str
    p: list = field(default_factory=list)
    n: list = field(default_factory=list)

    def row(self, name: str) -> list:
        return self.p if name == "p" else self.n

    @property
    def columns(self) -> int:
        return len(self.p)
