# TERSE

TERSE characterises sky130_fd_sc_hd sequential cells with its own ngspice runs, writes
Liberty (NLDM) that OpenSTA and Yosys read, and parses and writes Liberty.  Release 1
builds sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80: CLK->Q delay and transition tables,
setup and hold by the 1.05 pushout criterion, and pin capacitance.  What is not built
yet is listed, a row each, in `signoff/pending`.

## On a fresh machine

    make lib     # the main job: dfxtp_1 at tt_025C_1v80 into libraries/tt_025C_1v80/
    make test    # the tests

Both make a virtual environment in `.venv` first.  `.ci/run` is what CI runs: it
installs what it uses, runs `make test`, builds the CI sample from an empty cache,
runs `signoff run signoff/hd_seq.toml`, and prints `signoff/pending`.

## Tools it needs

- ngspice 45 on PATH, and the sky130A kit in `$PDK_ROOT` (device models in
  `libs.tech/combined`, the cells' SPICE, LEF and Liberty in `libs.ref/sky130_fd_sc_hd`).
- OpenSTA (`sta`) and Yosys, which signoff uses to read the written Liberty.
- `signoff`, the project's sign-off command.  Only a last line `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

## Commands

    terse characterize [--cell CELL] [--corner CORNER] [--out DIR]   # Liberty from ngspice
    terse grid CELL                    # the cell's one grid, from the kit's tt index points
    terse pushout                      # the 5 % pushout study of dfxtp_1 (reports/)
    terse roundtrip FILE...            # parse, write, parse and compare Liberty
    terse cache [--max-gb N]           # the result cache in $TERSE_CACHE (default ~/.cache/terse)

`terse <command> --help` says more.  Environment: `TERSE_JOBS` (workers; default the
cores), `TERSE_CACHE`, `TERSE_BUILD` (run folders; default `build`).

## Layout

`src/terse/spice/templates/` SPICE deck templates; `src/terse/spice/` rendering, the
ngspice runner, raw reader and cache; `src/terse/measure/` crossings, delay, search and
capacitance; `src/terse/liberty/` the Liberty AST, parser, writer and tables;
`src/terse/cells/` one description a cell with its grid; `libraries/` committed Liberty
(generated); `reports/` short reports; `signoff/` sign-off configuration and the
pending list; `docs/review.md` the design review's findings and what covers each.
