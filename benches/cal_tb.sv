// Start-up search of ilocap_cal around the real-number model, checked against its own count
// and against the model's CX and CapDAC
`timescale 1ns / 1ps

module cal_tb;

    localparam int  TRIALS = 8;
    localparam int  COUNTED = 16;
    localparam int  SEARCH_CYCLES = 136;
    localparam int  LIMIT_CYCLES = 200;
    localparam int  HOLD_CYCLES = 40;
    localparam int  SHOWN = 10;

    // open sensor, below the CapDAC's span, 2 to 9 pF, above the span, shorted sensor
    localparam int  SPREAD = 24;
    real spread_pf[SPREAD] = '{
        0.05, 1.0, 1.5, 2.0, 2.37, 2.8, 3.3, 3.75, 4.1, 4.6, 5.0, 5.509,
        5.93, 6.4, 6.85, 7.2, 7.77, 8.2, 8.6, 9.0, 10.2, 11.0, 12.0, 100.0};

    // One count is Cref / 68 (2.5 fF at typical), so 1 fF steps across one CapDAC step end the
    // last trial on every count near the threshold.
    localparam int  SWEEP = 40;
    localparam real SWEEP_START_PF = 5.5;
    localparam real SWEEP_STEP_PF = 0.001;

    // clear of the CapDAC's 1.48 to 10.9 pF at typical
    localparam real OPEN_BELOW_PF = 1.2;
    localparam real SHORTED_ABOVE_PF = 11.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       bs, int_rst, done, range_flag;
    logic [7:0] code;
    real        period;

    // Icarus' $isunknown misreads a concatenation, so it gets one vector
    logic [10:0] outputs;
    assign outputs = {code, int_rst, done, range_flag};

    ilocap_cal cal (
        .CLK(clk), .RST_N(rst_n), .START(start), .BS(bs),
        .CODE(code), .INT_RST(int_rst), .DONE(done), .RANGE(range_flag)
    );

    ilocap_model model (.CLK(clk), .RST(int_rst), .CODE(code), .BS(bs));

    // falling edges at k T and rising edges at T/2 + k T
    initial begin
        #0.001;
        period = model.clock_period_s * 1e9;
        #(period / 2.0 - 0.001);
        forever begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    end

    int   failures = 0;
    int   shown = 0;
    int   below_threshold = 0;
    int   at_threshold = 0;
    int   noise = 0;
    real  cx_pf;

    // The keep rule and the bound on CX - CZ come from the model's Cref and CapDAC, not from
    // the logic's constants. The count S of d_0 to d_15, weighted 16 down to 1, reads CX - CZ
    // as (2 S - 136) / 136 of Cref, so a bit is kept from the first count at or above minus half
    // an LSB. One count (2 Cref / 136, 2.5 fF at typical) is the decision error, which the
    // residual budget carries as 2.7 fF at the Cref of cap high.
    int   keep_min;
    real  full_count, lsb, decision_error, residual_bound;
    real  worst_residual = 0.0;

    task automatic fail(input string message);
        failures++;
        if (shown < SHOWN) $display("failure: cx %.3f pF, noise %0d: %s", cx_pf, noise, message);
        shown++;
    endtask

    // The bench's own count of each trial, from the bits that the model used
    logic searching = 1'b0;
    logic started = 1'b0;
    int   trial;
    int   next_index;
    int   weighted;
    logic [7:0] decided;
    logic [7:0] trial_code;
    logic       code_wrong;

    always @(model.used) begin : count_bits
        int n;
        n = model.used_index;
        if (searching) begin
            if (!started) begin
                fail($sformatf("the model integrated d_%0d before START", n));
            end else begin
                if (n == 0) begin
                    if (trial >= 0 && next_index != COUNTED)
                        fail($sformatf("trial %0d ended after %0d bits", trial, next_index));
                    trial++;
                    next_index = 0;
                    weighted = 0;
                    trial_code = decided | (8'h80 >> trial);
                    code_wrong = 1'b0;
                end
                if (trial < 0 || trial >= TRIALS) begin
                    fail($sformatf("d_%0d used outside the eight trials", n));
                end else if (n != next_index) begin
                    fail($sformatf("trial %0d used d_%0d where d_%0d was due", trial, n, next_index));
                    next_index = n + 1;
                end else begin
                    weighted += (COUNTED - n) * model.used_bit;
                    next_index++;

                    // d_15 steers a phase 2 that no counted bit depends on
                    if (n < COUNTED - 1 && code !== trial_code && !code_wrong) begin
                        fail($sformatf("trial %0d used d_%0d with CODE %b, not %b",
                                       trial, n, code, trial_code));
                        code_wrong = 1'b1;
                    end

                    if (n == COUNTED - 1) begin
                        if (weighted >= keep_min) decided[7 - trial] = 1'b1;
                        if (weighted == keep_min - 1) below_threshold++;
                        if (weighted == keep_min) at_threshold++;
                        if (trial == TRIALS - 1) searching = 1'b0;
                    end
                end
            end
        end
    end

    task automatic search(input real baseline_pf);
        int   cycle, runs, run_length, done_cycle;
        logic previous_reset;
        logic [7:0] final_code;
        logic final_range;
        real  residual;

        cx_pf = baseline_pf;
        shown = 0;

        // reset, then START in phase 1
        @(posedge clk);
        #(0.25 * period);
        rst_n = 1'b0;
        start = 1'b0;
        model.cx = baseline_pf * 1e-12;
        repeat (3) @(posedge clk);
        #(0.25 * period);
        rst_n = 1'b1;
        trial = -1;
        next_index = 0;
        decided = 8'h00;
        searching = 1'b1;
        started = 1'b0;
        repeat (2) @(posedge clk);
        #(0.25 * period);
        start = 1'b1;
        started = 1'b1;

        // cycle counts falling edges from the one that takes START
        @(negedge clk);
        #1;
        if (int_rst !== 1'b1) fail("INT_RST was not high when START was taken");
        runs = 1;
        run_length = 1;
        previous_reset = 1'b1;
        done_cycle = -1;
        for (cycle = 1; cycle <= LIMIT_CYCLES && done_cycle < 0; cycle++) begin
            @(negedge clk);
            #1;
            if ($isunknown(outputs))
                fail($sformatf("unknown output in cycle %0d: CODE %b, INT_RST %b, DONE %b, RANGE %b",
                               cycle, code, int_rst, done, range_flag));
            if (cycle == 1 && int_rst !== 1'b0)
                fail("INT_RST did not fall one cycle after START");
            if (int_rst === 1'b1) begin
                if (previous_reset) run_length++;
                else begin
                    runs++;
                    run_length = 1;
                end
            end else if (previous_reset && run_length != 1) begin
                fail($sformatf("INT_RST high for %0d cycles before cycle %0d", run_length, cycle));
            end
            previous_reset = int_rst;
            if (done === 1'b1) done_cycle = cycle;
            else if (range_flag !== 1'b0) fail($sformatf("RANGE set before DONE in cycle %0d", cycle));
        end

        if (done_cycle < 0) begin
            fail($sformatf("DONE never rose within %0d cycles", LIMIT_CYCLES));
            searching = 1'b0;
            return;
        end
        if (done_cycle != SEARCH_CYCLES + 1)
            fail($sformatf("DONE rose %0d cycles after INT_RST first fell, not %0d",
                           done_cycle - 1, SEARCH_CYCLES));
        if (runs != TRIALS)
            fail($sformatf("INT_RST pulsed %0d times, not %0d", runs, TRIALS));
        if (searching || trial != TRIALS - 1)
            fail($sformatf("the model used the bits of %0d trials", trial + 1));
        searching = 1'b0;

        // the decisions against the bench's own count
        final_code = code;
        final_range = range_flag;
        if (final_code !== decided)
            fail($sformatf("CODE %b at DONE, the keep rule gives %b", final_code, decided));
        if (final_range !== (final_code == 8'h00 || final_code == 8'hff))
            fail($sformatf("RANGE %b with CODE %0d", final_range, final_code));
        if (baseline_pf < OPEN_BELOW_PF && (final_code != 8'h00 || !final_range))
            fail($sformatf("CODE %0d, RANGE %b below the CapDAC's span", final_code, final_range));
        if (baseline_pf > SHORTED_ABOVE_PF && (final_code != 8'hff || !final_range))
            fail($sformatf("CODE %0d, RANGE %b above the CapDAC's span", final_code, final_range));
        if (baseline_pf >= 2.0 && baseline_pf <= 9.0 && final_range)
            fail($sformatf("RANGE set with CODE %0d inside the span", final_code));

        // the final code against the nearest one for this CX, inside the CapDAC's span
        residual = model.cx - model.capdac(final_code);
        if (model.cx >= model.capdac(8'h00) - lsb / 2.0
                && model.cx <= model.capdac(8'hff) + lsb / 2.0) begin
            if (residual > residual_bound || residual < -residual_bound)
                fail($sformatf("CX - CZ is %.2f fF at CODE %0d, beyond %.2f fF",
                               residual * 1e15, final_code, residual_bound * 1e15));
            if (residual > worst_residual || residual < -worst_residual)
                worst_residual = (residual < 0.0) ? -residual : residual;
        end

        // everything holds after DONE, with START high and then low
        for (cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            @(negedge clk);
            #1;
            if (cycle == HOLD_CYCLES / 2) start = 1'b0;
            if (code !== final_code || done !== 1'b1 || range_flag !== final_range || int_rst !== 1'b0)
                fail($sformatf("outputs moved %0d cycles after DONE", cycle + 1));
        end
        $display("cx %.3f pF: code %0d, range %b, CX - CZ %.2f fF", baseline_pf, final_code,
                 final_range, residual * 1e15);
        if (shown > SHOWN) $display("failure: cx %.3f pF: %0d more", baseline_pf, shown - SHOWN);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "cal_tb: no +params=FILE");
        if (!$value$plusargs("noise=%d", noise)) noise = 0;
        #0.002;
        full_count = COUNTED * (COUNTED + 1) / 2.0;
        lsb = model.cbit[0];
        keep_min = $rtoi($ceil(full_count / 2.0 * (1.0 - lsb / (2.0 * model.cref))));
        decision_error = 2.0 * model.cref / full_count;
        residual_bound = lsb / 2.0 + decision_error;
        $display("keep_min = %0d", keep_min);
        for (int index = 0; index < SPREAD; index++) search(spread_pf[index]);
        for (int index = 0; index < SWEEP; index++) search(SWEEP_START_PF + index * SWEEP_STEP_PF);

        // the keep rule's edge must have been met from both sides
        $display("trials_below_keep = %0d", below_threshold);
        $display("trials_at_keep = %0d", at_threshold);
        if (below_threshold == 0 || at_threshold == 0) begin
            failures++;
            $display("failure: no trial ended with a count of %0d and another with %0d",
                     keep_min - 1, keep_min);
        end
        $display("residual_worst_af = %0d", $rtoi(worst_residual * 1e18));
        $display("residual_bound_af = %0d", $rtoi(residual_bound * 1e18));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
