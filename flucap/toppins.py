# ==========================================================================
# toppins.py  controller inputs at the analog top's pins
# ==========================================================================

import re
from dataclasses import dataclass


class TopPinsError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    cell: str                   # block whose port the controller reads
    port: str
    flop: str = ""              # kit flop that samples the port, if any
    clock: str = ""             # top-level net that clocks that flop


# Controller inputs that come from the analog blocks
SOURCES = {
    "up":        Source("pfd", "up"),
    "down":      Source("pfd", "down"),
    "clk_mod":   Source("retime", "clk_mod"),
    "ctrl_high": Source("ctrlmon", "above", "sky130_fd_sc_hd__dfxtp_1", "ref"),
    "ctrl_low":  Source("ctrlmon", "below", "sky130_fd_sc_hd__dfxtp_1", "ref"),
}

KIT_BUFFER = re.compile(r"sky130_fd_sc_hd__(?:buf|clkbuf)_\d+$")
KIT_PORTS = {"buffer": ("A", "X"), "flop": ("CLK", "D", "Q")}
MAX_STAGES = 8


@dataclass
class Instance:
    name: str
    cell: str
    nodes: dict


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise TopPinsError("a continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text):
    """Port names of every .subckt in a netlist, by lower-case cell name."""
    ports = {}
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise TopPinsError(f"a .subckt line without a name: {line!r}")
            names = [field for field in fields[2:] if "=" not in field]
            ports[fields[1].lower()] = names
    return ports


def read_top(text, name, ports):
    """Pins and instances of subcircuit name; ports gives each instantiated cell's port names."""
    pins, instances, inside = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if pins is not None:
                raise TopPinsError(f"subcircuit {name} defined twice")
            pins, inside = [field for field in fields[2:] if "=" not in field], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise TopPinsError(f"instance {fields[0]} has no nodes")
            cell, nodes = nodes[-1].lower(), nodes[:-1]
            if cell not in ports:
                raise TopPinsError(f"instance {fields[0]}: cell {cell} has no known ports")
            if len(nodes) != len(ports[cell]):
                raise TopPinsError(f"instance {fields[0]}: {len(nodes)} nodes for the {len(ports[cell])} ports of {cell}")
            instances.append(Instance(fields[0], cell, dict(zip(ports[cell], nodes))))
        elif inside and keyword.startswith("."):
            raise TopPinsError(f"subcircuit {name}: unexpected {fields[0]} inside it")
    if pins is None:
        raise TopPinsError(f"no subcircuit {name}")
    if inside:
        raise TopPinsError(f"subcircuit {name} has no .ends")
    return pins, instances


# --------------------------------------------------------------------------
# Tracing
# --------------------------------------------------------------------------

def source_net(instances, source):
    """The net that the source's port drives, behind its flop where it has one."""
    blocks = [item for item in instances if item.cell == source.cell]
    if len(blocks) != 1:
        raise LookupError(f"{len(blocks)} instances of {source.cell}")
    if source.port not in blocks[0].nodes:
        raise LookupError(f"{source.cell} has no port {source.port}")
    net = blocks[0].nodes[source.port]
    if not source.flop:
        return net
    clock, data, output = KIT_PORTS["flop"]
    flops = [item for item in instances if item.cell == source.flop and item.nodes.get(data) == net]
    if len(flops) != 1:
        raise LookupError(f"{len(flops)} {source.flop} flops sample {source.cell}.{source.port}")
    if flops[0].nodes.get(clock) != source.clock:
        raise LookupError(f"flop {flops[0].name} is clocked by {flops[0].nodes.get(clock)}, not {source.clock}")
    return flops[0].nodes[output]


def fault(pin, pins, instances, source):
    """Why pin fails to carry its source, or '' when it carries it."""
    if pin not in pins:
        return "not a pin of the top"
    try:
        wanted = source_net(instances, source)
    except LookupError as error:
        return f"source not found: {error}"
    net_in, net_out = KIT_PORTS["buffer"]
    net = pin
    for _ in range(MAX_STAGES):
        if net == wanted:
            return ""
        buffers = [item for item in instances if KIT_BUFFER.match(item.cell) and item.nodes.get(net_out) == net]
        if len(buffers) != 1:
            return f"net {net} is driven by {len(buffers)} kit buffers and is not {source.cell}.{source.port}"
        net = buffers[0].nodes[net_in]
    return f"more than {MAX_STAGES} buffers from the pin"


def unserved(text, ports, top="flucap", sources=SOURCES):
    """Controller inputs that the top's pins do not carry from their source, with the reason."""
    pins, instances = read_top(text, top, ports)
    found = {}
    for pin, source in sources.items():
        reason = fault(pin, pins, instances, source)
        if reason:
            found[pin] = reason
    return found


def controller_inputs(text, module="flucap_ctrl"):
    """Input port names of a SystemVerilog module header."""
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not header:
        raise TopPinsError(f"no module {module} header")
    body = re.sub(r"//[^\n]*", "", header[1])
    names = []
    for declaration in body.split(","):
        words = declaration.split()
        if words and words[0] == "input":
            names.append(words[-1])
    return names
