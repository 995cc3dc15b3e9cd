"""Two-stage buffer on the kit's low-voltage core transistors: an input inverter driving an output inverter."""

import hdl21 as h
from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

from cells.inverter import Stage, cell_module, mos_params


def buffer(name: str, first: Stage, output: Stage) -> h.Module:
    """A buffer module named after its cell; the inner node joins the two stages inside the cell.

    The clock buffer uses this generator too, with sizes of its own.
    """
    cell = cell_module(name, "X")
    cell.inner = h.Signal()

    cell.p_first = LV_PMOS(mos_params(first.wp, first.l))(d=cell.inner, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.n_first = LV_NMOS(mos_params(first.wn, first.l))(d=cell.inner, g=cell.A, s=cell.VSS, b=cell.VSS)
    cell.p_output = LV_PMOS(mos_params(output.wp, output.l))(d=cell.X, g=cell.inner, s=cell.VDD, b=cell.VDD)
    cell.n_output = LV_NMOS(mos_params(output.wn, output.l))(d=cell.X, g=cell.inner, s=cell.VSS, b=cell.VSS)
    return cell
