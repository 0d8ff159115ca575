# Core height under the power ring's minimum

## 1 Failure

With a core area of 20.16 to 120.96 um in both directions, the floorplan step of the stock flow warned that the core's lower left corner was snapped from (20.16, 20.16) to (20.16, 22.68). The core was then 98.28 um high, under the 100 um that the platform's power ring needs.

## 2 Cause

The floorplan moves the core's corners onto whole rows of 3.78 um from the die's origin, and 20.16 um is not a whole number of rows.

## 3 Fix

The core now runs from 22.68 to 124.74 um in y (27 rows, 102.06 um) and the die is 144.90 um high, so 20.16 um remain above the core. Every corner lies on the rows and on the 0.48 um by 0.42 um track grid, and the floorplan keeps them.
