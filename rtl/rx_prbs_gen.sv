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

    function automatic logic [38:0] advance(input logic order31, input logic [30:0] start);
        logic [30:0] shift;
        logic [7:0]  fresh;
        shift = start;
        for (int index = 0; index < 8; index++) begin
            fresh[index] = order31 ? (shift[30] ^ shift[27]) : (shift[6] ^ shift[5]);
            shift        = {shift[29:0], fresh[index]};
        end
        return {shift, fresh};
    endfunction

    assign {advanced, bits} = advance(prbs31, history);

endmodule
