# Throughput

## 1 Runs

The figures below come from runs on one 8-core machine of the project, with `-j 8`, in the
session that built the dfxtp_4 path. CPU time is the user and system time of the processes as
the operating system counts it. The CI figures are those of `.ci/run` on a clean clone with an
empty HOME, in the same session, before the stale_release_library fault was added to
signoff/fortick.toml. That fault adds about 9 s.

The measured runs are listed in Table 1.

| run | command | ngspice jobs | wall | CPU |
|---|---|---|---|---|
| CI sample, dfxtp_4 at both corners | `make sample` | 62 | 128 s | 644 s |
| committed libraries, dfxtp_4 at both corners | `make libraries` | 62 | 111 s | 577 s |
| tests | `make test` | tiny decks only | 3.5 s | 4 s |
| sign-off of the sample | `signoff run signoff/sample.toml` | signoff's own | 5.1 s | 12 s |
| sign-off of the libraries | `signoff run signoff/fortick.toml` | signoff's own | 5.2 s | 11 s |
| CI from a clean clone | `bash .ci/run` | 62 | 160 s | 673 s |

## 2 Job plan

`fortick characterise --plan` gives the job counts of Table 2 for one cell at one corner. The
grid and centre jobs split each slew's loads into decks whose largest load is at most 40 times
the smallest, so that the maximum time step can follow the fastest edge of each deck. The last
column is the count once the refinement of Architecture, 4.2 Grids has added its two points per
axis.

| item | jobs | at most |
|---|---|---|
| C_max search | 2 | 6 |
| delay and slew grid | 14 | 36 |
| centre checks | 12 | 32 |
| pin capacitance | 1 | 1 |
| leakage states | 2 | 2 |

The CI sample of this release is dfxtp_4 at both corners, 62 jobs. Neither corner needed a
refinement round.

## 3 Against the budgets

Table 3 sets the job CPU time of the sample build, per cell and corner, against the budgets of
Architecture, 9.2 Budgets, Table 11. Each figure is the sum of the job times in the result files
of build/sample/runs/ from the `make sample` run of Table 1, and the two corners are given in
order, tt_025C_1v80 first.

| budget item | budget | measured | state |
|---|---|---|---|
| delay and slew tables of one arc pair at one corner, with C_max and centre checks | 2 CPU-min | 5.2 and 5.0 CPU-min | over by a factor of 2.5; switching energy not yet included |
| leakage and capacitance of one cell at one corner | 3 CPU-min (with energy events) | 0.3 and 0.3 CPU-min | within; energy events not yet built |
| one cell at one corner, all tables built so far | 10 to 25 CPU-min | 5.45 and 5.35 CPU-min | within, with constraints, pulse widths and energy still to come |
| CI sample at both corners | 50 CPU-min (with dfrtp_1) | 10.7 CPU-min | within; dfrtp_1 not yet characterised |
| CI from a clean clone | 20 min on 8 cores | 2.7 min | within |

The delay tables cost more than their budget for two reasons. Each job pays about 5 s to load the
sky130 models, and the small-load decks run with a maximum time step of a tenth of the fastest
edge, down to 1 ps. In a probe of the 10 ps slew deck at tt_025C_1v80, a maximum step of 20 ps
gave a rise slew of 30.6 ps at 0.5 fF, against 25.1 ps with a step of 1.7 ps. The
budgets for constraints and pulse widths are not measured yet, because those searches are not
built.
