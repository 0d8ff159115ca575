// -----------------------------------------------------------------------------
//  sequencer.sv    eight-state DEM and chopping sequencer
// -----------------------------------------------------------------------------

module sequencer (
    input  logic       trig,
    input  logic       rst_n,
    output logic [7:0] st_r,
    output logic       chop_r,
    output logic [7:0] st_f,
    output logic       chop_f
);

    logic [1:0] reset_sync;
    logic       run;
    logic [2:0] gray_r;
    logic [2:0] gray_f;

    function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], ^gray};
    endfunction

    function automatic logic [2:0] binary_to_gray(input logic [2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // -------------------------------------------------------------------------
    //  Reset synchroniser
    // -------------------------------------------------------------------------
    // Assertion is asynchronous. Release waits for two rising edges of trig,
    // so the counter never sees reset removed close to its own clock edge.
    always_ff @(posedge trig or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // -------------------------------------------------------------------------
    //  State registers
    // -------------------------------------------------------------------------
    always_ff @(posedge trig or negedge run)
        if (!run) gray_r <= 3'b000;
        else      gray_r <= binary_to_gray(gray_to_binary(gray_r) + 3'd1);

    always_ff @(negedge trig or negedge run)
        if (!run) gray_f <= 3'b000;
        else      gray_f <= gray_r;

    // -------------------------------------------------------------------------
    //  Decode
    // -------------------------------------------------------------------------
    // Every 3-bit value maps to one binary state, so exactly one line is high
    // whatever the register holds.
    assign st_r   = 8'b1 << gray_to_binary(gray_r);
    assign st_f   = 8'b1 << gray_to_binary(gray_f);
    assign chop_r = ^gray_r;
    assign chop_f = ^gray_f;

endmodule
