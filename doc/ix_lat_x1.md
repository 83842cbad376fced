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

D has no input stage. It reaches q through the write transmission gate, so when WE opens, D's driver must supply the charge that moves q. charz drives D from an ideal source, and the Liberty's WE to Z arcs therefore assume a stiff D. With a weak driver on D, WE to Z is slower than the Liberty gives, and a kit sg13g2_buf_1 on D is already too weak for those arcs to hold, although the write itself completes.

The schematic comes from specs/ix_lat_x1.toml through the topology crate, and `ixbank cdl ix_lat_x1` writes cdl/ix_lat_x1.cdl from it.

## Devices

Every NMOS is 0.64 um and every PMOS 0.92 um wide, one finger filling its band, and all lengths are 0.13 um. The layout takes the band heights from the schematic and refuses unequal widths within a polarity.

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

## Schematic checks

`cargo test -p topology` runs the checks on the schematic:

- a switch-level evaluation of every WE, D and RE combination from both stored values, which covers write, hold while D moves, read and the three-state output, and which fails on any fight between supplies and inputs
- the same evaluation with an unclocked keeper, which must report a fight during the write
- the read stack order (select device next to Z, drain on Z) in both polarities
- the structural check that the generator runs before a netlist is returned
- a write, hold and read sequence for both values in ngspice on the kit's typical models, with Z loaded by 10 fF and 100 kOhm to mid-rail (`cargo test -p topology --test ngspice`)

## Layout

The cell is 9 sites wide, 4.32 um by 7.56 um (32.66 um², as `ixbank gds ix_lat_x1` prints), against an area goal of 48.99 um² (sg13g2_dlhq_1 and sg13g2_ebufn_2). It is drawn on Metal1 and GatPoly only. The lower row holds the write gate and the keeper on the left and the read stacks on the right. The upper row holds the WE_N inverter, the forward inverter and the RE_N inverter.

| band | y (um) | devices |
|---|---|---|
| NMOS, lower row | 0.48 to 1.12 | MN_TG, MN_FBD and MN_FBC (write side), MN_RDD and MN_RDS (read) |
| PMOS, lower row | 2.11 to 3.03 | MP_FBC, MP_FBD and MP_TG (write side), MP_RDD and MP_RDS (read) |
| PMOS, upper row | 4.53 to 5.45 | MP_WEN, MP_FWD, MP_REN |
| NMOS, upper row | 6.44 to 7.08 | MN_WEN, MN_FWD, MN_REN |

Every signal that changes rows crosses the middle rail as a straight gate through a gap in the middle tap strip. Seven gate columns cross:

| x (um) | net | lower row | upper row |
|---|---|---|---|
| 0.600 | WE | MN_TG, MP_FBC | MP_WEN, MN_WEN, WE pin pad under the PMOS band |
| 1.140 | qb | MN_FBD, MP_FBD | passes a gap, pad on the upper channel's upper track |
| 1.650 | we_n | MN_FBC, MP_TG | passes a gap, pad on the upper channel's lower track |
| 2.245 | q | pads above the NMOS band and above the PMOS band | MP_FWD, MN_FWD |
| 2.755 | RE | pad in the RE pin | MP_REN, MN_REN |
| 3.295 | qb | MN_RDD, MP_RDD | passes a gap, pad on the upper channel's lower track |
| 3.690 | re_n | MP_RDS (RE on MN_RDS is a separate poly piece below it) | pads under the PMOS band and in the upper channel |

- The gate columns of the write side pair devices that share a gate net (MN_TG with MP_FBC on WE, MN_FBC with MP_TG on we_n), so no gate of the lower row is split and the lower row needs no gate contact between its bands. D therefore enters the NMOS band at the left and the PMOS band at x = 1.905 um, joined along one track.
- q has no Metal1 path between its NMOS and PMOS contacts. Both reach the q gate column, and the poly of the forward inverter's gate joins them.
- re_n is joined the same way through the poly of MP_RDS, so the read select and its complement reach the read stacks without a wire crossing the column of Z.
- In both read stacks the select device (MN_RDS, MP_RDS) is next to Z.
- The middle tap strip keeps a contacted piece at each side edge (0 to 0.465 um and 3.825 to 4.32 um), and the gates cross in one gap between them, as the template allows for crossings closer than the shortest tap piece.

## Pins

| pin | shape (um) | where |
|---|---|---|
| D | 0.23 by 1.38, x 0.230 to 0.460 | lower left, over the D contact of the NMOS band |
| WE | 0.875 by 0.33, y 4.18 to 4.51 | under the upper PMOS band |
| RE | 1.095 by 0.36, y 1.28 to 1.64 | lower channel, over both RE gate pads |
| Z | 0.23 by 0.60, x 3.915 to 4.145 | lower right, over the Z contact of the NMOS band, joined to the PMOS contact |

Each signal pin is at least the kit's narrowest output pin (0.23 um, sg13g2_inv_1 Y, from the rules table) and holds the kit's Via1 pad (0.29 by 0.21 um, from the kit's tech LEF) at the Metal1 spacing from every other net (`cargo test -p cells`). The pin-access bench finds an access point on every pin at all seven phases of the platform's Metal2 tracks in all four flips (note Pin access of ix cells).

The LEF gives each pin its antenna area from the drawn gates and diffusion, written by `ixbank lef ix_lat_x1`:

| pin | LEF statement | from |
|---|---|---|
| D | ANTENNADIFFAREA 0.5304 | the D diffusion of MN_TG and MP_TG |
| WE | ANTENNAGATEAREA 0.4056 | 0.13 um times 0.64 + 0.64 + 0.92 + 0.92 um (MN_TG, MN_WEN, MP_FBC, MP_WEN) |
| RE | ANTENNAGATEAREA 0.286 | 0.13 um times 0.64 + 0.64 + 0.92 um (MN_RDS, MN_REN, MP_REN) |
| Z | ANTENNADIFFAREA 0.663 | the Z diffusion of MN_RDS and MP_RDS |

The WE and RE figures are held against that hand calculation by the tests of the ixbank command.

## Abutment with kit cells

signoff/ixbank.toml names the kit cells that an ix cell stands beside in a block in `library.abuts`. In the `signoff run` of this change, the abutment check placed ix_lat_x1 in 9 double rows and reported no violation on 59 side-by-side junctions. Its array (build/signoff/ixbank/abutment/placed.gds) was read by placement boundary width and height: beside and between 39 ix_lat_x1 it holds sg13g2_inv_1, sg13g2_inv_4, sg13g2_buf_4, sg13g2_einvn_2, sg13g2_ebufn_2, sg13g2_mux4_1, sg13g2_dlhq_1, sg13g2_sdfrbp_1, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, and 16 cells 1.92 um wide (sg13g2_nand2_1, sg13g2_buf_1 or sg13g2_decap_4, which the width does not tell apart). The flips of the placed cells were not read back.

## Layout checks

`signoff run signoff/ixbank.toml` passes drc, lvs, pex, lef, abutment, original and rebuilt on this layout. The first layout, with q and qb crossing the middle rail on Metal2, passed the same checks, but it gave an M2.b error beside a power-grid via in a routed block and had no access point on RE at three phases in each flip. The redrawn cell routes in flow/allcells with the platform's own tracks and power grid, and signoff's routed check passes on that block (doc/allcells.md).
