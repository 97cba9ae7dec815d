// =============================================================================
// lonar_gearbox.sv    Two demux nibbles at rck to 16-bit words
// =============================================================================

module lonar_gearbox (
    input  logic        rck,
    input  logic        rst_div,      // high while the preamble gate is shut
    input  logic [3:0]  qr,
    input  logic [3:0]  qf,
    input  logic [4:0]  slip,         // static while rck runs
    output logic [15:0] word
);

    // -------------------------------------------------------------------------
    // Capture in time order
    // -------------------------------------------------------------------------
    logic [7:0]  capture;
    logic [47:0] history;

    function automatic logic [7:0] interleave(input logic [3:0] rising, input logic [3:0] falling);
        for (int index = 0; index < 4; index++) begin
            interleave[2 * index]     = rising[index];
            interleave[2 * index + 1] = falling[index];
        end
    endfunction

    // rst_div is taken as an asynchronous reset with no synchroniser. It is
    // released while the gate opens and before the first rck edge, as the
    // analog dividers are, so both start from the same edge.
    always_ff @(posedge rck or posedge rst_div) begin
        if (rst_div) begin
            capture <= '0;
            history <= '0;
        end else begin
            capture <= interleave(qr, qf);
            history <= {capture, history[47:8]};
        end
    end

    // -------------------------------------------------------------------------
    // Word with slip
    // -------------------------------------------------------------------------
    // The FIFO takes the word when the byte's word clock rises, at the rck
    // fall after every odd rck rise. history then holds the last three whole
    // words, earliest bit in bit 0. Word k after the opening holds stream
    // bits 16 * (k - 3) + slip onwards, so one boundary serves pins whose
    // first bits lie up to 31 bits after it.
    assign word = history[slip +: 16];

endmodule
