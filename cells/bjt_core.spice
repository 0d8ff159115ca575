* ------------------------------------------------------------------------------
*  bjt_core.spice    npn13G2 sensing core and CTAT transistor
* ------------------------------------------------------------------------------

.subckt bjt_core c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 vbe3 vss

* ------------------------------------------------------------------------------
*  Eight core units, two npn13G2 each
* ------------------------------------------------------------------------------
* The kit draws 10 % of area sigma for every instance, so two Nx = 1 emitters
* a unit halve the variance that DEM leaves as its second-order term and as
* the cross term with OP1's offset. Self-heating stays at the kit's default,
* which the extracted netlist also gets.
xq0a     c0 b0 vss vss  npn13G2 Nx=1
xq0b     c0 b0 vss vss  npn13G2 Nx=1
xq1a     c1 b1 vss vss  npn13G2 Nx=1
xq1b     c1 b1 vss vss  npn13G2 Nx=1
xq2a     c2 b2 vss vss  npn13G2 Nx=1
xq2b     c2 b2 vss vss  npn13G2 Nx=1
xq3a     c3 b3 vss vss  npn13G2 Nx=1
xq3b     c3 b3 vss vss  npn13G2 Nx=1
xq4a     c4 b4 vss vss  npn13G2 Nx=1
xq4b     c4 b4 vss vss  npn13G2 Nx=1
xq5a     c5 b5 vss vss  npn13G2 Nx=1
xq5b     c5 b5 vss vss  npn13G2 Nx=1
xq6a     c6 b6 vss vss  npn13G2 Nx=1
xq6b     c6 b6 vss vss  npn13G2 Nx=1
xq7a     c7 b7 vss vss  npn13G2 Nx=1
xq7b     c7 b7 vss vss  npn13G2 Nx=1

* ------------------------------------------------------------------------------
*  Q3, sixteen diode-connected units
* ------------------------------------------------------------------------------
* About 2.3 uA an emitter puts VBE3 on the target line, so its spread falls
* only with the count of separate instances, each with its own area draw.
xq3_0    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_1    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_2    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_3    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_4    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_5    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_6    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_7    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_8    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_9    vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_10   vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_11   vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_12   vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_13   vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_14   vbe3 vbe3 vss vss  npn13G2 Nx=1
xq3_15   vbe3 vbe3 vss vss  npn13G2 Nx=1

.ends bjt_core
