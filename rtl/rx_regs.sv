// =============================================================================
// rx_regs.sv   APB register port on pclk
// =============================================================================

module rx_regs (
    input  logic         pclk,
    input  logic         rst_n,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]  prdata,
    output logic         pready,

    // controls
    output logic [2:0]   ctle,
    output logic         prbs31,
    output logic [4:0]   tap_seed,
    output logic         start,

    // status, already in the pclk domain
    input  logic [2:0]   state,
    input  logic         checked,
    input  logic         failed,
    input  logic [6:0]   cause,
    input  logic [2:0]   failed_in,
    input  logic [23:0]  trims,
    input  logic [4:0]   tap,
    input  logic [6:0]   level,
    input  logic [5:0]   pi_code,
    input  logic [31:0]  error_count,
    input  logic [31:0]  bit_count
);

    // ---------------------------------------------------------------------------
    // Addresses
    // ---------------------------------------------------------------------------

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] START   = 6'h01;
    localparam logic [5:0] STATUS  = 6'h02;
    localparam logic [5:0] TRIMS   = 6'h03;
    localparam logic [5:0] CODES   = 6'h04;
    localparam logic [5:0] ERRORS  = 6'h05;
    localparam logic [5:0] BITS    = 6'h06;

    logic [5:0] word;
    logic       write;
    logic       code_written;

    assign word   = paddr[7:2];
    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    // ---------------------------------------------------------------------------
    // Writes
    // ---------------------------------------------------------------------------

    // The start bit is taken only once the CTLE code has been written since
    // reset, so training never runs on the reset code by accident.
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            ctle         <= '0;
            prbs31       <= 1'b1;
            tap_seed     <= '0;
            start        <= 1'b0;
            code_written <= 1'b0;
        end else begin
            start <= 1'b0;
            if (write && word == CONTROL) begin
                ctle         <= pwdata[2:0];
                prbs31       <= pwdata[4];
                tap_seed     <= pwdata[12:8];
                code_written <= 1'b1;
            end
            if (write && word == START && pwdata[0] && code_written)
                start <= 1'b1;
        end
    end

    // ---------------------------------------------------------------------------
    // Reads, registered in the setup phase
    // ---------------------------------------------------------------------------

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            prdata <= '0;
        end else if (psel && !penable && !pwrite) begin
            case (word)
                CONTROL: prdata <= {19'd0, tap_seed, 3'd0, prbs31, 1'b0, ctle};
                STATUS:  prdata <= {13'd0, failed_in, 1'b0, cause, 2'd0, failed, checked, 1'b0, state};
                TRIMS:   prdata <= {2'd0, trims[23:18], 2'd0, trims[17:12], 2'd0, trims[11:6], 2'd0, trims[5:0]};
                CODES:   prdata <= {10'd0, pi_code, 1'b0, level, 3'd0, tap};
                ERRORS:  prdata <= error_count;
                BITS:    prdata <= bit_count;
                default: prdata <= '0;
            endcase
        end
    end

endmodule
