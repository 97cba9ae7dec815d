// =============================================================================
// lonar_byte_tb.sv    Word boundary, slips and byte order of lonar_top
// =============================================================================
`timescale 1ns / 1ps

module lonar_byte_tb;

    localparam real PERIOD      = 1.6;     // controller clock
    localparam real RCK_10G     = 0.8;     // strobe/4 at 10 Gb/s
    localparam real RCK_5G      = 1.6;     // strobe/4 at 5 Gb/s
    localparam int  ZQ_TARGET   = 13;      // lowest code below the tap
    localparam int  POSTAMBLE   = 6;       // rck periods
    localparam int  SWEEP_LIMIT = 15;
    localparam int  BURST_WORDS = 8;
    localparam int  HISTORY     = 48;      // words 0 to 2, before stream bit 0
    localparam int  BYTES       = 64;

    `include "lonar_top_harness.svh"

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("byte_tb fail %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Lead sets
    // -------------------------------------------------------------------------
    // Stream positions of each pin's first data bit after the gate opens
    localparam int EARLY  = 0;     // 15 to 31
    localparam int LATE   = 1;     // 16 to 47, slips 0 and 31
    localparam int SPREAD = 2;     // 15 and 48, more than one word apart

    int lead_set [3][8] = '{'{15, 16, 17, 31, 16, 15, 31, 17},
                            '{16, 47, 32, 31, 40, 17, 20, 45},
                            '{15, 16, 17, 31, 48, 20, 25, 30}};

    // -------------------------------------------------------------------------
    // Far end and lane
    // -------------------------------------------------------------------------
    // The pattern bits are generated once per pin, so the lane model costs
    // one lookup per bit instead of a generator run from the seed.
    int          lead [8];
    int          window_low [8];
    int          window_high [8];
    logic [6:0]  seed [8] = '{7'h35, 7'h4A, 7'h11, 7'h5B, 7'h26, 7'h63, 7'h1C, 7'h48};
    logic        pattern [8][16 * BURST_WORDS];
    real         rck_period = RCK_10G;
    int          burst_words = BURST_WORDS;

    function automatic logic [15:0] prbs_word(input int pin, input int word);
        for (int index = 0; index < 16; index++) prbs_word[index] = pattern[pin][16 * word + index];
    endfunction

    function automatic logic lane_bit(input int pin, input int position);
        int   data = position - lead[pin];
        logic value;
        if (data < 0 || data >= 16 * BURST_WORDS) return 1'b0;
        value = pattern[pin][data];
        if (delay_code[pin] < window_low[pin] || delay_code[pin] > window_high[pin])
            value ^= data % 5 == 2;
        return value;
    endfunction

    `include "lonar_top_far_end.svh"

    // -------------------------------------------------------------------------
    // Byte monitor
    // -------------------------------------------------------------------------
    // Every clock with rd_valid is one byte of the read
    logic [7:0][15:0] byte_data [BYTES];
    int               byte_count = 0;

    always @(posedge clk)
        if (rd_valid) begin
            if (byte_count < BYTES) byte_data[byte_count] = rd_data;
            byte_count++;
        end

    // -------------------------------------------------------------------------
    // Expected alignment
    // -------------------------------------------------------------------------
    // The boundary is the word before the latest first bit's word, with the
    // stream counted so that bit 0 is bit 0 of word 3.
    function automatic int expected_boundary();
        int latest = 0;
        for (int pin = 0; pin < 8; pin++)
            if (lead[pin] + HISTORY > latest) latest = lead[pin] + HISTORY;
        return latest / 16 == 0 ? 0 : latest / 16 - 1;
    endfunction

    function automatic int expected_slip(input int pin, input int boundary);
        return lead[pin] + HISTORY - 16 * boundary;
    endfunction

    function automatic bit expected_fit(input int boundary);
        expected_fit = 1'b1;
        for (int pin = 0; pin < 8; pin++)
            if (expected_slip(pin, boundary) < 0 || expected_slip(pin, boundary) > 31) expected_fit = 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------
    task automatic use_leads(input int set);
        for (int pin = 0; pin < 8; pin++) lead[pin] = lead_set[set][pin];
    endtask

    task automatic train(input string label, input bit rate_5g);
        int clocks = 0;
        rck_period = rate_5g ? RCK_5G : RCK_10G;
        write_register(6'h01, {14'd0, 1'b1, rate_5g});
        write_register(6'h00, 16'h0001);
        wait (train_busy);
        while (!train_done && clocks < 60000) begin
            @(posedge clk);
            clocks++;
        end
        check(train_done, $sformatf("%s: training did not end", label));
    endtask

    task automatic check_trained(input string label);
        logic [15:0] value;
        int          boundary;
        boundary = expected_boundary();
        check(expected_fit(boundary), $sformatf("%s: leads do not fit one boundary", label));

        check(train_status == 4'd0, $sformatf("%s: training status %0d, 0 expected", label, train_status));
        read_register(6'h16, value);
        check(value[5:0] == boundary, $sformatf("%s: word boundary %0d, %0d expected", label, value[5:0],
                                                boundary));
        for (int pin = 0; pin < 8; pin++) begin
            read_register(6'h20 + 6'(pin), value);
            check(value[12:8] == expected_slip(pin, boundary),
                  $sformatf("%s: pin %0d lead %0d slip %0d, %0d expected", label, pin, lead[pin], value[12:8],
                            expected_slip(pin, boundary)));
        end
    endtask

    // The k-th byte of the read holds burst word k - boundary of every pin
    task automatic check_read(input string label, input bit rate_5g);
        int          boundary;
        int          index;
        logic [7:0]  differ;
        int          shown;
        int          found_at;
        boundary = expected_boundary();

        write_register(6'h01, {13'd0, 1'b1, 1'b0, rate_5g});
        write_register(6'h00, 16'h0004);
        repeat (40) @(posedge clk);
        byte_count = 0;
        read_burst();
        repeat (20) @(posedge clk);

        check(byte_count >= boundary + BURST_WORDS && byte_count <= BYTES,
              $sformatf("%s: %0d bytes read, %0d to %0d expected", label, byte_count, boundary + BURST_WORDS,
                        BYTES));

        for (int word = 0; word < BURST_WORDS; word++) begin
            index = boundary + word;
            if (index >= byte_count || index >= BYTES) continue;
            differ = '0;
            for (int pin = 0; pin < 8; pin++)
                differ[pin] = byte_data[index][pin] !== prbs_word(pin, word);
            shown = 0;
            while (shown < 7 && !differ[shown]) shown++;
            check(differ == '0, $sformatf("%s: byte %0d, burst word %0d, pins %b differ, pin %0d %h, %h expected",
                                          label, index, word, differ, shown, byte_data[index][shown],
                                          prbs_word(shown, word)));
        end

        // where each pin's first burst word arrived, only when the byte is wrong
        for (int pin = 0; pin < 8; pin++) begin
            found_at = -1;
            for (int k = 0; k < byte_count && k < BYTES; k++)
                if (found_at < 0 && byte_data[k][pin] == prbs_word(pin, 0)) found_at = k;
            if (found_at != boundary)
                $display("byte_tb %s: pin %0d burst word 0 at byte %0d, %0d expected", label, pin, found_at,
                         boundary);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    logic [15:0] value;
    logic [15:0] boundary_before;
    logic [15:0] trained_before [8];

    initial begin
        for (int pin = 0; pin < 8; pin++) begin
            window_low[pin]  = 2 + pin % 3;
            window_high[pin] = 9 + pin % 5;
        end

        // training pattern per pin
        for (int pin = 0; pin < 8; pin++) begin
            logic [6:0] state;
            state = seed[pin];
            for (int index = 0; index < 16 * BURST_WORDS; index++) begin
                pattern[pin][index] = state[6] ^ state[5];
                state               = {state[5:0], pattern[pin][index]};
            end
        end

        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #0.4 rst_n = 1'b1;
        repeat (2) @(posedge clk);                // reset synchroniser

        write_register(6'h06, 16'd40);            // ZQ settle
        write_register(6'h07, 16'd4);             // ZQ step
        write_register(6'h10, 16'(SWEEP_LIMIT));  // sweep limit, 10 Gb/s
        write_register(6'h11, 16'(SWEEP_LIMIT));  // sweep limit, 5 Gb/s

        // one boundary, latest pin one word after the earliest
        use_leads(EARLY);
        train("early set, 10 Gb/s", 1'b0);
        check_trained("early set, 10 Gb/s");
        check_read("early set, 10 Gb/s", 1'b0);

        // a later boundary
        use_leads(LATE);
        train("late set, 10 Gb/s", 1'b0);
        check_trained("late set, 10 Gb/s");
        check_read("late set, 10 Gb/s", 1'b0);

        // byte spread, trained values kept
        read_register(6'h16, boundary_before);
        for (int pin = 0; pin < 8; pin++) read_register(6'h20 + 6'(pin), trained_before[pin]);
        use_leads(SPREAD);
        check(!expected_fit(expected_boundary()), "spread set: leads fit one boundary");
        train("spread set, 10 Gb/s", 1'b0);
        check(train_status == 4'd9, $sformatf("spread set: training status %0d, 9 expected", train_status));
        read_register(6'h16, value);
        check(value == boundary_before, $sformatf("spread set: word boundary %0d, %0d kept expected", value[5:0],
                                                  boundary_before[5:0]));
        for (int pin = 0; pin < 8; pin++) begin
            read_register(6'h20 + 6'(pin), value);
            check(value == trained_before[pin], $sformatf("spread set: pin %0d trained %h, %h kept expected", pin,
                                                          value, trained_before[pin]));
        end

        // the kept slips still deliver the late set
        use_leads(LATE);
        check_read("late set after the spread set", 1'b0);

        // 5 Gb/s
        use_leads(EARLY);
        train("early set, 5 Gb/s", 1'b1);
        check_trained("early set, 5 Gb/s");
        check_read("early set, 5 Gb/s", 1'b1);

        $display("byte_tb reads %0d", reads);
        $display("byte_tb failures %0d", failures);
        $finish;
    end

    // a gate that never opens would otherwise stall the run
    initial begin
        #200us;
        failures++;
        $display("byte_tb fail time limit reached");
        $display("byte_tb failures %0d", failures);
        $finish;
    end

endmodule
