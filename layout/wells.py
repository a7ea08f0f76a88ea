"""The drawn core's n-wells and their junctions to the substrate, added to its extraction.

Usage: python3 layout/wells.py GDS EXTRACTED OUT --bias NET=V1:V2 [--bias NET=V1:V2 ...] [--substrate VSS]

The extraction (signoff extract: Magic, capacitance only) and the kit's MOS models leave out each n-well's
junction to the substrate. This script measures each n-well on GDS (NWell merged: area and perimeter) and
finds its net as layout/rules.py does (well_nets: from its n+ taps up the metal stack to the labels), then
writes OUT: EXTRACTED as it is, with one capacitor a well from the well's net to the substrate net, before
the subcircuit's .ends.

A well's net in the extraction: its label's name where its tap net is labelled; an unlabelled one (the input
pair's TAIL) is the one PMOS bulk net of the extraction, among those no label names, whose gate area (w x l
summed) equals the well's (GatPoly over Activ inside it) within 1 %.

The junction is the kit's n-well-to-substrate figures (the kit has no plain n-well diode): in
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib, subcircuit ddnwpsub (the isolation tub's n-well
to the p-substrate) at xd = 0, 27 C (the models' tnom):
  doutcaparea_mod   cj = 70.13 aF/um2, mj = 0.3874, vj = 0.3357 V over the well's area;
                    cjsw = 471.3008 aF/um, mjsw = 0.2842892, php = 0.6372219 V over its perimeter;
  doutcapcorner_mod cjsw = 389.8354 aF/um, mjsw = 0.3029153, php = 0.51 V over pj = 14.4 um a well.
(tests/test_wells.py reads them from that file.) The sign-off tool takes into a netlist of its own only kit
devices, resistors and capacitors of a fixed value, so each junction is a fixed capacitor: the charge that
the junction takes between the two ends of the well's reverse bias range (--bias, well above substrate)
over that range, Q(V) = C0 phi / (1 - m) ((1 + V / phi)^(1 - m) - 1) for each of the three parts: the
charge a full-scale step moves through it. Every well must have a bias range.

Prints one line a well, then the file written; exits 0, or 2 on a missing, unreadable or inconsistent input
(then OUT is not written).
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules  # noqa: E402  (the well and net tracing of the project's own rule counts)

import klayout.db as db  # noqa: E402

KIT_FILE = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
# (part, C0 per unit: F/um2 for the area, F/um for an edge, grading m, built-in potential phi in V), ddnwpsub
AREA = ("doutcaparea_mod cj", 70.13e-18, 0.3874, 0.3357)
EDGE = ("doutcaparea_mod cjsw", 471.3008e-18, 0.2842892, 0.6372219)
CORNER = ("doutcapcorner_mod cjsw", 389.8354e-18, 0.3029153, 0.51)
CORNER_UM = 14.4           # ddnwpsub's doutcapcorner instance: pj = mf * 14.4 (um) a well
GATE_MATCH = 0.01          # an unlabelled well's PMOS gate area against its net's in the extraction
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class WellError(RuntimeError):
    """An input that can't give each well a net, a size and a bias."""


def charge(c0, m, phi, v):
    """Charge (C) of a junction part of zero-bias capacitance c0 (F), grading m, built-in phi (V), at a
    reverse bias v (V) from zero bias."""
    return c0 * phi / (1.0 - m) * ((1.0 + v / phi) ** (1.0 - m) - 1.0)


def capacitance(area_um2, perimeter_um, low, high):
    """The well's junction capacitance (F) taken as a fixed one over the reverse bias range low..high (V): the
    charge between the two ends over the range; at low == high, the small-signal capacitance there."""
    if not 0.0 <= low <= high:
        raise WellError(f"bias range {low:g}..{high:g} V: a well's reverse bias runs from 0 V up")
    parts = [(AREA[1] * area_um2, AREA[2], AREA[3]), (EDGE[1] * perimeter_um, EDGE[2], EDGE[3]),
             (CORNER[1] * CORNER_UM, CORNER[2], CORNER[3])]
    if high == low:
        return sum(c0 * (1.0 + low / phi) ** (-m) for c0, m, phi in parts)
    return sum(charge(c0, m, phi, high) - charge(c0, m, phi, low) for c0, m, phi in parts) / (high - low)


def number(text):
    """A SPICE number with its scale suffix (9u, 1.2e-6, 3meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise WellError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def read_extraction(text):
    """(cell, nodes, {bulk net: PMOS gate area um2}) of the one subcircuit in an extracted netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1 or len(subckts[0]) < 2:
        raise WellError(f"{len(subckts)} subcircuits where the extraction holds one")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise WellError("the subcircuit has no .ends")
    cell, nodes, gates = subckts[0][1], set(subckts[0][2:]), {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        plain = [w for w in words if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if words[0][0].lower() == "x" and len(plain) >= 6:
            nodes.update(plain[1:5])
            if "pmos" in plain[5].lower():
                try:
                    area = number(params["w"]) * number(params["l"]) * 1e12 * number(params.get("m", "1"))
                except KeyError:
                    raise WellError(f"a PMOS with no w or l: {line}") from None
                gates[plain[4]] = gates.get(plain[4], 0.0) + area
        elif words[0][0].lower() in "rcd" and len(plain) >= 3:
            nodes.update(plain[1:3])
    return cell, nodes, gates


def measure(gds):
    """[(net key, label name or None, area um2, perimeter um, PMOS gate area um2, box)] for each n-well."""
    if not os.path.isfile(gds):
        raise WellError(f"no such file: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise WellError(f"can't read {gds}: {error}") from None
    if layout.top_cell() is None:
        raise WellError(f"no single top cell in {gds}")
    gates = rules.region(layout, "GatPoly") & rules.region(layout, "Activ")
    dbu = layout.dbu
    wells = []
    for polygon, key, tapped in rules.well_nets(layout):
        if not tapped:
            raise WellError(f"the n-well at {polygon.bbox().to_dtype(dbu)} um has no n+ tap: no net")
        gate = (gates & db.Region(polygon)).area() * dbu * dbu
        wells.append((key, key[1] if key[0] == "label" else None, polygon.area() * dbu * dbu,
                      polygon.perimeter() * dbu, gate, polygon.bbox().to_dtype(dbu)))
    if not wells:
        raise WellError(f"no n-well in {gds}")
    return wells


def name_nets(wells, nodes, gates):
    """{net key: net name in the extraction}."""
    names = {}
    for key, label, *_ in wells:
        if label is not None:
            if label not in nodes:
                raise WellError(f"the well's label {label} is no net of the extraction")
            names[key] = label
    free = {net: area for net, area in gates.items() if net not in names.values()}
    for key in {key for key, label, *_ in wells if label is None}:
        area = sum(w[4] for w in wells if w[0] == key)
        match = [net for net, gate in free.items() if area > 0 and abs(gate - area) <= GATE_MATCH * area]
        if len(match) != 1:
            nets = ", ".join(f"{net} {gate:.2f}" for net, gate in sorted(free.items())) or "none"
            raise WellError(f"an unlabelled well ({area:.2f} um2 of PMOS gates) matches {len(match)} PMOS bulk nets "
                            f"of the extraction ({nets})")
        names[key] = match[0]
        del free[match[0]]
    return names


def parse_bias(items):
    """{net: (low, high)} from NET=V1:V2 items."""
    bias = {}
    for item in items:
        match = re.fullmatch(r"([^=\s]+)=([^:]+):(.+)", item)
        if not match:
            raise WellError(f"--bias {item}: not NET=V1:V2")
        try:
            low, high = float(match[2]), float(match[3])
        except ValueError:
            raise WellError(f"--bias {item}: not NET=V1:V2") from None
        bias[match[1]] = (min(low, high), max(low, high))
    return bias


def build(gds, extracted, bias, substrate="VSS"):
    """(OUT's text, one report line a well)."""
    if not os.path.isfile(extracted):
        raise WellError(f"no such file: {extracted}")
    with open(extracted) as handle:
        text = handle.read()
    cell, nodes, gates = read_extraction(text)
    if substrate not in nodes:
        raise WellError(f"the substrate net {substrate} is no net of {cell}")
    wells = measure(gds)
    names = name_nets(wells, nodes, gates)
    unused = set(bias) - set(names.values())
    if unused:
        raise WellError(f"--bias for {', '.join(sorted(unused))}: no n-well on that net")
    lines, report = [], []
    for index, (key, label, area, perimeter, gate, box) in enumerate(wells):
        net = names[key]
        if net not in bias:
            raise WellError(f"no --bias for the n-well on {net}")
        low, high = bias[net]
        value = capacitance(area, perimeter, low, high)
        where = f"({box.left:.2f}, {box.bottom:.2f})-({box.right:.2f}, {box.top:.2f}) um"
        lines.append(f"* n-well {where}: {area:.2f} um2, {perimeter:.2f} um of edge, {gate:.2f} um2 of PMOS gates; "
                     f"net {net}{' (its label)' if label else ' (by its PMOS gate area)'}; reverse bias "
                     f"{low:g}..{high:g} V")
        lines.append(f"Cnw{index} {net} {substrate} {value:.6g}")
        report.append(f"n-well {index} on {net}: {area:.2f} um2, {perimeter:.2f} um, bias {low:g}..{high:g} V: "
                      f"{value * 1e15:.2f} fF")
    head = [f"* Generated by layout/wells.py (make pex) from {extracted} and {gds}: do not edit.",
            f"* {cell} as extracted, and each n-well's junction to the substrate ({substrate}) as a fixed",
            "* capacitor from the kit's figures (diodes.lib, ddnwpsub at xd = 0: doutcaparea_mod cj, mj, vj, cjsw,",
            "* mjsw, php; doutcapcorner_mod cjsw, mjsw, php over 14.4 um), 27 C, the charge over the well's bias",
            "* range over that range."]
    body = text.splitlines()
    end = max(i for i, line in enumerate(body) if line.lower().startswith(".ends"))
    out = head + body[:end] + ["* ---- n-well junctions (layout/wells.py)"] + lines + body[end:]
    return "\n".join(out) + "\n", report


def main(argv):
    parser = argparse.ArgumentParser(prog="wells.py", description="n-well junctions added to an extraction")
    parser.add_argument("gds")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--bias", action="append", default=[], metavar="NET=V1:V2")
    parser.add_argument("--substrate", default="VSS")
    args = parser.parse_args(argv[1:])
    try:
        text, report = build(args.gds, args.extracted, parse_bias(args.bias), args.substrate)
    except (WellError, OSError, RuntimeError) as error:     # never a netlist from a wrong input
        print(f"wells.py: {error}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    for line in report:
        print(line)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
