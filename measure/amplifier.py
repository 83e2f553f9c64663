"""Small-signal figures of one half of the OTA at an operating point, from its netlist and the
device values that ngspice prints there."""

import re
from dataclasses import dataclass

from measure.wave import MeasureError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = "cap_cmim"
GROUNDS = ("0", "gnd")
PARAMETERS = ("gm", "gmb", "gds", "ids", "cgg", "cdd", "css", "cgsol", "cgdol", "cjs", "cjd")
CONDUCTING = 1e-6

# half circuits by port name: input, stage-1 output, the other stage-1 output, output, other output
SIDES = {
    "p": ("inp", "o1n", "o1p", "outn", "outp"),
    "n": ("inn", "o1p", "o1n", "outp", "outn"),
}


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Netlist:
    ports: tuple
    devices: tuple
    capacitors: tuple
    wiring: tuple


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, names in lower case."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            found[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if not match or match.group(2) not in scale:
        raise MeasureError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale[match.group(2)]


def flatten(text, name="ota"):
    """The devices, MIM capacitors and wiring capacitors of subcircuit `name` with every child
    subcircuit of the same netlist expanded. Nets inside a child take the child's path."""
    found = subcircuits(text)
    if name not in found:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    devices, capacitors, wiring = [], [], []

    def expand(cell, nets, prefix):
        ports, body = found[cell]

        def net(word):
            if word in nets:
                return nets[word]
            return word if word in GROUNDS else prefix + word

        for words in body:
            kind = words[0][0]
            if kind == "c":
                if len(words) < 4:
                    raise MeasureError(f"cannot read the capacitor {' '.join(words)}")
                wiring.append((net(words[1]), net(words[2]), _value(words[3])))
            elif kind == "x":
                pins = [word for word in words[1:] if "=" not in word]
                model, pins = pins[-1], pins[:-1]
                path = prefix + words[0]
                if model in MOS:
                    if len(pins) != 4:
                        raise MeasureError(f"{path} has {len(pins)} pins")
                    devices.append(Device(path, model, *(net(pin) for pin in pins)))
                elif model == CAPACITOR:
                    capacitors.append((path, net(pins[0]), net(pins[1])))
                elif model in found:
                    child_ports = found[model][0]
                    if len(child_ports) != len(pins):
                        raise MeasureError(f"{path} joins {len(pins)} nets to the {len(child_ports)} ports of {model}")
                    expand(model, {port: net(pin) for port, pin in zip(child_ports, pins)}, path + ".")
                else:
                    raise MeasureError(f"{path} is a {model}, which the amplifier figures do not know")
            elif kind in "rlvied":
                raise MeasureError(f"the amplifier holds a {words[0]}, which its figures leave out")

    ports = found[name][0]
    expand(name, {port: port for port in ports}, "")
    if not devices:
        raise MeasureError(f"subcircuit {name} holds no transistors")
    return Netlist(ports, tuple(devices), tuple(capacitors), tuple(wiring))


def instance_path(text, names):
    """ngspice's name of each port of the innermost instance of a chain of instance names (xdut,
    xota): a top-level net keeps its name, a net inside an instance takes its path."""
    found = subcircuits(text)
    top = [words for line in _logical_lines(text) for words in [line.lower().split()]]
    outside, depth = [], 0
    for words in top:
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0:
            outside.append(words)

    nets, prefix, body = {}, "", outside
    for instance in names:
        lines = [words for words in body if words[0] == instance]
        if len(lines) != 1:
            raise MeasureError(f"{len(lines)} instances named {instance} where the amplifier should be")
        pins = [word for word in lines[0][1:] if "=" not in word]
        model, pins = pins[-1], pins[:-1]
        if model not in found or len(found[model][0]) != len(pins):
            raise MeasureError(f"{instance} is no instance of a subcircuit of this netlist")
        resolved = {}
        for port, pin in zip(found[model][0], pins):
            resolved[port] = nets.get(pin, pin if pin in GROUNDS or not prefix else prefix + pin)
        nets, prefix, body = resolved, prefix + instance + ".", found[model][1]
    return nets, prefix


def probes(netlist, nets, prefix):
    """Names to print at the operating point: every net's voltage, every device's values and every
    MIM capacitor's value."""
    names = []
    for net in sorted({pin for device in netlist.devices
                       for pin in (device.drain, device.gate, device.source, device.bulk)}):
        full = nets.get(net, prefix + net)
        if full not in GROUNDS:
            names.append(f"v({full})")
    for device in netlist.devices:
        inner = f"@n.{prefix}{device.path}.n{device.model}"
        names += [f"{inner}[{parameter}]" for parameter in PARAMETERS]
    names += [f"@c.{prefix}{path}.c1[capacitance]" for path, _, _ in netlist.capacitors]
    return names


@dataclass(frozen=True)
class HalfCircuit:
    """One half of the amplifier as the four nodes of eq. 7 with the pull-up's feedforward: the
    stage-1 output, the stage-2 output o2, node 4 of the DFC and the output. Each node's
    conductance and capacitance are to AC ground; the two Miller capacitors are apart."""
    gm_input: float
    gm_second: float
    gm_third: float
    gm_pullup: float
    gm_dfc: float
    g_first: float
    g_second: float
    g_dfc: float
    g_output: float
    c_first: float
    c_second: float
    c_dfc: float
    c_output: float
    miller_first: float
    miller_second: float
    tail_current: float


def half_circuit(netlist, nets, prefix, values, side, vdd):
    """Figures of the half circuit `side` ("p" or "n") from the printed values. A device's drain is
    the end that carries its current in (the higher for NMOS), whatever the netlist calls it."""
    if side not in SIDES:
        raise MeasureError(f"no half circuit {side!r}")
    source_port, first, other_first, output, other_output = SIDES[side]
    for port in (source_port, first, other_first, output, other_output, "vdd"):
        if port not in netlist.ports:
            raise MeasureError(f"the amplifier has no port {port}")

    def voltage(net):
        full = nets.get(net, prefix + net)
        if full in GROUNDS:
            return 0.0
        if net == "vdd":
            return vdd
        return _get(values, f"v({full})")

    rails = {net for net in netlist.ports if net in ("vdd", "vss")} | set(GROUNDS)
    devices = []
    for device in netlist.devices:
        inner = f"@n.{prefix}{device.path}.n{device.model}"
        figures = {parameter: _get(values, f"{inner}[{parameter}]") for parameter in PARAMETERS}
        drain, source = device.drain, device.source
        nmos = device.model.endswith("nmos")
        if (voltage(drain) < voltage(source)) == nmos:
            drain, source = source, drain
        devices.append(dict(figures, gate=device.gate, drain=drain, source=source,
                            on=figures["ids"] > CONDUCTING))
    capacitors = [(a, b, _get(values, f"@c.{prefix}{path}.c1[capacitance]"))
                  for path, a, b in netlist.capacitors]
    passive = capacitors + list(netlist.wiring)

    def degeneration(node):
        """Source node shared by one gate net: the devices' own gm + gmb + gds over the conductance of
        what lies below. A node of several gate nets (a tail) is a virtual ground of the
        differential half circuit."""
        if node in rails:
            return 0.0
        above = [d for d in devices if d["on"] and d["source"] == node]
        if len({d["gate"] for d in above}) != 1:
            return 0.0
        below = sum(d["gds"] for d in devices if d["on"] and d["drain"] == node)
        if not below > 0:
            raise MeasureError(f"nothing conducts below the source node {node}")
        return sum(d["gm"] + d["gmb"] + d["gds"] for d in above) / below

    def driven(drain, gate):
        return [d for d in devices if d["on"] and d["drain"] == drain and d["gate"] == gate]

    def transconductance(drain, gate, what):
        found = driven(drain, gate)
        if not found:
            raise MeasureError(f"no conducting device from {gate} into {drain} ({what})")
        return sum(d["gm"] / (1 + degeneration(d["source"])) for d in found)

    def conductance(node):
        return sum(d["gds"] / (1 + degeneration(d["source"])) for d in devices if d["on"] and d["drain"] == node)

    def total(node):
        capacitance = 0.0
        for d in devices:
            if d["gate"] == node:
                capacitance += d["cgg"] + d["cgsol"] + d["cgdol"]
            if d["drain"] == node:
                capacitance += d["cdd"] + d["cjd"] + d["cgdol"]
            if d["source"] == node:
                capacitance += d["css"] + d["cjs"] + d["cgsol"]
        return capacitance + sum(value for a, b, value in passive if node in (a, b) and a != b)

    def between(one, two):
        capacitance = sum(value for a, b, value in passive if {a, b} == {one, two})
        for d in devices:
            if {d["gate"], d["drain"]} == {one, two}:
                capacitance += d["cgdol"]
            if {d["gate"], d["source"]} == {one, two}:
                capacitance += d["cgsol"]
        return capacitance

    # the stage-2 output is the one net besides the outputs that o1 drives
    seconds = {d["drain"] for d in devices if d["on"] and d["gate"] == first} - {output, other_output}
    if len(seconds) != 1:
        raise MeasureError(f"{first} drives {len(seconds)} nets besides the outputs")
    second = seconds.pop()
    fourths = {d["drain"] for d in devices if d["on"] and d["gate"] == second} - {output, other_output}
    if len(fourths) != 1:
        raise MeasureError(f"{second} drives {len(fourths)} nets besides the outputs")
    fourth = fourths.pop()
    tails = {d["source"] for d in driven(first, source_port)}
    if len(tails) != 1:
        raise MeasureError(f"the input devices of {first} have {len(tails)} source nets")
    tail = tails.pop()

    miller_first = between(first, other_output)
    miller_second = between(second, fourth)
    if not miller_first > 0 or not miller_second > 0:
        raise MeasureError("a Miller capacitor of the half circuit is missing")
    return HalfCircuit(
        gm_input=transconductance(first, source_port, "stage 1"),
        gm_second=transconductance(second, first, "stage 2"),
        gm_third=transconductance(output, second, "stage 3"),
        gm_pullup=transconductance(output, other_first, "pull-up"),
        gm_dfc=transconductance(fourth, second, "DFC"),
        g_first=conductance(first),
        g_second=conductance(second),
        g_dfc=conductance(fourth),
        g_output=conductance(output),
        c_first=total(first) - miller_first,
        c_second=total(second) - miller_second,
        c_dfc=total(fourth) - miller_second,
        c_output=total(output) - between(output, other_first),
        miller_first=miller_first,
        miller_second=miller_second,
        tail_current=sum(d["ids"] for d in devices if d["on"] and d["drain"] == tail),
    )


def _get(values, name):
    if name not in values:
        raise MeasureError(f"the operating point has no value {name}")
    return values[name]


def mean(halves):
    """The half circuit whose every figure is the mean of the given ones."""
    if not halves:
        raise MeasureError("no half circuit to average")
    names = HalfCircuit.__dataclass_fields__
    return HalfCircuit(**{name: sum(getattr(half, name) for half in halves) / len(halves) for name in names})
