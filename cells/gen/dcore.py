# ==============================================================================
# dcore.py   summer and slicer schematics
# ==============================================================================

from .schematic import Sheet

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

SUMMER = {
    "load_length":          2.6,
    "degeneration_length":  3.6,
    "input_width":          16,
    "input_fingers":        4,
    "tap_width":            2,
    "data_tail_units":      24,
}

SLICER = {
    "clock_width":        8,
    "clock_fingers":      4,
    "input_width":        4,
    "input_fingers":      2,
    "latch_n_width":      4,
    "latch_p_width":      2,
    "reset_width":        2,
    "x_reset_width":      2,
    "buffer1_p_width":    3,
    "buffer1_n_width":    1.5,
    "buffer2_p_width":    4,
    "buffer2_n_width":    2,
    "buffer2_n_fingers":  1,
    "set_p_width":        8,
    "set_p_fingers":      4,
    "keep_p_width":       1,
    "stack_n_width":      6,
    "stack_n_fingers":    2,
    "assist_width":       4,
    "assist_fingers":     2,
    "aux_width":          2.5,
    "aux_fingers":        2,
    "thr_r_length":       5.6,
    "trim_r_length":      35,
    "trim_2r_length":     70,
    "aux2_up_length":     5.33,
    "aux1_up_length":     4.47,
    "aux1_down_length":   15.2,
    "aux_cap_side":       10,
    "latch_wire":         "3f",
}

# ------------------------------------------------------------------------------
# summer
# ------------------------------------------------------------------------------


def summer(size=SUMMER):
    sheet = Sheet("summer", "summer with first-tap pair on the same level", __name__)
    sheet.note("data and tap pairs share one level and one pair of loads; tails are units of W=2 L=0.5 at vbn")
    for kind, net in ([("ipin", "inp"), ("ipin", "inn"), ("ipin", "tapp"), ("ipin", "tapn"),
                       ("opin", "sump"), ("opin", "sumn")]
                      + [("ipin", f"tap{bit}") for bit in range(5)]
                      + [("iopin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, net)

    # loads and degeneration
    load = size["load_length"]
    sheet.resistor("res_high_po_1p41", "R1", "vdd", "sump", load,
                   "800 ohm: tap step 4.4 mV, output CM 1.35 V, 35 ps with 44 fF", body="vss")
    sheet.resistor("res_high_po_1p41", "R2", "vdd", "sumn", load, "mirror of R1", body="vss")
    sheet.resistor("res_high_po_1p41", "R3", "sdp", "sdn", size["degeneration_length"],
                   "source degeneration sets gain 1 and keeps +-200 mV linear", body="vss")
    sheet.wire_load("Cw1", "sump", "15f", "100 um to the data and error slicers")
    sheet.wire_load("Cw2", "sumn", "15f", "mirror of Cw1")
    sheet.column()

    # data pair and split tails
    width, fingers, units = size["input_width"], size["input_fingers"], size["data_tail_units"]
    sheet.nfet("M1", "sumn", "inp", "sdp", "vss", width, 0.15, fingers, "W=16: gm 4 mS per side, small beside R3")
    sheet.nfet("M2", "sump", "inn", "sdn", "vss", width, 0.15, fingers, "mirror of M1")
    sheet.nfet("M3", "sdp", "vbn", "vss", "vss", 2 * units, 0.5, units, f"{units} units, 0.45 mA")
    sheet.nfet("M4", "sdn", "vbn", "vss", "vss", 2 * units, 0.5, units, "mirror of M3")

    # tap pair
    tap = size["tap_width"]
    sheet.nfet("M5", "sump", "tapp", "tap_s", "vss", tap, 0.15, 1,
               "W=2: a switch at full swing, small kick into the loads")
    sheet.nfet("M6", "sumn", "tapn", "tap_s", "vss", tap, 0.15, 1, "mirror of M5")
    sheet.column()

    # tap tails, binary weighted from the unit
    sheet.nfet("M10", "tap_s",   "gate0", "stack0a", "vss", 2, 0.5, 1, "four units in series: a quarter unit, 5 uA")
    sheet.nfet("M11", "stack0a", "gate0", "stack0b", "vss", 2, 0.5, 1, "stack of bit 0")
    sheet.nfet("M12", "stack0b", "gate0", "stack0c", "vss", 2, 0.5, 1, "stack of bit 0")
    sheet.nfet("M13", "stack0c", "gate0", "vss",     "vss", 2, 0.5, 1, "stack of bit 0")
    sheet.nfet("M14", "tap_s",   "gate1", "stack1",  "vss", 2, 0.5, 1, "two units in series: half a unit, 10 uA")
    sheet.nfet("M15", "stack1",  "gate1", "vss",     "vss", 2, 0.5, 1, "stack of bit 1")
    sheet.nfet("M16", "tap_s",   "gate2", "vss",     "vss", 2, 0.5, 1, "one unit, 20 uA")
    sheet.nfet("M17", "tap_s",   "gate3", "vss",     "vss", 4, 0.5, 2, "two units, 40 uA")
    sheet.nfet("M18", "tap_s",   "gate4", "vss",     "vss", 8, 0.5, 4, "four units, 80 uA")
    sheet.column()

    # gate switches of the tap tails
    for bit in range(5):
        first = 20 + 5 * bit
        control, inverse, gate = f"tap{bit}", f"tapb{bit}", f"gate{bit}"
        sheet.pfet(f"M{first}", inverse, control, "vdd", "vdd", 0.84, 0.15, 1, f"bit {bit} inverter, minimum")
        sheet.nfet(f"M{first + 1}", inverse, control, "vss", "vss", 0.42, 0.15, 1, f"bit {bit} inverter, minimum")
        sheet.nfet(f"M{first + 2}", "vbn", control, gate, "vss", 0.42, 0.15, 1,
                   "passes vbn to the tail gates, static")
        sheet.pfet(f"M{first + 3}", gate, inverse, "vbn", "vdd", 0.42, 0.15, 1, "p side of the vbn switch")
        sheet.nfet(f"M{first + 4}", gate, inverse, "vss", "vss", 0.42, 0.15, 1,
                   "holds the tail gates at vss when off")
        if bit % 2 == 1:
            sheet.column()
    return sheet

# ------------------------------------------------------------------------------
# slicer
# ------------------------------------------------------------------------------


def ladder(sheet, name, bits, output, termination, inverted, unit_length, first_fet, first_resistor):
    # Legs listed in inverted are driven through a local inverter
    for bit in inverted:
        leg = f"{name}_leg{bit}"
        sheet.pfet(f"M{first_fet}", leg, f"{name}{bit}", "vdd", "vdd", 0.42, 0.15, 1,
                   "leg inverter, minimum: static")
        sheet.nfet(f"M{first_fet + 1}", leg, f"{name}{bit}", "vss", "vss", 0.42, 0.15, 1, "leg inverter, minimum")
        first_fet += 2
    sheet.column()

    def node(bit):
        return f"{name}_node{bit}" if bit < bits - 1 else output

    short, long = unit_length
    number = first_resistor
    reason = f"2R termination to {termination}"
    if termination == "vdd":
        reason += ", cancels the one-complement step"
    sheet.resistor("res_xhigh_po_0p35", f"R{number}", node(0), termination, long, reason, body="vss")
    number += 1
    for bit in range(bits):
        drive = f"{name}_leg{bit}" if bit in inverted else f"{name}{bit}"
        sheet.resistor("res_xhigh_po_0p35", f"R{number}", drive, node(bit), long, "2R leg", body="vss")
        number += 1
        if bit < bits - 1:
            sheet.resistor("res_xhigh_po_0p35", f"R{number}", node(bit), node(bit + 1), short,
                           "R: 32 k for thr, 200 k for trim", body="vss")
            number += 1
    sheet.column()
    return first_fet, number


def slicer(size=SLICER):
    sheet = Sheet("slicer", "StrongARM slicer with SR latch and trims", __name__)
    sheet.note("trim and threshold move one auxiliary pair from two R-2R ladders; "
               "at zero codes both aux gates sit at 0.75 vdd")
    for kind, net in ([("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "q"), ("opin", "qb")]
                      + [("ipin", f"trim{bit}") for bit in range(6)]
                      + [("ipin", f"thr{bit}") for bit in range(7)]
                      + [("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, net)

    # clocked tail, input pair, cross-coupled pairs
    width, fingers = size["input_width"], size["input_fingers"]
    sheet.nfet("M1", "tail", "clk", "vss", "vss", size["clock_width"], 0.15, size["clock_fingers"],
               "clocked tail, sets the integration rate")
    sheet.nfet("M2", "x1", "inp", "tail", "vss", width, 0.15, fingers,
               "input pair: speed against summer load and offset")
    sheet.nfet("M3", "x2", "inn", "tail", "vss", width, 0.15, fingers, "mirror of M2")
    sheet.nfet("M4", "o1", "o2", "x1", "vss", size["latch_n_width"], 0.15, 1,
               "n latch, regenerates once x nodes fall")
    sheet.nfet("M5", "o2", "o1", "x2", "vss", size["latch_n_width"], 0.15, 1, "mirror of M4")
    sheet.pfet("M6", "o1", "o2", "vdd", "vdd", size["latch_p_width"], 0.15, 1, "p latch, restores the winning side")
    sheet.pfet("M7", "o2", "o1", "vdd", "vdd", size["latch_p_width"], 0.15, 1, "mirror of M6")
    sheet.column()

    # resets
    reset, x_reset = size["reset_width"], size["x_reset_width"]
    sheet.pfet("M8", "o1", "clk", "vdd", "vdd", reset, 0.15, 1,
               "W=2: full reset within 625 ps at ss, no memory of the last decision")
    sheet.pfet("M9", "o2", "clk", "vdd", "vdd", reset, 0.15, 1, "mirror of M8")
    sheet.pfet("M10", "x1", "clk", "vdd", "vdd", x_reset, 0.15, 1, "W=2: integration node reset, complete at ss")
    sheet.pfet("M11", "x2", "clk", "vdd", "vdd", x_reset, 0.15, 1, "mirror of M10")
    sheet.column()

    # threshold and trim ladders
    # The threshold ladder on side 2 rises with its code, the trim ladder on side 1 falls with its code.
    thr = size["thr_r_length"]
    fet, resistor = ladder(sheet, "thr", 7, "aux2", "vss", (6,), (thr, 2 * thr), 100, 1)
    fet, resistor = ladder(sheet, "trim", 6, "aux1", "vdd", (0, 1, 2, 3, 4),
                           (size["trim_r_length"], size["trim_2r_length"]), fet, resistor)

    # auxiliary pair and its bias
    sheet.resistor("res_xhigh_po_0p35", f"R{resistor}", "vdd", "aux2", size["aux2_up_length"],
                   "R to vdd: aux2 at 0.75 vdd, 16 k like aux1, so kickback settles alike", body="vss")
    sheet.resistor("res_xhigh_po_0p35", f"R{resistor + 1}", "vdd", "aux1", size["aux1_up_length"],
                   "trim attenuator: 0.75 vdd, slope 0.09 against 0.5 for thr", body="vss")
    sheet.resistor("res_xhigh_po_0p35", f"R{resistor + 2}", "aux1", "vss", size["aux1_down_length"],
                   "trim attenuator to vss", body="vss")
    cap = size["aux_cap_side"]
    sheet.mim("C1", "aux1", "vss", cap, cap, "200 fF holds the aux gate against kickback")
    sheet.mim("C2", "aux2", "vss", cap, cap, "mirror of C1")
    aux, aux_fingers = size["aux_width"], size["aux_fingers"]
    sheet.nfet(f"M{fet}", "x1", "aux1", "tail", "vss", aux, 0.15, aux_fingers,
               "aux pair: half the input pair gm, thr reaches -150 mV")
    sheet.nfet(f"M{fet + 1}", "x2", "aux2", "tail", "vss", aux, 0.15, aux_fingers,
               "mirror of the aux device on side 1")
    sheet.column()

    # output buffers
    p1, n1 = size["buffer1_p_width"], size["buffer1_n_width"]
    p2, n2, n2_fingers = size["buffer2_p_width"], size["buffer2_n_width"], size["buffer2_n_fingers"]
    sheet.pfet("M50", "b1", "o1", "vdd", "vdd", p1, 0.15, 1, "buffer: o1 sees the same load in either latch state")
    sheet.nfet("M51", "b1", "o1", "vss", "vss", n1, 0.15, 1, "buffer n side")
    sheet.pfet("M52", "b2", "o2", "vdd", "vdd", p1, 0.15, 1, "mirror of M50")
    sheet.nfet("M53", "b2", "o2", "vss", "vss", n1, 0.15, 1, "mirror of M51")
    sheet.pfet("M54", "s1", "b1", "vdd", "vdd", p2, 0.15, 1, "second buffer, restores the active-low set")
    sheet.nfet("M55", "s1", "b1", "vss", "vss", n2, 0.15, n2_fingers, "pulls s1 down fast, drives the latch pull-up")
    sheet.pfet("M56", "s2", "b2", "vdd", "vdd", p2, 0.15, 1, "mirror of M54")
    sheet.nfet("M57", "s2", "b2", "vss", "vss", n2, 0.15, n2_fingers, "mirror of M55")
    sheet.column()

    # NAND SR latch and assists
    set_p, set_fingers, keep = size["set_p_width"], size["set_p_fingers"], size["keep_p_width"]
    stack, stack_fingers = size["stack_n_width"], size["stack_n_fingers"]
    assist, assist_fingers = size["assist_width"], size["assist_fingers"]
    sheet.pfet("M60", "q", "s1", "vdd", "vdd", set_p, 0.15, set_fingers, "sets q: drives the tap gate and its wire")
    sheet.pfet("M61", "q", "qb", "vdd", "vdd", keep, 0.15, 1, "holds q high over reset")
    sheet.nfet("M62", "q", "qb", "sr1", "vss", stack, 0.15, stack_fingers, "upper n of the stack, latch feedback")
    sheet.nfet("M63", "sr1", "s1", "vss", "vss", stack, 0.15, stack_fingers, "lower n of the stack")
    sheet.pfet("M64", "qb", "s2", "vdd", "vdd", set_p, 0.15, set_fingers, "mirror of M60")
    sheet.pfet("M65", "qb", "q", "vdd", "vdd", keep, 0.15, 1, "mirror of M61")
    sheet.nfet("M66", "qb", "q", "sr2", "vss", stack, 0.15, stack_fingers, "mirror of M62")
    sheet.nfet("M67", "sr2", "s2", "vss", "vss", stack, 0.15, stack_fingers, "mirror of M63")
    sheet.column()
    sheet.nfet("M68", "qb", "b1", "vss", "vss", assist, 0.15, assist_fingers,
               "assist: clears qb one stage before q rises")
    sheet.nfet("M69", "q", "b2", "vss", "vss", assist, 0.15, assist_fingers, "mirror of M68")
    sheet.wire_load("Cw1", "o1", size["latch_wire"], "20 um to the latch")
    sheet.wire_load("Cw2", "o2", size["latch_wire"], "mirror of Cw1")
    return sheet


def sheets():
    return [summer(), slicer()]
