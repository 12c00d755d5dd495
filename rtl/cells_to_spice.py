#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cells_to_spice.py         mapped sequencer netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

SUBCKT_NAME  = "sequencer"
SUBCKT_PORTS = ["en", "clk", "pwr", "hold", "run", "ready"]
SUPPLIES     = {"VDD": "vdd", "VSS": "vss"}

KIT_CELLS  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------------------

def read_kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE netlist."""
    pins = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        while index < len(lines) and lines[index].startswith("+"):
            line += " " + lines[index][1:]
            index += 1
        words = line.split()
        if len(words) < 2:
            raise ConversionError(f"{path}: .subckt line without a name: {line!r}")
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise ConversionError(f"{path}: no .subckt found")
    return pins


def read_kit_outputs(path):
    """Output pins of every module in the kit's Verilog models."""
    outputs = {}
    text = strip_comments(open(path).read())
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(2)
        found = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", body):
            words = declaration.group(1).replace(",", " ").split()
            found.update(word for word in words if re.fullmatch(r"[A-Za-z_]\w*", word)
                         and word not in ("reg", "wire", "logic"))
        outputs[name] = found
    if not outputs:
        raise ConversionError(f"{path}: no module found")
    return outputs


# ------------------------------------------------------------------------------
# Mapped netlist
# ------------------------------------------------------------------------------

def strip_comments(text):
    # one pass, so that a line comment of asterisks opens no block comment
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][\w$]*)
    | (?P<symbol>[()\[\]{};:,.#=])
    """, re.X)


def tokenize(text, path):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"{path}: cannot read {text[position:position + 20]!r} (line {line})")
        position = match.end()
        if match.lastgroup != "space":
            tokens.append((match.lastgroup, match.group()))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "")

    def take(self, expected=None):
        kind, value = self.peek()
        if kind == "end":
            raise ConversionError(f"{self.path}: unexpected end of file")
        if expected is not None and value != expected:
            raise ConversionError(f"{self.path}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind == "name":
            return value
        if kind == "escaped":
            return value[1:]
        raise ConversionError(f"{self.path}: expected a name, found {value!r}")

    def net(self):
        """A scalar net or one bit of a vector; anything else cannot be mapped."""
        kind, value = self.peek()
        if kind == "constant" or kind == "number":
            raise ConversionError(f"{self.path}: constant {value!r} on a cell pin; "
                                  "map constants to tie cells (hilomap) before conversion")
        if value == "{":
            raise ConversionError(f"{self.path}: concatenation on a cell pin cannot be mapped")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            kind, bit = self.take()
            if kind != "number":
                raise ConversionError(f"{self.path}: bit select {name}[{bit} is not a constant bit")
            if self.peek()[1] == ":":
                raise ConversionError(f"{self.path}: part select of {name} on a cell pin cannot be mapped")
            self.take("]")
            return (name, int(bit))
        return (name, None)

    def skip_statement(self):
        while self.take()[1] != ";":
            pass


def parse_netlist(path):
    text = strip_comments(open(path).read())
    parser = Parser(tokenize(text, path), path)
    modules = []
    while parser.peek()[0] != "end":
        kind, value = parser.take()
        if value != "module":
            raise ConversionError(f"{path}: expected 'module', found {value!r}")
        modules.append(parse_module(parser))
    if len(modules) != 1:
        names = ", ".join(module["name"] for module in modules) or "none"
        raise ConversionError(f"{path}: expected one flattened module, found {len(modules)} ({names})")
    return modules[0]


def parse_module(parser):
    module = {"name": parser.identifier(), "ports": [], "directions": {},
              "widths": {}, "cells": []}
    parser.take("(")
    while parser.peek()[1] != ")":
        module["ports"].append(parser.identifier())
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    while True:
        kind, value = parser.peek()
        if value == "endmodule":
            parser.take()
            return module
        if value in ("input", "output", "inout", "wire"):
            parse_declaration(parser, module)
        elif value == "assign":
            start = parser.index
            parser.skip_statement()
            statement = " ".join(token[1] for token in parser.tokens[start:parser.index])
            raise ConversionError(f"{parser.path}: cannot map {statement!r}; "
                                  "buffer port feedthroughs in synthesis (insbuf)")
        elif kind in ("name", "escaped"):
            module["cells"].append(parse_cell(parser))
        else:
            raise ConversionError(f"{parser.path}: cannot map statement starting with {value!r}")


def parse_declaration(parser, module):
    direction = parser.take()[1]
    width = None
    if parser.peek()[1] == "[":
        parser.take("[")
        high = int(parser.take()[1])
        parser.take(":")
        low = int(parser.take()[1])
        parser.take("]")
        width = (min(high, low), max(high, low))
    while True:
        name = parser.identifier()
        if direction != "wire":
            module["directions"][name] = direction
        if width is not None or name not in module["widths"]:
            module["widths"][name] = width
        if parser.peek()[1] == "=":
            raise ConversionError(f"{parser.path}: assignment in the declaration of {name} cannot be mapped")
        if parser.take()[1] == ";":
            return


def parse_cell(parser):
    cell_type = parser.identifier()
    if parser.peek()[1] == "#":
        raise ConversionError(f"{parser.path}: parameterised instance of {cell_type} cannot be mapped")
    name = parser.identifier()
    parser.take("(")
    pins = {}
    while parser.peek()[1] != ")":
        if parser.peek()[1] != ".":
            raise ConversionError(f"{parser.path}: instance {name} connects pins by position; "
                                  "only named connections can be mapped")
        parser.take(".")
        pin = parser.identifier()
        parser.take("(")
        pins[pin] = None if parser.peek()[1] == ")" else parser.net()
        parser.take(")")
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return {"type": cell_type, "name": name, "pins": pins}


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def node_names(module):
    """SPICE node of every declared net bit, checked for collisions."""
    nodes = {}
    owners = {}
    for name, width in module["widths"].items():
        bits = [None] if width is None else range(width[0], width[1] + 1)
        for bit in bits:
            node = spice_name(name) if bit is None else f"{spice_name(name)}_{bit}"
            if node.lower() in SUPPLIES.values() and name not in SUBCKT_PORTS:
                raise ConversionError(f"net {name} would become the supply node {node}")
            if node.lower() in owners:
                raise ConversionError(f"nets {owners[node.lower()]} and {name} both become node {node}")
            owners[node.lower()] = name
            nodes[(name, bit)] = node
    return nodes


def convert(netlist_path, cells_path, models_path):
    kit_pins = read_kit_pins(cells_path)
    kit_outputs = read_kit_outputs(models_path)
    module = parse_netlist(netlist_path)

    if module["name"] != SUBCKT_NAME:
        raise ConversionError(f"{netlist_path}: module is {module['name']}, expected {SUBCKT_NAME}")
    if sorted(module["ports"]) != sorted(SUBCKT_PORTS):
        raise ConversionError(f"{netlist_path}: ports {' '.join(module['ports'])}, "
                              f"expected {' '.join(SUBCKT_PORTS)}")
    for port in SUBCKT_PORTS:
        if module["widths"].get(port) is not None:
            raise ConversionError(f"{netlist_path}: port {port} is a vector")
    if not module["cells"]:
        raise ConversionError(f"{netlist_path}: no cells")

    nodes = node_names(module)
    lines = []
    for cell in module["cells"]:
        if cell["type"] not in kit_pins:
            raise ConversionError(f"instance {cell['name']}: {cell['type']} is not a cell of {cells_path}")
        order = kit_pins[cell["type"]]
        unknown = set(cell["pins"]) - set(order)
        if unknown:
            raise ConversionError(f"instance {cell['name']}: {cell['type']} has no pin "
                                  f"{', '.join(sorted(unknown))} in {cells_path}")
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                if pin in cell["pins"]:
                    raise ConversionError(f"instance {cell['name']}: supply pin {pin} is connected in the netlist")
                connections.append(SUPPLIES[pin])
                continue
            net = cell["pins"].get(pin)
            if net is None:
                if pin not in kit_outputs.get(cell["type"], set()):
                    raise ConversionError(f"instance {cell['name']}: input {pin} of {cell['type']} is unconnected")
                connections.append(f"{spice_name(cell['name'])}_{pin}_open")
                continue
            if net not in nodes:
                shown = net[0] if net[1] is None else f"{net[0]}[{net[1]}]"
                raise ConversionError(f"instance {cell['name']}: net {shown} is not declared")
            connections.append(nodes[net])
        lines.append(f"X{spice_name(cell['name'])} {' '.join(connections)} {cell['type']}")

    rule = "* " + "-" * 78
    counts = {}
    for cell in module["cells"]:
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    header = [
        rule,
        "* sequencer_cells.spice     generated by rtl/cells_to_spice.py, do not edit",
        rule,
        f"* from {netlist_path}, {len(module['cells'])} kit cells",
        "",
        f".subckt {SUBCKT_NAME} {' '.join(SUBCKT_PORTS)} vdd vss",
    ]
    footer = [f".ends {SUBCKT_NAME}", ""]
    return "\n".join(header + lines + footer)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the mapped sequencer as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="flattened Verilog netlist written by Yosys")
    parser.add_argument("--cells", help="kit SPICE netlist (default: from PDK_ROOT)")
    parser.add_argument("--models", help="kit Verilog models, for pin directions (default: from PDK_ROOT)")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if (arguments.cells is None or arguments.models is None) and not pdk_root:
        print("cells_to_spice: PDK_ROOT is not set and --cells or --models is missing", file=sys.stderr)
        return 1
    cells = arguments.cells or os.path.join(pdk_root, KIT_CELLS)
    models = arguments.models or os.path.join(pdk_root, KIT_MODELS)

    try:
        text = convert(arguments.netlist, cells, models)
    except (ConversionError, OSError, ValueError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
