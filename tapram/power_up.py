"""Seeded power-up states for the sequencer's flops in Icarus, in the RTL or in the synthesized netlist.

Icarus starts every flop at X, which no flop holds in silicon. A loader module, written once for
a design, deposits a value in every flop at time 0 from a file of words, one a register of the
RTL, so a testbench starts from a state that the silicon could power up in, and the RTL and the
netlist start from the same one.
"""

import random
import re
from pathlib import Path

# Kit flops: the clock pin, its loading edge, and the pins held for the load
FLOPS = {
    "dfxtp": ("CLK", 1, {}),
    "dfxbp": ("CLK", 1, {}),
    "dfrtp": ("CLK", 1, {"RESET_B": 1}),
    "dfrbp": ("CLK", 1, {"RESET_B": 1}),
    "dfrtn": ("CLK_N", 0, {"RESET_B": 1}),
    "dfstp": ("CLK", 1, {"SET_B": 1}),
    "dfsbp": ("CLK", 1, {"SET_B": 1}),
    "dfbbp": ("CLK", 1, {"RESET_B": 1, "SET_B": 1}),
    "dfbbn": ("CLK_N", 0, {"RESET_B": 1, "SET_B": 1}),
    "edfxtp": ("CLK", 1, {"DE": 1}),
    "edfxbp": ("CLK", 1, {"DE": 1}),
}

# The clock gate's latch is transparent while clk is low, and every testbench starts with clk low.
TRANSPARENT_AT_START = {"dlclkp"}

CELL = re.compile(r"^\s*sky130_fd_sc_hd__(\w+?)_\d+\s+(\\\S+|\w+)\s*\(", re.M)
TARGET = re.compile(r"(\w+)\s*(?:\[[^\]]*\])?\s*<=")
SEQUENTIAL = re.compile(r"^(e?df|sdf|dl[xr]|dlclkp)")


class PowerUpError(Exception):
    pass


def rtl_registers(source):
    """Every register of the RTL, as the targets of its nonblocking assignments, in order."""
    text = re.sub(r"//[^\n]*", "", Path(source).read_text())
    names = []
    for block in re.findall(r"always_ff\b(.*?)(?=\balways_ff\b|\balways_comb\b|\bassign\b|\bendmodule\b)", text, re.S):
        for name in TARGET.findall(block):
            if name not in names:
                names.append(name)
    if not names:
        raise PowerUpError(f"{source}: no register found")
    return names


def netlist_flops(netlist):
    """[(instance, kit cell base name, Q net)] of every flop in a synthesized netlist."""
    text = Path(netlist).read_text()
    flops = []
    for match in CELL.finditer(text):
        cell, instance = match.groups()
        if not SEQUENTIAL.match(cell) or cell in TRANSPARENT_AT_START:
            continue
        if cell not in FLOPS:
            raise PowerUpError(f"{netlist}: {instance} is a {cell}, which the loader cannot set")
        pins = text[match.end():text.index(");", match.end())]
        output = re.search(r"\.Q\(\s*(\\?[^)\s]+)\s*\)", pins)
        if not output:
            raise PowerUpError(f"{netlist}: {instance} has no Q connection that can be read")
        flops.append((instance, cell, output.group(1).lstrip("\\")))
    if not flops:
        raise PowerUpError(f"{netlist}: no flop found")
    return flops


def register_bit(net, names):
    """(word index, bit) of the register that a flop's Q net names: refresh_row[2] is bit 2 of refresh_row."""
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", net)
    if not match or match.group(1) not in names:
        raise PowerUpError(f"the flop on {net} is no register of the RTL")
    return names.index(match.group(1)), int(match.group(2) or 0)


def data_net(text, instance):
    """The net on a flop's D pin, which the loader forces; a constant cannot be forced."""
    start = re.search(r"\s" + re.escape(instance) + r"\s*\(", text)
    if not start:
        raise PowerUpError(f"{instance} is not in the netlist")
    pins = text[start.end():text.index(");", start.end())]
    data = re.search(r"\.D\(\s*(\\?[^)\s]+)\s*\)", pins)
    if not data or re.match(r"\d+'", data.group(1)):
        raise PowerUpError(f"{instance} has no D net that the loader can force")
    return data.group(1)


def reference(scope, instance):
    name = instance if not instance.startswith("\\") else instance + " "
    return f"{scope}.{name}"


def rtl_loader(names, scope, module="sequencer_power_up"):
    """A module that sets every register under scope from the words of +power_up=FILE, one a register."""
    lines = [f"module {module};",
             f"  logic [31:0] words [{len(names)}];",
             "  string path;",
             "",
             "  initial begin",
             '    if (!$value$plusargs("power_up=%s", path)) $fatal(1, "no +power_up=FILE");',
             "    $readmemh(path, words);"]
    lines += [f"    {scope}.{name} = words[{index}];" for index, name in enumerate(names)]
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def netlist_loader(netlist, scope, names, module="sequencer_power_up"):
    """A module that clocks its register's bit into every flop under scope through its own pins at time 0.

    The words are the RTL's, one a register, so the netlist starts where the RTL does. Each flop's
    pins are forced for two picoseconds (data, enables and resets held, one clock edge), then
    released, the clock first, so that the release makes no edge that loads.
    """
    flops = netlist_flops(netlist)
    text = Path(netlist).read_text()
    loads = {}
    hold, edge, release_clock, release_rest = [], [], [], []
    for instance, cell, net in flops:
        word, bit = register_bit(net, names)
        data = data_net(text, instance)
        if loads.setdefault(data, (word, bit)) != (word, bit):
            raise PowerUpError(f"{netlist}: {data} is the data of two flops that must load different bits")
        clock, level, held = FLOPS[cell]
        path = reference(scope, instance)
        hold.append(f"    if (words[{word}][{bit}]) force {path}.D = 1'b1; else force {path}.D = 1'b0;")
        hold += [f"    force {path}.{pin} = 1'b{value};" for pin, value in held.items()]
        hold.append(f"    force {path}.{clock} = 1'b{1 - level};")
        edge.append(f"    force {path}.{clock} = 1'b{level};")
        release_clock.append(f"    release {path}.{clock};")
        release_rest.append(f"    release {path}.D;")
        release_rest += [f"    release {path}.{pin};" for pin in held]
    lines = [f"module {module};",
             f"  logic [31:0] words [{len(names)}];",
             "  string path;",
             "",
             "  initial begin",
             '    if (!$value$plusargs("power_up=%s", path)) $fatal(1, "no +power_up=FILE");',
             "    $readmemh(path, words);"]
    lines += hold + ["    #0.001;"] + edge + ["    #0.001;"] + release_clock + ["    #0.001;"] + release_rest
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def write_words(path, names, state):
    """One word a register, as $readmemh reads them: drawn from a seed, or set by name (the rest 0)."""
    if isinstance(state, int):
        draw = random.Random(state)
        words = [draw.getrandbits(32) for _ in names]
    else:
        unknown = set(state) - set(names)
        if unknown:
            raise PowerUpError(f"no register named {', '.join(sorted(unknown))}")
        words = [state.get(name, 0) for name in names]
    Path(path).write_text("".join(f"{word:08x}\n" for word in words))


def read_states(path):
    """{name: seed or {register: value}} from lines "name seed" or "name register=value ...", with # comments."""
    states = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *rest = line.split()
        if name in states or not rest:
            raise PowerUpError(f"{path}:{number}: expected a new name and a seed or register values, got {line!r}")
        if len(rest) == 1 and rest[0].isdigit():
            states[name] = int(rest[0])
            continue
        values = {}
        for pair in rest:
            register, _, value = pair.partition("=")
            if not register.isidentifier() or not value.isdigit() or register in values:
                raise PowerUpError(f"{path}:{number}: {pair!r} is not register=value")
            values[register] = int(value)
        states[name] = values
    if not states:
        raise PowerUpError(f"{path}: no power-up state")
    return states
