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
   * - Pin capacitance
     - one deck, one transient for every input pin
     - pincap.toml, rise and fall capacitance per pin
   * - Load sweep
     - two decks: two loads per arc, then one secant step
     - the last load index of each arc
   * - NLDM grid and refinement
     - one deck per round, split in two for the two workers
     - nldm.toml, four tables per arc
   * - Liberty
     - none
     - build/lib/KIT/CORNER/loadmodel_KIT__CORNER.lib

This release holds the first cells at the typical corner of each kit, and the generated nets with their moments (section 7). The reductions, Ceff, the watch and the remaining drivers and corners are not built yet and stand on signoff/pending (section 10).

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
     - sky130_fd_sc_hd__buf_8
     - sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1
   * - ihp-sg13g2
     - typ_1p20V_25C
     - sg13g2_buf_16
     - sg13g2_inv_1, sg13g2_nand2_1

The header attributes (units, input and output thresholds, slew thresholds and slew_derate_from_library) are read from every shipped Liberty of the kit up to its first cell group and must agree across the files: 18 files for sky130A and 6 for ihp-sg13g2. Both kits use 50% delay thresholds, 20% and 80% slew thresholds and a derate of 1. VDD and temperature always come from the corner, so a corner the kit does not ship still gets a whole header.

3 Decks and job pool
====================

A deck holds every cell of one kit, corner and stage. Every arc or pin is its own instance with its own source and load, and each transient takes one point of every instance that has one left, so a transient never solves a circuit that has no point in it. The transients of a round alternate between two parts, one per worker. Each worker owns build/run/KIT/worker-N, writes the job's .spiceinit there and runs ngspice with SPICE_USERINIT_DIR pointed at that folder.

A point fails the run, with the deck, the point and the log named, when ngspice exits non-zero, when the log holds an error line or a failed measurement, when a ``RESULT`` line is garbled, missing or repeated, and when the output has not settled within 1% of the rail at the end of an edge. No default or neighbouring value stands in.

4 Pin capacitance
=================

Each input pin is driven by an ideal ramp of 50 ps (20% to 80%) while the other inputs hold the state of the pin's first arc, and the output carries 0.5 fF, the smallest load of the tables. The charge drawn from the source between the 20% and 80% crossings of the pin voltage, divided by 0.6 VDD, is the capacitance of that edge. ``capacitance`` is the larger of the two edges.

The values measured by ``make check`` on commit 47f3551 (two cores) are listed below, in fF.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pin
     - rise_capacitance
     - fall_capacitance
     - Series route ratio (worst edge)
   * - sky130A
     - sky130_fd_sc_hd__buf_8 A
     - 5.732
     - 5.318
     - 0.014
   * - sky130A
     - sky130_fd_sc_hd__inv_1 A
     - 2.237
     - 1.838
     - 0.016
   * - sky130A
     - sky130_fd_sc_hd__nand2_1 A
     - 1.951
     - 1.845
     - 0.007
   * - sky130A
     - sky130_fd_sc_hd__nand2_1 B
     - 2.032
     - 1.785
     - 0.012
   * - ihp-sg13g2
     - sg13g2_buf_16 A
     - 15.289
     - 14.764
     - 0.061
   * - ihp-sg13g2
     - sg13g2_inv_1 A
     - 3.540
     - 3.408
     - 0.131
   * - ihp-sg13g2
     - sg13g2_nand2_1 A
     - 2.982
     - 3.261
     - 0.058
   * - ihp-sg13g2
     - sg13g2_nand2_1 B
     - 3.219
     - 3.003
     - 0.017

The pincap study (``loadmodel verify pincap``) checks every written value along a second route. The pin is driven through a 100 ohm resistor, and the resistor current is integrated between the same crossings of the pin voltage. The ratio is \|Liberty - series route\| / max(3% of the series route, 0.05 fF), and pincap_error_ratio is its worst over every pin and edge. The last column above gives each pin's ratio from that run. The method was also checked on a 10 fF capacitor in place of the cell, which gives 10 fF on both edges and both routes within 0.02 fF (unit test PincapHand).

5 NLDM tables
=============

Every combinational arc gets cell_rise, cell_fall, rise_transition and fall_transition tables indexed by input_net_transition and total_output_net_capacitance. The input is a straight ramp whose full swing lasts slew x derate / 0.6, and delays and slews are taken at the thresholds of the kit's header. One transient takes both edges of a point: a rising input, a wait for the output to settle, then a falling input.

The grid starts at 8 by 8 geometric points. The slew axis spans 5 ps to 1.5 ns. The load axis spans 0.5 fF to the load at which the slower output edge reaches 1.5 ns with a 1.5 ns input. That load is found from two sweep loads (50 fF and 500 fF) and one secant step. The midpoint of every interval along the first and last row and column is then simulated, and an index point is inserted in every interval where bilinear interpolation misses one of the four tables by more than 2.5% or 1 ps (half the arc bound), worst first, up to 12 points an axis. Index values are rounded to five significant digits and midpoints to six before they are simulated, so the written index is the simulated point.

The grids written by ``make check`` on commit 47f3551 are listed below. The last column is the worst remaining boundary midpoint as a fraction of half the arc bound.

.. list-table::
   :header-rows: 1

   * - Kit
     - Arc
     - Grid (slew x load)
     - Last load (fF)
     - Points simulated
     - Worst midpoint
   * - sky130A
     - buf_8 A to X
     - 10 x 8
     - 1137.8
     - 112
     - 0.96
   * - sky130A
     - inv_1 A to Y
     - 10 x 12
     - 142.3
     - 160
     - 1.17
   * - sky130A
     - nand2_1 A to Y
     - 11 x 12
     - 142.1
     - 174
     - 0.94
   * - sky130A
     - nand2_1 B to Y
     - 11 x 12
     - 141.3
     - 174
     - 0.92
   * - ihp-sg13g2
     - buf_16 A to X
     - 8 x 9
     - 5953.3
     - 102
     - 0.86
   * - ihp-sg13g2
     - inv_1 A to Y
     - 8 x 11
     - 366.1
     - 122
     - 0.98
   * - ihp-sg13g2
     - nand2_1 A to Y
     - 9 x 9
     - 274.2
     - 113
     - 1.00
   * - ihp-sg13g2
     - nand2_1 B to Y
     - 8 x 9
     - 273.9
     - 102
     - 0.97

The load axis of sky130_fd_sc_hd__inv_1 reached 12 points with one boundary midpoint still 1.17 times half the arc bound (about 59% of the arc bound itself). It is written all the same, because the arc bound is judged by signoff (section 8), and it is named in section 10.

6 Liberty
=========

``loadmodel characterise`` writes build/lib/KIT/CORNER/loadmodel_KIT__CORNER.lib with the kit's header attributes, operating_conditions, nom_voltage and nom_temperature from the corner, and each cell's area (from the kit's LEF), pins, function and arcs. sky130A cells carry pg_pin groups, as the kit's own library does. ``max_transition`` of an input is the last slew index and ``max_capacitance`` of an output the last load index. No power or leakage groups are written.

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

Branch lengths are drawn one from each equal part of their range, so no two branches of a tree are equal. The resistive nets must have more wire resistance than the output resistance of the kit's net driver, which a unit test takes as the slope of the written cell_rise or cell_fall table over its last load interval, divided by ln 2 (1.33 kohm for buf_8 and 0.25 kohm for buf_16 in the libraries committed at 0ce60cf).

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
==========  ======  ===============  ====  ===========  =======  ======  =====

7.4 Reading SPEF
----------------

The reader takes the subset that the project writes and that integrators deliver: the header with its units, an optional ``*NAME_MAP``, a ``*PORTS`` section (skipped), and ``*D_NET`` groups with ``*CONN``, ``*CAP`` and ``*RES``. Names from the name map are resolved, and ``*C``, ``*L`` and ``*S`` options of a connection are accepted. The tree is built breadth first from the driver, which is an instance pin of direction O or B, or a port of direction I or B.

A file is rejected, with the file and the line, node or element named, for a coupling capacitor (the reduction takes grounded trees only), an ``*R_NET`` or ``*INDUC`` section, a non-positive resistor or capacitor, an unknown unit, a garbled line or number, a missing section or header entry, a missing ``*END``, a repeated element id, net name or ``*CONN`` pin, no driver or a second one, a loop, and a floating node (one that no resistor path joins to the driver). Each of the main cases has its own file in tests/cases/bad.

The reader does not take min:typ:max triplets, ``*N`` internal-node entries in ``*CONN`` or escaped names, and rejects the first two as garbled. It does not compare the ``*D_NET`` total with the sum of the capacitors. The writer gives every value six significant digits in the file's units and the ``*D_NET`` total as the sum of the written capacitors, and every committed net round-trips through the reader and writer unchanged.

7.5 Moments
-----------

The driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 is computed in one pass from the leaves. Each subtree with moments (a1, a2, a3) is seen through its resistor R as (a1, a2 - R a1^2, a3 - 2 R a1 a2 + R^2 a1^3) and added to its parent together with the node's own capacitance. The transfer moments m1, m2 and m3 of every load pin, H(s) = 1 + m1 s + m2 s^2 + m3 s^3, take one pair of passes per order: the downstream sums of C v from the previous order, then the path sums v = v(parent) - R x (downstream sum) from the driver. The Elmore delay is -m1.

The node capacitances are the wire capacitances of the SPEF plus the pin capacitance of each load for the edge in question, read from the written Liberty of the corner: rise_capacitance for a rising net and fall_capacitance for a falling one. ``loadmodel moments NET.spef --kit KIT --corner CORNER --edge rise|fall`` prints y1 to y3, each pin's capacitance and m1 to m3, and the pin with the largest Elmore delay. It reads liberty/KIT/CORNER.lib unless ``--lib`` names another file.

The traversal is checked by unit tests against the following, each to 1e-9 relative.

.. list-table::
   :header-rows: 1

   * - Reference
     - Cases
   * - Closed forms
     - a single RC section with a pin (y1 to y3, m1 to m3); a uniform line of N equal segments with a pin at its end, as finite sums, for N = 1, 2, 10 and 100 (y1 to y3, far-end m1 and m2), and without a pin in polynomial form (y2, m1); three two-branch trees derived in the test, two of them the trees of finding 2 of the design review (y1 to y3, m1 to m3 at both leaves)
   * - Nodal solution with Eigen (sparse LDLT of the conductance matrix, repeated solves), in the tests only
     - every committed net, both edges, y1 to y3 and m1 to m3 of every pin
   * - Hand calculation
     - two segments of 100 ohm and 10 fF with a 5 fF pin give an Elmore delay of 100 x 25 fF + 100 x 15 fF = 4 ps

8 Verification
==============

``make check`` runs the unit tests, characterises both kits afresh, and runs ``signoff run`` on signoff/sky130hd.toml and signoff/sg13g2.toml, whole. The results of the run on commit 47f3551 (two cores, empty HOME, clean clone) are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - sky130hd
     - sg13g2
   * - lock
     - pass
     - pass
   * - liberty (OpenSTA and Yosys read the library)
     - open: ebufn_4 and mux2_4 not characterised yet
     - open: ebufn_2 and dfrbp_1 not characterised yet
   * - logic
     - pass, 3 cells
     - pass, 3 cells
   * - arcs (on and between grid points, against ngspice; worst as a fraction of 5% or 2 ps)
     - pass, 36 items, worst 0.54 of the bound
     - pass, 36 items, worst 0.46 of the bound
   * - reference (kit_median_error_CORNER_plain_pct, limit 25)
     - 9.721%
     - 6.386%
   * - spec pincap_error_ratio (limit 1.0)
     - 0.0162
     - 0.1306
   * - rebuilt
     - pass
     - pass
   * - faults (rise and fall capacitance exchanged)
     - caught, ratio 7.23
     - caught, ratio 3.10
   * - verdict
     - SIGNOFF OPEN
     - SIGNOFF OPEN

signoff does not read SPEF, so ``make check`` runs the project's own check, ``loadmodel verify spef``, on every committed net before the characterisation. OpenSTA reads the kit's committed typical-corner Liberty, the net's Verilog and its SPEF (sta/read_net.tcl), and the net fails on any line holding Warning or Error, on a non-zero exit, when the driver pin is reported as unannotated, and when OpenSTA's wire capacitance from report_net differs from the generator's Totals line by more than 1e-4 relative. The Totals line is the generator's own sum in farads, so the comparison catches a wrong unit or scaling in the writer. Resistance is not compared, because report_net gives none. In the run of .ci/run on commit 0fe833c all 20 nets of each kit passed with no warning, and the largest difference was 5.0e-7 relative.

The fault patch tests/faults/rise_fall_capacitance_exchanged.patch exchanges rise and fall capacitance in the Liberty writer. Its build rebuilds the command in a fresh CMake folder and reruns only the Liberty writer on the stored stage results. It is caught on sky130_fd_sc_hd__inv_1 pin A (2.237 fF rising, 1.838 fF falling) and on sg13g2_nand2_1 pin A (2.982 fF rising, 3.261 fF falling).

signoff compares pin capacitance with its own charge over the full swing only within a factor of 1.35, so the per-edge values rest on the pincap study and the hand check of section 4. The kit tables' histograms per arc class are not built yet.

9 Run time
==========

The stage times below were read from the stamps that ``make check`` prints, in the run on commit 47f3551 on a clean clone, held to two cores with ``taskset -c 0,1``. The estimates are those of loadmodel-bench architecture, section 10 (Budgets).

.. list-table::
   :header-rows: 1

   * - Stage
     - Measured
     - Estimate
   * - C++ build and unit tests
     - 51 s build, 1 s unit tests
     - 4 min
   * - Pin capacitance, NLDM with refinement, typical corner, both kits
     - 1 min 51 s
     - 11.5 min (7.5 sky130A, 4 ihp-sg13g2)
   * - signoff run, sky130hd, with its fault
     - 57 s
     - 5 min
   * - signoff run, sg13g2, with its fault
     - 47 s
     - 5 min
   * - .ci/run in all
     - 4 min 26 s
     - 40 min

The run of .ci/run on commit 0fe833c (clean clone, empty HOME, no core limit) took about 8 minutes in all: 2 min 01 s to build, 2 s of unit tests, 4 s for OpenSTA to read the 40 committed nets, 3 min 06 s of characterisation, 90 s for sky130hd and 77 s for sg13g2.

A second run of .ci/run, on commit 9e6f82f under the same conditions, took 5 min 47 s in all, with 2 min 38 s of characterisation, 71 s for sky130hd and 59 s for sg13g2. In both runs each kit needed 8 decks, so 8 model loads, with 178 transients for sky130A and 126 for ihp-sg13g2. Each transient carries one point of every arc that has one left.

10 Parts not built yet
======================

signoff/pending holds, each with its reason, every cell, corner, part and fault of the requirements that is not built yet, and ``make check`` prints it after the verdicts. The slow and fast corners stand there with a reason that starts with ``tool:``, because signoff 1.6c asks for such a row but reports that nothing fails under it. signoff/check_pending holds those rows instead: a corner row must go once that corner's Liberty is committed, and no row may name a spec item.
