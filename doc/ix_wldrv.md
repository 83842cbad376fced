# ix_wldrv_x4 word-line driver

ix_wldrv_x4 drives one word line of a register file in both polarities: WL = A&EN and WL_N = !(A&EN). A NAND2 forms the node nd, with EN on the device nearest nd, where R6 puts the input that is taken to arrive last. One inverter drives WL from nd. WL_N is taken one stage later, through a small inverter from nd to bn and an output inverter from bn. Each output has its own inverter and no inner node is a pin, so the load on WL_N does not move the WL arcs (design review DR1). With equal loads on both outputs, WL_N lags WL on both edges, so that a write closes with WWL falling while the write gate's PMOS is still on (second-round case C1). The target load is 54.3 fF on each output, eight WE pins of ix_lat_x1 and their routed wire, as the cell's spec explains.

| pin | direction | function |
|---|---|---|
| A | input | word select (a predecoded row line in the allcells block) |
| EN | input | enable (a group enable in the allcells block), nearest nd in the NAND2 stack |
| WL | output | A&EN |
| WL_N | output | !(A&EN), one stage behind WL |
| VDD, VSS | supply | middle rail, both outer rails |

## Sizes

The sizer treats nd as a branch: the WL path (NAND2, WL inverter) is sized for the load, and the branch inverter and the WL_N inverter are retuned around it. The drawn widths are whole fingers of the bands, 0.82 um for NMOS and 1.24 um for PMOS, at a length of 0.13 um. The figures below are from `target/release/ixbank size specs/ix_wldrv_x4.toml` at tt, and the drawn widths are those of the CDL schematic.

| stage | input | output | gain | NMOS, sized (drawn) | PMOS, sized (drawn) |
|---|---|---|---|---|---|
| ND | A, EN | nd | 6.18 | 0.82 um (1 finger, 0.82 um) | 1.24 um (1 finger, 1.24 um) |
| WL | nd | WL | 5.33 | 2.19 um (3 fingers, 2.46 um) | 4.04 um (4 fingers, 4.96 um) |
| BN | nd | bn | 5.77 | 0.35 um (1 finger, 0.82 um) | 0.65 um (1 finger, 1.24 um) |
| WLN | bn | WL_N | 5.77 | 2.02 um (3 fingers, 2.46 um) | 3.73 um (4 fingers, 4.96 um) |

The sizer predicts 96.9 ps from A to WL and 148.0 ps from A to WL_N. The branch inverter is drawn at one full finger because a band holds no narrower device.

## Layout

The cell is 9 sites wide, 4.32 by 7.56 um (32.66 um²), which is the area of the kit cells that give the same outputs (sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_4). Every wire is on Metal1 or GatPoly, and the drawn layers of build/gds/ix_wldrv_x4.gds are Activ, GatPoly, Cont, Metal1 with its pin and text purposes, pSD, NWell and prBoundary. The devices sit in the four bands of the template (crates/cells/src/columns.rs): NMOS above the lower VSS rail and PMOS under the middle rail in the lower row, and the mirror of both in the upper row. The lower row holds the NAND2 and the WL inverter. The upper row holds the WL_N inverter and, to its right, the branch inverter, whose gates are gate columns of the WL inverter continued across the middle rail. Each row's channel carries one wire track and one pad track, and the A and EN pins lie on the pad track of the lower row. The layout passes drc and lvs in `signoff run signoff/ixbank.toml --only drc,lvs`.

## Characterisation

charz characterises the four combinational arcs (A and EN to WL and to WL_N) on the extracted netlist at tt and ss. Each output's arcs are measured with the other output on the first load index (1 fF). An edge that moves one output moves the other one as well, so the window of every point must also hold the settling of the other output, and charz stops when it does not. Each energy table holds the whole cell's energy for the edge, less leakage and less the C·V² of every load that the edge charges (the measured output's load, and 1 fF on the other output when it rises).

`taskset -c 4,5 make bench-charz` took 40.5 s for this cell on 2 workers (856 transients in 10 ngspice processes), within the share of 109 s per cell of the characterisation budget (DR7). Each measured edge is a run of its own from the operating point of its side state.

The figures of the tables were compared with second simulations in `cargo test --release -p charz --test second_opinion -- --nocapture --test-threads=1` (decks of their own, not charz's deck builder):

| figure | corner | second simulation | charz |
|---|---|---|---|
| A to WL rise, 174 ps and 64.8 fF | tt | 211.10 ps | 211.15 ps |
| A to WL fall, 174 ps and 64.8 fF | tt | 202.84 ps | 202.72 ps |
| A to WL_N fall, 174 ps and 64.8 fF | tt | 286.34 ps | 285.41 ps |
| A to WL rise, 174 ps and 64.8 fF | ss | 306.84 ps | 307.02 ps |
| energy of the A rise, 18.6 ps and 1 fF | tt | 30.157 fJ | 30.161 fJ (WL rise_power) |
| energy of the A fall, 18.6 ps and 1 fF | tt | 36.664 fJ | 36.563 fJ (WL fall_power) |
| capacitance of A | tt | 3.280 fF | 3.304 fF |
| capacitance of EN | ss | 3.462 fF | 3.457 fF |

The limits are 3% for delays in the middle of the table, 2 ps at the first entries, and 10% for energy and capacitance. Every comparison in the test met its limit. The capacitance is the charge over swing of the small-signal capacitance at 1 MHz. At 100 MHz the NAND2 node does not follow the pin near its switching point, and A read 2.826 fF at ss, 12% under charz. The test `time_step_holds_the_a_to_wl_arc_within_1_ps_of_a_1_ps_reference` (`cargo test --release -p charz --test ngspice`) holds the A to WL arc at tt within 0.89 ps of a 1 ps-step reference at all 49 points.

## Load on the other output

The bench benches/wldrv_load drives A and EN with 96.6 ps ramps (the second slew index) into seven copies of the extracted cell. All figures below are from `signoff sim signoff/ixbank.toml wldrv_load`, and every delay runs from 50% to 50%.

With WL on 54.3 fF, the WL delays move by at most 0.16% at tt and 0.17% at ss as WL_N goes from 0 to 20 and 40 fF. The largest change is on the falling edge, where a heavier WL_N delays WL by 0.2 to 0.4 ps.

| corner | arc | WL_N 0 fF | 20 fF | 40 fF |
|---|---|---|---|---|
| tt | A to WL rise | 176.00 ps | 176.03 ps | 176.03 ps |
| tt | A to WL fall | 162.94 ps | 163.16 ps | 163.19 ps |
| tt | EN to WL rise | 174.68 ps | 174.71 ps | 174.71 ps |
| tt | EN to WL fall | 159.39 ps | 159.61 ps | 159.64 ps |
| ss | A to WL rise | 264.97 ps | 265.02 ps | 265.01 ps |
| ss | A to WL fall | 235.63 ps | 235.98 ps | 236.03 ps |
| ss | EN to WL rise | 259.63 ps | 259.68 ps | 259.67 ps |
| ss | EN to WL fall | 230.51 ps | 230.85 ps | 230.90 ps |

The delays of the 0 fF copy lie within 0.22% of the typical and slow Liberty tables at 96.6 ps, interpolated to 54.3 fF through the three nearest loads.

The other direction does not hold. With WL_N on 54.3 fF, the WL_N delays fall by up to 5.5% at tt and 5.8% at ss as WL goes from 0 to 54.3 fF (A to WL_N fall from 251.87 to 238.10 ps at tt, and from 386.59 to 364.37 ps at ss). A heavy WL rises slowly, so the WL inverter's gate-drain capacitance takes less charge from nd, and nd, bn and WL_N switch earlier. The Liberty's WL_N arcs are measured with WL on 1 fF, so at the target load on WL they are 11 to 14 ps slower than the cell at tt.

## WL_N lag

At the target load on both outputs, WL_N lags WL by the figures below, the lesser of the A and EN edges.

| corner | WL rising, WL_N falling | WL falling, WL_N rising |
|---|---|---|
| tt | 62.08 ps | 36.88 ps |
| ss | 99.36 ps | 56.91 ps |

The array bit's setup and hold against WWL_N will be characterised with these figures. The difference of the Liberty tables at 96.6 ps and 54.3 fF gives 11 to 14 ps more at tt (75.7 and 48.3 ps), because of the WL_N arcs' light WL load.
