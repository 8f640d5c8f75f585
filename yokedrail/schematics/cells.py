import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

# Give w and l an SI prefix: a bare number is netlisted as metres, and the
# kit's sg13_hv_* subcircuits take metres.
PMOS_X1 = IhpMosHvParams(w=1.8 * µ, l=0.45 * µ)
NMOS_X1 = IhpMosHvParams(w=0.8 * µ, l=0.45 * µ)
CVSL_TREE = IhpMosHvParams(w=0.8 * µ, l=0.45 * µ)
CVSL_CROSS = IhpMosHvParams(w=0.76 * µ, l=0.45 * µ)
CVSL_DIODE = IhpMosHvParams(w=1.2 * µ, l=0.45 * µ)
CVSL_MIRROR = IhpMosHvParams(w=2.4 * µ, l=0.45 * µ)


@h.module
class yo_inv_x1:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    pull_up = HV_PMOS(PMOS_X1)(d=Y, g=A, s=VDD, b=VDD)
    pull_down = HV_NMOS(NMOS_X1)(d=Y, g=A, s=VSS, b=VSS)


@h.module
class yo_cvsl_and2:
    A = h.Input()
    A_B = h.Input()
    B = h.Input()
    B_B = h.Input()
    Z = h.Output()
    ZB = h.Output()
    IDD = h.Inout()
    VDD = h.Inout()
    VSS = h.Inout()
    VDDV = h.Signal()
    series = h.Signal()
    restore_z = h.Signal()
    restore_zb = h.Signal()

    # PULL-DOWN TREES
    true_a = HV_NMOS(CVSL_TREE)(d=ZB, g=A, s=series, b=VSS)
    true_b = HV_NMOS(CVSL_TREE)(d=series, g=B, s=VSS, b=VSS)
    false_a = HV_NMOS(CVSL_TREE)(d=Z, g=A_B, s=VSS, b=VSS)
    false_b = HV_NMOS(CVSL_TREE)(d=Z, g=B_B, s=VSS, b=VSS)

    # KEEPERS
    keep_z = HV_NMOS(CVSL_TREE)(d=Z, g=ZB, s=VSS, b=VSS)
    keep_zb = HV_NMOS(CVSL_TREE)(d=ZB, g=Z, s=VSS, b=VSS)

    # CROSS-COUPLED PAIR
    load_z = HV_PMOS(CVSL_CROSS)(d=Z, g=ZB, s=VDDV, b=VDD)
    load_zb = HV_PMOS(CVSL_CROSS)(d=ZB, g=Z, s=VDDV, b=VDD)

    # RESTORERS
    restore_z_outer = HV_PMOS(CVSL_CROSS)(d=restore_z, g=ZB, s=VDD, b=VDD)
    restore_z_inner = HV_PMOS(CVSL_CROSS)(d=Z, g=ZB, s=restore_z, b=VDD)
    restore_zb_outer = HV_PMOS(CVSL_CROSS)(d=restore_zb, g=Z, s=VDD, b=VDD)
    restore_zb_inner = HV_PMOS(CVSL_CROSS)(d=ZB, g=Z, s=restore_zb, b=VDD)

    # MIRROR PAIR
    diode = HV_PMOS(CVSL_DIODE)(d=VDDV, g=VDDV, s=VDD, b=VDD)
    mirror = HV_PMOS(CVSL_MIRROR)(d=IDD, g=VDDV, s=VDD, b=VDD)


@h.module
class yo_c2r:
    A = h.Input()
    B = h.Input()
    CLR = h.Input()
    Q = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    QB = h.Signal()
    n1 = h.Signal()
    n2 = h.Signal()
    p1 = h.Signal()
    p2 = h.Signal()
    p3 = h.Signal()

    # MAJORITY PULL-DOWN
    both_a = HV_NMOS(NMOS_X1)(d=QB, g=A, s=n1, b=VSS)
    both_b = HV_NMOS(NMOS_X1)(d=n1, g=B, s=VSS, b=VSS)
    held = HV_NMOS(NMOS_X1)(d=QB, g=Q, s=n2, b=VSS)
    either_a = HV_NMOS(NMOS_X1)(d=n2, g=A, s=VSS, b=VSS)
    either_b = HV_NMOS(NMOS_X1)(d=n2, g=B, s=VSS, b=VSS)

    # MAJORITY PULL-UP
    both_a_up = HV_PMOS(PMOS_X1)(d=QB, g=A, s=p1, b=VDD)
    both_b_up = HV_PMOS(PMOS_X1)(d=p1, g=B, s=VDD, b=VDD)
    held_up = HV_PMOS(PMOS_X1)(d=QB, g=Q, s=p2, b=VDD)
    either_a_up = HV_PMOS(PMOS_X1)(d=p2, g=A, s=VDD, b=VDD)
    either_b_up = HV_PMOS(PMOS_X1)(d=p2, g=B, s=VDD, b=VDD)

    # CLEARING NOR
    clear = HV_NMOS(NMOS_X1)(d=Q, g=CLR, s=VSS, b=VSS)
    invert = HV_NMOS(NMOS_X1)(d=Q, g=QB, s=VSS, b=VSS)
    clear_up = HV_PMOS(PMOS_X1)(d=p3, g=CLR, s=VDD, b=VDD)
    invert_up = HV_PMOS(PMOS_X1)(d=Q, g=QB, s=p3, b=VDD)


@h.module
class yo_tap:
    VDD = h.Inout()
    VSS = h.Inout()


@h.module
class yo_fill:
    VDD = h.Inout()
    VSS = h.Inout()



# CURRENT SENSOR

LOGIC_P = IhpMosHvParams(w=1.0 * µ, l=0.45 * µ)
LOGIC_N = IhpMosHvParams(w=0.5 * µ, l=0.45 * µ)
NARROW_P = IhpMosHvParams(w=0.3 * µ, l=0.45 * µ)
NARROW_N = IhpMosHvParams(w=0.3 * µ, l=0.45 * µ)
BUSY_P = IhpMosHvParams(w=2.0 * µ, l=0.45 * µ)
BUSY_N = IhpMosHvParams(w=1.0 * µ, l=0.45 * µ)
BIAS_P = IhpMosHvParams(w=1.2 * µ, l=0.45 * µ)
BIAS_N = IhpMosHvParams(w=1.2 * µ, l=0.45 * µ)
PREBIAS = IhpMosHvParams(w=1.5 * µ, l=0.45 * µ)
REFERENCE = IhpMosHvParams(w=1.2 * µ, l=0.45 * µ)
INPUT = IhpMosHvParams(w=1.2 * µ, l=0.45 * µ)
AMPLIFY_P = IhpMosHvParams(w=2.0 * µ, l=0.45 * µ)
AMPLIFY_N = IhpMosHvParams(w=0.4 * µ, l=0.45 * µ)
PULSE_STAGES = 6
HOLD_STAGES = 1
# Branches of two devices in series, which the layout places side by side. The input diode and mirror have five
# branches each, interleaved diode, mirror, mirror, diode.
BIAS_BRANCHES = 2
PREBIAS_BRANCHES = 2
REFERENCE_BRANCHES = 4
INPUT_BRANCHES = ("SENSE", "compare", "compare", "SENSE") * 2 + ("SENSE", "compare")


class Sensor:
    """Adds devices to the sensor's module by net name."""

    def __init__(self, module):
        self.module = module

    def net(self, name):
        found = self.module.get(name)
        return found if found is not None else self.module.add(h.Signal(name=name))

    def nmos(self, name, params, d, g, s):
        self.module.add(HV_NMOS(params)(d=self.net(d), g=self.net(g), s=self.net(s), b=self.net("VSS")), name=name)

    def pmos(self, name, params, d, g, s):
        self.module.add(HV_PMOS(params)(d=self.net(d), g=self.net(g), s=self.net(s), b=self.net("VDD")), name=name)

    def series(self, name, kind, params, d, g, s):
        """Two devices in series with one gate, for a longer channel than the template's length."""
        add = self.pmos if kind == "p" else self.nmos
        add(f"{name}_0", params, d, g, f"{name}_s")
        add(f"{name}_1", params, f"{name}_s", g, s)

    def inverter(self, name, a, y, p=LOGIC_P, n=LOGIC_N):
        self.pmos(f"{name}_up", p, y, a, "VDD")
        self.nmos(f"{name}_down", n, y, a, "VSS")

    def nor(self, name, inputs, y, p=LOGIC_P, n=LOGIC_N):
        source = "VDD"
        for at, a in enumerate(inputs):
            drain = y if at == len(inputs) - 1 else f"{name}_p{at}"
            self.pmos(f"{name}_up{at}", p, drain, a, source)
            self.nmos(f"{name}_down{at}", n, y, a, "VSS")
            source = drain

    def slow_inverter(self, name, a, y):
        """Two narrow devices in series on each side."""
        self.pmos(f"{name}_up0", NARROW_P, f"{name}_p", a, "VDD")
        self.pmos(f"{name}_up1", NARROW_P, y, a, f"{name}_p")
        self.nmos(f"{name}_down0", NARROW_N, f"{name}_n", a, "VSS")
        self.nmos(f"{name}_down1", NARROW_N, y, a, f"{name}_n")


def sensor():
    module = h.Module(name="yo_cscd")
    for port in ("SENSE", "REQ", "CLR"):
        module.add(h.Input(name=port))
    module.add(h.Output(name="DONE"))
    module.add(h.Inout(name="VDD"))
    module.add(h.Inout(name="VSS"))
    cell = Sensor(module)

    # BIAS
    # A PMOS diode over two NMOS diodes sets a bias that changes little between -55 C and 125 C, like the current
    # that a gate's diode PMOS lets through.
    for at in range(BIAS_BRANCHES):
        cell.series(f"bias_diode{at}", "p", BIAS_P, "bias", "bias", "VDD")
    cell.nmos("bias_upper", BIAS_N, "bias", "bias", "bias_mid")
    cell.nmos("bias_lower", BIAS_N, "bias_mid", "bias_mid", "VSS")
    for at in range(PREBIAS_BRANCHES):
        cell.series(f"prebias{at}", "p", PREBIAS, "SENSE", "bias", "VDD")
    for at in range(REFERENCE_BRANCHES):
        cell.series(f"reference{at}", "p", REFERENCE, "compare", "bias", "VDD")

    # INPUT MIRROR
    for at, drain in enumerate(INPUT_BRANCHES):
        cell.series(f"input{at}", "n", INPUT, drain, "SENSE", "VSS")

    # CLAMPED COMPARATOR
    # A skewed inverter puts its threshold near the level at which the PMOS follower holds the comparison node
    # with no sensed current, so a short pulse need not first pull that node across a dead band.
    cell.inverter("amplify", "compare", "amplified", AMPLIFY_P, AMPLIFY_N)
    cell.nmos("clamp_up", IhpMosHvParams(w=1.6 * µ, l=0.45 * µ), "VDD", "amplified", "compare")
    cell.pmos("clamp_down", IhpMosHvParams(w=2.0 * µ, l=0.45 * µ), "VSS", "amplified", "compare")

    # The first buffer switches high on the amplified node, so BUSY falls as soon as the upper follower lets go.
    cell.inverter("slice", "amplified", "sliced", IhpMosHvParams(w=2.0 * µ, l=0.45 * µ), NARROW_N)
    cell.inverter("sensed", "sliced", "sensed")

    # REQUEST PULSE
    cell.inverter("request_invert", "REQ", "request_b")
    previous = "REQ"
    for at in range(PULSE_STAGES):
        cell.slow_inverter(f"request_delay{at}", previous, f"request_delay{at}")
        previous = f"request_delay{at}"
    cell.nor("pulse", ["request_b", previous], "pulse")

    # BUSY
    cell.nor("busy_or", ["sensed", "pulse"], "busy_b", BUSY_P, BUSY_N)
    cell.inverter("busy", "busy_b", "BUSY", BUSY_P, BUSY_N)

    # HOLD-OFF
    # BUSY clears every stage at once, and a low BUSY ripples through them.
    held = "BUSY"
    for at in range(HOLD_STAGES):
        cell.nor(f"hold{at}", ["BUSY", held], f"idle{at}")
        cell.inverter(f"hold_invert{at}", f"idle{at}", f"held{at}")
        held = f"held{at}"

    # ENABLE
    cell.nor("enable", ["request_b", "CLR"], "enable")
    cell.inverter("enable_invert", "enable", "enable_b")

    # ARM
    # The pulse sets the arm latch, and the delayed request, high only once the pulse is over, lets it act.
    cell.nor("arm_set", ["pulse", "armed"], "arm_b")
    cell.nor("arm_hold", ["arm_b", "enable_b"], "armed")
    cell.inverter("arm_invert", "armed", "armed_b")
    cell.inverter("idle_invert", f"idle{HOLD_STAGES - 1}", "idle_b")
    cell.nor("set", ["armed_b", f"request_delay{PULSE_STAGES - 2}", "idle_b"], "set")

    # DONE LATCH
    cell.nor("done_set", ["set", "DONE"], "done_b")
    cell.nor("done_hold", ["done_b", "enable_b"], "DONE")
    return module


yo_cscd = sensor()
