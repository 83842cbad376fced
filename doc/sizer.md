# Logical-effort sizer

The sizer crate sizes a path of static gates in the terms of Logical effort and path sizing. A gate is a pull-up and a pull-down network of series and parallel devices. Its normalized inverter comes from the stack rule for a single input switching, and its gain is its load over that inverter's input. A path has a fixed input capacitance, a load and branch capacitances at any stage, and gives G, B, H, F, the delay in tau_inv and the total device width. Units are the caller's, and the technology (PMOS to NMOS strength ratio, gate capacitance per um, tau_inv and the parasitic delay) is a parameter.

## Choices

- N-hat is ln F, since the best gain per stage is e when drain capacitance is ignored, as in the chapter. The stage count is not rounded from it. Every count the logic allows (inverters added in pairs next to the load) is sized and the fastest is kept. With a parasitic delay above zero the best gain solves p + ρ(1 − ln ρ) = 0 instead.
- A gate whose networks are not balanced takes its normalized inverter from the weaker network. The chapter does not cover this case. It matters for the drawn RE_N inverter of ix_lat_x1 (0.92/0.64 um), whose logical effort comes out as 1.13 with Rp = 2 Rn.
- With a branch, the equal gain is found by bisection with a fixed count of steps. `retune_branch` first enlarges the gate after the branch where that lowers the delay, then takes the best single resize each step until the delay stops falling. Reaching its step limit is an error.

## Tests

`cargo test -p sizer` recomputes the chapter's worked cases to their last printed digit. The chapter cases are named `chapter_...` and the branch cases `branch_...`, so that `cargo test -p sizer chapter` and `cargo test -p sizer branch` select them for the two planted faults in tests/faults/. Where the text lost the digits of a value (the AOI22 logical effort of 2, branching efforts of 6 and 4.33, the equal-strength F of 300), the test holds the value worked out by hand from the chapter's widths.

The plan gives the four-inverter branch case of Section 9 as 24 to 19.86 tau_inv. The chapter's own steps give 21.86, and the best that the model reaches with every gate after the first free is 21.498, confirmed by solving the optimum's equations directly in the test. The case stays in as a listed miss: `branch_four_inverters_best_reachable_is_21_50_not_19_86` runs with every test, and `branch_four_inverters_19_86_listed_miss`, which asserts 19.86 and fails, runs in `make listed-misses` without stopping CI. The row is in signoff/pending.

## ixbank size

`ixbank size specs/ix_lat_x1.toml` sizes the latch's read path from RE through the RE_N inverter (fixed at its drawn widths) into the PMOS read stack driving the spec's load. Until calibration fits SG13G2's values it uses the chapter's technology as a placeholder and says so in its output. On the committed spec (10 fF) it prints two stages at a gain of 2.198 and 4.396 tau_inv. These widths are not used by the layout. Other kinds have no sized path yet and are refused.
