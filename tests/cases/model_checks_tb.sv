`timescale 1ns/1ps

module model_checks_tb;

  localparam realtime PERIOD = 20.0;

  logic CLK = 1'b0, CEN = 1'b1, WEN = 1'b1, NBL_DIS = 1'b0;
  logic TSEL = 1'b0, TCEN = 1'b1, TWEN = 1'b1, TD = 1'b0;
  logic [3:0] A = 4'd0, TA = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [15:0] Q;
  int failures = 0;

  darsa_model dut (.*);

  task automatic check(input string name, input logic [15:0] seen, input logic [15:0] expected);
    if (seen !== expected) begin
      $display("check %s: %h, expected %h", name, seen, expected);
      failures++;
    end else begin
      $display("check %s: ok", name);
    end
  endtask

  // Inputs are set half a period before the rising edge. A late address stands at its complement
  // until the given time after the edge.
  task automatic cycle(input logic enable_n, write_n, input logic [3:0] address, input logic [15:0] data,
                       input realtime late = -1.0, input realtime high = PERIOD / 2);
    CEN = enable_n;
    WEN = write_n;
    A = late < 0 ? address : ~address;
    D = data;
    #(PERIOD / 2);
    CLK = 1'b1;
    if (late >= 0) begin
      #(late);
      A = address;
      #(high - late);
    end else begin
      #(high);
    end
    CLK = 1'b0;
    #(PERIOD / 2);
  endtask

  initial begin
    // WRITE AND READ
    cycle(1'b0, 1'b0, 4'd2, 16'hbeef);
    cycle(1'b0, 1'b1, 4'd2, 16'h0000);
    check("read after write", Q, 16'hbeef);

    // Q holds through a write and an idle cycle.
    cycle(1'b0, 1'b0, 4'd4, 16'h1234);
    cycle(1'b1, 1'b1, 4'd4, 16'h0000);
    check("hold through write and idle", Q, 16'hbeef);

    // LATE ADDRESS
    // The address changes 0.05 ns after the edge, inside the hold time.
    cycle(1'b0, 1'b1, 4'd4, 16'h0000, 0.05);
    check("late address read", Q, 16'hxxxx);
    cycle(1'b1, 1'b1, 4'd4, 16'h0000);
    check("X held until a good read", Q, 16'hxxxx);
    cycle(1'b0, 1'b1, 4'd4, 16'h0000);
    check("good read after X", Q, 16'h1234);

    // A late address in a write leaves every word unknown.
    cycle(1'b0, 1'b0, 4'd6, 16'h5555, 0.05);
    cycle(1'b0, 1'b1, 4'd2, 16'h0000);
    check("late address write", Q, 16'hxxxx);
    cycle(1'b0, 1'b0, 4'd2, 16'hbeef);

    // TEST PORT
    // TD is broadcast to every bit of the word.
    TSEL = 1'b1;
    TCEN = 1'b0;
    TWEN = 1'b0;
    TA = 4'd7;
    TD = 1'b1;
    cycle(1'b1, 1'b1, 4'd0, 16'h0000);
    TWEN = 1'b1;
    cycle(1'b1, 1'b1, 4'd0, 16'h0000);
    check("test port write and read", Q, 16'hffff);
    TSEL = 1'b0;
    TCEN = 1'b1;
    cycle(1'b1, 1'b1, 4'd0, 16'h0000);

    // FORCED BIT
    force dut.mem[2][3] = 1'b0;
    cycle(1'b0, 1'b1, 4'd2, 16'h0000);
    check("forced bit", Q, 16'hbee7);
    release dut.mem[2][3];
    cycle(1'b0, 1'b0, 4'd2, 16'hbeef);
    cycle(1'b0, 1'b1, 4'd2, 16'h0000);
    check("released bit", Q, 16'hbeef);

    // SHORT CLOCK
    // The clock is high for 0.5 ns, less than clock to wordline plus write time.
    cycle(1'b0, 1'b0, 4'd9, 16'h00ff, -1.0, 0.5);
    cycle(1'b0, 1'b1, 4'd9, 16'h0000);
    check("write cut short by the clock", Q, 16'hxxxx);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
