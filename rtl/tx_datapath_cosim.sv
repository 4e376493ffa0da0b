// Data path co-simulation wrapper
`timescale 1ps / 1ps

// The ngspice Icarus bridge maps the first element of a d_cosim port list
// onto the most significant bit of each vector, so controls is {ck250, rst_n,
// prbs_en} and streams is {msb[0] .. msb[7], lsb[0] .. lsb[7]}.
module tx_datapath_cosim (
    input  logic [2:0]  controls,
    output logic [15:0] streams
);

    logic [7:0] msb;
    logic [7:0] lsb;

    tx_datapath datapath (
        .ck250      (controls[2]),
        .rst_n      (controls[1]),
        .prbs_en    (controls[0]),
        .data       (32'h0),
        .word_clock (),
        .msb        (msb),
        .lsb        (lsb)
    );

    // Reverse bit order for the port list
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            streams[15-k] = msb[k];
            streams[7-k]  = lsb[k];
        end
    end

endmodule
