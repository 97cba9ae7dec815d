// =============================================================================
// lonar_zq.sv    ZQ termination search, 5-bit binary, MSB first
// =============================================================================

module lonar_zq #(
    parameter int ANSWER = 4           // clocks from a ZQ_CK rise to the answer
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] settle_clocks, // from ZQ_EN to the first comparison
    input  logic [7:0]  step_clocks,   // from a code step to the next comparison
    input  logic        zq_out,        // high when the ZQ node lies above the tap
    output logic        zq_en,
    output logic        zq_ck,
    output logic [4:0]  zq_code,       // replica, the code on trial
    output logic [4:0]  found_code,    // termination, the last search that ended ok
    output logic        busy,
    output logic        done,
    output logic [1:0]  status
);

    // -------------------------------------------------------------------------
    // Status codes
    // -------------------------------------------------------------------------
    localparam logic [1:0] STATUS_OK   = 2'd0;
    localparam logic [1:0] STATUS_LOW  = 2'd1;   // node below the tap at code 0
    localparam logic [1:0] STATUS_HIGH = 2'd2;   // node above the tap at code 31

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        ASKING,
        DECIDING,
        FINISHED
    } state_t;

    // -------------------------------------------------------------------------
    // Comparator synchroniser
    // -------------------------------------------------------------------------
    // The comparator has no ready output. Its SR latch holds the decision
    // while ZQ_CK is high, so the answer is taken ANSWER clocks after the
    // rise, two of them spent in this synchroniser.
    logic [1:0] out_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) out_sync <= '0;
        else        out_sync <= {out_sync[0], zq_out};
    end

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    state_t      state;
    logic [15:0] count;
    logic [4:0]  result;
    logic [4:0]  trial_bit;
    logic        checking;
    logic        above;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            result     <= '0;
            trial_bit  <= '0;
            checking   <= 1'b0;
            above      <= 1'b0;
            zq_en      <= 1'b0;
            zq_ck      <= 1'b0;
            zq_code    <= '0;
            found_code <= 5'd16;
            done       <= 1'b0;
            status     <= STATUS_OK;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state     <= SETTLING;
                        count     <= settle_clocks;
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
                        state <= ASKING;
                        count <= 16'(ANSWER - 1);
                        zq_ck <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                ASKING: begin
                    if (count == '0) begin
                        state <= DECIDING;
                        above <= out_sync[1];
                        zq_ck <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                DECIDING: begin
                    count <= 16'(step_clocks);

                    // code 0 is checked once after the search, when no bit was kept
                    if (checking) begin
                        state   <= FINISHED;
                        zq_en   <= 1'b0;
                        zq_code <= above ? 5'd1 : 5'd0;
                        done    <= 1'b1;
                        status  <= above ? STATUS_OK : STATUS_LOW;
                        if (above) found_code <= 5'd1;
                    end else if (trial_bit == 5'b00001) begin
                        if (above && zq_code == 5'd31) begin
                            state   <= FINISHED;
                            zq_en   <= 1'b0;
                            done    <= 1'b1;
                            status  <= STATUS_HIGH;
                        end else if (above) begin
                            state      <= FINISHED;
                            zq_en      <= 1'b0;
                            zq_code    <= zq_code + 1'b1;
                            found_code <= zq_code + 1'b1;
                            done       <= 1'b1;
                        end else if (result == '0) begin
                            state    <= SETTLING;
                            checking <= 1'b1;
                            zq_code  <= '0;
                        end else begin
                            state      <= FINISHED;
                            zq_en      <= 1'b0;
                            zq_code    <= result + 1'b1;
                            found_code <= result + 1'b1;
                            done       <= 1'b1;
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
