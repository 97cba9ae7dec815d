// =============================================================================
// lonar_zq.sv    ZQ termination search, 5-bit binary, MSB first
// =============================================================================

module lonar_zq #(
    parameter int SETTLE  = 16,    // clocks from a code step to the comparator clock
    parameter int TIMEOUT = 64     // clocks allowed for each comparator answer
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zq_out,     // high when the ZQ node lies above the tap
    input  logic       zq_valid,   // comparator has decided, asynchronous
    output logic       zq_en,
    output logic       zq_ck,
    output logic [4:0] zq_code,
    output logic       busy,
    output logic       done,
    output logic [1:0] status
);

    // -------------------------------------------------------------------------
    // Status codes
    // -------------------------------------------------------------------------
    localparam logic [1:0] STATUS_OK      = 2'd0;
    localparam logic [1:0] STATUS_LOW     = 2'd1;
    localparam logic [1:0] STATUS_HIGH    = 2'd2;
    localparam logic [1:0] STATUS_TIMEOUT = 2'd3;

    localparam int COUNT_WIDTH = $clog2((SETTLE > TIMEOUT ? SETTLE : TIMEOUT) + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        WAITING,
        DECIDING,
        FINISHED
    } state_t;

    // -------------------------------------------------------------------------
    // Comparator synchronisers
    // -------------------------------------------------------------------------
    logic [1:0] out_sync;
    logic [2:0] valid_sync;
    logic       answer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_sync   <= '0;
            valid_sync <= '0;
        end else begin
            out_sync   <= {out_sync[0], zq_out};
            valid_sync <= {valid_sync[1:0], zq_valid};
        end
    end

    // A valid level left high from the last comparison is not an answer, so
    // only its rising edge counts.
    assign answer = valid_sync[1] & ~valid_sync[2];

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             result;
    logic [4:0]             trial_bit;
    logic                   checking;
    logic                   above;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            result    <= '0;
            trial_bit <= '0;
            checking  <= 1'b0;
            above     <= 1'b0;
            zq_en     <= 1'b0;
            zq_ck     <= 1'b0;
            zq_code   <= '0;
            done      <= 1'b0;
            status    <= STATUS_OK;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state     <= SETTLING;
                        count     <= COUNT_WIDTH'(SETTLE);
                        result    <= '0;
                        trial_bit <= 5'b10000;
                        checking  <= 1'b0;
                        zq_en     <= 1'b1;
                        zq_code   <= 5'b10000;
                        done      <= 1'b0;
                        status    <= STATUS_OK;
                    end
                end

                SETTLING: begin
                    if (count == '0) begin
                        state <= WAITING;
                        count <= COUNT_WIDTH'(TIMEOUT);
                        zq_ck <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                WAITING: begin
                    if (answer) begin
                        state <= DECIDING;
                        above <= out_sync[1];
                        zq_ck <= 1'b0;
                    end else if (count == '0) begin
                        state   <= FINISHED;
                        zq_en   <= 1'b0;
                        zq_ck   <= 1'b0;
                        zq_code <= 5'b10000;
                        done    <= 1'b1;
                        status  <= STATUS_TIMEOUT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                DECIDING: begin
                    count <= COUNT_WIDTH'(SETTLE);

                    // code 0 is checked once after the search, when no bit was kept
                    if (checking) begin
                        state   <= FINISHED;
                        zq_en   <= 1'b0;
                        zq_code <= above ? 5'd1 : 5'd0;
                        done    <= 1'b1;
                        status  <= above ? STATUS_OK : STATUS_LOW;
                    end else if (trial_bit == 5'b00001) begin
                        if (above && zq_code == 5'd31) begin
                            state   <= FINISHED;
                            zq_en   <= 1'b0;
                            done    <= 1'b1;
                            status  <= STATUS_HIGH;
                        end else if (above) begin
                            state   <= FINISHED;
                            zq_en   <= 1'b0;
                            zq_code <= zq_code + 1'b1;
                            done    <= 1'b1;
                        end else if (result == '0) begin
                            state    <= SETTLING;
                            checking <= 1'b1;
                            zq_code  <= '0;
                        end else begin
                            state   <= FINISHED;
                            zq_en   <= 1'b0;
                            zq_code <= result + 1'b1;
                            done    <= 1'b1;
                        end
                    end else begin
                        state     <= SETTLING;
                        result    <= above ? zq_code : result;
                        trial_bit <= trial_bit >> 1;
                        zq_code   <= (above ? zq_code : result) | (trial_bit >> 1);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE) && (state != FINISHED);

endmodule
