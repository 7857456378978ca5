<!-- written by `kerrow report sigma` (kerrow/report/sigma.py); rerun it rather than edit -->
# Sigma tables at tt_025C_1v80

Run: this report was written by `make tables TABLES_SAMPLE=committed` at commit ffdf7e4c35cb, 2026-12-21 22:19 UTC, 8 cores. Its figures come from the Monte Carlo run `kerrow montecarlo --corner tt_025C_1v80 --sample committed -j 7` at commit 682a9faeb00f, 2026-12-21 22:16 UTC, 8 cores (7 usable), committed sample, as build/lib/sigma.tt_025C_1v80.json holds it, and from M6's check of that run in build/lib/sigma_agreement.tt_025C_1v80.json. The paper's figures are the paper's own.

## Design

The ocv_sigma tables (LVF) come from the kit's local mismatch at tt_025C_1v80, in which each device's delvto is a normal draw with the sigma of the model expression. A Monte Carlo sample of a cell is an ngspice deck with its own seed that measures arc states and sigma points by alter. Each round of the sigma axes' refinement adds a deck of the same seed, and the decks of one seed must draw the same delvto. An entry's sigma is the regression estimate. The entry is fitted over the samples' drawn delvto by least squares, and its variance is the sum of each slope squared times its device's model variance, plus the residual variance. The library run takes seeds 1-100. M6 compares every written entry with the same estimator over seeds 1001-1100, and passes an entry within 25% of the reference sigma or 0.5 ps, whichever is larger.

This run covers every arc state on the committed axes of 8 cells with 88 devices.

## Sigma axes

This run measures every arc state on the sigma axes of the committed library, the kinds of table it writes only. The library run measures every point of those axes, the reference run the base points (every other point of the header's grid) of each state and the centre of every final cell, a cell one of whose intervals holds no point of the NLDM axis inside, at the arithmetic middle of such an interval. Where the library run's table, interpolated at a centre, misses M6 by more than 0.5 of its bound, the centre's slew and load join the kind's axes and, as new rows and columns measured afresh, the arc's NLDM axes; the reference run then measures the centres of the new final cells. At most 6 rounds add points, and one more only judges.

Points are counted per arc state and summed over a cell's states. The last two columns are the worst miss of the loop's last round over the cell's arcs and the worst the sigma step found between sigma points in the tables it wrote, both as a share of M6's bound.

| cell | kind | arcs | states | base points | points | added | rounds | loop's last worst | sigma step's worst between points |
|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | delay | 3 | 5 | 80 | 557 | 477 | 2 | 0.469 | 0.469 |
| a21oi_1 | transition | 3 | 5 | 80 | 2332 | 2252 | 2 | 0.493 | 0.493 |
| buf_8 | delay | 1 | 1 | 16 | 25 | 9 | 1 | 0.389 | 0.389 |
| buf_8 | transition | 1 | 1 | 16 | 25 | 9 | 1 | 0.291 | 0.291 |
| inv_1 | delay | 1 | 1 | 16 | 64 | 48 | 1 | 0.474 | 0.474 |
| inv_1 | transition | 1 | 1 | 16 | 1330 | 1314 | 1 | 0.458 | 0.458 |
| maj3_4 | delay | 3 | 6 | 96 | 212 | 116 | 1 | 0.476 | 0.476 |
| maj3_4 | transition | 3 | 6 | 96 | 272 | 176 | 1 | 0.483 | 0.483 |
| mux2i_1 | delay | 4 | 6 | 96 | 171 | 75 | 1 | 0.355 | 0.355 |
| nand2_1 | delay | 2 | 2 | 32 | 200 | 168 | 1 | 0.487 | 0.487 |
| nand2_1 | transition | 2 | 2 | 32 | 552 | 520 | 1 | 0.484 | 0.484 |
| o2bb2a_2 | delay | 4 | 12 | 192 | 315 | 123 | 1 | 0.471 | 0.471 |
| o2bb2a_2 | transition | 4 | 12 | 192 | 312 | 120 | 1 | 0.452 | 0.452 |
| xnor2_1 | delay | 4 | 4 | 64 | 87 | 23 | 1 | 0.289 | 0.289 |

Worker CPU seconds of the sample decks measured in this run (decks taken from the cache count nothing):

| cell | library | reference | both |
|---|---|---|---|
| a21oi_1 | 2716 | 2821 | 5537 |
| buf_8 | 134 | 148 | 282 |
| inv_1 | 765 | 712 | 1477 |
| maj3_4 | 1604 | 1551 | 3154 |
| mux2i_1 | 317 | 275 | 592 |
| nand2_1 | 505 | 471 | 976 |
| o2bb2a_2 | 1311 | 1460 | 2771 |
| xnor2_1 | 165 | 161 | 327 |
| all | 7516 | 7600 | 15116 |

### Rounds

Points added to the sigma axes in each round, new slews and new loads together, summed over the cell's arcs. A round that ran for none of the cell's arcs is shown as '-'.

| cell | kind | round 1 | round 2 | judging round |
|---|---|---|---|---|
| a21oi_1 | delay | 0 | 0 | - |
| a21oi_1 | transition | 2 | 0 | - |
| buf_8 | delay | 0 | - | - |
| buf_8 | transition | 0 | - | - |
| inv_1 | delay | 0 | - | - |
| inv_1 | transition | 0 | - | - |
| maj3_4 | delay | 0 | - | - |
| maj3_4 | transition | 0 | - | - |
| mux2i_1 | delay | 0 | - | - |
| nand2_1 | delay | 0 | - | - |
| nand2_1 | transition | 0 | - | - |
| o2bb2a_2 | delay | 0 | - | - |
| o2bb2a_2 | transition | 0 | - | - |
| xnor2_1 | delay | 0 | - | - |

### Centres of final cells

The reference run measures the centre of every final cell of either kind, and each kind's table is judged there. A centre counts for a kind while it lies off the kind's axes, and still counts once it has joined them. The misses are the distinct centres that missed in any round, the judging round included.

| cell | kind | centres measured | centres missed |
|---|---|---|---|
| a21oi_1 | delay | 1024 | 0 |
| a21oi_1 | transition | 1024 | 1 |
| buf_8 | delay | 18 | 0 |
| buf_8 | transition | 18 | 0 |
| inv_1 | delay | 1255 | 0 |
| inv_1 | transition | 1255 | 0 |
| maj3_4 | delay | 135 | 0 |
| maj3_4 | transition | 135 | 0 |
| mux2i_1 | delay | 30 | 0 |
| nand2_1 | delay | 541 | 0 |
| nand2_1 | transition | 541 | 0 |
| o2bb2a_2 | delay | 84 | 0 |
| o2bb2a_2 | transition | 84 | 0 |
| xnor2_1 | delay | 20 | 0 |

The NLDM axes are the arc's, shared by both kinds, so their new slews and loads are counted per cell:

| cell | NLDM points added | measured afresh |
|---|---|---|
| a21oi_1 | 2 | yes |
| buf_8 | 0 | no |
| inv_1 | 0 | no |
| maj3_4 | 0 | no |
| mux2i_1 | 0 | no |
| nand2_1 | 0 | no |
| o2bb2a_2 | 0 | no |
| xnor2_1 | 0 | no |

The cells marked yes were measured afresh on their grown NLDM axes, in these worker CPU seconds:

| phase | worker CPU s |
|---|---|
| max_capacitance tt_025C_1v80 | 1 |
| tables tt_025C_1v80 | 38 |
| capacitance tt_025C_1v80 | 1 |
| leakage tt_025C_1v80 | 0 |
| input_power tt_025C_1v80 | 2 |
| all | 41 |

### Points named by the review

Two points of inv_1 A->Y, ocv_sigma_fall_transition are listed on their own. Each is found in the reference run by its slew and load within 0.1%, and the written table is read there as M6 reads it.

| point | place | written | reference | share of the bound |
|---|---|---|---|---|
| 0.5586 ns, 0.04707 pF | on the sigma axes, not measured by the reference run | - | - | - |
| 0.969 ns, 0.07728 pF | on the sigma axes, not measured by the reference run | - | - | - |

A committed sample's reference run measures the base points and the centres of final cells only, so a named point that is neither has no reference value in this run and is not compared.

## Agreement with the reference run (M6)

The check read the ocv_sigma tables of build/lib/kerrow__tt_025C_1v80.lib back. On the sigma grid each entry is compared with the reference run's sigma of the arc state the group holds there. Between sigma points, at every point that the reference run measured off the table's axes, the written table is interpolated and compared with the reference run's sigma there. The share is the difference over M6's bound, so 1 is on the bound.

| points | entries compared | misses | worst entry | written | reference | share of the bound |
|---|---|---|---|---|---|---|
| sigma grid | 3080 | 0 | a21oi_1 B1->Y negative_unate when !A1&A2, ocv_sigma_fall_transition at 0.627716 ns, 0.0531101 pF | 2.2793 ps | 2.0619 ps | 0.422 |
| between sigma points | 26296 | 0 | a21oi_1 B1->Y negative_unate when !A1&A2, ocv_sigma_fall_transition at 0.677282 ns, 0.0543458 pF | 2.0601 ps | 1.8139 ps | 0.493 |

M6 passed.

## Sigma tables left out

The sigma step checks each table between sigma points before it writes it, with the reference run's values at every point it measured off the table's axes and M6's bound, and leaves out a kind of table (delay or transition) of a cell where any checked point misses. The kinds below are left out of every timing group of their cell and stand in signoff/pending; the agreement check above compares 816 reference values between sigma points fewer for them.

| cell and kind | reason, as the sigma step measured it |
|---|---|
| mux2i_1/transition | left out of lib/kerrow__tt_025C_1v80.lib, whose run found it missing M6 between sigma points |
| xnor2_1/transition | left out of lib/kerrow__tt_025C_1v80.lib, whose run found it missing M6 between sigma points |

## Error histograms (M7)

The error is the written sigma less the reference over the reference, in percent. An entry's class is its table (rise or fall, delay or slew) and its group's timing sense; a pin with both senses has one group a sense, each in its own class. The bins have edges at -25, -10, -5, -2, 0, 2, 5, 10, 25, and a bin holds its lower edge but not its upper one.

### Sigma grid

```
cell_rise (unate), 912 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    0
     [-5, -2)   15  #
      [-2, 0)  310  ############################
       [0, 2)  446  ########################################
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
       [0, 2)  441  ########################################
       [2, 5)   32  ###
      [5, 10)    0
     [10, 25)    0
    [25, inf)    0

rise_transition (unate), 628 entries
  (-inf, -25)    0
   [-25, -10)    0
    [-10, -5)    2  #
     [-5, -2)   42  ######
      [-2, 0)  127  ##################
       [0, 2)  289  ########################################
       [2, 5)   90  ############
      [5, 10)   66  #########
     [10, 25)   12  ##
    [25, inf)    0

fall_transition (unate), 628 entries
  (-inf, -25)    0
   [-25, -10)    4  #
    [-10, -5)   40  #####
     [-5, -2)   57  #######
      [-2, 0)   81  ##########
       [0, 2)  322  ########################################
       [2, 5)   90  ###########
      [5, 10)   27  ###
     [10, 25)    7  #
    [25, inf)    0
```

No entry falls in cell_rise (non-unate), cell_fall (non-unate), rise_transition (non-unate), fall_transition (non-unate).

### Between sigma points

```
cell_rise (unate), 6636 entries
  (-inf, -25)     0
   [-25, -10)     0
    [-10, -5)     2  #
     [-5, -2)    43  #
      [-2, 0)   840  ########
       [0, 2)  4208  ########################################
       [2, 5)  1110  ###########
      [5, 10)   360  ###
     [10, 25)    73  #
    [25, inf)     0

cell_fall (unate), 6636 entries
  (-inf, -25)     0
   [-25, -10)     0
    [-10, -5)     0
     [-5, -2)    99  #
      [-2, 0)  1536  ###############
       [0, 2)  4017  ########################################
       [2, 5)   729  #######
      [5, 10)   234  ##
     [10, 25)    21  #
    [25, inf)     0

rise_transition (unate), 6512 entries
  (-inf, -25)     0
   [-25, -10)    12  #
    [-10, -5)   115  ##
     [-5, -2)   607  ##########
      [-2, 0)  1010  #################
       [0, 2)  2359  ########################################
       [2, 5)  1816  ###############################
      [5, 10)   429  #######
     [10, 25)   128  ##
    [25, inf)    36  #

fall_transition (unate), 6512 entries
  (-inf, -25)     0
   [-25, -10)    40  #
    [-10, -5)    81  ##
     [-5, -2)   470  ###########
      [-2, 0)  1570  ####################################
       [0, 2)  1739  ########################################
       [2, 5)  1545  ####################################
      [5, 10)   732  #################
     [10, 25)   283  #######
    [25, inf)    52  #
```

No entry falls in cell_rise (non-unate), cell_fall (non-unate), rise_transition (non-unate), fall_transition (non-unate).

## Residual share

The residual share is the part of an entry's variance that the drawn delvto does not explain, from the library run. It is given per arc state over its entries.

| arc state | entries | median | greatest | at |
|---|---|---|---|---|
| a21oi_1 A1->Y negative_unate when A2&!B1 | 1120 | 0.209% | 52.530% | rise_transition at 0.650743 ns, 0.00260129 pF |
| a21oi_1 A2->Y negative_unate when A1&!B1 | 440 | 0.217% | 9.483% | rise_transition at 1.28769 ns, 0.00593334 pF |
| a21oi_1 B1->Y negative_unate when !A1&!A2 | 2740 | 0.191% | 20.789% | rise_transition at 0.122475 ns, 0.0005 pF |
| a21oi_1 B1->Y negative_unate when !A1&A2 | 2740 | 0.195% | 10.584% | fall_transition at 0.0531329 ns, 0.0005 pF |
| a21oi_1 B1->Y negative_unate when A1&!A2 | 2740 | 0.169% | 8.269% | fall_transition at 0.0878037 ns, 0.00593334 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&!B1&B2 | 100 | 0.223% | 6.853% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&B1&!B2 | 100 | 0.207% | 4.613% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A1_N->X negative_unate when A2_N&B1&B2 | 100 | 0.223% | 12.681% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&!B1&B2 | 100 | 0.235% | 7.263% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&B1&!B2 | 100 | 0.242% | 5.572% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 A2_N->X negative_unate when A1_N&B1&B2 | 100 | 0.219% | 12.401% | rise_transition at 1.5 ns, 0.0005 pF |
| o2bb2a_2 B1->X positive_unate when !A1_N&!A2_N&!B2 | 156 | 0.261% | 15.116% | fall_transition at 1.07537 ns, 0.0119059 pF |
| o2bb2a_2 B1->X positive_unate when !A1_N&A2_N&!B2 | 156 | 0.262% | 14.684% | fall_transition at 1.07537 ns, 0.0119059 pF |
| o2bb2a_2 B1->X positive_unate when A1_N&!A2_N&!B2 | 156 | 0.265% | 14.691% | fall_transition at 1.07537 ns, 0.0119059 pF |
| o2bb2a_2 B2->X positive_unate when !A1_N&!A2_N&!B1 | 208 | 0.307% | 14.573% | fall_transition at 0.650743 ns, 0.0119059 pF |
| o2bb2a_2 B2->X positive_unate when !A1_N&A2_N&!B1 | 208 | 0.311% | 14.125% | fall_transition at 0.650743 ns, 0.0119059 pF |
| o2bb2a_2 B2->X positive_unate when A1_N&!A2_N&!B1 | 208 | 0.307% | 14.110% | fall_transition at 0.650743 ns, 0.0119059 pF |
| mux2i_1 A0->Y negative_unate when !A1&!S | 140 | 0.263% | 3.029% | fall_transition at 1.5 ns, 0.0005 pF |
| mux2i_1 A0->Y negative_unate when A1&!S | 140 | 0.273% | 2.431% | rise_transition at 1.5 ns, 0.0134371 pF |
| mux2i_1 A1->Y negative_unate when !A0&S | 120 | 0.201% | 3.361% | fall_transition at 0.0531329 ns, 0.0005 pF |
| mux2i_1 A1->Y negative_unate when A0&S | 120 | 0.211% | 2.470% | rise_transition at 0.863057 ns, 0.0134371 pF |
| mux2i_1 S->Y negative_unate when !A0&A1 | 64 | 0.271% | 3.431% | fall_transition at 0.282311 ns, 0.00259201 pF |
| mux2i_1 S->Y positive_unate when A0&!A1 | 100 | 0.305% | 3.742% | fall_transition at 1.07537 ns, 0.00259201 pF |
| xnor2_1 A->Y negative_unate when !B | 100 | 0.290% | 5.777% | fall_transition at 0.282311 ns, 0.00259963 pF |
| xnor2_1 A->Y positive_unate when B | 64 | 0.245% | 10.631% | fall_transition at 0.282311 ns, 0.0005 pF |
| xnor2_1 B->Y negative_unate when !A | 120 | 0.262% | 5.846% | fall_transition at 0.0531329 ns, 0.0005 pF |
| xnor2_1 B->Y positive_unate when A | 64 | 0.248% | 6.783% | rise_transition at 0.282311 ns, 0.0005 pF |
| maj3_4 A->X positive_unate when !B&C | 116 | 0.253% | 17.473% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 A->X positive_unate when B&!C | 116 | 0.260% | 15.342% | fall_transition at 1.5 ns, 0.00521301 pF |
| maj3_4 B->X positive_unate when !A&C | 404 | 0.178% | 19.099% | fall_transition at 0.650743 ns, 0.0005 pF |
| maj3_4 B->X positive_unate when A&!C | 404 | 0.177% | 23.847% | fall_transition at 0.863057 ns, 0.00521301 pF |
| maj3_4 C->X positive_unate when !A&B | 188 | 0.231% | 17.593% | fall_transition at 0.650743 ns, 0.0005 pF |
| maj3_4 C->X positive_unate when A&!B | 188 | 0.216% | 19.920% | fall_transition at 1.5 ns, 0.00521301 pF |
| buf_8 A->X positive_unate | 120 | 0.382% | 51.767% | rise_transition at 0.282311 ns, 0.0005 pF |
| inv_1 A->Y negative_unate | 5320 | 0.232% | 57.400% | rise_transition at 0.0878037 ns, 0.0005 pF |
| nand2_1 A->Y negative_unate when B | 1408 | 0.242% | 23.062% | rise_transition at 0.122475 ns, 0.00228183 pF |
| nand2_1 B->Y negative_unate when A | 1032 | 0.319% | 17.762% | fall_transition at 0.122475 ns, 0.00178148 pF |

## Plain and regression sigma

For each sigma-grid entry with estimates of both runs, the two runs' sigmas are said to differ when they are more than 25% of the reference run's apart. For plain sample standard deviations of a Gaussian quantity, the squared ratio of the two follows the F distribution, which gives the probability of such a difference from sampling alone (1.60% at 100 and 100 samples). The regression estimate's own sampling error is smaller where the residual share is small, and no such count is expected of it.

| sigma | entries | differ | expected from sampling alone | median difference |
|---|---|---|---|---|
| sample standard deviation | 2054 | 4 | 32.8 | 5.53% |
| regression | 2054 | 0 | | 1.04% |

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
| sigma grid | 3080 | 1.01% | 13.60% | o2bb2a_2 A1_N->X negative_unate when A2_N&B1&B2, ocv_sigma_rise_transition at 1.5 ns, 0.0005 pF |
| between sigma points | 26296 | 1.38% | 161.44% | inv_1 A->Y negative_unate, ocv_sigma_rise_transition at 0.0704683 ns, 0.00128265 pF |

The figures are not the same measure. The paper's error is a closed-form model against Monte Carlo over supplies, for whole pipeline delays. Ours is between two Monte Carlo runs of the same estimator on different seeds, per table entry, at one corner.

## Left out and missing samples

No cell was left out, and every sample deck gave its sample.
