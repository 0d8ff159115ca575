R_PTAT and R_BE with its trim switches against code and temperature
* ------------------------------------------------------------------------------
*  resistors.sp    resistor and trim characteristics for the model
* ------------------------------------------------------------------------------
* Each resistor carries its current at 27 C, with line B and the trim lines
* at their levels in the sensor. The held lines also set the trim code.

xres   node_bp line_b rbe_top tap6 tap5 tap4 tap3 tap2 tap1 0  resistors
xtrim  tap6 tap5 tap4 tap3 tap2 tap1 tr_b5 tr_b4 tr_b3 tr_b2 tr_b1 tr_b0 0  trim_switch

iptat  0 node_bp 1.0u
vlineb line_b 0 0.614
ictat  0 rbe_top 1.67u

.include $ROOT/benches/held_lines.inc

.control
set num_threads=1
set appendwrite
let code = 0
while code lt 64
  alterparam trim_code = $&code
  reset
  dc temp -40 125 5
  let r_ptat = (v(node_bp) - v(line_b))/1.0u
  let r_be = v(rbe_top)/1.67u
  let codes = 0*r_be + code
  wrdata resistors.txt v(celsius) codes r_ptat r_be
  let code = code + 1
end
echo "resistor_codes = $&code"
.endc
