Design review
=============

The first two tables follow the design reviews of the Colser plan, the third a review of what had landed by hzlat_1, the fourth the review of the plan after its revision, the fifth the review that ran the generator on gate classes it had not been developed on, the sixth the review of how hzlat_1 keeps its nodes apart, the seventh a review of what had landed by the two-node study, and the eighth the defects filed after it. Each row gives the failing case that the review showed, its severity, the fix that the plan took, and the test or run that covers the fix today. Where nothing covers it yet, the row names its entry in ``signoff/pending``.

Unit tests run under ``make test``. "The CI run of aa60f5e" is ``bash .ci/run`` on a clean clone of commit aa60f5e with an empty HOME, which ended SIGNOFF OPEN with only rows of ``signoff/pending`` open. The README gives figures of that run in the sections Cells and Routed block.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With copy 1 and copy 2 in opposite halves of a 9-track cell, every HZ inverter sends both input copies across the centre, and the data slices need more crossing nets than the trunks can hold.
     - High
     - Copy 1 and copy 2 of each stage sat side by side with the pair gap between them; since the node-spacing review (row N2) the order search places the groups and the table keeps the nodes apart. The generator counts the nets at every cut against the free tracks and stops before drawing.
     - ``tests/test_order.py``: ``test_copies_meet_at_a_shared_supply``, ``test_count_at_the_track_count_passes`` (nine wires on the nine tracks of a 9-track cell) and ``test_count_one_wire_over_names_the_cut`` (ten). A net is split into wires between neighbouring pins, and each wire may change track at a pin that reaches both (``tests/test_route.py::test_a_net_changes_track_at_a_pin_that_reaches_both``). hzlat_1 passes the count and routes at 9 tracks and is a row cell whose spaced-node rows all keep 2.0 um (``tests/test_generate.py::test_hzlat_keeps_every_row_apart``), and which passes ``signoff`` drc, lvs, lef, abutment and routed in the CI run of aa60f5e. hzdff_1 routes at neither 9 nor 10 tracks and is an 11-track block (``plan:cell:hzdff_1-row``).
   * - R2
     - The PRBS slice had no load, and a Galois register started from all zeros stays there, so the bench could only reach its seed by forcing internal nodes.
     - High
     - The PRBS slice takes the serialiser's load mux, and the bench ramps the supply, loads a seed, and also starts from all zeros and from disagreeing copies.
     - Not built: ``plan:slice:prbs``, ``plan:bench:prbs``.
   * - R3
     - The reference model read its taps from the column description that the tap fault edits, and a tap moved to the mirror position keeps the period at 127.
     - High
     - ``colser.benches.lfsr`` computes the recurrence of the specification and reads no column description. Two tap faults are to be planted.
     - ``tests/test_lfsr.py``: ``test_register_tapped_at_bit_2_gives_the_recurrence``, ``test_next_bit_shortens_the_period`` (period 93) and ``test_mirror_tap_keeps_the_period_but_not_the_sequence`` (period 127 with sequence errors). The faults are not planted: ``plan:fault:prbs-tap-next``, ``plan:fault:prbs-tap-mirror``.
   * - R4
     - A flip was read only on the outputs, so a hit that flips one latch of a TMR cell went unseen.
     - High
     - A flip is any storage node pair changing or its copies disagreeing, and the search bisects wherever any storage element flips.
     - ``colser/benches/upset.py`` judges every storage pair of the generator input and bisects wherever a pair flips or its copies disagree. ``tests/test_upset.py``: ``test_flip_exactly_at_the_top_charge`` (a node that flips exactly at 1000 fC), ``test_no_flip_reports_the_bound`` (one that never flips), ``test_copies_that_disagree_flip`` and ``test_flip_flop_judges_the_six_pairs_of_its_generator_input``. The ``signoff`` faults check in the CI run of aa60f5e catches ``tests/faults/hzlat_nq2_merged.patch`` in the hzlat_flips row while the layout still matches its schematic, and the same run holds hzdff_flips and hzdff_rect_flips of the bench upset_hzdff at zero at both corners.
   * - R5
     - With ``legal`` on hzinv_1 only the equal-input rows are checked, so a stack wired as a plain inverter passes.
     - Medium
     - hzinv_1 has no ``legal``, the hold bench measures drift with unequal inputs, and a rewired stack is planted.
     - ``signoff/colser.toml`` gives hzinv_1 no ``legal``, so the logic check of ``signoff run signoff/colser.toml`` in the CI run of aa60f5e walks all four input vectors and passes with Y1 and Y2 floating on the unequal ones. The same run passes the hzinv_hold row (9.55 % at tt, 9.18 % at ss) and its faults check catches ``tests/faults/hzinv_plain_stack.patch`` in the logic check. ``tests/test_hold.py::test_both_orders_measured`` covers the drift with either input moving.
   * - R6
     - A pair-distance fault that lowers the limit in the generator input passes when the report reads that limit, and moves no shape when the order alone keeps the pair apart.
     - Medium
     - The limit lives in the specification and the report reads it there. Since the node-spacing review (row N2) the generator reads it there too, and the input has no pair gap.
     - ``tests/test_generate.py``: ``test_pair_just_under_the_limit_fails`` (the generator made to space at 1.95 um against the specification's 2.0 um) and ``test_limit_comes_from_the_specification`` (2.5 um drawn and judged). The ``signoff`` faults check in the CI run of aa60f5e catches ``tests/faults/hzlat_node_spacing.patch``, which compacts nq2 and nq4 0.1 um closer than their rows ask, in the generator's report, which prints the measured distances (nq2 N and nq4 P 1.930 um apart when the patched generator runs on 54d6a9d).
   * - R7
     - Slices as row cells can be placed above each other by a router and short their serial stubs.
     - Medium
     - Slices are blocks that stack only into columns.
     - The specification, section Template. The generator input refuses a slice without a pin variant (``tests/test_cellinput.py::test_refused``, case ``slice_no_variant``), and the LEF writer (``colser/layout/lef.py``) gives every cell that is not a row cell ``CLASS BLOCK``, as in ``lef/hzdff_1.lef``. No slice is drawn yet: ``plan:slice:ser`` and the other ``plan:slice`` rows.
   * - R8
     - Gates on the 0.48 um grid either break Cnt.f or waste width.
     - Medium
     - Gates sit at the rule-table pitches, and only the outline is rounded.
     - ``tests/test_rules.py::test_derived_figure`` (contacted pitch 0.51 um, series pitch 0.31 um) and ``tests/test_place.py::test_series_gates_with_pads_in_both_rows`` (on the generator case ``hzinv_cross_case``, series gates 0.48 um apart with their pads on the low and middle gate rows, and 0.395 um with their pads on the low and high rows). ``hzinv_cross_case`` passes ``signoff`` drc, lvs, lef and abutment, and hzinv_1 drc and abutment, in the CI run of aa60f5e.
   * - R9
     - The CI budget was counted in wall minutes on 8 cores and breaks on 2.
     - Medium
     - The budget counts core-minutes and CI prints the wall and CPU time of each stage.
     - ``.ci/run`` and ``colser/stage.py``, tested in ``tests/test_stage.py::test_exit_code_and_line`` and ``::test_log_is_appended``. The README's CI section gives the stage times of the CI run of aa60f5e, 31.95 minutes wall and 153.73 CPU minutes on 8 cores, and puts that at about 77 minutes on a 2-core machine, beyond the 60-minute limit. The plan's CI budget section sets the budget of about 380 core-minutes for the 8 cores of this machine and say that it does not fit 2, so the overrun on 2 cores is no row of ``signoff/pending``.
   * - R10
     - Q1 and Q2 named both the output pins and the storage nodes.
     - Low
     - Storage nodes are nq1 to nq22, and Q1 and Q2 are only the pins.
     - The specification (sections Cells and Redundant nodes) and ``cells/hzlat_1.cdl`` name the storage nodes nq1 to nq22, and the merged-node fault ``tests/faults/hzlat_nq2_merged.patch`` leaves Q1 and Q2 in place, as the upset bench reads them apart (``tests/test_upset.py::test_output_flip_recorded_apart``).

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A particle between the diffusions of nq1 and nq22 pulls both low while the feedback gates conduct, so both inputs of the first HZ inverter go wrong and hzlat_1 flips. The plan limited only the listed pairs, and one-net strikes never show it.
     - High
     - The specification lists every node combination that the 2.0 um limit covers, including nq1 with nq22 and nq2 with nq11, and the layout report measures each row of that table for its cell.
     - The report reads the table through ``colser/spec.py`` (``tests/test_spec.py::test_rows_of_each_kind``) and measures each hzlat_1 row on the drawn cell: ``tests/test_generate.py::test_hzlat_keeps_every_row_apart`` requires a result for every row and none under 2.0 um. A generator run of hzlat_1 on 54d6a9d measures 90 of its rows, nq1 with nq22 and nq2 with nq11 among them, the least 2.002 um apart (nq2 N and nq4 P), as the README's section Cells gives them. The 26 rows with GATE1 or GATE2 have no diffusion in the cell and are reported as not measured (``tests/test_report.py::test_a_row_without_diffusion_is_not_measured_and_says_so``). They bind the cells that drive those inputs: ``plan:block:driver-spacing``.
   * - S2
     - hzdff_1 can store old data when each copy meets setup to its own clock but the clocks are skewed.
     - High
     - Liberty constrains D1 and D2 against both clocks and gives outputs arcs from both. The fix first had these arcs characterised with skewed clocks, which the review after hzlat_1 (row H7) replaced by arcs taken with the copies switching together.
     - The specification, section Timing of the paired inputs. ``tests/test_characterise.py::test_constraints_reach_both_copies``, ``tests/test_liberty.py::test_latch_reads_back`` and ``::test_flop_reads_back``. The ``signoff`` arcs check of the CI run of aa60f5e re-simulates the setup and hold of D1 and D2 against both clock copies of hzlat_1 and hzdff_1. The skew bench (``colser/benches/skew.py``, stage skew of the same run) compares OpenSTA with ngspice while one copy is 50, 100 or 200 ps late (the README, section Views), tested in ``tests/test_skew.py::test_sta_adds_the_clock_skew``, ``::test_sta_adds_the_data_skew`` and ``::test_late_copy_delays_the_output``.
   * - S3
     - A deserialiser hold latch that is transparent while EN is high can take the next shift when EN is launched from a rising edge.
     - High
     - Each hold latch copy is transparent only while its EN is high and its CLK is low, and a des8 bench runs back-to-back words.
     - The specification, section Deserialiser hold latch. Not built: ``plan:study:des-en-timing``.
   * - S4
     - x^7 + x^6 + 1 in Galois form has two readings with mirrored sequences and one period.
     - High
     - The specification states s[n] = s[n-6] xor s[n-7] and the tapped bit, and ``colser.benches.lfsr`` computes that recurrence.
     - The specification, section PRBS source, and ``tests/test_lfsr.py::test_recurrence_has_the_full_period`` and ``::test_register_tapped_at_bit_2_gives_the_recurrence``.
   * - S5
     - No column slice is struck, though each slice is drawn with its own order and coupling.
     - Medium
     - The upset bench strikes every data slice and the clock buffer in every hold state.
     - The specification, section Upset testing. Not built: ``plan:study:slice-upset``.

.. list-table:: Review after hzlat_1
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - On a fresh clone, ``make`` and then ``make test``, as the README gives them, end SIGNOFF FAIL, because every planted-fault build calls ``build/venv/bin/python``, which only ``.ci/run`` created. ``make`` also installed the package into whichever ``python3`` came first on ``PATH``.
     - High
     - ``make`` creates ``build/venv`` and installs the package there, puts the environment first on ``PATH`` for every step, and the signoff configuration starts its benches and fault builds with the environment's Python. ``.ci/run`` adds only apt packages, the tool checks, the list of open items and the stage times.
     - A run of ``make`` and ``make test`` on a clean clone of 45c009d with an empty HOME and nothing run before (SIGNOFF OPEN, with only rows of ``signoff/pending`` open), and the CI run of aa60f5e. The README's CI section gives both runs.
   * - H2
     - The characteriser's ngspice runner looked only for "error" in its log, so a run that the benches would void for "fatal", "aborted", "timestep too small" or a missing data file was booked into the Liberty tables.
     - Medium
     - One runner, ``colser.spice.run_ngspice``, serves the characteriser, the hold bench and the upset bench. It voids a run on a non-zero exit or an error, fatal, aborted or "too small" line, and the characteriser's reader refuses a missing, empty, short, long or non-finite data file.
     - ``tests/test_spice.py``: ``test_failed_run_fails`` (exit code, error, fatal, timestep, aborted, each with a clean data file), ``test_garbled_data_of_a_clean_run_fails`` (nine kinds of missing or garbled data), ``test_data_of_an_earlier_run_is_not_read``, ``test_missing_ngspice_fails`` and ``test_failing_deck_fails``, with a stand-in ngspice and with the real one.
   * - H3
     - The layout report's ``ok`` was true for a cell that lists no pairs and for a layout that does not match its netlist, ``least_cross_stage_distance_um`` stayed null for hzlat_1 because the SPICE reader raises net names to upper case, and a cell that failed the report left its GDS, LEF and JSON in ``build/``.
     - High
     - The report fails on a netlist mismatch, on a cell that measures no pair unless its generator input gives an ``unpaired`` reason, and on any pair under the limit, and lists each reason under ``problems``. It records the least cross-stage distance with its two nets (3.275 um, nq3 to D2, in hzlat_1 in a generator run on 54d6a9d, as the README's section Layout report gives it). The generator draws and judges under ``build/rejected/`` and moves the outputs into place only when every stage passes.
     - ``tests/test_report.py``: ``test_layout_that_differs_from_its_netlist_fails``, ``test_cell_without_pairs_fails_unless_it_says_why``, ``test_each_pair_under_the_limit_is_named`` and ``test_cross_stage_distance_from_the_drawn_rectangles`` (the figure measured again between the drawn Activ rectangles). ``tests/test_generate.py``: ``test_pair_just_under_the_limit_fails`` and ``test_a_failed_run_removes_the_earlier_outputs``. ``tests/test_cellinput.py::test_refused`` (the ``no_pairs`` cases) and ``::test_unpaired_cell_gives_its_reason``.
   * - H4
     - The LEF writer sorted the signal pins by name, so ``signoff`` LVS fails ``port_order`` for any cell whose ``.subckt`` line is not alphabetical, such as the usual output-first order.
     - Medium
     - The LEF writer lists the pins in the order of the ``.subckt`` line and fails when a port has no drawn pin or a pin is no port.
     - ``tests/test_generate.py::test_lef_pins_follow_the_subcircuit`` on the new generator case ``tests/cases/cells/nor2_yfirst_case`` (ports Y A B VDD VSS), which ``signoff/cases.toml`` checks for drc, lvs, lef and abutment. With its pins sorted by name, as the old writer had them, ``signoff`` lvs failed ``nor2_yfirst_case/port_order``.
   * - H5
     - The datasheet gave no critical charge per node, which the requirements ask for, and did not start with the ports.
     - Low
     - The datasheet starts with a port table (direction from the CDL, function from a ``[ports]`` table in the logic file) and gives the least critical charge of every struck net over both stored states at tt and at ss, or "> 1000 fC", with the rectangular hits, read from ``build/upset/``.
     - ``tests/test_datasheet.py``: ``test_least_charge_over_both_states`` (the lower value in either state, a bound in one state and a flip in the other, and the limits of the bound), ``test_garbled_results_fail``, ``test_missing_corner_file_fails``, ``test_hzlat_ports_follow_the_subckt_line`` and ``test_ports_that_disagree_with_the_cdl_fail``. ``tests/test_logic.py::test_garbled_ports_fail``. The datasheets stage of the CI run of aa60f5e writes the datasheets.
   * - H6
     - The README cited a 0.02 fC sweep of the critical charge on sg13g2_dlhq_1 as the second simulation of the upset bench's bisection, but its deck was not committed, so the comparison could not be run again.
     - Low
     - The sweep deck is committed, and the upset bench can strike a kit cell whose storage node its fixture names (qint of sg13g2_dlhq_1), which the TMR reference will also need.
     - ``tests/test_qcrit_crosscheck.py::test_bisection_within_one_percent_of_the_sweep`` runs the bench's bisection and ``benches/crosscheck/dlhq_qcrit_sweep.sp`` on qint in both stored states at tt and requires the bisection within 1 % of the sweep's first flip (11.19 against 11.14 fC and 17.47 against 17.44 fC in the unit-test run of 2026-12-22). The sweep fails when its first step already flips or when no step flips.
   * - H7
     - The specification's rule on paired-input timing had the arcs characterised with the clock copies skewed apart. ``signoff`` re-simulates every arc with the pair switching together under ``legal``, so a GATE1 to Q1 table of hzlat_1 taken with GATE2 100 ps late would fail its arcs check, and a timing tool that adds the skew would count it twice.
     - Medium
     - The rule now gives every output arcs from both copies of its clock and data, and every data copy constraints against both clock copies, all characterised with the copies switching together, and a testbench compares OpenSTA's prediction with ngspice at 50, 100 and 200 ps between the copies. It applies to hzlat_1 as well.
     - The specification, section Timing of the paired inputs. The ``signoff`` arcs check of the CI run of aa60f5e re-simulates the arcs of hzlat_1 and hzdff_1 from both copies with the pair switching together, and the skew stage of the same run gives hzlat_1's GATE1 to Q1 delay with GATE2 late by 50, 100 and 200 ps as 341.7, 391.7 and 491.7 ps from OpenSTA against 338.9, 392.0 and 494.4 ps from ngspice (the README, section Views). ``tests/test_skew.py::test_sta_adds_the_clock_skew`` checks that OpenSTA adds the skew once.

The figures in the failing cases of the fourth table are the reviewer's, from about 115 ngspice transients on the extracted hzlat_1 at tt with the upset bench's fixture and from distances measured on the drawn GDS. They have not been run again here.

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The first revision called a net sensitive through its N diffusion only while it holds 1 and through its P diffusion only while it holds 0. No row could then bind a P-only stack node such as pa1 of hzlat_1, which sits near VDD, yet pa1 pulled up together with nq22 pulled low flips the latch at 22 fC each. D1 and D2 pulled below VSS together open both input pass gates and flip it at 1000 fC, above the 200 fC where the study then started.
     - High
     - The spaced-node table comes from the two-node strike study. Each row names its nets, the diffusion type driven and the stored state. Nets with one diffusion type are always driven in that type's sense, nets with both toward the other rail, and the study starts at 1000 fC. The single-node bench drives single-type nets in their physical sense as well.
     - The study (``colser/benches/upset2.py``) pulls N-only nets low and P-only nets high in every state (``tests/test_upset2.py::test_push_and_driven_diffusion``) and starts at 1000 fC (``::test_pair_flips_exactly_at_the_top_charge`` and ``::test_pair_held_below_the_top_charge``, a pair that flips exactly at 1000 fC and one that holds there). Its hzlat_1 rows in the table include pa1 P with nq22 N (``::test_committed_study_in_the_specification``). upset_hzlat drives single-type nets in their physical sense as well (row N4, ``tests/test_upset.py::test_physical_cases_where_the_level_push_differs``). D1 and D2 pulled below VSS together are not struck yet: ``plan:study:upset2-own-rail``.
   * - V2
     - The specification's table lacked combinations that flip the signed-off hzlat_1. The complement clocks gn1 and gn2 hold 1 during hold, and pulled low together they open both input pass gates, so the latch flips at 60 fC each, while their N diffusions lie 0.68 um apart. The report could not see it, because it measured copy 1 against copy 2 only and the clock inverters belong to neither. At 9 tracks the N and P rows sit about 1.4 um apart, so combinations of N with P diffusion bind as well.
     - High
     - The study runs before the generator changes, its full table goes into the specification, and the report measures every row for every stage, clock inverters included. A planted fault draws the two clock inverters side by side and must fail the report.
     - The table holds the study's 116 hzlat_1 rows, gn1 N with gn2 N among them (``tests/test_upset2.py::test_committed_study_in_the_specification`` and ``::test_specification_rows_are_the_ones_the_study_writes``), and the report (``colser/layout/report.py``) measures every row for every stage and the clock inverters (``tests/test_generate.py::test_hzlat_keeps_every_row_apart``). The faults check of the CI run of aa60f5e catches ``tests/faults/hzlat_clock_inverters.patch``, which draws the two clock inverters side by side, in the generator's report (gn1 and gn2 0.640 um apart when the patched generator runs on 54d6a9d).
   * - V3
     - An arc of one copy characterised with the other copy late holds 383 ps in the GATE1 to Q1 table of hzlat_1, where ``signoff`` re-simulates 281 ps with the pair switching together, so the arcs check fails, and a timing tool that adds the skew itself counts it twice.
     - Medium
     - Arcs and constraints from both copies, characterised with the pair switching together, and a testbench that compares OpenSTA's prediction with ngspice at skews of 50, 100 and 200 ps.
     - The specification, section Timing of the paired inputs (row H7). The ``signoff`` arcs check of the CI run of aa60f5e passes hzlat_1's GATE1 to Q1 arcs, taken with the pair switching together, and the skew stage of the same run shows OpenSTA adding the skew once (row H7, ``tests/test_skew.py::test_sta_adds_the_clock_skew``).
   * - V4
     - The two-node study had no place in the CI budget. At about 0.9 CPU-s a run it needs about 460 runs for hzlat_1, 2,500 for hzdff_1 and over 7,000 for a data slice at one corner, so three slice types at two corners alone exceed the 480 core-minutes of 60 minutes on 8 cores. Left out of CI, its table goes stale.
     - Medium
     - The study on the schematics runs through ``make upset2`` when a cell's CDL changes and commits a CSV with the CDL's hash, which CI compares with the CDL and with the specification's table. The study of the extracted central cells runs in CI at tt, in a near form that strikes only the combinations drawn closer than 2.0 um and those with a net that has no diffusion in the cell, and the full study of the extracted cells runs through ``make upset2-extracted`` for review.
     - ``tests/test_upset2.py::test_committed_study_ran_on_the_schematic`` and ``::test_committed_study_in_the_specification``, for hzlat_1 and hzdff_1. The stages upset2-near-hzlat and upset2-near-hzdff of the CI run of aa60f5e strike 159 of the 462 combinations of the extracted hzlat_1 and 491 of the 2520 of hzdff_1, in 1.11 and 4.07 minutes wall (8.00 and 31.01 CPU minutes). ``tests/test_upset2.py::test_near_filter_at_the_distance`` and ``::test_near_command_leaves_far_rows_unconfirmed`` cover the near form.

The fifth review wrote cells of the slices' coming gate classes (wide clock-buffer devices, the load and shift multiplexer, the hold latch and the exclusive OR) as 9-track row cells at the kit's device sizes, and none came out. The rows give the failure classes it reported. Each new generator case named below is in ``tests/cases/cells`` and in ``signoff/cases.toml``, which checks drc, lvs, lef and abutment in the CI run of aa60f5e.

.. list-table:: Review of the generator on new gate classes
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A device wider than its row is split into fingers, and the report's own comparison of layout and netlist did not merge parallel devices, so every cell with a folded device stopped with "the layout of CELL does not match its netlist". At 9 tracks a finger takes at most 0.56 um (N) and 0.98 um (P), so the kit's 1x sizes already fold.
     - High
     - The report combines parallel devices in the extracted and in the schematic netlist before it compares them.
     - ``tests/test_generate.py::test_cases_at_kit_sizes_come_out``: ``inv4_case`` (8 fingers from 2 devices), ``inv16_case`` (30 from 2), ``tgmux2_case`` (10 from 6) and three cases without folded devices match their netlists in the report, and every case passes ``signoff`` lvs in the CI run of aa60f5e.
   * - G2
     - The folding rounded the finger width down to the 5 nm grid first, so 2.96 um became 8 x 0.37 um and 4.48 um 7 x 0.64 um, and N and P of one gate came out with different counts.
     - Medium
     - The fold takes the fewest fingers that fit, at least the netlist's own count, with equal fingers rounded down to the grid and the last one taking the rest, or with the rest spread a grid step at a time where the last finger would not fit, so the fingers add up to the device exactly; a width off the grid is refused. Where a gate net drives one N and one P device, both take the larger count unless a finger would drop under a contacted diffusion (0.30 um). Under a gate pad on the middle row (row G6) 2.96 um folds into 4 x 0.74 um and 4.48 um into 4 x 1.12 um, the kit's own counts; folded for split gates, 2.96 um takes 5 x 0.49 um and 0.51 um.
     - ``tests/test_fold.py``: ``test_fewest_n_fingers_at_and_just_past_the_row``, ``test_fewest_p_fingers_at_and_just_past_the_row`` and ``test_fewest_fingers_under_a_split_gate`` (0.96 and 0.965 um, 1.24 and 1.245 um, 4.96 and 4.965 um, and 0.56 and 0.6 um for split gates), ``test_a_split_device_just_past_the_row_has_no_fold`` (0.565 um), ``test_a_shared_gate_takes_the_larger_count_in_either_row``, ``test_the_shared_count_is_dropped_where_a_finger_would_lose_its_contact``, ``test_fingers_add_up_to_the_device_width``, ``test_the_rest_is_spread_where_the_last_finger_would_not_fit`` (22 fingers), and ``test_a_width_off_the_grid_is_refused``, ``test_a_device_narrower_than_a_contact_is_refused`` (0.295 um) and ``test_a_gate_under_the_rule_is_refused``, which must fail. ``inv4_case``, ``buf4_case`` and ``inv16_case`` pass ``signoff`` drc and lvs in the CI run of aa60f5e.
   * - G3
     - The order ignored finger widths and put a narrow device (a 0.30 um keeper) between wider ones in one strip, and the draw stage refused the notch (Act.b). With unequal fingers of one device, the diffusion beside the narrower finger then touched its poly above the channel, which ``signoff`` drc failed as Gat.d in ``inv4_case`` and ``celem_case``.
     - High
     - The order carries each row's last finger width and whether it narrowed. A finger that would leave the one before it narrower than both neighbours starts a new strip, and the order counts that strip in its cost, so it keeps equal widths together and puts a narrow finger at a strip end. A supply shared across two groups is broken where it would leave a notch. Beside a gate, diffusion is as tall as that gate's channel, an end contact takes its own finger's height, and diffusion taller than a neighbouring channel keeps Gat.d from that poly in the compaction and in the fill.
     - ``tests/test_order.py``: ``test_a_narrow_finger_goes_to_the_end_of_its_strip``, ``test_a_step_of_one_grid_is_a_step`` (0.495 um between 0.5 um fingers, in both orders), ``test_a_strip_breaks_only_where_a_finger_would_be_a_notch`` and ``test_a_supply_shared_across_groups_is_broken_at_a_notch``. ``tests/test_place.py``: ``test_own_diffusion_taller_than_the_channel_keeps_gat_d`` (at the channel top and 5 nm above it) and ``test_fill_beside_a_narrower_gate_steps_gat_d_from_its_poly`` (narrower finger first and second). ``celem_case`` passes ``signoff`` drc in the CI run of aa60f5e.
   * - G4
     - N and P fingers were paired by gate net, so in a pass-gate pair the source and drain nets swap rows at both ends, and the two nets that swap cannot both reach the gate band. The track count passed (4 band nets against 5 tracks) and the failure showed only in the router.
     - High
     - A group with pass-gate pairs is paired by gate net, by source and drain nets (its pass devices then folded to the narrower fingers of split gates) or not at all, and the order search of row N2 tries these pairings together with the order and mirroring of the groups. Neighbouring split columns whose selects swap are drawn as a crossed pair: one column keeps both gate pads, the other only its N pad, and a poly jog across the band, Gat.b from the pads of both gate rows, joins the crossed gates. The count splits each net into wires between neighbouring pins, matches the wires over every cut to the tracks that both their pins reach and that no other net's strap or gate contact blocks, and refuses a wire that no one track serves.
     - ``tests/test_order.py``: ``test_pass_gates_pair_by_gate_or_by_diffusion`` (either input order), ``test_neighbouring_crossed_columns_share_a_gate_through_a_jog``, ``test_the_column_that_keeps_both_pads_agrees_with_earlier_split_columns`` (either order), ``test_the_count_refuses_a_wire_that_no_track_serves``, ``test_most_tracks_matches_wires_to_tracks`` (unequal sets in both orders) and ``test_search_counts_its_limit_and_starts_with_the_default``. ``tests/test_route.py``: ``test_the_jog_keeps_gat_b_from_both_gate_pads``, ``test_a_band_too_narrow_for_a_jog_is_refused`` (0.79 um between the gate rows passes, 0.75 um fails) and ``test_a_jogged_pad_stays_low_and_stretches_across_the_band``. ``tgmux2_case``, ``tglatch_case`` and ``xortg_case`` pass ``signoff`` drc, lvs, lef and abutment in the CI run of aa60f5e. The count still passes the ``tgmux2_case`` order whose A0 and A1 straps share a column, and two split columns whose pads would both need the middle gate row, which only the router refuses (``tests/test_order.py::test_the_router_refuses_the_straps_that_share_a_column`` and ``::test_the_router_refuses_split_gates_of_both_rows``). Both stand as listed misses (``::test_the_count_sees_straps_that_block_the_gate_rows`` and ``::test_the_count_refuses_a_gate_net_on_split_gates_of_both_rows``) and on ``signoff/pending`` as ``plan:router:count-straps`` and ``plan:router:count-split-pads``.
   * - G5
     - A drain strap carrying a Via1 up to the middle band track ends its Metal1 at 1.825 um, and a Metal1 gate run on the 2.10 um row in the same column starts at 1.995 um: 0.17 um, under M1.b. The router treated the two band places as compatible. ``aoi21_case`` failed ``signoff`` drc M1.b at (0.965, 1.91).
     - High
     - The template gives the Metal1 span of every use of the band in a column (a strap to a via or a run at a height, a pad on its row or stretched, a run, a strap across the band), and the rule table decides whether two spans keep M1.b. The router claims spans instead of named places and refuses two nets whose spans in one column come closer than M1.b.
     - ``tests/test_route.py``: ``test_the_middle_via_and_the_high_run_are_refused`` (the 0.17 um case and its mirror), ``test_every_pair_of_band_positions_at_and_just_past_the_rule`` (16 uses, each pair moved to exactly M1.b, which passes, and 5 nm closer, which fails), ``test_a_run_is_refused_beside_a_strap_too_close_in_y``, ``test_straps_of_one_slot_side_keep_m1b_in_y`` and ``test_an_unknown_band_use_is_refused``. ``aoi21_case`` passes ``signoff`` drc in the CI run of aa60f5e.
   * - G6
     - Cells drawn after hand fixes came out at 1.75 to 2.2 times the area of the nearest kit cell with the same device sizes.
     - Medium
     - Besides the fold's fewer fingers, the template now has a third gate row between the two, on the middle band track (1.68 um in a 9-track cell). A gate shared by its N and P fingers has its pad there, which leaves 0.96 um for an N finger and 1.24 um for a P finger, so the kit's 1x sizes take one finger each. Split gates keep the low and high rows and their 0.56 um and 0.98 um limits. The middle pad is 0.27 um tall, so that Metal1 runs on the band tracks either side pass it, and 0.34 um wide for the area rule. Where a pad may sit on more than one row, the router takes the row that crowds the pads of the neighbouring gates least. Diffusion keeps pSD.c inside the pSD drawn beyond the cell edge, which ``signoff`` drc found missing in ``inv4_case`` once its diffusion reached the edge.
     - The area table of the README's section Generator cases, from the timed generator runs of 2026-12-23 that it describes: ``aoi21_case`` and ``nand2_kit_case`` are as small as sg13g2_a21oi_1 and sg13g2_nand2_1, and ``inv4_case``, ``buf4_case`` and ``inv16_case`` are 1.26 to 1.37 times their kit cells, most of it where a strap joins an N and a P drain across the band between two middle-row pads. ``tests/test_fold.py::test_nine_track_rows_take_these_fingers``, ``tests/test_route.py::test_pads_at_and_just_past_the_split_rows`` (a shared gate at the split limits may take any gate row, and 5 nm past either limit it loses the row beside that finger), ``::test_the_middle_pad_leaves_m1b_to_runs_on_the_tracks_beside_it``, ``::test_a_pad_beside_another_net_pad_of_the_next_gate_is_crowded`` and ``tests/test_place.py::test_diffusion_keeps_psd_c_at_the_cell_edge``.
   * - G7
     - Running the generator on further gate classes of the coming slices found three more failures: a clock-buffer output stage (16x, 30 fingers) stopped the order at its limit of 16 gate columns, a device of many fingers could not let its last finger take the rounding within the row, and a latch with buffered data and clock inputs (``buflatch_case``) needs four nets in the band's Metal2 beside its output inverter, where the 9-track band holds three.
     - Medium
     - The order counts interchangeable fingers (one device, one width) as a kind, and bounds the search by the ways the columns can be left over (2^16); the fold spreads the rest where the last finger would not fit. The latch stayed a listed miss.
     - ``tests/test_order.py``: ``test_many_fingers_of_one_device_order_as_one_kind`` (22 fingers) and ``test_a_stage_too_large_to_order_is_refused`` (16 columns of their own kinds pass, 17 fail). ``inv16_case`` passes ``signoff`` drc, lvs, lef and abutment in the CI run of aa60f5e. ``buflatch_case`` stood on ``signoff/pending`` as ``generate:buflatch_case`` with its error until the order search of row N2 drew it, 9.12 um wide, and it passes ``signoff`` drc, lvs, lef and abutment in the same run.

The sixth review struck the extracted hzlat_1 at two nets at once and found combinations that flip the latch and that the spaced-node table did not hold, and it found that the generator spent two empty 2.0 um gaps between the copies of each stage in one fixed stage order (4.95 um of the 20.16 um width, 13 tracks high). The runs named below are the CI run of aa60f5e, the full study of the extracted hzlat_1 (Two-node strike study, section Runs), and the schematic study committed in ``doc/upset2/hzlat_1_tt.csv``.

.. list-table:: Review of hzlat_1's node spacing
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Struck two at a time on the extracted hzlat_1 at tt, gn1 with gn2 (both pulled low in hold, which opens both input pass gates) flipped the latch at 60 fC, 0.68 um apart, and nq2 with nq3, nq3 with nq22, nq1 with nq4, nq4 with nq11 and pa1 with nq22 at 16.5 to 23 fC, none of them in the table.
     - High
     - The two-node study (``colser/benches/upset2.py``, ``make upset2``) strikes every pair of nets of the schematic at tt in both stored states, N-only nets pulled low, P-only nets high and the others toward the rail opposite their level. Every combination that flips goes into the spaced-node table with the diffusion driven on each net, the state and the least charge: 116 rows, from 12.89 fC (nq1 N with nq3 P) to 632.09 fC, among them gn1 with gn2 (46.14 fC in stored0) and the copy-1 pairs that flip the whole copy, such as nq1 with nq3. The report measures every row between exactly those diffusions, for every stage and the clock inverters, and fails below 2.0 um. The 26 rows with GATE1 or GATE2 name a node without diffusion in the cell and bind its drivers (``plan:block:driver-spacing``). The study drives a net with both diffusions only toward the rail opposite its level, so D1 and D2 pulled below VSS at level 0, which the review's probe flipped at 1000 fC, is not struck (``plan:study:upset2-own-rail``).
     - ``tests/test_upset2.py``: ``test_committed_study_ran_on_the_schematic`` (the study's hash against ``cells/hzlat_1.cdl``), ``test_committed_study_in_the_specification`` (every flipping row in the table with its charge), ``test_specification_rows_are_the_ones_the_study_writes``, ``test_pair_flips_exactly_at_the_top_charge``, ``test_unequal_least_charges_in_both_orders``, ``test_missing_netlist_fails``, ``test_garbled_netlist_fails``, and ``test_pair_bisection_within_one_percent_of_the_sweep`` (nq3 with nq4 against a second simulation that raises the charge in 0.05 fC steps, 27.63 and 32.93 fC against 27.60 and 32.85 fC in the run that committed the study). ``tests/test_generate.py::test_hzlat_keeps_every_row_apart``. The ``signoff`` faults check of the CI run of aa60f5e catches ``tests/faults/hzlat_node_spacing.patch`` and ``tests/faults/hzlat_clock_inverters.patch`` in the generator's report (nq2 N and nq4 P 1.930 um apart, and gn1 and gn2 0.640 um apart, when the patched generator runs on 54d6a9d).
   * - N2
     - The generator kept stages apart instead of nodes, with a pair gap between the two copies of each stage in a fixed stage order, so hzlat_1 was a 13-track block of 110.07 um2.
     - High
     - The input has no pair gap. The compaction keeps each row's diffusions apart, diagonally where they lie in different rows, and lets other devices stand between them. The order stage searches the placement, mirroring and pass-gate pairing of the groups with exact cut counts: a climb from the default order and from random starts (seed 2026, 150 steps, 3000 orders counted) that lowers the nets beyond their tracks, the spaced pairs that stand too close across one gate, and an estimated width. A cell with no more than 3000 orders has every one counted. The orders that pass the count are routed narrowest first (at most 60), the narrowest of the first 12 routes is drawn, and the heights are tried from 9 tracks up. hzlat_1 comes out as a 9-track row cell of 16.80 x 3.78 um (63.50 um2), 0.51 times the 125.19 um2 of a TMR latch of kit cells. The search also draws ``buflatch_case``, the listed miss of row G7, and shrinks ``hzinv_cross_case`` and ``cinvlatch_case``.
     - ``tests/test_order.py``: ``test_search_counts_its_limit_and_starts_with_the_default``, ``test_search_is_fixed_by_its_seed``, ``test_a_small_space_is_counted_whole``, ``test_overflow_adds_the_wires_beyond_each_cut``, ``test_spaced_nodes_across_one_gate_conflict``, ``test_spaced_rows_of_one_slot_conflict_just_past_their_gap`` and ``test_estimate_grows_by_what_a_spaced_pair_asks``. ``tests/test_place.py``: ``test_apart_names_exactly_the_diffusions_of_its_rows``, ``test_apart_across_rows_takes_the_diagonal`` (at and past the row gap), ``test_spaced_diffusions_are_compacted_to_the_distance`` and ``test_spaced_diffusions_in_two_rows_keep_the_diagonal``. ``tests/test_report.py::test_typed_rows_against_the_generator_marks`` compares the report's distances with the generator's own marks. ``tests/test_generate.py::test_hzlat_keeps_every_row_apart`` requires hzlat_1 at 9 tracks. hzlat_1 and every generator case pass ``signoff`` drc, lvs, lef and abutment in the CI run of aa60f5e.
   * - N3
     - The study had no place in CI: nothing tied the table to the CDL, and the extracted cell was never struck at two nets.
     - Medium
     - The committed CSV carries the CDL's sha256, and the unit tests fail when it differs or when the table lacks a flipping row. CI runs the study on the extracted hzlat_1 and hzdff_1 at tt in its near form (stages upset2-near-hzlat and upset2-near-hzdff), which strikes every combination drawn closer than 2.0 um and every one with a net that has no diffusion in the cell. Each combination that flips and that the table lacks must stand on ``signoff/pending`` with its nets, state, charge and drawn distance. The combinations drawn farther apart are struck by the full study, ``make upset2-extracted``, which is run for review, and their pending rows say so.
     - The near stages of the CI run of aa60f5e printed their listed misses with no row wrong (the README, section CI). The full study of the extracted hzlat_1 flips it in 121 combinations and confirms its six ``upset2:hzlat_1`` rows on ``signoff/pending``: four with GATE1 or GATE2 on one side, and gn1 N with pd1 P and gn2 N with pc1 P, drawn 3.745 um and 5.760 um apart. ``tests/test_upset2.py``: ``test_listed_flips_pass``, ``test_unlisted_flip_fails``, ``test_row_that_no_longer_flips_fails``, ``test_row_now_in_the_table_fails``, ``test_changed_reason_fails`` and ``test_near_command_leaves_far_rows_unconfirmed``.
   * - N4
     - The single-node bench drove every net toward the rail opposite its level only, while a hit on an N-only node pulls it below VSS and one on a P-only node above VDD whatever it holds.
     - Medium
     - upset_hzlat strikes N-only nets low and P-only nets high as well, in the states where the first strike drives them the other way, so each corner has 60 cases instead of 44.
     - ``tests/test_upset.py::test_physical_cases_where_the_level_push_differs`` and ``::test_simulated_physical_strikes`` (16 added cases, 60 in all), and the ``signoff`` spec check of the CI run of aa60f5e holds hzlat_flips and hzlat_rect_flips at zero at both corners.
   * - N5
     - The search drew hzinv_1 at 5.28 um instead of 5.76 um, and the order it took routes A1 on the 1.26 um trunk and A2 on the 1.68 um one. Its floating outputs then drifted 10.11 % at tt in hzinv_hold, over the 10 % limit; the eight orders of the cell drift from 9.00 % to 10.28 %.
     - High
     - The generator input fixes A1 on the 1.68 um trunk and A2 on the 1.26 um one. The cell is now drawn 4.80 um wide.
     - The hzinv_hold row of ``signoff`` in the CI run of aa60f5e (9.55 % at tt, 9.18 % at ss, against the 10 % limit), and ``tests/test_generate.py::test_hzinv_writes_every_view``, which requires A1 on the 1.68 um trunk and A2 on the 1.26 um one.

The seventh review read the code and documents that had landed by the clean-clone CI run of 5432656, ran that CI run, and ran the generator on gate classes it had not been developed on. Its rows name the runs and tests of the commit that closed it. "The CI run of c341a03" is ``bash .ci/run`` on a clean clone of that commit with an empty HOME.

.. list-table:: Review after the two-node study
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A 1000 fC hit that moved only Q1 or only Q2 was booked by ``upset`` as no flip, written as ``output`` with ``qcrit_bound`` 1, and the datasheet reader stopped on that row. For an output-only rectangular hit the datasheet printed "flipped by" where ``rect_flips`` counted none.
     - High
     - The flip has one definition, ``Outcome.flip`` in ``colser/strikes.py``, after the specification's Upset testing section: a hit flips the cell when a storage pair of the generator input reads another value than before the hit or its copies disagree, and the outputs are recorded apart. The same module holds the results format, its writer and a reader that refuses a row whose bound, charge or miss disagrees with its outcomes. The bench's flips, rect_flips and qcrit_bound and the datasheet's charge and "flipped by" text all read it, and the datasheet no longer imports the bench.
     - ``tests/test_strikes.py``: ``test_output_only_top_hit``, ``test_rectangular_rows_counted_and_printed_alike`` (50, 500 and 5000 ps), ``test_least_passes_over_output_only_hits`` and ``test_least_beside_an_output_only_top_hit`` in both orders, ``test_garbled_row_fails``. ``tests/test_datasheet.py::test_output_only_row_beside_a_flip`` and ``::test_output_only_row_alone``. The committed datasheets come out unchanged in the CI run of c341a03.
   * - T2
     - Rows S1 and V2 said that hzlat_1 was not drawn and that the clock-inverter fault was not planted. G4 gave search limits (48 orders, the first 6) and tests that no longer existed. Other rows gave figures that the README and the layout report no longer gave, and several named pending rows that had been built and deleted.
     - Medium
     - Every row of the six earlier tables was read against the landed code, tests, ``signoff/pending`` and the README, and rewritten where it was false: S1, S2, V1 to V4, G4 to G6, H3, H7, R4 to R6, R9, N1 to N3 and N5. A covered row names its test as ``file::name`` or its run, and an open one its pending row.
     - Each cited test exists and passes in the unit tests of the CI run of c341a03. Every pending row that a table names is on ``signoff/pending``.
   * - T3
     - The README gave the injected charge of the upset pulses (997.8 and 999.995 fC for the double exponential, 1000, 5500 and 50500 fC for the rectangles), but the deck that integrated them was not committed.
     - Medium
     - ``benches/crosscheck/pulse_charge.sp`` drives the bench's pulses into a node held at 0 V, with the bench's options and its quiet sources on the node, and integrates the current with ``meas tran ... integ``.
     - ``tests/test_pulse_charge.py::test_charges_against_the_hand_calculation`` reruns the deck on every test run and compares each charge with the integral worked out from the pulse shape (0.5 % at the bench's 10 ps step, 0.01 % at 1 ps, 0.1 % for the rectangles). ``::test_deck_shapes_match_the_bench`` holds the deck's sources, steps and stop times to those the bench writes, and ``::test_doubled_or_swapped_shape_fails`` shows a doubled pulse and a swapped edge and plateau caught.
   * - T4
     - The README said that each data copy was constrained against its own enable copy, while the characteriser drives both copies on one node and writes one result to both.
     - Low
     - Already mended when hzdff_1's views landed: the README's Views section says that the copies of a pair move together on one ramp and that the run with the pair together gives every data and enable copy the same table. Its sentence on what the first clock pulse of a flip-flop's setup and hold trials writes now follows ``ConstraintTask.alters``.
     - ``tests/test_characterise.py::test_constraints_reach_both_copies`` (every data copy against every enable copy, from one result) and ``::test_constraint_trials_in_one_session``. The ``signoff`` arcs check of the CI run of c341a03 passed on hzlat_1 and hzdff_1.
   * - T5
     - The test of the spaced-node table kept only rows whose diffusion read N, P or none, so a row reading "N, P" was dropped, and ``upset2`` skipped a table row with no least charge. The search figures at 9 tracks had no test, and the generator's error was not known to tell a failed count from a failed route.
     - Medium
     - ``colser/spec.py::spaced_table`` reads every row of the table with its line and refuses one it cannot read. ``upset2`` reports a table row with no least charge that the study does not flip. The generator's error gives, at every height tried, the orders counted, those that passed the count and those routed, with the first count and route failures.
     - ``tests/test_spec.py::test_table_rows_keep_their_lines``, ``tests/test_upset2.py::test_table_misses`` (a stale row with and without a charge, an "N, P" row), ``::test_garbled_table_row_fails``, ``::test_every_written_row_is_compared``, ``::test_unreadable_written_row_fails``. ``tests/test_generate.py::test_a_block_that_fails_the_count_at_every_height_gives_each_height``, ``::test_a_block_whose_one_passed_order_fails_the_route_gives_each_height``, ``::test_a_block_that_passes_the_count_and_fails_the_route_at_every_height_gives_each_height``, and ``::test_specification_gives_the_search_of_the_built_cells`` with ``::test_readme_gives_the_search_of_the_built_cells``, which hold the search figures of the specification and the README to the built layout reports and fail on a missing report.
   * - T6
     - The placement drew a 0.05 um overlap where a band strap joins a contact strap, and the report counted sites by dividing by 0.48.
     - Medium
     - The overlap is ``STRAP_JOIN`` in ``colser/layout/template.py``. No kit rule governs it, so it is project policy there, and the report counts sites by the template's ``SITE_WIDTH``. No other literal length was found in the placement or the report. The drawing is unchanged: the three cells and the 14 generator cases, generated before and after the change, gave byte-identical LEF and report files and an empty XOR of every GDS layer.
     - ``tests/test_place.py::test_a_band_strap_overlaps_the_contact_strap_it_leaves`` (each of hzinv_1's four joins overlaps by exactly ``STRAP_JOIN``). The cells and cases pass ``signoff`` drc, lvs, lef and abutment in the CI run of c341a03.
   * - T7
     - ``colser/netlist.py``, ``colser/spice.py``, the upset bench, the hold bench and one test each read subcircuits, and the hold bench ignored the "+" continuation lines that the upset bench joined. The gate-row mapping was written in both the placement and the router.
     - Medium
     - ``colser/netlist.py::read_subcircuits`` is the one reader: it joins continuation lines, drops comments, pairs every ``.subckt`` with its ``.ends`` and refuses a garbled line with its file and line number. The CDL reader, the SPICE port reader, the upset, hold and stopped-clock benches, the two-node study and the critical-charge cross-check all call it. ``Rows.gate_row`` in the template gives the height of each gate row, and both the placement and the router take it from there.
     - ``tests/test_netlist.py``: ``test_continuation_lines``, ``test_comments``, ``test_garbled_line_fails`` (24 lines, each kind one word past its limit), ``test_committed_netlists_read`` and ``test_kit_standard_cells_read``. ``tests/test_hold.py::test_ports_on_continuation_lines``, ``tests/test_spice.py::test_ports_continued_past_a_comment``. ``tests/test_template.py::test_gate_rows_by_name`` (9 and 10 tracks, and a wrong name that must fail) and ``tests/test_place.py::test_gate_contacts_and_their_metal_sit_on_the_row_of_their_pad``.
   * - T8
     - Thirty modules stood in one folder, ``generate`` and ``report`` imported each other, and the slices and columns would add more. ``Builder.gate`` took 85 lines.
     - Medium
     - The package is split as the plan's Repository section describes: ``colser/layout``, ``colser/views`` and ``colser/benches``, with the shared readers at the top. The modules were moved with ``git mv`` in one commit, so that ``git log --follow`` reaches their history, and each command that the Makefile, the ``signoff`` configurations or the README call keeps a short entry module at the top (``python -m colser.generate CELL``). The report's command moved to the generator, so that the report no longer imports it back. The planted patches were cut again on the new paths in the commit of the move. ``Builder.gate`` calls its four steps, ``channels``, ``gate_marks``, ``gate_pads`` and ``poly_lines``, in the order of the old body, and the drawings came out unchanged as in row T6.
     - ``tests/test_package.py::test_no_module_imports_one_that_imports_it_back`` and ``::test_imports_follow_the_flow`` read every import of the package, with planted circles and barred imports in ``::test_cycles_are_found`` and the tests after it. The ``signoff`` faults check applies every planted patch and catches its fault in the CI run of c341a03.
   * - T9
     - In the clean-clone CI run of 5432656 the full two-node study of the extracted hzlat_1 took 34.8 of about 90 CPU minutes, and a flip-flop's full study costs about eight times as much.
     - High
     - CI strikes only the combinations whose driven diffusions are drawn closer than the specification's distance and those with a net that has no diffusion in the cell (``--near``, stages upset2-near-hzlat and upset2-near-hzdff). Each flipping combination that the table lacks must stand on ``signoff/pending``, and a pending row of a combination left out is held to its drawn distance only. ``make upset2-extracted`` runs the full study.
     - ``tests/test_upset2.py::test_near_filter_at_the_distance``, ``::test_nearest_case_left_out_in_both_orders`` and ``::test_near_command_leaves_far_rows_unconfirmed``. In the CI run of c341a03 the near stage of hzlat_1 struck 159 of its 462 combinations in 9.19 CPU minutes (1.57 minutes wall), against 34.8 CPU minutes for the full study in the run of 5432656, and the near stage of hzdff_1 struck 491 of its 2520 in 34.47 CPU minutes (5.24 minutes wall). Both printed their listed misses with no row wrong.

.. list-table:: Defects filed after the two-node study
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - hzdff_1's hold trials let D stand at the old level only 0.25 ns before capture; ss hold was 340 ps pessimistic.
     - Low
     - Delay arcs and trials share one history, 9 ns before the edge.
     - Stage settled, ``tests/test_settled.py``.
   * - F2
     - The pin capacitance row hid that a latch's states include the stored value.
     - Low
     - The row says what is averaged.
     - None; a document change.
