// Trained code registers
`timescale 1ps / 1ps

module tx_regs (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       step,
    input  logic       store,
    input  logic       clear_valid,
    input  logic [4:0] store_msb,
    input  logic [4:0] store_lsb,
    input  logic [4:0] store_comparator,
    output logic [4:0] code_msb,
    output logic [4:0] code_lsb,
    output logic [4:0] code_comparator,
    output logic       valid,
    output logic       uncorrectable
);

    // Hamming positions 1 to 21 with an overall parity bit at 0. Check bits sit
    // at the powers of two, and data bit k at the k-th other position.
    localparam int WORD_BITS = 22;

    function automatic logic [WORD_BITS-1:0] encode(input logic [15:0] value);
        logic [WORD_BITS-1:0] coded;
        int                   k;
        coded = '0;
        k    = 0;
        for (int position = 1; position < WORD_BITS; position++) begin
            if ((position & (position - 1)) != 0) begin
                coded[position] = value[k];
                k++;
            end
        end
        for (int check = 1; check < WORD_BITS; check = check * 2) begin
            for (int position = 1; position < WORD_BITS; position++) begin
                if ((position & check) != 0 && position != check)
                    coded[check] = coded[check] ^ coded[position];
            end
        end
        coded[0] = ^coded[WORD_BITS-1:1];
        return coded;
    endfunction

    function automatic logic [15:0] decode(input logic [WORD_BITS-1:0] stored_word);
        logic [15:0] value;
        int          k;
        value = '0;
        k     = 0;
        for (int position = 1; position < WORD_BITS; position++) begin
            if ((position & (position - 1)) != 0) begin
                value[k] = stored_word[position];
                k++;
            end
        end
        return value;
    endfunction

    function automatic logic [4:0] syndrome_of(input logic [WORD_BITS-1:0] stored_word);
        logic [4:0] positions;
        positions = '0;
        for (int position = 1; position < WORD_BITS; position++) begin
            if (stored_word[position])
                positions = positions ^ 5'(position);
        end
        return positions;
    endfunction

    logic [WORD_BITS-1:0] word;
    logic [14:0]          codes;
    logic [4:0]           syndrome;
    logic                 parity_error;
    logic                 written;
    logic                 single;
    logic                 double;
    logic [WORD_BITS-1:0] flip;
    logic [WORD_BITS-1:0] corrected;
    logic [15:0]          corrected_data;
    logic [WORD_BITS-1:0] stored;
    logic [WORD_BITS-1:0] cleared;
    logic                 write;
    logic                 write_enable;
    logic [WORD_BITS-1:0] written_word;

    // Codes as stored; the valid bit is read corrected
    assign codes           = 15'(decode(word));
    assign code_msb        = codes[4:0];
    assign code_lsb        = codes[9:5];
    assign code_comparator = codes[14:10];

    // Check the word on each step
    // The syndrome and parity are taken on a step and read on the next, so
    // that their xor trees and the correction have the two cycles of a step.
    // A check taken on a step that writes the word belongs to the old word,
    // so the next step ignores it; a written word is consistent as encoded.
    logic [6:0] check_load;

    tx_step_load #(
        .WIDTH (7)
    ) check_on_step (
        .step    (step),
        .present ({syndrome, parity_error, written}),
        .next    ({syndrome_of(word), ^word, write}),
        .load    (check_load)
    );

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            {syndrome, parity_error, written} <= 7'd0;
        else
            {syndrome, parity_error, written} <= check_load;
    end

    // One upset flips the overall parity and names its position; two leave
    // the parity even with a syndrome, and a syndrome past the word is three.
    assign single         = !written && parity_error && syndrome < 5'(WORD_BITS);
    assign double         = !written && ((!parity_error && syndrome != 0)
                                         || (parity_error && syndrome >= 5'(WORD_BITS)));
    assign flip           = single ? (WORD_BITS'(1) << syndrome) : '0;
    assign corrected      = word ^ flip;
    assign corrected_data = decode(corrected);
    assign valid          = corrected_data[15] && !double;
    assign uncorrectable  = double;

    // Words to write
    // Icarus takes no constant bit select inside an always block.
    assign stored  = encode({1'b1, store_comparator, store_lsb, store_msb});
    assign cleared = encode({1'b0, corrected_data[14:0]});

    // Store, clear, correct in place
    // A single upset is written back corrected on the second step after it,
    // so it reaches the trim outputs for at most four ck250 cycles. A double
    // upset clears the valid bit, so a wake trains fully.
    assign write        = store || clear_valid || double || single;
    assign written_word = store ? stored : (clear_valid || double) ? cleared : corrected;

    // The word takes no write on a step that leaves it as it is, so that an
    // upset that a testbench forces into it on a clock edge stays.
    tx_step_load #(
        .WIDTH (1)
    ) write_on_step (
        .step    (step),
        .present (1'b0),
        .next    (write),
        .load    (write_enable)
    );

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            word <= encode({1'b0, 5'd16, 5'd16, 5'd16});
        else if (write_enable)
            word <= written_word;
    end

endmodule
