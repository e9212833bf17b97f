# Anpitch

Anpitch synthesises the input slices of a pad ring in the IHP SG13G2 process. A slice is a layout strip 80 um wide, and the slices of one input are stacked to the 180 um height of the kit's I/O cell. The first cell is `anp_schmitt33_x1`, a Schmitt-trigger input.

Every cell is built from three hand-written or shared sources:

| source | contents |
|---|---|
| `cells/CELL/CELL.cdl` | the transistor netlist |
| `cells/CELL/CELL.toml` | the placement recipe |
| `template/slice.toml` | the slice template (straps, tracks, guard rings, routing widths) |
| `rules/sg13g2_rules.toml` | the design rules, with the kit's own values |

The flow runs in four steps, each a subcommand of `python3 -m anpitch`:

| step | output | what it does |
|---|---|---|
| `plan CELL` | `build/plan/CELL.json` | places the devices and assigns the routing tracks |
| `draw CELL` | `build/gds/CELL.gds` | runs `klayout -zz` on `klayout/draw_slice.rb` to draw the layout |
| `lef CELL` | `build/views/lef/CELL.lef` | writes the abstract view |
| sign-off | `build/signoff/slices/` | `signoff run signoff/slices.toml` |

## Set-up

The project needs the following tools:

- KLayout
- ngspice
- Magic
- netgen
- Python 3.11 with the `klayout` module and pytest
- GNU make
- `signoff`, the project's sign-off command

The kit must be installed at `$PDK_ROOT/ihp-sg13g2`. The EDA tools are not Debian packages and must already be on `PATH`.

After `python3 -m pip install -e '.[test]'`, two commands do the whole job on a fresh machine:

```
make
make test
```

`make` builds every cell from source. `make test` runs the tests and then `signoff run signoff/slices.toml`, and fails if either fails. A test run that collects no test counts as a failure.

The CI script `.ci/run` installs everything the project uses (the Debian packages and the Python package with its test extra), checks that the EDA tools and the kit are present, and then runs `make` and `make test`.

## Make targets

| target | action |
|---|---|
| `all` | plans, draws and abstracts every cell whose sources changed (default) |
| `test` | `all`, then pytest and the sign-off run |
| `views` | copies the built LEF (and Liberty and Verilog, where built) into `lef/`, `lib/` and `verilog/` |
| `bench` | times planning and drawing of `anp_schmitt33_x1` from a clean build and prints the seconds |
| `clean` | removes `build/` |

Only `views` writes a committed path. Run it, and commit the result, after a change that moves a view.

## Sign-off

The last line of a `signoff` run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, one row for each open item with its reason. CI prints that list at the end of every run.

## Repository

| folder | contents |
|---|---|
| `anpitch/` | the Python package (planner, LEF writer and the drivers for KLayout and ngspice) |
| `klayout/` | the Ruby macros that draw the layout |
| `rules/` | the SG13G2 rule table |
| `template/` | the slice template |
| `cells/` | one folder for each cell, with its netlist and recipe |
| `signoff/` | the sign-off configuration and the pending list |
| `benches/` | ngspice decks for the cells |
| `doc/` | design notes |
| `tests/` | pytest cases and fixtures |
| `lef/` | committed LEF views |
| `verilog/` | committed Verilog views |
