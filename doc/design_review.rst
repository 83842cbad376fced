Design review
=============

The plan of the library was read in several rounds. The first round gave findings DR1 to DR12, each shown by a failing case, and the plan was changed for each. The second round gave four cases, found by reading the plan and not simulated, which are numbered C1 to C4 here. A routed trial of the first ix_lat_x1 gave four findings, T1 to T4, and a reading of the changed plan gave five more, numbered CR1 to CR5 here (R1 to R5 in the review). These tables say, for each, what was done in the project and which test or run covers it. A row whose part is not built yet names the part that will carry its test, and stands in signoff/pending under an ``ixbank-plan:`` key or under the signoff item that will pass when it is built.

Of the findings below, T1, T2, T3, CR2, CR3 and CR5 were checked by a run or a test on the redrawn cell (named in each row). T1 and T2 were seen in the trial's own runs and are not reproduced on the first layout here. CR1 and CR4 were only read: their parts are not built.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
   * - DR1
     - high
     - A word-line driver that takes WL_N from inside the chain loads WL's path with WL_N's load, so a Liberty arc indexed by the WL load alone is up to 37% wrong.
     - Each polarity gets its own output inverter, fed from opposite nodes of the chain, and no inner node is a pin.
     - Built. ix_wldrv_x4 takes WL from nd and WL_N from bn through its own inverter. The signoff spec row ``wl_shift`` (bench benches/wldrv_load, ``signoff run signoff/ixbank.toml``) holds the largest change of an A or EN to WL delay under 2% as WL_N goes from 0 to 20 and 40 fF; ``signoff sim signoff/ixbank.toml wldrv_load`` gave 0.16% at tt and 0.17% at ss. The reverse does not hold: WL_N's delays fall by up to 5.8% as WL is loaded, listed as ``ixbank-miss:charz:wl_n_cross_load`` (doc/ix_wldrv.md).
   * - DR2
     - high
     - A layout fault built by the whole generator stops at ``signoff extract``, which refuses a layout that fails LVS, so the fault is never caught.
     - ``ixbank gds CELL`` writes only that cell's GDS, with no extraction and no characterisation, for a fault's build.
     - Built. Since T4 ``ixbank gds CELL`` runs no own check of the drawn layout, so a faulted layout is still written. The rdmux4 swap fault (tests/faults/rdmux4_swap.patch) builds with ``cargo build --release --locked && target/release/ixbank gds ix_rdmux4_x1`` alone, and both of its entries are caught in ``signoff run signoff/ixbank.toml --only faults``.
   * - DR3
     - high
     - The bottom input of a stack is slower only at fast input edges. At slow edges the top input is slower, in the kit's own tables and in ngspice.
     - Stack-order rows, the worst-arc rule and the rdmux4 swap fault are held at 18.6 ps and a light load. The slow-slew region is a listed miss.
     - Built. The signoff spec rows ``stack_lat``, ``stack_wldrv`` and ``stack_rdmux4`` (benches/stack_order/bench.py) hold the bottom input slower at 18.6 ps and 1 fF on all three cells at tt and ss, by 2.6 to 4.1 ps (``signoff sim signoff/ixbank.toml`` on each bench), less than the 4 to 8 ps that the finding gives. The stretch rows at the slowest index (2.5074 ns) find the top input slower at tt on ix_wldrv_x4 (-7.9 ps) and ix_rdmux4_x1 (-4.2 ps), listed as ``ixbank-miss:stack_order:wldrv_slow`` and ``ixbank-miss:stack_order:rdmux4_slow``. ix_lat_x1 keeps its bottom input slower there, by at least 60.5 ps at tt and 66.9 ps at ss.
   * - DR4
     - high
     - ORFS synthesis ends in ``check -assert``, which refuses two three-state drivers on one net, so the rf16x8 variant with shared read bit lines stops before floorplan.
     - Our own Yosys script maps the decoders and glue, and the joined netlist enters the flow through SYNTH_NETLIST_FILES.
     - Partly built. flow/allcells enters the flow through SYNTH_NETLIST_FILES with eight three-state bit lines of four drivers each, and floorplan accepts them (doc/allcells.md). The ix cells must be dont_touch through eliminate_dead_logic and released after floorplan, or global_connect leaves their supply pins unconnected. The rf16x8 study will carry the rest. Pending as ``ixbank-plan:DR4``.
   * - DR5
     - high
     - The layer map holds only metals and vias, so a generator that takes every layer from it stops at Activ.
     - The rules table takes Activ, GatPoly, Cont, pSD, NWell and prBoundary by name from the layer properties file, and the metals, vias, pin and text purposes from the layer map.
     - Built. ``cargo test -p rules``: ``map_and_lyp_agree``, ``map_and_lyp_mismatch_fails``, ``missing_lyp_layer_fails``, ``lyp_entries_follow_their_names``, ``map_entries_follow_their_lines``. The committed table is held equal to a fresh ``ixbank rules`` by signoff's rebuilt check. ix_lat_x1 is drawn from this table and passes the kit's DRC and LVS in ``signoff run``.
   * - DR6
     - high
     - On the ihp-sg13g2 platform ADDITIONAL_LIBS is never read, so Yosys does not know the ix cells.
     - The flow uses ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
     - Built. flow/allcells/config.mk sets ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the flow reads ix_lat_x1's Liberty at both corners (``make flow``, doc/allcells.md). There is no fast Liberty yet, so the flow runs with ``CORNERS = typ slow``, pending as ``ixbank-plan:fast_corner``.
   * - DR7
     - high
     - Characterisation as first planned takes 24 to 42 minutes on 2 cores, and CI would reach 75 minutes.
     - The slowest side state is searched at the grid's corners only, bisection starts from its neighbour, windows follow slew and load, and the time step is the coarsest within 1 ps of a 1 ps reference.
     - Built for ix_lat_x1: side states at the four corners (``worst.rs``), searches started from their neighbour, windows from slew and load, steps checked against a 1 ps reference. Against the 109 s share per cell of the 20-minute budget, ``taskset -c 4,5 make bench-charz``, with each measured delay edge in a run of its own, took 417 s for the three cells: 109.2 s for ix_lat_x1, 40.5 s for ix_wldrv_x4 and 267.6 s for ix_rdmux4_x1, where 832 of 3424 transients measure pin capacitance in every legal state. ix_rdmux4_x1 is 2.5 times over the share. ``make bench-charz`` prints the figure. Pending as ``ixbank-plan:DR7`` until the budget table is corrected.
   * - DR8
     - high
     - Area goals against a NAND2 and a buffer cannot be met by a driver with both polarities, nor by a five-input match AND against and4_1.
     - The locked goals compare each cell with kit cells that give the same outputs.
     - ix_lat_x1 is 32.66 um² against its goal of 48.99 um² (goals check of ``signoff run``). The other goals are pending until their cells are drawn.
   * - DR9
     - medium
     - Swapping Si and Di on ix_rdmux4 cannot fail the logic check, because Di & Si is symmetric.
     - Two named fault entries on the same layout patch: lvs, and the stack-order row at 18.6 ps.
     - Built. tests/faults/rdmux4_swap.patch swaps S0 and D0 on the AOI22 of y01 in the layout only. Entry ``rdmux4_swap_lvs`` is caught by lvs (the two NMOS devices of that stack wired differently), and entry ``rdmux4_swap_stack_order`` by the spec row ``stack_rdmux4`` (-2.87 ps at tt and -4.23 ps at ss), in ``signoff run signoff/ixbank.toml --only faults``.
   * - DR10
     - medium
     - The kit's own tables differ from ngspice by more than 5% on 45 of 356 items, so a comparison with them shows the tables and not the cells.
     - Kit cells in every comparison are characterised by our own code on their extracted netlists.
     - Built for ix_lat_x1, ix_wldrv_x4 and ix_rdmux4_x1: ``make cells-vs-kit`` extracts sg13g2_dlhq_1, sg13g2_ebufn_2, sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_4 and sg13g2_mux4_1 with ``signoff extract`` and characterises them with charz (the last three joined as one netlist beside the driver), and doc/cells_vs_kit.md compares them with the ix cells at both corners from those Liberty files only. Pending as ``ixbank-plan:DR10`` for the kit cells of the cells not drawn yet.
   * - DR11
     - medium
     - A spec load of ``nan`` or ``inf`` passes a check for zero or less, and the sizer then gives 0 or usize::MAX stages.
     - A load must be finite and inside its kind's stated range, and the error names the file and the key.
     - Built. ``cargo test -p topology --test spec``: ``load_nan_fails``, ``load_infinity_fails``, ``load_negative_infinity_fails``, ``load_just_below_range_fails``, ``load_just_above_range_fails``, ``load_at_both_ends_passes``, ``load_range_follows_kind``. The sizer refuses the same values on its own (``cargo test -p sizer``: ``positive_refuses_zero_negative_nan_and_infinity``, ``load_takes_the_smallest_positive_value_and_refuses_zero``, ``widths_refuse_zero_negative_nan_and_infinity``, ``every_value_refuses_zero_negative_nan_and_infinity``), so a stage count is never computed from NaN or infinity.
   * - DR12
     - medium
     - A 20 ps time step moves one table entry by 1.3 ps against a 5 ps step, close to the 2 ps limit.
     - The step is chosen per arc against a 1 ps reference, held by a test on one arc per cell kind.
     - Built. ``cargo test -p charz --test ngspice``: ``time_step_holds_the_d_to_z_arc_within_1_ps_of_a_1_ps_reference`` runs all 49 points of the D to Z arc at tt; the worst difference is 0.63 ps (a 50 ps cap on the step gives 1.25 ps and fails). ``time_step_holds_the_a_to_wl_arc_within_1_ps_of_a_1_ps_reference`` does the same for ix_wldrv_x4's A to WL arc at tt, within 0.88 ps. ``time_step_holds_the_d2_to_y_arc_within_1_ps_of_a_1_ps_reference`` fails on ix_rdmux4_x1's slowest data arc by 1.23 ps (the falling slew at 2.5074 ns and 64.8 fF), and stays in as a listed miss run by ``make listed-misses`` (``ixbank-miss:charz:rdmux4_time_step``). Each later cell kind adds its own arc to this test.

Second round
------------

The second round's cases were found by reading the plan. We ran the shortest simulation that shows a case where one block at one corner serves, and entered each case that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - what was run, and the result
     - status, and the rule for the part that carries it
   * - C1
     - In an array bit written by WWL and WWL_N from a word-line driver whose WL_N leads WL by one stage, a rising D at the end of a write passes the write gate's NMOS alone against the keeper's NMOS, so a setup time measured with both edges together is optimistic.
     - Held. The latch core in ngspice at ss with ideal 18.6 ps edges (``python3 benches/write_skew/run.py``, doc/write_skew.md): rising-D setup to the WWL fall is 60.8 ps with the edges together and 90.2 ps with WWL_N leading by one inverter delay (31.9 ps). A 1 that arrives during the overlap is never written, even with the overlap held for 1 ns. Falling D moves by 1.0 ps. ix_lat_x1 makes WE_N locally, so WE_N lags, and its setup against WE agrees with the array bench at that order within 1.1 ps.
     - Not built yet. ix_rf1r1w_x1 and charz must measure setup and hold against both WWL and WWL_N, with either edge leading by up to the word-line driver's measured skew, put both constraints in the Liberty file, and check the pair's skew in the routed block. The plan's note that the WL_N lead only shortens the write overlap does not hold, since the lead adds about one stage to every rising write's setup. ix_wldrv_x4 takes WL_N one stage later than WL, and the spec rows ``wl_n_lag_rise`` and ``wl_n_lag_fall`` hold the lag above zero at the target load on both outputs (62.1 and 36.9 ps at tt, 99.4 and 56.9 ps at ss, ``signoff sim signoff/ixbank.toml wldrv_load``). Pending as ``ixbank-plan:C1`` for the array bit.
   * - C2
     - In ix_lat_x1 and the array bits the bottom input of the read stack is the stored node, which a bench reaches only through D or WBL. That delay contains the write gate and the inverter, so D to Z is slower than RE to Z whichever way the stack is built, and a wrong stack order passes.
     - Held. The extracted ix_lat_x1 at tt with 18.6 ps edges and 1 fF (``python3 benches/stack_order/run.py``, doc/stack_order.md), on the built netlist and on a copy with both stacks swapped. First layout: D to Z is 51 to 84 ps slower than RE to Z on both, the suggested fix (driving the cut data gates of both stacks at once) still passes the swapped copy by 0.5 ps, and measuring each stack alone tells the copies apart (bottom input slower by 2.5 and 3.1 ps as built, faster by 2.5 and 2.2 ps swapped). Redrawn cell, rerun: D to Z is 46 to 75 ps slower on both, the suggested fix passes the swapped copy on the rising edge by 1.3 ps, and each stack alone gives +2.8 and +2.6 ps built and -2.8 and -3.1 ps swapped.
     - Built. The signoff bench stack_lat (benches/stack_order/bench.py) finds ix_lat_x1's read stacks from Z by connectivity, cuts qb from their gates in its copy of the extracted netlist, drives re_n directly and measures each stack alone. The spec row ``stack_lat`` holds the least margin above zero: 2.61 ps at tt and 3.78 ps at ss (``signoff sim signoff/ixbank.toml stack_lat``). On the study's swapped copy the bench gives -3.22 ps at tt and -4.93 ps at ss.
   * - C3
     - The rf16x8 study times the baseline on the kit's tables and the ix variant on our own ngspice runs, which differ by up to 60% on some arcs, so the slack comparison can report a miss as met.
     - Held by reading. No simulation serves here before the flow exists.
     - Not built yet. Every kit cell that either variant uses must be characterised by charz on its extracted netlist at both corners, and both routed variants timed with those Liberty files, with the slacks and delays of doc/rf16x8.md taken from that timing. Pending as ``ixbank-plan:C3``.
   * - C4
     - Five halvings from a 64 ps bracket centred on the neighbour's setup cannot reach a true value more than 32 ps away, and the search then ends at the bracket's edge with an optimistic result and no error.
     - Held by reading (the arithmetic of the planned search). The write-skew bench already simulates both ends of its bracket and stops with an error when they agree.
     - Built. ``cargo test -p charz bracket``: ``bracket_ends_are_simulated_first``, ``bracket_widens_to_a_boundary_far_from_the_neighbour``, ``bracket_whose_ends_agree_after_the_limit_fails``, ``bracket_halving_limit``. The planted fault tests/faults/charz_no_bracket_ends.patch (the search skips the end runs) is caught in ``signoff run``. The characterisation of ix_lat_x1 ran 346 bracket runs (288 end runs, 58 doublings) in its 144 searches.

Routed trial of the first ix_lat_x1
-----------------------------------

An 8-word by 4-bit array of the first ix_lat_x1 with a kit-cell decoder was taken through OpenROAD-flow-scripts on the ihp-sg13g2 platform. The cell was redrawn for these findings (Metal1 and GatPoly only, signals across the middle rail as gates).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - T1
     - high
     - With the platform's own Metal2 tracks (0.42 um pitch), global routing stopped with DRT-0073, no access point on RE, whose pin was a 0.16 um bar beside gate tracks.
     - Every signal pin is at least 0.23 um wide (sg13g2_inv_1 Y, from the rules table) and holds the kit's Via1 pad at the Metal1 spacing from every other net.
     - ``cargo test -p cells``: ``every_signal_pin_holds_the_kits_via_pad``, with ``via_landing`` tested just past each limit. ``make pin-access`` (doc/pin_access.md): on the first layout RE had no access point at three phases in every flip, on the redrawn cell every pin has one at all seven phases in all four flips. ``make flow`` (doc/allcells.md): 32 ix_lat_x1 routed with the platform's own tracks at all seven phases in all four flips, no DRT-0073 and no detailed-route violation, and signoff's routed check passes.
   * - T2
     - high
     - The kit's DRC found M2.b between a power-grid via on a rail and the cell's own Metal2 (q and qb crossed the middle rail on Metal2).
     - No cell draws Metal2 or Via1. q, qb, we_n, re_n, WE and RE cross the middle rail as gate columns.
     - ``cargo test -p cells``: ``no_cell_draws_metal2``. The kit's DRC passes on the redrawn cell in ``signoff run``. ``make flow``: ix_lat_x1 under the VSS and the VDD TopMetal1 stripe in every flip, with the via stack on its middle rail, and signoff's routed check (the kit's KLayout DRC and LVS of 6_final.gds) passes.
   * - T3
     - medium
     - signoff's abutment item placed ix_lat_x1 only against itself, because kit cells are added only where ``library.abuts`` names them.
     - ``library.abuts`` names 14 kit cells: the inverter, NAND and buffers of a decoder and of the flow's port buffers, the cells the latch is compared with, a scan flip-flop with diffusion at its edge, and the fill and decap cells.
     - ``signoff run``, abutment item: no violation on 59 side-by-side junctions in 9 rows, with the kit cells listed in doc/ix_lat_x1.md.
   * - T4
     - medium
     - ``ixbank gds`` ran the cell's own gate-against-netlist and abutment checks before writing, so a layout fault would end as a failed build, which signoff counts as no catch (DR2).
     - The build draws and writes. DRC, LVS and abutment are signoff's. geom keeps ``abutment_check`` as a library function with its unit tests.
     - ``cells::draw`` runs no check of the drawn layout (crates/cells/src/lib.rs). The first layout fault will show the catch, pending as ``ixbank-plan:DR2``.

Review of the changed plan
--------------------------

The template and the second-round fixes were read once more after the routed trial. The review numbers these findings R1 to R5. They are CR1 to CR5 here, to keep them apart from the requirements.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - CR1
     - high
     - The rf16x8 baseline maps to 128 sg13g2_dfrbpq_1, and charz had no flip-flop arcs, so the baseline's worst path could not be timed on charz Liberty.
     - charz characterises edge-triggered flip-flops, tested against a second simulation. The study fixes its kit cell list and marks the rest dont_use.
     - Read only. Not built: charz and the study will carry it. Pending as ``ixbank-plan:CR1``.
   * - CR2
     - medium
     - With the platform's grid the first VDD TopMetal1 stripe is 51.4 um into the core, so a narrow block never puts an ix cell's middle VDD rail under a VDD via stack.
     - flow/allcells is at least 60 um wide and places cells under a VDD and a VSS stripe.
     - Built. flow/allcells has a 100 um core; in each flip one ix_lat_x1 lies wholly under the VSS stripe (32.66 to 34.86 um) and one under the VDD stripe (70.46 to 72.66 um), whose via stack lands on the cell's middle rail. ``make flow``: phases.py fails when a stripe case is missing. signoff's routed check passes the kit's DRC on it.
   * - CR3
     - medium
     - An on-track via inside each pin at all seven phases is met by only 60 of the kit's 283 signal pins, which route through off-track access.
     - The rule is what the router finds: a pin-access bench at every phase and flip, with pins at least 0.23 um wide and room for the Via1 pad.
     - ``make pin-access`` passes on the redrawn ix_lat_x1. It failed on the first layout's LEF (the run in doc/pin_access.md), and its tests hold that it fails on a planted copy with pin D under a Metal2 obstruction (``benches/pin_access/test_run.py``).
   * - CR4
     - medium
     - Characterising the WWL_N arcs with WWL lagging applies the harmful order of C1 and adds about one stage of false hold.
     - Both arcs of an array bit use the driver's own order, WWL_N lagging by zero to the measured skew.
     - Read only. Not built: ix_rf1r1w_x1 and charz will carry it, as in C1. Pending as ``ixbank-plan:CR4``.
   * - CR5
     - medium
     - Two gate crossings at the contacted pitch leave a tap piece of 0.072 um², under Act.d and with no room for a contact.
     - Tap pieces between gaps are at least 0.41 um long (Act.d over the strip height, and a contact with Cnt.c), and closer crossings share one gap.
     - ``cargo test -p cells``: ``piece_of_the_shortest_length_stays_and_one_step_shorter_goes``, ``gap_near_a_side_edge_runs_to_the_edge``, ``middle_strip_is_cut_around_each_crossing``, ``crossing_outside_the_cell_or_no_piece_left_fails``. The redrawn ix_lat_x1 has seven crossings in one gap and passes the kit's DRC.

One point that this review found sound does not hold in charz. A ``stop when`` condition set in a control loop carries over to the next transient unless it is deleted: without ``delete all`` it halted a later run at 1.01 ns. charz deletes it, runs ``op`` (so that the new stop is not refused as lying in the past) and sets the stop again before each transient, and its log parser requires one halt per transient (``cargo test -p charz``, ``garbled_or_faulty_logs_fail``).

A second point that the review of the changed plan found sound needs a caveat. set_dont_touch does keep every three-state driver through eliminate_dead_logic, but a cell still dont_touch at the power-grid stage is left out of global_connect (ODB-0383), and its supply pins stay unconnected. flow/allcells therefore releases the ix cells after floorplan, and route_check.py fails on any ODB-0383 (doc/allcells.md).
