// Timed model of the DARSA 16 x 16 SRAM macro, with the delays of one corner compiled ahead of it.
`timescale 1ns/1ps

module darsa_model (
  input  logic        CLK, CEN, WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        NBL_DIS,
  input  logic        TSEL, TCEN, TWEN,
  input  logic [3:0]  TA,
  input  logic        TD
);

  // TIMING
  // A corner's file of defines from rtl/timing must be compiled ahead of this one, or the
  // defines below are missing and the model does not build.
  parameter      CORNER   = `DARSA_CORNER;
  parameter real T_CLK_WL = `DARSA_T_CLK_WL;  // clock 50% to wordline 50%, ns
  parameter real T_WL_SAE = `DARSA_T_WL_SAE;  // wordline 50% to SAE 50%, ns
  parameter real T_SAE_Q  = `DARSA_T_SAE_Q;   // SAE 50% to Q 50%, slower edge, ns
  parameter real T_WRITE  = `DARSA_T_WRITE;   // wordline 50% to storage-node crossing, ns
  parameter real V_NBL    = `DARSA_V_NBL;     // written low bitline, mV
  parameter real T_SETUP  = 2.0;
  parameter real T_HOLD   = 0.1;

  localparam real T_SENSE  = T_CLK_WL + T_WL_SAE;
  localparam real T_ACCESS = T_SENSE + T_SAE_Q;
  localparam real T_STORE  = T_CLK_WL + T_WRITE;
  localparam real NBL_DEEPEST    = -300.0;  // window of the written low bitline, mV
  localparam real NBL_SHALLOWEST = -100.0;

  // ARRAY
  // Packed, so that a testbench can force one bit of one word (dut.mem[5][3]), which Icarus
  // refuses on a word of an unpacked array.
  logic [0:15][15:0] mem;

  // FIGURES
  initial begin
    Q = 'x;
    mem = 'x;
    $display("darsa_model: corner %0s, access %.3f ns (clock to wordline %.3f, wordline to SAE %.3f, SAE to Q %.3f), write %.3f ns, NBL %.0f mV",
             CORNER, T_ACCESS, T_CLK_WL, T_WL_SAE, T_SAE_Q, T_WRITE, V_NBL);
    if (!nbl_in_window())
      $display("darsa_model: NBL %.0f mV lies outside %.0f to %.0f mV, so every write with the assist on stores X",
               V_NBL, NBL_DEEPEST, NBL_SHALLOWEST);
    if (T_CLK_WL <= T_HOLD || T_WL_SAE <= 0.0 || T_SAE_Q <= 0.0 || T_WRITE <= 0.0)
      $fatal(1, "darsa_model: the delays of corner %0s are not positive or end within the hold time", CORNER);
  end

  function automatic bit nbl_in_window();
    return V_NBL >= NBL_DEEPEST && V_NBL <= NBL_SHALLOWEST;
  endfunction

  // INPUT CHANGES
  // Time of the last change of every registered input and of the clock's fall.
  realtime changed_cen = -1.0e9, changed_wen = -1.0e9, changed_a = -1.0e9, changed_d = -1.0e9;
  realtime changed_tcen = -1.0e9, changed_twen = -1.0e9, changed_ta = -1.0e9, changed_td = -1.0e9;
  realtime changed_tsel = -1.0e9, changed_nbl_dis = -1.0e9, clock_fell = -1.0e9;

  always @(CEN) changed_cen = $realtime;
  always @(WEN) changed_wen = $realtime;
  always @(A) changed_a = $realtime;
  always @(D) changed_d = $realtime;
  always @(TCEN) changed_tcen = $realtime;
  always @(TWEN) changed_twen = $realtime;
  always @(TA) changed_ta = $realtime;
  always @(TD) changed_td = $realtime;
  always @(TSEL) changed_tsel = $realtime;
  always @(NBL_DIS) changed_nbl_dis = $realtime;
  always @(negedge CLK) clock_fell = $realtime;

  function automatic bit late(input realtime changed, input realtime start);
    return changed > start - T_SETUP && changed < start + T_HOLD;
  endfunction

  // ACCESS
  // Both sources of each multiplexed input are sampled, because an unknown or late TSEL leaves
  // in doubt only the bits on which they differ.
  realtime sampled_at;
  logic sampled_clock, sampled_test, sampled_assist_off;
  logic [1:0] sampled_enable_n, sampled_write_n;
  logic [7:0] sampled_address;
  logic [31:0] sampled_data;

  always @(posedge CLK) begin
    sampled_at = $realtime;
    sampled_clock = CLK;
    sampled_test = TSEL;
    sampled_assist_off = NBL_DIS;
    sampled_enable_n = {TCEN, CEN};
    sampled_write_n = {TWEN, WEN};
    sampled_address = {TA, A};
    sampled_data = {{16{TD}}, D};
    fork
      access(sampled_at, sampled_clock, sampled_test, sampled_enable_n, sampled_write_n,
             sampled_address, sampled_data, sampled_assist_off);
    join_none
  end

  // The hold window is judged once it has closed, before any result is due.
  task automatic access(input realtime start, input logic clock, test, input logic [1:0] enable_n, write_n,
                        input logic [7:0] address, input logic [31:0] data, input logic assist_off);
    logic select, enable, write_enable;
    logic [3:0] word;
    logic [15:0] value;
    bit select_late, enable_doubt, write_doubt, address_doubt, data_doubt, assist_doubt, may_read, may_write;
    #(T_HOLD);

    select_late = late(changed_tsel, start);
    select = select_late ? 1'bx : test;
    enable = select ? enable_n[1] : enable_n[0];
    write_enable = select ? write_n[1] : write_n[0];
    word = select ? address[7:4] : address[3:0];
    value = select ? data[31:16] : data[15:0];

    enable_doubt  = clock !== 1'b1 || $isunknown(enable) || chosen_late(select, changed_tcen, changed_cen, start);
    write_doubt   = $isunknown(write_enable) || chosen_late(select, changed_twen, changed_wen, start);
    address_doubt = $isunknown(word) || chosen_late(select, changed_ta, changed_a, start);
    data_doubt    = chosen_late(select, changed_td, changed_d, start);
    assist_doubt  = $isunknown(assist_off) || late(changed_nbl_dis, start);

    may_read = write_doubt || write_enable === 1'b1;
    may_write = write_doubt || write_enable === 1'b0;
    if (enable_doubt || enable === 1'b0) begin
      report(start, enable_doubt, write_doubt, address_doubt, data_doubt && may_write, assist_doubt && may_write);
      fork
        if (may_read)
          read(start, enable_doubt || write_doubt || address_doubt, word);
        if (may_write)
          write(start, enable_doubt || address_doubt, write_doubt || data_doubt || assist_doubt,
                assist_off, word, value);
      join
    end
  endtask

  function automatic bit chosen_late(input logic select, input realtime changed_test, changed_pin, input realtime start);
    if (select === 1'b1)
      return late(changed_test, start);
    if (select === 1'b0)
      return late(changed_pin, start);
    return late(changed_test, start) || late(changed_pin, start);
  endfunction

  // READ
  // The cell is sensed when SAE rises, and Q follows at the access time. A clock that falls
  // before SAE ends the read, so Q goes unknown.
  task automatic read(input realtime start, input bit doubt, input logic [3:0] address);
    logic [15:0] sensed;
    #(T_SENSE - T_HOLD);
    sensed = doubt || clock_fell > start ? 'x : mem[address];
    if (!doubt && clock_fell > start)
      $display("darsa_model: %.3f ns: the clock fell before SAE in the read of word %0d, so Q is unknown",
               $realtime, address);
    #(T_SAE_Q);
    Q = sensed;
  endtask

  // WRITE
  task automatic write(input realtime start, input bit every_word, input bit word_doubt, input logic assist_off,
                       input logic [3:0] address, input logic [15:0] data);
    #(T_STORE - T_HOLD);
    if (every_word) begin
      mem = 'x;
    end else if (word_doubt) begin
      mem[address] = 'x;
    end else if (clock_fell > start) begin
      $display("darsa_model: %.3f ns: the clock fell before the write of word %0d completed, so it holds X",
               $realtime, address);
      mem[address] = 'x;
    end else if (assist_off === 1'b0 && !nbl_in_window()) begin
      $display("darsa_model: %.3f ns: NBL %.0f mV is outside %.0f to %.0f mV, so word %0d holds X",
               $realtime, V_NBL, NBL_DEEPEST, NBL_SHALLOWEST, address);
      mem[address] = 'x;
    end else begin
      mem[address] = data;
    end
  endtask

  // VIOLATIONS
  task automatic report(input realtime start, input bit enable, write, address, data, assist);
    string names;
    names = {enable ? " enable" : "", write ? " write enable" : "", address ? " address" : "",
             data ? " data" : "", assist ? " NBL_DIS" : ""};
    if (names != "")
      $display("darsa_model: %.3f ns: setup, hold or unknown value at the clock edge:%0s", start, names);
  endtask

endmodule
