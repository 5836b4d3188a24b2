from collections import Counter
from dataclasses import dataclass

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int = 1

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def terminals(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source, "body": self.body}

    def spice(self):
        return (f"XM{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={_um(self.w)} l={_um(self.l)} ng={self.fingers}")


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float

    @property
    def terminals(self):
        return {"top": self.top, "bottom": self.bottom}

    def spice(self):
        return f"XC{self.name} {self.top} {self.bottom} cap_cmim w={_um(self.w)} l={_um(self.l)}"


@dataclass(frozen=True)
class Instance:
    """One placed copy of an own subcircuit; ngspice can drop m=, so a copy is never multiplied."""
    name: str
    cell: "Circuit"
    connections: tuple

    def __post_init__(self):
        if len(self.connections) != len(self.cell.ports):
            raise ValueError(
                f"{self.name}: {len(self.connections)} nets for the {len(self.cell.ports)} ports of {self.cell.name}")

    @property
    def terminals(self):
        return dict(zip(self.cell.ports, self.connections))

    def spice(self):
        return f"X{self.name} {' '.join(self.connections)} {self.cell.name}"


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple

    # Mirror pairs of nets, as nests of (left, right) pairs from the innermost out, the nests from
    # the bottom of the channel up. The layout draws each nest between ground shields.
    mirrors: tuple = ()

    # Ports that only carry a wire through the cell, such as a bus that steps from one spine to the
    # next, and so touch no device
    feedthroughs: tuple = ()

    def __post_init__(self):
        counts = Counter(device.name for device in self.devices)
        repeated = sorted(name for name, count in counts.items() if count > 1)
        if repeated:
            raise ValueError(f"{self.name}: device names used twice: {', '.join(repeated)}")
        missing = sorted(set(self.ports) - set(self.nets) - set(self.feedthroughs))
        if missing:
            raise ValueError(f"{self.name}: ports that no device touches: {', '.join(missing)}")
        self._check_mirrors()

    def _check_mirrors(self):
        seen = Counter()
        for nest in self.mirrors:
            if not nest:
                raise ValueError(f"{self.name}: an empty nest of mirror pairs")
            for pair in nest:
                if len(pair) != 2 or pair[0] == pair[1]:
                    raise ValueError(f"{self.name}: mirror pair {pair!r} is not two different nets")
                seen.update(pair)
        unknown = sorted(set(seen) - set(self.nets))
        if unknown:
            raise ValueError(f"{self.name}: mirror nets that no device touches: {', '.join(unknown)}")
        repeated = sorted(net for net, count in seen.items() if count > 1)
        if repeated:
            raise ValueError(f"{self.name}: nets in more than one mirror pair: {', '.join(repeated)}")

    @property
    def mirror_pairs(self):
        return tuple(pair for nest in self.mirrors for pair in nest)

    def mirror(self, net):
        """The net's partner, or the net itself when it has none."""
        for first, second in self.mirror_pairs:
            if net == first:
                return second
            if net == second:
                return first
        return net

    @property
    def nets(self):
        found = {}
        for device in self.devices:
            found.update(dict.fromkeys(device.terminals.values()))
        return tuple(found)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name}: no device {name}")

    @property
    def subcircuits(self):
        """Own subcircuits that the instances use, each once, those deepest in the hierarchy first."""
        found = {}
        for device in self.devices:
            if isinstance(device, Instance):
                for cell in device.cell.subcircuits + (device.cell,):
                    found.setdefault(cell.name, cell)
        return tuple(found.values())

    def spice(self):
        lines = []
        for cell in self.subcircuits:
            lines += [cell.own_spice(), ""]
        lines.append(self.own_spice())
        return "\n".join(lines) + "\n"

    def own_spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"
