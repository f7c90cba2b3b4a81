`timescale 1ns / 1ps

module bist_tb;

    localparam realtime PERIOD     = 20.0;
    localparam realtime CLOCK_TO_Q = 0.3;      // stands for the controller's own delay
    localparam int      RUN_LIMIT  = 200;      // cycles from BIST_START to BIST_DONE

    int failures = 0;
    int unknowns = 0;

    // CLOCK
    logic clk;
    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // CONTROLLER AND MODEL
    logic        start;
    logic        done, fail;
    logic [3:0]  faddr;
    logic [15:0] q;
    logic        tsel, tcen, twen, td;
    logic [3:0]  ta;

    darsa_bist bist (
        .CLK(clk), .BIST_START(start), .BIST_DONE(done), .BIST_FAIL(fail), .BIST_FADDR(faddr),
        .Q(q), .TSEL(tsel), .TCEN(tcen), .TWEN(twen), .TA(ta), .TD(td)
    );

    // The model checks hold behaviourally, so the test port reaches it a clock-to-Q after the edge.
    logic       tsel_late, tcen_late, twen_late, td_late;
    logic [3:0] ta_late;

    always @(tsel, tcen, twen, ta, td)
        {tsel_late, tcen_late, twen_late, ta_late, td_late} <= #(CLOCK_TO_Q) {tsel, tcen, twen, ta, td};

    darsa_model core (
        .CLK(clk), .CEN(1'b1), .WEN(1'b1), .A(4'd0), .D(16'd0), .Q(q), .NBL_DIS(1'b0),
        .TSEL(tsel_late), .TCEN(tcen_late), .TWEN(twen_late), .TA(ta_late), .TD(td_late)
    );

    // MODEL DRIVEN DIRECTLY
    logic        direct_cen, direct_wen;
    logic [3:0]  direct_address;
    logic [15:0] direct_data, direct_q;

    darsa_model direct (
        .CLK(clk), .CEN(direct_cen), .WEN(direct_wen), .A(direct_address), .D(direct_data),
        .Q(direct_q), .NBL_DIS(1'b0), .TSEL(1'b0), .TCEN(1'b1), .TWEN(1'b1), .TA(4'd0), .TD(1'b0)
    );

    // CONTROLLER WITH THE CLOCK STOPPED LOW
    logic        idle_clk, idle_start;
    logic        idle_done, idle_fail, idle_tsel, idle_tcen, idle_twen, idle_td;
    logic [3:0]  idle_faddr, idle_ta;

    darsa_bist idle (
        .CLK(idle_clk), .BIST_START(idle_start), .BIST_DONE(idle_done), .BIST_FAIL(idle_fail),
        .BIST_FADDR(idle_faddr), .Q(16'hxxxx), .TSEL(idle_tsel), .TCEN(idle_tcen),
        .TWEN(idle_twen), .TA(idle_ta), .TD(idle_td)
    );

    // Inputs are set at time 0 in an initial block, because a declaration's initial value
    // makes no edge and the asynchronous reset would never be seen in simulation.
    initial begin
        idle_clk   = 1'b0;
        idle_start = 1'b0;
        start      = 1'b0;
        {direct_cen, direct_wen, direct_address, direct_data} = {1'b1, 1'b1, 4'd0, 16'd0};
    end

    // FAULTS
    // Each is applied to the model's array, or its address pins, from here alone.
    typedef enum {
        NONE, STUCK_AT_0, STUCK_AT_1, TRANSITION_UP, TRANSITION_DOWN, ADDRESS_WRITES_TWO,
        ADDRESSES_SHARE_WORD, INVERSION_COUPLING, IDEMPOTENT_COUPLING_0, IDEMPOTENT_COUPLING_1,
        FALL_COUPLING_1
    } fault_t;

    fault_t fault = NONE;
    logic   previous_bit;          // cell state before the last change, for transition and coupling faults

    // word 5 bit 3 stuck at 0
    always @(core.mem[5])
        if (fault == STUCK_AT_0 && core.mem[5][3] !== 1'b0) core.mem[5][3] = 1'b0;

    // word 9 bit 14 stuck at 1
    always @(core.mem[9])
        if (fault == STUCK_AT_1 && core.mem[9][14] !== 1'b1) core.mem[9][14] = 1'b1;

    // word 7 bit 0 cannot rise
    always @(core.mem[7])
        if (fault == TRANSITION_UP) begin
            if (previous_bit === 1'b0 && core.mem[7][0] === 1'b1) core.mem[7][0] = 1'b0;
            previous_bit = core.mem[7][0];
        end

    // word 12 bit 8 cannot fall
    always @(core.mem[12])
        if (fault == TRANSITION_DOWN) begin
            if (previous_bit === 1'b1 && core.mem[12][8] === 1'b0) core.mem[12][8] = 1'b1;
            previous_bit = core.mem[12][8];
        end

    // a write to word 3 also writes word 9
    always @(core.mem[3])
        if (fault == ADDRESS_WRITES_TWO) core.mem[9] = core.mem[3];

    // address 12 reaches word 5. The force is renewed at every change, because Icarus evaluates
    // a forced expression only once, and its source changes only a clock-to-Q after the edge.
    logic [3:0] reached_word;

    always @(ta)
        if (fault == ADDRESSES_SHARE_WORD) begin
            #(CLOCK_TO_Q) reached_word = (ta == 4'd12) ? 4'd5 : ta;
            force core.TA = reached_word;
        end

    // rise of word 2 bit 4 inverts word 10 bit 7
    always @(core.mem[2])
        if (fault == INVERSION_COUPLING) begin
            if (previous_bit === 1'b0 && core.mem[2][4] === 1'b1) core.mem[10][7] = !core.mem[10][7];
            previous_bit = core.mem[2][4];
        end

    // rise of word 13 bit 2 writes 0 into word 6 bit 2
    always @(core.mem[13])
        if (fault == IDEMPOTENT_COUPLING_0) begin
            if (previous_bit === 1'b0 && core.mem[13][2] === 1'b1) core.mem[6][2] = 1'b0;
            previous_bit = core.mem[13][2];
        end

    // rise of word 11 bit 9 writes 1 into word 4 bit 9; only a descending element
    // reads word 4 after this rise with 0 expected
    always @(core.mem[11])
        if (fault == IDEMPOTENT_COUPLING_1) begin
            if (previous_bit === 1'b0 && core.mem[11][9] === 1'b1) core.mem[4][9] = 1'b1;
            previous_bit = core.mem[11][9];
        end

    // fall of word 8 bit 11 writes 1 into word 15 bit 11; only the last read of M5 sees it
    always @(core.mem[8])
        if (fault == FALL_COUPLING_1) begin
            if (previous_bit === 1'b1 && core.mem[8][11] === 1'b0) core.mem[15][11] = 1'b1;
            previous_bit = core.mem[8][11];
        end

    task automatic inject(input fault_t kind);
        fault = kind;
        case (kind)
            STUCK_AT_0:            core.mem[5][3] = 1'b0;
            STUCK_AT_1:            core.mem[9][14] = 1'b1;
            TRANSITION_UP:         previous_bit = core.mem[7][0];
            TRANSITION_DOWN:       previous_bit = core.mem[12][8];
            INVERSION_COUPLING:    previous_bit = core.mem[2][4];
            IDEMPOTENT_COUPLING_0: previous_bit = core.mem[13][2];
            IDEMPOTENT_COUPLING_1: previous_bit = core.mem[11][9];
            FALL_COUPLING_1:       previous_bit = core.mem[8][11];
            default: ;
        endcase
    endtask

    task automatic remove_fault();
        if (fault == ADDRESSES_SHARE_WORD) begin
            #(2 * CLOCK_TO_Q);
            release core.TA;
            ta_late = ta;
        end
        fault = NONE;
    endtask

    // MARCH C- REFERENCE
    // An operation is {write, data, address}.
    logic [5:0] expected[$];

    function automatic void build_march();
        expected.delete();
        for (int word = 0; word < 16; word++) expected.push_back({1'b1, 1'b0, 4'(word)});
        for (int element = 1; element <= 4; element++)
            for (int step = 0; step < 16; step++) begin
                automatic logic [3:0] word  = (element >= 3) ? 4'(15 - step) : 4'(step);
                automatic logic       value = (element == 2 || element == 4);
                expected.push_back({1'b0, value, word});
                expected.push_back({1'b1, !value, word});
            end
        for (int word = 0; word < 16; word++) expected.push_back({1'b0, 1'b0, 4'(word)});
    endfunction

    // OPERATION MONITOR
    // The controller's outputs are sampled at the edge that registers them in the core.
    logic [5:0] observed[$];
    int         first_cycle, last_cycle, cycle = 0, port_unknowns = 0;

    always @(posedge clk) begin
        cycle++;
        if (^{tsel, tcen, twen, ta, td} === 1'bx) port_unknowns++;
        else if (tsel && !tcen) begin
            if (observed.size() == 0) first_cycle = cycle;
            last_cycle = cycle;
            observed.push_back({!twen, td, ta});
        end
    end

    // GATED CLOCK
    // Every pulse of the controller's gated clock must last the whole clock-high phase, and
    // none may start while BIST_START is low.
    realtime gated_rise;
    logic    gated_high = 1'b0;
    int      runt_pulses = 0, idle_edges = 0;

    always @(bist.gated_clock)
        if (bist.gated_clock === 1'b1) begin
            gated_rise = $realtime;
            gated_high = 1'b1;
            if (start !== 1'b1) idle_edges++;
        end else if (gated_high) begin
            gated_high = 1'b0;
            if ($realtime - gated_rise < PERIOD / 2 - 0.01) runt_pulses++;
        end

    // CHECKS
    string notes;
    int    case_failures;

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            case_failures++;
            notes = {notes, notes == "" ? "" : "; ", message};
        end
    endfunction

    task automatic begin_case();
        case_failures = 0;
        notes = "";
    endtask

    task automatic end_case(input string name);
        failures += case_failures;
        if (case_failures == 0) $display("case %s: pass", name);
        else $display("case %s: FAIL (%0d) %s", name, case_failures, notes);
    endtask

    function automatic string name_operation(input logic [5:0] operation);
        return operation[5] ? (operation[4] ? "w1" : "w0") : (operation[4] ? "r1" : "r0");
    endfunction

    function automatic string sequence_error();
        string      text;
        logic [5:0] got, want;
        text = "";
        if (observed.size() != expected.size())
            text = $sformatf("%0d operations issued, %0d expected", observed.size(), expected.size());
        else if (last_cycle - first_cycle + 1 != observed.size())
            text = $sformatf("operations spread over %0d cycles", last_cycle - first_cycle + 1);
        for (int index = 0; index < expected.size() && index < observed.size() && text == ""; index++) begin
            got  = observed[index];
            want = expected[index];
            if (got[5] != want[5] || got[3:0] != want[3:0] || (want[5] && got[4] != want[4]))
                text = $sformatf("operation %0d is %s at %0d, %s at %0d expected", index,
                                 name_operation(got), got[3:0], name_operation(want), want[3:0]);
        end
        return text;
    endfunction

    // Raises BIST_START mid-cycle (or at once), waits for BIST_DONE and checks the result.
    task automatic run_march(input bit expect_fail, input logic [3:0] expect_address, input bit mid_cycle);
        int         waited = 0;
        string      error;
        logic [5:0] result;
        observed.delete();
        port_unknowns = 0;
        if (mid_cycle) begin
            @(posedge clk);
            #(PERIOD / 4);
        end
        start = 1'b1;
        while (done !== 1'b1 && waited < RUN_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(done === 1'b1, $sformatf("no BIST_DONE within %0d cycles", RUN_LIMIT));
        check(fail === expect_fail, $sformatf("BIST_FAIL %b, %b expected", fail, expect_fail));
        check(faddr === (expect_fail ? expect_address : 4'd0),
              $sformatf("BIST_FADDR %0d, %0d expected", faddr, expect_fail ? expect_address : 4'd0));
        error = sequence_error();
        check(error == "", error);
        check(port_unknowns == 0, $sformatf("%0d cycles with an unknown test port", port_unknowns));
        result = {done, fail, faddr};
        repeat (3) @(posedge clk);
        #1;
        check({done, fail, faddr} === result && tsel === 1'b0 && tcen === 1'b1,
              "result or idle test port not held after BIST_DONE");
    endtask

    task automatic stop_march();
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        @(posedge clk);
    endtask

    function automatic int count_unknown(input logic [31:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic fault_case(input string name, input fault_t kind, input logic [3:0] address);
        begin_case();
        inject(kind);
        run_march(1'b1, address, 1'b1);
        stop_march();
        remove_fault();
        end_case(name);
    endtask

    // CASES
    initial begin
        build_march();

        // reset with the clock held low; this instance never sees a clock edge
        #5;
        begin_case();
        unknowns = count_unknown({idle_done, idle_fail, idle_faddr, idle_tsel, idle_tcen, idle_twen, idle_ta, idle_td}, 14);
        check({idle_done, idle_fail, idle_faddr, idle_tsel, idle_tcen, idle_twen, idle_ta, idle_td} === 14'b00_0000_011_0000_0,
              $sformatf("outputs %b", {idle_done, idle_fail, idle_faddr, idle_tsel, idle_tcen, idle_twen, idle_ta, idle_td}));
        end_case("reset_clock_low");

        // BIST_START rises at 5 ns, ahead of the first edge at 10 ns
        begin_case();
        run_march(1'b0, 4'd0, 1'b0);
        stop_march();
        end_case("start_before_first_edge");

        begin_case();
        run_march(1'b0, 4'd0, 1'b1);
        stop_march();
        end_case("fault_free");

        // Expected first failing addresses, from the March C- order:
        fault_case("stuck_at_0", STUCK_AT_0, 4'd5);              // r1 of M2 at 5
        fault_case("stuck_at_1", STUCK_AT_1, 4'd9);              // r0 of M1 at 9
        fault_case("transition_up", TRANSITION_UP, 4'd7);        // r1 of M2 at 7
        fault_case("transition_down", TRANSITION_DOWN, 4'd12);   // r0 of M3 at 12
        fault_case("address_writes_two", ADDRESS_WRITES_TWO, 4'd9);     // w1 of M1 at 3, r0 at 9
        fault_case("addresses_share_word", ADDRESSES_SHARE_WORD, 4'd12); // w1 of M1 at 5, r0 at 12
        fault_case("inversion_coupling", INVERSION_COUPLING, 4'd10);      // w1 of M1 at 2, r0 at 10
        fault_case("idempotent_coupling_0", IDEMPOTENT_COUPLING_0, 4'd6); // w1 of M1 at 13, r1 of M2 at 6
        fault_case("idempotent_coupling_1", IDEMPOTENT_COUPLING_1, 4'd4); // w1 of M3 at 11, r0 at 4
        fault_case("fall_coupling_1", FALL_COUPLING_1, 4'd15);            // w0 of M4 at 8, r0 of M5 at 15

        // BIST_START falls mid-cycle during M3, after a failure has been flagged
        begin_case();
        inject(STUCK_AT_1);
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b1;
        repeat (110) @(posedge clk);
        #(PERIOD / 4);
        check(fail === 1'b1 && tsel === 1'b1, "run not under way with BIST_FAIL set before the drop");
        start = 1'b0;
        #0.1;
        check({done, fail, faddr, tsel, tcen, twen, ta, td} === 14'b00_0000_011_0000_0,
              $sformatf("outputs %b 0.1 ns after BIST_START fell", {done, fail, faddr, tsel, tcen, twen, ta, td}));
        observed.delete();
        repeat (3) @(posedge clk);
        #1;
        check(observed.size() == 0 && tsel_late === 1'b0 && tcen_late === 1'b1, "operations after BIST_START fell");
        remove_fault();
        run_march(1'b0, 4'd0, 1'b1);
        stop_march();
        end_case("start_dropped_mid_run");

        // late address on the model's own inputs: a write, a clean read, then a read whose
        // address changes 0.05 ns after the edge, inside the 0.1 ns hold
        begin_case();
        @(posedge clk);
        #5 {direct_cen, direct_wen, direct_address, direct_data} = {1'b0, 1'b0, 4'd3, 16'ha5c3};
        @(posedge clk);
        #5 direct_wen = 1'b1;
        @(posedge clk);
        #5 direct_cen = 1'b1;
        @(posedge clk);
        check(direct_q === 16'ha5c3, $sformatf("clean read gave %h, a5c3 expected", direct_q));
        #5 direct_cen = 1'b0;
        @(posedge clk);
        #0.05 direct_address = 4'd6;
        #5 direct_cen = 1'b1;
        @(posedge clk);
        check(^direct_q === 1'bx, $sformatf("late address read gave %h, unknown expected", direct_q));
        end_case("late_address");

        // BIST_START rose in clock-high in every fault case and fell there in every stop
        begin_case();
        check(runt_pulses == 0, $sformatf("%0d gated clock pulses shorter than the clock-high phase", runt_pulses));
        check(idle_edges == 0, $sformatf("%0d gated clock edges while BIST_START was low", idle_edges));
        end_case("gated_clock");

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // WATCHDOG
    initial begin
        #1ms;
        $display("bist_tb: watchdog expired");
        $fatal(1);
    end

endmodule
