# ==============================================================================
# deser.py   divider and deserialiser schematics
# ==============================================================================

from .schematic import Sheet

# ------------------------------------------------------------------------------
# div4
# ------------------------------------------------------------------------------


def div4():
    sheet = Sheet("div4", "divide-by-4 and load enable for the deserialisers", __name__)
    sheet.note("The Johnson counter needs no reset because all four states lie on its loop")
    for kind, net in [("ipin", "clk"), ("opin", "clk_div"), ("opin", "ld"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, net)

    # Johnson counter
    sheet.cell("dfxtp_1", "x1", {"CLK": "clk", "D": "count1_b", "Q": "count0"},
               "count0, feeds three gate inputs only")
    sheet.cell("dfxbp_1", "x2", {"CLK": "clk", "D": "count0", "Q": "count1", "Q_N": "count1_b"},
               "count1, Q_N closes the Johnson loop without an inverter")
    sheet.column()

    # divided clock and load
    sheet.cell("clkbuf_2", "x3", {"A": "count0", "X": "clk_div"}, "balanced edges keep 50% duty into 20 fF")
    sheet.cell("nor2_1", "x4", {"A": "count0", "B": "count1", "Y": "ld_next"},
               "decodes state 00, the cycle before count0 rises")
    sheet.cell("dfxtp_4", "x5", {"CLK": "clk", "D": "ld_next", "Q": "ld"},
               "ld straight from a flop output into 200 um, fastest launch for the clk_o crossing")
    sheet.column()

    # wire loads
    sheet.wire_load("Cw1", "clk_div", "15f", "100 um to the logic")
    sheet.wire_load("Cw2", "ld", "30f", "200 um to both halves")
    return sheet

# ------------------------------------------------------------------------------
# deser4
# ------------------------------------------------------------------------------


def deser4():
    sheet = Sheet("deser4", "1:4 shift register and parallel load", __name__)
    sheet.note("ld comes from the clk_e divider, so in the clk_o half x5 has half a period to catch it")
    for kind, net in ([("ipin", "d"), ("ipin", "clk"), ("ipin", "ld")]
                      + [("opin", f"q{bit}") for bit in range(4)]
                      + [("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, net)

    # shift register
    shift = [f"shift{stage}" for stage in range(4)]
    for stage, (data, output) in enumerate(zip(["d"] + shift, shift)):
        sheet.cell("dfxtp_1", f"x{stage + 1}", {"CLK": "clk", "D": data, "Q": output},
                   f"shift stage {stage}, one D load")
    sheet.cell("dfxtp_1", "x5", {"CLK": "clk", "D": "ld", "Q": "load"},
               "retimes ld, since a D pin sets up faster than DE")
    sheet.column()

    # parallel load, oldest bit to q0
    for bit in range(4):
        sheet.cell("edfxtp_1", f"x{bit + 6}", {"CLK": "clk", "D": shift[3 - bit], "DE": "load", "Q": f"q{bit}"},
                   f"word bit {bit}, enable flop holds the word between loads")
    sheet.column()

    # wire loads
    sheet.wire_load("Cw1", "clk", "9f", "clock spine past 9 flops, 60 um")
    sheet.wire_load("Cw2", "load", "6f", "40 um to four enables")
    for bit in range(4):
        sheet.wire_load(f"Cw{bit + 3}", f"q{bit}", "15f", "100 um to the logic")
    return sheet


def sheets():
    return [div4(), deser4()]
