Changes to the plan
===================

The plan is followed as written except where this page says otherwise. Each change below was made while the foundation cells ``ota_pair`` and ``ota_fold`` were drawn, or was taken from the second review of the plan. The review of these changes is recorded in the design review table.

Matched rows
------------

A matched group is drawn as one row of fingers on one Activ. The row is a sequence of units. Each unit is an even number of fingers of one device, with source diffusion at both of its ends, so neighbouring units share a source contact column.

``CommonCentroid<Abba>`` splits each device into two groups and places them A B B A. Each group must hold an even number of fingers, so the finger count per device must be a multiple of 4. The input pair at W = 80 um and L = 1 um becomes 8 fingers of 10 um per device, drawn as 4 A, 4 B, 4 B, 4 A.

``Interdigitated<N>`` uses units of two fingers. The first half of the row cycles the devices A B A B, and the second half repeats the first in reverse, so the centroids of the devices coincide. The finger count per device must also be a multiple of 4. The fold sources at W = 320 um and L = 2 um become 32 fingers of 10 um per device, 64 fingers in one row. The cell is 163.6 um by 15.4 um.

Dummies
-------

Every terminal of a dummy must sit on the rail, so that LVS drops it as a shorted device. A dummy that shared diffusion with the row would have one terminal on the group's source net. Each end dummy is therefore drawn on an Activ island of its own, placed Act.b (0.21 um) beyond the end of the row, with its gate, source and drain joined on Metal1 and run out to the ring. The gate pitch breaks by 0.51 um at the island. The default is one dummy gate at each end.

Wiring inside a group
---------------------

Gates are contacted above or below the diffusion, never over it. The first gate net of the row is gathered on a Metal1 bar above the row and the second on a bar below it. A row with more than two gate nets is refused. Each gate contact sits 0.3 um off Activ, which keeps the bar 0.27 um clear of the contact columns below it.

Sources and drains are gathered on horizontal Metal2 straps over the diffusion, one strap a net. The straps divide the finger width equally and are at most 0.7 um wide, which holds two Via1 across the strap on every contact column of its net. A source on the rail (the fold sources on VDD) is also tied to the ring through Via1 at both ends of its strap.

Rings and implants
------------------

The ring is 0.6 um of tap diffusion with one row of contacts and Metal1 over its full width, 1 um clear of everything in the group. ThickGateOx covers the whole group and its ring, 0.27 um beyond the ring (TGO.a). A p+ ring carries pSD 0.1 um past its diffusion. For a PMOS group, pSD covers every Activ of the row by 0.4 um (pSD.i1), and NWell reaches 0.62 um beyond the n+ ring (NW.e1).

Ports
-----

Each port is labelled in the top cell on the pin datatype of its metal (Metal1 8/2, Metal2 10/2), with a pin shape equal to the bar, strap or ring side that it names. Gate nets are labelled on their bars, source and drain nets on their straps, and the rail on the bottom side of the ring. The LEF abstract gives each pin every Metal1 and Metal2 rectangle of its net. Metal of a net that is not a port goes under OBS.

Rules added by the second review of the plan
--------------------------------------------

These apply to parts not built yet, and stand in the descriptions of those parts on the pending list.

- ``TRIM[3] = 1`` lowers ``vos_mv``. The trim DAC gets a bench that measures ``vos_mv`` at all 16 codes and checks the sign, each step and the full scale at every corner.
- A rising CLK edge while READ is low leaves Q unchanged. The ``read`` bench lowers READ and CLK after each read, pulses CLK once more, and only then compares Q.
- Each crossing of the ranges runs ``loop``, ``step`` and ``supply`` on the OTA against the binding limits of the table, outside CI.
- The OTA is held to the dc_gain limit, and its tail current is checked, with OUT at VDD/2 and the input common mode at 1.2 V and at VDD - 0.6 V, at every corner.
- A primitive for the kit's MIM capacitor, with its layers and rules in ``tech`` and its plates in the intent check, comes before the Miller variant is sized.
