import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}

TOP = ""                      # key of the devices outside any subckt
PPF_CELL = "ormira_ppf"
FOLLOWER_CELL = "ormira_follower"
SUMMER_CELL = "ormira_summer"
TOP_CELL = "ormira"
SIDE_CELL = "ormira_side"
STAGE1_INPUTS = {"ip": "i", "in": "i", "qp": "q", "qn": "q"}
# The wiring between the blocks, from the macro's extraction, on an instance named xdut
WIRES = Path(__file__).resolve().parents[1] / "benches" / "ormira_wires.spice"

# The side cell's outputs and the input each takes at side = 0 and side = 1: Q crosses at 1.
SIDE_ROUTES = {
    0: {"gip": "ip", "gin": "in", "gqp": "qp", "gqn": "qn"},
    1: {"gip": "ip", "gin": "in", "gqp": "qn", "gqn": "qp"},
}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str               # "" for a primitive such as a plain C
    params: dict
    line: int                # first physical line, 0-based


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    start: int = 0
    end: int = 0


# NUMBERS
def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX.get(match.group(2) or "", 1.0)


def size_um(device, key):
    if key not in device.params:
        raise NetlistError(f"{device.name} has no {key}")
    return parse_value(device.params[key]) * 1e6


def format_number(value):
    """Twelve significant digits, so that a fraction of a sigma is not rounded away."""
    return f"{value:.12g}"


# READING
def logical_lines(text, title=False):
    """(first physical line number, line) with continuations joined; comments, the
    title line and .control blocks dropped."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines()):
        if title and number == 0:
            continue
        line = re.split(r";|\$(?=\s|$)", raw)[0].rstrip()
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".control"):
            in_control = True
        if in_control:
            if lower.startswith(".endc"):
                in_control = False
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number + 1}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def read_device(number, line):
    tokens = line.split()
    positional = [t.lower() for t in tokens if "=" not in t]
    params = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    if positional[0].startswith("x"):
        if len(positional) < 3:
            raise NetlistError(f"line {number + 1}: instance without nodes")
        return Device(positional[0], positional[1:-1], positional[-1], params, number)
    if len(positional) > 3:
        params.setdefault("value", positional[3])
    return Device(positional[0], positional[1:3], "", params, number)


def read_lines(lines, cells, where):
    """Add the subckts and top-level devices of logical lines to cells; returns the includes."""
    includes = []
    current = cells[TOP]
    for number, line in lines:
        lower = line.lower()
        if lower.startswith(".include"):
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise NetlistError(f"{where}:{number + 1}: .include without a file")
            includes.append(parts[1].strip().strip("\"'"))
        elif lower.startswith(".subckt"):
            tokens = [t.lower() for t in line.split()[1:] if "=" not in t]
            if current.name:
                raise NetlistError(f"{where}:{number + 1}: .subckt inside {current.name}")
            if not tokens:
                raise NetlistError(f"{where}:{number + 1}: .subckt without a name")
            current = cells[tokens[0]] = Subckt(tokens[0], tokens[1:], start=number)
        elif lower.startswith(".ends"):
            if not current.name:
                raise NetlistError(f"{where}:{number + 1}: .ends without .subckt")
            current.end = number
            current = cells[TOP]
        elif not lower.startswith("."):
            current.devices.append(read_device(number, line))
    if current.name:
        raise NetlistError(f"{where}: subckt {current.name} has no .ends")
    return includes


def read_netlist(text, title=False):
    """Subckts by name, and the devices outside them under TOP."""
    cells = {TOP: Subckt(TOP, [])}
    read_lines(logical_lines(text, title), cells, "netlist")
    return cells


def read_deck(path, title=True):
    """read_netlist of a deck (run.sp of a run folder, or a file) and of what it includes
    from its own folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "run.sp"
    folder = path.parent.resolve()
    cells = {TOP: Subckt(TOP, [])}
    queue = [(path, title)]
    while queue:
        path, title = queue.pop(0)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        for target in read_lines(logical_lines(path.read_text(), title), cells, path):
            target = (path.parent / target).resolve()
            if folder in target.parents:
                queue.append((target, False))
    return cells


def instances(cells, model, cell=TOP, path=()):
    """Hierarchical paths of every instance of model below cell."""
    found = []
    for item in cells[cell].devices:
        if not item.name.startswith("x"):
            continue
        here = path + (item.name,)
        if item.model == model:
            found.append(here)
        elif item.model in cells:
            found.extend(instances(cells, model, item.model, here))
    return found


def one_instance(cells, model):
    if model not in cells:
        raise NetlistError(f"the netlist has no subckt {model}")
    paths = instances(cells, model)
    if len(paths) != 1:
        raise NetlistError(f"expected one instance of {model}, found {len(paths)}")
    return paths[0]


def model_dir_from_header(header_text):
    """The kit's ngspice model folder, from the .lib line of a simulation header."""
    for line in header_text.splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)cornerMOSlv\.lib", line, re.IGNORECASE)
        if match:
            return match.group(1)
    raise NetlistError("the header names no cornerMOSlv.lib")


# EDITING
def apply_edits(lines, edits):
    """Replace sizes in place, {line: {key: value in um}}; a key may sit on a continuation line."""
    out = list(lines)
    for number, params in edits.items():
        for key, value_um in params.items():
            pattern = re.compile(rf"(\b{key}\s*=\s*)(\S+)", re.IGNORECASE)
            row = number
            while True:
                out[row], count = pattern.subn(lambda m: m.group(1) + format_number(value_um) + "u",
                                               out[row], count=1)
                if count == 1:
                    break
                row += 1
                if row >= len(out) or not out[row].lstrip().startswith("+"):
                    raise NetlistError(f"line {number + 1}: no {key} to edit")
    return out


def renamed_lines(text, block, new_name):
    """The lines of one subcircuit, renamed."""
    lines = text.splitlines()[block.start:block.end + 1]
    lines[0] = re.sub(rf"^(\s*\.subckt\s+){block.name}\b", rf"\g<1>{new_name}", lines[0],
                      flags=re.IGNORECASE)
    lines[-1] = f".ends {new_name}"
    return lines


# FILTER BRANCHES BY NETS
@dataclass
class Branch:
    node: str
    side: str
    resistors: list
    fixed: list
    switched: list
    switches: list
    source: str = ""
    to: str = ""
    keep: list = field(default_factory=list)


def stage_branches(ppf, inputs, behind=()):
    """The branches fed through rppd from a stage's input nets ({net: side}), found by nets;
    nets behind the stage (earlier stages' inputs) are not branches."""
    resistors = [d for d in ppf.devices if d.model == "rppd"]
    capacitors = [d for d in ppf.devices if d.model == "cap_cmim"]
    switches = [d for d in ppf.devices if d.model == "sg13_lv_nmos"]
    keepers = [d for d in ppf.devices if d.model == "rhigh"]

    branches = {}
    for resistor in resistors:
        ends = resistor.nodes[:2]
        for port, other in ((ends[0], ends[1]), (ends[1], ends[0])):
            if port in inputs and other not in inputs and other not in behind:
                branch = branches.setdefault(other, Branch(other, inputs[port], [], [], [], [], source=port))
                if branch.side != inputs[port]:
                    raise NetlistError(f"node {other} is fed by resistors from both I and Q")
                if branch.source != port:
                    raise NetlistError(f"node {other} is fed by resistors from {branch.source} and {port}")
                branch.resistors.append(resistor)

    for branch in branches.values():
        targets = set()
        for capacitor in capacitors:
            plates = capacitor.nodes[:2]
            if branch.node in plates and any(p in inputs for p in plates):
                branch.fixed.append(capacitor)
                targets.update(p for p in plates if p in inputs)
        for switch in switches:
            drain, source = switch.nodes[0], switch.nodes[2]
            if branch.node not in (drain, source):
                continue
            middle = source if drain == branch.node else drain
            hung = [c for c in capacitors
                    if middle in c.nodes[:2] and any(p in inputs for p in c.nodes[:2])]
            if hung:
                branch.switches.append(switch)
                branch.switched.extend(hung)
                targets.update(p for c in hung for p in c.nodes[:2] if p in inputs)
                branch.keep.extend(k for k in keepers if set(k.nodes[:2]) == {middle, branch.node})
        if not branch.fixed or not branch.switched:
            raise NetlistError(f"branch {branch.node} lacks its fixed or switched capacitors")
        if len(targets) != 1:
            raise NetlistError(f"the capacitors of branch {branch.node} reach {sorted(targets)}, not one input")
        branch.to = targets.pop()
    return branches


def stage_one_branches(ppf):
    ports = set(ppf.ports)
    if not set(STAGE1_INPUTS) <= ports:
        raise NetlistError(f"{ppf.name} lacks the stage-1 inputs {sorted(STAGE1_INPUTS)}")
    branches = stage_branches(ppf, STAGE1_INPUTS)
    if len(branches) != 4:
        raise NetlistError(f"found {len(branches)} stage-1 branches in {ppf.name}, expected 4")
    sides = sorted(b.side for b in branches.values())
    if sides != ["i", "i", "q", "q"]:
        raise NetlistError(f"stage-1 branches are not two I and two Q: {sides}")
    return branches


def filter_stages(ppf, count):
    """Each stage's branches keyed by the input that feeds its chain (ip, qp, in, qn)."""
    stages = []
    inputs = dict(STAGE1_INPUTS)
    names = {net: net for net in STAGE1_INPUTS}
    behind = set()
    for number in range(1, count + 1):
        branches = stage_one_branches(ppf) if number == 1 else stage_branches(ppf, inputs, behind)
        if len(branches) != 4:
            raise NetlistError(f"found {len(branches)} branches in stage {number} of {ppf.name}, expected 4")
        stages.append({names[b.source]: b for b in branches.values()})
        names = {b.node: names[b.source] for b in branches.values()}
        behind.update(inputs)
        inputs = {b.node: b.side for b in branches.values()}
    return stages


# FOLLOWERS AND PINS
def follower_branches(cells, top_name=TOP_CELL):
    """{filter input: follower instance} of the top, each follower found by the filter input
    that its output drives."""
    for name in (top_name, PPF_CELL, FOLLOWER_CELL):
        if name not in cells:
            raise NetlistError(f"the netlist holds no {name}")
    top, core, follower = cells[top_name], cells[PPF_CELL], cells[FOLLOWER_CELL]
    cores = [d for d in top.devices if d.model == PPF_CELL]
    if len(cores) != 1:
        raise NetlistError(f"{top_name} holds {len(cores)} instances of {PPF_CELL}, not one")
    inputs = dict(zip(core.ports, cores[0].nodes))
    branch_of_net = {inputs[name]: name for name in STAGE1_INPUTS}
    output = follower.ports.index("out")
    found = {}
    for device in top.devices:
        if device.model != FOLLOWER_CELL:
            continue
        branch = branch_of_net.get(device.nodes[output])
        if branch is None or branch in found:
            raise NetlistError(f"follower {device.name} drives {device.nodes[output]}, "
                               "which is no free input of the filter")
        found[branch] = device
    if sorted(found) != sorted(STAGE1_INPUTS):
        raise NetlistError(f"found followers on {sorted(found)} in {top_name}, not on every filter input")
    return found


def branch_pins(cells, side=0, top_name=TOP_CELL):
    """{filter input: pin of the top} that feeds each filter input at the given side setting,
    through its follower and, where there is one, the side cell."""
    top = cells[top_name]
    follower = cells[FOLLOWER_CELL]
    gate = follower.ports.index("in")
    switches = [d for d in top.devices if d.model == SIDE_CELL]
    if len(switches) > 1:
        raise NetlistError(f"{top_name} holds {len(switches)} side cells")
    routes = {}
    if switches:
        if SIDE_CELL not in cells:
            raise NetlistError(f"the netlist holds no {SIDE_CELL}")
        nets = dict(zip(cells[SIDE_CELL].ports, switches[0].nodes))
        routes = {nets[output]: nets[source] for output, source in SIDE_ROUTES[side].items()}
    pins = {}
    for branch, device in follower_branches(cells, top_name).items():
        net = routes.get(device.nodes[gate], device.nodes[gate])
        if net not in top.ports:
            raise NetlistError(f"follower {device.name} is fed from {net}, which is no pin of {top_name}")
        pins[branch] = net
    if sorted(pins.values()) != sorted(STAGE1_INPUTS):
        raise NetlistError(f"the filter inputs are fed from {sorted(pins.values())}, not from ip, in, qp and qn")
    return pins


def side_instance(cells, top_name=TOP_CELL):
    """The top's side cell instance, or None for a top without one."""
    found = [d for d in cells[top_name].devices if d.model == SIDE_CELL]
    if len(found) > 1:
        raise NetlistError(f"{top_name} holds {len(found)} side cells")
    if found and SIDE_CELL not in cells:
        raise NetlistError(f"the netlist holds no {SIDE_CELL}")
    return found[0] if found else None


def side_paths(cells, side=0, top_name=TOP_CELL):
    """{filter input: (input port, output port)} of the side cell: the ports of the path that
    feeds each filter input's follower at the given side setting. Empty for a top without a
    side cell."""
    instance = side_instance(cells, top_name)
    if instance is None:
        return {}
    nets = dict(zip(cells[SIDE_CELL].ports, instance.nodes))
    gate = cells[FOLLOWER_CELL].ports.index("in")
    paths = {}
    for branch, follower in follower_branches(cells, top_name).items():
        outputs = [port for port in SIDE_ROUTES[side] if nets.get(port) == follower.nodes[gate]]
        if len(outputs) != 1:
            raise NetlistError(f"follower {follower.name} is fed from {follower.nodes[gate]}, "
                               "which is no single output of the side cell")
        paths[branch] = (SIDE_ROUTES[side][outputs[0]], outputs[0])
    return paths
