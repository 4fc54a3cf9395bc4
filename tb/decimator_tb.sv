`timescale 1ns/1ps

module decimator_tb;

    localparam real PERIOD = 1.0e3 / 5.12;
    localparam real CHECK_AT = PERIOD / 4.0;
    localparam real RESET_AT = PERIOD * 0.3;

    // DOUT changes at the end of p1, about a third of a period before the next rise
    localparam real DRIVE_AT = PERIOD * 0.64;
    localparam int SHOWN_FAILURES = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        ready = 1'b0;
    logic        dout = 1'b0;
    logic [1:0]  rate = 2'd0;
    logic [23:0] pcm;
    logic        valid;

    int failures = 0;
    int unknown_outputs = 0;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .dout  (dout),
        .rate  (rate),
        .pcm   (pcm),
        .valid (valid)
    );

    // clock
    always #(PERIOD / 2.0) clk = ~clk;

`ifdef DECIMATOR_RTL
    // the filter's clock runs on READY and for the one rise after it falls, and never else.
    // The gate's output is an inner net, so this check is made on the RTL only
    int filter_rises = 0;
    bit dirty_expected = 1'b0;

    always @(posedge dut.filter_clk) filter_rises++;

    always @(negedge rst_n) dirty_expected = 1'b0;

    always @(posedge clk) begin : filter_clock_check
        int rises_before;
        bit expected;
        bit run_rise;
        rises_before = filter_rises;
        expected = (ready === 1'b1) || dirty_expected;
        run_rise = (ready === 1'b1) && (rst_n === 1'b1);
        #(0.001);
        if (filter_rises - rises_before != (expected ? 1 : 0))
            fail($sformatf("filter clock rose %0d times at a CLK rise, expected %0d",
                           filter_rises - rises_before, expected));
        dirty_expected = run_rise;
    end
`endif

    task automatic fail(input string what);
        if (failures < SHOWN_FAILURES)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        failures++;
    endtask

    task automatic check_known();
        logic [24:0] outputs;
        outputs = {pcm, valid};
        for (int i = 0; i < 25; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    endtask

    initial begin
        string case_file;
        int fd;
        int row;
        int character;
        int fields;
        logic [31:0] rst_in, ready_in, rate_in, dout_in, valid_expected;
        logic [23:0] pcm_expected;
        int run_start;
        int first_word_seen;
        int last_ready;

        if (!$value$plusargs("case=%s", case_file)) begin
            $display("FAIL: no +case=FILE");
            $fatal(1);
        end
        fd = $fopen(case_file, "r");
        if (fd == 0) begin
            $display("FAIL: cannot open %s", case_file);
            $fatal(1);
        end

        // reset from power-up, on an edge so that every register sees it
        #(1.0);
        rst_n = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #(CHECK_AT);
            check_known();
        end

        row = 0;
        run_start = -1;
        first_word_seen = 0;
        last_ready = 0;
        while (1) begin
            character = $fgetc(fd);
            if (character == -1) break;
            if (character == "#" || character == "\n") begin
                while (character != "\n" && character != -1) character = $fgetc(fd);
                continue;
            end
            void'($ungetc(character, fd));
            fields = $fscanf(fd, "%d %d %d %d %d %h\n", rst_in, ready_in, rate_in, dout_in,
                             valid_expected, pcm_expected);
            if (fields != 6) begin
                $display("FAIL: %s row %0d has %0d fields", case_file, row + 1, fields);
                $fatal(1);
            end
            if ((^{rst_in, ready_in, rate_in, dout_in, valid_expected, pcm_expected}) === 1'bx
                || rst_in > 1 || ready_in > 1 || rate_in > 3 || dout_in > 1 || valid_expected > 1) begin
                $display("FAIL: %s row %0d is not a row of 0 or 1 inputs, a rate and a word",
                         case_file, row + 1);
                $fatal(1);
            end
            row++;

            // inputs of this row, taken at the next rise
            #(RESET_AT - CHECK_AT);
            rst_n = rst_in[0];
            #(DRIVE_AT - RESET_AT);
            ready = ready_in[0];
            rate = rate_in[1:0];
            dout = dout_in[0];
            if (ready_in && (!last_ready || !rst_in)) begin
                run_start = row;
                first_word_seen = 0;
            end
            last_ready = ready_in && rst_in;

            @(posedge clk);
            #(CHECK_AT);
            check_known();
            if (valid !== valid_expected[0])
                fail($sformatf("%s row %0d: valid %b, expected %0d", case_file, row, valid,
                               valid_expected));
            if (pcm !== pcm_expected)
                fail($sformatf("%s row %0d: pcm %h, expected %h", case_file, row, pcm, pcm_expected));
            if (valid === 1'b1 && !first_word_seen && run_start > 0) begin
                $display("first word on rise %0d after READY at rate %0d", row - run_start + 1, rate);
                first_word_seen = 1;
            end
        end
        $fclose(fd);
        if (row == 0) fail($sformatf("%s holds no rows", case_file));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // a stuck run must end without its result lines
    initial begin
        #(PERIOD * 20000.0);
        $display("FAIL: simulation time limit reached");
        $fatal(1);
    end

endmodule
