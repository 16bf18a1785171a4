=============
Design review
=============

*Design review of the TERSE architecture* records four rounds of findings on the plan
(*TERSE architecture*) and the changes they made to it. The first round, before any code, found R1 to R13. The second round re-read the plan
against the specification and found R14 to R17, which were checked against the plan by
reading only, because each concerns a part that is not built yet. The third round
(grids between points, netlist flavour) found R18 to R23. R24 and R25 were found
while the toolkit was being built. A fourth round (the kit corners, the cost of a
corner, the enable and scan flops) found R26 to R30. R31 was found while edfxtp_1
was built, and R32 by a second simulation with its own decks, which took the lead R31
had set for one cell to every flop. A fifth round (release 2's anchors and the
deck-timing rule) found R33 to R37. R38 was found when the deck-timing check was run on
edfxtp_1 at tt_025C_1v80, and a sixth round read the plan's answer to it (the envelope
over the cell's histories) and found R39 to R43.

For each finding the table below gives the failing case, its severity, the fix and
what covers it. A finding is covered when the named test or run exists and covers the
failing case in full. Otherwise it is open, and the table names the row of
``signoff/pending`` that stands for it until it is covered. Where part of an open
finding is already built, the tests of that part are named after the row. The rules
that an open finding asks for are written into its pending row, so that the part is
built with them.

The severity is high where the failing case lets a wrong or optimistic library reach
STA, medium where it loses a run or overruns a budget, and low where it is a usability
problem.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dfxtp_1 setup_rising at (0.01, 0.01) ns, tt_025C_1v80. The bracketing round must
       contain an offset where capture fails, and a Q that settled to the wrong value
       failed the whole job, so no constraint could ever be written.
     - medium
     - Each analysis has an outcome (captured, failed or held) in
       ``measure/outcome.py``, and only simulator faults fail a job. The search sorts
       its points by offset, uses the last crossing and fails by name on a pass beyond
       a fail or on two crossings of 1.05.
     - ``tests/test_search.py::test_failed_capture_inside_first_bracket_still_ends``
       (three cases whose first bracket ends on a failed capture). The CI sample's 36
       searches of dfxtp_1 each bracket a failed capture, as the bare boundary
       columns of the committed run ``20261220T041545Z-eba56a1b`` show.
   * - R2
     - edfxtp_1 DE setup_rising fall_constraint and hold_rising rise_constraint under
       ``when`` "D&!Q" and "!D&Q" leave Q where it was, and so do the sdfxtp_1 SCE cases
       with D = SCD. There is no output edge for the pushout criterion to measure.
     - medium
     - Every (pin, edge, ``when``) case names its criterion in ``cells/<cell>.toml``,
       either pushout or glitch (Q's peak excursion reaches 10 % of the supply).
       ``cells.load`` fails a constraint that names none, and ``characterize`` refuses
       glitch until it is built.
     - Open: ``terse:cell:sky130_fd_sc_hd__edfxtp_1`` and
       ``terse:cell:sky130_fd_sc_hd__sdfxtp_1``, whose tables are not built.
       edfxtp_1's cases are: its four DE cases take their criterion from the cell's
       ``next_state`` (``characterize.flop_case``), so setup with DE rising and hold
       with DE falling let Q toggle (pushout), and setup with DE falling and hold with
       DE rising must leave Q standing (glitch), under each of ``when`` "D&!Q" and
       "!D&Q". ``tests/test_enable_flop.py`` checks each case's criterion and refuses
       the other one, a condition that cannot hold at the measured edge, and a first
       edge that stores nothing. The glitch
       criterion is built (``measure/glitch.py`` and ``search.Glitch``) and decides
       dfrtp_4's removal, where Q must stay low, and dlxtp_1's hold, where Q must keep
       the stored value after GATE closes. It is covered by
       ``tests/test_glitch.py`` (9.9 and 10.1 % of the supply on either side of the
       limit, unequal upward and downward pulses in both orders, an output that never
       moves failing the search by name) and by
       ``tests/test_second_simulation_dfrtp_4.py``, where Q stands at the written
       removal and flips 0.5 ps short of it, and by
       ``tests/test_second_simulation_dlxtp_1.py``, where Q stands at the written holds
       and is disturbed 0.5 ps short of them (the fall hold's excursion is a listed
       miss, ``terse:miss:hold_falling_fall_excursion_step``). ``tests/test_clear_arc.py``
       and ``tests/test_latch.py`` refuse a case whose criterion does not fit what Q does, and the criterion check is covered by
       ``tests/test_kit.py::test_constraint_without_criterion_fails``.
   * - R3
     - dfrtp_4 recovery_rising at a slow CLK. While CLK is low the master takes D
       whatever RESET_B does, so the 1.05 crossing lies after the edge. A search on the
       "before" side never brackets it, and fits of log(value) give NaN.
     - medium
     - Every constraint is a signed offset, and the bracket grows on both sides of the
       edge (``measure/search.py``). Constraint surfaces fit the value, not its log.
     - Open: ``terse:scale``. Flop setup and hold are covered
       by ``tests/test_search.py`` (a root at -37 ps, and roots at +700 and -700 ps
       found by widening) and by ``tests/test_second_simulation.py``, where
       ``test_negative_hold_found_and_confirmed`` finds a negative hold at the first
       grid point and ``test_pushout_at_written_value`` simulates it again at its
       written value. dfrtp_4's recovery is covered by
       ``tests/test_second_simulation_dfrtp_4.py``: at the first grid point it is
       negative (RESET_B released after the CLK edge), and CLK->Q at the written value
       is 1.05 x nominal within 0.5 %. dlxtp_1's setup_falling and hold_falling are
       signed offsets from GATE's closing edge. In the library of run
       ``20261220T230915Z-8da520e3`` its holds at the first grid point are -194.5 and
       -24.7 ps (rise, fall) and its setups take both signs across the table (down to
       -370.8 ps at GATE 1.5 ns, D 0.01 ns). ``tests/test_second_simulation_dlxtp_1.py``
       simulates the written setups and holds again at the first grid point.
   * - R4
     - ``terse merge`` of ss with ff, or the anchors of the per-entry fit. dfxtp_1's
       last load is 0.162 pF at tt_025C_1v80, 0.216 pF at ff_n40C_1v95 and 0.346 pF at
       ss_100C_1v60, and ss slews reach 5 to 10 ns.
     - medium
     - One grid per cell for every corner, written once into ``cells/<cell>.toml`` by
       ``terse grid`` (the kit's tt points, extended, with points added where the
       between-point bound needs them). The kit corners are chosen with the tt slew
       span (ss_n40C_1v76 in place of ss_100C_1v60), and merge fails on unequal grids.
     - Open: ``terse:grid:extension`` and ``terse:merge``. The one grid is covered by
       ``tests/test_kit.py::test_grid_holds_kit_tt_index_points``.
   * - R5
     - A max library merged from tt_n40C_1v62 and tt_125C_1v80 matches no single
       corner, so signoff's arcs check would fail it, and a missed delay cannot be
       pending.
     - medium
     - The pair stands under a ``tool:`` row in ``signoff/pending``. OpenSTA's
       ``read_liberty -min/-max``, Yosys and an entry-by-entry check against the
       sources stand in.
     - Open: ``terse:merge:signoff``.
   * - R6
     - Signoff checks that the cell works 5 % beyond a table's setup and is disturbed
       30 % short of it. A 10 % glitch criterion for hold may count as "not disturbed"
       under signoff's half-swing rule.
     - medium
     - The first signoff run of the CI sample decides. Where an item fails on its
       definition, ``[models] differs`` names the criterion, and signoff still checks
       that the value is long enough.
     - Covered for dfxtp_1 and dfrtp_4. For the pushout criterion, the four setup and
       hold items of dfxtp_1 pass signoff's test on the committed library of run
       ``20261220T041545Z-eba56a1b`` (``signoff run signoff/hd_seq.toml --only arcs``,
       signoff 1.6c). The first signoff run of the glitch criterion (dfrtp_4's removal
       on a library of the kit grid, searched after a CLK pulse in reset only) failed:
       at 5 % beyond the table's 347.3 ps (CLK 10 ps, RESET_B 500 ps) Q flipped.
       Simulation showed why. signoff starts from the DC point, where two floating stack
       nodes of the master sit near 0 V instead of near 1 V. From there Q flipped at
       364.7 ps with signoff's solver options and with ngspice's defaults, at signoff's
       time step and at 1 ps, and at a 1 ps step the flip boundary lay between 400 and
       450 ps. After a CLK pulse in reset the same deck left Q standing. Both
       histories are now searched and the larger value kept, and on the library of run
       ``20261220T193207Z-9c71ee62`` dfrtp_4's setup, hold, recovery and removal items
       all pass, so no ``[models] differs`` is needed. dlxtp_1's hold, also decided by
       the glitch criterion, and its setup pass signoff's test on the library of run
       ``20261220T230915Z-8da520e3``, so the latch needs none either.
   * - R7
     - CLK->Q rise keeps one sign over 1.40 to 1.95 V, so a single brentq raises. Near
       1.7 V the fall slope is negative cold and positive hot, which is a band and not
       a point, and constraint slopes are near the search noise.
     - medium
     - Slopes at -40 and at 125 C, ``flat`` below a resolution, a scan of the supply
       grid with brentq in each bracket, and "no change" as a valid answer. Direct
       checks run only where the change is at least twice the resolution.
     - Open: ``terse:inversion``.
   * - R8
     - 42 constraint tables of 9 entries make 378 searches a corner. At about 36
       transients each and one deck a round a table, a corner costs about 2.3 CPU-h
       and 17 corners about 39 CPU-h (4.9 h on 8 cores).
     - medium
     - Warm starts (nearest corner or neighbouring entry, 20 ps either side), K = 6,
       all searches of a cell in one deck a round, decks of at least 20 analyses, and a
       budget of 25 CPU-min a corner (goal 15).
     - Open: ``terse:review:R8``. The search looks for the 1.05 point only (the bare
       boundary only where a study or test asks), starts refined points from their
       interpolated neighbours, and puts no more decks in a batch than workers. From an
       empty cache on the refined grids with the flop deck's 1 ns lead of R32 (run
       ``20261221T094552Z-8da520e3``, which shared the machine with other ngspice work
       for 52 of its 81 minutes), dfxtp_1 took 65.1 ngspice CPU-min at 12.1 transients
       an entry (157 entries), dfrtp_4 263.9 CPU-min at 21.1 (292 entries, each
       recovery and removal entry searched under two histories) and dlxtp_1 50.0
       CPU-min at 16.6 (120 entries), 379.0 CPU-min in all. dlxtp_1's decks did not
       change and took 44.1 CPU-min alone before (run ``20261220T223804Z-83a33082``),
       so sharing the machine adds about 13 %. The three cells are over the five-cell
       budget, and dfrtp_4 overruns 20 transients an entry. The cold run's summary is
       ``reports/cold-build-tt_025C_1v80.summary.txt``, and the library beside it was
       written again from the cache (run ``20261221T111149Z-8da520e3``).
       ``tests/test_search.py`` holds the cost cases.
   * - R9
     - Every configuration whole plus four faults that each re-run arcs on a copy
       (about 16 min each) comes to about 93 min on 2 cores. A fault that changes the
       search would re-characterise from an empty cache.
     - medium
     - Faults are narrow (their own second-simulation tests, or one arcs item). A
       fault build re-searches one table or re-runs ``terse scale`` only, and CI's
       budget is measured on 2 cores.
     - Open: ``terse:review:R9``. ``.ci/run`` prints its time, and only hd_seq at one
       corner runs today. Clean clones pinned to 2 cores (``taskset -c 0,1``), each
       beside other ngspice work on the other cores, passed in 3365 s (31fc714, before
       the CI sample ran first), 2969 s (77dccd2, CI sample 1671 s), 2748 s (b40bd78,
       CI sample 1507 s), 2812 s (1c98ec9, CI sample 1536 s, tests 913 s, faults
       210 s) and 1729 s (80f21b7, CI sample 937 s, tests 565 s, faults 114 s, beside
       one deck-timing run of five processes); one of 3a8424c beside a between-point check on the six other cores took
       3716 s, because this machine's eight cores slow each other. The CI sample
       runs first, and the tests and the faults run on its cache. The three planted
       faults of ``signoff/hd_seq.toml`` each run ``tests/test_second_simulation.py``
       only.
   * - R10
     - Accepting 1.05 x nominal within 0.5 % allows 3 to 10 ps of offset where the
       pushout curve is flat, and an exactly determined 9-term fit on 9 anchors carries
       that noise to the unseen corners.
     - high
     - Searches end on a 0.25 ps bracket whose ends straddle the criterion, with the
       value from brentq on a PCHIP interpolant. The max time step keeps the crossing
       error under 0.1 ps. Surfaces have fewer coefficients than anchors and are chosen
       by leave-one-out error on the anchors.
     - Open: ``terse:scale`` (the surface fit). Searches and time steps are covered by
       ``tests/test_search.py`` (every final bracket at most 0.25 ps wide and
       straddling the root) and ``tests/test_time_step.py``, which halves the max step
       on the fastest edge and sees every crossing move by less than 0.1 ps.
   * - R11
     - About 160 kB a raw file and about 14,000 analyses a corner make 2.2 GB a corner
       and about 38 GB for 17 corners, and ``build/`` was copied into each fault copy.
     - medium
     - The cache is kept in ``$TERSE_CACHE`` outside the project and holds float32
       probed vectors only. Entries are written under a temporary name and renamed, and
       ``terse cache --max-gb`` evicts the oldest.
     - ``tests/test_cache.py``.
   * - R12
     - A bare regex tokenizer took 2.0 s on the 12.8 MB file, so a fixed 1.5 s target
       would fail. Round-tripping all 395 MB of shipped Liberty would cost about 5 min
       of every CI run.
     - medium
     - Speed is a benchmark against OpenSTA's read of the same file, not an assertion.
       CI round-trips the tt hd library, one hdll library and every written library,
       and ``make test-full`` round-trips the whole corpus into a report.
     - ``tests/test_liberty_parse.py`` round-trips the kit's tt hd library and one hdll
       library, ``tests/test_libraries_roundtrip.py`` every committed library, and
       ``.ci/run`` the CI sample's library. ``reports/roundtrip.md`` holds the corpus
       run ``20261220T073807Z-41d42daf`` of ``make test-full`` (21 of 21 files equal)
       and the benchmark run ``20261220T073925Z-6be03e9b`` of ``make bench`` (TERSE
       1.16 s against OpenSTA's 0.83 s of process CPU, a ratio of 1.39).
   * - R13
     - A PDK update keeps the model path, so old results are served, and an
       interrupted write leaves a half entry.
     - high
     - The key holds the ngspice version line, the model file's path, the section and
       the sha256 of every model file the section includes. Entries are written under
       a temporary name and renamed.
     - ``tests/test_cache.py`` (``test_key_changes_with_each_part``,
       ``test_interrupted_write_leaves_no_entry`` and the damaged-entry tests).
   * - R14
     - tt_n40C_1v80 and tt_125C_1v80 are both unseen (direct) and mission (scaled)
       corners. Both flows wrote ``libraries/<corner>/`` under one library name, so
       the scaled file could replace the direct one, and the unseen test would compare
       it with itself at 0 % error.
     - high
     - Scaled libraries go to ``libraries/scaled/<corner>/`` with the method in the
       library name and header, and the unseen test fails when a header names the wrong
       method.
     - Open: ``terse:scale``.
   * - R15
     - ``terse scale ss_n40C_1v60`` lies inside the tt anchors' supply and temperature
       spans, so it was neither refused nor labelled, and it wrote typical silicon under
       an ss name. Setup analysis with it is optimistic.
     - high
     - Each process is fitted from anchors of that process only, and a process with no
       anchors is refused. A test asks for ss_n40C_1v60 and expects the error.
     - Open: ``terse:scale``.
   * - R16
     - Keeping the basis that passes at the unseen corners lets the unseen gate score
       its own choice. No unseen corner lay at 1.62 V, where three mission corners are,
       so a 50 ps setup error there would pass signoff's rough constraint test.
     - high
     - The basis is chosen by leave-one-out error on the anchors alone, and
       tt_n40C_1v62 joins the unseen set under the same bounds.
     - Open: ``terse:scale`` and ``terse:corner:unseen_set``.
   * - R17
     - D has 1.6 fF in a.lib and 1.8 fF in b.lib. A merge that keeps a.lib's pins
       writes 1.6 fF into the max library, so every driver of D looks faster than in
       b.lib.
     - high
     - The largest capacitance, rise_capacitance and fall_capacitance go into the max
       library and the smallest into the min library, checked in both orders of the
       inputs.
     - Open: ``terse:merge``.
   * - R18
     - tt_025C_1v80 is a kit corner and an unseen corner. Plain and extracted libraries
       of it would share one path and one name, so one would replace the other, and
       either hd_seq's arcs fail on the extracted tables or the unseen median is 21.4 %
       against 10 %.
     - high
     - The flavour is part of the library name, the folder and the header comment. A
       plain-netlist library is named ``terse_sky130_fd_sc_hd_seq_plain__CORNER`` and
       written to ``OUT/plain/CORNER/``, and the extracted one keeps
       ``terse_sky130_fd_sc_hd_seq__CORNER`` in ``OUT/CORNER/``. The unseen test fails
       on a header that names the wrong method or flavour.
     - Open: ``terse:corner:unseen_set`` (the unseen test). Direct libraries are
       covered by ``tests/test_netlist.py::test_names_and_folders_by_flavour`` and
       ``test_header_comment_names_flavour``.
   * - R19
     - dfxtp_1's setup fall has its cliff between CLK 1.1 and 1.2 ns at tt on the
       plain netlist. Points chosen once at 1.40 V and -40 C miss it, and the tt table
       stays up to 97 ps off.
     - high
     - Before a table's grid is frozen, its cliff is bracketed at every direct corner
       where it shows, and the bracket ends join that table's axes. Each corner's
       related-pin ``max_transition`` comes from its own bracket where the bound cannot
       otherwise hold.
     - Open: ``terse:grid:extension``. At tt on the extracted netlist the refinement
       found no cliff in any of dfxtp_1's four constraint tables, and sweeps of setup
       fall at D 0.01 ns along CLK's transition at 1.60, 1.80 and 1.95 V found none
       either (``reports/grid-dfxtp_1-tt_025C_1v80.md``, section "Cliffs across
       supply"). Cliff location by bisection is covered by
       ``tests/test_between.py::test_cliff_located_by_bisection`` and
       ``test_steep_slope_is_not_a_cliff``.
   * - R20
     - tt_125C_1v62 is only scaled. An entry on the wrong side of the cliff is about
       100 ps off and still passes signoff's rough test, because the cell captures at
       -5 ps.
     - high
     - The cliff's slew is measured at all nine anchors. At each mission corner, every
       table that shows a cliff at any anchor is searched directly and compared with
       the scaled value (5 ps).
     - Open: ``terse:corner:mission``.
   * - R21
     - A corner has 33 constraint tables. Refining the shared template to 5x5 gives
       about 833 entries and 30,000 transients a corner at 36 each, about 50 CPU-h for
       20 direct corners against 7, and CI over 60 min on 2 cores.
     - medium
     - Each table has its own axes, and points are added only in its failing
       intervals. A search costs at most 20 transients an entry, the budgets are
       restated from the grid study's counts, and the CI sample stays one cell at one
       corner.
     - Open: ``terse:review:R8`` and ``terse:review:R9``. Each constraint table has
       its own axes in ``cells/<cell>.toml`` and in its Liberty group
       (``tests/test_grid_axes.py``), and ``terse grid --refine`` adds points only in
       the failing intervals of that table (``tests/test_between.py``). On the tt
       library rebuilt with the 1 ns flop lead, dfxtp_1's four tables hold 5 ps at all
       375 probes between grid points (run ``20261221T111300Z-0c70ee7f``) at 12.1
       transients an entry, dfrtp_4's six at all 716 (run
       ``20261221T111300Z-90ffcfea``) at 21.1, and dlxtp_1's four at all 276 (run
       ``20261221T111300Z-40d607c0``) at 16.6.
   * - R22
     - tt lowers CLK's ``max_transition`` or leaves a table out, and a scaled corner
       does not. Merge then either fails on unequal arcs or keeps the wider limit,
       claiming the range that tt gave up.
     - high
     - Each pin's ``max_transition`` and ``max_capacitance`` are the smallest of the
       inputs in both outputs. A table that any input lacks is left out of both outputs
       and listed, and both orders of the inputs are tested.
     - Open: ``terse:merge``.
   * - R23
     - The kit's plain netlists carry no diffusion areas and no wiring capacitance. On
       them dfxtp_1's delay and slew tables are 35.22 % from the kit's at ss_n40C_1v76
       (bound 25 %) and fast at every kit corner (bias -15 to -35 %). The falling setup
       at D 0.01 ns jumps +99.87 ps between CLK 1.1 and 1.2 ns, so the interpolated
       table is up to about 97 ps off.
     - high
     - Every shipped library is characterised on the extracted netlist
       (``--netlist extracted``, the default, and ``parasitics = "c"`` in
       ``signoff/hd_seq.limits.toml``) and held to 10 %. The plain netlist stays a study under
       its own name.
     - ``reports/plain-netlist.md``, run ``20261220T043633Z-dfb32dfd``. The extracted
       netlist is 5.06, 4.29 and 4.93 % from the kit at tt_025C_1v80, tt_100C_1v80 and
       ss_n40C_1v76, and its setup falls smoothly from 17.87 to -51.65 ps over CLK 0.5
       to 1.5 ns with no step larger than 11.71 ps. ``reports/pushout-dfxtp_1.md``, run
       ``20261220T041809Z-2cf46e42``, shows the extracted 1.05 point at CLK 1.5 ns
       (-51.65 ps) 21.40 ps above the bare boundary. Signoff's reference check holds
       every shipped library to 10 % in CI (5.06 % on the library of run
       ``20261220T041545Z-eba56a1b``). ff_n40C_1v95 misses in both flavours (16.71 %
       extracted) and stays open under ``hd_seq:liberty:ff_n40C_1v95/present``.
   * - R24
     - The Liberty reader refused syntax that OpenSTA's ``read_liberty`` takes without
       complaint: a simple attribute ended by a newline instead of ``;``, a complex
       attribute with no ``;``, and unquoted numbers and words as complex-attribute
       arguments (``values (0);``, ``index_1 (1.0, 2.0);``). A toolkit that subsets and
       merges libraries could not read what the timer reads.
     - low
     - The reader accepts every such construct and keeps its values and order. Garbled
       input still fails with file:line:col.
     - ``tests/test_liberty_field.py``: six case files in
       ``tests/cases/liberty/field/``, each read by OpenSTA without a message, parsed,
       written, read again equal and read by OpenSTA again, with area and pin
       capacitance compared with OpenSTA's. ``tests/test_liberty_parse.py`` keeps the
       garbled cases (unterminated string, missing ``}`` at the end of the file, a word
       in a numeric table, a row count or length unequal to the indices).
   * - R25
     - ``terse characterize --corner tt_025C_9v99`` simulated at 9.99 V for a minute and
       ended in a Python traceback.
     - low
     - A corner outside the supply and temperature range documented in the README is
       refused before any simulation. A measurement or search error ends in one line
       that names the cell, arc and point, with exit status 1.
     - ``tests/test_cli.py``: the tt_025C_9v99 corner and a corner just outside each
       bound are refused before the runner starts, a corner on each bound reaches it,
       and a measurement, search or simulation error prints one line naming the cell,
       arc and point with exit status 1. ``tests/test_kit.py`` checks that the README's
       range table agrees with ``src/terse/kit.py``.
   * - R26
     - The five cells have 42 constraint tables (dfxtp_1 4, dfrtp_4 6, dlxtp_1 4,
       edfxtp_1 12, sdfxtp_1 16), about 1,650 entries at dfxtp_1's 39 a table.
       At 12.2 transients an entry and 1.17 s a transient, a cold corner costs about
       393 CPU-min against a budget of 150. A warm round 0 of 4 offsets over 6 ps needs
       a guided round after it (``terse between`` measured 7.6 transients a search), a
       full between-point check costs about 18 transients an entry (about 9.8 CPU-h a
       corner), and the work for the second kit corner would take about 7 h on 2 cores.
     - medium
     - The budgets are restated from these counts at a 3 ps max step: a cold corner of
       five cells at most 240 CPU-min (goal 120) and a warm one at most 90 (goal 45).
       A warm round 0 is two offsets around the neighbour corner's value, shifted by a
       table-wide ratio taken from a few pilot entries. The full between-point check
       runs only where axes are refined, with a fixed sample at every other corner.
       The max step of the constraint decks is set by halving, as in R10.
     - The time step is covered. Each deck's max step is the largest of 1, 1.25, 1.5
       and 2 ps at which halving it moves every crossing by less than 0.1 ps
       (``tests/test_time_step.py``, on a constraint deck and on one arc of each delay
       deck). The constraint decks keep 1 ps. On dfxtp_1's hold of rising D at the
       grid's first point, halving 1.25 ps moves Q's crossing by 0.085 ps at the
       written hold and by 0.132 ps 1 ps past it, a point the search also reads, and
       halving 3 ps moves them by 0.366 and 0.821 ps. The step moves CLK->Q near the
       hold, although the constraint value itself moves far less because the nominal
       delay moves with it. The delay decks go from 1 to 1.5 ps, where the largest move
       is 0.087 ps (edfxtp_1's cell_fall), and 2 ps moves dfrtp_4's clear arc by 0.120
       ps. These figures come from step scans run with the deck runner of
       ``src/terse/characterize.py`` and not kept as a report. The budgets stay open:
       ``terse:review:R8``.
   * - R27
     - CI builds dfxtp_1 alone, but the committed tt library holds dfxtp_1 and dfrtp_4.
       Signoff's rebuilt check compares the group lists and fails, so CI is red, and
       rebuilding all five cells in CI would take about 3 h on 2 cores.
     - medium
     - ``make lib`` also writes a one-cell CI view of the sample cell from the same run
       into ``libraries/ci/<corner>/``, outside every ``[[corner]]`` library.
       ``[[rebuilt]]`` names the view, and a test checks that it equals that cell of
       the shipped library.
     - ``tests/test_ci_view.py`` and the ``[[rebuilt]]`` entry of
       ``signoff/hd_seq.toml`` that names ``libraries/ci/tt_025C_1v80/``.
   * - R28
     - The ff figures are the plain-netlist study's medians, and the study gives its
       own within and misses verdicts, although the comparison with the kit's tables
       is signoff's ``reference`` check.
     - medium
     - The kit-corner comparisons (ff in both flavours, and the plain-netlist study)
       run signoff on a study configuration with ``--only reference`` and read their
       figures from its report.json. The study keeps no verdict of its own. The plain
       flavour is no remedy at ff, because its 15 to 35 % speed would cancel the ff
       models' slowness by accident (kit cells: plain 10.2 %, extracted 19.6 %).
     - Open: ``terse:review:R28``. The ff figure of R23 and of
       ``hd_seq:liberty:ff_n40C_1v95/present`` still comes from the study
       (``reports/plain-netlist.md``).
   * - R29
     - The runner answers every analysis from the cache before dispatch. With CI's
       shared test cache, the second of the local and Dask runs simulates nothing and
       compares the cache with itself, so a job that cannot be pickled still passes.
     - medium
     - Each run starts from its own empty cache. The test asserts that every analysis
       was simulated and that the decks ran in the cluster's worker processes, and a
       worker killed in the middle of a deck fails its job by name.
     - Open: ``terse:review:R29``.
   * - R30
     - tt_100C_1v80 warm-starts from tt_025C_1v80 by a fixed map. A missing or garbled
       neighbour library was to fall back to a cold start, so a damaged committed
       library would be accepted and the rebuild would follow another search path.
     - medium
     - A missing or garbled neighbour library, table or entry fails the build and is
       named in the message. A cold start is made only with an explicit ``--cold`` and
       is recorded in the library header. A test removes one table of the neighbour
       and expects the failure.
     - Open: ``terse:review:R30``.
   * - R31
     - edfxtp_1 hold_rising of D at CLK 0.01 ns, D 0.224375 ns, tt_025C_1v80. A hold
       deck sets D's level before the measured edge 0.3 ns ahead of it, and edfxtp_1's
       D reaches the master through the DE mux, so its own setup of a falling D comes
       near 0.3 ns. The nominal CLK->Q of Q falling was 388.6 ps against 325.4 ps in
       the setup deck (a scan with the constraint runner of
       ``src/terse/characterize.py``, not kept as a report), and the hold search met
       two crossings of 1.05 x nominal (a capture at -40 ps below a failure at -10 ps)
       and stopped the refinement.
     - high
     - The lead is no longer a choice of the cell description. Every flop takes the
       flop deck's lead, set by the rule of R32 (1 ns at tt_025C_1v80, where
       edfxtp_1's two nominals agree within 0.03 ps).
     - The rule of R32 and its tests. ``tests/test_lead.py`` still compares the setup
       and the hold deck's nominal of each Q edge of every flop within 1 ps, and a
       description that sets ``constraint_lead`` is refused.
   * - R32
     - dfxtp_1 and dfrtp_4 hold_rising rise_constraint at CLK 0.01 ns, D 0.01 ns,
       tt_025C_1v80. The hold deck moved D to the captured level 0.3 ns before the
       measured edge, so each hold case was also a setup of 0.3 ns. A second
       simulation with its own decks gave -17.63 / -28.36 / -30.05 / -29.98 ps for
       dfxtp_1 with leads of 0.3 / 0.5 / 1 / 2 ns, and -21.56 / -34.12 / -36.28 /
       -36.20 ps for dfrtp_4, against -17.39 and -21.0 ps in the library. R31's
       comparison of nominals agreed within 0.5 ps and could not see it. At
       tt_n40C_1v40 the 0.3 ns lead failed outright (no capture with the data edge
       1517 ps from the clock).
     - high
     - Every free time of a constraint deck (lead, nominal margin, settle time) is
       long enough that doubling it moves no constraint value by more than the
       search's bracket, 0.25 ps. ``terse deck-timing`` checks this at the first and
       the slowest point of every constraint table, at tt_025C_1v80 and at
       tt_n40C_1v40, into ``reports/deck-timing-<corner>.md``. At tt the flop deck's
       lead is 1 ns, and the latch and asynchronous decks keep 0.3 ns. The tt library
       is rebuilt from an empty cache with it.
     - Covered at tt_025C_1v80: ``tests/test_deck_timing.py`` (a move just past
       0.25 ps in both signs, a table or point missing, a garbled line, another
       corner's or another timing's report, and the committed tt report against the
       cells of the tt library, run ``20261221T220117Z-6f170f92``, whose searches
       of dfxtp_1, dfrtp_4 and dlxtp_1 with the flop deck's clocked history are
       those of run ``20261221T092706Z-dc18962c``, read back from its cache);
       ``tests/test_lead.py`` (dfxtp_1's hold rise at 1 and 2 ns within 0.25 ps, and
       0.3 ns refused by the rule); the hold second simulations of dfxtp_1 and dfrtp_4
       (``test_written_hold_rise_against_twice_the_lead``). The doubling rule on
       the lead became R39's rule on two doublings. Open at tt_n40C_1v40, where the
       old rule missed at 5 of 28 points (run ``20261221T100056Z-7eef119f``). Under
       R39 to R43 the first report (run ``20261222T114642Z-a6e380fb``) had the
       latch's rows alone, the flops' searches having stopped where the carry started
       1 ns into a deck whose Q had not settled (the carry now starts one lead L in),
       where a 500 ps state-setting pulse left edfxtp_1's Q at the DC point's level
       (the pulse is 1.5 ns there now) and where carries of 4 s ran into the measured
       edges then placed at 1 s (they now lie at twice a carry's age past 1 s). In run
       ``20261222T194311Z-a6e380fb`` the 4 ns lead holds for dfxtp_1 and dfrtp_4 and
       is the shortest; doubling the margin moves dfxtp_1's setup of rising D at the
       first point by -0.459 ps. A search that fails with gmin / 10 now stands as its
       point's miss, so edfxtp_1 has rows there too (run
       ``20261222T211041Z-a6e380fb``): its 4 ns lead holds, and doubling the 6 ns
       settle time moves its glitch tables by +0.429 to +1.500 ps at 8 points:
       ``terse:miss:deck_timing_tt_n40C_1v40``,
       ``terse:miss:deck_timing_edfxtp_1_tt_n40C_1v40``.
       Open for edfxtp_1 at tt (R39): ``terse:miss:deck_timing_edfxtp_1_tt_025C_1v80``.
   * - R33
     - Anchors at 1.40, 1.60 and 1.95 V only. Every basis passes exactly through the
       three supplies at each temperature, so leave-one-out at the anchors cannot
       choose the supply variable; on dfxtp_1's forecast the pick in 1/vdd missed 5 ps
       at unseen corners by up to 9.1 ps (7 of 84 values).
     - high
     - Twelve anchors, 1.80 V added; V0 and the degree chosen by leave-one-out median.
     - Open: ``terse:scale``, whose row carries the rule.
   * - R34
     - dfxtp_1 setup_rising fall_constraint at (0.01, 0.01) ns is 384.44 / 305.91 /
       235.89 ps at 1.40 V and -40 / 25 / 125 C. The picked basis is 8.07 ps low at
       tt_n40C_1v40 and 13.11 ps high at tt_025C_1v40, and nothing checks the residual
       at the anchors.
     - high
     - The basis family gains x T^2 and x^2 T^2; a basis whose residual at any anchor
       exceeds its class's bound is rejected before leave-one-out ranks the rest;
       unseen corners at 1.45 V, -40 and 25 C.
     - Open: ``terse:scale``, whose row carries the rule.
   * - R35
     - R33 was decided on the results of four of the seven unseen corners, and the
       standing remedy (another supply in the worst interval) would pick the supplies
       of three unseen corners.
     - high
     - An added supply is triggered only by evidence at the anchors (residuals,
       leave-one-out). Corners that drove a decision stay as direct checks and leave
       the unseen count; the unseen set is new (tt_n40C_1v45, tt_025C_1v45,
       tt_110C_1v55, tt_n10C_1v66, tt_025C_1v62, tt_125C_1v62, tt_070C_1v85), and
       tt_100C_1v80 and tt_n40C_1v62 stay as direct checks.
     - Open: ``terse:corner:unseen_set``, whose row carries the rule.
   * - R36
     - Tests and CI sample (1,660 s), faults (294 s) and 27 signoff corner runs at
       68 s come to 3,790 s on 2 cores, over CI's hour.
     - medium
     - Each direct library is judged in one configuration only (tt_025C_1v80 in
       ``hd_seq``, not again with the anchors); the sampled unseen corners are judged by
       our own entry-by-entry test, not by signoff; every landing re-times CI under
       ``taskset -c 0,1``.
     - Open: ``terse:review:R9``, whose row carries the rule and the last time.
   * - R37
     - tt cold 205, its full between-point check 300, two kit corners warm 180, eleven
       anchors warm 990 and a full check at the slowest anchor 300 CPU-min make 32.9
       CPU-h against 25, before the deck-timing check and the longer lead.
     - medium
     - A full between-point check only where axes are refined (tt), a sample at every
       other corner including the slowest anchor; the doubling check at tt and
       tt_n40C_1v40 only, warm from the values before doubling; the lead may be set per
       corner as long as the rule holds there; the budget restated as a sum.
     - Open: ``terse:review:R8``, whose row carries the rule.
   * - R38
     - edfxtp_1 DE setup_rising when "D&!Q" fall_constraint at CLK 0.01 ns, DE 0.01
       ns, tt_025C_1v80 (DE falls before the edge, Q must stay 0 with D = 1: glitch).
       The deck stores Q with a CLK pulse and moves D a lead before the measured edge.
       The value is 228.34 ps with the 1 ns lead and moves +0.429 ps at each doubling
       of the lead up to 8 ns (229.62 ps), as if in the logarithm of the time. At the
       start of the measured edge, node a_1717_47 (between two series nfets) is at
       1.143 / 1.164 / 1.185 / 1.206 V with leads of 1 / 2 / 4 / 8 ns, and a_1101_47
       and a_1514_47 are near -0.14 V and rising: floating stack nodes still relaxing
       after the pulse and D's move. Started instead from the DC point with D = 1, DE
       = 1, CLK low and the slave storing 0 (``.nodeset`` of a_1591_413, Q's gate
       net), with no pulse and no move before DE's edge, the value is 236.09 ps at
       leads of 1 and 4 ns: the deck's value is 7.8 ps short of a cell that has sat in
       that state. Over the 24 points of edfxtp_1 in the deck-timing report the DC
       start gives a value larger by more than 0.25 ps at 7, by up to +9.38 ps (the
       same table at (1.5, 1.5) ns), and at 6 of them Q must stand (DE's setup of
       falling DE and hold of rising DE); it is within 0.25 ps at 1 and smaller at
       16, by up to 14.22 ps (D's hold of falling D at (1.5, 1.5) ns). dfxtp_1 at the first point gives smaller
       values from the DC point than from its deck (setup rise 92.17 against 92.64
       ps, setup fall 117.76 against 123.19, hold rise -30.45 against -29.98, hold
       fall -19.51 against -16.95).
     - high
     - A flop's setup and hold are written as the envelope, the largest value over
       the histories their table keeps: clocked (the state-setting pulse, then the
       lead), held (the clocked state one lead L after its start carried forward by ``.ic``
       through a transient at a coarse step, at reltol 1e-5 and chgtol 1e-18, then the
       idle deck from the state at its end) and idle (``constraint_flop_idle.sp``: the
       DC point with every pin at its level before the measured edge and Q stored by a
       ``.nodeset`` of the description's ``state_node``). The lead, gmin and held ages
       are set by the three rules of the plan's section 5 (R39 to R43).
     - Covered in part. Built: ``tests/test_idle_history.py`` (a missing, garbled or
       unknown state node and one of the wrong level fail; the idle deck has no pulse
       and no early move; held names and times, garbled ones failing; held only on a
       flop's setup and hold; the carry at its tolerances and nearer the DC point after
       1 ms than at its start; a carry of its own at other levels of the same pin;
       second simulations of the committed idle start and held-10 ns value of
       edfxtp_1 on decks written from the clocked deck's text at the same gmin) and
       ``tests/test_deck_timing.py`` (the three rules, the join and the reports). In
       run ``20261222T045935Z-6f170f92`` at tt_025C_1v80 the scan from 10 ns to 1 s
       reaches the idle start within 0.25 ps at all 40 flop points; the idle start or a
       held age joins 6 of the 20 flop tables. Open: ``terse:review:R38``, with the
       misses in ``terse:miss:deck_timing_tt_025C_1v80`` and
       ``terse:miss:deck_timing_edfxtp_1_tt_025C_1v80``: edfxtp_1's tables wait for
       R39 to R43. dfxtp_1's setup of rising D joins held 21.8 ns (92.964 against
       92.611 ps at the first point); its description keeps that age, and library run
       ``20261222T114641Z-8da520e3`` takes the held value at 35 of the table's 36
       entries, up to 0.353 ps over the clocked one (``tests/test_second_simulation.py``
       simulates the written first entry again under the history that set it).
   * - R39
     - edfxtp_1 D hold_rising when DE fall_constraint at (1.5, 1.5) ns, tt_025C_1v80,
       falls 0.56 ps with the lead doubled from 1 ns and 2.1 to 2.8 ps a decade held
       from 10 ns to 1 ms, so a doubling rule on the value is met only near 1 ms.
     - high
     - L is the shortest lead of the doubling sequence at which one doubling moves the
       clocked value by the same amount as the next, within 0.25 ps; the slow drift
       past it is the envelope's.
     - Built: ``terse deck-timing`` searches every table's two points at L/2, L, 2L
       and 4L and the check refuses a lead whose two moves differ by more than 0.25 ps
       and a lead at whose half the rule holds at every point of the template
       (``tests/test_deck_timing.py``: moves differing by 0.24 and 0.26 ps in both
       signs, L/2 holding everywhere or at all but one point). At tt_025C_1v80 (run
       ``20261222T045935Z-6f170f92``) the flop deck's 1 ns and the asynchronous
       deck's 0.3 ns hold and are the shortest for the library's cells. edfxtp_1,
       whose three first points moved -1.441 / -0.145, +1.286 / +0.214 and
       -1.254 / -0.162 ps at the two doublings from 1 ns, takes a lead of its own,
       2 ns, which holds at every one of its points at tt_025C_1v80 (run
       ``20261222T193937Z-6f170f92``) and tt_125C_1v95 (run
       ``20261222T180951Z-603ce36d``). Open: the latch deck's 0.3 ns is longer than
       the rule's 0.15 ns (``terse:miss:deck_timing_tt_025C_1v80``).
   * - R40
     - No deck set gmin, so ngspice's 1e-12 S sat across every junction of a floating
       stack node, of the order of the node's own leakage at tt and more than it at
       -40 C; rule 3's completeness test compared two values that share it.
     - high
     - gmin is set in the idle and carry decks and divided by ten in the check; it
       moves no idle start or held value by more than 0.25 ps.
     - Built: the flop's idle and carry decks set gmin (1e-15 S) and the check
       searches every idle and held value again at a tenth of it
       (``tests/test_deck_timing.py``: a move of 0.25 and 0.26 ps in both signs). The
       value comes from a scan at three points (``characterize.search_points`` with
       gmin from 1e-12 to 1e-16 S, not kept as a report): at tt_025C_1v80 edfxtp_1's
       idle start of rising DE's setup under ``"!D&Q"`` at the first point moves
       +0.391, +0.403 and +0.175 ps a decade from 1e-12 S, at tt_125C_1v95 by at most
       0.02 ps, and at tt_n40C_1v40 by +0.79, +0.75, +0.71 and +0.59 ps down to 1e-16 S;
       at 1e-17 S its DC point no longer stores Q there. Open
       (``terse:review:R40``): at tt_025C_1v80 gmin / 10 moves the values held 100 ms by
       0.999 to 2.504 ps at 10 of 40 flop points (run ``20261222T193937Z-6f170f92``);
       at tt_n40C_1v40 (run
       ``20261222T194311Z-a6e380fb``) it moves a held or idle value by more than
       0.25 ps at 12 of 16 points of dfxtp_1 and dfrtp_4, up to +21.954 ps held 4 s,
       and edfxtp_1's DC point does not store Q at 1e-16 S at 10 of its points, while
       its values held 400 ms move by up to -10.643 ps (run
       ``20261222T211041Z-a6e380fb``);
       the asynchronous and latch decks, which start from the DC point too, keep the
       default.
   * - R41
     - Read as "any held decade over the clocked value", dfxtp_1's setup of rising D
       gains four held histories (+0.298 to +0.351 ps), which would nearly double the
       CI sample.
     - medium
     - Histories join one at a time, the largest excess over the envelope first; each
       added search starts from the entry's clocked value; the CI sum is restated.
     - Built: the join (``deck_timing.join``; tests: a held value 0.26 ps over the
       envelope joins and one 0.24 ps over does not, two unequal histories give the
       same envelope in both orders, a larger history that leaves a smaller one out,
       ties to the idle start) and the searches of an entry, clocked first and the
       other histories started from its value (``characterize.run_searches``). At
       tt_025C_1v80 dfxtp_1's setup of rising D gains one held age, 21.8 ns, which the
       library keeps (run ``20261222T114641Z-8da520e3``: 2164 transients for dfxtp_1's
       157 entries where 1905 were searched before, 13.8 an entry). Open: the CI sum
       with it (``terse:review:R9``).
   * - R42
     - At dfxtp_1's first point the held value is 0.351 ps over the clocked one, inside
       a 0.5 ps tolerance, so a second simulation there cannot fail; edfxtp_1's 2 ps gap
       needs a long transient at a fine step.
     - medium
     - The envelope's second simulation is a plain long-lead transient at a point where
       the envelope exceeds the clocked value by more than 0.75 ps; it runs when the
       value is made, and the report it writes is held against the library by a test.
     - Built: ``terse deck-timing`` chooses the pushout point where a held age sets the
       envelope furthest over the clocked value, runs the clocked deck with that age as
       its lead 0.5 ps on either side of the envelope, and writes CLK->Q over nominal
       and the deck's hash; the check fails where it is missing, at another envelope or
       missing the pushout factor (``tests/test_deck_timing.py``). Open
       (``terse:review:R42``): at tt_025C_1v80 the point is edfxtp_1's setup of rising
       DE under ``"!D&Q"`` at (1.5, 1.5) ns, held 341 µs with gmin at 1e-15 S (run
       ``20261222T193937Z-6f170f92``; 348 µs at the 1 ns lead), which needs 3.41e8
       steps at the 1 ps step, over the run's limit of 2e6; and the plain deck runs at
       ngspice's default gmin (1e-12 S) where the carry it checks runs at 1e-15 S,
       which matters at tt (gmin / 10 moves values held 100 and 200 ms by up to
       2.504 ps there) and by about 0.02 ps a decade at tt_125C_1v95. At tt_125C_1v95
       it runs and holds (run ``20261222T180951Z-603ce36d``, held 307 ns).
   * - R43
     - The kit's leakage of edfxtp_1 is 320 times larger at tt_100C_1v80 than at
       tt_025C_1v80, so the relaxation slides by about two decades in time; a held age
       fixed at 25 C samples the wrong side of the peak at other temperatures.
     - high
     - A table that keeps a held age takes it from each direct corner's own scan of its
       two checked points; histories are checked at tt_n40C_1v40 and tt_125C_1v95 too,
       and one that joins at any of them joins at every corner.
     - Built: ``held_age`` per table and corner in the cell description, refused
       where a table keeps a held history without an age at the corner, and the check
       of the description against each report and against the union of the three
       (``tests/test_deck_timing.py``). dfxtp_1's setup of rising D keeps 21.8 ns at
       tt_025C_1v80 and 4.19 ns at tt_125C_1v95 (the peaks of the two reports' scans),
       and its library header names the table and the corner's age
       (``tests/test_idle_history.py``, which also holds that a corner without the
       age fails). The report at tt_125C_1v95 is made (run
       ``20261222T083559Z-603ce36d``, made again as ``20261222T180951Z-603ce36d``
       with edfxtp_1's 2 ns lead). edfxtp_1's setup of rising DE keeps held 1.07 ms
       and 341 us at tt_025C_1v80 (run ``20261222T193937Z-6f170f92``) and 2 us and
       307 ns at tt_125C_1v95 under ``"D&!Q"`` and ``"!D&Q"``. At tt_n40C_1v40 (run
       ``20261222T194311Z-a6e380fb``) dfxtp_1's table keeps held 40 ns, the first age
       of its scan. Open (``terse:review:R43``): there dfrtp_4's setup of rising D
       joins the idle start and held 40 ns, which its description and the tt library
       do not keep; edfxtp_1's setup of rising DE keeps held 7.23 ms and 4 ms there
       (run ``20261222T211041Z-a6e380fb``) and its description keeps the idle start
       in eight tables no corner joins it to, the idle starts not being settled in
       gmin (``terse:miss:deck_timing_histories_union``,
       ``terse:miss:deck_timing_edfxtp_1_tt_n40C_1v40``).
   * - R57
     - The README did not name the 20 ps ramp that sets a flop hold deck's captured
       level, and a slower ramp can move the hold several ps.
     - low
     - Named in the clocked row.
     - README, "Constraint deck timing and history".
