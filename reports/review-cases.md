# Second review (issue 5): the shortest simulation for three cases

Run: `python3 tests/cases/review/run_cases.py` (runs the three decks in `tests/cases/review/` with
`ngspice -b`, ngspice-45, each beside its own `.spiceinit`), at commit 0b61aa7, 2026-12-19 21:33 UTC,
8 cores, 16.1 s wall; its figures equal those of the first run of the same decks (21:32 UTC, before
that commit). The decks now take their model lines from kerrow/kit.py (the tt section's reduced include
set) when the script fills them in; run again that way on 2026-12-20 at 04:51 UTC, on top of commit
5efe428 (8 cores, 21.3 s wall), every figure below came out the same to its printed digit.
Corner tt_025C_1v80: the kit's tt model section, 1.80 V, 25 C. Every figure below comes from this run
unless it names the kit's Liberty file.

## Case 1: stage sizing (`carry_chain.sp`)

The deck holds the adder's carry chain: a launch maj3_4 (c0), then four maj3_4 (c1..c4). The carry is
on C, and A = 0, B = 1 (the carry-propagate state). Every carry node drives the next maj3_4's C and an
xnor2_1 sum input (B, with A = 0), and c4 drives one of each as well. Beside it is a matched chain of
10 maj3_4 with the same launch, state and load (r0..r10). Delays are 50%/50%, the transient step is at
most 5 ps, and the launch edge rises, then falls.

| | carry rise | carry fall |
|---|---|---|
| cell_rise / cell_fall per stage, c1..c4 (ps) | 134.32, 134.36, 134.36, 134.36 | 267.80, 267.83, 267.82, 267.83 |
| D_long, c0 to c4 (ps) | 537.41 | 1071.28 |
| chain per stage, D_chain(10)/10 (ps) | 134.36 | 267.83 |
| smallest N with MS >= 25% of D_long | 5 (MS = 134.36 ps = 25.002%) | 5 (MS = 267.83 ps = 25.001%) |
| D_chain(N) (ps) | 671.77 | 1339.11 |
| (D_chain + D_long) / MS | 9.00 | 9.00 |
| relative error per path that the 5% budget allows (5% / ratio) | 0.56% | 0.56% |
| D_short, c0 to s0 through one xnor2_1 (ps) | 25.84 (s0 falls) | 60.56 (s0 rises) |
| T_c for MH = MS (ps) | 780.29 | 1546.38 |
| MH shift from a 2.5% error on D_chain alone | 16.79 ps = 12.5% of MH | 33.48 ps = 12.5% of MH |

Every stage has the same delay, so N = 5 gives a margin of exactly one stage. That is 25% of D_long,
and it meets the rule by 0.002%. With N = 6 the ratio is 5.0 and the allowed error is 1.0%.

Conclusion: the case holds. The plan's Y3 budget of 5% on the margin leaves 0.56% relative error per
path delay (1.0% at N = 6). That is an order of magnitude below the tables' own bound (M5: 5% or 2 ps).
The ratio assumes that the two paths' errors need not share a sign. Hold errors do not cancel: an error
of 2.5% on D_chain alone moves MH by 12.5%, and D_short, one xnor2_1, does not share it.

## Case 2: data edge (`carry_chain.sp`, same run)

The carry-propagate stage c1 to c2 gives tpLH = 134.36 ps and tpHL = 267.83 ps, a ratio of 1.993. The
per-stage values for the four carries are in the table above. Both edges' D_long: 537.41 ps (rise) and
1071.28 ps (fall).

| request edge, N (sized on the same data edge) | data edge through four carries | MS = D_chain(N) - D_long | N for MS >= 25% on this pair |
|---|---|---|---|
| rise, N = 5 | fall | 671.77 - 1071.28 = -399.52 ps (-37.3% of D_long) | 10 |
| fall, N = 5 | rise | 1339.11 - 537.41 = 801.70 ps (149.2% of D_long) | 3 |

Conclusion: the case holds. Suppose the chain is sized on the rising edge and a rising request meets a
falling carry (MS = N tpLH - 4 tpHL). The margin is then negative, -399.5 ps, and a rising request
needs N = 10 to cover the falling carry. The kit's Liberty
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, maj3_4 C to X, at input slew 0.053 ns)
shows the same asymmetry. It gives cell_fall / cell_rise = 1.90 at 0.0051 pF and 1.77 at 0.0164 pF.

## Case 3: input toggles that switch no output (`o2bb2a_2_toggles.sp`, `maj3_4_toggles.sp`)

The input ramp is 0.1667 ns (slew 0.1 ns): it rises at 0.1 ns and falls at 1.1 ns, and X is unloaded.
Energy from VPWR (VPB on the same source) is -1.8 V times the integral of i(VPWR) over 1 ns from each
edge's start. The fall edge is also integrated over 10 ns, to show what the subthreshold tail still adds.
The static current (i(VPWR) at 0.05 ns) over a 1 ns window is 3e-5 fJ, so no leakage is subtracted.

| cell, toggled pin, side state | input rise (fJ) | input fall (fJ) | per cycle (fJ) | tail added by 10 ns (fJ) | max deviation of v(X) |
|---|---|---|---|---|---|
| o2bb2a_2 A1_N, A2_N=1 B1=B2=0 (X = 0) | 1.48 | 5.40 | 6.88 | 0.056 | 2.53 mV |
| maj3_4 A, B=C=0 (X = 0) | -6.50 | 6.49 | -0.01 | 0.035 | 0.50 mV |
| maj3_4 A, B=C=1 (X = 1.8 V) | -6.22 | 6.23 | 0.01 | 0.000 | 0.99 mV |
| o2bb2a_2 A1_N, A2_N=1 B1=1 B2=0 (X switches; scale) | 12.80 | 18.22 | 31.02 | 0.113 | switches (cell_fall 139.1 ps, cell_rise 171.0 ps) |

Conclusion: the case holds for o2bb2a_2. In the quiet state, A1_N still charges and discharges the
internal NAND node a_295_369#. Each cycle draws 6.88 fJ from VPWR while X stays within 2.5 mV of 0,
which is 22% of one switching cycle with X unloaded, and no timing arc's internal_power holds it.

For maj3_4 it holds only per edge. VPWR gives about 6.5 fJ on A's fall and takes the same charge back on
A's rise (the A gates' coupling to VPWR), so a cycle nets 0.01 fJ.

The kit's Liberty (same file; energy in V x pF = pJ) writes input-pin internal_power without `when`. For maj3_4 A it gives fall
7.87 fJ and rise -7.78 fJ. For o2bb2a_2 A1_N it gives fall 3.03 fJ and rise -3.02 fJ, 0.001 fJ a cycle,
so it does not hold the 6.88 fJ of the quiet state either.
