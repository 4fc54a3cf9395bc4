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

        wake(PERIOD * 0.2, "final wake");
        idle(4);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // a stuck clock wait must end the run without its result lines
    initial begin
        #(PERIOD * 20000.0);
        $display("FAIL: simulation time limit reached");
        $fatal(1);
    end

endmodule
