// -----------------------------------------------------------------------------
//  sequencer_cosim.sv    sequencer behind vector ports for d_cosim
// -----------------------------------------------------------------------------

// vlnggen orders ports by its own rules, so the wrapper exposes exactly one
// input vector and one output vector. d_cosim connects bit 0 of its port list
// to the most significant bit of each vector.
module sequencer_cosim (
    input  logic [1:0]  in,
    output logic [17:0] out
);

    sequencer core (
        .trig   (in[0]),
        .rst_n  (in[1]),
        .st_r   (out[7:0]),
        .chop_r (out[8]),
        .st_f   (out[16:9]),
        .chop_f (out[17])
    );

endmodule
