Second review cases on ks_xor2_1
================================

Design under test
-----------------

ks_xor2_1 is the dual-rail RPL XOR2 and XNOR2. Four 0.60 um nMOS pass devices, gated by B and B_N, steer A or A_N onto Y and Y_N, and a cross-coupled pair of 0.40 um pMOS restores the pair to VDD. A and A_N are pass inputs, B and B_N are gate inputs, and Y and Y_N are pass outputs. With A high, B falling makes Y rise, and the rising rail reaches the top of its swing only through the REGEN pMOS, which turns on when the other rail falls.

This report gives the simulations behind cases S3 and S4 of the second review. The design review table lists all the findings and where each one waits.

How the figures were made
-------------------------

All figures come from one run of::

    python3 studies/review_cases.py

on the ks_xor2_1 schematic, not on an extracted netlist, so no wiring or junction capacitance from a layout is included. The script converts the schematic's devices into instances of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits and loads the models with ``.lib cornerMOSlv.lib``. It writes one deck per case and corner, each in its own folder under ``build/studies/review_cases/`` with the kit's ``.spiceinit``, and runs them with ngspice 45 in batch mode, one thread each and two at a time. The whole run of five decks takes about 7 s of wall time on this machine.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
   * - typ_1p20V_27C
     - mos_tt
     - 1.20 V
     - 27 C
   * - slow_1p08V_m40C
     - mos_ss
     - 1.08 V
     - -40 C

Every input edge is a straight ramp of 50 ps from 0% to 100%, and both rails of a pair ramp together. Delays are taken between 50% crossings. Before any figure is printed, the script measures an RC low-pass (10 kOhm, 10 fF) driven by the same ramp with the same measure statements and compares it with the hand calculation. The run gave 70.36 ps against 70.35 ps and 12.000 fC against 12.000 fC, inside the 1% that the script allows. A failed measure, a missing model file, a non-zero ngspice exit or an unparsed result stops the script with a non-zero exit.

Case 4, load on the other rail
------------------------------

A is held high and A_N low by ideal sources, and B and B_N switch. One copy of the cell has 3 fF on both rails. A second has 3 fF on Y and 40 fF on Y_N, and a third has the loads swapped. Each rail's delay is read on the light copy and on the copy whose other rail is heavy. The cell is symmetric, so the other side state (A low) gives the same edges with B's direction reversed, and it was not run.

.. list-table:: Delay from B to the output rail, own rail at 3 fF
   :header-rows: 1

   * - corner
     - rail and edge
     - other rail 3 fF
     - other rail 40 fF
     - ratio
   * - typ_1p20V_27C
     - Y rise, 50%
     - 56.7 ps
     - 129.5 ps
     - 2.29
   * - typ_1p20V_27C
     - Y rise, 90%
     - 106.5 ps
     - 257.6 ps
     - 2.42
   * - typ_1p20V_27C
     - Y fall, 50%
     - 31.5 ps
     - 32.7 ps
     - 1.04
   * - slow_1p08V_m40C
     - Y rise, 50%
     - 92.1 ps
     - 312.2 ps
     - 3.39
   * - slow_1p08V_m40C
     - Y rise, 90%
     - 162.4 ps
     - 437.9 ps
     - 2.70
   * - slow_1p08V_m40C
     - Y fall, 50%
     - 42.6 ps
     - 45.0 ps
     - 1.06

Y_N gave the same figures to within 0.5 ps, with a 50% rise ratio of 2.29 at typical and 3.40 at the slow corner. The rising rail waits for the other rail to discharge, as the case states, and at the slow corner it does so even for its 50% point, because the nMOS pass device alone lifts Y only slowly near VDD less its threshold. The falling rail is driven through the pass network and barely notices the other rail. A table that loads both rails alike therefore underestimates a rising edge whenever the other rail carries more load than the rail being timed.

Case 3, pass input driven by a kit inverter
-------------------------------------------

B is held low, so Y follows A and Y_N follows A_N. A and A_N are driven either by ideal ramps or by two sg13g2_inv_1 cells from the kit's standard cell netlist, whose inputs get the same ramps. Y and Y_N carry the same load, 5 fF (the reference load) or 40 fF (the real load). The delay runs from the driver's input to Y. The estimate is what a Liberty timing path would add up: the inverter's delay into the cell at the reference load, plus the cell's ramp-driven delay at the load.

.. list-table:: Delay from the driver's input to Y
   :header-rows: 1

   * - corner
     - Y edge
     - load
     - ramp-driven cell
     - inverter to A
     - inverter to Y
     - estimate
     - inverter to Y over estimate
   * - typ_1p20V_27C
     - rise
     - 5 fF
     - 64.8 ps
     - 33.3 ps
     - 102.0 ps
     - 98.1 ps
     - 1.04
   * - typ_1p20V_27C
     - rise
     - 40 fF
     - 316.7 ps
     - 43.6 ps
     - 441.9 ps
     - 350.0 ps
     - 1.26
   * - typ_1p20V_27C
     - fall
     - 5 fF
     - 37.2 ps
     - 23.0 ps
     - 67.3 ps
     - 60.2 ps
     - 1.12
   * - typ_1p20V_27C
     - fall
     - 40 fF
     - 144.4 ps
     - 23.0 ps
     - 254.5 ps
     - 167.4 ps
     - 1.52
   * - slow_1p08V_m40C
     - rise
     - 5 fF
     - 112.8 ps
     - 44.3 ps
     - 178.5 ps
     - 157.1 ps
     - 1.14
   * - slow_1p08V_m40C
     - rise
     - 40 fF
     - 580.4 ps
     - 56.1 ps
     - 824.1 ps
     - 624.7 ps
     - 1.32
   * - slow_1p08V_m40C
     - fall
     - 5 fF
     - 51.0 ps
     - 31.5 ps
     - 100.6 ps
     - 82.6 ps
     - 1.22
   * - slow_1p08V_m40C
     - fall
     - 40 fF
     - 218.4 ps
     - 31.5 ps
     - 390.1 ps
     - 250.0 ps
     - 1.56

.. list-table:: Pin A, charge over swing with A rising from the ramp, and slew at A from the inverter
   :header-rows: 1

   * - corner
     - load
     - charge over swing
     - 20-80% rise at A
     - 80-20% fall at A
   * - typ_1p20V_27C
     - 5 fF
     - 4.6 fF
     - 22.8 ps
     - 12.7 ps
   * - typ_1p20V_27C
     - 40 fF
     - 18.0 fF
     - 62.7 ps
     - 12.7 ps
   * - slow_1p08V_m40C
     - 5 fF
     - 4.0 fF
     - 30.2 ps
     - 14.2 ps
   * - slow_1p08V_m40C
     - 40 fF
     - 15.4 fF
     - 68.6 ps
     - 14.1 ps

At 40 fF the inverter-driven stage is 26% to 56% slower than the estimate, and pin A draws about four times the charge that a capacitance measured at the reference load predicts. Even at the reference load the estimate is 4% to 22% low, because the driver's resistance sits in series with the pass device, which a straight ramp does not model. That is the mechanism of the first review's pass-chain finding in a single stage. The 50 ps ramp has a 20-80% time of 30 ps, close to the inverter's own edge at the reference load, so the gap is not an artefact of a mismatched input slew.

What was not simulated
----------------------

- Cases S1 and S2 concern mult8, the tiler, the exhaustive run and ks_ppg_1, none of which is built yet, so no simulation of them is possible now.
- Fan-out was not swept. Case 3 used one cell and one lumped load per rail.
- The extracted netlist, wiring capacitance, mismatch and the corner at 125 C were not run.
- The estimate in case 3 is assembled from the same ngspice run, not read from a Liberty file, because the project has no characteriser yet.
