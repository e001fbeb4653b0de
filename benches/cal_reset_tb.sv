// Reset of ilocap_cal from power-up and from every state, bit and count of the search
`timescale 1ns / 1ps

module cal_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam real BS_DELAY = 10.0;
    localparam int  LAST_CYCLE = 145;
    localparam int  SHOWN = 20;

    // ilocap_cal state encodings
    localparam int  IDLE = 0;
    localparam int  RELEASE = 1;
    localparam int  WAIT = 2;
    localparam int  COUNT = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       bs = 1'b0;
    logic       int_rst, done, range_flag;
    logic [7:0] code;

    // Icarus' $isunknown misreads a concatenation, so it gets one vector
    logic [10:0] outputs;
    assign outputs = {code, int_rst, done, range_flag};

    ilocap_cal cal (
        .CLK(clk), .RST_N(rst_n), .START(start), .BS(bs),
        .CODE(code), .INT_RST(int_rst), .DONE(done), .RANGE(range_flag)
    );

    initial begin
        #(PERIOD / 2.0);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // BS from a 16-bit LFSR, moving 10 ns after each rising edge as the quantizer's does
    logic [15:0] lfsr = 16'hace1;
    always @(posedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bs <= #(BS_DELAY) lfsr[15];
    end

    int  unknowns = 0;
    int  failures = 0;
    int  shown = 0;
    bit  visited[0:2047];

    function automatic int state_key(input logic finished, input int state, input int bit_index,
                                     input int cycle);
        return finished * 1024 + state * 256 + bit_index * 16 + cycle;
    endfunction

    task automatic check(input string when, input logic in_reset);
        if ($isunknown(outputs)) begin
            unknowns++;
            if (shown++ < SHOWN)
                $display("unknown: %s: CODE %b, INT_RST %b, DONE %b, RANGE %b",
                         when, code, int_rst, done, range_flag);
        end else if (in_reset && outputs !== {8'h00, 1'b1, 1'b0, 1'b0}) begin
            failures++;
            if (shown++ < SHOWN)
                $display("failure: %s: CODE %b, INT_RST %b, DONE %b, RANGE %b in reset",
                         when, code, int_rst, done, range_flag);
        end
    endtask

    // RST_N falls in the given phase, stays low for two cycles and is checked throughout
    task automatic reset_pulse(input string when);
        #1;
        check({when, ", as RST_N falls"}, 1'b1);
        @(negedge clk);
        #1;
        check({when, ", first falling edge in reset"}, 1'b1);
        @(posedge clk);
        #1;
        check({when, ", first rising edge in reset"}, 1'b1);
        @(negedge clk);
        #1;
        check({when, ", second falling edge in reset"}, 1'b1);
    endtask

    initial begin
        string when;
        int    missing;

        // power-up: RST_N low with every register still unknown
        #10;
        rst_n = 1'b0;
        reset_pulse("power-up");

        // cycle -1 is idle before START
        for (int cycle = -1; cycle <= LAST_CYCLE; cycle++) begin
            for (int phase = 0; phase < 2; phase++) begin

                // release, then START two cycles later in phase 1
                @(posedge clk);
                #(0.25 * PERIOD);
                start = 1'b0;
                rst_n = 1'b1;
                repeat (2) @(posedge clk);
                #(0.25 * PERIOD);
                start = (cycle >= 0);
                @(negedge clk);
                repeat (cycle) begin
                    @(negedge clk);
                    #1;
                    check($sformatf("running, %0d cycles after START", cycle), 1'b0);
                end

                // RST_N falls in phase 2 or in phase 1 of that cycle
                if (phase == 0) #(0.25 * PERIOD);
                else begin
                    @(posedge clk);
                    #(0.25 * PERIOD);
                end
                visited[state_key(cal.finished, cal.state, cal.bit_index, cal.cycle)] = 1'b1;
                when = $sformatf("%0d cycles after START, phase %0d, state %0d, bit %0d, count %0d",
                                 cycle, 2 - phase, cal.state, cal.bit_index, cal.cycle);
                rst_n = 1'b0;
                reset_pulse(when);
            end
        end

        // every state of the search must have been met
        missing = 0;
        if (!visited[state_key(1'b0, IDLE, 7, 0)]) missing++;
        if (!visited[state_key(1'b1, IDLE, 0, 0)]) missing++;
        if (!visited[state_key(1'b0, RELEASE, 7, 0)]) missing++;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if (!visited[state_key(1'b0, WAIT, bit_index, 0)]) missing++;
            for (int count = 0; count < 16; count++)
                if (!visited[state_key(1'b0, COUNT, bit_index, count)]) missing++;
        end
        if (missing) begin
            failures++;
            $display("failure: RST_N never fell in %0d of the search's states", missing);
        end

        $display("resets = %0d", 2 * (LAST_CYCLE + 2) + 1);
        $display("states = %0d", 3 + 8 * 17 - missing);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
