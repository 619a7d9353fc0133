from dataclasses import dataclass

from model.errors import ModelError


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: tuple = ()

    def number(self, name, default):
        for key, value in self.parameters:
            if key == name:
                try:
                    return float(value)
                except ValueError:
                    raise ModelError(f"{self.name}: {name} = {value}") from None
        return default

    @property
    def fingers(self):
        """Gate fingers in all: ng times m."""
        return self.number("ng", 1.0) * self.number("m", 1.0)


def subckts(text):
    """Cell name -> its MOS devices, from a netlist of .subckt blocks."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ModelError(f"subckt {words[1]} opens inside {current}")
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise ModelError(".ends with no open subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ModelError(f"{current}: cannot read instance {words[0]}")
            parameters = tuple(tuple(word.lower().split("=", 1)) for word in words[1:] if "=" in word)
            cells[current].append(Device(words[0].lower(), tuple(node.lower() for node in positional[:-1]),
                                         positional[-1].lower(), parameters))
    if current is not None:
        raise ModelError(f"subckt {current} is not closed")
    return cells


def mos(devices):
    return [device for device in devices if device.model in ("sg13_hv_nmos", "sg13_hv_pmos") and len(device.nodes) == 4]


def gain_groups(devices, tails, load_gates, output="outp", negative_input="inn"):
    """The P-side half circuit of a gain stage.

    Input devices have their gate on INN and their channel between OUTP and a
    tail net, whose group they belong to; load devices have their channel
    between VDD and OUTP and belong to the group of their gate net. An extracted
    netlist may name either end of a channel the drain.
    """
    inputs = {group: [] for group in set(tails.values())}
    loads = {group: [] for group in set(load_gates.values())}
    for device in mos(devices):
        first, gate, second, _ = device.nodes
        channel = {first, second}
        if device.model != "sg13_hv_nmos" or output not in channel or len(channel) != 2:
            continue
        other = (channel - {output}).pop()
        if gate == negative_input:
            if other not in tails:
                raise ModelError(f"input device {device.name} sits on unknown tail {other}")
            inputs[tails[other]].append(device)
        elif other == "vdd":
            if gate not in load_gates:
                raise ModelError(f"load device {device.name} has unknown gate {gate}")
            loads[load_gates[gate]].append(device)
    for kind, groups in (("input", inputs), ("load", loads)):
        for group, found in groups.items():
            if not found:
                raise ModelError(f"no {kind} device of group {group}")
    return inputs, loads
