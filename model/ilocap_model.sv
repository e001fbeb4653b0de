// Real-number model of Ilocap's modulator, one clock cycle at a time.
// Each rising CLK edge closes a phase 2: the charge that the sensor, CapDAC and Cref put on SNS
// lands on Cint, less what OTA1's finite gain and incomplete settling leave on SNS. The latch
// then decides on the passive sum of Y1 and Y2, int2 takes Y1, and the bit reaches BS 10 ns
// later. RST is seen at falling edges, where the circuit's clkgen clears the latch.
`timescale 1ns / 1ps

module ilocap_model (
    input  logic       CLK,
    input  logic       RST,
    input  logic [7:0] CODE,
    output logic       BS
);

    localparam int  MAX_PARAMETERS = 256;
    localparam int  MAX_LEVELS = 32;
    localparam int  CURVE_POINTS = 401;
    localparam real BS_DELAY_NS = 10.0;
    localparam real PI = 3.14159265358979;
    localparam int  MAX_PASSES = 40;
    localparam real SETTLED_V = 1e-12;

    // parameter file
    string names [0:MAX_PARAMETERS-1];
    real   values[0:MAX_PARAMETERS-1];
    int    parameter_count = 0;

    real vdd, clock_period_s, phase2_s;
    real cint, cref, cfixed, sns_other;
    real cbit[0:7];
    real level[0:MAX_LEVELS-1];
    real gain_db[0:MAX_LEVELS-1];
    int  level_count;
    real crossover_low_hz, crossover_high_hz, crossover_low_cx, crossover_high_cx;
    real slew_current, y1_load;
    real int2_gain, sum_c1, sum_c2, latch_trip, ota1_offset;
    real noise_low_f, noise_high_f, noise_low_cx, noise_high_cx;

    // sensor and noise
    real cx = 0.0;
    int  seed = 1;
    bit  noise_on = 1'b0;

    // OTA1's input error h(y) = integral of dy / A(y) from 0, tabulated over Y1's span
    real curve_y [0:CURVE_POINTS-1];
    real curve_h [0:CURVE_POINTS-1];
    real curve_low, curve_high, slope_low, slope_high;
    real offset_error;

    // CapDAC at the present code and at full code
    real selected, whole;

    // state
    real  charge = 0.0;
    real  y1 = 0.0;
    real  y2 = 0.0;
    real  settle_loss = 0.0;
    logic in_reset = 1'b1;
    logic decision;

    integer used_index = -1;
    logic   used_bit = 1'b0;
    event   used;

    function automatic real lookup(input string key);
        for (int index = 0; index < parameter_count; index++)
            if (names[index] == key) return values[index];
        $fatal(1, "ilocap_model: parameter %s is missing from the parameter file", key);
        return 0.0;
    endfunction

    task automatic read_parameters(input string path);
        int    file, count;
        string line, name, first;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ilocap_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            if ($fgets(line, file) == 0) break;
            count = $sscanf(line, "%s", first);
            if (count < 1 || first.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "ilocap_model: garbled line in %s: %s", path, line);
            if (parameter_count == MAX_PARAMETERS) $fatal(1, "ilocap_model: too many parameters");
            names[parameter_count] = name;
            values[parameter_count] = value;
            parameter_count++;
        end
        $fclose(file);
    endtask

    function automatic real gain_at(input real y);
        real share;
        if (y <= level[0]) return 10.0 ** (gain_db[0] / 20.0);
        for (int index = 1; index < level_count; index++)
            if (y <= level[index]) begin
                share = (y - level[index-1]) / (level[index] - level[index-1]);
                return 10.0 ** ((gain_db[index-1] + share * (gain_db[index] - gain_db[index-1]))
                                / 20.0);
            end
        return 10.0 ** (gain_db[level_count-1] / 20.0);
    endfunction

    // h is held linear beyond the table, with the gain at its ends
    function automatic real input_error(input real y);
        real position;
        int  index;
        if (y <= curve_low) return curve_h[0] + (y - curve_low) * slope_low;
        if (y >= curve_high) return curve_h[CURVE_POINTS-1] + (y - curve_high) * slope_high;
        position = (y - curve_low) / (curve_high - curve_low) * (CURVE_POINTS - 1);
        index = $rtoi(position);
        if (index >= CURVE_POINTS - 1) index = CURVE_POINTS - 2;
        return curve_h[index] + (position - index) * (curve_h[index+1] - curve_h[index]);
    endfunction

    function automatic real sns_error(input real y);
        return input_error(y + ota1_offset) - offset_error;
    endfunction

    task automatic build_curve();
        real step, zero_h;
        curve_low = level[0];
        curve_high = level[level_count-1];
        step = (curve_high - curve_low) / (CURVE_POINTS - 1);
        curve_y[0] = curve_low;
        curve_h[0] = 0.0;
        for (int index = 1; index < CURVE_POINTS; index++) begin
            curve_y[index] = curve_low + index * step;
            curve_h[index] = curve_h[index-1]
                + step * 0.5 * (1.0 / gain_at(curve_y[index-1]) + 1.0 / gain_at(curve_y[index]));
        end
        zero_h = input_error(0.0);
        for (int index = 0; index < CURVE_POINTS; index++) curve_h[index] -= zero_h;
        slope_low = 1.0 / gain_at(curve_low);
        slope_high = 1.0 / gain_at(curve_high);
    endtask

    function automatic real between(input real x, input real x0, input real x1,
                                    input real v0, input real v1);
        return v0 + (x - x0) / (x1 - x0) * (v1 - v0);
    endfunction

    function automatic real capdac(input logic [7:0] code);
        real total = cfixed;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (code[bit_index]) total += cbit[bit_index];
        return total;
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // Box-Muller on $random, so a seed repeats its draws
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // Share of a step of Y1 left after phase 2. Y1 slews until its remaining error is small
    // enough for first-order settling at the loop's crossover to be slower than the slew rate.
    function automatic real settling_error(input real step, input real tau, input real slew_rate);
        real size, slewing_time;
        size = (step < 0.0) ? -step : step;
        if (size == 0.0) return 0.0;
        if (size / tau <= slew_rate) return $exp(-phase2_s / tau);
        slewing_time = size / slew_rate - tau;
        if (slewing_time >= phase2_s) return 1.0 - slew_rate * phase2_s / size;
        return slew_rate * tau / size * $exp(-(phase2_s - slewing_time) / tau);
    endfunction

    // load
    initial begin
        string path;
        real   given;
        int    switch_value;
        BS = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "ilocap_model: no +params=FILE");
        read_parameters(path);

        vdd = lookup("vdd_v");
        clock_period_s = lookup("clock_period_s");
        phase2_s = lookup("phase2_s");
        cint = lookup("cint_f");
        cref = lookup("cref_f");
        cfixed = lookup("capdac_fixed_f");
        for (int bit_index = 0; bit_index < 8; bit_index++)
            cbit[bit_index] = lookup($sformatf("capdac_bit%0d_f", bit_index));
        sns_other = lookup("sns_other_f");

        level_count = $rtoi(lookup("ota1_levels"));
        if (level_count < 2 || level_count > MAX_LEVELS)
            $fatal(1, "ilocap_model: ota1_levels must lie from 2 to %0d", MAX_LEVELS);
        for (int index = 0; index < level_count; index++) begin
            level[index] = lookup($sformatf("ota1_level%0d_v", index));
            gain_db[index] = lookup($sformatf("ota1_gain%0d_db", index));
            if (index > 0 && level[index] <= level[index-1])
                $fatal(1, "ilocap_model: OTA1 levels must rise");
        end
        crossover_low_cx = lookup("crossover_low_cx_f");
        crossover_low_hz = lookup("crossover_low_hz");
        crossover_high_cx = lookup("crossover_high_cx_f");
        crossover_high_hz = lookup("crossover_high_hz");
        slew_current = lookup("ota1_slew_current_a");
        y1_load = lookup("y1_load_f");

        int2_gain = lookup("int2_gain");
        sum_c1 = lookup("sum_c1_f");
        sum_c2 = lookup("sum_c2_f");
        latch_trip = lookup("latch_trip_v");
        ota1_offset = lookup("ota1_offset_v");

        if ($value$plusargs("cx=%f", given)) cx = given;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("noise=%d", switch_value)) noise_on = (switch_value != 0);

        // a parameter file made for noiseless runs carries no noise figures
        if (noise_on) begin
            noise_low_cx = lookup("noise_low_cx_f");
            noise_low_f = lookup("noise_low_cycle_f");
            noise_high_cx = lookup("noise_high_cx_f");
            noise_high_f = lookup("noise_high_cycle_f");
        end

        build_curve();
        offset_error = input_error(ota1_offset);
        whole = capdac(8'hff);
        selected = capdac(CODE);
    end

    always @(CODE) selected = capdac(CODE);

    // RST seen at falling edges
    always @(negedge CLK) begin
        in_reset <= RST;
        if (RST) BS <= #(BS_DELAY_NS) 1'b0;
    end

    // end of phase 2
    always @(posedge CLK) begin
        real on_sns, packet, sigma, target, tau, slew_rate, crossover;
        real inverse_feedback, previous, weighted;
        if (in_reset) begin
            charge = 0.0;
            y1 = 0.0;
            y2 = 0.0;
            used_index = -1;
            decision = 1'b0;
        end else begin
            if (!(cx > 0.0)) $fatal(1, "ilocap_model: no sensor capacitance (+cx or cx)");
            on_sns = cx + whole + cref + sns_other;

            // charge of phase 2: sensor up, CapDAC down, REF against the bit
            packet = vdd * (cx - selected - cref * (BS ? 1.0 : -1.0));
            if (noise_on) begin
                sigma = between(cx, noise_low_cx, noise_high_cx,
                                noise_low_f ** 2, noise_high_f ** 2);
                sigma = (sigma > 0.0) ? $sqrt(sigma) : 0.0;
                packet += vdd * sigma * gaussian();
            end

            // settling of the packet, at this load's crossover, held beyond the baselines
            crossover = between(on_sns, crossover_low_cx, crossover_high_cx,
                                crossover_low_hz, crossover_high_hz);
            if (on_sns < crossover_low_cx) crossover = crossover_low_hz;
            if (on_sns > crossover_high_cx) crossover = crossover_high_hz;
            tau = 1.0 / (2.0 * PI * crossover);

            // Y1 slews at OTA1's smaller output current into its own load and Cint in series
            // with SNS
            slew_rate = slew_current / (y1_load + cint * on_sns / (cint + on_sns));
            settle_loss = settling_error(packet / cint, tau, slew_rate);
            packet = packet * (1.0 - settle_loss);

            // Cint takes the packet less what SNS keeps. OTA1's output sits at its offset in
            // phase 1, so SNS moves by the input error between that level and Y1's. Each pass
            // shrinks Y1's error by about inverse_feedback / A, so a few passes settle it.
            target = -(charge + packet) / cint;
            inverse_feedback = 1.0 + on_sns / cint;
            y1 = target;
            for (int pass = 0; pass <= MAX_PASSES; pass++) begin
                if (pass == MAX_PASSES)
                    $fatal(1, "ilocap_model: Y1 has not settled after %0d passes", MAX_PASSES);
                previous = y1;
                y1 = clip(target - inverse_feedback * sns_error(y1), vdd / 2.0);
                if (y1 - previous <= SETTLED_V && previous - y1 <= SETTLED_V) break;
            end
            charge = charge + packet + on_sns * sns_error(y1);
            if (y1 == vdd / 2.0 || y1 == -vdd / 2.0) charge = -cint * y1;

            used_index = used_index + 1;
            used_bit = BS;
            -> used;

            // latch on the passive sum, then int2 takes Y1 in phase 1, both against VCM
            weighted = (sum_c1 * (y1 + ota1_offset) + sum_c2 * y2) / (sum_c1 + sum_c2);
            decision = (weighted < latch_trip);
            y2 = clip(y2 + int2_gain * (y1 + ota1_offset), vdd / 2.0);
        end
        BS <= #(BS_DELAY_NS) decision;
    end

endmodule
