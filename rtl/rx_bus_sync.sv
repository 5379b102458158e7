// =============================================================================
// rx_bus_sync.sv   multi-bit crossing by toggle handshake
// =============================================================================

// The source holds a snapshot stable from the request toggle until the
// acknowledge returns, so the destination may copy it whole. Snapshots are
// taken continuously, so the destination follows the source with a latency
// of a few cycles of each clock.
module rx_bus_sync #(
    parameter int WIDTH = 8
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic [WIDTH-1:0] hold;
    logic             request;
    logic             request_seen;
    logic             request_sync;
    logic             acknowledge_sync;

    // source side
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            hold    <= '0;
            request <= 1'b0;
        end else if (acknowledge_sync == request) begin
            hold    <= src_data;
            request <= ~request;
        end
    end

    rx_sync u_acknowledge (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .in    (request_seen),
        .out   (acknowledge_sync)
    );

    // destination side
    rx_sync u_request (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .in    (request),
        .out   (request_sync)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_data     <= '0;
            request_seen <= 1'b0;
        end else if (request_sync != request_seen) begin
            dst_data     <= hold;
            request_seen <= request_sync;
        end
    end

endmodule
