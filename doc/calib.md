# Calibration

`ixbank calib` measures the logical-effort constants of SG13G2's sg13_lv_nmos and sg13_lv_pmos devices in ngspice and writes them to calib/sg13g2.toml, which is generated and committed with its generator. The sizer takes four of them from the tt corner of that file: tau, the inverter's parasitic delay p, the PMOS-to-NMOS strength ratio and the gate capacitance per um. `ixbank sizer-vs-extracted` takes tau and p at both corners for its predicted delays. The rest of the file (each sweep, each inverter's own fit and the inputs' g and p) is there to be read and compared.

Every bench runs on a netlist that `signoff extract` wrote from a layout, so each figure holds the drawn diffusion and the extracted wiring capacitance. `signoff extract` writes the kit cells' netlists as well as ours (`signoff extract signoff/ixbank.toml ix_lat_x1 ix_wldrv_x4 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_nand2_1`).

## Benches

Each cell is swept at fan-outs of 1 to 8 at both corners (tt at 1.2 V and 25 C, ss at 1.08 V and 125 C). Every fan-out point is a separate copy of the cell in the same deck, so each cell and corner is one ngspice process. The input under test sees a rising edge at 0.5 ns and a falling one at 2.0 ns. Delay is taken at 50% of VDD. Zero-volt sources in series with the input and with the load measure the charge that each edge moves, and charge over VDD gives a capacitance that includes the Miller charge.

| bench | driven by | load per unit of fan-out | cells |
|---|---|---|---|
| inverter | a copy of the inverter | one copy of itself, which drives one more copy | sg13g2_inv_1, inv_2, inv_4 |
| inverter on capacitors | a copy of the inverter | 1.5 fF per um of the inverter's gate width | sg13g2_inv_1, inv_2, inv_4 |
| gate | sg13g2_inv_1 | one sg13g2_inv_1, which drives one more | sg13g2_nand2_1 A and B, ix_wldrv_x4 A and EN |
| latch | sg13g2_inv_1 | one sg13g2_inv_1, which drives one more | ix_lat_x1 RE |

In the gate bench the other input is held high. The latch bench writes D with WE, closes WE, presets Z to the opposite level through a 50 ohm switch, releases it and then raises RE. This is done once with each stored level.

ix_wldrv_x4's inputs reach only the inner node nd, the output of its NAND2, and a fan-out at WL would measure the WL inverter instead. Its bench therefore uses a copy of the extracted netlist in which the gates of the WL and bn inverters are tied to VSS and nd is brought out as a port, and the load copies hang on nd. WL and WL_N become inner nets that hold still. The wiring capacitance of nd stays as extracted, so it counts in the inputs' p but not in their g. The cut copy is written into the deck and is not stored anywhere else.

The largest time step is 10 ps. The calib crate's ngspice test runs sg13g2_inv_1, sg13g2_nand2_1 and ix_lat_x1 at ss with this step and with a 1 ps step, and fails on a delay 0.1 ps or a charge 1% apart. In the run of `taskset -c 0,1 cargo test --release -p calib -- --nocapture` the largest delay difference was 0.034 ps (sg13g2_nand2_1 A rise at fan-out 1). The driver's bench is the gate bench and is not run in that test.

## Fits

Each output edge is fitted with a least-squares line of delay against fan-out. For an inverter driving copies of itself the slope is tau and the intercept is p times tau.

- tau is the mean of the rise and fall slopes, and p is the mean of the two intercepts over tau.
- The strength ratio is the rise slope over the fall slope times the drawn PMOS over NMOS width. The kit's inverters all have 1.12 um over 0.74 um per finger.
- The gate capacitance per um is the input's charge over swing over the total gate width.
- The capacitor that delays the inverter as much as one copy does is the copy slope over the slope per fF on capacitors, and per um of gate it gives delay_cap_per_um_ff.
- A corner's tau, p, strength ratio and capacitances are the means over the three inverters.
- An input's g per edge is its slope per load copy times its pin capacitance, over one copy's capacitance times the corner's tau, and g is the mean of the two edges. Its p is the intercept over tau. Pin and copy capacitances come from the same run as the delays.

A fit refuses its sweep, and calib stops and writes nothing, in each of these cases:

| limit | value |
|---|---|
| points in a sweep | at least 4 |
| fan-outs | finite, above zero and rising |
| delays | finite and above zero |
| a delay below the previous one | by no more than 0.1 ps |
| slope and intercept of the line | above zero |
| worst point off the line | 3% of its own delay |
| charge on a capacitor against its value | 2% |

The fit's unit tests hold a case just inside and just past each of these, and garbled sweeps (NaN, infinite, zero or negative delays, uneven lengths) fail.

## Results

The figures below come from `taskset -c 0,1 target/release/ixbank calib` at commit 8826a95 with this work uncommitted, the run that wrote the committed calib/sg13g2.toml.

| corner | tau (ps) | p | Rp/Rn | Cg by charge (fF/um) | Cg as a capacitor (fF/um) |
|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 5.637 | 2.843 | 1.851 | 1.636 | 1.199 |
| ss, 1.08 V, 125 C | 8.640 | 3.018 | 1.750 | 1.573 | 1.144 |

The three inverters agree within 4.1% on tau (5.557 to 5.782 ps at tt) and within 0.3% on the strength ratio. sg13g2_inv_1 is the slowest of the three per copy. The worst point lies up to 0.31% off the line on the rise sweeps, up to 1.63% off it on the fall sweeps, which bend slightly, and up to 2.07% off it on capacitors.

| input | place in the stack | g at tt | p at tt | g at ss | p at ss |
|---|---|---|---|---|---|
| sg13g2_nand2_1 A to Y | top | 1.510 | 4.129 | 1.525 | 4.403 |
| sg13g2_nand2_1 B to Y | bottom | 1.423 | 4.624 | 1.435 | 4.925 |
| ix_lat_x1 RE to Z | top | 3.012 | 5.473 | 3.051 | 5.897 |
| ix_wldrv_x4 EN to nd | top | 1.468 | 4.747 | 1.481 | 5.042 |
| ix_wldrv_x4 A to nd | bottom | 1.333 | 5.165 | 1.340 | 5.483 |

The fall edge carries most of a NAND2's effort (1.60 to 1.82 against 1.06 to 1.20 for the rise at tt), as the series NMOS pair would suggest. The bottom input has the lower g and the higher p on both NAND2s. Its pin capacitance is lower (3.09 against 3.30 fF on sg13g2_nand2_1 at tt), as expected of the device away from the output, while its delay is longer at every fan-out and both corners. RE's rising output goes through the RE_N inverter first, so its rise figures are those of two stages.

## Checks of the figures

crates/calib/tests/committed.rs reads the committed table. It first asserts that the points typed into the test are the table's own, so a regenerated table that moves them fails until the test is typed again. The hand figures come from two points of each sweep, slope (d(8) - d(1)) / 7:

| figure | fitted | by hand | limit |
|---|---|---|---|
| tau of sg13g2_inv_1 at tt | 5.782 ps | 5.801 ps | 2% |
| tau of sg13g2_inv_1 at ss | 8.877 ps | 8.906 ps | 2% |
| Rp/Rn of sg13g2_inv_1 at tt | 1.847 | 1.840 | 2% |
| p of sg13g2_inv_1 at tt | 2.979 | 2.932 | 3% |
| copy of sg13g2_inv_1 as a capacitor at tt | 2.2872 fF | 2.2865 fF | 2% |
| g of sg13g2_nand2_1 A at tt | 1.510 | 1.512 | 2% |
| g of ix_wldrv_x4 EN at tt | 1.468 | 1.470 | 2% |

The tt tau of the corner is also checked to be the mean of the three inverters'. The strength ratio uses the two edges separately, so it would catch swapped edges, which tau and g alone would not.

Two further checks use a second source. The kit's own Liberty gives sg13g2_inv_1 A 2.867 fF at tt and 2.703 fF at ss. Our charge over swing is 3.092 and 2.974 fF, 7.8% and 10.0% higher, inside the allowed 15%. The driver's NAND2 has 0.82 and 1.24 um devices where sg13g2_nand2_1 has 0.74 and 1.12 um, so its slopes per copy should be the kit NAND2's times 0.74 / 0.82, input by input in the same place of the stack. They are within 1.7% at both corners against an allowed 3%. The WL and bn inverters put 9.48 um of gate on nd, about five load copies, so by the fan-out model a cut that failed would leave the slopes alone and raise the intercepts by about five slopes. The test therefore also holds each of the driver's intercepts within one slope of the kit NAND2's. They lie 2.6 to 4.0 ps above at tt and 4.0 to 6.4 ps above at ss, 0.42 to 0.54 of a slope. A failed cut was not simulated.

## Rebuilding in CI

`make calib` extracts the kit inverters and NAND2 with the ix cells, runs `ixbank calib --to build/views`, and signoff's rebuilt check holds calib/sg13g2.toml equal to build/views/calib/sg13g2.toml byte for byte. make test runs it first, because the calib crate's ngspice test reads the kit cells that it extracts. Four runs on this machine wrote identical files. On 2 cores (`taskset -c 0,1 make calib`) it took 51 s, of which `ixbank calib` took 48 s and the extraction 1 s. That `cargo test` run took 82 s, 64 s of them in the time-step test.

Of calib/sg13g2.toml, ix_wldrv_x4's sizing reads only the four tt figures (crates/topology reads tau_ps, parasitic, strength_ratio and cap_per_um_ff), so the driver's own rows do not feed back into its sizes. After the driver's rows were added, `ixbank cdl ix_wldrv_x4` wrote the committed cdl/ix_wldrv_x4.cdl unchanged.

## Input slope

In the inverter bench the driver is loaded by the inverter under test alone, so the input edge stays that of a fan-out-of-one stage while h grows. In a chain every stage drives h, and the input edge slows with h. We measured the difference with a chain bench on the extracted sg13g2_inv_1, `python3 benches/fo_chain/run.py`, which runs each point in its own folder under build/fo_chain.

The chain is a shaping stage on a 31 ps source ramp, the driver and the stage under test. Each of them drives exactly h inverters: the next stage and h - 1 side loads, or h loads for the stage under test. Every side load and load drives a number of end copies set by `--ends`:

- h end copies (the default) make the loads switch as they would in the chain.
- 1 end copy gives the loads of calib's bench, so only the driver's load, and with it the input slope, differs from calib.
- 0 end copies leave the loads open.

Delay is taken at 50% of VDD from the input of the stage under test to its output, for h = 1 to 8 at tt (1.2 V, 25 C) and ss (1.08 V, 125 C). Each output edge is fitted with a least-squares line as in calib, and tau and p are formed in the same way. The bench fails on a missing netlist or calib corner, a failed ngspice run, a missing measure or fewer than 4 points. The three runs below took 58 s, 19 s and 15 s on 2 processes.

| corner | end copies per load | tau (ps) | p | FO4 (ps) | input slew at FO4, rise and fall (ps) | tau over calib's |
|---|---|---|---|---|---|---|
| tt | h | 11.98 | 1.00 | 59.95 | 48.4, 55.1 | 2.13 |
| tt | 1 | 14.09 | 0.61 | 64.22 | 55.4, 67.9 | 2.50 |
| tt | 0 | 14.50 | 0.59 | 66.16 | 60.6, 72.7 | 2.57 |
| tt | calib | 5.637 | 2.843 | 38.6 | | 1 |
| ss | h | 18.83 | 1.05 | 95.13 | 75.4, 81.7 | 2.18 |
| ss | 1 | 21.98 | 0.66 | 101.53 | 85.1, 96.7 | 2.54 |
| ss | 0 | 22.58 | 0.64 | 104.26 | 93.0, 109.9 | 2.61 |
| ss | calib | 8.640 | 3.018 | 60.6 | | 1 |

The chain rows come from `python3 benches/fo_chain/run.py` with no option, `--ends 1` and `--ends 0`. FO4 is the mean of the two measured edges at h = 4, and for calib it is tau (4 + p). Rise and fall are those of the output under test, and the slew is the 20 to 80% time of the input under test.

With the loads of calib's bench, the chain's tau is 2.50 times calib's at tt and 2.54 times at ss, and p falls to about 0.6 against calib's 2.84 and 3.02. Calib's fixed fan-out-of-one input slope therefore gives a tau about 2.5 times smaller than the chain's. In the chain with loaded loads the ratio is 2.13 at tt and 2.18 at ss. Loaded loads switch more slowly, so they are expected to put less Miller charge on the stage under test, but this share was not measured on its own. At h = 1 the chain gives 23.59 ps (rise) and 24.03 ps (fall) at tt, close to calib's sg13g2_inv_1 at fan-out 1 (22.21 and 23.41 ps), as expected of two benches that differ there mainly in the shaping stage.

The worst point lies up to 0.66% off the line with h end copies and up to 2.84% with none. With one end copy the fall sweeps bend upwards and their worst point lies 6.08% (ss) and 6.75% (tt) off the line, more than the 3% that calib's fit accepts.

The FO4 point is run a second time at each corner with capacitors in place of every side load and load, each of calib's delay_cap_per_um_ff times the 1.86 um gate of sg13g2_inv_1 (2.23 fF at tt, 2.13 fF at ss). Its delays are read from the written waveform of the same run by linear interpolation, and they match ngspice's own measures to within 0.001 ps (the limit is 0.5 ps). The capacitor chain gives 54.27 ps (rise) and 54.72 ps (fall) at tt and 85.11 and 86.78 ps at ss. That is 8.7 to 9.7% below the chain with h end copies, 13.4 to 16.8% below it with one and 15.0 to 20.1% below it with none. The bench fails past 25% either way, which would catch a chain delay off by a factor of two. On capacitors there is no Miller charge from the loads, and the mean of the two FO4 edges is still 41% (tt) and 42% (ss) above calib's tau (4 + p).

The sizer's prediction in Sizer delay against the characterised cell (section Delays) is tau (sum of g h + N p). With the stage efforts of its section Stage efforts and the tau and p of the chain with h end copies, this gives 161.8 ps at tt and 256.1 ps at ss for A and EN to WL, where calib's figures give 96.9 and 151.6 ps. The characterised delays are 146.9 to 166.9 ps and 235.8 to 270.9 ps. For the three-stage paths to WL_N it gives 248.2 and 392.8 ps against 193.9 to 238.3 ps and 307.8 to 384.9 ps, above every characterised row by 2.1 to 28%. These figures are arithmetic on the two tables, and no sizer was run with them. The input slope is the likeliest cause of the sizer's misses in that note, although the chain's figures alone overshoot the WL_N paths.

Calib is not changed yet, so the sizer and `ixbank sizer-vs-extracted` still read the figures of the Results section.

## Not fitted

- The sizer defines tau for a balanced inverter, and the kit's inverters are not balanced (Wp/Wn 1.51 against a strength ratio of 1.85). By the RC model a balanced inverter's tau would be about 2% higher at tt and 1.5% higher at ss. This was not measured.
- The sizer reads the gate capacitance by charge (1.636 fF/um at tt). As a fixed capacitor, one um of gate delays a driver like 1.199 fF does. A load that is mostly wire is therefore seen by the sizer as about 27% lighter than it delays. Both figures are in the table, and the choice is the sizer's.
- The sizer takes each gate's g from the stack rule and does not read the fitted g or the input rows' p.
- Every delay is at one input slew, that of the bench's driver. The dependence on slew is not fitted.
- The extracted netlists hold wiring capacitance but no resistance.
- Only the two corners are fitted. The ss figures are written and checked but not used.
