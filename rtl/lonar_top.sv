// =============================================================================
// lonar_top.sv    LONAR receive logic, eight pins
// =============================================================================

module lonar_top (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             rck,
    input  logic             rst_div,
    input  logic [7:0][3:0]  qr,
    input  logic [7:0][3:0]  qf,
    input  logic             zq_out,
    output logic             en,
    output logic             gate_en,
    output logic             zq_en,
    output logic             zq_ck,
    output logic [4:0]       zq_code,         // zq_replica
    output logic [4:0]       term_code,       // fe_term, DQ and both strobe legs
    output logic [7:0][6:0]  delay_code,
    input  logic             rd_gate,
    output logic             rd_req,
    input  logic [5:0]       reg_addr,
    input  logic [15:0]      reg_wdata,
    input  logic             reg_write,
    output logic [15:0]      reg_rdata,
    output logic [7:0][15:0] rd_data,
    output logic             rd_valid,
    output logic             train_busy,
    output logic             train_done,
    output logic [3:0]       train_status,
    output logic             idle_state
);

    // -------------------------------------------------------------------------
    // Training pattern seeds
    // -------------------------------------------------------------------------
    // pin 0 in the lowest seven bits
    localparam logic [55:0] TRAIN_SEED = {7'h48, 7'h1C, 7'h63, 7'h26, 7'h5B, 7'h11, 7'h4A, 7'h35};

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic             command_train;
    logic             command_zq;
    logic             error_clear;
    logic             rate_5g;
    logic             idle_request;
    logic             check_enable;
    logic             delay_override;
    logic             zq_override;
    logic [4:0]       zq_override_code;
    logic [15:0]      zq_settle;
    logic [7:0]       zq_step;
    logic [15:0]      wake_clocks;
    logic [15:0]      gate_shut_clocks;
    logic [15:0]      gate_hold_10g;
    logic [15:0]      gate_hold_5g;
    logic [15:0]      timeout_zq;
    logic [15:0]      timeout_gate;
    logic [15:0]      timeout_centre;
    logic [15:0]      timeout_align;
    logic [6:0]       sweep_limit_10g;
    logic [6:0]       sweep_limit_5g;
    logic [6:0]       half_window_5g;
    logic [7:0]       burst_words;
    logic [7:0][6:0]  override_code;
    logic [7:0][4:0]  override_slip;

    logic [15:0]      status;
    logic [3:0]       events;
    logic [7:0]       window_fail;
    logic [7:0]       first_fail;
    logic [7:0]       locked;
    logic [7:0]       finished;
    logic [7:0][4:0]  slip;
    logic [7:0][6:0]  trained_code;
    logic [7:0][4:0]  trained_slip;
    logic [5:0]       trained_boundary;
    logic [4:0]       found_code;
    logic [7:0][6:0]  centre;
    logic [7:0][6:0]  window_first;
    logic [7:0][6:0]  window_last;
    logic [7:0]       window_whole;
    logic [7:0]       window_found;
    logic [7:0][15:0] error_count;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // rst_n is asserted asynchronously and released on the second clk rise
    // after it, so every flop leaves reset on one known edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    lonar_regs regs (
        .clk,
        .rst_n            (reset_n),
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .train_start      (command_train),
        .zq_start         (command_zq),
        .error_clear,
        .rate_5g, .idle_request, .check_enable, .delay_override, .zq_override,
        .zq_override_code, .zq_settle, .zq_step, .wake_clocks, .gate_shut_clocks,
        .gate_hold_10g, .gate_hold_5g,
        .timeout_zq, .timeout_gate, .timeout_centre, .timeout_align,
        .sweep_limit_10g, .sweep_limit_5g, .half_window_5g, .burst_words,
        .override_code, .override_slip,
        .status, .events, .found_code, .term_code,
        .window_fail, .first_fail, .locked, .finished,
        .applied_code     (delay_code),
        .applied_slip     (slip),
        .trained_code, .trained_slip, .trained_boundary,
        .window_first, .window_last, .window_whole,
        .error_count
    );

    // -------------------------------------------------------------------------
    // ZQ
    // -------------------------------------------------------------------------
    logic       zq_start;
    logic       zq_busy;
    logic       zq_done;
    logic [1:0] zq_status;
    logic       zq_done_previous;
    logic       train_zq_start;

    assign zq_start = train_zq_start || (command_zq && !train_busy);

    lonar_zq zq (
        .clk,
        .rst_n         (reset_n),
        .start         (zq_start),
        .settle_clocks (zq_settle),
        .step_clocks   (zq_step),
        .zq_out, .zq_en, .zq_ck,
        .zq_code,
        .found_code,
        .busy          (zq_busy),
        .done          (zq_done),
        .status        (zq_status)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) zq_done_previous <= 1'b0;
        else        zq_done_previous <= zq_done;
    end

    // -------------------------------------------------------------------------
    // Idle and gate
    // -------------------------------------------------------------------------
    logic code_pending;
    logic term_pending;
    logic awake;
    logic shut_long;
    logic idle_entered;
    logic woken;
    logic train_ended;
    logic train_rate_5g;
    logic rate_live;

    // training runs at the rate it started with
    assign rate_live = train_busy ? train_rate_5g : rate_5g;

    lonar_idle idle (
        .clk,
        .rst_n            (reset_n),
        .idle_request,
        .wake_request     (train_busy || zq_busy || zq_start),
        .rate_5g          (rate_live),
        .rd_gate, .code_pending,
        .wake_clocks, .gate_shut_clocks,
        .hold_10g         (gate_hold_10g),
        .hold_5g          (gate_hold_5g),
        .en, .gate_en, .idle_state, .awake, .shut_long,
        .entered          (idle_entered),
        .woken
    );

    assign status = {2'b00, code_pending || term_pending, gate_en, en, idle_state, zq_status, zq_done, zq_busy,
                     train_status, train_done, train_busy};
    assign events = {woken, idle_entered, zq_done && !zq_done_previous, train_ended};

    // -------------------------------------------------------------------------
    // Reference clock activity
    // -------------------------------------------------------------------------
    // A toggle would alias to a constant, since rck runs at the controller
    // clock's rate or twice it. The first rck edge sets a level instead, and
    // rst_div clears it when the gate shuts.
    logic       rck_level;
    logic [1:0] rck_sync;
    logic       rck_seen;

    always_ff @(posedge rck or posedge rst_div) begin
        if (rst_div) rck_level <= 1'b0;
        else         rck_level <= 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) rck_sync <= '0;
        else        rck_sync <= {rck_sync[0], rck_level};
    end

    assign rck_seen = rck_sync[1];

    // -------------------------------------------------------------------------
    // Training
    // -------------------------------------------------------------------------
    logic [6:0] sweep_code;
    logic       use_centre;
    logic       check_clear;
    logic       find_start;
    logic [7:0] pass;
    logic [7:0] found;
    logic [7:0][9:0] found_position;
    logic [5:0] boundary;
    logic [7:0][4:0] found_slip;
    logic       byte_start;
    logic       byte_done;
    logic       byte_fits;
    logic       deskew_clear;
    logic       deskew_result;
    logic       deskew_finish;
    logic       slip_commit;

    lonar_train train (
        .clk,
        .rst_n          (reset_n),
        .start          (command_train),
        .rate_5g, .sweep_limit_10g, .sweep_limit_5g,
        .timeout_zq, .timeout_gate, .timeout_centre, .timeout_align,
        .zq_start       (train_zq_start),
        .zq_done, .zq_status,
        .awake,
        .code_pending   (code_pending || term_pending),
        .shut_long, .gate_en, .rck_seen, .rd_req,
        .sweep_code, .use_centre, .check_clear, .find_start, .pass,
        .found_window   (window_found),
        .found_whole    (window_whole),
        .found_first    (found),
        .byte_start, .byte_done, .byte_fits,
        .deskew_clear, .deskew_result, .deskew_finish, .slip_commit,
        .window_fail, .first_fail, .train_rate_5g,
        .busy           (train_busy),
        .done           (train_done),
        .status         (train_status),
        .ended          (train_ended)
    );

    lonar_deskew deskew (
        .clk,
        .rst_n       (reset_n),
        .clear       (deskew_clear),
        .result      (deskew_result),
        .code        (sweep_code),
        .pass,
        .rate_5g     (rate_live),
        .finish      (deskew_finish),
        .half_window (half_window_5g),
        .centre,
        .first       (window_first),
        .last        (window_last),
        .whole       (window_whole),
        .found       (window_found)
    );

    lonar_byte byte_align (
        .clk,
        .rst_n    (reset_n),
        .start    (byte_start),
        .position (found_position),
        .boundary,
        .slip     (found_slip),
        .fits     (byte_fits),
        .done     (byte_done)
    );

    // -------------------------------------------------------------------------
    // Codes, slips and termination
    // -------------------------------------------------------------------------
    // Codes and slips change together, and only once the gate has been shut
    // for gate_shut_clocks, so the delay lines are empty and rck is stopped.
    // The termination code waits for the same and for rd_gate low.
    // The slips cross into the rck domain without a synchroniser for that
    // reason.
    logic [7:0][6:0] target_code;
    logic [7:0][4:0] target_slip;
    logic [4:0]      target_term;

    // a search never reaches fe_term, only its last good result or the override
    assign target_term = zq_override ? zq_override_code : found_code;

    always_comb begin
        for (int pin = 0; pin < 8; pin++) begin
            if (train_busy) begin
                target_code[pin] = use_centre ? centre[pin] : sweep_code;
                target_slip[pin] = '0;
            end else if (delay_override) begin
                target_code[pin] = override_code[pin];
                target_slip[pin] = override_slip[pin];
            end else begin
                target_code[pin] = trained_code[pin];
                target_slip[pin] = trained_slip[pin];
            end
        end
    end

    // A new termination code waits for a gap with the gate shut and no
    // rd_gate, but never holds a read off, so a search during reads drops
    // none of them.
    assign code_pending = target_code != delay_code || target_slip != slip;
    assign term_pending = target_term != term_code;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            delay_code       <= '0;
            slip             <= '0;
            term_code        <= 5'd16;
            trained_code     <= '0;
            trained_slip     <= '0;
            trained_boundary <= '0;
        end else begin
            if (shut_long) begin
                delay_code <= target_code;
                slip       <= target_slip;
            end
            if (shut_long && !rd_gate) term_code <= target_term;
            if (slip_commit) begin
                trained_code     <= centre;
                trained_slip     <= found_slip;
                trained_boundary <= boundary;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Word clock
    // -------------------------------------------------------------------------
    // One flop divides rck for the whole byte, so that every pin's word
    // enters the FIFO on the same edge. It toggles on the falling rck edge,
    // half an rck period from the rises that load the gearbox words, and
    // its reset holds the word clock low, so the first rise comes at the
    // fall after the first rck rise. The buffer is a kit cell so that the
    // flow can name the word clock at its output. An inverter there would
    // be cloned away by the tree builder's inverter repair.
    logic             word_phase;
    logic             word_clock;
    logic [7:0][15:0] word;

    always_ff @(negedge rck or posedge rst_div) begin
        if (rst_div) word_phase <= 1'b0;
        else         word_phase <= ~word_phase;
    end

`ifdef SYNTHESIS
    BUFx4_ASAP7_75t_R word_clock_driver (.A(word_phase), .Y(word_clock));
`else
    assign word_clock = word_phase;
`endif

    // -------------------------------------------------------------------------
    // Byte FIFO
    // -------------------------------------------------------------------------
    lonar_fifo fifo (
        .write_clock (word_clock),
        .write_data  (word),
        .read_clock  (clk),
        .rst_n       (reset_n),
        .read_data   (rd_data),
        .read_valid  (rd_valid)
    );

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------
    logic [7:0] check_words;
    logic       rd_gate_previous;
    logic       rearm;

    assign check_words = burst_words > 8'd3 ? burst_words - 8'd3 : 8'd1;
    assign rearm       = rd_gate && !rd_gate_previous;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) rd_gate_previous <= 1'b0;
        else        rd_gate_previous <= rd_gate;
    end

    for (genvar p = 0; p < 8; p++) begin : pin
        lonar_gearbox gearbox (
            .rck, .rst_div,
            .qr    (qr[p]),
            .qf    (qf[p]),
            .slip  (slip[p]),
            .word  (word[p])
        );

        lonar_prbs #(.SEED(TRAIN_SEED[7 * p +: 7])) prbs (
            .clk,
            .rst_n          (reset_n),
            .clear          (check_clear || error_clear),
            .rearm,
            .enable         (check_enable || train_busy),
            .check_words,
            .valid          (rd_valid),
            .word           (rd_data[p]),
            .find_start,
            .locked         (locked[p]),
            .finished       (finished[p]),
            .errors         (error_count[p]),
            .found          (found[p]),
            .found_position (found_position[p])
        );

        assign pass[p] = locked[p] && finished[p] && error_count[p] == '0;
    end

endmodule
