# ixbank

ixbank generates double-height storage cells for IHP SG13G2: latch bits, register-file bits, ROM and CAM slices, one-hot read multiplexers and word-line drivers. A register file that synthesis would build as flip-flops and multiplexers can be built from these cells by the same synthesis and place-and-route flow. Every cell is made by one Rust program from a TOML spec in `specs/` and is drawn on a 7.56 um template of two kit rows, so it abuts the kit's `sg13g2_stdcell` cells.

## Set-up and build

On a fresh machine two commands do everything:

```
make          # builds every cell and view
make test     # unit tests, the build, the pin-access bench, the allcells block, extraction,
              # characterisation and the whole sign-off run
```

`make` writes the GDS to `build/gds/` and the other views to `build/views/`. The committed views (`rules/`, `cdl/`, `lef/`, `lib/`, `verilog/`) are refreshed with `make commit-views` after a change to the generator or the characterisation, and the sign-off run holds them equal to a fresh build. The Liberty files come from `ixbank charz`, which characterises the netlist that `signoff extract` writes from the layout at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), and the Verilog models from `ixbank verilog`, which reads the typical Liberty.

## Tools

The machine comes with the sign-off command `signoff`, ngspice, Magic, Netgen, KLayout, OpenROAD and Yosys, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and OpenROAD-flow-scripts in `$FLOW_HOME`. Rust (cargo) is taken from `/root/.cargo/bin`.

`.ci/run` installs with apt-get only those of make, python3, rsync, patch and git that are missing, and fetches the Rust crates with `cargo fetch --locked`. It stops if signoff, ngspice, magic, netgen, klayout, openroad, yosys or cargo is not found, if `$PDK_ROOT` holds no `ihp-sg13g2`, or if `$FLOW_HOME` holds no OpenROAD-flow-scripts with the ihp-sg13g2 platform, and otherwise calls `make test`.

## Sign-off

`signoff run signoff/ixbank.toml` judges the library with the kit's own DRC and LVS, extraction, LEF, abutment and model checks. Its last line is the verdict, and only SIGNOFF PASS is signed off. While parts of the library are not built, the verdict is SIGNOFF OPEN, and `signoff/pending` lists every item that is not met, one row each with its reason. Rows whose key starts with `ixbank-plan:` are cells, faults and studies that are not built yet.

## Cells

| cell | function | width (sites) | area (um²) | area goal (um²) |
|---|---|---|---|---|
| ix_lat_x1 | latch bit, transparent while WE is high, three-state read onto Z while RE is high | 9 | 32.66 | 48.99 |

The area is that of the placement boundary, printed by `ixbank gds ix_lat_x1`. The goal is the area of sg13g2_dlhq_1 and sg13g2_ebufn_2 in the kit's typical Liberty.

## Layout of the repository

| folder | contents |
|---|---|
| `crates/` | rules, geom, sizer, topology, cells, views and the `ixbank` command |
| `specs/` | one spec per cell |
| `rules/sg13g2.toml` | rules table, written by `ixbank rules` from the kit |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, written by `ixbank` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `flow/allcells/` | the block that places and routes every row cell with OpenROAD-flow-scripts |
| `benches/` | ngspice studies, the OpenROAD pin-access bench and the comparison with the kit's cells |
| `doc/` | design notes and the design review table |
| `tests/cases/` | test inputs written for this project |
| `tests/faults/` | planted faults, patches that signoff applies to a copy |
