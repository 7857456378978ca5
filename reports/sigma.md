<!-- written by `kerrow report sigma` (kerrow/report/sigma.py); rerun it rather than edit -->
# Sigma tables at tt_025C_1v80

Run: this report was written by `make lib` at commit ea3be0858c72, 2026-12-20 14:37 UTC, 8 cores. Its figures come from the Monte Carlo run `kerrow montecarlo --corner tt_025C_1v80 --sample all -j 8` at commit 6a765be57263, 2026-12-20 14:33 UTC, 8 cores, all sample, as build/lib/sigma.tt_025C_1v80.json holds it, and from M6's check of that run in build/lib/sigma_agreement.tt_025C_1v80.json. The paper's figures are the paper's own.

## Design

The ocv_sigma tables (LVF) come from the kit's local mismatch at tt_025C_1v80, in which each device's delvto is a normal draw with the sigma of the model expression. A Monte Carlo sample is one ngspice deck with its own seed, holding every arc state and sigma-grid point of one cell. An entry's sigma is the regression estimate. The entry is fitted over the samples' drawn delvto by least squares, and its variance is the sum of each slope squared times its device's model variance, plus the residual variance. The library run takes seeds 1-100. M6 compares every written entry with the same estimator over seeds 1001-1100, and passes an entry within 25% of the reference sigma or 0.5 ps, whichever is larger.

This run covers every arc state of 8 cells with 88 devices.

## Agreement with the reference run (M6)

The check read the ocv_sigma tables of build/lib/kerrow__tt_025C_1v80.lib back. On the sigma grid each entry is compared with the reference run's sigma of the arc state the group holds there. Between sigma points, at the header grid's points, the written table is interpolated and compared with the reference run's sigma measured at that point. The share is the difference over M6's bound, so 1 is on the bound.

| points | entries compared | misses | worst entry | written | reference | share of the bound |
|---|---|---|---|---|---|---|
| sigma grid | 2656 | 0 | o2bb2a_2 B2->X positive_unate when A1_N&!A2_N&!B1, ocv_sigma_fall_transition at 1.5 ns, 0.0342527 pF | 1.3144 ps | 1.4907 ps | 0.353 |
| header grid between sigma points | 1056 | 0 | o2bb2a_2 A1_N->X negative_unate when A2_N&!B1&B2, ocv_sigma_cell_rise at 0.650743 ns, 0.0985431 pF | 15.9877 ps | 13.2442 ps | 0.829 |

M6 passed.

## Sigma tables left out

The sigma step checks each table between sigma points before it writes it, with the reference run's values at the header grid's other points and M6's bound, and leaves out a kind of table (delay or transition) of a cell where any checked point misses. The kinds below are left out of every timing group of their cell and stand in signoff/pending; the agreement check above compares 660 reference values between sigma points fewer for them.

| cell and kind | reason, as the sigma step measured it |
|---|---|
| a21oi_1/transition | between sigma points the 4x4 table misses M6 at 39 of 330 header-grid points checked, worst 5.22 of the bound: B1->Y when !A1&!A2, ocv_sigma_rise_transition at 1.5 ns, 30.87 fF, interpolated 7.886 ps against the reference run's 3.422 ps |
| inv_1/transition | between sigma points the 4x4 table misses M6 at 9 of 66 header-grid points checked, worst 8.05 of the bound: A->Y when (none), ocv_sigma_fall_transition at 0.650743 ns, 55.55 fF, interpolated 6.903 ps against the reference run's 2.291 ps |
| mux2i_1/transition | between sigma points the 4x4 table misses M6 at 6 of 66 header-grid points checked, worst 4.01 of the bound: A0->Y when !A1&!S, ocv_sigma_fall_transition at 0.650743 ns, 30.59 fF, interpolated 5.993 ps against the reference run's 2.993 ps |
| nand2_1/transition | between sigma points the 4x4 table misses M6 at 16 of 132 header-grid points checked, worst 3.48 of the bound: B->Y when A, ocv_sigma_rise_transition at 0.650743 ns, 21.55 fF, interpolated 4.266 ps against the reference run's 2.282 ps |
| xnor2_1/transition | between sigma points the 4x4 table misses M6 at 8 of 66 header-grid points checked, worst 2.22 of the bound: A->Y when !B, ocv_sigma_rise_transition at 0.650743 ns, 5.928 fF, interpolated 2.767 ps against the reference run's 1.657 ps |

## Error histograms (M7)

The error is the written sigma less the reference over the reference, in percent. An entry's class is its table (rise or fall, delay or slew) and its group's timing sense; a pin with both senses has one group a sense, each in its own class. The bins have edges at -25, -10, -5, -2, 0, 2, 5, 10, 25, and a bin holds its lower edge but not its upper one.

### Sigma grid

```
cell_rise (unate), 912 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    0
     [-5, -2)   17  ##
      [-2, 0)  307  ###########################
       [0, 2)  447  ########################################
       [2, 5)   92  ########
      [5, 10)   49  ####
     [10, 25)    0
    [25, inf)    0

cell_fall (unate), 912 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    0
     [-5, -2)   95  #########
      [-2, 0)  344  ###############################
       [0, 2)  439  ########################################
       [2, 5)   34  ###
      [5, 10)    0
     [10, 25)    0
    [25, inf)    0

rise_transition (unate), 416 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    1  #
     [-5, -2)   15  ####
      [-2, 0)   94  ######################
       [0, 2)  168  ########################################
       [2, 5)   59  ##############
      [5, 10)   65  ###############
     [10, 25)   14  ###
    [25, inf)    0

fall_transition (unate), 416 entries
  (-inf, -25)    0
   [-25, -10)    4  #
    [-10, -5)   44  #######
     [-5, -2)   44  #######
      [-2, 0)   47  ########
       [0, 2)  237  ########################################
       [2, 5)   24  ####
      [5, 10)   14  ##
     [10, 25)    2  #
    [25, inf)    0
```

No entry falls in cell_rise (non-unate), cell_fall (non-unate), rise_transition (non-unate), fall_transition (non-unate).

### Header grid between sigma points

```
cell_rise (unate), 429 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    0
     [-5, -2)    5  #
      [-2, 0)   59  #################
       [0, 2)  143  ########################################
       [2, 5)   81  #######################
      [5, 10)   69  ###################
     [10, 25)   72  ####################
    [25, inf)    0

cell_fall (unate), 429 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    8  ###
     [-5, -2)   60  ########################
      [-2, 0)  102  ########################################
       [0, 2)  101  ########################################
       [2, 5)   61  ########################
      [5, 10)   45  ##################
     [10, 25)   52  ####################
    [25, inf)    0

rise_transition (unate), 99 entries
  (-inf, -25)   0
   [-25, -10)   0
    [-10, -5)   3  ######
     [-5, -2)   6  ############
      [-2, 0)  18  ####################################
       [0, 2)  20  ########################################
       [2, 5)  15  ##############################
      [5, 10)  16  ################################
     [10, 25)  12  ########################
    [25, inf)   9  ##################

fall_transition (unate), 99 entries
  (-inf, -25)   0
   [-25, -10)   6  ###########
    [-10, -5)   4  #######
     [-5, -2)   5  #########
      [-2, 0)  21  ######################################
       [0, 2)  22  ########################################
       [2, 5)  10  ##################
      [5, 10)   0
     [10, 25)  22  ########################################
    [25, inf)   9  ################
```

No entry falls in cell_rise (non-unate), cell_fall (non-unate), rise_transition (non-unate), fall_transition (non-unate).

## Residual share

The residual share is the part of an entry's variance that the drawn delvto does not explain, from the library run. It is given per arc state over its entries.

| arc state | entries | median | greatest | at |
|---|---|---|---|---|
| a21oi_1 A1->Y negative_unate when A2&!B1 | 64 | 0.255% | 5.618% | rise_transition at 0.282311 ns, 0.0005 pF |
| a21oi_1 A2->Y negative_unate when A1&!B1 | 64 | 0.193% | 4.418% | fall_transition at 0.282311 ns, 0.00260129 pF |
| a21oi_1 B1->Y negative_unate when !A1&!A2 | 64 | 0.292% | 11.091% | rise_transition at 0.0531329 ns, 0.0005 pF |
| a21oi_1 B1->Y negative_unate when !A1&A2 | 64 | 0.290% | 10.584% | fall_transition at 0.0531329 ns, 0.0005 pF |
| a21oi_1 B1->Y negative_unate when A1&!A2 | 64 | 0.224% | 6.003% | fall_transition at 0.0531329 ns, 0.00260129 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&!B1&B2 | 64 | 0.289% | 6.336% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&B1&!B2 | 64 | 0.261% | 4.540% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&B1&B2 | 64 | 0.294% | 10.788% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&!B1&B2 | 64 | 0.312% | 7.172% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&B1&!B2 | 64 | 0.261% | 5.752% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&B1&B2 | 64 | 0.330% | 10.343% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 B1->X positive_unate when !A1_N&!A2_N&!B2 | 64 | 0.251% | 12.787% | fall_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 B1->X positive_unate when !A1_N&A2_N&!B2 | 64 | 0.254% | 12.600% | fall_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 B1->X positive_unate when A1_N&!A2_N&!B2 | 64 | 0.261% | 12.600% | fall_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 B2->X positive_unate when !A1_N&!A2_N&!B1 | 64 | 0.251% | 11.341% | rise_transition at 0.282311 ns, 0.0005 pF |
| o2bb2a_2 B2->X positive_unate when !A1_N&A2_N&!B1 | 64 | 0.244% | 10.964% | rise_transition at 0.282311 ns, 0.0005 pF |
| o2bb2a_2 B2->X positive_unate when A1_N&!A2_N&!B1 | 64 | 0.247% | 11.071% | rise_transition at 0.282311 ns, 0.0005 pF |
| mux2i_1 A0->Y negative_unate when !A1&!S | 64 | 0.270% | 2.963% | fall_transition at 0.0531329 ns, 0.0005 pF |
| mux2i_1 A0->Y negative_unate when A1&!S | 64 | 0.274% | 2.824% | fall_transition at 1.5 ns, 0.0005 pF |
| mux2i_1 A1->Y negative_unate when !A0&S | 64 | 0.206% | 3.361% | fall_transition at 0.0531329 ns, 0.0005 pF |
| mux2i_1 A1->Y negative_unate when A0&S | 64 | 0.211% | 1.988% | rise_transition at 1.5 ns, 0.0134371 pF |
| mux2i_1 S->Y negative_unate when !A0&A1 | 64 | 0.271% | 3.431% | fall_transition at 0.282311 ns, 0.00259201 pF |
| mux2i_1 S->Y positive_unate when A0&!A1 | 64 | 0.256% | 2.821% | fall_transition at 0.282311 ns, 0.0005 pF |
| xnor2_1 A->Y negative_unate when !B | 64 | 0.314% | 5.777% | fall_transition at 0.282311 ns, 0.00259963 pF |
| xnor2_1 A->Y positive_unate when B | 64 | 0.247% | 13.908% | fall_transition at 0.282311 ns, 0.0005 pF |
| xnor2_1 B->Y negative_unate when !A | 64 | 0.268% | 5.846% | fall_transition at 0.0531329 ns, 0.0005 pF |
| xnor2_1 B->Y positive_unate when A | 64 | 0.247% | 5.143% | rise_transition at 0.282311 ns, 0.0005 pF |
| maj3_4 A->X positive_unate when !B&C | 64 | 0.290% | 17.369% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 A->X positive_unate when B&!C | 64 | 0.289% | 15.265% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 B->X positive_unate when !A&C | 64 | 0.263% | 15.397% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 B->X positive_unate when A&!C | 64 | 0.292% | 14.180% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 C->X positive_unate when !A&B | 64 | 0.263% | 15.527% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 C->X positive_unate when A&!B | 64 | 0.279% | 19.267% | fall_transition at 1.5 ns, 0.00521301 pF |
| buf_8 A->X positive_unate | 64 | 0.340% | 41.622% | rise_transition at 0.282311 ns, 0.0005 pF |
| inv_1 A->Y negative_unate | 64 | 0.310% | 48.369% | rise_transition at 0.0531329 ns, 0.0005 pF |
| nand2_1 A->Y negative_unate when B | 64 | 0.297% | 22.776% | rise_transition at 0.0531329 ns, 0.0005 pF |
| nand2_1 B->Y negative_unate when A | 64 | 0.339% | 17.754% | fall_transition at 0.0531329 ns, 0.0005 pF |

## Plain and regression sigma

For each sigma-grid entry with estimates of both runs, the two runs' sigmas are said to differ when they are more than 25% of the reference run's apart. For plain sample standard deviations of a Gaussian quantity, the squared ratio of the two follows the F distribution, which gives the probability of such a difference from sampling alone (1.60% at 100 and 100 samples). The regression estimate's own sampling error is smaller where the residual share is small, and no such count is expected of it.

| sigma | entries | differ | expected from sampling alone | median difference |
|---|---|---|---|---|
| sample standard deviation | 2368 | 6 | 37.9 | 5.54% |
| regression | 2368 | 0 | | 1.10% |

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
| sigma grid | 2656 | 0.91% | 14.49% | o2bb2a_2 B2->X positive_unate when A1_N&!A2_N&!B1, ocv_sigma_rise_transition at 0.282311 ns, 0.0005 pF |
| header grid between sigma points | 1056 | 2.23% | 142.60% | maj3_4 A->X positive_unate when !B&C, ocv_sigma_rise_transition at 0.650743 ns, 0.00161447 pF |

The figures are not the same measure. The paper's error is a closed-form model against Monte Carlo over supplies, for whole pipeline delays. Ours is between two Monte Carlo runs of the same estimator on different seeds, per table entry, at one corner.

## Left out and missing samples

No cell was left out, and every sample deck gave its sample.
