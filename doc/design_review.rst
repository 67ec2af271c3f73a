Design review
=============

Every finding against the plan, and against changes to it, is a row below with the case that failed, its severity, the fix (or the reason for none) and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row names that part, and the part's row on the pending list carries the rule.

First review of the plan
------------------------

Three reviewers rebuilt the OTA schematic from the plan's sizes with the kit's hv models and worked each case at tt, ss_hot and ff_cold. The plan already carries every fix below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Drops of 0.2 V across R1 and R2 put the current sources in the knee
     - high
     - The cascodes' larger VGS takes 45 mV to 70 mV more, so M4, M5 sit at 0.156 V and M10, M11 at 0.159 V against saturation voltages of 0.19 V to 0.31 V. Open-loop gain is 53.7 dB at tt, 49.9 dB at ss_hot and 56.5 dB at ff_cold.
     - Each drop is the simulated saturation voltage at ss_hot plus the cascode shift plus 0.1 V (about 0.5 V). The sizing code refuses a design in which any current source has VDS below its saturation voltage plus 0.1 V at any corner.
     - ``drops_of_0_2_v_are_refused`` (M4, M5, M10 and M11 refused at ss_hot) and ``refused_operating_point_writes_no_view``. The dc_gain row is met on the extracted OTA, 84.04 dB to 85.04 dB over the three corners, in the sign-off run on commit df6955c (Folded-cascode OTA, Sign-off table).
   * - A square-law K' fit makes the input pair five times too small
     - high
     - Vt from the linear region and K' = 2 Id L / (W Vov^2) give Kn of 209 to 254 uA/V^2. S1 then gives W1 = 15.5 um, 4.6 MHz of unity-gain frequency and 7.2 mV of 3 sigma offset.
     - K' is fitted as gm^2 L / (2 Id W) at each device's operating point and iterated until S1 reproduces gm1 within 2%. The input devices keep W L of at least 80 um^2.
     - ``fitted_s1_reproduces_gm1`` sweeps M1 afresh at ss_hot and holds the procedure's gm1 within 2% of it and W1 L1 at 80 um^2 or more (81.78 um^2 as sized). ``kprime_against_a_hand_calculation`` holds K' against the slope of the swept current. The ugf row is met on the extracted OTA, 8.17 MHz to 11.74 MHz, in the sign-off run on commit df6955c.
   * - The offset budget left out length mismatch and systematic offset
     - high
     - The kit varies L by an absolute 3 nm per instance, adding 0.31 mV, 0.39 mV and 0.12 mV. With the knee bias the mean offset was -2.1 mV at ss_hot and mean minus 3 sigma was -7.7 mV over 40 samples.
     - The budget carries the L terms and the systematic offset from the operating point, and this hand sum is compared with the 40-sample result.
     - ``offset_hand_sum_against_forty_samples``: the hand sum gives a sigma of 1.298 mV against 0.974 mV from the 40 samples of the sign-off, inside the factor of sqrt(2) that the test allows, and a 300-sample study gives 1.285 mV (Folded-cascode OTA, Offset budget). The offset row is met on the extracted OTA at -3.16 mV and 3.55 mV in the sign-off run on commit df6955c, where the hand sum is 1.16 times the sampled sigma of 1.120 mV.
   * - Slew falls below 8 V/us with the fold sources in the knee, so fold_below_tail has no passing baseline
     - high
     - With the pair steering I3 to one side, I5 falls from 125 uA to 116 uA at tt. The step bench gives 7.7 V/us at tt and 7.06 V/us at ss_hot.
     - The bias of the first finding, and a check of each fold source's VSD during slewing on both edges in the sizing code.
     - The operating-point check holds M4 and M5 with the tail steered each way at three corners (``committed_design_holds_every_source``, 40 mV spare at the tightest point). The slew_rate row is met on the extracted OTA, 9.13 V/us to 10.20 V/us, and ``fold_below_tail`` is caught on the extracted OTA at 6.93 V/us on the rising edge at ss_hot and 7.78 V/us at tt, both in the sign-off run on commit df6955c.
   * - The step bench left the input range at 3.0 V
     - medium
     - A 1 V step around VDD/2 at ss_hot takes the input to 1.0 V, below the 1.2 V input range.
     - The step runs between fixed levels of 1.2 V and 2.2 V at every corner.
     - The step bench runs between 1.2 V and 2.2 V at every corner.
   * - The trim DAC's full scale barely covers the offset at ff_cold
     - medium
     - gm1 is largest at ff_cold, so a full-scale sink of 3.85 uA moves the offset by only 4.7 mV there, against an expected 3 sigma of about 4.1 mV.
     - The LSB current is sized for a full scale of at least 6 mV each way at ff_cold (about 0.7 uA a step).
     - ``spar build`` sizes the LSB from the simulated slope at ff_cold (1.183 mV per uA, LSB 0.80 uA), and the rows ``trim_full_scale`` and ``trim_step`` are met on the extracted OTA at every corner, 8.47 mV each way at ff_cold at the least (Folded-cascode OTA, Offset trim).
   * - The stretch swing rows cannot be met as planned
     - none
     - The 0.5 V drops put the low end of the output near 0.6 V, and 2.9 V cannot be reached from the 3.0 V supply of ss_hot.
     - No fix. The rows are stretch rows, their limits stay, and they will stand unmet with their best figures.
     - The swing bench in the sign-off run on commit d666f92 gives out_low_v of 0.65 V at tt and ff_cold and 0.75 V at ss_hot, and out_high_v of 2.65 V, 2.35 V and 2.75 V (Folded-cascode OTA, Sign-off table). Both rows stay on the pending list with these figures.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each held for the plan as written. None of the parts they concern is built yet, so each rule stands in the description of its part on the pending list and in the changes to the plan.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - The sign of a trim code is undefined, and no bench applies a non-zero code
     - high
     - The plan says only that TRIM[3] chooses the fold node. A user and a DAC designer who read the sign differently turn +4 mV into about +8 mV, past the 6 mV limit, with fuses that cannot be restored. Every table bench ties TRIM to VSS.
     - TRIM[3] = 1 lowers ``vos_mv``. A bench measures ``vos_mv`` at all 16 codes and checks the sign, each step and the full scale at every corner.
     - The ``trim`` bench and its rows ``trim_sign``, ``trim_zero``, ``trim_full_scale`` and ``trim_step``, met on the extracted OTA at every corner, and the fault ``trim_sign_swapped``, which swaps the fold nodes of the sign switches in the schematic and the layout alike (Folded-cascode OTA, Offset trim and Faults).
   * - A CLK edge while READ is low overwrites the stored trim code
     - high
     - With READ low no current flows in the fuses or references, so a latch fired by CLK decides from its own offset and Q can change. The ``read`` bench pulses READ and CLK together and never meets this state.
     - A rising CLK edge with READ low leaves Q unchanged. The ``read`` bench lowers READ and CLK after each read, pulses CLK once more, and only then compares Q.
     - Not built yet: ``cell:fuse_bank`` and ``bench:read``.
   * - The crossing corners are run with a bench that cannot see the OTA fail
     - medium
     - The shortest OTA bench is ``supply``, with only a 400 uA maximum. Fold sources pushed into the knee by low resistors and slow transistors give about 54 dB and 7.7 V/us while the supply current stays near 272.5 uA, so the crossing passes.
     - Each crossing runs ``loop``, ``step`` and ``supply`` on the OTA against the binding limits, outside CI.
     - Not built yet: ``study:crossings``.
   * - No bench measures the OTA at the ends of its input range
     - medium
     - ``loop`` runs at VDD/2, never below 1.5 V, and the slope of ``step`` is taken between 1.4 V and 2.0 V while one input is still high. A tail source that leaves saturation below 1.35 V passes every row.
     - With OUT held at VDD/2, the input common mode is set to 1.2 V and to VDD - 0.6 V, and DC gain and tail current are checked at both, at every corner.
     - M3 at 1.2 V is held by the sizing's operating-point check at every corner (``committed_design_holds_every_source``). The bench ``openloop`` holds DC gain and M3's headroom at both ends on the extracted OTA at the three corners, at least 83.95 dB and 0.216 V in the sign-off run on commit df6955c.
   * - The Miller OTA has no capacitor to be built from
     - high
     - The library has no capacitor, and a MOS gate collapses where its bias passes through zero. The MOS capacitance study shows an hv NMOS gate of 10 um by 10 um falling from 443 fF at -3 V to 127 fF at 0.25 V, and an hv PMOS gate to 164 fF at -0.5 V.
     - A primitive for the kit's MIM capacitor, with its layers and rules in ``tech`` and its plates in the intent check, comes before the Miller variant is sized.
     - The MOS capacitance study (``make studies``, outside CI). Not built yet: the MIM primitive and ``cell:miller``.

Review of the changes to the plan
---------------------------------

A reviewer who had no part in the changes was given only the plan and the changes to it, worked the cases below with the kit's layout rules, exact arithmetic and ngspice operating points, and reported nine faults. No DRC or LVS was run in the review. The cases that held were the A B B A pair and its centroids (finger index 7.5 for both), the mirrored interdigitation of the fold sources (centroid 15.5 for both), the 0.51 um pitch break at the dummy islands, the 0.27 um clearance of the gate bars, the dummies' terminals on the rail, and the rule values used.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Shared source columns would short distinct source nets
     - high
     - The fold cascodes M6 and M7 have the fold nodes as sources. Drawn as A B B A units with shared source columns, the column between A and B joins the two fold nodes, and the output loses the differential signal. The cascode row of ``CascodeMirror`` has the same form.
     - A matched group carries one source net in its type, so such a row cannot be described. Groups with a source per device will put each unit on its own Activ with symmetric breaks.
     - The type ``Members`` has a single ``source``. Groups with a source per device are drawn on islands (``Islands``, ``CascodeMirror``), and ``make check`` passes on ``ota_fold``, ``ota_mirror``, ``ota_bias`` and ``ota``.
   * - Strap bands would fall off the 5 nm grid
     - medium
     - Three straps on a 10 um finger make bands of 3333.33 nm with centres at 1666.67 nm and 8333.33 nm.
     - Each strap centre is rounded down to the grid. The changes to the plan now say so.
     - ``every_shape_is_on_the_grid_and_ports_are_labelled``, and DRC on both cells.
   * - A finger count that is a multiple of 4 could not split the mirror
     - medium
     - M10 and M11 at 100 um need 10 fingers by the plan. 12 fingers give 8333.33 nm, off the grid, and the split was refused.
     - The split takes the fewest fingers of at most 10 um whose count is a multiple of 4 and whose width lies on the grid (16 fingers of 6.25 um for 100 um). Only the one-row A B B A is built, and ``CascodeMirror`` will be two one-row groups.
     - ``split_finds_the_fewest_fingers_on_the_grid``.
   * - A latch clocked with READ low decides from its offset
     - medium
     - With READ low there is no read current, so both latch inputs are at VSS and the extra CLK pulse of the ``read`` bench can flip a stored bit.
     - CLK is gated by READ inside ``fuse_bank``, so the rule that a CLK edge with READ low leaves Q unchanged has a mechanism.
     - Not built yet: ``cell:fuse_bank`` and ``bench:read``.
   * - The trim sign rule fails at code 8
     - low
     - In sign-magnitude, 1000 has magnitude 0, so it cannot lower ``vos_mv``.
     - The rule holds for magnitudes 1 to 7, and code 8 equals code 0.
     - ``trim_sign`` counts magnitudes 1 to 7 only, and ``trim_zero`` holds code 8 within 0.05 mV of code 0 (0.19 uV at ss_hot at the most).
   * - Port text only on the pin datatype
     - low
     - The kit's KLayout LVS deck reads net names from 8/25 and 10/25, so text on 8/2 and 10/2 alone is not seen there.
     - Text is written on both the pin and the text datatype.
     - ``every_shape_is_on_the_grid_and_ports_are_labelled`` checks both sets of labels, and the lvs check of ``signoff`` passes with them.
   * - The common-mode end check had no bench and no criterion
     - low
     - ``loop`` is a follower, so OUT equals the input common mode and cannot sit at VDD/2 with the input at 1.2 V. The reviewer's operating points put the tail node of the pair at 0.40 V to 0.41 V at the three corners and 0.33 V at ss and -40 C, with the gates at 1.2 V.
     - An open-loop bench with a DC servo. DC gain must meet the dc_gain limit, and M3 must keep VDS at least its saturation voltage plus 0.1 V.
     - M3 at 1.2 V, OUT held at mid-supply by a servo, is part of the sizing's operating-point check. The bench ``openloop`` holds OUT at mid-supply with the input common mode at 1.2 V and at VDD - 0.6 V, and its rows of the project's own are met on the extracted OTA at the three corners in the sign-off run on commit df6955c: the gain is at least 83.95 dB, and M3 keeps at least 0.216 V above its saturation voltage (ss_hot, 1.2 V), against 0.1 V (Folded-cascode OTA, Sign-off table).
   * - The MIM top plate lies outside the intent check's layers
     - low
     - The top plate is reached through Vmim or TopVia1 to TopMetal1, which the check did not trace.
     - The check traces MIM, Vmim, TopVia1 and TopMetal1 once the MIM primitive exists.
     - Not built yet: the MIM primitive and ``cell:miller``.
   * - The crossing benches were named for the OTA only
     - low
     - The change gave the OTA three benches at each crossing and said nothing of ``fuse_bank``.
     - ``fuse_bank`` runs ``read`` at each crossing.
     - Not built yet: ``study:crossings``.

Review of the sizing
--------------------

A reviewer who had no part in the sizing was given only the plan, the section of the changes to the plan on sizing, and the sized schematic, and worked the cases below with arithmetic and ngspice runs of the schematic at tt, ss_hot and ff_cold. Every binding row held in the reviewer's runs. The cases that held were the rest check at every corner (smallest margin 0.181 V, M4 at ss_hot), the steered fold sources (0.134 V), the replica bias branch (VSG13 within 2 mV of VSG6, VDS12 within 2 mV of VDS4), the tail ratio (9.98 to 10.15), the input pair's worst VGS at 1.2 V, the resistor count rule, the fingers and grid of every device, and the supply and offset second methods.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - While slewing, the check holds only the fold sources
     - high
     - Steered with INP - INN = +0.5 V at ss_hot, M10 and M11 carry about 30 uA and sit at 0.125 V and 0.131 V of VDS against 0.181 V of saturation voltage, and similarly at tt and ff_cold. The plan asks every current source to be held while slewing.
     - No fix. A larger R2 would hold the mirror on this edge but would put M6 in triode on the other (about 13 kOhm, 1.7 V at 130 uA, by the reviewer's estimate). The check holds the fold sources while steered, as the work item asks, and the changes to the plan say plainly that the mirror sits in its knee there.
     - The slew_rate row on the extracted OTA, 9.13 V/us to 10.20 V/us with the mirror in its knee (sign-off run on commit df6955c). The plan's rule stays unmet for the mirror.
   * - Step 8 holds the tail by its overdrive, not its saturation voltage, and nothing checked 1.2 V
     - medium
     - At ss_hot M3 has 0.135 V of overdrive but 0.198 V of saturation voltage, so a tail that meets step 8 exactly would sit 37 mV above its knee instead of 100 mV. The rest check ran only at mid-supply.
     - The operating-point check holds M3 at its simulated saturation voltage plus 0.1 V with both inputs at 1.2 V at every corner, and the steered runs name their common mode (mid-supply).
     - ``committed_design_holds_every_source`` (M3 at 1.2 V has 0.40 V to 0.42 V of VDS against 0.14 V to 0.20 V).
   * - The bias sink carries 6% more than its ratio
     - low
     - MB2 sinks 13.29 uA at tt (ratio 1.33 against 1.25) because its drain sits at 1.97 V and that of MB1 at 0.72 V. The fold sources then carry 132.6 uA and the supply is 288.5 uA against the 272.5 uA of the plan's budget.
     - No fix in the schematic yet. The figures of the OTA page give the simulated currents, and the rule that the tail cell holds its ratios within 3% stands in the row of ``cell:ota_tail``.
     - ``tail_ratios_against_unit_counts`` holds the cell's ratios at 10.000 and 1.250. The supply_current row is met on the extracted OTA (282.9 uA to 295.7 uA, sign-off run on commit df6955c).
   * - The rppd unit was sized 1.15% low
     - low
     - The unit of 8.745 um was reckoned at 2343.7 Ohm, and the kit's model gives 2316.8 Ohm, because the model's electrical width is 12 nm wider than drawn.
     - The unit length uses the electrical width and is rounded up to the grid.
     - ``drawn_resistors_against_a_dc_run`` holds R1 and R2 within 1% of a DC run of the kit's rppd at tt.
   * - Rounding the tail to the nearest 10 uA lowers the slew target
     - low
     - 103 uA becomes 100 uA, so the target falls from 10 V/us to 9.71 V/us into 10.3 pF. A tie was undefined.
     - No change to the rounding, because the plan's budget has I3 = 100 uA and the slew rows are met at every corner with at least 1.35 V/us to spare. A tie rounds up.
     - ``whole_tail_ratio_rounds_to_the_nearest_multiple`` and the slew_rate row.
   * - The second methods were undefined, and a swapped edge could pass
     - medium
     - The operating-point side of each comparison is not in the sign-off's table, and I3 / CL predicts both edges alike, so swapping the rising and falling figures keeps both within 4%.
     - The second-method decks run on the same schematic at each corner, with the tolerances given on the OTA page. The signed slope at each edge's midpoint is held within 3% of the figure that the step bench printed for that edge, and the two edges differ by about 8%.
     - ``slew_edges_in_the_order_printed`` and the other comparisons of ``tests/crosscheck.rs``.
   * - The check was not run at the crossings
     - low
     - At ss, 125 C, 3.0 V with res_bcs the steered fold sources have 0.066 V above their saturation voltage, and at ff, 125 C, 3.0 V with res_bcs 0.081 V, against the 0.1 V asked. The rows still held at the first (80.7 dB, 9.31 V/us, 8.37 MHz, 75.4 degrees).
     - No fix yet. The two cases are written into the row of ``study:crossings``.
     - Not built yet: ``study:crossings``.

Review of the intent check
--------------------------

A reviewer who had no part in the check was given only the plan and the section of the changes to the plan on the intent check, drew 35 small cells with KLayout's Python and ran ``spar check`` on each. The reviewer reported twelve faults. The cases that held were the A B B A pair, the two-row A B / B A pair, the mirrored fold, A A B B under both group kinds (6000 nm of offset), an ntap ring outside NWell, ring contacts placed as an array, the whole cell placed mirrored and rotated, two top cells, partial ThickGateOx and partial pSD over a gate, a strap across the ring (two holes), a ring closed only at a corner, an unknown manifest field, a label off its metal, a dummy that shares diffusion with the row, and offsets of 5.0 nm (pass) and 6.25 nm (fail).

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A row split in two kept no dummies at its inner ends
     - high
     - A B at 3 um to 9 um and B A at 40 um to 46 um in one band, dummies only at the outer ends, passed. So did A B X B A with X a gate of another net.
     - A row is cut into parts wherever another gate lies between two members or two members are more than 2 um apart, and each part must end in its own dummies.
     - ``a_row_parts_at_a_gap_or_a_foreign_gate``, and the cases ``row_split_gap`` and ``row_split_foreign_gate``.
   * - Labels of one text on separate nets joined them by name
     - medium
     - A dummy tied to a Metal2 island with its own VSS label, not connected to the ring, passed.
     - One label on two nets that are not connected is an error.
     - The case ``dummy_floating_rail``.
   * - Gate direction was never compared
     - medium
     - M2 placed with horizontal gates between two halves of M1 with vertical gates, centroids aligned, passed.
     - Every gate of a group must run in one direction, else the member misses.
     - ``a_member_with_a_turned_gate_or_a_stray_source_misses``.
   * - The interdigitation was not proved, and the plan applies the centroid only to common-centroid groups
     - medium
     - A A B B B B A A declared as mirrored interdigitation passed. A plain A B A B group with a 5000 nm offset failed.
     - Each group carries ``sequence``, written from its units, and a pattern decision compares the drawn order with it. The centroid decision applies to every group, as the changes to the plan now say, because the library draws interdigitation mirrored.
     - ``a_row_parts_at_a_gap_or_a_foreign_gate`` (pattern lines), and the case ``pattern_clustered``.
   * - Nets ran through the rppd body
     - medium
     - An rppd with heads labelled RA and RB gave the error that one net carries both labels, so no cell with a resistor could be checked.
     - GatPoly under PolyRes joins nothing, and a gate under PolyRes is an error.
     - The case ``rppd_beside_pair``.
   * - Labels of instantiated cells named nets
     - medium
     - The pair placed as an instance that kept its D1 label, with FOLD1 on the same node in the top cell, gave an error.
     - Only labels of the top cell name nets, where the plan places the ports.
     - The case ``labels_in_subcell``, and ``nmos_pair_rotated`` with its labels in the top cell.
   * - The ring was chosen by its bounds
     - low
     - A closed ptap ring with an open C of ptap inside it, joined on Metal1, failed with 0 holes.
     - A part with exactly one hole that holds every device passes, whatever else lies near it.
     - ``an_open_part_inside_a_closed_ring_does_not_hide_it``, and the case ``ring_inner_c``.
   * - Recognition works on drawn rectangles
     - low
     - A gate drawn as two overlapping GatPoly rectangles, and Activ that abuts or overlaps under a gate, gave errors.
     - No change. These are errors, never passes, and the library draws each finger as one rectangle over one Activ. The changes to the plan and the check's page state the rule.
     - The error cases of ``tests/check.rs``. The limit is written down.
   * - The manifest's source was not checked
     - low
     - A fold finger with its outer diffusion on net X passed.
     - Every finger must have the member's drain on one side and the group's source on the other.
     - ``a_member_with_a_turned_gate_or_a_stray_source_misses``, and the case ``source_wrong``.
   * - A manifest with no ring and no dummies passed
     - low
     - ``end_dummies = 0`` and no ``[[ring]]`` passed on a cell without either.
     - Both are manifest errors.
     - The cases ``manifest_no_dummies`` and ``manifest_no_ring``.
   * - The band was undefined
     - low
     - A 1 um dummy on the centre line of a 2 um row was not counted.
     - The band is every gate whose extent across the row overlaps the members'. That dummy sat 2.89 um from the last member gate, beyond the 2 um reach, which is why it was not counted.
     - ``a_row_parts_at_a_gap_or_a_foreign_gate`` counts a narrower dummy within reach.
   * - Nofill and filler datatypes were unknown layers
     - low
     - Metal1 nofill (8/23) over the group gave an error.
     - The filler (22) and nofill (23) datatypes of Activ, GatPoly and the metals are read past.
     - The case ``nofill_over_pair``.

Review of the remaining matched cells
-------------------------------------

One reviewer was given the plan and the change (the rows of islands, ``CascodeMirror``, ``Ratioed``, the resistor arrays, the placement of M6, M7 and R2, the cells as built with their SPICE views, and the manifest and check changes) and nothing else. The reviewer rebuilt the OTA from the cells' SPICE views and ran it with the kit's hv MOS and rppd models at the three corners. Four findings were reported. Two were already written down elsewhere in the project and two came from the excerpt that the review was given. The reviewer's five questions led to the two clarifications in the last rows.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MB2's extra current spreads to the fold and mirror currents
     - medium
     - MB2 sinks 13.28 uA at tt against the 12.5 uA of its 5:4 units, because its drain sits 1.25 V above MB1's. In the reviewer's run the fold sources then carry 132.5 uA, I6 is 82.3 uA, the drops are 0.58 V (R2) and 0.53 V (R1) at tt, and M8 has 55 mV above its saturation voltage at ss_hot.
     - No change. The schematic carries these currents and the sign-off table is met with them at every corner. The page Folded-cascode OTA (Sizing) states the 13.28 uA, the fold factor of 1.33 and the 288.3 uA against the plan's 272.5 uA. M8 is a cascode and is not among the current sources that the operating-point check holds.
     - The supply_current, dc_gain and slew_rate rows on the extracted OTA (Folded-cascode OTA, Sign-off table). ``tail_ratios_against_unit_counts`` holds the cell's own ratios (10.000 and 1.250) with the drains held equal, which is what the layout sets.
   * - The slewing check as the plan words it would refuse the mirror
     - medium
     - With the tail steered to M1 the mirror carries about 30 uA and M10, M11 sit at 0.12 V to 0.14 V of VDS against 0.13 V to 0.18 V of saturation voltage.
     - No change. Changes to the plan (Sizing of the OTA) already states that the check holds M4 and M5 while steered and not the mirror, and that the plan's rule is not met there. The slew rows are met with the mirror in its knee.
     - ``committed_design_holds_every_source`` (the 39 points that are held) and the slew_rate row at three corners.
   * - R2 misses the plan's 6.7 kOhm by 5.4%
     - low
     - 3 units of 2354 Ohm give 7.06 kOhm against the plan's estimate of about 6.7 kOhm.
     - No change. The plan's figure is an estimate. The procedure gives R2 = 7060 Ohm and R1 = 39805 Ohm, and the drawn arrays are 7062 Ohm (+0.03%) and 40018 Ohm (+0.5%), from ``spar size``.
     - ``resistors_against_sheet_and_heads``: ngspice gives 40017.9 Ohm and 7062.0 Ohm from the cells' views at tt, equal to the hand figure from the kit's sheet and head resistance.
   * - The ``ota_mirror`` view seemed to lack the cascode row's dummies
     - low
     - The excerpt of the view given to the review showed two of the 24 dummies of the cascode row.
     - No change. The committed view lists all 24 (XD2U1 to XD2U24). The excerpt had left the others out.
     - ``mirror_tail_and_bias_gds_match_their_spice_views``, which holds one channel in the GDS for every finger of the view, dummies included (86 in ``ota_mirror``).
   * - The resistor ring's clearance and the extent of PolyRes were not stated
     - low
     - The change said the ring stands 0.6 um clear without saying of what, and did not give PolyRes, which sets the width that Magic extracts.
     - Changes to the plan (Resistor arrays) now states that the ring's diffusion is 0.6 um clear of the array's pSD and EXTBlock, leaving 0.5 um to its own pSD, and that PolyRes covers each body exactly.
     - The drc item of every cell with an array, and the check's PolyRes rule (the case ``rppd_polyres_short``).
   * - The fold row's order and the pair's dummies were questioned
     - low
     - The change did not repeat that the fold row is mirrored and that the pair's end dummies stand on islands of their own.
     - No change. Both are stated in Changes to the plan (Matched rows, Dummies), and the check prints a centroid offset of 0.0 nm for the fold row.
     - ``make check`` (Intent check, Figures of the OTA cells).

Review of the parts not built yet
---------------------------------

After the OTA's cells were built, the parts of the plan that were not (the trim DAC, the fuse read path, the benches psrr, cmrr, swing and read, and the rule measurements) were given to one reviewer with the requirements, the locked tables and the OTA's schematic figures. Three of its four findings (the CLK edge with READ low, the sign of the trim code and the LSB at ff_cold) are rows above. The fourth is below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - The kit's LU.b check does not measure every part of an N+ area
     - medium
     - The kit's deck flags only N+ shapes that do not touch the substrate ties grown by 20 um. An N+ strip 0.5 um by 60 um that starts 1 um from a tie passes, although its far end is 61 um away.
     - ``scripts/rules.py`` measures the distance from every point of the N+ region outside NWell to the nearest substrate tie, and ``make test`` fails on a miss.
     - The case ``lu_b_strip`` fails at 61.000 um in ``tests/rules_script.rs``, beside cases 5 nm either side of 20 um and two strips at 15 um and 25 um in both orders. ``make rules`` measures every built cell, and on ``ota`` the farthest N+ lies 10.685 um from a tie (Folded-cascode OTA, Layout rules).

Review of the whole OTA
-----------------------

A reviewer who had no part in the layout was given only the plan and the section of the changes to the plan on the whole OTA. The reviewer read the process specification, the layout rules and the kit's Magic and Netgen setup, and extracted one small test layout of their own with Magic's LVS style. No ngspice, kit DRC or Netgen compare was run in the review. The cases that held were the current density of every signal wire (125 uA at most on 0.3 um of Metal3) and of its single via, the drop of the VSS trunk (1 mV or less up to about 97 um at 125 C), the via enclosure at the ends of a 0.3 um wire, the grid of every offset from the axis, the spacing between the n-wells of the fold and the bias, and latch-up, which flattening does not change.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LVS cannot see a missing VSS join between two p+ rings
     - high
     - Magic's LVS style ties every p+ tap to one substrate node. In the reviewer's test an NMOS source tied by metal to one tap came out on VSS, labelled on another tap 28 um away with no metal between them. A missing join from the pair's or R1's ring to the tail's would pass LVS.
     - The joins are drawn and every via array of the supply is refused unless it stands on its ring's Metal1. VSS is named only at its port, and ``spar check`` follows metal alone, so a ring left unjoined is found off VSS.
     - The fault ``pair_ring_unjoined`` leaves out the joins of the pair's ring. With it, the lvs item of ``ota`` passed (a run in a copy of commit b4513f5), and ``make check`` printed ``ring pair_ring: ptap on VSS, 0 holes, 0 of 24 devices inside: FAIL``.
   * - Labels copied with the cells would join two pieces of a net by name
     - high
     - Two disjoint drains labelled F1 came out of Magic as one net. Copied port labels of the cells (D1 and D4 both renamed F1) would hide a missing F1 wire from LVS.
     - No change to the drawing. The cells' port labels are not copied, each inner net is named once by text, and the renaming is by cell.
     - ``ota_names_each_net_once``, and the fault ``fold_node_open``, which leaves out the F1 wire and fails the lvs item of ``ota`` (18 nets in the layout against 17 in the schematic, in a copy of commit b4513f5).
   * - VDD entered the fold's ring on one side, and Metal1 was left out of the current rule
     - medium
     - Fed from the left alone, one side of the fold's Metal1 ring would carry the fold sources' 250 uA, 0.42 mA/um on 0.6 um, above the half of the maximum that the change keeps for the other metals, and the feed was not symmetric about the axis.
     - VDD enters both vertical sides of the ring through arrays of vias and a Metal4 rail 2 um wide over its top, symmetric about the axis, so each side carries half. The Metal1 joins between rings carry 25 uA at most. The process specification gives its maximum current densities for 11 years at 105 C, and no figure is given for 125 C.
     - ``ota_vdd_reaches_both_sides_of_the_fold_ring``, and the drc and lvs items of ``ota``.
   * - The layout leaves no route for the trim DAC
     - medium
     - F1 and F2 run only in the 3 um between the pair and the fold, 14 um either side of the axis. A DAC placed off the axis would reach one fold node past the other's wire and the tail node's, and its two wires could not be mirror images.
     - The DAC is to stand on the axis, with its wires to F1 and F2 as mirror images and crossings in Metal4.
     - The DAC stands on the axis between the tail and the pair, and its wires to F1 and F2 are one Metal3 shape and its mirror image, 14 um either side of the axis, below the pair's wires to the fold. Their Metal2 runs out from the sign switches pass under the Metal3 wires of INP, INN and T, so no crossing in Metal4 was needed. ``ota_fold_node_wires_are_mirror_images`` checks both pairs, and the drc and lvs items of ``ota`` pass.
   * - The OUT port wire and the bias's spacing were not defined
     - low
     - The rule that both wires of a pair span the same heights did not say whether NG is extended past the mirror's cascode row to match the wire that takes OUT to the top edge. The spacing of the bias to the pair was given as 2 um between p+ rings, the spacing between cells as 3 um.
     - The change now states both. OUT reaches the top edge on a wire of its own, 22 um right of the axis, and the mirror-image pair ends at the mirror's cascode row. R1's ring faces the pair's ring at 2 um, and the bias's n-well stands 3 um or more from every other cell.
     - The drc item of ``ota``, and ``ota_cascode_wires_are_mirror_images``.

Review of the trim DAC
----------------------

A reviewer who had no part in the DAC was given only the plan and the section of the changes to the plan on the trim DAC, with the schematic's trim figures at tt. The reviewer built the DAC alone in ngspice from the sizes given, with PB1 set so that a replica of M12 carries 6.25 uA and the fold nodes held at VDD - 0.4 V, and ran its operating point at all 16 codes at the three corners and five crossings, the capacitance of F1 and F2 at 10 MHz, a sweep of TRIM3 at tt and 40 mismatch samples at ff_cold. The OTA itself was not simulated in the review. The cases that held were the sign, code 8 against code 0 (at most 0.79 nA into a fold node, at 125 C and 3.6 V on the ff models), the binary weights (1 : 1.998 : 3.989 at tt), the switches on and off at every corner, the decode at the rails, and the locked rows with TRIM on VSS.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - The built LSB is 8% to 28% above 0.80 uA
     - medium
     - The sinks' drains sit near TN (1.9 V to 2.6 V) and the reference diode at 0.61 V to 0.66 V, so channel-length modulation makes a sink carry more than the feed. In the reviewer's DAC alone a unit carried 0.896 uA at tt, 0.864 uA at ss_hot and 0.938 uA at ff_cold, and in the OTA's schematic MT0 carries 0.953 uA at tt, 0.901 uA at ss_hot and 1.022 uA at ff_cold (``trim_step_against_the_lsb_current_over_input_gm``). The full scale at ff_cold is 8.47 mV, not the 6.6 mV of the sizing.
     - No change to the sizing. The excess lies on the safe side of the full-scale row, and with it the full scale keeps its 6 mV at three sigma of unit mismatch (the next row). The page of the OTA gives the measured step at each corner, and the second method compares the step with the sink's own current, not with the nominal LSB.
     - ``trim_step_against_the_lsb_current_over_input_gm`` (``make crosscheck``) and the row ``trim_full_scale`` (Folded-cascode OTA, Offset trim).
   * - The sizing's margin does not cover the DAC's mismatch
     - medium
     - Over 40 mismatch samples at ff_cold the code 7 current has a sigma of 4.3%, so three sigma takes 13% off the full scale, more than the 10% that the 6.6 mV target leaves above 6 mV. A DAC at exactly 0.80 uA would reach about 5.8 mV at three sigma.
     - No change. With the excess of the row above, three sigma leaves about 7.4 mV at ff_cold. The trim rows are simulated at the nominal point only, because 40 samples of 16 codes at three corners would take about 20 minutes of CI.
     - ``signoff sim signoff/ota.toml trim --schematic --corner ff_cold --samples 300`` on the views of commit 263019a: the full scale is 7.527 mV at the least and 8.46 mV less three sigma of 0.322 mV is 7.50 mV, step ratios 0.634 to 1.275, sign count 14 in every sample (Folded-cascode OTA, Offset trim). It is not in CI.
   * - The supply budget gave the DAC 0 uA at code 0
     - low
     - The reference branch draws 1.6 uA at every code and the decode one LSB more while TRIM3 is high.
     - The changes to the plan give the reference's 1.6 uA. The supply row is measured with the DAC in place.
     - The row ``supply_current``, 297.46 uA at ff_cold against 295.66 uA without the DAC (Folded-cascode OTA, Offset trim).
   * - A trimmed OTA slews about 6% slower on one edge
     - low
     - While the pair steers the whole tail to one side, the DAC still sinks its code from one fold node, so the output current is I3 plus or minus up to 6.6 uA, and 9.3 V/us becomes about 8.7 V/us on one edge.
     - No change. The locked rows tie TRIM to VSS, and 8.7 V/us still meets 8 V/us.
     - Not run. The step bench at codes 7 and 15 is listed under Not done on the page of the OTA.
   * - Equal capacitance on F1 and F2 at every code was claimed
     - low
     - The fold node whose sign switch is on also carries TN: 4.3 fF against 3.4 fF at codes 0 and 8, and up to 5.8 fF at codes 7 and 15, about 0.3% of a fold node.
     - The changes to the plan now say that the node whose switch is on also carries TN.
     - The reviewer's AC run. The trim rows and ``trim_zero`` show no offset from it at codes 0 and 8.
   * - The sign decode switches at about 0.6 V of TRIM3
     - low
     - MTI turns on at about 0.6 V at tt, so a TRIM3 held between the rails would steer part of the code to each fold node (2.33 uA and 0.30 uA at 0.6 V).
     - The TRIM inputs are logic levels, and the changes to the plan say that they must be driven to VSS or VDD. The fuse latches drive them so.
     - The reviewer's sweep of TRIM3. The ``trimmed`` bench of the fuse bank will drive TRIM from the latches (``unbuilt:bench:trimmed``).
   * - The order of the sink units was not given
     - low
     - The change named a ratioed group but no order, dummies or manifest entry.
     - The changes to the plan give the order (MT2 MTR MT1 MT2 MT0 MT2 MT1 MTR MT2) and the dummies.
     - ``make check`` on ``ota_trim_dac`` and ``ota``: centroid of the sinks 0.0 nm, pattern DACDBDCAD as in the manifest.
   * - The feed's n-well stands on one side of the axis, below the pair
     - low
     - The n-well ring of MTF and MTL lies right of the axis, so its edge is nearer one half of the pair, and the PB1 wire to the feed rises on the same side.
     - No change. The n-well's top edge lies about 8 um below the top of the DAC, so more than 10 um from the pair's devices and outside the pair's ring, the A B B A order of the pair cancels a linear gradient, and the PB1 wire stands 17 um beyond F2's, 31.4 um right of the axis.
     - Reasoned only. The offset row on the extracted OTA, which draws each finger's mismatch, shows no systematic shift (Folded-cascode OTA, Offset trim).
   * - The new devices change the fixed-seed mismatch draws
     - low
     - About 20 new instances, and the extraction's own order of devices, give every sample other random values, so the offset figures before and after the DAC differ by sampling alone.
     - No change. The page of the OTA gives the figures before and after and their sampling error.
     - Folded-cascode OTA, Offset trim.

Review of the fuse bit
----------------------

The review was given only the plan and the section of the changes to the plan on the fuse bit. It ran no simulation, and each case was worked as a calculation from the plan's figures. The cases that held were the margin at each corner (214 mV at least, with 100 uA and the reference between 2.34 kOhm and 2.86 kOhm), a 2% mismatch of the two read currents (204 mV left), sensing below the select devices, the reference's return through its ring, a rising CLK, a CLK train or a CLK glitch with READ low, READ falling after the decision, the comparator held in reset through a ramp or a dip with READ and CLK low, and an end unit of the reference shorted to the rail.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A READ edge while CLK is high fires the comparator
     - high
     - With ENB = NAND(CLK, READ), READ rising while CLK is high starts an evaluation before the read current has settled. With a blown fuse F lies below REF for the first few ns, so a decision then reads the bit as intact and holds it until the next rising CLK. The plan lets the comparator fire only on a rising CLK.
     - READ passes to RH through a transmission gate (MT1, MT2) only while CLK is low, a clocked keeper (MH1 to MH6) holds RH while CLK is high, and ENB = NAND(CLK, RH), as a clock gate does. The testbench raises CLK at 32.5 us and READ at 33 us, with the fuse just changed to intact, and Q must still hold the blown read at 34.9 us.
     - The row ``bit_read_edge``. The comparator with ENB = NAND(CLK, READ) fails it at all three corners on the schematic (runs of the testbench outside the tests).
   * - The power-up state rests on MCAP, one ramp rate and a sample count
     - medium
     - MCAP's pull on QB is C dV/dt, which falls with the ramp rate while leakage does not, and only a 1 ms ramp was run. Without MCAP 15 of 40 samples at ff_cold powered up with Q high. The testbenches' ideal 10 uA sink on IBIAS also pulled IBIAS to -1.18 V at the start of the ramp, which no mirror in the bank can do.
     - The power-up testbench runs a 1 ms and a 100 ms ramp in each sample, and the row asks every sample at every corner to power up low on both. The IBIAS sink of both testbenches scales with the supply. No power-on reset is added, because the plan gives the bank no reset and the bit powers up low on its own. A count of 0 in 40 bounds the failure rate only below about 7% a corner, so the row is a gate on the design and its fault, not a yield figure. Dips of the supply to 2.0 V, 1.5 V, 1.0 V and 0.5 V for 1 us with Q high left Q high at all three corners on the schematic (runs outside the tests).
     - The row ``bit_powerup_mismatch`` and the fault ``powerup_cap_removed``.
   * - The bank's bias line needs its ratio and direction
     - medium
     - Four bits on one IBIAS line draw 40 uA. A bank that mirrored its 10 uA reference 1:1 into the line would read at 25 uA a bit and leave about 54 mV of margin, under the 100 mV row. The bit's current flows out of its IBIAS pin, the other way from the OTA's.
     - The changes to the plan give both. The bank as built gives each bit a sink of its own (see Review of the fuse bank), so each bit draws its 10 uA as it does alone.
     - The bank's ``read`` testbench (rows ``read_codes`` and ``read_margin``) and ``bank_margin_against_the_operating_point_at_each_corner``.
   * - The weak tail buys an offset that the margin does not need
     - low
     - With the strong tail the offset sigma was above 8 mV, which still leaves more than 150 mV of margin.
     - No change. The weak tail also made the decisions monotonic in the input difference, and the comparator decides within 6.2 ns at ss_hot with 200 mV at its inputs against 1 us of CLK high. ``spar size`` prints the offset at each corner and the margin less three sigma of it.
     - ``comparator_offset_against_forty_samples`` (``tests/fuse_sizing.rs``).
   * - No timing figures for the bank
     - medium
     - The bank needs a setup time from READ to CLK, a least CLK high time and the settling of F, for example 31 ns at 5 kOhm and 1 pF.
     - The page of the bit gives the settling of F and the decision time at each corner on the extracted bit, and the READ to CLK time that the testbench uses.
     - ``studies/fuse_timing`` on the extracted bit (Trim-fuse bit, Timing).
   * - An rppd array that ends on its rail needs more refusals
     - low
     - A unit shorted to the rail halfway along the chain leaves the array more than one unit short, a shorted unit of a parallel array ends on the rail at both heads, and a manifest could name the rail at both ends.
     - Each of these fails: the chain is counted short (two units short for a short halfway), the parallel array is counted a unit short, and a manifest whose two ends are the same net is refused, as it was before.
     - ``an_end_on_the_rail_leaves_the_dummies_out_of_the_chain`` and the case ``manifest_array_one_end``.
   * - The new rows and the plan's rules
     - low
     - The review asked that each new row have a limit, that one configuration name every new cell, and that the MCAP fault remove MCAP from the layout and the schematic alike.
     - No change: every row has a limit, ``signoff/fuse.toml`` lists the three cells, and the fault's patch removes MCAP from ``design::fuse`` and from the comparator's layout, so LVS passes and the row fails. The power-up runs move to the bank once it exists.
     - ``signoff run signoff/fuse.toml`` (faults).
   * - The bank loads Q
     - low
     - A long wire to the OTA's TRIM inputs on the latch node would change its power-up balance and its hold.
     - No change: Q is driven by the inverter MOP, MON from QB, so the bank's wiring loads the inverter and not the latch.
     - ``fuse_bit``'s schematic.

Review of the fuse bank
-----------------------

The review was given only the plan and the section of the changes to the plan on the fuse bank, as it stood at commit ba099b8. It ran no simulation, and each case was worked as a calculation from the plan's and the change's figures. The cases that held were the IBIAS direction against the OTA's, the mirror's error (common to a bit's fuse and reference branches, so it scales the margin and never moves the threshold), the drop along the supply trunks (about 2 mV on VSS at bit 3), the kickback during a read (it adds to the margin), the READ and CLK edges of the windows against the hold, the code order, what ``read_codes`` catches (a stuck bit, swapped F or Q lines, an inverted Q), the complement fuses against a correct bank, the follower against the servo (about 0.2 uV), the 0.2 mV limit against a step of 1.1 mV, the trimmed row at tt only, and the port names.

.. list-table::
   :header-rows: 1
   :widths: 18 8 26 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - The trimmed codes never set TRIM2 and never tell Q0 from Q1
     - high
     - In 0, 3, 8 and 11, bit 2 is always 0 and bits 0 and 1 are always equal, so Q0 and Q1 swapped (one step, 1.1 mV at tt) or Q2 lost (four steps) pass the row.
     - The trimmed testbench reads 0, 3, 8, 11, 5 and 14 in windows of 12 us instead of 20 us, in 86 us against 94 us before. 5 becomes 6 and 14 becomes 13 with Q0 and Q1 swapped, and 1 and 10 with Q2 lost. All 16 codes were not read, to keep the run time.
     - ``the_benchs_codes_catch_q0_q1_swapped_and_q2_lost`` (``src/sim/trimmed.rs``) and the row ``trimmed_shift``.
   * - The margin's second method compares unlike quantities
     - medium
     - The hand figure subtracts three sigma of the comparator's offset, which a nominal run does not hold, and it cannot see the mirror's error or a read current that has not settled. It ran at tt only.
     - The hand comparison stays as the issue gives it (245.89 mV against 234.42 mV, within 15 mV). Beside it, each bit's V(F) - V(REF) at the operating point with READ high and CLK low, in both states at codes 0101 and 1010, is compared with the testbench's margin at every corner within 2%.
     - ``bank_margin_against_the_bits_hand_figure`` and ``bank_margin_against_the_operating_point_at_each_corner`` (``tests/crosscheck.rs``).
   * - The read testbench never changes READ while CLK is high
     - medium
     - Every READ edge of a window falls while CLK is low, so a bank whose clock gate takes READ itself in place of RH passes every row.
     - After the train, CLK rises with READ low and READ rises while it is high, and every ENB must stay high and Q at 0111; the next CLK pulse reads 1000, and READ falls while it is high, and every ENB must stay low until CLK falls. A run of the testbench at tt on the bank with ENB = NAND(CLK, READ) gave edge_ok 0 and every other figure met (outside the tests). The fault ``read_hold_bypassed`` plants it.
     - The row ``bank_read_edge`` and the fault ``read_hold_bypassed``.
   * - Q is compared only at 3.9 us
     - medium
     - A latch that loads as READ rises, that is transparent while READ is high, or that loads as CLK falls ends every window right.
     - Q is compared with the previous code at 1.1 us and with the code at 2.1 us, while CLK is high, and a Q level counts only within 10% of a rail.
     - The rows ``bank_early`` and ``bank_loaded``.
   * - The plan's reason for gating CLK does not hold on the extracted bank
     - medium
     - The comparator's kickback, about 6 uA, makes a difference of the read's sign across the fuse and the reference with READ low, so an ungated comparator reads the fuse again. The complement fuses are a way to make a wrong load visible, not a model of the chip, and a decision as READ falls came before the complement.
     - The changes to the plan give the mechanism. Every ENB is checked from 0.1 us after the read's CLK pulse through READ falling and the pulse with READ low, which shows a firing whatever the fuses. The complement stays at 2.6 us. ``bank_hold`` is not given as a second entry of ``clk_ungated``, to keep CI's time, though the fault fails it (held_ok 0 in a run at tt outside the tests).
     - The row ``bank_gated``, which ``clk_ungated`` fails with quiet_ok 0 (run at tt outside the tests).
   * - Settling at ss_hot is not gated, and the bank's timing is not stated
     - medium
     - A read current 60% settled at the CLK edge would still read every code and leave about 128 mV of margin.
     - The operating-point comparison at every corner catches it: the margins at the decisions lie within 0.25 mV of the operating point's (245.89 against 245.68 mV at tt, 214.63 against 214.44 mV at ss_hot, 221.61 against 221.76 mV at ff_cold). The testbench's window table gives the timing used. The shortest READ to CLK time at ss_hot was not measured, and the bit's timing study gives F settled within 96.3 ns there.
     - ``bank_margin_against_the_operating_point_at_each_corner``; ``studies/fuse_timing`` on the bit.
   * - Power-up to 0000 has no stated mechanism
     - low
     - One 10 us ramp of a nominal run proves little about a latch that powers up by its asymmetry.
     - No change in the bank. Each bit powers up low by its stronger QB half and MCAP, which the bit's row ``bit_powerup_mismatch`` holds over 1 ms and 100 ms ramps in 40 mismatch samples at each corner, against the fault ``powerup_cap_removed``. ``bank_powerup`` samples Q at 13 us, before the first READ at 14.2 us. No ramp rates or samples were run on the bank.
     - ``bit_powerup_mismatch`` on ``fuse_bit``; ``bank_powerup``.
   * - The mirror's figures do not add up
     - low
     - A 3.5% rise in one sink's current cannot give 5% more margin, and the 2% at 4 um did not say whether it is current or margin.
     - The 3.5% was one unit alone at 2.0 V and is dropped. The figures given are the bank's margin over the bit's from the sign-off runs: 2.0% at tt, 1.3% at ss_hot and 2.8% at ff_cold.
     - The sign-off tables of the bit and the bank (Trim-fuse bit, Bank sign-off).
   * - IBIAS has one sense at the blocks and the other at the bit
     - low
     - The bank and the OTA take 10 uA into the pin, and ``fuse_bit`` draws 10 uA out of its pin, which has the same name.
     - The port tables give each direction and the bank's currents. The bit's pin keeps its name, because ``fuse_bit`` is signed off with it and the bank renames it PGk.
     - ``doc/fuse.rst`` (Ports, Bank ports).
   * - The trimmed figure departs from the plan's testbench
     - low
     - The plan's testbench prints vos_mv against the code, and the followers have no .nodeset or guard against a false operating point.
     - No change. The testbench prints both OTAs' offsets at each code in its log and ``spar trimmed`` the figure, as ``spar trim`` does for the trim testbench. The transient starts from 0 V, so no operating point is solved at full supply. The guard of the plan belongs to the sign-off on wire resistance, which is not built (``unbuilt:ota:rc_signoff``).
     - ``tests/trimmed_command.rs``.
   * - Port placement for a bank beside the OTA
     - low
     - Q crosses the PG buses and the VDD trunk, F crosses the CLK and READ buses, and every supply and control pin is on the left edge.
     - No change until a level places the bank and the OTA together. The crossings are in the extraction, and the margin at the decisions lies within 0.25 mV of the operating point's at every corner.
     - ``bank_margin_against_the_operating_point_at_each_corner``.
   * - Inner net names in the testbenches
     - low
     - ngspice names a net inside X0 as x0.ref on the schematic and x0_ref on the flat extraction.
     - No change: ``signoff`` rewrites xdut.x0.ref to xdut.x0_ref for an extracted cell, and the inner labels of the bank are on the text datatype. F is read at the pin, which is the comparator's gate while the extraction has no wire resistance.
     - ``signoff run signoff/fuse.toml`` (spec).
   * - The mirror group's intent is only half checked
     - low
     - The review expected the centroid rule to compare only two members, so that an order like 0 0 1 1 D D 2 2 3 3 would pass.
     - No change: the intent check compares every member's centroid with the first member's and the drawn order with the manifest's sequence ABCDEEDCBA, and ``spar check`` on ``fuse_bank`` reports all five members at one centroid. The split into PG0 to PG3 biases each bit as it is alone, and one shared PG was also refused by the check because the four diodes MPD would share a drain net.
     - ``spar check`` on ``fuse_bank`` (``make check``).
   * - A figure of the plan is inconsistent
     - low
     - 6.0 mV to 8.4 mV for magnitudes 5 to 7 at ss_hot corresponds to 1.2 mV a step, not the plan's 1.37 mV.
     - Recorded in the changes to the plan (6.9 mV to 9.6 mV).
     - The changes to the plan (The fuse bank).
   * - Project rows and CI time
     - low
     - Project rows may not stand pending, and the change gave no run times.
     - Every project row of the bank is met at every corner it runs. The times are in the sign-off section and the closing of the issue.
     - ``signoff run signoff/fuse.toml``.

