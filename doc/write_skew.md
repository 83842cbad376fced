# Write skew in the latch bit

ix_lat_x1 and ix_rf1r1w_x1 share one latch core: a transmission gate writes D onto q, and a clocked keeper holds q once the gate is off. The keeper's NMOS side is clocked by we_n and its PMOS side by WE. In ix_lat_x1, we_n comes from a local inverter and lags WE. In ix_rf1r1w_x1, WE and we_n are the WWL and WWL_N pins, and the word-line driver raises WWL_N one stage before WWL falls. For that stage at the end of every write, both lines are high. The gate's PMOS is then off and the keeper's NMOS side is on, so a rising D has to pass the NMOS alone against the keeper.

Case C1 in the second round of the design review says that a setup time measured with both edges together is optimistic for such a bit, and that a write which meets it can be lost. We measured setup against the skew to find out.

## Bench

Both benches build the cell from its committed schematic, cdl/ix_lat_x1.cdl (sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um, NMOS W = 0.64 um, PMOS W = 0.92 um), with RE held low and Z loaded by 5 fF. The ix_lat_x1 bench uses the cell as it is and drives WE alone. The array-bit bench uses a copy with the local inverter (MN_WEN, MP_WEN) removed and we_n made a port, and drives WE and we_n directly as WWL and WWL_N.

- D, WE (WWL) and WWL_N are ideal sources with 18.6 ps edges (20 to 80 %, a 31 ps linear ramp).
- WE is high from the start with D at the old value, so the bit starts out holding the old value. D moves to the new value a time t before the 50 % point of the WE fall.
- WWL_N rises a lead s before the WWL fall, at 50 % points. A negative s means that WWL_N rises after WWL falls, which is the order the local inverter gives in ix_lat_x1.
- A write counts as done when q is on the new side of VDD/2 at 1.495 ns after the WE fall.
- Setup is the smallest t that writes. Both ends of the bracket are simulated first and must disagree. The bracket runs from 150 ps after the later of the WWL fall and the WWL_N rise to 300 ps before the earlier one (from 150 ps after to 300 ps before the WE fall in ix_lat_x1), and 12 bisection steps bring it to 0.35 ps or less.
- The inverter delay (WE fall to we_n rise, 50 % to 50 %) is measured in the ix_lat_x1 bench, where WE_N carries the gates of MP_TG and MN_FBC. The array bench uses it as s = +delay and s = -delay. It is measured separately for each data edge, and the two values differ by up to 2.2 ps.
- Corners are tt (mos_tt, 1.2 V, 25 C) and ss (mos_ss, 1.08 V, 125 C).
- The time step is limited to 2 ps. A rerun with `--step 0.25` (0.25 ps) moved no setup by more than 0.4 ps.

Every run is stopped by a `stop when` condition 5 ps after the sample point. Without it, ngspice 45 ended many of these runs with "timestep too small" on the final time point.

## Results

Setup is given to the 50 % fall of WE (ix_lat_x1) or WWL (ix_rf1r1w_x1), in ps. "Delay" is the WE to WE_N inverter delay of the same row.

| corner | D edge | WE to WE_N delay | ix_lat_x1 setup | ix_rf1r1w_x1 setup, s = 0 | ix_rf1r1w_x1 setup, s = +delay | change |
|---|---|---|---|---|---|---|
| tt | rise | 23.0 | 20.5 | 41.6 | 63.3 | +21.7 |
| tt | fall | 24.5 | 37.1 | 38.5 | 40.4 | +1.9 |
| ss | rise | 31.9 | 30.2 | 60.8 | 90.2 | +29.4 |
| ss | fall | 34.1 | 53.5 | 56.4 | 57.4 | +1.0 |

ix_rf1r1w_x1 setup against the lead s of WWL_N:

| s (ps) | tt rise | tt fall | ss rise | ss fall |
|---|---|---|---|---|
| -delay | 20.0 | 37.6 | 29.1 | 54.4 |
| 0 | 41.6 | 38.5 | 60.8 | 56.4 |
| +delay | 63.3 | 40.4 | 90.2 | 57.4 |
| +20 | 60.4 | 39.7 | 79.0 | 56.3 |
| +40 | 79.9 | 43.4 | 98.1 | 58.5 |
| +60 | 99.8 | 46.0 | 117.8 | 63.5 |
| +1000 (held) | 1039.1 | 46.1 | 1056.8 | 66.7 |

## Array bit

C1 holds for a rising D. At ss with a lead of one inverter delay, setup is 90.2 ps against 60.8 ps with the edges together. A 1 that arrives between 60.8 and 90.2 ps before the WWL fall meets the s = 0 figure and is lost. At tt the gap is 21.7 ps.

From s = 20 ps up, the rising setup is the lead plus a nearly constant 57.8 to 59.0 ps at ss (39.8 to 40.4 ps at tt). The write of a 1 is therefore timed by the WWL_N rise, not by the WWL fall. With the overlap held for 1 ns, a 1 still has to arrive 56.8 ps (ss) or 39.1 ps (tt) before WWL_N rises. A 1 that arrives during the overlap is never written at either corner, even with 1 ns to do it.

A falling D passes the NMOS well and meets no keeper at the start, because the keeper's NMOS is gated by qb = 0. Its setup moves by 1.0 ps (ss) and 1.9 ps (tt) at one inverter delay, and by about 10 ps at ss with the overlap held.

So a setup measured with WWL and WWL_N switching together cannot go into the Liberty of ix_rf1r1w_x1. The rising-D setup has to be measured against the WWL_N rise, or against the WWL fall with the driver's largest lead added, and the falling-D setup against the WWL fall. The one-stage lead of WL_N in the word-line driver therefore does more than shorten the write overlap, since it adds about one stage to the setup of every rising write. The reverse order (WWL_N late, s = -delay) brings the rising setup down to 29.1 ps at ss and the falling one to 54.4 ps. Hold was not measured for either order.

## ix_lat_x1

The local inverter puts ix_lat_x1 at s = -delay, and its setup agrees with the array bench at that skew within 1.1 ps at both corners and for both edges. The window in which a falling D sees the PMOS alone against the keeper's PMOS side begins at the WE fall, so it adds nothing to setup, and the falling setup (53.5 ps at ss) is below the array bit's with the edges together (56.4 ps). Characterisation of ix_lat_x1 drives WE alone and will see the inverter's effect without a skew term. Falling D is the slower edge (53.5 ps against 30.2 ps at ss).

## Not simulated

- No extraction. The netlist is the schematic, with no wiring capacitance on q, qb, we_n or the keeper nodes.
- Ideal drive. There is no word-line driver, no bit-line driver and no bit-line RC, and only one edge rate (18.6 ps) was run.
- Hold time, the start of a write and the read port were not examined.
- Only tt and ss were run, without mismatch.
- The pass criterion is the stored value at the end, not a limit on the D to q delay.

## Reproducing

The figures above were printed by `python3 benches/write_skew/run.py`, run from the repository root. It writes its decks and logs under benches/write_skew/run/ and took under a minute of wall time here (46 s in the last run, after the bench moved to the committed schematic), with two ngspice processes at a time. That run printed the same tables as the earlier typed netlist to 0.1 ps. The redraw of ix_lat_x1 changed no device, so the schematic and these figures are the same for both layouts. This note simulates the schematic only, not the extracted layout. `python3 -m unittest` in benches/write_skew runs the tests of the schematic reader, the array-bit edit, the log parser and the bracket check.
