# ==============================================================================
# metering.py : VDD meters on the stages of a block's cells
# ==============================================================================

import re

SUPPLIES = {"vdd", "vss", "vdda", "vssa"}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)


class NetlistError(Exception):
    """A netlist that can't be metered, or a share that no group takes."""


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

class Grouping:
    """Groups of one block, in print order.

    lines names the group of each block net that a stage drives. registers
    names the group of a register's inner stages from the net of its output
    stage; the output stage counts with its line.
    """

    def __init__(self, prefix, order, lines, registers=None):
        self.prefix, self.order, self.lines, self.registers = prefix, order, lines, registers or {}
        if missing := (lines.keys() | self.registers.keys()) - set(order):
            raise NetlistError(f"the {prefix} groups {sorted(missing)} have no place in the print order")

    def line(self, net):
        return match(net, self.lines)

    def register(self, net):
        return match(net, self.registers)

    def first(self, groups):
        return next(group for group in self.order if group in groups)


def match(net, table):
    return next((group for group, pattern in table.items() if re.fullmatch(pattern, net, re.I)), None)


# sequencer lines, flags and phase gates
SEQUENCER = Grouping("seq", order=(
    "clock", "address_registers", "data_registers", "start_registers", "flag_registers", "delay_cells",
    "pch_n", "read", "wlen", "sae", "wden", "select_lines", "address_lines", "data_lines", "control", "sleep_n",
), lines={
    "clock":           r"access_clock|write_clock",
    "start_registers": r"active|write",
    "flag_registers":  r"written|sensed",
    "delay_cells":     r"armed|write_end",
    "pch_n":           r"PCH_N",
    "read":            r"READ",
    "wlen":            r"WLEN",
    "sae":             r"SAE|SAE_ROW",
    "wden":            r"WDEN",
    "select_lines":    r"SEL\d",
    "address_lines":   r"A\d",
    "data_lines":      r"D\d",
    "control":         r"access|write_access|sensed_n|read_n|reading|window|interlock|wordline|wordline_off"
                       r"|write_start|write_done|write_drive|write_hold|finished|start_reset_n|1",
    "sleep_n":         r"SLEEP_N",
}, registers={
    "address_registers": r"A\d|SEL\d",
    "data_registers":    r"D\d",
    "start_registers":   r"active|write",
    "flag_registers":    r"written|sensed",
})

# column lines
# The read mux's stages hold a bitline and a read line; they count in read_mux.
COLUMN = Grouping("col", order=(
    "select", "write_enable", "sae", "read_mux", "write_drivers", "amplifiers", "latches",
), lines={
    "select":        r"SEL\d_N",
    "write_enable":  r"WSEL\d|WDEN_N",
    "sae":           r"SAE_DRIVE",
    "read_mux":      r"RBLB?\d+",
    "write_drivers": r"BLB?\d+",
    "amplifiers":    r"(RE)?SET_N\d+",
    "latches":       r"DOUT\d+",
})


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

class Subcircuit:
    def __init__(self, name, ports):
        self.name, self.ports, self.body = name, ports, []


def logical_lines(text, where):
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where} line {number}: a continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text, where):
    """Lower-case name to Subcircuit; a nested, unended or unopened subcircuit fails."""
    found, current = {}, None
    for line in logical_lines(text, where):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt {' '.join(words[1:2])} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: a .subckt line without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word and word.lower() != "params:"])
        elif key == ".ends":
            if not current or (len(words) > 1 and words[1].lower() != current.name.lower()):
                raise NetlistError(f"{where}: '{line}' ends no open subcircuit")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.body.append(line)
    if current:
        raise NetlistError(f"{where}: .subckt {current.name} has no .ends")
    if not found:
        raise NetlistError(f"{where} holds no subcircuit")
    return found


def instance(line):
    """Name, nodes, model and parameters of a subcircuit instance line."""
    words = line.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise NetlistError(f"'{line[:60]}' is not an instance with nodes and a model")
    return words[0], words[1:end - 1], words[end - 1], words[end:]


def touches(line, nets):
    """Whether a line other than an instance names one of the nets as a node (primitives have two to four)."""
    return any(word.lower() in nets for word in line.split()[1:5] if "=" not in word)


def kit_registers(liberty_text):
    """Lower-case names of the Liberty's flip-flops and latches; the clock gates are not registers."""
    found = set()
    for block in re.split(r"\n\s*cell\s*\(", liberty_text)[1:]:
        name = re.match(r'\s*"?(\w+)"?\s*\)', block)
        if name and re.search(r"\n\s*(ff|latch)\s*\(", block) and "clock_gating_integrated_cell" not in block:
            found.add(name[1].lower())
    if not found:
        raise NetlistError("the kit Liberty describes no register")
    return found


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

class Stage:
    def __init__(self):
        self.devices, self.nets, self.gates, self.on_vdd = [], set(), set(), False


def stages(leaf, supplies):
    """The stages of a leaf (MOS joined through their channels) and the stage of each MOS.

    supplies maps the leaf's ports that the block ties to a supply. Any other
    device on VDD fails, because its current could not be metered.
    """
    vdd = {port for port, net in supplies.items() if net == "vdd"}
    parent, devices = {}, []

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for line in leaf.body:
        if line[0] not in "Xx":
            if touches(line, vdd):
                raise NetlistError(f"{leaf.name}: '{line[:40]}' is on VDD and is not a MOS")
            continue
        name, nodes, model, _ = instance(line)
        nodes = [node.lower() for node in nodes]
        if not MOS.fullmatch(model):
            if set(nodes) & vdd:
                raise NetlistError(f"{leaf.name}: {name} ({model}) is on VDD and is not a MOS")
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{leaf.name}: {name} has {len(nodes)} nodes, not drain, gate, source and body")
        channel = [net for net in (nodes[0], nodes[2]) if net not in supplies]
        if len(channel) == 2:
            parent[root(channel[0])] = root(channel[1])
        devices.append((name, nodes, channel))

    found, of = {}, {}
    for name, nodes, channel in devices:
        stage = found.setdefault(root(channel[0]) if channel else f"device {name}", Stage())
        stage.devices.append(name)
        stage.nets.update(channel)
        stage.gates.add(nodes[1])
        stage.on_vdd |= bool(set(nodes) & vdd)
        of[name] = stage
    return list(found.values()), of


def stage_groups(where, leaf_stages, outer, grouping, register):
    """The group of each stage on VDD, and the sets of groups that one stage was found to drive.

    outer maps the leaf's signal ports to the block's nets. A stage that holds
    a block net counts with that net's line. Inside a register the other
    stages count in its register group; inside any other cell they count with
    the stages that their nets drive, on VDD or not.
    """
    direct = []
    for stage in leaf_stages:
        groups = set()
        for net in sorted(stage.nets & outer.keys()):
            group = grouping.line(outer[net])
            if group is None and stage.on_vdd:
                raise NetlistError(f"{where}: the stage of {stage.devices[0]} drives {outer[net]}, which no group names")
            groups |= {group} - {None}
        direct.append(groups)

    found = [set(groups) for groups in direct]
    if register:
        held = {grouping.register(outer[net]) for stage in leaf_stages for net in stage.nets & outer.keys()}
        if len(held) != 1 or None in held:
            raise NetlistError(f"{where}: a register whose output names no register group")
        found = [groups or set(held) for groups in found]
    changed = not register
    while changed:
        changed = False
        for index, stage in enumerate(leaf_stages):
            if direct[index]:
                continue
            inner = stage.nets - outer.keys()
            for other, load in enumerate(leaf_stages):
                if other != index and load.gates & inner and not found[other] <= found[index]:
                    found[index] |= found[other]
                    changed = True

    groups = []
    for stage, driven in zip(leaf_stages, found):
        if not stage.on_vdd:
            continue
        if not driven:
            raise NetlistError(f"{where}: the stage of {stage.devices[0]} drives no net that a group names")
        groups.append(driven)
    return [grouping.first(driven) for driven in groups], [driven for driven in groups if len(driven) > 1]


def variant(leaf, found, of, supplies, name):
    """A copy of the leaf in which the VDD terminals of each stage on VDD are on that stage's own port."""
    vdd = {port for port, net in supplies.items() if net == "vdd"}
    port = {id(stage): f"m_s{index}" for index, stage in enumerate(stage for stage in found if stage.on_vdd)}
    lines = [" ".join([".subckt", name, *leaf.ports, *port.values()])]
    for line in leaf.body:
        if line[0] in "Xx":
            device, nodes, model, rest = instance(line)
            if device in of and of[device].on_vdd:
                nodes = [port[id(of[device])] if node.lower() in vdd else node for node in nodes]
                line = " ".join([device, *nodes, model, *rest])
        lines.append(line)
    lines.append(f".ends {name}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

class Meter:
    def __init__(self, name, cell, model, group):
        self.name, self.cell, self.model, self.group = name, cell, model, group

    @property
    def node(self):
        return f"m_{self.name}"


def meter_block(text, name, leaves, grouping, registers=frozenset()):
    """The block as NAME_metered, the VDD of each cell's stages of one group on a port of its own.

    leaves holds the subcircuits that the block instantiates on VDD, and
    registers the names of those that are registers. Returns the text (the
    metered leaf copies first), the meters and the notes on stages that drive
    lines of two groups.
    """
    circuits = subcircuits(text, f"the {name} netlist")
    if name not in circuits:
        raise NetlistError(f"the {name} netlist holds no subcircuit {name}")
    block = circuits[name]
    if "vdd" not in (port.lower() for port in block.ports):
        raise NetlistError(f"{name} has no VDD port")

    variants, meters, shared, lines = {}, {}, {}, []
    for line in block.body:
        if line[0] not in "Xx":
            if touches(line, {"vdd"}):
                raise NetlistError(f"{name}: '{line[:40]}' is on VDD and is not a cell")
            lines.append(line)
            continue
        cell, nodes, model, rest = instance(line)
        if "vdd" not in (node.lower() for node in nodes):
            lines.append(line)
            continue
        leaf = leaves.get(model.lower())
        if leaf is None:
            raise NetlistError(f"{name}: {cell} is a {model}, which no netlist holds")
        if len(nodes) != len(leaf.ports):
            raise NetlistError(f"{name}: {cell} has {len(nodes)} nodes for the {len(leaf.ports)} ports of {model}")
        outer = {port.lower(): node for port, node in zip(leaf.ports, nodes)}
        supplies = {port: node.lower() for port, node in outer.items() if node.lower() in SUPPLIES}
        key = (model.lower(), tuple(sorted(supplies.items())))
        if key not in variants:
            found, of = stages(leaf, supplies)
            copies = sum(other[0] == key[0] for other in variants)
            copy = f"{leaf.name}_metered{copies or ''}"
            variants[key] = (copy, variant(leaf, found, of, supplies, copy), found)
        copy, _, found = variants[key]
        groups, several = stage_groups(f"{name}: {cell}", found, {port: net for port, net in outer.items() if port not in supplies},
                                       grouping, model.lower() in registers)
        for driven in several:
            shared.setdefault((frozenset(driven), grouping.first(driven)), []).append(cell)
        pins = []
        for group in groups:
            meter = meters.setdefault((cell, group), Meter(meter_id(grouping.prefix, cell, group), cell, model, group))
            pins.append(meter.node)
        lines.append(" ".join([cell, *nodes, *pins, copy, *rest]))
    if not meters:
        raise NetlistError(f"{name} holds no cell on VDD")

    meters = list(meters.values())
    if len({meter.node.lower() for meter in meters}) != len(meters):
        raise NetlistError(f"{name}: two cells share a meter name")
    notes = [f"{name}: {len(cells)} stages drive {' and '.join(sorted(driven))}, counted in {group} ({', '.join(dict.fromkeys(cells))})"
             for (driven, group), cells in shared.items()]
    header = " ".join([".subckt", f"{name}_metered", *block.ports, *(meter.node for meter in meters)])
    text = "\n\n".join([*(text for _, text, _ in variants.values()), "\n".join([header, *lines, f".ends {name}_metered"])])
    return text, meters, notes


def meter_id(prefix, *names):
    return "_".join([prefix, *(re.sub(r"\W", "_", name).lower() for name in names)])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def group_shares(meters, shares, grouping):
    """Each group's sum over its meters, in print order; a meter without its share fails."""
    totals = {}
    for meter in meters:
        if meter.name not in shares:
            raise NetlistError(f"no energy read for meter {meter.name}")
        totals[meter.group] = totals.get(meter.group, 0.0) + shares[meter.name]
    return [(group, totals[group]) for group in grouping.order if group in totals]


def check_split(block, total, groups, tolerance=0.01):
    """The residual of the block's supply over its groups; more than the tolerance of the supply fails."""
    residual = total - sum(share for _, share in groups)
    if not groups or total <= 0 or abs(residual) > tolerance * total:
        found = sum(share for _, share in groups)
        raise NetlistError(f"the {block} groups add up to {1e12 * found:.4f} pJ against {1e12 * total:.4f} pJ from its supply")
    return residual
