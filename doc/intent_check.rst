Intent check
============

``spar check CELL.gds CELL.toml`` proves that the matching intent of a cell survived into its GDS. LVS compares devices and connections, so it cannot see whether the two halves of a pair share a centroid, whether a row ends in dummies or whether a guard ring is closed. The check reads only the GDS and the intent manifest that ``spar build`` writes beside it, and never the generator's data structures.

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
     - gates, and gate wiring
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
   * - labels
     - pin (2) and text (25) datatypes of each metal
     - net names
   * - PolyRes
     - 128/0
     - marks a resistor body, whose GatPoly joins nothing
   * - nSD, SalBlock, EXTBlock, prBoundary, pin shapes, filler, nofill
     - 7/0, 28/0, 111/0, 189/0, 189/4, metal/2, and 22 and 23 of Activ, GatPoly and the metals
     - read past

Devices and nets
----------------

A channel is GatPoly over Activ. The poly must cross the Activ rectangle under it in one direction, and the Activ left on either side is the source and the drain. Each gate finger must be drawn as one GatPoly rectangle across one Activ rectangle. The channel must lie inside ThickGateOx and outside PolyRes. It is an hv NMOS when it touches neither pSD nor NWell, and an hv PMOS when pSD and NWell both cover it. Any other channel is an error, so a 1.2 V device never passes unseen.

Shapes of one layer are joined where they overlap or share an edge. A touch at a single corner does not join. GatPoly under PolyRes joins nothing, so the heads of an rppd are two nets. Nets are named by the labels of the top cell on the pin and text datatypes, each placed on metal of its own layer. Labels inside instantiated cells are read past. A label on no metal, two different labels on one net, and one label on two nets that are not connected are errors.

Tap diffusion is Activ that touches no gate. It is a ptap when pSD covers it outside NWell, and an ntap in NWell without pSD.

Manifest
--------

The manifest is TOML, read and written with ``serde``. A missing field, an unknown field, a file that does not parse, a group whose members have no channel in the GDS, ``end_dummies = 0``, a ``sequence`` that does not hold one letter for each finger of each member, and a group that no ring encloses are errors that name the file and the field or group.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Meaning
   * - ``cell``, ``kit``
     - cell name, and ``ihp-sg13g2``
   * - ``group.devices``, ``gates``, ``drains``, ``source``
     - members and their nets
   * - ``group.member_net``
     - ``gate`` or ``drain``: the terminal whose net tells the members apart
   * - ``group.sequence``
     - the members along each row, one letter a finger (A for the first device), rows apart by ``/``
   * - ``group.model``, ``w_finger_nm``, ``l_nm``, ``fingers``
     - device type, and the size of each member
   * - ``group.rail``, ``end_dummies``
     - net of the dummies, and the least number of dummy gates at each row end
   * - ``ring.tap``, ``net``, ``encloses``
     - ``ptap`` or ``ntap``, the ring's net, and the groups inside it

A member of a group told apart by gates is every channel of the group's type with that gate. A member told apart by drains is every channel with the member's gate on its gate and the member's drain on one side, so that a cascode whose source is the same node is not counted. Each member's finger count, finger width and length must equal the manifest's, every finger must have the member's drain on one side and the group's source on the other, and every gate of the group must run in one direction.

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
   * - rings
     - A merged part of the ring's tap diffusion (its kind, on its net) has exactly one hole, and the hole holds every member channel and every counted dummy of the enclosed groups. When no part does, the report gives the part with the most devices inside a hole.

Closure is decided by flood fill on a grid compressed to the coordinates of the ring's own edges and of the devices. Empty cells join across corners, so a ring closed only by a corner touch is open, and a one-grid gap in any side opens it.

Output
------

The check prints one line for what it read, one line for each member, one for each decision and a last line with the verdict. A miss exits with status 1 after the report. An input that cannot be checked exits with status 1 and a message of the form ``spar: check: FILE: reason``, and prints no decision.

.. code-block:: text

   check ota_pair: build/gds/ota_pair.gds against build/intent/ota_pair.toml
   read: 26 transistors (26 hv NMOS, 0 hv PMOS), 6 nets, 6 labelled
   member pair M1: 12 fingers of 6.815 x 1 um, 81.78 um2, centroid (20.4700, 5.8075) um, fingers from 4.100 to 36.840 um
   member pair M2: 12 fingers of 6.815 x 1 um, 81.78 um2, centroid (20.4700, 5.8075) um, fingers from 12.380 to 28.560 um
   centroid pair: offset x 0.0 nm, y 0.0 nm (limit 5 nm): pass
   pattern pair: AAAAAABBBBBBBBBBBBAAAAAA drawn as in the manifest: pass
   dummies pair row 1 of 1: left 1, right 1 (need 1): pass
   ring pair_ring: ptap on VSS, 1 hole, 26 of 26 devices inside: pass
   check ota_pair: pass

Figures of the OTA cells
------------------------

From ``make check`` on 2026-12-25, on the views of commit 509559f.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 18 12 20

   * - Cell
     - Members
     - Centroid offset (x, y)
     - Pattern
     - Dummies (left, right)
     - Ring
   * - ``ota_pair``
     - M1, M2: 12 fingers of 6.815 um by 1 um, 81.78 um2 each
     - 0.0 nm, 0.0 nm
     - A B B A in units of 6 fingers
     - 1, 1
     - ptap on VSS, 1 hole, 26 of 26 devices inside
   * - ``ota_fold``
     - M4, M5: 64 fingers of 9.62 um by 2 um, 1231.36 um2 each
     - 0.0 nm, 0.0 nm
     - A B A B in units of 2 fingers, mirrored at the middle
     - 1, 1
     - ntap on VDD, 1 hole, 130 of 130 devices inside

On one core, ``make bench-check`` timed the check at 14 ms on ``ota_fold`` (130 transistors, mean of 20 runs) and the kit's KLayout LVS of the same cell at 4.3 s, of which KLayout's start-up takes about 2 s and its own LVS step 1.3 s. That KLayout run ends in a mismatch, because the netlist's shorted dummies (XDL1, XDR1) have no counterpart in its extraction. The sign-off LVS, with Magic and Netgen, passes on the same cell.

Faults
------

Two faults of ``signoff/ota.toml`` are caught by ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Patch
     - Line printed
   * - ``missing_dummy``
     - the row drawing leaves out the right-hand dummy island of ``ota_pair``
     - ``dummies pair row 1 of 1: left 1, right 0 (need 1): FAIL``
   * - ``ring_gap``
     - every p+ ring is drawn with a 5 nm gap in its top side
     - ``ring pair_ring: ptap on VSS, 0 holes, 0 of 26 devices inside: FAIL``

Limits
------

- The check sees only the layers above. TopMetal1 and TopMetal2 are not traced, and MIM is not known yet, so a cell that uses them is refused.
- It does not check how the members' sources and drains are wired beyond the net that tells them apart. That is left to LVS.
- A row must be a straight band of gates of one width. A group drawn in two rows has two rows, and each must end in its own dummies.
- Recognition works on the drawn rectangles, not on merged layers. A gate drawn from two GatPoly rectangles, or over two Activ rectangles that meet under it, is refused as an error.
- Resistors are recognised only as bodies that join nothing. Their values and the matching of ``RppdArray`` are not checked yet.
- A ring must be a single loop. Two rings of the same kind and net that touch are one part with two holes, and are a miss.
