* ------------------------------------------------------------------------------
*  sequencer.inc    sequencer in d_cosim with core-rail buffers
* ------------------------------------------------------------------------------

.subckt sequencer_io trig rst_n
+ st_r0 st_r1 st_r2 st_r3 st_r4 st_r5 st_r6 st_r7 chop_r
+ st_f0 st_f1 st_f2 st_f3 st_f4 st_f5 st_f6 st_f7 chop_f
+ vdd_core vss

* ------------------------------------------------------------------------------
*  Inputs
* ------------------------------------------------------------------------------
a_in [rst_n trig] [d_rst_n d_trig] seq_in
.model seq_in adc_bridge in_low={0.45*vdd_core} in_high={0.55*vdd_core}

* ------------------------------------------------------------------------------
*  Logic
* ------------------------------------------------------------------------------
* d_cosim takes the most significant bit of each vector first, so the lists
* below run from in[1] (rst_n) and out[17] (chop_f) downwards. Run one
* instance and one transient per ngspice process, because the library keeps
* its output history in static storage and a second run starts from stale
* outputs. The delay stands for clock to output and the decode gates.
a_logic [d_rst_n d_trig]
+ [d_chop_f d_st_f7 d_st_f6 d_st_f5 d_st_f4 d_st_f3 d_st_f2 d_st_f1 d_st_f0
+  d_chop_r d_st_r7 d_st_r6 d_st_r5 d_st_r4 d_st_r3 d_st_r2 d_st_r1 d_st_r0] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=0.5n

* ------------------------------------------------------------------------------
*  Outputs
* ------------------------------------------------------------------------------
* Edges and source resistance are chosen near those of an X1 core cell. The
* kit cell then sets the real levels, so every line is low when vdd_core is
* absent. Line 0 of each copy comes inverted from the wrapper and passes an
* inverter, so the operating point, where d_cosim still drives zeros, sees
* state 0.
.model seq_out dac_bridge out_low=0 out_high={vdd_core} t_rise=100p t_fall=100p

a_st_r0  [d_st_r0 ] [a_st_r0 ] seq_out
a_st_r1  [d_st_r1 ] [a_st_r1 ] seq_out
a_st_r2  [d_st_r2 ] [a_st_r2 ] seq_out
a_st_r3  [d_st_r3 ] [a_st_r3 ] seq_out
a_st_r4  [d_st_r4 ] [a_st_r4 ] seq_out
a_st_r5  [d_st_r5 ] [a_st_r5 ] seq_out
a_st_r6  [d_st_r6 ] [a_st_r6 ] seq_out
a_st_r7  [d_st_r7 ] [a_st_r7 ] seq_out
a_chop_r [d_chop_r] [a_chop_r] seq_out
a_st_f0  [d_st_f0 ] [a_st_f0 ] seq_out
a_st_f1  [d_st_f1 ] [a_st_f1 ] seq_out
a_st_f2  [d_st_f2 ] [a_st_f2 ] seq_out
a_st_f3  [d_st_f3 ] [a_st_f3 ] seq_out
a_st_f4  [d_st_f4 ] [a_st_f4 ] seq_out
a_st_f5  [d_st_f5 ] [a_st_f5 ] seq_out
a_st_f6  [d_st_f6 ] [a_st_f6 ] seq_out
a_st_f7  [d_st_f7 ] [a_st_f7 ] seq_out
a_chop_f [d_chop_f] [a_chop_f] seq_out

r_st_r0  a_st_r0  b_st_r0  2k
r_st_r1  a_st_r1  b_st_r1  2k
r_st_r2  a_st_r2  b_st_r2  2k
r_st_r3  a_st_r3  b_st_r3  2k
r_st_r4  a_st_r4  b_st_r4  2k
r_st_r5  a_st_r5  b_st_r5  2k
r_st_r6  a_st_r6  b_st_r6  2k
r_st_r7  a_st_r7  b_st_r7  2k
r_chop_r a_chop_r b_chop_r 2k
r_st_f0  a_st_f0  b_st_f0  2k
r_st_f1  a_st_f1  b_st_f1  2k
r_st_f2  a_st_f2  b_st_f2  2k
r_st_f3  a_st_f3  b_st_f3  2k
r_st_f4  a_st_f4  b_st_f4  2k
r_st_f5  a_st_f5  b_st_f5  2k
r_st_f6  a_st_f6  b_st_f6  2k
r_st_f7  a_st_f7  b_st_f7  2k
r_chop_f a_chop_f b_chop_f 2k

x_st_r0  st_r0  b_st_r0  vdd_core vss sg13g2_inv_1   $ line 0 arrives inverted
x_st_r1  st_r1  b_st_r1  vdd_core vss sg13g2_buf_1
x_st_r2  st_r2  b_st_r2  vdd_core vss sg13g2_buf_1
x_st_r3  st_r3  b_st_r3  vdd_core vss sg13g2_buf_1
x_st_r4  st_r4  b_st_r4  vdd_core vss sg13g2_buf_1
x_st_r5  st_r5  b_st_r5  vdd_core vss sg13g2_buf_1
x_st_r6  st_r6  b_st_r6  vdd_core vss sg13g2_buf_1
x_st_r7  st_r7  b_st_r7  vdd_core vss sg13g2_buf_1
x_chop_r chop_r b_chop_r vdd_core vss sg13g2_buf_1
x_st_f0  st_f0  b_st_f0  vdd_core vss sg13g2_inv_1   $ line 0 arrives inverted
x_st_f1  st_f1  b_st_f1  vdd_core vss sg13g2_buf_1
x_st_f2  st_f2  b_st_f2  vdd_core vss sg13g2_buf_1
x_st_f3  st_f3  b_st_f3  vdd_core vss sg13g2_buf_1
x_st_f4  st_f4  b_st_f4  vdd_core vss sg13g2_buf_1
x_st_f5  st_f5  b_st_f5  vdd_core vss sg13g2_buf_1
x_st_f6  st_f6  b_st_f6  vdd_core vss sg13g2_buf_1
x_st_f7  st_f7  b_st_f7  vdd_core vss sg13g2_buf_1
x_chop_f chop_f b_chop_f vdd_core vss sg13g2_buf_1

.ends sequencer_io
