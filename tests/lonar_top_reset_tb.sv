// =============================================================================
// lonar_top_reset_tb.sv    Unknown outputs of lonar_top after reset
// =============================================================================
`timescale 1ns / 1ps

module lonar_top_reset_tb;

    localparam real PERIOD = 1.6;      // 625 MHz controller clock
    localparam int  RESET_CLOCKS = 8;
    localparam int  RUN_CLOCKS = 16;

    `include "lonar_top_harness.svh"

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------
    // an output bit counts once, however many samples find it unknown
    logic [222:0] seen = '0;

    task automatic sample();
        logic [222:0] bits;
        bits = {reg_rdata, rd_data, rd_valid, delay_code, zq_code, term_code, train_status,
                en, gate_en, zq_en, zq_ck, rd_req, train_busy, train_done, idle_state};
        for (int index = 0; index < 223; index++) seen[index] |= $isunknown(bits[index]);
    endtask

    // rst_n starts unknown, so that its fall resets the rck domain too
    initial begin
        rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // every register address, so that reg_rdata covers the whole map,
        // sampled before and after the clock that loads it
        for (int address = 0; address < 64; address++) begin
            @(negedge clk);
            reg_addr = 6'(address);
            #(PERIOD / 8) sample();
            @(posedge clk);
            #(PERIOD / 8) sample();
        end
        repeat (RUN_CLOCKS) begin
            @(negedge clk);
            sample();
        end

        $display("reset_tb unknown reg_rdata %0d", $countones(seen[222:207]));
        $display("reset_tb unknown rd_data %0d", $countones(seen[206:79]));
        $display("reset_tb unknown rd_valid %0d", $countones(seen[78]));
        $display("reset_tb unknown delay_code %0d", $countones(seen[77:22]));
        $display("reset_tb unknown zq_code %0d", $countones(seen[21:17]));
        $display("reset_tb unknown term_code %0d", $countones(seen[16:12]));
        $display("reset_tb unknown train_status %0d", $countones(seen[11:8]));
        $display("reset_tb unknown single %0d", $countones(seen[7:0]));
        $display("reset_tb outputs %0d", 223);
        $display("reset_tb end");
        $finish;
    end

endmodule
