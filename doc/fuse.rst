Trim-fuse bit
=============

``fuse_bit`` reads one fuse element and holds what it read. A read current from an hv PMOS source runs through an hv NMOS select device into the fuse element on F, and an equal current through an equal select device into an rppd reference of 2.6 kOhm. A clocked comparator with a PMOS input pair compares the two voltages near VSS, and a static latch behind it holds Q. Q drives one TRIM input of the OTA, so a blown fuse reads as 1 and the OTA starts untrimmed with every fuse intact. The kit has no fuse device, so the fuse element is the testbench's, two stated resistances of 200 Ohm (intact) and 5 kOhm (blown) connected from F to VSS.

The bit is drawn as two signed-off cells, ``fuse_read`` (the read path) and ``fuse_comparator`` (the READ hold, clock gate, comparator, latch and output), which ``fuse_bit`` copies flat side by side. The four-bit bank ``fuse_bank`` holds four of them and the bias mirror that feeds them (see Bank, below).

Ports
-----

=======  =========  ==============================================================
Port     Direction  Description
=======  =========  ==============================================================
VDD      supply     3.3 V nominal, 3.0 V to 3.6 V
VSS      ground     substrate and p+ rings
IBIAS    input      10 uA drawn out of the pin sets the read current; in the bank
                    one sink of its mirror draws it
F        inout      fuse element to VSS
READ     input      turns the select devices on and gates CLK
CLK      input      a rising edge while READ is high fires the comparator
Q        output     the bit read, VSS (intact) or VDD (blown)
=======  =========  ==============================================================

Circuit
-------

========================  =======  ============  ======  =======  ==================================================
Device                    Type     W (um)        L (um)  Fingers  Role
========================  =======  ============  ======  =======  ==================================================
MPD                       hv PMOS  5             2       1        diode on IBIAS, one unit
MPF, MPR                  hv PMOS  50            2       10       read sources, ten units each
MSF, MSR                  hv NMOS  10            0.5     2        select devices, gate READ
RREF                      rppd     2             4.76    4        reference, four units in series, REF to VSS
MG1 to MG4                hv       2             0.5     1        ENB = NAND(CLK, RH)
MK1, MK2                  hv       2 (P), 1 (N)  0.5     1        CLKB, the inverse of CLK
MT1, MT2                  hv       1 (N), 2 (P)  0.5     1        pass gate from READ to RH while CLK is low
MH1, MH2                  hv       2 (P), 1 (N)  0.5     1        RHB, the inverse of RH
MH3 to MH6                hv       2 (P), 1 (N)  0.5     1        hold of RH from RHB while CLK is high
MCT                       hv PMOS  0.6           2       2        comparator tail, gate ENB
MC1, MC2                  hv PMOS  16            1       4        input pair, gates F and REF
MC3, MC4, MN1, MN2        hv       4 (P), 2 (N)  0.5     1        cross-coupled pairs, outputs O1 and O2
MR1 to MR4                hv NMOS  1             0.5     1        reset of O1, O2, X1 and X2 while ENB is high
MI1P/N, MI2P/N            hv       2 (P), 1 (N)  0.5     1        inverters, S1B from O1 and S2B from O2
MLA1 to MLA4              hv       1 (P), 2 (N)  1, 0.5  1        QI = NAND(S2B, QB), weak pull-ups
MLB1 to MLB4              hv       4 (P), 2 (N)  0.5     1        QB = NAND(S1B, QI), strong pull-ups
MCAP                      hv PMOS  4             4       1        gate capacitor from QB to VDD
MOP, MON                  hv       2 (P), 1 (N)  0.5     1        output inverter, Q from QB
========================  =======  ============  ======  =======  ==================================================

The comparator senses F and REF below the select devices, so their drop takes no part in the margin and only costs the sources' headroom. With READ low the select devices are off, no read current flows, and both inputs sit at VSS through the fuse and the reference.

The comparator is a StrongARM latch with its input pair in PMOS, because both inputs lie between 20 mV and 0.5 V. While ENB is high, MR1 to MR4 hold X1, X2, O1 and O2 at VSS and the tail is off. When ENB falls, the tail charges TS, and the input device with the lower gate charges its X node faster. Once an X node passes the threshold of MC3 or MC4, the cross-coupled pairs take over, and O2 rises for F above REF (blown) or O1 for F below REF (intact). The tail is deliberately weak (W/L of 0.3), so that the input pair integrates at a low current density and the cross-coupled pairs' mismatch is divided by the gain of that integration.

The latch is a pair of NAND gates. While ENB is high both comparator outputs are low, S1B and S2B are high, and the latch holds. A decision pulls one of S1B or S2B low and loads the latch. Its two halves are deliberately unequal: QB has pull-ups four times wider and twice shorter than those of QI, and MCAP couples QB to VDD, so that the latch powers up with QB high and Q low.

Timing
------

The comparator fires only on a rising CLK while READ is high. READ reaches the clock gate through the pass gate MT1, MT2, which conducts while CLK is low, onto RH. While CLK is high the pass gate is off and the clocked inverter MH3 to MH6 holds RH, so ENB = NAND(CLK, RH) sees READ as it stood when CLK rose. A rising CLK while READ is low leaves ENB high, the comparator in reset and Q unchanged. A READ edge while CLK is high reaches RH only after CLK falls, so it neither starts nor ends an evaluation. In a run of the schematic at tt with a blown fuse and READ rising and falling while CLK is high, ENB stays at VDD and Q low, where the bit without the hold (commit 2daf1a2) fires on the READ edge and Q rises.

READ must rise, and the read current settle, before CLK rises. READ must also stay high until the comparator has decided, because the select devices carry the read current and the inputs fall to VSS without it. ``benches/read_bit.sp`` leaves 1.9 us from READ to CLK and 1 us of CLK high.

The study ``studies/fuse_timing`` raises READ with a blown fuse on the extracted bit of commit 71d1e25 and times F settling to within 1% of its final value from READ crossing half the supply, and the decision (O2 through half the supply) from ENB falling through 90% of it. F overshoots as SF, held at VDD while the select device was off, discharges into it. The hold leaves the path from CLK to ENB as it was, and the decision times on the schematic are the same with and without it.

========  ==============  ===============
Corner    F settled (ns)  Decision (ns)
========  ==============  ===============
tt        82.8            5.40
ss_hot    96.3            7.74
ff_cold   74.4            4.22
========  ==============  ===============

Sizing
------

``design::fuse`` holds the devices and the figures that set them, and ``spar size`` prints them after the OTA's. The read current is IBIAS times the ratio of the sources' units to the diode's, 100 uA. The reference is the mean of the two stated states, 2.6 kOhm, because that maximises the smaller margin. Its unit is 2 um wide for matching, and its length of 4.76 um gives 650 Ohm from the kit's sheet resistance and head resistance at tt. Over the resistor corners the reference follows the sheet resistance (234, 260 and 286 Ohm per square at bcs, typical and wcs) and the temperature (tc1 of 170 ppm/K), so it lies nearer the blown state at ss_hot and nearer the intact state at ff_cold.

The comparator's offset is the input pair's threshold mismatch, sqrt(2) times 4.5 mV um over the root of W L, plus the cross-coupled pairs' threshold mismatch divided by the gain of the integration. That gain is gm/ID of MC1 times the threshold of MC3, both from an operating point of the comparator with READ and CLK high, both inputs at 0.26 V and X1 and X2 held at VSS, as at the start of an evaluation. RH is held at VDD in that operating point, because with CLK high the hold is bistable and the solution could settle with RH low and the tail off.

Figures of ``spar size`` at commit 2eef7e4, unchanged at commit c7014c1:

========  ===========  ===================  ======  ============  ==============  ==========  ================
Corner    Reference    Intact side (mV)     Blown   Gain          Offset sigma    3 sigma     Hand margin
                                            side                  (mV)            (mV)        (mV)
========  ===========  ===================  ======  ============  ==============  ==========  ================
tt        2600 Ohm     240.0                240.0   11.6          1.84            5.5         234.4
ss_hot    2908 Ohm     270.8                209.2   11.9          1.84            5.5         203.7
ff_cold   2314 Ohm     211.4                268.6   10.6          1.89            5.7         205.7
========  ===========  ===================  ======  ============  ==============  ==========  ================

Of each offset sigma, 1.59 mV is the input pair's and the rest the cross-coupled pairs' 10.87 mV over the gain. ``spar build`` refuses a bit whose read sources stand less than 0.1 V above saturation, or whose inputs differ with the wrong sign, at an operating point with READ high at any corner with either stated fuse. The least headroom is 2.04 V (ss_hot, blown), and the select devices drop at most 31 mV.

Layout
------

.. image:: fuse_layout.png

The picture is drawn from ``build/gds/fuse_bit.gds`` by ``scripts/render_layout.py`` (``make picture``). ``fuse_read`` stands on the left: the read sources on islands in an n-well ring on VDD at the top, the select pair below it on the sources' axis in a p+ ring on VSS, and the reference in a p+ ring of its own to the right. ``fuse_comparator`` stands on the right: the input pair above the comparator's PMOS row in one n-well ring, and the NMOS row in a p+ ring below. F, READ, REF and CLK run on Metal3 columns in the 4 um between the two cells, and F, READ and CLK continue to the bottom edge, where the bank reaches them. The cell is 122.26 um by 24.88 um (3042 um2), and ``fuse_comparator`` alone 46.76 um by 24.88 um.

In ``fuse_comparator`` the READ hold stands to the left of the clock gate, its PMOS in the comparator's PMOS row and its NMOS in the NMOS row, each NMOS under the PMOS that shares its gate (MK2 under MK1, MT1 under MH4, MH6 under MH3, MH5 under MT2 and MH2 under MH1). NK1 and NK2 join facing columns in Metal1. MT1 and MT2 carry READ and RH on both of their columns, so the gates of MH4 and MT1 (CLKB), and of MT2 and MH5 (CLK), are reached on a Metal3 riser of their own beside the island. READ reaches only MT1 and MT2 in this cell, and CLKB, RH and RHB run on Metal4 tracks between the rings beside the comparator's own nets.

================  ===================  ====================================================================
Group             Kind                 Drawn as
================  ===================  ====================================================================
read_sources      ratioed              MPD:MPF:MPR = 1:10:10, single-finger islands in a symmetric order,
                                       one dummy at each end
read_select       interdigitated       MSF, MSR as A B B A on single-finger islands, one dummy at each end
read_rref         rppd array           four units in series from REF to VSS, one dummy unit at each end
comparator_pair   common centroid      MC1, MC2 as A B B A on shared diffusion, source TS, one dummy at
                                       each end
================  ===================  ====================================================================

The comparator's own pairs (MC3 and MC4, MN1 and MN2, MR1 and MR2, MR3 and MR4, and the two inverters) stand mirror-symmetric about the input pair's axis, and X1 and X2 are wired as mirror images. O1 and O2 cannot be exact mirror images, because the cross-coupling makes them cross on the axis. Their Metal3 and Metal4 lie one track apart, with equal area and the same number of vias, and the extraction gives them 13.33 fF and 13.30 fF (``fuse_comparator`` alone, before the tail was changed). These pairs are single-finger devices, so they are not in the manifest, whose groups need an even finger count, and ``tests/fuse_comparator.rs`` holds their symmetry instead.

Because one end of the reference is VSS, its array ends on its rail. That end's head runs through the head of the dummy beside it to the ring, and the intent check leaves out as a dummy any chain of units whose heads are all on the rail.

Sign-off
--------

``signoff run signoff/fuse.toml`` checks ``fuse_read``, ``fuse_comparator`` and ``fuse_bit`` in DRC, LVS, extraction and LEF, and runs two testbenches on the extracted ``fuse_bit`` at tt, ss_hot and ff_cold.

``benches/read_bit.sp`` ramps the supply from 0 V over 10 us with READ and CLK low, then reads a blown fuse, lowers READ, pulses CLK once more and only then compares Q. Four CLK pulses with READ low follow, and Q is compared again. The fuse element then changes to intact, CLK rises and READ rises while CLK is high, and Q must still hold the blown read before the next rising CLK. The intact read and its CLK pulses follow, so both a change from 0 to 1 and one from 1 to 0 are read. The margin is the smaller of V(F) - V(REF) at the blown read and V(REF) - V(F) at the intact read, each taken as ENB falls through 90% of the supply. ``benches/powerup.sp`` ramps the supply over 1 ms and then, in the same mismatch sample, over 100 ms, over which leakage rather than the gate capacitor decides the latch, in 40 fixed-seed samples at each corner. In both testbenches the 10 uA drawn from IBIAS scales with the supply, as a mirror in the bank would, because an ideal sink pulled IBIAS to -1.18 V at the start of the ramp.

Figures of ``signoff run signoff/fuse.toml`` at commit 71d1e25, on the capacitance-only extraction:

=====================  ==============================================  ========  ========  ========
Row                    Limit                                           tt        ss_hot    ff_cold
=====================  ==============================================  ========  ========  ========
bit_powerup            Q low after a 10 us ramp                        met       met       met
bit_read_blown         Q high after a blown read                       met       met       met
bit_read_intact        Q low after an intact read                      met       met       met
bit_read_edge          Q unchanged when READ rises while CLK is high   met       met       met
bit_hold               both reads held over four CLK pulses            met       met       met
bit_margin (stretch)   at least 100 mV                                 241.12    211.92    215.56
bit_powerup_mismatch   Q low after both ramps in every sample          40 of 40  40 of 40  40 of 40
=====================  ==============================================  ========  ========  ========

DRC, LVS, extraction and LEF pass on all three cells. LVS matches 57 devices and 7 ports of ``fuse_bit``, and the extraction adds 233.0 fF of wiring. The locked rows ``read_codes`` and ``read_margin`` belong to ``fuse_bank`` (see Bank sign-off, below).

The fault ``powerup_cap_removed`` leaves MCAP out of the schematic and the layout alike. ``bit_powerup_mismatch`` catches it: without MCAP, 12 of the 40 samples at ff_cold power up with Q high, and none at tt or ss_hot (commit 71d1e25). With the 1 ms ramp alone and an ideal IBIAS sink, the count was 15 of 40 at ff_cold and 1 of 40 at tt before the READ hold (commit 92e3e57), and 8 and 1 with it (commit c7014c1). Every added device changes the mismatch drawn in each sample, so these counts move with the netlist.

Supply dips to 2.0 V, 1.5 V, 1.0 V and 0.5 V for 1 us, with 0.1 us edges, left a held Q high at all three corners, in runs of the schematic with the READ hold made outside the tests.

Second methods
--------------

The margin is compared with an operating point of the extracted bit at tt with READ high and CLK low (``tests/cases/second/read_margin.sp``), which gives 241.41 mV for the intact fuse and 241.04 mV for the blown fuse against the testbench's 241.12 mV at the decision. The two must lie within 10 mV.

The hand margins are compared with the operating point of the read path on the schematic at each corner and each state (``tests/fuse_sizing.rs``). They lie within 2.1% of it, the widest at ff_cold with the fuse intact (211.4 mV from the hand formula, 215.7 mV simulated), because the heads of the rppd units do not follow the sheet resistance's corner.

The comparator's offset sigma is compared with 40 fixed-seed mismatch samples of the ``fuse_comparator`` schematic at tt (``tests/cases/second/comparator_offset.sp``), in each of which the input difference at one rising CLK is halved eight times between -8 mV and 8 mV. The samples give a sigma of 2.21 mV and a mean of -0.15 mV against 1.84 mV from the hand formula, and the two sigmas must lie within 30% of each other. Before the READ hold (commit 2daf1a2) they gave 2.22 mV and a mean of 0.96 mV. Without mismatch, and with the search halved fourteen times, the deck finds the threshold within 0.01 mV of zero, with the hold and without it, so the mean is the spread of 40 samples and not an offset of the design. Before the hold, with mismatch on MC1 and MC2 alone, the same deck gave a sigma of 1.36 mV, and on the cross-coupled pairs alone 1.29 mV. These are runs of the deck made outside the tests, the first without the mismatch corner and the others with the kit's mm_ok switch off on the other devices.

The first comparator had a tail of 2 x 4 um / 0.5 um, which turns the input pair fully on, so the input pair integrated at a gain near 1 and the cross-coupled pairs set the offset. With the ``fuse_comparator`` schematic of commit 80f4e7e, 21 of the 40 samples of the same deck lay outside its search of 8 mV either way. The weak tail brought every sample inside it.

Bank
----

``fuse_bank`` reads four fuse elements at once. It holds four ``fuse_bit`` cells and an hv NMOS mirror that copies the bank's 10 uA reference into each bit. The mirror's diode MBD takes IBIAS, and each of its four equal sinks MB0 to MB3 draws 10 uA from the diode MPD of one bit, on the nets PG0 to PG3, so every bit is biased as its own testbench biases it. READ and CLK are shared by all bits, and Qk drives TRIMk of the OTA.

========  =======  ======  ======  =======  =================================================
Device    Type     W (um)  L (um)  Units    Role
========  =======  ======  ======  =======  =================================================
MBD       hv NMOS  5       4       2        diode on IBIAS
MB0-MB3   hv NMOS  5       4       2 each   sink of 10 uA from PG0 to PG3, one for each bit
========  =======  ======  ======  =======  =================================================

The sinks' drains sit near VDD less a PMOS gate-source voltage, about 2 V above VSS at tt, against the diode's 0.9 V, so channel-length modulation makes each sink draw slightly more than IBIAS. The error scales a bit's fuse branch and reference branch alike, so it raises the margin and never moves the decision threshold. With units of 5 um / 2 um the margin at tt was 5.2% above the bit's (a run of the read testbench on the first drawing of the bank, outside the commits). With the 4 um units drawn, the bank's margin lies 2.0% above the bit's at tt, 1.3% at ss_hot and 2.8% at ff_cold (the sign-off tables below and above). By the unit counts the bank's VDD draws 40 uA while READ is low (the four diodes MPD) and 840 uA while it is high, besides the 10 uA into IBIAS.

The schematic instantiates ``fuse_bit`` four times as X0 to X3, so that a net inside bit k is named ``xk_NET`` once flattened (for example ``x0_ref``), and the testbenches probe the bits' REF, ENB, O1 and O2 by those names.

Bank ports
----------

=========  =========  ===============================================================
Port       Direction  Description
=========  =========  ===============================================================
VDD        supply     3.3 V nominal, 3.0 V to 3.6 V, Metal2 at the left edge
VSS        ground     substrate and p+ rings, Metal2 at the left edge
IBIAS      input      10 uA into the pin, as the OTA's IBIAS, Metal4 at the left edge
F0 to F3   inout      fuse elements to VSS, Metal3 at the bottom edge
READ       input      turns every bit's select devices on and gates its CLK, Metal2 at
                      the left edge
CLK        input      a rising edge while READ is high reads every bit, Metal2 at the
                      left edge
Q0 to Q3   output     the code read (Q3 the sign of the trim), Metal3 at the top edge
=========  =========  ===============================================================

The subcircuit's port order is VDD VSS IBIAS F0 F1 F2 F3 READ CLK Q0 Q1 Q2 Q3. F[3:0] and Q[3:0] of the plan are named F0 to F3 and Q0 to Q3, as the OTA names TRIM0 to TRIM3. IBIAS of the bank takes its current into the pin, the other way from the IBIAS pin of ``fuse_bit``, which the bank's nets PG0 to PG3 reach.

Bank layout
-----------

.. image:: fuse_bank_layout.png
   :alt: fuse_bank layout

.. image:: fuse_bank_detail.png
   :alt: the bias mirror and bit 0 of fuse_bank

The pictures are drawn from ``build/gds/fuse_bank.gds`` by ``scripts/render_layout.py`` (``make picture``), the second over the left 180 um. The bias mirror stands at the left in a p+ ring of its own: MBD and MB0 to MB3 are one ratioed group of ten single-finger units in the order ABCDEEDCBA, with a dummy at each end, so every member's centroid lies on the group's axis. The four bits stand to its right, 4 um apart, bottoms level. Below the bits run the VSS trunk and the READ and CLK buses on Metal2, and above them the buses PG0 to PG3 and the VDD trunk on Metal2. Every bit meets them in the same way. F, READ and CLK leave its bottom edge on Metal3 columns, F on to the bank's bottom edge and READ and CLK onto their buses. PGk comes down a Metal3 column in the space left of bit k into its IBIAS stub, and Qk goes up a Metal3 column in the space to its right to the top edge. Metal1 straps join each ring side on the bank's edges to a trunk, with two rows of vias in the trunk. The cell is 571.25 um by 42.88 um (24495 um2). Where the bank stands beside the OTA is left to the level that places both.

Reading the bank
----------------

``benches/read.sp`` ramps the supply from 0 V over 10 us and compares Q[3:0] with 0000 at 13 us. It then reads the 16 codes in windows of 4 us from 14 us, in the order 8, 9, ..., 15, 0, 1, ..., 7, so that every bit is read both ways after the other state and both 1010 and 0101 are read.

========  ===============================================================
Time      Event in a window
========  ===============================================================
0         fuse elements set to the window's code
0.2 us    READ rises
1.1 us    Q[3:0] compared with the previous code
1.2 us    CLK rises, and each bit decides
2.1 us    Q[3:0] compared with the code
2.2 us    CLK falls
2.5 us    READ falls
2.6 us    fuse elements set to the complement of the code
3.0 us    CLK rises with READ low, which must change nothing
3.5 us    CLK falls
3.9 us    Q[3:0] compared with the code
========  ===============================================================

A Q level counts only within 10% of a rail, and every bit's ENB must stay above 90% of the supply from 2.3 us to 3.7 us. After the last window four CLK pulses with READ low follow, with the fuse elements at 1000, and Q must still read 0111 at 82.6 us. Then CLK is high from 83 us to 84.5 us and READ rises at 83.5 us, which must start no evaluation (each comparator's outputs O1 and O2 stay within 10% of VSS) and leave Q at 0111. The next CLK pulse, from 85 us to 86 us, reads 1000, and READ falls at 85.5 us, which must not end the evaluation: every ENB stays within 10% of VSS until CLK falls. The fuse sources are typed out by ``benches/fuse_sources.py``, and ``tests/read_bench.rs`` holds them to it and to the code of each window.

As CLK falls after READ rose while it was high, RH takes READ while CLK is still falling, and ENB dips for a few ns, to 2.98 V at tt, 2.84 V at ss_hot and 2.99 V at ff_cold (83% of the supply). The reset devices stay on through the dip and O1 and O2 stay below 4 mV, so nothing is decided, and the edge check therefore judges a firing by the comparator's outputs (run at 54d4fce). READ changes only while CLK is low in a normal read, and then RH does not change as CLK falls.

The fuse elements change to the complement before the CLK edge with READ low because a comparator that fires on that edge does not decide from its own offset. Its clock kickback pulls the inputs up through their sources' resistances, REF by about 15 mV through the reference and F by 1 mV through an intact fuse or 30 mV through a blown one, so it reads the fuse again with no read current. In an earlier form of the testbench, with the fuse elements held at the code through each window, the fault ``clk_ungated`` read all 16 codes right on the extracted bank at tt and failed only the hold after the train (a run outside the commits). With the complement, a comparator that fires on that edge loads another code in a nominal run. The complement is a means of making a wrong load visible, not a model of the chip, whose fuses never change, and the ENB check shows the firing whatever the fuses.

Bank sign-off
-------------

``signoff run signoff/fuse.toml`` checks ``fuse_bank`` whole in DRC, LVS, extraction and LEF beside the bit's cells, and lists ``ota`` too, for the trimmed testbench. LVS matches 235 devices and 13 ports of ``fuse_bank``, and the extraction adds 1267 fF of wiring. Figures of the run at commit 54d4fce, on the capacitance-only extraction:

==========================  ============================================  ========  ========  ========
Row                         Limit                                         tt        ss_hot    ff_cold
==========================  ============================================  ========  ========  ========
read_codes                  16 codes                                      16        16        16
read_margin (stretch)       at least 100 mV                               245.89    214.64    221.61
bank_powerup                Q[3:0] at 0000 after the ramp                 met       met       met
bank_early                  previous code held until CLK, 16 reads        16        16        16
bank_loaded                 code loaded while CLK is high, 16 reads       16        16        16
bank_gated                  no ENB falling with READ low, 16 reads        16        16        16
bank_hold                   0111 held over the CLK train                  met       met       met
bank_read_edge              READ edges while CLK is high change nothing   met       met       met
trimmed_shift               at most 0.2 mV                                0.0000    not run   not run
==========================  ============================================  ========  ========  ========

Every one of the 16 codes reads back at every corner. The smallest margin of each window is the same for every code to within 0.03 mV, except where every bit stands in the state farther from the reference: code 0 at ss_hot, where the reference lies nearer the blown state (273.32 mV against 214.64 mV), and code 15 at ff_cold, where it lies nearer the intact state (274.95 mV against 221.61 mV). The margin is the read current times the smaller distance of a stated state from the reference, so it is the same for every bit of a code.

The fault ``clk_ungated`` takes the second input of each bit's clock gate from CLK instead of RH, in the schematic and so in the layout, and ``read_codes`` catches it with 0 of 16 codes at every corner, each window reading the complement of its code. The fault ``read_hold_bypassed`` takes that input from READ itself, which was the clock gate before the READ hold, and ``bank_read_edge`` catches it. Both are caught at all three corners, and ``powerup_cap_removed`` still catches the bit without MCAP (run at 54d4fce).

Trimmed OTA
-----------

``benches/trimmed.sp`` lets the extracted bank drive the extracted OTA's TRIM[3:0] from Q[3:0]. The supply ramps from 0 V over 10 us, and the bank reads the codes 0, 3, 8, 11, 5 and 14 in windows of 12 us, each read as in ``benches/read.sp``. The OTA is a unity-gain follower into 10 pF at mid-supply, so its input less its output is its offset to within a part in its open-loop gain, and the offset is the mean over the last 2 us of each window. A second OTA in the same deck, whose TRIM comes from sources that step to each window's code as the bank decides, is the reference. ``spar trimmed`` takes the largest difference between the two OTAs' shifts from code 0, and the row ``trimmed_shift`` holds it under 0.2 mV at tt. It runs at tt only, because it checks the order, sense and polarity of the bank's outputs on TRIM, which no corner changes. The shift at each code and corner is the trim rows' of the OTA, and the read at each corner is ``read_codes``.

=====  ====================  ===========================
Code   Bank-trimmed (mV)     Trimmed from sources (mV)
=====  ====================  ===========================
0      0.0597                0.0597
3      3.9990                3.9990
8      0.0596                0.0596
11     -3.8795               -3.8795
5      6.6185                6.6185
14     -7.8096               -7.8096
=====  ====================  ===========================

Figures of the run at commit 54d4fce at tt. Codes 3 and 11 catch a swapped sign bit, 8 and 11 inverted outputs, all of 3, 8 and 11 the bits in reverse order, and 5 and 14 Q0 and Q1 swapped or Q2 lost, which 0, 3, 8 and 11 alone cannot see (``src/sim/trimmed.rs`` and ``tests/trimmed_command.rs``, from the trim testbench's figures). Windows of 12 us gave the same offsets as windows of 20 us within 0.02 uV at codes 0, 3, 8 and 11 (runs at tt outside the commits).

Bank second methods
-------------------

The read margin at tt, 245.89 mV, is compared with the bit's hand figure: the read current from the unit counts, 100 uA, times the smaller distance of a stated state from the reference, 239.96 mV, less three sigma of the comparator's offset, 5.53 mV, which gives 234.42 mV. The two must lie within 15 mV (``bank_margin_against_the_bits_hand_figure``). The testbench has no mismatch, so it holds none of the offset, and the mirror's error adds 2%.

Each bit's V(F) - V(REF) at the operating point with READ high and CLK low, in both states at codes 0101 and 1010 (``tests/cases/second/bank_margin.sp``), is compared with the testbench's margin at every corner and must lie within 2% (``bank_margin_against_the_operating_point_at_each_corner``). The least of the eight is 245.68 mV at tt, 214.44 mV at ss_hot and 221.76 mV at ff_cold, against 245.89 mV, 214.63 mV and 221.61 mV at the decisions, so the read current has settled by the decision at every corner.

The reference OTA of the trimmed testbench is compared with the trim testbench, which finds the offset with a DC servo at an operating point, at every code that the trimmed testbench reads, and the two must agree within 0.02 mV (``trimmed_reference_against_the_trim_bench``). The largest difference is 1.9 uV, at code 14 (-7.8096 mV as a follower, -7.8114 mV under the servo), against the trim testbench of a sign-off of the OTA at ba099b8, whose OTA is the one drawn at 54d4fce.

All three comparisons are in ``tests/crosscheck.rs`` and ran on the table and the extraction of the sign-off at 54d4fce.
