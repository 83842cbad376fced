Design review
=============

The plan of the library was read in two rounds. The first round gave findings DR1 to DR12, each shown by a failing case, and the plan was changed for each. The second round gave four cases, found by reading the plan and not simulated, which are numbered C1 to C4 here. This table says, for each, what was done in the project and which test or run covers it. A row whose part is not built yet names the part that will carry its test, and stands in signoff/pending under an ``ixbank-plan:`` key.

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
     - Not built. ix_wldrv_x4 and its characterisation will carry the test (WL delay with 0, 20 and 40 fF on WL_N). Pending as ``ixbank-plan:DR1``.
   * - DR2
     - high
     - A layout fault built by the whole generator stops at ``signoff extract``, which refuses a layout that fails LVS, so the fault is never caught.
     - ``ixbank gds CELL`` writes only that cell's GDS, with no extraction and no characterisation, for a fault's build.
     - The command exists. The first layout faults (ROM bit flip, CAM compare cut, rdmux4 swap) will carry the test. Pending as ``ixbank-plan:DR2``.
   * - DR3
     - high
     - The bottom input of a stack is slower only at fast input edges. At slow edges the top input is slower, in the kit's own tables and in ngspice.
     - Stack-order rows, the worst-arc rule and the rdmux4 swap fault are held at 18.6 ps and a light load. The slow-slew region is a listed miss.
     - Not built. The stack-order bench will carry the test. Pending as ``ixbank-plan:DR3``.
   * - DR4
     - high
     - ORFS synthesis ends in ``check -assert``, which refuses two three-state drivers on one net, so the rf16x8 variant with shared read bit lines stops before floorplan.
     - Our own Yosys script maps the decoders and glue, and the joined netlist enters the flow through SYNTH_NETLIST_FILES.
     - Not built. The rf16x8 study will carry the run. Pending as ``ixbank-plan:DR4``.
   * - DR5
     - high
     - The layer map holds only metals and vias, so a generator that takes every layer from it stops at Activ.
     - The rules table takes Activ, GatPoly, Cont, pSD, NWell and prBoundary by name from the layer properties file, and the metals, vias, pin and text purposes from the layer map.
     - Built. ``cargo test -p rules``: ``map_and_lyp_agree`` (46 common entries agree), ``map_and_lyp_mismatch_fails``, ``missing_lyp_layer_fails``, ``committed_table_matches_kit``. ix_lat_x1 is drawn from this table and passes the kit's DRC and LVS in ``signoff run``.
   * - DR6
     - high
     - On the ihp-sg13g2 platform ADDITIONAL_LIBS is never read, so Yosys does not know the ix cells.
     - The flow uses ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
     - Not built. flow/allcells will carry the run. Pending as ``ixbank-plan:DR6``.
   * - DR7
     - high
     - Characterisation as first planned takes 24 to 42 minutes on 2 cores, and CI would reach 75 minutes.
     - The slowest side state is searched at the grid's corners only, bisection starts from its neighbour, windows follow slew and load, and the time step is the coarsest within 1 ps of a 1 ps reference.
     - Not built. charz and ``make bench-charz`` will carry the measurement. Pending as ``ixbank-plan:DR7``.
   * - DR8
     - high
     - Area goals against a NAND2 and a buffer cannot be met by a driver with both polarities, nor by a five-input match AND against and4_1.
     - The locked goals compare each cell with kit cells that give the same outputs.
     - ix_lat_x1 is 32.66 um² against its goal of 48.99 um² (goals check of ``signoff run``). The other goals are pending until their cells are drawn.
   * - DR9
     - medium
     - Swapping Si and Di on ix_rdmux4 cannot fail the logic check, because Di & Si is symmetric.
     - Two named fault entries on the same layout patch: lvs, and the stack-order row at 18.6 ps.
     - Not built. ix_rdmux4_x1 and its fault will carry the test. Pending as ``ixbank-plan:DR9``.
   * - DR10
     - medium
     - The kit's own tables differ from ngspice by more than 5% on 45 of 356 items, so a comparison with them shows the tables and not the cells.
     - Kit cells in every comparison are characterised by our own code on their extracted netlists.
     - Not built. charz and doc/cells_vs_kit.md will carry it. Pending as ``ixbank-plan:DR10``.
   * - DR11
     - medium
     - A spec load of ``nan`` or ``inf`` passes a check for zero or less, and the sizer then gives 0 or usize::MAX stages.
     - A load must be finite and inside its kind's stated range, and the error names the file and the key.
     - Built. ``cargo test -p topology --test spec``: ``load_nan_fails``, ``load_infinity_fails``, ``load_negative_infinity_fails``, ``load_just_below_range_fails``, ``load_just_above_range_fails``, ``load_at_both_ends_passes``, ``load_range_follows_kind``.
   * - DR12
     - medium
     - A 20 ps time step moves one table entry by 1.3 ps against a 5 ps step, close to the 2 ps limit.
     - The step is chosen per arc against a 1 ps reference, held by a test on one arc per cell kind.
     - Not built. charz will carry the test. Pending as ``ixbank-plan:DR12``.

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
     - Not built yet. ix_rf1r1w_x1 and charz must measure setup and hold against both WWL and WWL_N, with either edge leading by up to the word-line driver's measured skew, put both constraints in the Liberty file, and check the pair's skew in the routed block. The plan's note that the WL_N lead only shortens the write overlap does not hold, since the lead adds about one stage to every rising write's setup. Pending as ``ixbank-plan:C1``.
   * - C2
     - In ix_lat_x1 and the array bits the bottom input of the read stack is the stored node, which a bench reaches only through D or WBL. That delay contains the write gate and the inverter, so D to Z is slower than RE to Z whichever way the stack is built, and a wrong stack order passes.
     - Held. The extracted ix_lat_x1 at tt with 18.6 ps edges and 1 fF (``python3 benches/stack_order/run.py``, doc/stack_order.md), on the built netlist and on a copy with both stacks swapped: D to Z is 51 to 84 ps slower than RE to Z on both. The suggested fix, driving the cut data gates of both stacks at once, still passes the swapped copy by 0.5 ps. Measuring each stack alone, with the other held off and both selects driven directly, tells the copies apart: the bottom input is slower by 2.5 and 3.1 ps as built and faster by 2.5 and 2.2 ps swapped.
     - Not built yet. The stack-order bench must cut the stored node from the read stacks' gates in its copy of the extracted netlist and measure each stack alone, with the other stack held off, Z held at its starting rail until shortly before the edge, and the select and its complement driven directly. Pending as ``ixbank-plan:C2``.
   * - C3
     - The rf16x8 study times the baseline on the kit's tables and the ix variant on our own ngspice runs, which differ by up to 60% on some arcs, so the slack comparison can report a miss as met.
     - Held by reading. No simulation serves here before the flow exists.
     - Not built yet. Every kit cell that either variant uses must be characterised by charz on its extracted netlist at both corners, and both routed variants timed with those Liberty files, with the slacks and delays of doc/rf16x8.md taken from that timing. Pending as ``ixbank-plan:C3``.
   * - C4
     - Five halvings from a 64 ps bracket centred on the neighbour's setup cannot reach a true value more than 32 ps away, and the search then ends at the bracket's edge with an optimistic result and no error.
     - Held by reading (the arithmetic of the planned search). The write-skew bench already simulates both ends of its bracket and stops with an error when they agree.
     - Not built yet. charz must simulate both ends of each bracket first, widen it until one end passes and the other fails, stop the cell when a count limit is reached, and count these runs in the budget. Pending as ``ixbank-plan:C4``.
