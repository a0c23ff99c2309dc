# Fortick

Fortick re-characterises the sequential cells of sky130_fd_sc_hd (flops, latch and clock gate) at
corners that the kit does not ship, starting with tt_105C_1v62. Every number that it writes comes
from its own ngspice runs on the cells' extracted netlists. No table value is read from a kit
Liberty file. The kit's tt_025C_1v80 tables serve only as the reference that sign-off compares
against.

## 1 Set-up

A fresh machine needs two commands. The first characterises the CI sample at the requested
corner tt_105C_1v62 and writes its Liberty into build/sample/liberty/. The second runs the tests,
the sample build and both sign-off configurations, and is the command that CI calls.

```
make sample
make check
```

Both create a Python 3.11 virtual environment in .venv on first use and install the package into
it with numpy, scipy, liberty-parser and pytest from PyPI.

## 2 Tools

The tools in Table 1 must be on the machine. CI checks for each of them and fails when one is
missing.

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one thread a job |
| signoff | netlist extraction (`signoff extract`) and the project's sign-off (`signoff run`) |
| OpenSTA (`sta`) | the tests' scripts in sta/, the two-flop setup, hold and pulse-width check, the power of dfrtp_1 held in reset and running, and the read beside the kit's library |
| OpenROAD (`openroad`) | the read of Fortick's library beside the kit's in the tests |
| git | the commit that each characterisation run records |
| Python 3.11 | the fortick package |
| sky130A in $PDK_ROOT | the kit's Liberty headers, LEF, layout and the combined device models |

signoff is the project's sign-off. Its last line is the verdict, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending
list, signoff/pending, which CI prints in full.

## 3 Commands

The fortick command has the subcommands in Table 2.

| command | does |
|---|---|
| `fortick corners` | lists the 16 corners shipped in the kit, with process, voltage, temperature and file |
| `fortick corners --check CORNER` | says whether the kit ships CORNER |
| `fortick characterise --corner C --cells LIST` | runs ngspice on every table of the cells at each corner, into build/runs/ and build/char/ |
| `fortick characterise ... --plan` | prints the job counts, the six-cell CI projection on two cores from reports/ci_parts.toml with the budget of pairs a two-axis family, and the make libraries cost of one family refined to that budget, and runs nothing |
| `fortick characterise ... --skip-spent-centres` | skips the constraint centre searches that follow the last added points |
| `fortick characterise ... --netlist plain` | simulates the kit's plain netlists instead, for comparison; no library is written from them |
| `fortick characterise ... --seed-library FILE` | starts each constraint search at FILE's value where FILE holds the slew pair on its grid; FILE must be a library of a requested corner that holds every cell |
| `fortick characterise ... --seed-grid` | searches each constraint family on the seed library's grid, with no centre searches |
| `fortick doubling --corner C --cells LIST` | searches each constraint family at its smallest and largest slew pairs again with each settle time of the frame doubled, and fails when an entry moves by more than 0.1 ps |
| `fortick liberty --corner C --cells LIST` | writes liberty/sky130_fd_sc_hd__C.lib, the library fortick_sky130_fd_sc_hd__C, from the results, leaving out the arcs whose worst centre misses the whole bound and those that the arc rows of signoff/pending name |
| `fortick beside --corner C` | writes the kit's library of C less the cells of Fortick's into build/beside/, for reading beside Fortick's (section 9) |
| `fortick sample` | cuts the locked sample cells of the locked sample corners from liberty/ into liberty/sample/ |
| `fortick sample --check` | fails when liberty/sample/ differs from a fresh cut of liberty/ |
| `fortick digest` | prints the method files and their digest |
| `fortick digest --check FOLDER ...` | fails when a library in a FOLDER records no digest or another method's |
| `fortick report --corner C` | writes reports/characterisation.md from the results |
| `fortick pending` | prints signoff/pending and fails on a row that holds an accuracy check, or when a written library leaves out an arc that no row lists. The offset sweep's spec row offset_error judges the frame, not a table off its grid, and is the one spec row that may stand |

LIST is `sample` (the locked cells of signoff/sample.limits.toml), `all` (those of
signoff/fortick.limits.toml) or names separated by commas. A cell that the catalogue can't
characterise yet is printed as left out. A cell whose run fails is reported, the other cells are
still written, and the command exits with status 1.

## 4 Make targets

The Makefile targets are listed in Table 3.

| target | does |
|---|---|
| `make sample` | extracts the netlists and characterises the sample at tt_105C_1v62 from scratch into build/sample/, its constraint searches seeded from the committed library and on its grid |
| `make libraries` | characterises every ready cell into build/ and rewrites liberty/ and its sample cut |
| `make test` | runs pytest |
| `make check-sample` | fails when liberty/sample/ is not the cut of liberty/ |
| `make check-digest` | fails when a library in liberty/ or liberty/sample/ was written by another method |
| `make check` | tests, sample build, sample cut and digest checks, both sign-off runs |

The committed libraries in liberty/ and liberty/sample/ are generated files. After a change to the
method, `make libraries` regenerates them, and both are committed together. Each library's header
comment records the method digest, a sha256 over the deck templates, fortick/characterise/, the cell
catalogue, the Liberty writer, the job runner, the stimulus builder and log reader, and the kit
reader, so a change to any of them fails `make check-digest` until the libraries are regenerated.
The header also names the `fortick characterise` command that made the results and the commit it
ran at, with a note where the method files differed from that commit, and the characterisation
report names the same run. The committed libraries are therefore made from a commit that holds
the method, and committed after it.

## 5 Layout

The repository holds the package in fortick/, its SPICE deck templates in fortick/decks/, the
benches that sign-off runs in fortick/benches/, the sign-off configurations and the pending list
in signoff/, the written libraries in liberty/, tests in tests/, the design review table and the
record of the constraint grids in doc/, and in reports/ the generated characterisation report,
the throughput record and reports/ci_parts.toml, the measured parts of CI on two cores that
`fortick characterise --plan` projects from, each naming the run that measured it.

## 6 Sign-off benches

signoff runs the project's own benches at each corner and holds their figures to spec rows. The
benches of this release are listed in Table 4.

| bench | compares | spec rows |
|---|---|---|
| pins | each rise and fall capacitance with a constant-current edge timed between the slew thresholds, and each leakage state with a transient held until its supply current settles | pin_capacitance (capacitance_allowance at most 1.0, 5% or 0.05 fF), pin_leakage (leakage_allowance at most 1.0, 5% or 1 pW) |
| energy | each internal_power group interpolated with a direct run of the same event at slews and loads at 0.3 or 0.7 of an interval in log slew and log load, off the grid and off the middles that the delay refinement checked, and each clock edge that moves no output also after a phase, opened by the opposite clock edge, in which D held and after one in which D moved away and back | internal_energy (energy_allowance at most 1.0, 5% or 2 fJ) |
| constraints | each setup, hold and pulse-width table interpolated at slew pairs off the grid with a direct search at that pair, one pair in every interval of each axis and one in the cell of both first intervals, at 0.3 or 0.7 of the interval in log slew | constraint_allowance (at most 1.0, 5% or 2 ps) |
| offsets | each constraint table at its family's grid pair of slowest ramps against nine fixed offsets 0.25 ps apart about the table's value, one copy an offset, in a deck of its own with every settle time and the stop doubled, read from the waveforms by code apart from the search | offset_error (offset_error_ps at most 0.5 ps) |

Both configurations carry every bench. In signoff/sample.toml it judges the sample just built
in build/sample/liberty/, and in signoff/fortick.toml the committed libraries. The constraints
bench calls the characterisation's own search, so a fault that both share would not show in its
figure. The offsets bench is the second method. It places each kind's boundary at the least
swept offset above which every offset passes, takes the larger of two forms itself, and fails a
table that it cannot place within the sweep. A cell of the
locked cell list that the library lacks is printed as left out.

With `--shared build/bench`, as both configurations give it, a bench runs its jobs in
build/bench/runs/CORNER/, and each deck reads the corner header and its cell's subcircuit from
copies in build/bench/files/ named by their content. Both configurations judge dfxtp_4 and
dfrtp_1 at tt_105C_1v62, so a deck of the libraries' sign-off that the sample's sign-off already
ran is the same job and is not run again. A job's key holds its deck, its netlist and header
text, the ngspice release and the job runner, so any change to those runs it afresh. Each bench
prints its ngspice jobs run and reused and its CPU before its figures. The first reference deck
of the constraints and offsets benches takes its step from the Liberty's transition at the
pair's related slew and the search load.

## 7 Energy groups

Every input edge from every reachable state is an energy event. An event that moves an output
is billed on that output's internal_power group, with the input as related_pin, and the other
events on the input pin's own group, with a when condition that names the state of the other
state pins. A rising clock that moves Q is therefore billed on Q, and the CLK group holds 0 for
it. Each energy is the supply's over the event's window, less leakage over the window, and on
an output rise less vdd times the charge that the load drew. A clock edge that moves no output
draws more or less by what D did in the phase before it, which no when condition can name, so
it is also measured after a phase opened by the opposite clock edge in which D held and after
one in which D moved away and back, and its CLK group holds at each slew the middle of the
least and the greatest of the three energies. The groups of dfxtp_4 are listed in Table 5.

| pin | related pin | when | tables |
|---|---|---|---|
| Q | CLK | none | rise_power and fall_power over input slew and load, from the delay runs |
| CLK | | "!D&!Q", "!D&Q", "D&!Q", "D&Q" | rise_power and fall_power over the input slews |
| D | | "!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q" | rise_power and fall_power over the input slews |

A state with RESET_B low and Q high cannot be held, so dfrtp_1 has 12 reachable states, and
only those are simulated for leakage and named in when conditions. A when condition names every
other input, and names an output only where the inputs leave it open in the reachable states.
OpenSTA weighs a when condition by the probabilities of the pins it names, taken as independent,
and takes Q's from D, so a condition that named Q under a low RESET_B would weigh nothing while
the clear is held. Its clock and data groups are those of dfxtp_4 with the level of RESET_B
added, and with no Q where RESET_B is low. A clear moves Q low, and the master latch flips with
it only where it held a 1, so the clear's group on Q is split by the clock and data levels. The
groups of dfrtp_1 are listed in Table 6.

| pin | related pin | when | tables |
|---|---|---|---|
| Q | CLK | none | rise_power and fall_power over input slew and load, from the delay runs with RESET_B high |
| Q | RESET_B | "CLK", "!CLK&D", "!CLK&!D" | fall_power over RESET_B slew and load, from the clear runs, each the mean of the side states that it bills |
| CLK | | "!D&!RESET_B", "D&!RESET_B" and the four states of D and Q with RESET_B high | rise_power and fall_power over the input slews |
| D | | "!CLK&!RESET_B", "CLK&!RESET_B" and the four states of CLK and Q with RESET_B high | rise_power and fall_power over the input slews |
| RESET_B | | the four states of CLK and D with Q low | rise_power (release) and fall_power (with Q already low) over the input slews |

## 8 Constraints

Setup and hold of D, recovery and removal of RESET_B, and the minimum pulse widths of CLK high
and low and of RESET_B low are searched on the offset between the constrained and the related
edge, measured between their 50% points. A trial passes when Q captures or keeps the intended
value. The searches of one pin at one slew pair run in lockstep, one ngspice job an iteration
with one copy of the cell a search, so every copy of a deck shares its slews. A first job of
copies that capture or clear with a wide margin gives the reference delays. The edges that only
set the cell's state before the searched ones take the ramp of the smallest index slew. The
trials are judged in the two forms of Table 7.

| form | Q before the related edge | passes when |
|---|---|---|
| toggling | at the level opposite to the one to be captured or kept | Q crosses 50% and 90% of its swing at most 10% later than the reference does, and never crosses back past 90% before the deck ends |
| still | already at the level to be kept | Q stays within 10% of vdd of its rail from the related edge to the end of that clock phase |

The searches of each timing type are listed in Table 8. Pins of dfrtp_1 that a search does not
move are held at the levels that the table names.

| timing type | pin, related pin | forms | held |
|---|---|---|---|
| setup_rising | D, CLK | toggling, capturing 1 and 0 | RESET_B high |
| hold_rising | D, CLK | toggling and still, keeping 0 and 1 | RESET_B high |
| recovery_rising | RESET_B, CLK | toggling: released before the clock, Q captures a 1 on that edge | D high |
| removal_rising | RESET_B, CLK | still: released after the clock, the clear keeps Q low through it | D high |
| min_pulse_width | CLK, CLK | toggling, a high or low pulse that captures 1 and 0 | RESET_B high |
| min_pulse_width | RESET_B, RESET_B | toggling, a low pulse that pulls Q low, with CLK high and with CLK low | D high |

Setup is searched in the toggling form and hold in both, and the larger hold is written. A
search brackets its boundary from a seed and then closes the bracket to 0.1 ps. A toggling
search steps to the root of a hyperbola through two push-outs, and a still search bisects. A
search that passes at an offset where another search of the same table has failed stops there,
because its boundary can no longer be the larger.

Every kind of one table starts at the same seed. With `--seed-library`, the seed is the
library's entry at the slew pair, where the pair lies on that library's grid, and the first
step is 0.1 ps, doubled on each trial that fails to bracket. Elsewhere the seed is a
least-squares polynomial in log slew through the nine nearest measured pairs of the family,
with one pair spare beyond its terms, and the first step is the root mean square of the
errors that the same fit makes at each of those pairs left out, within 0.1 ps and the rule of
10 ps plus a fifth of the slew distance. The pairs of one wave seed from the pairs measured
before the wave, so their trials do not depend on which of them finished first. A seed only
places trials. The result is the least passing offset of a bracket of two simulated trials,
so a seed that is wrong costs iterations and never moves a result.

The frame of a lockstep deck is set by the settle times of Table 9. The state before the
searched edges is set by clocking alone, with no operating point placed on internal nodes.

| settle time | value | doubled by `fortick doubling` |
|---|---|---|
| high phase of the prepare pulse, which stores Q's starting value | the larger of half the clock phase and 1 ns | yes |
| low phase of the clock before the capturing edge | at least 2 ns, and longer where the reach of the searched edges needs it | yes |
| run after the capturing edge | half the clock phase | yes |
| run after the latest ramp that a hold, removal, high-pulse or clear-pulse copy moves | the clock phase | yes, with the one above |

The clock phase is three times the slower reference delay to 90% plus half the clock ramp.
`fortick doubling` searches each family at its smallest and largest slew pairs as built and
again with each settle time doubled, the doubled searches seeded at the built entries, and
fails when an entry moves by more than 0.1 ps. The moves measured by its runs are recorded in
reports/throughput.md, and those over 0.1 ps stand on the pending list.

The offsets bench of section 6 doubles every settle time and the stop at once, in a deck of its
own at each family's pair of slowest ramps, on every sign-off run. In the CI of commit 75c3cf6
it placed every table of tt_025C_1v80 within 0.0001 ps and hold_rising fall_constraint of D of
both flops at tt_105C_1v62 0.75 ps below the table, over its 0.5 ps limit, so its spec row
stands on the pending list beside the doubling moves.

A search that does not close within 24 trials fails its arc. An arc whose tables miss the
constraints bench stands on the pending list under arc:CELL/CORNER/TIMING_TYPE/PIN with its
measured error, and `fortick liberty` leaves every arc so listed out of the library of that
corner. The library names each arc that it leaves out in its header comment, with the reason,
and `fortick pending` fails while such an arc has no row.

A pulse cannot be narrower at 50% than the full-swing ramp of its slew, so the pulse-width
searches start at that floor, and a table entry that passes there is the floor. The
characterisation report names the slews where the floor applied.

Constraint and pulse-width tables are checked by a direct search at the geometric middle of
every grid cell. Where the lookup misses a centre by more than half of 5% or 2 ps, the interval
whose centres miss most gains a point at its geometric middle, at most one point an axis a
round, and the family's tables are measured again. A two-axis cell's miss is credited to each
axis by the share that the table's bend along that axis explains, so a table that bends along
one axis only gains points on that axis. Each axis takes at most five added points, and
refinement ends when every centre lies within half the bound or no axis can take another. The
count limit and the grids that it gave are recorded in Fortick constraint grids, 2 and 3.

An arc whose worst centre still misses the whole bound at the limit is left out of the library,
named in its header with that figure, and stands on the pending list under
arc:CELL/CORNER/TIMING_TYPE/PIN. An arc between half and the whole bound stays in and stands
under centre:CELL/CORNER/TIMING_TYPE/PIN, and the constraints bench judges it off the centres.
The characterisation report gives each arc's final grid and worst centre.

Once the added points of every axis are spent, the centre searches of the last grid can no
longer change a table and only report the misses that remain. `make libraries` runs them,
because they decide which arcs are left out. `--skip-spent-centres` skips them and leaves every
table as it is.

`make sample` seeds every search from the committed library of tt_105C_1v62 and, with
`--seed-grid`, searches each family on that library's grid with no centre searches. A slew pair
whose every table holds a seed opens with one job. Its deck holds the wide-margin copies, each
seed, and each seed less the resolution of 0.1 ps, so a search whose seed holds closes in that
job. The deck's phase and step come from the seed library's delay and transition tables of the
arc that times the wide-margin copies, at the pair's related slew and the search load. The
transition stands for the output edge and the delay plus the transition for the delay to 90%.
Where the references that the deck measured need a longer phase or a finer step than it had,
the job is spent and the pair runs as an unseeded one does. A search whose seed misses goes on
from the bracket of that job, its first step one resolution. The
searches of an arc that the library's header names as left out are not run, and the sample
library leaves that arc out as the committed one does. The clear arc's centre checks run only
the side states that were slowest at one of the four corners of their grid cell, and a clear
energy group is checked at a centre only where every side state that it bills ran there.

## 9 Libraries in use

Each library is named fortick_sky130_fd_sc_hd__CORNER and lies in liberty/sky130_fd_sc_hd__CORNER.lib.
The file keeps the kit's naming, which the locked sign-off limits name, and the library's own
name differs from the kit's so that OpenSTA and OpenROAD read both in one run. The header
declares violation_delay_degrade_pct with the define that the kit's header gives it. Every table
names a template of its own size, built from the kit's template names in Table 10. The
driver_waveform_template keeps the kit's placeholder indices of 2 by 2, as the kit writes it.

| tables | template | example |
|---|---|---|
| delay and transition | del_1_N_M | del_1_9_8 |
| setup, hold, recovery and removal | vio_N_M_1 | vio_8_8_1 |
| minimum pulse width | constraint_N_0_1 | constraint_8_0_1 |
| input pin power | power_inputs_1_N | power_inputs_1_7 |
| output pin power | power_outputs_1_N_M | power_outputs_1_9_8 |

max_capacitance of an output is its C_max, and max_transition is default_max_transition. C_max
is the largest load run in the search at which the slower output edge at the largest input slew
lies between 0.997 and 0.999 of default_max_transition. It is a load that ran, so the table's
corner entry is that run. The band stays 0.1% under the limit because the C_max column of a
table can peak at a middle input slew, by up to 0.02% over the largest input slew's entry in
the runs of Throughput, 11. No
transition entry of a written library passes its pin's max_transition, and
tests/test_committed_liberty.py checks every output of both libraries and the sample cut.

OpenSTA links an instance to the first library read that holds its cell, and then times every
cell from the cell of the same name in the last library read. With the whole kit library read
beside Fortick's, the kit's dfxtp_4 and dfrtp_1 therefore take Fortick's tables, and OpenSTA warns
(1111) of each constraint arc that Fortick's library leaves out. To use the two together, read
the kit's library less Fortick's cells, which `fortick beside` writes, as below.

```
fortick beside --corner tt_025C_1v80
read_liberty build/beside/sky130_fd_sc_hd__tt_025C_1v80_kit_rest.lib
read_liberty liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
```

The two may be read in either order. OpenSTA and OpenROAD then read them with no warning, link
dfxtp_4 and dfrtp_1 to Fortick's library and every other cell to the kit's, and time the flop from
Fortick's tables, as tests/test_sta_beside.py checks. The kit ships no library at tt_105C_1v62, so
Fortick's library of that corner is read alone or beside libraries of other kits' cells.

The libraries of this release leave out setup_rising of D of both flops and recovery_rising of
RESET_B at both corners, and hold_rising of D at tt_025C_1v80, as their headers name. OpenSTA
checks none of these arcs and, with a library read alone, warns of none. There
`report_checks -path_delay max` to D or RESET_B prints "No paths found", as does the min check
to D at tt_025C_1v80, and that is not a pass.
