"""Static CMOS inverter on the kit's low-voltage core transistors."""

import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

from agstix.errors import AgstixError


@h.paramclass
class Stage:
    wp = h.Param(dtype=int, desc="PMOS width, nm")
    wn = h.Param(dtype=int, desc="NMOS width, nm")
    l = h.Param(dtype=int, desc="gate length, nm", default=130)


def mos_params(width: int, length: int) -> IhpMosParams:
    if width <= 0 or length <= 0:
        raise AgstixError(f"a device of {width} nm by {length} nm cannot be drawn")

    # Bare numbers would be netlisted as metres, so every length carries its prefix.
    return IhpMosParams(w=width * h.prefix.n, l=length * h.prefix.n)


def cell_module(name: str, output: str) -> h.Module:
    """An empty cell with the kit's ports in the kit's order: output, A, VDD, VSS."""
    cell = h.Module(name=name)
    setattr(cell, output, h.Output())
    cell.A = h.Input()
    cell.VDD = h.Inout()
    cell.VSS = h.Inout()
    return cell


def inverter(name: str, stage: Stage) -> h.Module:
    """An inverter module named after its cell, each device one unfolded transistor.

    This is a plain function rather than an `h.generator`, because Hdl21 appends a hash of the
    parameters to a generated module's name and the CDL subcircuit must carry the cell name.
    """
    cell = cell_module(name, "Y")

    # Mp and Mn in the CDL view
    cell.p = LV_PMOS(mos_params(stage.wp, stage.l))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.n = LV_NMOS(mos_params(stage.wn, stage.l))(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    return cell
