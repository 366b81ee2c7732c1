"""The routed modulator as kit cells in SPICE, each net's extracted capacitance lumped to ground."""

import argparse
import os
import re
import sys
from collections import Counter

from synth_spice import PORTS, SUPPLY, read_cells

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\].,;:{}=#]|\S")
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def statements(words):
    """Split tokens at semicolons; an escaped name never ends one."""
    current = []
    for word in words:
        if word == "endmodule":
            if current:
                raise NetlistError(f"unfinished statement {' '.join(current[:8])}")
            yield [word]
        elif word == ";":
            yield current
            current = []
        else:
            current.append(word)
    if current:
        raise NetlistError(f"text after the last statement: {' '.join(current[:10])}")


def name_of(word):
    return word[1:] if word.startswith("\\") else word


def net_ref(words, where):
    """A net in a connection: a name, or a name with one bit index."""
    if not words:
        return None
    if re.fullmatch(r"\d+'.*", words[0]):
        raise NetlistError(f"constant {words[0]} on {where}: tie cells expected")
    name = name_of(words[0])
    if len(words) == 1:
        return name
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{name}[{words[2]}]"
    raise NetlistError(f"unread connection {' '.join(words)} on {where}")


def read_verilog(text, top):
    """Ports (name -> direction, one entry a bit), instances and aliases of a flat structural netlist."""
    ports = {}
    instances = []
    aliases = []
    inside = False
    for words in statements(tokens(text)):
        if not words:
            continue
        if words[0] == "module":
            if len(words) < 2 or name_of(words[1]) != top:
                raise NetlistError(f"module {words[1:2]} is not {top}")
            inside = True
            continue
        if words[0] == "endmodule":
            inside = False
            continue
        if not inside:
            raise NetlistError(f"statement outside module {top}: {' '.join(words[:6])}")
        head = words[0]
        if head in ("input", "output", "inout", "wire"):
            rest = words[1:]
            bits = [None]
            if rest[:1] == ["["]:
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise NetlistError(f"unread range in {' '.join(words)}")
                high, low = int(rest[1]), int(rest[3])
                bits = range(min(high, low), max(high, low) + 1)
                rest = rest[5:]
            names = [name_of(w) for w in rest if w != ","]
            if head != "wire":
                for name in names:
                    for bit in bits:
                        ports[name if bit is None else f"{name}[{bit}]"] = head
            continue
        if head == "assign":
            if "=" not in words:
                raise NetlistError(f"unread assign {' '.join(words)}")
            split = words.index("=")
            aliases.append((net_ref(words[1:split], "assign"), net_ref(words[split + 1:], "assign")))
            continue
        if len(words) < 4 or words[2] != "(" or words[-1] != ")":
            raise NetlistError(f"unread statement {' '.join(words[:8])}")
        kind, name = head, name_of(words[1])
        pins = {}
        body = words[3:-1]
        position = 0
        while position < len(body):
            if body[position] == ",":
                position += 1
                continue
            if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
                raise NetlistError(f"unread connection list of {name}")
            pin = body[position + 1]
            depth, end = 0, position + 2
            for end in range(position + 2, len(body)):
                depth += {"(": 1, ")": -1}.get(body[end], 0)
                if depth == 0:
                    break
            if depth != 0:
                raise NetlistError(f"unbalanced connection {pin} of {name}")
            pins[pin] = net_ref(body[position + 3:end], f"{name}/{pin}")
            position = end + 1
        instances.append((name, kind, pins))
    if inside:
        raise NetlistError(f"module {top} has no endmodule")
    if not instances:
        raise NetlistError(f"no instances in module {top}")
    return ports, instances, aliases


def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(text):
    """Total capacitance of each net in farads, from the *D_NET lines."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise NetlistError("no *C_UNIT in the SPEF")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not words[0].startswith("*"):
                raise NetlistError(f"unread name map line: {line}")
            names[words[0]] = spef_name(words[1])
    caps = {}
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            words = line.split()
            if len(words) != 3:
                raise NetlistError(f"unread line: {line}")
            key = words[1]
            if key.startswith("*"):
                if key not in names:
                    raise NetlistError(f"{key} not in the name map")
                net = names[key]
            else:
                net = spef_name(key)
            try:
                value = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"unread capacitance: {line}")
            if net in caps:
                raise NetlistError(f"net {net} twice in the SPEF")
            caps[net] = value
    if not caps:
        raise NetlistError("no *D_NET in the SPEF")
    return caps


def port_node(name):
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return f"{bit.group(1)}{bit.group(2)}" if bit else name


def build(verilog, spef, cells, top, subckt):
    ports, instances, aliases = read_verilog(verilog, top)
    if sorted(port_node(p) for p in ports) != sorted(PORTS):
        raise NetlistError(f"unexpected ports {sorted(ports)}")
    caps = read_spef(spef)

    # aliases: one node for both names, the port's name if either is one
    alias = {}
    for left, right in aliases:
        keep, drop = (left, right) if left in ports else (right, left)
        if drop in ports:
            raise NetlistError(f"ports {left} and {right} joined")
        alias[drop] = keep

    def resolve(net):
        while net in alias:
            net = alias[net]
        return net

    nodes = {port: port_node(port) for port in ports}
    used = set(nodes.values()) | {"vdd", "vss"}

    def node(net):
        net = resolve(net)
        if net not in nodes:
            clean = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
            if not clean or not clean[0].isalpha():
                clean = "n" + clean
            candidate, number = clean, 1
            while candidate.lower() in {u.lower() for u in used}:
                number += 1
                candidate = f"{clean}_{number}"
            nodes[net] = candidate
            used.add(candidate)
        return nodes[net]

    lines, kinds, terminals = [], Counter(), Counter()
    for name, kind, pins in instances:
        if kind not in cells:
            raise NetlistError(f"cell {name} of type {kind} not in the kit's SPICE file")
        extra = set(pins) - set(cells[kind])
        if extra:
            raise NetlistError(f"pins {sorted(extra)} of {name} not in the kit's {kind}")
        row = []
        for pin in cells[kind]:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
            elif pins.get(pin) is None:
                # an unconnected output, as the kit's cells name them
                if pin not in ("Q", "Q_N", "X", "Y", "HI", "LO", "COUT", "SUM", "GCLK"):
                    raise NetlistError(f"input {pin} of {name} unconnected")
                row.append(f"open_{len(lines)}_{pin.lower()}")
            else:
                row.append(node(pins[pin]))
                terminals[resolve(pins[pin])] += 1
        lines.append(f"x{len(lines)} {' '.join(row)} {kind}")
        kinds[kind] += 1

    for port in ports:
        terminals[resolve(port)] += 1
    unknown = sorted(net for net in caps if resolve(net) not in terminals)
    if unknown:
        raise NetlistError(f"{len(unknown)} SPEF nets not in the netlist, such as {unknown[0]}")
    joined = Counter()
    for net, value in caps.items():
        joined[resolve(net)] += value
    caps = joined
    missing = sorted(net for net, count in terminals.items() if count > 1 and net not in caps)
    if missing:
        raise NetlistError(f"{len(missing)} nets without extracted capacitance, such as {missing[0]}")

    capacitors = []
    for net, value in sorted(caps.items(), key=lambda item: node(item[0])):
        if value > 0:
            capacitors.append(f"c{len(capacitors)} {node(net)} vss {value:.4e}")
    total = sum(caps.values())
    clock = sum(count for kind, count in kinds.items() if re.search(r"__clk(buf|inv)", kind))
    summary = ", ".join(f"{count} {kind.split('__')[-1]}" for kind, count in sorted(kinds.items()))
    text = [f"* {len(lines)} cells of sky130_fd_sc_hd, {clock} of them clock buffers and inverters",
            "* fill and tap cells hold no devices and are left out",
            f"* {len(capacitors)} nets' extracted capacitance, {total * 1e12:.3f} pF in all, lumped to ground",
            f"* {summary}",
            f".subckt {subckt} {' '.join(PORTS)} vdd vss"]
    text += lines + capacitors + [".ends", ""]
    return "\n".join(text), len(lines), clock, total


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    results = "build/flow/results/sky130hd/ddpm_mod/base"
    parser = argparse.ArgumentParser()
    parser.add_argument("--verilog", default=f"{results}/6_final.v")
    parser.add_argument("--spef", default=f"{results}/6_final.spef")
    parser.add_argument("--cells", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--out", default="build/flow/ddpm_mod_routed.spice")
    parser.add_argument("--top", default="ddpm_mod")
    args = parser.parse_args()
    try:
        verilog = open(args.verilog).read()
        spef = open(args.spef).read()
    except OSError as error:
        sys.exit(f"routed_spice.py: {error}")
    try:
        text, count, clock, total = build(verilog, spef, read_cells(args.cells), args.top, f"{args.top}_routed")
    except NetlistError as error:
        sys.exit(f"routed_spice.py: {error}")
    header = f"* generated by scripts/routed_spice.py from {args.verilog} and {args.spef}, do not edit\n"
    with open(args.out, "w") as out:
        out.write(header + text)
    print(f"{args.out}: {count} cells, {clock} in the clock tree, {total * 1e12:.3f} pF of wiring")


if __name__ == "__main__":
    main()
