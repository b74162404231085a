Design review
=============

This table follows the design review of the Colser plan. Each row gives the failing case that the review showed, its severity, the fix that the plan took, and the test or run that covers the fix today. Where nothing covers it yet, the row names its entry in ``signoff/pending``.

Unit tests run under ``make test``. "CI run" means ``bash .ci/run`` on a clean clone.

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
     - Copy 1 and copy 2 of each stage sit side by side with the pair gap between them. The generator counts the nets at every cut against the free tracks and stops before drawing.
     - ``tests/test_order.py``: ``test_copies_face_across_the_gap``, ``test_count_at_the_track_count_passes`` (6 nets on 6 tracks) and ``test_count_one_net_over_names_the_cut`` (7 nets). The free tracks are the six Metal2 trunks and the two gate rows, where the router lays Metal1 runs (``tests/test_route.py::test_a_run_on_a_gate_row_wins_at_equal_cost``). The drawn run of ``tests/cases/cells/nand2_case`` passes ``signoff`` drc and lvs through ``signoff/cases.toml`` in the CI run. Nets that touch a gate, or join N and P diffusion at different places, are also counted against the gate band (``test_band_count_at_its_tracks_passes``, ``test_band_count_one_net_over_names_the_cut``). hzlat_1 fails that count at 9 tracks, with six band nets beside its first pass gate (``tests/test_generate.py::test_hzlat_does_not_fit_nine_tracks``), and is drawn as a 13-track block whose pairs all keep 2.0 um (``test_hzlat_keeps_every_pair_apart``) and which passes ``signoff`` drc and lvs in the CI run.
   * - R2
     - The PRBS slice had no load, and a Galois register started from all zeros stays there, so the bench could only reach its seed by forcing internal nodes.
     - High
     - The PRBS slice takes the serialiser's load mux, and the bench ramps the supply, loads a seed, and also starts from all zeros and from disagreeing copies.
     - Not built: ``plan:slice:prbs``, ``plan:bench:prbs``.
   * - R3
     - The reference model read its taps from the column description that the tap fault edits, and a tap moved to the mirror position keeps the period at 127.
     - High
     - ``colser.lfsr`` computes the recurrence of the specification and reads no column description. Two tap faults are planted.
     - ``tests/test_lfsr.py`` shows that the register tapped at the input of bit 2 matches the recurrence, that the next bit gives period 93, and that the mirror tap keeps period 127 with sequence errors. The faults are not planted: ``plan:fault:prbs-tap-next``, ``plan:fault:prbs-tap-mirror``.
   * - R4
     - A flip was read only on the outputs, so a hit that flips one latch of a TMR cell went unseen.
     - High
     - A flip is any storage node pair changing or its copies disagreeing, and the search bisects wherever any storage element flips.
     - ``colser/upset.py`` judges every storage pair of the generator input and bisects wherever a pair flips or its copies disagree. ``tests/test_upset.py`` covers a node that flips exactly at 1000 fC and one that never flips, and the ``signoff`` faults check in the CI run catches ``tests/faults/hzlat_nq2_merged.patch`` in the hzlat_flips row while the layout still matches its schematic. hzdff_1 waits: ``plan:bench:upset_hzdff``.
   * - R5
     - With ``legal`` on hzinv_1 only the equal-input rows are checked, so a stack wired as a plain inverter passes.
     - Medium
     - hzinv_1 has no ``legal``, the hold bench measures drift with unequal inputs, and a rewired stack is planted.
     - ``signoff/colser.toml`` gives hzinv_1 no ``legal``, so the logic check of ``signoff run signoff/colser.toml`` in the CI run on a clean clone of 2026-12-22 walks all four input vectors and passes with Y1 and Y2 floating on the unequal ones. The same run passes the hzinv_hold row (9.26 % at tt, 9.06 % at ss) and its faults check catches ``tests/faults/hzinv_plain_stack.patch`` in the logic check.
   * - R6
     - A pair-distance fault that lowers the limit in the generator input passes when the report reads that limit, and moves no shape when the order alone keeps the pair apart.
     - Medium
     - The limit lives in the specification and the report reads it there. The pair gap in the generator input sets the drawn distance.
     - ``tests/test_generate.py``: ``test_pair_just_under_the_limit_fails`` (1.995 um), ``test_pair_at_the_limit_passes`` (2.000 um) and ``test_limit_comes_from_the_specification``. The ``signoff`` faults check in the CI run catches ``tests/faults/hzlat_pair_gap.patch``, a pair gap of 1.9 um in hzlat_1's generator input, in the generator's report, which prints the measured distances.
   * - R7
     - Slices as row cells can be placed above each other by a router and short their serial stubs.
     - Medium
     - Slices are blocks that stack only into columns.
     - ``doc/spec.md``, section Template. The generator input refuses a slice without a pin variant, and the LEF writer gives a slice ``CLASS BLOCK`` (``colser/lef.py``).
   * - R8
     - Gates on the 0.48 um grid either break Cnt.f or waste width.
     - Medium
     - Gates sit at the rule-table pitches, and only the outline is rounded.
     - ``tests/test_rules.py`` (contacted pitch 0.51 um, series pitch 0.31 um) and ``tests/test_place.py::test_series_gates_with_pads_in_both_rows`` (0.395 um between series gates whose contacts sit in different rows, on the generator case ``hzinv_cross_case``, which ``signoff/cases.toml`` checks for drc and lvs). hzinv_1 passes ``signoff`` drc and abutment in the CI run.
   * - R9
     - The CI budget was counted in wall minutes on 8 cores and breaks on 2.
     - Medium
     - The budget counts core-minutes and CI prints the wall and CPU time of each stage.
     - ``.ci/run`` and ``colser/stage.py``, tested in ``tests/test_stage.py``. The README gives the measured stage times.
   * - R10
     - Q1 and Q2 named both the output pins and the storage nodes.
     - Low
     - Storage nodes are nq1 to nq22, and Q1 and Q2 are only the pins.
     - ``doc/spec.md`` and ``cells/hzlat_1.cdl`` name the storage nodes nq1 to nq22, and the merged-node fault ``tests/faults/hzlat_nq2_merged.patch`` leaves Q1 and Q2 in place, as the upset bench reads them apart.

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
     - The report reads the table (``colser/spec.py``, ``tests/test_spec.py``). hzlat_1 is not drawn, so no hzlat_1 row is measured yet: ``plan:cell:hzlat_1``.
   * - S2
     - hzdff_1 can store old data when each copy meets setup to its own clock but the clocks are skewed.
     - High
     - Liberty constrains D1 and D2 against both clocks and gives outputs arcs from both, characterised with skewed clocks.
     - ``doc/spec.md``, section Timing of the paired inputs. Not built: ``plan:study:skewed-clocks``.
   * - S3
     - A deserialiser hold latch that is transparent while EN is high can take the next shift when EN is launched from a rising edge.
     - High
     - Each hold latch copy is transparent only while its EN is high and its CLK is low, and a des8 bench runs back-to-back words.
     - ``doc/spec.md``, section Deserialiser hold latch. Not built: ``plan:study:des-en-timing``.
   * - S4
     - x^7 + x^6 + 1 in Galois form has two readings with mirrored sequences and one period.
     - High
     - The specification states s[n] = s[n-6] xor s[n-7] and the tapped bit, and ``colser.lfsr`` computes that recurrence.
     - ``doc/spec.md``, section PRBS source, and ``tests/test_lfsr.py``.
   * - S5
     - No column slice is struck, though each slice is drawn with its own order and coupling.
     - Medium
     - The upset bench strikes every data slice and the clock buffer in every hold state.
     - ``doc/spec.md``, section Upset testing. Not built: ``plan:study:slice-upset``.
