Design review findings
======================

This table follows each finding of the design review of the cdac8 plan, and each case of the second reading of the plan, through to the fix that the project carries and the test or run that covers it. Findings 11 to 17 come from the review of the first array, and R1 is a case of the second reading. Where the part that the finding concerns is not built yet, the last column names the step that will cover it and the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 22

   * - #
     - finding
     - severity
     - failing case
     - fix, or the reason for none
     - test or run that covers it
   * - 1
     - Node B leaves the rails when the LSB array samples the input.
     - high
     - At code 15 with 1.8 V references node B ends a conversion at 2.39 V on one side and -0.59 V on the other, which forward-biases the reset switch's junction and loses charge.
     - The input is sampled on the MSB array only. The LSB array sits in the charge-recycling state during sampling, which keeps node B between 0.11 V and 1.69 V.
     - Prepared on the whole block. The switch cells of ``doc/cdac8_switches.md`` give the MSB halves an input switch and the LSB halves none, and an LSB cell holds its recycling state while ``sample`` is high whatever its request. ``test_each_half_turns_on_exactly_the_switch_of_its_state`` holds every cell's truth table, and the ``lsb_recycling_hold`` row of ``signoff run signoff/cdac8_sky130.toml`` finds every LSB plate of the extracted ``cdac8`` on its recycling reference through sampling with every request held high. Node B stays at ``vcm`` through sampling in the same run. The carry bench samples inputs at the centres of codes 15, 16, 239 and 240 and converts them, and the project row ``node_b_rails`` of the same run finds node B at least 111.7 mV inside the rails on both sides at every corner, worst at ss_hot. ``tests/test_carry_bench.py`` runs the bench on a stand-in whose LSB array samples the input, which leaves the rails by 631 mV.
   * - 2
     - The SKY130 unit mismatch was underestimated.
     - high
     - The sky130_fd_pr MIM model gives 2.8 %/sqrt(um2), so a 4 x 4 um unit has 0.16 LSB of DNL sigma at code 127 and about one 40-sample set in two fails. The combined library that signoff simulates gives 0.47 %/sqrt(um2), where no set fails.
     - The unit is sized against the larger figure. The study chose 8 x 8 um, with 0.078 LSB of first-order DNL sigma at code 127.
     - ``studies/unit_sizing.py`` (seed 1, 2000 samples), reported in ``unit_sizing.md``. In ``signoff run signoff/cdac8_sky130.toml`` the dnl and inl rows hold on all 40 samples of the combined library at tt, worst 0.065 and 0.096 LSB, and the project rows ``dnl_fd_pr`` and ``inl_fd_pr`` draw the sky130_fd_pr mismatch per unit on each corner's measured weights, 40 seeds, worst 0.271 and 0.218 LSB at ff_cold.
   * - 3
     - The shielded node B route alone breaks the parasitic row.
     - high
     - With node B bits spread through the array the node B tree is 93 to 150 um long, 25 to 37 fF at 240 aF/um, against a 24 fF limit with a 4 x 4 um unit.
     - Node B bits take the innermost positions, adjacent node B plates are joined directly, node B leaves each side once and the unit is 8 x 8 um.
     - ``tests/test_placement.py`` asserts that node B is innermost. The ``array_lsb_top_parasitic`` row of ``signoff run signoff/cdac8_sky130.toml`` measures 1.75 % at ff_cold on the extracted array. On the whole block the ``lsb_top_parasitic`` row of the same run measures 2.07 % at ff_cold (35.4 fF), with node B's route carried down to its reset and the reset's drains. ``studies/parasitic_hand.py`` sums the extracted capacitances on node B and the reset's junctions and overlaps from the same run to within 0.04 % of the bench at ff_cold and 1.2 % at ss_hot. On SG13G2 the TopMetal1 channel between bottom plates is 11.48 um wide, and the unit sizing study in ``unit_sizing.md`` sized the unit at 10 x 10 um, where its extraction of the array gives node B 65.9 fF. In ``signoff run signoff/cdac8_sg13g2.toml`` in the CI run of commit 04330bc the whole block's ``lsb_top_parasitic`` row measures 3.71 % at ff_cold, inside the 5 % limit, while the array alone measures 3.39 % against the 2 % design target, open in ``signoff/pending`` as ``cdac8_sg13g2:spec:array_lsb_top_parasitic``. The same study splits the 65.9 fF into 18.5 fF on the route, 20.4 fF on the 20 joins and 27.1 fF on the 16 tile top plates, so the route and the tile plates alone exceed the target and a change to the joins alone cannot meet it.
   * - 4
     - INL, not DNL, sets the node B parasitic budget.
     - high
     - A parasitic Cp gives 7 Cp/(16 C0 + Cp) LSB of DNL but about twice that of INL, so at the 5 % limit INL from Cp alone is 0.56 LSB and the inl row fails while the parasitic row passes.
     - The design target is 2 % of 14 C0 at the low-capacitance corner, where INL from Cp is about 0.23 LSB.
     - ``tests/test_model.py::test_planted_node_b_parasitic_matches_hand_calculation`` gives 0.296 LSB of DNL and 0.556 LSB of INL for Cp = 0.7 C0. On the whole block node B's parasitic is 2.07 % at ff_cold and the inl_corners row measures 0.095 LSB there, in ``signoff run signoff/cdac8_sky130.toml``. On SG13G2 ``signoff run benches/sg13g2/cdac8_full.toml`` on commit 04330bc measures 0.379 LSB of INL at ff_cold with node B at 3.71 %, inside the limit.
   * - 5
     - Budgets assumed too large a unit and did not follow the capacitor corner.
     - medium
     - A 4 x 4 um MIM is 34.45 fF at tt and 29.27 fF at the low corner, and extracted wiring does not scale, so 21 fF of node B wiring reads 4.35 % at tt and 5.12 % at ff_cold.
     - C0 comes from the kit model, and every percentage is stated at the low-capacitance corner.
     - The unit sizing study reads C0 from the kit's parameter files and checks one value in ngspice. The ``array_lsb_top_parasitic`` row runs at every corner, and ff_cold is the worst at 1.75 % against 1.53 % at tt.
   * - 6
     - The centroid invariant cannot hold on a clustered or interleaved build.
     - medium
     - The cdac8 vector clustered in a 7 x 7 interior puts msb4a's centroid 2.9 row pitches from the centre.
     - The invariant is asserted on common-centroid builds only, and the other intents' offsets are to be compared with an independent calculation.
     - The centroid check refuses a report of another intent (``tests/test_checks.py``). The interleaved and clustered intents are not built yet and stop the build with an error, open under ``culvert:placement:interleaved`` and ``culvert:placement:clustered``.
   * - 7
     - The attenuation fault of 3 units could not be placed.
     - medium
     - A rule that placed only point-symmetric pairs and one-unit bits stopped the build for 47 units with an odd attenuation count.
     - A bit with an odd unit count places its last unit next to the centre.
     - ``tests/test_placement.py`` places odd counts, and the ``atten_off_by_one`` fault builds the whole array with 3 attenuation units.
   * - 8
     - The planted attenuation fault had no pending row under its real key.
     - medium
     - While the dnl row fails, the fault cannot turn it from pass to fail, and signoff asks for ``cdac8_sky130:faults:atten_off_by_one`` to be pending.
     - The fault stayed open under that row until the dnl row passed. The dnl row now holds, and the fault runs the dnl row's bench on its nominal run and two mismatch samples at tt, where three attenuation units miss codes in every run, because the whole row with and without the fault would take some 80 runs of a minute each.
     - The fault ``atten_off_by_one`` of ``signoff run signoff/cdac8_sky130.toml`` must print ``row dnl, missed``, and its pending row is removed.
   * - 9
     - A DNL found by sorting thresholds hides missing codes.
     - medium
     - With 3 attenuation units a conversion loop gives 60 missing codes, while sorted thresholds show 0.54 LSB.
     - The model converts a fine ramp with the SAR loop (code density).
     - ``tests/test_model.py::test_loop_finds_missing_codes_that_sorted_thresholds_hide``. The post step of the linearity bench, ``benches/sky130/linearity.py``, converts a ramp of 1024 points to the LSB with the loop, and ``tests/test_linearity.py`` runs it on planted weights.
   * - 10
     - The linearity bench could exceed the CI time.
     - medium
     - A stand-in with 92 MIM units and 116 switches took 6 s at a 20 ps step but 24 to 55 s at 5 ps.
     - Transient benches use a fixed largest time step, and the CI time is measured whenever a bench is added.
     - The README records the CI time of each run. The ``settling`` and ``hold`` transients of the whole block run with fixed 5 ps and 20 ps steps. The linearity transient runs at a fixed 200 ps step, within 0.002 LSB of a 25 ps run at each corner, and the carry and charge transients at 500 ps. The README records the CI time with all of them in. With SG13G2 added the benches did not fit the 60-minute CI. The SG13G2 linearity deck now goes straight to source stepping for its operating point and the SG13G2 settling deck runs at a 10 ps step, each of which halves its run, and the SG13G2 linearity, carry and charge benches run in ``benches/sg13g2/cdac8_full.toml`` outside CI, their rows open in ``signoff/pending`` with the figures they met.
   * - R1
     - Nothing says who returns the LSB array to the recycling state before sampling ends.
     - medium
     - If the SAR logic holds the last requests until sample falls and the LSB switches follow the requests alone, the requests clear while nodes A and B float, and every result carries an error of up to 7 LSB set by the previous code. Benches that start with the requests low pass.
     - cdac8 is to force every LSB pair into the recycling state while ``sample`` is high, whatever ``up`` and ``dn`` are, and its port table is to say so.
     - Built. The request logic of each LSB cell forces its recycling state while ``sample`` is high, and the block's port table in ``doc/cdac8_block.md`` says so. The ``hold`` bench holds every request high from the start, and the ``lsb_recycling_hold`` row of ``signoff run signoff/cdac8_sky130.toml`` finds each LSB plate within 1.05 mV, at ss_hot, of its recycling reference before ``sample`` falls and of the other reference after. ``tests/test_block_benches.py`` runs the bench on stand-in cells whose plates break the rule.
   * - 11
     - The attenuation capacitor's bottom plate ran unshielded among the bit tracks.
     - high
     - It is node A but ran as a met2 track and met1 collector beside the bit nets, 13.1 fF of it beside msb4a_p. The pair weights of the first array were 64.450, 32.038, 16.100, 8, 3.993, 2.037 and 0.996 LSB, 0.31 LSB of wiring DNL and 0.40 LSB of wiring INL at tt with no mismatch.
     - Each attenuation unit sits next to a node A tile and its bottom plate is tied to that tile's top plate inside the array, so node A needs no track, collector or ``joined`` entry. Tracks pass under an attenuation unit on met1 beneath a ground shield. The shield check now fails any node A or node B shape outside the tiles other than shielded top-plate metal.
     - The ``array_weights`` bench and the rows ``array_wiring_dnl`` and ``array_wiring_inl``, 0.014 and 0.021 LSB at ff_cold in ``signoff run signoff/cdac8_sky130.toml``. The fault ``atten_plate_unshielded`` puts the track and collector back and fails ``array_wiring_dnl``, which read 0.46 LSB at ff_cold in a spec run with its patch applied. ``test_shield_fails_node_a_on_a_lower_metal_outside_the_tiles``. Vectors whose MSB segment is too small to hold the attenuation units beside it stop, listed under ``culvert:miss:attenuation_beside_a_small_msb_segment``.
   * - 12
     - The wiring row would also have measured node B's parasitic.
     - high
     - With pair weights taken as extracted, Cp at the 2 % target alone gives 0.12 LSB of DNL and 0.23 LSB of INL at ff_cold, so a 0.1 LSB row would fail with perfect wiring.
     - The post step scales the LSB halves of each side by one factor so that the LSB pairs weigh 7 LSB before it takes DNL and INL, and the rows hold 0.05 LSB. The segment's gain is printed as ``lsb_gain_error_lsb``.
     - ``tests/test_array_weights.py``: a node B parasitic alone gives no wiring error, a heavy pair 7 gives the hand-calculated DNL and INL on both sides of 0.05 LSB, 13 fF planted onto node A weighs as 64 (1 + 13 fF / 16 C0) in ngspice, and a missing or garbled line fails. ``studies/array_weights_matrix.py`` agrees with the bench within 2.8e-6 on every pair.
   * - 15
     - Equal stubs would add node B parasitic and face node A.
     - medium
     - A routable placement leaves many unjoined node B stubs, most of them tip to tip with node A stubs, and 1 fF from node A to node B moves INL by 0.05 LSB.
     - Every unit carries four stubs over its own bottom-plate margin, so their capacitance joins the unit's own, and a ground bar over a ground plane stands between every pair of facing node A and node B stubs that no route separates. The node B budget counts the stubs and bars.
     - The ``array_lsb_top_parasitic`` row measures 1.75 % of the LSB array and 1.85 % of 14 C0 at ff_cold. The wiring per unit to its own node lies between 6.45 and 6.75 fF for every bit (``studies/array_wiring.py``), and node A to node B beside the attenuation units is 14.48 fF, most of it the same wiring as every unit has, in ``cdac8_array.md``.
   * - 13
     - A centroid limit taken as a distance forces node A into the centre.
     - high
     - Only the centre and its four edge neighbours lie within one pitch. With four single units, every placement of the 7 x 7 interior in which nodes A and B each join tile to tile put an MSB unit at the centre and node B round a spine of MSB tiles, so node A and node B faced each other along the spine, to save about 0.001 LSB under a gradient of 0.1 % per 100 um.
     - The invariant stays one pitch in x and one in y, the 3 x 3 block about the centre, for every vector including odd attenuation counts. The placement report gives each bit's distance from the array centroid and its error in LSB under a linear gradient of 0.1 % per 100 um in x and in y.
     - The centroid check on every vector of ``tests/test_vectors.py``. ``test_gradient_error_matches_a_hand_calculation`` compares the gradient figure of msb1a, msb1b and lsb1b in cdac8 with a hand calculation on both sides. The largest gradient error in cdac8 is 5.4e-4 LSB (``views/sky130/cdac8_array.placement.md``).
   * - 16
     - Four of six other series-split vectors could not be drawn.
     - medium
     - The router joined only side-by-side tiles of one node with one exit a node, so 4:2:1/2/4:2:1 and three other vectors stopped with "the top plates fall into N pieces" while their placements succeeded. Of the 120 vectors with one to six MSB pairs, one to four attenuation units and one to five LSB pairs, 18 got through that router.
     - The placement keeps each node in few pieces, and a router joins the pieces of each node by a shielded tree along the gap lines. Every one of the 120 vectors builds. A vector past a limit of the drawing stops with an error that names it, and the README lists the limits. A second array, ``cdac10_array`` (16:8:4:2:1/2/8:4:2:1), is signed off beside ``cdac8_array``.
     - ``tests/test_vectors.py`` builds ten vectors of six resolutions and three splits, odd attenuation counts and odd MSB halves among them, and runs the five checks and a connectivity test on each, and two vectors past the limits. ``signoff run signoff/cdac8_sky130.toml`` passes drc, lvs, pex, lef and rebuilt on both arrays and measures the second array's node B parasitic in the ``array10_lsb_top_parasitic`` row.
   * - 17
     - Three checks passed on partial input.
     - medium
     - A report without side n passed the centroid, neighbour and dummy-ring checks, and the shield check skipped a top-plate net that had lost its label.
     - Every check first requires both sides, and on each side exactly the bits of the report's vector. A bit with fewer or more units than the vector gives fails the placement checks, and a top-plate net of the vector without a label on the layout fails the shield check.
     - ``tests/test_checks.py``: ``test_checks_refuse_a_report_without_side_n``, ``test_checks_refuse_a_side_missing_a_bit`` and ``test_checks_refuse_an_unknown_bit`` on each of the five checks, ``test_placement_checks_fail_a_missing_unit`` and ``test_shield_fails_a_top_plate_net_unlabelled_in_cdac8``.
   * - 18
     - The top-plate resets settle slowly at vcm.
     - high
     - After 40 ns of sampling, a conversion's levels depend on the conversion before.
     - Not fixed. The datasheet states the conditions of every figure.
     - ``culvert:miss:reset_settles_slowly`` and ``sample_settling``, open.
