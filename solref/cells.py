# ---------------------------------------------------------------------------
# cells.py : Hdl21 generators of the solref cells
# ---------------------------------------------------------------------------

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives.primitives import CAP_CMIM, HV_NMOS, LV_NMOS, LV_PMOS, RHIGH, RPPD

from .decoder import CODE_BITS, at_least, evaluate  # noqa: F401


# Kit devices
# ihp-hdl21 writes a bare number as it stands, so every size carries its prefix.

def nmos(w_um, l_um):
    return LV_NMOS(w=w_um * µ, l=l_um * µ)


def pmos(w_um, l_um):
    return LV_PMOS(w=w_um * µ, l=l_um * µ)


def hv_nmos(w_um, l_um):
    return HV_NMOS(w=w_um * µ, l=l_um * µ)


def resistor(kind, w_um, l_um):
    return {"rhigh": RHIGH, "rppd": RPPD}[kind](w=w_um * µ, l=l_um * µ)


def cmim(w_um, l_um):
    return CAP_CMIM(w=w_um * µ, l=l_um * µ)


def stack(module, device, name, drain, gate, source, bulk, count):
    """Devices in series from source to drain, inner nodes named NAME_1 and up."""
    nodes = [source] + [module.add(h.Signal(name=f"{name}_{index}")) for index in range(1, count)] + [drain]
    for index in range(count):
        module.add(device(d=nodes[index + 1], g=gate, s=nodes[index], b=bulk), name=f"{name}_{index}" if count > 1 else name)


def chain(module, devices, name, top, bottom, bulk):
    """Resistor segments in series from top to bottom, in the order given."""
    count = len(devices)
    nodes = [top] + [module.add(h.Signal(name=f"{name}_{index}")) for index in range(1, count)] + [bottom]
    for index, device in enumerate(devices):
        module.add(device(p=nodes[index], n=nodes[index + 1], b=bulk), name=f"{name}_{index}")


def segments(sizing, name):
    """The rhigh segments of one resistor from its top, then its rppd segments."""
    devices = []
    for kind, count in sizing.segments(name).items():
        devices += [resistor(kind, sizing.resistor_w_um, sizing.segment_l_um(kind))] * count
    return devices


# ---------------------------------------------------------------------------
# 1:8 diode pair
# ---------------------------------------------------------------------------

def pair(sizing):
    """M1 of m1_units diode stacks and M2 of eight times as many, each stack unit_series devices high."""
    module = h.Module(name="solref_pair")
    D1, D2, VSS = (module.add(h.Inout(name=name)) for name in ("D1", "D2", "VSS"))
    unit = nmos(sizing.unit_w_um, sizing.unit_l_um)
    for index in range(sizing.m1_units):
        stack(module, unit, f"m1_{index}", D1, D1, VSS, VSS, sizing.unit_series)
    for index in range(8 * sizing.m1_units):
        stack(module, unit, f"m2_{index}", D2, D2, VSS, VSS, sizing.unit_series)
    return module


# ---------------------------------------------------------------------------
# Four-branch PMOS mirror
# ---------------------------------------------------------------------------

def mirror(sizing):
    module = h.Module(name="solref_mirror")
    VDD, VFB = module.add(h.Inout(name="VDD")), module.add(h.Inout(name="VFB"))
    device = pmos(sizing.mirror_w_um, sizing.mirror_l_um)
    for branch in range(1, 5):
        drain = module.add(h.Inout(name=f"D{branch}"))
        stack(module, device, f"mp{branch}", drain, VFB, VDD, VDD, sizing.mirror_series)
    return module


# ---------------------------------------------------------------------------
# Trim networks
# ---------------------------------------------------------------------------
# Both strings sit at the ground end of their resistor, so that the thick-oxide
# switches see nearly VDD on their gates. Thin-oxide switches leak too much
# across a segment at ff and 125 C (W 10 um, L 1 um, 15 mV across: about
# 0.1 uA, more than the branch current). R2 is binary, its bits driving the
# switches directly. R4 is a thermometer string of fifteen steps, decoded from
# the four code bits, so that its steps need not be equal.

class Logic:
    """Static CMOS complex gates built from and-or trees of the code bits.

    The gates are thin-oxide devices of the least width. Thick-oxide gates
    leave their stacks' inner nodes without a defined voltage, and ngspice's
    operating point then fails its gmin stepping and falls to the core's
    zero-current state. The thin-oxide gates' leakage adds to the supply
    current, which the ref bench measures.
    """

    def __init__(self, module, sizing, bits, vdd, vss):
        self.module, self.bits, self.vdd, self.vss = module, bits, vdd, vss
        self.nmos = nmos(sizing.logic_w_um, sizing.logic_l_um)
        self.pmos = pmos(sizing.logic_w_um, sizing.logic_l_um)
        self.count = 0

    def node(self, prefix):
        self.count += 1
        return self.module.add(h.Signal(name=f"{prefix}_n{self.count}"))

    def device(self, kind, name, **ports):
        self.count += 1
        device = self.nmos if kind == "n" else self.pmos
        bulk = self.vss if kind == "n" else self.vdd
        self.module.add(device(b=bulk, **ports), name=f"{name}_m{kind}{self.count}")

    def pull_down(self, expression, top, bottom, name):
        if expression[0] == "bit":
            self.device("n", name, d=top, g=self.bits[expression[1]], s=bottom)
        elif expression[0] == "and":
            middle = self.node(name)
            self.pull_down(expression[1], top, middle, name)
            self.pull_down(expression[2], middle, bottom, name)
        else:
            self.pull_down(expression[1], top, bottom, name)
            self.pull_down(expression[2], top, bottom, name)

    def pull_up(self, expression, top, bottom, name):
        if expression[0] == "bit":
            self.device("p", name, d=bottom, g=self.bits[expression[1]], s=top)
        elif expression[0] == "or":
            middle = self.node(name)
            self.pull_up(expression[1], top, middle, name)
            self.pull_up(expression[2], middle, bottom, name)
        else:
            self.pull_up(expression[1], top, bottom, name)
            self.pull_up(expression[2], top, bottom, name)

    def inverted(self, expression, output, name):
        """output = not expression."""
        self.pull_down(expression, output, self.vss, name)
        self.pull_up(expression, self.vdd, output, name)


def switch(module, sizing, name, upper, lower, gate, bulk, count):
    """count thick-oxide NMOS in parallel across one segment."""
    device = hv_nmos(sizing.trim_switch_w_um, sizing.trim_switch_l_um)
    for index in range(count):
        module.add(device(d=upper, g=gate, s=lower, b=bulk), name=f"{name}_{index}")


def code_ports(module, name):
    return [module.add(h.Input(name=f"{name}_{bit}")) for bit in range(CODE_BITS)]


def thermometer(module, logic, steps, prefix):
    """Decoder outputs close_k, high while the code is below k, for k = 1 to steps."""
    gates = []
    for step in range(1, steps + 1):
        gate = module.add(h.Signal(name=f"{prefix}close_{step}"))
        logic.inverted(at_least(step), gate, f"{prefix}dec{step}")
        gates.append(gate)
    return gates


def section(sizing, bit):
    """The segments of one switched R2 section, its rhigh segments first and its rppd segments after."""
    devices = []
    for kind, count in sizing.r2_unit().items():
        devices += [resistor(kind, sizing.resistor_w_um, sizing.segment_l_um(kind))] * (count * 2 ** bit)
    return devices


def r2_taps(side):
    """Upper nodes of the R2 sections, bit 3 first."""
    return [f"{side}{bit}" for bit in reversed(range(CODE_BITS))]


def r4_taps(sizing):
    """Upper nodes of the R4 steps, step 1 first."""
    return [f"S{step}" for step in range(1, len(sizing.r4_steps) + 1)]


def trim_r2(sizing):
    """The switches across the R2 sections, binary segments of 8, 4, 2 and 1 units from the top.

    TRIM_R2 bit k drives the switches across both strings' 2^k-unit section,
    so a set bit takes its units out. The least section is at ground, where
    its switch has the least source voltage.
    """
    module = h.Module(name="solref_trim_r2")
    taps = {side: [module.add(h.Inout(name=name)) for name in r2_taps(side)] for side in ("A", "B")}
    VSS = module.add(h.Inout(name="VSS"))
    bits = code_ports(module, "T")
    for side, nodes in taps.items():
        for index, bit in enumerate(reversed(range(CODE_BITS))):
            lower = VSS if bit == 0 else nodes[index + 1]
            switch(module, sizing, f"ms{side.lower()}{bit}", nodes[index], lower, bits[bit], VSS, sizing.r2_switches[bit])
    return module


def trim_r4(sizing):
    """The switches across the fifteen thermometer steps of R4 and their decoder, step 15 at ground."""
    module = h.Module(name="solref_trim_r4")
    taps = [module.add(h.Inout(name=name)) for name in r4_taps(sizing)]
    VDD, VSS = module.add(h.Inout(name="VDD")), module.add(h.Inout(name="VSS"))
    bits = code_ports(module, "T")
    logic = Logic(module, sizing, bits, VDD, VSS)

    # Step k is in circuit from code k up, and its switch is closed below it.
    # With step 1 at the top and step 15 at ground, every closed switch has
    # only closed switches below it, so its source sits at VSS.
    gates = thermometer(module, logic, len(sizing.r4_steps), "")
    for step, gate in enumerate(gates, start=1):
        lower = VSS if step == len(gates) else taps[step]
        switch(module, sizing, f"ms{step}", taps[step - 1], lower, gate, VSS, sizing.r4_switches[step - 1])
    return module


# ---------------------------------------------------------------------------
# Resistor network
# ---------------------------------------------------------------------------
# Every segment of R1, R2A, R2B and R4, with a port at every node that the
# core or a switch reaches. LVS merges series segments of one type, so each
# switched R2 section holds its rhigh segments first and its rppd segments
# after, and crosses between the two arrays once.

def rnet(sizing):
    module = h.Module(name="solref_rnet")
    VA, VB, VC, VREF, VSS = (module.add(h.Inout(name=name)) for name in ("VA", "VB", "VC", "VREF", "VSS"))
    taps = {side: [module.add(h.Inout(name=name)) for name in r2_taps(side)] for side in ("A", "B")}
    steps = [module.add(h.Inout(name=name)) for name in r4_taps(sizing)]

    chain(module, segments(sizing, "r1"), "r1", VB, VC, VSS)
    for side, top in (("A", VA), ("B", VB)):
        nodes = taps[side]
        chain(module, segments(sizing, "r2"), f"r2{side.lower()}", top, nodes[0], VSS)
        for index, bit in enumerate(reversed(range(CODE_BITS))):
            lower = VSS if bit == 0 else nodes[index + 1]
            chain(module, section(sizing, bit), f"r{side.lower()}{bit}", nodes[index], lower, VSS)

    # R4's fixed part, then its fixed ladder units down to the first step
    unit = resistor("rhigh", sizing.resistor_w_um, sizing.r4_unit_l_um)
    fixed = segments(sizing, "r4")
    if fixed and sizing.r4_fixed_units:
        middle = module.add(h.Signal(name="R4_TRIM"))
        chain(module, fixed, "r4", VREF, middle, VSS)
        chain(module, [unit] * sizing.r4_fixed_units, "rf", middle, steps[0], VSS)
    elif fixed:
        chain(module, fixed, "r4", VREF, steps[0], VSS)
    else:
        chain(module, [unit] * sizing.r4_fixed_units, "rf", VREF, steps[0], VSS)
    for step in range(1, len(steps) + 1):
        lower = VSS if step == len(steps) else steps[step]
        chain(module, [unit] * sizing.r4_steps[step - 1], f"rs{step}", steps[step - 1], lower, VSS)
    return module


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------
# VB drives the diode side (MN3, MP5) and VA the output side (MN4, MP6).

def amp(sizing):
    module = h.Module(name="solref_amp")
    VDD, VSS, VA, VB, X, VFB = (module.add(h.Inout(name=name)) for name in ("VDD", "VSS", "VA", "VB", "X", "VFB"))
    unit = nmos(sizing.unit_w_um, sizing.unit_l_um)
    for leg in range(sizing.input_parallel):
        stack(module, unit, f"mn3_{leg}", X, VB, VSS, VSS, sizing.input_series)
        stack(module, unit, f"mn4_{leg}", VFB, VA, VSS, VSS, sizing.input_series)
    load = pmos(sizing.load_w_um, sizing.mirror_l_um)
    stack(module, load, "mp5", X, X, VDD, VDD, sizing.load_series)
    stack(module, load, "mp6", VFB, X, VDD, VDD, sizing.load_series)
    return module


# ---------------------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------------------

def cc(sizing):
    """CC in equal plates, the top plate on VFB and the bottom plate on VDD."""
    module = h.Module(name="solref_cc")
    VFB, VDD = module.add(h.Inout(name="VFB")), module.add(h.Inout(name="VDD"))
    for plate in range(sizing.cc_plates):
        module.add(cmim(sizing.cc_w_um, sizing.cc_l_um)(p=VFB, n=VDD), name=f"cc_{plate}")
    return module


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
# The sensing stage sees VA through single devices of the diode unit's W
# and L, so that it tracks M1 and lets go only once the amplifier's inputs
# carry current. They are single devices, not stacks, because their gate
# tunnelling adds to VA's current at the hot end and a stack would need
# four times the gate for the same pull-down. The pull-up is a long stack
# held on, and no gate sits on VREF to leak into it. Two inverters then
# drive MS1 to the rail, because a gate left a few millivolts above VSS
# leaks more than MSB and offsets the amplifier.
# A second pull-up, MSM, is a mirror branch on VFB, so the release point
# follows the core's own current over process and temperature. The stack
# held on only decides the zero-current state.

def start(sizing):
    module = h.Module(name="solref_start")
    VDD, VSS, VA, VFB, X = (module.add(h.Inout(name=name)) for name in ("VDD", "VSS", "VA", "VFB", "X"))
    SENSE, SENSE_N, SU = (module.add(h.Signal(name=name)) for name in ("SENSE", "SENSE_N", "SU"))
    unit = nmos(sizing.unit_w_um, sizing.unit_l_um)
    stack(module, pmos(sizing.pullup_w_um, sizing.pullup_l_um), "msp", SENSE, VSS, VDD, VDD, sizing.pullup_series)
    stack(module, pmos(sizing.tracking_w_um, sizing.mirror_l_um), "msm", SENSE, VFB, VDD, VDD, sizing.tracking_series)
    for index in range(sizing.pulldown_units):
        module.add(unit(d=SENSE, g=VA, s=VSS, b=VSS), name=f"msn_{index}")
    buffer_p, buffer_n = pmos(sizing.buffer_w_um, sizing.buffer_l_um), nmos(sizing.buffer_w_um, sizing.buffer_l_um)
    module.add(buffer_p(d=SENSE_N, g=SENSE, s=VDD, b=VDD), name="mbp_0")
    module.add(buffer_n(d=SENSE_N, g=SENSE, s=VSS, b=VSS), name="mbn_0")
    module.add(buffer_p(d=SU, g=SENSE_N, s=VDD, b=VDD), name="mbp_1")
    module.add(buffer_n(d=SU, g=SENSE_N, s=VSS, b=VSS), name="mbn_1")
    switch = nmos(sizing.switch_w_um, sizing.switch_l_um)
    stack(module, switch, "ms1", VFB, SU, VSS, VSS, sizing.switch_series)

    # MS1 leaks out of VFB when hot, so an equal device held off leaks the
    # same current out of X, and the amplifier sees no difference.
    stack(module, switch, "msb", X, VSS, VSS, VSS, sizing.switch_series)
    module.add(nmos(sizing.delay_w_um, sizing.delay_l_um)(d=VSS, g=SU, s=VSS, b=VSS), name="msc")
    return module


# ---------------------------------------------------------------------------
# Whole reference
# ---------------------------------------------------------------------------
# The subcircuits stand in the order of the flat netlist that came before
# them, because ngspice draws each device's mismatch in netlist order and a
# new order would give new samples.

def vref(sizing):
    module = h.Module(name="solref_vref")
    VDD, VSS, VREF, IBIAS = (module.add(h.Inout(name=name)) for name in ("VDD", "VSS", "VREF", "IBIAS"))
    TRIM_R2, TRIM_R4 = code_ports(module, "TRIM_R2"), code_ports(module, "TRIM_R4")
    VFB, VA, VB, VC, X = (module.add(h.Signal(name=name)) for name in ("VFB", "VA", "VB", "VC", "X"))
    r2 = {name: module.add(h.Signal(name=f"R2{name[0]}_{name[1:]}")) for side in ("A", "B") for name in r2_taps(side)}
    r4 = {name: module.add(h.Signal(name=f"R4_{name}")) for name in r4_taps(sizing)}

    module.add(mirror(sizing)(VDD=VDD, VFB=VFB, D1=VA, D2=VB, D3=VREF, D4=IBIAS), name="mirror")
    module.add(pair(sizing)(D1=VA, D2=VC, VSS=VSS), name="pair")
    module.add(rnet(sizing)(VA=VA, VB=VB, VC=VC, VREF=VREF, VSS=VSS, **r2, **r4), name="rnet")
    trims = {f"T_{bit}": TRIM_R2[bit] for bit in range(CODE_BITS)}
    module.add(trim_r2(sizing)(VSS=VSS, **r2, **trims), name="trim_r2")
    trims = {f"T_{bit}": TRIM_R4[bit] for bit in range(CODE_BITS)}
    module.add(trim_r4(sizing)(VDD=VDD, VSS=VSS, **r4, **trims), name="trim_r4")
    module.add(amp(sizing)(VDD=VDD, VSS=VSS, VA=VA, VB=VB, X=X, VFB=VFB), name="amp")
    module.add(cc(sizing)(VFB=VFB, VDD=VDD), name="cc")
    module.add(start(sizing)(VDD=VDD, VSS=VSS, VA=VA, VFB=VFB, X=X), name="start")
    return module


GENERATORS = {"solref_pair": pair, "solref_mirror": mirror, "solref_rnet": rnet, "solref_trim_r2": trim_r2,
              "solref_trim_r4": trim_r4, "solref_amp": amp, "solref_start": start, "solref_cc": cc, "solref_vref": vref}
