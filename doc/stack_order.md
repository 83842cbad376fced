# Read stack order in ix_lat_x1

Each read stack of ix_lat_x1 has two series devices. The select device (RE in the pull-down, re_n in the pull-up) is next to Z, and the data device, gated by the stored node qb, is next to the rail. The select is the late input, so it drives the device nearest the output. The stack-order bench is meant to show this on the extracted netlist by finding the bottom-of-stack input slower than the top one.

Case 2 of the second design review says that this bench cannot see the order in ix_lat_x1. qb is not a pin, so the bench can only reach it through D, and the D to Z delay also contains the write gate and the forward inverter. D to Z would then be slower than RE to Z whichever way the stack was built. The review suggests cutting qb from the data gates in the bench's copy of the netlist and driving them directly. We simulated the bench as planned, the suggested bench, and a third bench that measures each stack alone, on the built netlist and on a copy with the stacks swapped.

## Bench

All three benches use the extracted netlist of ix_lat_x1 (flat, with its parasitic capacitors) at tt (mos_tt, 1.2 V, 25 C). Inputs are ideal sources with 18.6 ps edges (20 to 80 %, a 31 ps linear ramp), and Z is loaded by 1 fF. Delays run from the 50 % point of the input to the 50 % point of Z.

The extraction names the devices X0 to X15. The script finds the four read-stack devices by model, gate and channel nets and prints their names. In the netlist of the redrawn cell (Metal1 and poly only, the layout described in the note ix_lat_x1) they are:

| schematic device | instance | drain, gate, source |
|---|---|---|
| MN_RDD | X14 | nrd, qb, VSS |
| MN_RDS | X6 | Z, RE, nrd |
| MP_RDD | X15 | prd, qb, VDD |
| MP_RDS | X0 | Z, re_n, prd |

The swapped copy exchanges the gate nets within each stack and changes nothing else: X14 qb to RE, X6 RE to qb, X15 qb to re_n, X0 re_n to qb. qb then drives the device next to Z and the select drives the device next to the rail. Diffusion areas and parasitic capacitors stay those of the built layout.

The benches are:

- **plan**, the bench of ixbank architecture (Characterisation and calibration) as case 2 reads it, with qb reached through D. WE and RE are high and D switches, which gives D to Z for both Z edges. The RE arcs start with a new value written and held while RE is low, and RE then rises. re_n comes from the cell's own inverter.
- **cut**, the review's suggestion. The gates of both data devices are moved from qb to a new port (data_gate), which is driven directly. The latch is written to 0 and held with WE low, so qb is static and reaches Z only through coupling. RE drives the NMOS select through its pin, and the gate of the PMOS select is moved from re_n to a new port (select_n) driven with the complement of RE at the same 50 % time. We drove re_n directly because with re_n from the cell's inverter, the rising RE arc would contain one inverter stage that the data arc does not, which is the same kind of bias that case 2 is about. The cell's RE_N inverter still switches with RE but drives no read device.
- **split**, each stack alone. As in the cut bench, but the NMOS and PMOS data gates get separate ports (data_n, data_p). While one stack is measured, the other is held off by its own select and data gate.

In every arc the measured input arrives last. For a data arc the select is already on, and for a select arc the data gate has been at its new value for at least 400 ps, so the node between the two devices starts from the state that the arc's order gives it.

While neither stack drives Z, Z is held at a rail through an ideal switch (1 ohm on, 1 Tohm off), as another driver on a shared read line would hold it. The switch opens 100 ps before the next arc. It was added because an earlier version of the script, without it, left Z floating, and the data edges coupled Z past the rails and slowed the select arcs that followed. Those figures are not reproduced by the committed script and are not quoted here.

Every measure must be printed exactly once and parse as a number. Z must be within 0.12 V of its starting rail just before the input edge and of the opposite rail 300 ps after it, and the delay must lie between 0 and 300 ps. Each run is stopped by a `stop when` condition, as in the note Write skew in the latch bit, because ngspice 45 with the PSP model sometimes fails to converge on the final time point. The time step is limited to 0.5 ps.

## Results

"Input" is D in the plan bench and the data gate in the other two. "Select" is RE, or select_n for the pull-up arc of the split bench. "Input slower" is the comparison the bench would check.

| bench | copy | Z edge | input | input to Z (ps) | select to Z (ps) | difference (ps) | input slower |
|---|---|---|---|---|---|---|---|
| plan | built | rise | D | 107.6 | 44.1 | +63.5 | yes |
| plan | swapped | rise | D | 95.3 | 48.9 | +46.4 | yes |
| plan | built | fall | D | 97.2 | 22.1 | +75.1 | yes |
| plan | swapped | fall | D | 89.9 | 27.7 | +62.2 | yes |
| cut | built | rise | data gate | 42.5 | 26.8 | +15.7 | yes |
| cut | swapped | rise | data gate | 32.5 | 31.2 | +1.3 | yes |
| cut | built | fall | data gate | 33.5 | 22.5 | +11.0 | yes |
| cut | swapped | fall | data gate | 25.8 | 26.4 | -0.6 | no |
| split | built | rise | data gate | 32.4 | 29.6 | +2.8 | yes |
| split | swapped | rise | data gate | 29.6 | 32.4 | -2.8 | no |
| split | built | fall | data gate | 26.6 | 24.0 | +2.6 | yes |
| split | swapped | fall | data gate | 23.2 | 26.3 | -3.1 | no |

On the first layout of ix_lat_x1 (q and qb crossing the middle rail on Metal2), the same script gave D to Z slower than RE to Z by 51 to 84 ps on both copies, the cut bench passed the swapped copy by 0.5 ps on both edges, and the split bench gave +2.5 and +3.1 ps built and -2.5 and -2.2 ps swapped.

## Discussion

Case 2 holds on both layouts. On the redrawn cell D to Z is 46 to 75 ps slower than RE to Z on both copies, so the planned comparison passes with the stacks swapped.

The suggested bench does not tell the two copies apart either. On the swapped copy of the redrawn cell the data gate is still slower than RE on the rising edge, by 1.3 ps, and faster by 0.6 ps on the falling edge. On the first layout it was slower by 0.5 ps on both edges. In this bench the data gate switches both stacks at once, as qb does in the cell. A likely cause, not measured here, is the stack that turns off, which still conducts during the 31 ps ramp and fights the one that turns on. The select arcs start with the other stack already off. Compared with the split bench, the data arcs of the cut bench on the redrawn cell are 2.6 to 10.1 ps slower and the select arcs move by at most 2.8 ps. That asymmetry is larger than the effect of the order itself.

With each stack measured alone, the comparison flips. On the redrawn cell the bottom input is slower by 2.8 and 2.6 ps on the built copy, and the data gate, now on top, is faster by 2.8 and 3.1 ps on the swapped one. The whole effect of the order is therefore about 5 ps at this corner, slew and load, with about half of it on each side of zero.

For the stack-order bench of storage cells this means:

- A comparison of D to Z against RE to Z cannot be the stack-order check of ix_lat_x1. By the same argument it cannot be used for ix_rf1r1w_x1 or for any stack gated by a stored node, although those cells were not simulated.
- The bench has to cut the stored node from the data gate in its copy of the netlist and measure each stack alone, with the other stack held off, Z held at the starting rail until shortly before the edge, and both select polarities driven directly.
- The margin is only 2 to 3 ps. The check should be "bottom input slower", with no added margin in either direction, and it should be rerun at a finer time step before a result close to zero is trusted.

As a rough check against another bench, the plan bench's RE to Z rise on the redrawn cell (44.1 ps) exceeds its fall (22.1 ps) by 22.0 ps (26.3 ps on the first layout). The rise passes the cell's RE_N inverter and the PMOS stack, the fall only the NMOS stack, and the WE to WE_N inverter of the same size takes 23.0 to 24.5 ps at tt in the note Write skew in the latch bit. The inverter of the write-skew note is the schematic's, with no wiring, so the two agree only to within the wiring and the difference between the stacks, which is still enough to rule out a factor of 2 or a swapped edge.

## Not simulated

- Only tt, one slew (18.6 ps) and one load (1 fF) were run, with no mismatch. The slow-slew region, where the top input is expected to be slower, was not run.
- The swapped copy is an edit of the gate nets. A layout with the stacks really swapped would have other diffusion areas and wiring capacitance.
- Cutting qb from the data gates leaves the wiring capacitance of qb on qb. The new data ports carry only the device gates.
- The cut and split benches were not run with re_n taken from the cell's own RE_N inverter.
- No other storage cell was simulated, and the signoff stack-order bench itself was not built or run.

## Reproducing

The table was printed by `python3 benches/stack_order/run.py`, run from the repository root with build/extracted/ix_lat_x1.spice in place (`signoff extract signoff/ixbank.toml ix_lat_x1` writes it). It writes six decks and their logs under benches/stack_order/run/, runs two ngspice processes at a time, and took 6 s of wall time here on the redrawn cell. A rerun with `--step 0.1` (24 s) moved no entry by more than 0.1 ps. `python3 -m unittest` in benches/stack_order runs the tests of the netlist edits, the stimulus check and the log parser.
