// =============================================================================
// rx_watchdog.sv   clk_div heartbeat checked on pclk
// =============================================================================

// A request toggle goes into the clk_div domain and comes back as an echo.
// Counting pclk cycles per round trip works at any ratio of the two clocks,
// where sampling clk_div on pclk would alias when pclk divides 200 MHz.
module rx_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic pclk,
    input  logic prst_n,
    input  logic clk_div,
    input  logic drst_n,
    output logic stopped
);

    localparam int WIDTH = $clog2(LIMIT + 1);

    logic             request;
    logic             echo;
    logic             echo_sync;
    logic [WIDTH-1:0] waited;

    // echo in the clk_div domain
    rx_sync u_echo (
        .clk   (clk_div),
        .rst_n (drst_n),
        .in    (request),
        .out   (echo)
    );

    rx_sync u_return (
        .clk   (pclk),
        .rst_n (prst_n),
        .in    (echo),
        .out   (echo_sync)
    );

    // round trip count
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            request <= 1'b0;
            waited  <= '0;
            stopped <= 1'b0;
        end else if (echo_sync == request) begin
            request <= ~request;
            waited  <= '0;
        end else if (waited == WIDTH'(LIMIT)) begin
            stopped <= 1'b1;
        end else begin
            waited <= waited + 1'b1;
        end
    end

endmodule
