Changes to the plan
===================

The plan is followed as written except where this page says otherwise. Each change below was made while the foundation cells ``ota_pair`` and ``ota_fold`` were drawn, while the OTA was sized, or was taken from the second review of the plan. The review of these changes is recorded in the design review table.

Matched rows
------------

A matched group is drawn as one row of fingers on one Activ. The row is a sequence of units. Each unit is an even number of fingers of one device, with source diffusion at both of its ends, so neighbouring units share a source contact column. A group therefore has one source net for all of its members, and its type holds a single source. Groups whose members have sources of their own (the fold cascodes M6 and M7, and the cascode row of ``CascodeMirror``, whose sources are the drains of M10 and M11) cannot be drawn this way. They will place each unit on its own Activ, Act.b apart, with the breaks placed symmetrically so that the centroids still coincide.

A device is split into the fewest fingers of at most 10 um whose count suits its group and whose width lies on the 5 nm grid. For M10 and M11 at W = 100 um this gives 16 fingers of 6.25 um, because 12 fingers would be 8.333 um wide.

``CommonCentroid<Abba>`` splits each device into two groups and places them A B B A. Each group must hold an even number of fingers, so the finger count per device must be a multiple of 4. The input pair at W = 80 um and L = 1 um would be 8 fingers of 10 um per device, drawn as 4 A, 4 B, 4 B, 4 A. As sized (W = 81.78 um) it is 12 fingers of 6.815 um per device.

``Interdigitated<N>`` uses units of two fingers. The first half of the row cycles the devices A B A B, and the second half repeats the first in reverse, so the centroids of the devices coincide. The finger count per device must also be a multiple of 4. The fold sources at W = 320 um and L = 2 um would be 32 fingers of 10 um per device, 64 fingers in one row, in a cell of 163.64 um by 15.37 um. As sized (W = 615.68 um) they are 64 fingers of 9.62 um per device, 128 in one row, and the cell is 315.96 um by 14.99 um.

Only the one-row form of ``CommonCentroid<Abba>`` is built. ``CascodeMirror`` will be two groups of one row each, the mirror row and the cascode row.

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

Ports
-----

Each port has a pin shape on the pin datatype of its metal (Metal1 8/2, Metal2 10/2), equal to the bar, strap or ring side that it names, and its text on both the pin datatype and the text datatype (8/25, 10/25). Magic reads ports from the pin datatype, and the kit's KLayout LVS deck reads net names from the text datatype. Gate nets are labelled on their bars, source and drain nets on their straps, and the rail on the bottom side of the ring. The LEF abstract gives each pin every Metal1 and Metal2 rectangle of its net. Metal of a net that is not a port goes under OBS.

Sizing of the OTA
-----------------

The cells take their sizes from ``sizing::folded_cascode`` through ``ota::size``. Where the plan leaves a choice open, the sizing makes it as follows.

- Every K' that the procedure uses is the fit at ss_hot, for the current sources as well as for the input pair, so that each source keeps its overdrive where mobility is lowest. The fold sources come out at 615.68 um by 2 um and the mirror at 228 um by 4 um, against the 320 um and 100 um of the plan's offset budget.
- The tail is a whole ratio of IBIAS. The 103 uA that the slew target asks for is rounded to the nearest multiple of 10 uA (a tie rounds up), so I3 is 100 uA, as the plan's current budget has it. MB1, M3 and MB2 are 4, 40 and 5 units of one finger, which makes the tail ratio 10 and the bias sink ratio 1.25.
- The bias branch is a replica of both fold halves. M12 and M13 copy M4 and M6, and M14 and M15 copy M5 and M7, each source at the current density of M4 and each cascode at the quiescent density of M6, which gives 12.5 uA in all. The thesis sizes S13 equal to S6 at 125 uA. Here the densities match, because the drop across R1 sets the fold sources' voltage only if the bias cascodes have the gate-source voltage of M6 and M7.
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
