// =============================================================================
// lonar_regs.sv    Register block on the controller clock
// =============================================================================

module lonar_regs (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [5:0]       reg_addr,
    input  logic [15:0]      reg_wdata,
    input  logic             reg_write,
    output logic [15:0]      reg_rdata,

    // control
    output logic             train_start,
    output logic             zq_start,
    output logic             error_clear,
    output logic             rate_5g,
    output logic             idle_request,
    output logic             check_enable,
    output logic             delay_override,
    output logic             zq_override,
    output logic [4:0]       zq_override_code,
    output logic [15:0]      zq_settle,
    output logic [7:0]       zq_step,
    output logic [15:0]      wake_clocks,
    output logic [15:0]      gate_shut_clocks,
    output logic [15:0]      gate_hold_10g,
    output logic [15:0]      gate_hold_5g,
    output logic [15:0]      timeout_zq,
    output logic [15:0]      timeout_gate,
    output logic [15:0]      timeout_centre,
    output logic [15:0]      timeout_align,
    output logic [6:0]       sweep_limit_10g,
    output logic [6:0]       sweep_limit_5g,
    output logic [6:0]       half_window_5g,
    output logic [7:0]       burst_words,
    output logic [7:0][6:0]  override_code,
    output logic [7:0][4:0]  override_slip,

    // state
    input  logic [15:0]      status,
    input  logic [3:0]       events,
    input  logic [4:0]       found_code,
    input  logic [4:0]       term_code,
    input  logic [7:0]       window_fail,
    input  logic [7:0]       first_fail,
    input  logic [7:0]       locked,
    input  logic [7:0]       finished,
    input  logic [7:0][6:0]  applied_code,
    input  logic [7:0][4:0]  applied_slip,
    input  logic [7:0][6:0]  trained_code,
    input  logic [7:0][4:0]  trained_slip,
    input  logic [5:0]       trained_boundary,
    input  logic [7:0][6:0]  window_first,
    input  logic [7:0][6:0]  window_last,
    input  logic [7:0]       window_whole,
    input  logic [7:0][15:0] error_count
);

    // -------------------------------------------------------------------------
    // Addresses
    // -------------------------------------------------------------------------
    localparam logic [5:0] COMMAND          = 6'h00;
    localparam logic [5:0] MODE             = 6'h01;
    localparam logic [5:0] STATUS           = 6'h02;
    localparam logic [5:0] EVENT            = 6'h03;
    localparam logic [5:0] ZQ_CODE          = 6'h04;
    localparam logic [5:0] ZQ_OVERRIDE      = 6'h05;
    localparam logic [5:0] ZQ_SETTLE        = 6'h06;
    localparam logic [5:0] ZQ_STEP          = 6'h07;
    localparam logic [5:0] WAKE_CLOCKS      = 6'h08;
    localparam logic [5:0] GATE_SHUT_CLOCKS = 6'h09;
    localparam logic [5:0] GATE_HOLD_10G    = 6'h0A;
    localparam logic [5:0] GATE_HOLD_5G     = 6'h0B;
    localparam logic [5:0] TIMEOUT_ZQ       = 6'h0C;
    localparam logic [5:0] TIMEOUT_GATE     = 6'h0D;
    localparam logic [5:0] TIMEOUT_CENTRE   = 6'h0E;
    localparam logic [5:0] TIMEOUT_ALIGN    = 6'h0F;
    localparam logic [5:0] SWEEP_LIMIT_10G  = 6'h10;
    localparam logic [5:0] SWEEP_LIMIT_5G   = 6'h11;
    localparam logic [5:0] HALF_WINDOW_5G   = 6'h12;
    localparam logic [5:0] BURST_WORDS      = 6'h13;
    localparam logic [5:0] TRAIN_PIN_FAIL   = 6'h14;
    localparam logic [5:0] LOCK             = 6'h15;
    localparam logic [5:0] WORD_BOUNDARY    = 6'h16;
    localparam logic [2:0] DELAY_CODE       = 3'b011;   // 0x18 to 0x1F
    localparam logic [2:0] PIN_TRAINED      = 3'b100;   // 0x20 to 0x27
    localparam logic [2:0] PIN_OVERRIDE     = 3'b101;   // 0x28 to 0x2F
    localparam logic [2:0] WINDOW           = 3'b110;   // 0x30 to 0x37
    localparam logic [2:0] ERROR_COUNT      = 3'b111;   // 0x38 to 0x3F

    logic [4:0]  mode;
    logic [3:0]  event_flags;
    logic [2:0]  pin;
    logic [2:0]  bank;

    assign pin            = reg_addr[2:0];
    assign bank           = reg_addr[5:3];
    assign rate_5g        = mode[0];
    assign idle_request   = mode[1];
    assign check_enable   = mode[2];
    assign delay_override = mode[3];
    assign zq_override    = mode[4];

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_start      <= 1'b0;
            zq_start         <= 1'b0;
            error_clear      <= 1'b0;
            mode             <= 5'b00010;
            event_flags      <= '0;
            zq_override_code <= 5'd16;
            zq_settle        <= 16'd4096;
            zq_step          <= 8'd64;
            wake_clocks      <= 16'd16;
            gate_shut_clocks <= 16'd8;
            gate_hold_10g    <= 16'd6;
            gate_hold_5g     <= 16'd9;
            timeout_zq       <= 16'h3000;
            timeout_gate     <= 16'h0100;
            timeout_centre   <= 16'h0200;
            timeout_align    <= 16'h0200;
            sweep_limit_10g  <= 7'd127;
            sweep_limit_5g   <= 7'd127;
            half_window_5g   <= 7'd62;
            burst_words      <= 8'd8;
            override_code    <= '0;
            override_slip    <= '0;
        end else begin
            train_start <= 1'b0;
            zq_start    <= 1'b0;
            error_clear <= 1'b0;
            event_flags <= event_flags | events;

            if (reg_write) begin
                case (reg_addr)
                    COMMAND: begin
                        train_start <= reg_wdata[0];
                        zq_start    <= reg_wdata[1];
                        error_clear <= reg_wdata[2];
                    end
                    MODE:             mode             <= reg_wdata[4:0];
                    EVENT:            event_flags      <= (event_flags & ~reg_wdata[3:0]) | events;
                    ZQ_OVERRIDE:      zq_override_code <= reg_wdata[4:0];
                    ZQ_SETTLE:        zq_settle        <= reg_wdata;
                    ZQ_STEP:          zq_step          <= reg_wdata[7:0];
                    WAKE_CLOCKS:      wake_clocks      <= reg_wdata;
                    GATE_SHUT_CLOCKS: gate_shut_clocks <= reg_wdata;
                    GATE_HOLD_10G:    gate_hold_10g    <= reg_wdata;
                    GATE_HOLD_5G:     gate_hold_5g     <= reg_wdata;
                    TIMEOUT_ZQ:       timeout_zq       <= reg_wdata;
                    TIMEOUT_GATE:     timeout_gate     <= reg_wdata;
                    TIMEOUT_CENTRE:   timeout_centre   <= reg_wdata;
                    TIMEOUT_ALIGN:    timeout_align    <= reg_wdata;
                    SWEEP_LIMIT_10G:  sweep_limit_10g  <= reg_wdata[6:0];
                    SWEEP_LIMIT_5G:   sweep_limit_5g   <= reg_wdata[6:0];
                    HALF_WINDOW_5G:   half_window_5g   <= reg_wdata[6:0];
                    BURST_WORDS:      burst_words      <= reg_wdata[7:0];
                    default: begin
                        if (bank == PIN_OVERRIDE) begin
                            override_code[pin] <= reg_wdata[6:0];
                            override_slip[pin] <= reg_wdata[12:8];
                        end
                    end
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    // reg_rdata is registered to keep the read multiplexer out of the output
    // budget, so a read returns the register on the clock after reg_addr is
    // sampled.
    logic [15:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            MODE:             read_value = {11'd0, mode};
            STATUS:           read_value = status;
            EVENT:            read_value = {12'd0, event_flags};
            ZQ_CODE:          read_value = {3'd0, term_code, 3'd0, found_code};
            ZQ_OVERRIDE:      read_value = {11'd0, zq_override_code};
            ZQ_SETTLE:        read_value = zq_settle;
            ZQ_STEP:          read_value = {8'd0, zq_step};
            WAKE_CLOCKS:      read_value = wake_clocks;
            GATE_SHUT_CLOCKS: read_value = gate_shut_clocks;
            GATE_HOLD_10G:    read_value = gate_hold_10g;
            GATE_HOLD_5G:     read_value = gate_hold_5g;
            TIMEOUT_ZQ:       read_value = timeout_zq;
            TIMEOUT_GATE:     read_value = timeout_gate;
            TIMEOUT_CENTRE:   read_value = timeout_centre;
            TIMEOUT_ALIGN:    read_value = timeout_align;
            SWEEP_LIMIT_10G:  read_value = {9'd0, sweep_limit_10g};
            SWEEP_LIMIT_5G:   read_value = {9'd0, sweep_limit_5g};
            HALF_WINDOW_5G:   read_value = {9'd0, half_window_5g};
            BURST_WORDS:      read_value = {8'd0, burst_words};
            TRAIN_PIN_FAIL:   read_value = {first_fail, window_fail};
            LOCK:             read_value = {finished, locked};
            WORD_BOUNDARY:    read_value = {10'd0, trained_boundary};
            default: begin
                case (bank)
                    DELAY_CODE:   read_value = {3'd0, applied_slip[pin], 1'b0, applied_code[pin]};
                    PIN_TRAINED:  read_value = {3'd0, trained_slip[pin], 1'b0, trained_code[pin]};
                    PIN_OVERRIDE: read_value = {3'd0, override_slip[pin], 1'b0, override_code[pin]};
                    WINDOW:       read_value = {window_whole[pin], window_last[pin], 1'b0, window_first[pin]};
                    ERROR_COUNT:  read_value = error_count[pin];
                    default:      read_value = '0;
                endcase
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;
    end

endmodule
