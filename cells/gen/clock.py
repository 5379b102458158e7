# ==============================================================================
# clock.py   clock buffer, interpolator and converter schematics
# ==============================================================================

from .schematic import Sheet

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

CKBUF = {
    "pair_width":       4,
    "tail_width":       18,
    "tail_fingers":     2,
    "load_length":      2.1,
    "first_cap_side":   7,
    "second_cap_side":  3,
    "series_length":    2.1,
}

PI = {
    "pair_width":    1,
    "pair_length":   0.3,
    "switch_width":  2,
    "load_length":   4.1,
    "tail_widths":   [6.2, 5.6, 5.25, 5.0, 4.9, 5.0, 5.1, 5.4, 5.9, 6.35, 7.1, 7.7, 8.45, 9.25, 10.1, 11.5],
}

C2C = {
    "coupling_side":    7,
    "feedback_length":  4,
    "bias_n":           2,
    "bias_p":           5,
    "gain_n":           1,
    "gain_p":           2.5,
    "cross_n":          0.5,
    "cross_p":          1.2,
    "output_n":         2,
    "output_p":         5,
}

CLKBUF = {
    "first_n":         6,
    "first_p":         15,
    "second_n":        20,
    "second_p":        50,
    "second_fingers":  5,
}


def inverter(sheet, suffix, n_width, p_width, signal, output, reason, fingers=1):
    sheet.nfet(f"MN{suffix}", output, signal, "vss", "vss", n_width, 0.15, fingers, reason)
    sheet.pfet(f"MP{suffix}", output, signal, "vdd", "vdd", p_width, 0.15, fingers,
               f"Wp={p_width}: trip point near vdd/2")

# ------------------------------------------------------------------------------
# ckbuf
# ------------------------------------------------------------------------------


def ckbuf(size=CKBUF):
    sheet = Sheet("ckbuf", "CML buffers for the I and Q clocks", __name__)
    for net, kind in [("ckip", "ipin"), ("ckin", "ipin"), ("ckqp", "ipin"), ("ckqn", "ipin"),
                      ("iip", "opin"), ("iin", "opin"), ("iqp", "opin"), ("iqn", "opin"),
                      ("vbn", "iopin"), ("vdd", "iopin"), ("vss", "iopin")]:
        sheet.port(kind, net)

    pair, tail, tail_fingers = size["pair_width"], size["tail_width"], size["tail_fingers"]
    load, series = size["load_length"], size["series_length"]
    first, second = size["first_cap_side"], size["second_cap_side"]
    for index, (phase, input_p, input_n, output_p, output_n) in enumerate([("i", "ckip", "ckin", "iip", "iin"),
                                                                          ("q", "ckqp", "ckqn", "iqp", "iqn")]):
        fet, part = 3 * index, 4 * index
        tail_net, drain_p, drain_n = f"tail_{phase}", f"d{phase}p", f"d{phase}n"

        # pair and tail
        sheet.nfet(f"M{fet + 3}", tail_net, "vbn", "vss", "vss", tail, 0.5, tail_fingers,
                   f"W={tail} nf={tail_fingers}: 0.2 mA, 10 tail units")
        sheet.nfet(f"M{fet + 1}", drain_n, input_p, tail_net, "vss", pair, 0.15, 1,
                   f"W={pair}: 0.2 mA steered fully by 250 mV")
        sheet.nfet(f"M{fet + 2}", drain_p, input_n, tail_net, "vss", pair, 0.15, 1, f"W={pair}: matches M{fet + 1}")
        sheet.resistor("res_high_po_0p69", f"R{part + 1}", "vdd", drain_n, load,
                       f"L={load}: 1.5 k, 300 mV swing", body="vss")
        sheet.resistor("res_high_po_0p69", f"R{part + 2}", "vdd", drain_p, load,
                       f"L={load}: matches R{part + 1}", body="vss")
        sheet.column()

        # two-pole filter into the interpolator
        sheet.mim(f"C{part + 1}", drain_n, "vss", first, first, f"{first}x{first}: first pole near 180 ps")
        sheet.mim(f"C{part + 2}", drain_p, "vss", first, first, f"matches C{part + 1}")
        sheet.resistor("res_high_po_0p69", f"R{part + 3}", drain_n, output_n, series,
                       f"L={series}: 1.5 k into the pi gates, second pole", body="vss")
        sheet.resistor("res_high_po_0p69", f"R{part + 4}", drain_p, output_p, series,
                       f"L={series}: matches R{part + 3}", body="vss")
        sheet.mim(f"C{part + 3}", output_n, "vss", second, second,
                  f"{second}x{second}: with the pi gates and wire, second pole near 200 ps")
        sheet.mim(f"C{part + 4}", output_p, "vss", second, second, f"matches C{part + 3}")
        sheet.column()
    return sheet

# ------------------------------------------------------------------------------
# pi
# ------------------------------------------------------------------------------


def pi(size=PI):
    sheet = Sheet("pi", "current-mode phase interpolator, 16 units", __name__)
    sheet.note("unitK high steers unit K to the I pairs; sign0 and sign1 negate I and Q")
    for net, kind in ([("iip", "ipin"), ("iin", "ipin"), ("iqp", "ipin"), ("iqn", "ipin"),
                       ("outp", "opin"), ("outn", "opin")]
                      + [(f"unit{unit}", "ipin") for unit in range(16)]
                      + [("sign0", "ipin"), ("sign1", "ipin")]
                      + [("vbn", "iopin"), ("vdd", "iopin"), ("vss", "iopin")]):
        sheet.port(kind, net)

    # loads and wires
    load = size["load_length"]
    sheet.resistor("res_high_po_2p85", "R1", "vdd", "outp", load,
                   f"L={load}: 600 ohm, common mode 1.44 V keeps the pairs saturated", body="vss")
    sheet.resistor("res_high_po_2p85", "R2", "vdd", "outn", load, "matches R1", body="vss")
    for index, net in enumerate(["iip", "iin", "iqp", "iqn", "outp", "outn"]):
        sheet.wire_load(f"Cw{index + 1}", net, "22.5f", "150 um across the 16 units")
    sheet.column()

    # sign line inverters
    for index, sign in enumerate(["sign0", "sign1"]):
        sheet.nfet(f"MS{2 * index + 1}", f"{sign}_b", sign, "vss", "vss", 0.42, 0.15, 1,
                   "minimum: drives 16 switch gates")
        sheet.pfet(f"MS{2 * index + 2}", f"{sign}_b", sign, "vdd", "vdd", 0.84, 0.15, 1,
                   "twice the NMOS for mobility")
    sheet.column()

    # units
    pair, pair_length, switch = size["pair_width"], size["pair_length"], size["switch_width"]
    for unit, tail in enumerate(size["tail_widths"]):
        prefix = f"u{unit}"
        tail_net, node_i, node_q = f"{prefix}_tail", f"{prefix}_i", f"{prefix}_q"
        control, inverse = f"unit{unit}", f"unit{unit}_b"
        sheet.nfet(f"MT{unit}", tail_net, "vbn", "vss", "vss", tail, 0.5, 1,
                   f"W={tail}: {tail / 6.8:.2f} of the mean 75 uA unit, evens out the phase steps")
        sheet.nfet(f"MU{unit}", node_i, control, tail_net, "vss", switch, 0.15, 1,
                   f"W={switch}: triode, under 0.1 V at the largest unit")
        sheet.nfet(f"MV{unit}", node_q, inverse, tail_net, "vss", switch, 0.15, 1, f"W={switch}: matches MU{unit}")
        sheet.nfet(f"MN{unit}", inverse, control, "vss", "vss", 0.42, 0.15, 1,
                   "minimum: local inverse of the unit line")
        sheet.pfet(f"MP{unit}", inverse, control, "vdd", "vdd", 0.84, 0.15, 1, "twice the NMOS for mobility")
        sheet.column()

        # sign switches, then straight and crossed pairs
        for half, (node, sign, clock_p, clock_n) in enumerate([(node_i, "sign0", "iip", "iin"),
                                                              (node_q, "sign1", "iqp", "iqn")]):
            positive, negative = f"{node}p", f"{node}n"
            tag = f"{unit}_{half}"
            sheet.nfet(f"MA{tag}", positive, f"{sign}_b", node, "vss", switch, 0.15, 1,
                       f"W={switch}: triode, second switch level")
            sheet.nfet(f"MB{tag}", negative, sign, node, "vss", switch, 0.15, 1, f"W={switch}: matches MA{tag}")
            sheet.nfet(f"MC{tag}", "outn", clock_p, positive, "vss", pair, pair_length, 1,
                       f"W={pair} L=0.3: Vov 0.28 V, near linear over the 0.17 V input")
            sheet.nfet(f"MD{tag}", "outp", clock_n, positive, "vss", pair, pair_length, 1,
                       f"W={pair}: matches MC{tag}")
            sheet.nfet(f"ME{tag}", "outp", clock_p, negative, "vss", pair, pair_length, 1,
                       f"W={pair}: crossed pair for the sign")
            sheet.nfet(f"MF{tag}", "outn", clock_n, negative, "vss", pair, pair_length, 1,
                       f"W={pair}: matches ME{tag}")
            sheet.column()
    return sheet

# ------------------------------------------------------------------------------
# c2c
# ------------------------------------------------------------------------------


def c2c(size=C2C):
    sheet = Sheet("c2c", "CML to CMOS clock converter, AC-coupled", __name__)
    for net, kind in [("inp", "ipin"), ("inn", "ipin"), ("clk", "opin"), ("vdd", "iopin"), ("vss", "iopin")]:
        sheet.port(kind, net)

    coupling, feedback = size["coupling_side"], size["feedback_length"]
    for index, (side, signal) in enumerate([("a", "inp"), ("b", "inn")]):
        gate, first, second = f"g{side}", f"{side}1", f"{side}2"
        other = "b2" if side == "a" else "a2"

        # coupling and self-bias
        sheet.mim(f"C{index + 1}", signal, gate, coupling, coupling,
                  f"{coupling}x{coupling}: 0.1 pF, about 90% of the swing onto the gate")
        sheet.resistor("res_xhigh_po_0p35", f"R{index + 1}", first, gate, feedback,
                       f"L={feedback}: 29 k, corner 55 MHz with C{index + 1}, settles in 3 ns", body="vss")

        # inverter chain
        inverter(sheet, f"1{side}", size["bias_n"], size["bias_p"], gate, first, "self-biased at its own trip point")
        inverter(sheet, f"2{side}", size["gain_n"], size["gain_p"], first, second, "gain stage to full swing")
        inverter(sheet, f"X{side}", size["cross_n"], size["cross_p"], second, other,
                 "weak cross-coupling locks a2 and b2 in antiphase")
        if side == "a":
            inverter(sheet, "3a", size["output_n"], size["output_p"], second, "clkb", "dummy, equal load on a2")
        else:
            inverter(sheet, "3b", size["output_n"], size["output_p"], second, "clk", "drives clkbuf")
        sheet.column()
    return sheet

# ------------------------------------------------------------------------------
# clkbuf
# ------------------------------------------------------------------------------


def clkbuf(size=CLKBUF):
    sheet = Sheet("clkbuf", "CMOS clock driver for slicers and deserialisers", __name__)
    for net, kind in [("in", "ipin"), ("out", "opin"), ("vdd", "iopin"), ("vss", "iopin")]:
        sheet.port(kind, net)

    inverter(sheet, "1", size["first_n"], size["first_p"], "in", "mid", "fan-out 4.5 into the output stage")
    inverter(sheet, "2", size["second_n"], size["second_p"], "mid", "out", "edges near 50 ps into 165 fF",
             fingers=size["second_fingers"])
    return sheet


def sheets():
    return [ckbuf(), pi(), c2c(), clkbuf()]
