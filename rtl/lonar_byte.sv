// =============================================================================
// lonar_byte.sv    Common word boundary and slips of the byte
// =============================================================================

module lonar_byte (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic [7:0][9:0] position,     // first data bit of each pin at slip 0, word and bit
    output logic [5:0]      boundary,
    output logic [7:0][4:0] slip,
    output logic            fits,
    output logic            done          // one clock, boundary, slip and fits valid
);

    // The positions are held by the finders from start to done. One pin is
    // taken a clock, since the latest position of eight and the slips from
    // it do not fit one controller clock.
    typedef enum logic [1:0] {
        IDLE,
        LATEST,
        BOUNDARY,
        SLIPS
    } state_t;

    state_t     state;
    logic [2:0] pin;
    logic [9:0] latest;
    logic [9:0] current;
    logic [9:0] base;
    logic [9:0] offset;

    // -------------------------------------------------------------------------
    // Boundary and slips
    // -------------------------------------------------------------------------
    // The boundary is the word before the latest pin's, so that pin takes a
    // slip of 16 to 31 and the byte leaves as early as the history allows.
    // Every pin must then lie within the boundary's two words.
    assign current = position[pin];
    assign base    = {boundary, 4'b0000};
    assign offset  = current - base;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            pin      <= '0;
            latest   <= '0;
            boundary <= '0;
            slip     <= '0;
            fits     <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state  <= LATEST;
                        pin    <= '0;
                        latest <= '0;
                    end
                end

                LATEST: begin
                    if (current > latest) latest <= current;
                    pin <= pin + 1'b1;
                    if (pin == 3'd7) state <= BOUNDARY;
                end

                BOUNDARY: begin
                    boundary <= latest[9:4] == '0 ? '0 : latest[9:4] - 1'b1;
                    fits     <= 1'b1;
                    state    <= SLIPS;
                end

                SLIPS: begin
                    slip[pin] <= 5'(offset);
                    if (current < base || offset > 10'd31) fits <= 1'b0;
                    pin <= pin + 1'b1;
                    if (pin == 3'd7) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
