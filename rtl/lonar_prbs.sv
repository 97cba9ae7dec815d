// =============================================================================
// lonar_prbs.sv    PRBS7 checker and first-bit finder for one pin
// =============================================================================

module lonar_prbs #(
    parameter logic [6:0] SEED = 7'h35   // training seed of this pin
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,           // lock, word count and errors
    input  logic        rearm,           // lock and word count only
    input  logic        enable,
    input  logic [7:0]  check_words,     // words compared after the lock word
    input  logic        valid,
    input  logic [15:0] word,            // bit 0 earliest
    input  logic        find_start,
    output logic        locked,
    output logic        finished,
    output logic [15:0] errors,
    output logic        found,
    output logic [9:0]  found_position   // word since find_start, bit
);

    // -------------------------------------------------------------------------
    // Generator
    // -------------------------------------------------------------------------
    // The state holds the last seven bits, the oldest in bit 6, as in the
    // pattern source of the benches.
    function automatic logic [22:0] prbs_word(input logic [6:0] state);
        logic [6:0]  next;
        logic [15:0] bits;
        logic        bit_out;
        next = state;
        for (int index = 0; index < 16; index++) begin
            bit_out     = next[6] ^ next[5];
            bits[index] = bit_out;
            next        = {next[5:0], bit_out};
        end
        return {next, bits};
    endfunction

    function automatic logic [6:0] state_of(input logic [15:0] bits);
        for (int index = 0; index < 7; index++) state_of[index] = bits[15 - index];
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        ones = '0;
        for (int index = 0; index < 16; index++) ones = ones + 5'(bits[index]);
    endfunction

    localparam logic [15:0] FIRST_WORD = 16'(prbs_word(SEED));

    // -------------------------------------------------------------------------
    // Checker
    // -------------------------------------------------------------------------
    // Before lock the seed is taken from each received word, and the next
    // word must match its prediction exactly. After lock the generator runs
    // free, so a flipped bit is counted once. A seed of zeros is refused,
    // since the static-low DQ outside a burst would otherwise lock.
    logic [6:0]  seed;
    logic        seeded;
    logic [6:0]  state;
    logic [7:0]  compared;
    logic [22:0] hunt;
    logic [22:0] next;
    logic        compare;
    logic [4:0]  mismatch;
    logic [16:0] sum;

    assign hunt    = prbs_word(seed);
    assign next    = prbs_word(state);
    assign compare = !clear && !rearm && enable && valid && locked && !finished;
    assign sum     = {1'b0, errors} + 17'(mismatch);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seed     <= '0;
            seeded   <= 1'b0;
            state    <= '0;
            compared <= '0;
            locked   <= 1'b0;
            finished <= 1'b0;
        end else if (clear || rearm) begin
            seeded   <= 1'b0;
            compared <= '0;
            locked   <= 1'b0;
            finished <= 1'b0;
        end else if (enable && valid) begin
            if (!locked) begin
                seed   <= state_of(word);
                seeded <= 1'b1;
                if (seeded && seed != '0 && hunt[15:0] == word) begin
                    locked <= 1'b1;
                    state  <= hunt[22:16];
                    finished <= check_words == '0;
                end
            end else if (!finished) begin
                state    <= next[22:16];
                compared <= compared + 1'b1;
                finished <= compared + 1'b1 == check_words;
            end
        end
    end

    // The comparison, its count of ones and the saturating sum do not fit
    // one clock, so a word's bit errors reach errors one clock after it. A
    // clear drops the count still on its way.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mismatch <= '0;
            errors   <= '0;
        end else begin
            mismatch <= compare ? ones(next[15:0] ^ word) : '0;
            if (clear)               errors <= '0;
            else if (mismatch != '0) errors <= sum[16] ? 16'hFFFF : sum[15:0];
        end
    end

    // -------------------------------------------------------------------------
    // First bit of a burst
    // -------------------------------------------------------------------------
    // Words arrive with slip 0, the first one after find_start being the
    // first word that the gearbox wrote after the gate opened. The first bit
    // of the pattern's first word is reported as a whole position, its word
    // and its bit, so that the byte can take one word boundary.
    logic [15:0] previous;
    logic [31:0] window;
    logic [15:0] match;
    logic [5:0]  word_index;

    assign window = {word, previous};

    always_comb begin
        for (int offset = 0; offset < 16; offset++) match[offset] = window[offset +: 16] == FIRST_WORD;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous       <= '0;
            word_index     <= '0;
            found          <= 1'b0;
            found_position <= '0;
        end else if (find_start) begin
            previous       <= '0;
            word_index     <= '0;
            found          <= 1'b0;
            found_position <= '0;
        end else if (valid) begin
            previous <= word;
            if (word_index != 6'h3F) word_index <= word_index + 1'b1;

            // word_index counts the words before this one, so previous is word_index - 1
            if (!found && match != '0 && word_index != '0) begin
                found <= 1'b1;
                for (int offset = 15; offset >= 0; offset--)
                    if (match[offset]) found_position <= {word_index - 1'b1, 4'(offset)};
            end
        end
    end

endmodule
