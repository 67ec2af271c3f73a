Trim-fuse bit
=============

``fuse_bit`` reads one fuse element and holds what it read. A read current from an hv PMOS source runs through an hv NMOS select device into the fuse element on F, and an equal current through an equal select device into an rppd reference of 2.6 kOhm. A clocked comparator with a PMOS input pair compares the two voltages near VSS, and a static latch behind it holds Q. Q drives one TRIM input of the OTA, so a blown fuse reads as 1 and the OTA starts untrimmed with every fuse intact. The kit has no fuse device, so the fuse element is the testbench's, two stated resistances of 200 Ohm (intact) and 5 kOhm (blown) connected from F to VSS.

The bit is drawn as two signed-off cells, ``fuse_read`` (the read path) and ``fuse_comparator`` (the READ hold, clock gate, comparator, latch and output), which ``fuse_bit`` copies flat side by side. The four-bit bank ``fuse_bank`` is built from it in the next step of the plan.

Ports
-----

=======  =========  ==============================================================
Port     Direction  Description
=======  =========  ==============================================================
VDD      supply     3.3 V nominal, 3.0 V to 3.6 V
VSS      ground     substrate and p+ rings
IBIAS    input      10 uA drawn out of the pin sets the read current; the bank
                    draws the current of all its bits from one line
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

DRC, LVS, extraction and LEF pass on all three cells. LVS matches 57 devices and 7 ports of ``fuse_bit``, and the extraction adds 233.0 fF of wiring. The locked rows ``read_codes`` and ``read_margin`` belong to ``fuse_bank`` and stay pending until it is built.

The fault ``powerup_cap_removed`` leaves MCAP out of the schematic and the layout alike. ``bit_powerup_mismatch`` catches it: without MCAP, 12 of the 40 samples at ff_cold power up with Q high, and none at tt or ss_hot (commit 71d1e25). With the 1 ms ramp alone and an ideal IBIAS sink, the count was 15 of 40 at ff_cold and 1 of 40 at tt before the READ hold (commit 92e3e57), and 8 and 1 with it (commit c7014c1). Every added device changes the mismatch drawn in each sample, so these counts move with the netlist.

Supply dips to 2.0 V, 1.5 V, 1.0 V and 0.5 V for 1 us, with 0.1 us edges, left a held Q high at all three corners, in runs of the schematic with the READ hold made outside the tests.

Second methods
--------------

The margin is compared with an operating point of the extracted bit at tt with READ high and CLK low (``tests/cases/second/read_margin.sp``), which gives 241.41 mV for the intact fuse and 241.04 mV for the blown fuse against the testbench's 241.12 mV at the decision. The two must lie within 10 mV.

The hand margins are compared with the operating point of the read path on the schematic at each corner and each state (``tests/fuse_sizing.rs``). They lie within 2.1% of it, the widest at ff_cold with the fuse intact (211.4 mV from the hand formula, 215.7 mV simulated), because the heads of the rppd units do not follow the sheet resistance's corner.

The comparator's offset sigma is compared with 40 fixed-seed mismatch samples of the ``fuse_comparator`` schematic at tt (``tests/cases/second/comparator_offset.sp``), in each of which the input difference at one rising CLK is halved eight times between -8 mV and 8 mV. The samples give a sigma of 2.21 mV and a mean of -0.15 mV against 1.84 mV from the hand formula, and the two sigmas must lie within 30% of each other. Before the READ hold (commit 2daf1a2) they gave 2.22 mV and a mean of 0.96 mV. Without mismatch, and with the search halved fourteen times, the deck finds the threshold within 0.01 mV of zero, with the hold and without it, so the mean is the spread of 40 samples and not an offset of the design. Before the hold, with mismatch on MC1 and MC2 alone, the same deck gave a sigma of 1.36 mV, and on the cross-coupled pairs alone 1.29 mV. These are runs of the deck made outside the tests, the first without the mismatch corner and the others with the kit's mm_ok switch off on the other devices.

The first comparator had a tail of 2 x 4 um / 0.5 um, which turns the input pair fully on, so the input pair integrated at a gain near 1 and the cross-coupled pairs set the offset. With the ``fuse_comparator`` schematic of commit 80f4e7e, 21 of the 40 samples of the same deck lay outside its search of 8 mV either way. The weak tail brought every sample inside it.
