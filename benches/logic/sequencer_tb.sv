// -----------------------------------------------------------------------------
//  sequencer_tb.sv    self-checking sequencer bench against a model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int HIGH_NS      = 7;
    localparam int LOW_NS       = 13;
    localparam int FREE_PERIODS = 40;
    localparam int HOLD_PERIODS = 3;
    localparam int MAX_REPORTS  = 40;

    logic       trig  = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] st_r;
    logic       chop_r;
    logic [7:0] st_f;
    logic       chop_f;

    sequencer dut (
        .trig   (trig),
        .rst_n  (rst_n),
        .st_r   (st_r),
        .chop_r (chop_r),
        .st_f   (st_f),
        .chop_f (chop_f)
    );

    // -------------------------------------------------------------------------
    //  Reference model
    // -------------------------------------------------------------------------
    // Binary state numbers, a rising-edge count for the release and a step
    // count since the last release.

    bit model_reset    = 1'b1;
    int release_edges  = 0;
    int steps          = 0;
    int model_r        = 0;
    int model_f        = 0;

    function automatic logic [7:0] state_lines(int state);
        logic [7:0] lines;
        for (int line = 0; line < 8; line++)
            lines[line] = (line == state);
        return lines;
    endfunction

    // The Gray code changes one bit on every step, so its parity is the lowest
    // bit of the binary state number.
    function automatic logic state_chop(int state);
        return state[0];
    endfunction

    function automatic void model_assert_reset();
        model_reset   = 1'b1;
        release_edges = 0;
        steps         = 0;
        model_r       = 0;
        model_f       = 0;
    endfunction

    function automatic void model_rise();
        if (model_reset)
            return;
        if (release_edges < 2) begin
            release_edges++;
        end else begin
            model_r = (model_r + 1) % 8;
            steps++;
        end
    endfunction

    function automatic void model_fall();
        if (!model_reset && release_edges == 2)
            model_f = model_r;
    endfunction

    // -------------------------------------------------------------------------
    //  Checks
    // -------------------------------------------------------------------------

    int       checks   = 0;
    int       failures = 0;
    bit       checking = 1'b0;
    string    context_label = "start";
    bit [7:0] seen_r   = '0;
    bit [7:0] seen_f   = '0;

    function automatic void expect_true(bit condition, string message);
        checks++;
        if (condition)
            return;
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0d ns, %s: %s", $time, context_label, message);
    endfunction

    function automatic void check_copy(string copy, logic [7:0] lines, logic chop,
                                       int state, string when);
        expect_true($onehot(lines),
                    $sformatf("%s copy %s, lines %b are not one-hot", copy, when, lines));
        expect_true(lines == state_lines(state),
                    $sformatf("%s copy %s, lines %b, expected state %0d (%b)",
                              copy, when, lines, state, state_lines(state)));
        expect_true(chop == state_chop(state),
                    $sformatf("%s copy %s, chop %b, expected %b in state %0d",
                              copy, when, chop, state_chop(state), state));
    endfunction

    function automatic void sample(string when);
        if (!checking)
            return;
        check_copy("rising", st_r, chop_r, model_r, when);
        check_copy("falling", st_f, chop_f, model_f, when);
        if (!model_reset && release_edges == 2) begin
            seen_r[model_r] = 1'b1;
            seen_f[model_f] = 1'b1;
        end
    endfunction

    // -------------------------------------------------------------------------
    //  Clock and sampling
    // -------------------------------------------------------------------------
    // Samples fall 1 ns after each edge and 1 ns before the next one. Reset is
    // never moved within 1 ns of an edge.

    initial
        forever begin
            #LOW_NS;
            trig = 1'b1;
            model_rise();
            #HIGH_NS;
            trig = 1'b0;
            model_fall();
        end

    initial
        forever begin
            @(posedge trig);
            #1 sample("after the rising edge");
            #(HIGH_NS - 2) sample("before the falling edge");
            @(negedge trig);
            #1 sample("after the falling edge");
            #(LOW_NS - 2) sample("before the rising edge");
        end

    // -------------------------------------------------------------------------
    //  Reset and release
    // -------------------------------------------------------------------------

    // The offset is counted out in 1 ns steps because Verilator schedules a
    // variable delay as a possible #0 and warns.
    task automatic wait_level(bit high, int offset);
        if (high) @(posedge trig);
        else      @(negedge trig);
        repeat (offset) #1;
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        model_assert_reset();
        #1 sample("1 ns after reset is asserted");
    endtask

    function automatic void release_reset();
        rst_n = 1'b1;
        model_reset = 1'b0;
    endfunction

    // Apart from the model, the rising copy must leave state 0 on exactly the
    // third rising edge after release.
    task automatic check_release();
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge trig);
            #2;
            expect_true(st_r == state_lines(edge_count < 3 ? 0 : 1),
                        $sformatf("rising copy %b at rising edge %0d after release",
                                  st_r, edge_count));
        end
    endtask

    task automatic reach_state(bit high, int offset, int target);
        do
            wait_level(high, offset);
        while (!(release_edges == 2 && steps > 0 && model_r == target));
    endtask

    // -------------------------------------------------------------------------
    //  Sequence
    // -------------------------------------------------------------------------

    initial begin
        #2;
        assert_reset();
        checking = 1'b1;

        context_label = "first release";
        repeat (HOLD_PERIODS) @(posedge trig);
        wait_level(1'b0, 5);
        release_reset();
        check_release();

        context_label = "free run";
        repeat (FREE_PERIODS) @(posedge trig);

        // Reset in every state, asserted and released at both trig levels
        for (int target = 0; target < 8; target++)
            for (int assert_high = 0; assert_high < 2; assert_high++)
                for (int release_high = 0; release_high < 2; release_high++) begin
                    context_label = $sformatf("reset in state %0d at trig %s, released at trig %s",
                                              target, assert_high == 1 ? "high" : "low",
                                              release_high == 1 ? "high" : "low");
                    if (assert_high == 1) reach_state(1'b1, 2 + target % 4, target);
                    else                  reach_state(1'b0, 2 + target, target);
                    assert_reset();
                    repeat (HOLD_PERIODS) @(posedge trig);
                    if (release_high == 1) wait_level(1'b1, 3);
                    else                   wait_level(1'b0, 6);
                    release_reset();
                    check_release();
                end

        // Reset asserted again between release and the second rising edge
        context_label = "reset asserted again before the release is complete";
        wait_level(1'b0, 4);
        assert_reset();
        repeat (HOLD_PERIODS) @(posedge trig);
        wait_level(1'b0, 7);
        release_reset();
        wait_level(1'b1, 3);
        assert_reset();
        wait_level(1'b0, 5);
        release_reset();
        check_release();
        repeat (4) @(posedge trig);

        context_label = "end";
        expect_true(seen_r == 8'hff, $sformatf("rising copy visited states %b", seen_r));
        expect_true(seen_f == 8'hff, $sformatf("falling copy visited states %b", seen_f));

        $display("sequencer_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
