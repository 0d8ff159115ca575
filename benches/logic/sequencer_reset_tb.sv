// -----------------------------------------------------------------------------
//  sequencer_reset_tb.sv    sequencer reset from unknown registers
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int HIGH_NS     = 7;
    localparam int LOW_NS      = 13;
    localparam int UNITS       = 3;
    localparam int MAX_REPORTS = 40;

    localparam int RELEASE_NS  = 145;
    localparam int STEP_NS     = 193;
    localparam int END_NS      = 300;

    logic             trig = 1'b0;
    logic [UNITS-1:0] rst_n;
    logic [7:0]       st_r   [UNITS];
    logic             chop_r [UNITS];
    logic [7:0]       st_f   [UNITS];
    logic             chop_f [UNITS];

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        sequencer dut (
            .trig   (trig),
            .rst_n  (rst_n[unit]),
            .st_r   (st_r[unit]),
            .chop_r (chop_r[unit]),
            .st_f   (st_f[unit]),
            .chop_f (chop_f[unit])
        );
    end

    always begin
        #LOW_NS  trig = 1'b1;
        #HIGH_NS trig = 1'b0;
    end

    // Unit 0 is reset before the first edge of trig, units 1 and 2 after two
    // periods of clocking unknown registers, at trig low and at trig high.
    function automatic int assert_ns(int unit);
        case (unit)
            0:       return 5;
            1:       return 44;
            default: return 56;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    //  Checks
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    function automatic void expect_true(bit condition, int unit, string message);
        checks++;
        if (condition)
            return;
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0d ns, unit %0d: %s", $time, unit, message);
    endfunction

    function automatic void check_known(int unit);
        expect_true(!$isunknown(st_r[unit]), unit, $sformatf("st_r is %b", st_r[unit]));
        expect_true(!$isunknown(chop_r[unit]), unit, $sformatf("chop_r is %b", chop_r[unit]));
        expect_true(!$isunknown(st_f[unit]), unit, $sformatf("st_f is %b", st_f[unit]));
        expect_true(!$isunknown(chop_f[unit]), unit, $sformatf("chop_f is %b", chop_f[unit]));
    endfunction

    function automatic void check_state(int unit, logic [7:0] lines_r, logic [7:0] lines_f);
        expect_true(st_r[unit] === lines_r, unit,
                    $sformatf("st_r is %b, expected %b", st_r[unit], lines_r));
        expect_true(chop_r[unit] === ^(lines_r & 8'b1010_1010), unit,
                    $sformatf("chop_r is %b with st_r %b", chop_r[unit], lines_r));
        expect_true(st_f[unit] === lines_f, unit,
                    $sformatf("st_f is %b, expected %b", st_f[unit], lines_f));
        expect_true(chop_f[unit] === ^(lines_f & 8'b1010_1010), unit,
                    $sformatf("chop_f is %b with st_f %b", chop_f[unit], lines_f));
    endfunction

    // Without unknown registers at the start the test would prove nothing.
    function automatic void check_unknown(int unit);
        expect_true($isunknown({st_r[unit], chop_r[unit], st_f[unit], chop_f[unit]}), unit,
                    "outputs are known before reset, so the registers did not start unknown");
    endfunction

    // -------------------------------------------------------------------------
    //  Reset of each unit
    // -------------------------------------------------------------------------
    // rst_n starts unknown, so its first assertion is an x to 0 edge.

    for (genvar unit = 0; unit < UNITS; unit++) begin : resets
        initial begin
            #(assert_ns(unit) - 1) check_unknown(unit);
            #1 rst_n[unit] = 1'b0;
            #1 sample_unit(unit);
            #(RELEASE_NS - 1 - assert_ns(unit)) rst_n[unit] = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    //  Sampling
    // -------------------------------------------------------------------------
    // Each unit is sampled 1 ns after its assertion and then 1 ns after and
    // 1 ns before every edge of trig. State 0 holds until the third rising
    // edge after release, and state 1 follows on both copies.

    function automatic void sample_unit(int unit);
        check_known(unit);
        if ($time < STEP_NS)
            check_state(unit, 8'b0000_0001, 8'b0000_0001);
        else if ($time < STEP_NS + HIGH_NS)
            check_state(unit, 8'b0000_0010, 8'b0000_0001);
        else if ($time < STEP_NS + HIGH_NS + LOW_NS)
            check_state(unit, 8'b0000_0010, 8'b0000_0010);
    endfunction

    function automatic void sample();
        for (int unit = 0; unit < UNITS; unit++)
            if ($time > assert_ns(unit))
                sample_unit(unit);
    endfunction

    always @(trig) begin
        #1 sample();
        #((trig ? HIGH_NS : LOW_NS) - 2) sample();
    end

    initial begin
        #END_NS;
        $display("sequencer_reset_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
