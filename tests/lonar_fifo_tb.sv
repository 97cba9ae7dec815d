// =============================================================================
// lonar_fifo_tb.sv    Whole bytes through the word clock and FIFO
// =============================================================================
`timescale 1ns / 1ps

module lonar_fifo_tb;

    localparam real PERIOD  = 1.6;     // controller clock
    localparam real RCK_10G = 0.8;     // strobe/4 at 10 Gb/s
    localparam real RCK_5G  = 1.6;     // strobe/4 at 5 Gb/s
    localparam int  HISTORY = 3;       // words written before stream word 0
    localparam int  BYTES   = 4096;

    `include "lonar_top_harness.svh"

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("fifo_tb fail %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stream
    // -------------------------------------------------------------------------
    // Word m of pin p in opening n carries the pin in its top nibble and
    // 64 n + m below, so a byte mixed from two writes shows at once.
    int opening = 0;

    function automatic logic [15:0] stream_word(input int pin, input int word);
        return {4'(pin), 12'(64 * opening + word)};
    endfunction

    function automatic logic stream_bit(input int pin, input int position);
        logic [15:0] value;
        value = stream_word(pin, position / 16);
        return value[position % 16];
    endfunction

    // -------------------------------------------------------------------------
    // Expected and received bytes
    // -------------------------------------------------------------------------
    logic [7:0][15:0] expected [BYTES];
    logic [7:0][15:0] received [BYTES];
    int               expected_count = 0;
    int               received_count = 0;

    always @(posedge clk)
        if (rd_valid === 1'b1) begin
            if (received_count < BYTES) received[received_count] = rd_data;
            received_count++;
        end

    // The first HISTORY words hold reset zeros. The word clock rises at the
    // rck fall after every odd rise, so an opening of n rck rises writes
    // (n + 1) / 2 words, rounded down.
    task automatic expect_opening(input int rises);
        for (int word = 0; word < (rises + 1) / 2; word++) begin
            for (int pin = 0; pin < 8; pin++)
                expected[expected_count][pin] = word < HISTORY ? 16'h0000 : stream_word(pin, word - HISTORY);
            expected_count++;
        end
    endtask

    // -------------------------------------------------------------------------
    // One opening
    // -------------------------------------------------------------------------
    // rck starts offset ns after a clk rise, with rst_div released just before
    task automatic open_gate(input real rck_period, input real offset, input int rises);
        @(posedge clk);
        #(offset);
        rst_div = 1'b0;
        #0.2;
        for (int edge_index = 0; edge_index < rises; edge_index++) begin
            for (int pin = 0; pin < 8; pin++)
                for (int slot = 0; slot < 4; slot++) begin
                    qr[4 * pin + slot] = stream_bit(pin, 8 * edge_index + 2 * slot);
                    qf[4 * pin + slot] = stream_bit(pin, 8 * edge_index + 2 * slot + 1);
                end
            #(rck_period / 2) rck = 1'b1;
            #(rck_period / 2) rck = 1'b0;
        end
        qr = '0;
        qf = '0;
        #0.3 rst_div = 1'b1;
        expect_opening(rises);
        opening++;
        repeat (12) @(posedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------
    task automatic compare(input string label, input int first);
        int          shown = 0;
        logic        mixed;
        logic [15:0] value;
        check(received_count == expected_count,
              $sformatf("%s: %0d bytes read, %0d written", label, received_count - first, expected_count - first));
        for (int index = first; index < received_count && index < expected_count; index++) begin
            mixed = 1'b0;
            for (int pin = 1; pin < 8; pin++) begin
                value = received[index][pin];
                mixed |= value[11:0] !== received[index][0][11:0];
            end
            if (received[index] !== expected[index] && shown < 4) begin
                shown++;
                check(1'b0, $sformatf("%s: byte %0d reads %h, %h expected%s", label, index - first,
                                      received[index], expected[index], mixed ? ", words of two writes" : ""));
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int  first;
    real offset;

    // rst_div rises once with rck still, so that the word clock starts known
    initial begin
        rst_n   = 1'b0;
        rst_div = 1'b0;
        #0.1 rst_div = 1'b1;
        repeat (4) @(posedge clk);
        #0.4 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // 10 Gb/s, rck at twice clk, sixteen phases over one clk period
        for (int phase = 0; phase < 16; phase++) begin
            offset = phase * PERIOD / 16;
            first = expected_count;
            open_gate(RCK_10G, offset, 2 * (HISTORY + 40));
            open_gate(RCK_10G, offset, 2 * (HISTORY + 5) + 1);
            compare($sformatf("10 Gb/s, rck %.2f ns after clk", offset), first);
        end

        // 5 Gb/s, rck at clk's rate, eight phases
        for (int phase = 0; phase < 8; phase++) begin
            offset = phase * PERIOD / 8;
            first = expected_count;
            open_gate(RCK_5G, offset, 2 * (HISTORY + 20));
            open_gate(RCK_5G, offset, 2 * (HISTORY + 5) + 1);
            compare($sformatf("5 Gb/s, rck %.2f ns after clk", offset), first);
        end

        $display("fifo_tb bytes %0d", received_count);
        $display("fifo_tb failures %0d", failures);
        $finish;
    end

endmodule
