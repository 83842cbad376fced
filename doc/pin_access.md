# Pin access of ix cells

The platform routes from Metal2 on vertical tracks at a 0.42 um pitch, and our cells sit on a 0.48 um site, so a cell meets the tracks at seven phases (instance x mod 0.42 = 0, 0.06, ..., 0.36). The pin-access bench checks that OpenROAD's detailed router finds an access point on every signal pin of every ix cell at each phase and in each flip (R0, MY, MX, R180). It needs no Liberty.

## Bench

`benches/pin_access/pin_access.tcl` reads the kit's tech and stdcell LEF, lef/ixbank_site.lef and the cell LEFs. It places each cell at the seven phases on one row pair per flip, made by `initialize_floorplan -additional_sites IxbankSite2H`. R0 and MY go on R0 row pairs, MX and R180 on MX row pairs. Every instance has an sg13g2_inv_1 abutting on both sides in both rows. The tracks come from the platform's make_tracks.tcl and the routing layers (Metal2 to Metal5) from its fastroute.tcl, both sourced unchanged. After `check_placement`, the script runs `pin_access` and writes the placed instances and the access points of every signal pin to `placed.txt`.

Every signal pin is put on a net of its own. Pin access skips unconnected pins: a run with the ix pins left open printed no DRT-0073 and exited cleanly.

`benches/pin_access/run.py` runs OpenROAD with 2 threads in benches/pin_access/run/ and prints a table of cell, flip, phase and the pins with no access point. It fails when:

- any DRT-0073 is printed, or a pin has no access point in the report
- a cell, flip or phase is missing from what was placed, or a cell is off the 0.48 by 7.56 um grid
- the Metal2 tracks are not at 0.42 um, or the site is not IxbankSite2H
- OpenROAD prints an error or an unknown warning, or is missing
- the scanned instance and pin counts in the log differ from the report
- a LEF is missing, or a log or report line cannot be parsed

The one accepted warning is DRT-0349 (LEF58_ENCLOSURE without a cut class in the kit's tech LEF). In OpenROAD 26Q2, DRT-0073 is an error that stops `pin_access` after it has listed every pin, so the placement part of the report is written first.

`make pin-access` runs the bench on the built LEFs, and `make test` runs it before signoff. The unit tests include a copy of ix_lat_x1 with pin D covered by Metal2 obstruction, which must fail at every phase and flip, and a plain cell (tests/cases/pin_access/ix_reach_x1.lef) with two wide pins, which must pass.

## Result on the redrawn ix_lat_x1

`make pin-access` on the redrawn cell (no Metal2, pins at least 0.23 um wide with room for the kit's Via1 pad, described in the note ix_lat_x1) passes: every signal pin has an access point at all seven phases in all four flips, 28 placements with no DRT-0073, in 8 s of wall time.

## Result on the first ix_lat_x1

`python3 benches/pin_access/run.py` on lef/ix_lat_x1.lef of the first layout (before the redraw) with OpenROAD 26Q2 fails. Only RE misses, at three phases in every flip:

| flip | phases with no access point on RE (um) |
|---|---|
| R0 | 0.06, 0.24, 0.30 |
| MY | 0.00, 0.06, 0.24 |
| MX | 0.06, 0.24, 0.30 |
| R180 | 0.00, 0.06, 0.24 |

MX keeps the x positions of R0 and R180 those of MY, so each pair meets the Metal2 tracks at the same places, which fits the misses.

The earlier trial found three phases in R0, four in MY and none in MX and R180. We agree on the count in R0 only. We see three in MY, and the same misses in MX and R180 as in R0 and MY. The result did not change in three variants of the script: each flip on two row pairs (both offsets of a row pair to the 0.48 um Metal1 and Metal3 tracks), fill cells in place of the inverters, and the platform's LEFs in place of the kit's.

## Run time

On this machine the bench takes 6 to 7 s for ix_lat_x1 (28 instances of the cell and 112 inverters), and the unit tests, which run OpenROAD twice, take about 8 s. Pin access takes about 0.35 s of CPU time for each cell instance, so the bench grows by about 5 s for each further cell on 2 threads.
