`timescale 1ns/1ps

module model_tb;

  localparam realtime PERIOD = 20.0;
  localparam logic [15:0] PATTERN = 16'h5555;

  logic CLK = 1'b0, CEN = 1'b1, WEN = 1'b1, NBL_DIS = 1'b0;
  logic TSEL = 1'b0, TCEN = 1'b1, TWEN = 1'b1, TD = 1'b0;
  logic [3:0] A = 4'd0, TA = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [15:0] Q;
  realtime rose;

  darsa_model dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Inputs change on the falling edge, half a period from either rising edge.
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    CEN = 1'b0;
    WEN = !write;
    A = address;
    D = data;
    @(posedge CLK);
    rose = $realtime;
  endtask

  // A run that stalls ends here, after a fixed number of cycles.
  initial begin
    #(20 * PERIOD);
    $fatal(1, "model_tb: the run did not finish within 20 cycles");
  end

  initial begin
    // Q takes the complement of the pattern from word 3
    access(1'b1, 4'd3, ~PATTERN);
    access(1'b0, 4'd3, 16'h0000);
    @(negedge CLK);
    if (Q !== ~PATTERN)
      $fatal(1, "model_tb: word 3 read back as %h, not %h", Q, ~PATTERN);

    // STORE
    access(1'b1, 4'd5, PATTERN);
    @(dut.mem[5]);
    if (dut.mem[5] !== PATTERN)
      $fatal(1, "model_tb: word 5 holds %h after the write of %h", dut.mem[5], PATTERN);
    $display("store_ns = %.4f", $realtime - rose);

    // ACCESS
    // Every bit of Q moves from the complement to the pattern at once.
    access(1'b0, 4'd5, 16'h0000);
    @(Q);
    if (Q !== PATTERN)
      $fatal(1, "model_tb: Q went from %h to %h, not to %h", ~PATTERN, Q, PATTERN);
    $display("access_ns = %.4f", $realtime - rose);
    $finish;
  end

endmodule
