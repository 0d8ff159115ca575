# Readout window included the reset periods

## Symptom

A second review of the plan pointed out that the first eight periods after
reset repeat one DEM state and miss another. The first cut's records showed
it: in the last sign-off run of the first cut (schematic), at slow_cold the
function bench's record held nine whole periods, so the
readout's last eight were periods 2 to 9, and the trimmed 125 C run of the
reading bench held eight, so it averaged periods 1 to 8. No row failed,
because the corner runs have no mismatch for DEM to cancel.

## Cause

The reset synchroniser releases the counter on the second rising edge of
trig after rst_n rises, and the counter first steps on the third. Whole
periods 1 and 2 both run state 0 of the rising copy. A period charges with
the falling copy's state of the period before, so the charge phase of
period 2 still runs state 0 of the falling copy too. The readout took the last
eight periods of whatever the record held, and each bench's stop time was
eleven periods of an estimate that ran up to 12 % short at slow_cold and 125 C.

## Fix

The first valid average covers whole periods 3 to 10, whole period 1 starting
at the first rising edge of dcm_out after rst_n rises. The readout discards two
whole periods after the skipped time, averages the next eight and refuses a
record with fewer than ten. The stop time of every whole-sensor transient is
11.7 periods of a period estimate fitted to the first-cut runs, within 3 % of
each of them, which leaves at least 10.3 whole periods after the first rise.
