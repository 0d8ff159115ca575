# Fill of the sequencer's block

## 1 Failure

The flow's KLayout DRC (the platform's `sg13g2_minimal.lydrc`) reported 15 errors on the sequencer's final GDS, all of them density rules: the global and 800 um window rules of Activ, Metal1 to Metal5, the global rules of GatPoly, TopMetal1 and TopMetal2. `flow/run.py` left them out of `flow.violations`, saying that only the chip's fill could meet them.

## 2 Cause

The flow did not fill. Its fill step (`6_1_fill`) calls `density_fill` only with `USE_FILL = 1`, which `flow/config.mk` left at 0. Activ and GatPoly have no fill in the stock flow at all.

With `USE_FILL = 1` and the platform's `fill.json` the step placed 1729 shapes and cleared TopMetal1 and TopMetal2. 13 errors were left, because:

- `density_fill` without `-area` fills only the core, and the core is half of the die. The 20 um margin around it holds the power ring and the pins.
- The platform's spacing (1.2 um between fills, 1.0 um to other metal) leaves Metal1 unfilled between the rails of the rows. Metal1 stayed at 8.9 % and Metal2 to Metal5 at 18 to 23 %.
- Activ (11.8 %) and GatPoly (11.4 %) were left as the cells drew them.

The deck measures each density over the layout's own box. The window rules (`tiles_stay_inside`, 800 um tiles clipped to that box) therefore judge the block's own density, the same figure as the global rules. On this block they passed wherever the global rules did.

## 3 Fix

### 3.1 Metal

`flow/fill.json` is the project's own fill configuration (`FILL_CONFIG`, set with `override` because the platform's `config.mk` sets it after the design's). Each layer's `note` key says where its values come from. `density_fill` ignores that key.

| Layers | Shapes (um) | Space between fills | Space to other metal | Source |
|---|---|---|---|---|
| Metal1 | 5 x 5, 5 x 2.4, 2 x 2, 1 x 1 | 1.2 | 0.42 | widths 1 to 5 um (M1Fil.a1/a2); 0.42 um to metal (M1Fil.c); space 1.2 um as in the platform's fill.json; the 2.4 um bar fits between the rows' rails (3.78 - 0.44 - 2 x 0.42 = 2.50 um) |
| Metal2 to Metal5 | 5 x 5, 2 x 2, 1 x 1 | 1.2 | 0.42 | as Metal1 (MxFil.a1/a2, MxFil.c, the platform's 1.2 um) |
| TopMetal1, TopMetal2 | 5 x 10 | 3.05 | 3.0 | the kit's TopMetal filler (`sg13g2_filler_TopMetal.lym`): 3.05 um, its margin on TMxFil.b; 3.0 um to metal (TMxFil.c) |

In open area these shapes cover 65 % (5 um squares at 1.2 um). After the spacing to wires, cells and the strips' edges, the die comes to 44 to 47 %, close to the middle of the 35 to 60 % window.

The kit's own Metal filler (`sg13g2_filler_Metal.lym`) was tried first: 3.5 um squares at 1.5 um (Metal1, Metal2) and 4 um squares at 2 um (Metal3 to Metal5). It reaches only 28 to 34 % on this die, below 35 %. Its 1.5 um space also prunes the Metal1 gap between rails to 2.06 um, so no bar fits there.

`flow/fill_margin.tcl` (`PRE_DENSITY_FILL_TCL`) fills the margin before the stock step fills the core. It calls `density_fill -area` (in microns) on four strips:

- 1.2 um inside the die's edge, which clears the 0.72 um Metal3 pins plus 0.42 um;
- 3.05 um away from the core and from each other. `density_fill` does not see earlier fill, and 3.05 um is the configuration's largest space between fills.

### 3.2 Activ and GatPoly

`flow/run.py` runs the kit's filler macro `sg13g2_filler_ActGatP.lym` on the flow's final GDS through `flow/fill_active.py`, the way the kit's own `scripts/filler.py` runs it. The macro needs a layout view: `klayout -z` with `QT_QPA_PLATFORM=offscreen`, not `-zz`.

The macro fills the holes of EdgeSeal (39/0), the chip's seal ring. For this run a ring is drawn whose hole is the die inset by 0.42 um (AFil.b, AFil.c1), and it is removed before the GDS is written.

The filled GDS replaces `6_final.gds`, and the unfilled one is kept as `6_final_unfilled.gds`. The flow's `drc` target then runs with the merged GDS marked old (`make -o`), because its merge step hangs on a phony check and would otherwise copy the unfilled GDS back. `run.py` compares the final GDS's digest after the DRC to confirm that the DRC judged the filled GDS.

The macro fills only the margin, and only at 29 %. The cells' implant and well edges keep it about 5 um away from the core. With the plain fillers (`sg13g2_fill_1`, `sg13g2_fill_2`) in the core, Activ reached only 26 %. `FILL_CELLS` is therefore back to the platform's list, `sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1`. The decoupling cells bring the core's Activ to 42 %.

## 4 Result

Densities of the filled GDS over the die, at this revision:

| Layer | Before fill | Stock fill (platform fill.json) | Now | Rule, global |
|---|---|---|---|---|
| Activ | 11.8 % | 11.8 % | 37.1 % | 35 to 55 % |
| GatPoly | 11.4 % | 11.4 % | 28.6 % | at least 15 % |
| Metal1 | 8.9 % | 8.9 % | 46.3 % | 35 to 60 % |
| Metal2 | 0.9 % | 18.4 % | 45.3 % | 35 to 60 % |
| Metal3 | 1.3 % | 19.9 % | 44.1 % | 35 to 60 % |
| Metal4 | 0.5 % | 20.8 % | 47.1 % | 35 to 60 % |
| Metal5 | 1.1 % | 23.2 % | 47.3 % | 35 to 60 % |
| TopMetal1 | 16.9 % | 32.5 % | 41.3 % | 25 to 70 % |
| TopMetal2 | 16.7 % | 30.4 % | 38.7 % | 25 to 70 % |

The flow's DRC errors went from 15 before fill, to 13 with the stock fill, to 0. These counts are of the platform's minimal deck (`sg13g2_minimal.lydrc`, 77 rules), whose only fill rules are density rules.

The flow now runs the kit's whole deck (`sg13g2_maximal.lydrc`, 491 rules in deep mode) as `KLAYOUT_DRC_FILE`. It adds the width and space rules of the fill shapes (AFil, GFil, M1Fil to M5Fil, TM1Fil, TM2Fil), the well, implant and latch-up rules, and the grid rules. A rule that the deck checks in several parts prints a line for each part, and `flow/run.py` adds the parts up, so every rule is counted in `flow.violations`. The `make flow` run of this revision took 76 s of wall time on two cores and gave the following figures.

| Figure | Value |
|---|---|
| rules listed in the DRC log | 491, on 511 lines |
| DRC errors | 0 |
| routing and antenna violations | 0 |
| worst setup slack, slow corner (ns) | 7.389 |
| worst hold slack, fast corner (ns) | 0.121 |
| worst setup slack, fast corner (ns) | 7.720 |
| worst hold slack, slow corner (ns) | 0.433 |

Activ has the least headroom: 2.1 points above its 35 % floor. It depends on the decoupling cells. A design that fills its core with logic instead of decaps would bring the core's Activ back toward the cells' own.

The fill does not change the slacks, because the extraction does not see fill shapes. The decoupling cells are placed after routing, so their Metal1 was checked against the routing: no signal shape touches one. The only top-level Metal1 shapes that meet them are the power grid's vias on the rails.
