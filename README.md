# TERSE

TERSE characterises sky130_fd_sc_hd sequential cells with its own ngspice runs, writes
Liberty (NLDM) that OpenSTA and Yosys read, and parses and writes Liberty.  Release 1
builds sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 and the latch
sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80 on the extracted netlists of the kit's
layouts: CLK->Q and GATE->Q delay and transition tables, the latch's D->Q, the
RESET_B->Q clear arc, setup, hold, recovery and removal, and pin capacitance.  What is
not built yet is listed, a row each, in `signoff/pending`.

## On a fresh machine

    make lib     # the main job: dfxtp_1, dfrtp_4 and dlxtp_1 at tt_025C_1v80 into libraries/tt_025C_1v80/
    make test    # the tests

`make netlists` remakes the committed extracted netlists (it needs `signoff`).

Both make a virtual environment in `.venv` first.  `.ci/run` is what CI runs: it
installs what it uses, builds the CI sample (dfxtp_1 alone) from an empty cache, runs
`make test` on the sample's cache, round-trips the sample's library, checks its
constraint tables between grid points at a fixed sample of probes, makes the extracted netlists again, runs `signoff
run signoff/hd_seq.toml`, and prints `signoff/pending`.  Rebuilding every cell would
not fit CI's hour on 2 cores, so `make lib` also writes the CI sample's cell alone,
from the same run, into `libraries/ci/tt_025C_1v80/`.  Signoff's `[[rebuilt]]` check
compares the CI sample with that view, and signoff judges the whole library in
`libraries/tt_025C_1v80/` as committed.

`make test-full` parses, writes and parses again every sky130_fd_sc_hd and
sky130_fd_sc_hdll Liberty file of the kit (listed in `tests/fixtures/kit_liberty_files.txt`),
and `make bench` times our parse of the tt hd library against OpenSTA's `read_liberty`.
Each writes its own section of `reports/roundtrip.md`.  CI runs neither, because the
round trip of the whole kit takes minutes.

## Reading Liberty

The reader takes what OpenSTA's `read_liberty` takes without a message: attributes ended
by `;` or by the next statement, bare numbers and words as arguments (`values (0)`,
`index_1 (0.01, 1.5)`), `define`, comments anywhere, backslash continuations, and
voltage expressions such as `vil : 0.3 * VDD`.  Each of these has a case in
`tests/cases/liberty/field/` that the tests also give to OpenSTA.  Values are kept as
the text read, and `write` gives one layout that reads back to the same tree.  Garbled
input fails with file:line:col: an unterminated string, a missing `}` at the end of the
file (which OpenSTA lets pass), a word in a numeric table, or rows that do not match
the indices.

## Arcs and constraint criteria

| Liberty group | cells | measured |
|---|---|---|
| `rising_edge` CLK->Q | dfxtp_1, dfrtp_4 (RESET_B high) | Q rising and falling on the 7x7 grid (CLK transition x Q load) |
| `clear` RESET_B->Q | dfrtp_4 | Q falling from high, the slowest of four side states (CLK low or high, D low or high), entry by entry |
| `setup_rising`, `hold_rising` on D | dfxtp_1, dfrtp_4 | pushout, rising and falling D searched apart |
| `recovery_rising` on RESET_B | dfrtp_4 | pushout of CLK->Q (Q rising), D high |
| `removal_rising` on RESET_B | dfrtp_4 | glitch, D high: Q must stay low |
| `rising_edge` GATE->Q | dlxtp_1 | Q rising and falling as GATE opens, D at the new value since the latch closed |
| `combinational` D->Q, `when : "GATE"` | dlxtp_1 | Q following D with GATE high, on the 7x7 grid (D transition x Q load) |
| `setup_falling` on D | dlxtp_1 | pushout of D->Q against GATE's closing edge, rising and falling D searched apart |
| `hold_falling` on D | dlxtp_1 | glitch: D leaves the stored value after GATE closes, Q must stand |

Every constraint is a signed offset from the related pin's 50 % point, positive on the
safe side: before the edge for setup and recovery, after it for hold and removal.  The
flops' reference is CLK rising.  The latch's is GATE falling, the edge that closes it.  Where Q
toggles, the constraint is the offset at which CLK->Q reaches 1.05 x its nominal value,
the nominal taken with the constrained pin 1.5 ns beyond both ramps (the pushout
criterion).  Where Q must stand, it is the offset at which Q's largest excursion from
its rail, from the start of the CLK edge on, reaches 10 % of the supply (the glitch
criterion).  Both run on the same search (`src/terse/measure/search.py`).  Each cell
description names the criterion of each table.

Recovery and removal start with the cell in reset, and the cell can come into reset
two ways: clocked (a CLK pulse while RESET_B is low) or idle (CLK low since the DC
point).  Two floating stack nodes of dfrtp_4's master latch are left near 1 V by a
clock pulse and sit near 0 V at the DC point, and that moves the removal by up to
135.5 ps (run `20261220T193207Z-9c71ee62`, where the idle history is the worse one at
every removal entry).  Both histories are searched and each entry keeps the larger
value, which is safe after either.  signoff's own test starts from the DC point.

The latch is transparent while GATE is high, so its setup watches D->Q, from D's 50 %
point to Q's.  The closing edge launches nothing, and D->Q is the delay that STA adds
for a path that goes through the open latch.  The nominal is D->Q with D 1.5 ns beyond
both ramps before GATE closes, and the setup is the offset at which D->Q reaches 1.05 x
that nominal.  For the hold, D leaves the stored value after GATE closes and Q must
stand.  Q's excursion is watched from the earlier of the two edges, because a negative
hold moves D before GATE's ramp.  The latch decks start from the DC point with GATE
high, so the latch is open and Q holds D's first level.

The clear arc has no `when`, so each of its entries is the slowest of the side states
listed in the cell description, for cell_fall and fall_transition alike.  The summary
beside the library says which state was the slowest where, and by how much.

## Constraint deck timing

A flop's constraint deck first stores the level a case starts from with a fast CLK
pulse, then moves the constrained and held pins to their levels before the measured
edge, and starts that edge a lead later.  A hold case is therefore also a setup of the
lead's length.  With a 0.3 ns lead, dfxtp_1's hold of rising D at the grid's first point
came out at -17.39 ps, 12.6 ps more pessimistic than the -29.99 ps that longer leads
converge to.

Each constraint deck has three free times: the lead, the margin that puts the nominal
data edge beyond both ramps, and the settle time after the later of the two edges.
Each must be long enough that doubling it moves no constraint value by more than the
search's bracket, 0.25 ps.  `terse deck-timing` checks that rule on every constraint
table at its first point and at its slowest related and constrained pin: each point is
searched with the deck's timing, then once with each time doubled, starting from the
first value.  `make deck-timing` runs it at tt_025C_1v80 and at tt_n40C_1v40, the
slowest corner we run, into `reports/deck-timing-CORNER.md`, and a test reads each
report back against the cells of the tt library and the timing the decks use.

| deck | corner | lead | margin | settle |
|---|---|---:|---:|---:|
| flop (`constraint_flop.sp`) | tt_025C_1v80 | 1 ns | 1.5 ns | 1.5 ns |
| flop | every other corner | 4 ns | 3 ns | 6 ns |
| latch and asynchronous (`constraint_latch.sp`, `constraint_async.sp`) | tt_025C_1v80 | 0.3 ns | 1.5 ns | 1.5 ns |
| latch and asynchronous | every other corner | 0.3 ns | 3 ns | 6 ns |

A slower corner needs longer times, so a corner without a report of its own takes the
times checked at tt_n40C_1v40.  At tt every point of the library's cells holds the rule,
and the largest move is +0.209 ps, dfxtp_1's setup of rising D at the first point with
the lead doubled (run `20261221T220117Z-6f170f92`, whose clocked searches of those cells
are read back from the cache of run `20261221T092706Z-dc18962c`).  The latch starts from the DC point, and the asynchronous
deck's pulse in reset ends 0.5 ns before its lead starts, so at tt both keep the 0.3 ns
lead they were built with.

At tt_n40C_1v40 the rule does not hold yet, and no library of that corner is built.
With the times above, 5 of 28 points miss (run `20261221T100056Z-7eef119f`).  Doubling
the asynchronous deck's lead moves dfrtp_4's recovery at the first point by +12.8 ps.
dfxtp_1's setup of rising D at the first point moves by +0.39 ps with the lead doubled
and by -0.46 ps with the margin doubled, little less than at half those times, because
CLK->Q drifts with the time since the state-setting pulse and the nominal's CLK edge
comes later than the searched ones.  Near its hold boundary dlxtp_1's Q can take
nanoseconds to resolve, and doubling the settle time from 6 ns still moves its hold of
rising D by +0.66 ps.  `signoff/pending` lists these figures
(`terse:miss:deck_timing_tt_n40C_1v40`).

A flop's setup and hold can be searched under two histories, as dfrtp_4's recovery and
removal are: clocked, the deck above, and idle (`constraint_flop_idle.sp`), which
starts from the DC point with every pin at its level before the measured edge and Q
stored by a `.nodeset` of the slave's storage node (`state_node` in the cell
description), and moves nothing before the measured edge.  A cell whose description
lists both keeps, entry by entry, the larger value.  Stack nodes of edfxtp_1's latches
are still relaxing after the state-setting pulse when the measured edge comes, and its
idle start is up to 9.40 ps larger than the clocked value (falling DE's setup under
`"D&!Q"` at (1.5, 1.5) ns), so edfxtp_1 lists both.  `terse deck-timing` searches the
idle start at the checked points of every flop and writes them in the report's "Idle
start" table; a flop that keeps the clocked history alone holds the rule where its idle
start is not larger by more than 0.25 ps.  In run `20261221T220117Z-6f170f92` the idle
start of dfxtp_1 and dfrtp_4 is smaller at all 16 of their points, and edfxtp_1's value
is the idle start at 8 of its 24.

A value can also move with the time a flop has held its state, between the lead and
idle.  `terse deck-timing` therefore also searches each flop's setup and hold at its
checked points under held histories: the clocked deck's state 1 ns after its start is
carried forward 10 ns, 100 ns, 1 µs, 10 µs, 100 µs and 1 ms by `.ic` through a
transient at a coarse step, and the idle deck makes the measured edges from the state
at its end (the report's "Held in the state" table).  The carry runs at reltol 1e-5 and
chgtol 1e-18: at ngspice's defaults a 35 ps step left a floating node of edfxtp_1 42 mV
from a 1 ps carry over 7 ns.  A cell that does not keep the held histories holds the
rule where none is larger than its value by more than 0.25 ps, and the 1 ms carry must
give the idle start within 0.25 ps.  In run `20261221T220117Z-6f170f92` D's holds in
all three flops fall with the time held towards the idle start, so for them the clocked
value is the largest.  Four points of the library's cells miss (listed as
`terse:miss:deck_timing_held_tt_025C_1v80`): dfxtp_1's setup of rising D at the first
point is 92.962 ps held 10 ns against 92.611 ps clocked, and three of dfrtp_4's values
are still falling at 1 ms, up to 3.32 ps above the idle start.

The enable flop edfxtp_1, described but not yet in the library, still misses the rule
at tt (run `20261221T220117Z-6f170f92`).  9 of its 24 points move by more than 0.25 ps
with the lead doubled, all where the clocked history is the larger.  Seven are holds
of D and of falling DE, whose value falls with the time in the state, so the value
searched is the larger one, but it still moves with the lead.  The other two are the setup of rising DE under
`"!D&Q"`, whose value rises with the time held, to 366.72 ps after 1 µs against 364.72
ps clocked, and comes back to the idle start's 359.21 ps by 1 ms.  Four points have a
held value over the kept one, by up to 2.40 ps.  Nothing yet bounds the value between
the decades, and edfxtp_1 does not keep the held histories yet (`terse:review:R38` in
`signoff/pending`).  Its tables wait for both.

## Grids between points

STA interpolates a table bilinearly, so a constraint table is only as good as its worst
point between grid points.  `terse between` searches each constraint table of a written
library directly at the middle of every interval of both axes, the last interval
included, and at the centre of every cell of the grid, and compares each value with
the table's bilinear value there; the bound is 5 ps.  `make lib` runs it over every
probe and writes the section "Between grid points of the library" of
`reports/grid-CELL-CORNER.md`; CI runs it on a fixed sample of probes in the last
interval of each table (`--sample`) and fails on a miss.

`terse grid CELL --refine` makes the grid that holds the bound: it adds the middle of
each failing interval to that table's own `index_1` or `index_2`, round by round, and
stops at a cliff, a jump that no added point shrinks.  A table's own axes are kept in
`src/terse/cells/CELL.toml` (`[grid.table."D setup_rising fall_constraint"]`), the
kit's points included, the same at every corner; in Liberty they stand inside that
table's group and override its template there only, so the other tables keep their
entries.  `terse cliffs` sweeps one table along the related-pin transition at 1.60,
1.80 and 1.95 V (25 C) and bisects each sweep's largest step to 0.02 ns.  Each command
writes its own section of the grid report.

Constraint searches look for the 1.05 point only.  The bare pass/fail boundary is
searched only where a study or a test asks for it (`terse pushout`, `terse
plain-study`, `tests/test_second_simulation.py`).  The summary beside each library
gives the transients a constraint entry, and for each constraint table the delay or
excursion its criterion watches.

Q's `max_capacitance` is the load at which the largest of its rise and fall
transitions, over the grid's input transitions, reaches its `max_transition`,
interpolated in the library's own tables.

## Tools it needs

- ngspice 45 on PATH, and the sky130A kit in `$PDK_ROOT` (device models in
  `libs.tech/combined`, the cells' SPICE, LEF and Liberty in `libs.ref/sky130_fd_sc_hd`).
- OpenSTA (`sta`) and Yosys, which signoff uses to read the written Liberty.
- `signoff`, the project's sign-off command.  Only a last line `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

## Netlists

Every shipped library is characterised on the extracted subcircuit of the cell's layout
in the kit, the same netlist that signoff simulates (`parasitics = "c"` in the locked
`signoff/hd_seq.limits.toml`).  The kit's plain SPICE subcircuits carry no diffusion areas and
no wiring capacitance, and their CLK->Q tables come out 15 to 35 % fast against the
kit's own (median bias at the four kit corners, run `20261220T043633Z-dfb32dfd` in
`reports/plain-netlist.md`).  They stay available as a study flavour (`--netlist plain`), written under its own library
name (`terse_sky130_fd_sc_hd_seq_plain__CORNER`) into `OUT/plain/CORNER/`.

The extracted netlists are committed in `src/terse/netlists/`, one file a cell, as
generated files.  `make netlists` makes them with `signoff extract signoff/hd_seq.toml
CELL` (Magic, C only, the schematic's port order) and puts a first line naming that
command in front.  We commit them rather than extract at build time, so that
`terse characterize` needs neither Magic nor signoff, and so that a change of the
extraction shows up as a diff of the netlist and of the deck text that keys the cache.
CI makes them again into `build/netlists/` and signoff's `[[rebuilt]]` check compares
the two.

## Corners

A corner is named as the kit names its Liberty files: process, temperature and supply,
for example `tt_025C_1v80` (25 C, 1.80 V) or `ss_n40C_1v28` (-40 C, 1.28 V).
`terse characterize` and `terse pushout` accept a corner only inside the range below,
bounds included.  Any other corner is refused with a one-line error and exit status 2
before a deck is written or ngspice is started.

| quantity | lowest | highest |
|---|---|---|
| supply | 1.28 V | 1.95 V |
| temperature | -40 C | 125 C |

The highest supply is the highest voltage at which the device models are valid.  The
SkyWater SKY130 PDK documentation, "Device Details", sections "1.8V NMOS FET" and "1.8V
PMOS FET", gives 0 to 1.95 V in magnitude for both V_DS and V_GS.  The lowest supply is
that of the kit's lowest sky130_fd_sc_hd Liberty corner (`ss_n40C_1v28`).  The kit's
corners span -40 to 100 C.  The temperature range follows "TERSE architecture", section
"Corners, anchors and scaling", whose anchors and corners reach 125 C.  Above 100 C
there is no kit corner to compare with, and the two device sections of the PDK
documentation state no temperature limit.  The numbers are kept once in `src/terse/kit.py`, and a test checks
that this table agrees with them.

## Commands

    terse characterize [--cell CELL] [--corner CORNER] [--netlist extracted|plain] [--out DIR]
    terse grid CELL                    # the cell's one grid, from the kit's tt index points
    terse grid CELL --refine           # refine each constraint table's own axes (reports/grid-*.md)
    terse between LIB [--sample]       # constraint tables against direct searches between grid points
    terse cliffs                       # one constraint table swept for cliffs at 1.60, 1.80, 1.95 V
    terse deck-timing --corner C --cell CELL...   # the constraint decks' timing rule (reports/)
    terse pushout                      # the 5 % pushout study of dfxtp_1 (reports/)
    terse plain-study                  # plain against extracted netlist at the kit corners (reports/)
    terse roundtrip FILE...            # parse, write, parse and compare Liberty
    terse test-full                    # the same for every listed hd and hdll Liberty file of the kit
    terse bench                        # CPU time of our Liberty parse against OpenSTA's read_liberty
    terse cache [--max-gb N]           # the result cache in $TERSE_CACHE (default ~/.cache/terse)

`terse <command> --help` says more.  Environment: `TERSE_JOBS` (workers; default the
cores), `TERSE_CACHE`, `TERSE_BUILD` (run folders; default `build`).

## Layout

| path | contents |
|---|---|
| `src/terse/cli.py` | the `terse` command |
| `src/terse/kit.py` | the kit reader: shipped Liberty, header, subcircuits, LEF area, corner names |
| `src/terse/cells/` | one description a cell with its grid (written by `terse grid`, `grid.py`) |
| `src/terse/netlist.py`, `src/terse/netlists/` | the netlist flavours and the extracted subcircuits (generated) |
| `src/terse/characterize.py`, `src/terse/library.py` | measured tables of a cell and the Liberty groups built from them |
| `src/terse/spice/` | deck templates (`templates/`), rendering, the ngspice runner, raw reader and cache |
| `src/terse/measure/` | outcomes, crossings, delay, constraint search and capacitance |
| `src/terse/liberty/` | the Liberty AST, parser, writer, tables and typed view |
| `src/terse/report/` | the generators of the studies in `reports/` |
| `src/terse/pending.py`, `src/terse/runs.py` | the reader of `signoff/pending`, and run ids |
| `libraries/` | committed Liberty (generated) |
| `reports/` | short reports, each figure with its run id |
| `signoff/` | sign-off configuration and the pending list |
| `sta/`, `synth/` | the OpenSTA timed-path script and netlist, and the Yosys mapping designs used by the tests |
| `tests/` | the tests, their input cases (`cases/`), the lists of kit files they read (`fixtures/`) and the planted faults (`faults/`) |
| `doc/design_review.rst` | the design review's findings and what covers each |
