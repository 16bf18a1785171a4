# Design review: findings and what covers them

The plan's design review lists findings R1 to R23.  This table names, for R1 to R13,
R18 and R23, the test or run of this project that covers each and its state.  R14 to
R17 are the second review's four cases below; R19 to R22 are not in this table yet.  "Covered" means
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
| R18 | plain and extracted libraries of one corner share a path | a plain-netlist library is named `terse_sky130_fd_sc_hd_seq_plain__CORNER` and written to `OUT/plain/CORNER/`, the header comment of each library names its flavour (`tests/test_netlist.py`) | covered for direct libraries; the unseen test's check of the header comes with the unseen set |
| R23 | the plain netlist misses its own bound at ss and makes a setup cliff | see the row below | see below |

### R23: the plain netlist

The third round found that the kit's plain netlists, which carry no diffusion areas and
no wiring capacitance, miss the specification's plain bound at ss and make a cliff in
dfxtp_1's falling setup.  Both cases were run here on dfxtp_1.

| failing case | severity | fix | covered by |
|---|---|---|---|
| ss_n40C_1v76 on the plain netlist: the delay and slew tables are 35.22 % from the kit's at the median (bound 25 %), 25.42 % at ff_n40C_1v95, and fast at every kit corner (bias -15 to -35 %) | high: a plain library fails the kit median at ss and is optimistic for setup paths everywhere | every shipped library is characterised on the extracted netlist (`--netlist extracted`, the default; `parasitics = "c"` in `signoff/hd_seq.toml`) and held to 10 %; the plain netlist stays a study under its own name | `reports/plain-netlist.md`, run `20261220T043633Z-dfb32dfd`: extracted 5.06, 4.29 and 4.93 % at tt_025C_1v80, tt_100C_1v80 and ss_n40C_1v76; signoff's reference on the rebuilt library of run `20261220T041545Z-eba56a1b` gives `kit_median_error_tt_025C_1v80_extracted_pct` = 5.06.  ff_n40C_1v95 stays open at 16.71 % (extracted) with that corner in `signoff/pending` |
| dfxtp_1 setup_rising fall_constraint on the plain netlist, CLK 1.5 ns, D 0.01 ns: CLK->Q levels off at 1.062 x nominal from 23 to 123 ps of offset, so the 1.05 point (188.17 ps) lies past the plateau and the table jumps about 100 ps between CLK 1.1 and 1.2 ns | high: bilinear interpolation up to about 97 ps off between grid points | the same: on the extracted netlist the plateau lies at 1.028 x nominal and the 1.05 point (-51.65 ps) falls on the steep knee, 21.4 ps above the bare boundary | `reports/pushout-dfxtp_1.md`, run `20261220T041809Z-2cf46e42` (both netlists at that point); the setup sweep of `reports/plain-netlist.md`, run `20261220T043633Z-dfb32dfd`, CLK 0.5 to 1.5 ns in 0.1 ns steps: plain jumps +99.87 ps between 1.1 and 1.2 ns, extracted falls smoothly from 17.87 to -51.65 ps with no step larger than 11.71 ps |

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
