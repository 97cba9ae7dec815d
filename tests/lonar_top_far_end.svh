// =============================================================================
// lonar_top_far_end.svh    Far end and analog lane around lonar_top
// =============================================================================
// Included after lonar_top_harness.svh in a testbench that defines POSTAMBLE
// (rck periods), ZQ_TARGET, lead[8], burst_words, rck_period and
// lane_bit(pin, position), the bit that a pin's demux holds at a stream
// position after the gate opens.

    int reads = 0;
    bit stop_strobe = 0;    // the strobe never arrives

    // the controller answers every rd_req with one read
    task automatic read_burst();
        int edges;
        int last_bit = 0;
        for (int pin = 0; pin < 8; pin++)
            if (lead[pin] + 16 * burst_words > last_bit) last_bit = lead[pin] + 16 * burst_words;
        edges = (last_bit + 7) / 8 + POSTAMBLE;
        reads++;

        @(negedge clk);
        rd_gate = 1'b1;
        fork
            begin : strobe
                @(posedge gate_en);
                #0.3;
                if (!stop_strobe) begin
                    rst_div = 1'b0;
                    #0.2;
                    for (int edge_index = 0; edge_index < edges; edge_index++) begin
                        for (int pin = 0; pin < 8; pin++)
                            for (int slot = 0; slot < 4; slot++) begin
                                qr[4 * pin + slot] = lane_bit(pin, 8 * edge_index + 2 * slot);
                                qf[4 * pin + slot] = lane_bit(pin, 8 * edge_index + 2 * slot + 1);
                            end
                        #(rck_period / 2) rck = 1'b1;
                        #(rck_period / 2) rck = 1'b0;
                    end
                    qr = '0;
                    qf = '0;
                end
            end
            begin : window
                // rd_gate falls at the last data bit
                @(posedge gate_en);
                #(0.5 + rck_period * ((last_bit + 7) / 8));
                @(negedge clk);
                rd_gate = 1'b0;
            end
        join
        @(negedge gate_en);
        #0.1 rst_div = 1'b1;
    endtask

    task automatic read_without_gate();
        @(negedge clk);
        rd_gate = 1'b1;
        repeat (20) @(negedge clk);
        rd_gate = 1'b0;
    endtask

    always @(posedge clk) begin
        if (rd_req) begin
            fork
                if (stop_strobe) read_without_gate();
                else read_burst();
            join_none
        end
    end

    // ZQ comparator: the node lies above the tap below the target code
    always @(posedge clk) zq_out <= zq_ck ? (zq_code < ZQ_TARGET) : zq_out;
