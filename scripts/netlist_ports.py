import pathlib
import re

# PORT DIRECTIONS OF THE LEAF CELLS
# Supplies count as inputs. A port missing here is an output or a shared analog node.
INPUTS = {
    "ring_vco": ["vdd", "vss", "en", "vctrl", "band4", "band3", "band2", "band1", "band0"],
    "cml2cmos": ["vdd", "vss", "in_p", "in_n", "ibias"],
    "prescaler23": ["vdd", "vss", "clk", "mc", "cal"],
    "divider": ["vdd", "vss", "clk", "rst", "p3", "p2", "p1", "p0", "s"],
    "cal_counter": ["vdd", "vss", "clk", "en", "clr"],
    "pfd": ["vdd", "vss", "ref", "div", "rst"],
    "charge_pump": ["vdd", "vss", "up", "upb", "dn", "dnb", "iref",
                    "icp4", "icp3", "icp2", "icp1", "icp0", "en"],
    "loop_filter": ["vdd", "vss", "vset", "hold"],
    "bias_gen": ["vdd", "vss", "en", "sel1", "sel0"],
    "droop_det": ["vdd", "vss", "ref", "up"],
    "vctrl_window": ["vdd", "vss", "en", "vctrl"],
}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            return [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
    raise NetlistError(f"no subcircuit {name}")


def instances(text, name):
    """Instances (name, cell, nodes) inside subcircuit `name`."""
    inside = False
    found = []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if inside and head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            found.append((words[0], nodes[-1], nodes[:-1]))
    if not found:
        raise NetlistError(f"no instances in {name}")
    return found


def undriven_inputs(core_text, leaf_texts, core="pll_core"):
    """Leaf input ports whose net is neither a core port nor any other instance's output."""
    core_ports = set(subckt_ports(core_text, core))
    placed = instances(core_text, core)
    drivers = {}
    problems = []
    for inst, cell, nodes in placed:
        if cell not in leaf_texts:
            raise NetlistError(f"{inst}: no netlist for {cell}")
        ports = subckt_ports(leaf_texts[cell], cell)
        if len(ports) != len(nodes):
            problems.append(f"{inst}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
            continue
        for port, node in zip(ports, nodes):
            if port not in INPUTS[cell]:
                drivers.setdefault(node, []).append(f"{inst}.{port}")
    for inst, cell, nodes in placed:
        ports = subckt_ports(leaf_texts[cell], cell)
        if len(ports) != len(nodes):
            continue
        for port, node in zip(ports, nodes):
            if port in INPUTS[cell] and node not in core_ports and node not in drivers:
                problems.append(f"{inst}.{port} on net {node} has no driver")
    return problems


def check_core(root):
    root = pathlib.Path(root)
    core_text = (root / "circuits/pll_core.sp").read_text()
    leaf_texts = {}
    for cell in INPUTS:
        path = root / "circuits" / f"{cell}.sp"
        if not path.exists():
            raise NetlistError(f"missing {path}")
        leaf_texts[cell] = path.read_text()
    return undriven_inputs(core_text, leaf_texts)
