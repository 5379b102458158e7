// =============================================================================
// rx_prbs_check.sv   self-seeding PRBS7/PRBS31 checker
// =============================================================================

module rx_prbs_check (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       prbs31,
    input  logic [7:0] data,
    input  logic       valid,
    input  logic       restart,
    output logic       locked,
    output logic [3:0] bit_errors,
    output logic       window_end,
    output logic       sparse
);

    // ---------------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------------

    localparam logic [30:0] SEED        = 31'h0000_0001;
    localparam int          VERIFY      = 4;      // clean bytes after the seed
    localparam int          LOSS_BYTES  = 8;      // lock-loss window, 64 bits
    localparam int          LOSS_ERRORS = 8;
    localparam int          WINDOW      = 256;    // 2048 bits
    localparam int          MIN_ONES    = 512;

    // ---------------------------------------------------------------------------
    // Reference and received history
    // ---------------------------------------------------------------------------

    logic [30:0] reference;
    logic [7:0]  expected;
    logic [30:0] advanced;
    logic [30:0] received;
    logic [7:0]  mismatch;
    logic [3:0]  mismatches;
    logic [3:0]  ones;
    logic        seed_ok;

    rx_prbs_gen u_generator (
        .prbs31   (prbs31),
        .history  (reference),
        .bits     (expected),
        .advanced (advanced)
    );

    // unlocked, the received byte shifts into the history, earliest bit first
    assign received = {reference[22:0], data[0], data[1], data[2], data[3], data[4], data[5], data[6], data[7]};

    assign mismatch   = expected ^ data;
    rx_ones u_mismatches (.bits(mismatch), .count(mismatches));
    rx_ones u_ones       (.bits(data),     .count(ones));
    assign seed_ok    = prbs31 ? (reference != 31'd0) : (reference[6:0] != 7'd0);
    assign bit_errors = locked ? mismatches : 4'd8;

    // ---------------------------------------------------------------------------
    // Seed, lock and lock loss
    // ---------------------------------------------------------------------------

    // Unlocked, the reference takes the received bits and predicts the next
    // byte from them; locked, it runs free from its own state.
    logic [2:0] verified;
    logic [2:0] loss_bytes;
    logic [4:0] loss_errors;
    logic [4:0] loss_total;

    assign loss_total = loss_errors + 5'(mismatches);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference   <= SEED;
            locked      <= 1'b0;
            verified    <= '0;
            loss_bytes  <= '0;
            loss_errors <= '0;
        end else if (valid) begin
            if (!locked) begin
                reference <= received;
                if (mismatch == 8'd0 && seed_ok) begin
                    if (verified == 3'(VERIFY - 1)) begin
                        locked      <= 1'b1;
                        loss_bytes  <= '0;
                        loss_errors <= '0;
                    end
                    verified <= verified + 1'b1;
                end else begin
                    verified <= '0;
                end
            end else if (window_end && sparse) begin
                locked   <= 1'b0;
                verified <= '0;
            end else if (loss_total >= 5'(LOSS_ERRORS)) begin
                locked   <= 1'b0;
                verified <= '0;
            end else begin
                reference   <= advanced;
                loss_bytes  <= loss_bytes + 1'b1;
                loss_errors <= (loss_bytes == 3'(LOSS_BYTES - 1)) ? 5'd0 : loss_total;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Ones in every 2048-bit window
    // ---------------------------------------------------------------------------

    logic [7:0]  window_bytes;
    logic [11:0] window_ones;
    logic [11:0] ones_total;

    assign ones_total = window_ones + 12'(ones);
    assign window_end = valid && !restart && window_bytes == 8'(WINDOW - 1);
    assign sparse     = ones_total < 12'(MIN_ONES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_bytes <= '0;
            window_ones  <= '0;
        end else if (restart) begin
            window_bytes <= '0;
            window_ones  <= '0;
        end else if (valid) begin
            window_bytes <= window_bytes + 1'b1;
            window_ones  <= window_end ? 12'd0 : ones_total;
        end
    end

endmodule
