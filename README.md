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

## Constraint deck timing and history

A flop's constraint deck first stores the level a case starts from with a fast CLK
pulse, then moves the constrained and held pins to their levels before the measured
edge, and starts that edge a lead later.  A hold case is therefore also a setup of the
lead's length.  With a 0.3 ns lead, dfxtp_1's hold of rising D at the grid's first point
came out at -17.39 ps, 12.6 ps more pessimistic than the -29.99 ps that longer leads
converge to.

The value also moves with the time the cell has held its state.  Floating stack nodes
relax by leakage over nanoseconds to seconds, so a flop that has held its state for
1 µs can need more setup than one that stored it 1 ns ago, and one that has sat since
power-up (the DC point) less.  The value written is therefore the envelope, the largest
value over the histories its table keeps:

| history | deck | state at the measured edge |
|---|---|---|
| clocked | `constraint_flop.sp` | stored by a CLK pulse, pins moved by 20 ps ramps a lead L before the edge |
| held AGE | the carry, then `constraint_flop_idle.sp` | the clocked state one lead L after its start carried forward AGE by `.ic` through a coarse-step transient at reltol 1e-5 and chgtol 1e-18 |
| idle | `constraint_flop_idle.sp` | the DC point with every pin at its level before the edge and Q stored by a `.nodeset` of the slave's storage node (`state_node` in the cell description) |

A table lists its histories in the cell description (`histories`, for the constraint
or one table), and a table that keeps a held history names its age at each corner
(`held_age`), taken from that corner's scan.  Every entry is searched under each, the
clocked history first and the others started from its value, and keeps the largest.
The recovery and removal of dfrtp_4 keep their own two histories in reset, clocked (a
CLK pulse while in reset) and idle (CLK low since the DC point), in the same way.

`terse deck-timing` checks three rules at the first point of every constraint table and
at its slowest related and constrained pin, and writes `reports/deck-timing-CORNER.md`:

1. Measurement parameters.  Doubling the nominal margin or the settle time, or dividing
   gmin by ten in the idle and carry decks, moves no value by more than the search's
   bracket, 0.25 ps.  Near the DC point ngspice's gmin is of the order of the stack
   nodes' own leakage, so those decks set it (1e-15 S).  A search that fails with
   gmin / 10 (a DC point that no longer stores Q) is its point's miss, with its
   reason under the scan table, and the cell's other searches go on.
2. The lead.  Along the doubling sequence L/2, L, 2L, 4L, L holds where one doubling
   moves the clocked value by the same amount as the next within 0.25 ps, and L is the
   shortest such lead of its template.  Past it the value changes only with the slow
   drift that rule 3 covers.
3. The envelope is complete.  The held scan carries the state a decade of age at a time
   from 10 L until the carry gives the idle start within 0.25 ps (10 s at most), and
   where the largest value is not at an end of the scan it also searches the peak of a
   parabola in log age through that value and its two neighbours.  Histories join a
   table one at a time, the one with the largest excess over the envelope at either
   point first, while that excess is over 0.25 ps, and the description must keep every
   history that joins, with the corner's held age.

`make deck-timing` runs the three rules for every described cell at tt_025C_1v80,
tt_n40C_1v40 (the slowest anchor) and tt_125C_1v95 (the leakiest), and a test reads
each report back against the descriptions and the timing the decks use.  A history
that joins at any of the three corners is kept at every corner.

| deck | corner | lead L | margin | settle | gmin |
|---|---|---:|---:|---:|---:|
| flop (`constraint_flop.sp`, `constraint_flop_idle.sp`) | tt_025C_1v80, tt_125C_1v95 | 1 ns | 1.5 ns | 1.5 ns | 1e-15 S |
| flop, edfxtp_1 | tt_025C_1v80, tt_125C_1v95 | 2 ns | 1.5 ns | 1.5 ns | 1e-15 S |
| flop | every other corner | 4 ns | 3 ns | 6 ns | 1e-15 S |
| asynchronous (`constraint_async.sp`) | tt_025C_1v80, tt_125C_1v95 | 0.3 ns | 1.5 ns | 1.5 ns | default |
| asynchronous | every other corner | 1.2 ns | 3 ns | 6 ns | default |
| latch (`constraint_latch.sp`) | tt_025C_1v80, tt_125C_1v95 | 0.3 ns | 1.5 ns | 1.5 ns | default |
| latch | every other corner | 0.3 ns | 3 ns | 12 ns | default |

A cell whose points miss the template's lead takes its own, which the report's timing
table names beside the template's.  The clocked flop deck's state-setting CLK pulse is
500 ps at tt_025C_1v80 and tt_125C_1v95 and 1.5 ns at every other corner, and the
constrained and side pins move 200 ps after it falls: at 1.40 V and -40 C a 500 ps
pulse left edfxtp_1's Q at the DC point's level, and 750 ps, 1 ns and 1.5 ns stored
it with the same CLK->Q within 0.001 ps (one probe with the constraint runner, not
kept as a report).  The report's timing table gives the pulse beside the other deck
times, and the check fails on a report made with another.  A slower corner needs longer times, so a corner without a report of its own takes the
times of tt_n40C_1v40.  gmin is set in the flop's idle and carry decks only; the
asynchronous deck's idle history in reset and the latch, which start from the DC point
too, keep ngspice's default (`terse:review:R40` in `signoff/pending`).

At tt_025C_1v80 (run `20261222T193937Z-6f170f92`, 286.6 ngspice CPU-min and 10,982
transients from an empty cache beside other ngspice runs; the committed report is run
`20261222T210251Z-6f170f92`, written again from its cache after edfxtp_1's description
took its held ages) the flop deck's 1 ns lead holds at every point of dfxtp_1 and
dfrtp_4 and is the shortest that does: at 0.5 ns dfxtp_1's hold of rising D at the
first point moves -1.645 ps and then -0.012 ps.  edfxtp_1's own 2 ns lead holds at
every one of its points.  The asynchronous deck's 0.3 ns holds and is the shortest
(dfrtp_4's recovery at the first point moves +1.533 ps from 0.15 ns, then +0.016 and
-0.001 ps).  The latch deck starts from the DC point and every lead from 0.15 ns gives
its values within 0.001 ps, so the rule's shortest lead is 0.15 ns and not the 0.3 ns
that dlxtp_1 was built with.  Doubling the margin or the settle time moves no value by
more than 0.214 ps.  Among the library's tables, dfxtp_1's setup of rising D joins a
held age: at the first point it is 92.964 ps held 21.8 ns (the peak of the scan)
against 92.611 ps clocked.  The table keeps it (`held_age`: 21.8 ns here, 40 ns at
tt_n40C_1v40 and 4.19 ns at tt_125C_1v95, each from its own scan), and in library run
`20261222T114641Z-8da520e3` the held value is the larger at 35 of its 36 entries, by
up to 0.353 ps; no other table of the three cells moved but dfrtp_4's recovery and
removal (within 0.002 and 0.178 ps, the idle search now starting from the clocked
value).  The misses at tt: gmin divided by ten moves the values held 100 and 200 ms
by 0.999 to 2.504 ps at 10 of the 40 flop points (a carry whose relaxation gmin still
drives).

The enable flop edfxtp_1, described but not yet in the library, keeps two held ages
at tt: its setup of rising DE peaks held 341 µs under `"!D&Q"` (3.272 ps over the
clocked value at (1.5, 1.5) ns) and held 1.07 ms under `"D&!Q"`, and its description
keeps both beside the clocked and idle histories.  The idle start joins three of its
tables, up to +10.50 ps (falling DE's setup under `"D&!Q"` at (1.5, 1.5) ns).  The
plain long-lead transient that would check the envelope where it is furthest over
the clocked value needs 3.41e8 steps at the 1 ps step and was not run.

At tt_125C_1v95 (run `20261222T180951Z-603ce36d`, 248.4 ngspice CPU-min and 10,349
transients from an empty cache; the committed report is run
`20261222T210319Z-603ce36d`, written again from its cache) the held scan reaches the idle start at every point
and gmin / 10 moves no value by more than 0.007 ps.  edfxtp_1's 2 ns lead holds at
every one of its points.  dfrtp_4's hold of falling D at (1.5, 1.5) ns misses the lead
rule (-0.494 then -0.784 ps), the asynchronous and latch decks' 0.3 ns is longer than
the rule's 0.15 ns, and edfxtp_1's rising DE setup peaks earlier than at tt (held
307 ns under `"!D&Q"` and 2 µs under `"D&!Q"`), ages its description keeps.  There the envelope's second simulation runs and holds: CLK->Q is 1.04967 x
nominal 0.5 ps on the safe side and 1.05029 x 0.5 ps short.

At tt_n40C_1v40 (runs `20261222T181222Z-a6e380fb`, `20261222T194311Z-a6e380fb` and
`20261222T211041Z-a6e380fb`, 538.2 ngspice CPU-min from an empty cache for the three;
the committed report is run `20261222T213005Z-a6e380fb`, written again from their
cache) the flop deck's 4 ns lead holds for every flop and is the shortest, and the
held scans run to 400 ms and 4 s before they reach the idle start.  There gmin is not
low enough: dividing it by ten moves a held or idle value by more than 0.25 ps at 12 of
the 16 flop points, by up to +21.954 ps (dfrtp_4's setup of falling D, held 4 s).
dfxtp_1's setup of rising D keeps held 40 ns there, the first age of its scan, and
dfrtp_4's setup of rising D joins the idle start and held 40 ns, which its description
does not keep yet; doubling the margin moves dfxtp_1's setup of rising D at the first
point by -0.459 ps.  Two stops of the first run are fixed: a carry of 4 s ran into the
measured edges then placed at 1 s (they now lie at twice a carry's age past 1 s), and a
500 ps state-setting pulse left edfxtp_1's Q at the DC point's level.  For edfxtp_1,
whose rising DE setup keeps held 7.23 ms and 4 ms there, gmin / 10 moves values held
400 ms by up to -10.643 ps and at 10 points its DC point no longer stores Q (each such
search is that point's miss), and doubling the 6 ns settle time moves its glitch tables
by +0.429 to +1.500 ps at 8 points.  The latch deck's 0.3 ns lead holds, and 0.15 ns
gives every value within 0.009 ps.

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
    terse deck-timing --corner C --cell CELL...   # the constraint decks' timing and history rules (reports/)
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
