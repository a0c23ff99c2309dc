=====================
Fortick design review
=====================

1 Contents
==========

This document keeps the outcome of the reviews of the design in Fortick architecture. The first
is the Fortick design review, with findings DR1 to DR14 and three risks that no case showed. The
second review raised six cases against the same design. Runs of the first library found three
faults in the plan, DR15 to DR17, and a review of the revised plan found five more, DR18 to
DR22. Measurement of the libraries of steps 2 to 5 found R3-1 to R3-10, and a reading of the
plan revised for them found R3-11 to R3-15. Measurement after step 5c found R4-1 and R4-2, and
a reading of the plan revised for them found R4-3 to R4-7.

Each row gives the failing case, its severity where one was given, the fix or the reason why
there is none yet, and the test or run that covers it. Design sections are cited by number and
title, for example Architecture, 4.3 Stimulus and state. Steps are those of Architecture,
11 Delivery order, Table 13.

A row whose test belongs to a later step says so, names that step, and stands on the project's
pending list in signoff/pending until the step lands.

2 Findings of the first review
==============================

2.1 Findings
------------

Step 1 builds the corner codec and lookup, the conventions, the stimulus builder and job runner,
and both sign-off configurations in CI, and the six findings on those parts are built. Step 3
builds the energy of dfxtp_4 with DR8 and the swap fault of DR10, step 4 its constraints with
DR5, and step 5 the clear of dfrtp_1 with DR7. The other five land with the step that builds
their part.

The findings are given in Table 1 in the order of delivery.

.. list-table:: Table 1. Findings DR1 to DR14
   :header-rows: 1
   :widths: 6 8 24 24 22 16

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR1
     - medium
     - The codec printed every temperature in three digits. The kit spells its twelve corners
       below zero as n40C, so the lookup of ff_n40C_1v56 stopped with an error.
     - The codec follows the kit's spelling, three digits at zero or above and n with its
       digits below zero (Architecture, 2.1 Names).
     - tests/test_corner.py round-trips every corner name of the kit and rejects 25C, n040C
       and tt_105C_1v6.
     - built
   * - DR2
     - medium
     - Every kit file gives process 1.0, so ss_100C_1v80 matched tt_100C_1v80 and showed as
       shipped. The two ccsnoise files counted two corners twice.
     - The process is read from the operating_conditions name, whose voltage and temperature
       must agree with the file. A repeated name counts once (Architecture, 2.2 Presence in
       the kit).
     - tests/test_kit.py lists 16 corners with the ccsnoise names counted once. It finds
       tt_105C_1v62 and ss_100C_1v80 absent and tt_025C_1v80 present.
     - built
   * - DR3
     - medium
     - The design took the conventions from one kit file without saying which.
       default_max_transition is 1.5 ns, 5 ns or 10 ns by file, and it moves the slew grid and
       C_max.
     - The conventions come from the shipped file of the same process nearest in voltage, then
       in temperature, and the library header names it (Architecture, 4.1 Conventions from the
       kit's header).
     - tests/test_kit.py shows that tt_105C_1v62 takes tt_100C_1v80 and its 1.5 ns.
     - built
   * - DR4
     - high
     - A 1.0 ns pulse at a 1.5 ns slew gave PWL points that run back in time. ngspice warned,
       simulated a 1.25 ns pulse instead, and the value would have reached the library. In a
       deck with parallel copies, a copy that rightly did not capture lost its measure and
       failed the whole job.
     - One stimulus builder writes every PWL source. It refuses points that do not strictly
       increase and keeps each pulse at least as wide as its ramp. A source warning fails the
       job, trials are judged by final value, and only measures on the deck's may-fail list can
       be absent (Architecture, 4.3 Stimulus and state).
     - tests/test_stimulus.py refuses a 1 ns pulse at a 1.5 ns slew and a PWL that goes back in
       time. tests/test_log.py fails a job on a source warning and passes a job whose may-fail
       copy did not capture.
     - built
   * - DR5
     - high
     - The budget of 3 CPU-min for the constraints of one pin could not be met. Its 36 searches
       at about 22 s each take 13.5 CPU-min, and a corner has about 378 searches.
     - The searches of one pin run in lockstep with one ngspice job per iteration, brackets
       start from the neighbouring grid point and close with secant steps. The budgets were set
       again (Architecture, 4.5 Constraints and 9.2 Budgets, Table 11).
     - reports/throughput.md, section 7, with the job counts of ``fortick characterise --plan``
       and the CPU of each pin by run.
     - built in step 4. The D searches of dfxtp_4 took 15.0 to 19.1 CPU-min a corner for 34
       slew pairs, three to four times the 5 CPU-min budget (Throughput, 8.4, Table 12). Seeded
       on the committed grid, those of the CI sample took 5.10 CPU-min for 64 pairs
       (Throughput, 10.2, Table 20). Step 11 compares throughput with other characterisers.
   * - DR6
     - medium
     - A constraint found to 1 ps could move by 1 ps on another machine, twice the 0.5 ps that
       [[rebuilt]] allows.
     - Searches close to 0.1 ps (Architecture, 4.5 Constraints).
     - tests/test_constraints.py closes made-up responses to within 0.1 ps above their known
       boundary. The [[rebuilt]] item of the CI sample's sign-off compares the fresh
       constraint tables with the committed ones.
     - built
   * - DR7
     - high
     - A clear (RESET_B falling with Q high) and a D change through the open latch both toggle
       Q, but no energy group took them. The library billed 0 fJ where the kit bills 16 to
       20 fJ.
     - The cell catalogue lists every energy event. Q has groups related to RESET_B and to D,
       and GCLK has one related to CLK (Architecture, 4.6 Energy, Table 7).
     - For the clear, the energy bench compares each group of Q related to RESET_B, "CLK",
       "!CLK&D" and "!CLK&!D", with direct runs of the clear in each of the four side states
       that the groups bill, at slews and loads off the grid, within 5% or 2 fJ.
       tests/test_energy.py checks that every RESET_B fall with Q high is billed on the group
       of its side state and that no RESET_B group holds a state with Q high. The latch's
       transparent events land in step 8.
     - built for the clear in step 5. The latch stands on the pending list as
       plan:energy-dlxtp_1.
   * - DR8
     - high
     - A falling clock edge with D unlike Q flips the master latch while Q holds. The when
       conditions "!D&!Q" and "D&Q" left that state out, and about 21 fJ went unbilled on each
       such edge.
     - The CLK group has a when condition for each of the four states, with rise_power 0 where
       the rising edge toggles Q (Architecture, 4.6 Energy).
     - The energy bench compares the CLK groups "D&!Q" and "!D&Q", whose fall_power holds the
       master's flip, with direct runs at slews off the index. tests/test_energy_sum.py takes
       one copy through every input event and both Q edges and finds its supply energy equal to
       the sum of the groups that bill each edge, with the load's share and leakage, within 2%.
       tests/test_energy.py checks that this edge lands on the CLK group of its state.
     - built in step 3
   * - DR9
     - high
     - With the capacitance-free nodes dropped, the receivers came loose, the crossing code
       raised and the bench crashed. signoff takes no crash as a catch, so the fault check
       would fail even on a sound design.
     - A solver receiver that never crosses 50% is a measured failure, with its error taken to
       the end of the window (Architecture, 8.2 Benches).
     - The drop_capfree_nodes fault caught by spec:receiver_delay, and a pytest of the receiver
       that never crosses.
     - later step, on the pending list. Step 7.
   * - DR10
     - high
     - signoff judged the committed libraries, not what CI had just built. The build of the swap
       fault needed the results of all six cells, which a clean CI clone does not have.
     - Two configurations. signoff/sample.toml judges the fresh sample with the benches, faults
       and [[rebuilt]], and signoff/fortick.toml judges the committed libraries. The swap patch
       changes only how energies are assigned and reuses the copied job cache (Architecture,
       8.1 Sign-off configuration and 8.3 Faults).
     - .ci/run runs both sign-off configurations whole. The fault swap_hidden_switching of
       signoff/sample.toml exchanges hidden and switching energy on the rising clock where
       energies are assigned to groups, ``make sample`` rebuilds the sample library in the
       faulted copy from its job cache, and spec:internal_energy must fail.
     - built. CI runs both sign-off configurations whole, and the swap fault with step 3.
   * - DR11
     - medium
     - One cell that missed its bound and was left out of the library took the receiver
       capacitances, paths and mapping of every other cell with it, through gates that cannot
       stand pending.
     - Receiver capacitances come from the capacitance results, which exist for every cell.
       Paths and mapping use the cells present and print those left out (Architecture,
       6.2 Receivers and 7.3 Timed paths).
     - A test that removes one cell from a library and still runs the trees of the others.
     - later step, on the pending list. Step 7 for the trees and step 10 for paths and mapping.
   * - DR12
     - high
     - Mapping left a generic mux for the scan flop, which OpenSTA cannot read, and clockgate
       and edfxtp_1 shut each other out. The check passed while three of the six cells never
       appeared.
     - The boundary has no combinational logic and instantiates sdfxtp_1 by name. Yosys runs
       clockgate with -min_net_size 2 before dfflibmap, every present cell must appear in stat,
       and the link gives no warning (Architecture, 8.5 Mapping).
     - The mapping test.
     - later step, on the pending list. Step 10.
   * - DR13
     - medium
     - A fixed step of 0.5 ps in Python takes about 37,000 steps a tree and misses both the 1 s
       target and the 100 times target.
     - The cases of a bench are integrated together as arrays, the step grows under a local
       error bound, and the speed ratio is a reported figure (Architecture, 6.3 Solver).
     - The sweep bench figure of solver speed against ngspice, recorded in
       reports/throughput.md.
     - later step, on the pending list. Step 7.
   * - DR14
     - medium
     - V_g was recorded at two loads and held above the fourth breakpoint, so most of the
       in-range sweep ran on an extrapolated model.
     - V_g is recorded in every delay-table run and interpolated at an effective capacitance
       that the solver finds (Architecture, 6.1 Driver model).
     - The sweep bench bands, reported apart below, within and above the breakpoints.
     - later step, on the pending list. Step 6 for the driver model and step 7 for the sweep
       bench.

2.2 Risks without a failing case
--------------------------------

The first review also named three risks that no case showed. Each would show in a figure of a
later step, and none has a fix of its own beyond the measure named in the design.

The risks are given in Table 2 with the figure where each would show.

.. list-table:: Table 2. Risks without a failing case
   :header-rows: 1
   :widths: 40 40 20

   * - risk
     - where it would show
     - state
   * - A receiver capacitance 10% off would use about 60% of the slew bound for the weak
       drivers dfrtp_1 and dlxtp_1.
     - receiver_slew_allowance of the trees bench (Architecture, 6.2 Receivers and 8.2 Benches).
     - later step, step 7
   * - OpenSTA's Elmore-based delay calculator may come near the 10% path bound on nets of
       several kilohms. The scripts select a calculator that reduces the tree, and the report
       names it.
     - path_error_pct of the paths bench (Architecture, 7.3 Timed paths).
     - later step, step 10
   * - At the large slews, the pulse-width floor at the ramp time may meet signoff's rule on
       pulses disturbed 30% short. It would stand as a measured pending row and stay in view.
     - signoff's pulse check of min_pulse_width (Architecture, 4.5 Constraints).
     - step 4 built the floor. In both sign-off runs of step 4, signoff's pulse check chose
       the 10 ps slew, where no floor applies, and passed at both corners. It judged no
       floored entry, so the risk is still untried.

3 Cases of the second review
============================

The second review raised six cases, each with the design sections it touches. Case 5 was fixed
in step 1 and completed with the method digest in step 2. Case 4 is built in step 2 for pin
capacitance and leakage and in step 4 for constraints. Case 1 is built in step 4 for the hold of
dfxtp_4 and stays on the pending list for the clock gate. Case 6 is built in step 5 for the clear
of dfrtp_1 and stays on the pending list for GCLK. The other two stand on the pending list with
the step that answers them.

The cases and their dispositions are given in Table 3.

.. list-table:: Table 3. Cases of the second review
   :header-rows: 1
   :widths: 6 14 16 30 34

   * - case
     - title
     - where in the design
     - finding
     - disposition
   * - 1
     - Clock gate runt pulse
     - Architecture, 4.3 Stimulus and state and 4.5 Constraints, GATE of dlclkp_2
     - When GATE falls just before CLK rises while the latch holds 1, GCLK starts to rise and
       falls back. A trial judged by its final value alone still passes, so the setup search
       can settle inside the glitch region. Hold has the same fault.
     - Built for the hold of dfxtp_4 in step 4. A still trial fails when Q leaves its rail by
       more than 10% of vdd from the clock edge to the end of that clock phase, and a toggling
       trial fails when Q crosses back past 90% of its swing. tests/test_constraints.py fails
       a runt of 15% of vdd and passes one of 5%, with Q at either rail, and fails a toggling
       trial that moves back. The clock gate's GATE constraints land in step 8 and stand on
       the pending list as plan:constraints-glitch.
   * - 2
     - Benches miss four cells
     - Architecture, 7.3 Timed paths, 8.1 Sign-off configuration and 8.2 Benches
     - The paths, trees and sweep benches stand only in the sample configuration, whose cells
       are dfxtp_4 and dfrtp_1. No gate covers the latch, the clock gate, the scan flop or the
       enable flop.
     - Not built yet. The benches land in steps 7 and 10. signoff/fortick.toml is to carry a
       small paths set with every capture kind and short trees and sweep sets for every cell
       present in the committed library, and to fail when a present cell is not covered. That
       rule stands on the pending list.
   * - 3
     - DE and SCE in one side state
     - Architecture, 4.5 Constraints and 9.2 Budgets
     - The DE and SCE constraints are searched in a single side state, so the side state with
       the worse captured value can be missed.
     - Not built yet, step 9. Every side state in which the pin decides the captured value is
       searched and the largest result is written, 72 searches for DE and SCE. The case stands
       on the pending list.
   * - 4
     - No accuracy gate for constraints, capacitance or leakage
     - Architecture, 8.1 Sign-off configuration and 8.2 Benches, Table 9
     - signoff compares constraints, pin capacitance and leakage only roughly, and no bench
       bounds their error.
     - Built for pin capacitance and leakage in step 2 and for constraints in step 4. The pins
       bench compares each rise and fall capacitance with a constant-current edge between the
       slew thresholds, and each leakage state with a transient held until its supply current
       settles. The constraints bench interpolates each setup, hold and pulse-width table at
       slew pairs off the grid in both axes and in the last interval and compares it with a
       direct search there. The spec rows pin_capacitance, pin_leakage and
       constraint_allowance bind their allowances at 1.0 in both configurations.
   * - 5
     - Released library can go stale
     - Architecture, 8.1 Sign-off configuration and 9.3 CI sample
     - [[rebuilt]] guards the separate copy in liberty/sample/, so the released libraries in
       liberty/ could fall behind the method with no check failing.
     - Fixed. liberty/sample/ is only ever cut from liberty/ by ``fortick sample``. CI runs
       ``make check-sample``, which fails when the committed cut differs from a fresh cut of
       liberty/. The fault stale_release_library of signoff/fortick.toml moves one delay of a
       release library in a copy of the project and must make that check fail. Step 2 closes
       the part that the sample cannot reach. Each written library records a digest of the
       method files in its header, ``make check-digest`` fails when a committed library's
       digest is not that of the current files, and the fault method_changed of
       signoff/fortick.toml patches a method file in a copy and must make that check fail. A
       change of method is followed by a rebuild of liberty/ with ``make libraries``.
   * - 6
     - One energy group for unlike clear and GCLK events
     - Architecture, 4.6 Energy, Table 7
     - A single clear energy group with no when condition cannot bill clear events that differ
       in what the master latch does. The GCLK group of dlclkp_2 on a falling clock has the
       same fault.
     - Built for the clear of dfrtp_1 in step 5. The clear's group on Q is split into "CLK",
       "!CLK&D" and "!CLK&!D" (Architecture, 4.6 Energy). The clear arc is simulated in all four
       clock and data states, each group holds the mean of the states that it bills, and the
       energy bench compares every state with its group at slews and loads off the grid.
       tests/test_delay.py checks that each group takes the mean of its own states, with
       unequal values in both orders, and tests/test_bench_energy.py that every clear is
       billed on the group of its state. The energy of dfxtp_4 needs no split, because each
       Q edge comes from a rising clock with the master already holding D. GCLK lands in step
       8 and stands on the pending list as plan:energy-states.

4 Findings from measurement after step 1
========================================

Runs of the first dfxtp_4 library found three faults in the plan itself. Step 2 builds the fix
of each.

The findings are given in Table 4 with the run or test that covers each fix.

.. list-table:: Table 4. Findings DR15 to DR17
   :header-rows: 1
   :widths: 6 8 24 24 22 16

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR15
     - high
     - ngspice 45 reads every section of the combined model library before it selects one, so
       each job spent about 8 s loading models for a transient of 2 s. Grouping loads in one
       deck stepped every copy at the fastest edge over the slowest window. The dfxtp_4 grid
       took 508 CPU-s against a budget of 2 CPU-min.
     - The corner's section is cut from the kit's file into build/models/PROCESS.lib.spice
       with absolute include paths, and every deck names that file. Each delay, slew, C_max
       and centre point is one copy in its own deck, with its own window and a step of at most
       a tenth of its own fastest edge (Architecture, 2.4 Device models, 4.3 Stimulus and
       state and 9.2 Budgets).
     - tests/test_kit.py runs one inverter deck on both model files and requires identical
       measures, and fails on the section name nokit. reports/throughput.md gives the CPU time
       of the C_max, grid and centre jobs by run.
     - built
   * - DR16
     - high
     - At ss_100C_1v60 the fixed window was short at 1.6 pF, a 32 ns edge in a 29.5 ns window.
       The job failed and no library was written for the corner.
     - A point whose edge does not complete inside its window is run again with the window
       doubled, at most three times, and fails only then, naming its deck (Architecture,
       4.3 Stimulus and state).
     - tests/test_delay.py runs a response slower than the first window, which succeeds on a
       rerun, and one slower than three doublings, which fails with the deck's name. A real
       dfxtp_4 point with a short first window needs two doublings, and each job result
       records its count. ``fortick characterise --corner ss_100C_1v60`` completes for dfxtp_4.
     - built
   * - DR17
     - medium
     - Charge over the full swing gives the same rise and fall capacitance by construction and
       read 6 to 20% above the kit's at every corner tried. The solver's receivers use these
       values.
     - Capacitance is the charge that flows while the pin moves between the slew thresholds,
       divided by that span, on each edge (Architecture, 4.7 Pin capacitance).
     - tests/test_capacitance.py reads a plain capacitor on both edges within 0.5% and an
       element with unlike edges in the right attributes. The pins bench compares every pin
       with a constant-current edge.
     - built

5 Review of the revised plan
============================

The plan revised after step 1 was read once more against the brief, in all three directions.
The reading found five faults, each with a failing case. DR22 is fixed in step 2, DR18, DR20 and
DR21 in step 4 with the constraint searches, and DR19 belongs to the driver model.

The findings are given in Table 5.

.. list-table:: Table 5. Findings DR18 to DR22
   :header-rows: 1
   :widths: 6 8 24 24 22 16

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR18
     - high
     - Lockstep decks mixed 10 ps and 1.5 ns slews, so every copy was stepped at 1.7 ps over
       the slowest window, and CI on two cores would pass 75 minutes from the constraints step
       on.
     - One lockstep deck a slew pair, and the constraint budget set again from the first
       measured pin (Architecture, 4.5 Constraints and Table 11).
     - reports/throughput.md, section 7, with the CPU of one pin by run and a CI time
       estimated for two cores from job CPU.
     - built in step 4. Each deck holds one slew pair, and its trials step at 0.14 times the
       output edge that its reference copies measured, which moved no setup or hold result by
       more than 0.16 ps from a step of 0.07 (Throughput, 8.2). CI on two cores is measured in
       reports/throughput.md.
   * - DR19
     - high
     - The bench sets of signoff/fortick.toml for cells outside the sample need driver models
       that live only in build/, so a clean CI clone could not run them.
     - Driver models are small files committed in liberty/models/ under the method digest, and
       the sample's are rebuilt in CI and compared (Architecture, 6.1 Driver model).
     - The benches of signoff/fortick.toml on a clean clone.
     - later step, on the pending list. Step 6.
   * - DR20
     - high
     - Constraint tables had no centre checks. Bilinear interpolation of a 3 by 3 hold table as
       curved as the kit's misses a smooth fit by 5 ps at one centre.
     - Constraint and pulse-width tables get centre checks and added breakpoints like delay
       tables (Architecture, 4.2 Grids). One point an axis is added a round, in the interval
       whose centres miss most, and a pulse table takes its points where the ramp-time floor
       meets the searched width.
     - The constraints bench at points off the grid in both axes and in the last interval, in
       both configurations.
     - built in step 4, and replaced in step 5b by the refinement of R3-1, which splits at
       geometric middles with up to five added points an axis. The arcs that still miss the
       whole bound at a centre are left out by name, as R3-1 gives.
   * - DR21
     - high
     - A hold trial with Q toggling at the clock edge failed the rule that Q must stay within
       10% of its rail, so no search could bracket.
     - Two trial forms, toggling and still, both searched where both exist, the larger
       written (Architecture, 4.5 Constraints).
     - tests/test_constraints.py judges trials of each form, with a runt pulse of 15% of vdd
       that fails and one of 5% that passes, push-outs just inside and past 10% on the 50% and
       the 90% delay, and the larger hold kept over both forms in both orders.
     - built in step 4
   * - DR22
     - medium
     - A change to the job runner changed the method digest, but the job key did not cover the
       runner, so ``make libraries`` reused every result and wrote old numbers under the new
       digest.
     - The job key holds the ngspice version and a digest of the job runner and log reader,
       fortick/jobs.py and fortick/spice.py (Architecture, 9.1 Jobs).
     - tests/test_log.py shows that a changed runner digest and a changed ngspice version each
       miss the cache.
     - built

6 Findings from measurement after step 5
========================================

The libraries of steps 2 to 5 were measured with OpenSTA, OpenROAD and Yosys, compared with
direct runs at points drawn off the grid, and profiled for CPU. The ten findings are R3-1 to
R3-10, and a reading of the plan revised for them added R3-11 to R3-15. Step 5a built R3-4,
R3-8, R3-11, R3-12 and R3-14. Step 5b built the grids and benches of R3-1 to R3-3, R3-13 and
R3-15, and step 5c built the Liberty of R3-5 to R3-7, R3-9 and R3-10.

The findings are given in Table 6.

.. list-table:: Table 6. Findings R3-1 to R3-15
   :header-rows: 1
   :widths: 6 8 24 24 22 16

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R3-1
     - high
     - With two added points at arithmetic middles, 14 of 60 unseen constraint pairs missed
       5% or 2 ps, every miss in the first interval of an axis.
     - Breakpoints at geometric middles until every centre is within half the bound, up to a
       measured count limit, and an arc over the whole bound at that limit left out by name
       (Architecture, 4.2 Grids).
     - tests/test_constraints.py splits the worst interval of each axis at its geometric
       middle in both orders, credits a miss to the axis along which a made-up table bends,
       stops at the limit, and marks an arc over the whole bound just past 1.0 and not just
       under it. The constraints bench samples every interval. The limit of five added points
       an axis and the grids that it gave are recorded in Fortick constraint grids, 2 and 3.
     - built in step 5b. After five added points an axis, eight arcs still miss the whole
       bound at a centre, by 1.02 to 1.81 times, and are left out and listed by name under
       arc:. Hold of D at tt_105C_1v62 ends at 0.78 and 0.86 and stays in, listed under
       centre:. The figures are those of the libraries of commit 75c3cf6, from
       ``make libraries`` at commit d4e94e3.
   * - R3-2
     - high
     - The constraints bench took no pair in the cell of both first intervals, so it passed
       every arc of R3-1.
     - Pairs in every interval of each axis at shares other than the middle (Architecture,
       8.2 Benches).
     - tests/test_bench_constraints.py runs the bench on a made-up table that bends only in its
       first cell, which fails at 1.44 of the bound, and on one that is bilinear there, which
       passes. The pairs cover every interval of 3 by 3, 5 by 7 and 7 by 5 indices at 0.3 and
       0.7 of the interval in log slew.
     - built in step 5b. The sign-off runs in the CI of commit 75c3cf6 give
       constraint_allowance 0.4325 for the sample and 0.5905 for the committed libraries, whose
       worst pair is min_pulse_width of CLK falling of dfxtp_4 at 174.7 ps and tt_025C_1v80.
   * - R3-3
     - high
     - The bench calls the characterisation's search, so dropping the same-table condition
       from ``outranked`` passed every test and gave setup 70 ps against a true 50 ps.
     - An offset sweep judged by code written apart from the search, and tests of
       ``outranked`` (Architecture, 8.2 Benches).
     - tests/test_constraints.py runs searches of one table to the end in lockstep with
       unequal boundaries in both orders, a later setup boundary beside two hold searches, and
       failed searches of the same table and of another. With the same-table condition
       dropped, three of these tests fail, in a run made while they were written and not kept
       as a fault. The offsets bench reads its own waveforms and places each boundary itself.
     - built in step 5b
   * - R3-4
     - high
     - Hold of D rise at 10 ps and 10 ps moved by 4.3 ps when the time from the clock's fall
       doubled from 0.63 ns, and no check saw it.
     - Settle times set by a doubling test, as the step was (Architecture, 4.5 Constraints).
     - ``fortick doubling`` at both corners on both sample cells, recorded in
       reports/throughput.md, section 9.
     - built in step 5a. The prepare pulse is high for at least 1 ns and the clock low for at
       least 2 ns before the capturing edge. Doubling the low phase moves the hold of D rise
       at 10 ps and 10 ps by at most 0.1 ps in the doubling run of Throughput, 9.1, Table 13. The moves over 0.1 ps that remain stand on the
       pending list with their figures.
   * - R3-5
     - high
     - OpenSTA's internal power of dfrtp_1 falls to 0 W with RESET_B held low, because the
       reset-state when strings name Q.
     - When strings name only the pins that the reachable state needs (Architecture,
       5 Liberty). A condition names every other input, and an output only where the inputs
       leave it open in the reachable states, so a group under a low RESET_B names no Q.
     - tests/test_sta_power.py runs report_power on one dfrtp_1 with D held at 1 and a 200 MHz
       clock, RESET_B at duty 0 and 1, at clock slews of 0.1 ns and 1.2 ns, in both
       committed libraries. Internal power must be the hand sum of the one CLK group that the
       held state meets, and leakage that of the two clock levels, within 1%. A copy of a
       library with Q put back into the reset conditions gives 0 W and fails.
       tests/test_cells.py and tests/test_committed_liberty.py check that the groups of each
       pin share no state and hold every state they bill.
     - built in step 5c. On the libraries of commit 75c3cf6 at tt_105C_1v62, OpenSTA gives
       12.03 uW at duty 0 and 7.128 uW at duty 1 at 0.1 ns, and the hand sums agree to within
       0.0001% at both corners and slews.
   * - R3-6
     - medium
     - Q's max_transition is 1.5 ns while its table reaches 1.500202 ns.
     - C_max set where the slower edge stays within default_max_transition (Architecture,
       4.2 Grids). C_max is the largest load run in its search whose slower edge at the
       largest input slew lies between 0.997 and 0.999 of the limit, so the table's corner
       entry is that run. The band's margin of 0.1% covers the C_max column's peak at a middle
       input slew, which the first run of this change measured at up to 0.02% over the
       largest input slew's entry (Throughput, 11).
     - tests/test_committed_liberty.py over every output of both libraries and the sample cut,
       and on a made-up table with an entry just past the limit in its first row and in its
       last. tests/test_grid.py checks the band just inside and just past each end, a
       column entry just past the limit, and the search on straight, bending and jumping slew
       curves.
     - built in step 5c. The largest transition entry of either library is 1497.3 ps, rise of
       dfxtp_4 at tt_105C_1v62, in the ``make libraries`` run at commit d4e94e3.
   * - R3-7
     - medium
     - 9 by 9 output power tables name the 7 by 7 template power_outputs_1.
     - Power templates named by size (Architecture, 5 Liberty), as power_inputs_1_7 and
       power_outputs_1_9_8. The header also carries the kit's define of
       violation_delay_degrade_pct.
     - tests/test_committed_liberty.py checks that every table of both libraries and the
       sample cut fits its template, the driver waveform template excepted as the kit has it,
       with made-up templates one row short and one column long, and that the define is the
       kit's.
     - built in step 5c
   * - R3-8
     - high
     - CI took 99.8 minutes on two cores against a limit of 60, with the D searches 54% of the
       sample's job CPU, the clear arc 17% and recovery and removal 13%.
     - Searches seeded from the committed library or a prediction, the CI sample at
       tt_105C_1v62 on the committed grid, a deck stop tied to the moved ramps, and the clear
       arc's centres in its slowest side states (Architecture, 4.4, 4.5, 9.2 and 9.3).
     - CI from a clean clone on two cores, ``taskset -c 0,1``, in reports/throughput.md,
       section 9.
     - built in step 5a. CI of commit c210d50 took 21.1 minutes on two cores, and the CI
       sample 21.0 CPU-min, with each seeded constraint family within its budget.
   * - R3-9
     - low
     - The energy bench's output points are the centres that the delay refinement checked.
     - Shares other than the middle (Architecture, 8.2 Benches). The output points lie at 0.3
       or 0.7 of their interval in log slew and the other share in log load, and the input
       slews at 0.3 or 0.7 in log slew. A point that meets a grid point or an arithmetic or
       geometric middle fails the bench.
     - tests/test_bench_energy.py checks the point list's intervals and shares on a made-up
       index, and tests/test_bench_constraints.py the refusal of a point at an arithmetic
       middle.
     - built in step 5c. In the CI of commit 75c3cf6 the worst point of the libraries is Q
       fall of dfxtp_4 at tt_025C_1v80, 0.836 ns and 398.0 fF, 59.07 fJ in the table against
       58.58 fJ direct, energy_allowance 0.166. That of the sample is Q fall of dfxtp_4 at
       tt_105C_1v62, 0.836 ns and 366.4 fF, 0.112.
   * - R3-10
     - low
     - Fortick's tt_025C_1v80 library shares the kit's library name, so OpenSTA warns when it
       reads both.
     - A use beside the kit's library, stated and tested (Architecture, 5 Liberty). Fortick's
       library is named fortick_sky130_fd_sc_hd__CORNER, and ``fortick beside`` writes the
       kit's library of the corner less Fortick's cells, since OpenSTA times a cell from the
       last library read that holds it. README, 9 says how the two are read.
     - tests/test_sta_beside.py reads that pair in OpenSTA in both orders and in OpenROAD with
       no warning, checks that the flop links to Fortick's library and the inverter to the
       kit's, and that the flop's delay is Fortick's table by hand lookup. With the whole kit
       library, OpenSTA must print no warning 1140 and warn 1111 only of the arcs that
       Fortick's header names as left out.
     - built in step 5c
   * - R3-11
     - high
     - The sample at tt_105C_1v62 alone fails sign-off while the locked sample limits name
       tt_025C_1v80 as well.
     - The locked sample limits name tt_105C_1v62 only, and [[rebuilt]] compares that corner
       (Architecture, 8.1 and 9.3).
     - ``signoff run signoff/sample.toml`` on the one-corner sample in CI. ``fortick sample``
       cuts only the corners of the locked sample limits, and tests/test_liberty.py flags a
       leftover cut of another corner.
     - built in step 5a
   * - R3-12
     - high
     - A stop half a phase after the searched edge ends a removal deck of dfrtp_1 before its
       RESET_B ramp ends.
     - The stop is the later of half a phase after the clock and a whole phase after the
       latest moved ramp, shown per family by a doubling run (Architecture, 4.5 Constraints).
     - tests/test_constraints.py sets the stop just each side of the change from one rule to
       the other. ``fortick doubling`` doubles the stop of every family at its 1.5 ns pair.
     - built in step 5a
   * - R3-13
     - high
     - Refining to the whole bound at centres leaves off-centre points up to twice the centre's
       error.
     - Refine to half the bound at centres (Architecture, 4.2 Grids).
     - tests/test_constraints.py counts a centre just past half the bound as a miss and one
       just inside as none. The constraints bench judges the arcs that stay in off the
       centres.
     - built in step 5b. Three arcs end between half and the whole bound and stand on the
       pending list under centre:.
   * - R3-14
     - medium
     - At 31.4 CPU-s a pair, 15 CPU-min a pin buys one added point an axis, and the six cells'
       sign-off adds about 14 minutes on two cores.
     - Budgets as pairs times the measured CPU a pair, CI at 30 minutes on two cores with two
       cells, and the six-cell projection from measured parts (Architecture, 9.2 Budgets).
     - reports/throughput.md, section 9.
     - built in step 5a for the CI sample and the projection. The budgets of the refined
       grids of step 5b, as pairs times the CPU a pair, are recorded in Fortick constraint grids,
       4 Cost and in Throughput, 10. CI of commit 75c3cf6 took 32.3 minutes on two cores,
       and the sign-off of the libraries and the six-cell projection are over their budgets,
       on the pending list (Throughput, 11.3 and 11.4).
   * - R3-15
     - high
     - A seeded sample, [[rebuilt]] and a bench that share the search's frame would all pass a
       frame that has not settled.
     - The offset sweep has its own deck with doubled settle times and stop (Architecture,
       8.2 Benches).
     - The offsets bench in both sign-off configurations. tests/test_bench_offsets.py checks
       its edges at doubled settle times, its crossing reader against a hand-made ramp and an
       RC delay against R times C times ln 2, and its pass rule just inside and just past
       each limit.
     - built in step 5b. In the CI of commit 75c3cf6 the bench placed every table at
       tt_025C_1v80 within 0.0001 ps, and hold_rising fall_constraint of D of both flops at
       tt_105C_1v62 0.75 ps below the table, over its 0.5 ps limit. Its spec row stands on the
       pending list beside plan:frame-settle.

7 Findings from measurement after step 5c
=========================================

The libraries of steps 5a to 5c were run through CI on two cores, compared with direct runs at
unseen points drawn at random, and read against their characterisation report, which gave
R4-1 and R4-2. A reading of the plan revised for them added R4-3 to R4-7. Step 5d builds R4-5
and R4-7, and step 5e the refinement of R4-1 to R4-4 and R4-6, whose parts stand on the
pending list under plan:constraint-budget-refinement until it lands.

The findings are given in Table 7.

.. list-table:: Table 7. Findings R4-1 to R4-7
   :header-rows: 1
   :widths: 6 8 24 24 22 16

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R4-1
     - high
     - With five added points an axis, eight arcs miss a centre by 1.02 to 1.81 times the
       bound and are left out, so OpenSTA has no setup check of D at either corner, no hold
       check at tt_025C_1v80 and no recovery check of dfrtp_1.
     - A budget of slew pairs a family instead of a count an axis (Architecture, 4.2 Grids).
     - Every arc of the libraries present again, in step 5e.
     - open until step 5e. The eight arcs stand on the pending list under arc:.
   * - R4-2
     - high
     - The worst centre of setup of D of dfxtp_4 at tt_105C_1v62 lies at a related slew of
       658 ps, which the related axis lacks while the constrained axis holds it.
     - The axis is chosen by direct searches at the middles of the worst cell's edges
       (Architecture, 4.2 Grids).
     - A test on a made-up surface that bends only along the related axis in one cell, in
       step 5e.
     - open until step 5e
   * - R4-3
     - high
     - A chord misses a curve that is straight in slew near the arithmetic middle of a wide
       interval, 2.66 times the bound at (1500 ps, 306.6 ps), while the geometric centres
       read 0.51.
     - Two probes a cell, at its geometric and its arithmetic centre (Architecture, 4.2
       Grids).
     - A test on a surface straight in slew with a bend inside a wide interval, in step 5e.
     - open until step 5e
   * - R4-4
     - high
     - A pulse width that meets its ramp floor inside an interval leaves a crease that the
       middles miss, 1.10 times the bound at 206 ps.
     - Both results kept at every point, and their crossing searched and added as a
       breakpoint (Architecture, 4.2 Grids).
     - A test on a pulse table with a floor crease inside an interval, in step 5e.
     - open until step 5e
   * - R4-5
     - high
     - At 4.7 CPU-s a seeded pair, grids of about 132 pairs take the sample to about 42
       CPU-min, and six cells' sign-off at 287 CPU-s a cell and corner take CI to about 60
       minutes on two cores before the net benches.
     - One job a seeded pair where the seed holds, and the budget of pairs a family set from
       the six-cell projection that ``fortick characterise --plan`` prints (Architecture, 4.5
       Constraints and 9.2 Budgets). The sign-off benches share their runs between the two
       configurations at the corner that both judge, and their first reference decks take
       their step from the Liberty's transition.
     - tests/test_seeded.py closes a seed 0.05 ps above the boundary in one job, finds the
       boundary from a seed 0.05 ps below it, 1 ps above and 1 ps below, keeps unequal setup
       and hold boundaries in both orders, spends the job where the estimate's step or phase
       falls short, and checks the estimate off the grid in both axes and in the last
       interval. tests/test_projection.py checks the projection against a hand sum and the
       budget just each side of the limit. CI on two cores and the projection are in
       Throughput, 12.
     - built in step 5d. In the CI of commit 449ec22 every seeded pair of the sample opened
       in one job, 1.17 jobs a pair, at 4.32 CPU-s a pair, no less than the three-job method
       of the same session. Three entries moved by more than 0.1 ps against the committed
       cut, on the pending list. The libraries' sign-off fell from 1292.8 to 640.9 CPU-s, and
       CI took 30.2 minutes on two cores. The budget of pairs is 30, and the six-cell projection
       at the 64 pairs of today's grids is 61.8 minutes, on the pending list (Throughput, 12).
   * - R4-6
     - medium
     - An arc kept between half and the whole bound at its centres can miss the whole bound
       off them, so the constraints bench would fail on every landing.
     - An arc whose worst probe exceeds half the bound at the budget is left out and listed by
       name (Architecture, 4.2 Grids).
     - The pending screen's refusal of a centre row and the constraints bench on every
       landing, in step 5e.
     - open until step 5e. Three arcs stand on the pending list under centre:.
   * - R4-7
     - low
     - A 12 by 11 grid with centres and edge middles is 483 searches, 93 to 120 CPU-min for
       one constrained pin at one corner, and its rounds run one after another.
     - The make libraries row restated from the formula with the rounds' serial depth,
       printed by ``--plan`` (Architecture, 9.2 Budgets).
     - tests/test_projection.py counts the searches, rounds and serial depth of a 4 by 4 grid,
       of 5 by 4 and 4 by 5, and of a pulse table by hand. The make libraries run of step 5e
       is to be recorded in Throughput.
     - built in step 5d. At the budget of 30 pairs ``--plan`` prints a 5 by 5 family of 97
       searches in 4 rounds, 0.3 to 0.4 CPU-h, with a serial depth of 165 jobs.
