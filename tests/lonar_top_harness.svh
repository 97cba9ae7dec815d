// =============================================================================
// lonar_top_harness.svh    lonar_top with its nets and controller clock
// =============================================================================
// Included inside a testbench module that defines PERIOD. rst_n starts
// unknown, so that its first fall resets the rck domain too.

    logic             clk = 1'b0;
    logic             rst_n;
    logic             rck = 1'b0;
    logic             rst_div = 1'b1;
    logic [31:0]      qr = '0;            // pin p in bits 4p to 4p + 3
    logic [31:0]      qf = '0;
    logic             zq_out = 1'b0;
    logic             rd_gate = 1'b0;
    logic [5:0]       reg_addr = '0;
    logic [15:0]      reg_wdata = '0;
    logic             reg_write = 1'b0;

    logic             en, gate_en, zq_en, zq_ck, rd_req;
    logic             train_busy, train_done, idle_state;
    logic [4:0]       zq_code, term_code;
    logic [7:0][6:0]  delay_code;
    logic [15:0]      reg_rdata;
    logic [7:0][15:0] rd_data;
    logic             rd_valid;
    logic [3:0]       train_status;

    lonar_top dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Register port
    // -------------------------------------------------------------------------
    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    // reg_rdata is a flop that follows reg_addr one clock later
    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        @(posedge clk);
        #0.1 value = reg_rdata;
    endtask
