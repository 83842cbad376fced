# ix_rdmux4_x1 one-hot read mux

ix_rdmux4_x1 selects one of four data bits, Y = D0&S0 | D1&S1 | D2&S2 | D3&S3, with at most one select high, as a decoder drives them. Two AOI22 gates form y01 = !(D0&S0 | D1&S1) and y23 = !(D2&S2 | D3&S3), and a NAND2 forms Y = !(y01 & y23). The function holds for any select pattern, but the library declares only the legal set to signoff (`legal` in the cell's `[[cell]]` entry), so logic and characterisation see at most one select high.

In each NMOS stack of an AOI22 the select Si is the device next to the AOI22's output and the data Di the device next to VSS, because the select is the late input (R6). The AOI22 pull-up is two parallel pairs in series, the pair of D0 and S0 (D2 and S2) next to VDD and the pair of D1 and S1 (D3 and S3) next to the output, so every series level holds one select and one data device and R6 cannot apply there. In the NAND2, y01 drives the devices next to Y and y23 those next to VSS.

| port | direction | function |
|---|---|---|
| D0, D1, D2, D3 | input | data bits |
| S0, S1, S2, S3 | input | one-hot selects, nearest the AOI22 outputs in their stacks |
| Y | output | the selected data bit, low when no select is high |
| VDD, VSS | supply | middle rail, both outer rails |

The port order of the schematic, the LEF and signoff's entry is D0 D1 D2 D3 S0 S1 S2 S3 Y VDD VSS.

## Load

The target load on Y is 4.9 fF. A 16-word file can be read through two levels of 4:1 muxes, and Y of a first-level mux then drives one D pin of the second-level ix_rdmux4_x1 and a short wire. The D pin is taken as 3.37 fF, the sizer's gate capacitance of one NMOS and one PMOS finger (calib/sg13g2.toml, corner tt), until charz measures it. The wire is taken as 1.55 fF, the mean of the 155 nets of the routed allcells block that join two cell pins and no port. The spec gives both sources. Where the read data leaves the file and drives logic, the heavier load is left to ix_rdmux4_x2.

## Sizes

The sizer takes the path from a select (or data) input through its AOI22 and the NAND2 to the load. Every AOI22 input has the same logical effort, so one path serves all eight inputs. The AOI22 is fixed at one finger of each band (0.82 um NMOS, 1.24 um PMOS, length 0.13 um) and the NAND2 is sized for equal gains. The circuit fixes the stage count at two; N-hat is printed beside it. A NAND2 NMOS stack wider than one finger is written into the schematic as one stack per finger, because the layout does not join the stack nodes of separate fingers. The figures are from `target/release/ixbank size specs/ix_rdmux4_x1.toml`, and the drawn widths are those of cdl/ix_rdmux4_x1.cdl.

| stage | inputs | output | gain | NMOS, sized (drawn) | PMOS, sized (drawn) |
|---|---|---|---|---|---|
| AOI22 | D0, S0, D1, S1 | y01 | 2.058 | 0.82 um, fixed (1 finger) | 1.24 um, fixed (1 finger) |
| NAND2 | y01, y23 | Y | 2.058 | 1.021 um (2 stacks of 0.82 um) | 0.945 um (1 finger, 1.24 um) |

The path effort is 4.236 and N-hat 0.91. The sizer predicts 9.803 tau_inv (55.3 ps at tt). charz gives 86.8 to 124.7 ps at tt for the same load (doc/sizer_vs_extracted.md, at the slew each arc gives itself), so the sizer is 36 to 56% fast. These rows are listed misses of R10, with the same likely cause as on ix_wldrv_x4 (calib's input slope).

The layout draws the NAND2 as two NMOS stacks and one PMOS finger per input, which the sizer gives for loads from 3.17 to 8.44 fF (`ixbank size` on the spec with only load_ff changed, in steps of 0.01 fF). Outside that range the layout refuses the netlist with a message naming the NAND2, and a test holds the cell to both ends.

## Layout

The cell is 10 sites wide, 4.80 by 7.56 um (36.29 um², as `target/release/ixbank gds ix_rdmux4_x1` prints), against the area goal of 38.10 um² (sg13g2_mux4_1). It is drawn on Metal1 and GatPoly only, from the band columns of crates/cells/src/columns.rs. The lower row holds AOI22 y01 and the NAND2, and the upper row holds AOI22 y23 at the same x positions, mirrored about the middle rail.

Each AOI22 is four gate columns. The gate order of both is kept in `AOI_GATES` in crates/cells/src/rdmux4.rs: D0 S0 S1 D1 in the lower row and D2 S2 S3 D3 in the upper row. The NMOS columns under them are VSS, node, output, node, VSS, so each outer gate is the device next to VSS and each inner gate the device next to the output. The PMOS columns are m, VDD, m, output, m, where m is the node between the two pairs. The layout reads from the netlist which gates form a stack and which pair stands next to VDD, but it does not hold the drawn order within a stack to the netlist, so that LVS and the stack-order bench judge it.

The NAND2's gates are y23, y01, y01, y23. Its first column is the AOI22's last VSS column, where the AOI22's PMOS node m ends and the NAND2 has no PMOS; its PMOS stands under the last two gates only. The two y23 gates run straight across the middle rail into the upper row's channel, where a poly bar joins them and meets y23 through a contact. The first of them keeps Gat.d from the AOI22's PMOS Activ (0.285 um from the shared column instead of the contacted 0.255 um). The two y01 gates are joined by a poly bar in the lower channel.

Each row's channel and bands are used as below (lower row, y in um; the upper row is at 7.56 less each figure).

| y (um) | what |
|---|---|
| 0.48 to 1.30 | NMOS band |
| 0.94 to 1.10 | low track: the AOI22 output from its NMOS column to the riser column, and Y from its NMOS column to its pin |
| 1.37 to 1.90 | input pins, 0.29 um wide, over the poly pads at 1.52 |
| 2.06 to 3.30 | PMOS band |
| 2.13 to 2.29 | high track: m from the first to the middle column, the AOI22 output from its PMOS column to the riser column |
| 3.18 to 3.34 | top wire: m from the middle to the last column, M1.e (0.22 um) under the middle rail |

The tracks pass over the bands where a column holds one contact at an edge of its band instead of a full column of contacts: the VDD column and the last column of each AOI22 hold theirs at the rail's edge, and the AOI22 output's PMOS column at the channel's edge. The riser column, where each AOI22 output runs from its low to its high track, is the NAND2's first stack node column at x = 2.74 um, and in the upper row it also carries the contact to the y23 bar. The Y pin is a 0.29 um strip over the second NMOS stack node from 0.48 to 2.21 um, which meets the NAND2's PMOS output column.

## Runs

| command | result | wall time |
|---|---|---|
| `signoff run signoff/ixbank.toml --only drc,lvs,lef,abutment,original,pex` | drc, lvs, lef, abutment, original and pex pass for all three cells, with ix_rdmux4_x1.wiring_fF = 6.39 | 19 s |
| `make pin-access` | every signal pin of ix_rdmux4_x1 has an access point at all seven phases in all four flips (28 placements), and so do those of ix_lat_x1 and ix_wldrv_x4 | 21 s |
| `cargo test --release -p topology --test rdmux4` | 14 tests pass | under 1 s |
| `cargo test --release -p cells --test rdmux4 --test columns_crossing` | 13 and 5 tests pass | 7 s |

Each ran with `taskset -c 2-7` on this machine.

The topology tests evaluate Y at switch level over all 80 legal input states, check that the legal set is at most one select high (five of the 16 select states) and that signoff's `legal` expression gives the same set, find each select next to its AOI22's output, and hold the NAND2's widths to a hand calculation in the chapter's technology. The layout tests read back from the drawn cell which net each NMOS finger stands next to, compare the fingers with the sizer's in the cell and in its GDS file, and check that every signal pin holds the kit's Via1 pad.

For one run the lower row's order in `AOI_GATES` was changed to S0 D0 D1 S1 and then changed back. `target/release/ixbank gds ix_rdmux4_x1` drew that cell, and `signoff run signoff/ixbank.toml --only drc,lvs` passed drc and failed lvs on the four NMOS devices of AOI22 y01. A layout test draws the same order through `ix_rdmux4_ordered` and holds it to the same shapes under other nets, with S0 and S1 read back next to VSS.

## Characterisation

charz characterises the eight arcs Di and Si to Y at tt and ss on the extracted netlist, in the 80 legal states. `taskset -c 4,5 make bench-charz` took 267.6 s for this cell on 2 workers, 832 of its 3424 transients measuring pin capacitance. Each measured delay edge starts from the operating point of its side state, and the signoff row settled_rdmux4 holds the S2 and D2 to Y falling arcs within 5% or 2 ps of the cell started from that state (note charz figures against second simulations). At 18.6 ps and 1 fF each Di is slower than its Si on the rising edge of Y (crates/charz/tests/worst_arc.rs reads the Liberty files), and the signoff row stack_rdmux4 holds the same order on the extracted netlist at tt and ss. At the slowest slew index S0 and S2 are slower than D0 and D2 at tt, a listed miss of R13. doc/cells_vs_kit.md puts the cell beside sg13g2_mux4_1.
