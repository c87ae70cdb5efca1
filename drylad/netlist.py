"""Instances as port records and the subcircuits written from them"""

from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Master:
    """A cell that instances name: a kit device or a subcircuit of the project."""
    name: str
    ports: tuple
    kit: bool = False


# Kit devices with their ports in the model library's order
NMOS = Master("sg13_hv_nmos", ("d", "g", "s", "b"), kit=True)
PMOS = Master("sg13_hv_pmos", ("d", "g", "s", "b"), kit=True)
CMIM = Master("cap_cmim", ("plus", "minus"), kit=True)
RPPD = Master("rppd", ("plus", "minus", "bn"), kit=True)
KIT = {master.name: master for master in (NMOS, PMOS, CMIM, RPPD)}


@dataclass
class Instance:
    """One instance as {port: net}, with the parameters that follow its nets."""
    name: str
    master: Master
    nets: dict
    parameters: str = ""

    def __post_init__(self):
        given, wanted = set(self.nets), set(self.master.ports)
        if given != wanted:
            missing = ", ".join(sorted(wanted - given)) or "none"
            extra = ", ".join(sorted(given - wanted)) or "none"
            raise NetlistError(f"{self.name}: ports of {self.master.name} missing {missing}, "
                               f"unknown {extra}")
        if not self.master.kit and "m=" in self.parameters.replace(" ", "").lower():
            raise NetlistError(f"{self.name}: an own subcircuit takes no m=, repeat the instance")

    def line(self):
        nets = " ".join(self.nets[port] for port in self.master.ports)
        text = f"{self.name} {nets} {self.master.name}"
        return f"{text} {self.parameters}" if self.parameters else text


@dataclass
class Subcircuit:
    """A subcircuit of the project: its ports, and its instances with comment lines between."""
    name: str
    ports: tuple
    body: list = field(default_factory=list)

    @property
    def master(self):
        return Master(self.name, tuple(self.ports))

    @property
    def instances(self):
        return [item for item in self.body if isinstance(item, Instance)]

    def comment(self, text):
        self.body.append(f"* {text}")

    def add(self, instance):
        if any(item.name == instance.name for item in self.instances):
            raise NetlistError(f"{self.name}: instance {instance.name} twice")
        self.body.append(instance)
        return instance

    def text(self):
        names = {item.name.lower() for item in self.instances}
        if len(names) != len(self.instances):
            raise NetlistError(f"{self.name}: two instances differ only in case")
        nets = {net for item in self.instances for net in item.nets.values()}
        unused = [port for port in self.ports if port not in nets]
        if unused:
            raise NetlistError(f"{self.name}: ports {', '.join(unused)} reach no instance")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [item if isinstance(item, str) else item.line() for item in self.body]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)
