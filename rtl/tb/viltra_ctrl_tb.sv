// =============================================================================
// viltra_ctrl_tb.sv  Self-checking testbench and reset test
// =============================================================================

`timescale 1ns / 1ps

module viltra_ctrl_tb;

    // ---------------------------------------------------------------------------
    // Clock and stimulus
    // ---------------------------------------------------------------------------

    real period = 1000.0;
    real duty   = 0.5;

    logic CLK = 1'b0, RST_N = 1'b1, PD = 1'b1, START = 1'b0, DEC;
    logic EN, LAUNCH, PRE, DONE, READY;
    logic [7:0] SEL, CODE;
    logic [15:1] SEG;

    viltra_ctrl dut (.*);

    always begin
        #(period * (1.0 - duty)) CLK = 1'b1;
        #(period * duty)         CLK = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Line and comparator model
    // ---------------------------------------------------------------------------

    // A trial code c delays the launched edge by (offset + c + 1) cell delays. PRE
    // presets the comparator to late (1); the delayed edge samples CLK.
    real cell_ns = 1.67, offset = 517.0;
    logic edge_on = 1'b1;
    logic sampled = 1'b1;
    int   launches = 0, early_reads = 0;
    assign DEC = sampled;

    always @(posedge PRE) sampled = 1'b1;

    int flight = 0;

    task automatic fly(input int id);
        real delay;
        #1;
        delay = (offset + SEL + 1) * cell_ns;
        #(delay - 1.0);
        if (LAUNCH && edge_on && id == flight) begin
            if (delay < period * duty) early_reads++;
            sampled = CLK;
        end
    endtask

    always @(posedge LAUNCH) begin
        flight++;
        launches++;
        fork
            fly(flight);
        join_none
    end

    // the segments up to the trial code's own are enabled, and no more
    int segment_errors = 0;
    always @(posedge LAUNCH)
        #1 for (int segment = 1; segment < 16; segment++)
            if (SEG[segment] !== (SEL[7:4] >= segment)) segment_errors++;

    // ---------------------------------------------------------------------------
    // Switched supply
    // ---------------------------------------------------------------------------

    // The core's flip-flops hold nothing while the header is off, and come back
    // unknown unless their reset holds them as the supply returns.
`ifdef GATES
`include "switched_flops.svh"
`else
    task automatic power_off();
        force dut.core.start_last  = 1'bx;
        force dut.core.awake       = 1'bx;
        force dut.core.busy        = 1'bx;
        force dut.core.pending     = 1'bx;
        force dut.core.second      = 1'bx;
        force dut.core.count       = 'x;
        force dut.core.result      = 'x;
        force dut.core.DONE        = 1'bx;
        force dut.core.CODE        = 'x;
        force dut.core.launch_rise = 1'bx;
        force dut.core.launch_fall = 1'bx;
        force dut.core.pre_rise    = 1'bx;
        force dut.core.pre_fall    = 1'bx;
        force dut.core.decision    = 1'bx;
    endtask

    // a released variable keeps x until its flop's next assignment
    task automatic power_on();
        release dut.core.start_last;
        release dut.core.awake;
        release dut.core.busy;
        release dut.core.pending;
        release dut.core.second;
        release dut.core.count;
        release dut.core.result;
        release dut.core.DONE;
        release dut.core.CODE;
        release dut.core.launch_rise;
        release dut.core.launch_fall;
        release dut.core.pre_rise;
        release dut.core.pre_fall;
        release dut.core.decision;
    endtask
`endif

    int power_cycles = 0;

    always @(posedge PD) power_off();

    always @(negedge PD) begin
        power_cycles++;
        power_on();
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    int failures = 0, unknowns = 0, checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // counted from the first assertion of RST_N, at both clock edges
    bit counting = 1'b0;
    always @(posedge CLK or negedge CLK)
        if (counting && (^{EN, LAUNCH, PRE, SEL, SEG, CODE, DONE, READY}) === 1'bx) begin
            if (unknowns == 0) $display("unknown output at %0t ns: %b", $time, {EN, LAUNCH, PRE, SEL, SEG, CODE, DONE, READY});
            unknowns++;
        end

    task automatic clocks(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // the code whose delay is the last one within a period
    function automatic int expected_code();
        int code = -1;
        for (int trial = 0; trial < 256; trial++)
            if ((offset + trial + 1) * cell_ns <= period) code = trial;
        return code < 0 ? 0 : code;
    endfunction

    // cell delay that puts the boundary between code and code + 1
    function automatic real cell_for(input int code);
        return period / (offset + code + 1.5);
    endfunction

    task automatic wake();
        @(negedge CLK);
        #(period * 0.1);
        PD = 1'b0;
    endtask

    task automatic pulse_start();
        START = 1'b1;
        #(period * 1.3);
        START = 1'b0;
    endtask

    // DONE of the conversion before must fall first
    task automatic wait_done(input int limit, output bit seen);
        int n = 0;
        seen = 1'b0;
        while (DONE && n < limit) begin
            @(posedge CLK);
            #1 n++;
        end
        for (; n < limit && !seen; n++) begin
            @(posedge CLK);
            #1 seen = DONE;
        end
    endtask

    task automatic convert_and_check(input int code, input string what);
        bit seen;
        cell_ns = cell_for(code);
        pulse_start();
        wait_done(40, seen);
        check(seen, {what, ": DONE rose"});
        check(CODE == expected_code(), $sformatf("%s: CODE %0d, expected %0d", what, CODE, expected_code()));
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    int edges;
    bit seen;
    int start_time, done_time;

    initial begin
        // reset test: every output known from the assertion of RST_N on
        #50 RST_N = 1'b0;
        #1 counting = 1'b1;
        check((^{EN, LAUNCH, PRE, SEL, SEG, CODE, DONE, READY}) !== 1'bx, "outputs known at once in reset");
        #(period * 2.3);
        check(CODE == 8'h00 && DONE == 1'b0 && READY == 1'b0 && LAUNCH == 1'b0 && SEG == 15'h0, "outputs in reset");
        check(EN == 1'b0, "EN low in PD");
        RST_N = 1'b1;
        clocks(3);

        // EN follows PD at once
        wake();
        #1 check(EN == 1'b1, "EN rises with PD release, unclocked");

        // READY at the eighth rising edge after PD falls
        edges = 0;
        while (!READY && edges < 20) begin
            @(posedge CLK);
            edges++;
            #1;
        end
        check(edges == 8, $sformatf("READY after %0d rising edges, expected 8", edges));

        // codes across the range, 50 % duty cycle
        convert_and_check(83, "code 83");
        convert_and_check(0, "code 0");
        convert_and_check(255, "code 255");
        convert_and_check(128, "code 128");
        convert_and_check(127, "code 127");
        convert_and_check(1, "code 1");
        convert_and_check(200, "code 200");

        // conversion time: START edge to DONE within 18 periods
        cell_ns = cell_for(47);
        start_time = $time;
        pulse_start();
        wait_done(40, seen);
        done_time = $time;
        check(seen && (done_time - start_time) <= 19 * period,
              $sformatf("conversion took %0d ns", done_time - start_time));

        // READY low while converting, DONE cleared by the next START
        cell_ns = cell_for(90);
        fork
            pulse_start();
            begin
                clocks(4);
                #1 check(!READY && !DONE, "READY and DONE low during a conversion");
            end
        join
        wait_done(40, seen);

        // no delayed edge in a step: the preset must read late
        offset = 100.0;
        convert_and_check(10, "no edge before capture");
        offset = 517.0;

        // 40 % and 60 % duty cycle at the edge of the trim window
        duty = 0.4;
        convert_and_check(30, "duty 40 %");
        duty = 0.6;
        convert_and_check(220, "duty 60 %");
        duty = 0.5;

        // START during the wake wait, at each clock of the wait, is held
        for (int wait_clock = 1; wait_clock <= 7; wait_clock++) begin
            PD = 1'b1;
            clocks(3);
            cell_ns = cell_for(60 + wait_clock);
            wake();
            clocks(wait_clock - 1);
            #(period * 0.2);
            pulse_start();
            wait_done(40, seen);
            check(seen && CODE == expected_code(),
                  $sformatf("START at wait clock %0d: DONE %0b CODE %0d", wait_clock, seen, CODE));
        end

        // PD clears DONE, READY and CODE
        check(DONE && CODE == expected_code(), "DONE and CODE before PD");
        PD = 1'b1;
        #(period * 0.3);
        check(!DONE && !READY && CODE == 8'h00, "PD clears DONE, READY and CODE");
        check((^dut.core_code) === 1'bx, "core state unknown while the header is off");

        // START while PD is high is ignored, also when START is still high at release
        // (an edge within a clock of the PD release may go either way, so none is placed there)
        pulse_start();
        clocks(2);
        START = 1'b1;
        clocks(3);
        wake();
        wait_done(30, seen);
        check(!seen, "START during PD ran no conversion");
        START = 1'b0;
        check(READY, "READY after a START during PD");
        clocks(3);

        // START held during a conversion runs next, PD in between drops it
        cell_ns = cell_for(70);
        pulse_start();
        clocks(4);
        pulse_start();
        wait_done(40, seen);
        check(seen, "first of two conversions");
        clocks(1);
        #1 check(!DONE && !READY, "held START starts the second conversion");
        wait_done(40, seen);
        check(seen && CODE == expected_code(), "second conversion done");

        pulse_start();
        clocks(4);
        pulse_start();
        clocks(2);
        PD = 1'b1;
        clocks(3);
        wake();
        wait_done(40, seen);
        check(!seen, "PD during a conversion drops the held START");

        // RST_N clears CODE
        RST_N = 1'b0;
        #(period * 0.3);
        check(CODE == 8'h00 && !DONE && !READY, "RST_N clears CODE, DONE and READY");
        RST_N = 1'b1;
        clocks(12);
        check(READY, "READY after reset release");

        check(early_reads == 0, $sformatf("%0d decisions read while CLK was still high", early_reads));
        check(segment_errors == 0, $sformatf("%0d segment enables wrong at a launch", segment_errors));

        $display("checks = %0d", checks);
        $display("power_cycles = %0d", power_cycles);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(period * 4000);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
