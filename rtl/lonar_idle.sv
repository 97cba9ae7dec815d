// =============================================================================
// lonar_idle.sv    Idle entry and exit, gate opening and hold
// =============================================================================

module lonar_idle (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        idle_request,
    input  logic        wake_request,     // training or ZQ needs en
    input  logic        rate_5g,
    input  logic        rd_gate,
    input  logic        code_pending,     // a code or slip change waits
    input  logic [15:0] wake_clocks,
    input  logic [15:0] gate_shut_clocks,
    input  logic [15:0] hold_10g,
    input  logic [15:0] hold_5g,
    output logic        en,
    output logic        gate_en,
    output logic        idle_state,
    output logic        awake,
    output logic        shut_long,        // shut for gate_shut_clocks or more
    output logic        entered,          // one clock at idle entry
    output logic        woken             // one clock at the end of the wake-up
);

    typedef enum logic [1:0] {
        IDLE,
        WAKING,
        ACTIVE,
        ENTERING
    } state_t;

    state_t      state;
    logic [15:0] wait_count;
    logic [15:0] hold_count;
    logic [15:0] hold_load;
    logic        hold_last;
    logic [15:0] shut_count;
    logic        gate_previous;
    logic        restart;
    logic        reopen;
    logic        opening;
    logic        stay;
    logic        ready;

    assign hold_load  = rate_5g ? hold_5g : hold_10g;
    assign stay       = !idle_request || wake_request;
    assign restart    = rd_gate && !gate_previous;
    assign opening    = restart && !code_pending && stay;

    // The wake-up ends on the clock edge that its last count takes, so a
    // read can open exactly wake_clocks after en rose.
    assign ready      = state == ACTIVE || (state == WAKING && stay && wait_count <= 16'd1);
    assign shut_long  = !gate_en && shut_count >= gate_shut_clocks;
    assign awake      = state == ACTIVE;

    // -------------------------------------------------------------------------
    // Gate
    // -------------------------------------------------------------------------
    // The gate opens only on a rising rd_gate, which falls in the static part
    // of the preamble. A read already running when the wake-up ends is never
    // opened, since the strobe would then reach the dividers mid-burst.
    // hold_last is kept equal to hold_count <= 1, so that the closing decision
    // waits on one flop and not on the count's compare.
    //
    // A rising rd_gate during the hold shuts the gate for one clock, so that
    // RST_DIV restarts the dividers and gearboxes in the static strobe before
    // the next read. The reopening is decided on the edge that shuts it, by
    // the rule of an opening, and held in reopen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_previous <= 1'b0;
            gate_en       <= 1'b0;
            reopen        <= 1'b0;
            hold_count    <= '0;
            hold_last     <= 1'b1;
            shut_count    <= '0;
        end else begin
            gate_previous <= rd_gate;
            reopen        <= 1'b0;

            if (gate_en) shut_count <= '0;
            else if (shut_count != 16'hFFFF) shut_count <= shut_count + 1'b1;

            if (!gate_en) begin
                if (reopen || (ready && opening)) begin
                    gate_en    <= 1'b1;
                    hold_count <= hold_load;
                    hold_last  <= (hold_load <= 16'd1);
                end
            end else if (restart) begin
                gate_en <= 1'b0;
                reopen  <= ready && opening;
            end else if (rd_gate) begin
                hold_count <= hold_load;
                hold_last  <= (hold_load <= 16'd1);
            end else if (hold_last) begin
                gate_en <= 1'b0;
            end else begin
                hold_count <= hold_count - 1'b1;
                hold_last  <= (hold_count <= 16'd2);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Idle entry and exit
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            en         <= 1'b0;
            idle_state <= 1'b1;
            wait_count <= '0;
            entered    <= 1'b0;
            woken      <= 1'b0;
        end else begin
            entered <= 1'b0;
            woken   <= 1'b0;
            case (state)
                IDLE: begin
                    if (stay) begin
                        state      <= WAKING;
                        en         <= 1'b1;
                        idle_state <= 1'b0;
                        wait_count <= wake_clocks;
                    end
                end

                WAKING: begin
                    if (!stay) begin
                        state <= ENTERING;
                    end else if (wait_count <= 16'd1) begin
                        state <= ACTIVE;
                        woken <= 1'b1;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                ACTIVE: begin
                    if (!stay) state <= ENTERING;
                end

                // the gate closes after its hold, then the line and FIFO drain
                ENTERING: begin
                    if (stay) begin
                        state      <= WAKING;
                        wait_count <= wake_clocks;
                    end else if (shut_long) begin
                        state      <= IDLE;
                        en         <= 1'b0;
                        idle_state <= 1'b1;
                        entered    <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
