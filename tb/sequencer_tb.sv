`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 1.0e3 / 5.12;
    localparam real HALF = PERIOD / 2.0;
    localparam real SETTLE = 1.0;

    // ready rises on this clk rise counted from the en edge, which is the two
    // synchroniser rises plus the 64 that the sequencer counts
    localparam int READY_RISE = 66;
    localparam int WAKE_FIRST_RISE = 3;
    localparam int GATED_RISES = READY_RISE - WAKE_FIRST_RISE + 1;

    typedef enum int {SLEEP, WAKE, RUN} expect_t;

    // power-up states, from en_meta, en_sync, awake and run down to count[0]
    localparam int FLOPS = 10;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b0;
    logic bias_en, hold, clk_en, ready;

    bit clk_running = 1'b1;
    bit watch_unknown = 1'b0;
    int failures = 0;
    int unknown_outputs = 0;
    int rises = 0;
    int ready_rises = 0;
    int last_ready_rise = -1;
    real last_ready_time = 0.0;
    int gated_rises = 0;
    logic ready_at_fall = 1'b0;
    logic [FLOPS-1:0] flop_state = '0;

    sequencer dut (
        .clk     (clk),
        .en      (en),
        .rst_n   (rst_n),
        .bias_en (bias_en),
        .hold    (hold),
        .clk_en  (clk_en),
        .ready   (ready)
    );

    // clock
    always #(HALF) if (clk_running) clk = ~clk;

    always @(posedge clk) rises++;

    // the gated clock must stay low in RUN
    always @(negedge clk) ready_at_fall = ready;

    always @(posedge dut.gated_clk) begin
        gated_rises++;
        if (ready_at_fall === 1'b1) fail("gated clock rose in RUN");
    end

    always @(posedge ready) begin
        #(0.001);
        ready_rises++;
        last_ready_rise = rises;
        last_ready_time = $realtime;
    end

    // ready must follow en low within the same time step
    always @(en or ready) begin
        #(0.001);
        if (en === 1'b0 && ready !== 1'b0) begin
            $display("FAIL at %0.3f ns: ready is %b while en is low", $realtime, ready);
            failures++;
        end
    end

    // READY must never be high while the bias is off
    always @(ready or bias_en) begin
        #(0.001);
        if (ready === 1'b1 && bias_en !== 1'b1) begin
            $display("FAIL at %0.3f ns: ready is high while bias_en is %b", $realtime, bias_en);
            failures++;
        end
    end

    // unknown outputs after the first reset
    always @(posedge clk) begin
        #(PERIOD / 4.0);
        if (watch_unknown) check_known();
    end

    task automatic check_known();
        logic [3:0] outputs;
        outputs = {bias_en, hold, clk_en, ready};
        for (int i = 0; i < 4; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    endtask

    task automatic fail(input string what);
        $display("FAIL at %0.3f ns: %s", $realtime, what);
        failures++;
    endtask

    task automatic check_state(input expect_t expected, input string where);
        logic [3:0] want;
        case (expected)
            SLEEP: want = 4'b0100;
            WAKE:  want = 4'b1110;
            RUN:   want = 4'b1011;
        endcase
        if ({bias_en, hold, clk_en, ready} !== want)
            fail($sformatf("%s: outputs bias_en hold clk_en ready %b%b%b%b, expected %s",
                           where, bias_en, hold, clk_en, ready, expected.name()));
    endtask

    task automatic rise_then(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic idle(input int cycles);
        en = 1'b0;
        repeat (cycles) begin
            rise_then(PERIOD / 4.0);
            check_state(SLEEP, "idle");
        end
    endtask

    // flop state, set from the low phase of clk to just after its next rise
`ifdef SEQUENCER_NETLIST
    // a cell keeps its state in its primitive, whose clock and data inputs share
    // their nets with the cell's ports and so with its neighbours. Every flop is
    // first clocked to 1 through forced nets, the ripple from its far end so that
    // each toggle input is high before its clock rises, and the flops that start
    // at 0 are then cleared through their own primitive's reset input
    `define RIPPLE(clocked, toggled, value) \
        force dut.clocked .CLK = value; \
        force dut.toggled .D = value;

    `define CLEAR_FLOP(cell, bit) \
        if (!flop_state[bit]) force dut.cell .int_fwire_r = 1'b1;

    task set_flops();
        // every flop to 1, the synchroniser on the clk rise
        force dut.en_sync_reg .D = 1'b1;
        force dut.bias_en_reg .D = 1'b1;
        force dut.run_reg .D = 1'b1;
        `RIPPLE(run_reg, \count[5]_reg, 1'b0)
        `RIPPLE(\count[5]_reg, \count[4]_reg, 1'b0)
        `RIPPLE(\count[4]_reg, \count[3]_reg, 1'b0)
        `RIPPLE(\count[3]_reg, \count[2]_reg, 1'b0)
        `RIPPLE(\count[2]_reg, \count[1]_reg, 1'b0)
        `RIPPLE(\count[1]_reg, \count[0]_reg, 1'b0)
        force dut.\count[0]_reg .CLK = 1'b0;
        force dut.bias_en_reg .CLK = 1'b0;

        #(0.001) `RIPPLE(run_reg, \count[5]_reg, 1'b1)
        #(0.001) `RIPPLE(\count[5]_reg, \count[4]_reg, 1'b1)
        #(0.001) `RIPPLE(\count[4]_reg, \count[3]_reg, 1'b1)
        #(0.001) `RIPPLE(\count[3]_reg, \count[2]_reg, 1'b1)
        #(0.001) `RIPPLE(\count[2]_reg, \count[1]_reg, 1'b1)
        #(0.001) `RIPPLE(\count[1]_reg, \count[0]_reg, 1'b1)
        #(0.001) force dut.\count[0]_reg .CLK = 1'b1;
        force dut.bias_en_reg .CLK = 1'b1;

        // clear the zeros
        @(posedge clk);
        #(0.001);
        `CLEAR_FLOP(en_meta_reg, 9)
        `CLEAR_FLOP(en_sync_reg, 8)
        `CLEAR_FLOP(bias_en_reg, 7)
        `CLEAR_FLOP(run_reg, 6)
        `CLEAR_FLOP(\count[5]_reg, 5)
        `CLEAR_FLOP(\count[4]_reg, 4)
        `CLEAR_FLOP(\count[3]_reg, 3)
        `CLEAR_FLOP(\count[2]_reg, 2)
        `CLEAR_FLOP(\count[1]_reg, 1)
        `CLEAR_FLOP(\count[0]_reg, 0)

        #(0.001);
        release dut.en_meta_reg .int_fwire_r;
        release dut.en_sync_reg .int_fwire_r;
        release dut.bias_en_reg .int_fwire_r;
        release dut.run_reg .int_fwire_r;
        release dut.\count[5]_reg .int_fwire_r;
        release dut.\count[4]_reg .int_fwire_r;
        release dut.\count[3]_reg .int_fwire_r;
        release dut.\count[2]_reg .int_fwire_r;
        release dut.\count[1]_reg .int_fwire_r;
        release dut.\count[0]_reg .int_fwire_r;
        release dut.en_sync_reg .D;
        release dut.bias_en_reg .D;
        release dut.bias_en_reg .CLK;
        release dut.run_reg .D;
        release dut.run_reg .CLK;
        release dut.\count[5]_reg .D;
        release dut.\count[5]_reg .CLK;
        release dut.\count[4]_reg .D;
        release dut.\count[4]_reg .CLK;
        release dut.\count[3]_reg .D;
        release dut.\count[3]_reg .CLK;
        release dut.\count[2]_reg .D;
        release dut.\count[2]_reg .CLK;
        release dut.\count[1]_reg .D;
        release dut.\count[1]_reg .CLK;
        release dut.\count[0]_reg .D;
        release dut.\count[0]_reg .CLK;
    endtask

    function automatic logic [FLOPS-1:0] flops();
        return {dut.en_meta_reg .Q, dut.en_sync_reg .Q, dut.bias_en_reg .Q, dut.run_reg .Q,
                dut.\count[5]_reg .Q, dut.\count[4]_reg .Q, dut.\count[3]_reg .Q,
                dut.\count[2]_reg .Q, dut.\count[1]_reg .Q, dut.\count[0]_reg .Q};
    endfunction
`else
    // the ripple stages and the gated clock fire on the forced values, and a forced
    // variable ignores those assignments and keeps its value after the release
    task set_flops();
        force dut.en_meta = flop_state[9];
        force dut.en_sync = flop_state[8];
        force dut.awake = flop_state[7];
        force dut.run = flop_state[6];
        force dut.count = flop_state[5:0];

        @(posedge clk);
        #(0.002);
        release dut.en_meta;
        release dut.en_sync;
        release dut.awake;
        release dut.run;
        release dut.count;
    endtask

    function automatic logic [FLOPS-1:0] flops();
        return {dut.en_meta, dut.en_sync, dut.awake, dut.run, dut.count};
    endfunction
`endif

    // wake from an en edge at the given offset after a clk rise
    task automatic wake(input real offset, input string label);
        int start;
        int count_before;
        int gated_before;
        real edge_time;
        real delay;

        rise_then(offset);
        en = 1'b1;
        start = rises;
        edge_time = $realtime;
        count_before = ready_rises;
        gated_before = gated_rises;

        for (int n = 1; n <= READY_RISE + 4; n++) begin
            rise_then(PERIOD / 4.0);
            if (n < WAKE_FIRST_RISE)
                check_state(SLEEP, $sformatf("%s rise %0d", label, n));
            else if (n < READY_RISE)
                check_state(WAKE, $sformatf("%s rise %0d", label, n));
            else
                check_state(RUN, $sformatf("%s rise %0d", label, n));
        end

        if (gated_rises - gated_before != GATED_RISES)
            fail($sformatf("%s: gated clock rose %0d times, expected %0d",
                           label, gated_rises - gated_before, GATED_RISES));

        delay = (last_ready_time - 0.001 - edge_time) / PERIOD;
        if (ready_rises != count_before + 1)
            fail($sformatf("%s: ready rose %0d times", label, ready_rises - count_before));
        else if (last_ready_rise - start != READY_RISE)
            fail($sformatf("%s: ready on rise %0d, expected %0d", label, last_ready_rise - start, READY_RISE));
        else if (delay <= READY_RISE - 1 || delay > READY_RISE + SETTLE / PERIOD)
            fail($sformatf("%s: ready %0.3f periods after en", label, delay));
    endtask

    // en falls in the cycle that follows rise drop_rise, before ready
    task automatic abort(input int drop_rise);
        int count_before;
        real offset;

        offset = PERIOD * ((drop_rise % 8) + 0.5) / 8.0;
        rise_then(PERIOD * 0.3);
        en = 1'b1;
        count_before = ready_rises;
        repeat (drop_rise) @(posedge clk);
        #(offset);
        en = 1'b0;
        #(SETTLE);
        check_state(SLEEP, $sformatf("en low after rise %0d", drop_rise));
        idle(4);
        if (ready_rises != count_before)
            fail($sformatf("ready rose with en dropped after rise %0d", drop_rise));
    endtask

    // clk stops at the given level, then en falls
    task automatic stop_clock(input logic level);
        int count_before;

        wake(PERIOD * 0.4, $sformatf("before stop at %b", level));
        if (level) @(posedge clk); else @(negedge clk);
        clk_running = 1'b0;
        #(PERIOD * 3.0);
        check_state(RUN, "clock stopped");
        en = 1'b0;
        #(SETTLE);
        check_state(SLEEP, $sformatf("en low, clock stopped at %b", level));

        // with no clock a new en must not wake it
        #(PERIOD * 3.0);
        count_before = ready_rises;
        en = 1'b1;
        #(PERIOD * 10.0);
        check_state(SLEEP, "en high, clock stopped");
        en = 1'b0;
        #(PERIOD);
        if (ready_rises != count_before) fail("ready rose with the clock stopped");

        // restart in phase with the stopped level
        #(HALF * 0.5);
        clk_running = 1'b1;
        idle(4);
    endtask

    // rst_n in RUN with en held high
    task automatic reset_in_run();
        int start;
        int count_before;

        wake(PERIOD * 0.6, "before reset");
        rise_then(PERIOD * 0.45);
        rst_n = 1'b0;
        #(SETTLE);
        check_state(SLEEP, "rst_n low in run");
        repeat (4) begin
            rise_then(PERIOD / 4.0);
            check_state(SLEEP, "rst_n held low");
        end

        rise_then(PERIOD * 0.7);
        rst_n = 1'b1;
        start = rises;
        count_before = ready_rises;
        repeat (READY_RISE + 2) @(posedge clk);
        #(PERIOD / 4.0);
        check_state(RUN, "after reset release");
        if (ready_rises != count_before + 1 || last_ready_rise - start != READY_RISE)
            fail($sformatf("ready on rise %0d after reset release, expected %0d",
                           last_ready_rise - start, READY_RISE));
        idle(4);
    endtask

    // flops started in the given state with EN and RST_N high, as from a power-up
    // without a reset or a runt that clears some of them
    task automatic power_up(input int state);
        int count_before;
        expect_t seen;
        expect_t now;
        string label;

        label = $sformatf("power-up state %010b", state[FLOPS-1:0]);
        @(negedge clk);
        #(HALF - 0.1);
        en = 1'b1;
        flop_state = state[FLOPS-1:0];
        set_flops();
        if (flops() !== flop_state)
            fail($sformatf("%s: flops hold %010b after loading", label, flops()));
        count_before = ready_rises;
        seen = SLEEP;

        // the outputs must show a state at every rise and never step back
        for (int n = 1; n <= READY_RISE; n++) begin
            rise_then(PERIOD / 4.0);
            case ({bias_en, hold, clk_en, ready})
                4'b0100: now = SLEEP;
                4'b1110: now = WAKE;
                4'b1011: now = RUN;
                default: begin
                    fail($sformatf("%s rise %0d: outputs bias_en hold clk_en ready %b%b%b%b, not a state",
                                   label, n, bias_en, hold, clk_en, ready));
                    now = seen;
                end
            endcase
            if (now < seen)
                fail($sformatf("%s rise %0d: %s after %s", label, n, now.name(), seen.name()));
            seen = now;
        end
        check_state(RUN, $sformatf("%s rise %0d", label, READY_RISE));
        if (ready_rises > count_before + 1)
            fail($sformatf("%s: ready rose %0d times", label, ready_rises - count_before));

        // clean start
        idle(4);
        wake(PERIOD * ((state % 8) + 0.5) / 8.0, $sformatf("wake after %s", label));
        idle(4);
    endtask

    initial begin
        // reset from power-up
        repeat (3) @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        watch_unknown = 1'b1;
        idle(4);

        for (int k = 0; k < 8; k++) begin
            wake(PERIOD * (k + 0.5) / 8.0, $sformatf("wake offset %0d/8", k));
            idle(4);
        end

        for (int n = 1; n < READY_RISE; n++)
            abort(n);

        wake(PERIOD * 0.55, "wake after aborts");
        idle(4);

        stop_clock(1'b0);
        stop_clock(1'b1);
        reset_in_run();

        for (int state = 0; state < 2 ** FLOPS; state++)
            power_up(state);

        wake(PERIOD * 0.2, "final wake");
        idle(4);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // a stuck clock wait must end the run without its result lines
    initial begin
        #(PERIOD * 200000.0);
        $display("FAIL: simulation time limit reached");
        $fatal(1);
    end

endmodule
