// =============================================================================
// lonar_fifo.sv    Eight-byte FIFO from the word clock to clk
// =============================================================================

module lonar_fifo (
    input  logic             write_clock,
    input  logic [7:0][15:0] write_data,
    input  logic             read_clock,
    input  logic             rst_n,
    output logic [7:0][15:0] read_data,
    output logic             read_valid
);

    // -------------------------------------------------------------------------
    // Depth and Gray code
    // -------------------------------------------------------------------------
    // Eight entries, not four. The writer counts as occupied the bytes really
    // held, about three, and also the two to three that the read pointer's
    // synchroniser has not yet brought back. At 10 Gb/s, where the word clock
    // runs at clk's rate, four entries would read full and drop bytes.
    localparam int DEPTH = 8;

    function automatic logic [3:0] to_gray(input logic [3:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    logic [7:0][15:0] memory [DEPTH];
    logic [3:0]       read_gray;

    // -------------------------------------------------------------------------
    // Write side
    // -------------------------------------------------------------------------
    // The write pointer is reset by rst_n only, so that a gate closing, which
    // stops write_clock, never moves it under the read side.
    logic [3:0] write_binary;
    logic [3:0] write_gray;
    logic [3:0] read_gray_sync [2];
    logic       full;

    assign full = write_gray == {~read_gray_sync[1][3:2], read_gray_sync[1][1:0]};

    always_ff @(posedge write_clock or negedge rst_n) begin
        if (!rst_n) begin
            write_binary      <= '0;
            write_gray        <= '0;
            read_gray_sync[0] <= '0;
            read_gray_sync[1] <= '0;
        end else begin
            read_gray_sync[0] <= read_gray;
            read_gray_sync[1] <= read_gray_sync[0];
            if (!full) begin
                write_binary <= write_binary + 1'b1;
                write_gray   <= to_gray(write_binary + 1'b1);
            end
        end
    end

    always_ff @(posedge write_clock) begin
        if (!full) memory[write_binary[2:0]] <= write_data;
    end

    // -------------------------------------------------------------------------
    // Read side
    // -------------------------------------------------------------------------
    logic [3:0] read_binary;
    logic [3:0] write_gray_sync [2];
    logic       empty;

    assign empty = read_gray == write_gray_sync[1];

    always_ff @(posedge read_clock or negedge rst_n) begin
        if (!rst_n) begin
            read_binary        <= '0;
            read_gray          <= '0;
            write_gray_sync[0] <= '0;
            write_gray_sync[1] <= '0;
            read_data          <= '0;
            read_valid         <= 1'b0;
        end else begin
            write_gray_sync[0] <= write_gray;
            write_gray_sync[1] <= write_gray_sync[0];
            read_valid         <= !empty;
            if (!empty) begin
                read_data   <= memory[read_binary[2:0]];
                read_binary <= read_binary + 1'b1;
                read_gray   <= to_gray(read_binary + 1'b1);
            end
        end
    end

endmodule
