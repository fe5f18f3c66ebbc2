.. ---------------------------------------------------------------------------
.. design.rst  loadmodel-bench datasheet
.. ---------------------------------------------------------------------------

===============
loadmodel-bench
===============

1 Design
========

loadmodel-bench characterises the cells that drive and receive a macro's output wires and writes NLDM Liberty that OpenSTA and Yosys read. Every figure comes from the project's own ngspice 45 runs on the kits' transistor netlists, with the kits' own device models. The program is one C++17 executable, ``loadmodel``, which writes SPICE decks from the templates in decks/, runs them through a pool of two ``ngspice -b`` workers, parses one ``RESULT`` line per point, and writes stage results and Liberty.

The stages of one kit and corner are listed below. Each stage writes its results to build/stage/KIT/CORNER, so the Liberty writer can run alone (``loadmodel liberty``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Decks
     - Writes
   * - Load sweep
     - two decks: two loads per arc, then one secant step
     - the last load index of each arc
   * - NLDM grid and refinement
     - one deck per round, split in two for the two workers
     - nldm.toml, four tables per arc
   * - Disable arcs
     - one deck per round, split in two for the two workers
     - nldm.toml, two delay tables over the slew and two scalar transitions per three_state_disable arc
   * - Pin capacitance
     - one deck per slew of the pins' axes, one transient for every pin that has it
     - pincap.toml, both parts of the charge per pin, edge and slew
   * - Liberty
     - none
     - build/lib/KIT/CORNER/loadmodel_KIT__CORNER.lib
   * - Effective capacitance (``loadmodel ceff``)
     - one set of decks per round, each of at most 24 instances
     - ceff.toml, Ceff and driver delay per net, driver arc, edge and slew

This release holds the buffers, the three-state drivers, sky130_fd_sc_hd__mux2_4, the flip-flop sg13g2_dfrbp_1 with its constraints and the receivers at the typical corner of each kit (sections 4 and 5), the generated nets with their moments (section 7), their reduction to pi models and two-section ladders, far-end transfers H'(s) with their ngspice subcircuits and reduced SPEF (section 8), the effective capacitance of every driver arc on those nets, with its bench against the full tree (section 9), and the playback of each net's ladder (or pi, where the ladder is rejected) and H'(s) driven by the cells themselves, against the full tree at every load pin (section 10). The watch and the other corners are not built yet and stand on signoff/pending (section 13).

2 Kits, corners and cells
=========================

The kits are described in config/kits and the cells in config/cells. The models are loaded as follows.

.. list-table::
   :header-rows: 1

   * - Kit
     - signoff kit
     - Models
     - Start-up file of every job
   * - sky130A
     - sky130hd
     - ``.lib libs.tech/combined/sky130.lib.spice SECTION``
     - ``set ngbehavior=hsa``
   * - ihp-sg13g2
     - ihp-sg13g2
     - ``.lib libs.tech/ngspice/models/cornerMOSlv.lib mos_SECTION``
     - the kit's libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2

Every start-up file begins with ``set num_threads=1``. ngspice sets its own OpenMP thread count for device evaluation and does not follow OMP_NUM_THREADS, and without this line an ihp-sg13g2 run kept a second thread busy.

The characterised cells and corners of this release are listed below.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Driver
     - Receivers
   * - sky130A
     - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__mux2_4
     - sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1
   * - ihp-sg13g2
     - typ_1p20V_25C
     - sg13g2_buf_16, sg13g2_ebufn_2, sg13g2_dfrbp_1
     - sg13g2_inv_1, sg13g2_nand2_1

The header attributes (units, input and output thresholds, slew thresholds and slew_derate_from_library) are read from every shipped Liberty of the kit up to its first cell group and must agree across the files: 18 files for sky130A and 6 for ihp-sg13g2. Both kits use 50% delay thresholds, 20% and 80% slew thresholds and a derate of 1. VDD and temperature always come from the corner, so a corner the kit does not ship still gets a whole header.

3 Decks and job pool
====================

A deck holds every cell of one kit, corner and stage. Every arc or pin is its own instance with its own source and load, and each transient takes one point of every instance that has one left, so a transient never solves a circuit that has no point in it. The transients of an NLDM round alternate between two parts, one per worker, and the Ceff decks are cut into parts of at most 24 instances (section 9.3). Each worker owns build/run/KIT/worker-N, writes the job's .spiceinit there and runs ngspice with SPICE_USERINIT_DIR pointed at that folder.

A point fails the run, with the deck, the point and the log named, when ngspice exits non-zero, when the log holds an error line or a failed measurement, when a ``RESULT`` line is garbled, missing or repeated, and when the output has not settled within 1% of the rail at the end of an edge. No default or neighbouring value stands in.

4 Pin capacitance
=================

Each input pin is driven by an ideal ramp while the other inputs hold the first state of the pin's first arc, and the output carries 0.5 fF, the smallest load of the tables. The charge drawn from the source from the start of the ramp to the pin's own 50% crossing, divided by 0.5 VDD, is the capacitance of that edge. That is the charge a driver must deliver before its own 50% point, the same charge the Ceff loop of section 9 counts. The charge from there on to the slew threshold the edge ends at (80% on a rising edge, 20% on a falling one), over that part of the swing, is the second part, which the receiver draws while it switches and which the playback of section 10 needs for the slew. The source current is integrated on a 1 pF capacitor through a current-controlled source of gain 1000 and read at the crossing by interpolation, so the charge is not cut at the nearest time point. The integrator's 1 Mohm leak keeps its operating point finite under the pin's gate leakage and loses about 0.1% of the charge in 1 ns.

The value is measured at every slew of the pin's own axis, the index_1 of its cell's arc from that pin (section 5), with one deck per slew holding every pin whose axis has it. The ramp's 20% to 80% time is the index slew, so it is the input of the NLDM tables. The rising edge comes first and the falling edge follows once the cell has settled, each in a window of the full ramp plus 500 ps, and a crossing outside its own edge's window fails the run. The Liberty attributes of an input pin are listed below.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - rise_capacitance, fall_capacitance
     - the value at the reference slew, 294 ps (section 4.2)
   * - capacitance
     - the larger of rise_capacitance and fall_capacitance
   * - rise_capacitance_range, fall_capacitance_range
     - the least and greatest value over the axis
   * - receiver_capacitance1_rise, receiver_capacitance1_fall
     - the value at every slew of the axis, in the pin's receiver_capacitance group (template CELL__PIN__receiver)
   * - receiver_capacitance2_rise, receiver_capacitance2_fall
     - the second part at every slew of the axis, in the same group

The Z pin of a three-state driver is measured the same way with the driver off and nothing else on the pin: TE_B high, and A held low and then high, each state an instance of its own. Each edge takes the larger of the two states, because a bus does not know the level an idle driver's A holds, and the value at the reference slew is written on the output pin as rise_capacitance and fall_capacitance, with ``capacitance`` the larger, as Liberty asks of a three-state pin. No capacitance range is written on Z, so a min (hold) analysis takes the larger state too, and overstates the load of a bus whose idle drivers hold the other level of A. The two states differ by a factor of two to four, because A turns on one transistor of the output stage, which joins the inner node of that half of the stack to the pin over part of the swing. The values of the ``loadmodel library`` run at the reference slew are listed below, in fF.

.. list-table::
   :header-rows: 1

   * - Pin
     - A low, rise / fall
     - A high, rise / fall
     - Written rise_capacitance / fall_capacitance
   * - sky130_fd_sc_hd__ebufn_4 Z
     - 6.843 / 2.288
     - 2.222 / 8.722
     - 6.843 / 8.722
   * - sg13g2_ebufn_2 Z
     - 5.476 / 2.520
     - 2.712 / 6.628
     - 5.476 / 6.628

signoff does not simulate the capacitance of a three-state output. The pincap study of section 4.1 checks the written values along its second route in both states, at the reference slew alone, since no receiver table is written for Z.

Liberty defines receiver_capacitance1 as the capacitance of the first part of a transition, up to the delay threshold, and receiver_capacitance2 as that of the rest up to the slew threshold, which are these two figures. OpenSTA 3.1.0 reads the group without a warning and does not check it, and in max analysis it adds the greatest value of rise_capacitance_range to a ``*D_NET``, not rise_capacitance (section 8.4).

The first definition took the charge between the 20% and 80% crossings over 0.6 VDD. That window holds the receiver's own switching, so it overstated the load a driver sees up to its 50% point, by 20% against the delay-matched value of section 4.3 behind sg13g2_ebufn_2 (3.540 fF written against 2.959 fF, finding 13 of the design review).

4.1 Values
----------

The values of the committed Liberty are listed below, in fF, with the worst ratio of the pincap study over the pin's two edges, both range ends and every table entry. The rows of the receivers and buffers come from ``loadmodel library`` and ``loadmodel verify pincap`` on the code of commit 6d7717a, and the signoff runs of the .ci/run on that commit gave the same ratios. The rebuilt library of commit 5f8a0b7 moved them by at most 0.01 fF. The rows of the three-state drivers and mux2_4 come from the library of commit 5f8a0b7 and the pincap bench of the .ci/run on commit 5e44a35.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pin
     - rise_capacitance
     - fall_capacitance
     - rise_capacitance_range
     - fall_capacitance_range
     - receiver_capacitance2 rise / fall at 294 ps
     - Series route ratio (worst entry)
   * - sky130A
     - sky130_fd_sc_hd__buf_8 A
     - 5.951
     - 4.931
     - 5.333 to 6.341
     - 4.697 to 4.973
     - 7.312 / 6.321
     - 0.063
   * - sky130A
     - sky130_fd_sc_hd__inv_1 A
     - 2.069
     - 1.646
     - 1.492 to 2.367
     - 1.473 to 1.661
     - 2.357 / 2.788
     - 0.091
   * - sky130A
     - sky130_fd_sc_hd__nand2_1 A
     - 2.007
     - 1.643
     - 1.508 to 2.254
     - 1.373 to 1.663
     - 2.452 / 2.746
     - 0.035
   * - sky130A
     - sky130_fd_sc_hd__nand2_1 B
     - 2.021
     - 1.644
     - 1.618 to 2.173
     - 1.536 to 1.659
     - 2.323 / 2.344
     - 0.020
   * - ihp-sg13g2
     - sg13g2_buf_16 A
     - 14.492
     - 13.840
     - 12.989 to 15.255
     - 12.481 to 14.643
     - 24.471 / 23.059
     - 0.188
   * - ihp-sg13g2
     - sg13g2_inv_1 A
     - 2.921
     - 2.827
     - 2.211 to 3.134
     - 2.221 to 3.108
     - 5.883 / 5.920
     - 0.217
   * - ihp-sg13g2
     - sg13g2_nand2_1 A
     - 2.861
     - 2.814
     - 2.266 to 3.024
     - 2.114 to 3.108
     - 5.945 / 5.938
     - 0.109
   * - ihp-sg13g2
     - sg13g2_nand2_1 B
     - 2.905
     - 2.770
     - 2.432 to 3.276
     - 2.397 to 2.972
     - 5.684 / 5.377
     - 0.070
   * - sky130A
     - sky130_fd_sc_hd__ebufn_4 A
     - 1.971
     - 1.644
     - 1.802 to 2.077
     - 1.575 to 1.657
     - 2.314 / 2.033
     - 0.028
   * - sky130A
     - sky130_fd_sc_hd__ebufn_4 TE_B
     - 6.792
     - 4.320
     - 5.731 to 6.974
     - 4.231 to 4.349
     - 5.527 / 6.926
     - 0.126
   * - sky130A
     - sky130_fd_sc_hd__mux2_4 A0
     - 1.917
     - 1.627
     - 1.617 to 2.020
     - 1.474 to 1.646
     - 1.917 / 1.705
     - 0.056
   * - sky130A
     - sky130_fd_sc_hd__mux2_4 A1
     - 1.917
     - 1.627
     - 1.611 to 2.020
     - 1.472 to 1.646
     - 1.917 / 1.705
     - 0.055
   * - sky130A
     - sky130_fd_sc_hd__mux2_4 S
     - 4.039
     - 3.272
     - 3.296 to 4.313
     - 3.073 to 3.313
     - 4.368 / 4.402
     - 0.051
   * - ihp-sg13g2
     - sg13g2_ebufn_2 A
     - 2.514
     - 2.417
     - 2.192 to 2.647
     - 2.115 to 2.573
     - 4.552 / 4.315
     - 0.037
   * - ihp-sg13g2
     - sg13g2_ebufn_2 TE_B
     - 5.914
     - 4.835
     - 5.144 to 6.083
     - 4.324 to 5.110
     - 7.897 / 8.637
     - 0.069

The pincap study (``loadmodel verify pincap``) checks every written value along a second route. The pin is driven through a 100 ohm resistor from a ramp of the same slew, and the resistor current is integrated up to the pin's own 50% crossing and on to its slew threshold. The ratio is \|Liberty - series route\| / max(3% of the series route, 0.05 fF) for rise_capacitance and fall_capacitance at the reference slew, for both ends of each range against the least and greatest series value, and for every entry of the four receiver tables, and pincap_error_ratio is its worst (0.091 on sky130A and 0.217 on ihp-sg13g2, both on an inv_1 receiver_capacitance2 entry, on 6d7717a; 0.126 on sky130_fd_sc_hd__ebufn_4 TE_B and 0.216 on sg13g2_inv_1 A on 5e44a35). The capacitance of a three-state output is checked at the reference slew in both off states, and the written value and the series route agreed within 0.008 (sky130_fd_sc_hd__ebufn_4 Z) and 0.012 (sg13g2_ebufn_2 Z) of the bound. The method was also checked on a 10 fF capacitor in place of the cell, which gives 10 fF on both edges, both routes and two slews within 0.02 fF (unit test PincapHand).

4.2 Reference slew
------------------

The reference slew is the starting point of the slew axis at 294 ps, chosen with the delay-matched check of section 4.3. There the written value lies within 2.6% of the delay-matched value on both edges of both kits, while at 130.16 ps, the next point down, the rising values were 4.8% (ihp-sg13g2) and 6.9% (sky130A) below it. The reference value is what the nets bench uses wherever the slew at a pin is not estimated, which is behind every driver that has no Liberty yet, and those drivers were the weak ones whose receivers see slews of a few hundred ps. From commit 5f8a0b7 until the flip-flop was written (section 5.5), only sg13g2_dfrbp_1 had none, and now every driver has its own. ``loadmodel moments`` and ``loadmodel reduce`` print it too, while OpenSTA takes the greatest value of the range in max analysis (section 8.4).

The tuning nets gave the same answer. On both tuning sets, ``loadmodel verify nets`` with the drivers that had no Liberty then (sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__mux2_4, sg13g2_ebufn_2 and sg13g2_dfrbp_1) was run once with the reference value at 294 ps and once at 130.16 ps, on Liberty files written from the same stage results. On the many_load nets the median error of the Ceff driver delay against the full tree was +0.09% (sky130A) and -0.08% (ihp-sg13g2) at 294 ps, and -0.22% and -1.26% at 130.16 ps, with worst bound ratios of 0.43 and 0.11 against 0.83 and 0.57. Over every tuning net the worst ratios did not move (1.006 and 0.598, both on resistive_2). These runs were made while this change was built, before the receivers' second part joined the playback of section 10, which moves no driver delay. In the tuning runs of section 9 with the slew estimate as built, the expected pin slews behind buf_8 and buf_16 ran from 41 ps to 985 ps (median 82 ps) and from 28 ps to 680 ps (median 42 ps).

4.3 Delay-matched check
-----------------------

A second simulation checks the figure the way a driver sees it. One driver of each kit drives 16 transistor-level inv_1 receivers (pin A, the output at 0.5 fF) on 26 fF of lumped wire from a 100 ps input ramp, and the same driver then drives the wire and one lumped capacitor. The capacitor is bisected between 1 fF and 8 fF per receiver, round 0 holding both ends and the reference and each of 10 later rounds one deck, until the driver delay equals the reference's. The per-pin value is the bracket's middle over 16, and the written receiver table at the slew measured on the net must agree with it within 3%. ``loadmodel verify pincap`` runs it after the series route (``--route matched`` runs it alone) and prints pincap_delay_matched_ratio, \|written - matched\| / (3% of matched), which signoff bounds at 1.0 on both kits. The results of the same run are listed below.

.. list-table::
   :header-rows: 1

   * - Kit
     - Driver
     - Edge
     - Driver delay (ps)
     - Net slew (ps)
     - Matched per pin (fF)
     - Written at that slew (fF)
     - Ratio
   * - sky130A
     - sky130_fd_sc_hd__ebufn_4
     - rise
     - 339.161
     - 351.995
     - 2.1245
     - 2.0923
     - 0.505
   * - sky130A
     - sky130_fd_sc_hd__ebufn_4
     - fall
     - 226.690
     - 123.628
     - 1.6392
     - 1.6334
     - 0.117
   * - ihp-sg13g2
     - sg13g2_ebufn_2
     - rise
     - 303.698
     - 401.431
     - 2.9585
     - 2.9504
     - 0.092
   * - ihp-sg13g2
     - sg13g2_ebufn_2
     - fall
     - 242.623
     - 274.589
     - 2.8013
     - 2.8149
     - 0.162

The final bracket is 0.109 fF of lumped capacitance, or 0.007 fF per receiver. A unit test (DelayMatchHand) replaces the receivers by 16 linear 3 fF capacitors, where the matched value must be 48 fF within the bracket, and the bisection, the 3% comparison on both sides and the failure of a bracket that does not hold the reference delay have tests of their own.

signoff compares each written ``capacitance`` with its own charge over the full swing within a factor of 1.35. In the signoff runs of the .ci/run on commit 6d7717a every pin of both kits passed, with ratios of signoff's charge to the written value from 0.71 to 1.04 on sky130A and from 0.79 to 1.31 on ihp-sg13g2. The ends are nand2_1 A of each kit, whose full-swing charge depends on the side state (2.255 fF to 3.749 fF against 2.861 fF written on ihp-sg13g2), and buf_16 A and inv_1 A stand at 1.28. The full swing counts the receiver's own switching, which is why its ratio to the 50% charge runs near the limit on ihp-sg13g2; at the 5 ps end of the axis sg13g2_inv_1 A would stand at 1.69. signoff does not simulate receiver_capacitance, so the receiver tables rest on the pincap study and the delay-matched check.

The pins of the three-state drivers and mux2_4 in the .ci/run on commit 5e44a35 stood at ratios of signoff's charge to the written value from 0.65 (mux2_4 A0, whose full-swing charge depends on the side state) to 1.08 (sg13g2_ebufn_2 TE_B), except sg13g2_ebufn_2 A. Its fall_capacitance of 2.417 fF lies 1.364 times below the full-swing charge of 3.298 fF, past the factor of 1.35, because the inverter that A drives swings after A's 50% point and its Miller charge falls outside the definition. The item stays open under a ``tool:`` row (section 13), and the pincap bench holds the written value (ratio 0.037).

5 NLDM tables
=============

Every combinational arc gets cell_rise, cell_fall, rise_transition and fall_transition tables indexed by input_net_transition and total_output_net_capacitance. The input is a straight ramp whose full swing lasts slew x derate / 0.6, and delays and slews are taken at the thresholds of the kit's header. One transient takes both edges of a point: a rising input, a wait for the output to settle, then a falling input.

The grid starts at 8 by 8 geometric points. The slew axis spans 5 ps to 1.5 ns. The load axis spans 0.5 fF to the load at which the slower output edge reaches 1.5 ns with a 1.5 ns input. That load is found from two sweep loads (50 fF and 500 fF) and one secant step. The midpoint of every interval along the first and last row and column is then simulated, and an index point is inserted in every interval where bilinear interpolation misses one of the four tables by more than 2.5% or 1 ps (half the arc bound), worst first, up to 12 points an axis. Index values are rounded to five significant digits and midpoints to six before they are simulated, so the written index is the simulated point.

The grids written by ``loadmodel library`` on the code of commit 5f8a0b7, which are the committed ones, are listed below. The last column is the worst remaining boundary midpoint as a fraction of half the arc bound. A point counts once however many side states it simulates.

.. list-table::
   :header-rows: 1

   * - Kit
     - Arc
     - Grid (slew x load)
     - Points simulated
     - Worst midpoint
   * - sky130A
     - buf_8 A to X
     - 10 x 8
     - 112
     - 0.96
   * - sky130A
     - ebufn_4 A to Z
     - 11 x 8
     - 122
     - 0.54
   * - sky130A
     - ebufn_4 TE_B to Z, three_state_enable
     - 9 x 8
     - 102
     - 0.98
   * - sky130A
     - mux2_4 A0 to X, two side states
     - 11 x 8
     - 122
     - 0.72
   * - sky130A
     - mux2_4 A1 to X, two side states
     - 11 x 8
     - 122
     - 0.72
   * - sky130A
     - mux2_4 S to X, positive_unate
     - 9 x 8
     - 102
     - 0.84
   * - sky130A
     - mux2_4 S to X, negative_unate
     - 8 x 8
     - 92
     - 0.55
   * - sky130A
     - inv_1 A to Y
     - 10 x 12
     - 160
     - 1.17
   * - sky130A
     - nand2_1 A to Y
     - 11 x 12
     - 174
     - 0.94
   * - sky130A
     - nand2_1 B to Y
     - 11 x 12
     - 174
     - 0.92
   * - ihp-sg13g2
     - buf_16 A to X
     - 8 x 9
     - 102
     - 0.86
   * - ihp-sg13g2
     - ebufn_2 A to Z
     - 8 x 8
     - 92
     - 0.85
   * - ihp-sg13g2
     - ebufn_2 TE_B to Z, three_state_enable
     - 12 x 12
     - 188
     - 1.43
   * - ihp-sg13g2
     - inv_1 A to Y
     - 8 x 11
     - 122
     - 0.98
   * - ihp-sg13g2
     - nand2_1 A to Y
     - 9 x 9
     - 113
     - 1.00
   * - ihp-sg13g2
     - nand2_1 B to Y
     - 8 x 9
     - 102
     - 0.97

Two load axes reached 12 points with a boundary midpoint still over half the arc bound: sky130_fd_sc_hd__inv_1 (1.17 times half the bound, about 59% of the bound itself) and the three_state_enable arc of sg13g2_ebufn_2 (1.43 times, about 72%). They are written all the same, because the arc bound is judged by signoff, whose items on and between grid points pass on both (section 11), and they are named in section 13. The cells of the earlier release moved by at most 0.49% against the tables committed before this one (sg13g2_buf_16), because their points now share transients, and so time steps, with the new instances.

5.1 Side states
---------------

An arc whose pin switches the output in more than one state of the other inputs lists every such state in config/cells (``sides``). Each state is an instance of its own in the same transients, and each edge of each point takes the state with the larger delay, together with that state's transition. signoff requires a delay to be that of the slowest side state its ``when`` allows, and the arcs carry no ``when``, as in the kit's Liberty. sky130_fd_sc_hd__mux2_4 is written with the kit's structure, listed below. The pin capacitance of A0 and A1 is taken in the first state of each.

.. list-table::
   :header-rows: 1

   * - Arc
     - timing_sense
     - States simulated
   * - A0 to X
     - positive_unate
     - S low with A1 low, and S low with A1 high
   * - A1 to X
     - positive_unate
     - S high with A0 low, and S high with A0 high
   * - S to X
     - positive_unate
     - A0 low, A1 high
   * - S to X
     - negative_unate
     - A0 high, A1 low

The states matter. In the ``loadmodel library`` run that wrote the committed Liberty, the second state of the A0 and A1 arcs was between 6.6% faster and 9.5% slower than the first over the 488 delays simulated in both, with a median of 0.03%, so a table of the first state alone would have run up to 9.5% fast. The pick of the slower state is tested with unequal values in both orders for each edge (SlowestState.*).

5.2 Three-state enable
----------------------

A three_state_enable arc (TE_B to Z, negative_unate) is two instances, one per output edge: A high gives cell_rise and rise_transition, A low gives cell_fall and fall_transition. The output carries the table's load, which starts at the rail opposite to the one it will be driven to (an ``.ic`` at the operating point, with TE_B high), and TE_B falls once. Delay and transition are taken at the kit's thresholds, and the output must end within 1% of the rail it is driven to. The arc gets the grid and refinement above. signoff simulates the enabled output from the other rail in the same way, and its items of both kits pass (section 11).

5.3 Three-state disable
-----------------------

A three_state_disable arc (TE_B to Z, positive_unate) is timed by current. Z is held by an ideal source 0.2 VDD inside the rail it was driven to (0.36 V and 1.44 V on sky130A, 0.24 V and 0.96 V on ihp-sg13g2), with A low for cell_rise (0 to Z) and A high for cell_fall (1 to Z), which is how Liberty assigns the edges of a disable arc. TE_B rises once, and the delay runs from its 50% crossing to the first time after the ramp starts that the holding source's current falls to 10% of its value before the edge. Because Z is held, neither the pin's own capacitance nor the table's load carries current, so the delay does not depend on the load (design review, second review case 1). The tables are written over input_net_transition alone (template CELL__PIN__disable), and the transitions are scalar, as in the kits' Liberty. They hold the time the same current takes from 80% to 20% of its value before the edge (the slew thresholds applied to the current) at the reference slew of 294 ps. The current before the edge must flow in the direction the driven level gives, and 1 ns after the ramp it must have fallen below 2% of that value, or the run fails.

The enable pin couples current into Z through the output stage while it moves, so the held current does not fall monotonically, and the offset of the held level is set by that. At 0.05 VDD the coupled current kept sg13g2_ebufn_2's 1 to Z current above its 10% level until the end of the ramp over a band of slews, and the delay jumped from 109.6 ps at 130 ps of slew to 73.8 ps at 212 ps. At 0.1 VDD the jump moved to 81 ps of slew (68.2 ps to 50.0 ps between 80 ps and 82 ps). At 0.2 VDD the delay is continuous over the whole axis, with a kink near 45 ps, and the sky130_fd_sc_hd__ebufn_4 table converges under the refinement below as well. These sweeps were scratch ngspice runs of the two cells at up to 48 slews, made while the decks were built and not kept. The first crossing is taken, not the last, because at a 5 ps slew the coupled current rose back to 10% after the turn-off.

The slew axis starts as the arcs' do (8 geometric points, 5 ps to 1.5 ns). The midpoint of every interval is simulated, and a point is inserted wherever linear interpolation misses either edge's delay by more than half the arc bound, up to 24 points, because a point costs one transient of two small instances. The committed tables are listed below, in ps. The delay of 1 to Z on sky130A turns negative at slow slews, because the output stage turns off before TE_B reaches 50%.

.. list-table::
   :header-rows: 1

   * - Kit
     - Slews, rounds
     - Worst midpoint
     - 0 to Z at 5 ps, 294 ps, 1.5 ns
     - 1 to Z at 5 ps, 294 ps, 1.5 ns
     - Transitions 0 to Z, 1 to Z
   * - sky130A
     - 14, 3
     - 0.65
     - 30.1, 76.3, 67.0
     - 21.0, -3.6, -88.8
     - 28.3, 109.0
   * - ihp-sg13g2
     - 13, 4
     - 0.96
     - 30.5, 95.1, 180.5
     - 16.7, 38.5, 133.4
     - 37.3, 141.1

5.4 Disable bench
-----------------

signoff does not simulate three_state_disable entries, so ``loadmodel verify disable`` (the bench ``disable`` of both signoff configurations, spec row disable_delay_ratio, at most 1.0) simulates every written disable table again by a second route, at the axis point in the middle of the axis and at the middle of the interval above it, on both edges. Its deck (decks/disable_check.sp) shares nothing with the characterisation's. Every port of the cell has a source of its own, and the current out of Z is the sum of the other ports' currents by Kirchhoff's current law, not the current of the source that holds Z. Before the edge the two must agree within 1%, which catches a port left out of the sum. The ratio is \|written - second route\| / max(5% of the second route, 2 ps), and disable_delay_ratio is the worst of the kit's entries. The figures of the .ci/run are in section 11.

Both routes were checked against a hand calculation on made-up cells (tests/cases/disable/hand_tribuf.sp) whose drive current falls linearly with TE_B. The current then has 10% left at 90% of the full ramp T, 0.4 T after TE_B's 50% crossing, and passes 80% at 0.2 T and 20% at 0.8 T, so the transition, 0.6 T, equals the slew. Both edges, at 100 ps and 500 ps, and with 0.5 fF or 19 fF of off capacitance on Z, gave those values within 1% (unit tests DisableHand.*), so the load that moved the 10% point of the earlier pull-resistor criterion by about 1.2 ns moves nothing here. The fault tests/faults/disable_edges_exchanged.patch writes each disable arc's 1 to Z table as cell_rise and its 0 to Z table as cell_fall, and the disable bench must fail on it (section 11).

5.5 Sequential cell
-------------------

sg13g2_dfrbp_1 is written with the structure of the kit's own Liberty: an ff group (IQ, IQN) with next_state D, clocked_on CLK and clear !RESET_B, CLK marked as a clock, and the timing groups listed below. No ``when`` is written, as in the kit's Liberty. The cell is described in config/cells by its ff group, the function of Q_N and its four arcs, each of which names the output it drives.

.. list-table::
   :header-rows: 1

   * - Pin
     - Groups
   * - Q
     - rising_edge from CLK (non_unate), clear from RESET_B (positive_unate, cell_fall and fall_transition only)
   * - Q_N
     - rising_edge from CLK (non_unate), preset from RESET_B (negative_unate, cell_rise and rise_transition only)
   * - D
     - setup_rising and hold_rising to CLK, rise_constraint and fall_constraint
   * - RESET_B
     - recovery_rising and removal_rising to CLK (rise_constraint), min_pulse_width (fall_constraint, the low pulse)
   * - CLK
     - min_pulse_width (rise_constraint for the high pulse, fall_constraint for the low pulse)

The four arcs get the grid, load sweep and refinement of section 5 over the load on their own output, with the other output open. Their points run in decks of their own, because a flip-flop point holds two clock cycles and a shared transient takes the smallest step of all its instances. A clocked point starts with RESET_B low at the operating point, releases it with a 50 ps edge, and takes two measured clock edges of the table's slew, the first with D high and the second after D has fallen, so one transient gives both output edges. A clear or preset point stores a 1 with a fast clock edge while its output is held at the rail through the hold switch of section 9.1, opens the switch, and then lets RESET_B fall with the table's slew. Its output must stand within 1% of VDD of its starting rail when the edge begins. The largest step of a flip-flop point is its expected output edge over 25, that edge being the load term of the sweep with a floor of 50 ps, so the step is 2 ps at the small loads at every slew. A gate's expected edge is at least a tenth of its full input ramp as well, because its output follows its input. A flip-flop's step does not follow the input ramp, because Q and Q_N switch in 14 ps to 33 ps at the smallest load whatever the slew of CLK or RESET_B. In a scratch run of the first twelve clocked transients of the grid (not kept), a 2 ps step in place of 1 ps moved the delays by at most 0.07 ps and the slews by at most 0.09 ps, and took a sixth less time. At the 1.5 ns slew and the smallest load the written delays lie within 0.01 ps and the transitions within 0.11 ps of the sequential bench's runs at a 0.5 ps step (section 5.6). Every arc closed in one round of refinement. The grids below are those of ``loadmodel characterise --kit ihp-sg13g2 --corner typ_1p20V_25C`` on commit 732847b, which wrote the committed Liberty.

.. list-table::
   :header-rows: 1

   * - Arc
     - Grid (slew x load)
     - Points simulated
     - Worst midpoint
   * - CLK to Q, rising_edge
     - 8 x 8
     - 92
     - 0.61
   * - RESET_B to Q, clear
     - 8 x 8
     - 92
     - 0.49
   * - CLK to Q_N, rising_edge
     - 8 x 8
     - 92
     - 0.69
   * - RESET_B to Q_N, preset
     - 8 x 8
     - 92
     - 0.55

Pin capacitance of D, CLK and RESET_B follows section 4. D has no arc of its own, so it is measured with CLK low and RESET_B high over the slew axis of the CLK arc, and CLK with D and RESET_B high. RESET_B takes the state of its clear arc.

A constraint is the offset between the 50% crossing of the constrained pin and that of CLK's rising edge at which the cell just works, or for min_pulse_width the width between the pulse's two 50% crossings. Each is found by bisection at every point of a 3 by 3 table over the constrained pin's slew and the clock's slew, the ends and the geometric middle of the arcs' slew axis (5 ps, 86.6 ps and 1.5 ns), and over the pulse's own slew for a pulse width. Q and Q_N carry the smallest load of their tables, 0.5 fF. The stimulus of each kind is listed below. A prelude releases RESET_B and, where a level must be stored first, clocks it in with a fast clock pulse that falls at 750 ps to 800 ps. For hold, D then takes the old level with a fast edge that ends at 850 ps. Both searched edges start 3 ns after that, for every kind, because the master latch settles slowly once it has taken a level.

.. list-table::
   :header-rows: 1

   * - Table
     - Before the searched edges
     - The cell works when
   * - setup_rising, D rise and fall
     - the old level of D stored
     - Q switches to the new level
   * - hold_rising, D rise and fall
     - the new level stored, then D at the old level
     - Q switches to the old level
   * - recovery_rising
     - Q cleared, D high
     - Q rises
   * - removal_rising
     - Q cleared, D high
     - Q stays low while the clock edge arrives
   * - min_pulse_width of CLK, high and low pulse
     - Q cleared, D high
     - Q rises
   * - min_pulse_width of RESET_B, low pulse
     - a 1 stored, D high
     - Q falls

The 3 ns were chosen from runs of the corner bench described below, as it stood on commit 61d6698 (bisecting two bounds either side of the written value), on the Liberty of commit 626280c, whose searches had started 0.25 ns after D's old-level edge. The bench's own quiet time was shortened in scratch runs (not kept). The boundaries of the two tables that moved are listed below in ps, at 5 ps on both pins. Setup, recovery, removal and the clock's pulse widths did not move at any corner, and the other corners of the hold tables moved by at most 1.18 ps (hold of D falling at 1.5 ns on D and 5 ps on CLK), within about two of the bench's closing widths there.

.. list-table::
   :header-rows: 1

   * - Quiet time before the searched edges
     - hold_rising, D rise
     - min_pulse_width of RESET_B, low
   * - 0.25 ns
     - -38.88
     - 95.02
   * - 0.5 ns
     - -40.87
     - 95.32
   * - 1 ns
     - -40.94
     - 95.62
   * - 2 ns
     - -41.06
     - 95.76
   * - 3 ns
     - -41.19
     - 95.91

Q is judged by its voltage at fixed times, never by a crossing, because on a failing point Q may never cross and a failed measurement stops the deck. The reference run of each search, at the working end of its window, gives the clock-to-Q delay by a crossing. Where Q switches, a point works when Q is past its 50% threshold at 1.1 times that delay after the capturing edge and within 10% of its rail at a stop time 0.5 ns after the later of that time and the end of the constrained edge. A point where Q switches on time and falls back therefore fails (finding 19 of the design review). Removal works when Q stays within 10% of its rail over the whole window. Every point is one transient of one flip-flop, with a largest time step of 10 ps. The step was chosen in scratch ngspice runs of one setup point (D rising, 86.6 ps on both pins, not kept), where the clock-to-Q delay grew from 213 ps to 273 ps as the offset fell from 150 ps to 105 ps towards the boundary. A 2 ps step moved that delay by 0.1 ps to 0.9 ps against the 10 ps step, the most at the offset nearest the boundary, and a 30 ps step by up to 8.4 ps.

The window runs from -2 ns to +2 ns for the offsets and from 0.05 ps to slew / 0.6 + 2 ns for a width. Round 0 runs the working end alone and is the reference run, round 1 runs the failing end and the middle, and each later round the middle of the bracket. A search whose failing end works fails and names the pin, edge and slews. A pulse is the sum of a rising and a falling ramp of the table's slew, so a pulse shorter than its ramp is a lower pulse and never a waveform whose times run backwards, and the reference pulse holds its level 2 ns after its first ramp ends (finding 21). Every search advances one round per deck, split in two parts for the two workers. A search stops when its bracket is no wider than 0.1 of its working end or 1 ps, whichever is smaller, with a floor of 0.05 ps, or after 18 rounds, and the written value is the working end. The 1 ps cap is tighter than the 0.1 of finding 20 alone. At 0.1 alone a setup of 125 ps closed with a 7.8 ps bracket, so the written value could lie that far from the boundary, past the constraint bench's 2 ps. After the searches, every table point is simulated once more 30% short of its written value, on the failing side, and a point where the cell still works there would be listed under a 'tool:' row with both values.

The tables written by ``loadmodel constraints --kit ihp-sg13g2 --corner typ_1p20V_25C`` on commit 3a7866d, which are the committed ones and which the .ci/run on commit d1fb73e rebuilt byte for byte, are listed below in ps. The columns are the constrained pin's slew, and each entry gives the values at a clock slew of 5 ps, 86.6 ps and 1.5 ns in turn. Every search closed, all but one within 14 rounds. The recovery search at 5 ps on RESET_B and 1.5 ns on CLK, whose value lies within 1 ps of zero, closed on the 0.05 ps floor in round 17. No point still worked 30% short of its written value.

.. list-table::
   :header-rows: 1

   * - Table
     - 5 ps
     - 86.6 ps
     - 1.5 ns
   * - setup_rising, D rise
     - 123.05, 90.82, -8.79
     - 153.32, 122.07, 21.48
     - 460.94, 423.83, 272.46
   * - setup_rising, D fall
     - 120.12, 83.01, -110.35
     - 155.27, 117.19, -76.17
     - 498.05, 459.96, 268.55
   * - hold_rising, D rise
     - -41.02, -24.41, 42.97
     - -71.29, -54.69, 13.67
     - -227.54, -226.56, -210.94
   * - hold_rising, D fall
     - -20.51, 7.81, 164.06
     - -54.69, -26.37, 129.88
     - -253.91, -255.86, -166.02
   * - recovery_rising
     - 130.86, 98.63, -0.43
     - 161.13, 128.91, 30.27
     - 474.61, 439.45, 304.69
   * - removal_rising
     - -101.56, -76.17, 7.32
     - -131.84, -106.45, -22.46
     - -421.88, -393.55, -291.02
   * - min_pulse_width of CLK, high
     - 108.90
     - 130.40
     - 1442.54
   * - min_pulse_width of CLK, low
     - 135.37
     - 140.87
     - 1256.87
   * - min_pulse_width of RESET_B, low
     - 96.15
     - 133.02
     - 1444.19

signoff tries the cell at each written constraint and 30% short of it at one grid point, and compares constraints with the kit's only roughly. ``loadmodel verify constraints`` (the bench ``constraints`` of signoff/sg13g2.toml, spec row constraint_error_ps, at most 2) is the second route. At the middle point of every table and edge it runs its own reference run, then sweeps the offset in 1 ps steps over 20 ps about the written value in a deck of its own, and takes the first working offset after the last failing one as the swept boundary. constraint_error_ps is the worst distance between the written value and that boundary, and a sweep with no boundary inside it reports at least 11 ps. The bench shares the stimulus and the judge with the characterisation, so an error in them is left to signoff's own runs and to the corner bench below. What it catches is a value that is not the bracket's working end, an edge or table written in the wrong place, and a unit or sign slip in the writer and reader. The figures of the .ci/run are in section 11.

``loadmodel verify constraints --corners`` (the bench ``constraint_corners`` of signoff/sg13g2.toml, spec row constraint_corner_ratio, at most 1.0) searches the four corners of every setup, hold, recovery and removal table and both ends of every pulse width table again. It runs in a deck of its own (decks/constraint_corner.sp) with a stimulus of its own, whose prelude releases RESET_B at 100 ps, stores D with a clock pulse from 300 ps to 850 ps, gives D the old level for hold from 900 ps to 950 ps, and starts the searched edges 3 ns after that. The reference run, at the working end of the characterisation's window, and the judge are those of this section, and the largest step is 2 ps. The bound of a corner is max(5% of its value, 2 ps). A search first runs the written value and one closing width (5% of the bound) below it, and ends there if the cell works at the first and fails at the second. Otherwise it steps away from the written value on the side of the boundary, doubling each step, until the boundary is bracketed, then halves the bracket until it is no wider than the closing width, and the working end is the boundary. constraint_corner_ratio is the worst \|written - boundary\| / max(5% of the boundary, 2 ps). A boundary more than two bounds from the written value ends the search at that distance, and the ratio there is reported as a least value, which is at least 1.8.

On the Liberty of commit 626280c, written before the prelude had its 3 ns, the bench gives 1.020, at hold of D rising at 5 ps on both pins (-39.06 ps written, -41.16 ps searched again), in a scratch run on commit d1fb73e (not kept). The corners of the committed tables in the .ci/run on commit d1fb73e are listed below in ps, as the written value and the value searched again. The columns are the slews of the constrained pin and of CLK in turn.

.. list-table::
   :header-rows: 1

   * - Table
     - 5 ps, 5 ps
     - 5 ps, 1.5 ns
     - 1.5 ns, 5 ps
     - 1.5 ns, 1.5 ns
   * - setup_rising, D rise
     - 123.05, 123.05
     - -8.79, -8.69
     - 460.94, 460.94
     - 272.46, 272.46
   * - setup_rising, D fall
     - 120.12, 120.12
     - -110.35, -110.63
     - 498.05, 498.05
     - 268.56, 268.56
   * - hold_rising, D rise
     - -41.02, -41.22
     - 42.97, 42.86
     - -227.54, -226.97
     - -210.94, -210.94
   * - hold_rising, D fall
     - -20.51, -20.61
     - 164.06, 163.65
     - -253.91, -255.18
     - -166.02, -166.43
   * - recovery_rising
     - 130.86, 130.86
     - -0.43, -0.23
     - 474.61, 474.61
     - 304.69, 305.45
   * - removal_rising
     - -101.56, -102.07
     - 7.32, 6.92
     - -421.88, -421.88
     - -291.02, -291.74
   * - min_pulse_width of CLK, high
     - 108.90, 108.90
     -
     - 1442.54, 1446.15
     -
   * - min_pulse_width of CLK, low
     - 135.37, 135.71
     -
     - 1256.87, 1256.87
     -
   * - min_pulse_width of RESET_B, low
     - 96.15, 95.91
     -
     - 1444.19, 1444.19
     -

constraint_corner_ratio is 0.200, at removal with 5 ps on RESET_B and 1.5 ns on CLK (7.32 ps against 6.92 ps). The hold of D rising at 5 ps on both pins now gives 0.100. Many corners come out equal to their written value, because the characterisation writes the working end of its own bracket and the corner bench's first round brackets it there.

The 2 ps step was compared with a 0.5 ps step in scratch runs on the committed Liberty with the code of commit b82308a, whose searches bisected a bracket of two bounds either side of the written value (not kept). Every boundary moved by at most 0.35 ps, at hold of D rising with 1.5 ns on D and 5 ps on CLK, where the closing width is 0.57 ps, and constraint_corner_ratio went from 0.188 to 0.250 at the same removal corner (6.95 ps and 6.82 ps). A 5 ps step moved boundaries by up to 0.74 ps against the 0.5 ps run, and 0.44 ps at the corners with a 2 ps bound. With 2 ps that bench took 5 min 38 s on two pinned cores, the 0.5 ps run 24 minutes, and the searches of commit d1fb73e, which step out from the written value, take 1 min 55 s. Their boundaries lie within 0.9 of a closing width of the bisection's at every corner.

5.6 Sequential bench
--------------------

``loadmodel verify sequential`` (the bench ``sequential`` of signoff/sg13g2.toml, spec row sequential_arc_ratio, at most 1.0) runs every rising_edge, clear and preset arc of a Liberty file again through the decks of section 5.5 at two points of its tables: the last slew with the first load, and the middle of the last slew interval with the middle of the first load interval. Its largest step is 0.5 ps, and each output edge is given 1 ns after its input ramp. Every delay and transition table of the arc is compared at both points, between points with the table interpolated bilinearly, and sequential_arc_ratio is the worst \|written - simulated\| / max(5%, 2 ps). signoff's own arc items take one grid point and one point between grid points per table, not the slowest slew, where a step that follows the input ramp is coarsest.

The figures below come from the sequential bench of the .ci/run on commit d1fb73e, on the committed Liberty, which that run rebuilt byte for byte. Each entry is the worst of the arc's tables at that point.

.. list-table::
   :header-rows: 1

   * - Arc
     - 1.5 ns, 0.5 fF
     - 1082 ps, about 0.9 fF (between points)
   * - CLK to Q, rising_edge
     - 0.055 (rise_transition, 17.55 ps written, 17.44 ps simulated)
     - 0.308 (cell_fall, 357.73 ps, 363.32 ps)
   * - RESET_B to Q, clear
     - 0.034 (fall_transition, 16.25 ps, 16.18 ps)
     - 0.246 (cell_fall, 460.53 ps, 466.28 ps)
   * - CLK to Q_N, rising_edge
     - 0.034 (rise_transition, 22.07 ps, 22.00 ps)
     - 0.345 (cell_rise, 319.87 ps, 325.48 ps)
   * - RESET_B to Q_N, preset
     - 0.021 (rise_transition, 33.25 ps, 33.21 ps)
     - 0.277 (cell_rise, 412.74 ps, 418.54 ps)

sequential_arc_ratio is therefore 0.345. The largest ratios are delays between points, where the interpolation across the last slew interval (670 ps to 1.5 ns) gives 5.4 ps to 5.8 ps less than the run. At 1.5 ns every written transition lies within 0.11 ps of the 0.5 ps run.

6 Liberty
=========

``loadmodel characterise`` writes build/lib/KIT/CORNER/loadmodel_KIT__CORNER.lib with the kit's header attributes, operating_conditions, nom_voltage and nom_temperature from the corner, and each cell's area (from the kit's LEF), pins, function and arcs. sky130A cells carry pg_pin groups, as the kit's own library does. ``max_transition`` of an input is the last slew index and ``max_capacitance`` of an output the last load index, both over the arcs with a load axis. A three-state output carries ``three_state`` with the kit's expression ("(TE_B)" on sky130A, "TE_B" on ihp-sg13g2) and its capacitance with the driver off (section 4). No power or leakage groups are written.

Each arc's tables share a template named after the cell and the related pin (CELL__PIN). A second arc from the same pin takes the sense in its name (sky130_fd_sc_hd__mux2_4__S__negative_unate), and a disable arc's one-axis template is CELL__PIN__disable. The transitions of a disable arc use Liberty's built-in ``scalar`` template. The CLK arcs of the flip-flop's two outputs therefore take sg13g2_dfrbp_1__CLK (Q) and sg13g2_dfrbp_1__CLK__non_unate (Q_N), and a constraint group takes CELL__PIN__TYPE over constrained_pin_transition and, but for min_pulse_width, related_pin_transition. A cell with several outputs writes one pin group each, with its own function and max_capacitance, and its ff group after the pins. OpenSTA and Yosys read both libraries with no warning in signoff's liberty check, and OpenSTA reports Z of each three-state driver as a tristate pin enabled by !TE_B.

``make library`` characterises every built cell at every built corner and copies each library to liberty/KIT/CORNER.lib, which is committed. ``make check`` characterises the same afresh, and a rebuilt entry requires the committed files to equal the fresh ones.

7 Nets and moments
==================

``loadmodel nets --kit KIT --shape SHAPE --seed N --count 2 --out DIR`` writes each generated RC tree as one SPEF file (IEEE 1481 ``*D_NET`` with ``*CONN``, ``*CAP`` and ``*RES``) and, beside it, the Verilog netlist that OpenSTA links it against. The header comment of both files says that the file is generated, gives the command line, describes the wires and states the generator's totals of length, resistance and capacitance. ``make nets`` writes both sets of both kits.

Every net is named ``route``. Its driver is the instance ``driver`` of the kit's net driver (sky130_fd_sc_hd__buf_8 pin X, sg13g2_buf_16 pin X), fed from the port ``in``. Each leaf is an instance ``load_K`` of a receiver pin drawn from sky130_fd_sc_hd__inv_1 A, sky130_fd_sc_hd__nand2_1 A and B (or the sg13g2 cells of the same names), with the other input tied to its non-controlling level. The nets bench drives every net with each driver of the kit, so the driver named in the SPEF matters only for linking.

7.1 Wire values
---------------

The wires are minimum-width metal 1 and metal 2. The values below are those of config/kits, copied from the kit's technology LEF named in the last column, and a unit test compares them with that file. Resistance per micron is RPERSQ / WIDTH and capacitance per micron is CPERSQDIST x WIDTH + 2 EDGECAPACITANCE. The LEF values hold no coupling to neighbouring wires.

.. list-table::
   :header-rows: 1

   * - Kit
     - Layer
     - Width (um)
     - ohm/um
     - fF/um
     - Source under the kit root
   * - sky130A
     - met1
     - 0.14
     - 0.8929
     - 0.08474
     - libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
   * - sky130A
     - met2
     - 0.14
     - 0.8929
     - 0.07789
     - libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
   * - ihp-sg13g2
     - Metal1
     - 0.16
     - 0.8438
     - 0.06878
     - libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
   * - ihp-sg13g2
     - Metal2
     - 0.20
     - 0.5150
     - 0.09302
     - libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

The ihp-sg13g2 LEF sets no capacitance or resistance unit, so the LEF defaults of pF and ohm are taken.

7.2 Shapes
----------

The shapes are drawn from the ranges of config/nets.toml, listed below. Each wire is split into equal pi segments of at most 20 um, and at least four. The lumped capacitor of the heavy shapes stands for a pad or a bus tap.

.. list-table::
   :header-rows: 1

   * - Shape
     - Wires
     - Lumped capacitor
   * - uniform_line
     - 400 um to 1600 um of metal 2 to one receiver
     - none
   * - branched_tree
     - a metal 2 trunk of 200 um to 800 um with two to four metal 1 branches of 40 um to 600 um, one ending at the trunk end and the others at distinct trunk nodes
     - none
   * - near_heavy
     - a metal 1 stub of 5 um to 20 um at the driver, and 800 um to 2000 um of metal 2 to one receiver
     - 200 fF to 500 fF at the end of the stub
   * - far_heavy
     - 400 um to 1200 um of metal 2 to one receiver
     - 200 fF to 500 fF at the receiver
   * - resistive
     - 2500 um to 4500 um of metal 1 to one receiver
     - none
   * - many_load
     - 8 to 24 receivers, each on a metal 1 stub of 2 um to 16 um, tapped from a metal 2 trunk of 2 um to 6 um per receiver
     - none

Branch lengths are drawn one from each equal part of their range, so no two branches of a tree are equal. The resistive nets must have more wire resistance than the output resistance of the kit's net driver, which a unit test takes as the slope of the written cell_rise or cell_fall table over its last load interval, divided by ln 2 (1.33 kohm for buf_8 and 0.25 kohm for buf_16 in the libraries committed at 0ce60cf).

The many_load nets stand for routed nets, where the receivers' pin capacitance is most of the load. Their stubs start at trunk nodes drawn one per receiver, the trunk end always among them, and several stubs can share a node. The trunk grows with the receiver count, so the wire stays at roughly 1 fF per receiver. A unit test requires the summed rising pin capacitance of the committed typical-corner Liberty to exceed 1.5 times the wire capacitance on every committed many_load net.

The draws come from mt19937_64 seeded through seed_seq with the seed and the shape, both of which the C++ standard specifies exactly, and are mapped to ranges by the generator itself, so the sets come out the same with any standard library. Both kits draw the same lengths from the same seed, so each net of one kit has a counterpart of the same geometry in the other. Element values are rounded to six significant digits before they are written, so a net read back equals the net generated. A unit test regenerates every committed file and requires it to be byte-identical.

7.3 Committed sets
------------------

Each kit has a tuning set (seed 1) in tests/cases/nets/tuning/KIT and an unseen set (seed 2) in tests/cases/nets/unseen/KIT, two nets of every shape each. The unseen set is for the accuracy benches of later stages, and no setting has yet been chosen by looking at it. The totals below are read from each file's header, without pin capacitance.

==========  ======  ===============  ====  ===========  =======  ======  =====
Kit         Set     Net              Seed  Length (um)  R (ohm)  C (fF)  Loads
==========  ======  ===============  ====  ===========  =======  ======  =====
sky130A     tuning  uniform_line_1   1     1310         1169.6   102.0   1
sky130A     tuning  uniform_line_2   1     1418         1266.1   110.4   1
sky130A     tuning  branched_tree_1  1     1445         1290.2   119.4   3
sky130A     tuning  branched_tree_2  1     1618         1444.6   135.4   4
sky130A     tuning  near_heavy_1     1     1079         963.4    578.6   1
sky130A     tuning  near_heavy_2     1     1106         987.5    510.1   1
sky130A     tuning  far_heavy_1      1     698          623.2    500.1   1
sky130A     tuning  far_heavy_2      1     1094         976.8    519.4   1
sky130A     tuning  resistive_1      1     2866         2558.9   242.9   1
sky130A     tuning  resistive_2      1     4051         3617.0   343.3   1
sky130A     tuning  many_load_1      1     226          201.8    18.6    17
sky130A     tuning  many_load_2      1     223          199.1    18.5    17
sky130A     unseen  uniform_line_1   2     974          869.6    75.9    1
sky130A     unseen  uniform_line_2   2     1274         1137.5   99.2    1
sky130A     unseen  branched_tree_1  2     1168         1042.9   95.4    2
sky130A     unseen  branched_tree_2  2     1355         1209.8   112.6   3
sky130A     unseen  near_heavy_1     2     1847         1649.1   596.9   1
sky130A     unseen  near_heavy_2     2     1667         1488.4   545.0   1
sky130A     unseen  far_heavy_1      2     476          425.0    446.1   1
sky130A     unseen  far_heavy_2      2     880          785.7    435.8   1
sky130A     unseen  resistive_1      2     2990         2669.6   253.4   1
sky130A     unseen  resistive_2      2     4448         3971.4   376.9   1
sky130A     unseen  many_load_1      2     119          106.3    9.8     13
sky130A     unseen  many_load_2      2     146          130.4    12.0    11
ihp-sg13g2  tuning  uniform_line_1   1     1310         674.7    121.9   1
ihp-sg13g2  tuning  uniform_line_2   1     1418         730.3    131.9   1
ihp-sg13g2  tuning  branched_tree_1  1     1445         1071.6   110.3   3
ihp-sg13g2  tuning  branched_tree_2  1     1618         1282.0   117.4   4
ihp-sg13g2  tuning  near_heavy_1     1     1079         560.3    594.5   1
ihp-sg13g2  tuning  near_heavy_2     1     1106         575.5    526.3   1
ihp-sg13g2  tuning  far_heavy_1      1     698          359.5    510.6   1
ihp-sg13g2  tuning  far_heavy_2      1     1094         563.4    536.0   1
ihp-sg13g2  tuning  resistive_1      1     2866         2418.2   197.1   1
ihp-sg13g2  tuning  resistive_2      1     4051         3418.0   278.6   1
ihp-sg13g2  tuning  many_load_1      1     226          166.4    17.3    17
ihp-sg13g2  tuning  many_load_2      1     223          167.8    16.8    17
ihp-sg13g2  unseen  uniform_line_1   2     974          501.6    90.6    1
ihp-sg13g2  unseen  uniform_line_2   2     1274         656.1    118.5   1
ihp-sg13g2  unseen  branched_tree_1  2     1168         811.9    93.1    2
ihp-sg13g2  unseen  branched_tree_2  2     1355         1037.4   101.0   3
ihp-sg13g2  unseen  near_heavy_1     2     1847         953.5    624.6   1
ihp-sg13g2  unseen  near_heavy_2     2     1667         863.4    569.8   1
ihp-sg13g2  unseen  far_heavy_1      2     476          245.1    453.3   1
ihp-sg13g2  unseen  far_heavy_2      2     880          453.2    449.1   1
ihp-sg13g2  unseen  resistive_1      2     2990         2522.8   205.7   1
ihp-sg13g2  unseen  resistive_2      2     4448         3753.0   306.0   1
ihp-sg13g2  unseen  many_load_1      2     119          87.6     9.1     13
ihp-sg13g2  unseen  many_load_2      2     146          107.1    11.2    11
==========  ======  ===============  ====  ===========  =======  ======  =====

Each review draws a further set with a new seed and runs it through the nets bench, because two nets of a shape are a small sample. The nets of the draw on which any row misses are committed as the draws set, tests/cases/nets/draws/KIT, under their seed (draw7373_many_load_2 is the second many_load net of seed 7373), and stay there until they pass. They are written by ``loadmodel nets --prefix drawSEED_``, whose command line stands in each file's header, and a unit test regenerates every file of the set byte for byte. The nets bench runs them beside the unseen set, their rows count in its figures and their misses stand on signoff/pending. They are known misses, so the project may work on them, and they do not join the unseen set, whose nets stay as drawn.

The draw with seed 7373 was run for every shape on both kits with ``loadmodel verify nets --nets DIR`` on commit 233de45 (12 nets a kit). No Ceff row missed. The nets on which a far-end pin row missed are listed below, and the other nets of the draw are not committed.

==========  ========================  ===========  =======  ======  =====  ========================
Kit         Net                       Length (um)  R (ohm)  C (fF)  Loads  Far-end pin rows over
==========  ========================  ===========  =======  ======  =====  ========================
sky130A     draw7373_many_load_1      197          175.9    16.4    19     114
sky130A     draw7373_many_load_2      331          295.5    27.3    24     148
sky130A     draw7373_near_heavy_2     964          860.7    533.7   1      3
ihp-sg13g2  draw7373_branched_tree_1  1386         972.2    109.9   2      2
ihp-sg13g2  draw7373_many_load_1      197          152.4    14.6    19     56
ihp-sg13g2  draw7373_many_load_2      331          243.4    25.4    24     173
ihp-sg13g2  draw7373_near_heavy_2     964          498.4    548.1   1      6
==========  ========================  ===========  =======  ======  =====  ========================

7.4 Reading SPEF
----------------

The reader takes the subset that the project writes and that integrators deliver: the header with its units, an optional ``*NAME_MAP``, a ``*PORTS`` section (skipped), and ``*D_NET`` groups with ``*CONN``, ``*CAP`` and ``*RES``. Names from the name map are resolved, and ``*C``, ``*L`` and ``*S`` options of a connection are accepted. The tree is built breadth first from the driver, which is an instance pin of direction O or B, or a port of direction I or B.

A file is rejected, with the file and the line, node or element named, for a coupling capacitor (the reduction takes grounded trees only, and grounding or dropping one is left to the user), an ``*INDUC`` section, a negative capacitor, a resistor of zero or less, an unknown unit, a garbled line or number, a missing section or header entry, a missing ``*END``, a repeated element id, net name or ``*CONN`` pin, no driver or a second one, a loop, and a floating node (one that no resistor path joins to the driver). Each of the main cases has its own file in tests/cases/bad. A grounded capacitor of zero is read and adds nothing to its node, because routed flows write 0 fF at many pin nodes (tests/cases/spef/zero_capacitor.spef). ``*R_NET`` groups are read as section 8.4 describes.

The reader does not take min:typ:max triplets, ``*N`` internal-node entries in ``*CONN`` or escaped names, and rejects the first two as garbled. It does not compare the ``*D_NET`` total with the sum of the capacitors. The writer gives every value six significant digits in the file's units and the ``*D_NET`` total as the sum of the written capacitors, and every committed net round-trips through the reader and writer unchanged.

7.5 Moments
-----------

The driving-point admittance Y(s) = y1 s + y2 s^2 + ... + y5 s^5 is computed in one pass from the leaves. Each subtree with admittance moments a1 to a5 is seen through its resistor R as Y / (1 + R Y) = Y - R Y^2 + R^2 Y^3 - R^3 Y^4 + R^4 Y^5, expanded term by term, and added to its parent together with the node's own capacitance. The first three orders keep the expressions (a1, a2 - R a1^2, a3 - 2 R a1 a2 + R^2 a1^3) with which the pi was fitted, so y4 and y5 left every pi unchanged to the last bit. The transfer moments m1, m2 and m3 of every load pin, H(s) = 1 + m1 s + m2 s^2 + m3 s^3, take one pair of passes per order: the downstream sums of C v from the previous order, then the path sums v = v(parent) - R x (downstream sum) from the driver. The Elmore delay is -m1.

The node capacitances are the wire capacitances of the SPEF plus the pin capacitance of each load for the edge in question, read from the written Liberty of the corner: rise_capacitance for a rising net and fall_capacitance for a falling one, the values at the reference slew. The nets benches of sections 9 and 10 take each receiver at the slew expected at its pin instead (section 9). ``loadmodel moments NET.spef --kit KIT --corner CORNER --edge rise|fall`` prints y1 to y5, each pin's capacitance and m1 to m3, and the pin with the largest Elmore delay. It reads liberty/KIT/CORNER.lib unless ``--lib`` names another file.

The traversal is checked by unit tests against the following, each to 1e-9 relative.

.. list-table::
   :header-rows: 1

   * - Reference
     - Cases
   * - Closed forms
     - a single RC section with a pin (y1 to y5 as yk = (-R)^(k-1) C^k, with C the section and the pin, and m1 to m3); a uniform line of N equal segments with a pin at its end, as finite sums and path sums, for N = 1, 2, 10 and 100 (y1 to y5, far-end m1 to m3), and without a pin in polynomial form (y1 to y5, m1); three two-branch trees derived in the test, two of them the trees of finding 2 of the design review (y1 to y5, m1 to m3 at both leaves)
   * - Nodal solution with Eigen (sparse LDLT of the conductance matrix, repeated solves), in the tests only
     - every committed net, both edges, y1 to y5 and m1 to m3 of every pin (Moments.NodalSolutionOnEveryCommittedNet, in which y1 to y5 differ by at most 2.4e-13 relative)
   * - Hand calculation
     - two segments of 100 ohm and 10 fF with a 5 fF pin give an Elmore delay of 100 x 25 fF + 100 x 15 fF = 4 ps

The polynomial forms of the line without a pin, yk = R^(k-1) C^k Pk(N) with y1 = N C, are listed below.

* P2 = -N (N + 1) (2N + 1) / 6
* P3 = N (N + 1) (2N + 1) (2N^2 + 2N + 1) / 30
* P4 = -N (N + 1) (2N + 1) (68N^4 + 136N^3 + 133N^2 + 65N + 18) / 2520
* P5 = N (N + 1) (2N + 1) (124N^6 + 372N^5 + 547N^4 + 474N^3 + 265N^2 + 90N + 18) / 11340

8 Reduction
===========

``loadmodel reduce NET.spef... --kit KIT --corner CORNER`` reduces every net of the named SPEF files or folders. For each edge it computes the moments with the loads' pin capacitance of that edge from the written Liberty (section 7.5), fits the pi model and the two-section ladder, and fits H'(s) for every load pin. It prints the moments (y1 to y5), the pi, the ladder or the reason it was rejected (section 8.6), and each pin's form, poles and residues or the reasons it has none, and it writes three files for each SPEF under build/reduce/KIT/CORNER/SET/KIT.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - STEM.sub
     - one ngspice subcircuit per load pin and edge, named hp_SET_KIT_STEM_INSTANCE_PIN_EDGE (section 8.3)
   * - STEM.spef
     - the net as ``*R_NET`` (section 8.4)
   * - STEM.v
     - a copy of the net's Verilog, so that OpenSTA can link the reduced SPEF

``--no-pins`` adds no pin capacitance, for trees whose ports carry their own (the review trees of section 8.5), and writes the subcircuits only. ``--ac`` simulates every subcircuit in AC (section 8.3), and ``--pending FILE`` fails when a pin with no H'(s) has no row ``loadmodel:no_transfer:SET/KIT/STEM:PIN:EDGE`` in FILE, or when such a row names a pin that has a model. ``make check`` runs all three on both committed sets of both kits and on the review trees.

8.1 Pi model
------------

The pi model (C1 at the driver, R, then C2) matches y1, y2 and y3 of the tree exactly.

.. list-table::
   :header-rows: 1

   * - Element
     - Formula
   * - C2 (far)
     - y2^2 / y3
   * - C1 (near)
     - y1 - C2
   * - R
     - -y3^2 / y2^3

A fit is rejected, and the reason and the values are printed, when a moment is not finite, y2 is not negative, y3 is not positive, C2 or R is not positive and finite, or C1 is negative. A single RC section gives C1 = 0 exactly in theory and within a few units of the last place in floating point, so a C1 below zero by no more than 1e-12 of y1 is taken as zero. Each reason has its own unit test, and the 1e-12 rounding is tested at half and at twice its value. No committed net has a rejected pi.

The fit is checked against the following.

.. list-table::
   :header-rows: 1

   * - Reference
     - Cases and limit
   * - Closed forms
     - the pi's own y1, y2 and y3 (C1 + C2, -R C2^2 and R^2 C2^3) against closed-form moments to 1e-9 relative, on a single section with a pin, uniform lines of 2, 10 and 100 segments, and the three two-branch trees of section 7.5, both from the closed forms and from the traversal
   * - Hand calculation
     - 250 ohm and 40 fF with a 3 fF pin give C1 = 0, R = 250 ohm, C2 = 43 fF, and one pole at -1 / 10.75 ps = -9.302e10 rad/s with residue 1
   * - The far_heavy nets
     - both far_heavy nets of both sets, both edges: the pi gives back the tree's y1 to y3 to 1e-9, and C2 exceeds C1 (the moment test of the C1 and C2 exchange fault, section 11)

The pi models of the rising edge from the run of .ci/run on commit be168f3 (clean clone, empty HOME) are listed below, in fF and ohm. The figures of sections 8.2 to 8.5 come from the same run unless a section says otherwise.

==========  ======  ===============  ======  =======  ======
Kit         Set     Net              C1      R        C2
==========  ======  ===============  ======  =======  ======
sky130A     tuning  uniform_line_1   17.34   572.3    86.65
sky130A     tuning  uniform_line_2   18.76   619.0    93.72
sky130A     tuning  branched_tree_1  34.81   223.9    90.58
sky130A     tuning  branched_tree_2  12.30   211.5    130.96
sky130A     tuning  near_heavy_1     279.09  59.6     301.72
sky130A     tuning  near_heavy_2     237.56  71.6     274.55
sky130A     tuning  far_heavy_1      17.44   599.1    484.87
sky130A     tuning  far_heavy_2      26.74   917.5    494.72
sky130A     tuning  resistive_1      40.82   1238.6   204.08
sky130A     tuning  resistive_2      57.56   1746.5   287.77
sky130A     unseen  uniform_line_1   12.98   428.3    64.83
sky130A     unseen  uniform_line_2   16.89   557.3    84.38
sky130A     unseen  branched_tree_1  10.32   338.6    89.23
sky130A     unseen  branched_tree_2  11.15   200.4    107.49
sky130A     unseen  near_heavy_1     450.31  589.5    148.60
sky130A     unseen  near_heavy_2     374.38  363.7    172.70
sky130A     unseen  far_heavy_1      12.02   412.6    436.15
sky130A     unseen  far_heavy_2      21.57   740.3    416.21
sky130A     unseen  resistive_1      42.61   1292.8   213.01
sky130A     unseen  resistive_2      63.15   1916.2   315.74
ihp-sg13g2  tuning  uniform_line_1   20.82   331.8    104.02
ihp-sg13g2  tuning  uniform_line_2   22.53   359.1    112.59
ihp-sg13g2  tuning  branched_tree_1  30.26   133.3    89.43
ihp-sg13g2  tuning  branched_tree_2  16.48   142.9    113.11
ihp-sg13g2  tuning  near_heavy_1     221.26  34.4     376.74
ihp-sg13g2  tuning  near_heavy_2     187.26  41.3     342.22
ihp-sg13g2  tuning  far_heavy_1      20.69   343.0    493.49
ihp-sg13g2  tuning  far_heavy_2      31.59   523.3    507.60
ihp-sg13g2  tuning  resistive_1      33.40   1179.7   166.96
ihp-sg13g2  tuning  resistive_2      46.98   1659.6   234.88
ihp-sg13g2  unseen  uniform_line_1   15.61   248.8    77.97
ihp-sg13g2  unseen  uniform_line_2   20.30   323.5    101.43
ihp-sg13g2  unseen  branched_tree_1  13.14   202.8    86.52
ihp-sg13g2  unseen  branched_tree_2  13.22   128.6    97.21
ihp-sg13g2  unseen  near_heavy_1     445.16  329.6    182.67
ihp-sg13g2  unseen  near_heavy_2     356.19  198.1    216.83
ihp-sg13g2  unseen  far_heavy_1      14.27   236.7    442.28
ihp-sg13g2  unseen  far_heavy_2      25.50   422.4    426.79
ihp-sg13g2  unseen  resistive_1      34.87   1231.8   174.33
ihp-sg13g2  unseen  resistive_2      51.49   1819.0   257.44
==========  ======  ===============  ======  =======  ======

The near_heavy nets of the unseen set keep a large R and C2, because their lumped capacitor sits part of the way along the wire rather than at the driver.

8.2 Far-end transfer H'(s)
--------------------------

Every load pin gets H'(s) = (1 + b1 s) / (1 + a1 s + a2 s^2), matched to its transfer moments m1, m2 and m3 (m1 is minus the Elmore delay):

* a1 = (m3 - m1 m2) / (m1^2 - m2)
* a2 = (m2^2 - m1 m3) / (m1^2 - m2)
* b1 = a1 + m1

It is kept in pole-residue form, H'(s) = k1 / (1 - s/p1) + k2 / (1 - s/p2) with k1 + k2 = 1, so the DC gain is exact. When this fit is rejected, the two-pole fit a1 = -m1, a2 = m1^2 - m2 (b1 = 0) is tried. A pin whose moments are those of a single pole, m2 = m1^2 and m3 = m1^3 within 1e-9 relative (the series of 1 / (1 + T s) with T the Elmore delay), gets that exact one-pole model instead. That is not a fallback. A pin with no accepted second-order fit gets no model, is printed with both reasons, and must stand on signoff/pending. No first-order model is put in its place.

Each reason below has a unit test that produces it, and every rejected fit prints its values.

.. list-table::
   :header-rows: 1

   * - Reason
     - Fits
     - Case in the unit tests
   * - a moment is not finite
     - both
     - m1 not a number
   * - m1 is not negative, so the moments are not those of an RC tree
     - both
     - m1 = 0 and m1 = 1
   * - m2 equals m1^2, so a1 and a2 are not determined
     - two poles, one zero
     - m = (-1, 1, -1 - 2e-9), just past the first-order match
   * - a2 is zero, which leaves one pole
     - either
     - m = (-1, 0.5, -0.25), after which the two-pole fit stands
   * - a pole is not in the left half plane
     - either
     - m = (-1, 1 + 2e-9, -1), which gives a2 = -2, and m = (-1, 0.5, -1)
   * - the two poles coincide, so there is no pole-residue form
     - either
     - m = (-2, 3, -5) in the two-pole fit (a1 = 2, a2 = 1)
   * - a2 = m1^2 - m2 is not positive
     - two poles
     - m = (-1, 1 + 2e-9, -1)
   * - a section needs an element that is not positive and finite
     - either
     - a1 = 1e-320 and a2 = 1, where L = a2 / C overflows

a1 = -m1 of the two-pole fit is positive whenever m1 is negative, so its own rejection is the m1 reason. The fits are also tested on the short leaf of the first review tree (m1^2 - m2 < 0, so only the form with a zero stands), on real and on complex poles built from known coefficients, and on the pole-residue form's own moments, sum of k / p^n, against m1 to m3 to 1e-9.

On the committed nets every pin has a model on both edges. Of the 56 pin and edge fits of each kit, 48 are of two poles and one zero, and 8 of two poles. The two-pole form stands at one branch pin of each branched tree (load_1/A of tuning branched_tree_1, load_4/A of tuning branched_tree_2, load_2/A of unseen branched_tree_1, load_1/B of unseen branched_tree_2, in both kits), where the first fit has a pole in the right half plane. All poles are real. No pin has the one-pole form, because every committed wire has more than one segment.

8.3 Two-port subcircuit
-----------------------

Each H'(s) is written as an ngspice subcircuit from the fragments of decks/transfer.sp. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - drive
     - the driving point, sensed by a unity voltage-controlled voltage source, so the subcircuit does not load the net
   * - far
     - the far-end voltage
   * - gnd
     - ground

Each real pole is one buffered RC section of 1 kohm and C = -1 / (p x 1 kohm). A complex pair is one buffered series R, L, C section with R C = a1 and L C = a2, and its output adds (b1 / C) times the capacitor current, sensed by a zero-volt source, to the capacitor voltage. The section outputs are summed with their residues as gains by stacked voltage-controlled sources. Resistors, capacitors and inductors are always positive, and a section that would need any other value is refused. The gains may be negative. Note that ngspice takes a node named gnd as node 0 anywhere, so the gnd port works only when the subcircuit is placed with it at ground, as every deck of the project does.

Every realised subcircuit is simulated in AC (decks/transfer_ac.sp) at 0.1, 0.5 and 0.9 of its first pole frequency, the pole of least magnitude, and the response at the frequencies ngspice reports is compared with the fitted H'(s). The limit is 1e-4 relative. ngspice prints a vector with six digits whatever numdgt says, so each value is echoed as its six-digit part and the remainder, and the two are added back. A unit test recomputes each subcircuit's moments from the element values in its text and compares them with the fit to 1e-9, for one transfer of each form, and a subcircuit with one gain changed by 1e-3 fails the AC check. In that run the worst AC error was 2.6e-12 over the 56 subcircuits of sky130A, 4.9e-12 over those of ihp-sg13g2 and 1.2e-12 over the 6 of the review trees, at about 15 ms a subcircuit.

8.4 Reduced SPEF
----------------

The reduced SPEF holds each net as an ``*R_NET`` with its driver, the driver cell, the pi and one ``*RC`` entry per load. The unseen far_heavy_1 net of sky130A is shown below.

.. code-block:: text

   *R_NET route 448.163
   *DRIVER driver:X
   *CELL sky130_fd_sc_hd__buf_8
   *C2_R1_C1 12.0157 412.639 436.147
   *LOADS
   *RC load_1:B 182.59 *Q 2 ( -0.00555557 0 ) ( -0.551214 0 ) *K 2 ( 0.00563635 0 ) ( -0.00801464 0 )
   *END

``*C2_R1_C1`` holds the near capacitance (C1) first, then R, then the far capacitance (C2), because the SPEF name counts from the load. The ``*RC`` value is the Elmore delay, and ``*Q`` and ``*K`` give the poles and residues of IEEE 1481's form H(s) = sum of K / (s - Q), in the file's time unit, so K = -k p for each pole p and residue k of section 8.2. Every pole and residue is written as a complex value, ( real imaginary ). A pin with no H'(s) gets its Elmore delay only.

OpenSTA 3.1.0 adds no pin capacitance to an ``*R_NET``, whatever ``*DESIGN_FLOW`` says, while it adds each load's pin capacitance when it reduces a ``*D_NET`` itself. The pi, the Elmore delays and H'(s) of the reduced SPEF are therefore fitted with the pin capacitance OpenSTA adds, and the file declares ``PIN_CAP INPUT_ONLY``. The choice was made on the rising driver delay that sta/driver_delay.tcl measured with a 100 ps input transition, on files written both ways while the writer was built, as listed below. Since the Liberty holds rise_capacitance_range, OpenSTA adds the greatest value of that range in max analysis (``report_lib_cell`` gives sky130_fd_sc_hd__inv_1 A as 1.47 fF to 2.37 fF), so the reduced SPEF takes that value, while the pi and subcircuits that ``loadmodel reduce`` prints take rise_capacitance and fall_capacitance. With rise_capacitance in the reduced file and the ranges in the Liberty, the rising delays of sky130A tuning far_heavy_1 differed by 0.036%; with the greatest value they differ by 0.0009% (unit test ReducedCheck.CommittedFarHeavyNetPasses).

.. list-table::
   :header-rows: 1

   * - Net
     - ``*D_NET``
     - pi of the wire alone
     - pi with rise_capacitance
   * - sky130A unseen far_heavy_1
     - 295.566 ps
     - 294.780 ps (-0.27%)
     - 295.566 ps
   * - sky130A unseen resistive_1
     - 163.486 ps
     - 163.357 ps (-0.08%)
     - 163.486 ps
   * - ihp-sg13g2 unseen far_heavy_1
     - 93.539 ps
     - 93.532 ps (-0.007%)
     - 93.539 ps
   * - ihp-sg13g2 unseen resistive_1
     - 87.819 ps
     - 87.741 ps (-0.09%)
     - 87.819 ps

``make check`` runs two OpenSTA checks on the reduced files. ``loadmodel verify spef`` reads each one with the committed Liberty and requires no warning or error, the driver annotated, and a wire capacitance equal to the Totals line within 1e-4. OpenSTA reports the wire of an ``*R_NET`` as C1 + C2 less the loads' pin capacitance, which is the wire total again. ``loadmodel verify reduced`` (sta/driver_delay.tcl) takes OpenSTA's delay of the driver's arc with the net once as ``*D_NET`` and once as ``*R_NET``, at a 100 ps input transition, and requires the rising edge to agree within 2%. In the run on commit be168f3 all 20 nets of each kit were read with no warning, the largest wire difference was 3.2e-6, and the rising delays agreed within 0.0001% on every net (133 ps to 615 ps for sky130A, 88 ps to 180 ps for ihp-sg13g2). With C1 and C2 written in each other's slots, in a scratch copy, the rising delay of the far_heavy nets moved by +46% to +175% (sky130A) and +64% to +91% (ihp-sg13g2), and every one failed.

The falling edge is not compared. OpenSTA 3.1.0 stores the one pi of an ``*R_NET`` under the rising edge, and times the falling edge with the pin capacitance alone, so its falling driver delay from the reduced file is 11% to 69% low against the ``*D_NET`` (sky130A 22% to 69%, ihp-sg13g2 11% to 51%, worst on the near_heavy nets). No content of the file changes this. It stands on signoff/pending as loadmodel:reduced_spef:fall_edge, and the timed paths must take falling edges from the ``*D_NET``.

8.5 Review trees
----------------

The three trees of the design review's finding 2 are generated by ``loadmodel nets-review`` into tests/cases/nets/review, with the driver and the leaves as ports and each pin's capacitance as a capacitor of the tree. A unit test regenerates them byte-identical and checks the moments of the first two against closed forms.

.. list-table::
   :header-rows: 1

   * - Tree
     - Trunk
     - Pin short
     - Pin long
   * - review_1
     - 500 ohm, 60 fF
     - 100 ohm to 10 fF
     - 1 kohm to 300 fF
   * - review_2
     - 300 ohm, 40 fF
     - 50 ohm to 5 fF
     - 600 ohm to 400 fF
   * - review_3
     - ten segments of 50 ohm and 2 fF
     - 50 ohm to 2 fF
     - twenty segments of 250 ohm and 10 fF, then 2 fF

``loadmodel verify review`` drives each full tree and every pin's subcircuit from the same ideal ramp of 0 V to 1 V, whose 20% to 80% time is 10 ps and then 50 ps (decks/review_playback.sp), and compares the 50% delay from the ramp's 50% crossing and the 20% to 80% slew at each pin as the bound ratio \|model - full\| / max(0.05 full, 2 ps). The time step is 0.1 ps. Halving it from 0.2 ps moved no figure by more than 0.001 ps. The same deck on a single 1 kohm, 100 fF section, where the one-pole model is exact, agrees with the full tree and with the closed form of a ramp into RC within 0.1% (unit test). The figures of the run on commit be168f3 are listed below, in ps.

========  =====  ====  ==========  ===========  =====  =========  ==========  =====
Tree      Pin    Slew  Full delay  Model delay  Ratio  Full slew  Model slew  Ratio
========  =====  ====  ==========  ===========  =====  =========  ==========  =====
review_1  short  10    33.343      33.722       0.190  274.716    275.042     0.024
review_1  long   10    343.754     343.754      0.000  640.993    640.992     0.000
review_1  short  50    43.334      43.347       0.006  281.012    281.027     0.001
review_1  long   50    344.355     344.355      0.000  641.063    641.063     0.000
review_2  short  10    13.841      13.905       0.032  201.266    201.342     0.008
review_2  long   10    261.760     261.760      0.000  505.463    505.463     0.000
review_2  short  50    28.229      28.237       0.004  213.299    213.283     0.002
review_2  long   50    262.521     262.521      0.000  505.467    505.467     0.000
review_3  short  10    11.745      17.357       2.806  73.708     50.517      6.293
review_3  long   10    486.342     486.915      0.024  728.280    732.316     0.111
review_3  short  50    23.777      25.879       1.051  91.128     73.460      3.877
review_3  long   50    486.867     487.425      0.023  728.649    732.712     0.112
========  =====  ====  ==========  ===========  =====  =========  ==========  =====

Every pin has a two-pole, one-zero model. The short pin of review_3, near the root of a long heavy branch, misses the bound at both ramps, and stands on signoff/pending with its ratios as loadmodel:review_playback:review_3:short:10ps and :50ps. The command fails when a pin over the bound has no such row or a row names a pin within it. These figures are not gated until the playback bench drives the nets with the cells.

8.6 Two-section ladder
----------------------

The two-section ladder (C1 at the driver, R1, C2, R2, then C3 at the far end) matches y1 to y5 of the tree exactly. It is the load the cell drives in the Ceff loop and in the playback (sections 9 and 10), because three moments do not hold the charge that a long resistive line takes before the driver's 50% point. The reduced SPEF and the pi elements are not changed by it.

The fit expands Y(s)/s = y1 + y2 s + ... + y5 s^4 as the continued fraction about s = 0 shown below, on the moments scaled by y1 and tau = -y2 / y1. The k-th scaled moment is yk / (y1 tau^(k-1)), so d0 = d1 = 1.

.. code-block:: text

   Y(s)/s = d0 / (1 + d1 s / (1 + d2 s / (1 + d3 s / (1 + d4 s))))

The fraction cut after its five terms is a ratio of two quadratics in s. It is expanded in Cauer form about s = infinity, a shunt capacitor and a series resistor in turn, into C1, R1, C2, R2 and C3, and the capacitors are scaled back by y1 and the resistors by tau / y1. For an RC tree every term of the fraction is positive, and so is every element.

A fit is rejected, and the reason and the values are printed, in the cases listed below. Where the ladder is rejected at a net, edge and slew, the pi takes its place there (section 9). Each reason has its own unit test.

.. list-table::
   :header-rows: 1

   * - Reason
     - Case in the unit tests
   * - a moment is not finite
     - a NaN and an infinity in each of y1 to y5 in turn
   * - y1 is not positive
     - y1 = 0
   * - y2 is not negative
     - y2 = 0
   * - the continued fraction ends at term d2 or d3 (the scaled \|d2\| or \|d3\| is at most 1e-9), which leaves a single section or a pi with capacitance at the driver, for which the pi is exact
     - a single section of 250 ohm and 40 fF with a 3 fF pin (ends at d2), a pi of 20 fF, 500 ohm and 150 fF (ends at d3), and the two limits below
   * - C1 is negative or not finite
     - C1 = -2e-12 y1 on the ladder of 20 fF, 500 ohm, 100 fF, 300 ohm and 50 fF
   * - R1, C2, R2 or C3 is not positive and finite
     - one element below zero on the same ladder (R1 = -20 ohm, C2 = -10 fF, R2 = -30 ohm, C3 = -10 fF), with y1 still positive and y2 negative

C1 may be zero. A line with no capacitance at the driver gives C1 = 0 up to roundoff of either sign, so a C1 within 1e-12 of y1 of zero, on either side, is taken as zero. The rule is tested just inside and just past its limit on both sides (Ladder.RoundingOfC1JustPastItsLimit). C1 = -0.5e-12 y1 and +0.5e-12 y1 are cleared to zero, -2e-12 y1 is rejected and +2e-12 y1 is kept. A count of moments other than five is an error.

As R1, C2, R2 or C3 goes to zero, the ladder becomes a pi before any element reaches zero. The element rules are therefore tested on sets of moments, and the degeneracy on trees. On the same ladder with R2 = ratio x R1, the scaled \|d3\| reaches 1e-9 at a ratio of 2.666e-3, and with C3 = ratio x C2 at a ratio of 5.070e-3, as it falls with the cube of the first ratio and the fourth power of the second. At 1.01 times the limit the fit is accepted and gives back its moments to 1e-9, and at 0.99 times it is rejected as degenerate (Ladder.DegenerateJustPastItsLimitAsR2Shrinks and Ladder.DegenerateJustPastItsLimitAsC3Shrinks). Just inside the limit the elements are good to only about 0.2%, while the moments still match to 1e-15. Roundoff leaves about 1e-15 on the scaled d3, six decades below the limit. Over the 96 fits of the committed nets the smallest terms are \|d2\| = 2.755e-2 and \|d3\| = 5.966e-3, both on unseen/sky130A/far_heavy_1 rising, six decades above the limit (Ladder.EveryCommittedNetMatchesFiveMoments).

The fit is checked against the following, to 1e-9 relative.

.. list-table::
   :header-rows: 1

   * - Reference
     - Cases
   * - Hand calculation
     - C1 20 fF, R1 500 ohm, C2 100 fF, R2 300 ohm and C3 50 fF (45 fF of wire and a 5 fF pin in the tree) give y1 = 1.7e-13 F, y2 = -1.2e-23 F s, y3 = 9.675e-34 F s^2, y4 = -7.8075e-44 F s^3 and y5 = 6.301125e-54 F s^4 in closed form, in the traversal and in the ladder's own moments, and the fit gives back every element (Ladder.TwoSectionHandCheck)
   * - Trees that are ladders
     - two equal segments with nothing at the driver, with and without a pin, give C1 = 0 exactly and the segments' R and C, with the pin in C3 (Ladder.TwoSegmentLineIsItsOwnLadder)
   * - Moment match
     - the fitted ladder's own y1 to y5 against the tree's, on uniform lines of 2, 3, 10 and 100 segments with and without a pin, the three two-branch trees of section 7.5, and all 96 fits of the committed nets (both sets, both kits, both edges), every one accepted and none degenerate, with a worst mismatch of 2.5e-15

9 Effective capacitance
=======================

Ceff is found by iteration with the cell itself driving each load. At the model point the cell drives the two-section ladder of the net (section 8.6), or its pi where the ladder is rejected, and a zero-volt source at its output pin senses the charge Q_model delivered from the start of the input ramp to the time the cell output crosses the kit's output threshold (50%). The first guess is Ceff_0 = C1 + C2 of the pi, which equals y1. In round k the cell drives a capacitor Ceff_k from the same ramp, the same source senses Q_k up to that run's own crossing, and the next guess is Ceff_k+1 = Ceff_k x Q_model / Q_k, the charges taken in the direction of the edge. A capacitor holds exactly Ceff x 0.5 VDD at its 50% point, so the update lands on its fixed point after one round and the second round confirms it.

The loop was first driven by the cell on the pi, and on a long resistive line three moments let far too much charge out before the driver's 50% point (design review, finding 14). In the case of that finding, sky130A resistive_2 with sky130_fd_sc_hd__buf_8 falling at 20 ps, the cell driving the pi delivered 66.8 fC by its output's 50% crossing where the full tree took 42.1 fC. In the nets benches of the .ci/run on commit 6d7717a the pi point's own driver delay on the resistive nets was up to 11.7% off the full tree's, and ten Ceff rows stood on signoff/pending. The ladder matches five moments, and on a resistive line behind an ideal ramp it holds the charge and the driver delay within a few percent where the pi does not (section 9.5). The pi point is still simulated in round 0 and reported beside the model point, so that a miss can be traced to the reduced model or to Ceff (section 9.4). The loop's own error, between the Ceff delay and the model point's delay, remains, and the ladder is not meant to remove it.

The loop's rules are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - Model point, which gives Q_model and carries the playback of section 10
     - the ladder where it is accepted at that net, edge and slew, else the pi, with the ladder's rejection reason in the report
   * - Convergence limit: two successive guesses differ by at most
     - 0.1% of the latest guess
   * - Iteration limit, after which the loop is reported not converged and written nowhere
     - 12 rounds
   * - A loop that converges only after more rounds is reported as a measurement fault
     - 3 rounds
   * - Ceff reported
     - the latest guess
   * - Driver delay reported
     - that of the last Ceff run simulated, input threshold to the cell output's threshold
   * - Pin capacitance of the loads in the moments
     - each receiver's receiver_capacitance1 of the edge at the slew expected at its pin, or its rise_capacitance or fall_capacitance where the driver has no Liberty

The receivers are taken at the slew they see, estimated without a further simulation. The driver's output slew is read from its own transition table in the written Liberty at the input slew and the net's total capacitance, with every receiver at the mean of its two parts (section 4) at the reference slew, because the two parts share the 20% to 80% window about equally. On the tuning nets behind buf_8 and buf_16, the mean in place of the first part alone moved the worst far-end slew ratio from 1.149 to 1.098 (sky130A) and from 2.04 to 1.91 (ihp-sg13g2), and the ihp-sg13g2 far-end misses from 127 to 91 pin rows, with every driver delay unchanged. Each pin adds its own single-pole slew, the Elmore delay times ln((1 - lower) / (1 - upper)) on a rising edge and ln(upper / lower) on a falling one (ln 4 for both kits' 20% and 80% thresholds), and the two are combined as the square root of the sum of their squares. A pin at the driver therefore sees the driver's slew, and a pin far down a resistive line its own. The moments, the pi, the ladder and every H'(s) are fitted again for each net, driver arc, edge and slew with these values, and each pi and ladder point sets its own elements before its transient. A driver with no Liberty would take every receiver at its reference value, and the bench's first lines say which drivers do, with the range and median of the estimated slews of the others. sg13g2_dfrbp_1 took the reference value until its Liberty was written (section 5.5), and takes its own CLK to Q transition table since. sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__mux2_4 and sg13g2_ebufn_2 took the reference value too until their Liberty was written (commit 5f8a0b7), and the far-end rows that moved with it are in section 10.4. The unit tests PinSlews.* check the estimate at its two limits and the receiver lookup between points, in the last interval and past the end of the axis.

9.1 Driver arcs
---------------

Every driver of the requirements drives the nets through its data arc, both output edges, at input slews of 20 ps, 100 ps and 500 ps (20% to 80%, a straight ramp, the kit's thresholds). The cells and their side states are in config/cells, and a driver's data arc is its first arc there, in that arc's first side state. The enable, disable and select arcs of section 5 and the flip-flop's clear and preset arcs and its Q_N arcs are characterised for Liberty and do not drive the nets.

.. list-table::
   :header-rows: 1

   * - Kit
     - Driver
     - Arc
     - Held inputs
   * - sky130A
     - sky130_fd_sc_hd__buf_8
     - A to X
     - none
   * - sky130A
     - sky130_fd_sc_hd__ebufn_4
     - A to Z
     - TE_B low
   * - sky130A
     - sky130_fd_sc_hd__mux2_4
     - A0 to X
     - S low, A1 low
   * - ihp-sg13g2
     - sg13g2_buf_16
     - A to X
     - none
   * - ihp-sg13g2
     - sg13g2_ebufn_2
     - A to Z
     - TE_B low
   * - ihp-sg13g2
     - sg13g2_dfrbp_1
     - CLK to Q, rising edge
     - RESET_B high on the arc; Q_N open

The flip-flop's input is the CLK ramp, and D is set before the measured clock edge so that Q rises at one point and falls at the other. A rising point starts with RESET_B low at the operating point, so Q and the net start settled at ground, releases it with a 50 ps edge, and takes the measured clock edge 300 ps later with D high. A falling point starts with D high and a 50 ps clock edge that stores the 1, while every node of its load is held at VDD through a switch (the near and far nodes of the pi, the three nodes of the ladder, the load node of a lumped point, every node of the full tree). The clock falls 300 ps after that edge, D turns low and the switches open 300 ps later, and the measured clock edge begins 300 ps after D, 1.1 ns into the transient whatever the net. Q starts low at the operating point and drives current into the held load until the first clock edge, so the charge integrator of a pi, ladder or lumped point is held at 0 V by the same control and that current is never counted. A clocked driver without a clear would store a 0 for its rising points in the same way, held at ground. Every point must find the cell output within 1% of VDD of its starting rail when the measured edge begins, or the run fails with the deck, point and log named.

The hold switch is an ngspice ``sw`` model, listed below. Its model line is written once in a deck that holds a point, and in no other deck, so the sky130A decks are unchanged by it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - On resistance
     - 1 ohm
   * - Off resistance
     - 1e12 ohm
   * - Control threshold, hysteresis
     - 0.5 V, none
   * - Control, closed and open
     - 1 V and 0 V, opening over 50 ps

Before the hold, a falling point waited 0.5 ns plus 5 (R + R_drive) C after the first clock edge for Q and the net to settle, so its transients ran to 18.4 ns on the unseen nets. The hold was compared with that wait by running ``loadmodel verify nets`` on the tuning nets of ihp-sg13g2 with sg13g2_dfrbp_1 alone, once built from commit 610be94 and once from commit 6990076, and reading both CSV files with tests/scripts/compare_ceff_csv.py. Every time column of the 45 falling rows agreed within 0.078% of the row's full-tree delay (pi, Ceff and full-tree delay of far_heavy_2 at 20 ps), and of the 45 rising rows within 0.005%. The rising points are unchanged, but they now share decks and transients with other instances. At the measured edge the wait had left the points up to 0.53 mV below VDD (a load pin of far_heavy_2), and the hold leaves them at most 0.04 mV below (the H'(s) output of resistive_2), against the 12 mV of the settled-start check. The longest transient of that run fell from 16.1 ns to 5.6 ns.

9.2 Full tree
-------------

The reference is the cell driving every resistor and capacitor of the SPEF, with a transistor-level receiver at each load pin. A receiver's other inputs hold the state of that pin's first arc (B high for pin A of nand2_1), and its output is left open. The driver delay of the full tree is taken between the same crossings as at the pi and Ceff points. The bound ratio is ``|Ceff delay - full delay| / max(0.05 full delay, 2 ps)``, so 1.0 is the specification's 5% or 2 ps.

9.3 Decks
---------

decks/ceff.sp holds the deck and a fragment for every repeated line: the label, the sources, the cell, the series resistor of the ideal-ramp driver, the sense source with its charge integrator, the pi, the ladder and the lumped load, the hold switch and its model, the saved nodes, the ``alter`` lines of each point, the transient and both measurement groups. decks/full_tree.sp holds the resistor, capacitor and receiver fragments of the full tree, and the linear receiver of the trace points. The C++ fills in names and values only. The NLDM and pin capacitance decks were moved to the same form, and their decks and the committed Liberty came out byte-identical.

Round 0 holds, for every net, driver arc and output edge, the pi point, the ladder point, the Ceff_0 point and the full tree, each an instance with its own sources. The ladder instance takes the slews at which the ladder is accepted and is left out where it is rejected at every slew. Its fragment puts C1 at the cell output, R1 to a middle node with C2, and R2 to the far node with C3, which carries the receivers' late source of section 10 as the pi's far node does. Each later round holds the Ceff points still open. After the last round, the trace stage of section 10.7 holds the linear and two-part points of every row that misses at the far end, and runs only where one does. Every transient takes one input slew of every instance, so a round of three slews is three transients in each deck.

The sense current is integrated on a 1 pF capacitor through a current-controlled source, and the charge is read as the difference of that capacitor's voltage at the start of the ramp and at the crossing. In a scratch deck of a ramp through 1 kohm into 100 fF at a 20 ps step, ngspice's own ``integ`` measurement between the same times gave 0.4% more charge than the circuit holds, against 2e-5 with the integrator. The largest step is the full input ramp over 10, at most 5 ps. Against a run at 1 ps (the ramp over 100) on the tuning nets uniform_line_1 and resistive_1 of ihp-sg13g2, driven by sg13g2_buf_16 and sg13g2_ebufn_2, the delays agreed within 0.12%, Ceff within 0.66% and the bound ratios within 0.013. A step of 20 ps moved Ceff by up to 4% and the ratios by up to 0.054. Note that these step comparisons were first run on the unseen nets of the same names while the decks were built, and only then repeated on the tuning nets; the settings were not changed between the two.

A point ends a window after its ramp: 0.5 ns plus 1.5 (R + R_drive) C, where R and C are the net's totals with the pin capacitances and R_drive is the cell's ``drive_ohms`` in config/cells, set from the tuning nets (500 ohm for buf_8 and buf_16, 1.5 kohm for mux2_4, 3 kohm for ebufn_2 and dfrbp_1, 4 kohm for ebufn_4). A point whose output has not crossed by then fails the run with its deck, point and log.

A shared transient costs about its instances times the time points of all their edges. In scratch decks of one 3 ns transient of buf_8 instances, each into 100 fF with the edges spread over 90 ps, the analysis took 1.7 s for 10 instances, 12.2 s for 30 and 89 s for 90 (sky130A, typical corner, on this machine). The cases of a round are therefore sorted by the time their points need, longest first, and cut into decks of at most 24 instances, which the two workers take from one queue. A case (its pi, ladder, Ceff and full-tree instances) is never split.

9.4 Report and bench
--------------------

``loadmodel ceff NET.spef... --kit KIT --corner CORNER`` prints one row per net, driver arc, edge and slew: C1, R, C2, the delay at C1 + C2, the pi point's own delay, the ladder point's own delay (a dash where the pi stood in), Ceff, the iteration count, the final relative change, the convergence limit, the Ceff delay, the full-tree delay, the bound ratio, the model (ladder or pi) and the status. Below the table, a line for each net, edge and slew at which the pi stood in gives the ladder's rejection reason. At the end the command prints the worst bound ratio over every row, the worst model point and the worst pi point, each point's own delay taken against the full tree as a bound ratio, and the count of rows whose Q_model and playback came from the pi. A progress line is printed after each deck, with the points done and the nets still iterating.

``--csv FILE`` writes the same rows, with two columns after pi_delay_ps: ladder_delay_ps, empty where the pi stood in, and model, which holds "ladder" or "pi: " followed by the rejection reason, quoted. The rows that converged within the bound go to build/stage/KIT/CORNER/ceff.toml. Each holds, beside Ceff and its delays, the pi (c1, r, c2), model ("ladder" or "pi"), ladder (C1, R1, C2, R2 and C3, empty where the pi gave Q_model) and ladder_delay (zero there).

``loadmodel verify nets --kit KIT --corner CORNER`` runs every net of tests/cases/nets/unseen/KIT, and is run by signoff as the nets bench on that set only. Another folder can be given with ``--nets`` (section 10.2). It prints the figures below, held by ``[[spec]]`` rows at the typical corner of both kits, and the far-end figures of section 10.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Meaning
   * - driver_delay_ratio
     - at most 1.0
     - worst bound ratio over nets, driver arcs, edges and slews
   * - unconverged
     - at most 0
     - loops that reached the iteration limit
   * - measurement_faults
     - at most 0
     - loops that needed more than three rounds

A row that misses the bound or does not converge is left out of ceff.toml and must stand on signoff/pending by name (``loadmodel:ceff:SET/KIT/NET:DRIVER:EDGE:SLEWps``) with its measured ratio. Such a row is left out of the three figures, and every other row counts, so a row that misses without a pending row fails its spec row. A pending row that names a row the run did not leave out fails the bench.

A row that misses the bound is listed with its ratio, the Ceff and full-tree delays, the model point's own offset from the full tree and its bound ratio, the pi point's offset where the ladder is the model point, and a trace. The miss is traced to the reduced model when the model point's own delay misses the bound against the full tree, and to Ceff when it holds. A ladder row reads, for example, as follows.

.. code-block:: text

   driver delay ratio R: Ceff D ps, full tree F ps; the ladder point itself is +X% off (ratio M), the pi point +Y%, traced to Ceff

9.5 Hand checks and fault
-------------------------

Two unit tests simulate the loop against a hand figure. On the net tests/cases/ceff/short_pi.spef (C1 20 fF, R 1 milliohm, C2 100 fF and an sg13g2_inv_1 pin), driven by sg13g2_buf_16 at 100 ps, Ceff equals C1 + C2 within 0.1% on both edges, and the pi point's charge equals (C1 + C2) x 0.5 VDD within 0.1%, which a factor of two in the charge or a swapped edge would miss. The net is a single section, so the ladder is rejected there and Q_model equals the pi point's charge. With the cell replaced by an ideal ramp through 1 kohm, the loop's Ceff on a pi of 20 fF, 500 ohm and 100 fF equals, within 1% on both edges, the Ceff that the test integrates from the circuit's two state equations (fourth-order Runge-Kutta, 0.01 ps) as the charge through the 1 kohm up to the driver node's 50% point over 0.5 VDD.

Two more tests check the model point in the same way, with chains of RC sections driven by an ideal ramp through a series resistor and the state equations of the same linear circuit. In PlaybackHand.TwoSectionLadderIsTheModelPoint the net is itself the ladder of section 8.6 (20 fF, 500 ohm, 100 fF, 300 ohm, 50 fF), driven through 1 kohm at 100 ps on both edges. The driver delay of the ladder point and of the full tree, the far-end delay of the full tree and of the model, the model's far-end slew and Q_model equal those of the state equations within 0.5%, which a factor of two or a swapped edge in Q_model would miss. A pi of 20 fF, 500 ohm and 100 fF in the same decks has no ladder, and its rows name the pi in its place with the reason that the continued fraction ends early.

PlaybackHand.LadderHoldsTheDriverDelayOfAResistiveLine drives a line of 40 segments, 4 kohm and 200 fF in all (the values of finding 12 of the design review), through 100 ohm at 20 ps. Half a segment's capacitance more sits at the driving point, so that every node of the state equations has a capacitor. The line takes 13.9 fC by the driving point's 50% crossing. The pi lets out 23.0 fC and is 31% slow (4.05 ps against 3.10 ps), while the ladder takes 14.4 fC and is 2.3% fast. The test holds the ladder within 3% of the state equations in delay and 5% in charge, and requires the pi to be more than 20% slow and more than 50% high in charge.

The trace of a missed row is tested on rows with set delays against a full tree of 100 ps (CeffBench.MissTracedJustEitherSideOfTheModelBound). A ladder point at 105 ps, exactly at its bound, leaves the miss to Ceff, one at 94.99 ps, just past it, traces the miss to the reduced model, and a pi standing in is named and traced in the same way. CeffBench.MissedRowIsLeftOutWithItsRatio checks the whole listed reason, CeffBench.WorstModelAndPiPointsInBothOrders picks the worst model and pi points in both orders of the rows, and PlaybackCsv.LadderDelayAndModelColumns checks the two CSV columns, with the quoted reason of a pi standing in.

The stopping rule is tested with injected charges: a change of 0.0999% stops, 0.1001% goes on, the twelfth round without convergence is reported as not converged and listed, and a loop that converges in its fourth round is a measurement fault.

tests/faults/ceff_one_step.patch stops every loop after its first round, so the delay reported is the one at C1 + C2. Its ``[[fault]]`` entry in signoff/sky130hd.toml rebuilds loadmodel in the copy and requires spec:nets_driver_delay_ratio to fail.

9.6 Results
-----------

The figures below are those of the nets benches in the .ci/run on commit b10d903 (clean clone, empty HOME, two cores), 216 rows a kit: 12 unseen nets, three driver arcs, two edges and three slews. The ladder was accepted on every row of both kits, so every Q_model and every far-end figure came from the ladder point. Every loop converged in two rounds, the second confirming the first, so no row is unconverged or a measurement fault. The rounds, the largest final change and the worst bound ratio of each net shape and driver of sky130A are listed below.

.. list-table::
   :header-rows: 1

   * - Shape
     - Driver
     - Rounds
     - Largest final change
     - Worst ratio
   * - uniform_line
     - buf_8
     - 2
     - 2.6e-04
     - 0.195
   * - uniform_line
     - ebufn_4
     - 2
     - 1.8e-04
     - 0.122
   * - uniform_line
     - mux2_4
     - 2
     - 1.8e-04
     - 0.136
   * - branched_tree
     - buf_8
     - 2
     - 1.4e-04
     - 0.174
   * - branched_tree
     - ebufn_4
     - 2
     - 3.5e-05
     - 0.087
   * - branched_tree
     - mux2_4
     - 2
     - 1.1e-04
     - 0.085
   * - near_heavy
     - buf_8
     - 2
     - 2.0e-05
     - 0.045
   * - near_heavy
     - ebufn_4
     - 2
     - 1.0e-05
     - 0.018
   * - near_heavy
     - mux2_4
     - 2
     - 1.9e-05
     - 0.029
   * - far_heavy
     - buf_8
     - 2
     - 4.0e-05
     - 0.666
   * - far_heavy
     - ebufn_4
     - 2
     - 2.4e-05
     - 0.313
   * - far_heavy
     - mux2_4
     - 2
     - 4.3e-05
     - 0.488
   * - resistive
     - buf_8
     - 2
     - 1.9e-05
     - 0.574
   * - resistive
     - ebufn_4
     - 2
     - 2.1e-05
     - 0.251
   * - resistive
     - mux2_4
     - 2
     - 7.1e-05
     - 0.424
   * - many_load
     - buf_8
     - 2
     - 3.8e-04
     - 0.076
   * - many_load
     - ebufn_4
     - 2
     - 1.9e-05
     - 0.085
   * - many_load
     - mux2_4
     - 2
     - 2.7e-05
     - 0.264

The same figures for ihp-sg13g2 are listed below.

.. list-table::
   :header-rows: 1

   * - Shape
     - Driver
     - Rounds
     - Largest final change
     - Worst ratio
   * - uniform_line
     - buf_16
     - 2
     - 3.5e-05
     - 0.247
   * - uniform_line
     - ebufn_2
     - 2
     - 7.4e-06
     - 0.056
   * - uniform_line
     - dfrbp_1
     - 2
     - 2.7e-05
     - 0.071
   * - branched_tree
     - buf_16
     - 2
     - 3.9e-05
     - 0.232
   * - branched_tree
     - ebufn_2
     - 2
     - 3.5e-06
     - 0.036
   * - branched_tree
     - dfrbp_1
     - 2
     - 2.9e-05
     - 0.047
   * - near_heavy
     - buf_16
     - 2
     - 1.0e-05
     - 0.086
   * - near_heavy
     - ebufn_2
     - 2
     - 5.9e-06
     - 0.020
   * - near_heavy
     - dfrbp_1
     - 2
     - 5.9e-06
     - 0.026
   * - far_heavy
     - buf_16
     - 2
     - 1.7e-05
     - 0.347
   * - far_heavy
     - ebufn_2
     - 2
     - 1.2e-05
     - 0.128
   * - far_heavy
     - dfrbp_1
     - 2
     - 8.7e-06
     - 0.212
   * - resistive
     - buf_16
     - 2
     - 4.3e-05
     - 0.266
   * - resistive
     - ebufn_2
     - 2
     - 9.2e-06
     - 0.304
   * - resistive
     - dfrbp_1
     - 2
     - 1.2e-05
     - 0.457
   * - many_load
     - buf_16
     - 2
     - 3.0e-05
     - 0.053
   * - many_load
     - ebufn_2
     - 1,2
     - 6.1e-04
     - 0.298
   * - many_load
     - dfrbp_1
     - 2
     - 5.6e-05
     - 0.153

No row of either kit misses the bound, so no Ceff row stands on signoff/pending. The bench figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130A
     - ihp-sg13g2
   * - driver_delay_ratio, the worst over every row
     - 0.666, far_heavy_2, buf_8 rising at 20 ps
     - 0.457, resistive_2, dfrbp_1 rising at 20 ps
   * - worst model (ladder) point against the full tree
     - 0.304, resistive_2, buf_8 rising at 20 ps
     - 0.297, many_load_2, ebufn_2 falling at 20 ps
   * - worst pi point against the full tree
     - 2.320, resistive_2, buf_8 falling at 20 ps
     - 2.343, resistive_2, buf_16 rising at 20 ps
   * - rows left out and listed
     - 0
     - 0
   * - unconverged, measurement_faults
     - 0, 0
     - 0, 0

Before the ladder, with the cell driving the pi, five rows of each kit missed the bound and stood on signoff/pending, all on the resistive nets with the strongest drivers. They are listed below, before from ``loadmodel verify nets`` on a clean clone of commit b40e2a1 and after from the run on b10d903. The offsets are the model points' own driver delays against the full tree.

.. list-table::
   :header-rows: 1

   * - Net, driver, edge and slew
     - Pi point
     - Ratio before
     - Ladder point
     - Ratio after
   * - sky130A resistive_2, buf_8 rising, 20 ps
     - +6.7%
     - 1.216
     - -1.52%
     - 0.574
   * - sky130A resistive_2, buf_8 falling, 20 ps
     - +11.6%
     - 2.274
     - -0.36%
     - 0.213
   * - sky130A resistive_2, buf_8 falling, 100 ps
     - +8.6%
     - 1.687
     - -0.26%
     - 0.167
   * - sky130A resistive_2, mux2_4 rising, 20 ps
     - -4.1%
     - 1.180
     - +0.11%
     - 0.424
   * - sky130A resistive_2, mux2_4 rising, 100 ps
     - -3.9%
     - 1.108
     - +0.10%
     - 0.400
   * - ihp-sg13g2 resistive_1, buf_16 rising, 20 ps
     - +5.5%
     - 1.035
     - -0.19%
     - 0.230
   * - ihp-sg13g2 resistive_2, buf_16 rising, 20 ps
     - +11.7%
     - 2.302
     - +0.87%
     - 0.034
   * - ihp-sg13g2 resistive_2, buf_16 rising, 100 ps
     - +6.5%
     - 1.264
     - +0.45%
     - 0.007
   * - ihp-sg13g2 resistive_2, buf_16 falling, 20 ps
     - +9.4%
     - 1.823
     - +0.59%
     - 0.057
   * - ihp-sg13g2 resistive_2, buf_16 falling, 100 ps
     - +5.7%
     - 1.095
     - +0.37%
     - 0.044

The ladder point's own driver delay was within 1.52% (sky130A) and 1.48% (ihp-sg13g2) of the full tree on every row of both kits, where the pi point was up to 11.6% and 11.7% off on the resistive nets. On the other shapes the two points differ by at most 0.23% (sky130A) and 0.65% (ihp-sg13g2, near_heavy_2 behind buf_16) of the full-tree delay. The Ceff delay still carries the loop's own error, which is largest on sky130A far_heavy_2 behind buf_8 at 20 ps (ratio 0.666). Between the runs on b40e2a1 and b10d903 the pi point's delay moved by at most 0.035% (sky130A) and 0.19% (ihp-sg13g2) of the row's full-tree delay, and the full-tree delay by at most 0.035% and 0.011%, because the round-0 decks now hold four instances a case and the transients share their time points with other instances (tests/scripts/compare_ceff_csv.py on the two CSV files of each kit).

A draw of the project's own generator, ``loadmodel nets --shape resistive --seed 7373`` for both kits, was run through ``loadmodel ceff`` once with the code of b40e2a1 and once with b10d903. These nets are not committed and are not gated. Before the ladder, four rows missed: sky130A resistive_1 with buf_8 falling at 20 ps and 100 ps (ratios 1.463 and 1.082) and ihp-sg13g2 resistive_1 with buf_16 at 20 ps (1.649 rising, 1.285 falling). With the ladder every row held, with worst ratios of 0.428 (sky130A, mux2_4 rising at 20 ps) and 0.400 (ihp-sg13g2, dfrbp_1 rising at 20 ps). On the tuning nets, run the same way, the six rows over the bound with the pi (worst 1.840 and 1.962) all held with the ladder (worst 0.716 and 0.426).

With tests/faults/ceff_one_step.patch planted by signoff in the run on b10d903, every loop stopped after round 0 and the sky130A bench gave driver_delay_ratio 44.01 (resistive_2, buf_8 rising at 20 ps, where the delay at C1 + C2 is far above the shielded one), and 131 of its 216 rows missed the bound, so the fault was caught on spec:nets_driver_delay_ratio. No row stands on signoff/pending, so the figure is the worst over every row.

10 Playback
===========

The far end of every net is played back with the cell itself driving the reduced model. The model point of section 9 (the cell driving the ladder, or the pi where the ladder is rejected at that net, edge and slew) carries the H'(s) subcircuit of every load pin (section 8.3), whose drive port senses the cell output without loading it. Where the ladder is the model point, the pi point carries no H'(s) and its pins are not measured. The reference is the full-tree point of the same round-0 deck, in which the cell drives every resistor and capacitor of the net with a transistor-level receiver at each load pin. Both points are measured at every load pin, so no second deck and no copied waveform stands between the two. The figures taken at each pin are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - From
     - To
     - Bound
   * - far-end delay
     - input's 50% crossing
     - load pin's 50% crossing
     - 5% or 2 ps
   * - far-end slew
     - load pin's 20% crossing
     - load pin's 80% crossing
     - 5% or 2 ps
   * - wire delay
     - cell output's 50% crossing
     - load pin's 50% crossing
     - 5% or 2 ps
   * - driver slew
     - cell output's 20% crossing
     - cell output's 80% crossing
     - none, reported only

A receiver draws more charge after its own 50% crossing than before it, because it switches there. With the first part alone as a linear capacitor, the pi point's output slew on the many_load nets was up to 13% (sky130A) and 30% (ihp-sg13g2) faster than the full tree's, though its delay held. The pi and ladder points therefore also carry the receivers' second part, Liberty's receiver_capacitance2 (section 4). Once the far node (C2 of the pi, C3 of the ladder) has crossed 50% in the direction of the edge, a behavioural source draws the current of a capacitor equal to the sum over the receivers of receiver_capacitance2 less receiver_capacitance1, each at its expected slew. The charge up to the cell output's own 50% crossing, which the Ceff loop counts, is left as it was, because the far node crosses after the output. The source takes its slope from a 1 fF copy of the far node and not from ngspice's ddt(), which acts only in the first transient of a deck and was seen to leave later points without the extra capacitance. The unit test PlaybackHand.LateCapacitanceActsInEveryTransient holds the driving point of a pi with 60 fF switched in, in the first and in the second transient of one deck on both edges, to the state equations of the same circuit within 0.5%, and a scratch copy built with ddt() failed it by 17% on its second transient.

The crossings are the kit's thresholds from its Liberty header, taken in the direction of the output edge (80% before 20% on a falling edge). Each ratio is ``|model and H'(s) - full tree| / max(0.05 full tree, 2 ps)``. The wire delay is held beside the far-end delay because a far-end bound of 5% of the whole path passes any H'(s) on a net whose wire is short against the cell delay (case 4 of the second review in the design review).

10.1 Decks
----------

The round-0 deck of section 9.3 gains, in the instance of every model point, one subcircuit instance per load pin that has an accepted H'(s) at each slew whose estimated pin capacitances differ, and each subcircuit is defined once per deck. The ladder instance carries them at the slews where the ladder is accepted and the pi instance at the others. Behind a driver whose receivers stand at their reference value every slew has the same fit, so its points share one set of instances. decks/ceff.sp holds the subcircuit instance, the saved pin node and the measurement group of a pin, and the pi, ladder and full-tree groups also measure the cell output's slew. Each pin of a model or full point prints its own ``RESULT`` line (point ``k<case><p|d|f>s<slew>j<load>``, with d for the ladder), so a pin that is missing from the log fails the run. A pin whose node is more than 1% of VDD off its starting rail when the measured edge begins fails the run with its deck, point and log, as the cell output does. A load that is a port of the design (no instance and no cell, as in the review trees) gets no receiver and no pin capacitance, because the tree holds any capacitance it has.

In PlaybackDeck.LadderAndPiEachCarryTheFarEndWhereTheyAreTheModel the ladder of a case is accepted at one slew and rejected at the other. The ladder point carries the H'(s) and the pin point of the first slew and the pi point those of the second, each point sets its own elements and late source before its transient, and a ladder point at the rejected slew is an error. PlaybackPoint.NamesRoundTripAndGarbledNamesFail reads back the ladder's point names.

A pin with no accepted H'(s) gets no subcircuit and no model figures, only the full tree's. It is printed with both rejection reasons, counted in the bench as pins_without_model, and must stand on signoff/pending under the key of the reduction lists, ``loadmodel:no_transfer:SET/KIT/NET:PIN:EDGE``. No committed net has such a pin.

10.2 Bench and report
---------------------

``loadmodel verify nets`` prints, after the Ceff table, one line per net, driver arc, edge, slew and load pin with the two driver slews, the three figures of both points and their ratios, and the figures below. signoff holds the three ratios with ``[[spec]]`` rows in both configurations, at the typical corner with the reason that the other corners are not built yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Meaning
   * - far_delay_ratio
     - at most 1.0
     - worst ratio of the far-end delay over nets, driver arcs, edges, slews and load pins
   * - far_slew_ratio
     - at most 1.0
     - the same for the far-end slew
   * - wire_delay_ratio
     - at most 1.0
     - the same for the wire delay
   * - pins_without_model
     - none
     - load pins and edges with no H'(s), listed by name

A net, driver arc, edge and slew on which any load pin's far end misses the bound must stand on signoff/pending as ``loadmodel:far_end:SET/KIT/NET:DRIVER:EDGE:SLEWps``, with the number of its pins that miss, the worst ratio of each figure over its pins and its measured trace (section 10.7). Every load pin of a listed row is then left out of the three figures. A row that misses without a pending row counts, so it fails its spec row, and a pending row that names a row this run does not leave out fails the bench (Trace.PendingComparisonOfFarEndRows). The scope is SET/KIT/NET for the committed sets and KIT/FOLDER/NET for a net in any other folder, as in the reduction lists. The Ceff rows of section 9 are keyed by the same scope (``loadmodel:ceff:unseen/KIT/NET:...``), so the tuning and unseen nets of one name cannot be taken for each other.

``--nets DIR`` runs every SPEF of a folder the same way, and may be given more than once. The unseen and draws sets of the kit are the default, and signoff's bench names both. An integrator's extracted nets can be tried the same way. ``--csv FILE`` writes one line per row and load pin, with the columns of section 9.4 followed by pin, far_delay_ps, full_far_delay_ps, far_slew_ps, full_far_slew_ps, wire_delay_ps, full_wire_delay_ps, driver_slew_ps and full_driver_slew_ps, and then the trace columns of section 10.7. The model columns of a pin with no H'(s) are left empty, and so are the trace columns of a pin that was not traced (a pin of a row that holds, or a pin with no H'(s)). ``--histograms DIR`` bins the ratio of every row and pin measured, listed ones included, per kit, net shape and figure, into ten bins of 0.1 up to 1.0 and one bin above. A ratio of exactly 1.0 is at the bound and falls in the last bin below it. It writes a text table and a gnuplot PNG (plots/histogram.gp, Debian gnuplot-nox) per kit and shape, and a summary per kit. A gnuplot that fails or leaves no PNG fails the command. The signoff benches write them under build/signoff, and no PNG is committed.

10.3 Hand check
---------------

A unit test plays back two single RC sections (20 fF, 500 ohm, 100 fF and 10 fF, 3 kohm, 80 fF), each with a port at the far end, driven by an ideal ramp of 100 ps through 1 kohm in one deck, on both edges. H'(s) of a single section is its exact one-pole model, and a single section has no ladder (section 8.6), so the pi point is the model point. For every pin and edge, the far-end delay and slew of the model point equal the full tree's within 0.5%. Both points' far-end delay and slew, the full tree's driver delay and the model point's driver slew also equal, within 0.5%, the crossings of the circuit's state equations integrated by fourth-order Runge-Kutta at 0.01 ps. The wire delay equals the far-end delay minus the driver delay within 0.1 ps in both points. The far-end delays of the two nets differ by more than 20%, so a pin taken from the other net fails the test. Two scratch copies of the code, one measuring the pins' slew from 10% instead of the kit's lower threshold and one taking each pin's model figures from the other net, failed it (the first on a negative falling slew, the second by a factor of 1.85). A swapped edge in a pin's measurement would find no crossing after the start and fail the run. The far end of a ladder point is checked against the state equations in the same way on a net that is itself a two-section ladder (PlaybackHand.TwoSectionLadderIsTheModelPoint, section 9.5). A further test replaces the H'(s) of one pin by a rejected fit (m2 just past m1^2 with m3 = m1^3): the deck holds no subcircuit and no model point for it, it is listed under loadmodel:no_transfer with both reasons, and the bench counts it and never fills it in.

10.4 Results on the unseen and draws nets
-----------------------------------------

The figures below are those of the nets benches in the .ci/run on commit eeada0b, on the unseen set and the draws set of section 7.3 (15 nets and 270 rows on sky130A, 16 nets and 288 rows on ihp-sg13g2), with the rows named on signoff/pending left out. The .ci/run on commit 373e871 gave the same ratios and the same listed rows on both kits. Every far-end figure came from the ladder point, and no pin lacks an H'(s). sg13g2_dfrbp_1 takes its own CLK to Q transition table for the slews expected at its receivers since its Liberty was written (section 5.5). Against the reference value it took before, six rows of the unseen many_load nets behind it falling now miss the far-end slew, every one traced to the receivers.

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130A
     - ihp-sg13g2
   * - far_delay_ratio
     - 0.481, draw7373_many_load_1, ebufn_4 rising at 20 ps
     - 0.148, many_load_1, ebufn_2 rising at 20 ps
   * - far_slew_ratio
     - 0.998, many_load_2, ebufn_4 falling at 500 ps
     - 0.926, draw7373_branched_tree_1, buf_16 falling at 500 ps
   * - wire_delay_ratio
     - 0.962, branched_tree_1, ebufn_4 rising at 20 ps
     - 0.808, draw7373_near_heavy_2, ebufn_2 rising at 500 ps
   * - far-end pin rows measured
     - 1458
     - 1494
   * - far-end pin rows over the bound
     - 356, on 26 listed rows
     - 373, on 40 listed rows
   * - pins_without_model
     - 0
     - 0

Every row that missed was traced to the receivers (section 10.7). The listed rows fall into the groups below, with the worst ratio of the model point against the transistor receivers, the worst parts over the pins that miss, and the worst ratio of the linear point.

.. list-table::
   :header-rows: 1

   * - Kit, net, driver and edge
     - Rows (slews, ps)
     - Pins over
     - Worst model ratio
     - Reduction part
     - Receiver part
     - Linear point
   * - sky130A unseen many_load_1, buf_8 rising
     - 3 (20, 100, 500)
     - 39
     - far slew 1.384
     - 0.134
     - 1.308
     - 2.563
   * - sky130A unseen many_load_1, ebufn_4 falling
     - 3 (20, 100, 500)
     - 37
     - far slew 1.226
     - 0.037
     - 1.191
     - 2.542
   * - sky130A unseen many_load_2, buf_8 rising
     - 1 (20)
     - 8
     - far slew 1.032
     - 0.114
     - 0.926
     - 2.212
   * - sky130A unseen many_load_2, ebufn_4 falling
     - 1 (20)
     - 8
     - far slew 1.059
     - 0.037
     - 1.024
     - 2.228
   * - sky130A draw7373_many_load_1, ebufn_4 and mux2_4 falling
     - 6 (20, 100, 500 each)
     - 114
     - far slew 1.553
     - 0.078
     - 1.509
     - 3.354
   * - sky130A draw7373_many_load_2, ebufn_4 falling and rising, mux2_4 falling
     - 9
     - 147
     - far slew 1.484, wire delay 1.135
     - 0.160
     - 1.342
     - 3.195
   * - sky130A draw7373_near_heavy_2, mux2_4 rising
     - 3 (20, 100, 500)
     - 3
     - wire delay 1.230
     - 0.009
     - 1.239
     - 1.230
   * - ihp-sg13g2 unseen branched_tree_1, buf_16 both edges
     - 4 (20, 100)
     - 4
     - far slew 1.085
     - 0.451
     - 0.767
     - 1.133
   * - ihp-sg13g2 unseen many_load_1 and many_load_2, ebufn_2 falling
     - 6 (20, 100, 500 each)
     - 72
     - far slew 1.204
     - 0.104
     - 1.172
     - 6.045
   * - ihp-sg13g2 unseen many_load_1 and many_load_2, dfrbp_1 falling
     - 6 (20, 100, 500 each)
     - 72
     - far slew 1.156
     - 0.280
     - 1.140
     - 6.180
   * - ihp-sg13g2 draw7373_branched_tree_1, buf_16 falling
     - 2 (20, 100)
     - 2
     - far slew 1.100
     - 0.453
     - 0.662
     - 1.132
   * - ihp-sg13g2 draw7373_many_load_1, buf_16 both edges
     - 4 (20, 100, 500 rising, 500 falling)
     - 51
     - far slew 1.471
     - 0.130
     - 1.350
     - 2.755
   * - ihp-sg13g2 draw7373_many_load_2, buf_16 both edges
     - 6 (20, 100, 500 each)
     - 128
     - far slew 2.830
     - 0.528
     - 2.310
     - 4.147
   * - ihp-sg13g2 draw7373_many_load_2, ebufn_2 and dfrbp_1 rising
     - 6 (20, 100, 500 each)
     - 38
     - wire delay 1.123
     - 0.351
     - 0.982
     - 5.039
   * - ihp-sg13g2 draw7373_near_heavy_2, ebufn_2 and dfrbp_1 falling
     - 6 (20, 100, 500 each)
     - 6
     - wire delay 1.345
     - 0.082
     - 1.322
     - 1.345

Over the traced rows, the worst ratio of each figure against the transistor receivers was as follows. On sky130A the two-part point reached far-end delay 0.445, far-end slew 1.509 and wire delay 1.239, where the linear point reached 0.449, 3.354 and 1.230. On ihp-sg13g2 the two-part point reached 0.119, 2.310 and 1.322, and the linear point 0.136, 6.180 and 1.345. The written two-part receiver tables thus more than halve the far-end slew error of the plain linear capacitance, and leave the wire delay of the single-receiver near_heavy nets, where the receiver switches before its own 50% point (section 10.6), where it was. On 20 of the 66 rows neither part alone exceeds the bound, and the two parts add up to the miss (among them every branched_tree row behind buf_16, with reduction parts of 0.31 to 0.45). No row is traced to the reduction, and the largest reduction part is 0.528.

The rows of 5e44a35 were traced by reasoning, one row per pin. The measurement agrees with the three receiver rows of that list and not with the fourth: the four pin rows of ihp-sg13g2 branched_tree_1 behind buf_16, given then as the reduced model's, have reduction parts of 0.31 to 0.45 and receiver parts of 0.61 to 0.77. Two pins of sky130A many_load_1 behind ebufn_4 falling at 500 ps, listed then at 1.010 and 1.012, now hold at 0.995 and 0.997 and are not listed. Nothing in their nets or models changed, but the round-0 decks are cut into parts of 24 instances over a different set of cases once the draws set joins, and every instance of a transient shares its time points. Against a bench run on 233de45 (tests/scripts/compare_ceff_csv.py on the unseen rows of both runs), every time column of every unseen sky130A row stayed within 0.042% of the row's full-tree delay. On ihp-sg13g2 every column stayed within 0.097% but the model point's driver slew and far-end slew of sg13g2_ebufn_2 on many_load_1 rising at 100 ps, which moved from 282.34 ps to 282.81 ps (0.208% of the row's full-tree delay, past the script's 0.1%). A figure near the bound can therefore cross it when the set of nets changes, by about 0.02 in ratio on the pins seen here (ihp-sg13g2 branched_tree_1 behind buf_16 moved from 1.066 to 1.084).

In the nets benches with the code of commit 7f0172c, where the points of such a driver share their H'(s) instances (section 10.1), every time column of every row stayed within 0.04% of the row's full-tree delay of the figures of b10d903 (tests/scripts/compare_ceff_csv.py on both kits), the same 54 pins missed, and the sky130A far_slew_ratio and far_delay_ratio read 0.990 and 0.261, the changed time steps of the smaller decks. The other ratios did not move.

The sky130A wire delay figure of b10d903 (0.928) was 0.961 before the pin capacitance changed. load_2/A now takes 2.069 fF at the reference slew where the 20% to 80% window gave 2.237 fF, and the model's wire delay fell from 32.4 ps to 32.3 ps against 34.3 ps. Before the receivers' second part joined the pi point, with the same pin capacitance, 413 (sky130A) and 371 (ihp-sg13g2) pin rows missed the far-end bound, all but seven on the many_load nets, with worst ratios of 2.61 and 5.99.

On b10d903, with the ladder as the model point, the same 54 pins missed as with the pi, and no other. The far-end delay stayed well inside its bound on every shape already with the pi, including the resistive_2 nets on which the pi point's own driver delay is up to 11.7% off the full tree (section 9.6), because the driver's error is a small part of a far-end delay that includes the whole line. Against the run on b40e2a1 (tests/scripts/compare_ceff_csv.py), the model's far-end delay moved by up to 5.9% (sky130A) and 5.3% (ihp-sg13g2) of the row's full-tree driver delay, the most on resistive_2 behind the strongest driver falling at 20 ps, and the worst far-end delay ratio of the resistive rows is 0.076 and 0.077.

The model point's driver slew, which has no bound, was within 0.4% (sky130A) and 0.6% (ihp-sg13g2) of the full tree's on every shape but the resistive lines and the many_load nets. On the resistive lines it was up to 6.0% off with sky130_fd_sc_hd__buf_8 and 8.6% with sg13g2_buf_16, and on the many_load nets up to 6.5% (buf_8) and 2.8% (buf_16). In the run on 6d7717a, with the pi as the model point, the same figures were 1.3% and 3.4%, 13.4% and 8.6%, and 6.5% and 2.8%.

Case 4 of the second review is seen on the flip-flop. On unseen branched_tree_2 of ihp-sg13g2, sg13g2_dfrbp_1 rising at 500 ps, load_2/B has a far-end delay of 620.6 ps in the full tree, of which the wire is 10.2 ps. The far-end bound there is 31.0 ps, three times the whole wire delay, while the wire row holds the model's 9.43 ps to a ratio of 0.39. On 183 of the 222 dfrbp_1 pin rows of that set the whole wire delay is smaller than the far-end bound. The worst wire ratio of sg13g2_dfrbp_1 was 0.709.

10.5 Histograms
---------------

The tables below are the kit summaries written by ``--histograms`` in the same runs: rows per bound-ratio bin for every net shape and figure of the unseen and draws nets. A draw net counts under its shape, so branched_tree, near_heavy and many_load hold more rows than the other shapes. The far-end figures count one entry per row and load pin, and the pins of the rows that stand on signoff/pending are included. No Ceff row stands there.

The sky130A summary is given below.

.. code-block:: text

   sky130A, rows per bound-ratio bin
   shape figure                0.0-0.1  0.1-0.2  0.2-0.3  0.3-0.4  0.4-0.5  0.5-0.6  0.6-0.7  0.7-0.8  0.8-0.9  0.9-1.0  above 1.0
   branched_tree driver_delay       28        8        0        0        0        0        0        0        0        0          0
   branched_tree far_delay          90        0        0        0        0        0        0        0        0        0          0
   branched_tree far_slew           45       30        7        8        0        0        0        0        0        0          0
   branched_tree wire_delay         36       21       12        6        6        0        3        0        3        3          0
   far_heavy driver_delay            3       10       13        1        5        2        2        0        0        0          0
   far_heavy far_delay              36        0        0        0        0        0        0        0        0        0          0
   far_heavy far_slew               36        0        0        0        0        0        0        0        0        0          0
   far_heavy wire_delay             36        0        0        0        0        0        0        0        0        0          0
   many_load driver_delay           64        2        1        4        1        0        0        0        0        0          0
   many_load far_delay             915      162        2       58       69        0        0        0        0        0          0
   many_load far_slew              252       78       21       28      107       94       44       73       56      124        329
   many_load wire_delay            629      316       51       32       57       25        3       27       24       18         24
   near_heavy driver_delay          54        0        0        0        0        0        0        0        0        0          0
   near_heavy far_delay             54        0        0        0        0        0        0        0        0        0          0
   near_heavy far_slew              48        6        0        0        0        0        0        0        0        0          0
   near_heavy wire_delay            18       12        3        6        0        3        3        6        0        0          3
   resistive driver_delay            0       19        8        4        3        2        0        0        0        0          0
   resistive far_delay              36        0        0        0        0        0        0        0        0        0          0
   resistive far_slew               36        0        0        0        0        0        0        0        0        0          0
   resistive wire_delay             25       11        0        0        0        0        0        0        0        0          0
   uniform_line driver_delay        19       17        0        0        0        0        0        0        0        0          0
   uniform_line far_delay           36        0        0        0        0        0        0        0        0        0          0
   uniform_line far_slew            18       12        5        1        0        0        0        0        0        0          0
   uniform_line wire_delay          23        4        3        3        3        0        0        0        0        0          0

The ihp-sg13g2 summary is given below.

.. code-block:: text

   ihp-sg13g2, rows per bound-ratio bin
   shape figure                0.0-0.1  0.1-0.2  0.2-0.3  0.3-0.4  0.4-0.5  0.5-0.6  0.6-0.7  0.7-0.8  0.8-0.9  0.9-1.0  above 1.0
   branched_tree driver_delay       39       11        4        0        0        0        0        0        0        0          0
   branched_tree far_delay         126        0        0        0        0        0        0        0        0        0          0
   branched_tree far_slew           51       33        2        9        5        3        3        4        8        2          6
   branched_tree wire_delay         38        7       12       12       36       15        6        0        0        0          0
   far_heavy driver_delay            8       16       10        2        0        0        0        0        0        0          0
   far_heavy far_delay              36        0        0        0        0        0        0        0        0        0          0
   far_heavy far_slew               36        0        0        0        0        0        0        0        0        0          0
   far_heavy wire_delay             36        0        0        0        0        0        0        0        0        0          0
   many_load driver_delay           57       12        1        2        0        0        0        0        0        0          0
   many_load far_delay             907      227        2       34       36        0        0        0        0        0          0
   many_load far_slew              325       54      179      101      158       40       44       27       13       14        251
   many_load wire_delay            698      184       60       32       13       62       43       24       18       28         44
   near_heavy driver_delay          54        0        0        0        0        0        0        0        0        0          0
   near_heavy far_delay             54        0        0        0        0        0        0        0        0        0          0
   near_heavy far_slew              36        0        1       17        0        0        0        0        0        0          0
   near_heavy wire_delay            15        3        0        6        6        6        3        3        6        0          6
   resistive driver_delay            4       14       12        4        2        0        0        0        0        0          0
   resistive far_delay              36        0        0        0        0        0        0        0        0        0          0
   resistive far_slew               21       12        3        0        0        0        0        0        0        0          0
   resistive wire_delay             21       12        3        0        0        0        0        0        0        0          0
   uniform_line driver_delay        24        8        4        0        0        0        0        0        0        0          0
   uniform_line far_delay           36        0        0        0        0        0        0        0        0        0          0
   uniform_line far_slew            24        0        0        1        9        0        2        0        0        0          0
   uniform_line wire_delay          12        0       18        0        0        6        0        0        0        0          0

10.6 Tuning and review nets
---------------------------

The same command was run on the tuning nets (``--nets tests/cases/nets/tuning/KIT``) and on the three review trees of section 8.5 (``--nets tests/cases/nets/review``, driven by every driver of each kit), with the code of commit 7b4d283. These sets are reported here and are not gated. Their worst ratios and the pins that missed the bound are listed below.

.. list-table::
   :header-rows: 1

   * - Set
     - far_delay_ratio
     - far_slew_ratio
     - wire_delay_ratio
     - Pin rows that missed
   * - sky130A tuning
     - 0.187
     - 0.335
     - 1.190
     - 12, all wire delay on rising edges: branched_tree_2 load_3/A and load_4/A with ebufn_4, near_heavy_1 with buf_8, near_heavy_2 with ebufn_4
   * - ihp-sg13g2 tuning
     - 0.187
     - 0.936
     - 1.791
     - 12, all wire delay: near_heavy_1 with ebufn_2 and dfrbp_1 on both edges
   * - sky130A review
     - 1.913
     - 5.756
     - 3.197
     - 20, all at the short pins of review_1, review_2 and review_3
   * - ihp-sg13g2 review
     - 2.640
     - 7.147
     - 1.942
     - 17, all at the short pins of review_1 and review_3

The review trees carry no receivers, so their misses belong to H'(s) at the near-root pins, as in the ideal-ramp playback of section 8.5, where review_3's short pin already stands on signoff/pending.

The tuning misses belong to the receivers. In a scratch deck built from the tuning near_heavy_1 case of sky130A (buf_8 rising at 100 ps), the full tree gave a wire delay of 44.29 ps with the transistor-level inv_1 receiver and 41.87 ps with that receiver replaced by a linear capacitor of its written rise_capacitance (2.237 fF), equal to the pi and H'(s) point's 41.87 ps. On the falling edge the three agreed within 0.04 ps. The charge the receiver draws up to its own 50% crossing is only 5% above the written value on the rising edge, but its incremental capacitance peaks at about 5 fF at the crossing, because inv_1 switches just below 50% of VDD on a rising input. On a falling input it switches after the pin has crossed 50%. A wire delay taken between two 50% crossings follows the incremental capacitance at the crossing, which no linear pin capacitance gives, so a short wire into a receiver that switches before its own 50% point can miss by about 2 ps. The scratch deck is not committed. The ihp-sg13g2 misses are of the same kind, on both edges and only with the weak drivers, whose output slews on that net are 1.6 ns to 2.4 ns. In a scratch deck built from the tuning near_heavy_1 case with sg13g2_ebufn_2 at 100 ps, the sg13g2_inv_1 receiver lengthened the wire delay from 29.15 ps to 32.18 ps rising and from 29.08 ps to 32.35 ps falling, and a linear capacitor of the written pin capacitance gave the model's figures within 0.001 ps. The receiver's charge up to its own 50% crossing over 0.5 VDD was 3.23 fF rising and 3.17 fF falling (written 3.540 fF and 3.408 fF), but its incremental capacitance at that crossing was 10.4 fF and 11.0 fF, because sg13g2_inv_1 switches close to mid-supply on both edges and the pin crosses its switching range slowly. A linear capacitor of about 9 fF gave the full tree's wire delay and made the cell and far-end delays 16 ps to 19 ps too long.

The tuning nets were run again with ``loadmodel ceff`` on the code of b40e2a1, with the pi as the model point, and of b10d903, with the ladder. The far-end figures barely moved. sky130A had 63 pin rows over the bound in both runs (worst far-end slew 1.098 and 1.099, worst wire delay 1.163 and 1.164), and ihp-sg13g2 103 and 104 (worst far-end slew 1.915 and 1.923, worst wire delay 1.945 and 1.950), most of them far-end slew on the many_load nets behind the strongest drivers. The six Ceff rows over the bound with the pi held with the ladder (section 9.6).

10.7 Tracing a far-end miss
---------------------------

A transistor-level receiver's input capacitance is not linear. The incremental capacitance of sg13g2_inv_1 peaks near its own 50% crossing at about three times its average, so on nets where the receivers carry most of the load the receivers, and not the reduction, can set the far-end error. A miss is therefore traced by measurement. After the Ceff loops, every net, driver arc, edge and slew on which any modelled load pin misses one of the three far-end figures gets two more full-tree points, in a trace deck of their own (stage ``trace``, cut into parts like the other stages). Both points keep the cell, the ramp and every resistor and capacitor of the full tree, and only the receivers are replaced, as listed below.

.. list-table::
   :header-rows: 1

   * - Point
     - Name
     - Each receiver replaced by
   * - linear
     - ``k<case>cs<slew>``
     - a capacitor of its written receiver_capacitance1 at the slew expected at its pin, the value the reduction takes (section 9)
   * - two-part
     - ``k<case>ts<slew>``
     - the same capacitor, and the late source of the model point (section 10) at the pin itself, which adds receiver_capacitance2 less receiver_capacitance1 once the pin has crossed its own 50% point

The model point carries both parts of the receivers, the first in the ladder and in every H'(s), the second as the summed late source at its far node. The circuit it reduces is therefore the two-part point. The reduction part of a pin's figure is the model point against the two-part point, and the receiver part the two-part point against the transistor receivers, each as a bound ratio. A pin's trace, and a row's, is the larger of the worst reduction part and the worst receiver part over its pins that miss, the receiver where they are equal. The linear point is reported against the transistor receivers as what the plain written capacitance reaches. The split was first taken at the linear point. That put the model point's own second-part source into the reduction part. In a bench run of that version (the working tree before commit 174f363, which took the split to the two-part point), twelve rows of ihp-sg13g2 were traced to the reduction by the difference between two large parts. Six of them are the unseen many_load nets behind sg13g2_ebufn_2 falling, whose model points missed by 1.01 to 1.20 with reduction parts of 6.1 to 7.2 against receiver parts of 5.6 to 6.1. Split at the two-part point, the same six rows have reduction parts of 0.06 to 0.10 and receiver parts of 0.95 to 1.17.

The report prints, after the playback table, one line per modelled pin of every traced row with the three figures of both trace points, the reduction and receiver parts of each figure, the linear point's ratios and the pin's trace. The CSV adds the same columns: linear_far_delay_ps, linear_far_slew_ps, linear_wire_delay_ps, two_part_far_delay_ps, two_part_far_slew_ps, two_part_wire_delay_ps, reduction_far_delay_part, reduction_far_slew_part, reduction_wire_delay_part, receiver_far_delay_part, receiver_far_slew_part, receiver_wire_delay_part, linear_far_delay_ratio, linear_far_slew_ratio, linear_wire_delay_ratio and trace. A summary line gives the rows and pins that miss, how many of each are traced to the receivers and to the reduction, and the worst ratio of each figure of both trace points against the transistor receivers. A row that misses with a pin left untraced, and a trace point missing from the log, fail the run.

The hand checks below run in the unit tests (TraceHand.*), through the same decks on nets of resistors and capacitors behind an ideal ramp.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - loads that are ports with fixed capacitors, linear point against the full tree, both edges
     - 0.01 ps
     - pass
   * - a receiver whose linear capacitance differs with the edge and the slew (10, 20, 30 and 40 fF), linear point against a net of ports holding the same capacitance, for each edge and slew in one deck, and the two-part point with a second part at one slew only
     - 0.01 ps
     - pass, and the port net of the other slew differs by more than 0.1 ps
   * - receiver_capacitance2 equal to receiver_capacitance1, two-part point against linear point, both edges
     - 0.01 ps
     - pass
   * - receiver_capacitance2 twice receiver_capacitance1, two-part far-end slew against the linear point's
     - more than 1.2 and less than 2 times
     - pass
   * - the two-part element alone (tests/cases/trace/two_part_element.sp, built from the decks' own fragments) behind 1 kohm from an ideal step, with C2 = 2 C1 = 20 fF: time to 50% against R C1 ln 2, and 50% to 80% (20% falling) against R C2 ln 2.5, both edges
     - 1%
     - pass
   * - a row of a net of ports made to miss, through the whole pass: receiver part and linear ratio, and the reduction part against the model point's own ratios
     - 0.005
     - pass
   * - receiver_capacitance2 twice receiver_capacitance1, two-part point's far-end delay against the linear point's
     - 0.01 ps
     - miss, 0.088 ps on both edges

The last check stands on signoff/pending as loadmodel:test:TraceHand.DoubledSecondPartKeepsTheHalfCrossing. The second part switches in at the first time point past the pin's own 50% crossing, so the step that contains the crossing is integrated with it, and the crossing moves by a fraction of that step (0.088 ps at the hand check's 1 ps). The model point's late source behaves the same way at its far node. The test fails when the row goes while the miss stands, and when the row stands while the check holds.

11 Verification
===============

``make check`` runs the unit tests, the OpenSTA reading of the committed nets, the reduction checks of section 8, a fresh characterisation of both kits, and ``signoff run`` on signoff/sky130hd.toml and signoff/sg13g2.toml, whole. The results of the .ci/run on commit d1fb73e (two cores, empty HOME, clean clone) are listed below. The worst arc item is the largest \|table - ngspice\| / max(5% of ngspice, 2 ps) over the delay and slew items on and between grid points, read from table_ps and ngspice_ps in report.json, and taken to the nearer value where signoff gives two.

.. list-table::
   :header-rows: 1

   * - Check
     - sky130hd
     - sg13g2
   * - lock
     - pass
     - pass
   * - liberty (OpenSTA and Yosys read the library)
     - pass, 19 items
     - pass, 19 items
   * - logic
     - pass, 5 cells
     - pass, 6 cells
   * - arcs (on and between grid points, against ngspice)
     - pass, 89 items, worst 0.9998 (ebufn_4 TE_B to Z enable, rise slew at 664.1 ps and 3.03 fF, 101.57 ps written against 106.91 ps)
     - open: 88 of 90 items, worst 0.926 (ebufn_2 TE_B to Z enable, rise slew, between points), the worst of sg13g2_dfrbp_1 0.467 (CLK to Q fall delay, between points); open under ``tool:`` rows: the capacitance of sg13g2_ebufn_2 A and of sg13g2_dfrbp_1 CLK (section 13)
   * - reference (kit_median_error_CORNER_plain_pct, limit 25)
     - 11.261%
     - 5.167% (constraints 6.701%, not judged)
   * - spec pincap_error_ratio (limit 1.0)
     - 0.1260
     - 0.2135
   * - spec pincap_delay_matched_ratio (limit 1.0)
     - 0.5059
     - 0.1621
   * - spec disable_delay_ratio (limit 1.0)
     - 0.2420 (1 to Z between points, 171.1 ps)
     - 0.4837 (1 to Z between points, 66.69 ps)
   * - spec constraint_error_ps (limit 2)
     - not configured
     - 0.000 (every swept boundary at its written value)
   * - spec constraint_corner_ratio (limit 1.0)
     - not configured
     - 0.2000 (removal at 5 ps on RESET_B and 1.5 ns on CLK, section 5.5)
   * - spec sequential_arc_ratio (limit 1.0)
     - not configured
     - 0.3453 (CLK to Q_N cell_rise, between points, section 5.6)
   * - rebuilt
     - pass
     - pass
   * - fault rise and fall capacitance exchanged
     - caught, ratio 19.07
     - caught, ratio 7.44
   * - fault disable_edges_exchanged
     - caught, disable_delay_ratio 30.12
     - caught, disable_delay_ratio 13.24
   * - fault hold_edges_exchanged
     - not planted
     - caught, constraint_error_ps 11 (no boundary inside the sweep, a lower bound)
   * - verdict
     - SIGNOFF PASS
     - SIGNOFF OPEN

The sky130hd run is the first SIGNOFF PASS of the project. Its worst arc item, the rise transition of the three_state_enable arc of sky130_fd_sc_hd__ebufn_4 at 664.1 ps and 3.03 fF, passes with 0.02% of the bound to spare (101.57 ps written against 106.91 ps and 107.16 ps in signoff's two runs). Its slow and fast corners stand on signoff/pending under ``tool:`` rows that signoff 1.6c notes and does not fail (section 13). On sg13g2 two ``tool:`` rows stay open, the capacitance of sg13g2_ebufn_2 pin A and of sg13g2_dfrbp_1 pin CLK. The rise and fall fault is now caught worst on pin TE_B of sky130_fd_sc_hd__ebufn_4 (6.792 fF rising, 4.320 fF falling) and of sg13g2_ebufn_2 (5.914 fF rising, 4.835 fF falling). It exchanges the input pins' values only, so the capacitance of a three-state output, written by its own lines, is held by the pincap bench but not by a planted fault. The disable bench's entries are those of section 5.4, and its worst is the between point of the 1 to Z edge on both kits (7.51 ps written against 7.03 ps on sky130A, 31.30 ps against 30.33 ps on ihp-sg13g2).

signoff simulates the flip-flop's four arcs on and between grid points, with 24 delay and slew items that all pass, and the capacitance of D and RESET_B, which pass. CLK's fall_capacitance, 2.748 fF to the pin's own 50% crossing, lies 1.364 times below signoff's charge over the full swing (3.747 fF), past its factor of 1.35, and stands under a ``tool:`` row as the ebufn_2 pin A does (section 13), with the pincap bench holding the written value. At one grid point of each constraint table and edge signoff runs the cell at the written value and 30% short of it, and all nine items pass (for example setup of D rising at 5 ps on CLK and 86.6 ps on D: 153.3 ps written, the cell works at 161 ps and is disturbed at 107.3 ps). signoff notes that it compares constraints only roughly, so their value rests on the constraint bench (section 5.5), whose fault tests/faults/hold_edges_exchanged.patch exchanges the rise_constraint and fall_constraint tables of hold_rising when the Liberty view is built and must fail constraint_error_ps, and on the corner bench of the same section. The corner bench has no planted fault. It gives 1.020 on the Liberty of commit 626280c, whose hold was written with the short prelude.

signoff does not read SPEF, so ``make check`` runs the project's own check, ``loadmodel verify spef``, on every committed net before the characterisation. OpenSTA reads the kit's committed typical-corner Liberty, the net's Verilog and its SPEF (sta/read_net.tcl), and the net fails on any line holding Warning or Error, on a non-zero exit, when the driver pin is reported as unannotated, and when OpenSTA's wire capacitance from report_net differs from the generator's Totals line by more than 1e-4 relative. The Totals line is the generator's own sum in farads, so the comparison catches a wrong unit or scaling in the writer. Resistance is not compared, because report_net gives none. In the run of .ci/run on commit 0fe833c all 20 nets of each kit passed with no warning, and the largest difference was 5.0e-7 relative.

The fault patch tests/faults/c1_c2_exchanged.patch exchanges C1 and C2 in the pi fit. Its command builds the unit-test binary in a fresh CMake folder and runs only the far_heavy moment test of its kit (PiModel.FarHeavyNetMomentsSky130A or PiModel.FarHeavyNetMomentsSg13g2), which must fail and print "pi moments differ from the far_heavy tree". In the run on commit be168f3 it did so on both kits, and the same test passed in signoff's clean copy. In a patched build made outside signoff when the fault was written, the exchange kept y1 and moved y2 of tuning far_heavy_1 of sky130A from -1.41e-22 to -1.82e-25 F s.

The fault patch tests/faults/rise_fall_capacitance_exchanged.patch exchanges rise_capacitance and fall_capacitance in the Liberty writer and leaves the ranges and receiver tables alone. Its build rebuilds the command in a fresh CMake folder and reruns only the Liberty writer on the stored stage results. In the .ci/run on commit 6d7717a it was caught on sky130_fd_sc_hd__inv_1 pin A (2.069 fF rising, 1.646 fF falling at the reference slew) and on sg13g2_nand2_1 pin B (2.905 fF rising, 2.770 fF falling), whose edges lie 4.9% apart. From the next commit on, the pincap bench of both configurations runs the series route alone (``--route series``) and the delay-matched check runs as a bench of its own (``--route matched``), so the fault's rerun of the pincap bench no longer repeats the bisection.

The nets bench of sections 9 and 10 runs in both signoff configurations, on the unseen and draws sets. Its rows in the .ci/run on commit d1fb73e (clean clone, empty HOME, two cores) are listed below, with the rows named on signoff/pending left out (section 10.4). On commit 670e2f3, before sg13g2_dfrbp_1 took its own transition table, the sg13g2 figures were 0.4564, 0.1524, 0.9260 and 0.8474 with 34 far-end rows (454 pins) listed. On commit 5e44a35, on the unseen set alone and with the far-end misses listed per pin, the same figures were 0.6660, 0.1456, 0.9984 and 0.9616 on sky130hd and 0.4564, 0.1524, 0.9052 and 0.7090 on sg13g2. On commit b10d903, before the three-state drivers and mux2_4 had Liberty, the same figures were 0.6660, 0.2607, 0.9900 and 0.9278 on sky130hd and 0.4565, 0.2868, 0.9052 and 0.7090 on sg13g2. With the pi as the model point, the run on commit 6d7717a gave 0.9392, 0.2577, 0.9985 and 0.9277 on sky130hd and 0.7967, 0.2923, 0.8912 and 0.7087 on sg13g2 for the four ratios below, with five Ceff rows of each kit left out, and before the many_load nets and the pin capacitance of section 4, the run on commit 6990076 gave 0.9350, 0.2030, 0.3041 and 0.9606, and 0.7985, 0.1619, 0.8492 and 0.6524.

.. list-table::
   :header-rows: 1

   * - Check
     - sky130hd
     - sg13g2
   * - spec nets_driver_delay_ratio (limit 1.0)
     - 0.6660
     - 0.4540
   * - spec nets_far_delay_ratio (limit 1.0)
     - 0.4807
     - 0.1479
   * - spec nets_far_slew_ratio (limit 1.0)
     - 0.9983
     - 0.9260
   * - spec nets_wire_delay_ratio (limit 1.0)
     - 0.9616
     - 0.8078
   * - far-end rows on signoff/pending (pins left out)
     - 26 (433)
     - 40 (526)
   * - spec nets_unconverged and nets_measurement_faults (limit 0)
     - 0 and 0
     - 0 and 0
   * - pins_without_model (no limit)
     - 0
     - 0
   * - fault ceff_one_step (sky130hd only)
     - caught, ratio 44.01
     - not planted
   * - verdict
     - SIGNOFF PASS
     - SIGNOFF OPEN

``make check`` first runs tests/scripts/check_layers.sh on src, which fails when a file includes a header of its own layer's sibling or of a layer above it (rc, spice and liberty at the bottom, then reduce, characterise, nets and sta, watch and app), when an include names no folder or an unknown one, and when a file lies in no known layer. Its test, Layers.CheckLayers, runs it on the planted trees of tests/cases/layers, among them an upward include of the kind that src/reduce/reduced_spef.cpp held before the reduced SPEF writer took its pin capacitances from its caller. The Ceff code in src/nets is split by concern: the loop, the runs and the command in ceff.cpp, the deck building in ceff_deck.cpp, the receiver loads of each case in receiver_loads.cpp, the lists, bench figures, tables and CSV in ceff_report.cpp, and the trace pass in trace.cpp. The split alone (commit 68044de) was run through the nets bench of both kits on the unseen sets and compared with a run of 233de45 by tests/scripts/compare_ceff_csv.py and by cmp, and both CSV files came out byte-identical. The Ceff CSV comparison of section 9.1 has its own test, CeffCsv.Compare, with a difference just inside and just past 0.1% on either edge, the worst row picked in both orders, and missing, repeated, garbled and empty input.

signoff compares pin capacitance with its own charge over the full swing only within a factor of 1.35 and does not simulate receiver_capacitance, so the per-edge values and the receiver tables rest on the pincap study, the delay-matched check and the hand check of section 4. The kit tables' histograms per arc class are not built yet.

12 Run time
===========

CI must end within 60 minutes, and the budget of loadmodel-bench architecture, section 10 (Budgets), gives it 55 minutes on two cores for the whole of the requirements. The stage times below come from the .ci/run on commit d1fb73e on a clean clone with an empty HOME, held to two cores with ``taskset -c 0,1`` on this machine, with the Debian packages already installed. Times are read from the stamps that ``make check`` prints, from the times of the run logs within the characterisation and signoff, and from the seconds signoff gives each check.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time
   * - C++ build
     - 4 min 00 s
   * - Unit tests, OpenSTA reads the committed nets, reduction checks
     - 30 s
   * - Characterisation of ihp-sg13g2
     - 10 min 04 s
   * - of which the flip-flop's NLDM decks (load sweep and round 0)
     - about 2 min 46 s
   * - of which the constraint searches and their short deck
     - 3 min 41 s
   * - Characterisation of sky130A
     - 10 min 25 s
   * - signoff sky130hd in all (spec 643 s, faults 521 s)
     - 19 min 26 s
   * - signoff sg13g2 in all (spec 666 s, faults 83 s)
     - 12 min 30 s
   * - of which the constraint corner bench, beside the short benches
     - 5 min 47 s
   * - .ci/run in all
     - 56 min 56 s

The run took 56 min 56 s, inside the 60-minute limit and 1 min 56 s past the 55-minute budget. The machine's speed varies between runs: the sky130A characterisation, whose decks have not changed, took 10 min 25 s in this run, 8 min 19 s in the .ci/run on commit 373e871 and 13 min 15 s in the one on commit eeada0b, and signoff sky130hd, also unchanged, took 19 min 26 s against 13 min 26 s on 373e871. Stage times are therefore compared only within one run or between runs made side by side. signoff runs the benches of a configuration two at a time in the order of the file, so in this run the nets bench (7 min 56 s) started only after the short benches had run beside the corner bench, and the corner bench has since moved behind it (commit c64ffb8).

The flip-flop costs about 6 min 27 s of characterisation in this run against the 3 minutes allotted in section 12.1. The 3 ns before the searched edges (section 5.5) lengthen every constraint transient, and the searches took 3 min 41 s against 2 min 11 s on 373e871, part of which is the machine. In the sg13g2 signoff run its constraint bench took 66 s, its corner bench 5 min 47 s and its sequential bench 75 s, each beside another bench, and its hold fault, logic and arc items come on top. Its 368 NLDM points are 184 transients of two flip-flops each, because every point holds a clock cycle or a stored level before its measured edge, and a time step of two flip-flops costs about 2 ms (3.5 s for 1786 steps in a scratch run). The step follows the output edge and is 2 ps at the small loads at every slew (section 5.5). In runs of ``loadmodel characterise --kit ihp-sg13g2 --corner typ_1p20V_25C`` on the code of commit 732847b and of the commit before it, made side by side on two cores each (not kept), the NLDM and disable stages took 5 min 52 s against 4 min 58 s, so that step costs about 54 s. Its 63 constraint searches run 14 rounds but one, about 1000 transients with the short deck, the slowest near each boundary where Q resolves late. A largest step of 20 ps in place of 10 ps took the searches from 3 min 46 s to 2 min 16 s in a scratch run, but moved the hold of D rising at the 1.5 ns slew by up to 7.8 ps, so the step stays at 10 ps. Loading Q_N with the table's load in the same instance as Q would halve the clocked decks, but moved CLK to Q by up to 3.7% in a scratch run, so the other output stays open.

The cuts that the budget's rule allows come next, in its order. The deck cache of loadmodel-bench architecture, section 7, serves the Ceff one-step fault the round-0 decks that the sky130A nets bench has just simulated, about 7 minutes in the runs of e13b51d and more on this machine now, and the NLDM transients cut of section 10 takes the sky130A rounds down. Both are the work of the next step of the build order.

12.1 Budget for the remaining requirements
------------------------------------------

The rest of the requirements fit only with the fixed CI sample of loadmodel-bench architecture, section 10: every cell at the typical corner, buf_8 and buf_16 rebuilt at the slow and fast corners, signoff on the committed Liberty of every cell at every corner, the nets bench on every unseen net at the typical corner and on one net of each shape at the slow and fast corners. The allotments below share the 55 minutes. Each is scaled from a cost measured in the run on 6990076 and is an estimate until its step is built and run.

.. list-table::
   :header-rows: 1

   * - Step
     - Allotment
     - Scaled from
   * - What exists after playback
     - 21 min
     - measured, as above (23 min 44 s on fbf26ce and 19 min 22 s on b10d903, with the many_load nets, the pin capacitance over the slew axis and the ladder taken from the allotment below)
   * - Three-state drivers and mux2_4 at the typical corner, with the disable bench
     - 5 min, used 8 min 25 s
     - measured on 5e44a35 (27 min 47 s in all against 19 min 22 s on b10d903); the characterisation grew by 8 min 25 s and the signoff runs did not grow
   * - The flip-flop with its constraints
     - 3 min, used about 10 min
     - measured on d1fb73e (section 12): about 6 min 27 s of characterisation (four NLDM arcs and 63 constraint searches), and in the sg13g2 signoff run the constraint bench (66 s), the corner bench (5 min 47 s), the sequential bench (75 s), the hold fault, the flip-flop's logic and arc items and the nets bench's rows behind it
   * - Slow and fast corners: buf_8 and buf_16 rebuilt, signoff on every cell at four more corners
     - 6 min
     - signoff's liberty, logic, reference and arc checks (70 s and 19 s of check time per kit today) at four corners, with every driver, and 1.5 times today's point cost at the slow corner
   * - Nets bench at the slow and fast corners, one net of each shape
     - 10 min
     - today's benches (340 s and 255 s for 10 nets per kit), half the nets at each of two corners
   * - many_load nets and the ladder in the nets bench and the Ceff one-step fault
     - 4 min
     - two more unseen nets per kit (a fifth more rows) and one more instance per case in round 0; the many_load nets and the pin capacitance took 2 min 40 s of it on fbf26ce, and the whole run on b10d903, with the ladder, took 4 min 22 s less than on fbf26ce (section 12), so the ladder used none of its 1 min 20 s
   * - Watch and timed paths
     - 5 min
     - one characterisation of the default sample per compared configuration, and one three-stage path per kit and edge
   * - Margin
     - 1 min
     -

With the three-state step at 8 min 25 s, the allotments add up to 58 min 25 s, 3 min 25 s past the 55-minute budget and inside the 60-minute limit of CI. The draws set and the trace pass, which the table does not allot, added 10 min 41 s on 670e2f3 (section 12), so the allotments added up to about 69 minutes before the flip-flop, which used about 10 minutes of its 3 on d1fb73e (section 12), so they now add up to about 76 minutes. The whole run took 56 min 56 s on d1fb73e, on a machine that ran the unchanged stages in up to half as much time again as on 373e871, so the margin is not settled before the corners and the watch are built. The cuts proposed, in the order of the budget's rule, are the deck cache below and a cheaper NLDM deck for sky130A: its rounds now cost 6 min 40 s because every transient solves all 13 instances with the time step of the fastest point, and a deck per cell, which costs a model load each, is to be measured against that before the flip-flop adds its arcs. The nets benches take the largest share (13 min 19 s on b10d903, with the one-step fault's bench). The first cut, if a step overruns, is the deck cache of loadmodel-bench architecture, section 7: the Ceff one-step fault simulates the same round-0 decks as the spec bench, and a cache outside the copied tree, like ccache's, would serve them again (about 3 minutes today). A cut is made in model loads and repeated decks first, then in the CI sample, never in a bound. The Ceff one-step fault now repeats about 7 minutes of round-0 decks that the spec bench has just simulated, which makes the deck cache the first cut. The draws set is the second: its nets count in the figures like the unseen ones, and its share is read at each review, as loadmodel-bench architecture, section 10, asks.

13 Parts not built yet
=======================

signoff/pending holds, each with its reason, every cell, corner, part and fault of the requirements that is not built yet, and ``make check`` prints it after the verdicts. The slow and fast corners stand there with a reason that starts with ``tool:``, because signoff 1.6c asks for such a row but reports that nothing fails under it. signoff/check_pending holds those rows instead: a corner row must go once that corner's Liberty is committed, and no row may name a spec item. The list would also hold, by name and with its ratio, every Ceff row of the unseen nets that misses the bound (none in this release, section 9.6), and it holds every net, driver arc, edge and slew of the unseen and draws nets on which a load pin's far end misses the bound, with its measured trace (66 rows, section 10.4), and it would hold every pin that has no H'(s) (section 10.2). None lacks one in this release.

One row stands for a hand check that misses its limit, loadmodel:test:TraceHand.DoubledSecondPartKeepsTheHalfCrossing (section 10.7). Two rows of this release stand for items that signoff fails against the design rather than for parts not built. The fall_capacitance of sg13g2_ebufn_2 pin A, 2.417 fF to the pin's own 50% crossing, lies 1.364 times below signoff's charge over the full swing (3.298 fF), and that of sg13g2_dfrbp_1 pin CLK, 2.748 fF, 1.364 times below 3.747 fF, both past signoff's factor of 1.35, and each item stands under a row that starts with ``tool:``. The pincap bench's series route holds both written values (section 4.1). No constraint point of the flip-flop still worked 30% short of its written value, so no ``tool:`` row stands for one (section 5.5). Two load axes end with a boundary midpoint over half the arc bound (section 5): sky130_fd_sc_hd__inv_1 A to Y and the three_state_enable arc of sg13g2_ebufn_2. signoff's arc items pass on both, so they are not listed, and they are named here. The rise transition of the three_state_enable arc of sky130_fd_sc_hd__ebufn_4 at 664.1 ps and 3.03 fF passes signoff's arc item at 0.9998 of the bound (section 11), with no margin left, and is named here too.
