# ---------------------------------------------------------------------------
# checks.py : netlist checks of device sizes and amplifier polarity
# ---------------------------------------------------------------------------

from . import spice

# the range the kit's models are fitted to, in metres
MOS_W = (0.15e-6, 10e-6)
MOS_L = (0.13e-6, 10e-6)
RESISTOR_W_MIN = 0.5e-6
RESISTORS = ("rhigh", "rppd")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_W = (0.35e-6, 10e-6)
HV_L = (0.45e-6, 10e-6)
HV = ("sg13_hv_nmos", "sg13_hv_pmos")
CMIM_SIDE = (1.14e-6, 1000e-6)
CMIM_AREA = 5625e-12
CMIM = ("cap_cmim",)


class CheckError(Exception):
    pass


def size_faults(circuits):
    """Each device size outside the fitted range, as a sentence."""
    faults = []
    for circuit in circuits.values():
        for device in circuit.instances:
            model = device.model.lower()
            where = f"{circuit.name}.{device.name} (line {device.line})"
            if model in MOS:
                limits = {"w": MOS_W, "l": MOS_L}
            elif model in HV:
                limits = {"w": HV_W, "l": HV_L}
            elif model in CMIM:
                limits = {"w": CMIM_SIDE, "l": CMIM_SIDE}
            else:
                limits = {"w": (RESISTOR_W_MIN, float("inf"))} if model in RESISTORS else {}
            for key, (low, high) in limits.items():
                if key not in device.values:
                    faults.append(f"{where}: {model} has no {key}")
                    continue
                size = spice.value(device.values[key], where)
                if not low * (1 - 1e-9) <= size <= high * (1 + 1e-9):
                    faults.append(f"{where}: {key} = {device.values[key]} is {size * 1e6:.4g} um, outside {low * 1e6:g} to {high * 1e6:g} um")
            if model in CMIM and {"w", "l"} <= set(device.values):
                area = spice.value(device.values["w"], where) * spice.value(device.values["l"], where)
                if area > CMIM_AREA * (1 + 1e-9):
                    faults.append(f"{where}: a cap_cmim of {area * 1e12:.0f} um2, over the {CMIM_AREA * 1e12:g} um2 of rule MIM.g")
    return faults


def check_sizes(path):
    circuits = spice.read(path)
    if not any(device.model.lower() in MOS + HV + RESISTORS + CMIM for circuit in circuits.values() for device in circuit.instances):
        raise CheckError(f"{path}: no MOS, resistor or capacitor device to check")
    faults = size_faults(circuits)
    if faults:
        raise CheckError(f"{path}: " + "; ".join(faults))


# ---------------------------------------------------------------------------
# Amplifier polarity
# ---------------------------------------------------------------------------

def channel_end(devices, start, net):
    """Follow a series stack that shares start's gate from net to the first node that is no inner stack node."""
    visited = {start.name}
    while True:
        touching = [device for device in devices if net in device.nodes.values() and device.nodes.get("g") != net]
        gated = any(device.nodes.get("g") == net for device in devices)
        onward = [device for device in touching if device.name not in visited]
        if gated or len(touching) != 2 or len(onward) != 1 or onward[0].nodes.get("g") != start.nodes["g"] or onward[0].model != start.model:
            return net
        following = onward[0]
        visited.add(following.name)
        net = following.nodes["d"] if following.nodes["s"] == net else following.nodes["s"]


def amplifier_sides(devices, supply, ground):
    """The diode node of the PMOS load, and the amplifier output."""
    pmos = [device for device in devices if device.model.lower() == "sg13_lv_pmos"]
    diodes = set()
    for device in pmos:
        if device.nodes["s"] == supply:
            end = channel_end(devices, device, device.nodes["d"])
            if end == device.nodes["g"]:
                diodes.add(end)
    outputs = set()
    for device in pmos:
        if device.nodes["s"] == supply and device.nodes["g"] in diodes:
            end = channel_end(devices, device, device.nodes["d"])
            if end not in diodes:
                outputs.add(end)
    if len(diodes) != 1 or len(outputs) != 1:
        raise CheckError(f"no single 4T load found: diode nodes {sorted(diodes)}, outputs {sorted(outputs)}")
    return diodes.pop(), outputs.pop()


def check_polarity(path, top="solref_vref", supply="VDD", ground="VSS", diode_input="VB", output_input="VA"):
    """VB must drive the input on the load's diode side and VA the input on the output side."""
    devices = spice.flatten(spice.read(path), top)
    diode, output = amplifier_sides(devices, supply, ground)
    nmos = [device for device in devices if device.model.lower() == "sg13_lv_nmos"]
    reached = {}
    for device in nmos:
        if device.nodes["s"] == ground and device.nodes["g"] in (diode_input, output_input):
            end = channel_end(devices, device, device.nodes["d"])
            if end in (diode, output):
                reached.setdefault(device.nodes["g"], set()).add(end)
    wanted = {diode_input: {diode}, output_input: {output}}
    if reached != wanted:
        seen = ", ".join(f"{gate} drives {' and '.join(sorted(ends))}" for gate, ends in sorted(reached.items())) or "no input found"
        raise CheckError(f"{path}: {seen}; {diode_input} must drive the diode side {diode} and {output_input} the output {output}")
    return diode, output


# ---------------------------------------------------------------------------
# Gates on the output
# ---------------------------------------------------------------------------

def check_no_gate_on(path, net="VREF", top="solref_vref"):
    """No MOS gate may sit on net, whose tunnelling current would add to the R4 branch (review finding S1)."""
    devices = spice.flatten(spice.read(path), top)
    if not any(device.model.lower() in MOS + HV for device in devices):
        raise CheckError(f"{path}: no MOS device under {top}")
    gated = [device.name for device in devices if device.model.lower() in MOS + HV and device.nodes.get("g") == net]
    if gated:
        raise CheckError(f"{path}: the gates of {', '.join(gated)} sit on {net}")
