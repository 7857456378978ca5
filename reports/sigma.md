<!-- written by `kerrow report sigma` (kerrow/report/sigma.py); rerun it rather than edit -->
# Sigma tables at tt_025C_1v80

Run: this report was written by `make lib` at commit 7605ccc31e84, 2026-12-21 00:29 UTC, 8 cores. Its figures come from the Monte Carlo run `kerrow montecarlo --corner tt_025C_1v80 --sample all -j 8` at commit 7605ccc31e84, 2026-12-21 00:24 UTC, 8 cores, all sample, as build/lib/sigma.tt_025C_1v80.json holds it, and from M6's check of that run in build/lib/sigma_agreement.tt_025C_1v80.json. The paper's figures are the paper's own.

## Design

The ocv_sigma tables (LVF) come from the kit's local mismatch at tt_025C_1v80, in which each device's delvto is a normal draw with the sigma of the model expression. A Monte Carlo sample of a cell is an ngspice deck with its own seed that measures arc states and sigma points by alter. Each round of the sigma axes' refinement adds a deck of the same seed, and the decks of one seed must draw the same delvto. An entry's sigma is the regression estimate. The entry is fitted over the samples' drawn delvto by least squares, and its variance is the sum of each slope squared times its device's model variance, plus the residual variance. The library run takes seeds 1-100. M6 compares every written entry with the same estimator over seeds 1001-1100, and passes an entry within 25% of the reference sigma or 0.5 ps, whichever is larger.

This run covers every arc state of 8 cells with 88 devices.

## Sigma axes

Each arc's sigma axes start from every other point of the header's grid (4x4), per kind of table. In each round the reference run measures the midpoints of the intervals not checked yet, taken from the arc's own NLDM axes, and a midpoint joins the kind's axis where the library run's table, interpolated there, misses M6 by more than 0.5 of its bound. At most 3 rounds add points, and one more only checks. Points are counted per arc state (each state's table has the axes of its arc) and summed over a cell's states. The last column is the worst midpoint miss of the last round, as a share of M6's bound.

| cell | kind | arcs | states | base points | points | added | rounds | last round's worst |
|---|---|---|---|---|---|---|---|---|
| a21oi_1 | delay | 3 | 5 | 80 | 103 | 23 | 3 | 0.496 |
| a21oi_1 | transition | 3 | 5 | 80 | 434 | 354 | 4 | 0.875 |
| buf_8 | delay | 1 | 1 | 16 | 25 | 9 | 2 | 0.000 |
| buf_8 | transition | 1 | 1 | 16 | 25 | 9 | 2 | 0.294 |
| inv_1 | delay | 1 | 1 | 16 | 64 | 48 | 4 | 0.393 |
| inv_1 | transition | 1 | 1 | 16 | 132 | 116 | 4 | 0.303 |
| maj3_4 | delay | 3 | 6 | 96 | 140 | 44 | 2 | 0.000 |
| maj3_4 | transition | 3 | 6 | 96 | 192 | 96 | 4 | 0.434 |
| mux2i_1 | delay | 4 | 6 | 96 | 171 | 75 | 3 | 0.489 |
| mux2i_1 | transition | 4 | 6 | 96 | 338 | 242 | 4 | 1.214 |
| nand2_1 | delay | 2 | 2 | 32 | 46 | 14 | 3 | 0.443 |
| nand2_1 | transition | 2 | 2 | 32 | 200 | 168 | 4 | 0.484 |
| o2bb2a_2 | delay | 4 | 12 | 192 | 285 | 93 | 2 | 0.000 |
| o2bb2a_2 | transition | 4 | 12 | 192 | 246 | 54 | 3 | 0.413 |
| xnor2_1 | delay | 4 | 4 | 64 | 87 | 23 | 3 | 0.490 |
| xnor2_1 | transition | 4 | 4 | 64 | 161 | 97 | 4 | 1.117 |

Worker CPU seconds of the sample decks measured in this run (decks taken from the cache count nothing):

| cell | library | reference | both |
|---|---|---|---|
| a21oi_1 | 856 | 1422 | 2278 |
| buf_8 | 282 | 548 | 830 |
| inv_1 | 205 | 278 | 483 |
| maj3_4 | 1699 | 3073 | 4772 |
| mux2i_1 | 1098 | 1837 | 2934 |
| nand2_1 | 375 | 482 | 857 |
| o2bb2a_2 | 1590 | 4043 | 5633 |
| xnor2_1 | 555 | 1049 | 1604 |
| all | 6659 | 12732 | 19391 |

## Agreement with the reference run (M6)

The check read the ocv_sigma tables of build/lib/kerrow__tt_025C_1v80.lib back. On the sigma grid each entry is compared with the reference run's sigma of the arc state the group holds there. Between sigma points, at every point that the reference run measured off the table's axes, the written table is interpolated and compared with the reference run's sigma there. The share is the difference over M6's bound, so 1 is on the bound.

| points | entries compared | misses | worst entry | written | reference | share of the bound |
|---|---|---|---|---|---|---|
| sigma grid | 6478 | 0 | a21oi_1 B1->Y negative_unate when !A1&!A2, ocv_sigma_fall_transition at 0.863057 ns, 0.070409 pF | 2.6939 ps | 2.4413 ps | 0.414 |
| between sigma points | 6412 | 0 | a21oi_1 B1->Y negative_unate when !A1&A2, ocv_sigma_cell_rise at 0.863057 ns, 0.0222011 pF | 12.7574 ps | 10.3655 ps | 0.923 |

M6 passed.

## Sigma tables left out

The sigma step checks each table between sigma points before it writes it, with the reference run's values at every point it measured off the table's axes and M6's bound, and leaves out a kind of table (delay or transition) of a cell where any checked point misses. The kinds below are left out of every timing group of their cell and stand in signoff/pending; the agreement check above compares 858 reference values between sigma points fewer for them.

| cell and kind | reason, as the sigma step measured it |
|---|---|
| mux2i_1/transition | between sigma points the refined table misses M6 at 6 of 546 points checked, worst 1.64 of the bound: A1->Y when A0&S, ocv_sigma_rise_transition at 0.650743 ns, 9.669 fF, interpolated 2.903 ps against the reference run's 2.060 ps |
| xnor2_1/transition | between sigma points the refined table misses M6 at 1 of 312 points checked, worst 1.12 of the bound: B->Y when !A, ocv_sigma_rise_transition at 0.466527 ns, 5.928 fF, interpolated 2.022 ps against the reference run's 1.464 ps |

## Error histograms (M7)

The error is the written sigma less the reference over the reference, in percent. An entry's class is its table (rise or fall, delay or slew) and its group's timing sense; a pin with both senses has one group a sense, each in its own class. The bins have edges at -25, -10, -5, -2, 0, 2, 5, 10, 25, and a bin holds its lower edge but not its upper one.

### Sigma grid

```
cell_rise (unate), 1396 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    0
     [-5, -2)   15  #
      [-2, 0)  457  #########################
       [0, 2)  736  ########################################
       [2, 5)  131  #######
      [5, 10)   57  ###
     [10, 25)    0
    [25, inf)    0

cell_fall (unate), 1396 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    0
     [-5, -2)  123  #######
      [-2, 0)  552  #################################
       [0, 2)  670  ########################################
       [2, 5)   51  ###
      [5, 10)    0
     [10, 25)    0
    [25, inf)    0

rise_transition (unate), 1843 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)   35  ##
     [-5, -2)  215  ###########
      [-2, 0)  412  ######################
       [0, 2)  760  ########################################
       [2, 5)  331  #################
      [5, 10)   77  ####
     [10, 25)   13  #
    [25, inf)    0

fall_transition (unate), 1843 entries
  (-inf, -25)    0
   [-25, -10)   12  #
    [-10, -5)   60  ###
     [-5, -2)  164  #########
      [-2, 0)  324  ##################
       [0, 2)  733  ########################################
       [2, 5)  436  ########################
      [5, 10)   92  #####
     [10, 25)   22  #
    [25, inf)    0
```

No entry falls in cell_rise (non-unate), cell_fall (non-unate), rise_transition (non-unate), fall_transition (non-unate).

### Between sigma points

```
cell_rise (unate), 2221 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    3  #
     [-5, -2)   61  ###
      [-2, 0)  452  #######################
       [0, 2)  777  ########################################
       [2, 5)  425  ######################
      [5, 10)  332  #################
     [10, 25)  171  #########
    [25, inf)    0

cell_fall (unate), 2221 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    5  #
     [-5, -2)  246  ###########
      [-2, 0)  877  ########################################
       [0, 2)  457  #####################
       [2, 5)  303  ##############
      [5, 10)  202  #########
     [10, 25)  131  ######
    [25, inf)    0

rise_transition (unate), 985 entries
  (-inf, -25)    0
   [-25, -10)   12  ##
    [-10, -5)   40  #######
     [-5, -2)   92  ###############
      [-2, 0)  163  ###########################
       [0, 2)  240  ########################################
       [2, 5)  162  ###########################
      [5, 10)  144  ########################
     [10, 25)   88  ###############
    [25, inf)   44  #######

fall_transition (unate), 985 entries
  (-inf, -25)    0
   [-25, -10)   41  ######
    [-10, -5)   67  #########
     [-5, -2)   86  ############
      [-2, 0)  165  ######################
       [0, 2)  296  ########################################
       [2, 5)  143  ###################
      [5, 10)   59  ########
     [10, 25)   83  ###########
    [25, inf)   45  ######
```

No entry falls in cell_rise (non-unate), cell_fall (non-unate), rise_transition (non-unate), fall_transition (non-unate).

## Residual share

The residual share is the part of an entry's variance that the drawn delvto does not explain, from the library run. It is given per arc state over its entries.

| arc state | entries | median | greatest | at |
|---|---|---|---|---|
| a21oi_1 A1->Y negative_unate when A2&!B1 | 324 | 0.232% | 52.530% | rise_transition at 0.650743 ns, 0.00260129 pF |
| a21oi_1 A2->Y negative_unate when A1&!B1 | 224 | 0.232% | 8.286% | rise_transition at 1.07537 ns, 0.00426732 pF |
| a21oi_1 B1->Y negative_unate when !A1&!A2 | 396 | 0.235% | 20.789% | rise_transition at 0.122475 ns, 0.0005 pF |
| a21oi_1 B1->Y negative_unate when !A1&A2 | 396 | 0.244% | 10.584% | fall_transition at 0.0531329 ns, 0.0005 pF |
| a21oi_1 B1->Y negative_unate when A1&!A2 | 396 | 0.200% | 8.269% | fall_transition at 0.0878037 ns, 0.00593334 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&!B1&B2 | 100 | 0.223% | 6.853% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&B1&!B2 | 100 | 0.207% | 4.613% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&B1&B2 | 100 | 0.223% | 12.681% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&!B1&B2 | 100 | 0.235% | 7.263% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&B1&!B2 | 100 | 0.242% | 5.572% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&B1&B2 | 100 | 0.219% | 12.401% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 B1->X positive_unate when !A1_N&!A2_N&!B2 | 116 | 0.243% | 13.813% | fall_transition at 1.5 ns, 0.0119059 pF |
| o2bb2a_2 B1->X positive_unate when !A1_N&A2_N&!B2 | 116 | 0.243% | 13.526% | fall_transition at 1.5 ns, 0.0119059 pF |
| o2bb2a_2 B1->X positive_unate when A1_N&!A2_N&!B2 | 116 | 0.247% | 13.512% | fall_transition at 1.5 ns, 0.0119059 pF |
| o2bb2a_2 B2->X positive_unate when !A1_N&!A2_N&!B1 | 136 | 0.311% | 14.573% | fall_transition at 0.650743 ns, 0.0119059 pF |
| o2bb2a_2 B2->X positive_unate when !A1_N&A2_N&!B1 | 136 | 0.312% | 14.125% | fall_transition at 0.650743 ns, 0.0119059 pF |
| o2bb2a_2 B2->X positive_unate when A1_N&!A2_N&!B1 | 136 | 0.310% | 14.110% | fall_transition at 0.650743 ns, 0.0119059 pF |
| mux2i_1 A0->Y negative_unate when !A1&!S | 280 | 0.272% | 2.978% | rise_transition at 1.28769 ns, 0.0220156 pF |
| mux2i_1 A0->Y negative_unate when A1&!S | 280 | 0.273% | 2.951% | rise_transition at 0.863057 ns, 0.00966934 pF |
| mux2i_1 A1->Y negative_unate when !A0&S | 252 | 0.224% | 3.361% | fall_transition at 0.0531329 ns, 0.0005 pF |
| mux2i_1 A1->Y negative_unate when A0&S | 252 | 0.225% | 2.470% | rise_transition at 0.863057 ns, 0.0134371 pF |
| mux2i_1 S->Y negative_unate when !A0&A1 | 224 | 0.287% | 5.161% | rise_transition at 1.07537 ns, 0.00424681 pF |
| mux2i_1 S->Y positive_unate when A0&!A1 | 100 | 0.305% | 3.742% | fall_transition at 1.07537 ns, 0.00259201 pF |
| xnor2_1 A->Y negative_unate when !B | 196 | 0.315% | 6.127% | rise_transition at 1.07537 ns, 0.00259963 pF |
| xnor2_1 A->Y positive_unate when B | 80 | 0.245% | 10.631% | fall_transition at 0.282311 ns, 0.0005 pF |
| xnor2_1 B->Y negative_unate when !A | 288 | 0.284% | 13.749% | fall_transition at 0.202393 ns, 0.00259963 pF |
| xnor2_1 B->Y positive_unate when A | 80 | 0.249% | 6.783% | rise_transition at 0.282311 ns, 0.0005 pF |
| maj3_4 A->X positive_unate when !B&C | 116 | 0.253% | 17.473% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 A->X positive_unate when B&!C | 116 | 0.260% | 15.342% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 B->X positive_unate when !A&C | 136 | 0.194% | 19.099% | fall_transition at 0.650743 ns, 0.0005 pF |
| maj3_4 B->X positive_unate when A&!C | 136 | 0.217% | 21.992% | fall_transition at 0.650743 ns, 0.0005 pF |
| maj3_4 C->X positive_unate when !A&B | 188 | 0.231% | 17.593% | fall_transition at 0.650743 ns, 0.0005 pF |
| maj3_4 C->X positive_unate when A&!B | 188 | 0.216% | 19.920% | fall_transition at 1.5 ns, 0.00521301 pF |
| buf_8 A->X positive_unate | 120 | 0.382% | 51.767% | rise_transition at 0.282311 ns, 0.0005 pF |
| inv_1 A->Y negative_unate | 528 | 0.284% | 48.369% | rise_transition at 0.0531329 ns, 0.0005 pF |
| nand2_1 A->Y negative_unate when B | 440 | 0.269% | 23.062% | rise_transition at 0.122475 ns, 0.00228183 pF |
| nand2_1 B->Y negative_unate when A | 360 | 0.338% | 17.762% | fall_transition at 0.122475 ns, 0.00178148 pF |

## Plain and regression sigma

For each sigma-grid entry with estimates of both runs, the two runs' sigmas are said to differ when they are more than 25% of the reference run's apart. For plain sample standard deviations of a Gaussian quantity, the squared ratio of the two follows the F distribution, which gives the probability of such a difference from sampling alone (1.60% at 100 and 100 samples). The regression estimate's own sampling error is smaller where the residual share is small, and no such count is expected of it.

| sigma | entries | differ | expected from sampling alone | median difference |
|---|---|---|---|---|
| sample standard deviation | 5298 | 8 | 84.7 | 5.14% |
| regression | 5298 | 0 | | 1.24% |

## Drawn delvto against the model

The drawn delvto of each device kind and size is pooled over its devices and the samples of both runs, each device about its own mean. Its spread must lie within 10% of the model expression's sigma.

| model | w (um) | l (um) | mult | devices | samples | pooled spread | model sigma | ratio | |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | 5 | 1000 | 56.202 mV | 55.446 mV | 1.014 | within |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1 | 39 | 7800 | 32.501 mV | 32.193 mV | 1.010 | within |
| sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 1 | 5 | 1000 | 18.638 mV | 17.751 mV | 1.050 | within |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | 39 | 7800 | 14.595 mV | 14.201 mV | 1.028 | within |

## The paper's sigma errors

Tables 3 and 4 of the bundled-data statistical timing paper (IET Computers & Digital Techniques, 2026) give the relative error of each delay's sigma, its model against a 1000-sample Monte Carlo at 25 C, from 1.1 V down to 0.7 V. Over both circuits it runs from 16.2% to 62.1%.

| supply (V) | Click Dclmin (Table 3) | Click Dclmax (Table 3) | Click T1 (Table 3) | SRBDHF Dclmin (Table 4) | SRBDHF Dclmax (Table 4) | SRBDHF De (Table 4) |
|---|---|---|---|---|---|---|
| 1.1 | 18.2% | 22.3% | 33.3% | 16.2% | 20.3% | 28.3% |
| 1.0 | 24.3% | 27.6% | 37.6% | 26.3% | 29.6% | 33.6% |
| 0.9 | 32.4% | 38.2% | 44.7% | 30.4% | 33.2% | 39.7% |
| 0.8 | 48.2% | 50.9% | 55.9% | 46.2% | 50.9% | 52.6% |
| 0.7 | 53.1% | 58.1% | 62.1% | 50.2% | 55.1% | 58.5% |

Ours, |written - reference| / reference over the entries M6 compared:

| points | entries | median | worst | worst entry |
|---|---|---|---|---|
| sigma grid | 6478 | 1.21% | 15.73% | o2bb2a_2 B2->X positive_unate (state when !A1_N&!A2_N&!B1), ocv_sigma_fall_transition at 0.650743 ns, 0.0119059 pF |
| between sigma points | 6412 | 1.83% | 610.27% | a21oi_1 B1->Y negative_unate when !A1&!A2, ocv_sigma_fall_transition at 0.0230506 ns, 0.0005 pF |

The figures are not the same measure. The paper's error is a closed-form model against Monte Carlo over supplies, for whole pipeline delays. Ours is between two Monte Carlo runs of the same estimator on different seeds, per table entry, at one corner.

## Left out and missing samples

No cell was left out, and every sample deck gave its sample.
