// =============================================================================
// lonar_deskew.sv    Per-pin window tracking and centre over a sweep
// =============================================================================

module lonar_deskew (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            clear,
    input  logic            result,        // pass holds the read at code
    input  logic [6:0]      code,          // codes arrive from 0 upwards
    input  logic [7:0]      pass,
    input  logic            finish,        // after the result of the last code
    input  logic            rate_5g,
    input  logic [6:0]      half_window,
    output logic [7:0][6:0] centre,
    output logic [7:0][6:0] first,
    output logic [7:0][6:0] last,
    output logic [7:0]      whole,
    output logic [7:0]      found
);

    // -------------------------------------------------------------------------
    // Runs of passing codes
    // -------------------------------------------------------------------------
    // A window is whole when a failing code lies on both sides of it. A run
    // that starts at code 0 has only its upper edge, and a run still open at
    // the end of the sweep has only its lower edge.
    logic [7:0]      running;
    logic [7:0][6:0] run_start;
    logic [7:0]      best_valid;
    logic [7:0][6:0] best_first;
    logic [7:0][6:0] best_last;
    logic [7:0]      lower_valid;       // run from code 0, upper edge known
    logic [7:0][6:0] lower_last;
    logic [7:0]      upper_valid;       // run to the sweep end, lower edge known
    logic [7:0][6:0] upper_first;
    logic [7:0][6:0] upper_last;
    logic [7:0]      full_valid;        // one run over the whole sweep
    logic [7:0][6:0] full_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= '0;
            run_start   <= '0;
            best_valid  <= '0;
            best_first  <= '0;
            best_last   <= '0;
            lower_valid <= '0;
            lower_last  <= '0;
            upper_valid <= '0;
            upper_first <= '0;
            upper_last  <= '0;
            full_valid  <= '0;
            full_last   <= '0;
        end else if (clear) begin
            running     <= '0;
            best_valid  <= '0;
            lower_valid <= '0;
            upper_valid <= '0;
            full_valid  <= '0;
        end else if (result) begin
            for (int pin = 0; pin < 8; pin++) begin
                if (pass[pin] && !running[pin]) begin
                    running[pin]   <= 1'b1;
                    run_start[pin] <= code;
                end else if (!pass[pin] && running[pin]) begin
                    running[pin] <= 1'b0;
                    if (run_start[pin] == '0) begin
                        lower_valid[pin] <= 1'b1;
                        lower_last[pin]  <= code - 1'b1;
                    end else if (!best_valid[pin]
                                 || code - run_start[pin] > best_last[pin] - best_first[pin] + 1'b1) begin
                        best_valid[pin] <= 1'b1;
                        best_first[pin] <= run_start[pin];
                        best_last[pin]  <= code - 1'b1;
                    end
                end
            end
        end else if (finish) begin
            for (int pin = 0; pin < 8; pin++) begin
                running[pin] <= 1'b0;
                if (running[pin] && run_start[pin] != '0) begin
                    upper_valid[pin] <= 1'b1;
                    upper_first[pin] <= run_start[pin];
                    upper_last[pin]  <= code;
                end
                if (running[pin] && run_start[pin] == '0) begin
                    full_valid[pin] <= 1'b1;
                    full_last[pin]  <= code;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Centre rule
    // -------------------------------------------------------------------------
    // Both rates take the middle of the widest whole window. With no whole
    // window, 5 Gb/s places the centre half a window above a lower edge or
    // below an upper edge, the lower edge first. An edge whose centre would
    // fall outside the sweep is passed over for the other one, since at ff
    // the 5 Gb/s window can leave a run at each end of the sweep. That
    // window is wider than the line's range at ff, so when both centres fall
    // outside, the end code of the longer run is taken, and a sweep that
    // passes at every code takes its middle.
    logic [7:0][6:0] rule_centre;
    logic [7:0][6:0] rule_first;
    logic [7:0][6:0] rule_last;
    logic [7:0]      rule_whole;
    logic [7:0]      rule_found;
    logic [7:0]      extent;

    always_comb begin
        for (int pin = 0; pin < 8; pin++) begin
            rule_centre[pin] = '0;
            rule_first[pin]  = '0;
            rule_last[pin]   = '0;
            rule_whole[pin]  = 1'b0;
            rule_found[pin]  = 1'b0;
            extent           = '0;
            if (best_valid[pin]) begin
                extent           = (8'(best_first[pin]) + 8'(best_last[pin])) >> 1;
                rule_centre[pin] = 7'(extent);
                rule_first[pin]  = best_first[pin];
                rule_last[pin]   = best_last[pin];
                rule_whole[pin]  = 1'b1;
                rule_found[pin]  = 1'b1;
            end else if (rate_5g && upper_valid[pin]
                         && 8'(upper_first[pin]) + 8'(half_window) <= 8'(upper_last[pin])) begin
                extent           = 8'(upper_first[pin]) + 8'(half_window);
                rule_centre[pin] = 7'(extent);
                rule_first[pin]  = upper_first[pin];
                rule_last[pin]   = upper_last[pin];
                rule_found[pin]  = 1'b1;
            end else if (rate_5g && lower_valid[pin]
                         && 8'(lower_last[pin]) >= 8'(half_window)) begin
                extent           = 8'(lower_last[pin]) - 8'(half_window);
                rule_centre[pin] = 7'(extent);
                rule_last[pin]   = lower_last[pin];
                rule_found[pin]  = 1'b1;
            end else if (rate_5g && upper_valid[pin]
                         && (!lower_valid[pin] || upper_last[pin] - upper_first[pin] >= lower_last[pin])) begin
                rule_centre[pin] = upper_last[pin];
                rule_first[pin]  = upper_first[pin];
                rule_last[pin]   = upper_last[pin];
                rule_found[pin]  = 1'b1;
            end else if (rate_5g && lower_valid[pin]) begin
                rule_last[pin]   = lower_last[pin];
                rule_found[pin]  = 1'b1;
            end else if (rate_5g && full_valid[pin]) begin
                rule_centre[pin] = full_last[pin] >> 1;
                rule_last[pin]   = full_last[pin];
                rule_found[pin]  = 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // The outputs are registered, so that the code compare and the gate
    // logic downstream start from flops and not from the adders above. They
    // follow a result or a finish one clock later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            centre <= '0;
            first  <= '0;
            last   <= '0;
            whole  <= '0;
            found  <= '0;
        end else begin
            centre <= rule_centre;
            first  <= rule_first;
            last   <= rule_last;
            whole  <= rule_whole;
            found  <= rule_found;
        end
    end

endmodule
