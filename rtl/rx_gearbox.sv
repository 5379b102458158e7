// =============================================================================
// rx_gearbox.sv   8:16 gearbox on clk_div
// =============================================================================

module rx_gearbox (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic        valid,
    output logic [15:0] word,
    output logic        word_valid
);

    logic [7:0] earlier;
    logic       second;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            earlier    <= '0;
            second     <= 1'b0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word_valid <= 1'b0;
            if (valid) begin
                second  <= ~second;
                earlier <= data;
                if (second) begin
                    word       <= {data, earlier};
                    word_valid <= 1'b1;
                end
            end
        end
    end

endmodule
