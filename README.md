# WEFT

WEFT is a library of MOS current-mode logic (MCML) cells for the IHP SG13G2 kit. Every cell is generated in Python with `klayout.db`, and the devices and wires inside each cell are placed and routed by OR-Tools CP-SAT models. The library is signed off with `signoff`.

## Set-up

Two commands build and check the library from the repository's root:

```
make library
make check
```

`make library` installs the Python packages the library is built with (`pip install -e '.[test]'`), then builds every cell with its LEF view and the extracted netlists that the checks read, characterises the logic cells at tt and ss in ngspice into Liberty, writes the Verilog models from the typical Liberty, and places and routes the library's block (doc/block.rst) with OpenROAD-flow-scripts. It prints the solver time of every cell against the aim of a minute a cell on one core, the characterisation time of each corner, and the block's run time, routing violations, wire length and utilisation. `make check` runs the template check (with the VBN strap sites of the cells wider than a block's tap pitch), the rule test (the rule table against the kit's DRC deck, doc/rule_test.rst), the rail-current estimate of the block, the tests and then `signoff run signoff/weft.toml`, and prints how each planted fault was caught. Each command prints the time of every step.

The project needs these tools:

- `signoff`, the machine's sign-off command
- KLayout's Python module, OR-Tools and pytest, which `make library` installs from the registry
- ngspice, Magic and Netgen, which `signoff` runs
- OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`, which place and route the block
- the IHP SG13G2 kit under `$PDK_ROOT`

## Sign-off

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is a row of signoff/pending, the one open list of the project, which CI prints at the end of every run.

signoff/weft.limits.toml is the locked specification. It is copied by command from the project's lock folder and is never edited:

```
rsync -rl --exclude pending ../shared/lock/ .
```

signoff/weft.toml includes it and adds the paths and lists that follow the implementation.

The committed views in lef/, lib/ and verilog/ are copies of the built ones; after a change that moves them, `make views` copies them over and `signoff run` checks that the two agree.

## Folders

| folder | contents |
|---|---|
| weft/ | the Python package (rules, template, devices, cells, views, characterisation, checks) |
| rules/ | the SG13G2 layout rule table |
| cells/ | the hand-written schematics |
| lef/ | the committed LEF views |
| lib/ | the committed Liberty, one file a corner |
| verilog/ | the committed Verilog views |
| benches/ | the ngspice benches of the specification rows |
| flow/ | the block's netlist and its OpenROAD-flow-scripts configuration |
| reports/ | short generated reports, such as the pin-access report |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | the unit tests, with tests/cases, tests/fixtures and tests/faults |
| doc/ | documents |
| build/ | everything that is built (not committed) |

GDS, extraction output and waveforms are never committed.
