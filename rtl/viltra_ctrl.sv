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

    // ---------------------------------------------------------------------------
    // Always-on supply
    // ---------------------------------------------------------------------------

    // EN is the plain inverse of PD, never clocked, so that the bias core wakes at
    // the PD edge itself and the wake time counts from there.
    assign EN = ~PD;

    logic run_n, start_sync;
    viltra_ctrl_sync sync (.CLK, .RST_N, .EN, .START, .RUN_N(run_n), .START_SYNC(start_sync));

    // ---------------------------------------------------------------------------
    // Switched supply
    // ---------------------------------------------------------------------------

    logic        core_launch, core_pre, core_done, core_ready;
    logic [7:0]  core_sel, core_code;
    logic [15:1] core_seg;

    viltra_ctrl_core core (
        .CLK, .RUN_N(run_n), .START_SYNC(start_sync), .DEC,
        .LAUNCH(core_launch), .PRE(core_pre), .SEL(core_sel), .SEG(core_seg), .CODE(core_code),
        .DONE(core_done), .READY(core_ready)
    );

    // ---------------------------------------------------------------------------
    // Isolation
    // ---------------------------------------------------------------------------

    // The core's outputs are held low until RUN_N rises, two clock edges after the
    // header has turned on, so nothing of the core's power-up state leaves it.
    assign LAUNCH = core_launch & run_n;
    assign PRE    = core_pre & run_n;
    assign SEL    = core_sel & {8{run_n}};
    assign SEG    = core_seg & {15{run_n}};
    assign CODE   = core_code & {8{run_n}};
    assign DONE   = core_done & run_n;
    assign READY  = core_ready & run_n;

endmodule

// -----------------------------------------------------------------------------
// Synchronizers on the always-on supply
// -----------------------------------------------------------------------------

module viltra_ctrl_sync (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic START,
    output logic RUN_N,
    output logic START_SYNC
);

    // run release: asserted at once by RST_N or PD, released at the second edge
    logic hold_n, run_meta;

    // always_comb rather than assign, so that Icarus passes the first value of
    // hold_n at time zero on to the flip-flops' reset event
    always_comb hold_n = RST_N & EN;

    always_ff @(posedge CLK or negedge hold_n)
        if (!hold_n) {RUN_N, run_meta} <= 2'b00;
        else         {RUN_N, run_meta} <= {run_meta, 1'b1};

    // The START synchronizer keeps sampling through PD, so a level that rose
    // during PD is no edge once PD falls, and an edge just after the release is
    // kept while the core is still held.
    logic start_meta;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {START_SYNC, start_meta} <= 2'b00;
        else        {START_SYNC, start_meta} <= {start_meta, START};

endmodule

// -----------------------------------------------------------------------------
// Sequencer on the switched supply
// -----------------------------------------------------------------------------

module viltra_ctrl_core (
    input  logic       CLK,
    input  logic       RUN_N,
    input  logic       START_SYNC,
    input  logic       DEC,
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
    // START edge
    // ---------------------------------------------------------------------------

    // start_last has no reset: the edge on which RUN_N rises reloads it, when the
    // switched supply is surely up, and the sequencer reads it only from the next.
    logic start_last;
    always_ff @(posedge CLK)
        start_last <= START_SYNC;

    logic start_edge;
    assign start_edge = START_SYNC & ~start_last;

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
    assign READY     = awake & ~busy;

    // Segment enables, a thermometer of the trial code's upper nibble. The fine
    // line stops after the selected tap's segment, so the rest never toggles.
    for (genvar segment = 1; segment < 16; segment++)
        assign SEG[segment] = SEL[7:4] >= 4'(segment);

    always_ff @(posedge CLK or negedge RUN_N)
        if (!RUN_N) begin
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

    // CODE is lost with the switched supply, so PD clears it as RST_N does.
    always_ff @(posedge CLK or negedge RUN_N)
        if (!RUN_N)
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

    always_ff @(posedge CLK or negedge RUN_N)
        if (!RUN_N) begin
            launch_rise <= 1'b0;
            pre_rise    <= 1'b0;
        end else begin
            launch_rise <= launch_rise ^ (step_start & ~(busy & count == 3'd0));
            pre_rise    <= pre_rise ^ (step_start & ~(busy & count == 3'd0));
        end

    always_ff @(negedge CLK or negedge RUN_N)
        if (!RUN_N) begin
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
