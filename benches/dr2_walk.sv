// =============================================================================
// dr2_walk.sv   rx_walker driving the dr2 walked sequences
// =============================================================================

`timescale 1ps/1ps

// Two copies of rx_walker run on the simulated clk_div. The first leaves
// reset for 63 and then walks to 20. The second walks from reset to 8 unseen,
// takes over the lines, and walks on to 16. The hand-over from 20 to 8 is a
// jump of 13 lines, so it falls between the two measurement windows.
module dr2_walk (
    input  logic        clk,
    output logic [15:0] unit,
    output logic [1:0]  sign,
    output logic        window
);

    // clk_div rising edges counted from reset
    localparam int FIRST_OPEN    = 3;
    localparam int FIRST_TARGET  = 4;
    localparam int HANDOVER      = 51;
    localparam int SECOND_OPEN   = 53;
    localparam int SECOND_TARGET = 54;
    localparam int SECOND_CLOSE  = 73;

    logic        rst_n;
    logic [7:0]  cycle;
    logic [15:0] first_unit;
    logic [15:0] second_unit;
    logic [1:0]  first_sign;
    logic [1:0]  second_sign;

    // A fall of rst_n at time 0 would race the flip-flops' first wait.
    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 8'd0;
        else if (cycle != 8'hff)
            cycle <= cycle + 8'd1;
    end

    rx_walker u_first (
        .clk       (clk),
        .rst_n     (rst_n),
        .target    ((cycle < FIRST_TARGET) ? 6'd63 : 6'd20),
        .unit      (first_unit),
        .sign      (first_sign),
        .code      (),
        .at_target ()
    );

    rx_walker u_second (
        .clk       (clk),
        .rst_n     (rst_n),
        .target    ((cycle < SECOND_TARGET) ? 6'd8 : 6'd16),
        .unit      (second_unit),
        .sign      (second_sign),
        .code      (),
        .at_target ()
    );

    assign unit = (cycle < HANDOVER) ? first_unit : second_unit;
    assign sign = (cycle < HANDOVER) ? first_sign : second_sign;

    // A window opens and closes on the falling edge after the rising edge
    // counted, half a period clear of the edges that bound the periods.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            window <= 1'b0;
        else
            window <= (cycle >= FIRST_OPEN && cycle < HANDOVER) ||
                      (cycle >= SECOND_OPEN && cycle < SECOND_CLOSE);
    end

endmodule
