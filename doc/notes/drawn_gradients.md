# Gradient rows of the drawn core and resistors

## Method

The rows `core_gradient`, `core_gradient_reading` and `resistors_gradient`
judge the drawn blocks under a linear gradient. They replace the earlier rows
of the drawn blocks, which compared one capacitance-only extraction without
mismatch with itself and could not fail. All three run the command bench
`benches/drawn_gradient.py` at the configuration's three corners.

The bench reads every npn13G2 and rppd of the drawn GDS with
`benches/drawn_devices.py`, which runs inside `klayout -zz` and probes the
Metal1 of each terminal for its net. An extracted npn13G2 is placed by its
nets, because devices that share every net are interchangeable. An extracted
rppd is placed by walking its series chain from the named net whose name sorts
first, in both views. The bench then writes one copy of the extracted netlist
for each gradient and runs the block's deck on the netlist as extracted and on
every copy. The sign-off drops the instance parameters of an extracted
npn13G2, so the bench writes `dtemp` into its own copy.

The core takes a fixed gradient of 10 K/mm. This is a design assumption of
the project, for a power stage placed beside the sensor, and not a
measurement. It is applied along x, y and both diagonals (0, 45, 90 and 135
degrees from +x towards +y), with its zero at the centre of the array,
dummies included. A gradient per millimetre gives a Q3 drawn farther from the
core, or a larger array, a larger offset. The earlier gradient of 1 C between
the outermost devices shrank as the array grew, and the worse of an x and a y
gradient understated a diagonal one by up to a factor of 1.41.

The figure of `core_gradient` is the mean `dtemp` of the 16 npn13G2 of Q3
less the mean over the 16 npn13G2 of the eight core units, dummies left out,
read back from each copy. The row takes the value of largest magnitude over
the four directions, with its sign. It comes from the drawn positions alone,
so it is the same at every corner and does not depend on D. Its limit of
0.025 K is derived from the accuracy budget in the core's sign-off
configuration. The shift of the eight-state reading under the same gradients
is printed beside it and judged by `core_gradient_reading`.

The following table lists the rows.

| Row | Gradient | Written into the copy | Figure | Limit |
|---|---|---|---|---|
| `core_gradient` | 10 K/mm along 0, 45, 90 and 135 degrees | `dtemp` on each npn13G2 | Q3 less the core units, worst direction (K) | +-0.025 |
| `core_gradient_reading` | the same | the same | shift of the eight-state reading, D averaged over the states with alpha = 7.99, worst direction (C) | +-0.02 |
| `resistors_gradient` | 1 % of sheet resistance across the array, along x and y | `l` of each rppd scaled by 1 + s | shift of alpha at code 32, the worse of x and y (%) | +-0.03 |

Scaling `l` stands for a sheet gradient because the kit's rppd body is
rsh l/w while its heads are a fixed resistance for each width. A linear
gradient along a segment averages to its value at the segment's centre.

## Results

The drawings' figures come from `signoff run signoff/bjt_core.toml -j 2` and
`signoff run signoff/resistors.toml -j 2` of this revision, with their output
in a scratch folder, on the extracted layouts (capacitance only). The planted
slips' figures come from the fault checks of the same runs, which patch a
copy and simulate the row at all three corners. For the core slip, `signoff
sim` of a scratch copy with the patch applied gave the same figures and the
reading shift at each corner.

| Row | Layout | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| `core_gradient` (K) | drawn | 0.0000 | 0.0000 | 0.0000 | +-0.025 |
| `core_gradient` (K) | Q3 in the upper half | +0.1242 | +0.1242 | +0.1242 | +-0.025 |
| `core_gradient_reading` (C) | drawn | +0.0008 | +0.0010 | +0.0006 | +-0.02 |
| `core_gradient_reading` (C) | Q3 in the upper half | -0.0181 | -0.0293 | +0.0006 | +-0.02 |
| `resistors_gradient` (%) | drawn | +0.0166 | +0.0166 | +0.0166 | +-0.03 |
| `resistors_gradient` (%) | R_PTAT at slots 1 to 4 | +0.4637 | +0.4638 | +0.4638 | +-0.03 |

The common-centroid core has Q3 and every core unit centred on the array's
centre, so its offset is zero in every direction. Its reading shift of about
1 mC is a second-order term. Parallel units at slightly different
temperatures share their current unequally, so their common VBE is not quite
that of their mean temperature. The term grows about with the square of the
gradient, and it was 3 mC under the earlier 1 C across the array, which is
19 K/mm along x and 32 K/mm along y.

The planted slip gathers Q3 in the two upper rows, 12.42 um above the core
units' centroid. It reads +0.1242 K along y, +0.0878 K along both diagonals
and 0.0000 K along x, so the row fails at every corner by a factor of 5.
Its reading shift stays within 0.02 C at typical and fast_hot, so only
`core_gradient` catches it there.

### Q3 drawn farther away

A scratch copy of the tree outside the repository had the planted slip
applied and `layout/bjt_core.py` changed to place the two Q3 rows and the top
dummy row a further 20 um up, so Q3's centroid lay 32.42 um from the core
units'. It passed extraction and LVS in `signoff sim signoff/bjt_core.toml
core_gradient --corner typical` on the extracted layout, which read +0.3242 K
along y and +0.2292 K along both diagonals. The row's figure is 2.6 times the
planted slip's, as is the distance. The earlier bench read -0.093 C on the
same copy at typical, 1.6 times its -0.058 C for the planted slip, because
the array grew with Q3's distance and the gradient per micrometre shrank. The
copy's reading shift was -0.0474 C. DRC was not run on the copy, and the
change was not committed.

## Reading shift and D

Warming Q3 by 1 K moves the reading by D^2/(0.00125 T), and warming the core
units by 1 K moves it by D (1 - D)/(0.00125 T), with T in kelvin and VREF at
zero temperature coefficient. With the gradient's zero between Q3 and the
core, the reading shifts by about half the offset times (2D - 1). That
vanishes at D = 0.5, near 126 C, so at fast_hot the planted slip moves the
reading by 0.0006 C, as much as the drawing. The offset row does not depend on
D and fails the slip at fast_hot too.

## Resistors

`resistors_gradient` keeps its 1 % sheet gradient across the array, along x
and y. A gradient per millimetre from the same assumption would be the rppd's
temperature coefficient in the kit's model, 170 ppm/K, times 10 K/mm, which
is 0.17 %/mm or 0.027 % across the 156 um between the outermost segment
centres. Scaled from the run's 0.464 % under 1 %, the planted R_PTAT slip
would read about 0.012 % (estimated, not run). That is within the 0.03 %
limit, so the fault would no longer fail. The project has no source for a
larger gradient of sheet resistance per millimetre, and the row is left as
it was.

## KLayout exit code

A script run by `klayout -zz -r` that raises `SystemExit` with a message
exits with code 0. `benches/drawn_devices.py` therefore raises
`RuntimeError`, which exits with code 1. `layout/resistors.py` still ends with
`SystemExit` when the rppd PCell is missing, so only the `test -f` of the
Makefile, or a missing GDS, catches that case.
