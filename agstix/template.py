"""The row template: where rails, ties, wells, device rows and pin tracks sit in a 3.78 um row.

Every number here is derived from the rule table and the kit values stored beside it. The only
choices of our own are the tech-LEF track of the input bar and the double Metal1 space around it.
"""

from dataclasses import dataclass
from functools import cached_property

from .errors import AgstixError
from .rules import RuleTable

# tech-LEF Metal1 track of the input bar, counted from the VSS rail
INPUT_TRACK = 4


def _half_up(value: int, grid: int) -> int:
    """Half of a spacing, rounded up to the grid, so that two abutted cells keep the whole spacing."""
    half = -(-value // 2)
    return -(-half // grid) * grid


@dataclass(frozen=True)
class Band:
    low: int
    high: int

    @property
    def height(self) -> int:
        return self.high - self.low


class Template:
    def __init__(self, rules: RuleTable):
        self.rules = rules
        self.grid = rules.grid
        self.height = rules.kit("row_height")
        self.site = rules.kit("site_width")
        self.rail_half = rules.kit("rail_width") // 2
        self.tie_half = rules.kit("tie_activ_height") // 2
        if self.height % self.grid or self.site % self.grid:
            raise AgstixError("row height and site width must lie on the manufacturing grid")

    # edges kept from the cell side, so that any neighbour can abut
    def activ_margin(self, row: str) -> int:
        margin = _half_up(self.rules.nm("Act.b"), self.grid)
        if row == "p":
            margin = max(margin, self.rules.nm("pSD.c") - self.rules.kit("psd_side_extension"),
                         self.rules.nm("NW.c") - self.rules.kit("nwell_side_extension"))
        return margin

    @cached_property
    def poly_margin(self) -> int:
        return _half_up(self.rules.nm("Gat.b"), self.grid)

    @cached_property
    def metal_margin(self) -> int:
        return _half_up(self.rules.nm("M1.b"), self.grid)

    # device rows
    @cached_property
    def n_row(self) -> Band:
        r = self.rules
        psd_tie = r.kit("psd_tie_half_height")
        low = max(self.tie_half + r.nm("Gat.d") + r.nm("Gat.c"), psd_tie + r.nm("pSD.d"),
                  psd_tie + r.nm("pSD.j"), self.tie_half + r.nm("Act.b"))
        high = min(r.kit("nwell_bottom") - r.nm("NW.d"), r.kit("psd_bottom") - r.nm("pSD.j"))
        return Band(low, high)

    @cached_property
    def p_row(self) -> Band:
        r = self.rules
        tie_low = self.height - self.tie_half
        low = max(r.kit("nwell_bottom") + r.nm("NW.c"), r.kit("psd_bottom") + r.nm("pSD.i"))
        high = min(tie_low - r.nm("Gat.d") - r.nm("Gat.c"), r.kit("psd_top") - r.nm("pSD.i"),
                   r.kit("psd_top") - r.nm("pSD.c"), tie_low - r.nm("Act.b"))
        return Band(low, high)

    def row_band(self, row: str) -> Band:
        return self.p_row if row == "p" else self.n_row

    def max_finger(self, row: str) -> int:
        """The widest finger a row holds, on the grid."""
        band = self.row_band(row)
        return band.height // self.grid * self.grid

    def min_finger(self) -> int:
        return self.rules.nm("Act.a")

    def activ(self, row: str, width: int) -> Band:
        """A finger's Activ in y: N fingers hug the VSS side, P fingers the VDD side."""
        band = self.row_band(row)
        if not self.min_finger() <= width <= band.height:
            raise AgstixError(f"a {row.upper()} finger of {width} nm does not fit the row ({self.min_finger()} to {band.height} nm)")
        if row == "n":
            return Band(band.low, band.low + width)
        return Band(band.high - width, band.high)

    # signal bars on tech-LEF tracks
    def track(self, index: int) -> int:
        return self.rules.kit("lef_metal1_offset") + index * self.rules.kit("lef_metal1_pitch")

    @cached_property
    def bar_height(self) -> int:
        """Tall enough for a Via1 with its side enclosure."""
        r = self.rules
        return max(r.nm("V1.a") + 2 * r.nm("V1.c"), r.nm("M1.a"))

    def bar(self, index: int) -> Band:
        centre = self.track(index)
        return Band(centre - self.bar_height // 2, centre + self.bar_height - self.bar_height // 2)

    @cached_property
    def access_length(self) -> int:
        """A bar this long holds a Via1 on a router Metal2 track wherever the cell is placed."""
        r = self.rules
        return r.kit("router_metal2_pitch") + r.nm("V1.a") + 2 * r.nm("V1.c1")

    @cached_property
    def input_clearance(self) -> int:
        """Output metal keeps double M1.b from the input bar.

        The stage's gain doubles that coupling as seen from the input (the Miller effect), so these two nets
        are kept further apart than any others.
        """
        return 2 * self.rules.nm("M1.b")

    # output bars in the device rows
    def source_contacts(self, row: str) -> int:
        """Contacts in a supply column of the row's widest finger, with the output bar beside the input bar."""
        r = self.rules
        if row == "n":
            room = self.bar(INPUT_TRACK).low - self.input_clearance - self.bar_height - self.n_row.low
        else:
            room = self.p_row.high - self.bar(INPUT_TRACK).high - self.input_clearance - self.bar_height
        room -= r.nm("Cnt.c") + r.nm("M1.c1") + r.nm("M1.b")
        return max(0, (room + r.nm("Cnt.b")) // (r.nm("Cnt.a") + r.nm("Cnt.b")))

    def output_bar(self, row: str) -> Band:
        """One output bar per row, as far from the input bar as leaves the supply columns all the contacts they can hold.

        The bar blocks the source straps that come in from the rail, so it stands just past their last
        contact. Further in would add no contact, only A to output coupling.
        """
        r = self.rules
        contacts = self.source_contacts(row)
        if contacts < 1:
            raise AgstixError(f"the {row.upper()} output bar leaves no room for a source contact beside the rail")
        source = (r.nm("Cnt.c") + contacts * r.nm("Cnt.a") + (contacts - 1) * r.nm("Cnt.b")
                  + r.nm("M1.c1") + r.nm("M1.b"))
        if row == "n":
            low = self.n_row.low + source
            return Band(low, low + self.bar_height)
        high = self.p_row.high - source
        return Band(high - self.bar_height, high)

    # source straps stop this far short of the output bars
    @cached_property
    def n_source_top(self) -> int:
        return self.output_bar("n").low - self.rules.nm("M1.b")

    @cached_property
    def p_source_bottom(self) -> int:
        return self.output_bar("p").high + self.rules.nm("M1.b")

    def snap_up(self, value: int, step: int) -> int:
        return -(-value // step) * step

    def sites(self, width: int) -> int:
        return self.snap_up(width, self.site)
