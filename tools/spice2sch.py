#!/usr/bin/env python3
"""Type out the xschem schematic of a regular array from its SPICE subcircuit: the R-2R ladder and the trim DAC only.

Usage: spice2sch.py CELL.cir CELL.sch     (CELL: iselda_ladder or iselda_trimdac)

The ladder (xschem/src/iselda_ladder.cir, itself typed out by tools/ladder_gen.py) and the trim DAC
(xschem/src/iselda_trimdac.cir, its unit sinks and switches) are rows of like devices, with the reason for each
size in a comment line ('* ...') just above the device.  This script places every device on a grid, ties each
of its pins to a net label, turns the ports into ipin/iopin symbols in the subcircuit's order, and copies each
device's comment beside it, so that the xschem netlist of the schematic is the subcircuit.  The .sch it writes
is generated: it says so in its first text object.  The irregular leaves (iselda_buf, iselda_bias, iselda_lsup,
iselda_lsdn) are drawn by hand in xschem, their .sch being their source; this script refuses them.
"""
import re
import sys
from pathlib import Path

KIT = "sg13g2_pr"
# model -> (symbol, pin names in the order of the symbol's pins, attribute template)
SYMBOLS = {
    "sg13_hv_nmos": (f"{KIT}/sg13_hv_nmos.sym", ["D", "G", "S", "B"], (20, 30)),
    "sg13_hv_pmos": (f"{KIT}/sg13_hv_pmos.sym", ["D", "G", "S", "B"], (20, 30)),
    "sg13_lv_nmos": (f"{KIT}/sg13_lv_nmos.sym", ["D", "G", "S", "B"], (20, 30)),
    "sg13_lv_pmos": (f"{KIT}/sg13_lv_pmos.sym", ["D", "G", "S", "B"], (20, 30)),
    "rppd": (f"{KIT}/rppd.sym", ["P", "M"], None),
    "cap_cmim": (f"{KIT}/cap_cmim.sym", ["c0", "c1"], None),
    "cparasitic": (f"{KIT}/cap_cpara.sym", ["c0", "c1"], None),
}
SHAREDIR = Path("/usr/local/share/xschem/xschem_library/devices")
# the regular arrays that this script types out; every other leaf is drawn by hand
REGULAR = {"iselda_ladder", "iselda_trimdac"}


def kit_symbol_pins(symbol):
    """{pin name: (x, y)} read from the kit's symbol file."""
    import os
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem", symbol)
    pins = {}
    for line in path.read_text().split("\n"):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def parse(text):
    """(name, ports, [(comment, instance, nodes, model, params)]) of the one .subckt in the text."""
    lines, joined = text.split("\n"), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    name, ports, devices, comment, directions = None, [], [], [], {}
    for line in joined:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            body = stripped.lstrip("*").strip()
            match = re.match(r"pins?:\s*(.*)", body, re.I)
            if match:  # '* pins: IN=in OUT=out' sets a port's direction (default inout)
                directions.update(dict(word.split("=") for word in match[1].split()))
            elif name is not None:
                comment.append(body)
            continue
        words = stripped.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head[0] in "xmrc" and name is not None:
            params = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            if model not in SYMBOLS:
                raise SystemExit(f"{words[0]}: model {model} is not a kit device this script knows")
            nodes = plain[:-1]
            if model == "rppd":  # 'XR1 P M bulk rppd': the third node is the symbol's body attribute
                nodes, body = nodes[:2], nodes[2]
                params.append(f"body={body}")
            devices.append((" ".join(comment), words[0], nodes, model, params))
            comment = []
        else:
            raise SystemExit(f"cannot place line: {line}")
    if name is None:
        raise SystemExit("no .subckt found")
    return name, ports, devices, directions


def attributes(instance, model, params):
    values = dict(param.split("=", 1) for param in params)
    bare = instance[1:] if instance[0] in "Xx" else instance
    if model.startswith("sg13_"):
        keys = {"name": bare, "l": values.pop("l"), "w": values.pop("w"), "ng": values.pop("ng", "1"), "m": values.pop("m", "1"),
                "model": model, "spiceprefix": "X"}
    elif model == "rppd":
        keys = {"name": bare, "w": values.pop("w"), "l": values.pop("l"), "model": model, "body": values.pop("body"),
                "spiceprefix": "X", "b": values.pop("b", "0"), "m": values.pop("m", "1")}
    elif model == "cap_cmim":
        keys = {"name": bare, "model": model, "w": values.pop("w"), "l": values.pop("l"), "m": values.pop("m", "1"), "spiceprefix": "X"}
    else:
        keys = {"name": bare, "model": model, "C": values.pop("C", values.pop("c", None)), "spiceprefix": "X"}
    if values:
        raise SystemExit(f"{instance}: parameters {values} are not carried by the symbol")
    return " ".join(f"{key}={value}" for key, value in keys.items())


def schematic(text, source):
    name, ports, devices, directions = parse(text)
    if name not in REGULAR:
        raise SystemExit(f"{name}: not a regular array; its schematic is drawn by hand in xschem/{name}.sch")
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: generated by tools/spice2sch.py from {source}; edit that file, not this one}} 0 -200 0 0 0.4 0.4 {{}}")
    for index, port in enumerate(ports):
        kind = {"in": "ipin", "out": "opin"}.get(directions.get(port, "inout"), "iopin")
        out.append(f"C {{{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (comment, instance, nodes, model, params) in enumerate(devices):
        symbol, pin_names, _ = SYMBOLS[model]
        pins = kit_symbol_pins(symbol)
        if len(nodes) != len(pin_names):
            raise SystemExit(f"{instance}: {len(nodes)} nodes for {len(pin_names)} pins of {model}")
        x, y = (index % 6) * 600, (index // 6) * 300
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(instance, model, params)}}}")
        for pin, node in zip(pin_names, nodes):
            px, py = pins[pin]
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {1 if px > 0 else 0} {{name=l{index}_{pin} lab={node}}}")
        if comment:
            safe = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{safe}}} {x - 40} {y + 60} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.write_text(schematic(source.read_text(), source.as_posix()))


if __name__ == "__main__":
    main()
