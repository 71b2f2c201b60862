// ------------------------------------------------------------------------------
// rx_sequencer.sv  Receiver wake-up and SignalDetect qualification
// ------------------------------------------------------------------------------

module rx_sequencer #(
    parameter int SYNC_STAGES   = 2,
    parameter int FAST_CYCLES   = 48,
    parameter int SETTLE_CYCLES = 16,
    parameter int FILTER_CYCLES = 4
) (
    input  logic clk,
    input  logic pd,
    input  logic sd_raw,
    output logic en,
    output logic fast,
    output logic sd
);

    localparam int LONGEST_PHASE = (FAST_CYCLES > SETTLE_CYCLES) ? FAST_CYCLES : SETTLE_CYCLES;
    localparam int PHASE_WIDTH   = (LONGEST_PHASE > 2) ? $clog2(LONGEST_PHASE) : 1;
    localparam int FILTER_WIDTH  = (FILTER_CYCLES > 2) ? $clog2(FILTER_CYCLES) : 1;

    logic                    run;
    logic                    gclk;
    logic [SYNC_STAGES-1:0]  reset_sync;
    logic                    rst_n;
    logic                    en_q;
    logic                    fast_q;
    logic                    qualified;
    logic [PHASE_WIDTH-1:0]  phase_count;
    logic                    phase_done;
    logic [SYNC_STAGES-1:0]  sd_sync;
    logic                    sd_level;
    logic [FILTER_WIDTH-1:0] hold_count;
    logic                    sd_q;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // The gate latch is transparent while clk is low, so gclk does not glitch
    // when pd changes. A runt gclk pulse, possible only when pd moves right at
    // a rising clk edge, is harmless: every flop after the reset synchroniser
    // is still held in reset, and the synchroniser resolves its own first stage.
    assign run = ~pd;

    sky130_fd_sc_hd__dlclkp_2 clock_gate (
        .CLK  (clk),
        .GATE (run),
        .GCLK (gclk)
    );

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) reset_sync <= '0;
        else    reset_sync <= {reset_sync[SYNC_STAGES-2:0], 1'b1};
    end

    assign rst_n = reset_sync[SYNC_STAGES-1];

    // ------------------------------------------------------------------------
    // Wake-up phases
    // ------------------------------------------------------------------------
    assign phase_done = fast_q ? (phase_count == PHASE_WIDTH'(FAST_CYCLES - 1))
                               : (phase_count == PHASE_WIDTH'(SETTLE_CYCLES - 1));

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            en_q        <= 1'b0;
            fast_q      <= 1'b0;
            qualified   <= 1'b0;
            phase_count <= '0;
        end else if (!en_q) begin
            en_q   <= 1'b1;
            fast_q <= 1'b1;
        end else if (!qualified) begin
            if (phase_done) begin
                phase_count <= '0;
                fast_q      <= 1'b0;
                qualified   <= !fast_q;
            end else begin
                phase_count <= phase_count + 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // SignalDetect synchroniser and filter
    // ------------------------------------------------------------------------
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) sd_sync <= '0;
        else        sd_sync <= {sd_sync[SYNC_STAGES-2:0], sd_raw};
    end

    assign sd_level = sd_sync[SYNC_STAGES-1];

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            sd_q       <= 1'b0;
            hold_count <= '0;
        end else if (!qualified || sd_level == sd_q) begin
            hold_count <= '0;
        end else if (hold_count == FILTER_WIDTH'(FILTER_CYCLES - 1)) begin
            sd_q       <= sd_level;
            hold_count <= '0;
        end else begin
            hold_count <= hold_count + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Output drivers
    // ------------------------------------------------------------------------
    // en and fast each switch a few hundred fF of analog switch gates.
    sky130_fd_sc_hd__buf_4 en_driver (
        .A (en_q),
        .X (en)
    );

    sky130_fd_sc_hd__buf_4 fast_driver (
        .A (fast_q),
        .X (fast)
    );

    sky130_fd_sc_hd__buf_2 sd_driver (
        .A (sd_q),
        .X (sd)
    );

endmodule
