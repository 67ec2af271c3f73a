Intent check
============

``spar check CELL.gds CELL.toml`` proves that the matching intent of a cell survived into its GDS. LVS compares devices and connections, so it cannot see whether the two halves of a pair share a centroid, whether a row ends in dummies, whether the units of a resistor array are drawn at the size the manifest gives or whether a guard ring is closed. The check reads only the GDS and the intent manifest that ``spar build`` writes beside it, and never the generator's data structures.

``make check`` runs it on every built cell that has a manifest, and ``make test`` runs ``make check`` before the sign-off. A cell passes only when every decision passes.

Reading the GDS
---------------

The GDS is read with ``gds21``. Its database unit must be 1 nm. The one cell that no other cell instantiates is the top cell, and it is flattened. An instance may be rotated by a multiple of 90 degrees and mirrored. Any other angle, a magnification other than 1, an array whose step is not Manhattan, a boundary that is not a rectangle, a path of non-zero width, a BOX or NODE element and a layer that the check does not know are errors.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Layer
     - GDS
     - Use
   * - Activ
     - 1/0
     - diffusion, split by the gates into source and drain pieces, and tap diffusion
   * - GatPoly
     - 5/0
     - gates, gate wiring, and rppd units
   * - Cont
     - 6/0
     - joins Metal1 to the Activ piece or the GatPoly under it
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - wiring
   * - Via1 to Via4
     - 19/0, 29/0, 49/0, 66/0
     - joins each metal to the one above
   * - pSD, NWell, ThickGateOx
     - 14/0, 31/0, 44/0
     - device and tap types
   * - nSD
     - 7/0
     - refused over an rppd unit, which it would make an rhigh
   * - SalBlock
     - 28/0
     - over GatPoly, the body of an rppd unit
   * - labels
     - pin (2) and text (25) datatypes of each metal
     - net names
   * - PolyRes
     - 128/0
     - marks the rppd bodies, and must agree with them
   * - EXTBlock, prBoundary, pin shapes, filler, nofill
     - 111/0, 189/0, 189/4, metal/2, and 22 and 23 of Activ, GatPoly and the metals
     - read past

Devices and nets
----------------

A channel is GatPoly over Activ. The poly must cross the Activ rectangle under it in one direction, and the Activ left on either side is the source and the drain. Each gate finger must be drawn as one GatPoly rectangle across one Activ rectangle. The channel must lie inside ThickGateOx. It is an hv NMOS when it touches neither pSD nor NWell, and an hv PMOS when pSD and NWell both cover it. Any other channel is an error, so a 1.2 V device never passes unseen.

Shapes of one layer are joined where they overlap or share an edge. A touch at a single corner does not join. The body of an rppd unit joins nothing, so its two heads are two nets. Nets are named by the labels of the top cell on the pin and text datatypes, each placed on metal of its own layer. Labels inside instantiated cells are read past. A label on no metal, two different labels on one net, and one label on two nets that are not connected are errors.

Tap diffusion is Activ that touches no gate. It is a ptap when pSD covers it outside NWell, and an ntap in NWell without pSD.

An rppd unit is recognised as SG13G2 Layout Rules, section 6.3 defines it (Rppd = SalBlock + GatPoly + pSD). Its body is the GatPoly under SalBlock, and it must be one rectangle that crosses one GatPoly rectangle from side to side. The GatPoly left at each end of the body is a head. The width of the unit is the extent of the body across the current, and its length is the extent along the current, which is the SalBlock extent between the heads. Both are measured in nanometres and compared exactly.

The whole GatPoly rectangle of a unit must lie inside pSD, under no nSD and over no Activ. Each head must hold at least one Cont, and no Cont may lie on the body. PolyRes is kept as a marker that must agree with the bodies: it must cover every body, and PolyRes over GatPoly outside a body is an error. A unit that breaks any of these rules, or a body drawn from more than one GatPoly rectangle, is an error that gives the position of the body. The unit is never passed or skipped. SalBlock over the GatPoly of a transistor is read as an rppd unit over Activ, and is refused.

Manifest
--------

The manifest is TOML, read and written with ``serde``. A missing field, an unknown field, a file that does not parse, a group whose members have no channel in the GDS, ``end_dummies = 0``, a ``sequence`` that does not hold one letter for each finger of each member, ``source`` and ``sources`` both given, a ``units`` that does not give a non-zero count for each member, an array with ``units = 0`` or with ``ends`` that are not two different nets, an array with no rppd body between its ends in the GDS, a ring that encloses a name that is no group or array, and a group or array that no ring encloses are errors that name the file and the field, group or array.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Meaning
   * - ``cell``, ``kit``
     - cell name, and ``ihp-sg13g2``
   * - ``group.devices``, ``gates``, ``drains``
     - members and their nets
   * - ``group.source``, ``sources``
     - the source of every member, or one source for each member
   * - ``group.member_net``
     - ``gate``, ``drain`` or ``source``: the terminal whose net tells the members apart
   * - ``group.sequence``
     - the members along each row, one letter a finger (A for the first device), rows apart by ``/``
   * - ``group.model``, ``w_finger_nm``, ``l_nm``, ``fingers``
     - device type, and the size of each member, or of one unit of a ratioed member
   * - ``group.units``
     - in a ratioed group, the units of each member, so that member i has ``fingers`` times ``units[i]`` fingers
   * - ``group.rail``, ``end_dummies``
     - net of the dummies, and the least number of dummy gates at each row end
   * - ``array.name``, ``model``, ``device``
     - name of the array, ``rppd``, and the device name of its units in the netlist
   * - ``array.ends``, ``wiring``, ``units``
     - the two nets between which the units are joined, ``series`` or ``parallel``, and the number of units
   * - ``array.w_nm``, ``l_nm``
     - width and length of the body of every unit
   * - ``array.rail``, ``end_dummies``
     - net of both heads of every dummy unit, and the least number of dummy units at each end of the row
   * - ``ring.tap``, ``net``, ``encloses``
     - ``ptap`` or ``ntap``, the ring's net, and the groups and arrays inside it

A member of a group told apart by gates is every channel of the group's type with that gate. A member told apart by drains is every channel with the member's gate on its gate and the member's drain on one side, so that a cascode whose source is the same node is not counted. A member told apart by sources is every channel with the member's gate and the member's source on one side. Each member's finger count (``fingers``, times its ``units`` in a ratioed group), finger width and length must equal the manifest's, every finger must have the member's drain on one side and the member's source on the other, and every gate of the group must run in one direction.

The units of an array are found from connectivity. Bodies are joined into chains through nets that carry no label, and a chain belongs to the array when every labelled head in it is on one of the array's ends. A chain that reaches another labelled net belongs to another device and is left out. One end may be the ``rail`` (a reference to ground), and then a chain whose heads are all on the rail is a dummy and is left out too, so a unit shorted to the rail at both heads is counted as a dummy and the wiring decision misses a unit. The units are in series when they form one chain from the first end to the second in which every inner net is on exactly two heads, and in parallel when every unit has one head on each end. A single unit between the ends is drawn either way. Units in series are named after ``device`` and their place along the chain from the first end (``R1_1``, ``R1_2``), and other units by their place along the row.

Decisions
---------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Decision
     - Passes when
   * - centroid
     - The area-weighted centroid of each member's channels lies within 5 nm (one grid step) of the first member's, in x and in y. The offsets are decided as exact fractions.
   * - pattern
     - The members along each row, read as letters, equal ``sequence``.
   * - dummies
     - Each end of each part of each row ends in at least ``end_dummies`` dummy gates. A row is the set of member channels with the same extent across the gate, and it is cut into parts wherever another gate lies between two members or two members are more than 2 um apart edge to edge. From the outermost member of a part the check walks outward through the gates whose extent across the row overlaps the members', each no more than 2 um edge to edge from the one before, and counts them while gate, source and drain are all on the rail.
   * - dummy sizes
     - Every dummy counted at either end of a part has exactly the channel width and length of the group's fingers (``w_finger_nm`` and ``l_nm``). A dummy one grid step narrower or shorter misses, on shared diffusion and on an island alike.
   * - placement
     - The gates of each row stand mirror-symmetric about the middle of the row, exactly, and every edge of every gate lies on the 5 nm grid. The row runs from the outermost dummy counted at its low end to the outermost dummy counted at its high end, and takes in every gate of the band between them. The k-th gate from one end is paired with the k-th from the other, and the asymmetry of a pair is the larger distance between an edge of one gate and the mirror image of the matching edge of the other. Any asymmetry above 0 nm misses.
   * - sizes
     - Every unit of an array has the body width ``w_nm`` and length ``l_nm`` exactly. A unit one grid step (5 nm) longer, shorter or wider misses.
   * - wiring
     - The units are joined as ``wiring`` says, and there are ``units`` of them.
   * - row
     - The units of an array stand in one row. Their strips run in one direction, no other body lies between them, and no two neighbouring units are more than 2 um apart edge to edge. The row is the set of bodies of the units' direction that overlap the units along the current, in order across it.
   * - dummies (arrays)
     - Each end of the row of units ends in at least ``end_dummies`` bodies with both heads on ``rail``, each no more than 2 um edge to edge from the body before it.
   * - dummy sizes (arrays)
     - Every dummy body counted at either end has exactly the width ``w_nm`` and length ``l_nm`` of the units.
   * - rings
     - A merged part of the ring's tap diffusion (its kind, on its net) has exactly one hole, and the hole holds every member channel and every counted dummy of the enclosed groups, and every unit body and every counted dummy body of the enclosed arrays. When no part does, the report gives the part with the most devices inside a hole.

Closure is decided by flood fill on a grid compressed to the coordinates of the ring's own edges and of the devices. Empty cells join across corners, so a ring closed only by a corner touch is open, and a one-grid gap in any side opens it.

The centroid alone cannot see a gate moved along its row, because the member's centroid moves by the shift divided by its finger count. One finger of the twelve of M1 moved by 5 nm moves the centroid by 0.4 nm, inside the 5 nm limit, while the row is no longer the one that the group's type draws. Placement catches the move at 5 nm. A group drawn as islands with a dummy on either side of every unit (the cascodes M8 and M9) has one part for each unit but a single band, so its placement row holds every part with all their dummies.

Every row that the library draws today is symmetric in this sense: shared-diffusion rows have one pitch from end to end, and rows of islands are drawn as their own mirror image (``layout::matched::symmetric_sequence``). No row is held to a weaker rule.

Output
------

The check prints one line for what it read, one line for each member, one for each decision and a last line with the verdict. A miss exits with status 1 after the report. An input that cannot be checked exits with status 1 and a message of the form ``spar: check: FILE: reason``, and prints no decision.

.. code-block:: text

   check ota_pair: build/gds/ota_pair.gds against build/intent/ota_pair.toml
   read: 26 transistors (26 hv NMOS, 0 hv PMOS), 0 rppd bodies, 6 nets, 6 labelled
   member pair M1: 12 fingers of 6.815 x 1 um, 81.78 um2, centroid (20.4700, 5.8075) um, fingers from 4.100 to 36.840 um
   member pair M2: 12 fingers of 6.815 x 1 um, 81.78 um2, centroid (20.4700, 5.8075) um, fingers from 12.380 to 28.560 um
   centroid pair: offset x 0.0 nm, y 0.0 nm (limit 5 nm): pass
   pattern pair: AAAAAABBBBBBBBBBBBAAAAAA drawn as in the manifest: pass
   dummies pair row 1 of 1: left 1, right 1 (need 1): pass
   dummy sizes pair row 1 of 1: left 1 of 6.815 x 1 um, right 1 of 6.815 x 1 um, fingers 6.815 x 1 um: pass
   placement pair row 1 of 1: 26 gates from 2.21 to 38.73 um, largest asymmetry 0 nm, 0 off the 5 nm grid: pass
   ring pair_ring: ptap on VSS, 1 hole, 26 of 26 devices inside: pass
   check ota_pair: pass

The dummy-size line of a part follows its dummies line, and the placement lines of a group follow all its dummy lines. Where the dummies of one end differ, each size is given with its count (``right 1 of 6.815 x 1 um and 1 of 6.81 x 1 um``), and an end without dummies reads ``none``. In the generated cases, a dummy 5 nm narrower prints ``dummy sizes pair row 1 of 1: left 1 of 2 x 1 um, right 1 of 1.995 x 1 um, fingers 2 x 1 um: FAIL``, and a member gate moved 5 nm prints ``placement pair row 1 of 1: 10 gates from -2 to 15.4 um, largest asymmetry 5 nm, 0 off the 5 nm grid: FAIL``.

The lines of an array are printed after those of the groups, in this form. Sizes are exact micrometres, and a failing line gives its reasons in parentheses after the verdict.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Line
     - Form
   * - read
     - ``read: T transistors (N hv NMOS, P hv PMOS), B rppd bodies, K nets, L labelled``
   * - sizes
     - ``sizes A: N units of W x L um, the manifest has W x L um: pass``, or ``sizes A: N units, the manifest has W x L um: FAIL (R1_2 at (X, Y) um is W x L um, ...)`` naming every unit off the manifest at the lower left corner of its body. The drawn size follows the count only when all units are equal.
   * - wiring
     - ``wiring A: N units between E0 and E1 HOW, the manifest has M HOW: pass`` or ``FAIL``, where HOW is ``in series``, ``in parallel``, ``with a chain that does not reach both ends`` or ``neither in series nor in parallel``
   * - row
     - ``row A: N units in one row, no other body between them: pass``, or ``row A: N units: FAIL (...)`` with one or more of ``the current of the units runs along x and along y``, ``a body at (X, Y) um stands between them`` (the first such body) and ``R1_1 and R1_2 are G um apart`` (the widest gap)
   * - dummies
     - ``dummies A: left N, right N (need D): pass`` or ``FAIL``, with ``bottom`` and ``top`` where the strips lie along x and the row runs up
   * - dummy sizes
     - ``dummy sizes A: left N of W x L um, right N of W x L um, units W x L um: pass`` or ``FAIL``
   * - ring
     - as for groups, counting unit and dummy bodies as devices

A series array of three units of 1 um by 4 um with one dummy at each end, from the generated test cases:

.. code-block:: text

   check rppd_series: build/cases/intent/rppd_series.gds against build/cases/intent/rppd_series.toml
   read: 0 transistors (0 hv NMOS, 0 hv PMOS), 5 rppd bodies, 5 nets, 3 labelled
   sizes r1: 3 units of 1 x 4 um, the manifest has 1 x 4 um: pass
   wiring r1: 3 units between PB1 and PB2 in series, the manifest has 3 in series: pass
   row r1: 3 units in one row, no other body between them: pass
   dummies r1: left 1, right 1 (need 1): pass
   ring r1_ring: ptap on VSS, 1 hole, 5 of 5 devices inside: pass
   check rppd_series: pass

The same array with its middle unit drawn 5 nm long prints ``sizes r1: 3 units, the manifest has 1 x 4 um: FAIL (R1_2 at (4, 0) um is 1 x 4.005 um)``.

Figures of the OTA cells
------------------------

From ``make check`` on 2026-12-25, on the views of commit be7f2e0. Every decision of every cell passes, and every centroid offset is 0.0 nm in x and in y.

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 28 18

   * - Cell
     - Group or array
     - Members
     - Pattern
     - Dummies and ring
   * - ``ota_pair``
     - pair
     - M1, M2: 12 fingers of 6.815 um by 1 um, 81.78 um2 each
     - A B B A in units of 6 fingers
     - 1 and 1; ptap on VSS, 1 hole, 26 of 26 devices inside
   * - ``ota_fold``
     - fold
     - M4, M5: 64 fingers of 9.62 um by 2 um, 1231.36 um2 each
     - A B A B in units of 2 fingers, mirrored at the middle
     - 1 and 1; one ntap ring on VDD, 1 hole, 168 of 168 devices inside
   * - 
     - cascode
     - M6, M7: 18 single-finger islands of 9.07 um by 1 um each
     - symmetric order, 36 islands
     - 1 and 1
   * - ``ota_tail``
     - tail
     - MB1, M3, MB2: 4, 40 and 5 single-finger islands of 5.37 um by 2 um
     - symmetric order, MB2's odd unit at the centre
     - 1 and 1; ptap on VSS, 1 hole, 51 of 51 devices inside
   * - ``ota_mirror``
     - mirror
     - M10, M11: 24 fingers of 9.505 um by 4 um, 912.48 um2 each
     - A B A B A B mirrored, in units of 4 fingers
     - 1 and 1; one ptap ring on VSS, 1 hole, 86 of 86 devices inside
   * - 
     - cascode
     - M8, M9: 6 single-finger islands of 7.55 um by 1 um each, one over each mirror unit
     - the mirror's unit order, 12 row parts of one unit
     - 1 and 1 in each of the 12 parts
   * - 
     - r2
     - R2: 3 rppd units of 1 um by 8.89 um in series from NG to NM
     - one row of 3 units
     - 1 and 1; ptap on VSS, 1 hole, 5 of 5 bodies inside
   * - ``ota_bias``
     - replica
     - M12, M14: 4 fingers of 7.7 um by 2 um each
     - A B B A in units of 2 fingers
     - 1 and 1; one ntap ring on VDD, 1 hole, 16 of 16 devices inside
   * - 
     - replica_cascode
     - M13, M15: 2 single-finger islands of 6.805 um by 1 um each, told apart by their sources PXA and PXB
     - A B B A
     - 1 and 1
   * - 
     - r1
     - R1: 17 rppd units of 1 um by 8.89 um in series from PB1 to PB2
     - one row of 17 units
     - 1 and 1; ptap on VSS, 1 hole, 19 of 19 bodies inside
   * - ``ota_trim_dac``
     - sinks
     - MTR, MT0, MT1, MT2: 2, 1, 2 and 4 single-finger islands of 4 um by 2 um
     - symmetric order D A C D B D C A D, MT0's odd unit at the centre
     - 1 and 1; ptap on VSS, 1 hole, 21 of 21 devices inside
   * - 
     - sign
     - STP, STN: 4 fingers of 2.5 um by 0.5 um each, told apart by their drains F1 and F2
     - A B B A in units of 2 fingers
     - 1 and 1
   * - 
     - feed
     - MTF, MTL: 2 and 1 single-finger islands of 3.94 um by 2 um
     - A B A
     - 1 and 1; ntap on VDD, 1 hole, 5 of 5 devices inside

``make check`` on the views of commit df6955c also checks the whole OTA. It reads 347 transistors (163 hv NMOS and 184 hv PMOS), 24 rppd bodies and 35 nets, 17 of them labelled, from the flat GDS of ``ota``, and finds the eight groups, the two arrays and the seven rings of the table above under the names of the OTA's manifest (``mirror_cascode``, ``bias_r1``), with the nets renamed to the OTA's (F1 and F2 for D1 and D2). Every decision passes, and every centroid offset is 0.0 nm. VSS and VDD are named only at the OTA's ports, so a ring passes only if metal joins it to its port.

``make check`` on the views of commit 4afafe4 gives the dummy sizes and the placement below. Every counted dummy has exactly the size of the fingers or units it ends, every row has a largest asymmetry of 0 nm, and no gate lies off the 5 nm grid. The extent runs from the outer edge of one end dummy's gate to that of the other, in the cell's own coordinates.

.. list-table::
   :header-rows: 1
   :widths: 14 18 26 14 28

   * - Cell
     - Group or array
     - Dummies at each end
     - Gates
     - Extent (um)
   * - ``ota_pair``
     - pair
     - 1 of 6.815 x 1 um
     - 26
     - 2.21 to 38.73
   * - ``ota_fold``
     - fold
     - 1 of 9.62 x 2 um
     - 130
     - 2.96 to 313
   * - 
     - cascode
     - 1 of 9.07 x 1 um
     - 38
     - 122.515 to 193.445
   * - ``ota_tail``
     - tail
     - 1 of 5.37 x 2 um
     - 51
     - 2.21 to 148.71
   * - ``ota_mirror``
     - mirror
     - 1 of 9.505 x 4 um
     - 50
     - 2.21 to 221.85
   * - 
     - cascode
     - 1 of 7.55 x 1 um in each of the 12 parts
     - 36
     - 13.28 to 210.78
   * - 
     - r2
     - 1 of 1 x 8.89 um
     - 
     - 
   * - ``ota_bias``
     - replica
     - 1 of 7.7 x 2 um
     - 10
     - 2.96 to 27.4
   * - 
     - replica_cascode
     - 1 of 6.805 x 1 um
     - 6
     - 9.955 to 20.405
   * - 
     - r1
     - 1 of 1 x 8.89 um
     - 
     - 
   * - ``ota_trim_dac``
     - sinks
     - 1 of 4 x 2 um
     - 11
     - 2.21 to 33.11
   * - 
     - sign
     - 1 of 2.5 x 0.5 um
     - 10
     - 12.94 to 22.38
   * - 
     - feed
     - 1 of 3.94 x 2 um
     - 5
     - 41.28 to 54.84

``make check`` on the views of commit 263019a gives the rows of ``ota_trim_dac`` above. The sign switches are told apart by their drains, because MTI shares STP's gate TRIM3. On the same views the flat GDS of ``ota`` reads 381 transistors (192 hv NMOS and 189 hv PMOS), 24 rppd bodies and 45 nets, 27 of them labelled, and every decision passes.

In ``ota`` the same lines pass with the rows shifted to their places. The rows of the pair, the fold sources, the fold cascodes, the tail, the mirror and its cascodes all have their middle at x = 157.98 um, which is the axis that ``cells::ota::ota`` places them on.

On one core, ``make bench-check`` on the same views timed the check at 12 ms on ``ota_fold`` (168 transistors, mean of 20 runs) and the kit's KLayout LVS of the same cell at 3.5 s. That KLayout run ends in a mismatch, because the netlist's shorted dummies have no counterpart in its extraction. The sign-off LVS, with Magic and Netgen, passes on the same cell.

Cases of dummy size and placement
---------------------------------

The generator in ``tests/cases/intent/`` draws a pair of 4 + 4 fingers of 2 um by 1 um on shared diffusion with a dummy island at each end, and the test cases below change one thing in it. ``cargo test`` runs each and compares the verdict and the figures. The drawing unchanged (``nmos_pair``) passes, as do the exact fold, ratio and rppd cases.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Case
     - Change
     - Verdict
   * - ``dummy_narrow_left``, ``dummy_narrow_right``
     - the left or the right dummy's Activ 5 nm narrower
     - FAIL on dummy sizes (``1 of 1.995 x 1 um`` at that end), placement passes
   * - ``dummy_short_l``
     - one dummy 5 nm shorter in L
     - FAIL on dummy sizes (``1 of 2 x 0.995 um``) and on placement (5 nm)
   * - ``member_moved_5nm``
     - one member gate moved 5 nm along the row
     - FAIL on placement (5 nm), the centroid passes at 1.2 nm
   * - ``dummy_moved_5nm``
     - one dummy gate moved 5 nm along the row
     - FAIL on placement (5 nm)
   * - ``rppd_dummy_short``
     - one dummy unit of a series rppd array 5 nm shorter
     - FAIL on the array's dummy sizes (``1 of 1 x 3.995 um``)

Placement also fails the older cases whose drawings are not symmetric. A finger moved for the centroid cases is off its mirror by four times the centroid offset (20 nm and 40 nm), the ratio cases move a unit by 20 nm and 40 nm, the cases with two dummies at one end and one at the other are 1000 nm off, and the case with the right dummy 2 um from the last member (where the left dummy's gap is 1.6 um) is 400 nm off. Their expectations name the placement miss beside the decision that each case was drawn for.

Faults
------

Five faults of ``signoff/ota.toml`` are caught by ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Patch
     - Line printed
   * - ``missing_dummy``
     - the row drawing leaves out the right-hand dummy island of ``ota_pair``
     - ``dummies pair row 1 of 1: left 1, right 0 (need 1): FAIL``
   * - ``narrow_dummy``
     - the right-hand dummy island of ``ota_pair`` is drawn with its Activ at half the finger width (3.405 um)
     - ``dummy sizes pair row 1 of 1: left 1 of 6.815 x 1 um, right 1 of 3.405 x 1 um, fingers 6.815 x 1 um: FAIL``
   * - ``pair_gate_moved``
     - the fourth finger of ``ota_pair`` is drawn 5 nm right of its place, which moves the centroid of M1 by 0.4 nm
     - ``placement pair row 1 of 1: 26 gates from 2.21 to 38.73 um, largest asymmetry 5 nm, 0 off the 5 nm grid: FAIL``
   * - ``ring_gap``
     - every p+ ring is drawn with a 5 nm gap in its top side
     - ``ring pair_ring: ptap on VSS, 0 holes, 0 of 26 devices inside: FAIL``
   * - ``pair_ring_unjoined``
     - the Metal1 joins of the pair's ring to the tail's ring are left out of ``ota``
     - ``ring pair_ring: ptap on VSS, 0 holes, 0 of 24 devices inside: FAIL``

Limits
------

- The check sees only the layers above. TopMetal1 and TopMetal2 are not traced, and MIM is not known yet, so a cell that uses them is refused.
- It does not check how the members' sources and drains are wired beyond the net that tells them apart. That is left to LVS.
- A row must be a straight band of gates of one width. A group drawn in two rows has two rows, and each must end in its own dummies.
- Recognition works on the drawn rectangles, not on merged layers. A gate drawn from two GatPoly rectangles, or over two Activ rectangles that meet under it, is refused as an error.
- Only rppd resistors are read. A body under nSD (an rhigh) is refused, and so is a cell with the RES layer of an Rsil, which the check does not know.
- The SalBlock space to Cont (Rppd.c) and the pSD and EXTBlock enclosures (Rppd.b, Rppd.d) are left to DRC, and EXTBlock is not read. The contacts of a head are not counted, so a head with fewer contacts than its neighbours passes.
- ThickGateOx over an array is not looked at. The kit's KLayout LVS does not extract an rppd under ThickGateOx.
- The units of an rppd array are not checked for symmetric placement. Their pitch is compared only against the 2 um reach.
- What LVS and DRC see is left to them. A contact removed from a strap, a strap cut in two or a via left out changes no gate, body or tap that the check reads, so it passes here and is found by LVS or DRC, or by the extracted benches where it adds resistance.
- A labelled net inside a series chain (a tap) makes the chain look like another device's, so its units are left out and the count misses.
- The units of one array must stand together. Two arrays interleaved to match each other fail the row decision, and the ratio between arrays is not checked.
- A ring must be a single loop. Two rings of the same kind and net that touch are one part with two holes, and are a miss.
