// =============================================================================
// rx_prbs_gen.sv   next eight PRBS7 or PRBS31 bits
// =============================================================================

// history[0] is the latest bit. PRBS31 is x^31 + x^28 + 1 and PRBS7 is
// x^7 + x^6 + 1; bit 0 of the result is the earliest.
module rx_prbs_gen (
    input  logic        prbs31,
    input  logic [30:0] history,
    output logic [7:0]  bits,
    output logic [30:0] advanced
);

    // Each new PRBS31 bit lies 31 and 28 bits back, so all eight come from
    // the history; PRBS7's last two reuse the first new ones. Those come from
    // their own net, because Verilator takes a vector that feeds itself for a
    // combinational loop.
    logic [7:0] order31;
    logic [5:0] first7;
    logic [7:0] order7;

    assign order31 = {history[23] ^ history[20], history[24] ^ history[21], history[25] ^ history[22],
                      history[26] ^ history[23], history[27] ^ history[24], history[28] ^ history[25],
                      history[29] ^ history[26], history[30] ^ history[27]};
    assign first7  = {history[1] ^ history[0], history[2] ^ history[1], history[3] ^ history[2],
                      history[4] ^ history[3], history[5] ^ history[4], history[6] ^ history[5]};
    assign order7  = {first7[0] ^ first7[1], history[0] ^ first7[0], first7};

    assign bits     = prbs31 ? order31 : order7;
    assign advanced = {history[22:0], bits[0], bits[1], bits[2], bits[3], bits[4], bits[5], bits[6], bits[7]};

endmodule
