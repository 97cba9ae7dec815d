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
    // window holds the last six captures (48 bits), earliest bit in bit 0,
    // with the latest still in capture.
    logic [7:0]  capture;
    logic [39:0] history;
    logic [47:0] window;

    function automatic logic [7:0] interleave(input logic [3:0] rising, input logic [3:0] falling);
        for (int index = 0; index < 4; index++) begin
            interleave[2 * index]     = rising[index];
            interleave[2 * index + 1] = falling[index];
        end
    endfunction

    assign window = {capture, history};

    // rst_div is taken as an asynchronous reset with no synchroniser. It is
    // released while the gate opens and before the first rck edge, as the
    // analog dividers are, so both start from the same edge.
    always_ff @(posedge rck or posedge rst_div) begin
        if (rst_div) begin
            capture <= '0;
            history <= '0;
        end else begin
            capture <= interleave(qr, qf);
            history <= window[47:8];
        end
    end

    // -------------------------------------------------------------------------
    // Word with slip
    // -------------------------------------------------------------------------
    // The word is registered on the rck rise, so that the FIFO, which takes
    // it on the word clock half an rck period later, starts from a flop. The
    // selection includes capture, so the word loaded at rise n is taken from
    // the captures of rises n - 6 to n - 1, and word k after the opening holds
    // stream bits 16 * (k - 3) + slip onwards. One boundary thus serves pins
    // whose first bits lie up to 31 bits after it.
    always_ff @(posedge rck or posedge rst_div) begin
        if (rst_div) word <= '0;
        else         word <= window[slip +: 16];
    end

endmodule
