# Throughput

## 1 Runs

The figures below come from runs on one 8-core machine of the project, with `-j 8` unless a
run says otherwise. Sections 1 to 6 give the runs of the session that built one point a deck
and the energy of dfxtp_4, section 7 those of the session that built its constraints, section
8 those of the session that added dfrtp_1, section 9 those of the session that seeded the
searches and moved the CI sample to tt_105C_1v62, section 10 those of the session that refined
the constraint grids, section 11 those of the session that set C_max under
default_max_transition, and section 12 those of the session that made a seeded pair one job. Each session recorded its runs with its commits: sections 1 to 6 in
commits 96d7366 to d7538aa, section 7 in 0d8b449 and d283a31, section 8 in 3d1fafa and
62bab02, section 9 in 71f0432 for the libraries of commit c210d50, section 10 in 4974be7 for
the libraries of commit 8a6b1c9, and section 11 with the libraries of commit 75c3cf6 and of
the commit after d2eeef1, and section 12 in the commit that follows 449ec22. A CI run names the commit that it cloned. Job CPU is the user and
system time of each ngspice process, read from that process's own resource usage when it is reaped,
and summed over the jobs of an item. Command CPU is the user and system time of all child
processes of the command. Wall time is elapsed time.

The measured runs are listed in Table 1. The ss_100C_1v60 run was made before the energy events
and the energy integrals of the delay decks were added, so it holds neither.

| run | command | ngspice jobs | wall | command CPU |
|---|---|---|---|---|
| committed libraries, dfxtp_4 at both corners, from an empty job cache | `make libraries` | 208 | 43 s | 247 s |
| CI sample, dfxtp_4 at both corners | `make sample` | 208 | 40 s | 234 s |
| dfxtp_4 at ss_100C_1v60, not written to any library | `fortick characterise --corner ss_100C_1v60 --cells sky130_fd_sc_hd__dfxtp_4` | 117 | 34 s | 115 s |
| sign-off of the sample, with the pins and energy benches and the swap fault | `signoff run signoff/sample.toml` | signoff's own and the benches' | 47 s | 106 s |
| sign-off of the libraries, with the pins and energy benches and two faults | `signoff run signoff/fortick.toml` | signoff's own and the benches' | 32 s | 78 s |
| CI from a clean clone with an empty HOME | `bash .ci/run` | 208 and signoff's | 169 s | 461 s |

## 2 Job plan

`fortick characterise --plan` gives the job counts of Table 2 for dfxtp_4 at one corner. Each
delay, slew, C_max and centre point is one copy of the cell in one deck, and its deck also
integrates the switching energy of both Q edges. The input energy events take one deck a slew.
The last column is the count once the refinement of Architecture, 4.2 Grids has added its two
points per axis. A point that runs again with a doubled window or a finer step adds one job each
time, and the plan does not count those.

| item | jobs | at most |
|---|---|---|
| C_max search | 9 | 13 |
| delay and slew grid | 49 | 81 |
| centre checks | 36 | 64 |
| pin capacitance | 1 | 1 |
| leakage states | 2 | 2 |
| input energy events | 7 | 7 |

Neither tt corner needed a refinement round, a window doubling or a step rerun, so both ran the
104 planned jobs. At ss_100C_1v60, 20 of the 94 delay points needed one window doubling.

## 3 Delay, slew and switching energy against the budget

The budget for the delay, slew and switching energy tables of one arc pair at one corner, with
C_max and the centre checks, is 2 CPU-min (Architecture, 9.2 Budgets, Table 11). Table 3 gives
the job CPU of each item from the result files of the runs of Table 1.

| run | corner | C_max search | grid | centre checks | sum | state |
|---|---|---|---|---|---|---|
| `make libraries` | tt_025C_1v80 | 6.4 s | 53.1 s | 32.5 s | 92.0 s | within |
| `make libraries` | tt_105C_1v62 | 6.2 s | 50.4 s | 33.2 s | 89.8 s | within |
| `make sample` | tt_025C_1v80 | 6.4 s | 49.1 s | 29.1 s | 84.6 s | within |
| `make sample` | tt_105C_1v62 | 6.4 s | 49.1 s | 28.3 s | 83.8 s | within |
| `fortick characterise`, without energy | ss_100C_1v60 | 5.8 s | 66.6 s | 39.2 s | 111.6 s | within |

The same jobs differ by up to 17% in CPU between runs, because eight ngspice processes share the
machine's caches and memory.

The grid of the first release took 5.2 CPU-min for the same points. Four changes bring it under
the budget. The deck names the one-section model file, which ngspice loads in about 0.15 s
against about 3.6 s for the combined library (a one-device deck in this session). Each point is
one copy in its own deck with its own window and step. The window of a point follows the delay
and slew measured at the nearest larger load, where the first release took a generous formula.
The first capture, which is not measured, gets half a window.

## 4 Step and accuracy

The maximum step of a point is the lesser of 0.1 times the input slew and 0.07 times the
measured 20 to 80% time of the faster output edge. The output takes the finer share, because
its crossings are read between steps. The output edge of a new point is taken from the nearest
smaller load already measured, because the output slew of a flop hardly depends on the clock
slew and grows with the load. The smallest slew's row is measured first, so every later point
has such a load. A point whose measured edge turns out faster than its step allowed is run again
with the step that the edge sets.

Table 4 compares full C_max, grid and centre runs of dfxtp_4 at tt_025C_1v80 at several step
shares. Each run called `fortick.characterise.delay.characterise_arc` from a script outside the
repository, with the shares set and a scratch build folder, in this session and with four
workers. The figure is the largest difference in percent from the reference run over the grid,
leaving out the C_max column, whose load differs by a few hundredths of a percent between runs.
The first two rows come from a version of the decks before the energy integrals were added, and
are compared with a reference run of that version.

| input and output step shares | delay | slew | switching energy | job CPU, C_max, grid and centre |
|---|---|---|---|---|
| 0.1 and 0.1 | 0.18% | 0.56% | not measured | 71 s |
| 0.07 and 0.07 | 0.08% | 0.25% | not measured | 86 s |
| 0.1 and 0.07, as built | 0.08% | 0.25% | 0.10% | 91 s |
| 0.02 and 0.02, the reference | 0 | 0 | 0 | 223 s and 273 s |

A share of 0.1 on the output left a slew 0.56% from the reference, so the output share is 0.07,
which keeps every delay and slew within 0.5%.

## 5 Energy events

The input energy events of one corner take seven decks, one a slew, each walking one copy
through the 14 events that move no output and the edges between them. The input step is a
tenth of the slew and the output step 0.07 times a low estimate of the edge into the 50 fF
load of these decks. Runs of three of the slews at tt_025C_1v80 with both shares at 0.07 and at
0.02 differed from a run at 0.005 by at most 0.01 fJ in every event. That comparison was made
before the input share became 0.1, and the built decks were not run against it. Table 5 gives
the job CPU of the events from the runs of Table 1.

| run | tt_025C_1v80 | tt_105C_1v62 |
|---|---|---|
| `make libraries` | 27.0 s | 31.9 s |
| `make sample` | 28.2 s | 31.5 s |

## 6 Other budgets

Table 6 sets the rest of the sample build against Table 11 of the architecture, from the
`make sample` run of Table 1, tt_025C_1v80 first.

| budget item | budget | measured | state |
|---|---|---|---|
| energy events, leakage and capacitance of one cell at one corner | 3 CPU-min | 31.3 and 34.4 CPU-s | within |
| one cell at one corner, all tables built so far | 10 to 25 CPU-min | 1.9 and 2.0 CPU-min | within, with constraints and pulse widths still to come |
| CI sample at both corners | 50 CPU-min (with dfrtp_1) | 3.9 CPU-min | within; dfrtp_1 not yet characterised |
| pins and energy benches of the sample at both corners | 20 CPU-min | about 47 CPU-s, from `signoff sim` of each bench | within |

CI from a clean clone took 169 s of wall time and 461 CPU-s on 8 cores, against a budget of 20
minutes. On a 2-core machine the same 461 CPU-s would take about 4 minutes if both cores stayed
busy, so CI is estimated at under 6 minutes there, against 50 minutes and CI's limit of 60. This
is an estimate from CPU time, not a run on two cores.

## 7 Constraints

### 7.1 Runs

The constraint searches of dfxtp_4 were measured in the runs of Table 7, made in the session
that built them. The `make sample` run started from an empty build/sample/ folder, so every job
ran. The first `make libraries` run also started from an empty job cache, with the breakpoint
rule that the final method replaced.

| run | command | ngspice jobs | wall | command CPU |
|---|---|---|---|---|
| CI sample, dfxtp_4 at both corners, from an empty job cache | `make sample` | 1344 | 543 s | 3932 s |
| committed libraries, first run with an earlier breakpoint rule | `make libraries` | 1340 | 525 s | 3878 s |
| committed libraries, final method, from an empty job cache | `make libraries` | 1344 | 448 s | 3295 s |
| sign-off of the sample, with the constraints bench and the swap fault | `signoff run signoff/sample.toml` | signoff's own and the benches' | 104 s | 336 s |
| sign-off of the libraries, with the constraints bench and two faults | `signoff run signoff/fortick.toml` | signoff's own and the benches' | 78 s | 282 s |
| CI from a clean clone with an empty HOME | `bash .ci/run` | 1344 and signoff's | 622 s | 3595 s |

### 7.2 Job plan

`fortick characterise --plan` now counts the constraint searches of dfxtp_4 as in Table 8. A
slew pair is one reference job and one job an iteration. The plan counts each pair at 10
iterations, the mean that the `make sample` run measured, and at most at the limit of 24 trials
a search. The D searches run at 9 grid pairs and 4 centres, and at most at 25 and 16 after two
added points an axis. The pulse searches run at 3 slews and 2 centres, and at most at 5 and 4.

| item | jobs | at most |
|---|---|---|
| D constraint searches | 143 | 1025 |
| pulse width searches | 55 | 225 |

Both corners spent both added points of each axis, so the D searches ran at 46 pairs a corner
with 511 and 490 jobs. The pulse searches ran at 10 slews with 71 and 64 jobs. No pair needed a
window doubling.

### 7.3 Cost against the budget

Table 9 gives the job CPU of the `make sample` run of Table 7, from its result files, against
the budgets of Architecture, 9.2 Budgets, Table 11.

| item | budget | tt_025C_1v80 | tt_105C_1v62 | state |
|---|---|---|---|---|
| constraints of D, 46 slew pairs, 10.1 and 9.7 iterations a pair on average | 5 CPU-min | 30.4 CPU-min | 26.0 CPU-min | over by 6.1 and 5.2 times |
| minimum pulse widths of CLK, 10 slews | 2 CPU-min | 2.3 CPU-min | 2.3 CPU-min | over by 17% and 13% |
| one cell at one corner, all tables | 10 to 25 CPU-min | 34.9 CPU-min | 30.6 CPU-min | over |
| CI sample at both corners | 50 CPU-min (with dfrtp_1) | 65.5 CPU-min | | over, without dfrtp_1 |

The final `make libraries` run of Table 7 ran the same 1344 jobs and took 26.0 and 22.3 CPU-min
for the D searches and 1.8 and 1.6 CPU-min for the pulse widths, 14% to 28% below the `make
sample` run, as the same jobs differ in CPU from run to run on a shared machine.

The budget of 5 CPU-min for one pin assumed 13 slew pairs of about 8 iterations at about 2.6
CPU-s a job. The built searches run 46 pairs, because every corner needs both added points of
each axis, at about 10 iterations and 3.6 CPU-s a job. The first whole run of the D searches at
tt_025C_1v80 in this session, from a script outside the repository, took 65 CPU-min. Three
measures brought it to the figure of Table 9. The step follows the output edge alone, the frame
before the measured edge is as short as the offsets allow, and a search stops once another
search of its table has failed above its own pass. All 92 still hold searches of each corner,
two a pair, stopped that way.

### 7.4 CI on two cores

CI runs the tests, `make sample`, both sign-off runs and their faults. From a clean clone with an
empty HOME it took 622 s of wall time and 3595 CPU-s on 8 cores (Table 7), against a budget of
20 minutes. On a 2-core machine with both cores busy, the same 3595 CPU-s take about 30
minutes, against the 50-minute budget and CI's limit of 60 minutes. This is an estimate from
CPU time, not a run on two cores. The CPU of the same jobs differs by up to 28% between runs
here, so the estimate may reach about 38 minutes, still within the limit. The lockstep searches
leave a core idle only while the last pairs of a wave finish, which the 8-core run of `make
sample` showed as 543 s of wall time for 3932 CPU-s.

## 8 dfrtp_1 and cheaper searches

### 8.1 Machine

The runs of this section were made on one 8-core machine of the project with `-j 8`, in the
session that added dfrtp_1. The same 1344 jobs of the `make sample` run of Table 7 took 8105
CPU-s there, against 3932 CPU-s in the session of section 7, so the figures of the two sections
are not comparable job for job. One reference job that took 3.6 CPU-s alone took 4.2 CPU-s
beside seven others.

The runs of this section that started from an empty job cache are listed in Table 10. The
committed libraries come from the `make libraries` run, which also runs the centre searches of
the last grid that `make sample` skips.

| run | command | ngspice jobs | wall | command CPU |
|---|---|---|---|---|
| CI sample, dfxtp_4 only, before the changes of 8.2 | `make sample` | 1344 | 1147 s | 8105 s |
| CI sample in the CI run of commit 3d1fafa | `make sample` | 4981 | 1011 s | 7891 s |
| committed libraries, dfxtp_4 and dfrtp_1, final method | `make libraries` | 5775 | 1243 s | 9766 s |

### 8.2 Changes to the searches

The constraint searches of dfxtp_4 took 3810 and 3276 CPU-s at tt_025C_1v80 and tt_105C_1v62 in
that first `make sample` run, 88% of its job CPU. Five changes cut the cost of a slew pair.

- The edges that only set the state before the searched ones, the prepare pulse, the clock's
  fall and the data's first edge, take the ramp of the 10 ps slew. At the pair of 1.5 ns and
  10 ps, a deck now stops at 7.4 ns instead of 15.9 ns.
- The reference job takes its step from the fastest output edge that the family has measured,
  where it took a low line of 10.5 ps before.
- The trials step at 0.14 times the reference's 20 to 80% edge, where they stepped at 0.07.
  At four slew pairs of the D searches of dfxtp_4 at tt_025C_1v80, run from a script outside
  the repository with the same seeds, 0.14 moved each setup and hold result by at most
  0.16 ps from 0.07 and took 58% of its job CPU. A share of 0.25 moved them by up to 0.51 ps.
- A secant root that lands beside a trial on a wide bracket is kept a tenth of the bracket
  away from its ends, and a push-out below 1% is not fitted.
- `make sample` skips the centre searches of the last grid once both added points of every
  axis are spent. They can no longer change a table, and the report of `make libraries` gives
  their misses.

Three changes made for correctness cost CPU again. A hold or removal deck runs a phase past
the end of the latest data or clear edge that it moves, and the recovery and removal copies
start from the operating point of their levels with no edge before the clock. Both were found
by signoff's removal item of dfrtp_1, which failed at 578.2 ps against a table entry of
550.7 ps at CLK 255 ps and RESET_B 1 ns, tt_025C_1v80, while the cell's copies started with a
clock pulse under the asserted clear. After the CI run of 8.5, a clear point gives the captured 1
a whole window to settle before the clear, where it gave half of one. Near C_max, Q's rise
still drew supply current inside the clear's energy window, which put 3.7 fJ more on each clear
group at 466.5 ps and 130.67 fF than at its neighbours and moved the delay there by 3.4 ps
(three points run from a script outside the repository at tt_025C_1v80).

### 8.3 Cost of a slew pair

Table 11 gives the mean job CPU of a slew pair of each family, over both corners, in the first
`make sample` run of this session and in the `make sample` run that CI made from a clean clone
of commit 3d1fafa, which holds every change of 8.2. Both are read from the result files of the
job cache.

| family | first run | CI run of 3d1fafa | iterations a pair in the CI run |
|---|---|---|---|
| dfxtp_4 D | 83 CPU-s | 31.4 CPU-s | 9.9 |
| dfrtp_1 D | | 28.0 CPU-s | 10.4 |
| dfrtp_1 RESET_B, recovery and removal | | 15.8 CPU-s | 13.2 |
| CLK pulse width | | 10.4 and 11.0 CPU-s | 5.6 and 6.1 |
| dfrtp_1 RESET_B pulse width | | 6.6 CPU-s | 7.6 |

The removal search bisects, because the excursion of Q jumps from its rail to the other, and it
took most of the iterations of a RESET_B pair.

### 8.4 Cost against the budget

Table 12 gives the job CPU of that CI run against the budgets of Architecture, 9.2 Budgets,
Table 11, tt_025C_1v80 first. The clear arc is one arc in four side states, so its budget is
four times that of one arc pair in one side state.

| item | budget | dfxtp_4 | dfrtp_1 | state |
|---|---|---|---|---|
| D constraints, 34 slew pairs a corner | 5 CPU-min | 19.1 and 16.5 CPU-min | 16.8 and 15.0 CPU-min | over |
| RESET_B recovery and removal, 34 and 35 slew pairs | 5 CPU-min | | 9.3 and 8.8 CPU-min | over |
| minimum pulse widths of one cell | 2 CPU-min | 1.4 and 1.2 CPU-min | 2.3 and 2.1 CPU-min | dfrtp_1 over |
| clear arc, four side states, grid and centre checks | 8 CPU-min | | 11.4 and 11.9 CPU-min | over |
| one cell at one corner | 10 to 25 CPU-min | 23.8 and 20.9 CPU-min | 44.3 and 42.1 CPU-min | dfrtp_1 over |
| CI sample at both corners | 50 CPU-min | | 131.0 CPU-min | over by 2.6 times |

### 8.5 CI on two cores

CI from a clean clone of commit 3d1fafa with an empty HOME took 28.6 minutes of wall time on 8
cores. The tests took 85 CPU-s, `make sample` 7891 CPU-s, the sign-off of the sample 1012 CPU-s
and that of the libraries 831 CPU-s, about 9820 CPU-s in all. On a 2-core machine with both
cores busy that is about 82 minutes, over CI's limit of 60 minutes and the budget of 50. This is
an estimate from CPU time, not a run on two cores. The searches leave cores idle only while
the last pairs of a wave finish, so the estimate holds as long as two cores stay busy.

## 9 Seeded searches and the sample at tt_105C_1v62

### 9.1 Runs

The runs of this section were made on one 8-core machine of the project, in the session that
seeded the searches and set the frame by doubling. Each started from an empty job cache. The
`fortick doubling` run shared the machine with `make libraries` for most of its time, two
workers beside eight, so the CPU of both is high by that contention. The runs are listed in
Table 13.

| run | command | ngspice jobs | wall | CPU |
|---|---|---|---|---|
| committed libraries, both corners | `make libraries` | 4722 | 978 s | 6554 job CPU-s |
| settle times doubled, sample cells at both corners | `fortick doubling --corner tt_025C_1v80 --corner tt_105C_1v62 --cells sample -j 2` | 560 | 703 s | 1111 CPU-s |
| tests, sample, sample cut, digests and both sign-off runs | `make check` | 1100 in the sample | 602 s | 2481 CPU-s of the command |
| CI sample at tt_105C_1v62, inside that `make check` | `make sample` | 1100 | 203 s | 1447 job CPU-s |
| CI from a clean clone of commit c210d50 with an empty HOME, on two cores | `taskset -c 0,1 bash .ci/run` | 1100 in the sample | 1267 s | 2312 CPU-s of the command |

### 9.2 Cost by family

`make sample` now runs at tt_105C_1v62 only. Its constraint searches start at the committed
library's entries with a first step of 0.1 ps and keep that library's grid, so a pair whose
boundary has not moved takes one reference job and two trials. The recovery of dfrtp_1 is left
out of the committed library at this corner, so its searches start from the prediction and
take more trials than the removal beside them. Table 14 gives the job CPU of each family at
tt_105C_1v62 before and after, the copy-steps after (copies times simulated time over the
maximum step, summed over the jobs), and the budgets of Architecture, 9.2 Budgets, Table 11.
The figures before are those of the CI run of commit 3d1fafa in Table 12, on eight cores. The
figures after come from the result files and decks of the two `make sample` runs of Table 13,
on two cores in CI and on eight in `make check`, read by a script outside the repository. Both
ran the same jobs with the same copy-steps, and the CPU of a job was up to a quarter higher
with eight jobs at once.

| item | before | after, 2 cores | after, 8 cores | copy-steps | budget | state |
|---|---|---|---|---|---|---|
| D constraints of dfxtp_4, 25 slew pairs | 16.5 CPU-min | 2.66 CPU-min | 3.45 CPU-min | 0.52 M | 5 CPU-min | within |
| D constraints of dfrtp_1, 25 slew pairs | 15.0 CPU-min | 2.48 CPU-min | 3.06 CPU-min | 0.46 M | 5 CPU-min | within |
| RESET_B recovery and removal, 25 slew pairs | 8.8 CPU-min | 2.62 CPU-min | 3.02 CPU-min | 0.40 M | 5 CPU-min | within |
| minimum pulse widths of dfxtp_4 | 1.2 CPU-min | 0.38 CPU-min | 0.46 CPU-min | 0.07 M | 2 CPU-min | within |
| minimum pulse widths of dfrtp_1, CLK and RESET_B | 2.1 CPU-min | 0.48 CPU-min | 0.68 CPU-min | 0.10 M | 2 CPU-min | within |
| clear arc, four side states, grid and centre checks | 11.9 CPU-min | 6.48 CPU-min | 6.24 CPU-min | 0.96 M | 8 CPU-min | within |
| dfxtp_4, all tables | 20.9 CPU-min | 5.8 CPU-min | 6.9 CPU-min | 1.17 M | | |
| dfrtp_1, all tables | 42.1 CPU-min | 15.2 CPU-min | 17.2 CPU-min | 2.79 M | | |
| CI sample | 63.0 CPU-min at this corner, 131.0 at both | 21.0 CPU-min | 24.1 CPU-min | 3.96 M | 25 CPU-min | within |

The clear arc fell by half. In `make libraries` at tt_105C_1v62 its centre checks ran 164
jobs in the side states that were slowest at a corner of their cell, against 376 jobs over all
four side states in the `make libraries` run of commit e344a41. Its grid ran row by row, each
row's windows following the growth of delay plus slew with the ramp measured on the two rows
below, and 285 grid jobs ran against 380, because fewer windows were doubled.

Without a seed library, `make libraries` predicts each search's seed from the measured pairs
of its family. Table 15 compares its job CPU with the `make libraries` run of commit e344a41,
from the two characterisation reports. The new run searched 46 slew pairs in each D and
RESET_B family, 47 in the RESET_B family at tt_105C_1v62. This run shared the machine with the `fortick doubling` run, so its figures are
high by that contention.

| item | tt_025C_1v80, e344a41 | tt_025C_1v80, now | tt_105C_1v62, e344a41 | tt_105C_1v62, now |
|---|---|---|---|---|
| D constraints of dfxtp_4 | 25.2 CPU-min | 16.8 CPU-min | 21.3 CPU-min | 14.9 CPU-min |
| D constraints of dfrtp_1 | 21.3 CPU-min | 14.4 CPU-min | 19.6 CPU-min | 13.4 CPU-min |
| RESET_B recovery and removal | 12.6 CPU-min | 8.6 CPU-min | 11.3 CPU-min | 7.9 CPU-min |
| clear arc, grid and centre checks | 13.7 CPU-min | 6.8 CPU-min | 12.5 CPU-min | 6.2 CPU-min |
| dfxtp_4, all tables | 30.5 CPU-min | 20.9 CPU-min | 26.3 CPU-min | 18.7 CPU-min |
| dfrtp_1, all tables | 55.2 CPU-min | 36.1 CPU-min | 50.8 CPU-min | 33.6 CPU-min |

### 9.3 Settle times

The frame's settle times are the prepare pulse's high phase, the clock's low phase before
the capturing edge and the run after the last edges. With the frame of commit e344a41, whose
low phase at 10 ps and 10 ps was 0.63 ns, doubling that low phase moved the hold of D rise of
dfxtp_4 at tt_025C_1v80 by 1.28 ps (a run from a script outside the repository, with the half
phase stop). The low phase is now at least 2 ns and the high phase at least 1 ns. Table 16
gives the largest move of any entry of each family at its smallest and largest slew pair
when each settle time is doubled, from the `fortick doubling` run of Table 13. A move of
0.1 ps is one step of the resolution.

| corner | family | prepare high phase doubled | low phase doubled | stop doubled |
|---|---|---|---|---|
| tt_025C_1v80 | D of dfxtp_4 | +0.15 ps | -0.16 ps | 0 |
| tt_025C_1v80 | D of dfrtp_1 | +0.26 ps | -0.10 ps | 0 |
| tt_025C_1v80 | RESET_B recovery and removal | +0.10 ps | -0.50 ps | +0.10 ps |
| tt_025C_1v80 | CLK pulse width of dfxtp_4 | 0 | +0.10 ps | 0 |
| tt_025C_1v80 | CLK pulse width of dfrtp_1 | +0.10 ps | +0.14 ps | 0 |
| tt_025C_1v80 | RESET_B pulse width | +0.40 ps | +0.60 ps | -0.10 ps |
| tt_105C_1v62 | D of dfxtp_4 | +0.34 ps | -0.82 ps | +0.10 ps |
| tt_105C_1v62 | D of dfrtp_1 | +0.60 ps | -0.92 ps | 0 |
| tt_105C_1v62 | RESET_B recovery and removal | +0.30 ps | -0.14 ps | +0.30 ps |
| tt_105C_1v62 | CLK pulse width of dfxtp_4 | +0.10 ps | +0.15 ps | 0 |
| tt_105C_1v62 | CLK pulse width of dfrtp_1 | +0.19 ps | +0.30 ps | 0 |
| tt_105C_1v62 | RESET_B pulse width | +0.50 ps | +0.90 ps | 0 |

The moves over 0.1 ps are the setup of D falling with the high phase doubled, the hold of D
falling at the 1.5 ns pair with the low phase doubled, recovery at the 1.5 ns pair and the
RESET_B pulse width at 10 ps. 25 of 180 entries move by more than 0.1 ps, and the worst moves
by 0.92 ps, under half of the 2 ps bound. Runs of the same families with the high and low
phases at 2 ns and 4 ns, and for dfxtp_4 and the RESET_B family at tt_025C_1v80 at 4 ns and
8 ns (from a script outside the repository), moved the same entries by nearly as much: the
setup of D falling of dfrtp_1 at 10 ps by 0.51 ps at tt_105C_1v62 for 2 ns against 0.60 ps
for 1 ns, and the RESET_B pulse width by 0.40 ps and 0.60 ps at tt_025C_1v80 for either. These
entries settle far more slowly than a frame can afford, so longer settle times were not taken,
and the moves stand on the pending list as plan:frame-settle. Doubling the stop moved
recovery at the 1.5 ns pair of tt_105C_1v62 by 0.3 ps and no other entry of the RESET_B family
or of the 1.5 ns pairs by more than 0.1 ps.

The committed libraries moved against those of commit e344a41 by at most the amounts of
Table 17, on the grid points that both hold. Both corners kept the same constraint grids, and
the pulse tables took other added slews.

| table | tt_025C_1v80 | tt_105C_1v62 |
|---|---|---|
| hold_rising rise_constraint | -1.92 ps (dfrtp_1, 10 ps and 10 ps) | -6.32 ps (dfrtp_1, 10 ps and 10 ps) |
| hold_rising fall_constraint | -0.21 ps | -0.25 ps |
| setup_rising rise_constraint | left out | +0.20 ps |
| setup_rising fall_constraint | left out | +0.45 ps |
| recovery_rising | -0.47 ps | left out |
| removal_rising | +0.06 ps | +0.07 ps |
| min_pulse_width of CLK | +0.31 ps | +0.42 ps |
| min_pulse_width of RESET_B | +1.86 ps | +2.44 ps |
| CLK to Q delay and slew | +0.01 ps | +0.06 ps |
| RESET_B to Q delay and slew | -1.19 ps (delay at 122.5 ps and 141.4 fF) | -0.29 ps |

### 9.4 CI on two cores

CI ran from a clean clone of commit c210d50 with an empty HOME under `taskset -c 0,1` on an
otherwise idle machine, and ended with exit 0. The job pool and `make` took their size from
the two cores that the process may use. Its parts are given in Table 18, from the `time` lines
of its log.

| part | wall | CPU |
|---|---|---|
| environment, pending list, netlists, sample cut and digest checks | 0.8 min | not timed apart |
| tests, 1554 passed | 1.2 min | 71 CPU-s |
| `make sample` | 10.7 min | 1267 CPU-s |
| sign-off of the sample, SIGNOFF PASS, with the swap fault | 3.3 min | 320 CPU-s |
| sign-off of the libraries, SIGNOFF OPEN on the four cells not characterised yet | 5.2 min | 605 CPU-s |
| CI | 21.1 min | 2312 CPU-s |

CI took 21.1 minutes against the 30-minute budget of Architecture, 9.2 Budgets, Table 11 and
CI's limit of 60 minutes, where the CI of commit e344a41 took 99.8 minutes on two cores of
this machine. The clone has no shared folder beside it, so signoff's lock check had nothing
to compare there and printed N/A, while the same check passed in the `make check` run.

### 9.5 Six cells

The sign-off of the libraries took 605 CPU-s for two cells at two corners in that run, or
151 CPU-s a cell and corner, against the budget of 200 CPU-s. Four more cells at two corners
would add about 1210 CPU-s to it, about 11 minutes at the 1.82 cores that the CI run kept busy on
average, which projects the six-cell CI to about 32 minutes. The CI sample and its
sign-off stay at two cells. The projection leaves out the net benches, the trees, playback,
sweep and paths benches, which are not built yet and so have no measured run, and it stands
on the pending list until they do.

## 10 Refined constraint grids

### 10.1 Runs

The runs of this section were made on one 8-core machine of the project, in the session that
refined the constraint grids to half the bound. The two `make libraries` runs shared the
machine with other ngspice jobs for part of their time, so their CPU is high by that
contention. The CI runs had the machine to themselves on cores 0 and 1. The runs are listed
in Table 19.

| run | command | ngspice jobs | wall | CPU |
|---|---|---|---|---|
| committed libraries, both axes refined each round | `make libraries` | 6568 run, 2326 reused | 1135 s | 8039 CPU-s |
| committed libraries, each miss credited to the axes by their bends | `make libraries` | 3775 run, 4912 reused | 748 s | 5741 CPU-s |
| libraries written again for the method digest, from the job cache | `make libraries` | 8687 reused | 45 s | 0 |
| CI from a clean clone of commit 8a6b1c9 with an empty HOME, on two cores | `taskset -c 0,1 bash .ci/run` | 2407 in the sample | about 47 min | 5276 CPU-s in its timed parts |
| CI from a clean clone of commit f72c6a4 with an empty HOME, on two cores | `taskset -c 0,1 bash .ci/run` | 1324 in the sample | 1945 s | 3612 CPU-s in its timed parts |

The second `make libraries` run reused the jobs of the first up to the first round where the
two ways of choosing an axis part. Its grids are the committed ones, and
Fortick constraint grids, 3 and 4 give them with the CPU of each family, read back from the job
cache.

### 10.2 Budgets

Table 20 sets the budgets of Architecture, 9.2 Budgets, Table 11 against the runs of Table 19.
A constrained pin's budget is now its slew pairs times the measured CPU a pair. For
`make libraries` the pairs are those of the final grid, its final centres and the centres of
earlier rounds. For the CI sample they are the 64 pairs of the committed grid. The figures of
`make libraries` come from Fortick constraint grids, 4 Cost, Table 3, and those of the CI sample from
the result files of the CI run of commit f72c6a4, read by a script outside the repository.

| item | budget | measured | state |
|---|---|---|---|
| constraints of D, seeded on the committed grid (CI sample) | 64 pairs at 4.5 to 4.8 CPU-s, 4.8 to 5.1 CPU-min | 5.10 CPU-min for dfxtp_4, 4.78 for dfrtp_1 | within |
| constraints of RESET_B against CLK, seeded on the committed grid (CI sample) | 64 pairs at 2.2 CPU-s, 2.3 CPU-min | 2.33 CPU-min | within |
| constraints of D, predicted and refined (`make libraries`) | 137 pairs at 11.6 to 14.9 CPU-s, 26 to 34 CPU-min | 26.4 to 33.7 CPU-min | within |
| constraints of RESET_B against CLK, predicted and refined (`make libraries`) | 138 pairs at 7 to 8 CPU-s, 17 to 18 CPU-min | 16.7 and 17.6 CPU-min | within |
| minimum pulse widths of one cell at one corner | 2 CPU-min | 0.53 and 0.78 CPU-min in the CI sample, 2.1 to 3.7 CPU-min in `make libraries` | over in `make libraries` |
| one cell at one corner, all tables, `make libraries` | 15 to 60 CPU-min | 33.4 to 38.1 for dfxtp_4, 55.9 and 60.8 for dfrtp_1 | over for dfrtp_1 at tt_025C_1v80 |
| CI sample | 25 CPU-min | 24.9 CPU-min | within |
| sign-off of the committed libraries, per cell and corner | 200 CPU-s | 1263 CPU-s for two cells at two corners, 316 CPU-s each | over |
| CI from a clean clone on 2 cores | 30 min with two cells, 35 min for this step | 32.4 min | over the 30 and within the 35 |

The CI sample searches no arc that the committed library leaves out. Before that change, the
CI run of commit 8a6b1c9 searched setup of D and recovery on the committed grids and took
22.4 CPU-min for the two D pins and 5.8 CPU-min for RESET_B, about nine jobs a pair, with
none of those results written. The sign-off grew because the constraints bench now takes a
pair in every interval, seven for an 8 by 8 table where it took three, and because the
offsets bench runs at both corners. The minimum pulse widths and dfrtp_1 at tt_025C_1v80
over their budgets stand on the pending list.

### 10.3 CI on two cores

CI ran from a clean clone of commit f72c6a4 with an empty HOME under `taskset -c 0,1` on an
otherwise idle machine, and ended with exit 0. Its parts are given in Table 21, from the
`time` lines of its log.

| part | wall | CPU |
|---|---|---|
| environment, pending list and netlists | 0.7 min | not timed apart |
| tests, 1689 passed and 2 expected failures | 1.5 min | 89 CPU-s |
| `make sample` | 12.6 min | 1503 CPU-s |
| sign-off of the sample, SIGNOFF OPEN on offset_error | 6.9 min | 758 CPU-s |
| sign-off of the libraries, SIGNOFF OPEN on offset_error and the four cells not characterised yet | 10.7 min | 1263 CPU-s |
| CI | 32.4 min | 3612 CPU-s in the timed parts |

The CI run of commit 8a6b1c9 took about 47 minutes: 21.1 for `make sample`, 9.8 for the
sample's sign-off and 13.8 for the libraries' sign-off. The sample's sign-off fell from 9.8 to
6.9 minutes and the libraries' from 13.8 to 10.7 when the constraints bench began each search
at its lookup with a first step of 2 ps, the floor of its bound, instead of 10 ps.

### 10.4 Six cells

At 316 CPU-s a cell and corner, four more cells at two corners would add about 2528 CPU-s to
the libraries' sign-off, about 23 minutes at the 1.86 cores that the CI run kept busy on
average, which projects the six-cell CI to about 55 minutes against the 50 minutes of
Architecture, 9.2 Budgets, Table 11. The projection leaves out the net benches, which are not
built yet, and it stands on the pending list.

## 11 C_max under default_max_transition

### 11.1 Runs

The runs of this section were made on one 8-core machine of the project, in the session that
set C_max under default_max_transition. The two characterise runs came before commit d4e94e3
and were made with the method of that commit but for the band, which the first run set at
0.999 to 1.0 of the limit and the second at 0.997 to 0.999, as built. They reran the delay
and clear grids, whose loads follow C_max, and reused every other job. The runs are listed in
Table 22.

| run | command | ngspice jobs | wall | CPU |
|---|---|---|---|---|
| C_max band 0.999 to 1.0 | `fortick characterise` at both corners, all cells, 8 workers | 1135 run, 7496 reused | 143 s | 1004 CPU-s |
| C_max band 0.997 to 0.999, as built | the same command with 6 workers | 1165 run, 7470 reused | 163 s | 940 CPU-s |
| committed libraries at commit d4e94e3, from the job cache | `make libraries JOBS=8` | 8635 reused | 48 s | 0 |
| the same libraries at commit d2eeef1, whose Liberty writer changed no table | `make libraries JOBS=8` | 8635 reused | 48 s | 0 |
| CI from a clean clone of commit 75c3cf6 with an empty HOME, on two cores | `taskset -c 0,1 bash .ci/run` | 1322 in the sample | 1936 s | 3572 CPU-s in its timed parts |

### 11.2 C_max and the largest transition

The first run took C_max within 0.1% under the limit at the largest input slew, and the C_max
column then peaked at the input slew of 0.65 ns in every arc, over the limit in one. Table 23
gives the largest input slew's entry and the column's peak of each clocked arc in both runs,
against the libraries of commit a589dce, whose C_max was interpolated between runs.

| corner | cell | C_max, a589dce | corner entry, a589dce | peak, first run | C_max, as built | corner entry, as built | peak, as built |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | dfrtp_1 | 141.446 fF | 1500.053 ps | 1499.417 ps | 141.159 fF | 1497.025 ps | 1497.171 ps |
| tt_025C_1v80 | dfxtp_4 | 566.849 fF | 1500.050 ps | 1499.998 ps | 565.704 fF | 1497.033 ps | 1497.061 ps |
| tt_105C_1v62 | dfrtp_1 | 129.619 fF | 1500.170 ps | 1499.448 ps | 129.356 fF | 1497.148 ps | 1497.197 ps |
| tt_105C_1v62 | dfxtp_4 | 519.487 fF | 1500.290 ps | 1500.230 ps | 518.436 fF | 1497.277 ps | 1497.277 ps |

The peak stood up to 0.02% over the largest input slew's entry in the first run, so the built
band keeps 0.1% under the limit. C_max fell by 0.20% in each arc, and no transition entry of
either library now passes 1.5 ns. In the built run each search closed in one approach from
below, ten loads in all.
The clear arc of dfrtp_1 refined on the new loads to 9 by 8 points at both corners, with its
worst centre at 0.497 of the bound at tt_025C_1v80 and 0.419 at tt_105C_1v62, so no centre
miss over half the bound is left where two remained before.

### 11.3 CI on two cores

CI ran from a clean clone of commit 75c3cf6 with an empty HOME under `taskset -c 0,1` on a
machine whose other cores were idle for most of the run, and ended with exit 0 after 1936 s,
186% of one core on average by `/usr/bin/time`. Its parts are given in Table 24, from the
`time` lines of its log.

| part | wall | CPU |
|---|---|---|
| environment, pending list and netlists | 0.7 min | not timed apart |
| tests, 1813 passed and 2 expected failures | 1.5 min | 91 CPU-s |
| `make sample` | 13.0 min | 1533 CPU-s |
| sign-off of the sample, SIGNOFF OPEN on offset_error | 7.4 min | 799 CPU-s |
| sign-off of the libraries, SIGNOFF OPEN on offset_error and the four cells not characterised yet | 9.7 min | 1149 CPU-s |
| CI | 32.3 min | 3572 CPU-s in the timed parts |

The sign-off of the libraries took 287 CPU-s a cell and corner against the 200 of
Architecture, 9.2 Budgets, Table 11, and CI 32.3 minutes against the 30 of two cells. Both
stand on the pending list.

### 11.4 Six cells

At 287 CPU-s a cell and corner, four more cells at two corners would add about 2300 CPU-s to
the libraries' sign-off, about 20.5 minutes at the 1.87 cores that the CI run kept busy on
average, which projects the six-cell CI to about 53 minutes against the 50 minutes of
Architecture, 9.2 Budgets, Table 11. The projection leaves out the net benches, which are not
built yet, and it stands on the pending list.

## 12 One job a seeded pair and the sign-off by part

### 12.1 Runs

The runs of this section were made on one 8-core machine of the project in one session. The
two samples of Table 25 that compare the methods ran for most of their time together on two
workers each, the three-job sample pinned to cores 4 and 5, while the tail of the first
`make libraries` run held other cores, so their CPU is comparable with each other and high against an idle machine. The
sample that searched every arc was seeded from a library written, for that run only, from the
results of `make libraries` with every constraint arc in it. It is the one measure of the CPU
a pair of the families as step 5e will search them. The runs are listed in Table 25.

| run | command | ngspice jobs | wall | CPU |
|---|---|---|---|---|
| libraries at commit b120b45 from an empty job cache | `make libraries JOBS=6` | 8635 | 33.7 min | 11978 CPU-s |
| libraries at commits c8002f3 and 16404d6, from the job cache | `make libraries` | 8635 reused | 52 s | 0 job CPU-s |
| sample, three jobs a seeded pair, the method of commit b120b45 | `fortick characterise ... --seed-grid` on cores 4 and 5, `-j 2` | 1322 | 852 s | 1674 CPU-s |
| sample, one job a seeded pair, the method of commit c8002f3 | the same command, `-j 2` | 938 | 901 s | 1774 CPU-s |
| sample, one job a seeded pair, every arc searched, the method of commit 16404d6 | the same command on cores 2 and 3 with a seed library that writes every arc | 1015 | 1149 s | 2269 CPU-s |
| CI from a clean clone of commit 97a3fcc with an empty HOME, on two cores | `taskset -c 0,1 bash .ci/run` | 938 in the sample | 33.8 min | 3794 CPU-s |
| CI from a clean clone of commit 449ec22 with an empty HOME, on two cores | `taskset -c 0,1 bash .ci/run` | 929 in the sample | 30.2 min | 3289 CPU-s |

The run from an empty job cache took 63.1 CPU-min for dfrtp_1 at tt_025C_1v80 and 58.3 at
tt_105C_1v62, 41.3 and 35.8 for dfxtp_4, and 2.2 to 2.5 CPU-min for a cell's CLK pulse widths.
Its D families took 11.9 to 15.9 CPU-s a search and its RESET_B families 8.0 to 8.4. Every table
that it wrote equals that of the committed libraries.

### 12.2 Jobs and CPU a seeded pair

A seeded pair now opens with one deck of the wide-margin copies, each seed and each seed less
0.1 ps. Table 26 gives the jobs and CPU a pair of the two samples that ran side by side, by
family, with the families that the committed library holds at tt_105C_1v62 (hold of D, not
setup, and removal, not recovery).

| family | pairs | jobs a pair, three jobs | jobs a pair, one job | CPU a pair, three jobs | CPU a pair, one job |
|---|---|---|---|---|---|
| D of dfxtp_4, hold | 64 | 3.00 | 1.22 | 5.38 s | 5.97 s |
| D of dfrtp_1, hold | 64 | 3.11 | 1.17 | 4.76 s | 5.48 s |
| RESET_B of dfrtp_1, removal | 64 | 3.00 | 1.08 | 2.43 s | 2.24 s |
| CLK pulse width of both flops | 15 | 2.87 | 1.53 | 5.05 s | 5.36 s |
| RESET_B pulse width | 6 | 2.83 | 2.33 | 2.82 s | 3.52 s |
| all | 213 | 3.02 | 1.22 | 4.21 s | 4.59 s |

The jobs a pair fell from 3.02 to 1.22, and the CPU a pair did not fall. Each deck of the two
samples was run again alone on the idle machine for eight pairs of D, five of RESET_B and four
CLK pulse widths. The one deck took 15% more CPU than the three for D, 5% less for RESET_B and
8% less for the CLK pulse widths. ngspice starts in about 0.25 s on this machine, so two saved
starts are worth about 0.5 s a pair. In a D deck of ten copies the load of the device models
took 84 us an iteration a copy, against 45 to 68 us in the decks of two and four copies of the
same pair, with the same timepoints and iterations, which costs more than the starts save. In
the two CI runs the sample took 4.05 and 4.32 CPU-s a pair in 1.22 and 1.17 jobs, against the
4.5 to 4.8 CPU-s in about three jobs of the CI of commit 75c3cf6 on another day.

With every arc searched the one-job sample took 9.41 CPU-s a pair for D of dfxtp_4, 8.16 for D
of dfrtp_1 and 4.24 for RESET_B, 7.27 CPU-s a pair of a two-axis family on average, and 4.40
for the pulse widths. These are the figures of the projection in section 12.5.

### 12.3 Entries against the committed cut

A result is still the least passing offset of a bracket of two simulated trials at 0.1 ps. A
search whose seed misses goes on from the bracket of the one deck with a first step of one
resolution, so a boundary that noise moves by less than 0.1 ps moves its entry by 0.1 ps at
most. Table 27 gives the entries of the sample that moved against the committed cut.

| run | entries | moved | over 0.1 ps | largest moves |
|---|---|---|---|---|
| sample, three jobs a seeded pair | 356 | 16 | 2 | 0.255 ps and 0.145 ps, hold_rising of D of dfrtp_1 |
| sample, one job a seeded pair, the method of commit c8002f3 | 356 | 28 | 3 | 0.206, 0.200 and 0.145 ps, hold_rising of D |
| CI of commit 449ec22 | 356 | 26 | 3 | 0.200, 0.195 and 0.145 ps, hold_rising of D |

Both methods move a few entries by more than 0.1 ps. The reference delays of one pair differ
by up to 0.15 ps between a deck of two copies and a deck of ten, with the same step, and the
push-out of a hold trial near its boundary moves by 0.003 a picosecond, so the boundary moves
by up to 0.2 ps with the deck that holds it. The miss stands on the pending list.

### 12.4 Where the sign-off's CPU goes

Each bench now prints its ngspice jobs and CPU before its figures. signoff's own groups took
the CPU of the configuration, from the `time` line of the CI log, less that of its benches.
Table 28 gives both CI runs by part.

| configuration | part | CI of 97a3fcc | CI of 449ec22 |
|---|---|---|---|
| sample | pins bench | 24.8 CPU-s | 25.5 CPU-s |
| sample | energy bench | 57.1 CPU-s | 74.4 CPU-s |
| sample | constraints bench | 297.7 CPU-s, 254 jobs | 270.4 CPU-s, 253 jobs |
| sample | offsets bench | 329.4 CPU-s, 25 jobs | 281.6 CPU-s, 25 jobs |
| sample | signoff's logic, liberty, arcs, rebuilt and the swap fault | 106.7 CPU-s | 113.3 CPU-s |
| sample | whole | 815.7 CPU-s, 7.5 min | 765.2 CPU-s, 7.2 min |
| libraries | pins bench, tt_025C_1v80 and tt_105C_1v62 | 22.7 and 22.0 CPU-s | 23.0 and 1.6 CPU-s |
| libraries | energy bench | 61.2 and 68.2 CPU-s | 61.5 and 1.7 CPU-s |
| libraries | constraints bench | 184.5 and 317.4 CPU-s | 174.3 and 26.5 CPU-s |
| libraries | offsets bench | 253.1 and 287.9 CPU-s | 241.7 and 25.3 CPU-s |
| libraries | signoff's logic, liberty, arcs, reference and two faults | 75.8 CPU-s | 85.3 CPU-s |
| libraries | whole | 1292.8 CPU-s, 11.0 min | 640.9 CPU-s, 5.6 min |

signoff's report gives each group's wall time and no CPU of its own. It runs its groups side by
side on the two cores, so their wall times overlap and hold the time that each waited. Table
29 gives them for both runs.

| configuration | group | CI of 97a3fcc | CI of 449ec22 |
|---|---|---|---|
| sample | logic | 35.1 s | 38 s |
| sample | liberty | 0.8 s | 1 s |
| sample | arcs | 77.4 s | 285 s |
| sample | spec, the four benches | 365.8 s | 343 s |
| sample | rebuilt | 0.0 s | 0 s |
| sample | faults, the swap fault | 83.4 s | 87 s |
| libraries | logic | 36.2 s | 37.2 s |
| libraries | liberty | 1.9 s | 1.6 s |
| libraries | arcs | 442.2 s | 211.3 s |
| libraries | reference | 4.2 s | 3.9 s |
| libraries | spec, the four benches | 637.6 s | 305.3 s |
| libraries | faults, two | 20.3 s | 32.0 s |

The arcs group ran beside the benches and waited on them, so its wall time follows theirs. The
benches took 87% of the sample's sign-off and 94% of the libraries' in the CI of commit
97a3fcc, and the offsets and constraints benches 77% and 81%. signoff's own groups took 53 and
19 CPU-s a cell and corner.

### 12.5 Cuts

Two cuts were made, and neither drops a point, a corner, a cell or a check or moves a bound.

- Both configurations judge dfxtp_4 and dfrtp_1 at tt_105C_1v62 with the same benches. The
  benches now run their jobs in build/bench/runs/CORNER/ and read the corner header and each
  cell's subcircuit from copies named by their content, so a deck of the libraries' sign-off
  that the sample's sign-off ran is the same job. At tt_105C_1v62 the libraries' sign-off ran
  26 of 331 bench jobs, those whose decks differ from the sample's because a table entry
  differs, for 55.1 CPU-s against 695.5 in the CI of commit 97a3fcc. The swap fault's energy
  bench, which signoff runs in its own copy of the project, ran its 26 jobs afresh.
- The first reference deck of a constraints bench search took its step from a low guess of
  the output edge, three times finer than the trials need, and so did the offsets bench's. Both
  now take it from the Liberty's transition at the pair's related slew and the search load,
  0.99 of it, and run again only where the deck's own edge asks a finer step. The constraints
  bench of the sample fell from 297.7 to 270.4 CPU-s and the offsets bench from 329.4 to 281.6.

The libraries' sign-off fell from 1292.8 to 640.9 CPU-s, 160 CPU-s a cell and corner on
average. A cell corner that no other configuration judges still costs 271.6 CPU-s, the benches
of tt_025C_1v80 over its two cells and a quarter of signoff's own groups, against the 200 of
Architecture, 9.2 Budgets, Table 11, and the two that the sample shares cost 97.7 CPU-s
together. The row stays on the pending list with these figures.

### 12.6 CI on two cores

CI ran from a clean clone of commit 449ec22 with an empty HOME under `taskset -c 0,1` on a
machine whose other cores were idle, and ended with exit 0 after 1813 s, 181% of one core on
average by `/usr/bin/time`. Its parts are given in Table 30, from the `time` lines of its log.

| part | wall | CPU |
|---|---|---|
| environment, pending list and netlists | 0.7 min | not timed apart |
| tests, 1863 passed and 2 expected failures | 2.1 min | 120 CPU-s |
| `make sample` | 14.6 min | 1718 CPU-s |
| sign-off of the sample, SIGNOFF OPEN on offset_error | 7.2 min | 765 CPU-s |
| sign-off of the libraries, SIGNOFF OPEN on offset_error and the four cells not characterised yet | 5.6 min | 641 CPU-s |
| CI | 30.2 min | 3289 CPU-s |

CI took 30.2 minutes against the 35 of two cells on the refined grids. The sample's job CPU was
1711 CPU-s against 1539 for the same jobs in the CI of commit 97a3fcc, 11% more on the same
machine, within the spread that Architecture, 9.2 Budgets gives for measured CPU.

### 12.7 Six-cell projection and the budget of pairs

`fortick characterise --plan` prints the projection of CI on two cores with six cells at two
corners from reports/ci_parts.toml, which holds the parts of the CI of commit 449ec22 and the
CPU a pair of the sample that searched every arc. The two-axis families of the sample take the
budget of pairs each, its pulse widths 7 pairs each. Table 31 gives the projection's parts at
the grids of today and at the budget.

| part | 64 pairs a two-axis family | 30 pairs, the budget |
|---|---|---|
| environment and netlists | 0.7 min | 0.7 min |
| tests | 2.1 min | 2.1 min |
| sample, 7.27 CPU-s a two-axis pair | 21.1 min | 14.2 min |
| sign-off of the sample | 7.1 min | 7.1 min |
| sign-off of the libraries, ten cell corners at 271.6 CPU-s and the two shared | 25.9 min | 25.9 min |
| net benches, their budget | 5.0 min | 5.0 min |
| projection | 61.8 min | 54.9 min |

The largest budget that keeps the projection within 55 minutes is 30 pairs a two-axis family,
and 31 pairs give 55.1 minutes. The grids of today hold 64 pairs, so with every arc searched
the six-cell CI projects to 61.8 minutes. With the families that CI searches today, at 4.35
CPU-s a pair, the budget would be 51 pairs and today's grids would project to 56.5 minutes.
The sign-off of the libraries is the largest part. The projection leaves the constraints bench
at its cost of today, though it takes one pair an interval of the longer axis and so grows with
the grid. The budget and the projection stand on the pending list.

`--plan` also prints the cost of refining one two-axis family to the budget in `make
libraries`, by the formula of Architecture, 9.2 Budgets: at 5 by 5 pairs, 97 searches in 4
rounds, 0.3 to 0.4 CPU-h at 11.9 to 15.9 CPU-s a search, with a serial depth of 165 jobs.
