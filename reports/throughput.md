# Throughput

## 1 Runs

The figures below come from runs on one 8-core machine of the project, with `-j 8`, in the
session that built the one-section model file and one point a deck. Job CPU is the user and
system time of each ngspice process, read from that process's own resource usage when it is
reaped, and summed over the jobs of an item. Command CPU is the user and system time of all
child processes of the command. Wall time is elapsed time.

The measured runs are listed in Table 1.

| run | command | ngspice jobs | wall | command CPU |
|---|---|---|---|---|
| committed libraries, dfxtp_4 at both corners | `make libraries` | 194 | 29 s | 192 s |
| CI sample, dfxtp_4 at both corners | `make sample` | 194 | 32 s | 210 s |
| dfxtp_4 at ss_100C_1v60, not written to any library | `fortick characterise --corner ss_100C_1v60 --cells sky130_fd_sc_hd__dfxtp_4` | 117 | 34 s | 115 s |
| sign-off of the sample, with the pins bench | `signoff run signoff/sample.toml` | signoff's own and the bench's | 12 s | 28 s |
| sign-off of the libraries, with the pins bench and two faults | `signoff run signoff/fortick.toml` | signoff's own and the bench's | 27 s | 54 s |
| CI from a clean clone with an empty HOME | `bash .ci/run` | 194 and signoff's | 112 s | 308 s |

## 2 Job plan

`fortick characterise --plan` gives the job counts of Table 2 for dfxtp_4 at one corner. Each
delay, slew, C_max and centre point is one copy of the cell in one deck. The last column is the
count once the refinement of Architecture, 4.2 Grids has added its two points per axis. A point
that runs again with a doubled window or a finer step adds one job each time, and the plan does
not count those.

| item | jobs | at most |
|---|---|---|
| C_max search | 9 | 13 |
| delay and slew grid | 49 | 81 |
| centre checks | 36 | 64 |
| pin capacitance | 1 | 1 |
| leakage states | 2 | 2 |

Neither tt corner needed a refinement round, a window doubling or a step rerun, so both ran the
97 planned jobs. At ss_100C_1v60, 20 of the 94 points needed one window doubling, which made
117 jobs.

## 3 Delay and slew tables against the budget

The budget for the delay and slew tables of one arc pair at one corner, with C_max and the
centre checks, is 2 CPU-min (Architecture, 9.2 Budgets, Table 11). Table 3 gives the job CPU of
each item from the result files of the runs of Table 1.

| run | corner | C_max search | grid | centre checks | sum | state |
|---|---|---|---|---|---|---|
| `make libraries` | tt_025C_1v80 | 5.8 s | 53.1 s | 34.9 s | 93.8 s | within |
| `make libraries` | tt_105C_1v62 | 6.0 s | 55.0 s | 30.1 s | 91.1 s | within |
| `make sample` | tt_025C_1v80 | 6.3 s | 64.5 s | 38.3 s | 109.1 s | within |
| `make sample` | tt_105C_1v62 | 6.2 s | 56.0 s | 33.0 s | 95.2 s | within |
| `fortick characterise` | ss_100C_1v60 | 5.8 s | 66.6 s | 39.2 s | 111.6 s | within |

The same jobs differ by up to 17% in CPU between runs, because eight ngspice processes share the
machine's caches and memory. Switching energy is not integrated from these runs yet, and it will
add to the same jobs.

The grid of the first release took 5.2 CPU-min for the same points. Three changes bring it under
the budget. The deck names the one-section model file, which ngspice loads in about 0.15 s
against about 3.6 s for the combined library (a one-device deck in this session). Each point is
one copy in its own deck with its own window and step. The clock low phase and the first capture
are shortened, since neither is measured.

## 4 Step and accuracy

The maximum step of a point is 0.07 times its fastest edge, the input slew or the measured 20 to
80% time of the faster output edge, whichever is less. The output edge of a new point is taken
from the nearest smaller load already measured, because the output slew of a flop hardly depends
on the clock slew and grows with the load. The smallest slew's row is measured first, so every
later point has such a load. A point whose measured edge turns out faster than its step allowed
is run again with the step that the edge sets.

Table 4 compares full C_max, grid and centre runs of dfxtp_4 at tt_025C_1v80 at three step
shares. Each run called `fortick.characterise.delay.characterise_arc` from a script outside the
repository, with STEP_SHARE set and a scratch build folder, in this session and with four
workers. The run at 0.02 stands as the converged reference. The figure is the largest difference
in percent over the grid, leaving out the C_max column, whose load differs by a few hundredths
of a percent between runs.

| step share of the fastest edge | delay | slew | job CPU, C_max, grid and centre |
|---|---|---|---|
| 0.1 | 0.18% | 0.56% | 71 s |
| 0.07 | 0.08% | 0.25% | 86 s |
| 0.02, the reference | 0 | 0 | 223 s |

A share of 0.1 left a slew 0.56% from the reference, so the share is 0.07, which keeps every
delay and slew within 0.5%.

## 5 Other budgets

Table 5 sets the rest of the sample build against Table 11 of the architecture, from the
`make sample` run of Table 1, tt_025C_1v80 first.

| budget item | budget | measured | state |
|---|---|---|---|
| energy events, leakage and capacitance of one cell at one corner | 3 CPU-min | 2.8 and 3.2 CPU-s, leakage and capacitance only | within; energy events not yet built |
| one cell at one corner, all tables built so far | 10 to 25 CPU-min | 1.9 and 1.6 CPU-min | within, with constraints, pulse widths and energy still to come |
| CI sample at both corners | 50 CPU-min (with dfrtp_1) | 3.5 CPU-min | within; dfrtp_1 not yet characterised |
| pins bench at both corners, from `signoff sim signoff/fortick.toml pins` | part of 20 CPU-min for the benches | 7.0 and 6.4 CPU-s | within |

CI from a clean clone took 112 s of wall time and 308 CPU-s on 8 cores, against a budget of 20
minutes. On a 2-core machine the same 308 CPU-s would take about 2.6 minutes if both cores stayed
busy, so CI is estimated at under 5 minutes there, against 50 minutes. This is an estimate from
CPU time, not a run on two cores.
