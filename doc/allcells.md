# allcells block

allcells is a small block that places and routes every row cell of the library with OpenROAD-flow-scripts on the ihp-sg13g2 platform as installed. The platform's tracks, power grid, fill cells and settings are used unchanged. The block holds ix_lat_x1 as a 4-word by 8-bit latch file:

- Two decoders of kit gates (sg13g2_nand2_1 and sg13g2_inv_1) turn the write and read addresses and enables into one WE and one RE per word.
- The D pins of a column share one data port.
- The Z pins of a column share one three-state read bit line, which feeds a kit sg13g2_inv_1.

| port | direction | function |
|---|---|---|
| lat_d[7:0] | input | write data |
| lat_wa[1:0], lat_we | input | write address and enable |
| lat_ra[1:0], lat_re | input | read address and enable |
| lat_qn[7:0] | output | inverted read bit lines |

`flow/allcells/netlist.py` writes the structural netlist from the `[library] cells` list of signoff/ixbank.toml, so a new cell joins the block by a wiring function of its own in that script. A listed cell without one stops the script. The netlist enters the flow through SYNTH_NETLIST_FILES, because Yosys stops at `check -assert` on the shared bit lines (DR4). The script also writes `cells.mk`, from which config.mk takes the LEF and GDS of the listed cells.

## Flow settings

config.mk sets only design variables: ADDITIONAL_SITES (IxbankSite2H), ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, a 140 by 140 um die with a 100 um core, three hooks and OR_SEED = 1. The SDC times the block from port to port against a 5 ns virtual clock. WE is not a clock in the SDC, so the write path into the latches is not timed.

There is no fast Liberty of the ix cells. The flow runs with `CORNERS = typ slow`, which reads the kit's and our tt and ss Liberty files, and ADDITIONAL_FAST_LIBS stays empty. A trial with the fast corner added stopped in the first OpenROAD stage with STA-1112 (no Liberty cell ix_lat_x1 for corner fast), so a fast corner cannot run on tt data by mistake.

Three hooks handle our cells:

| hook | script | action |
|---|---|---|
| PRE_FLOORPLAN_TCL | dont_touch.tcl | marks the ix cells dont_touch before eliminate_dead_logic |
| POST_FLOORPLAN_TCL | release_drivers.tcl | clears dont_touch again before the PDN stage |
| PRE_GLOBAL_PLACE_SKIP_IO_TCL | place_ix.tcl | places every ix cell FIRM at its phase, flip and stripe |

The first two are needed together. We ran the flow of this block twice with one of them left out:

| left out | what happened |
|---|---|
| dont_touch.tcl | eliminate_dead_logic kept 8 of the 32 latches (one driver per bit line) and removed 52 instances |
| release_drivers.tcl | global_connect skipped every ix cell (ODB-0383, 96 warnings), so their VDD and VSS pins were left unconnected in the database; signoff's routed LVS failed (368 nets in the layout, 432 in the schematic) while its DRC passed |

A kit sg13g2_buf_1 on each bit line was tried first, and global placement's remove_buffers took all eight out, so the bit lines now feed inverters.

## Placement

place_ix.tcl reads the Metal2 tracks, the IxbankSite2H rows and the TopMetal1 stripes from the database after the PDN stage. It gives each flip its own row pair (R0 and MY on R0 pairs, MX and R180 on MX pairs, as the rows allow) and leaves a pair free between them for the kit cells. In each pair one cell goes wholly under the first VSS stripe and one under the VDD stripe, on a phase not yet taken in that flip, and the other phases go clear of every stripe with at least 1.92 um to the next ix cell. The 4 latches beyond the 28 phase and flip cases abut an ix cell of their pair. Kit cells go where the placer puts them.

The platform's grid puts a VSS stripe at x = 32.66 to 34.86 um and a VDD stripe at 70.46 to 72.66 um, in a core that starts at 20.16 um. The routed DEF holds the Via1 to TopVia1 stack at the middle rail of each of the four cells under the VDD stripe.

`flow/allcells/phases.py` reads the DEF that the flow writes from 3_place.odb and prints each ix instance's flip, x, phase (x mod 0.42 um) and the stripe above it. Phases at the first run:

| flip | row pair y (um) | phases placed (um) | under VSS | under VDD |
|---|---|---|---|---|
| R0 | 68.04 | 0.00 to 0.36, all seven | 0.18 | 0.30 |
| MY | 83.16 | 0.00 to 0.36, all seven | 0.12 | 0.24 |
| MX | 30.24 | 0.00 to 0.36, all seven | 0.24 | 0.36 |
| R180 | 45.36 | 0.00 to 0.36, all seven | 0.06 | 0.18 |

## Results

Run: `make flow` on the working tree of commit 944a545 with the flow/allcells change, OpenROAD 26Q2, Yosys 0.69, KLayout 0.30.8, OR_SEED = 1, two runs on 8 cores and two on 2 cores. All four gave the same 5_2_route.odb (sha1 4db6058130b7).

| item | result |
|---|---|
| instances | 32 ix_lat_x1, 16 sg13g2_nand2_1, 28 sg13g2_inv_1, 22 sg13g2_buf_1 (port buffers added by the flow) |
| instance area | 1473.29 um², of which ix_lat_x1 1045.09 um² |
| core area, utilisation | 9434.88 um², 15.6% |
| fill | 583 sg13g2_decap_8, 39 sg13g2_decap_4, 53 sg13g2_fill_2, 45 sg13g2_fill_1 |
| phase and flip cases | 28 of 28, with 4 cells under VSS and 4 under VDD |
| DRT-0073 in all logs | 0 |
| detailed-route violations by iteration | 28, 8, 3, 0 |
| entries in 5_route_drc.rpt | 0 |
| antenna (check_antennas after detailed route) | 0 nets, 0 pins |
| worst setup slack at 5 ns | 3.65 ns |
| signoff routed, uses | ix_lat_x1 as now drawn |
| signoff routed, LVS | 1964 devices match |
| signoff routed, kit DRC (KLayout) | no violation |
| flow wall time, 8 cores | 52 s, 48 s |
| flow wall time, 2 cores (`taskset -c 0,1 make flow`) | 58 s, 56 s |

The wall time covers the whole ORFS run from the netlist to 6_final.gds. The stages themselves took 12 to 16 s on 8 cores and 20 s on 2 cores by the flow's own table, and the rest is start-up of the tools for each stage. The 2-core figure is well within the 4 minutes that the CI budget gives the flow.

The platform's FILL_CELLS holds decap cells, which have broken M1.b on other blocks. The kit's DRC found no violation on this block with them.

## Checks

`make flow` runs the unit tests of the three scripts, the flow in build/flow/allcells, phases.py and `flow/allcells/route_check.py`, and fails when:

- an ix cell is missing at a phase in a flip, no ix cell lies wholly under a VDD or a VSS stripe, an ix cell is not fixed, rotated or off the phase grid, or an instance of the netlist is missing from the placed block
- any log holds DRT-0073 or ODB-0383
- the last detailed-route iteration leaves a violation, or 5_route_drc.rpt has an entry
- the antenna check after detailed route reports a net or a pin
- a log, report, DEF, LEF or the configuration is missing or cannot be parsed
 `make test` runs the flow before `signoff run`, whose routed check judges 6_final.odb and 6_final.gds of this run.
