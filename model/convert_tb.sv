// Conversions of the model, one a line of the runs file (cx code cycles); d_0 .. d_(N-1) of
// each are written as one line of 0 and 1.
`timescale 1ns / 1ps

module convert_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [7:0] code = 8'd0;
    logic       bs;
    real        period;

    ilocap_model dut (.CLK(clk), .RST(rst), .CODE(code), .BS(bs));

    // falling edges at k T and rising edges at T/2 + k T, as in the conversion decks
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
        string runs_path, out_path, bits;
        int    runs_file, out_file, count, code_value, cycles;
        real   cx;
        if (!$value$plusargs("runs=%s", runs_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "convert_tb: give +runs=FILE and +out=FILE");
        runs_file = $fopen(runs_path, "r");
        if (runs_file == 0) $fatal(1, "convert_tb: cannot open %s", runs_path);
        out_file = $fopen(out_path, "w");
        #0.002;

        while (!$feof(runs_file)) begin
            count = $fscanf(runs_file, "%f %d %d\n", cx, code_value, cycles);
            if (count <= 0) break;
            if (count != 3 || cycles < 1 || code_value < 0 || code_value > 255)
                $fatal(1, "convert_tb: garbled run in %s", runs_path);

            // RST high over three falling edges, released 0.1 T after the last
            @(negedge clk);
            #(0.1 * period);
            rst = 1'b1;
            code = code_value[7:0];
            dut.cx = cx;
            repeat (3) @(negedge clk);
            #(0.1 * period);
            rst = 1'b0;

            bits = "";
            for (int n = 0; n < cycles; n++) begin
                @(dut.used);
                if (dut.used_index != n)
                    $fatal(1, "convert_tb: bit %0d arrived as d_%0d", n, dut.used_index);
                bits = {bits, dut.used_bit ? "1" : "0"};
            end
            $fdisplay(out_file, "%s", bits);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
