# ix cells beside the kit cells

Each ix cell replaces a group of sg13g2_stdcell cells that give the same outputs. The kit's own Liberty tables differ from ngspice by up to 60% on some arcs (DR10), which is more than several of the differences shown here. So the kit cells are characterised by the same charz code as ours, on the netlists that `signoff extract` writes for them, at the same two corners. No figure below comes from the kit's Liberty files.

So far the note covers ix_lat_x1 beside sg13g2_dlhq_1 and sg13g2_ebufn_2.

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
| D to Z, Z fall | ps | 141.5 | 236.9 | 228.3 | 377.9 |
| WE (GATE) rise to Z, Z rise | ps | 193.2 | 252.5 | 304.6 | 402.0 |
| WE (GATE) rise to Z, Z fall | ps | 151.9 | 257.6 | 244.1 | 412.8 |
| RE rise (TE_B fall) to Z enable, Z rise | ps | 104.5 | 53.9 | 162.7 | 81.1 |
| RE rise (TE_B fall) to Z enable, Z fall | ps | 64.0 | 68.9 | 102.6 | 107.2 |
| RE fall (TE_B rise) to Z disable, Z from low | ps | 5.5 | 40.8 | 11.6 | 61.7 |
| RE fall (TE_B rise) to Z disable, Z from high | ps | 31.4 | 22.2 | 45.2 | 33.4 |
| Z rise slew, D to Z | ps | 121.3 | 55.2 | 188.2 | 85.9 |
| Z fall slew, D to Z | ps | 81.1 | 40.9 | 133.8 | 66.5 |
| setup of D rising, to WE (GATE) falling | ps | 18.6 | 91.3 | 27.3 | 144.7 |
| setup of D falling, to WE (GATE) falling | ps | 34.2 | 29.8 | 48.4 | 49.7 |
| hold of D rising, to WE (GATE) falling | ps | -17.6 | -90.3 | -26.3 | -143.7 |
| hold of D falling, to WE (GATE) falling | ps | -33.2 | -28.8 | -47.4 | -48.7 |
| capacitance of D | fF | 8.96 | 2.68 | 8.86 | 2.60 |
| capacitance of WE (GATE) | fF | 5.16 | 3.03 | 4.97 | 2.92 |
| capacitance of RE (TE_B) | fF | 4.29 | 5.36 | 4.25 | 5.15 |
| capacitance of Z, driver off | fF | 1.55 | 5.56 | 1.64 | 5.60 |
| energy, D to Z, Z rise | fJ | 3.42 | 27.86 | 2.71 | 22.36 |
| energy, D to Z, Z fall | fJ | 12.64 | 32.18 | 10.33 | 25.79 |
| energy, WE (GATE) rise to Z, Z rise | fJ | 2.53 | 32.98 | 2.18 | 26.60 |
| energy, WE (GATE) rise to Z, Z fall | fJ | 11.03 | 34.13 | 9.14 | 27.56 |
| energy, RE rise (TE_B fall) to Z enable, Z rise | fJ | 2.42 | 15.47 | 2.10 | 12.18 |
| energy, RE rise (TE_B fall) to Z enable, Z fall | fJ | 1.02 | 14.85 | 1.05 | 11.71 |
| energy, D with WE (GATE) low, rise | fJ | -1.63 | 2.33 | -1.37 | 1.97 |
| energy, D with WE (GATE) low, fall | fJ | 1.63 | 4.95 | 1.37 | 3.99 |
| energy, WE (GATE) with D at the stored level, rise | fJ | -1.38 | 7.73 | -0.92 | 6.33 |
| energy, WE (GATE) with D at the stored level, fall | fJ | 7.37 | 11.73 | 5.88 | 9.49 |
| leakage, mean of states | pW | 273 | 551 | 1329 | 2598 |

## Reading

At 10 fF the ix cell is faster on every data path. D to Z is 97 ps (36%) faster rising and 95 ps (40%) faster falling at tt, and 155 and 150 ps faster at ss. WE to Z is 59 ps (23%) faster with Z rising and 106 ps (41%) faster with Z falling at tt. The rising D needs 18.6 ps of setup against 91.3 ps for the kit latch at tt. The falling D needs 4.4 ps more than the kit latch at tt (34.2 against 29.8 ps) and 1.3 ps less at ss. The cell takes 33% less area and leaks about half as much at both corners.

The ix cell loses where Z is driven. Its read stacks are two series devices of one finger each (0.64 and 0.92 um), while each series device of sg13g2_ebufn_2's output has two fingers (0.74 and 1.12 um). Z's slew is 2.2 times the buffer's rising and 2.0 times falling, so the lead shrinks with load. With `--load 0.0234` (23.4 fF) the ix cell is still 44 ps faster on the rising D to Z path at tt, and with `--load 0.039` (39 fF) the pair is 19 ps faster on that edge (28 ps at ss). The rising RE enable is about twice as slow as the buffer's (104.5 against 53.9 ps at tt), and disabling a high Z takes 9 ps longer.

D is the other loss. While WE is high, D charges the storage node through the transmission gate and switches the forward inverter, so D presents 8.96 fF against 2.68 fF for the kit latch, and WE presents 5.16 fF against 3.03 fF. The charge that D's driver delivers is not in the internal energies of the table. Counting it (C(D)·VDD² on each rising D), a D cycle that moves Z costs 29 fJ in the ix cell against 64 fJ in the pair at tt, so the ix cell still uses less than half the energy.

On a shared read line the ix cell's Z adds 1.55 fF with its driver off, against 5.56 fF for the buffer.

The passive energies of the ix cell are small and partly negative on the rising edges (-1.63 fJ for D with WE low and -1.38 fJ for WE at tt). On those edges the gate's coupling and the junction of the PMOS diffusion to the well return more charge to the supply than the edge draws. An earlier charz started the measured edge 50 ps after the edge that set up the state, while the cell was still answering it, and gave -0.89 fJ and +0.21 fJ for the WE rise at tt and ss. charz now waits 0.4 ns after the last setting edge, and its figures agree with a second simulation from a settled state (note charz figures against second simulations).

## Run

The table was printed by `python3 benches/cells_vs_kit/table.py` (options `--slew` and `--load`, in ns and pF) on the working tree of commit 8349cef, with the charz change that waits for the cell to settle (crates/charz/src/wave.rs) and the lib/ files it wrote not yet committed; they are committed with this note. It reads lib/ixbank_tt_1p20V_25C.lib and lib/ixbank_ss_1p08V_125C.lib, written by `ixbank charz ix_lat_x1`, and build/charz/kit/lib/sg13g2_charz_tt_1p20V_25C.lib and sg13g2_charz_ss_1p08V_125C.lib, written by:

```
cargo build --release
signoff extract signoff/ixbank.toml ix_lat_x1 sg13g2_dlhq_1 sg13g2_ebufn_2
target/release/ixbank charz sg13g2_dlhq_1 --to build/charz/kit
target/release/ixbank charz sg13g2_ebufn_2 --to build/charz/kit
```

`make cells-vs-kit` runs these steps and the table. Wall times of the kit characterisations at both corners, on a machine with 8 cores that other jobs shared:

| cell | 8 workers | 2 workers (`--jobs 2`) | runs |
|---|---|---|---|
| sg13g2_dlhq_1 | 67.4 s | 137.9 s | 1461 transients, 843 bisection steps |
| sg13g2_ebufn_2 | 9.6 s | 19.5 s | 278 transients |

The 8-worker times are those of the run behind the table. The 2-worker times were taken before the settling change, on the same counts of runs.

`python3 -m unittest -q test_table` in benches/cells_vs_kit runs the tests of the Liberty reader, the interpolation at and just past the ends of an index, the pair's arithmetic and the failures on a missing or garbled figure.
