// Start-up searches of ilocap_cal around the model, one baseline a line of the runs file;
// the final code and RANGE of each are written as one line.
`timescale 1ns / 1ps

module search_tb;

    localparam int LIMIT_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       bs, int_rst, done, range_flag;
    logic [7:0] code;
    real        period;

    ilocap_cal cal (
        .CLK(clk), .RST_N(rst_n), .START(start), .BS(bs),
        .CODE(code), .INT_RST(int_rst), .DONE(done), .RANGE(range_flag)
    );

    ilocap_model dut (.CLK(clk), .RST(int_rst), .CODE(code), .BS(bs));

    initial begin
        #0.001;
        period = dut.clock_period_s * 1e9;
        #(period / 2.0 - 0.001);
        forever begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    end

    initial begin
        string runs_path, out_path;
        int    runs_file, out_file, count, waited;
        real   cx;
        if (!$value$plusargs("runs=%s", runs_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "search_tb: give +runs=FILE and +out=FILE");
        runs_file = $fopen(runs_path, "r");
        if (runs_file == 0) $fatal(1, "search_tb: cannot open %s", runs_path);
        out_file = $fopen(out_path, "w");
        #0.002;

        while (!$feof(runs_file)) begin
            count = $fscanf(runs_file, "%f\n", cx);
            if (count <= 0) break;
            if (count != 1) $fatal(1, "search_tb: garbled baseline in %s", runs_path);

            // RST_N released after one cycle and START after two, as in the calibration deck
            @(negedge clk);
            rst_n = 1'b0;
            start = 1'b0;
            dut.cx = cx;
            #(1.5 * period);
            rst_n = 1'b1;
            #(0.6 * period);
            start = 1'b1;

            waited = 0;
            while (done !== 1'b1) begin
                @(negedge clk);
                waited++;
                if (waited > LIMIT_CYCLES) $fatal(1, "search_tb: DONE never rose at %g F", cx);
            end
            if ($isunknown({code, range_flag})) $fatal(1, "search_tb: unknown CODE or RANGE");
            $fdisplay(out_file, "%0d %0d", code, range_flag);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
