// -----------------------------------------------------------------------------
// flodex_sar.sv  Conversion sequencer and SAR register
// -----------------------------------------------------------------------------

module flodex_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       trk,
    output logic       rst_top,
    output logic       fb,
    output logic       conv,
    output logic       frst,
    output logic       rs,
    output logic       integrate,
    output logic       sel,
    output logic       cmp_clk,
    output logic       kick_a,
    output logic       kick_b,
    output logic [7:0] dp,
    output logic [7:0] code,
    output logic       valid
);

    localparam logic [4:0] LastSlot = 5'd19;

    // =========================================================================
    // Reset release
    // =========================================================================

    // Assertion is asynchronous, release is synchronous, and the slot counter
    // holds the last slot so that the first rising edge after release starts
    // a conversion.
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // =========================================================================
    // Slot counter, rising edges
    // =========================================================================

    logic [4:0] slot;
    logic [4:0] next_slot;
    logic [1:0] cleared_left;
    logic       clearing;
    logic       at_rail;
    logic       clipped;
    logic       cmp_enable;

    assign next_slot = (slot == LastSlot) ? 5'd0 : slot + 5'd1;
    assign clearing  = (cleared_left != 2'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   slot <= LastSlot;
        else if (run) slot <= next_slot;

    // Counts the held state and one cleared conversion after it, which keeps
    // the filter in reset and clears both ping-pong capacitors.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cleared_left <= 2'd2;
        else if (run && slot == LastSlot && clearing)
            cleared_left <= cleared_left - 2'd1;

    // A code at either rail leaves a residue the loop cannot hold. Such a
    // conversion skips its residue read and integration and keeps the filter
    // in reset, so the next conversion starts from a cleared filter instead of
    // winding the residue up while the input stays out of range.
    assign at_rail = (dp == 8'h00) || (dp == 8'hff);

    // =========================================================================
    // Rising-edge phases
    // =========================================================================

    // The residue read ends on the rising edge at 140 ns, 5 ns before the
    // reference rails open and 15 ns before the DAC returns, so no switch of
    // C1 to C3 still conducts while the top plates are kicked.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trk       <= 1'b1;
            rst_top   <= 1'b1;
            integrate <= 1'b0;
            rs        <= 1'b0;
            sel       <= 1'b0;
        end else if (run) begin
            trk       <= (next_slot >= 5'd15) || (next_slot <= 5'd3);
            rst_top   <= (next_slot >= 5'd15) && (next_slot <= 5'd18);
            integrate <= !clearing && !clipped && (next_slot >= 5'd15) && (next_slot <= 5'd18);
            rs        <= !clearing && (next_slot == 5'd13) && !at_rail;
            if (next_slot == 5'd0) sel <= !sel;
        end

    // =========================================================================
    // Falling-edge phases
    // =========================================================================

    // Each of these ends on a falling edge, 5 ns before the phase that takes
    // its charge over. A cleared conversion keeps rs and integrate off but
    // runs frst as usual, so the OTA's switched-capacitor common-mode feedback
    // swaps its sets and settles before the first kept conversion.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            fb         <= 1'b0;
            conv       <= 1'b0;
            frst       <= 1'b1;
            cmp_enable <= 1'b0;
            clipped    <= 1'b0;
        end else begin
            fb         <= run && ((slot == LastSlot) || (slot <= 5'd2));
            conv       <= run && (slot >= 5'd4) && (slot <= 5'd13);
            frst       <= !run || ((slot >= 5'd4) && (slot <= 5'd11))
                          || ((slot == 5'd13) && at_rail) || ((slot >= 5'd14) && clipped);
            cmp_enable <= run && (slot >= 5'd4) && (slot <= 5'd11);
            if (slot == 5'd13)     clipped <= run && at_rail;
            else if (slot == 5'd0) clipped <= 1'b0;
        end

    // Kicks of the read-switch gates. Each C3 gate is kicked 5 ns after its
    // own read (kick pulse 125 to 145 ns), and again on trk in the conversion
    // that integrates it, when it holds nothing (150 to 240 ns), so both gates
    // are fresh in every search. The read of C1 and C2 takes either pulse. A
    // cleared conversion kicks both.
    logic integrated;
    logic read_kick_a;
    logic read_kick_b;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                  integrated <= 1'b0;
        else if (next_slot == 5'd15) integrated <= sel;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            read_kick_a <= 1'b0;
            read_kick_b <= 1'b0;
        end else begin
            read_kick_a <= run && (!sel || clearing) && (slot >= 5'd12) && (slot <= 5'd13);
            read_kick_b <= run && (sel || clearing) && (slot >= 5'd12) && (slot <= 5'd13);
        end

    assign kick_a = read_kick_a || (run && trk && integrated);
    assign kick_b = read_kick_b || (run && trk && !integrated);

    // Gated on the low phase of clk, so the enable never cuts a pulse.
    assign cmp_clk = clk & cmp_enable;

    // =========================================================================
    // Successive approximation
    // =========================================================================

    // Bit 7 is tried from 45 ns; each decision is taken on the falling edge
    // that ends its comparator pulse (55 ns to 125 ns). outp high means the
    // DAC lies above the held input, so the trial bit is cleared.
    logic [2:0] bit_index;

    assign bit_index = 3'(5'd12 - slot);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            dp    <= 8'h80;
            code  <= 8'h00;
            valid <= 1'b0;
        end else if (run) begin
            if (slot >= 5'd5 && slot <= 5'd12) begin
                if (cmp_p && !cmp_n) dp[bit_index] <= 1'b0;
                if (bit_index != 3'd0) dp[bit_index - 3'd1] <= 1'b1;
            end

            // Code and valid at 145 ns with the release, DAC return at
            // 155 ns while the top plates are in reset.
            if (slot == 5'd14) begin
                code  <= dp;
                valid <= !clearing;
            end else if (slot == 5'd15) begin
                dp    <= 8'h80;
                valid <= 1'b0;
            end
        end

endmodule
