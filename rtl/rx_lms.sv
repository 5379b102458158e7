// =============================================================================
// rx_lms.sv   sign-sign LMS on the first tap and data level
// =============================================================================

// Only bits decided as one vote. The error slicer compares against the data
// level, so its decision is the sign of the error: the level follows it, and
// the tap follows the error times the previous bit. Votes are summed until
// they reach LIMIT either way, and then the code moves one step.
module rx_lms #(
    parameter int LIMIT = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       seed,
    input  logic [4:0] tap_seed,
    input  logic [7:0] data,
    input  logic [7:0] error,
    input  logic       valid,
    output logic [4:0] tap,
    output logic [6:0] level
);

    localparam logic signed [7:0] UP   = 8'(LIMIT);
    localparam logic signed [7:0] DOWN = -8'(LIMIT);

    logic              last;
    logic [7:0]        previous;
    logic signed [4:0] level_votes;
    logic signed [4:0] tap_votes;
    logic signed [7:0] level_sum;
    logic signed [7:0] tap_sum;
    logic signed [7:0] level_total;
    logic signed [7:0] tap_total;

    assign previous = {data[6:0], last};

    // votes of one byte: ones that agree less ones that disagree
    logic [3:0] ones;
    logic [3:0] level_up;
    logic [3:0] tap_up;

    rx_ones u_ones     (.bits(data),                        .count(ones));
    rx_ones u_level_up (.bits(data & error),                .count(level_up));
    rx_ones u_tap_up   (.bits(data & ~(error ^ previous)),  .count(tap_up));
    assign level_votes = 5'(level_up) + 5'(level_up) - 5'(ones);
    assign tap_votes   = 5'(tap_up) + 5'(tap_up) - 5'(ones);

    assign level_total = level_sum + 8'(level_votes);
    assign tap_total   = tap_sum + 8'(tap_votes);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last      <= 1'b0;
            tap       <= '0;
            level     <= '0;
            level_sum <= '0;
            tap_sum   <= '0;
        end else begin
            if (valid)
                last <= data[7];

            if (seed) begin
                tap       <= tap_seed;
                level_sum <= '0;
                tap_sum   <= '0;
            end else if (run && valid) begin
                // data level, signed code
                if (level_total >= UP) begin
                    level_sum <= '0;
                    if (level != 7'h3f)
                        level <= level + 1'b1;
                end else if (level_total <= DOWN) begin
                    level_sum <= '0;
                    if (level != 7'h40)
                        level <= level - 1'b1;
                end else begin
                    level_sum <= level_total;
                end

                // tap, unsigned code
                if (tap_total >= UP) begin
                    tap_sum <= '0;
                    if (tap != 5'd31)
                        tap <= tap + 1'b1;
                end else if (tap_total <= DOWN) begin
                    tap_sum <= '0;
                    if (tap != 5'd0)
                        tap <= tap - 1'b1;
                end else begin
                    tap_sum <= tap_total;
                end
            end
        end
    end

endmodule
