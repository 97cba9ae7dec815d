// =============================================================================
// lonar_zq_tb.sv    lonar_zq against a table of comparator decisions
// =============================================================================
`timescale 1ns / 1ps

module lonar_zq_tb;

    localparam int SETTLE  = 16;
    localparam int TIMEOUT = 64;
    localparam int LIMIT   = 4000;     // clocks before the search counts as stalled

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       zq_out = 1'b0;
    logic       zq_valid = 1'b0;
    logic       zq_en, zq_ck, busy, done;
    logic [4:0] zq_code;
    logic [1:0] status;

    logic       decision [0:31];
    string      table_file;
    bit         mute;
    int         clocks;

    lonar_zq #(.SETTLE(SETTLE), .TIMEOUT(TIMEOUT)) dut (.*);

    always #0.8 clk = ~clk;

    // -------------------------------------------------------------------------
    // Comparator from the table
    // -------------------------------------------------------------------------
    // An unknown entry stops the run and names the code, so that the caller
    // can simulate it and run again.
    always @(posedge zq_ck) begin
        $display("zq_tb visit %0d", zq_code);
        if (!zq_en) begin
            $display("zq_tb error comparator clocked with the replica off");
            $finish;
        end
        if (decision[zq_code] !== 1'b0 && decision[zq_code] !== 1'b1) begin
            $display("zq_tb need %0d", zq_code);
            $finish;
        end
        #0.7 zq_out = decision[zq_code];
        if (!mute) zq_valid = 1'b1;
    end

    always @(negedge zq_ck) #0.3 zq_valid = 1'b0;

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("decisions=%s", table_file)) begin
            $display("zq_tb error no +decisions file");
            $finish;
        end
        mute = $test$plusargs("mute");
        $readmemb(table_file, decision);

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;

        for (clocks = 0; clocks < LIMIT && !done; clocks++) @(posedge clk);
        if (!done) begin
            $display("zq_tb error search stalled after %0d clocks", clocks);
        end else if (zq_en || busy) begin
            $display("zq_tb error replica left on after done");
        end else begin
            $display("zq_tb result %0d %0d %0d", zq_code, status, clocks);
        end
        $finish;
    end

endmodule
