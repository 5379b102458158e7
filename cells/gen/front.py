# ==============================================================================
# front.py   pad termination and CTLE schematics
# ==============================================================================

from .schematic import Sheet

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

RX_TERM = {
    "term_width":       5,
    "term_length":      5.13,
    "series_width":     2,
    "series_length":    1.21,
    "esd_area":         26,
    "esd_perimeter":    28,
    "pad_cap_side":     8.15,
    "bypass_cap_side":  30,
    "divider_length":   27,
}

CTLE = {
    "pair_width":                40,
    "pair_fingers":              8,
    "tail_width":                80,
    "tail_fingers":              40,
    "load_length":               1.83,
    "degeneration_width":        2,
    "degeneration_end_length":   3.2,
    "degeneration_unit_length":  8.4,
    "code_switch_width":         10,
    "degeneration_cap_side":     16,
    "series_n_width":            8,
    "series_p_width":            24,
}

# ------------------------------------------------------------------------------
# rx_term
# ------------------------------------------------------------------------------


def rx_term(size=RX_TERM):
    sheet = Sheet("rx_term", "pad termination and input protection", __name__)
    for kind, net in [("iopin", "rxp"), ("iopin", "rxn"), ("opin", "inp"), ("opin", "inn"),
                      ("iopin", "vcm"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, net)

    # termination and series protection
    term, series = size["term_length"], size["series_length"]
    for name, pad in [("R1", "rxp"), ("R2", "rxn")]:
        sheet.resistor("res_generic_po", name, pad, "vcm", term, f"L={term}: measured 50 ohm leg",
                       width=size["term_width"])
    for name, pad, gate in [("R3", "rxp", "inp"), ("R4", "rxn", "inn")]:
        sheet.resistor("res_generic_po", name, pad, gate, series, "30 ohm secondary protection",
                       width=size["series_width"])
    sheet.column()

    # ESD diodes, cathode on the upper pin
    area, perimeter = size["esd_area"], size["esd_perimeter"]
    for name, pad in [("D1", "rxp"), ("D2", "rxn")]:
        sheet.diode("diode_pw2nd_05v5_esd", name, pad, "vss", area, perimeter,
                    "ESD, 40 um2 junction: 36 fF at 1.2 V")
    for name, pad in [("D3", "rxp"), ("D4", "rxn")]:
        sheet.diode("diode_pd2nw_05v5_esd", name, "vdd", pad, area, perimeter,
                    "ESD, 40 um2 junction: 26 fF at 0.6 V")
    sheet.column()

    # pad and bypass capacitors
    pad_side, bypass_side = size["pad_cap_side"], size["bypass_cap_side"]
    for name, pad in [("C1", "rxp"), ("C2", "rxn")]:
        sheet.mim(name, pad, "vss", pad_side, pad_side, "bond pad, 138 fF of the 200 fF")
    sheet.mim("C3", "vcm", "vss", bypass_side, bypass_side, "1.8 pF centre tap bypass")
    sheet.column()

    # centre tap divider
    divider = size["divider_length"]
    sheet.resistor("res_xhigh_po_0p35", "R5", "vdd", "vcm", divider,
                   "one unit up, two down: vcm = 2/3 vdd, 3 uA", body="vss")
    sheet.resistor("res_xhigh_po_0p35", "R6", "vcm", "vmid", divider, "equal units track", body="vss")
    sheet.resistor("res_xhigh_po_0p35", "R7", "vmid", "vss", divider, "equal units track", body="vss")
    sheet.column()

    # wire loads
    sheet.wire_load("Cw1", "inp", "7.5f", "50 um to the CTLE gates")
    sheet.wire_load("Cw2", "inn", "7.5f", "50 um to the CTLE gates")
    return sheet

# ------------------------------------------------------------------------------
# ctle
# ------------------------------------------------------------------------------


def ctle(size=CTLE):
    sheet = Sheet("ctle", "source-degenerated CTLE with code and cal mode", __name__)
    for kind, net in [("ipin", "inp"), ("ipin", "inn"), ("iopin", "vcm"), ("opin", "outp"), ("opin", "outn"),
                      ("ipin", "ctle0"), ("ipin", "ctle1"), ("ipin", "ctle2"), ("ipin", "cal"),
                      ("iopin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, net)

    # pair, tails and loads
    pair, pair_fingers = size["pair_width"], size["pair_fingers"]
    tail, tail_fingers = size["tail_width"], size["tail_fingers"]
    sheet.nfet("M1", "outn", "gp", "sp", "vss", pair, 0.15, pair_fingers, f"W={pair}: gm 9 mS at 0.75 mA")
    sheet.nfet("M2", "outp", "gn", "sn", "vss", pair, 0.15, pair_fingers, f"W={pair}: gm 9 mS at 0.75 mA")
    for name, source in [("M3", "sp"), ("M4", "sn")]:
        sheet.nfet(name, source, "vbn", "vss", "vss", tail, 0.5, tail_fingers,
                   f"W={tail}: 40 unit fingers, 0.75 mA at Vds 0.4 V")
    for name, output in [("R1", "outn"), ("R2", "outp")]:
        sheet.resistor("res_high_po_1p41", name, "vdd", output, size["load_length"],
                       "700 ohm: output common mode 1.28 V", body="vss")
    sheet.column()

    # degeneration ladder, binary segments shorted by the code switches
    end, unit = size["degeneration_end_length"], size["degeneration_unit_length"]
    chain = [("R3", "sp", "n1", end,      "79 ohm, sets 2 dB at code 0"),
             ("R4", "n1", "n2", unit,     "code bit 0, 208 ohm"),
             ("R5", "n2", "n3", 2 * unit, "code bit 1, 417 ohm"),
             ("R6", "n3", "n4", 4 * unit, "code bit 2, 833 ohm"),
             ("R7", "n4", "sn", end,      "79 ohm, sets 2 dB at code 0")]
    for name, plus, minus, length, reason in chain:
        sheet.resistor("res_generic_po", name, plus, minus, round(length, 3), reason,
                       width=size["degeneration_width"])
    switch = size["code_switch_width"]
    for name, plus, minus, gate in [("M5", "n1", "n2", "code0b"), ("M6", "n2", "n3", "code1b"),
                                    ("M7", "n3", "n4", "code2b")]:
        sheet.nfet(name, plus, gate, minus, "vss", switch, 0.15, 2,
                   f"W={switch}: shorts its segment at bit 0, Ron << 208 ohm")
    cap = size["degeneration_cap_side"]
    sheet.mim("C1", "sp", "sn", cap, cap, "0.52 pF: code 7 peaks 10 dB at 800 MHz")
    sheet.column()

    # input switches for cal mode
    series_n, series_p = size["series_n_width"], size["series_p_width"]
    for first, signal, gate in [(8, "inp", "gp"), (12, "inn", "gn")]:
        sheet.nfet(f"M{first}", signal, "calb", gate, "vss", series_n, 0.15, 1,
                   f"W={series_n}: series gate, aids the PMOS at cal=0")
        sheet.pfet(f"M{first + 1}", signal, "cal", gate, "vdd", series_p, 0.15, 1,
                   f"W={series_p}: -0.35 dB at 1.6 GHz into the gate")
        sheet.nfet(f"M{first + 2}", gate, "cal", "vcm", "vss", 1, 0.15, 1, "ties the gate to vcm at cal=1")
        sheet.pfet(f"M{first + 3}", gate, "calb", "vcm", "vdd", 2, 0.15, 1, "ties the gate to vcm at cal=1")
    sheet.column()

    # control inverters
    for index, (control, inverse) in enumerate([("cal", "calb"), ("ctle0", "code0b"),
                                                ("ctle1", "code1b"), ("ctle2", "code2b")]):
        sheet.pfet(f"M{16 + 2 * index}", inverse, control, "vdd", "vdd", 1, 0.15, 1, "static control, minimum size")
        sheet.nfet(f"M{17 + 2 * index}", inverse, control, "vss", "vss", 0.5, 0.15, 1,
                   "static control, minimum size")
    sheet.column()

    # wire loads
    loads = [("outp", "4.5f", "30 um to the cell edge"), ("outn", "4.5f", "30 um to the cell edge"),
             ("sp",   "3f",   "20 um across the pair"),  ("sn",   "3f",   "20 um across the pair"),
             ("gp",   "3f",   "20 um from the switches"), ("gn",  "3f",   "20 um from the switches")]
    for index, (net, value, reason) in enumerate(loads):
        sheet.wire_load(f"Cw{index + 1}", net, value, reason)
    return sheet


def sheets():
    return [rx_term(), ctle()]
