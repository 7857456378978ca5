# Grid refinement

The figures come from the build made by `kerrow build --corners tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 --cells a21oi_1 o2bb2a_2 mux2i_1 xnor2_1 maj3_4 buf_8 inv_1 nand2_1 -j 8` at commit 7605ccc31e84, 2026-12-20 23:30 UTC, 8 cores; this report was written by `make lib` at commit 7605ccc31e84, 2026-12-21 00:29 UTC, 8 cores.

## Method

Each arc's tables start on the header's slew index and a geometric load axis from 0.5 fF to the
output's max_capacitance. A round runs the cell directly at the midpoint of every interval not checked
yet, along each axis at every point of the other, and at the centre of every cell that such an interval
bounds. A midpoint joins its axis where bilinear interpolation, on any of the four tables of any state
or of the group without `when`, misses the direct value by more than 0.5 of the M5
bound (5% or 2 ps, whichever is larger). The miss falls with the square of the interval, so where it
is more than four times that share the midpoints of the two halves join too, and so on to
8 pieces of one interval in one round. A centre that misses where neither edge
midpoint of its cell did brings both of its midpoints. A grid takes at most 3 rounds
that add points; each checks only the intervals the round before it made, and one more round after the
last checks the intervals that round made and adds nothing. Its worst miss is the figure in the last
column below. The last slew interval is treated as every other: its midpoint is run at every load of
the arc, so a bend of the delay at slow ramps splits it wherever the bend reaches the threshold. Every
table is then measured afresh on its final axes, in one pass.

## tt_025C_1v80

22 arcs; 1294 grid points added to the header's 7x7 grids; the last slew interval split in 20 of them.

| arc | final grid | points added | rounds | worst share of the M5 bound in the last round | converged |
|---|---|---|---|---|---|
| a21oi_1/A1->Y/negative_unate | 14x10 | 91 | 3 | 0.46 | yes |
| a21oi_1/A2->Y/negative_unate | 12x9 | 59 | 3 | 0.44 | yes |
| a21oi_1/B1->Y/negative_unate | 13x14 | 133 | 3 | 0.42 | yes |
| buf_8/A->X/positive_unate | 10x8 | 31 | 3 | 0.43 | yes |
| inv_1/A->Y/negative_unate | 13x16 | 159 | 3 | 0.40 | yes |
| maj3_4/A->X/positive_unate | 9x7 | 14 | 2 | 0.48 | yes |
| maj3_4/B->X/positive_unate | 10x8 | 31 | 3 | 0.27 | yes |
| maj3_4/C->X/positive_unate | 9x8 | 23 | 2 | 0.40 | yes |
| mux2i_1/A0->Y/negative_unate | 13x12 | 107 | 3 | 0.49 | yes |
| mux2i_1/A1->Y/negative_unate | 13x13 | 120 | 3 | 0.49 | yes |
| mux2i_1/S->Y/negative_unate | 12x9 | 59 | 3 | 0.42 | yes |
| mux2i_1/S->Y/positive_unate | 8x7 | 7 | 2 | 0.20 | yes |
| nand2_1/A->Y/negative_unate | 12x15 | 131 | 3 | 0.44 | yes |
| nand2_1/B->Y/negative_unate | 12x13 | 107 | 3 | 0.37 | yes |
| o2bb2a_2/A1_N->X/negative_unate | 7x7 | 0 | 1 | 0.47 | yes |
| o2bb2a_2/A2_N->X/negative_unate | 7x7 | 0 | 1 | 0.46 | yes |
| o2bb2a_2/B1->X/positive_unate | 8x7 | 7 | 2 | 0.28 | yes |
| o2bb2a_2/B2->X/positive_unate | 10x7 | 21 | 3 | 0.20 | yes |
| xnor2_1/A->Y/negative_unate | 12x9 | 59 | 3 | 0.45 | yes |
| xnor2_1/A->Y/positive_unate | 9x7 | 14 | 2 | 0.32 | yes |
| xnor2_1/B->Y/negative_unate | 13x12 | 107 | 3 | 0.41 | yes |
| xnor2_1/B->Y/positive_unate | 9x7 | 14 | 2 | 0.32 | yes |

## ss_100C_1v60

22 arcs; 1829 grid points added to the header's 7x7 grids; the last slew interval split in 22 of them.

| arc | final grid | points added | rounds | worst share of the M5 bound in the last round | converged |
|---|---|---|---|---|---|
| a21oi_1/A1->Y/negative_unate | 15x9 | 86 | 3 | 0.45 | yes |
| a21oi_1/A2->Y/negative_unate | 12x7 | 35 | 3 | 0.41 | yes |
| a21oi_1/B1->Y/negative_unate | 18x16 | 239 | 3 | 0.46 | yes |
| buf_8/A->X/positive_unate | 11x10 | 61 | 3 | 0.42 | yes |
| inv_1/A->Y/negative_unate | 19x19 | 312 | 4 | 0.40 | yes |
| maj3_4/A->X/positive_unate | 10x8 | 31 | 3 | 0.36 | yes |
| maj3_4/B->X/positive_unate | 10x8 | 31 | 2 | 0.50 | yes |
| maj3_4/C->X/positive_unate | 12x8 | 47 | 4 | 0.24 | yes |
| mux2i_1/A0->Y/negative_unate | 17x14 | 189 | 4 | 0.39 | yes |
| mux2i_1/A1->Y/negative_unate | 17x13 | 172 | 3 | 0.43 | yes |
| mux2i_1/S->Y/negative_unate | 12x7 | 35 | 3 | 0.41 | yes |
| mux2i_1/S->Y/positive_unate | 9x7 | 14 | 2 | 0.39 | yes |
| nand2_1/A->Y/negative_unate | 15x14 | 161 | 3 | 0.35 | yes |
| nand2_1/B->Y/negative_unate | 16x14 | 175 | 3 | 0.40 | yes |
| o2bb2a_2/A1_N->X/negative_unate | 9x7 | 14 | 2 | 0.31 | yes |
| o2bb2a_2/A2_N->X/negative_unate | 9x7 | 14 | 2 | 0.31 | yes |
| o2bb2a_2/B1->X/positive_unate | 10x7 | 21 | 2 | 0.38 | yes |
| o2bb2a_2/B2->X/positive_unate | 10x7 | 21 | 2 | 0.44 | yes |
| xnor2_1/A->Y/negative_unate | 12x7 | 35 | 3 | 0.41 | yes |
| xnor2_1/A->Y/positive_unate | 10x7 | 21 | 2 | 0.47 | yes |
| xnor2_1/B->Y/negative_unate | 13x11 | 94 | 2 | 0.49 | yes |
| xnor2_1/B->Y/positive_unate | 10x7 | 21 | 2 | 0.49 | yes |

## ff_n40C_1v95

22 arcs; 1868 grid points added to the header's 7x7 grids; the last slew interval split in 22 of them.

| arc | final grid | points added | rounds | worst share of the M5 bound in the last round | converged |
|---|---|---|---|---|---|
| a21oi_1/A1->Y/negative_unate | 13x13 | 120 | 3 | 0.35 | yes |
| a21oi_1/A2->Y/negative_unate | 13x13 | 120 | 3 | 0.34 | yes |
| a21oi_1/B1->Y/negative_unate | 14x15 | 161 | 3 | 0.33 | yes |
| buf_8/A->X/positive_unate | 12x11 | 83 | 3 | 0.44 | yes |
| inv_1/A->Y/negative_unate | 13x16 | 159 | 3 | 0.42 | yes |
| maj3_4/A->X/positive_unate | 9x8 | 23 | 2 | 0.42 | yes |
| maj3_4/B->X/positive_unate | 10x9 | 41 | 2 | 0.32 | yes |
| maj3_4/C->X/positive_unate | 10x8 | 31 | 3 | 0.31 | yes |
| mux2i_1/A0->Y/negative_unate | 14x13 | 133 | 3 | 0.49 | yes |
| mux2i_1/A1->Y/negative_unate | 14x13 | 133 | 3 | 0.49 | yes |
| mux2i_1/S->Y/negative_unate | 13x13 | 120 | 3 | 0.32 | yes |
| mux2i_1/S->Y/positive_unate | 8x7 | 7 | 2 | 0.34 | yes |
| nand2_1/A->Y/negative_unate | 13x15 | 146 | 3 | 0.50 | yes |
| nand2_1/B->Y/negative_unate | 12x15 | 131 | 3 | 0.50 | yes |
| o2bb2a_2/A1_N->X/negative_unate | 8x7 | 7 | 2 | 0.33 | yes |
| o2bb2a_2/A2_N->X/negative_unate | 8x7 | 7 | 2 | 0.32 | yes |
| o2bb2a_2/B1->X/positive_unate | 9x7 | 14 | 2 | 0.39 | yes |
| o2bb2a_2/B2->X/positive_unate | 11x8 | 39 | 3 | 0.33 | yes |
| xnor2_1/A->Y/negative_unate | 13x13 | 120 | 3 | 0.34 | yes |
| xnor2_1/A->Y/positive_unate | 12x10 | 71 | 3 | 0.32 | yes |
| xnor2_1/B->Y/negative_unate | 12x15 | 131 | 3 | 0.46 | yes |
| xnor2_1/B->Y/positive_unate | 12x10 | 71 | 3 | 0.33 | yes |
