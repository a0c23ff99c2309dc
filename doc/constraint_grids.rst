========================
Fortick constraint grids
========================

1 Method
========

Every setup, hold, recovery, removal and min_pulse_width table starts on the three slews 10 ps,
0.5 ns and 1.5 ns of each axis. After the grid is searched, a direct search runs at the
geometric middle of every grid cell, and the lookup is compared there with the searched value.
Where a centre misses by more than half of the larger of 5% and 2 ps, a round adds at most one
point an axis, at the geometric middle of the interval whose centres miss most, and the
family's tables are searched again on the larger grid. The tables of one family share one
index, because their searches run in lockstep at each slew pair.

A two-axis cell's miss is credited to each axis by the share that the tables' bends along that
axis explain. A bend is the miss of the chord at the geometric middle of an interval, read from
the second divided difference through the interval and its nearer neighbour point. An axis
takes a point where its credit reaches half the bound or where its credit is the larger of the
round. Each axis takes at most the limit of added points, and refinement ends when every centre
lies within half the bound or no axis can take another. Centres are checked at half the bound because a bend inside a cell
can put a point off the centre at up to twice the centre's error (Fortick design review, 6,
R3-13).

An arc whose worst centre on its final grid misses the whole bound is left out of the written
library and named in its header with that figure. An arc between half and the whole bound
stays in. Both stand on the pending list by name, and the constraints bench judges every arc
that stays in at pairs off the centres.

2 Count limit
=============

The limit is five added points an axis, so a grid holds at most 8 by 8 slew pairs. It is set by
the cost of the CI sample, which rebuilds each table on its committed grid. With five, CI of
commit f72c6a4 took 32.4 minutes on two cores (Throughput, 10.3), and CI of commit 75c3cf6
32.3 minutes (Throughput, 11.3), against the 35 minutes set for the refined grids,
and a sixth point an axis would take each two-axis family of the sample from 64 to 81 pairs.
Section 4 gives the cost that the limit buys.

Two `make libraries` runs at the limit of five were made in the session that built the
refinement. The first added a point to both axes in every round. The second credited each
miss to the axes by their bends, as section 1 describes, and made the libraries of commit
8a6b1c9.
Table 1 compares the worst centre of each arc after the two runs, as a share of the bound.

.. list-table:: Table 1. Worst centre after five added points an axis
   :header-rows: 1

   * - corner
     - arc
     - both axes each round
     - credited by bend
   * - tt_025C_1v80
     - setup_rising of D, dfxtp_4
     - 1.92
     - 1.28
   * - tt_025C_1v80
     - hold_rising of D, dfxtp_4
     - 1.93
     - 1.02
   * - tt_025C_1v80
     - setup_rising of D, dfrtp_1
     - 1.68
     - 1.33
   * - tt_025C_1v80
     - hold_rising of D, dfrtp_1
     - 1.97
     - 1.02
   * - tt_025C_1v80
     - recovery_rising of RESET_B
     - 1.69
     - 1.43
   * - tt_025C_1v80
     - removal_rising of RESET_B
     - 0.85
     - 0.28
   * - tt_105C_1v62
     - setup_rising of D, dfxtp_4
     - 2.00
     - 1.32
   * - tt_105C_1v62
     - hold_rising of D, dfxtp_4
     - 1.99
     - 0.78
   * - tt_105C_1v62
     - setup_rising of D, dfrtp_1
     - 2.04
     - 1.38
   * - tt_105C_1v62
     - hold_rising of D, dfrtp_1
     - 1.94
     - 0.86
   * - tt_105C_1v62
     - recovery_rising of RESET_B
     - 1.58
     - 1.81
   * - tt_105C_1v62
     - removal_rising of RESET_B
     - 0.78
     - 0.31

The pulse-width tables need fewer points. Each ended within half the bound with three to five
added slews, except min_pulse_width of CLK of dfrtp_1 at tt_105C_1v62, at 0.58 with five.

The setup misses that remain lie at a related slew of 658 ps, the middle of the interval from
500 ps to 866 ps, at small constrained slews. There the tables fall nearly in a straight line
in log slew, about 100 ps over a factor of e. A chord over an interval of ratio r misses such a
line at its geometric middle by about (ln r) squared over 8 of that slope, 3.7 ps for the ratio
1.73 of that interval. To fall to 1 ps, half the 2 ps bound, the ratio must fall to about 1.33,
which one more point at 658 ps would give, and the two intervals of ratio 1.63 between 188 ps
and 500 ps come next. At the cost of section 4, each added point an axis adds a row and a column
of searches to every family of the CI sample.

3 Final grids
=============

The final grid of each family at each corner is given in Table 2, from the second run. The
slews are in ps.

.. list-table:: Table 2. Final grids
   :header-rows: 1

   * - corner
     - family
     - related slews
     - constrained slews
   * - tt_025C_1v80
     - D of dfxtp_4 and of dfrtp_1
     - 10, 70.7, 188, 306.6, 500, 866, 1139.8, 1500
     - 10, 70.7, 115.3, 188, 306.6, 500, 866, 1500
   * - tt_025C_1v80
     - RESET_B recovery and removal
     - 10, 70.7, 188, 306.6, 500, 658, 866, 1500
     - 10, 70.7, 500, 658, 866, 993.5, 1139.8, 1500
   * - tt_025C_1v80
     - CLK pulse width of dfxtp_4
     - 10, 70.7, 115.3, 147.2, 188, 500, 1500
     -
   * - tt_025C_1v80
     - CLK pulse width of dfrtp_1
     - 10, 70.7, 90.3, 102, 115.3, 188, 500, 1500
     -
   * - tt_025C_1v80
     - RESET_B pulse width
     - 10, 70.7, 188, 240.1, 271.3, 306.6, 500, 1500
     -
   * - tt_105C_1v62
     - D of dfxtp_4 and of dfrtp_1
     - 10, 70.7, 188, 306.6, 500, 866, 1139.8, 1500
     - 10, 70.7, 188, 306.6, 500, 658, 866, 1500
   * - tt_105C_1v62
     - RESET_B recovery and removal
     - 10, 70.7, 188, 306.6, 391.5, 500, 866, 1500
     - 10, 70.7, 500, 866, 993.5, 1139.8, 1307.5, 1500
   * - tt_105C_1v62
     - CLK pulse width of dfxtp_4
     - 10, 70.7, 115.3, 147.2, 188, 500, 1500
     -
   * - tt_105C_1v62
     - CLK pulse width of dfrtp_1
     - 10, 70.7, 115.3, 130.3, 147.2, 188, 500, 1500
     -
   * - tt_105C_1v62
     - RESET_B pulse width
     - 10, 70.7, 188, 306.6, 500, 1500
     -

4 Cost
======

The jobs behind the committed libraries were read back from the job cache after the second run,
each with the CPU that its own ngspice process used. They ran in the two runs of section 2, on
one 8-core machine that also ran other ngspice jobs for part of the time, so the CPU is high by
that contention. A family's pairs are those of its final grid, its final centres and the centres
of earlier rounds. Table 3 gives the CPU of each family.

.. list-table:: Table 3. Cost of the refined constraint families
   :header-rows: 1

   * - corner
     - family
     - slew pairs
     - job CPU
     - CPU a pair
   * - tt_025C_1v80
     - D of dfxtp_4
     - 136
     - 33.7 CPU-min
     - 14.9 s
   * - tt_025C_1v80
     - D of dfrtp_1
     - 136
     - 29.3 CPU-min
     - 12.9 s
   * - tt_025C_1v80
     - RESET_B recovery and removal
     - 137
     - 17.6 CPU-min
     - 7.7 s
   * - tt_025C_1v80
     - CLK pulse width of dfxtp_4
     - 13
     - 2.2 CPU-min
     - 9.9 s
   * - tt_025C_1v80
     - CLK pulse width of dfrtp_1
     - 15
     - 2.2 CPU-min
     - 8.8 s
   * - tt_025C_1v80
     - RESET_B pulse width
     - 15
     - 1.5 CPU-min
     - 5.9 s
   * - tt_105C_1v62
     - D of dfxtp_4
     - 137
     - 29.1 CPU-min
     - 12.7 s
   * - tt_105C_1v62
     - D of dfrtp_1
     - 137
     - 26.4 CPU-min
     - 11.6 s
   * - tt_105C_1v62
     - RESET_B recovery and removal
     - 138
     - 16.7 CPU-min
     - 7.3 s
   * - tt_105C_1v62
     - CLK pulse width of dfxtp_4
     - 13
     - 2.1 CPU-min
     - 9.5 s
   * - tt_105C_1v62
     - CLK pulse width of dfrtp_1
     - 15
     - 2.1 CPU-min
     - 8.3 s
   * - tt_105C_1v62
     - RESET_B pulse width
     - 11
     - 1.1 CPU-min
     - 6.1 s

All tables of one cell at one corner took 38.1 and 33.4 CPU-min for dfxtp_4 and 60.8 and
55.9 CPU-min for dfrtp_1, at tt_025C_1v80 and tt_105C_1v62. The budget of a constrained pin
predicted and refined by `make libraries` is therefore its pairs times the CPU a pair, about
137 pairs at 12 to 15 CPU-s for D and 7 to 8 CPU-s for RESET_B against CLK.

The CI sample searches each family on its committed grid alone, 64 pairs for a two-axis
family, seeded from the committed library, and runs no search of an arc that the committed
library leaves out. Its cost on two cores is recorded in Throughput, 10.

5 Budget of pairs
=================

The refinement of step 5e spends a budget of slew pairs a two-axis family instead of a count
an axis. The budget is the largest that keeps the projection of CI on two cores with six
cells at two corners within 55 minutes, by Architecture, 9.2 Budgets, Table 11.
``fortick characterise --plan`` prints that projection and the budget from the measured parts
in reports/ci_parts.toml.

The parts are those of the CI of commit 449ec22 on two cores, with the CPU a pair of a sample
run in the same session that searched every arc, 7.27 CPU-s a pair of a two-axis family and
4.40 a pulse-width pair (Throughput, 12.1 and 12.7). CI searches neither setup of D nor
recovery today, since the committed library leaves them out, and the refinement is to bring
them back. Table 4 gives the projection at the grids of today and at the budget.

.. list-table:: Table 4. Six-cell CI on two cores against the pairs a two-axis family
   :header-rows: 1

   * - pairs a two-axis family
     - sample
     - whole CI
   * - 64, the 8 by 8 grids of today
     - 21.1 min
     - 61.8 min
   * - 31
     - 14.4 min
     - 55.1 min
   * - 30, the budget
     - 14.2 min
     - 54.9 min

The budget is 30 pairs a two-axis family, fewer than the 64 of the grids of today. The sign-off
of the libraries takes 25.9 minutes of the projection, at 271.6 CPU-s for each of the ten cell
corners that the sample's sign-off does not share, and the sample 14.2 minutes. With the
families that CI searches today, at 4.35 CPU-s a pair, the budget would be 51 pairs. The budget
stands on the pending list under plan:budget-six-cell-ci until the projection at the grids
that the refinement needs fits within 55 minutes.
