#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUBCKT = "jacur_sar_cells"
TOP = "jacur_sar"
PORTS = ["vdd", "vss", "clk", "rst_n", "cal_req", "cmp", "act", "cal_sat", "cal_done", "eq", "cal",
         "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "act_eff"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


# KIT SPICE
def kit_cells(text):
    """Pin order and transistor count of every .subckt in the kit's SPICE."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"kit SPICE: .subckt line without a name: {line!r}")
            name = words[1]
            cells[name] = {"pins": [w for w in words[2:] if "=" not in w], "transistors": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm" and any("fet" in w for w in words[1:]):
            cells[name]["transistors"] += 1
    return cells


# YOSYS JSON
def node_name(text):
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_node(name, offset, width):
    """trim[5], or bit 5 of a six-bit trim, becomes trim5."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if match:
        return match.group(1) + match.group(2)
    return name if width == 1 else f"{name}{offset}"


def top_module(netlist, top):
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise NetlistError("no 'modules' in the netlist: not a Yosys JSON netlist")
    module = netlist["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"no module {top} in the netlist")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}'")
    return module


def bit_list(bits, where):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{where}: no bits")
    for bit in bits:
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to the constant {bit!r} (map constants to conb cells)")
        if not isinstance(bit, int):
            raise NetlistError(f"{where}: bit {bit!r} is not a net")
    return bits


def translate(netlist, kit, top=TOP):
    module = top_module(netlist, top)

    # ports to the subcircuit's nodes
    names = {}
    inputs = set()
    outputs = {}
    for port, data in module["ports"].items():
        bits = bit_list(data.get("bits"), f"port {port}")
        offset = data.get("offset", 0)
        for index, bit in enumerate(bits):
            node = port_node(port, offset + index, len(bits))
            if node not in PORTS:
                raise NetlistError(f"port {port} (node {node}) is not a port of {SUBCKT}")
            if bit in names:
                raise NetlistError(f"port {node} is wired straight to port {names[bit]}")
            names[bit] = node
            if data.get("direction") == "input":
                inputs.add(bit)
            elif data.get("direction") == "output":
                outputs[bit] = node
            else:
                raise NetlistError(f"port {port} is neither input nor output")
    missing = [p for p in PORTS if p not in SUPPLY.values() and p not in names.values()]
    if missing:
        raise NetlistError(f"{top} lacks the ports {', '.join(missing)}")

    # cells, checked against the kit
    drivers = {bit: "a port" for bit in inputs}
    loads = []
    calls = []
    transistors = 0
    for index, (cell, data) in enumerate(module["cells"].items()):
        kind = data.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell}: {kind} is not in the kit SPICE")
        pins = kit[kind]["pins"]
        connections = data.get("connections")
        directions = data.get("port_directions")
        if not isinstance(connections, dict) or not isinstance(directions, dict):
            raise NetlistError(f"cell {cell}: no connections or port directions")
        extra = [p for p in connections if p not in pins]
        if extra:
            raise NetlistError(f"cell {cell} ({kind}): pins {', '.join(extra)} are not in the kit SPICE")
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell} ({kind}): pin {pin} is unconnected")
            bits = bit_list(connections[pin], f"cell {cell} ({kind}) pin {pin}")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell} ({kind}): pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"cell {cell} ({kind}): pin {pin} drives a net that {drivers[bit]} drives")
                drivers[bit] = f"cell {cell}"
            elif directions.get(pin) == "input":
                loads.append((bit, f"cell {cell} ({kind}) pin {pin}"))
            else:
                raise NetlistError(f"cell {cell} ({kind}): pin {pin} has no direction")
            nodes.append(bit)
        calls.append((f"x{index}", nodes, kind))
        transistors += kit[kind]["transistors"]

    for bit, where in loads:
        if bit not in drivers:
            raise NetlistError(f"{where} is unconnected: nothing drives its net")
    for bit, node in outputs.items():
        if bit not in drivers:
            raise NetlistError(f"output {node} is unconnected: nothing drives it")

    # internal nets by their Yosys names where they are public
    for net, data in module.get("netnames", {}).items():
        if data.get("hide_name"):
            continue
        for index, bit in enumerate(data.get("bits", [])):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{data.get('offset', 0) + index}" if len(data["bits"]) > 1 else ""
                names[bit] = "n_" + node_name(net) + suffix
    used = set(names.values())
    if len(used) != len(names):
        raise NetlistError("two nets got the same node name")

    def node(item):
        if isinstance(item, str):
            return item
        if item not in names:
            name = f"n{item}"
            while name in used:
                name += "_"
            names[item] = name
            used.add(name)
        return names[item]

    lines = [f".subckt {SUBCKT} {' '.join(PORTS)}"]
    lines += [f"{name} {' '.join(node(n) for n in nodes)} {kind}" for name, nodes, kind in calls]
    lines.append(f".ends {SUBCKT}")
    return lines, len(calls), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write {SUBCKT} from a Yosys JSON netlist of {TOP}.")
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("kit", type=Path, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        try:
            netlist = json.loads(args.netlist.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.netlist} is not JSON: {error}") from None
        kit = kit_cells(args.kit.read_text())
        if not kit:
            raise NetlistError(f"no .subckt in {args.kit}")
        lines, count, transistors = translate(netlist, kit)
    except (NetlistError, OSError) as error:
        print(f"sar_cells: {error}", file=sys.stderr)
        return 1

    # write through a temporary file, so a failed run leaves no output for make to trust
    head = [f"* {SUBCKT}: generated by scripts/sar_cells.py from {args.netlist} (Yosys, flow/sar_cells.ys)",
            f"* {count} cells of {args.kit.name}, {transistors} transistors", ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    temporary = args.output.with_name(args.output.name + ".tmp")
    temporary.write_text("\n".join(head + lines) + "\n")
    temporary.replace(args.output)
    print(f"sar_cells: {args.output}, {count} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
