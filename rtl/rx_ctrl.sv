// =============================================================================
// rx_ctrl.sv   receiver control, training and PRBS check
// =============================================================================

module rx_ctrl (
    // host, pclk domain
    input  logic        pclk,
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

    // lane, clk_div domain
    input  logic        clk_div,
    input  logic [3:0]  d_e,
    input  logic [3:0]  d_o,
    input  logic [3:0]  e_e,
    input  logic [3:0]  e_o,
    output logic [2:0]  ctle,
    output logic [4:0]  tap,
    output logic [15:0] pi_unit,
    output logic [1:0]  pi_sign,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [6:0]  thr,
    output logic        cal,
    output logic [15:0] word,
    output logic        word_valid,
    output logic [2:0]  state
);

    // ---------------------------------------------------------------------------
    // Resets
    // ---------------------------------------------------------------------------

    logic prst_n;
    logic drst_n;

    rx_reset_sync u_preset (.clk(pclk),    .arst_n(presetn), .rst_n(prst_n));
    rx_reset_sync u_dreset (.clk(clk_div), .arst_n(presetn), .rst_n(drst_n));

    // ---------------------------------------------------------------------------
    // Register port and watchdog (pclk)
    // ---------------------------------------------------------------------------

    logic [2:0]  host_ctle;
    logic        host_prbs31;
    logic [4:0]  host_tap_seed;
    logic        host_start;
    logic        start_toggle;
    logic        stopped;

    localparam int STATUS_WIDTH = 3 + 1 + 7 + 3 + 24 + 5 + 7 + 6 + 32 + 32;

    logic [STATUS_WIDTH-1:0] status_div;
    logic [STATUS_WIDTH-1:0] status_host;
    logic [2:0]  host_state;
    logic        host_checked;
    logic [6:0]  host_cause;
    logic [2:0]  host_failed_in;
    logic [23:0] host_trims;
    logic [4:0]  host_tap;
    logic [6:0]  host_level;
    logic [5:0]  host_pi_code;
    logic [31:0] host_errors;
    logic [31:0] host_bits;
    logic [6:0]  shown_cause;
    logic [2:0]  shown_state;

    assign {host_state, host_checked, host_cause, host_failed_in, host_trims, host_tap, host_level,
            host_pi_code, host_errors, host_bits} = status_host;

    // A stopped clk_div freezes the status copy, so the watchdog's cause and
    // the FAIL state are added on the pclk side.
    assign shown_cause = host_cause | {stopped, 6'd0};
    assign shown_state = stopped ? 3'd6 : host_state;
    assign ready       = host_checked && shown_state == 3'd5;
    assign fail        = shown_state == 3'd6;

    rx_regs u_regs (
        .pclk        (pclk),
        .rst_n       (prst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .ctle        (host_ctle),
        .prbs31      (host_prbs31),
        .tap_seed    (host_tap_seed),
        .start       (host_start),
        .state       (shown_state),
        .checked     (host_checked),
        .failed      (fail),
        .cause       (shown_cause),
        .failed_in   (stopped && host_state != 3'd6 ? host_state : host_failed_in),
        .trims       (host_trims),
        .tap         (host_tap),
        .level       (host_level),
        .pi_code     (host_pi_code),
        .error_count (host_errors),
        .bit_count   (host_bits)
    );

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n)
            start_toggle <= 1'b0;
        else if (host_start)
            start_toggle <= ~start_toggle;
    end

    rx_watchdog u_watchdog (
        .pclk    (pclk),
        .prst_n  (prst_n),
        .clk_div (clk_div),
        .drst_n  (drst_n),
        .stopped (stopped)
    );

    // ---------------------------------------------------------------------------
    // Crossings
    // ---------------------------------------------------------------------------

    // The start toggle travels with the controls, so the clk_div side never
    // sees a start ahead of the code written before it.
    logic [2:0] div_ctle;
    logic       div_prbs31;
    logic [4:0] div_tap_seed;
    logic       div_start_toggle;
    logic       div_start_seen;
    logic       div_stopped;

    rx_bus_sync #(.WIDTH(10)) u_controls (
        .src_clk   (pclk),
        .src_rst_n (prst_n),
        .src_data  ({host_ctle, host_prbs31, host_tap_seed, start_toggle}),
        .dst_clk   (clk_div),
        .dst_rst_n (drst_n),
        .dst_data  ({div_ctle, div_prbs31, div_tap_seed, div_start_toggle})
    );

    rx_bus_sync #(.WIDTH(STATUS_WIDTH)) u_status (
        .src_clk   (clk_div),
        .src_rst_n (drst_n),
        .src_data  (status_div),
        .dst_clk   (pclk),
        .dst_rst_n (prst_n),
        .dst_data  (status_host)
    );

    rx_sync u_stopped (
        .clk   (clk_div),
        .rst_n (drst_n),
        .in    (stopped),
        .out   (div_stopped)
    );

    // ---------------------------------------------------------------------------
    // Slicer inputs (clk_div)
    // ---------------------------------------------------------------------------

    // One stream e0 o0 e1 o1 e2 o2 e3 o3, bit 0 the earliest
    logic [7:0] data;
    logic [7:0] error;
    logic       valid;

    always_ff @(posedge clk_div or negedge drst_n) begin
        if (!drst_n) begin
            data  <= '0;
            error <= '0;
            valid <= 1'b0;
        end else begin
            data  <= {d_o[3], d_e[3], d_o[2], d_e[2], d_o[1], d_e[1], d_o[0], d_e[0]};
            error <= {e_o[3], e_e[3], e_o[2], e_e[2], e_o[1], e_e[1], e_o[0], e_e[0]};
            valid <= 1'b1;
        end
    end

    rx_gearbox u_gearbox (
        .clk        (clk_div),
        .rst_n      (drst_n),
        .data       (data),
        .valid      (valid),
        .word       (word),
        .word_valid (word_valid)
    );

    // ---------------------------------------------------------------------------
    // Start, CTLE code and PRBS mode
    // ---------------------------------------------------------------------------

    // The code follows the register in IDLE and is held from the start bit.
    logic start;
    logic prbs31;

    assign start = div_start_toggle != div_start_seen;

    always_ff @(posedge clk_div or negedge drst_n) begin
        if (!drst_n) begin
            div_start_seen <= 1'b0;
            ctle           <= '0;
            prbs31         <= 1'b1;
        end else begin
            div_start_seen <= div_start_toggle;
            if (state == 3'd0) begin
                ctle   <= div_ctle;
                prbs31 <= div_prbs31;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Checker, walker, calibration, LMS, sequencer
    // ---------------------------------------------------------------------------

    logic        locked;
    logic [3:0]  bit_errors;
    logic        window_end;
    logic        sparse;
    logic        restart;
    logic        progress;
    logic [5:0]  target;
    logic [5:0]  pi_code;
    logic        at_target;
    logic [23:0] trims;
    logic        cal_done;
    logic        cal_failed;
    logic        lms_run;
    logic        lms_seed;
    logic        checked;
    logic [6:0]  cause;
    logic [2:0]  failed_in;
    logic [31:0] error_count;
    logic [31:0] bit_count;

    rx_prbs_check u_check (
        .clk        (clk_div),
        .rst_n      (drst_n),
        .prbs31     (prbs31),
        .data       (data),
        .valid      (valid),
        .restart    (restart),
        .locked     (locked),
        .bit_errors (bit_errors),
        .window_end (window_end),
        .sparse     (sparse)
    );

    rx_walker u_walker (
        .clk       (clk_div),
        .rst_n     (drst_n),
        .target    (target),
        .unit      (pi_unit),
        .sign      (pi_sign),
        .code      (pi_code),
        .at_target (at_target)
    );

    rx_cal u_cal (
        .clk      (clk_div),
        .rst_n    (drst_n),
        .run      (cal),
        .progress (progress),
        .data     (data),
        .error    (error),
        .trims    (trims),
        .done     (cal_done),
        .failed   (cal_failed)
    );

    rx_lms u_lms (
        .clk      (clk_div),
        .rst_n    (drst_n),
        .run      (lms_run && progress),
        .seed     (lms_seed),
        .tap_seed (div_tap_seed),
        .data     (data),
        .error    (error),
        .valid    (valid),
        .tap      (tap),
        .level    (thr)
    );

    rx_seq u_seq (
        .clk           (clk_div),
        .rst_n         (drst_n),
        .start         (start),
        .clock_stopped (div_stopped),
        .valid         (valid),
        .at_target     (at_target),
        .cal_done      (cal_done),
        .cal_failed    (cal_failed),
        .locked        (locked),
        .bit_errors    (bit_errors),
        .window_end    (window_end),
        .sparse        (sparse),
        .restart       (restart),
        .progress      (progress),
        .target        (target),
        .cal           (cal),
        .lms_run       (lms_run),
        .lms_seed      (lms_seed),
        .state         (state),
        .checked       (checked),
        .cause         (cause),
        .failed_in     (failed_in),
        .error_count   (error_count),
        .bit_count     (bit_count)
    );

    assign {trim_eo, trim_ee, trim_do, trim_de} = trims;

    assign status_div = {state, checked, cause, failed_in, trims, tap, thr, pi_code, error_count, bit_count};

endmodule
