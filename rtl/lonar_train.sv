// =============================================================================
// lonar_train.sv    Training sequencer with step time-outs
// =============================================================================

module lonar_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        rate_5g,
    input  logic [6:0]  sweep_limit_10g,
    input  logic [6:0]  sweep_limit_5g,
    input  logic [15:0] timeout_zq,
    input  logic [15:0] timeout_gate,
    input  logic [15:0] timeout_centre,
    input  logic [15:0] timeout_align,

    // ZQ
    output logic        zq_start,
    input  logic        zq_done,
    input  logic [1:0]  zq_status,

    // reads
    input  logic        awake,
    input  logic        code_pending,
    input  logic        shut_long,
    input  logic        gate_en,
    input  logic        rck_seen,
    output logic        rd_req,

    // codes and checks
    output logic [6:0]  sweep_code,
    output logic        use_centre,
    output logic        check_clear,
    output logic        find_start,
    input  logic [7:0]  pass,
    input  logic [7:0]  found_window,
    input  logic [7:0]  found_whole,
    input  logic [7:0]  found_first,
    output logic        byte_start,
    input  logic        byte_done,
    input  logic        byte_fits,
    output logic        deskew_clear,
    output logic        deskew_result,
    output logic        deskew_finish,
    output logic        slip_commit,
    output logic [7:0]  window_fail,
    output logic [7:0]  first_fail,

    output logic        train_rate_5g,   // rate held from the start
    output logic        busy,
    output logic        done,
    output logic [3:0]  status,
    output logic        ended
);

    // -------------------------------------------------------------------------
    // Status codes
    // -------------------------------------------------------------------------
    localparam logic [3:0] STATUS_OK             = 4'd0;
    localparam logic [3:0] STATUS_ZQ_LOW         = 4'd1;
    localparam logic [3:0] STATUS_ZQ_HIGH        = 4'd2;
    localparam logic [3:0] STATUS_ZQ_TIMEOUT     = 4'd3;
    localparam logic [3:0] STATUS_GATE_TIMEOUT   = 4'd4;
    localparam logic [3:0] STATUS_CENTRE_TIMEOUT = 4'd5;
    localparam logic [3:0] STATUS_NO_WINDOW      = 4'd6;
    localparam logic [3:0] STATUS_ALIGN_TIMEOUT  = 4'd7;
    localparam logic [3:0] STATUS_NO_FIRST_BIT   = 4'd8;
    localparam logic [3:0] STATUS_BYTE_SPREAD    = 4'd9;

    // clocks after the gate shuts before the last word has left the FIFO
    localparam logic [3:0] DRAIN = 4'd8;

    typedef enum logic [3:0] {
        IDLE,
        ZQ_WAIT,
        READY,
        REQUEST,
        READ,
        DRAINING,
        JUDGE,
        ALIGNING,
        ADVANCE,
        FINISH,
        ENDED
    } state_t;

    typedef enum logic [1:0] {
        STEP_GATE,
        STEP_CENTRE,
        STEP_ALIGN
    } step_t;

    state_t      state;
    step_t       step;
    logic [15:0] timer;
    logic [3:0]  drain_count;
    logic        opened;
    logic        rck_found;
    logic [6:0]  sweep_limit;
    logic        finish_wait;
    logic        result_wait;

    function automatic logic [15:0] step_timeout(input step_t which, input logic [15:0] gate,
                                                 input logic [15:0] centre, input logic [15:0] align);
        case (which)
            STEP_GATE:   return gate;
            STEP_CENTRE: return centre;
            default:     return align;
        endcase
    endfunction

    function automatic logic [3:0] step_status(input step_t which);
        case (which)
            STEP_GATE:   return STATUS_GATE_TIMEOUT;
            STEP_CENTRE: return STATUS_CENTRE_TIMEOUT;
            default:     return STATUS_ALIGN_TIMEOUT;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            step          <= STEP_GATE;
            timer         <= '0;
            drain_count   <= '0;
            opened        <= 1'b0;
            rck_found     <= 1'b0;
            sweep_limit   <= '0;
            train_rate_5g <= 1'b0;
            finish_wait   <= 1'b0;
            result_wait   <= 1'b0;
            zq_start      <= 1'b0;
            rd_req        <= 1'b0;
            sweep_code    <= '0;
            use_centre    <= 1'b0;
            check_clear   <= 1'b0;
            find_start    <= 1'b0;
            byte_start    <= 1'b0;
            deskew_clear  <= 1'b0;
            deskew_result <= 1'b0;
            deskew_finish <= 1'b0;
            slip_commit   <= 1'b0;
            window_fail   <= '0;
            first_fail    <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            status        <= STATUS_OK;
            ended         <= 1'b0;
        end else begin
            zq_start      <= 1'b0;
            rd_req        <= 1'b0;
            check_clear   <= 1'b0;
            find_start    <= 1'b0;
            byte_start    <= 1'b0;
            deskew_clear  <= 1'b0;
            deskew_result <= 1'b0;
            deskew_finish <= 1'b0;
            slip_commit   <= 1'b0;
            ended         <= 1'b0;
            finish_wait   <= deskew_finish;
            result_wait   <= deskew_result;
            if (timer != '0) timer <= timer - 1'b1;

            case (state)
                IDLE, ENDED: begin
                    // rate and limit are held, so that a mode write cannot move the sweep
                    if (start) begin
                        state         <= ZQ_WAIT;
                        timer         <= timeout_zq;
                        zq_start      <= 1'b1;
                        use_centre    <= 1'b0;
                        sweep_code    <= '0;
                        sweep_limit   <= rate_5g ? sweep_limit_5g : sweep_limit_10g;
                        train_rate_5g <= rate_5g;
                        window_fail   <= '0;
                        first_fail    <= '0;
                        deskew_clear  <= 1'b1;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        status        <= STATUS_OK;
                    end
                end

                // step 1, zq_done is low from the clock after zq_start
                ZQ_WAIT: begin
                    if (!zq_start && zq_done) begin
                        if (zq_status == 2'd0) begin
                            state <= READY;
                            step  <= STEP_GATE;
                        end else begin
                            state  <= FINISH;
                            status <= zq_status == 2'd1 ? STATUS_ZQ_LOW : STATUS_ZQ_HIGH;
                        end
                    end else if (timer == '0) begin
                        state  <= FINISH;
                        status <= STATUS_ZQ_TIMEOUT;
                    end
                end

                // steps 2 to 4, one read each, with every code applied first
                // the time-out runs from here, so a gate that never shuts ends too
                READY: begin
                    check_clear <= 1'b1;
                    find_start  <= 1'b1;
                    timer       <= step_timeout(step, timeout_gate, timeout_centre, timeout_align);
                    state       <= REQUEST;
                end

                REQUEST: begin
                    if (timer == '0) begin
                        state  <= FINISH;
                        status <= step_status(step);
                    end else if (awake && !code_pending && shut_long) begin
                        state     <= READ;
                        rd_req    <= 1'b1;
                        opened    <= 1'b0;
                        rck_found <= 1'b0;
                    end
                end

                READ: begin
                    if (gate_en) opened <= 1'b1;
                    if (rck_seen) rck_found <= 1'b1;
                    if (timer == '0) begin
                        state  <= FINISH;
                        status <= step_status(step);
                    end else if (opened && !gate_en) begin
                        state       <= DRAINING;
                        drain_count <= DRAIN;
                    end
                end

                // rck_seen is a level held from the first rck edge until the
                // gate closes, so it is still collected while the read drains
                DRAINING: begin
                    if (rck_seen) rck_found <= 1'b1;
                    if (timer == '0) begin
                        state  <= FINISH;
                        status <= step_status(step);
                    end else if (drain_count == '0) begin
                        state <= JUDGE;
                    end else begin
                        drain_count <= drain_count - 1'b1;
                    end
                end

                JUDGE: begin
                    case (step)
                        STEP_GATE: begin
                            if (rck_found) begin
                                step  <= STEP_CENTRE;
                                state <= READY;
                            end else begin
                                status <= STATUS_GATE_TIMEOUT;
                                state  <= FINISH;
                            end
                        end

                        STEP_CENTRE: begin
                            deskew_result <= 1'b1;
                            state         <= ADVANCE;
                        end

                        default: begin
                            first_fail <= ~found_first;
                            if (found_first != 8'hFF) begin
                                status <= STATUS_NO_FIRST_BIT;
                                state  <= ENDED;
                                busy   <= 1'b0;
                                done   <= 1'b1;
                                ended  <= 1'b1;
                            end else begin
                                byte_start <= 1'b1;
                                state      <= ALIGNING;
                            end
                        end
                    endcase
                end

                // the finders hold their positions until the next find_start
                ALIGNING: begin
                    if (byte_done) begin
                        if (!byte_fits) status <= STATUS_BYTE_SPREAD;
                        else            slip_commit <= 1'b1;
                        state <= ENDED;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        ended <= 1'b1;
                    end
                end

                // The sweep ends at the first code that leaves every pin a
                // whole window, which keeps it within about two UI of code 0
                // at every corner. Deskew's whole flags follow a result two
                // clocks later, so the decision waits for them.
                ADVANCE: begin
                    if (!deskew_result && !result_wait) begin
                        if (sweep_code >= sweep_limit || found_whole == 8'hFF) begin
                            deskew_finish <= 1'b1;
                            step          <= STEP_ALIGN;
                            state         <= FINISH;
                        end else begin
                            sweep_code <= sweep_code + 1'b1;
                            state      <= READY;
                        end
                    end
                end

                // end of the sweep goes on to alignment, every other way ends
                // the deskew outputs are registered, so the windows are read
                // two clocks after deskew_finish
                FINISH: begin
                    if (status == STATUS_OK && step == STEP_ALIGN && !deskew_finish && !finish_wait) begin
                        window_fail <= ~found_window;
                        if (found_window == 8'hFF) begin
                            use_centre <= 1'b1;
                            state      <= READY;
                        end else begin
                            status <= STATUS_NO_WINDOW;
                            state  <= ENDED;
                            busy   <= 1'b0;
                            done   <= 1'b1;
                            ended  <= 1'b1;
                        end
                    end else if (status != STATUS_OK) begin
                        state <= ENDED;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        ended <= 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                    busy  <= 1'b0;
                end
            endcase
        end
    end

endmodule
