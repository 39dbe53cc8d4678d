// =============================================================================
// viltra_ctrl.sv  Wake counter, START latch and SAR sequencer
// =============================================================================

`timescale 1ns / 1ps

module viltra_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic       DEC,
    output logic       EN,
    output logic       LAUNCH,
    output logic       PRE,
    output logic [7:0] SEL,
    output logic [15:1] SEG,
    output logic [7:0] CODE,
    output logic       DONE,
    output logic       READY
);

    localparam int WAKE_LAST = 5;

    // ---------------------------------------------------------------------------
    // Power-down and reset
    // ---------------------------------------------------------------------------

    // EN is the plain inverse of PD, never clocked, so that the bias core wakes at
    // the PD edge itself and the wake time counts from there.
    assign EN = ~PD;

    logic reset_meta, reset_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    logic hold_n;
    assign hold_n = RST_N & ~PD;

    logic pd_meta, pd_sync;
    always_ff @(posedge CLK or negedge hold_n)
        if (!hold_n) {pd_sync, pd_meta} <= 2'b11;
        else         {pd_sync, pd_meta} <= {pd_meta, 1'b0};

    logic run_n;
    assign run_n = reset_sync & ~pd_sync;

    // ---------------------------------------------------------------------------
    // START edge
    // ---------------------------------------------------------------------------

    // The START synchronizer keeps sampling through PD, so a level that rose
    // during PD is no edge once PD falls.
    logic start_meta, start_sync, start_last;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {start_last, start_sync, start_meta} <= 3'b000;
        else        {start_last, start_sync, start_meta} <= {start_sync, start_meta, START};

    logic start_edge;
    assign start_edge = start_sync & ~start_last;

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic       awake, busy, pending, second;
    logic [2:0] count;
    logic [7:0] result;
    logic       decision;

    logic [7:0] trial_bit;
    assign trial_bit = 8'h01 << count;
    assign SEL       = result | (busy ? trial_bit : 8'h00);

    // Segment enables, a thermometer of the trial code's upper nibble. The fine
    // line stops after the selected tap's segment, so the rest never toggles.
    for (genvar segment = 1; segment < 16; segment++)
        assign SEG[segment] = SEL[7:4] >= 4'(segment);
    assign READY     = awake & ~busy;

    always_ff @(posedge CLK or negedge run_n)
        if (!run_n) begin
            awake   <= 1'b0;
            busy    <= 1'b0;
            pending <= 1'b0;
            second  <= 1'b0;
            count   <= 3'd0;
            result  <= 8'h00;
            DONE    <= 1'b0;
        end else begin
            if (start_edge) begin
                pending <= 1'b1;
                DONE    <= 1'b0;
            end

            if (!awake) begin
                // wake wait: the sixth edge after the PD synchronizer is the eighth after PD
                if (count == 3'(WAKE_LAST)) begin
                    awake <= 1'b1;
                    count <= 3'd0;
                end else
                    count <= count + 3'd1;
            end else if (!busy) begin
                if (pending || start_edge) begin
                    busy    <= 1'b1;
                    DONE    <= 1'b0;
                    pending <= 1'b0;
                    second  <= 1'b0;
                    count   <= 3'd7;
                    result  <= 8'h00;
                end
            end else if (!second)
                second <= 1'b1;
            else begin
                // decision taken at the falling edge before: late clears the bit
                second <= 1'b0;
                if (!decision) result <= result | trial_bit;
                if (count == 3'd0) begin
                    busy <= 1'b0;
                    DONE <= 1'b1;
                end else
                    count <= count - 3'd1;
            end
        end

    // ---------------------------------------------------------------------------
    // Result register
    // ---------------------------------------------------------------------------

    // CODE is cleared by RST_N alone and survives PD.
    always_ff @(posedge CLK or negedge reset_sync)
        if (!reset_sync)
            CODE <= 8'h00;
        else if (busy && second && count == 3'd0)
            CODE <= decision ? result : (result | trial_bit);

    // ---------------------------------------------------------------------------
    // Falling-edge half
    // ---------------------------------------------------------------------------

    // LAUNCH rises with CLK at the start of a step and falls with CLK in its second
    // period; PRE covers the first high phase. Each is the XOR of a rising-edge and
    // a falling-edge flop, only one of which changes at a time, so neither glitches.
    logic launch_rise, launch_fall, pre_rise, pre_fall;
    logic step_start;
    assign step_start = awake & (busy ? second : (pending | start_edge));

    always_ff @(posedge CLK or negedge run_n)
        if (!run_n) begin
            launch_rise <= 1'b0;
            pre_rise    <= 1'b0;
        end else begin
            launch_rise <= launch_rise ^ (step_start & ~(busy & count == 3'd0));
            pre_rise    <= pre_rise ^ (step_start & ~(busy & count == 3'd0));
        end

    always_ff @(negedge CLK or negedge run_n)
        if (!run_n) begin
            launch_fall <= 1'b0;
            pre_fall    <= 1'b0;
            decision    <= 1'b1;
        end else begin
            pre_fall <= pre_rise;
            if (busy && second) begin
                decision    <= DEC;
                launch_fall <= launch_rise;
            end
        end

    assign LAUNCH = launch_rise ^ launch_fall;
    assign PRE    = pre_rise ^ pre_fall;

endmodule
