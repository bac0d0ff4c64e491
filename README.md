# thrsize and wake33

thrsize is a Tcl package that sizes, draws and characterises a duty-cycled temperature sensor on the SKY130 thick-oxide devices. wake33 is its first sensor, for the always-on 3.3 V domain of a microcontroller.

    make          # install what is missing, size, emit, draw and run signoff on wake33
    make test     # run the tests, ending with a line "N passed, N failed"
    make bench    # the core bench over corners, supplies and temperatures on the schematic
    make core-runs     # operating point, leakage and start-up of the extracted core, into tests/cases
    make ramp-runs     # ramp bench by hand, power-down current and mismatch of the core with vref and ramp, into tests/cases
    make ramp-leak     # the power-down current of the core, vref and ramp alone
    make ramp-codes    # the ramp time at every trim code of the extracted cells, into tests/cases
    make comp-runs     # power-down, start-up states and t_d over temperature of the loop with the comparator, into tests/cases
    make crossing-runs # start-up of the whole loop at the crossings of the ranges and with mismatch, into tests/cases
    make comp-wiring   # the drawn capacitance on the comparator's delay path, from its extraction, into the spec's cmp_wiring
    make characterise  # the sizer's MOS fit at each locked corner and its temperature law, for thrsize/kit.tcl

`make size` sizes wake33 for the frequency window and temperature range of its spec. The sizer also takes them as options, in Hz and C and inside the spec's own, for example

    tclsh thrsize/cli.tcl size -fmin 1.7e6 -fmax 3.1e6 -tmin -40 -tmax 125

## Tools

The flow needs the machine's EDA tools on PATH (Magic, ngspice, xschem, netgen, KLayout with its Python module in `$PYTHON_EXE`, which also needs NumPy), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `make install` adds the Debian packages it can (Tcl, make) and stops with a message for anything else that is missing.

`signoff run signoff/wake33.toml` judges the build. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| thrsize/ | the package, one file per command, with the kit facts and the equations |
| thrsize/cells/ | one file per cell with its devices, nets and placement |
| specs/ | sensor specifications |
| benches/ | the ngspice decks that signoff runs, and their post scripts |
| design/ | schematics and symbols written by `thrsize emit` (`make design` rewrites them) |
| signoff/ | the signoff configuration, the locked limits, the open items and the configuration of the design runs (wake33_runs.toml) |
| tests/ | tcltest files, their inputs (cases), planted faults (faults) |
| scripts/ | the install script, the bench-run benchmark (`make bench-cost`), the MOS characterisation and its fit (`make characterise`) and the design runs of the core (`make core-runs`) of vref and ramp (`make ramp-runs`, `make ramp-codes`) and of the loop with the comparator (`make comp-runs`, `make crossing-runs`), and the comparator's wiring for the spec (`make comp-wiring`) |
| doc/ | design notes and the design review |
| build/ | everything that make generates, never committed |

From tclsh, `lappend auto_path thrsize; package require thrsize` gives the `thrsize` command; `tclsh thrsize/cli.tcl SUBCOMMAND ...` does the same from the shell.
