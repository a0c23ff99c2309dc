# Fortick

Fortick re-characterises the sequential cells of sky130_fd_sc_hd (flops, latch and clock gate) at
corners that the kit does not ship, starting with tt_105C_1v62. Every number that it writes comes
from its own ngspice runs on the cells' extracted netlists. No table value is read from a kit
Liberty file. The kit's tt_025C_1v80 tables serve only as the reference that sign-off compares
against.

## 1 Set-up

A fresh machine needs two commands. The first characterises the CI sample at both corners and
writes its Liberty into build/sample/liberty/. The second runs the tests, the sample build and
both sign-off configurations, and is the command that CI calls.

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
| `fortick characterise ... --plan` | prints the job counts and runs nothing |
| `fortick characterise ... --netlist plain` | simulates the kit's plain netlists instead, for comparison; no library is written from them |
| `fortick liberty --corner C --cells LIST` | writes liberty/sky130_fd_sc_hd__C.lib from the results |
| `fortick sample` | cuts the locked sample cells from liberty/ into liberty/sample/ |
| `fortick sample --check` | fails when liberty/sample/ differs from a fresh cut of liberty/ |
| `fortick digest` | prints the method files and their digest |
| `fortick digest --check FOLDER ...` | fails when a library in a FOLDER records no digest or another method's |
| `fortick report --corner C` | writes reports/characterisation.md from the results |
| `fortick pending` | prints signoff/pending and fails on a row that holds an accuracy check |

LIST is `sample` (the locked cells of signoff/sample.limits.toml), `all` (those of
signoff/fortick.limits.toml) or names separated by commas. A cell that the catalogue can't
characterise yet is printed as left out. A cell whose run fails is reported, the other cells are
still written, and the command exits with status 1.

## 4 Make targets

The Makefile targets are listed in Table 3.

| target | does |
|---|---|
| `make sample` | extracts the netlists and characterises the sample from scratch into build/sample/ |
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

## 5 Layout

The repository holds the package in fortick/, its SPICE deck templates in fortick/decks/, the
benches that sign-off runs in fortick/benches/, the sign-off configurations and the pending list
in signoff/, the written libraries in liberty/, tests in tests/, the design review table in doc/
and short generated reports in reports/.

## 6 Sign-off benches

signoff runs the project's own benches at each corner and holds their figures to spec rows. The
benches of this release are listed in Table 4.

| bench | compares | spec rows |
|---|---|---|
| pins | each rise and fall capacitance with a constant-current edge timed between the slew thresholds, and each leakage state with a transient held until its supply current settles | pin_capacitance (capacitance_allowance at most 1.0, 5% or 0.05 fF), pin_leakage (leakage_allowance at most 1.0, 5% or 1 pW) |
| energy | each internal_power group interpolated at slews and loads off the grid with a direct run of the same event | internal_energy (energy_allowance at most 1.0, 5% or 2 fJ) |

Both configurations carry both benches. In signoff/sample.toml it judges the sample just built
in build/sample/liberty/, and in signoff/fortick.toml the committed libraries. A cell of the
locked cell list that the library lacks is printed as left out.

## 7 Energy groups

Every input edge from every reachable state is an energy event. An event that moves an output
is billed on that output's internal_power group, with the input as related_pin, and the other
events on the input pin's own group, with a when condition that names the state of the other
state pins. A rising clock that moves Q is therefore billed on Q, and the CLK group holds 0 for
it. Each energy is the supply's over the event's window, less leakage over the window, and on
an output rise less vdd times the charge that the load drew. The groups of dfxtp_4 are listed
in Table 5.

| pin | related pin | when | tables |
|---|---|---|---|
| Q | CLK | none | rise_power and fall_power over input slew and load, from the delay runs |
| CLK | | "!D&!Q", "!D&Q", "D&!Q", "D&Q" | rise_power and fall_power over the input slews |
| D | | "!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q" | rise_power and fall_power over the input slews |
