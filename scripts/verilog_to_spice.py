#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_kit_pins(spice_text):
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt found in the kit netlist")
    return pins


def read_kit_outputs(verilog_text):
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", verilog_text, re.S):
        name, body = match.group(1), match.group(3)
        names = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", body):
            names.update(part.strip() for part in declaration.group(1).split(","))
        outputs[name] = names
    if not outputs:
        raise NetlistError("no module found in the kit verilog")
    return outputs


def unescape(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:].strip()
    return token


def net_name(token):
    token = unescape(token)
    if re.fullmatch(r"\d+'[bhdo][0-9a-fA-FxXzZ]+", token):
        raise NetlistError(f"constant {token} on a cell pin, use a tie cell")
    if not re.fullmatch(r"[A-Za-z_][\w$]*(\[\d+\]\w*)?", token):
        raise NetlistError(f"unsupported net expression {token!r}")
    return re.sub(r"\[(\d+)\]", r"_\1", token).lower()


def instance_name(token):
    # the flow's synthesis names a flop after its output and its Yosys cell type
    # (count[0]$_DFF_PN0_). It takes the name that make synth gives it (count[0]_reg),
    # so that both views name their flops alike.
    token = unescape(token)
    token = re.sub(r"\$_[A-Z]+_[A-Z0-9]*_$", "_reg", token)
    return net_name(token)


def parse_module(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    name, port_list, body = modules[0]

    # two Verilog names on one SPICE name would short two nets or drop a cell
    sources = {net_name: {}, instance_name: {}}

    def converted(token, rename):
        result = rename(token)
        original = unescape(token)
        if sources[rename].setdefault(result, original) != original:
            raise NetlistError(f"{sources[rename][result]!r} and {original!r} both become {result}")
        return result

    ports = [converted(port, net_name) for port in port_list.split(",")]

    statements = [s.strip() for s in body.split(";") if s.strip()]
    instances = []
    for statement in statements:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if "=" in statement:
                raise NetlistError(f"net assignment in a declaration: {statement}")
            continue
        if keyword == "assign":
            raise NetlistError(f"assign left in the netlist: {statement}")
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise NetlistError(f"cannot read statement: {statement}")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            pins[pin] = converted(net, net_name) if net.strip() else None
        instances.append((cell, converted(instance, instance_name), pins))
    return name, ports, instances


def convert(verilog_text, kit_spice_text, kit_verilog_text, port_order):
    kit_pins = read_kit_pins(kit_spice_text)
    kit_outputs = read_kit_outputs(strip_comments(kit_verilog_text))
    name, ports, instances = parse_module(verilog_text)

    expected = set(ports) | set(SUPPLY_PINS.values())
    if set(port_order) != expected or len(port_order) != len(expected):
        raise NetlistError(f"port order {port_order} does not match module ports {sorted(expected)}")

    lines = [f".subckt {name} {' '.join(port_order)}"]
    emitted = set()
    for cell, instance, pins in instances:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} is not in the kit netlist")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY_PINS:
                if pins.get(pin) not in (None, SUPPLY_PINS[pin]):
                    raise NetlistError(f"supply pin {pin} of {instance} ({cell}) is on {pins[pin]}")
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                nodes.append(pins[pin])
            elif pin in kit_outputs.get(cell, ()):
                nodes.append(f"nc_{instance}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
        unknown = set(pins) - set(kit_pins[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has pins {sorted(unknown)} not in the kit subcircuit")
        spice_name = f"x{instance.strip('_')}"
        if spice_name in emitted:
            raise NetlistError(f"two instances are named {spice_name}")
        emitted.add(spice_name)
        lines.append(f"{spice_name} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="flat Yosys or OpenROAD netlist on SG13G2 standard cells to a SPICE subcircuit "
                    "in the kit pin order")
    parser.add_argument("netlist")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--kit-verilog", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            verilog_text = handle.read()
        with open(args.kit_spice) as handle:
            kit_spice_text = handle.read()
        with open(args.kit_verilog) as handle:
            kit_verilog_text = handle.read()
        spice = convert(verilog_text, kit_spice_text, kit_verilog_text, args.ports.split())
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
