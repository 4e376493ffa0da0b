// Trained code registers
`timescale 1ps / 1ps

module tx_regs (
    input  logic       ck250,
    input  logic       rst_n,
    input  logic       store,
    input  logic       clear_valid,
    input  logic [4:0] store_msb,
    input  logic [4:0] store_lsb,
    input  logic [4:0] store_comparator,
    output logic [4:0] code_msb,
    output logic [4:0] code_lsb,
    output logic [4:0] code_comparator,
    output logic       valid,
    output logic       parity_ok
);

    logic parity;

    // Codes, even parity and valid bit
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            code_msb        <= 5'd16;
            code_lsb        <= 5'd16;
            code_comparator <= 5'd16;
            parity          <= 1'b1;
            valid           <= 1'b0;
        end else if (store) begin
            code_msb        <= store_msb;
            code_lsb        <= store_lsb;
            code_comparator <= store_comparator;
            parity          <= ^{store_msb, store_lsb, store_comparator};
            valid           <= 1'b1;
        end else if (clear_valid) begin
            valid <= 1'b0;
        end
    end

    // Check parity
    // The check is registered to keep its xor tree out of the sequencer's
    // cycle, so it follows a store or an upset one ck250 cycle later.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            parity_ok <= 1'b1;
        else
            parity_ok <= ~^{code_msb, code_lsb, code_comparator, parity};
    end

endmodule
