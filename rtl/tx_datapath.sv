// PAM4 data path
`timescale 1ps / 1ps

module tx_datapath (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic        prbs_en,
    input  logic [31:0] data,
    output logic        word_clock,
    output logic [7:0]  msb,
    output logic [7:0]  lsb
);

    logic [6:0]  prbs_state;
    logic [6:0]  prbs_next;
    logic [31:0] prbs_word;
    logic [38:0] prbs_ahead;
    logic [31:0] word;
    logic [15:0] word_msb;
    logic [15:0] word_lsb;
    logic [7:0]  held_msb;
    logic [7:0]  held_lsb;

    // PRBS7 word, bit 0 first in time
    function automatic logic [38:0] prbs7_word(input logic [6:0] seed);
        logic [6:0]  state;
        logic [31:0] bits;
        logic        bit_new;
        state = seed;
        for (int i = 0; i < 32; i++) begin
            bit_new = state[6] ^ state[5];
            bits[i] = bit_new;
            state   = {state[5:0], bit_new};
        end
        return {state, bits};
    endfunction

    // Work out the next PRBS word a cycle ahead
    // The state moves only when a word is loaded, every second edge, so the
    // word and next state registered on the edge between are those of the
    // present state, and the load reads a register rather than the xor tree.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            prbs_ahead <= prbs7_word(7'h7f);
        else
            prbs_ahead <= prbs7_word(prbs_state);
    end

    assign {prbs_next, prbs_word} = prbs_ahead;
    assign word = prbs_en ? prbs_word : data;

    // Gray pairs to binary streams
    always_comb begin
        for (int s = 0; s < 16; s++) begin
            word_msb[s] = word[2*s];
            word_lsb[s] = word[2*s] ^ word[2*s+1];
        end
    end

    // Gearbox
    // A word is loaded, and data sampled, on the ck250 edge where word_clock
    // rises. Symbols 0 to 7 go out from that edge and symbols 8 to 15 from the
    // next, so the first word after reset leaves on the first edge after rst_n
    // rises, which must be released away from a ck250 rising edge.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            word_clock <= 1'b0;
            prbs_state <= 7'h7f;
            msb        <= '0;
            lsb        <= '0;
            held_msb   <= '0;
            held_lsb   <= '0;
        end else begin
            word_clock <= ~word_clock;
            if (!word_clock) begin
                msb      <= word_msb[7:0];
                lsb      <= word_lsb[7:0];
                held_msb <= word_msb[15:8];
                held_lsb <= word_lsb[15:8];
                if (prbs_en)
                    prbs_state <= prbs_next;
            end else begin
                msb <= held_msb;
                lsb <= held_lsb;
            end
        end
    end

endmodule
