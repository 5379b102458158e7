// =============================================================================
// rx_walker.sv   interpolator lines walked towards a target code
// =============================================================================

// Code c = 16q + k. Unit k steers to I when high, sign[0] negates I and
// sign[1] negates Q. One line moves at most every second cycle, and a sign
// moves only while its pair carries no unit, so at a quadrant edge the unit
// line goes first on the way out and the sign goes first on the way back.
module rx_walker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  target,
    output logic [15:0] unit,
    output logic [1:0]  sign,
    output logic [5:0]  code,
    output logic        at_target
);

    function logic [15:0] units_of(input logic [4:0] value);
        logic [15:0] lines;
        for (int line = 0; line < 16; line++)
            lines[line] = (line < int'(value[3:0])) ? value[4] : ~value[4];
        return lines;
    endfunction

    function logic [1:0] signs_of(input logic [1:0] quadrant);
        return {quadrant[1], quadrant[1] ^ quadrant[0]};
    endfunction

    logic [5:0] distance;
    logic [5:0] next;
    logic [1:0] next_sign;
    logic       rest;
    logic       i_empty;
    logic       q_empty;

    assign distance  = target - code;
    assign next      = (distance == 6'd0) ? code :
                       (distance <= 6'd32) ? code + 6'd1 : code - 6'd1;
    assign next_sign = signs_of(next[5:4]);
    assign i_empty   = (unit == 16'h0000);
    assign q_empty   = (unit == 16'hffff);
    assign at_target = (distance == 6'd0) && (sign == signs_of(code[5:4]));

    // one line a step, a step every second cycle at most
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unit <= 16'hffff;
            sign <= 2'b00;
            code <= 6'd0;
            rest <= 1'b0;
        end else if (rest || at_target) begin
            rest <= 1'b0;
        end else begin
            rest <= 1'b1;
            if (sign[0] != next_sign[0] && i_empty)
                sign[0] <= next_sign[0];
            else if (sign[1] != next_sign[1] && q_empty)
                sign[1] <= next_sign[1];
            else begin
                unit <= units_of(next[4:0]);
                code <= next;
            end
        end
    end

endmodule
