// =============================================================================
// tb_top.sv   harness of rx_ctrl for the cocotb bench
// =============================================================================

`timescale 1ns / 1ps

module tb_top (
    output logic        pclk,
    output logic        clk_div,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        ready,
    output logic        fail,


    // plain PRBS31 in place of the bench, continuing from a loaded history
    input  logic        plain,
    input  logic        plain_load,
    input  logic [30:0] plain_history,

    // line monitor
    input  logic        monitor_clear,
    output logic [15:0] monitor_violations,
    output logic [31:0] monitor_steps,

    output logic [60:0] codes,
    output logic [15:0] word,
    output logic        word_valid
);

    // ---------------------------------------------------------------------------
    // Clocks
    // ---------------------------------------------------------------------------

    // Made here rather than by the bench, which would cost a callback an edge.
    // Each edge is placed on the ideal time, so a period that the time step
    // can't hold still gives the right frequency.
    // Slicer bits from the bench for the next four cycles, 16 bits a cycle
    // (d_e d_o e_e e_o, four bits each), the first cycle at the bottom. They
    // are variables rather than ports because Icarus is far slower when the
    // bench writes a changing value onto a net.
    logic [63:0] slicers = '0;
    logic        mark    = 1'b0;
    logic        noisy   = 1'b0;
    logic [7:0]  noise_bits;
    always @(negedge clk_div) noise_bits = noisy ? 8'($random) : 8'd0;

    real pclk_half_ns    = 5.0;
    real clk_div_half_ns = 2.5;
    real pclk_next       = 0.0;
    real clk_div_next    = 0.0;
    bit  pclk_run        = 1'b1;
    bit  clk_div_run     = 1'b1;

    initial begin
        pclk    = 1'b0;
        clk_div = 1'b0;
    end

    // The delays are never zero while the half periods are positive, though
    // the lint of Verilator can't tell from the expression.
    /* verilator lint_off ZERODLY */
    always begin
        pclk_next = pclk_next + pclk_half_ns;
        #(pclk_next - $realtime);
        if (pclk_run)
            pclk = ~pclk;
    end

    always begin
        clk_div_next = clk_div_next + clk_div_half_ns;
        #(clk_div_next - $realtime);
        if (clk_div_run)
            clk_div = ~clk_div;
    end
    /* verilator lint_on ZERODLY */

    // ---------------------------------------------------------------------------
    // Device
    // ---------------------------------------------------------------------------

    logic [2:0]  ctle;
    logic [4:0]  tap;
    logic [15:0] pi_unit;
    logic [1:0]  pi_sign;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo;
    logic [6:0]  thr;
    logic        cal;
    logic [2:0]  state;
    logic [15:0] lane;

    rx_ctrl dut (
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .ready(ready), .fail(fail),
        .clk_div(clk_div), .d_e(lane[3:0]), .d_o(lane[7:4]), .e_e(lane[11:8]), .e_o(lane[15:12]),
        .ctle(ctle), .tap(tap), .pi_unit(pi_unit), .pi_sign(pi_sign), .trim_de(trim_de),
        .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo), .thr(thr), .cal(cal),
        .word(word), .word_valid(word_valid), .state(state)
    );

    assign codes = {state, cal, thr, trim_eo, trim_ee, trim_do, trim_de, tap, pi_sign, pi_unit, ctle};

    // ---------------------------------------------------------------------------
    // Plain PRBS31, x^31 + x^28 + 1
    // ---------------------------------------------------------------------------

    logic [30:0] history;
    logic [30:0] ahead;
    logic [7:0]  bits;

    assign bits  = {history[23] ^ history[20], history[24] ^ history[21], history[25] ^ history[22],
                    history[26] ^ history[23], history[27] ^ history[24], history[28] ^ history[25],
                    history[29] ^ history[26], history[30] ^ history[27]};
    assign ahead = {history[22:0], bits[0], bits[1], bits[2], bits[3], bits[4], bits[5], bits[6], bits[7]};

    always @(posedge clk_div or posedge plain_load) begin
        if (plain_load)
            history <= plain_history;
        else if (plain)
            history <= ahead;
    end

    // ---------------------------------------------------------------------------
    // Bench bits, four cycles a write
    // ---------------------------------------------------------------------------

    logic [1:0] slot = 2'd0;
    logic       seen = 1'b0;

    always @(posedge clk_div) begin
        slot <= (mark != seen) ? 2'd1 : slot + 2'd1;
        seen <= mark;
    end

    assign lane = plain ? {8'd0, bits[7], bits[5], bits[3], bits[1], bits[6], bits[4], bits[2], bits[0]}
                : noisy ? {8'd0, noise_bits} : (mark != seen) ? slicers[15:0] : slicers[16 * slot +: 16];

    // ---------------------------------------------------------------------------
    // Interpolator lines: one change an edge, two edges apart, signs only
    // while their pair is empty
    // ---------------------------------------------------------------------------

    logic [17:0] lines;
    logic [17:0] last_lines = '0;
    logic [17:0] changed;
    logic        armed = 1'b0;
    logic        moved = 1'b0;

    assign lines   = {pi_sign, pi_unit};
    assign changed = lines ^ last_lines;

    initial begin
        monitor_violations = '0;
        monitor_steps      = '0;
    end

    // Only edges that move a line, and the edge after one, need a look.
    always @(posedge clk_div) begin
        if (monitor_clear || !presetn) begin
            armed <= 1'b0;
            moved <= 1'b0;
        end else if (changed != 18'd0 || moved || !armed) begin
            armed <= 1'b1;
            moved <= changed != 18'd0;
        end
        if (changed != 18'd0)
            last_lines <= lines;
    end

    // counters, cleared at once by monitor_clear
    always @(posedge clk_div or posedge monitor_clear) begin
        if (monitor_clear) begin
            monitor_violations <= '0;
            monitor_steps      <= '0;
        end else if (presetn && armed && changed != 18'd0) begin
            monitor_steps <= monitor_steps + 32'd1;
            if ((changed & (changed - 18'd1)) != 18'd0 || moved
                || (changed[16] && pi_unit != 16'h0000)
                || (changed[17] && pi_unit != 16'hffff))
                monitor_violations <= monitor_violations + 16'd1;
        end
    end

endmodule
