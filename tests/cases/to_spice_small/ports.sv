// Two-bit counter header for the netlist converter's tests.
module tiny #(parameter int STEP = 1) (
    input  logic       CLK,
    input  logic       RESET_N,
    output logic [1:0] COUNT,
    output logic       DONE,
    output logic       HIGH
);
    always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) COUNT <= 2'd0;
        else          COUNT <= COUNT + 2'(STEP);
    assign DONE = &COUNT;
    assign HIGH = 1'b1;
endmodule
