# loadmodel-bench

loadmodel-bench characterises the load models that an SRAM or I/O macro ships for its output drivers, for the sky130A and ihp-sg13g2 kits side by side. Every figure comes from the project's own ngspice runs on the kits' transistor netlists. The first release writes NLDM Liberty (cell_rise, cell_fall, rise_transition, fall_transition) and per-edge pin capacitance over the input slew (rise_capacitance and fall_capacitance at a reference slew, their ranges and the receiver_capacitance1 tables) at the typical corner of each kit, for buffers, the three-state drivers with their three_state_enable and three_state_disable arcs and the capacitance of Z with the driver off, sky130_fd_sc_hd__mux2_4, and the flip-flop sg13g2_dfrbp_1 with its ff group, CLK to Q and Q_N, clear and preset arcs and its setup, hold, recovery, removal and min_pulse_width tables. The datasheet is doc/design.rst.

## Fresh machine

Two commands do all set-up on a fresh Debian machine with the kits in `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make watch` | installs the Debian packages it needs, builds, and characterises the default sample (every built cell at every built corner); it prints where each Liberty file went |
| `make check` | the test command: unit tests, a fresh characterisation, `signoff run` on both kits, the verdicts and the pending list |

`make library` characterises every built cell at every built corner and copies the result to liberty/KIT/CORNER.lib, which is committed. `make nets` writes the tuning and unseen RC trees of tests/cases/nets, `loadmodel nets --prefix drawSEED_` writes a review draw, and `loadmodel moments NET.spef --kit KIT --corner CORNER --edge rise` prints a net's admittance and transfer moments. `loadmodel reduce NET.spef --kit KIT --corner CORNER` prints each net's pi model, its two-section ladder and the H'(s) of every load pin, and writes the H'(s) subcircuits for ngspice and the net as reduced SPEF (`*R_NET`) under build/reduce. `loadmodel ceff NET.spef --kit KIT --corner CORNER` iterates the effective capacitance of every driver arc of the kit on the nets, with the cell itself driving the two-section ladder of each net (the pi where the ladder is rejected), the pi point reported beside it, and compares the driver delay with the cell driving the full tree; `--csv FILE` writes the rows, and the converged rows within the bound go to build/stage/KIT/CORNER/ceff.toml. `loadmodel verify nets --kit KIT --corner CORNER` does the same on the unseen nets and the draws set (the failing nets of each review's draw) as signoff's nets bench, and also plays back the two-section ladder (the pi where the ladder is rejected) with the H'(s) of every load pin, driven by the cell itself, against the full tree at every receiver pin (far-end delay and slew, and wire delay from the cell output). Every row whose far end misses is traced by two more full-tree points, with the receivers as their written linear capacitance and as their two-part receiver capacitance, into a reduction part and a receiver part. `--nets DIR`, repeatable, runs any folder of single-net SPEF files the same way, so an integrator's extracted nets can be tried, and `--histograms DIR` writes the bound-ratio histograms per net shape as text tables and gnuplot PNGs. `loadmodel constraints --kit KIT --corner CORNER` runs the constraint searches of every flip-flop alone (bisection on the offset, one round of every search per deck) and stores them for `loadmodel liberty`, and `loadmodel verify constraints --kit KIT --corner CORNER --lib FILE` sweeps the offset in 1 ps steps over 20 ps about the written value at the middle point of every constraint table and edge and prints constraint_error_ps; with `--corners` it searches the corners of every table again in a deck of its own, with the stored and old levels settled 3 ns before the searched edges, and prints constraint_corner_ratio. `loadmodel verify disable --kit KIT --corner CORNER --lib FILE` simulates every three_state_disable table of a Liberty file again at its middle slew and between that and the next, with the current out of Z taken from the cell's other ports, and prints disable_delay_ratio. `loadmodel verify sequential --kit KIT --corner CORNER --lib FILE` runs every rising_edge, clear and preset arc of a Liberty file again at a 0.5 ps largest step, at the last slew with the first load and between the last two slews and first two loads, and prints sequential_arc_ratio. The watch itself (shipped against candidate configuration) is not built yet, so `make watch` runs the characterisation in its place.

## Tools

The project needs ngspice 45, OpenSTA (`sta`, which reads every SPEF the project writes), the kits in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. signoff judges the written Liberty (reading by OpenSTA and Yosys, arcs against fresh ngspice runs, the median against the kits' tables) and runs the project's own studies as benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which `make check` prints.

The Debian packages are cmake, g++, ccache, libeigen3-dev, libgtest-dev, libssl-dev, libtomlplusplus-dev, libcli11-dev, gnuplot-nox (for the histogram PNGs) and python3 (for a test script). Every build compiles through ccache, whose cache stays in the user's cache folder (`~/.cache/ccache` unless `CCACHE_DIR` says otherwise), so the copies that signoff builds for its faults reuse the objects of the main build. Code is never compiled with -march=native.

## Liberty

The written libraries hold timing and pin capacitance only. No power or leakage groups are written. Units, thresholds and slew_derate_from_library are read from the kit's shipped Liberty headers, which must agree across the kit's files. No table or capacitance is taken from a shipped library.

| Kit | Corner | Committed library |
|---|---|---|
| sky130A | tt_025C_1v80 | liberty/sky130A/tt_025C_1v80.lib |
| ihp-sg13g2 | typ_1p20V_25C | liberty/ihp-sg13g2/typ_1p20V_25C.lib |
