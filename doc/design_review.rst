===========================
piazza-therm design review
===========================

1 Result
========

The plan of the sensor was reviewed before any circuit was drawn, by working
concrete cases through it: headroom, range, stability and start-up at the worst
corner, the sequences of the logic and the CPU time of the longest run. The
twelve findings that remained are listed below with the fix that went into the
plan and the test or run of this project that covers each one. A second review
of the plan for the later steps added R13 to R17 (section 4), the repairs
of the first cut are listed in section 5, and a third review of the landed
design and of the work beyond the specification added R18 to R32 (section 6),
and a fourth review of the landing of the robustness step added R33 to R47
(section 7).
A finding is
marked *covered* only where that test or run exists in the project now, and
*later* where its bench or part is still listed in ``signoff/pending``.

2 Findings
==========

The following table gives each finding with its failing case, its severity and
its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The accuracy budget reached 1.53 C at 125 C and left out that every
       bias current, Q3's included, scales as 1/rppd. With that factor the
       crossings of hbt bcs against res wcs and of hbt wcs against res bcs give
       +1.74 C and -1.86 C at 125 C after an R_BE trim.
     - blocks
     - Budget recomputed at the three corners. The crossings are run outside
       CI and listed, because an R_BE trim cannot correct a PTAT shift of VBE3.
     - ``accuracy`` row, reading bench at every corner: covered. Crossing runs
       of the reading bench (``make crossings``): covered, and the miss at
       fast_passives_high stands in ``signoff/pending``.
   * - R2
     - The dump node took 8 to 11 uA with nothing holding it, and a fixed park
       voltage against a window centre that moves with vdd gave 0.25 to
       0.5 C/V from 25 to 50 fF of bus.
     - blocks
     - P and C units dump to vss, N units to vdd. The idle bus parks on a
       self-biased replica node in the Schmitt trigger that follows the window
       centre. Each bus carries two minimum transmission gates and eight
       minimum role switches.
     - ``supply_sensitivity`` row, supply bench at every corner: covered.
   * - R3
     - The chopper follows the DEM state, so OP1 offset times core mismatch is
       not cancelled and grows with the offset: 0.112 C at 0 mV, 0.223 C at
       2 mV of offset sigma.
     - costs margin
     - Input pair of 360 um2 per device with long folding and mirror devices,
       core units of two npn13G2 each, and a mirror chopper, so the mirror's
       offset is chopped too (see R13).
     - ``untrimmed_spread`` row, mismatch bench over 30 samples: covered. Op-amp
       bench under the same samples: run while designing, figure in the
       datasheet.
   * - R4
     - The CTAT loop has gm_C*R_BE near 5 and the pole of R_BE. With the PTAT
       loop's compensation its phase margin is about 29 degrees.
     - blocks
     - Compensation outside the op-amp cell, 10 pF on VGP and 20 pF on VGC,
       both to vdd, a degenerated C group, and a 20 kOhm rppd in series with
       the VGC capacitor for a zero near 400 kHz (without it the loop bench
       read 45.0 degrees at typical).
     - ``stability_ctat`` and ``stability_ptat`` rows, loop bench in both
       chopper states of each op-amp at every corner: covered.
   * - R5
     - A one-hot register that loads 0x00 leaves no unit on a bus, so C_T,
       trig and the sequencer stop for good.
     - blocks
     - 3-bit Gray counter with combinational decode, so every register value
       drives exactly one line. Reset is asserted at once and released through
       two flops on trig.
     - Logic bench (``logic_bench`` row): covered. It holds reset in each of
       the eight states at both trig levels and checks the release on the
       second rising edge, and the Icarus reset test fails on any unknown
       output. The planted fault ``fault_logic`` clocks the falling copy on
       the rising edge. Start-up bench with reset released after the settling window: covered
       in part, because the release is not aimed at a trig edge yet.
   * - R6
     - The state stepped on the edge that connects the charge bus, so the C
       group moved while it fed C_T, about 0.016 C per ns of shifter skew.
     - costs margin
     - Two decoded copies. ``st_r`` steps the core, P and N groups and OP1's
       chopper on the rising edge of trig, ``st_f`` the C group and OP2's
       chopper on the falling edge.
     - ``accuracy`` row at every corner and the per-period spread of the
       function bench: covered.
   * - R7
     - At 125 C the eight off collector switches leak line A into line B in
       every state, which DEM cannot remove (0.13 C at 0.1 nA a switch).
     - costs margin
     - Collector switches of 0.3 um by 2 um and base switches of 0.3 um by
       4 um.
     - ``accuracy`` row at fast_hot and 125 C: covered.
   * - R8
     - The start-up figure used a 1 % band on I_PTAT while reset was released,
       so the chopper moved I_PTAT by 2*Vos/dVBE every period.
     - blocks
     - ``settle_us`` is taken with rst_n held low, released at 250 us.
       ``vce_max_v`` covers the whole run.
     - ``startup`` and ``npn_vce`` rows, start-up bench at every corner:
       covered.
   * - R9
     - The d_cosim bridges drive fixed levels whatever vdd_core does, so a late
       vdd_core was never simulated.
     - costs margin
     - Each d_cosim output drives a kit stdcell on vdd_core in the testbench.
       No core line is left fed by a source without a transistor on it.
     - Start-up bench with vdd_core 20 us after vdd, ``npn_vce`` row: covered.
   * - R10
     - The CPU budget left out the start-up bench and the planted faults, and
       the slowest corner's transient ran longer than 3 CPU minutes.
     - costs margin
     - Transients start from a converged operating point. The reading bench
       runs four transients a corner. Faults rerun short benches only.
     - CPU time of each whole-sensor transient and the CI duration, recorded
       in the README: covered.
   * - R11
     - A fixed stop time of 320 us holds fewer than nine edges once the period
       exceeds about 30 us.
     - cosmetic
     - Stop time set from the period estimated at the corner's temperature,
       supply and R*C corner: the first partial period, ten whole periods
       and a margin (see S2).
     - Readout tests that refuse seven to nine periods, ``cycle_time`` row at
       every corner: covered.
   * - R12
     - The +-0.8 C stretch row was judged at every corner, where the IS residual
       alone exceeds it.
     - cosmetic
     - Judged at typical over the model's mismatch samples.
     - Model bench, ``model_accuracy`` row (stretch, typical): covered.

3 Second review
===============

Two more cases were found by reading the plan and the specification after the
first cut was built. Each was run against the first cut: S2 held as stated,
and S1 held in part, because the first cut's bench already refused a final
value below 1 mV. The following table gives each with its failing case, its
severity, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - S1
     - The start-up figure measured settling against the value of I_PTAT at
       the end of the reset-held time. A loop that never leaves its
       zero-current state settles at once on its own leakage, and no figure
       asked for the periods after reset. The first cut's bench refused a
       final value below 1 mV: with the start-up pull-down cut in a copy of
       the bias cell it printed no ``settle_us`` at slow_cold (``signoff sim``
       of the start-up bench, schematic), so the row failed. A loop held at a partial current above 1 mV, or one that
       started only after reset, would still have passed.
     - costs margin
     - ``settle_us`` is measured against the live value: the mean voltage
       across R_PTAT over the first valid eight periods after reset is
       released. The bench fails unless those periods occur, read within
       +-6 C of the temperature, and the live value lies within 5 % of
       n*VT*ln 7.
     - ``startup`` row and the project's ``startup_first_reading`` row,
       start-up bench with ``benches/startup_post.py`` at every corner, and ``tests/test_startup_post.py`` on a dead loop, a
       late start and a stopped oscillator: covered. With the start-up
       pull-down cut as above, the new bench fails at slow_cold because no
       period follows the release. No planted fault cuts the start-up; the
       project's circuit fault defeats the vdd_core detector (R14).
   * - S2
     - The counter steps first on the third rising edge of trig after rst_n
       rises. Whole periods 1 and 2 run state 0 of the rising copy, and the
       charge phase of period 2 still uses state 0 of the falling copy. An
       average over periods 1 to 8 or 2 to 9 counts a state twice and misses
       another. The first cut's readout took the last eight periods of each
       record, which at slow_cold held only 8 or 9 whole periods in the first
       cut's last sign-off run (schematic): the
       function bench averaged periods 2 to 9 and the trimmed 125 C run of
       the reading bench periods 1 to 8.
     - costs margin
     - The first valid average covers whole periods 3 to 10 after rst_n
       rises, whole period 1 starting at the first rising edge of dcm_out
       after the release. The readout discards two whole periods and averages
       the next eight, and refuses a record with fewer than ten. Every
       whole-sensor transient runs for the first partial period, ten whole
       periods and a margin. The README states the rule for the user.
     - Rows ``dem_window_rising``, ``dem_window_falling_charge`` and
       ``dem_window_falling_discharge`` of the project's configuration: the
       function bench records the decoded state lines, and
       ``benches/function_post.py`` counts the distinct states that the
       averaged periods ran, 8 of 8 in each group at every corner in the
       sign-off run of this revision (schematic). Readout
       tests on ten, nine, eight and seven periods and on twelve unequal
       periods, and tests of the count on periods 1 to 8 (7, 6 and 7 states)
       and on a stuck counter: covered.

4 Second review of the plan
===========================

The plan's later steps were read once more, with the first cut's measured
figures at hand. The following table gives each finding with its failing case,
its severity, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R13
     - Q3 at half its current density lowers VBE3 by VT ln 2, a PTAT shift
       that no R_BE trim removes (about +3.5 C at 125 C). The first cut's
       +0.173 C mean over the mismatch samples may be the second-order DEM
       term, which transients carry too.
     - blocks
     - Q3 stays at about 2.3 uA an emitter with sixteen units, and each core
       unit is two npn13G2. The mismatch bench without mismatch read
       -0.021 C on the first cut against a sample mean of +0.173 C, and
       -0.081 C on this revision against a sample mean of +0.036 C, so the
       second-order term fell from +0.19 C to +0.12 C. A further 0.19 C of
       sigma was found in the op-amps' unchopped mirror, which now has its
       own chopper.
     - ``untrimmed_spread`` row with both mean - 3 sigma and mean + 3 sigma:
       -0.580 C and +0.652 C over 30 samples, sigma 0.205 C (mismatch
       bench, typical, extracted core and resistors): covered.
   * - R14
     - A vdd_core detector that lets go before a shifter can flip its latch
       leaves the lines in no state on a slow ramp or a sag, and the array
       draws about 4.7 mA.
     - blocks
     - ``core_detect``: a replica of a shifter's input device (a string of 20
       n-devices) against a replica of its load holds the shifters in state 0
       until vdd_core is 57 to 68 mV above a shifter's flip level at the three
       corners, and asserts again 33 to 49 mV above it. A shifter flips at 0.98 V at worst
       (ss, 3.6 V, -40 C), and the detector lets go below 1.08 V at every
       point tried.
     - ``core_absent_current`` and ``core_absent_reading`` rows of the
       project, core_absent bench at every corner, and the planted fault
       ``fault_circuit``, which leaves the shifters' force inputs undriven
       and fails the current row with 4.5 to 5.5 mA: covered.
   * - R15
     - The extracted npn13G2 carry the kit's default self-heating, which the
       schematic had switched off, so the extracted start-up and slow_cold
       runs might stall.
     - blocks
     - The kit's default self-heating in every npn13G2 of the sensor. The
       op-amp bench's own input diodes, which only stand in for the core's
       lines, keep it off for their operating point. Two effects of the
       extracted core were found and noted: its dummies force gmin stepping
       in every DC operating point, so the DC testbench starts them off, and
       the transients need the 100 ns largest step.
     - Start-up, function and reading benches at slow_cold on the extracted
       core in the sign-off run: covered.
   * - R16
     - The start-up and reading time-outs exceeded CI's 120-minute limit, so a
       stall would end the job without a verdict.
     - costs margin
     - Every time-out is under 60 minutes. The reading bench chooses its trim
       code from DC runs over the eight states at 27 C and runs its three
       trimmed transients side by side.
     - Time-outs in the configuration; CI duration recorded in the README:
       covered.
   * - R17
     - signoff loads the kit's mismatch libraries only for rows with samples,
       so the model's block runs would draw no mismatch.
     - blocks
     - The model bench runs its own fixed-seed block decks with the mismatch
       libraries and prints the sigmas it used.
     - Model bench: covered. It prints the eleven sigmas it used, from ten
       seeds of its own block testbench with the kit's mismatch sections, and
       its 200 samples give ``model_accuracy``.

5 Repairs of the first cut
==========================

The following table gives the faults found in the first cut itself and their
repair.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Repair
   * - A script wrote three of the cells, although the sensor is hand-written
       SPICE.
     - The script was removed, and ``bjt_core``, ``core_switch`` and
       ``source_array`` are hand-written sources.
   * - The mismatch bench carried its own copy of the top netlist, so a change
       to the top did not reach the mismatch row.
     - The analog sensor is one subcircuit, ``sensor``, which the top netlist
       and every DC testbench instantiate. Its op-amp outputs and gate lines
       are separate ports, joined in the top netlist, so the loop bench can
       insert its probe between them.
   * - The sequencer check deck ran in no bench and no target.
     - It was removed. The logic bench, a Verilator testbench around a
       reference model and an Icarus reset test, now checks the sequencer.
   * - On a machine whose ``python3`` is Debian's own, CI stopped at
       ``pip install``.
     - ``make`` creates a virtual environment under ``build/`` for the posts,
       the command benches and the tests, and ``.ci/run`` installs missing
       tools from Debian's packages.

6 Third review
==============

The landed design, its verification and the plan beyond the specification
were read once more, by reading and arithmetic. The following table gives
each finding with its failing case, its severity, its fix or the step that
will carry it, and the test or run that covers it. The figures come from the
sign-off run of this revision and from the runs named, all on the schematic
with the extracted core and resistors.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R18
     - The core_absent bench held vdd_core low for 28 us while the first
       trigger edge comes 90 to 185 us after vdd, so its 65 uA at typical
       missed the C group (77.1 uA running), and a 50 us ramp is no soft
       start.
     - costs margin
     - The bench starts from the running sensor and removes vdd_core at
       0.2 us, because no operating point with vdd present and vdd_core at
       0 V converged. It holds 0 V and then 0.75 V for at least four trigger
       edges each (the post reports the count, and an empty hold fails), and
       takes the mean vdd current over whole periods. A 1 ms ramp runs on
       the detector and the 24 shifters, loaded by their switch gates,
       without the sensor.
     - ``core_absent_current`` at every corner: 77.4, 58.9 and 105.7 uA
       (typical, slow_cold, fast_hot). ``core_ramp_lines`` at slow_cold in
       CI and ``make core_ramp`` at all three corners: no sample without
       exactly one line high, release at 0.952, 1.000 and 0.875 V. The
       planted fault ``fault_circuit`` (detector output misnamed) now fails
       the ramp row, so it reruns no whole-sensor transient: covered.
   * - R19
     - ``core_unit_match`` and ``resistors_alpha`` ran an identical
       capacitance-only extraction without mismatch and could not fail.
     - blocks
     - Gradient rows by drawn position, with dtemp written per npn13G2 from
       the GDS and each rppd scaled by a 1 % linear sheet gradient. The core's
       row became a fixed gradient per millimetre with Q3's temperature as its
       figure (R38).
     - ``core_gradient`` and ``core_gradient_reading`` (R38), and
       ``resistors_gradient`` (0.017 %, limit 0.03 %) with
       ``ptat_segments_at_one_end`` (0.464 %); both slips pass LVS: covered.
   * - R20
     - After the first release a droop that crosses the detector's
       assertion forces state 0 and trim code 0, about 6 C low for that
       period, and under mismatch replaces a DEM state in every average that
       spans it.
     - costs margin
     - Freeze first, force after a 1 us deglitch, trim never rewritten. Not
       built: three attempts lost the whole-sensor operating point at
       slow_cold (design note on the detector's freeze).
     - Open, in ``signoff/pending`` as ``core_detect_freeze``. The sag rows
       hold with the landed detector.
   * - R21
     - The NAND latch holds trig and trig_b high together for one gate
       delay, so C_T meets the park node through both buses at each
       crossing.
     - cosmetic
     - C_T's width is a parameter of ``sensor``, and the function bench runs
       C_T doubled against its own run, which halves every charge-domain
       error.
     - ``ct_doubling`` at fast_hot, where ``make disturbances`` found the
       largest shift of the three corners: -0.032 C (typical -0.019 C,
       slow_cold -0.015 C), limit 0.05 C: covered.
   * - R22
     - OP1 senses line A through the base switch that carries the base
       current, about 0.1 % of dVBE and supply dependent.
     - costs margin
     - Carried by the step of the PTAT-acting trim mode and the current-free
       sense switch.
     - ``supply_sensitivity`` at every corner (0.143 C/V at slow_cold on
       this revision): later.
   * - R23
     - The flow's count subtracted 15 density errors and claimed that only
       the chip's fill could meet them, while the stock fill step was off.
     - blocks
     - The flow runs its fill with densities of the project's own, the
       kit's Activ and GatPoly filler on the final GDS, and counts every
       rule of the deck. Setup and hold are timed at both corners.
     - ``flow_violations`` 0 with every rule counted, and the project's
       ``flow_setup_fast`` and ``flow_hold_slow`` rows: covered.
   * - R24
     - The planted fault said to move the model failed only the op-amp gain
       row, and the model stored a gain it never used.
     - blocks
     - The model takes the op-amps' input error at their output level, which
       holds their gain, and prints the gain only. The folding-chopper fault
       stops the model bench with an error, so a second circuit fault (Q3's
       bias legs at the P unit's width) moves the model.
     - ``model_nominal_accuracy`` at every corner and
       ``model_nominal_accuracy_fast_hot``, which ``fault_circuit_model``
       fails (6.05 C against 1.5 C, one run of the patched copy): covered.
   * - R25
     - The start-up post refused a reading more than 6 C off and then printed
       nothing.
     - cosmetic
     - Posts print every figure. The live value against n*VT*ln 7 became a
       row of its own.
     - ``startup_first_reading`` and ``startup_live_value`` at every corner:
       covered.
   * - R26
     - The per-period spread stood beside one averaged figure only.
     - cosmetic
     - The generated results and characteristics tables read each run's
       spread from its bench log and put it beside the averaged figure.
     - ``make results`` on the sign-off run, with tests on a recorded run:
       covered.
   * - R27
     - Notes and documents disagreed on the CI build's speed, the time-outs
       and the noise per corner.
     - cosmetic
     - Each figure is stated once and names its run.
     - README and datasheet of this revision: covered.
   * - R28
     - The robustness cases as first planned would add about 1,100
       CPU-minutes of CI.
     - blocks
     - Each case runs at one corner inside a bench that already runs there
       (the disturbances in the function bench), the core-rail fault reruns
       the ramp bench of the detector and shifters alone, and the start-up
       bench releases reset at 200 us.
     - CPU time and wall time of the clean-clone ``.ci/run`` recorded in
       the README: covered.
   * - R29
     - A curvature correction by VBE3 - VBE_x multiplies Q3's error by 1.45
       and adds VBE_x's own.
     - blocks
     - Carried by the step of curvature correction, compared in the model
       first.
     - Later.
   * - R30
     - A droop hysteresis of 100 mV would put the assertion below the
       shifters' worst flip level.
     - blocks
     - The landed hysteresis of 20 to 27 mV stays, with the assertion above
       the worst flip level (0.931 V at slow_cold).
     - ``core_sag_lines``, ``core_sag_current`` and ``core_sag_steps`` at
       slow_cold (0 bad samples, 63.9 uA), and the planted fault
       ``fault_circuit_sag`` (twelve devices shorted, 1721 bad samples and
       149.6 uA in one run of the patched copy): covered.
   * - R31
     - A droop row on a sensor without mismatch cannot fail.
     - blocks
     - The droop run's state sequence is applied to the per-state readings
       of the widest fixed-seed mismatch sample (``make core_droop``).
     - See the datasheet for the recorded figure: covered outside CI.
   * - R32
     - Gradient rows cannot fail on the source array, the trigger or the
       op-amp's reading.
     - blocks
     - Rows where each drawing can move its figure, when those blocks are
       drawn.
     - Later.

7 Fourth review
===============

The landing of the robustness step was read once more, by reading and
arithmetic and with runs of scratch copies. The following table gives each
finding with its failing case, its severity, its fix or the step that will
carry it, and the test or run that covers it. Figures are from the runs
named, on the schematic with the extracted core and resistors.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R33
     - The whole-sensor operating point converged only through dynamic gmin
       stepping, and three versions of the detector's freeze lost it at
       slow_cold.
     - blocks
     - The drawn core's dummies start off, and every whole-sensor bench
       solves a start testbench first (every block on held lines) whose node
       voltages become its nodesets; the whole-sensor operating point then
       runs direct Newton alone (design note on the whole-sensor operating
       point).
     - The function bench's run logs of the sign-off run of cad5172 at typical,
       slow_cold and fast_hot hold no note of gmin or source stepping, and
       ``optran 1 0 0`` leaves direct Newton as its only method. A scratch
       copy with one extra inverter on the detector's output converged the
       same way at the three corners (design note on the whole-sensor
       operating point): covered.
   * - R34
     - Under a 50 mV ripple on vdd the transient stopped with 'timestep too
       small' in an npn13G2 of the core at some frequencies, and the
       1.1 MHz row ran at a tolerance of its own.
     - blocks
     - Every whole-sensor transient takes a largest step of 50 ns in place
       of 100 ns at the sign-off's reltol = 1e-4, and the start-up
       testbench solves with KLU in place of the sparse solver. The 1.1 MHz
       row has no tolerance of its own (design note on ripple and the time
       step). Looser tolerances stopped runs, so none is cheaper.
     - ``make ripple_sweep`` of revision 59d99c9 finished all eighteen runs
       (eight frequencies from 10 kHz to 2 MHz and the clean run, at
       typical and slow_cold), largest shift +0.047 C; the clean readings
       of ``make disturbances`` lie within 0.0003 C of b8e4fdc's at the
       three corners (design note on ripple and the time step): covered.
   * - R35
     - The re-assert level of the detector lies about 13 +- 5.5 mV above the
       highest of 24 shifter flip levels at ff, 3.0 V, -40 C, and the release
       near 1.068 V at mean + 3 sigma at ss, 3.6 V, -40 C.
     - costs margin
     - Carried by the step of the core-rail margins.
     - Later.
   * - R36
     - No bench powers vdd up while vdd_core is absent.
     - costs margin
     - Carried by the step of the core-rail margins.
     - Later.
   * - R37
     - The flow's DRC ran the platform's minimal deck (about 77 rules) while
       the count claimed every rule of the kit's deck.
     - cosmetic
     - ``flow/config.mk`` sets the kit's whole deck, and ``flow/run.py``
       adds up the parts of a rule that the deck checks in several parts.
     - ``flow_violations``: 491 rules listed, 0 errors in one ``make flow``
       run (note on the fill of the sequencer's block): covered.
   * - R38
     - The core's gradient row scaled 1 C between the outermost devices, so a
       Q3 drawn farther away or a larger array read no worse, x and y alone
       understated a diagonal, and the D-weighted figure could not see Q3 at
       fast_hot.
     - costs margin
     - A fixed 10 K/mm in x, y and both diagonals, and Q3's temperature
       against the mean of the core units in kelvin as the row's figure at
       every corner, the reading shift beside it as a row of its own.
     - ``core_gradient``: drawing 0.000 K, planted slip +0.124 K at all
       three corners (limit 0.025 K); a scratch copy with Q3 a further 20 um
       away read +0.324 K (note on the gradient rows): covered.
   * - R39
     - The generated tables listed two rows that the configuration no longer
       has and lacked fourteen, and documents gave an earlier revision's
       figures as this one's.
     - cosmetic
     - ``tests/test_tables.py`` fails when a generated table's rows differ
       from the configurations' rows, and the tables are regenerated from
       the sign-off run they name.
     - That pytest: covered.
   * - R40
     - A planted fault's comment claimed a second failing row that no entry
       checks and a hysteresis that was never measured.
     - cosmetic
     - The comments of ``core_detect_hysteresis_wide`` and
       ``core_q3_to_one_side`` claim only what their entries check.
     - The fault entries: covered.
   * - R41
     - The trigger's lower threshold follows the P units' current, so OP1's
       chopper steps move it each period, which the DC mismatch bench cannot
       see.
     - cosmetic
     - None needed. In four fixed-seed mismatch samples at typical, run as
       whole-sensor transients with the sensor first in the netlist so that
       the DC bench and the transient draw the same sample, transient less
       DC read +0.047, +0.047, +0.056 and +0.054 C against +0.045 C without
       mismatch, and the per-period spreads were 6 to 11 % wider. The
       eight-period average holds within 0.01 C.
     - The run of a scratch copy recorded in the review; not rerun in this
       project.
   * - R42
     - Nothing tells the controller's timer which averages span an assertion
       of the detector or the first periods after reset.
     - costs margin
     - Carried by the step of ``dcm_valid``.
     - Later.
   * - R43
     - A ``dcm_valid`` sampled by trig flops misses an assertion between two
       edges.
     - blocks
     - Carried by the step of ``dcm_valid``: an asynchronous clear released
       through two trig flops.
     - Later.
   * - R44
     - A frozen shifter latch holding a high output keeps it only about 4 us
       at fast_hot.
     - blocks
     - Carried by the step of the detector's freeze: the trim lines are
       forced after the deglitch like the state lines.
     - Later.
   * - R45
     - The margin figures as first written took the re-assert level against
       a nominal shifter and named one remedy for both rows.
     - blocks
     - Carried by the step of the core-rail margins, as R35.
     - Later.
   * - R46
     - A sag dwelling 10 mV either side of the detector's re-assert level
       cannot fail on a nominal sensor.
     - blocks
     - Carried by the step of the core-rail margins: margin rows judge the
       band, the sag rows the forced state.
     - Later.
   * - R47
     - The work as first cut did not fit the CI budget of 180 CPU-minutes.
     - blocks
     - The work is split into three steps, each with its CPU allotment. The
       start testbenches and the 50 ns step of R34 left the sign-off at
       169.5 CPU-minutes (``make signoff`` of cad5172) and the clean-clone
       ``.ci/run`` of 387a419 at 170.7 CPU-minutes and 1622 s on 8 cores,
       so this step frees none for the later ones.
     - The CPU times are recorded in the README, section 7. Open: the aim
       of 120 CPU-minutes is not met.
