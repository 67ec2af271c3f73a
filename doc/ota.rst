Folded-cascode OTA
==================

The OTA is single-ended, with an hv NMOS input pair, hv PMOS fold sources and cascodes, and a self-biased wide-swing NMOS cascode mirror as its load. It runs from 3.0 V to 3.6 V, sinks a 10 uA reference at IBIAS and drives 10 pF. This page describes the schematic as ``spar build`` writes it (``views/spice/ota.spice``). The OTA is not laid out yet, so every figure below is a schematic figure.

Ports
-----

=======  =========  =====================================================
Port     Direction  Description
=======  =========  =====================================================
VDD      supply     3.3 V nominal, 3.0 V to 3.6 V
VSS      ground     substrate and p+ rings
INP      input      non-inverting input, common mode 1.2 V to VDD - 0.6 V
INN      input      inverting input
OUT      output     drives 10 pF
IBIAS    input      10 uA sunk into the diode MB1
=======  =========  =====================================================

Devices
-------

Device names follow Design & Analysis of Folded Cascode OTA, section 3.2. Widths are totals over the fingers.

=======  ========  ============  ===========  =======  ======================================
Device   Type      W (um)        L (um)       Fingers  Role
=======  ========  ============  ===========  =======  ======================================
M1, M2   hv NMOS   81.78         1            12       input pair
M3       hv NMOS   214.8         2            40       tail, 40 units of 5.37 um
M4, M5   hv PMOS   615.68        2            64       fold sources
M6, M7   hv PMOS   163.26        1            18       fold cascodes
M8, M9   hv NMOS   45.3          1            6        mirror cascodes
M10, M11 hv NMOS   228.12        4            24       mirror
M12, M14 hv PMOS   30.8          2            4        bias branch sources, one per fold half
M13, M15 hv PMOS   13.61         1            2        bias branch cascodes, one per fold half
MB1      hv NMOS   21.48         2            4        IBIAS diode, 4 units
MB2      hv NMOS   26.85         2            5        bias sink, 5 units
R1       rppd      1             8.89 each    17       bias branch resistor, 40.02 kOhm
R2       rppd      1             8.89 each    3        mirror self-bias resistor, 7.06 kOhm
=======  ========  ============  ===========  =======  ======================================

The bias branch is a replica of both fold halves. M12 and M13 copy M4 and M6, and M14 and M15 copy M5 and M7, each at the current density of the device it copies, so that the two halves together draw 12.5 uA, one tenth of a fold source, by their sizes. MB2 sinks that current from the node PB2, and R1 between PB1 (the gates of M4, M5, M12 and M14) and PB2 (the gates of the cascodes) sets the drain-source voltage of the fold sources. R2 lies between the gates of the mirror cascodes (NG) and the mirror (NM) in the left branch and sets the drain-source voltage of M10 and M11 in the same way. The tail, the diode and the sink are whole numbers of one unit (40, 4 and 5), so their ratios (10 and 1.25) are exact. R1 and R2 are whole numbers of one rppd unit of 2.35 kOhm, whose length comes from the kit's sheet resistance over its electrical width (12 nm wider than drawn) and is rounded up to the grid. Every rppd body terminal is on VSS.

Sizing
------

``sizing::folded_cascode`` is the procedure of Design & Analysis of Folded Cascode OTA, sections 3.2 and 3.4, with the project's figures in place of the thesis's square-law constants. ``ota::size`` gives it the targets below and the characterised process, then turns each W/L into a drawn device with fingers of at most 10 um (a multiple of 4 fingers for the pair and the fold sources, and an even count for the other matched pairs). ``spar size`` prints what the procedure returns.

=========================  ==============================  =============================================
Target                     Value                           Row it protects
=========================  ==============================  =============================================
slew rate                  10 V/us into 10.3 pF            slew_rate
gain-bandwidth             9 MHz at ss_hot                 ugf, ugf_7mhz
fold factor                1.25                            slew_rate, both edges
saturation voltage         0.25 V for both output stacks   dc_gain
input area                 W L of 80 um^2 or more          offset
tail headroom              0.1 V at the 1.2 V common mode  input range
bias branch                one tenth of a fold source      supply_current
=========================  ==============================  =============================================

The slew target asks for 103 uA. The tail is a whole ratio of IBIAS, so I3 is rounded to the nearest multiple of 10 uA, which gives 100 uA and 9.7 V/us into 10.3 pF. The fold sources then carry 125 uA, the cascodes 75 uA and the bias branch 12.5 uA.

Every K' is taken at ss_hot, where mobility is lowest, so that the current sources keep their overdrive at the hot corner. The gain-bandwidth target asks for S1 = 81.75, just above the 80 that the input area needs at L = 1 um. The fold sources come out at S = 307.9, about twice the plan's first estimate, because the hv PMOS K' at 125 C is 13.0 uA/V^2.

The procedure returns 0.818 mW at 3.0 V and a gain estimate of 81.2 dB, from the lambda of each device at its own operating point.

The schematic draws more than the procedure's currents. MB2 sinks 13.28 uA at tt against the 12.5 uA of its 5 to 4 units, because its drain sits at 1.97 V and that of MB1 at 0.72 V. The fold sources then carry 132.5 uA (a fold factor of 1.33), and the OTA draws 288.3 uA at tt against the 272.5 uA of the plan's budget.

Where the thesis departs from its own equations
-----------------------------------------------

The acceptance test ``worked_example_of_section_3_4`` holds I3, I4, I5, S4, S5, S6, S8, S10, R1, S1 and the power of section 3.4 to four significant figures. Where the arithmetic of section 3.4 does not follow from the equations of section 3.2, the test ``worked_example_where_the_thesis_arithmetic_departs`` follows the equations.

=========================  ==============  ===============  ==================================================
Quantity                   Section 3.4     Equations        Cause
=========================  ==============  ===============  ==================================================
S3                         140.092         140.31           rounding in the bracket of step 8
R2                         2000 Ohm        3333 Ohm         divides by 125 uA, but I6 is 75 uA
S4, S5 from step 9         10.2            24.48            arithmetic; S4 stays 151.78 from step 4 either way
S12                        175.115         175.39           follows S3
gm1 in the gain            628 uS (S1 62.44)  439.8 uS      S1 taken twice its value of step 6
R11                        290.71 MOhm     320 MOhm         gds2 taken as 0.75 uS, but I2 is 50 uA
gain                       118668          91483            follows gm1 and R11
=========================  ==============  ===============  ==================================================

The thesis also sets S13 = S6 at 125 uA. Here the bias cascodes are sized at the current density of M6 and M7 instead, because the drop across R1 only sets the fold sources' voltage if the bias cascodes have the same gate-source voltage as M6 and M7.

K' of the hv devices
--------------------

``spar characterise`` sizes the OTA, runs an operating point of the schematic at tt and ss_hot, and sweeps each role's device alone at its drawn size, its design current and the drain and source-body voltages of that operating point. K' is gm^2 L / (2 Id W) with the model's gm at the gate voltage that gives the design current. The K' values go back into the procedure, and the loop ends when the gm1 that the procedure predicts from its K' agrees with the simulated gm1 within 2% and both resistor drops have settled within 5 mV. ``views/kprime.toml`` records the figures that the design was sized with, the agreement, and every fit. ``make`` runs the characterisation again into ``build/kprime.toml``, and a ``[[rebuilt]]`` entry holds the two equal.

Figures from ``views/kprime.toml`` (five passes):

==============  ======  ==========  ================  ================
Role            Device  L (um)      K' at tt (uA/V^2)  K' at ss_hot
==============  ======  ==========  ================  ================
input           M1      1           64.05             41.50
tail            M3      2           60.52             39.48
fold            M5      2           20.58             12.96
fold cascode    M7      1           22.35             14.68
mirror cascode  M9      1           80.03             52.94
mirror          M11     4           63.41             41.99
==============  ======  ==========  ================  ================

At the last pass the procedure predicts gm1 = 582.54 uS and M1 alone gives 582.59 uS at ss_hot. Each fit also records K' from the slope of the swept current (the drain current 2 mV either side of the operating point), which agrees with the model's gm to better than 0.03% in every role. The tests ``fitted_s1_reproduces_gm1`` and ``kprime_against_a_hand_calculation`` repeat both comparisons with fresh sweeps.

Resistor drops
--------------

Each resistor's drop is the saturation voltage of the source it protects, plus the gate-source shift of the cascode above it, plus 0.1 V, all from the operating point at ss_hot. The drop across R1 sets VSD of M4 and M5 less the difference between VSG6 and VSG4, and the drop across R2 sets VDS of M10 and M11 less the difference between VGS8 and VGS10.

==========  ====================  ==============  =========  ===========
Resistor    Saturation voltage    Cascode shift   Margin     Drop
==========  ====================  ==============  =========  ===========
R1          0.199 V (M4)          0.195 V         0.1 V      0.494 V
R2          0.223 V (M10)         0.206 V         0.1 V      0.529 V
==========  ====================  ==============  =========  ===========

The design was sized with the drops of the pass before the last (0.497 V and 0.529 V), which lie within 5 mV of these.

Operating-point check
---------------------

Before ``spar build`` writes any view it runs the schematic's operating point at tt, ss_hot and ff_cold, once as a follower at mid-supply, twice open loop with OUT held at mid-supply and the inputs 0.5 V apart each way, which steers the whole tail to one side as slewing does, and once with both inputs at the lowest common mode of 1.2 V and a servo holding OUT at mid-supply. At rest every current source (M3, M4, M5, M10, M11, M12, M14 and MB2) must have VDS of at least its simulated saturation voltage (the model's ``vdss``) plus 0.1 V. While steered, M4 and M5 must meet the same margin, because a fold source in its knee gives up current as its drain moves. At 1.2 V M3 must meet it, and has 0.40 V to 0.42 V of VDS against saturation voltages of 0.14 V to 0.20 V. A design that fails is refused with the device, corner, bias and shortfall named, and nothing is written. On the committed design the tightest of the 39 points is M4 at ss_hot with the tail steered to M2, 40 mV above the margin. With 0.2 V drops the check refuses M4, M5, M10 and M11 at ss_hot (test ``drops_of_0_2_v_are_refused``).

Benches
-------

The benches are plain ngspice decks in ``benches/``. Each feeds the OTA from ``{vdd}`` and sources 10 uA from VDD into IBIAS, so the reference is counted in the supply current.

===========  ==========================================================================  ==================
Bench        Method                                                                      Figures
===========  ==========================================================================  ==================
loop         follower into 10 pF at mid-supply, Tian's probe between OUT and INN,         gain_db, ugf_mhz,
             two AC runs from 1 Hz to 1 GHz at 200 points a decade                        pm_deg
step         follower into 10 pF, input from 1.2 V to 2.2 V and back, slope from          sr_vus (rising,
             20% to 80%, time step at most 0.5 ns                                         then falling)
offset       input common mode at mid-supply, a servo of gain 100 drives INP - INN        vos_mv
             until OUT is at mid-supply
supply       follower at mid-supply, current of the VDD source                            idd_ua
===========  ==========================================================================  ==================

The offset servo has a gain of 100 because larger gains converge only through source stepping. Behind the OTA's own gain it leaves less than 10 nV of error in ``vos_mv``.

Sign-off table
--------------

The table that ``signoff run signoff/ota.toml`` wrote (``build/signoff/ota/spec/table.md``) on the schematic, with the value at each corner from ``values.csv`` of the same run, made on 2026-12-25 with the views of commit be7f2e0. Offset is the mean less and plus three sigma of 40 fixed-seed mismatch samples at tt.

================  =========  ==============  ==============  ==============  ======
Row               Limit      tt              ss_hot          ff_cold         Unit
================  =========  ==============  ==============  ==============  ======
dc_gain           >= 70      85.04           84.04           84.98           dB
ugf               >= 5       10.39           8.38            12.03           MHz
phase_margin      >= 60      74.59           75.13           74.09           deg
slew_rate rising  >= 8       10.14           9.93            10.31           V/us
slew_rate falling >= 8       9.36            9.35            9.38            V/us
offset            -6 to 6    -3.01 / 2.83                                    mV
supply_current    <= 400     288.3           282.9           295.7           uA
ugf_7mhz          >= 7       10.39           8.38            12.03           MHz
================  =========  ==============  ==============  ==============  ======

Every binding row is met on the schematic at the three corners. The rows stay on ``signoff/pending`` because the OTA has no layout, so there is no extracted netlist to measure. The stretch rows psrr_pos, psrr_neg, cmrr, swing_low, swing_high and area have no bench or layout yet and were not measured.

Second methods
--------------

Each bench figure is compared once with a second method in ``tests/crosscheck.rs``, which ``make test`` runs after the sign-off against its ``values.csv``. The decks are in ``tests/cases/second/``.

=============  ===========================================================  ====================================
Figure         Second method                                                Held to
=============  ===========================================================  ====================================
loop           open-loop AC from INP to OUT, INN held at the DC level of   1 dB, 5% and 3 degrees at every corner
               OUT by a 1 GH and 1 F servo
step           I3 from the follower's operating point over the 10 pF load  10% for each edge at every corner
step, edges    signed slope of each edge at its midpoint (1.7 V) in a        3% for each edge in the order printed
               second transient of the same step
supply         drain currents of M4, M5, M12, M14 and the IBIAS source     1% at every corner
offset         the hand sum below                                          sigma within a factor of sqrt(2), mean
                                                                           within three standard errors
loop, layout   gm1 from the follower's operating point on the schematic,   15% at tt
               over 10 pF plus the wiring capacitance of OUT in the
               extracted netlist
=============  ===========================================================  ====================================

The open-loop run reads a unity-gain frequency about 1.6% above the loop bench, because in the follower the input capacitance of INN loads OUT and in the open-loop run the servo's inductor hides it. The rising edge slews about 1.5% above I3 / CL and the falling edge about 6% below, because the tail current follows its drain voltage with the input level and the edges couple into the bias nodes. The schematic has no wiring, so the load of the slew estimate is the bench's 10 pF alone.

The layout's unity-gain frequency is compared with gm1 / (2 pi (CL + Cout)), where Cout is the sum of the extracted capacitors that have OUT at one end. ``make crosscheck`` writes ``build/extracted/ota.spice`` with ``signoff extract signoff/ota.toml ota`` before the comparison, because the sign-off run keeps its extracted netlists in its own folder. On the schematic at tt the loop bench reads 10.39 MHz against 11.55 MHz from gm1 of 725.6 uS over 10 pF, about 10% below. The loop bench run with loads of 20 pF and 40 pF puts about 0.85 pF of device capacitance on OUT (the drains of M7 and M9, and the gate of M2 through INN), which accounts for 7.5%, and the pole at the folding nodes takes about 2.5% more at 10 pF. The comparison cannot run until the OTA is laid out whole.

Cells
-----

Every device of the OTA is drawn in a cell of its own, and every cell passes DRC with the kit's deck, LVS with Magic and Netgen, extraction, the LEF check and ``spar check``. The whole OTA is not laid out yet. Area and wiring capacitance are those of ``signoff run signoff/ota.toml`` on the views of commit be7f2e0. The wiring capacitance is the figure ``wiring_fF`` that the sign-off's extraction prints for each cell.

==============  ====================================================  ==========  ============
Cell            Devices                                               Area (um2)  Wiring (fF)
==============  ====================================================  ==========  ============
``ota_pair``    M1, M2                                                475.52      49.9
``ota_fold``    M4, M5, and the fold cascodes M6, M7 in a second row  8252.88     623.4
``ota_tail``    M3, MB1, MB2                                          1534.86     190.7
``ota_mirror``  M8 to M11, and R2                                     5609.88     463.8
``ota_bias``    M12 to M15, and R1                                    1609.15     84.1
==============  ====================================================  ==========  ============

The current ratios of ``ota_tail`` at tt, with the drains of M3 and MB2 held at the diode's gate, are 10.000 and 1.250, the unit counts exactly (``tail_ratios_against_unit_counts``). The resistance of R1 and R2 from a DC run of the cells' views at tt is 40017.9 Ohm and 7062.0 Ohm, equal to the hand figure from the kit's sheet and head resistance (``resistors_against_sheet_and_heads``).

Offset budget
-------------

``offset::budget`` refers each contributor to the input through the operating point at tt. The kit's hv mismatch library gives, per instance, a threshold term of 7 mV um (NMOS) and 4.5 mV um (PMOS) and a mobility term of 0.5% um and 0.4% um, each divided by the square root of W L, and absolute width and length terms of 3 nm. A threshold term is multiplied by gm of the device over gm1, and the current terms by Id over gm1. The cascodes are left out because their source degeneration shields the signal current.

=======  ==============  ===========  ============
Device   Threshold (mV)  Length (mV)  Mobility (mV)
=======  ==============  ===========  ============
M1, M2   0.774           0.208        0.038
M4, M5   0.231           0.274        0.021
M10, M11 0.250           0.085        0.019
=======  ==============  ===========  ============

The six devices sum to a sigma of 1.298 mV, and the systematic offset from the follower's operating point is 0.060 mV. The 40 samples of the sign-off give a mean of -0.091 mV and a sigma of 0.974 mV, so the hand sum is 1.33 times the sampled sigma. The 300-sample study in ``studies/offset_mc`` (``make studies``) gives a sigma of 1.285 mV, so the 40 fixed seeds happen to fall about 24% low. Mean plus and minus three sigma from the hand sum is -3.83 mV to 3.95 mV, inside the 6 mV limit.

Fault
-----

``tests/faults/fold_below_tail.patch`` sizes the fold sources at 0.8 times the tail in ``sizing::folded_cascode``, whatever the fold factor of the targets. In the sign-off run on commit be7f2e0 the fault check characterises and sizes the patched design afresh, which still passes the operating-point check (29 mV spare), and finds the slew_rate row failing on the schematic, 7.71 V/us on the rising edge at ss_hot, while the other five edge figures meet 8 V/us (the largest is 9.78 V/us). The fault is therefore caught at ss_hot alone, and by a small margin. In an earlier run (commit 380e349, 7.81 V/us at ss_hot) the patched M5 carried 85.0 uA at rest at tt, but 98.2 uA during the rising edge, when PB1 sat 15 mV below its rest level, so the output slews faster than I4 / CL predicts.

Not done
--------

* The OTA is not laid out whole, so no row is measured after extraction, and ``fold_below_tail`` is caught on the schematic only.
* The open-loop bench at the ends of the input common mode is not written, so the DC gain at 1.2 V and at VDD - 0.6 V is not measured. The operating-point check holds M3 at 1.2 V only.
* The operating-point check steers the tail at mid-supply only.
