# ix cells beside the kit cells

Each ix cell replaces a group of sg13g2_stdcell cells that give the same outputs. The kit's own Liberty tables differ from ngspice by up to 60% on some arcs (DR10), which is more than several of the differences shown here. So the kit cells are characterised by the same charz code as ours, on the netlists that `signoff extract` writes for them, at the same two corners. No figure below comes from the kit's Liberty files.

So far the note covers ix_lat_x1 beside sg13g2_dlhq_1 and sg13g2_ebufn_2, ix_wldrv_x4 beside sg13g2_nand2_1, sg13g2_inv_4 and sg13g2_buf_4, and the method for ix_rdmux4_x1 beside sg13g2_mux4_1.

## ix_lat_x1 beside sg13g2_dlhq_1 and sg13g2_ebufn_2

The pair is a transparent latch whose Q drives the A input of a three-state buffer. ix_lat_x1 has the same function with one difference in polarity. RE high drives Z, while the buffer drives Z when TE_B is low. The enable rows therefore compare a rising RE with a falling TE_B, and the disable rows a falling RE with a rising TE_B.

Every figure is read at an input slew of 18.6 ps (the first slew index) and a load of 10 fF on Z. No load index lies at 10 fF, so delays, slews and energies are interpolated linearly between the 1 fF and 23.4 fF indices. The pair's figures are formed from the two cells' tables without a new simulation:

- Area is the sum of the two areas.
- A path to Z is the latch's arc to Q at a load of the buffer's A capacitance, plus the buffer's A to Z arc at Q's transition time and 10 fF. Both lookups are bilinear in slew and load. Z's slew is the buffer's.
- The energy of a path is the sum of the two cells' internal energies. On a rising Q, C(A)·VDD² is added, because charz takes the energy left on the load out of the latch's figure, and in the pair that load is an inner net.
- Setup and hold are the constraint tables at 18.6 ps on both pins (the rise and fall constraint for a rising and a falling D).
- A capacitance is the pin's `capacitance` attribute, the larger of rise and fall in the largest state. Z is measured with its driver off.
- Leakage is the mean of the leakage states of each cell, summed for the pair.
- The passive energies are those of D with the latch closed and of WE (GATE) with D at the stored level, which the buffer does not see.

| figure | unit | ix_lat_x1 tt | pair tt | ix_lat_x1 ss | pair ss |
|---|---|---|---|---|---|
| area | um² | 32.66 | 48.99 | 32.66 | 48.99 |
| D to Z, Z rise | ps | 171.1 | 268.3 | 270.8 | 426.2 |
| D to Z, Z fall | ps | 142.6 | 240.1 | 230.0 | 383.2 |
| WE (GATE) rise to Z, Z rise | ps | 193.2 | 247.9 | 304.6 | 394.9 |
| WE (GATE) rise to Z, Z fall | ps | 153.0 | 255.6 | 245.8 | 409.5 |
| RE rise (TE_B fall) to Z enable, Z rise | ps | 104.5 | 53.9 | 162.7 | 81.1 |
| RE rise (TE_B fall) to Z enable, Z fall | ps | 64.8 | 69.1 | 103.8 | 111.6 |
| RE fall (TE_B rise) to Z disable, Z from low | ps | 5.5 | 40.8 | 11.6 | 61.7 |
| RE fall (TE_B rise) to Z disable, Z from high | ps | 31.4 | 22.2 | 45.2 | 33.4 |
| Z rise slew, D to Z | ps | 121.2 | 55.3 | 188.2 | 85.9 |
| Z fall slew, D to Z | ps | 80.9 | 40.9 | 133.6 | 66.5 |
| setup of D rising, to WE (GATE) falling | ps | 18.6 | 91.3 | 27.3 | 144.7 |
| setup of D falling, to WE (GATE) falling | ps | 34.2 | 29.8 | 48.4 | 49.7 |
| hold of D rising, to WE (GATE) falling | ps | -17.6 | -90.3 | -26.3 | -143.7 |
| hold of D falling, to WE (GATE) falling | ps | -33.2 | -28.8 | -47.4 | -48.7 |
| capacitance of D | fF | 8.96 | 2.68 | 8.86 | 2.60 |
| capacitance of WE (GATE) | fF | 5.16 | 3.03 | 4.97 | 2.92 |
| capacitance of RE (TE_B) | fF | 4.29 | 5.36 | 4.25 | 5.15 |
| capacitance of Z, driver off | fF | 1.55 | 5.56 | 1.64 | 5.60 |
| energy, D to Z, Z rise | fJ | 3.42 | 27.85 | 2.70 | 22.36 |
| energy, D to Z, Z fall | fJ | 12.65 | 32.54 | 10.33 | 26.09 |
| energy, WE (GATE) rise to Z, Z rise | fJ | 2.53 | 32.76 | 2.18 | 26.42 |
| energy, WE (GATE) rise to Z, Z fall | fJ | 11.09 | 33.86 | 9.19 | 27.33 |
| energy, RE rise (TE_B fall) to Z enable, Z rise | fJ | 2.42 | 15.46 | 2.10 | 12.17 |
| energy, RE rise (TE_B fall) to Z enable, Z fall | fJ | 1.20 | 15.14 | 1.20 | 12.33 |
| energy, D with WE (GATE) low, rise | fJ | -1.63 | 2.33 | -1.37 | 1.97 |
| energy, D with WE (GATE) low, fall | fJ | 1.63 | 4.95 | 1.37 | 3.99 |
| energy, WE (GATE) with D at the stored level, rise | fJ | -1.38 | 7.73 | -0.92 | 6.33 |
| energy, WE (GATE) with D at the stored level, fall | fJ | 7.37 | 11.73 | 5.88 | 9.49 |
| leakage, mean of states | pW | 273 | 551 | 1329 | 2598 |

### Reading

At 10 fF the ix cell is faster on every data path. D to Z is 97 ps (36%) faster rising and 98 ps (41%) faster falling at tt, and 155 and 153 ps faster at ss. WE to Z is 55 ps (22%) faster with Z rising and 103 ps (40%) faster with Z falling at tt. The rising D needs 18.6 ps of setup against 91.3 ps for the kit latch at tt. The falling D needs 4.4 ps more than the kit latch at tt (34.2 against 29.8 ps) and 1.3 ps less at ss. The cell takes 33% less area and leaks about half as much at both corners.

The ix cell loses where Z is driven. Its read stacks are two series devices of one finger each (0.64 and 0.92 um), while each series device of sg13g2_ebufn_2's output has two fingers (0.74 and 1.12 um). Z's slew is 2.2 times the buffer's rising and 2.0 times falling, so the lead shrinks with load. With `--load 0.0234` (23.4 fF) the ix cell is still 44 ps faster on the rising D to Z path at tt, and with `--load 0.039` (39 fF) the pair is 19 ps faster on that edge (28 ps at ss). The rising RE enable is about twice as slow as the buffer's (104.5 against 53.9 ps at tt), and disabling a high Z takes 9 ps longer.

D is the other loss. While WE is high, D charges the storage node through the transmission gate and switches the forward inverter, so D presents 8.96 fF against 2.68 fF for the kit latch, and WE presents 5.16 fF against 3.03 fF. The charge that D's driver delivers is not in the internal energies of the table. Counting it (C(D)·VDD² on each rising D), a D cycle that moves Z costs 29 fJ in the ix cell against 64 fJ in the pair at tt, so the ix cell still uses less than half the energy.

On a shared read line the ix cell's Z adds 1.55 fF with its driver off, against 5.56 fF for the buffer.

The passive energies of the ix cell are small and partly negative on the rising edges (-1.63 fJ for D with WE low and -1.38 fJ for WE at tt). On those edges the gate's coupling and the junction of the PMOS diffusion to the well return more charge to the supply than the edge draws. An earlier charz started the measured edge 50 ps after the edge that set up the state, while the cell was still answering it, and gave -0.89 fJ and +0.21 fJ for the WE rise at tt and ss. charz now waits 0.4 ns after the last setting edge, and its figures agree with a second simulation from a settled state (note charz figures against second simulations).

## ix_wldrv_x4 beside sg13g2_nand2_1, sg13g2_inv_4 and sg13g2_buf_4

The kit version of the word-line driver is a sg13g2_nand2_1 whose output (nd) drives a sg13g2_inv_4 for WL and a sg13g2_buf_4 for WL_N, so WL_N is one stage later than WL as in ix_wldrv_x4. EN goes to the NAND2's A, the input nearest its output, because EN is nearest the NAND2 output in ix_wldrv_x4 too.

We characterise the three cells as one. benches/cells_vs_kit/composite.py copies the three subcircuits from the netlists that `signoff extract` writes and joins them in a subcircuit kit_wldrv_x4 with the ports of ix_wldrv_x4 (A, EN, WL, WL_N, VDD, VSS). kit_wldrv_x4 is therefore three kit cells joined and not a kit cell. charz runs on it from crates/charz/cells/kit_wldrv_x4.toml, which has the same pins, functions and arcs as ix_wldrv_x4's description. charz takes a cell's area from a LEF, so the script also writes a LEF whose only macro, kit_wldrv_x4, has the three cells side by side (1.92 + 3.84 + 2.88 = 8.64 um wide, 3.78 um high, 32.6592 um²). The script refuses cells of unequal height, and table.py checks the Liberty area against the sum of the three areas read from the kit LEF.

Every figure is read at an input slew of 18.6 ps (the first slew index) and 54.3 fF on the output, the driver's target load. No load index lies at 54.3 fF, so the figures are interpolated linearly between the 39 fF and 64.8 fF indices. In each arc the other output carries the first load index (1 fF).

- A delay row is the arc's own table. The slower-input rows take the larger of the A and EN delays and name the input.
- Both outputs move on every input edge, so the energy of one edge is read from WL's arcs alone (WL at 54.3 fF, WL_N at 1 fF). charz takes the charge of every rising output's load out of it, so the figure is the cell's own energy. The load's share, C·VDD² = 78.2 fJ at tt for each rising output at 54.3 fF, is the same for both drivers.
- Leakage is the mean of the four input states.

| figure | unit | ix_wldrv_x4 tt | kit_wldrv_x4 tt | ix_wldrv_x4 ss | kit_wldrv_x4 ss |
|---|---|---|---|---|---|
| area | um² | 32.66 | 32.66 | 32.66 | 32.66 |
| A to WL, WL rise | ps | 147.4 | 171.7 | 233.4 | 273.3 |
| EN to WL, WL rise | ps | 144.5 | 168.5 | 229.3 | 268.7 |
| A to WL, WL fall | ps | 129.4 | 133.8 | 200.4 | 206.9 |
| EN to WL, WL fall | ps | 126.3 | 130.6 | 195.8 | 202.1 |
| A to WL_N, WL_N rise | ps | 177.7 | 207.2 | 274.5 | 320.8 |
| EN to WL_N, WL_N rise | ps | 174.6 | 203.9 | 269.9 | 315.8 |
| A to WL_N, WL_N fall | ps | 223.1 | 223.5 | 354.7 | 357.5 |
| EN to WL_N, WL_N fall | ps | 220.1 | 220.2 | 350.5 | 352.8 |
| slower of A and EN to WL, WL rise | ps | 147.4 (A) | 171.7 (A) | 233.4 (A) | 273.3 (A) |
| slower of A and EN to WL, WL fall | ps | 129.4 (A) | 133.8 (A) | 200.4 (A) | 206.9 (A) |
| slower of A and EN to WL_N, WL_N rise | ps | 177.7 (A) | 207.2 (A) | 274.5 (A) | 320.8 (A) |
| slower of A and EN to WL_N, WL_N fall | ps | 223.1 (A) | 223.5 (A) | 354.7 (A) | 357.5 (A) |
| energy, A rise with EN high | fJ | 30.71 | 33.54 | 24.46 | 26.67 |
| energy, A fall with EN high | fJ | 37.71 | 39.29 | 29.97 | 31.16 |
| energy, EN rise with A high | fJ | 30.64 | 33.49 | 24.42 | 26.65 |
| energy, EN fall with A high | fJ | 36.79 | 38.42 | 29.25 | 30.48 |
| leakage, mean of states | pW | 624 | 632 | 3334 | 3306 |

### Reading

The two drivers take the same area, and their circuits have the same stages. They differ in sizes. From cdl/ix_wldrv_x4.cdl and the extracted kit netlists, in um of NMOS and PMOS width:

| stage | ix_wldrv_x4 | kit cells |
|---|---|---|
| NAND2, each device | 0.82, 1.24 | 0.74, 1.12 (sg13g2_nand2_1) |
| WL inverter | 2.46, 4.96 | 2.96, 4.48 (sg13g2_inv_4, four fingers) |
| inner inverter of WL_N | 0.82, 1.24 | 0.74, 1.68 (sg13g2_buf_4, one and two fingers) |
| WL_N inverter | 2.46, 4.96 | 2.96, 4.48 (sg13g2_buf_4, four fingers) |

The ix cell gains on the rising outputs. WL rises 24 ps (14%) sooner at tt and 40 ps (15%) sooner at ss, and WL_N 30 ps (14%) and 46 ps (14%) sooner. On the falling outputs the two are within 4.4 ps at tt (3%) and 6.5 ps at ss, although the ix output NMOS is 17% narrower. In both drivers EN is faster than A by 2 to 5 ps, so A is the slower input in every row.

When A falls, WL falls before WL_N rises in both drivers, as a write needs (case C1 of the design review's second round). The gap at tt is 48 ps in ix_wldrv_x4 and 73 ps in the kit cells, and at ss 74 and 114 ps.

The ix cell takes about 8.5% less energy on a rising input and about 4% less on a falling one, at both corners. Leakage is 1.3% lower at tt and 0.8% higher at ss.

### Second simulation

benches/cells_vs_kit/transient.py checks figures of kit_wldrv_x4 against ngspice runs of its own. Its decks include the three extracted netlists directly, not the file that composite.py writes, and join them by instance lines written in the script. A rises and falls with an 18.6 ps slew (a straight 31 ps ramp) while EN is high, with 54.3 fF exactly on one output and 1 fF on the other, at tt. The energy is the supply's over a window from 25 ps before the ramp to 1.5 ns after its midpoint, less the leakage over the window and the charge of each rising load. Leakage comes from one operating point with a copy of the circuit in each of the four states. The script fails on a delay more than 3% or an energy or leakage more than 2% from charz. Its run inside `make cells-vs-kit` printed:

| figure | unit | charz | ngspice | charz / ngspice |
|---|---|---|---|---|
| A to WL, WL rise | ps | 171.69 | 172.05 | 0.998 |
| A to WL, WL fall | ps | 133.82 | 134.14 | 0.998 |
| A to WL_N, WL_N rise | ps | 207.18 | 207.19 | 1.000 |
| A to WL_N, WL_N fall | ps | 223.45 | 223.47 | 1.000 |
| energy, A rise with EN high | fJ | 33.54 | 33.65 | 0.997 |
| energy, A fall with EN high | fJ | 39.29 | 39.36 | 0.998 |
| leakage, mean of states | pW | 632.15 | 632.15 | 1.000 |

The delays also show that the interpolation between the 39 fF and 64.8 fF indices is within 0.4% of a run at 54.3 fF. The area was checked by hand above. The figures of ix_wldrv_x4 are from its own characterisation and are not checked here.

## ix_rdmux4_x1 beside sg13g2_mux4_1

Both cells pass one of four data inputs to their output, but they are selected differently. sg13g2_mux4_1 takes an encoded select. S1 and S0 at 00, 01, 10 and 11 give X = A0, A1, A2 and A3. ix_rdmux4_x1 takes one-hot selects and gives Y = D0&S0 | D1&S1 | D2&S2 | D3&S3. At most one of S0 to S3 may be high, as a read decoder drives them, and with none high Y is low. The comparison is of the two cells alone, so it leaves out the decoder that makes the one-hot selects, which in a register file serves every bit of a read port.

The circuits differ as well. In ix_rdmux4_x1 each data input meets its select in an AOI22 stack, with the select next to the AOI22 output, and a NAND2 of two fingers joins the two AOI22 outputs. In build/extracted/sg13g2_mux4_1.spice the kit cell makes the complements of S0 and S1 with inverters of its own. Two pairs of clocked inverters, enabled by S0 and its complement, drive two inner nodes, a pair of transmission gates on S1 passes one of them, and an inverter (0.74 and 1.12 um) drives X. Each kit select therefore drives an inverter and several transmission or clocked gates.

charz characterises sg13g2_mux4_1 from crates/charz/cells/sg13g2_mux4_1.toml. An edge of a kit select moves X either way, depending on the data pair it chooses between. Each select arc is therefore split by that pair into four arcs with a `when` condition, as the kit's own Liberty splits them (for S0: !A0&A1&!S1, A0&!A1&!S1, !A2&A3&S1 and A2&!A3&S1). A description with one arc per select and no conditions also characterises (a probe run of `ixbank charz sg13g2_mux4_1 --jobs 4` on such a copy finished in 136.9 s), but it gives each select a single table, that of its slowest pair.

Every figure is read at an input slew of 18.6 ps (the first slew index) and 4.9 fF on the output, the target load in specs/ix_rdmux4_x1.toml. No load index lies at 4.9 fF, so the figures are interpolated linearly between the 1 fF and 23.4 fF indices.

- A delay row takes the slowest input of its group (the data inputs, or the selects) and names it. For a kit select it is the slowest of the pin's four conditions.
- An energy row takes the greatest internal energy of the arcs in its group and names the pin. charz takes the C·V² of the load out of it. charz keeps one internal_power group per related pin, that of the first arc, so the kit's select energies are those of S0 choosing between A0 and A1 with S1 low, and of S1 choosing between A0 and A2 with S0 low.
- A capacitance row takes the pin of the greatest `capacitance` in its group.
- Leakage is the mean of the states, the 80 legal states of ix_rdmux4_x1 and the 64 of sg13g2_mux4_1.

| figure | unit | ix_rdmux4_x1 tt | sg13g2_mux4_1 tt | ix_rdmux4_x1 ss | sg13g2_mux4_1 ss |
|---|---|---|---|---|---|
| area | um² | 36.29 | 38.10 | 36.29 | 38.10 |
| slowest data input to Y (X), output rise | ps | 109.8 (D2) | 158.6 (A2) | 173.6 (D2) | 262.1 (A2) |
| slowest data input to Y (X), output fall | ps | 120.6 (D2) | 193.8 (A3) | 188.2 (D2) | 310.6 (A3) |
| slowest select to Y (X), output rise | ps | 106.0 (S2) | 198.0 (S0) | 168.0 (S2) | 323.4 (S0) |
| slowest select to Y (X), output fall | ps | 113.4 (S2) | 223.3 (S0) | 177.3 (S2) | 359.7 (S0) |
| greatest energy, data input edge, output rise | fJ | 7.10 (D2) | 11.14 (A0) | 5.99 (D2) | 9.17 (A0) |
| greatest energy, data input edge, output fall | fJ | 19.66 (D2) | 19.75 (A3) | 15.44 (D2) | 15.80 (A3) |
| greatest energy, select edge, output rise | fJ | 7.06 (S2) | 19.63 (S0) | 5.97 (S2) | 16.21 (S0) |
| greatest energy, select edge, output fall | fJ | 18.44 (S2) | 28.77 (S0) | 14.50 (S2) | 23.36 (S0) |
| greatest capacitance of a data input | fF | 3.51 (D3) | 3.01 (A3) | 3.38 (D3) | 2.90 (A3) |
| greatest capacitance of a select | fF | 3.46 (S1) | 8.95 (S0) | 3.33 (S1) | 8.64 (S0) |
| leakage, mean of states | pW | 426 | 416 | 1577 | 2323 |

## Run

All three tables, and the table of the second simulation, were printed by one run of `make KIT_JOBS=4 cells-vs-kit` pinned to four cores (`taskset -c 0-3`), on the working tree of commit 722df96 with the characterisation change that follows it (each measured delay edge in a run of its own, from the operating point of its side state) and lib/ regenerated by that change. table.py (options `--slew`, `--load` and `--word-load`, in ns and pF) reads lib/ixbank_tt_1p20V_25C.lib and lib/ixbank_ss_1p08V_125C.lib, and build/charz/kit/lib/sg13g2_charz_tt_1p20V_25C.lib and sg13g2_charz_ss_1p08V_125C.lib. The target runs:

```
signoff extract signoff/ixbank.toml ix_lat_x1 ix_wldrv_x4 ix_rdmux4_x1 sg13g2_dlhq_1 sg13g2_ebufn_2 sg13g2_nand2_1 sg13g2_buf_4 sg13g2_inv_4 sg13g2_mux4_1
python3 benches/cells_vs_kit/composite.py
target/release/ixbank charz sg13g2_dlhq_1 --jobs 4 --to build/charz/kit
target/release/ixbank charz sg13g2_ebufn_2 --jobs 4 --to build/charz/kit
target/release/ixbank charz kit_wldrv_x4 --jobs 4 --to build/charz/kit
target/release/ixbank charz sg13g2_mux4_1 --jobs 4 --to build/charz/kit
python3 benches/cells_vs_kit/table.py
python3 benches/cells_vs_kit/transient.py
```

The whole target took 238 s of wall time while other jobs shared the machine. Wall times of the kit characterisations at both corners:

| cell | 4 workers | runs |
|---|---|---|
| sg13g2_dlhq_1 | 50.0 s | 1673 transients, 843 bisection steps |
| sg13g2_ebufn_2 | 7.5 s | 490 transients |
| kit_wldrv_x4 | 22.5 s | 856 transients |
| sg13g2_mux4_1 | 147.2 s | 3760 transients, 384 of them for pin capacitance |

In benches/cells_vs_kit, `python3 -m unittest -q test_table test_composite test_transient` runs the tests of the Liberty reader, the interpolation at and just past the ends of an index, the pair's arithmetic, the choice of the slower input with either input slower, the joining of the three netlists and their areas, the transient's decks, parsing and tolerances, and the failures on a missing or garbled figure, cell, arc or file.
