# ==============================================================================
# test_decoder.py : row decoder netlist evaluated as logic
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "decoder.sp"
LEAVES = ("dec_inv", "dec_nand3", "dec_nor2", "dec_selgate", "dec_wldriver")
RAILS = {"VDD": 1, "VSS": 0}
WORDLINES = [f"WL{n}" for n in range(32)]
PORTS = ["A0", "A1", "A2", "A3", "SEL0", "SEL1", "WLEN", "SAE", *WORDLINES, "WLR", "RWL", "VDD", "VSS"]


# ------------------------------------------------------------------------------
# Leaf cells: transistor netlists evaluated switch by switch
# ------------------------------------------------------------------------------

class Leaf:
    """A leaf cell whose gate function comes from its own transistors."""

    def __init__(self, name, ports, devices):
        self.name, self.ports, self.devices = name, ports, devices
        channel = {n for d in devices for n in (d["drain"], d["source"])} - set(RAILS)
        gates = {d["gate"] for d in devices}
        self.outputs = [p for p in ports if p in channel]
        self.inputs = [p for p in ports if p in gates and p not in channel and p not in RAILS]
        # channel-connected groups of nets, each one logic stage
        group = {n: {n} for n in channel}
        for d in devices:
            a, b = d["drain"], d["source"]
            if a in group and b in group and group[a] is not group[b]:
                merged = group[a] | group[b]
                for n in merged:
                    group[n] = merged
        self.stages = list({id(g): g for g in group.values()}.values())

    def evaluate(self, values):
        """Output port values for input port values (0 or 1)."""
        nets = dict(RAILS)
        nets.update({p: values[p] for p in self.inputs})
        pending = list(self.stages)
        while pending:
            for stage in pending:
                devices = [d for d in self.devices if d["drain"] in stage or d["source"] in stage]
                if all(d["gate"] in nets for d in devices):
                    break
            else:
                raise ValueError(f"{self.name}: a stage has a gate that nothing drives")
            pending.remove(stage)
            on = [d for d in devices if nets[d["gate"]] == (1 if d["kind"] == "nmos" else 0)]
            for net in stage:
                reach, todo = {net}, [net]
                while todo:
                    here = todo.pop()
                    for d in on:
                        for a, b in ((d["drain"], d["source"]), (d["source"], d["drain"])):
                            if a == here and b not in reach:
                                reach.add(b)
                                if b not in RAILS:
                                    todo.append(b)
                high, low = "VDD" in reach, "VSS" in reach
                if high and low:
                    raise ValueError(f"{self.name}: {net} is driven both ways")
                if high or low:
                    nets[net] = 1 if high else 0
                elif net in self.outputs:
                    raise ValueError(f"{self.name}: output {net} floats")
        return {p: nets[p] for p in self.outputs}


def parse_leaf(text):
    ports, devices, name = None, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0] == ".ends":
            continue
        elif words[0][0] in "Xx" and len(words) >= 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, body = words[1:5]
            devices.append({"name": words[0], "drain": drain, "gate": gate, "source": source,
                            "body": body, "kind": words[5][-4:]})
        else:
            raise ValueError(f"unparsed line: {line}")
    if ports is None:
        raise ValueError("no .subckt line")
    return Leaf(name, ports, devices)


# ------------------------------------------------------------------------------
# Block: hand-written SPICE netlist of leaf instances
# ------------------------------------------------------------------------------

def parse_block(text, leaves):
    """Ports and instances of the block; resistors join their nets."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not lines:
                raise ValueError("continuation without a line")
            lines[-1] += words[1:]
        elif words[0].startswith("+"):
            raise ValueError(f"unparsed line: {line}")
        else:
            lines.append(words)
    ports, instances, joins = None, [], []
    for words in lines:
        head = words[0].upper()
        if head == ".SUBCKT":
            if words[1] != "decoder":
                raise ValueError(f"unexpected subcircuit {words[1]}")
            ports = words[2:]
        elif head == ".ENDS":
            continue
        elif head[0] == "X":
            leaf = leaves.get(words[-1])
            if leaf is None or len(words) - 2 != len(leaf.ports):
                raise ValueError(f"bad instance: {' '.join(words)}")
            instances.append((words[0], leaf, dict(zip(leaf.ports, words[1:-1]))))
        elif head[0] == "R" and len(words) == 4:
            joins.append((words[1], words[2]))
        elif head[0] == "C" and len(words) == 4:
            continue
        else:
            raise ValueError(f"unparsed line: {' '.join(words)}")
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, instances, joins


def evaluate_block(block, inputs):
    """Logic level of every net for the block's input levels."""
    _, instances, joins = block
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for a, b in joins:
        if root(a) != root(b):
            alias[root(a)] = root(b)
    nets = {root("VDD"): 1, root("VSS"): 0}
    nets.update({root(n): v for n, v in inputs.items()})
    pending = list(instances)
    while pending:
        progress = False
        for inst in list(pending):
            name, leaf, pins = inst
            if all(root(pins[p]) in nets for p in leaf.inputs):
                values = {p: nets[root(pins[p])] for p in leaf.inputs}
                for port, value in leaf.evaluate(values).items():
                    net = root(pins[port])
                    if nets.get(net, value) != value:
                        raise ValueError(f"{name} fights on {pins[port]}")
                    nets[net] = value
                pending.remove(inst)
                progress = True
        if not progress:
            raise ValueError(f"undriven inputs: {[i[0] for i in pending]}")
    return {net: nets[root(net)] for net in list(nets) + [n for i in instances for n in i[2].values()]}


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def leaves():
    targets = [f"build/xschem/{name}.spice" for name in LEAVES]
    subprocess.run(["make", "-C", str(ROOT), *targets], check=True)
    return {name: parse_leaf((ROOT / target).read_text()) for name, target in zip(LEAVES, targets)}


@pytest.fixture(scope="module")
def block(leaves):
    return parse_block(BLOCK.read_text(), leaves)


def test_leaf_functions(leaves):
    for a in (0, 1):
        assert leaves["dec_inv"].evaluate({"A": a}) == {"Y": 1 - a}
        for b in (0, 1):
            assert leaves["dec_nor2"].evaluate({"A": a, "B": b}) == {"Y": int(not (a or b))}
            assert leaves["dec_selgate"].evaluate({"A": a, "B": b}) == {"Y": int(not (a or b))}
            for c in (0, 1):
                assert leaves["dec_nand3"].evaluate({"A": a, "B": b, "C": c}) == {"Y": int(not (a and b and c))}
        for select in (0, 1):
            assert leaves["dec_wldriver"].evaluate({"A": a, "SEL": select}) == {"WL": a & select}


def test_ports(block):
    assert block[0] == PORTS


def mismatches(block):
    """Every word address, WLEN and SAE level at which the wordlines, WLR or RWL are wrong.

    Word address a sits on row a >> 1 and on the column parity a & 1, so its
    wordline is WL[a] itself. SAE takes every wordline and the replica
    wordline down whatever WLEN is.
    """
    wrong = []
    for address in range(32):
        for wlen in (0, 1):
            for sae in (0, 1):
                inputs = {f"A{bit}": (address >> (bit + 1)) & 1 for bit in range(4)}
                inputs.update(SEL0=1 - (address & 1), SEL1=address & 1, WLEN=wlen, SAE=sae)
                nets = evaluate_block(block, inputs)
                high = [r for r, wl in enumerate(WORDLINES) if nets[wl]]
                on = wlen and not sae
                if high != ([address] if on else []) or nets["WLR"] != on or nets["RWL"] != on:
                    wrong.append((address, wlen, sae, high, nets["WLR"], nets["RWL"]))
    return wrong


def test_every_address(block):
    assert mismatches(block) == []


def test_aliased_row_is_caught(leaves):
    good = BLOCK.read_text()
    bad = good.replace("Xprea1 A0   A1_N", "Xprea1 A0_N A1_N")
    assert bad != good
    assert mismatches(parse_block(bad, leaves))


def test_ungated_select_is_caught(leaves):
    good = BLOCK.read_text()
    bad = good.replace("Xgate_sel1 SEL1_N SAE SELD1", "Xgate_sel1 SEL1_N VSS SELD1")
    assert bad != good
    assert mismatches(parse_block(bad, leaves))


def test_swapped_select_is_caught(leaves):
    good = BLOCK.read_text()
    bad = good.replace("Xdrv21  ROW10  SELD1 WL21", "Xdrv21  ROW10  SELD0 WL21")
    assert bad != good
    assert mismatches(parse_block(bad, leaves))


def test_parser_rejects_garbage(leaves):
    good = BLOCK.read_text()
    for old, new in (("Xrow5  PREA1_N PREB1_N ROW5", "Xrow5  PREA1_N ROW5"),
                     ("Xdrv3   ROW1   SELD1 WL3   VDD VSS dec_wldriver", "Xdrv3   ROW1   SELD1 WL3   VDD VSS dec_wldrver"),
                     (".ends decoder", "Q1 a b c\n.ends decoder")):
        bad = good.replace(old, new)
        assert bad != good
        with pytest.raises(ValueError):
            parse_block(bad, leaves)
    with pytest.raises(ValueError):
        parse_leaf("XN1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        parse_leaf(".subckt dec_inv A Y VDD VSS\nXN0 Y A VSS sg13_lv_nmos\n.ends\n")


def test_committed_bench_is_the_generated_one():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_decoder_bench
    assert (ROOT / "benches" / "decoder.sp").read_text() == gen_decoder_bench.deck()
    assert gen_decoder_bench.ADDRESSES == (0, 31, 13, 18)
