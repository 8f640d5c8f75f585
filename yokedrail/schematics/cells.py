import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

# Give w and l an SI prefix: a bare number is netlisted as metres, and the
# kit's sg13_hv_* subcircuits take metres.
PMOS_X1 = IhpMosHvParams(w=1.8 * µ, l=0.45 * µ)
NMOS_X1 = IhpMosHvParams(w=0.8 * µ, l=0.45 * µ)


@h.module
class yo_inv_x1:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    pull_up = HV_PMOS(PMOS_X1)(d=Y, g=A, s=VDD, b=VDD)
    pull_down = HV_NMOS(NMOS_X1)(d=Y, g=A, s=VSS, b=VSS)


@h.module
class yo_tap:
    VDD = h.Inout()
    VSS = h.Inout()


@h.module
class yo_fill:
    VDD = h.Inout()
    VSS = h.Inout()


CELLS = (yo_inv_x1, yo_tap, yo_fill)
