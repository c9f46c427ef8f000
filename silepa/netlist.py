"""SPICE netlist reader that flattens the simulated deck down to its kit MOS devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


LV_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
HV_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
KIT_MOS = LV_MOS | HV_MOS
KIT_LEAVES = KIT_MOS | {
    "rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim",
    "ptap1", "ntap1", "dantenna", "dpantenna",
}
KIT_CELL_PREFIX = "sg13g2_"
GROUND = {"0", "gnd"}
CELLS_FILE = "cells.spice"
MOS_TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple

    @property
    def lv(self):
        return self.model in LV_MOS

    def terminal(self, letter):
        return self.nets[MOS_TERMINALS.index(letter)]


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    where: str = ""


@dataclass
class Netlist:
    top: Subckt
    subckts: dict
    globals: set

    def devices(self):
        """Every kit MOS device of the flattened circuit, in netlist order."""
        found = []
        self._expand(self.top, "", {}, found, [])
        return found

    def _expand(self, subckt, prefix, port_map, found, stack):
        def net(node):
            if node in GROUND:
                return "0"
            if node in self.globals:
                return node
            if node in port_map:
                return port_map[node]
            return f"{prefix}.{node}" if prefix else node

        for instance in subckt.instances:
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            nodes = [net(node) for node in instance.nodes]

            if instance.subckt in KIT_MOS:
                if len(nodes) != len(MOS_TERMINALS):
                    raise NetlistError(
                        f"{instance.where}: {instance.subckt} needs 4 nodes (d g s b), "
                        f"{instance.name} has {len(nodes)}")
                found.append(Device(path, instance.subckt, tuple(nodes)))
                continue

            child = self.subckts.get(instance.subckt)
            if child is None:
                if instance.subckt in KIT_LEAVES or instance.subckt.startswith(KIT_CELL_PREFIX):
                    continue
                raise NetlistError(
                    f"{instance.where}: {instance.name} uses subcircuit {instance.subckt}, "
                    "which is defined nowhere")
            if len(nodes) != len(child.ports):
                raise NetlistError(
                    f"{instance.where}: {instance.name} has {len(nodes)} nodes, "
                    f"{child.name} has {len(child.ports)} ports")
            if child.name in stack:
                raise NetlistError(f"{instance.where}: {child.name} instantiates itself")
            self._expand(child, path, dict(zip(child.ports, nodes)), found, stack + [child.name])


# Line handling

COMMENT_DOLLAR = re.compile(r"\s\$(\s|$)")
EQUALS = re.compile(r"\s*=\s*")


def _logical_lines(text, source, skip_title):
    """Yield (where, line) after comments, continuations and control blocks are removed."""
    pending = None
    in_control = False
    lines = text.splitlines()
    start = 1 if skip_title else 0
    for number, raw in enumerate(lines[start:], start=start + 1):
        where = f"{source}:{number}"
        line = raw.lower()
        stripped = line.strip()

        if in_control:
            if stripped.startswith(".endc"):
                in_control = False
            continue
        if stripped.startswith(".control"):
            in_control = True
            continue

        if not stripped or stripped.startswith("*"):
            continue
        line = line.split(";", 1)[0]
        match = COMMENT_DOLLAR.search(line)
        if match:
            line = line[: match.start()]
        line = line.strip()
        if not line:
            continue

        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{where}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:])
            continue
        if pending is not None:
            yield pending
        pending = (where, line)

    if in_control:
        raise NetlistError(f"{source}: .control block without .endc")
    if pending is not None:
        yield pending


def _split_instance(where, line):
    tokens = EQUALS.sub("=", line).split()
    cut = len(tokens)
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            cut = index
            break
    head = tokens[:cut]
    if len(head) < 2:
        raise NetlistError(f"{where}: cannot parse instance line {line!r}")
    return Instance(head[0], head[1:-1], head[-1], where)


def parse(files):
    """Build a Netlist from [(source name, text, has title line)] read in order."""
    top = Subckt("", [], where="top level")
    subckts = {}
    globals_ = set()
    stack = [top]

    for source, text, has_title in files:
        for where, line in _logical_lines(text, source, has_title):
            tokens = line.split()
            card = tokens[0]

            if card == ".subckt":
                fields = EQUALS.sub("=", line).split()[1:]
                if not fields or "=" in fields[0]:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = []
                for token in fields[1:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                subckt = Subckt(fields[0], ports, where=where)
                if subckt.name in subckts:
                    raise NetlistError(
                        f"{where}: subcircuit {subckt.name} already defined at "
                        f"{subckts[subckt.name].where}")
                subckts[subckt.name] = subckt
                stack.append(subckt)
            elif card == ".ends":
                if len(stack) == 1:
                    raise NetlistError(f"{where}: .ends without .subckt")
                stack.pop()
            elif card == ".global":
                globals_.update(tokens[1:])
            elif card == ".end":
                break
            elif card in (".include", ".inc"):
                raise NetlistError(f"{where}: unexpected include {line!r}")
            elif card.startswith("."):
                continue
            elif card[0] == "x":
                stack[-1].instances.append(_split_instance(where, line))
            elif not card[0].isalpha():
                raise NetlistError(f"{where}: cannot parse line {line!r}")

        if len(stack) != 1:
            raise NetlistError(f"{source}: .subckt {stack[-1].name} without .ends")

    return Netlist(top, subckts, globals_)


KIT_MODELS = "/libs.tech/ngspice/models/"


def read_deck(path):
    """Parse a simulated deck and the cells.spice it includes from its own folder."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")

    # The deck includes cells.spice and the kit's model files only. Kit models, through .lib
    # or .include, are never read: their devices are the leaves of the hierarchy.
    kept = []
    cells = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if number > 1 and len(fields) == 2 and fields[0].lower() in (".include", ".inc"):
            name = fields[1].strip("'\"")
            if KIT_MODELS in name:
                kept.append("*")
                continue
            if Path(name).name != CELLS_FILE or cells is not None:
                raise NetlistError(f"{path}:{number}: unexpected include {name}")
            cells = path.parent / name
            kept.append("*")
            continue
        kept.append(line)

    files = [(str(path), "\n".join(kept), True)]
    if cells is not None:
        if not cells.is_file():
            raise NetlistError(f"{cells}: included file not found")
        files.append((str(cells), cells.read_text(errors="replace"), False))
    return parse(files)
