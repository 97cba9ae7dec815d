// =============================================================================
// lonar_top_tb.sv    Training, reads, gate and idle order of lonar_top
// =============================================================================
`timescale 1ns / 1ps

module lonar_top_tb;

    localparam real PERIOD     = 1.6;     // controller clock
    localparam real RCK_PERIOD = 0.8;     // strobe/4 at 10 Gb/s
    localparam int  ZQ_TARGET  = 13;      // lowest code below the tap
    localparam int  POSTAMBLE  = 6;       // rck periods, 24 strobe periods

    `include "lonar_top_harness.svh"

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("top_tb fail %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Far end and lane
    // -------------------------------------------------------------------------
    // Each pin's first data bit lands lead[pin] bits after the gate opens,
    // and the pin passes only between its window codes. The gearbox keeps
    // three words of history, so bit 0 of the stream is bit 0 of word 3.
    int          lead [8];
    int          window_low [8];
    int          window_high [8];
    logic [6:0]  seed [8] = '{7'h35, 7'h4A, 7'h11, 7'h5B, 7'h26, 7'h63, 7'h1C, 7'h48};
    int          burst_words = 8;
    real         rck_period = RCK_PERIOD;
    int          flip_pin = -1;      // one flipped data bit on this pin
    int          flip_bit = 0;

    function automatic logic prbs_bit(input logic [6:0] start, input int index);
        logic [6:0] state = start;
        logic       value = 1'b0;
        for (int count = 0; count <= index; count++) begin
            value = state[6] ^ state[5];
            state = {state[5:0], value};
        end
        return value;
    endfunction

    function automatic logic [15:0] prbs_word(input logic [6:0] start, input int word);
        for (int index = 0; index < 16; index++) prbs_word[index] = prbs_bit(start, 16 * word + index);
    endfunction

    function automatic logic lane_bit(input int pin, input int position);
        int  data = position - lead[pin];
        logic value;
        if (data < 0 || data >= 16 * burst_words) return 1'b0;
        value = prbs_bit(seed[pin], data);
        if (delay_code[pin] < window_low[pin] || delay_code[pin] > window_high[pin])
            value ^= data % 5 == 2;
        if (pin == flip_pin && data == flip_bit) value = ~value;
        return value;
    endfunction

    `include "lonar_top_far_end.svh"

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    int shut_clocks = 100;
    int code_changes_open = 0;
    logic [7:0][6:0] code_previous = '0;

    always @(posedge clk) begin
        shut_clocks <= gate_en ? 0 : shut_clocks + 1;
        code_previous <= delay_code;
        if (delay_code != code_previous && (gate_en || shut_clocks < 8)) code_changes_open++;
    end

    // largest code that a training drives, cleared when it starts
    int   code_largest = 0;
    logic busy_previous = 1'b0;
    always @(posedge clk) begin
        int largest;
        largest = train_busy && !busy_previous ? 0 : code_largest;
        if (train_busy)
            for (int pin = 0; pin < 8; pin++)
                if (delay_code[pin] > largest) largest = delay_code[pin];
        code_largest  <= largest;
        busy_previous <= train_busy;
    end

    int en_fall_gate = 0;
    always @(negedge en) if (gate_en) en_fall_gate++;

    // words per pin of the last read, in arrival order
    logic [15:0] received [8][64];
    int          received_count [8];

    always @(posedge clk)
        for (int pin = 0; pin < 8; pin++)
            if (rd_valid && received_count[pin] < 64) begin
                received[pin][received_count[pin]] = rd_data[pin];
                received_count[pin]++;
            end

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------
    task automatic wait_training(input int limit);
        int clocks = 0;
        wait (train_busy);
        while (!train_done && clocks < limit) begin
            @(posedge clk);
            clocks++;
        end
        check(train_done, "training did not end");
    endtask

    logic [15:0] value;
    int          first;
    int          hold;
    int          shut;
    int          found;
    bit          match;
    int          boundary;

    initial begin
        for (int pin = 0; pin < 8; pin++) begin
            lead[pin]        = 20 + 3 * pin;
            window_low[pin]  = 20 + 3 * pin;
            window_high[pin] = 61 + 2 * pin;
        end

        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #0.4 rst_n = 1'b1;
        repeat (2) @(posedge clk);                // reset synchroniser
        check(idle_state && !en && !gate_en, "reset state is not idle");

        write_register(6'h06, 16'd40);            // ZQ settle
        write_register(6'h07, 16'd4);             // ZQ step

        // training at 10 Gb/s
        write_register(6'h00, 16'h0001);
        wait_training(60000);
        check(train_status == 4'd0, $sformatf("training status %0d", train_status));
        check(zq_code == ZQ_TARGET && term_code == ZQ_TARGET, $sformatf("ZQ code %0d, termination %0d",
                                                                       zq_code, term_code));
        read_register(6'h04, value);
        check(value == {3'd0, 5'(ZQ_TARGET), 3'd0, 5'(ZQ_TARGET)}, $sformatf("ZQ_CODE reads %h", value));
        read_register(6'h16, value);
        boundary = value;
        check(boundary == (lead[7] + 48) / 16 - 1, $sformatf("word boundary %0d", boundary));
        for (int pin = 0; pin < 8; pin++) begin
            read_register(6'h20 + 6'(pin), value);
            check(value[6:0] == (window_low[pin] + window_high[pin]) / 2,
                  $sformatf("pin %0d trained code %0d", pin, value[6:0]));
            check(value[12:8] == lead[pin] + 48 - 16 * boundary, $sformatf("pin %0d slip %0d", pin, value[12:8]));
            read_register(6'h30 + 6'(pin), value);
            check(value[6:0] == window_low[pin] && value[14:8] == window_high[pin] && value[15],
                  $sformatf("pin %0d window %0d to %0d", pin, value[6:0], value[14:8]));
        end
        // the sweep ends at the failing code after the last whole window
        check(code_largest == window_high[7] + 1, $sformatf("sweep ended at code %0d", code_largest));
        $display("top_tb reads %0d", reads);

        // a read at the trained codes with one flipped bit on pin 3
        write_register(6'h01, 16'h0004);          // awake, check enabled
        write_register(6'h00, 16'h0004);
        repeat (40) @(posedge clk);
        flip_pin = 3;
        flip_bit = 70;
        for (int pin = 0; pin < 8; pin++) received_count[pin] = 0;
        fork
            read_burst();
        join
        repeat (20) @(posedge clk);
        for (int pin = 0; pin < 8; pin++) begin
            first = -1;
            for (int index = 0; index < received_count[pin]; index++)
                if (first < 0 && received[pin][index] == prbs_word(seed[pin], 0)) first = index;
            check(first >= 0, $sformatf("pin %0d first word not found", pin));
            if (first >= 0)
                for (int word = 1; word < burst_words && first + word < received_count[pin]; word++)
                    if (!(pin == 3 && word == 4))
                        check(received[pin][first + word] == prbs_word(seed[pin], word),
                              $sformatf("pin %0d word %0d", pin, word));
            read_register(6'h38 + 6'(pin), value);
            check(value == (pin == 3 ? 16'd1 : 16'd0), $sformatf("pin %0d error count %0d", pin, value));
        end
        flip_pin = -1;

        // gate hold after rd_gate falls
        begin
            hold = 0;
            fork
                read_burst();
                begin
                    @(negedge rd_gate);
                    do begin
                        @(posedge clk);
                        hold++;
                        #0.1;
                    end while (gate_en);
                end
            join
            check(hold == 6, $sformatf("gate hold %0d clocks", hold));
        end

        // a read inside the hold: the gate shuts for one clock and the second
        // read is framed as the first
        begin
            shut = 0;
            for (int pin = 0; pin < 8; pin++) received_count[pin] = 0;
            fork
                read_burst();
                begin
                    @(negedge rd_gate);
                    repeat (2) @(negedge clk);
                    fork
                        read_burst();
                    join_none
                    @(negedge gate_en);
                    do begin
                        @(posedge clk);
                        shut++;
                        #0.1;
                    end while (!gate_en && shut < 100);
                end
            join
            wait (!gate_en);
            repeat (20) @(posedge clk);
            check(shut == 1, $sformatf("gate shut %0d clocks between two reads", shut));
            for (int pin = 0; pin < 8; pin++) begin
                found = 0;
                for (int index = 0; index + burst_words <= received_count[pin]; index++) begin
                    match = 1;
                    for (int word = 0; word < burst_words; word++)
                        if (received[pin][index + word] != prbs_word(seed[pin], word)) match = 0;
                    found += match;
                end
                check(found == 2, $sformatf("pin %0d: %0d of two reads inside the hold delivered whole", pin,
                                            found));
            end
        end

        // idle entry and exit
        write_register(6'h01, 16'h0006);
        repeat (30) @(posedge clk);
        check(idle_state && !en && !gate_en, "idle not entered");
        write_register(6'h01, 16'h0004);
        @(posedge clk);
        #0.1 check(en && !gate_en, "idle exit does not raise en with the gate shut");
        repeat (30) @(posedge clk);
        check(!gate_en, "gate opened without rd_gate");
        read_burst();

        // ZQ out of range, node above the tap at every code; fe_term keeps its code
        force zq_out = 1'b1;
        write_register(6'h00, 16'h0001);
        wait_training(60000);
        check(train_status == 4'd2, $sformatf("ZQ high status %0d", train_status));
        check(zq_code == 5'd31 && term_code == ZQ_TARGET,
              $sformatf("ZQ code %0d, termination %0d after a search out of range", zq_code, term_code));
        release zq_out;

        // no strobe: the gate check times out
        stop_strobe = 1;
        write_register(6'h00, 16'h0001);
        wait_training(60000);
        check(train_status == 4'd4, $sformatf("gate-check status %0d", train_status));
        stop_strobe = 0;

        // a limit below that code ends the sweep first
        write_register(6'h10, 16'(window_high[7]));
        write_register(6'h00, 16'h0001);
        wait_training(60000);
        check(train_status == 4'd6, $sformatf("status %0d with the sweep limit lowered", train_status));
        check(code_largest == window_high[7], $sformatf("sweep ended at code %0d, limit %0d", code_largest,
                                                        window_high[7]));
        read_register(6'h14, value);
        check(value[7:0] == 8'h80, $sformatf("window fail mask %h with the sweep limit lowered", value[7:0]));
        write_register(6'h10, 16'd127);

        // a pin that never passes has no window, and the sweep runs to the limit
        window_low[5]  = 127;
        window_high[5] = 127;
        write_register(6'h00, 16'h0001);
        wait_training(60000);
        check(train_status == 4'd6, $sformatf("no-window status %0d", train_status));
        check(code_largest == 127, $sformatf("sweep without every window ended at code %0d", code_largest));
        read_register(6'h14, value);
        check(value[7:0] == 8'h20, $sformatf("window fail mask %h", value[7:0]));

        check(code_changes_open == 0, $sformatf("%0d code changes with the gate open", code_changes_open));
        check(en_fall_gate == 0, "en fell with the gate open");
        $display("top_tb failures %0d", failures);
        $finish;
    end

endmodule
