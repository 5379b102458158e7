// =============================================================================
// rx_cal.sv   offset trim search of the four slicers
// =============================================================================

// With the CTLE inputs tied, every slicer sees its own offset and noise. The
// trims sweep up from the lowest code together, and each slicer keeps the code
// nearer an even split of the two either side of the point where its ones
// cross half. The lowest code sets the side that they start on, so the search
// holds for either sign of the trim ladder. A slicer whose ones never cross
// half has no split in range.
module rx_cal #(
    parameter int SETTLE = 8,
    parameter int COUNT  = 88
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        progress,
    input  logic [7:0]  data,
    input  logic [7:0]  error,
    output logic [23:0] trims,
    output logic        done,
    output logic        failed
);

    localparam int          CYCLES = SETTLE + COUNT;
    localparam logic [8:0]  HALF   = 9'(2 * COUNT);

    logic [3:0][3:0] samples;
    logic [3:0][5:0] trim;
    logic [3:0][8:0] ones;
    logic [3:0][8:0] previous;
    logic [3:0]      found;
    logic [3:0]      missed;
    logic [3:0]      start_high;
    logic [5:0]      code;
    logic [6:0]      cycle;

    // de, do, ee, eo
    assign samples[0] = {data[6], data[4], data[2], data[0]};
    assign samples[1] = {data[7], data[5], data[3], data[1]};
    assign samples[2] = {error[6], error[4], error[2], error[0]};
    assign samples[3] = {error[7], error[5], error[3], error[1]};

    assign trims  = {trim[3], trim[2], trim[1], trim[0]};
    assign done   = &found;
    assign failed = |missed;

    // ones of each slicer in this cycle
    logic [3:0][2:0] fresh;
    assign fresh[0] = 3'(samples[0][0]) + 3'(samples[0][1]) + 3'(samples[0][2]) + 3'(samples[0][3]);
    assign fresh[1] = 3'(samples[1][0]) + 3'(samples[1][1]) + 3'(samples[1][2]) + 3'(samples[1][3]);
    assign fresh[2] = 3'(samples[2][0]) + 3'(samples[2][1]) + 3'(samples[2][2]) + 3'(samples[2][3]);
    assign fresh[3] = 3'(samples[3][0]) + 3'(samples[3][1]) + 3'(samples[3][2]) + 3'(samples[3][3]);

    function logic [8:0] gap(input logic [8:0] value);
        return (value >= HALF) ? value - HALF : HALF - value;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= '0;
            ones   <= '0;
            previous <= '0;
            found  <= '0;
            missed <= '0;
            start_high <= '0;
            code   <= 6'h20;
            cycle  <= '0;
        end else if (!run) begin
            ones   <= '0;
            code   <= 6'h20;
            cycle  <= '0;
        end else if (progress && !done && !failed) begin
            cycle <= (cycle == 7'(CYCLES - 1)) ? 7'd0 : cycle + 1'b1;
            if (cycle == 7'(CYCLES - 1))
                code <= code + 1'b1;

            for (int slicer = 0; slicer < 4; slicer++) begin
                if (!found[slicer]) begin
                    if (cycle < 7'(SETTLE)) begin
                        trim[slicer] <= code;
                        ones[slicer] <= '0;
                    end else if (cycle != 7'(CYCLES - 1)) begin
                        ones[slicer] <= ones[slicer] + 9'(fresh[slicer]);
                    end else begin
                        // judge this code with its last samples
                        if (code == 6'h20) begin
                            start_high[slicer] <= ones[slicer] + 9'(fresh[slicer]) >= HALF;
                        end else if ((ones[slicer] + 9'(fresh[slicer]) >= HALF) != start_high[slicer]) begin
                            found[slicer] <= 1'b1;
                            if (gap(previous[slicer]) < gap(ones[slicer] + 9'(fresh[slicer])))
                                trim[slicer] <= code - 1'b1;
                        end else if (code == 6'h1f) begin
                            missed[slicer] <= 1'b1;
                        end
                        previous[slicer] <= ones[slicer] + 9'(fresh[slicer]);
                    end
                end
            end
        end
    end

endmodule
