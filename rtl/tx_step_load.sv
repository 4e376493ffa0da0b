// Step load multiplexer
`timescale 1ps / 1ps

// Kept as its own module through synthesis, so that step reaches each control
// register through this one multiplexer. Flattened, the mapper folded step
// into the next-value logic, where its one-cycle path crossed eight gates.
(* keep_hierarchy *)
module tx_step_load #(
    parameter int WIDTH = 1
) (
    input  logic             step,
    input  logic [WIDTH-1:0] present,
    input  logic [WIDTH-1:0] next,
    output logic [WIDTH-1:0] load
);

    assign load = step ? next : present;

endmodule
