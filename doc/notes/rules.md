# Rule scripts

Two of the kit's rules are measured by scripts of the project as well as by the kit's KLayout deck: LU.b (substrate tie distance) and the space beside wide metal lines. Each script reads a GDS file and a top cell, flattens the cell, takes its layer numbers from the kit's layer properties file (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`, or the file given with `--layers`), and prints its progress, each violation with its location in um, and one figure.

```
$PYTHON_EXE layout/rules/latchup.py build/layout/core.gds core
$PYTHON_EXE layout/rules/wide_space.py build/layout/core.gds core
```

`make rules` runs both on build/layout/core.gds and fails when either fails or the file is missing.

| Script | Figure | Exit 0 | Exit 1 | Exit 2 |
|---|---|---|---|---|
| layout/rules/latchup.py | lub_violations | no violation | a violation | the check could not run |
| layout/rules/wide_space.py | wide_space_violations | no violation | a violation | the check could not run |

A check cannot run when the layout or the layer map is missing or unreadable, when the layer map lacks a layer the check reads, when the top cell is missing or empty, or when the cell has no shape on any layer the check reads (Activ for LU.b, Metal1 to Metal5 and TopMetal2 for the spacing). No figure is printed then.

## LU.b

The areas are derived as the kit's deck derives them. N+ is Activ (1/0) not covered by pSD (14/0) or nSD.block (7/21), so Activ with no implant layer counts as N+. The substrate is the cell's extent less NWell (31/0) and PWell.block (46/21). A substrate tie is Activ under pSD in the substrate.

Every point of N+ in the substrate must lie within 20 um of a tie, measured as a straight line. The ties are grown by a 512-sided polygon inside a 20 um circle, which lies at most 2 nm inside the circle, and each part of N+ left outside is reported. A long N+ strip whose near end is reached is therefore reported from the point where it leaves the 20 um reach. The 1 nm gap that the deck cuts out of the substrate along a DigiSub (60/0) edge is not drawn, because it cannot move a tie distance.

## Space beside wide lines

| Rule | Layer | Line wider than | Run above | Least space |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 (134/0) | 5 um | 50 um | 5 um |

The wide part of a layer is what survives shrinking by half the width limit and growing back, so a line exactly at the limit is not wide. Outside every side of a wide part, the band as deep as the least space is cut out of the layer. Each piece of metal in that band whose extent along the side exceeds the run limit is a violation, and its least distance to the side is reported as the space. A notch of one wide polygon counts as a space. Two wide lines see each other's gap from both sides, and the two views are merged into one violation. Fill (datatype 22) is not checked, and unlike the deck, TopMetal2 under IND is not excluded from TM2.bR.

## Comparison with the kit's deck

The kit's deck (`libs.tech/klayout/tech/drc/ihp-sg13g2.drc`) was run with KLayout 0.30.8 on each layout in LATCHUP_CASES and WIDE_CASES of tests/test_rules.py, on one thread in deep mode, with tables latchup for LU.b and metal1, metaln and topmetal2 for the spacing, and with every other table switched off:

```
klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=CASE.gds -rd topcell=core \
    -rd report=CASE.lyrdb -rd log=CASE.log -rd threads=1 -rd run_mode=deep -rd tables="metal1 metaln topmetal2" \
    -rd no_feol=true -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true
```

The deck took 147 s of CPU for the 64 layouts. The scripts and the deck agree, rule by rule, on 19 of the 25 LU.b layouts and on 25 of the 39 spacing layouts. In every disagreement the script reports a violation that the deck does not.

| Layout | Geometry | Script | Deck |
|---|---|---|---|
| outside_edge | 1 um N+ whose near edge is 19.1 um and far edge 20.1 um from the tie | 1 | 0 |
| above_outside_edge | the same, above the tie | 1 | 0 |
| diagonal_outside | far corner 20.5 um from the tie at 45 degrees, near corner 19.1 um | 1 | 0 |
| angled_outside | far corner 20.5 um from the tie at 22.5 degrees | 1 | 0 |
| long_strip | N+ strip from 1 um to 29 um beside the tie | 1 | 0 |
| square_angled_outside | 0.5 um N+ whose nearest point is 20.5 um from the tie at 22.5 degrees | 1 | 0 |
| fail, m2_space_below, m2_run_above, m2_vertical, m2_in_cells | two 1 um Metal2 lines 0.2 or 0.23 um apart over 5 um, or 0.22 um apart over 1.1 um | 1 M2.e | 0 |
| m1_space_below, m3_space_below, m4_space_below, m5_space_below | two 1 um lines 0.21 um (Metal1) or 0.23 um apart over 5 um | 1 | 0 |
| m2_notch, m2_diagonal, m2_point_touch | a U-shaped 1 um Metal2 line with a 0.2 um notch, two 45 degree lines 0.2 um apart, a wide diamond touching a line | 1 M2.e | 0 |
| m2_ten_both | two 10.5 um Metal2 lines 0.55 um apart over 12 um | 1 M2.f | 0 |
| tm2_both | two 6 um TopMetal2 lines 4 um apart over 60 um | 1 TM2.bR | 0 |

The LU.b differences have two causes. The deck keeps an N+ polygon only when no part of it is within reach of a tie, so the far part of a polygon whose near part is reached passes, although the rule names any portion of N+. The deck also grows the ties in 40 octagonal steps of 0.5 um, and the corners of that octagon reach 21.66 um in the directions 22.5 degrees off the axes.

Every spacing difference has two wide lines, or two wide arms of one line, facing each other. The deck checks the layer against its own wide part with a separation check, which KLayout shields by default. Where the neighbour is itself wide, its side lies in both inputs and shields the pair. Repeating the deck's construction with `Region.separation_check` on these 14 layouts gives no pair when shielded and two or more pairs when not, in each of them. The deck's plain minimum spaces still catch the worst of these gaps (M2.b flagged the 0.2 um gaps of fail and m2_notch), but no rule of the deck flags two wide lines 0.18 to 0.22 um apart on Metal1, 0.21 to 0.24 um apart on Metal2 to Metal5, 0.21 to 0.6 um apart (0.18 to 0.6 um on Metal1) where both are wider than 10 um, or 2 to 5 um apart on TopMetal2. An open bug report of the IHP Open PDK (number 1222, "Mn.{e,f}: doesn't account for spacing between metals that reach width threshold") describes the same miss.

The comparison was run on the test layouts only. Neither the scripts nor the deck has been run on the drawn core yet.
