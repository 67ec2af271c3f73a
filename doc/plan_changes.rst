Changes to the plan
===================

The plan is followed as written except where this page says otherwise. Each change below was made while the cells were drawn, while the OTA was sized, or was taken from the second review of the plan. The review of these changes is recorded in the design review table.

Matched rows
------------

A matched group whose members share a source is drawn as one row of fingers on one Activ. The row is a sequence of units. Each unit is an even number of fingers of one device, with source diffusion at both of its ends, so neighbouring units share a source contact column.

Groups whose members have sources of their own (the fold cascodes M6 and M7, the cascodes M8 and M9, whose sources are the drains of M10 and M11, and the bias cascodes M13 and M15) are drawn as a row of islands. Each unit is one finger on an Activ of its own, Act.b (0.21 um) from the next, with its source on one side and its drain on the other. The order of the units is symmetric about the row's centre (``layout::matched::symmetric_sequence``), and the units of the right half have their diffusion reversed, so the row reads the same from either end and the centroids of the members coincide exactly. The dummies of a row of islands are single fingers on islands of their own, with their gates contacted below the row and their diffusion and gate tied to a Metal2 strap on the rail, which runs out to the ring at both ends. A row of islands with dummies carries one gate net, above the row.

The tail M3, the IBIAS diode MB1 and the bias sink MB2 share VSS as their source, but are also drawn as one row of islands (``Ratioed``), so that every unit of the ratio stands on an island of the same shape and the current ratio is set by the unit count alone. The type holds the reference count (4 for MB1) and each member's ratio to it (10:1 for M3, 5:4 for MB2). A ratio with a zero term, a reference count that makes a member a fraction of a unit, and counts of which more than one is odd (which no symmetric order can hold) are refused. The operating point of the cell at tt, with the drains of M3 and MB2 held at the diode's gate voltage, gives the ratios 10.000 and 1.250 (``tail_ratios_against_unit_counts``). In the OTA MB2's drain sits about 1.25 V above MB1's and it sinks 13.3 uA against 12.5 uA, which the OTA's schematic benches simulate with it.

A device is split into the fewest fingers of at most 10 um whose count suits its group and whose width lies on the 5 nm grid. For M10 and M11 at W = 100 um this gives 16 fingers of 6.25 um, because 12 fingers would be 8.333 um wide.

``CommonCentroid<Abba>`` splits each device into two groups and places them A B B A. Each group must hold an even number of fingers, so the finger count per device must be a multiple of 4. The input pair at W = 80 um and L = 1 um would be 8 fingers of 10 um per device, drawn as 4 A, 4 B, 4 B, 4 A. As sized (W = 81.78 um) it is 12 fingers of 6.815 um per device.

``Interdigitated<N>`` uses units of two fingers. The first half of the row cycles the devices A B A B, and the second half repeats the first in reverse, so the centroids of the devices coincide. The finger count per device must also be a multiple of 4. The fold sources at W = 320 um and L = 2 um would be 32 fingers of 10 um per device, 64 fingers in one row, in a cell of 163.64 um by 15.37 um. As sized (W = 615.68 um) they are 64 fingers of 9.62 um per device, 128 in one row, and the cell is 315.96 um by 14.99 um.

Only the one-row form of ``CommonCentroid<Abba>`` is built.

``CascodeMirror`` is two groups, the mirror row on shared diffusion and the cascode row of islands above it, in one p+ ring. Both rows have one unit per cascode finger, in the same symmetric order, and each cascode unit is centred over its own mirror unit, so that a mirror drain and its cascode source are one Metal3 wire apart. As sized, a mirror unit is 4 fingers at L = 4 um (17.52 um of row) and a cascode unit one finger at L = 1 um (1.68 um of island), so the cascode islands stand 15 um apart. A row cut by gaps that wide ends at every unit, so every cascode unit has one dummy island on each side, and the intent check counts twelve row parts in the cascode row, each with its dummies. The mirror's finger count must be an even multiple of the cascode's, and the cascode's must be even.

Several rows of one cell are stacked in one ring, 1 um apart outline to outline (``layout::matched::ring_rows``). A cell whose parts have rings of their own (``ota_mirror`` and ``ota_bias``, with their resistor arrays) places the parts side by side. Two p+ rings of one net are joined in Metal1 across the 2 um between them. Nets that run between rows or parts (fold nodes, mirror drains, resistor ends) are wired in Metal3 along y and Metal4 along x, with stacked vias at their ends (``route``). The LEF abstract gives Metal3 and Metal4 under their pins or under OBS like Metal1 and Metal2.

Dummies
-------

Every terminal of a dummy must sit on the rail, so that LVS drops it as a shorted device. A dummy that shared diffusion with the row would have one terminal on the group's source net. Each end dummy is therefore drawn on an Activ island of its own, placed Act.b (0.21 um) beyond the end of the row, with its gate, source and drain joined on Metal1 and run out to the ring. The gate pitch breaks by 0.51 um at the island. The default is one dummy gate at each end.

Wiring inside a group
---------------------

Gates are contacted above or below the diffusion, never over it. The first gate net of the row is gathered on a Metal1 bar above the row and the second on a bar below it. A row with more than two gate nets is refused. Each gate contact sits 0.3 um off Activ, which keeps the bar 0.27 um clear of the contact columns below it.

Sources and drains are gathered on horizontal Metal2 straps over the diffusion, one strap a net. The finger width is divided into equal bands, one a strap, and each strap is centred in its band with the centre rounded down to the 5 nm grid. A strap is at most 0.7 um wide, which holds two Via1 across it on every contact column of its net. The Metal1 of a contact column is 0.26 um wide, so each Via1 has 0.035 um of Metal1 on either side (V1.c). A source on the rail (the fold sources on VDD) is also tied to the ring through Via1 at both ends of its strap.

Rings and implants
------------------

The ring is 0.6 um of tap diffusion with one row of contacts and Metal1 over its full width, 1 um clear of everything in the group. ThickGateOx covers the whole group and its ring, 0.27 um beyond the ring (TGO.a). A p+ ring carries pSD 0.1 um past its diffusion. For a PMOS group, pSD covers every Activ of the row by 0.4 um (pSD.i1), and NWell reaches 0.62 um beyond the n+ ring (NW.e1).

Resistor arrays
---------------

An ``Rppd`` unit is a straight strip of GatPoly with its body under SalBlock and a contacted head at each end, the head contacts exactly Rppd.c (0.2 um) from the SalBlock. PolyRes covers the body of each unit exactly, one rectangle a unit, so that Magic extracts the drawn width. The length is the SalBlock's extent along the strip, which is the model's ``l``. An ``RppdArray`` places its units side by side at a pitch of the width plus 1 um (SalBlock 0.6 um apart against Sal.b 0.42 um), with one dummy unit at each end whose heads are tied to the rail and run out to the ring in Metal1. In series the units form a serpentine joined in Metal1 at alternate heads. pSD and EXTBlock cover the whole row 0.2 um past every GatPoly, and a p+ ring surrounds it with its diffusion 0.6 um clear of them, which leaves 0.5 um between the ring's own pSD and the array's pSD and EXTBlock (pSD.b and EXTB.c ask 0.31 um). R1 is 17 units and R2 is 3 units of 1 um by 8.89 um.

The plan places R1 and R2 in ``ota_bias``. R2 is drawn in ``ota_mirror`` instead, because both its ends are nodes of the mirror (NG and NM) and the mirror gate's pole is the OTA's third. The fold cascodes M6 and M7 are a second row of ``ota_fold``, which keeps the fold nodes inside one cell and both PMOS rows in one n-well, at a cost of about 3,500 um2 over a cell of their own.

The whole OTA
-------------

The plan lays the OTA out whole from its signed-off cells. ``cells::ota::ota`` copies the shapes of each cell into one flat cell ``ota``, with the nets renamed to the OTA's (D1 and D4 become F1, D2 and D5 become F2, D6 becomes NG, D7 becomes OUT, TAIL becomes T, G becomes PB1 and GC becomes PB2). The GDS of ``ota`` is one structure and instantiates no cell. The cells are placed from the bottom up: ``ota_tail``, then ``ota_pair`` with ``ota_bias`` to its left (their p+ rings 2 um apart), then ``ota_fold``, and on top ``ota_mirror`` turned over about a horizontal line, so that its cascode row faces the fold cascodes. Cells stand 3 um apart, outline to outline, where an outline takes in the cell's NWell. The rows of ``ota_tail``, ``ota_pair``, ``ota_fold`` and ``ota_mirror`` are centred on one vertical axis, the centre of the fold sources' gate bar. A cell whose centre would fall off the 5 nm grid there is refused.

Wires between the cells run in Metal3 along y, with stacked vias onto the cells' straps and bars. The two wires of each differential path are mirror images about the axis: F1 and F2 lie 14 um either side of it, NG and OUT 8.07 um either side, which puts OUT over the mirror's OUT drain nearest the axis. Both wires of a pair span the same heights, from the lower of their lower landings to the higher of their upper landings, so they differ only in where their vias stand. NG lands on the cascode gate bar through Via1 and Via2, and OUT on its strap through Via2, above the strap's own Via1 to the drain. The tail node T is wired 10 um either side of the axis.

A wire is as wide as its largest current at 1 mA/um, and a junction has one via for each 0.2 mA, half the maximum current density of the process specification for Metal2 to Metal5 (2 mA/um) and for a via (0.4 mA). The largest current is the tail current for T, F1 and F2, because the pair can steer all of it to one side, the fold source current for NG and OUT, which a cascode carries alone while its side of the pair is off, the bias branch current for PB1 and PB2, and the reference current for IBIAS. VDD and VSS are sized for the specification's limit of 400 uA. Every signal wire is therefore 0.3 um wide with one via. The supply would need 0.4 um and two vias, and is drawn 2 um wide, with as many vias as fit where it meets a ring, to keep its drop near 1 mV.

The p+ rings of the pair and of R1 are joined to the top side of the tail's ring by Metal1 1 um wide across the 3 um between them, and the bias's n-well ring to the fold's in the same way. These joins carry a ring's share of current at most, the bias branch's 25 uA. The substrate joins every p+ ring in LVS, so a missing join would pass LVS. ``spar check`` follows metal alone, and VSS is named only at its port, so it finds such a ring off VSS. A Metal3 trunk on VSS, 2 um wide, runs from the side of the mirror's ring that faces the fold down to the bottom edge, and lands through arrays of vias on that side and on both horizontal sides of the tail's ring. VDD enters both vertical sides of the fold's ring alike, through arrays of vias up to Metal3 and a Metal4 rail 2 um wide over the ring's top, so that the Metal1 of each side carries half of the fold sources' current (about 0.25 mA/um). Every via of these arrays must stand on the Metal1 of its own net, and one that would not is refused. The bias's R1 ring faces the pair's ring (both p+ on VSS, 2 um apart), and the bias's n-well ring lies 3 um or more from every other cell. The ports are Metal3 at the cell's edges: VDD at the left, VSS, INP, INN and IBIAS at the bottom, and OUT at the top, on a wire of its own 22 um right of the axis from the OUT strap, so that the NG wire needs no extension past the mirror's cascode row. Inner nets are named once each by text (F1, F2, T, NG, NM, PB1 and PB2, with C1, C2, PXA and PXB from the cells). The schematic of ``ota`` is the sized design's netlist, without the cells' dummies, which LVS drops as shorted devices. The manifest of ``ota`` holds the groups, arrays and rings of every cell with their nets renamed, each name prefixed by its cell where it does not begin with it (``mirror_cascode``, ``bias_r1``).

The trim DAC
------------

The plan gives the DAC's function and its units. Where it leaves a choice open, ``ota_trim_dac`` makes it as follows.

- The LSB is mirrored from PB1. A PMOS feed MTF, two units of a copy of the bias replica M12 scaled to one LSB (3.94 um by 2 um a unit), drives the reference diode MTR of two sink units, and the sinks MT0, MT1 and MT2 are 1, 2 and 4 units of the same NMOS (4 um by 2 um). The LSB therefore tracks IBIAS through the OTA's own bias, and no ideal source is left in the cell. The reference draws 1.6 uA from VDD at every code.
- The sink units are one ``Ratioed`` group, each unit on an island of its own in the symmetric order MT2 MTR MT1 MT2 MT0 MT2 MT1 MTR MT2 with one dummy at each end, so the centroids of the three weights and the reference coincide and ``spar check`` proves it.
- ``spar build`` sizes the LSB from the slope of the offset against an ideal 1 uA sink on F1 of the sized schematic at ff_cold, rounded up to 0.05 uA, for a full scale of 6.6 mV there. The ideal sink exists only in that sizing run.
- Each sink drain reaches a common node TN through its bit switch ST0, ST1 or ST2, and TN reaches F1 through STP (gate TRIM3) or F2 through STN (gate TRIM3B). STP and STN are one ``CommonCentroid<Abba>`` group of 2.5 um by 0.5 um fingers, so each fold node carries the drain of one equal sign switch. The node whose switch is on also carries TN, a few fF more on a fold node of about 0.8 pF. With TRIM[2:0] = 0 no current flows in TN, so code 8 equals code 0 whichever sign switch is on.
- TRIM3B comes from an hv NMOS MTI (gate TRIM3) loaded by one PMOS feed unit MTL, so the decode draws one LSB from VDD while TRIM3 is high and nothing otherwise. Its threshold is about 0.6 V, so every TRIM input must be driven to VSS or VDD, as the fuse latches do.
- TRIM3 = 1 sinks from F1, which lowers the offset, because M1 must then carry less current to hold the mirror balanced.
- In ``ota`` the DAC stands on the axis between the tail and the pair, in a p+ ring of its own with its feed in an n-well ring to the right. Its F1 and F2 straps run out in Metal2 to 14 um either side of the axis and rise in Metal3 to the pair's drain straps, under the wires of the pair to the fold, as one mirror-image pair. The trim bits leave the DAC's gate bars in Metal3 down to the bottom edge, past the tail, between the input wires (6 um either side of the axis). The DAC's ring is joined to the pair's ring above and the tail's below in Metal1, its n-well ring to the fold's ring in Metal1, and its feed's gate to the fold sources' PB1 bar by a Metal3 wire of its own.

Ports
-----

Each port has a pin shape on the pin datatype of its metal (Metal1 8/2, Metal2 10/2), equal to the bar, strap or ring side that it names, and its text on both the pin datatype and the text datatype (8/25, 10/25). Magic reads ports from the pin datatype, and the kit's KLayout LVS deck reads net names from the text datatype. Gate nets are labelled on their bars, source and drain nets on their straps, and the rail on the bottom side of the ring. The LEF abstract gives each pin every metal rectangle of its net. Metal of a net that is not a port goes under OBS. An inner net that the intent check must find by name (C1 and C2 in ``ota_mirror``, PXA and PXB in ``ota_bias``) is named by text on its metal's text datatype only, with no pin shape, so it is no port.

Sizing of the OTA
-----------------

The cells take their sizes from ``design::sizing::folded_cascode`` through ``design::ota::size``. Where the plan leaves a choice open, the sizing makes it as follows.

- Every K' that the procedure uses is the fit at ss_hot, for the current sources as well as for the input pair, so that each source keeps its overdrive where mobility is lowest. The fold sources come out at 615.68 um by 2 um and the mirror at 228.12 um by 4 um, against the 320 um and 100 um of the plan's offset budget.
- The tail is a whole ratio of IBIAS. The 103 uA that the slew target asks for is rounded to the nearest multiple of 10 uA (a tie rounds up), so I3 is 100 uA, as the plan's current budget has it. MB1, M3 and MB2 are 4, 40 and 5 units of one finger, which makes the tail ratio 10 and the bias sink ratio 1.25.
- The bias branch is a replica of both fold halves. M12 and M13 copy M4 and M6, and M14 and M15 copy M5 and M7, each source at the current density of M4 and each cascode at the quiescent density of M6, which gives 12.5 uA in all. The thesis sizes S13 equal to S6 at 125 uA. Here the densities match, because the drop across R1 sets the fold sources' voltage only if the bias cascodes have the gate-source voltage of M6 and M7.
- Finger counts suit the cell types that draw them: M1 and M4 a multiple of 4, M6 and M8 of 2, M10 of twice M8's (so that ``CascodeMirror`` has an even number of mirror fingers under each cascode finger), M12 of 4 and M13 of 2. On the committed design these are the counts that the least number of fingers of at most 10 um gives anyway. With the fault ``fold_below_tail`` M8 comes out at 2 fingers and M10 at 12, where a multiple of 2 alone would have given 10 and a mirror that ``CascodeMirror`` refuses.
- R1 and R2 are whole numbers of one rppd unit, 1 um wide. The unit is R2 divided by the count (1 to 4) that lets R1 be rounded up to a whole number of units with the least excess, so R2 is exact and R1 is rounded up. The unit's length comes from the kit's sheet resistance (260 Ohm per square at tt) over its electrical width, 12 nm wider than drawn, less its two heads of 35 Ohm um, and is rounded up to the 5 nm grid.
- The operating-point check runs at tt, ss_hot and ff_cold, once as a follower at mid-supply, twice open loop with OUT held at mid-supply and the inputs 0.5 V apart each way about a common mode of mid-supply. At rest it holds M3, M4, M5, M10, M11, M12, M14 and MB2, and while steered it holds M4 and M5, each at VDS of at least its simulated saturation voltage plus 0.1 V. A fourth operating point puts both inputs at 1.2 V, with a servo holding OUT at mid-supply, and holds M3 to the same margin. While steered, the mirror M10, M11 carries only I4 - I3 on one edge and sits in its knee at every corner (0.13 V of VDS against 0.18 V of saturation voltage at ss_hot), because the drop across R2 falls with that current. The check does not hold the mirror there, so the plan's rule that every current source is held while slewing is not met. The slew rows are met at every corner with the mirror in its knee.
- At the lowest input common mode of 1.2 V, step 8 leaves the tail 0.1 V above its overdrive, and it takes the input pair's simulated gate-source voltage at its worst corner (tt or ss_hot) in place of the thesis's square-law estimate.
- ``make test`` compares each bench figure with its second method after the sign-off, from the sign-off's own table of values.

Intent check
------------

The manifest is read and written with ``serde`` and ``toml``. Besides the fields that the plan implies, each group names its drains, its source, ``member_net`` and ``sequence``. ``member_net`` is the terminal whose net tells the members apart, ``gate`` for the input pair, whose members have gates of their own, and ``drain`` for the fold sources and the mirror, whose members share a gate. ``sequence`` lists the members along each row, one letter a finger (A for the first device), rows apart by a slash. A manifest that does not parse, lacks a field, carries a field the check does not know, names a group that is not in the GDS, asks for no end dummies or leaves a group outside every ring is an error.

Where the plan leaves a choice open, ``spar check`` makes it as follows.

- A channel is GatPoly over Activ. The poly must cross the Activ rectangle under it in one direction, and the Activ left on either side is the source and drain. A gate that ends inside the Activ or covers it whole, two gates that overlap, a gate under PolyRes and a Cont on a gate over diffusion are errors. Recognition works on the drawn rectangles, so every gate finger must be one GatPoly rectangle across one Activ rectangle. A gate drawn from two rectangles is refused, never passed.
- GatPoly under PolyRes is a resistor body. It joins nothing, so the two heads of an rppd are two nets.
- Every layer of the file must be one that the check knows: the conductors it traces, pSD, NWell, ThickGateOx and PolyRes, and nSD, SalBlock, EXTBlock, prBoundary, the metals' pin and text datatypes and the filler and nofill datatypes, which it reads past. An unknown layer anywhere in the file is an error, not only near the groups, because the check places no region before it has found the devices.
- Nets are named by the labels of the top cell only, where the plan places the ports. Labels inside instantiated cells are read past. A label must lie on metal of its own layer, two different labels on one net are an error, and so is one label on two nets that are not connected, so a dummy or ring tied to a floating island that carries the rail's name is refused.
- A member of a group told apart by drains is a channel with the member's gate on its gate and the member's drain on one of its sides, so that a cascode whose source is the same node is never counted with it.
- The finger count, finger width and length of each member are compared with the manifest. Every finger must have the member's drain on one side and the group's source on the other, and every gate of the group must run in one direction. A difference is a miss.
- The centroid decision applies to every matched group, the interdigitated ones included. The library draws interdigitation mirrored, so the centroids of its members coincide.
- The order of the members along each row is compared with ``sequence``, which ``spar build`` writes from the units of the group. This proves the interdigitation, which the centroid alone does not (A A B B B B A A has the centroids of A B B A).
- A row is the set of member channels with the same extent across the gate. It is cut into parts wherever another gate lies between two members or two members are more than 2 um apart edge to edge. From the outermost member at each end of each part, the check walks outward through the gates whose extent across the row overlaps the members', each no more than 2 um edge to edge from the one before, and counts them while gate, source and drain are all on the rail. The dummy islands of the library sit 0.89 um from the row, and the 2 um reach keeps a gate of a neighbouring block from being counted.
- The ring is found among the merged parts of tap diffusion of the ring's kind on the ring's net that hold a device of the enclosed groups within their bounds. A part with exactly one hole that holds every device passes, whatever else lies near it. Otherwise the report gives the part with the most devices inside a hole. The devices are the members' channels and the dummies counted for those groups. In the flood fill, empty cells join across corners, so diffusion that meets only at a corner does not close a loop, and a second hole (a strap of tap diffusion across the ring) is a miss.
- Centroid offsets are decided as exact fractions of the summed channel areas. They are printed rounded to 0.1 nm.

Rules added by the second review of the plan
--------------------------------------------

These apply to parts not built yet, and stand in the descriptions of those parts on the pending list.

- For magnitudes 1 to 7, ``TRIM[3] = 1`` lowers ``vos_mv`` by the magnitude times the step, and ``TRIM[3] = 0`` raises it by the same. Code 8 (1000) has magnitude 0 and equals code 0. The trim DAC gets a bench that measures ``vos_mv`` at all 16 codes and checks the sign, each step and the full scale at every corner.
- A rising CLK edge while READ is low leaves Q unchanged. With READ low both latch inputs sit at VSS, so a clocked latch would decide from its own offset. CLK is therefore gated by READ inside ``fuse_bank``. The ``read`` bench lowers READ and CLK after each read, pulses CLK once more, and only then compares Q.
- Each crossing of the ranges runs ``loop``, ``step`` and ``supply`` on the OTA, and ``read`` on ``fuse_bank``, against the binding limits of the table, outside CI.
- An open-loop bench with a DC servo holds OUT at VDD/2 with the input common mode at 1.2 V and at VDD - 0.6 V. At both points and every corner, the DC gain must meet the dc_gain limit and the tail source M3 must keep VDS at least its saturation voltage plus 0.1 V, the margin that the sizing code asks of every current source.
- A primitive for the kit's MIM capacitor, with its layers and rules in ``tech``, comes before the Miller variant is sized. The intent check then traces nets through MIM, Vmim, TopVia1 and TopMetal1 as well, because the top plate is reached through them.

The fuse bit
------------

The plan gives the bit's parts, its timing and its ports. Where it leaves a choice open, ``fuse_bit`` makes it as follows.

- The bit is drawn as two cells, each signed off alone: ``fuse_read`` (the read sources, the select pair and the reference) and ``fuse_comparator`` (the clock gate, the comparator, the latch and the output). ``fuse_bit`` copies both flat, as ``ota`` copies its cells, and its schematic is the device lines of both cells, the devices of ``design::fuse`` and the cells' dummies.
- IBIAS of a bit is 10 uA drawn out of the pin, into the PMOS diode MPD of one source unit, and each read source MPF, MPR is ten units. The bank draws the current of all its bits from one line, so its own 10 uA reference at IBIAS must be mirrored into that line.
- The comparator senses F and REF below the select devices, so the select devices' drop costs the sources' headroom and not the margin.
- The comparator is a StrongARM latch with a PMOS input pair, and its tail (2 x 0.3 um / 2 um) is deliberately weak. With a tail that turned the input pair fully on (2 x 4 um / 0.5 um) the cross-coupled pairs set the offset, and in 21 of 40 mismatch samples the threshold lay more than 8 mV from zero. The hand figure of the offset takes the input pair's threshold mismatch and the cross-coupled pairs' over the gain of the integration, gm/ID of MC1 times the threshold of MC3 from an operating point of the comparator as it starts to evaluate.
- CLK is gated in each bit: READ passes to RH through a pass gate while CLK is low and is held while CLK is high, and ENB = NAND(CLK, RH) fires the comparator. A rising CLK while READ is low leaves Q unchanged, and a READ edge while CLK is high reaches RH only after CLK falls, so it neither starts nor ends an evaluation. READ must still stay high until the comparator has decided, because it also turns the select devices on.
- The latch is a pair of NAND gates loaded from the comparator's outputs through an inverter each, so a decision loads it and the reset state holds it. The bit has no reset port. Q is low from power-up because the latch's QB half is the stronger (pull-ups of 4 um / 0.5 um against 1 um / 1 um) and a PMOS gate capacitor MCAP couples QB to VDD. Without MCAP, 12 of 40 mismatch samples at ff_cold powered up with Q high over ramps of 1 ms and 100 ms on the extracted bit (commit 71d1e25).
- The bit's own rows (``bit_powerup``, ``bit_read_blown``, ``bit_read_intact``, ``bit_read_edge``, ``bit_hold``, the stretch row ``bit_margin`` and ``bit_powerup_mismatch``) stand in ``signoff/fuse.toml`` beside the locked rows of the bank, with the testbenches ``read_bit`` and ``powerup``. ``bit_powerup_mismatch`` runs a 1 ms and a 100 ms ramp in each of 40 fixed-seed mismatch samples at each corner, and the fault ``powerup_cap_removed`` must fail it. Both testbenches draw the 10 uA from IBIAS in proportion to the supply, as the bank's mirror would.
- An rppd array may end on its rail. The reference runs from REF to VSS, the rail of its ring and dummies, so the head on VSS runs through the head of the dummy beside it to the ring. The intent check leaves out as a dummy any chain whose heads are all on the rail, where it used to refuse a manifest whose array named its rail among its ends. A unit shorted to the rail at both heads is then counted as a dummy, and the wiring check reports the array one unit short.

The fuse bank
-------------

The plan gives the bank's ports, its read testbench and its trimmed testbench. Where it leaves a choice open, ``fuse_bank`` makes it as follows.

- The bank is four ``fuse_bit`` cells copied flat, side by side with 4 um between them, and its schematic instantiates ``fuse_bit`` four times (X0 to X3), so that a net inside bit k is named ``xk_NET`` once flattened (``x0_ref``, ``x0_enb``). Inner nets carry text on the text datatype only.
- F[3:0] and Q[3:0] are the ports F0 to F3 and Q0 to Q3, as the OTA names TRIM0 to TRIM3, and Qk drives TRIMk. The subcircuit's port order is VDD VSS IBIAS F0 F1 F2 F3 READ CLK Q0 Q1 Q2 Q3. F0 to F3 leave at the bottom edge on Metal3, Q0 to Q3 at the top edge on Metal3, and IBIAS (Metal4), READ, CLK, VDD and VSS (Metal2) at the left edge. Where the bank stands beside the OTA is left to the level that places both.
- IBIAS takes 10 uA into the pin, as the OTA's IBIAS does, so whoever feeds both needs two sources. A bit draws its 10 uA out of its own IBIAS pin into its PMOS diode MPD, so the bank mirrors its reference with an hv NMOS mirror: the diode MBD and four equal sinks MB0 to MB3, each of two units of 5 um / 4 um, one sink for each bit on its own net PG0 to PG3. Each bit is then biased exactly as it is alone. The five members are one ratioed group (ABCDEEDCBA with end dummies) in a p+ ring left of bit 0. By the unit counts the bank's VDD draws 40 uA while READ is low (the four diodes MPD) and 840 uA while it is high, besides the 10 uA into IBIAS.
- The sinks' drains sit near VDD less a PMOS gate-source voltage, about 2 V above VSS at tt, against the diode's 0.9 V, so each sink draws slightly more than IBIAS. With units of 5 um / 2 um the margin at tt was 5.2% above the bit's, and at 4 um it is 2.0% above at tt, 1.3% at ss_hot and 2.8% at ff_cold. The error scales the read current of a bit's fuse branch and reference branch alike, so it moves the margin and never the decision threshold.
- The read testbench reads the codes 8, 9, ..., 15, 0, 1, ..., 7 in windows of 4 us after a 10 us ramp from 0 V, so that every bit is read both ways after the other state and 1010 and 0101 are both read. It compares Q with the previous code before CLK rises, with the code while CLK is high and again after a CLK pulse with READ low, and it judges a Q level only within 10% of a rail. It checks that every ENB stays high from after the read through READ falling and the CLK pulse with READ low. After the last code come four CLK pulses with READ low, then READ rising and falling while CLK is high. The project's rows bank_powerup, bank_early, bank_loaded, bank_gated, bank_hold and bank_read_edge take these figures beside the locked read_codes and read_margin.
- With CLK ungated, a CLK edge with READ low does not leave the comparator deciding from its own offset, as the plan expects. On the extracted bank the comparator's clock kickback pulls its inputs up through their sources' resistances, REF by about 15 mV through 2.6 kOhm and F by 1 mV through an intact fuse or 30 mV through a blown one, which fits one kickback current of about 6 uA. The difference has the sign of the read, so an ungated comparator reads the fuse again even with no read current, unless its offset exceeds about 14 mV. The testbench therefore sets the fuse elements to the complement of the code just read from 2.6 us into each window, after READ has fallen, until the next window, and to 1000 through the train. This is a means of making a wrong load visible, not a model of the chip, whose fuses never change. A comparator that fires on the edge with READ low then loads another code in a nominal run, and the ENB check shows the firing itself whatever the fuses.
- The trimmed testbench drives the OTA's TRIM[3:0] from the bank's Q[3:0] and reads the codes 0, 3, 8, 11, 5 and 14 in windows of 12 us. The OTA is a unity-gain follower into 10 pF at mid-supply, whose input less output is its offset within a part in its open-loop gain, and the offset is the mean over the last 2 us of each window. A second OTA in the same deck, its TRIM driven from sources that step to each window's code as the bank decides, is the reference. ``spar trimmed`` gives the largest difference between the two OTAs' shifts from code 0, and the project's row trimmed_shift holds it under 0.2 mV at tt only, because the row checks the order, sense and polarity of the bank's outputs on TRIM. Codes 3 and 11 catch a swapped sign bit, 8 and 11 inverted outputs, all of 3, 8 and 11 a reversed bit order, and 5 and 14 a swap of Q0 and Q1 and a lost Q2, which 0, 3, 8 and 11 alone cannot see. The reference OTA is compared with the trim testbench's servo at each code within 0.02 mV.
- The faults ``clk_ungated`` (the clock gate's second input from CLK instead of RH) must fail read_codes, and ``read_hold_bypassed`` (from READ instead of RH) must fail bank_read_edge. Both change the netlist and so the layout, and lvs passes.
- The read margin is compared with the fuse bit's hand figure at tt within 15 mV, and with each bit's V(F) - V(REF) at the operating point with READ high and CLK low, in both states, at every corner within 2%. The second comparison sees the mirror's error and a read current that has not settled by the decision, which the first cannot.
- The plan's figure of 6.0 mV to 8.4 mV for magnitudes 5 to 7 at ss_hot corresponds to 1.2 mV a step. At the 1.37 mV a step that the plan gives for ss_hot it is 6.9 mV to 9.6 mV.
