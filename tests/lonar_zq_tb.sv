// =============================================================================
// lonar_zq_tb.sv    lonar_zq against a table of comparator decisions
// =============================================================================
`timescale 1ns / 1ps

module lonar_zq_tb;

    localparam real PERIOD = 1.6;      // 625 MHz controller clock
    localparam int  LIMIT  = 70000;    // clocks before the search counts as stalled

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        zq_out = 1'b0;
    logic [15:0] settle_clocks = 16'd4096;
    logic [7:0]  step_clocks = 8'd64;
    logic        zq_en, zq_ck, busy, done;
    logic [4:0]  zq_code, found_code;
    logic [1:0]  status;

    logic        decision [0:31];
    string       table_file;
    int          settle_value, step_value;
    real         answer_delay;
    int          cycle = 0;
    int          start_cycle;
    logic [6:0]  outputs;

    lonar_zq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) cycle <= cycle + 1;

    // -------------------------------------------------------------------------
    // Output edges
    // -------------------------------------------------------------------------
    // The outputs move only on a rising clock edge, so they are read a little
    // later and each change is printed with the time of that edge (ps).
    always @(posedge clk) begin
        #0.1;
        if ({zq_en, zq_ck, zq_code} !== outputs) begin
            outputs = {zq_en, zq_ck, zq_code};
            $display("zq_tb edge %0d %0d %0d %0d", $rtoi(($realtime - 0.1) * 1000.0 + 0.5),
                     zq_en, zq_ck, zq_code);
        end
    end

    // -------------------------------------------------------------------------
    // Comparator from the table
    // -------------------------------------------------------------------------
    // An unknown entry stops the run and names the code, so that the caller
    // can simulate it and run again. OUT holds the last decision until the
    // next one arrives answer_delay after the CK rise.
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
        #(answer_delay) zq_out = decision[zq_code];
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("decisions=%s", table_file)) begin
            $display("zq_tb error no +decisions file");
            $finish;
        end
        if ($value$plusargs("settle=%d", settle_value)) settle_clocks = 16'(settle_value);
        if ($value$plusargs("step=%d", step_value))     step_clocks = 8'(step_value);
        if (!$value$plusargs("delay=%f", answer_delay)) answer_delay = 0.7;
        $readmemb(table_file, decision);
        outputs = 'x;

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        #0.1 start_cycle = cycle;

        fork
            @(posedge done);
            repeat (LIMIT) @(posedge clk);
        join_any
        disable fork;
        #0.2;

        if (!done) begin
            $display("zq_tb error search stalled after %0d clocks", LIMIT);
        end else if (zq_en || busy) begin
            $display("zq_tb error replica left on after done");
        end else begin
            $display("zq_tb result %0d %0d %0d", zq_code, status, cycle - start_cycle);
        end
        $finish;
    end

endmodule
