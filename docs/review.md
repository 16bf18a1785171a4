# Design review: findings and what covers them

The plan's design review lists thirteen findings, R1 to R13.  This table names, for
each, the test or run of this project that covers it and its state.  "Covered" means
the named test or run exists and passes in CI; "partly" says which part is still
open; "open" names the part that will cover it.  Every open part stands in
`signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | a search fails on its own failing offsets | `measure/outcome.py` (captured / failed; only simulator faults fail a job); `tests/test_search.py::test_failed_capture_inside_first_bracket_still_ends` (three cases whose first bracket ends on a failed capture); the CI sample's 36 dfxtp_1 searches, each of which brackets a failed capture (its bare boundary) | covered |
| R2 | select and hold-state cases have no output edge | every constraint case of `src/terse/cells/*.toml` names its criterion and `cells.load` fails one with none (`tests/test_kit.py`); the `glitch` criterion itself is not built, and `characterize` refuses it | open: `terse:criterion:glitch`, with edfxtp_1 and sdfxtp_1 |
| R3 | setup, recovery and latch setup go negative | signed offsets, brackets on both sides of the edge (`measure/search.py`); `tests/test_search.py` (a root at -37 ps, roots at +-700 ps by widening); `tests/test_second_simulation.py::test_negative_hold_found_and_confirmed` with the second simulation at the written negative hold | covered for flop setup and hold; recovery and latch setup come with dfrtp_4 and dlxtp_1 |
| R4 | the kit's grids differ per corner | one grid per cell in `cells/<cell>.toml`, written by `terse grid`; `tests/test_kit.py` checks that the kit's tt points are in it | partly: extension to the kit corners' span and added points are open (`terse:grid:extension`) |
| R5 | a merged library has no corner signoff can judge | - | open: `terse:merge:signoff` (release 3) |
| R6 | signoff's constraint test may disagree with the criteria | the first signoff run of the CI sample (`signoff run signoff/hd_seq.toml`, on the library of run `20261219T204126Z-afeb648b`, whose tables equal those of the committed run `20261219T210840Z-afeb648b`): all four setup and hold items of dfxtp_1 pass signoff's test (the cell works 5 % beyond each value and is disturbed 30 % short of it), so no `[models] differs` is needed for the pushout criterion | covered for `pushout`; `glitch` is decided when it is built |
| R7 | the inversion report's single brentq root | - | open: `terse:inversion` (release 2) |
| R8 | constraint searches cost more than a session | warm starts by constrained-pin transition, K = 6, all searches of the cell in one batch a round, decks of at least 20 analyses (`characterize.cell_constraint_tables`, `spice/ngspice.py`); the measured cost of dfxtp_1 at tt stands in its `.summary.txt` beside the library | partly: the five-cell budget can be measured only with five cells (`terse:review:R8`) |
| R9 | CI over 60 minutes on 2 cores | `.ci/run` prints its time; only `hd_seq` at one corner runs today | partly (`terse:review:R9`) |
| R10 | search tolerance and an exact fit eat the 5 ps bound | searches end on a 0.25 ps bracket whose ends straddle the criterion, value by brentq on a PCHIP interpolant (`tests/test_search.py`); `tests/test_time_step.py` halves the max step on the fastest edge and sees every crossing move by less than 0.1 ps | covered for searches and steps; the surface fit part comes with release 2 |
| R11 | raw-file cache fills the disk through fault copies | cache in `$TERSE_CACHE` outside the project, float32 probed vectors only, written to a temporary name and renamed, `terse cache --max-gb` (`tests/test_cache.py`) | covered |
| R12 | parser speed target and round-trip corpus | CI round-trips the kit's tt hd library and one hdll library (`tests/test_liberty_parse.py`) | partly: the benchmark and `make test-full` are open (`terse:parser:benchmark`, `terse:parser:test_full`) |
| R13 | stale cache after a model change; partial entries | the key holds the ngspice version line, the model file's path, the section and the sha256 of every model file the section includes; atomic writes (`tests/test_cache.py`) | covered |

## Second review of the plan

Four cases were filed after a second reading of the plan and the specification.
Each was checked here against the plan, by reading; none could be simulated, since
each concerns a part that is not built yet.  Each held for the plan.  The rule each
asks for is written into the pending row of the part it concerns, so that the part
is built with it.

| case | what held | where the rule stands |
|---|---|---|
| 1 | Direct and scaled libraries of the same corner (tt_n40C_1v80, tt_125C_1v80) would share one path and one library name, so the unseen test could compare a scaled library with itself, or signoff could judge the direct one in place of the scaled one. | `terse:scale`: separate paths and names by method; the unseen test fails when a header names the wrong method |
| 2 | `terse scale` would write an ss or ff library from tt anchors, neither refused nor labelled. | `terse:scale`: fit each process from its own anchors; refuse a process with none, tested with ss |
| 3 | Choosing the basis by the unseen corners' errors makes the unseen gate score its own choice; no unseen corner lies at 1.62 V, where three mission corners lie. | `terse:scale` (basis by leave-one-out on the anchors) and `terse:corner:unseen_set` (a 1.62 V unseen corner) |
| 4 | The merge rule says nothing of pin capacitance, so a merged max library could carry the smaller capacitance and bound no delay. | `terse:merge`: largest capacitance in the max library, smallest in the min library, checked in both orders |
