// =============================================================================
// viltra_step.sv  Control set to one SAR step, for step runs
// =============================================================================

`timescale 1ns / 1ps

// The control's own RTL with its state deposited 1 ns into the run, so that the
// first rising CLK edge starts step BIT of a conversion whose trial code is
// TRIAL: SEL shows the step before until that edge, as in a whole conversion.
// Bench only; the macro has no such mode.
module viltra_step #(
    parameter int TRIAL = 128,
    parameter int BIT   = 7
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        START,
    input  logic        DEC,
    output logic        EN,
    output logic        LAUNCH,
    output logic        PRE,
    output logic [7:0]  SEL,
    output logic [15:1] SEG,
    output logic [7:0]  CODE,
    output logic        DONE,
    output logic        READY
);

    viltra_ctrl ctrl (.*);

    // step before this one: bits above it decided, its own bit on trial
    localparam int          BEFORE   = BIT + 1;
    localparam logic [7:0]  DECIDED  = BIT == 7 ? 8'h00 : 8'(TRIAL) & ~8'((2 << BEFORE) - 1);
    localparam logic        KEPT     = BIT == 7 ? 1'b0 : TRIAL[BEFORE];

    // force and release at once: a deposit that the next clock edge overwrites
    `define DEPOSIT(path, value) begin force path = value; release path; end

    initial begin
        #1;
        `DEPOSIT(ctrl.sync.RUN_N, 1'b1)
        `DEPOSIT(ctrl.sync.run_meta, 1'b1)
        `DEPOSIT(ctrl.sync.START_SYNC, 1'b0)
        `DEPOSIT(ctrl.sync.start_meta, 1'b0)
        `DEPOSIT(ctrl.core.start_last, 1'b0)
        `DEPOSIT(ctrl.core.awake, 1'b1)
        `DEPOSIT(ctrl.core.DONE, 1'b0)
        `DEPOSIT(ctrl.core.CODE, 8'h00)
        `DEPOSIT(ctrl.core.launch_rise, 1'b0)
        `DEPOSIT(ctrl.core.launch_fall, 1'b0)
        `DEPOSIT(ctrl.core.pre_rise, 1'b0)
        `DEPOSIT(ctrl.core.pre_fall, 1'b0)
        `DEPOSIT(ctrl.core.result, DECIDED)
        if (BIT == 7) begin
            // idle with a START pending: the edge starts the conversion
            `DEPOSIT(ctrl.core.busy, 1'b0)
            `DEPOSIT(ctrl.core.pending, 1'b1)
            `DEPOSIT(ctrl.core.second, 1'b0)
            `DEPOSIT(ctrl.core.count, 3'd0)
            `DEPOSIT(ctrl.core.decision, 1'b1)
        end else begin
            // second period of the step before: the edge settles its bit
            `DEPOSIT(ctrl.core.busy, 1'b1)
            `DEPOSIT(ctrl.core.pending, 1'b0)
            `DEPOSIT(ctrl.core.second, 1'b1)
            `DEPOSIT(ctrl.core.count, 3'(BEFORE))
            `DEPOSIT(ctrl.core.decision, ~KEPT)
        end
    end

endmodule
