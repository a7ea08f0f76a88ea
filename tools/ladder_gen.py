#!/usr/bin/env python3
"""Type out xschem/src/iselda_ladder.cir, the 8-bit R-2R ladder of ISELDA, from a few sizes.

Usage: python3 tools/ladder_gen.py [OUT.cir]   (default xschem/src/iselda_ladder.cir)

The ladder is regular, so this script writes it; the file it writes is generated, this script is the
hand-written source. Voltage-mode R-2R of rppd units, one instance a unit (each unit its own mismatch draw):
  - series R between ladder nodes N0..N7 (N7 = VLAD): one unit;
  - 2R legs: two units in series, from N_k to the switch node S_k;
  - termination 2R from N0 to VREFL through an always-on NMOS matched to the LSB leg's switch to VREFL;
  - switch NMOS by bit weight: Ron_k goes as 2^-k, so each node sees two equal branches and the switch
    resistance cancels exactly when Ron to VREFH equals Ron to VREFL (design review R10);
  - a hold node a gate on B_k / B_kB and the shifter's latch nodes XB_k / XBB_k (VDDA levels) and an hv
    inverter by weight drive each switch gate: the bits of a code change switch together (design review G10).
"""
import sys
from pathlib import Path

BITS = 8
# rppd unit: 3.5 um x 86 um = 301 um2, 260 ohm/sq -> ~6.4 kohm. The kit's card gives sigma(rsh) = 1.5 %um
# (smm_rsh), so sigma(R)/R = 1.5 % / sqrt(301) = 0.086 % and sigma(DNL) at the 127/128 carry (~114 unit sigmas)
# ~ 0.1 LSB (bench dnl, 30 seeds: 0.11 LSB). 6.4 kohm sets the ladder's output time constant (2.6 ns at tt into
# a full-Cox replica of the buffer's 72 um / 1 um input device, bench shifter) against the switch size below.
UNIT_W, UNIT_L = "3.5u", "86u"
# Switch to VREFH, MSB: NMOS 128 um / 0.45 um in 16 fingers; bit k gets 128 um x 2^(k-7).
# An hv PMOS with its bulk at VDDA has 3.5-17x the NMOS Ron a width at 1.58 V (kit models, 10 um / 0.45 um,
# fast 3.6 V to slow 3.0 V) and does not conduct at 0.3 V, so both switches are NMOS alone: the least gate
# charge for a given Ron. 128 um holds Ron(VREFH) - Ron(VREFL) of the MSB to ~27 ohm (0.2 % of 2R) at ss, 105 C.
W_HIGH_MSB = 128.0
# Switch to VREFL, as a fraction of the switch to VREFH: the NMOS at 0.3 V has 1.6-3.6x the conductance of the
# one at 1.58 V (fast 3.6 V to slow 3.0 V), so no one ratio matches Ron at every corner; the systematic DNL of
# the five corners was swept (bench dnl, no mismatch): worst 0.092 LSB at 0.375, 0.070 at 0.42, 0.061 at 0.44,
# 0.070 at 0.47. 0.44 balances the slow and fast corners.
LOW_FRACTION = 0.44
SWITCH_L = "0.45u"
# Driver stages (NMOS width of the last stage, um) by bit, tapered to each switch's gate (the MSB's ~0.35 pF).
# 9 um rather than 6: the bits 0-3 sit at the least width and switch early, and a slower MSB moved against them
# by a gate delay, which follows the corner; with 6 um the glitch's impulse at ss_hot was 0.117 nV s where it
# met at tt (bench glitch, doc/failures.md 59); with 9 um the MSB lines up over the corners.
DRIVER_LAST_MSB = 9.0
MIN_W = 0.5
# taper from a driver's first stage to its last
TAPER = 4
# Skew of each driver's last stage (design review G10): GH's pull-down and GL's pull-up are this much weaker than
# the others, which delays the falling switch nodes (VREFL switch on, VREFH switch off) against the rising ones.
# With the hold nodes, bench glitch on the drawn ladder (MSB last stage 9 um, its leg's MIM 10 um), worst peak /
# impulse over the five corners: skew 1.1 13.2 mV / 0.107 nV s, 1.15 10.7 mV / 0.094 nV s, 1.25 12.4 mV / 0.106
# nV s (the impulse at ss_hot each time); with a 6 um last stage skew 1.0 19.3 mV / 0.155, 1.25 15.6 / 0.117, 1.5
# 15.4 / 0.127 (doc/failures.md 59).
SKEW = 1.15
# The MSB's 2R leg: a MIM from its middle node to VSS, side in um (design review G10). The lower bits' steps
# reach VLAD through more of the ladder's RC (each rppd unit's ends carry ~16 fF to the substrate, and the drawn
# ladder's tracks more) than the MSB's does through its own leg, so at the major carry the MSB's step arrived
# first (VLAD +58 / -102 mV at tt with the bits switching together, schematic ladder); the capacitor delays the
# MSB's step by an RC of the same resistors, so it tracks the ladder over the corners (a delay from gates did
# not: doc/failures.md 55). Drawn ladder, hold nodes, skew 1.25, worst over the five corners: 6 um last stage,
# side 8 / 9 / 10 um: 29.7 / 19.5 / 15.6 mV; 9 um last stage, side 10 / 11 um: 12.4 / 22.8 mV.
LEG_CAP = {7: 10}


def um(value):
    return f"{value:.4g}u"


def grid(width):
    """A driver width on a 0.05 um grid (the PCells' fingers on the 5 nm grid)."""
    return round(width / 0.05) * 0.05


def fingers(width):
    """Fingers of at most 8 um."""
    return max(1, int(-(-width // 8)))


def inverter(lines, name, inp, out, wn, why, wp=None):
    """An hv inverter; its PMOS twice the NMOS for equal edges unless wp is given."""
    wp = grid(2 * wn) if wp is None else wp
    lines.append(f"* {why}: NMOS {um(wn)}")
    lines.append(f"XMN{name} {out} {inp} VSS VSS sg13_hv_nmos w={um(wn)} l=0.45u ng={fingers(wn)}")
    lines.append(f"* {why}: PMOS {um(wp)}")
    lines.append(f"XMP{name} {out} {inp} VDDA VDDA sg13_hv_pmos w={um(wp)} l=0.45u ng={fingers(wp)}")


def ladder():
    ports = ["VREFH", "VREFL"] + [f"B{k}" for k in reversed(range(BITS))] + \
            [f"B{k}B" for k in reversed(range(BITS))] + [f"XB{k}" for k in reversed(range(BITS))] + \
            [f"XBB{k}" for k in reversed(range(BITS))] + ["VLAD", "VDDA", "VSS"]
    lines = [
        "* iselda_ladder: 8-bit voltage-mode R-2R ladder of rppd units with NMOS switches by bit weight and tapered",
        "* hv drivers. VLAD = VREFL + code x (VREFH - VREFL) / 256. B_k / B_kB are VDDA-level bit lines from iselda_lsup.",
        "* Generated by tools/ladder_gen.py (edit that script, not this file).",
        "* pins: VREFH=in VREFL=in " + " ".join(f"B{k}=in B{k}B=in XB{k}=in XBB{k}=in" for k in range(BITS)) + " VLAD=out",
        f".subckt iselda_ladder {' '.join(ports)}",
    ]
    unit = f"w={UNIT_W} l={UNIT_L} b=0"
    why_unit = "rppd unit 3.5 um x 86 um (301 um2): sigma 0.086 % a unit, its own instance for its own mismatch draw"
    for k in range(BITS):
        node = "VLAD" if k == BITS - 1 else f"N{k}"
        if k < BITS - 1:
            upper = "VLAD" if k + 1 == BITS - 1 else f"N{k + 1}"
            lines.append(f"* series R from node {k} to node {k + 1}: {why_unit}")
            lines.append(f"XRS{k} {node} {upper} VSS rppd {unit}")
        lines.append(f"* 2R leg of bit {k}, first unit: {why_unit}")
        lines.append(f"XRA{k} {node} M{k} VSS rppd {unit}")
        lines.append(f"* 2R leg of bit {k}, second unit: {why_unit}")
        lines.append(f"XRB{k} M{k} S{k} VSS rppd {unit}")
        if k in LEG_CAP:
            side = LEG_CAP[k]
            lines.append(f"* the leg's middle to VSS: MIM {side} um square, delays bit {k}'s step at VLAD by the lower bits' delay through the ladder's RC (design review G10)")
            lines.append(f"XCM{k} M{k} VSS cap_cmim w={side}u l={side}u")
        whigh = W_HIGH_MSB * 2.0 ** (k - (BITS - 1))
        wlow = whigh * LOW_FRACTION
        lines.append(f"* switch of bit {k} to VREFH: {um(whigh)} = 128 um x 2^({k}-7), Ron by weight so each node sees two equal branches")
        lines.append(f"XMH{k} S{k} GH{k} VREFH VSS sg13_hv_nmos w={um(whigh)} l={SWITCH_L} ng={fingers(whigh)}")
        lines.append(f"* switch of bit {k} to VREFL: {LOW_FRACTION} x the VREFH switch, balances Ron(VREFL) against Ron(VREFH) between slow 3.0 V and fast 3.6 V")
        lines.append(f"XML{k} S{k} GL{k} VREFL VSS sg13_hv_nmos w={um(wlow)} l={SWITCH_L} ng={fingers(wlow)}")
        for gate, width in ((f"GH{k}", whigh), (f"GL{k}", wlow)):
            last = grid(max(MIN_W, DRIVER_LAST_MSB * width / W_HIGH_MSB))
            first = grid(max(MIN_W, last / TAPER))
            # The gate's complement X<gate> on a hold node (design review G10): XGH pulled up while B_k is low and
            # down while XBB_k (the shifter's latch node, the inverse of B_kB) is high, XGL pulled up while B_kB is
            # low and down while XB_k (the inverse of B_k) is high. The up-shifter's latch pulls one node down
            # fast and lets the other rise late (about 1 ns, its cross-coupled PMOS being weak), so during a
            # change neither device of a hold node conducts and the node keeps its level; it changes when the
            # rising latch node (or the line that follows it) arrives, in either direction: every bit of a code
            # change switches at the same time, the switch that turns on one inverter delay before the one that
            # turns off. No feedback and no stage more than the two inverters before: at rest each hold node is an
            # inverter of a line. But between a latch node and its line it floats, and in a DC sweep's iterations
            # that costs about 30 % more Newton iterations than the two inverters (doc/failures.md 60; a latch a
            # bit tripled them, inverters of the lines added half).
            up, down = (f"B{k}", f"XBB{k}") if gate.startswith("GH") else (f"B{k}B", f"XB{k}")
            lines.append(f"* hold node X{gate}: PMOS {um(grid(2 * first))}, pulls it up while {up} is low; the driver's first stage, 1/{TAPER} of the last (at least 0.5 um)")
            lines.append(f"XMPH{gate} X{gate} {up} VDDA VDDA sg13_hv_pmos w={um(grid(2 * first))} l=0.45u ng={fingers(2 * first)}")
            lines.append(f"* hold node X{gate}: NMOS {um(first)}, pulls it down while {down} is high")
            lines.append(f"XMNH{gate} X{gate} {down} VSS VSS sg13_hv_nmos w={um(first)} l=0.45u ng={fingers(first)}")
            if gate.startswith("GH"):
                wn, wp, which = grid(max(MIN_W, last / SKEW)), grid(2 * last), f"NMOS 1/{SKEW:g} (the VREFH switch turns off later)"
            else:
                wn, wp, which = last, grid(max(2 * MIN_W, 2 * last / SKEW)), f"PMOS 1/{SKEW:g} (the VREFL switch turns on later)"
            inverter(lines, f"D{gate}B", f"X{gate}", gate, wn,
                     f"driver of {gate}, last stage by weight: {um(DRIVER_LAST_MSB)} at the MSB's 128 um switch; {which}",
                     wp=wp)
    lines.append(f"* termination 2R, first unit: {why_unit}")
    lines.append(f"XRTA N0 MT VSS rppd {unit}")
    lines.append(f"* termination 2R, second unit: {why_unit}")
    lines.append(f"XRTB MT ST VSS rppd {unit}")
    wterm = W_HIGH_MSB * 2.0 ** (-(BITS - 1)) * LOW_FRACTION
    lines.append(f"* termination switch to VREFL, always on: the same NMOS as bit 0's switch to VREFL, so the termination leg matches the LSB leg (R10)")
    lines.append(f"XMT ST VDDA VREFL VSS sg13_hv_nmos w={um(wterm)} l={SWITCH_L} ng=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "xschem/src/iselda_ladder.cir")
    target.write_text(ladder())


if __name__ == "__main__":
    main()
