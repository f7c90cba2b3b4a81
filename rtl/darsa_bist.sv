// March C- controller that tests the DARSA core through its test port.
module darsa_bist (
    input  logic        CLK,
    input  logic        BIST_START,
    output logic        BIST_DONE,
    output logic        BIST_FAIL,
    output logic [3:0]  BIST_FADDR,
    input  logic [15:0] Q,
    output logic        TSEL,
    output logic        TCEN,
    output logic        TWEN,
    output logic [3:0]  TA,
    output logic        TD
);

    // March C- elements, in order:
    //   0 up (w0)  1 up (r0,w1)  2 up (r1,w0)  3 down (r0,w1)  4 down (r1,w0)  5 up (r0)
    localparam logic [2:0] FINISHED = 3'd6;

    logic [1:0] start_sync;
    logic [2:0] element;
    logic       second;            // write half of a read-write element
    logic       check_read;        // a read was registered by the core at the last edge
    logic [3:0] check_address;
    logic       check_data;

    // CLOCK GATE
    // The kit's latch-based gate passes CLK only while BIST_START is high, so an idle controller
    // draws no clock power. Its latch is closed while CLK is high, so BIST_START rising then
    // gives no runt pulse.
    logic gated_clock;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(BIST_START), .GCLK(gated_clock));

    // RESET SYNCHRONISER
    // Every flop is cleared while BIST_START is low. Only start_sync[0] takes the release as
    // data, and every other flop holds its cleared value until the synchroniser has passed the
    // release on, so the release needs no timing.
    always_ff @(posedge gated_clock or negedge BIST_START)
        if (!BIST_START) start_sync <= 2'b00;
        else             start_sync <= {start_sync[0], 1'b1};

    // NEXT OPERATION
    function automatic logic descending(input logic [2:0] index);
        descending = index == 3'd3 || index == 3'd4;
    endfunction

    logic       down, paired, last_address;
    logic [2:0] next_element;
    logic       next_second, next_paired, next_write;
    logic [3:0] next_address;

    assign down         = descending(element);
    assign paired       = (element >= 3'd1) && (element <= 3'd4);
    assign last_address = down ? (TA == 4'd0) : (TA == 4'd15);

    always_comb begin
        next_element = element;
        next_second  = 1'b0;
        next_address = TA;
        if (paired && !second) begin
            next_second = 1'b1;
        end else if (!last_address) begin
            next_address = down ? TA - 4'd1 : TA + 4'd1;
        end else begin
            next_element = element + 3'd1;
            next_address = descending(next_element) ? 4'd15 : 4'd0;
        end
    end

    assign next_paired = (next_element >= 3'd1) && (next_element <= 3'd4);
    assign next_write  = (next_element == 3'd0) || (next_paired && next_second);

    // TEST PORT
    // On a read TD carries the expected bit, which the core ignores and the compare uses.
    always_ff @(posedge gated_clock or negedge BIST_START)
        if (!BIST_START) begin
            element <= 3'd0;
            second  <= 1'b0;
            TSEL    <= 1'b0;
            TCEN    <= 1'b1;
            TWEN    <= 1'b1;
            TA      <= 4'd0;
            TD      <= 1'b0;
        end else if (!TSEL) begin
            if (start_sync[1] && element == 3'd0) begin
                TSEL <= 1'b1;
                TCEN <= 1'b0;
                TWEN <= 1'b0;
            end
        end else if (next_element == FINISHED) begin
            element <= FINISHED;
            TSEL    <= 1'b0;
            TCEN    <= 1'b1;
            TWEN    <= 1'b1;
            TA      <= 4'd0;
            TD      <= 1'b0;
        end else begin
            element <= next_element;
            second  <= next_second;
            TWEN    <= !next_write;
            TA      <= next_address;
            TD      <= next_element[0] ^ !next_write;
        end

    // COMPARE
    // Q of a read is valid from 4 ns after the edge that registered it until the next
    // read completes, so it is compared at the following edge, on all sixteen bits.
    logic miscompare;

    assign miscompare = check_read && (Q != {16{check_data}});

    always_ff @(posedge gated_clock or negedge BIST_START)
        if (!BIST_START) begin
            check_read    <= 1'b0;
            check_address <= 4'd0;
            check_data    <= 1'b0;
            BIST_DONE     <= 1'b0;
            BIST_FAIL     <= 1'b0;
            BIST_FADDR    <= 4'd0;
        end else begin
            check_read    <= TSEL && !TCEN && TWEN;
            check_address <= TA;
            check_data    <= TD;
            BIST_DONE     <= element == FINISHED;
            BIST_FAIL     <= BIST_FAIL | miscompare;
            if (miscompare && !BIST_FAIL) BIST_FADDR <= check_address;
        end

endmodule
