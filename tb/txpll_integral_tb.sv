// Self-checking testbench for txpll_integral

`timescale 1ps / 1ps

module txpll_integral_tb;

    localparam int FRAC = 12;
    localparam int HALF_PERIOD = 1667;
    localparam real ONE = 2.0 ** FRAC;

    logic            clk = 1'b0;
    logic            rst_n = 1'b1;
    logic            early = 1'b0;
    logic            enable = 1'b0;
    logic            track = 1'b0;
    logic            load = 1'b0;
    logic            clear = 1'b0;
    logic [3:0]      acq_shift = 4'd4;
    logic [3:0]      track_shift = 4'd12;
    logic [FRAC+6:0] preset = '0;
    logic [6:0]      fine;
    logic            dither;
    logic            fine_rail;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;

    txpll_integral #(.FRAC(FRAC)) dut (
        .clk, .rst_n, .early, .enable, .track, .acq_shift, .track_shift, .load, .clear, .preset,
        .fine, .dither, .fine_rail
    );

    always #HALF_PERIOD clk = ~clk;

    // Unknown outputs
    // Icarus gives a wrong $isunknown on a concatenation, so the reduction XOR is used instead.
    always @(clk)
        if ($time > 10 && ^{fine, dither, fine_rail} === 1'bx) unknowns++;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s (t=%0t fine=%0d dither=%0b rail=%0b value=%f)",
                     what, $time, fine, dither, fine_rail, value());
        end
    endtask

    function automatic real value();
        return real'(dut.accumulator) / ONE;
    endfunction

    function automatic logic [FRAC+6:0] fixed(input real codes);
        return (FRAC + 7)'($rtoi(codes * ONE));
    endfunction

    // Inputs change just after the rising edge, as the detector output does.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #100;
    endtask

    task automatic load_preset(input real codes);
        preset = fixed(codes);
        load = 1'b1;
        cycles(1);
        load = 1'b0;
    endtask

    // Step response
    // Runs count cycles with a fixed sign and checks that the value moves by exactly step codes a cycle.
    task automatic run_steps(input int count, input bit sign, input real step, input string what);
        real start;
        int  wrong;
        start = value();
        wrong = 0;
        early = sign;
        cycles(1);
        for (int i = 1; i <= count; i++) begin
            if (value() != start + (sign ? 1.0 : -1.0) * step * i) wrong++;
            if (i < count) cycles(1);
        end
        check(wrong == 0, what);
    endtask

    // Clamp at a rail
    // Holds the sign beyond the rail and checks that the code walks to it without a wrap or a jump.
    task automatic drive_rail(input bit sign, input real step, input int count, input string what);
        int  previous, current, jumps, reversals, dithered;
        real last;
        previous = fine + dither;
        last = value();
        jumps = 0;
        reversals = 0;
        dithered = 0;
        early = sign;
        for (int i = 0; i < count; i++) begin
            cycles(1);
            current = fine + dither;
            if (current - previous > step + 1.0 || previous - current > step + 1.0) jumps++;
            if (sign ? value() < last : value() > last) reversals++;
            if ((value() == 0.0 || value() == 127.0) && dither) dithered++;
            previous = current;
            last = value();
        end
        check(jumps == 0, {what, ": no move larger than the step plus one"});
        check(reversals == 0, {what, ": no wrap or reversal"});
        check(fine == (sign ? 7'd127 : 7'd0) && value() == (sign ? 127.0 : 0.0), {what, ": value at the rail"});
        check(fine_rail, {what, ": fine_rail asserted"});
        check(dithered == 0, {what, ": no dither at the clamp"});
    endtask

    // Dither density
    task automatic density(input real fraction);
        int ones, moved;
        load_preset(50.0 + fraction);
        cycles(4);
        ones = 0;
        moved = 0;
        for (int i = 0; i < 1024; i++) begin
            ones += dither;
            if (fine != 7'd50) moved++;
            cycles(1);
        end
        check(moved == 0, $sformatf("fraction %f: fine holds", fraction));
        $display("fraction %f: dither density %f over 1024 cycles", fraction, ones / 1024.0);
        check((ones / 1024.0 - fraction) <= 1.0 / 256 && (fraction - ones / 1024.0) <= 1.0 / 256,
              $sformatf("fraction %f: dither density within 1/256", fraction));
    endtask

    // Dither after a cleared load
    // A first-order modulator started from an empty residue gives floor(k f) - floor((k - 1) f) in cycle k.
    task automatic cleared_start(input real fraction, input string what);
        int  wrong;
        real held;
        preset = fixed(70.0 + fraction);
        held = real'(preset[FRAC-1:0]) / ONE;
        load = 1'b1;
        clear = 1'b1;
        cycles(1);
        clear = 1'b0;
        wrong = dither != 1'b0;
        for (int k = 1; k <= 64; k++) begin
            cycles(1);
            if (dither != ($floor(k * held) - $floor((k - 1) * held)) || fine != 7'd70) wrong++;
        end
        load = 1'b0;
        check(wrong == 0, what);
    endtask

    initial begin
        // Reset values
        #1 rst_n = 1'b0;
        #9;
        check(fine == 7'd64 && dither == 1'b0 && fine_rail == 1'b0, "reset values during reset");
        cycles(3);
        check(fine == 7'd64 && value() == 64.0, "value held in reset");

        // Release through the synchroniser
        preset = fixed(10.0);
        load = 1'b1;
        rst_n = 1'b1;
        cycles(2);
        check(fine == 7'd64, "reset still held two edges after release");
        cycles(1);
        check(fine == 7'd10, "preset loaded on the third edge");
        load = 1'b0;

        // Tracking entry
        enable = 1'b1;
        track = 1'b1;
        track_shift = 4'd8;
        load_preset(37.5);
        check(fine == 7'd37 && value() == 37.5, "load copies the whole preset");
        run_steps(64, 1'b1, 1.0 / 256, "tracking gain up");
        check(value() == 37.75, "tracking gain after 64 cycles up");
        run_steps(64, 1'b0, 1.0 / 256, "tracking gain down");
        check(value() == 37.5, "tracking gain after 64 cycles down");

        // Acquisition gain
        track = 1'b0;
        acq_shift = 4'd4;
        run_steps(32, 1'b1, 1.0 / 16, "acquisition gain up");
        check(fine == 7'd39 && value() == 39.5, "acquisition gain after 32 cycles up");
        acq_shift = 4'd15;
        run_steps(16, 1'b0, 1.0 / ONE, "shift beyond the fraction gives one LSB");

        // Hold when disabled
        enable = 1'b0;
        load_preset(20.25);
        run_steps(20, 1'b1, 0.0, "disabled accumulator holds");
        enable = 1'b1;

        // Sign taken on the falling edge
        acq_shift = 4'd0;
        load_preset(30.0);
        early = 1'b1;
        #900 early = 1'b0;
        cycles(1);
        check(fine == 7'd29, "early dropped before the falling edge counts as late");
        @(negedge clk);
        #100 early = 1'b1;
        cycles(1);
        check(fine == 7'd28, "early raised after the falling edge waits a cycle");
        cycles(1);
        check(fine == 7'd29, "early counted on the next falling edge");

        // Upper rail
        acq_shift = 4'd0;
        load_preset(120.0);
        drive_rail(1'b1, 1.0, 400, "upper rail, step 1");
        acq_shift = 4'd3;
        load_preset(126.3);
        drive_rail(1'b1, 0.125, 400, "upper rail, step 1/8");
        track = 1'b1;
        track_shift = 4'd12;
        load_preset(127.0 - 8.0 / ONE);
        drive_rail(1'b1, 1.0 / ONE, 400, "upper rail, step 1 LSB");
        track = 1'b0;
        load_preset(127.75);
        check(value() == 127.0, "preset above the rail clamps to 127.0");

        // Lower rail
        acq_shift = 4'd0;
        load_preset(5.5);
        drive_rail(1'b0, 1.0, 400, "lower rail, step 1");
        acq_shift = 4'd2;
        load_preset(0.6);
        drive_rail(1'b0, 0.25, 400, "lower rail, step 1/4");

        // Dither
        enable = 1'b0;
        density(0.25);
        density(0.5);
        density(0.8125);
        density(0.0);
        density(4095.0 / ONE);
        density(1.0 / 3.0);

        // Defined start of the modulator
        // The same cleared load after two different histories must give the same, known, dither.
        cleared_start(1.0 / 3.0, "cleared load of 70 1/3 dithers from an empty residue");
        density(0.8125);
        cleared_start(1.0 / 3.0, "the same after another fraction has run");
        cleared_start(3141.0 / ONE, "cleared load of 70 + 3141/4096");
        cleared_start(0.75, "cleared load of 70.75");

        // Asynchronous reset
        load_preset(90.0);
        @(posedge clk);
        #500 rst_n = 1'b0;
        #1;
        check(fine == 7'd64 && dither == 1'b0 && fine_rail == 1'b0, "reset asserted without a clock");
        cycles(2);
        rst_n = 1'b1;
        cycles(4);

        check(unknowns == 0, $sformatf("no unknown output after reset (%0d seen)", unknowns));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "txpll_integral_tb failed");
        $finish;
    end

endmodule
