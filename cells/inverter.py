"""Static CMOS inverter on the kit's low-voltage core transistors."""

import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

from agstix.errors import AgstixError


@h.paramclass
class Stage:
    wp = h.Param(dtype=int, desc="PMOS width summed over its fingers, nm")
    wn = h.Param(dtype=int, desc="NMOS width summed over its fingers, nm")
    fingers = h.Param(dtype=int, desc="gate fingers of each device", default=1)
    l = h.Param(dtype=int, desc="gate length, nm", default=130)


def mos_params(width: int, stage: Stage) -> IhpMosParams:
    if stage.fingers < 1 or width <= 0 or width % stage.fingers:
        raise AgstixError(f"a width of {width} nm does not split into {stage.fingers} equal whole-nanometre fingers")

    # Bare numbers would be netlisted as metres, so every length carries its prefix.
    return IhpMosParams(w=width * h.prefix.n, l=stage.l * h.prefix.n, ng=stage.fingers)


def inverter(name: str, stage: Stage) -> h.Module:
    """An inverter module named after its cell.

    This is a plain function rather than an `h.generator`, because Hdl21 appends a hash of the
    parameters to a generated module's name and the CDL subcircuit must carry the cell name.
    """
    cell = h.Module(name=name)
    cell.Y = h.Output()
    cell.A = h.Input()
    cell.VDD = h.Inout()
    cell.VSS = h.Inout()

    # The SPICE netlister prefixes instance names with x, so these are xp and xn in the CDL.
    cell.p = LV_PMOS(mos_params(stage.wp, stage))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.n = LV_NMOS(mos_params(stage.wn, stage))(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    return cell
