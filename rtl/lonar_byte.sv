// =============================================================================
// lonar_byte.sv    Common word boundary and slips of the byte
// =============================================================================

module lonar_byte (
    input  logic [7:0][9:0] position,     // first data bit of each pin at slip 0, word and bit
    output logic [5:0]      boundary,
    output logic [7:0][4:0] slip,
    output logic            fits
);

    // -------------------------------------------------------------------------
    // Latest first bit
    // -------------------------------------------------------------------------
    logic [9:0] latest;

    always_comb begin
        latest = '0;
        for (int pin = 0; pin < 8; pin++)
            if (position[pin] > latest) latest = position[pin];
    end

    // -------------------------------------------------------------------------
    // Boundary and slips
    // -------------------------------------------------------------------------
    // The boundary is the word before the latest pin's, so that pin takes a
    // slip of 16 to 31 and the byte leaves as early as the history allows.
    // Every pin must then lie within the boundary's two words.
    logic [5:0] latest_word;
    logic [9:0] base;

    assign latest_word = latest[9:4];
    assign boundary    = latest_word == '0 ? '0 : latest_word - 1'b1;
    assign base        = {boundary, 4'b0000};

    always_comb begin
        fits = 1'b1;
        for (int pin = 0; pin < 8; pin++) begin
            slip[pin] = 5'(position[pin] - base);
            if (position[pin] < base || position[pin] - base > 10'd31) fits = 1'b0;
        end
    end

endmodule
