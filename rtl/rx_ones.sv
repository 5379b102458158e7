// =============================================================================
// rx_ones.sv   ones in a byte
// =============================================================================

module rx_ones (
    input  logic [7:0] bits,
    output logic [3:0] count
);

    assign count = 4'(bits[0]) + 4'(bits[1]) + 4'(bits[2]) + 4'(bits[3])
                 + 4'(bits[4]) + 4'(bits[5]) + 4'(bits[6]) + 4'(bits[7]);

endmodule
