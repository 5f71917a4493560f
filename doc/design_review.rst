Design review findings
======================

This table holds every finding of the reviews of the knit-slice plan, with its severity, the fix that the plan took or the reason for none, and what covers it. Where the covering test or run does not exist yet, the finding waits under the named row key of ``signoff/pending``, which CI prints, and it is not covered until that row is gone.

Severity is serious when a check that passes would let a wrong or slow part through, and minor when the plan would fail loudly or cost time.

First review
------------

The first review read the requirements and the first plan and backed its findings with ngspice runs on stand-in circuits, so its figures show the mechanism and not the project's cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - R1
     - serious
     - A pass output that drives the next pass input, as in a carry ripple, is slower than the sum of the ramp-driven stage delays. Six stages took 372 ps against 134 ps summed at typical, so OpenSTA can be low by up to 2.8 times while every cell passes its arcs.
     - The chain bench measures the error against pass depth at every corner before mult8 is drawn, and the pass depth is set from it. The tiler breaks a longer chain with ks_regen_1.
     - pending ``plan:study:chain``, ``plan:template:pass_depth``, ``plan:study:path_timing``
   * - R2
     - serious
     - ks_ppg_1's single-rail pass output reaches only 0.49 V in 1 ns at mos_ss, 1.08 V, -40 C, so a converter behind a 200 um wire never switches. Signoff drives ideal inputs and cannot see it.
     - The output is restored inside the cell (E1). A chained bench (ks_ppg_1, the wire, ks_regen_1, ks_xor2_1) runs at every corner. The planted REGEN pMOS fault is caught by LVS and by ks_regen_1's swing row, since a layout fault leaves nothing for ``signoff extract`` to match (E4). S2 drops the reduced-levels alternative.
     - spec rows ``ks_ppg_1_swing``, ``chained_converter_low``, ``chained_converter_high`` and ``chained_converter_delay``; fault entries ``regen_pmos_layout`` and ``regen_pmos_swing``
   * - R3
     - serious
     - With X and 2X both high and opposite data, ks_ppg_1 settles at 0.19 V (typical) and 0.14 V (slow), outside signoff's 10% logic band, so the clean cell fails logic and the X/2X fault has no passing baseline.
     - ks_ppg_1 states ``!(X & X2)`` in its legal expression and its Verilog gives x in that state.
     - ``tests/test_build.py`` (the function check over legal states), signoff's ``logic`` check of ks_ppg_1; fault entry ``ppg_select_swap``
   * - R4
     - serious
     - The router refuses to write a tile with a short, so the merged-track fault stops before LVS runs, and a crash is no catch.
     - Two faults. The router's own check must print its message, and a merge applied after that check, in the GDS writer, must fail LVS of the tile.
     - pending ``plan:fault:router_merge``, ``plan:fault:gds_merge``
   * - R5
     - serious
     - The Metal1 tracks next to each rail break M1.b and M1.e, so a row has six usable tracks, not nine, and a channel's outer tracks break DRC.
     - The template lists the six usable tracks. A channel holds its pairs plus three tracks, and the router checks spacing against the rule table, with a test that puts a pair on the first track.
     - the template's ``metal1_usable`` list and the frame's pin check (``tests/test_frame.py``). In ks_xor2_1 signoff's drc found M1.e where the Y loop ran 0.18 um from the VSS rail for more than 1 um, and the loop now keeps 0.22 um; signoff's drc and abutment pass for both cells. Pending ``plan:tool:router``, ``plan:tile:array4x4``
   * - R6
     - serious
     - A locked 150 C corner would gate every check and need a 150 C Liberty that nothing writes.
     - Three corners are locked. 150 C appears only in spec rows with ``stretch = true`` at the slow corner.
     - the stretch row ``ks_xor2_1_swing_150c`` beside the binding row ``ks_xor2_1_swing`` in ``signoff/knit_slice.toml``, judged by signoff's ``spec`` check in every CI run; pending ``plan:study:swing`` for the later cells
   * - R7
     - serious
     - Signoff's logic check of the tile arrays over 300 vectors would take about two hours on two cores, and a logic fault would repeat it.
     - Each array gives a short vector list and a measured ``step_ns``, logic faults name their cell, and the exhaustive product runs in Icarus.
     - pending ``plan:tile:array4x4``, ``plan:tile:mult8``, ``plan:study:exhaustive``
   * - R8
     - serious
     - Side states multiply characterisation. ks_ccs4_1 alone needs about 4,608 transients per corner and about 3.3 hours of arcs.
     - The characteriser screens every side state at one table point and tables only the slowest. ks_ccs4_1 is re-planned before it is drawn, and the stage budgets are re-measured from the first five cells.
     - ``knit-slice char`` screens each side state at the middle of the table and tables the slowest (``tests/test_characteriser.py``), and signoff's ``arcs`` check holds every delay to its slowest side state in every CI run; pending ``plan:cell:ks_ccs4_1``
   * - R9
     - minor
     - The X/2X cell patch leaves the cell Verilog untouched, so the Icarus product cannot fail, and nothing holds the tile's SPICE to its Verilog.
     - Two faults, the cell patch for logic and an instance swap in the mult8 description for the exhaustive product, and a test that compares the tile's SPICE and Verilog pin by pin.
     - fault entry ``ppg_select_swap``; pending ``plan:fault:mult8_x2x_swap``, ``plan:tool:tiler``
   * - R10
     - minor
     - Widths under 0.30 um hold no contact, and widths past one finger change a slice's width after the bit pitch is fixed.
     - Both sizing steps are clipped to drawable widths, and a layout of every primitive at its limits is signed off in its own configuration.
     - ``signoff/primitives.toml``, run whole by CI (SIGNOFF PASS for all seven primitives); pending ``plan:tool:sizing``
   * - R11
     - minor
     - The platform puts Metal2 on a 0.42 um x pitch, which misses the 0.48 um site grid, so most Metal1 pins are off track.
     - The flow overrides the tracks with Metal2 at 0.48 um in x and Metal1 and Metal3 at 0.42 um in y.
     - ``make block`` with ``flow/make_tracks.tcl`` and signoff's ``routed`` check of its result; ``tests/test_flow.py``, which holds the tracks and the core origin to the slice template
   * - R12
     - minor
     - Three width groups at 11 values need 1,331 runs, and a finer step without a narrower range grows as a cube.
     - The plan states 11 cubed and scales range and step together.
     - pending ``plan:tool:sizing``

Second review
-------------

Cases S3 and S4 were simulated on the ks_xor2_1 schematic with ``python3 studies/review_cases.py``. The figures below come from that run, and the report "Second review cases on ks_xor2_1" gives the full tables. S1 and S2 concern parts that are not built, so they rest on reasoning and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 35 20

   * - id
     - severity
     - failing case
     - resolution
     - covered by
   * - S1
     - serious, by reasoning
     - A full adder's B_N tied to the neighbouring bit's complement in the mult8 description passes LVS, because the layout and the tile netlist come from the same description. It also passes the exhaustive product if the cell Verilog reads only the true rails.
     - Not built yet. The cell Verilog of ks_xor2_1 returns x on any illegal rail state, covered by ``tests/test_views.py::test_xor_verilog_illegal_rails``. The exhaustive run will evaluate every instance's ``legal`` expression after each operand pair settles, generated from the expressions signoff uses, and fail on any false result. It must also count an x in the product as a mismatch.
     - pending ``plan:study:exhaustive_legal``, ``plan:fault:mult8_rail_miswire``
   * - S2
     - serious, by reasoning from R2's figures
     - With reduced ``levels``, OpenROAD may buffer a ks_ppg_1 output with a kit buffer that its high level cannot switch at mos_ss, 1.08 V, -40 C, since the resizer reads only Liberty.
     - The reduced-levels option is dropped. ks_ppg_1 restores its output to full swing inside the cell and drives it with an inverter (E1), and its swing is checked at the slow corner at -40 C and 125 C.
     - spec rows ``ks_ppg_1_swing`` and ``ks_ppg_1_swing_150c``
   * - S3
     - serious, measured
     - One ks_xor2_1 stage with A and A_N driven by sg13g2_inv_1 and 40 fF on each rail is 26% (rise) and 52% (fall) slower than the inverter delay at the reference load plus the ramp-driven cell delay at typical, and 32% and 56% slower at the slow corner and -40 C. Pin A draws 18.0 fF at 40 fF against 4.6 fF at 5 fF (typical). Even at 5 fF the sum is 4% to 22% low.
     - Still open and listed. The chain bench sweeps output load and fan-out together with pass depth, Liberty gets ``max_capacitance`` and ``max_fanout`` on every pass output from it, and the tiler obeys them. OpenROAD reads the same limits from Liberty.
     - pending ``plan:study:chain_load``, ``plan:char:pass_output_limits``, ``plan:tile:pass_output_limits``
   * - S4
     - serious, measured
     - With Y at 3 fF, the 50% delay of Y's rising edge grows from 56.7 ps to 129.5 ps at typical (2.29 times) and from 92.1 ps to 312.2 ps at the slow corner and -40 C (3.39 times) when Y_N carries 40 fF instead of 3 fF. Y_N behaves the same, and the falling edges change by 6% at most.
     - Still open and listed. Each restored output is characterised with its other rail at a stated worst-case load, and every pair in the tile and in the routed block is checked against that load.
     - stretch row ``xor_other_rail_rise`` in ``signoff/knit_slice.toml``, on the extracted ks_xor2_1 at every corner (2.33 at typical, 3.27 at slow and -40 C, 2.68 at slow and 125 C in ``signoff sim signoff/knit_slice.toml other_rail``); pending ``plan:char:other_rail_load``, ``plan:tile:pair_load``, ``plan:block:pair_load``

Findings while drawing the first slices
---------------------------------------

These came up while ks_xor2_1, ks_tapfill_1 and the primitives were drawn and signed off.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - D1
     - serious
     - signoff's drc found M1.e in ks_xor2_1, where the Y loop under the pass strip ran 0.18 um from the VSS rail for more than 1 um. The frame's own check tested only M1.b there.
     - The loop keeps M1.e (0.22 um) from the rail, and the frame now rejects Metal1 that runs beside a rail for more than M1.e's 1 um run closer than M1.e.
     - signoff drc and abutment in CI; ``tests/test_frame.py::test_long_metal1_beside_a_rail_keeps_m1e``
   * - D2
     - minor
     - signoff's original check does not compare cells without devices, so ks_tapfill_1's difference from the kit's fillers is not judged by it.
     - The project's own comparison holds ks_tapfill_1 apart from every kit CLASS CORE SPACER cell in diffusion, poly and Metal1 in all eight orientations, and the item stays open as a ``tool:`` row.
     - ``tests/test_original.py``; pending ``knit_slice:original:ks_tapfill_1``
   * - D3
     - minor
     - Metal2 tracks on a slice's side edges are shared with the neighbours, so a one-site slice holds no pin landing and cannot have a signal pin.
     - None needed. Slices with signal pins are at least two sites wide, and the frame rejects a pin without a landing inside the slice.
     - ``tests/test_frame.py::test_pin_on_an_edge_track_does_not_count``
   * - D4
     - minor
     - The schematic reader accepted an unknown pin direction, lines after ``.ENDS``, a repeated port, a fractional finger count and ``*.PININFO`` entries for pins that are not ports, and a rule table without a rule that the primitives read imported cleanly and failed later.
     - Each is now refused with a message naming the file and line, and the rule import requires every rule the code reads.
     - ``tests/test_schematic.py``, ``tests/test_import_rules.py``
   * - D5
     - minor
     - When ks_xor2_1's pin pads were sized from M1.d's least area, their tops fell 1 nm off the 5 nm grid, and only signoff's drc saw it.
     - The pads round up to the grid, and the frame rejects any shape off the grid before a view is written.
     - signoff drc in CI; ``tests/test_frame.py::test_shape_off_the_grid``

Findings of the first user review
---------------------------------

The first slices were tried as a new user would try them, and the build was probed with bad inputs, interrupted runs and a read-only checkout. Each probe now has a test that failed before its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - U1
     - serious
     - A layout with Activ or Via1 outside the slice outline was accepted, and its views were installed.
     - The frame holds every drawn layer and every label to the outline. The only regions past it are the ones the template draws itself, the rails on Metal1, the tie rows on Activ and Cont, the tie and pMOS implants and the NWell, each from its template numbers.
     - ``tests/test_frame.py::test_every_layer_is_held_to_the_outline``, ``test_template_regions_past_the_outline``, ``test_rail_region_is_only_for_its_own_layers``, ``test_label_outside_the_outline``; ``tests/test_build.py::test_shape_past_the_outline_fails``
   * - U2
     - serious
     - A pin drawn for a net that is not a port of the CDL was accepted, and its metal was in neither a PIN nor the OBS of the LEF.
     - The frame refuses a pin of a net that is not a port, and, as before, a signal port without a pin.
     - ``tests/test_frame.py::test_pin_of_a_net_that_is_not_a_port``; ``tests/test_build.py::test_pin_that_is_not_a_port_fails``, ``test_port_without_a_pin_fails``
   * - U3
     - serious
     - A ``.PININFO`` whose directions contradict the Verilog model, a ``.SUBCKT`` port order that differs from the model's, and a model with another module name or other ports were all accepted.
     - The build reads the model's module name, port order and directions and refuses any difference from the schematic's signal ports. It also holds each pin kind in ``cell.toml`` to the schematic's direction.
     - ``tests/test_build.py::test_verilog_that_disagrees_with_the_schematic_fails``, ``test_pin_kind_that_disagrees_with_the_schematic_fails``; ``tests/test_verilog.py``; ``tests/test_cell.py``
   * - U4
     - minor
     - A placement script that raised, had a syntax error or returned None from ``draw()`` ended in a Python traceback.
     - The build turns any failure of the script into one line that names the script and the problem, and the CLI exits with 1.
     - ``tests/test_build.py::test_failing_placement_script_gives_one_line``, ``test_placement_syntax_error_names_its_line``, ``test_cli_prints_one_line_for_a_failing_script``
   * - U5
     - minor
     - A ``*.PININFO`` line before ``.SUBCKT`` was ignored, and a length without its unit (``l=130.00``, read as 130 m) was blamed on the layout.
     - The reader refuses ``*.PININFO`` before ``.SUBCKT`` or after ``.ENDS``, and any width or length outside 10 nm to 100 um, at its line in the CDL.
     - ``tests/test_schematic.py``, cases ``pininfo_before_subckt``, ``pininfo_after_ends``, ``length_without_unit``, ``width_past_range``, ``length_below_range`` and ``sizes_at_range``
   * - U6
     - minor
     - ``cells build ks_xor2_1 ks_xor2_1`` drew the cell twice and reported two cells.
     - A repeated name is drawn and counted once.
     - ``tests/test_build.py::test_cell_named_twice_is_drawn_once``, ``test_cli_counts_a_cell_named_twice_once``
   * - U7
     - serious
     - SIGINT during ``knit-slice cells build --all``, 300 times between 0.18 s and 0.34 s after the start, left ``lef/`` and ``verilog/`` as a mix of old and new files in 4 runs and empty ``.knit-slice-build.*`` folders in 6.
     - The staging folder is made, the views moved into place and the folder removed with SIGINT, SIGTERM and SIGHUP held, and the old files are kept aside until every move is done. A signal that arrives while the views are staged removes the staging folder before it takes effect. A failed move puts the old views back.
     - ``tests/test_install.py``, with planted signals after each phase and a fixed list of real SIGINT delays on a whole build
   * - U8
     - minor
     - In a read-only checkout every build command ended in an ``OSError`` traceback about its staging folder.
     - Any error in writing the views ends in one line that names the folder or file and the reason. CI runs as root, which no file mode stops, so the tests make the folder's creation fail with EROFS and EACCES.
     - ``tests/test_install.py``, including the CLI in a subprocess for ``cells build`` and ``primitives build``
   * - U9
     - serious
     - ``tools/import_rules.py`` accepted a needed rule of -0.16, 0 or 160 um, a grid of 0.0001 um and a duplicate key, so the next build failed in a cell or divided by zero. It also changed the mode of ``rules.toml`` to 0600.
     - Each rule that the package reads has a kind. A length must be positive, on the grid and no longer than the template's row height, an area positive and at most 1 um\ :sup:`2`, and the grid a whole number of nanometres up to 10 nm. A repeated key is refused. The table is rewritten with its old mode, and a refused table leaves the file as it was.
     - ``tests/test_import_rules.py``
   * - U10
     - minor
     - The README's commands ran ``knit-slice``, which is only on PATH inside ``.venv/bin``, and outside make the tools stopped with "PDK_ROOT is not set" although the README gives a default.
     - PDK_ROOT defaults to ``/opt/pdk`` in the package, the rule import and the SPICE stage, and the README says how to reach the command.
     - ``tests/test_import_rules.py::test_unset_pdk_root_reads_the_default_kit``; ``tests/test_spice.py::test_kit_files_default_without_pdk_root``
   * - U11
     - minor
     - With python3 at 3.13, ``make cells`` failed on the version, ``make cells PYTHON=python3.11`` then kept the 3.13 venv, and two ``make cells`` at once in a fresh clone failed in pip.
     - ``tools/setup_venv.py`` picks a Python that ``pyproject.toml`` allows, rebuilds a venv of another version or with an unfinished install, holds a lock on ``pyproject.toml`` while it works, and installs a pinned pip.
     - ``tests/test_setup.py``
   * - U12
     - minor
     - ``make ci`` ended on its own timing line with two verdicts, and did not print ``signoff/pending``.
     - ``make ci`` prints each stage's time, the pending list and, last, the library's verdict from signoff, or the stage that failed before signoff ran.
     - ``tests/test_setup.py``, with the Makefile run on stand-in stages; every CI run
   * - U13
     - minor
     - Several tests could not fail. One asserted that the filler comparison covered the fillers it had been given, and six failure tests matched a single word without the file that the message must name.
     - The filler test holds the comparison to a fixed list of the kit's six spacer cells, and each failure test asserts the whole message with its file.
     - ``tests/test_original.py``; ``tests/test_review_cases.py::test_main_fails_without_the_kit``; ``tests/test_spice.py::test_cell_subcircuit_fails_on_a_missing_schematic``
   * - U14
     - minor
     - With PDK_ROOT unset, ``tests/test_original.py`` called the kit at import, so collection stopped and no test ran.
     - No test module touches the kit at import. A test that needs the kit fails by itself with a message naming the kit folder.
     - ``tests/test_collection.py``
   * - U15
     - minor
     - ``knit_slice/`` was one flat package, and the primitive layouts imported the writer of the cell build, against the stage order of the plan.
     - The package has the stage subpackages ``layout``, ``views`` and ``spice``, each importing only from the stages above it. The primitive layouts are drawn in ``layout`` and written by the build in ``views``.
     - ``tests/test_stages.py``
   * - U16
     - minor
     - Placement scripts typed the Metal2 tracks, the Metal1 pin rows, the site width and the row height that the frame already knows.
     - Each cell keeps only its choices, such as the track index of each pin, and takes every position from the frame. Each cell has a ``cell.toml`` with its sites, class, dual-rail pairs and pin kinds, which the build and the README's generated tables read.
     - ``tests/test_cell.py``; ``tests/test_tables.py``; the committed LEF files, which the rebuilt cells match byte for byte in signoff's ``rebuilt`` check
   * - U17
     - minor
     - The deck writer, runner, measure parser and hand check lived in one study, which also read the locked corners at import.
     - They form the ``spice`` stage, shared by the study and the characteriser to come. The corners are read when asked for.
     - ``tests/test_spice.py``; ``tests/test_review_cases.py::test_import_reads_no_limits``

Findings while characterising the first slices
----------------------------------------------

These came up while ``knit-slice char`` was written and ks_xor2_1 was taken through signoff's models and spec checks.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - C1
     - serious
     - Each rail of a dual-rail output carried the whole cell's internal energy, because signoff was taken to compare each output's rise plus fall energy with the whole cell's. A power tool that adds both rails counted the cell twice.
     - Each output now carries its share of each edge's energy, and signoff's arcs check accepts the share, since it also compares with the energy divided among the outputs that switch. See L6.
     - signoff's ``arcs`` energy items for ks_xor2_1 at every corner; ``tests/test_power_check.py``
   * - C2
     - minor
     - A pass output's load is charged mostly through its pass input, so the supply's energy less the rising load's CV2 is negative at heavy loads (about -25 fJ per cycle at 40 fF, typical).
     - None needed. The figure is the check's definition, and negative table values are written as they are.
     - signoff's ``arcs`` energy items, which compare it at a heavy load
   * - C3
     - minor
     - Copies in one transient share its time steps, so a cell's figures would move slightly with the other cells that a core count puts in its run, and committed Liberty and Verilog could differ from the rebuilt ones.
     - Each cell is simulated in its own runs, whatever the core count, so the same ngspice gives the same files.
     - signoff's ``rebuilt`` check of ``lib/`` and ``verilog/`` in every CI run
   * - C4
     - minor
     - A fault build through ``.venv/bin/knit-slice`` in signoff's copy would import the original tree through the editable install, draw the original cells and write into the original tree, so the fault would never be planted.
     - The fault's build runs ``.venv/bin/python -m knit_slice.cli`` from the copy's root, where the copy's package comes first.
     - signoff's ``faults`` check, which shows ``xor_rail_swap`` caught by ``logic:ks_xor2_1``
   * - C5
     - minor
     - The static levels of a restored pair sit within microvolts of the rails, so signoff took the swing figure in mV for one that lacks its unit's prefix and would not judge it.
     - The bench lists ``swing_miss_mv`` under ``as_printed``, which tells signoff that the small value is in mV as printed.
     - ``tests/test_swing_bench.py``, which holds the figure's arithmetic to a stand-in cell
   * - C6
     - serious
     - Liberty gives each dual-rail cell arcs from the true rail of each input pair only, because its functions name only true rails and signoff's liberty check holds every arc to the function. OpenSTA therefore times no path through a complement rail, and a late complement rail would pass.
     - Fixed. The functions name both rails of each pair, and every rail has its own arcs. See L3.
     - signoff's ``liberty`` and ``arcs`` checks of the A_N and B_N arcs at every corner; ``tests/test_arcs.py``

Findings while routing the block and building the baseline
----------------------------------------------------------

These came up while ``make block`` and ``make baseline`` were written and their results compared with the kit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - B1
     - serious
     - Driven by kit inverters and loaded by four inverter inputs, the extracted ks_xor2_1 takes 157 ps from B falling to Y rising at typical, where its Liberty gave 114 ps at the same slew and load, and gives 118 ps since its default arc holds the slowest side state at every point (L4) and its tables come from the driver-shaped edge (L5). Y charges through the inverter on A, which the tables model as an ideal source, so OpenSTA is low for every path that enters a pass input from a real driver. With ideal sources on A the same bench gives 119 ps.
     - Still open. The chain study measures the error against the driver, depth and load, and the characterisation or the pass-input limits must follow from it. The comparison's second-method check holds the ratio inside 0.8 to 1.5, which catches a factor of 2 but not this error.
     - pending ``plan:study:chain``, ``plan:study:path_timing``; the check of run C1 in ``doc/comparison.md``
   * - B2
     - minor
     - The flow's ihp-sg13g2 platform carries revision 0.1.3 of sg13g2_stdcell, while the kit under ``PDK_ROOT`` is 0.1.4. Their Liberty files differ in footprints and conditions, and their technology LEF files in the TopMetal1 pitch and the via rules.
     - The flow places and routes with the platform's files, whose power grid scripts match its LEF, and the baseline is timed and its power computed with the kit's own Liberty.
     - ``flow/baseline/measure.sh`` and ``studies/baseline_energy.py``, which read the Liberty under ``PDK_ROOT``
   * - B3
     - minor
     - The characteriser's reader of extracted netlists took every line after a ``.subckt`` line that held no ``=`` for more ports, so a cell whose netlist begins with a bare capacitor, such as ks_tapfill_1's, read as a subcircuit with no ``.ends``.
     - The port list ends at its own line.
     - ``tests/test_characteriser.py::test_body_line_without_parameters_is_not_read_as_ports``
   * - B4
     - minor
     - OpenROAD's ``write_verilog`` leaves a cell with no signal pins out of the netlist, so ks_tapfill_1 is in the block's database and GDS but not in ``6_final.v``.
     - None needed for the ``routed`` check, which reads the database and the GDS. Studies that read the routed netlist must not count on it.
     - signoff's ``routed`` check, which finds ks_tapfill_1 in the block
   * - B5
     - minor
     - The staged install put the Python handlers back before it opened the signal mask. A SIGHUP that a numpy thread took in that moment ran the restored handler, whose exception then tried to end the process by its own signal while the mask still held it, so the build exited with status 1 and a traceback instead of by SIGHUP. ``tests/test_install.py`` failed on this about once in 25 runs.
     - The mask is opened first, and every handler goes back even when one put back earlier runs and raises.
     - ``tests/test_install.py::test_held_signals_opens_the_mask_before_a_restored_handler_runs``, which fails on the old order
   * - B6
     - minor
     - The README held every path within the limits to the tables and the chain start, which is true only with ideal side inputs and capacitor loads (B1, S3).
     - Narrowed, and said in the pending row.
     - pending ``plan:study:path_timing``

Findings of the Liberty review
------------------------------

The committed Liberty of ks_xor2_1 passed signoff, but a library user met seven problems with it, measured on main 2b46e1e. Each has a test that fails on that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - L1
     - serious
     - Y = ``A ^ B`` and Y_N = ``!(A ^ B)`` are symmetric in A and B, so ``repair_timing`` with the swap move moved net b_true to A and a_true to B while A_N and B_N kept their nets. The instance then had illegal rail pairs, and LVS could not see it, because the swapped netlist is the source. The obvious rewrite ``(A & B_N) | (A_N & B)`` and the guarded form ``(A ^ B) & (A ^ A_N) & (B ^ B_N)`` still leave A interchangeable with B_N.
     - Each function reads every input as its true rail high and its complement low, Y = ``(A & !A_N) ^ (B & !B_N)``, under which no two pins trade places. The characteriser refuses a function under which a rail of a pair trades places with another pin. The block's flow sets ``SKIP_PIN_SWAP``, and its routed netlist runs in Icarus with a check of every instance's legal expression.
     - ``tests/test_pin_swap.py`` (``rsz::report_swappable_pins`` with two kit cells as controls, and the swap probe with a kit XOR2 that must swap); ``tests/test_arcs.py``; ``flow/block/check_netlist.py`` in ``make block`` with ``tests/test_check_netlist.py``
   * - L2
     - serious
     - No pin had a max_transition, max_capacitance or min_capacitance, and the library gave no defaults. ks_xor2_1's own rise_transition reached 0.94 ns at typical and 1.30 ns at the slow corner and -40 C against a slew axis that ended at 0.5 ns, so a ks cell driving a ks cell sent OpenSTA past the end of the table.
     - Every input has a max_transition by pin kind, every output a max_capacitance and a min_capacitance, and the library the tightest of each as its default. The slew axis runs to 1.0 ns. The characteriser follows a chain from a driven output through the template's pass depth of stages at their max_capacitance and stops when it leaves a table or a limit.
     - ``tests/test_limits.py`` on the committed Liberty at every corner, with cases just past each limit; ``tests/test_char_settings.py``
   * - L3
     - serious
     - Complement rails were untimed (C6). In a chain of extracted ks_xor2_1 with B = 1 the signal travels through A_N, but OpenSTA timed the true rail through an inverting arc that the signal never takes, off by 0.72 to 1.37 times at depth 2.
     - Every rail of a pair has arcs, each timed from its own edge of the same input change, and a complement arc's ``when`` leaves out the whole pair.
     - ``tests/test_liberty.py::test_opensta_times_a_path_through_every_rail``, which finds no path through A_N or B_N on 2b46e1e; ``tests/test_arcs.py``; ``tests/test_liberty.py::test_committed_complement_arcs_have_the_true_arcs_when_strings``; signoff's ``arcs`` items of every A_N and B_N group
   * - L4
     - serious
     - Side states were screened at the middle of the table and only the slowest there was tabled. On the kit's own sg13g2_xor2_1 the state not tabled is slower at 23 to 24 of 49 rise points, up to 1.41 times, and at 8 to 9 fall points, up to 2.07 times.
     - Each side state is screened at the four corners and the centre of the table. Each state within 5% of the slowest at one of those points gets its own tables under ``when`` and ``sdf_cond``, and the default group holds the slowest of them at every point.
     - ``tests/test_characteriser.py`` (picks with unequal values in both orders and a state just past 5%); ``tests/test_char_measure.py::test_each_side_state_table_matches_its_own_state``; signoff's ``arcs`` check, which holds each ``when`` group to its own state
   * - L5
     - serious
     - Inputs were driven by a straight ramp while the kit's tables come from a driver-shaped edge. On the extracted sg13g2_inv_1 and sg13g2_nand2_1 the project's characteriser gave delays 3% to 5% low at the median and down to 13% low, and slews down to 19% low.
     - Each input is driven by the falling edge of a kit sg13g2_inv_1 in a chain of inv_1 stages, turned over and scaled to the table's slew. The edge is stated once in the characterisation settings, written into each Liberty file as its ``normalized_driver_waveform`` and named on every input pin, where signoff's arcs check reads it. In one run of the test the characteriser then gave the kit's delays and slews within 0.4% at the median.
     - ``tests/test_kit_reference.py``; ``tests/test_char_settings.py``
   * - L6
     - serious
     - Each rail of a pair carried the whole cell's internal energy, so OpenSTA's ``report_power`` of one ks_xor2_1 counted it twice.
     - Each output carries its share of each edge's energy, and one internal power group per rail holds it without ``when``, because OpenSTA weighs every group of an output alike and unequal counts of groups would skew it.
     - ``studies/power_check.py`` and ``tests/test_power_check.py``, OpenSTA with every pin annotated from an Icarus VCD against ngspice
   * - L7
     - minor
     - ``knit-slice char ks_xor2_1`` rewrote all three Liberty files without ks_tapfill_1, with no word.
     - A named-cell run keeps every other cell's group from the file it rewrites, and stops when those tables are missing or were taken with other axes or another edge.
     - ``tests/test_characteriser.py::test_named_cell_run_keeps_every_other_cells_tables``; ``tests/test_liberty.py`` kept-cell cases

Review of the speed direction
-----------------------------

One review read the plan after it took its speed direction from schematic sweeps (wide pass devices, chains that end in a driven stage, chain-aware sizing and the other rail's load) and backed each finding with ngspice runs on schematics with the kit's models. The plan was changed for all five. None of the five parts is built yet, so each waits under its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 35 20

   * - id
     - severity
     - failing case
     - resolution
     - covered by
   * - T1
     - serious
     - A restored output characterised with its other rail at one fixed 40 fF is wrong wherever the other rail carries another load. For 1.48 um pass devices and a 0.30 um REGEN pair at the slow corner and -40 C, Y's rise was 55% above the table with both rails at 10 fF and 149% above it at 2 fF.
     - Not built yet. Restored outputs get ``related_output_pin`` and a third index, ``related_out_total_output_net_capacitance``, kept only where it moves a table by more than 5%, and the characterisation is timed again.
     - pending ``plan:char:other_rail_load``
   * - T2
     - serious
     - A held high output before a switching stage fell by 0.65 V to 0.74 V at every depth from one stage to four, and only a wider REGEN pMOS reduced it (0.35 V at 2.24 um). Depth does not bound it.
     - Not built yet. The disturbance limit is the receiving gates' switching threshold at the slow corner and -40 C less a stated margin, held by each pass output's ``max_capacitance`` and ``max_fanout`` and by sizing with the REGEN width free.
     - pending ``plan:study:chain``, ``plan:char:pass_output_limits``, ``plan:tool:sizing``
   * - T3
     - moderate
     - The fastest chain figure ends in a driven XOR2 that is not in the cell set, and a stand-in of ks_regen_1 at a chain's end gave only 0.88 and 0.94 times the kit chain's delay, because it reads the slow rising rail alone.
     - Not built yet. The chain bench measures the drawn ks_regen_1 as a chain's end and, where it is too slow, makes the case for a driven-output second drive of the same cell.
     - pending ``plan:study:chain``
   * - T4
     - minor
     - A chain of four stages is slower than any single cell, so the worse of two raw delays is always the chain's, and each vector needs four transients.
     - Not built yet. Each bench is divided by its kit reference and the worse ratio is the cost. Constraints are checked on ranked vectors in order, and the report counts the transients.
     - pending ``plan:tool:sizing``
   * - T5
     - minor
     - The 4x4 array's cases left out the legal -0 digit, (X, X2, NEG) = (0, 0, 1).
     - Not built yet. Every legal state is enumerated, 16 times 6 to the 4th, 20,736 cases. ks_ppg_1 gives NEG for the -0 digit and its swing deck holds that state (``tests/test_swing_deck.py``).
     - pending ``plan:tile:array4x4``

Review of the Liberty repairs
-----------------------------

One review read the changed Characterisation section of the plan and the repair issues against signoff's rules and the two-core budget, and checked three points in OpenROAD and OpenSTA with Liberty edited in memory.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - V1
     - serious
     - Tabling every side state at 5 by 5 by 3 points would cost 1,200 copies for ks_xor2_1, 5,400 for ks_fa_1 and 43,200 for a compressor.
     - States are screened at five points and only those within 5% of the slowest are tabled. One copy serves every output and both rails that an input change moves, so ks_xor2_1 needs 52 screening and 200 table copies per corner. The other-rail index is not in the tables yet, and the characterisation of the whole planned library is estimated at 24 to 62 minutes on two cores from the measured cost a copy, over the plan's 12.
     - the ``char-timed`` stage of every CI run; pending ``plan:char:other_rail_load``, ``plan:char:budget``
   * - V2
     - serious
     - A pass arc's output slew always exceeds its input slew, so no single table closes on itself.
     - The limits close over a chain instead, from a driven output through the pass depth of pass stages at their max_capacitance, and the pass inputs' max_transition is set with the pass depth. See L2.
     - ``tests/test_limits.py``; the chain check of every ``knit-slice char`` run
   * - V3
     - serious
     - The rewrite ``(A & B_N) | (A_N & B)`` still lets the resizer swap A with B_N, and a probe of one swap passes whenever the resizer gains nothing from swapping.
     - See L1. The probe holds a kit XOR2 beside ks_xor2_1 that the resizer must swap, so it cannot pass for want of a gain.
     - ``tests/test_pin_swap.py``
   * - V4
     - serious
     - With default activity, OpenSTA's ``report_power`` of one ks_xor2_1 depends on the function form, because it propagates activity as if A and A_N were independent.
     - The power comparison annotates every pin, outputs included, from an Icarus VCD and holds the count of annotated pins, after the function form of L1 was fixed.
     - ``tests/test_power_check.py``
   * - V5
     - serious
     - ``arcs.condition(values, exclude="A_N")`` left out A_N only, so an A_N arc got ``when : "A&!B&B_N"``, which no legal event meets.
     - A complement arc's ``when`` leaves out the whole pair. See L3.
     - ``tests/test_arcs.py::test_complement_case_leaves_out_its_whole_pair``; ``tests/test_characteriser.py::test_complement_arc_takes_the_true_arcs_side_states``

Findings of the second user review
----------------------------------

``knit-slice char``, the flows and the studies were tried as a new user would try them on main 2b46e1e, with bad inputs, interrupts and two runs at once. Each probe now has a test that passes on the fixed code. P12 was found while the tests of P5 were written.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - P1
     - minor
     - Ctrl-C during ``knit-slice char --corner typ --temp 27,125 --jobs 1 --no-install`` let the queued ngspice run start and finish, a SIGINT to the process alone waited for every run, and both ended in a traceback and left ``build/char/runPID``.
     - Every ngspice and signoff child runs in a session of its own through ``knit_slice.processes``. The first SIGINT, SIGTERM or SIGHUP becomes an exception in the main thread, which kills every live child, cancels the queued runs, waits for the workers and removes the run folder. The command ends in one line with the status 128 plus the signal. In a probe with the real ngspice the command ended 0.10 s after SIGINT.
     - ``tests/test_char_command.py::test_a_stop_kills_the_running_run_and_starts_no_queued_one`` with stand-in ngspice and signoff, by SIGINT to the process and to its group
   * - P2
     - serious
     - SIGTERM ended Python at once, and its ngspice kept running with parent 1.
     - See P1. SIGTERM takes the same path and ends with 143.
     - ``tests/test_char_command.py::test_a_stop_kills_the_running_run_and_starts_no_queued_one``
   * - P3
     - serious
     - A second run in the same checkout re-extracted into ``build/extracted`` while the first ran, and the first failed to include its netlist.
     - Each run extracts the named cells into its own run folder with ``signoff extract --to`` and ``--out``. Two concurrent runs of ``knit-slice char ks_xor2_1 --corner typ --temp 27 --jobs 1 --no-install`` both passed, in 31.7 s and 30.5 s.
     - ``tests/test_char_command.py::test_two_runs_in_one_checkout_extract_and_simulate_apart``
   * - P4
     - minor
     - ``--temp ''`` and ``--corner ''`` ran the locked corners and installed, and ``--corner typ,slow`` installed too.
     - An empty list or item is refused. Only a run with neither option installs, as the README states.
     - ``tests/test_char_command.py::test_bad_arguments_are_refused_before_any_work``, ``test_a_run_with_either_option_does_not_install``
   * - P5
     - serious
     - ``--temp 400`` wrote a 400 C Liberty without a word, and ``--temp=-300`` failed after 20 s in ngspice.
     - A temperature outside the -40 C to 125 C that the kit's model files state is refused before any work. A stretch point of a spec row runs and is labelled in the output and in the Liberty header.
     - ``tests/test_char_command.py``, cases at -41 C, -40 C, 125 C, 126 C and 150 C
   * - P6
     - minor
     - ``char nokit_cell`` and ``--jobs -2`` failed only after extraction, and ``--jobs 0`` was taken.
     - Names and the job count are checked before any work.
     - ``tests/test_char_command.py::test_bad_arguments_are_refused_before_any_work``
   * - P7
     - serious
     - A ``cell.toml`` with ``Y_N = "A ^ B"`` ended in 16 failed measurements, and ``cells build`` took a function that disagreed with the Verilog model.
     - ``cells build`` and ``knit-slice char`` simulate the Verilog model in Icarus over every legal input state and refuse a function that differs, naming the output and the state.
     - ``tests/test_build.py::test_a_function_that_differs_from_the_model_is_refused``, ``tests/test_char_command.py::test_a_function_that_differs_from_the_model_stops_char_before_any_work``
   * - P8
     - minor
     - ``studies/comparison.py --out`` into a folder that cannot be made ended in a traceback.
     - The comparison page, the power check, the review cases, the run folders of ``run_decks`` and the README tables end a failed write in one line.
     - ``tests/test_failed_writes.py``, ``tests/test_comparison.py::test_a_failed_write_ends_in_one_line``
   * - P9
     - minor
     - ``.ci/run`` exports ``OMP_NUM_THREADS=1``, which ``nproc`` honours, so ``flow/run.sh`` ran OpenROAD on one core.
     - ``flow/run.sh`` counts the cores without that variable and gives the count to the flow as ``NUM_CORES`` and ``OMP_NUM_THREADS``. ngspice still runs with one thread.
     - ``tests/test_flow.py::test_driver_gives_the_flow_every_core_it_may_use``
   * - P10
     - minor
     - ``studies/cell_compare.py`` and ``studies/baseline_energy.py`` carried their own subcircuit reader, measure statements, ngspice runner and Liberty reader, and ``flow/block/check_netlist.py`` imported its Verilog reader from a study.
     - The package holds one subcircuit reader (``knit_slice.spice.subcircuit``), one deck writer with the studies' measure statements (``knit_slice.spice.deck``), one ngspice runner (``knit_slice.spice.run``), one Liberty lookup (``knit_slice.characterise.lookup``) on the datasheet's reader, and the gate-level Verilog and SPEF reader (``knit_slice.spice.gate_netlist``). The two studies fell from 858 and 989 lines to 708 and 696. Rerun after the move, both studies gave the same numbers in every field but the command line and the wall times, the baseline's deck was identical, and the comparison page rebuilt from those runs differed from ``doc/comparison.md`` only in the two rows that quote the command lines, which carried other output folders.
     - ``tests/test_subcircuit.py``, ``tests/test_lookup.py``, ``tests/test_gate_netlist.py``; the ``rebuilt`` check of ``doc/comparison.md`` in every CI run
   * - P11
     - minor
     - The README said that two commands were all a user needs and gave three.
     - The opening names the two commands that take a clone to the verdict, and ``make char`` follows as the step after a change.
     - ``tests/test_readme.py``
   * - P12
     - minor
     - The README's own example ``knit-slice char --corner typ,slow --temp -40,27,125`` stopped in argparse with "expected one argument", because a value that starts with a minus sign is taken for an option.
     - The command joins ``--temp`` to such a value before argparse reads it.
     - ``tests/test_char_command.py::test_a_temperature_list_that_starts_with_a_minus_sign_is_read``

Findings while drawing ks_ppg_1 and ks_regen_1
----------------------------------------------

These came up while ks_ppg_1 and ks_regen_1 were designed, drawn and signed off, and the chained converter bench was written. The schematic figures come from ngspice runs on the cells' schematics with kit inverters driving and loading them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 35 20

   * - id
     - severity
     - failing case
     - resolution
     - covered by
   * - E1
     - serious
     - A single-rail nMOS pass node of the PPG reached 0.53 V at mos_ss, 1.08 V, -40 C, and an inverter with a pMOS keeper behind it took about 3 ns to switch, or never switched with a skewed inverter. A trickle pull-up made it switch in 0.19 to 0.28 ns, but drew 8 to 21 uA in every cell whose node was low and held that low at 22 to 62 mV.
     - ks_ppg_1 steers A or B and their complements onto an inner pair restored by a REGEN pair, so one side is always pulled fully low. Two series pMOS and one nMOS give the zero digit, the restored pair steers NEG or NEG_N through a second pass network with its own REGEN pair, and an inverter drives PP. It has 17 transistors against the RPL paper's 10, and A, B and NEG arrive as dual-rail pairs. A transmission-gate negation of 15 transistors was simulated first, but no placement was found whose Metal1 and poly wiring lets M, M_N and the gate's output cross within one row. The second pass network takes M and M_N on gates alone.
     - spec rows ``ks_ppg_1_swing`` and ``ks_ppg_1_swing_150c``, ``chained_converter_low`` and ``chained_converter_high``; ``doc/transistor_counts.md``
   * - E2
     - serious
     - The chain check held every driven output at the settings' 0.15 pF, where ks_regen_1's Y rose in 0.61 ns against the chain's start of 0.15 ns, so ``knit-slice char`` stopped. No cell had a driven output before.
     - A ``cell.toml`` may give an output its own ``max_capacitance``, inside its kind's load axis and limit. Liberty and the datasheet carry it, and the chain check holds each driven output at its own value. ks_regen_1's outputs and ks_ppg_1's PP carry the load up to which their slews stay within the chain's start at every corner.
     - ``tests/test_limits.py::test_driven_output_is_held_at_its_own_max_capacitance``, ``tests/test_characteriser.py::test_own_max_capacitance_must_lie_inside_its_kind``, ``tests/test_cell.py``, ``tests/test_liberty.py::test_an_output_with_its_own_limit_keeps_it``
   * - E3
     - minor
     - ks_regen_1's REGEN pair latches, so its outputs leave the low state only when A reaches 0.79 V to 0.90 V and leave the high state when A falls to 0.50 V to 0.58 V, on the schematic across the corners.
     - Kept, since every planned driver of A swings rail to rail and the hysteresis suits a receiver at the end of a long wire. Two spec rows state the levels that it reads from either state at every corner, and its datasheet prints them.
     - spec rows ``ks_regen_1_swing_input_low`` and ``ks_regen_1_swing_input_high`` on ``benches/regen_levels.sp``
   * - E4
     - minor
     - With a REGEN pMOS removed from the layout only, ``signoff extract`` refuses the cell, since the layout no longer matches, so a study that reads ``build/extracted`` cannot run on the fault. signoff's spec check simulates the faulty layout itself.
     - The fault has two entries with one patch, one caught by LVS and one by the spec row ``ks_regen_1_swing``, whose deck ends by returning A low through a transient. A deck that started from the operating point alone could find the missing pull-up's level there.
     - fault entries ``regen_pmos_layout`` and ``regen_pmos_swing``; ``tests/test_swing_deck.py::test_walk_holds_every_legal_state_and_returns_to_the_first``
   * - E5
     - minor
     - The chained converter's delay limit of 1.2 ns is a guard about a third above the schematic's 0.89 ns at the slow corner and -40 C, not a budget that the multiplier's path sets.
     - Kept as a guard and said so in the configuration. A budget waits for the path timing study of the routed multiplier.
     - spec row ``chained_converter_delay``; pending ``plan:study:path_timing``
   * - E6
     - minor
     - The block's netlist check asked every ks cell with inputs for a legal expression, and ks_regen_1, whose only input is one gate input, has none.
     - The check asks for one only where a cell has a pass input or a dual-rail input pair.
     - ``tests/test_check_netlist.py``
   * - E7
     - serious
     - ks_ppg_1 has 24 legal states and 56 input changes. In one ngspice run of all 408 screening copies at one corner, the run had not finished after six minutes. Every one of the 56 changes then came within 5% of the slowest at some screened point, so all 1,400 table copies were due at every corner, about 22 minutes of one core each.
     - A run holds at most 48 copies, split in a fixed order that does not depend on the machine, and side states whose screened delays all lie within 1% of each other share the slowest one's tables. ks_ppg_1 then tables 18 to 20 changes per corner. The whole library took 417 s on 8 jobs and 3,006 s of ngspice time in one run of ``knit-slice char``, nine tenths of it ks_ppg_1. signoff's arcs check passed all 1,251 items of the four cells on those tables.
     - ``tests/test_characteriser.py::test_portions_split_in_order_by_a_fixed_size``, ``tests/test_characteriser.py::test_states_within_one_percent_share_the_slowest_ones_tables_in_either_order``, ``tests/test_characteriser.py::test_states_just_past_one_percent_keep_their_own_tables``, ``tests/test_char_settings.py``; signoff's ``arcs`` check; pending ``plan:char:budget``
   * - E8
     - serious
     - With an inverter of one finger, ks_ppg_1's PP reached its 0.15 ns chain start only up to 13 fF at the slow corner and 125 C, from NEG at its 0.6 ns limit, while the 200 um wire and ks_regen_1's input load it with about 17 fF.
     - The output inverter has two fingers, 1.48 um and 2.24 um in all, and the cell is one site wider. PP then keeps within the chain start up to 26 fF at every corner, and its ``max_capacitance`` is 25 fF.
     - ``PP``'s ``max_capacitance`` in ``cells/ks_ppg_1/cell.toml`` and the Liberty files, checked by the chain check of every ``knit-slice char`` run and ``tests/test_limits.py``
   * - E9
     - minor
     - The clean-clone run of ``.ci/run`` of commit 8c649b0 took 2,753 s on two cores, 1,493 s of it in ``char-timed``, which left 14 minutes to the hour.
     - The characterisation decks keep ngspice's default reltol of 1e-3 instead of 1e-4. On one deck of 48 copies of ks_ppg_1 that took 37 s against 49 s and moved no delay by more than 4e-6 of itself, no slew by more than 2e-4 and no charge by more than 7e-6.
     - the stage times that every CI run prints; signoff's ``arcs`` and ``rebuilt`` checks
