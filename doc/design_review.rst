.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the design reviews and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

Before design work, the document loadmodel-bench architecture was given, with the requirements only, to readers who had no part in it. Findings 13 to 16 came later, from a review that measured the project as built, on routed nets, on a fresh draw of nets and on two cores, findings 17 and 18 from the review after the pin capacitance, on a draw with seed 7373 and on routed nets, and findings 19 to 21 from one reader at the same review, who worked the flip-flop's constraint searches through the document loadmodel-bench architecture. Each finding below has a failing case, a severity, the fix taken and the test or run that covers it. A finding whose part is not built yet names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sg13g2_buf_16 into a 1 mm line: the Ceff waveform's driver slew was 49% to 59% low, so H'(s) fed from it missed the far-end delay by 6% to 10% and the slew by 17% to 36%.
     - high
     - The far-end figures come from a playback point in which the cell drives the pi network and H'(s) senses its output. Driver slew from Ceff is reported, not gated.
     - The nets bench rows far_delay_ratio, far_slew_ratio and wire_delay_ratio on the unseen and draws nets of both kits, taken at the round-0 model point, where the cell drives the two-section ladder of finding 14 itself (the pi where the ladder is rejected) and each load pin's H'(s) senses its output (datasheet, section 10). The driver slew of that point and of the full tree is printed with no bound, and no slew of a Ceff run is used. In the .ci/run on commit 670e2f3 (datasheet, section 10.4) the worst far-end delay ratio counted was 0.481 (sky130A) and 0.152 (ihp-sg13g2), and the worst far-end slew ratio counted 0.998 and 0.926, with the rows that miss listed with their measured traces (finding 17).
   * - 2
     - Trunk with a heavy branch: at the short leaf a2 < 0, and a first-order stand-in missed the delay by 54%.
     - high
     - Two poles and one zero matched to m1, m2 and m3, the all-pole fit as second try, and no first-order stand-in.
     - The fit's unit tests, among them the short leaf of this tree, where m1^2 - m2 < 0 and the form with a zero stands; the AC check of every realised subcircuit in ``make check``; and the ideal-ramp playback of the three review trees (datasheet, section 8.5). There every pin is within 0.19 of the bound except the short pin of review_3 (delay ratio 2.81 and slew ratio 6.29 at 10 ps), which stands on signoff/pending. Played back with the cells on every driver of each kit (datasheet, section 10.6), the short pins of the review trees miss again (far-end slew ratio up to 7.15), so the rows stay.
   * - 3
     - sg13g2_inv_1 pin A: charge over the full swing is the same on both edges, so the rise and fall exchange fault had no pin to be caught on, and the 63% time-constant cross-check failed on a clean design.
     - high
     - Capacitance per edge is the charge between the 20% and 80% crossings over 0.6 VDD. The second route drives the pin through 100 ohm and integrates the resistor current between the same crossings, within 3% or 0.05 fF.
     - The pincap bench and its spec row on both kits, the hand check on a 10 fF capacitor (PincapHand test), and the rise and fall exchange fault on sg13g2_nand2_1 pin A.
   * - 4
     - sky130_fd_sc_hd__buf_8 into a 1 mm line: C1 and C2 written in the wrong ``*C2_R1_C1`` slots moved OpenSTA's arrival from 254.6 ps to 299.6 ps.
     - high
     - The slot mapping is stated, and the ``*R_NET`` delay on the far_heavy net must lie within 2% of the ``*D_NET`` delay.
     - ``loadmodel verify reduced`` in ``make check`` holds the rising driver delay of every committed net, far_heavy included, within 2%. In the run of the datasheet, section 8.4, all 40 nets agreed within 0.0001%, and with the slots exchanged in a scratch copy the far_heavy nets moved by 46% to 175% and failed. The falling edge is row 1 of section 3.
   * - 5
     - sg13g2_ebufn_2 disable delay with a 10 kohm pull grew as 0.105 x R x C_load, where the kits' tables are flat in load.
     - high
     - The delay is taken where the current delivered through Z falls to 10% of its value before the edge, with a 100 kohm pull. Second review case 1 below changed the criterion again, to a held Z.
     - The disable bench of both kits (datasheet, section 5.4), which simulates every written disable table again at one grid point and one between points, and the hand check DisableHand.LinearTurnOffOnBothEdgesAndLoads, where the delay is the same with 0.5 fF and 19 fF on Z.
   * - 6
     - One deck per arc and edge needs about 380 sky130A model loads, which brought CI to about 65 minutes.
     - high
     - Decks are batched by kit, corner and stage, each split in two for the two workers. CI characterises every built cell at the typical corner afresh, and a rebuilt entry compares it with the committed Liberty.
     - The stage times and the CI time in the datasheet, section 12.
   * - 7
     - A spec row added to the locked limits file makes the project copy unequal to the lock.
     - medium
     - The rows live in signoff/sky130hd.toml and signoff/sg13g2.toml. The locked files keep the kind, kit, corners and arc bounds.
     - The lock item of every signoff run.
   * - 8
     - A corner the kit does not ship (150 C, -55 C, or 1.70 V) stopped the watch, because the header was read from that corner's shipped file.
     - medium
     - The header is read once per kit from every shipped file, which must agree. VDD and temperature come from the corner.
     - The Writer.UnshippedCornersTakeTheirOwnConditions test at -55 C, 150 C and 1.70 V, and the header reader tests.
   * - 9
     - A sky130A deck run in a folder still holding the ihp-sg13g2 .spiceinit logged eight OSDI load errors.
     - low
     - One run folder per kit and worker, and a .spiceinit written by every job.
     - The PoolTest that runs a sky130A and an ihp-sg13g2 job through the same pool and finds each kit's .spiceinit only in its own folders.
   * - 10
     - The first line of ``ngspice -v`` is only asterisks, the same for every version.
     - low
     - The cache key takes the line that contains ``ngspice-`` and fails if none does.
     - Not built yet (loadmodel:cache).
   * - 11
     - A 1 kohm, 150 fF line at a 100 ps input: the first plan's loop, which copied the Ceff run's waveform onto a separate pi, converged 24% low in Ceff and 12.8% low in driver delay, and did not converge on a far-heavy net.
     - high
     - The charge is sensed with the cell itself driving the reduced model, the pi at first and the two-section ladder of finding 14 since, and Ceff_k+1 = Ceff_k x Q_model / Q_k. The driver delay is that of the last Ceff run simulated, so a loop cut after its first step reports the delay at C1 + C2.
     - The nets bench rows driver_delay_ratio, unconverged and measurement_faults on the unseen nets of both kits, the hand checks of the datasheet, section 9.5, and the fault ceff_one_step. In the .ci/run on commit 6e2d8e8 every loop of both kits converged in two rounds, and the fault was caught (datasheet, section 9.6).
   * - 12
     - A 4 kohm, 200 fF line at a 20 ps input: buf_8 driving the pi itself was 5.5% slower than the full tree, so no Ceff on that pi can meet 5%.
     - medium
     - None in the pi, which matches three moments. The two-section ladder of finding 14 now drives the loop, and the pi point is still reported beside it. A row that misses is left out of ceff.toml and stands on signoff/pending by name with its ratio and its trace, and the unseen set is not changed.
     - The nets bench, which prints the pi point's and the ladder point's own delays beside the Ceff delay, and PlaybackHand.LadderHoldsTheDriverDelayOfAResistiveLine on a line of these values behind an ideal ramp. In the .ci/run on commit 6e2d8e8 five rows of each kit missed, all on the resistive unseen nets with the strongest drivers, where the pi point itself was 4% to 12% off the full tree, and they stood on signoff/pending with their ratios until the ladder drove the loop.
   * - 13
     - A routed ihp-sg13g2 net with 16 inv_1 receivers, driven by sg13g2_ebufn_2: the pin capacitance of the 20% to 80% window (3.540 fF) overstated the delay-matched value (2.984 fF), and 36 of 108 rows on six such nets missed the bound.
     - high
     - Pin capacitance becomes the charge to the pin's 50% crossing over 0.5 VDD, over the slew axis, written as rise_capacitance and fall_capacitance at a reference slew of 294 ps, their ranges and the receiver_capacitance1 tables. The nets benches take each receiver at the slew expected at its pin, and a many_load net shape joins both committed sets (datasheet, sections 4, 7.2 and 9).
     - The delay-matched check in ``loadmodel verify pincap`` (spec row pincap_delay_matched_ratio on both kits: 16 transistor-level inv_1 receivers behind sg13g2_ebufn_2 give 2.959 fF rising against 2.950 fF written at the net's slew, and 0.505 of the limit behind sky130_fd_sc_hd__ebufn_4), the pincap study on every table entry, and the nets bench on the unseen many_load nets, whose driver delays hold on both kits (datasheet, sections 4.3 and 10.4). The unit tests PincapValues.*, PincapHand.*, PinSlews.*, DelayMatch*.* and the writer and reader tests cover the measurement, the slew estimate and the Liberty groups.
   * - 14
     - A fresh draw of nets gave four more Ceff misses of the resistive_2 class (ratios 1.80, 1.65, 1.41 and 1.22), where the cell driving the pi lets 66.8 fC out by its 50% point against 42.1 fC into the full tree.
     - high
     - The cell driving a two-section ladder fitted to y1 to y5 gives Q_model of the Ceff loop and is the point whose output the H'(s) of every load pin senses in the playback. Where the ladder is rejected at a net, edge and slew, the pi stands in with the reason. The pi stays the written model of the reduced SPEF, and its point is still simulated in round 0 and reported beside the ladder point, so a miss is traced to the reduced model or to Ceff (datasheet, sections 8.6, 9 and 10).
     - The unit tests Ladder.* (the fit, its hand calculation, the five-moment match on every committed net, the degeneracy limit and every rejection), the moments tests of y4 and y5 in closed form and against the nodal solution, PlaybackHand.TwoSectionLadderIsTheModelPoint, PlaybackHand.LadderHoldsTheDriverDelayOfAResistiveLine (the ladder within 3% of the driver delay where the pi is 31% slow) and CeffBench.MissTracedJustEitherSideOfTheModelBound, and the nets benches on the unseen nets of both kits (datasheet, section 9.6). The rows loadmodel:ladder and the ten loadmodel:ceff rows of the resistive nets are gone from signoff/pending, so those rows fail the bench if they miss again. In the .ci/run on commit b10d903 the ladder was accepted on every row, all ten rows held (worst 0.574, sky130A resistive_2, buf_8 rising at 20 ps, where it was 1.216), and driver_delay_ratio over every row was 0.666 (sky130A) and 0.457 (ihp-sg13g2), against 2.274 and 2.302 with the pi. The ladder point was within 1.52% of the full tree on every row. The four resistive rows of a draw with seed 7373 that missed with the pi (1.463, 1.082, 1.649 and 1.285) held with the ladder (datasheet, section 9.6). The draw of this finding was not kept, so its four rows were not run again.
   * - 15
     - A routed flow's SPEF writes ``*CAP`` entries of 0 fF at pin nodes, and the reader refused five of six such nets as holding a non-positive capacitor.
     - medium
     - A grounded capacitor of zero is read. A negative capacitor, a resistor of zero or less and a coupling capacitor are still refused with the element named (datasheet, section 7.4).
     - The unit tests SpefZeroCapacitor.* on tests/cases/spef/zero_capacitor.spef (read, tree, moments and pi fit, round trip, a floating node with a zero capacitor), SpefLimits.ZeroCapacitorIsRead, SpefLimits.NegativeCapacitorsThrowNamingElementAndNode (-1 fF down to -1e-300 fF), SpefLimits.ZeroAndNegativeResistorsThrowNamingTheElement, SpefLimits.CouplingCapacitorIsRefusedWithTheReason, and the bad cases negative_capacitor_1ff.spef and zero_resistor.spef.
   * - 16
     - .ci/run on two cores took 29 min 30 s at the review, 13 min 50 s of it in the five faults, each of which configured CMake afresh and built the unit tests or loadmodel twice, and the sg13g2 spec stage outlasted the sky130hd one because the flip-flop's falling points waited up to 18.4 ns for the net to settle.
     - high
     - Every build compiles through ccache with paths relative to its own source folder, so a fault's copy recompiles only what its patch touches. The flip-flop's falling points start from a load held at VDD through switches (datasheet, section 9.1). A fixed CI sample is budgeted for the remaining requirements (datasheet, section 12).
     - The .ci/run on commit 6990076, on a clean clone with an empty HOME held to two cores, took 21 min 04 s against 46 min 57 s for commit 610be94 under the same conditions: the five faults 261 s against 1358 s, with 338 of 341 compiles of the fault builds served by ccache, and the ihp-sg13g2 nets bench 255 s against 676 s, its longest transient 6.2 ns against 18.4 ns (datasheet, section 12). The held start was compared with the old wait on the tuning nets, where every falling row agreed within 0.078% of its full-tree delay (datasheet, section 9.1), and the unit tests CeffHold.* check the switches, their control and the start that no longer depends on the net. The budget for the remaining requirements is section 12.1 of the datasheet.
   * - 17
     - A routed ihp-sg13g2 net with 16 sg13g2_inv_1 on 26 fF of wire, sg13g2_buf_16 rising at 20 ps: the driver delay held, but the far-end slew at the worst pin was 33.0 ps with linear receivers against 51.0 ps with transistor-level ones (7.07 times the bound). At the review, on commit b40e2a1, the draw with seed 7373 missed on 42 (sky130A) and 234 (ihp-sg13g2) of 990 far-end pin rows, where the committed unseen set had shown 4 on ihp-sg13g2, and each listed row carried a trace written by reasoning. Run again on 233de45, after the three-state drivers had their own Liberty and their receivers the slews expected behind them, the same draw missed on 265 and 237 pin rows (datasheet, section 7.3).
     - high
     - None in a receiver model that Liberty can hold. Every net, driver arc, edge and slew on which a far-end figure misses gets two more full-tree points in a trace deck, the receivers as their written linear capacitance and as receiver_capacitance1 switched to receiver_capacitance2 at each pin's own 50% crossing. The error is split at the two-part point, which is the circuit the model point reduces, into a reduction part and a receiver part, and the row is traced to the larger. The rows stand on signoff/pending per net, driver arc, edge and slew, with the pins that miss, the worst ratio of each figure and the measured trace (datasheet, section 10.7).
     - The hand checks TraceHand.* (ports give the reference at the linear point within 0.01 ps, each trace point takes the capacitance of its own edge and slew, equal tables give the linear point at the two-part point within 0.01 ps, the two-part element behind one resistor takes R C1 ln 2 and R C2 ln 2.5 within 1% on both edges, and a row made to miss through the whole pass), Trace.* (the trace pick with unequal parts in both orders, the listing just below and just past 1.0, the pending comparison on a row that newly misses and on a listed row that now holds, a missing or garbled trace result), and the nets benches on the unseen and draws sets. In the .ci/run on commit 670e2f3, 26 rows on 356 pins (sky130A) and 34 rows on 307 pins (ihp-sg13g2) missed, every one traced to the receivers, with reduction parts of at most 0.528. Over the traced rows the two-part point reached far-end slew ratios of 1.509 and 2.310 where the linear point reached 3.354 and 6.045 (datasheet, section 10.4). The hand check that the second part leaves the pin's 50% crossing in place misses by 0.088 ps at a 1 ps step and stands on signoff/pending.
   * - 18
     - A draw net with twelve missing pins joining the unseen set, and staying until it passes, would be tuned on, since making it pass needs a change chosen from its own results. Dropping the draw's passing nets also chose the set by outcome.
     - high
     - The draw's failing nets form a third set, tests/cases/nets/draws/KIT, named after their seed and written by ``loadmodel nets --prefix drawSEED_`` with the command line in each header. The nets bench runs it beside the unseen set, its rows count in the figures, its misses stand on signoff/pending, and work on it is allowed. The unseen set is not changed (datasheet, section 7.3).
     - Nets.DrawsSetRegeneratesExactly, which regenerates every file of the set from the seed and shape of its name, and the nets bench of both signoff configurations on the draws set. The seed 7373 draw, run on commit 233de45, left three nets of sky130A and four of ihp-sg13g2 with a far-end miss, and no Ceff miss. In the .ci/run on commit 670e2f3 their 18 rows (sky130A) and 24 rows (ihp-sg13g2) on signoff/pending are the misses of those nets.
   * - 19
     - A hold search for D falling at the 1.5 ns clock slew: near the boundary the old 1 reaches Q and crosses 90% on time, then the master resolves to the new 0 and Q falls back, so a test by crossing counts a failing point as working and writes a hold that is too small. On a failing point of a setup search Q never crosses, and a failed measurement stops the deck.
     - high
     - Q is judged by its voltage at fixed times and never by a crossing: past its threshold at 1.1 times the reference clock-to-Q delay after the capturing edge, and within 10% of its rail at a stop time 0.5 ns after the later of that and the constrained edge. Removal is judged by Q staying within 10% of its rail over the whole window. The deck measures only ``find`` and ``min``/``max`` on a search point, which cannot fail (datasheet, section 5.5).
     - ConstraintJudge.RiseThatFallsBackFails and LateAtPushOutFails (a point that flips on time and falls back, or is late, fails), ConstraintJudge.StayWithinRail and SampleNotFiniteThrows, and the constraint bench ``loadmodel verify constraints``, which sweeps the offset in 1 ps steps about every written table's middle point.
   * - 20
     - Hold closing between -3 ps (fails) and -2 ps (works): -2 ps is written, and signoff's point 30% short (-2.6 ps) lies inside the bracket, never simulated. At a written 0 the short check cannot pass.
     - medium
     - The bracket closes to 0.1 of its working end, or 1 ps where that is smaller, with a floor of 0.05 ps, within 18 rounds. After the searches every table point is simulated 30% short of its written value on the failing side, and a point where the cell still works there is listed under a 'tool:' row with both values.
     - ConstraintSearch.BracketJustInsideRelative, BracketJustPastRelative, BracketJustInsideAbsolute, BracketJustPastAbsolute, FloorNearZero, ClosesAtRoundLimit, StoppedByRoundLimit, NegativeHold, HoldOfZero and ShortOffsetOfMinusTwo, and the short deck of every characterisation.
   * - 21
     - A 2 ns pulse at a 1.5 ns slew: each ramp lasts 2.5 ns, so a pulse of 2 ns between its 50% crossings peaks at 0.8 VDD, a single PWL for it runs backwards in time, and a search from -2 ns starts at a negative width.
     - medium
     - Widths run from 0.05 ps to slew / 0.6 + 2 ns. Each pulse is the sum of a rising and a falling ramp of the table's slew, so a short pulse is a lower pulse, and the reference pulse holds its level 2 ns after its first ramp ends.
     - The pulse waveform tests (a width below the ramp peaks at width over ramp times VDD, times never run backwards) and the pulse width rows of the constraint bench.
   * - 22
     - sg13g2_dfrbp_1 at a 1.5 ns slew: transitions 15% to 18% slow against a 0.5 ps step, because the step followed the input ramp (10 ps).
     - high
     - Flip-flop steps follow their output edge alone.
     - The sequential bench (sequential_arc_ratio).
   * - 23
     - sg13g2_dfrbp_1 hold rise at 5 ps on both pins: 2.15 ps pessimistic, because D took its old level 0.25 ns before the searched edges.
     - high
     - Searched edges start 3 ns after the prelude.
     - The corner bench (constraint_corner_ratio).

2 Second review
===============

A second reading of the architecture and the requirements found four more cases. None was simulated by its readers. They are entered here as they stand against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sg13g2_ebufn_2 disable into 0.5 fF with 100 kohm to ground: the cell's own off capacitance at Z keeps discharging through the sense source after turn-off, so the 10% current point comes about 1.2 ns late, and the error depends on load.
     - high
     - Z is held by an ideal source 0.2 VDD inside the driven rail and the fall of that source's current to 10% of its value before the edge is timed, so neither the pin's own capacitance nor the load supplies current, and the table is written over the input slew alone. The offset is 0.2 VDD, not less, because the enable pin's coupled current made the 1 to Z delay of sg13g2_ebufn_2 jump between neighbouring slews at 0.05 and 0.1 VDD (datasheet, section 5.3). The disable bench simulates the same criterion by another route, with the current out of Z summed from the cell's other ports.
     - Unit tests DisableHand.LinearTurnOffOnBothEdgesAndLoads and DisableHand.BenchRouteOnBothEdges: made-up cells whose drive falls linearly with TE_B give 0.4 of the full ramp on both edges, on both routes and with 0.5 fF or 19 fF of off capacitance on Z, within 1%. The spec row disable_delay_ratio of both signoff configurations, and the fault disable_edges_exchanged (datasheet, sections 5.4 and 11).
   * - 2
     - A landing that breaks the delay threshold only away from the typical VDD passes CI, because the slow and fast files are committed and never rebuilt.
     - high
     - CI rebuilds a fixed sample at the slow and fast corners with rebuilt entries, once those corners are built.
     - Not built yet (loadmodel:slow_fast_sample). Today neither corner has a Liberty.
   * - 3
     - A deck whose points change only parameters must instantiate every cell and net, so each transient solves all of them.
     - medium
     - The NLDM and pin capacitance decks give every arc and pin its own source and load, and each transient takes one point of every instance. The playback decks must follow the same rule.
     - The NLDM, pincap and Ceff decks as built. The Ceff decks give every net, driver arc, edge and point kind its own instance and sources, and each transient takes one slew of every instance (datasheet, section 9.3). Measured, such a transient costs more than its points alone, so the Ceff decks are cut into parts of at most 24 instances (section 3, row 3). In the .ci/run on commit 6e2d8e8 the signoff spec checks that hold the nets benches took 279 s (sky130hd) and 517 s (sg13g2), and the whole run 30 minutes (datasheet, section 12). The playback adds no deck, because its H'(s) subcircuits sit in the round-0 pi instances and its pins are measured in the same transients (datasheet, section 10.1).
   * - 4
     - sg13g2_dfrbp_1 with 150 ps of cell delay and 6 ps of wire: the far-end bound of 5% of the total passes a useless H'(s).
     - high
     - A row holds the delay from the cell output's 50% crossing to the load pin's 50% crossing to 5% or 2 ps against the full tree, beside the existing row.
     - The nets bench row wire_delay_ratio on the unseen nets of both kits (datasheet, section 10). On unseen branched_tree_2 of ihp-sg13g2, sg13g2_dfrbp_1 rising at 500 ps, the far-end bound at load_2/B is 31.0 ps against a wire delay of 10.2 ps, and the wire row holds the model to a ratio of 0.34. The worst wire ratio was 0.961 on sky130A and 0.652 on ihp-sg13g2.

3 Found while building
======================

The cases below came up while the reduction, the Ceff loop, the playback and the pin capacitance over the slew axis were built and measured. They change what the architecture expects of OpenSTA, of the first-order test, of the deck batching, of ngspice's charge measurement and of a linear receiver. Rows 3 and 4 come from scratch decks run on this machine while the Ceff decks were built, row 5 from scratch decks built from round-0 playback decks of both kits, and row 7 from a scratch circuit; those decks are not committed. Row 6 was first seen on the unseen nets, which is recorded with its figures in the datasheet, section 10.4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA 3.1.0 reading any committed net as ``*R_NET``: its reader keeps the one pi model under the rising edge, so the falling driver delay is timed with the pin capacitance alone and comes out 11% to 69% low against the ``*D_NET``. The timed paths, which read the reduced SPEF on both launch edges, would miss on every falling stage.
     - high
     - None in the file, which has one pi per net. The rising edge is held within 2%, the falling edge is printed, and the case stands on signoff/pending (loadmodel:reduced_spef:fall_edge). The timed paths must take falling edges from the ``*D_NET``.
     - ``loadmodel verify reduced`` in ``make check``, which prints both edges of every net (datasheet, section 8.4).
   * - 2
     - A single RC section: the first-order test written as m2 = m1^2 and m3 = -m1^3 counts m1 as the Elmore delay. With the project's m1 = -Elmore the section has m3 = m1^3, so it failed the test, fell to the second-order fits (m1^2 - m2 = 0) and got no model.
     - medium
     - The test is m2 = m1^2 and m3 = m1^3 within 1e-9, with m1 = -Elmore.
     - The single-section hand check and the tests just past the 1e-9 match on m2 and on m3.
   * - 3
     - One Ceff deck of 90 instances a transient (half of sky130A's round 0): a 3 ns transient of 90 buf_8 instances with edges spread over 90 ps took 89 s of analysis, against 1.7 s for 10 and 12.2 s for 30, because every instance is solved at the time points of every other instance's edges.
     - medium
     - The cases of a round are sorted by the time their points need and cut into decks of at most 24 instances, still one point of every instance per transient.
     - The run times of the nets bench (datasheet, section 12).
   * - 4
     - ngspice's ``meas integ`` of a current from one threshold crossing to another: at a 20 ps step it gave 0.4% more charge than a 1 kohm and 100 fF circuit holds. The Ceff loop needs its charges to better than its 0.1% limit.
     - medium
     - The Ceff decks integrate the sense current on a 1 pF capacitor and read its voltage at the crossings. The pin capacitance decks do the same since the charge runs to the pin's own 50% crossing.
     - The hand checks of the datasheet, sections 4 and 9.5 (PincapHand: a 10 fF capacitor gives 10 fF on both edges, both routes and two slews within 0.02 fF).
   * - 5
     - A short wire into a sky130_fd_sc_hd__inv_1 receiver on a rising edge: the full tree's wire delay is about 2.4 ps longer than that of the pi and H'(s) point on the sky130A tuning net near_heavy_1 (wire ratio 1.09), because inv_1 switches just below its own 50% point and its incremental input capacitance peaks at about 5 fF there, where the written rise_capacitance is 2.237 fF. With a linear capacitor of the written value in place of the receiver, the full tree agreed with the model within 0.001 ps. On the ihp-sg13g2 tuning net near_heavy_1 with sg13g2_ebufn_2, whose output slew is 1.6 ns to 2.4 ns, sg13g2_inv_1 peaks at 10 fF to 11 fF at its crossing on both edges (written 3.5 fF) and the wire delay is about 3 ps long (ratio up to 1.64).
     - medium
     - None in this release. Twelve pin rows of each kit's tuning nets miss the wire delay bound, and the unseen nets hold at 0.961 (sky130A) and 0.652 (ihp-sg13g2). A linear pin capacitance cannot give both the charge a driver sees and the incremental capacitance at the pin's crossing.
     - The wire_delay_ratio row of the nets bench, and the tuning runs of the datasheet, section 10.6.
   * - 6
     - The first part of the receiver's charge alone, as a linear capacitor, on the unseen many_load nets: the driver delay held, but the pi point's output slew was up to 13% fast on sky130A and 30% fast on ihp-sg13g2 against the full tree, because each receiver switches after its own 50% crossing and draws more charge there (sg13g2_inv_1 A: 2.92 fF up to 50% and 5.88 fF from 50% to 80% at 294 ps). 413 and 371 far-end pin rows missed the slew bound, worst ratios 2.61 and 5.99.
     - high
     - The second part is measured as well and written as receiver_capacitance2, and the model point switches it in at its far node's 50% crossing (C2 of the pi, C3 of the ladder) through a behavioural source (datasheet, sections 4 and 10). The misses fell to 53 and 4 rows.
     - The far_slew_ratio row of the nets bench on the unseen many_load nets, and PlaybackHand.LateCapacitanceActsInEveryTransient.
   * - 7
     - ngspice-45's ``ddt()`` in a B source: the switched capacitor acted in the first transient of a deck and not in the later ones, with or without an ``alter`` between them (a 1 kohm, 100 fF scratch circuit with 100 fF switched in gave a 237 ps slew, then 144 ps, the value without it).
     - high
     - The slope is taken from the current of a 1 fF capacitor driven by a copy of the node.
     - PlaybackHand.LateCapacitanceActsInEveryTransient, which a scratch copy built with ``ddt()`` failed by 17% on its second transient.
   * - 8
     - OpenSTA 3.1.0 with rise_capacitance_range in the Liberty: it adds the greatest value of the range to a ``*D_NET`` in max analysis, not rise_capacitance, so a reduced SPEF fitted with rise_capacitance no longer matched its ``*D_NET`` exactly (0.036% on sky130A far_heavy_1, more on nets where pins carry the load).
     - medium
     - The reduced SPEF takes the greatest value of each load's rise_capacitance_range (datasheet, section 8.4).
     - ``loadmodel verify reduced`` in ``make check`` and ReducedCheck.CommittedFarHeavyNetPasses (0.0009%).
