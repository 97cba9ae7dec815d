// =============================================================================
// lonar_deskew_tb.sv    Centre rule of lonar_deskew on set pass maps
// =============================================================================

module lonar_deskew_tb;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            clear = 1'b0;
    logic            result = 1'b0;
    logic [6:0]      code = '0;
    logic [7:0]      pass = '0;
    logic            finish = 1'b0;
    logic            rate_5g = 1'b1;
    logic [6:0]      half_window = 7'd59;
    logic [7:0][6:0] centre, first, last;
    logic [7:0]      whole, found;
    int              failures = 0;

    lonar_deskew dut (.*);

    always #800 clk = ~clk;

    // failing codes of each pin: [fail_low, fail_high]
    int fail_low  [8] = '{58, 64, 70, 76, 80, 87, 92, 98};
    int fail_high [8] = '{63, 69, 75, 79, 84, 91, 95, 101};

    function automatic logic passes(int pin, int at);
        return !(at >= fail_low[pin] && at <= fail_high[pin]);
    endfunction

    task automatic sweep(input int limit);
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        for (int at = 0; at <= limit; at++) begin
            @(negedge clk);
            code = 7'(at);
            for (int pin = 0; pin < 8; pin++) pass[pin] = passes(pin, at);
            result = 1'b1;
            @(negedge clk) result = 1'b0;
        end
        @(negedge clk) finish = 1'b1;
        @(negedge clk) finish = 1'b0;
        @(negedge clk);
    endtask

    task automatic expect_centre(int pin, int wanted);
        if (!found[pin] || whole[pin] || centre[pin] != 7'(wanted)) begin
            $display("deskew_tb fail pin %0d: found %0d whole %0d centre %0d, %0d expected",
                     pin, found[pin], whole[pin], centre[pin], wanted);
            failures++;
        end
    endtask

    // One edge and the half window where the centre falls inside the sweep,
    // else the end code of the longer run
    task automatic expect_clamped(int limit, int half);
        for (int pin = 0; pin < 8; pin++) begin
            if (fail_high[pin] + 1 + half <= limit)                    expect_centre(pin, fail_high[pin] + 1 + half);
            else if (fail_low[pin] - 1 >= half)                        expect_centre(pin, fail_low[pin] - 1 - half);
            else if (limit - (fail_high[pin] + 1) >= fail_low[pin] - 1) expect_centre(pin, limit);
            else                                                       expect_centre(pin, 0);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // A run at each end of the sweep, no whole window. The lower edge of
        // the upper run plus the half window stays inside 0 to 127 for pins
        // 0 to 3 only; pins 4 to 7 take the upper edge of the run from 0.
        sweep(127);
        for (int pin = 0; pin < 8; pin++) begin
            if (fail_high[pin] + 1 + 59 < 128) expect_centre(pin, fail_high[pin] + 1 + 59);
            else                               expect_centre(pin, fail_low[pin] - 1 - 59);
        end

        // Sweep to 100 with a half window of 72 codes. Pins 0 to 3 have both
        // centres outside the sweep and take the end code of the longer run.
        half_window = 7'd72;
        sweep(100);
        expect_clamped(100, 72);

        // Failing codes lower in the sweep, so that some pins take code 100
        fail_low  = '{25, 27, 29, 40, 50, 58, 60, 64};
        fail_high = '{30, 32, 34, 45, 55, 63, 65, 69};
        sweep(100);
        expect_clamped(100, 72);

        // Every code passes: the middle of the sweep
        fail_low  = '{200, 200, 200, 200, 200, 200, 200, 200};
        fail_high = '{201, 201, 201, 201, 201, 201, 201, 201};
        sweep(127);
        for (int pin = 0; pin < 8; pin++) expect_centre(pin, 63);

        // The same at 10 Gb/s finds no window
        rate_5g = 1'b0;
        sweep(127);
        for (int pin = 0; pin < 8; pin++) begin
            if (found[pin]) begin
                $display("deskew_tb fail pin %0d: a window found at 10 Gb/s in a sweep that passes everywhere", pin);
                failures++;
            end
        end

        $display("deskew_tb failures %0d", failures);
        $finish;
    end

endmodule
