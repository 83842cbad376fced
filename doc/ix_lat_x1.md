# ix_lat_x1

ix_lat_x1 is a latch bit with a three-state read. A transmission gate writes D onto the storage node q while WE is high, and a clocked keeper holds q while WE is low. The keeper is clocked by we_n on the NMOS side and by WE on the PMOS side, so it is off for the whole write. The forward inverter makes qb, and the read stacks are gated by qb, so Z drives the stored value (q) while RE is high and floats while RE is low. WE_N and RE_N are made inside the cell.

| port | direction | function |
|---|---|---|
| D | input | write data |
| WE | input | write enable, latch transparent while high |
| RE | input | read enable |
| Z | output | stored value while RE is high, three-state while RE is low |
| VDD | supply | middle rail |
| VSS | supply | outer rails |

The schematic comes from specs/ix_lat_x1.toml through the topology crate, and `ixbank cdl ix_lat_x1` writes cdl/ix_lat_x1.cdl from it.

## Devices

The cell is 9 sites (4.32 um) wide. With two contacts per diffusion strap and two Metal1 gate tracks between the bands, the lower NMOS band holds 0.64 um of diffusion and the PMOS band 0.92 um. Every device takes the largest width its band holds in one finger, and all lengths are 0.13 um.

| devices | function | W (um) | L (um) | reason |
|---|---|---|---|---|
| MN_WEN, MP_WEN | local WE_N inverter | 0.64, 0.92 | 0.13 | full band width, one finger |
| MN_TG, MP_TG | write transmission gate, D side as source | 0.64, 0.92 | 0.13 | full band width, one finger |
| MN_FBD, MN_FBC | keeper pull-down, data over clock (we_n) | 0.64 | 0.13 | shares an unnotched diffusion run with the write gate |
| MP_FBD, MP_FBC | keeper pull-up, data over clock (WE) | 0.92 | 0.13 | shares an unnotched diffusion run with the write gate |
| MN_FWD, MP_FWD | forward inverter, q to qb | 0.64, 0.92 | 0.13 | full band width, one finger |
| MN_REN, MP_REN | local RE_N inverter | 0.64, 0.92 | 0.13 | full band width, one finger |
| MN_RDD, MN_RDS | read pull-down, RE next to Z | 0.64 | 0.13 | full width to drive Z |
| MP_RDD, MP_RDS | read pull-up, re_n next to Z | 0.92 | 0.13 | full width to drive Z |

Notes on the sizes:

- The keeper is as wide as the write gate. A narrower keeper would need a notch in the shared diffusion run, and because the keeper is clocked it only fights a write during the skew between WE and WE_N from the local inverter.
- In both read stacks the select device (RE or re_n) is the one next to Z, because RE is the late input.
- The PMOS to NMOS width ratio is 0.92/0.64 = 1.44, below a strength ratio of about 2, so Z is expected to rise more slowly than it falls. Characterisation will measure the difference and the sizer will resize the devices.

## Checks

`cargo test -p topology` runs the checks on the schematic:

- a switch-level evaluation of every WE, D and RE combination from both stored values, which covers write, hold while D moves, read and the three-state output, and which fails on any fight between supplies and inputs
- the same evaluation with an unclocked keeper, which must report a fight during the write
- the read stack order (select device next to Z, drain on Z) in both polarities
- the structural check that the generator runs before a netlist is returned
- the committed CDL against the generator output

- a write, hold and read sequence for both values in ngspice on the kit's typical models, with Z loaded by 10 fF and 100 kOhm to mid-rail (`cargo test -p topology --test ngspice`)

## Layout

The cell is drawn by the cells crate on the double-height template, 4.32 um by 7.56 um (32.66 um², as `ixbank gds ix_lat_x1` prints), against an area goal of 48.99 um² (sg13g2_dlhq_1 and sg13g2_ebufn_2). The lower row holds the write gate, the keeper and the WE_N inverter, and the upper row the RE_N inverter, the forward inverter and the read stacks.

| band | y (um) | devices |
|---|---|---|
| NMOS, lower row | 0.48 to 1.12 | MN_TG, MN_FBD, MN_FBC, MN_WEN |
| PMOS, lower row | 2.08 to 3.00 | MP_TG, MP_FBD, MP_FBC, MP_WEN |
| PMOS, upper row | 4.26 to 5.18 | MP_REN, MP_FWD, MP_RDD, MP_RDS |
| NMOS, upper row | 6.40 to 7.04 | MN_REN, MN_FWD, MN_RDD, MN_RDS |

- The gates of the write gate, the keeper clocks and the read selects are split between the bands, so that each half lands on its own Metal1 track (WE and WE_N at y = 1.36 and 1.84 um, RE_N and RE at y = 5.42 and 6.15 um).
- q and qb cross between the rows on Metal2 at x = 1.555 and 2.055 um and meet the upper row's gates on a middle track at y = 5.785 um.
- The pins are vertical Metal1 bars on the 0.48 um grid (D and RE at x = 0.96 um, WE at 3.36 um, Z at 3.84 um).

`signoff run signoff/ixbank.toml` passes drc, lvs, pex, lef, abutment and original on this layout.
