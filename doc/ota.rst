Folded-cascode OTA
==================

The OTA is single-ended, with an hv NMOS input pair, hv PMOS fold sources and cascodes, and a self-biased wide-swing NMOS cascode mirror as its load. It runs from 3.0 V to 3.6 V, sinks a 10 uA reference at IBIAS and drives 10 pF. This page describes the schematic as ``spar build`` writes it (``views/spice/ota.spice``), its layout, and its figures on the schematic and after extraction.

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
TRIM0    input      trim magnitude, bit 0 (VSS or VDD)
TRIM1    input      trim magnitude, bit 1
TRIM2    input      trim magnitude, bit 2
TRIM3    input      trim sign, 1 lowers the offset
=======  =========  =====================================================

Devices
-------

Device names follow Design & Analysis of Folded Cascode OTA, section 3.2. Widths are totals over the fingers.

========  =======  ======  =========  =======  =======================================
Device    Type     W (um)  L (um)     Fingers  Role
========  =======  ======  =========  =======  =======================================
M1, M2    hv NMOS  81.78   1          12       input pair
M3        hv NMOS  214.8   2          40       tail, 40 units of 5.37 um
M4, M5    hv PMOS  615.68  2          64       fold sources
M6, M7    hv PMOS  163.26  1          18       fold cascodes
M8, M9    hv NMOS  45.3    1          6        mirror cascodes
M10, M11  hv NMOS  228.12  4          24       mirror
M12, M14  hv PMOS  30.8    2          4        bias branch sources, one per fold half
M13, M15  hv PMOS  13.61   1          2        bias branch cascodes, one per fold half
MB1       hv NMOS  21.48   2          4        IBIAS diode, 4 units
MB2       hv NMOS  26.85   2          5        bias sink, 5 units
R1        rppd     1       8.89 each  17       bias branch resistor, 40.02 kOhm
R2        rppd     1       8.89 each  3        mirror self-bias resistor, 7.06 kOhm
MTF       hv PMOS  7.88    2          2        trim reference feed, 2 units of 3.94 um
MTR       hv NMOS  8       2          2        trim reference diode, 2 units of 4 um
MT0       hv NMOS  4       2          1        trim sink, 1 LSB
MT1       hv NMOS  8       2          2        trim sink, 2 LSB
MT2       hv NMOS  16      2          4        trim sink, 4 LSB
ST0..ST2  hv NMOS  4       0.5        2        trim bit switches
STP, STN  hv NMOS  10      0.5        4        trim sign switches to F1 and F2
MTI       hv NMOS  4       0.5        2        sign decode, TRIM3B low while TRIM3 is high
MTL       hv PMOS  3.94    2          1        sign decode load, one feed unit
========  =======  ======  =========  =======  =======================================

The bias branch is a replica of both fold halves. M12 and M13 copy M4 and M6, and M14 and M15 copy M5 and M7, each at the current density of the device it copies, so that the two halves together draw 12.5 uA, one tenth of a fold source, by their sizes. MB2 sinks that current from the node PB2, and R1 between PB1 (the gates of M4, M5, M12 and M14) and PB2 (the gates of the cascodes) sets the drain-source voltage of the fold sources. R2 lies between the gates of the mirror cascodes (NG) and the mirror (NM) in the left branch and sets the drain-source voltage of M10 and M11 in the same way. The tail, the diode and the sink are whole numbers of one unit (40, 4 and 5), so their ratios (10 and 1.25) are exact. R1 and R2 are whole numbers of one rppd unit of 2.35 kOhm, whose length comes from the kit's sheet resistance over its electrical width (12 nm wider than drawn) and is rounded up to the grid. Every rppd body terminal is on VSS.

Sizing
------

``design::sizing::folded_cascode`` is the procedure of Design & Analysis of Folded Cascode OTA, sections 3.2 and 3.4, with the project's figures in place of the thesis's square-law constants. ``design::ota::size`` gives it the targets below and the characterised process, then turns each W/L into a drawn device with fingers of at most 10 um (a multiple of 4 fingers for the pair and the fold sources, and an even count for the other matched pairs). ``spar size`` prints what the procedure returns.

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

==================  =================  =========  ==================================================
Quantity            Section 3.4        Equations  Cause
==================  =================  =========  ==================================================
S3                  140.092            140.31     rounding in the bracket of step 8
R2                  2000 Ohm           3333 Ohm   divides by 125 uA, but I6 is 75 uA
S4, S5 from step 9  10.2               24.48      arithmetic; S4 stays 151.78 from step 4 either way
S12                 175.115            175.39     follows S3
gm1 in the gain     628 uS (S1 62.44)  439.8 uS   S1 taken twice its value of step 6
R11                 290.71 MOhm        320 MOhm   gds2 taken as 0.75 uS, but I2 is 50 uA
gain                118668             91483      follows gm1 and R11
==================  =================  =========  ==================================================

The thesis also sets S13 = S6 at 125 uA. Here the bias cascodes are sized at the current density of M6 and M7 instead, because the drop across R1 only sets the fold sources' voltage if the bias cascodes have the same gate-source voltage as M6 and M7.

K' of the hv devices
--------------------

``spar characterise`` sizes the OTA, runs an operating point of the schematic at tt and ss_hot, and sweeps each role's device alone at its drawn size, its design current and the drain and source-body voltages of that operating point. K' is gm^2 L / (2 Id W) with the model's gm at the gate voltage that gives the design current. The K' values go back into the procedure, and the loop ends when the gm1 that the procedure predicts from its K' agrees with the simulated gm1 within 2% and both resistor drops have settled within 5 mV. ``views/kprime.toml`` records the figures that the design was sized with, the agreement, and every fit. ``make`` runs the characterisation again into ``build/kprime.toml``, and a ``[[rebuilt]]`` entry holds the two equal.

Figures from ``views/kprime.toml`` (five passes):

==============  ======  ======  =================  ============
Role            Device  L (um)  K' at tt (uA/V^2)  K' at ss_hot
==============  ======  ======  =================  ============
input           M1      1       64.05              41.50
tail            M3      2       60.52              39.48
fold            M5      2       20.58              12.96
fold cascode    M7      1       22.35              14.68
mirror cascode  M9      1       80.03              52.94
mirror          M11     4       63.41              41.99
==============  ======  ======  =================  ============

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
offset       input common mode at mid-supply, a servo of gain 100 drives INP - INN        vos_mv,
             until OUT is at mid-supply; then the trim search of Offset trim              trimmed_mv
supply       follower at mid-supply, current of the VDD source                            idd_ua
openloop     10 pF load, OUT held at mid-supply by a servo of gain 10 on INN through a    gain_cm_low_db,
             1 GH and 1 F low-pass, AC into INP, input common mode at 1.2 V and then at   gain_cm_high_db,
             VDD - 0.6 V; VDS of M3 less the saturation voltage of a one-unit replica     tail_excess_cm_low_v,
                                                                                          tail_excess_cm_high_v
psrr         the servo of ``openloop``, inputs at mid-supply; three AC runs with 1 V     psrr_pos_db,
             on INP, on VDD and on VSS, each supply gain divided into the differential   psrr_neg_db at 2 Hz
             gain; VSS of the OTA has a source of its own, so the inputs, MID, the       and at 1 MHz
             servo and the load stay on the bench's ground
cmrr         the same servo; AC on INP, then on the common-mode source under both        cmrr_db at 2 Hz
             inputs; the common-mode gain divided into the differential gain             and at 1 MHz
swing        the servo holds OUT at each point from 0.2 V to VDD - 0.2 V in steps of     out_low_v,
             50 mV; the AC gain at 2 Hz at each point; ``spar swing`` reads the points   out_high_v
             and walks out from mid-supply to the last points that hold 70 dB
trim         the offset servo at each of the 16 trim codes; ``spar trim`` reads the      sign_count, zero_mv,
             offsets and gives the figures                                                full_scale_mv,
                                                                                          step_ratio
===========  ==========================================================================  ==================

Every bench ties TRIM0 to TRIM3 to VSS, except ``trim`` and the trim search of ``offset``. The offset servo has a gain of 100 because larger gains converge only through source stepping. The offset bench puts a shunt of 1 TOhm on every node (``rshunt``), because 2 of the 120 mismatch samples on the extracted OTA with the DAC (ff_cold samples 19 and 33) otherwise fail to converge from the zero start. Sample 33 also converges with 1000 DC iterations in place of the shunt, and the two runs of its deck differ by 0.09 uV in ``vos_mv``. Behind the OTA's own gain it leaves less than 10 nV of error in ``vos_mv``. The open-loop servo has a gain of 10, because at 100 the second operating point at ff_cold converges only through source stepping, and it holds OUT within 10 uV of mid-supply.

The swing servo limits INN to 0.5 V either side of the common mode (a gain of 10 through a tanh), so that an operating point still exists where OUT cannot reach its target, and a point counts only where OUT lies within 1 mV of its target. From the zero start Newton's method fails at every point and ngspice falls back on gmin stepping, so the swing deck starts with source stepping, which finds the same points in about a third of the time. ``spar swing`` refuses a log with a point missing, repeated or unreadable, and a sweep whose middle point misses 70 dB. The ends are the last points reached from the middle without passing a point that misses, so a passing point beyond a failing one does not count.

The extracted netlist renumbers its devices, so M3's own saturation voltage cannot be probed there. ``openloop`` drives a replica of one unit of M3 (5.37 um by 2 um) from IBIAS on its gate and the tail node on its drain, and prints VDS of M3 less the replica's ``vdss``. On the schematic at tt the replica's saturation voltage equals M3's own within 1%, and M3 carries 40.0 times its current (``tail_replica_against_m3_on_the_schematic``). Its rows are the project's own, in ``signoff/ota.toml``: the gain at each common mode must meet the dc_gain limit of 70 dB, and the headroom of M3 must be at least 0.1 V.

Sign-off table
--------------

The figures with the trim DAC in place are given under Offset trim (Before and after the DAC). Each figure below is the value at each corner from ``values.csv``. The extracted figures (ext) are those of ``signoff run signoff/ota.toml`` on commit df6955c, on the netlist that signoff extracted from the layout with its wiring capacitance. The schematic figures (sch) are those of the same configuration run on the same views with the layout of ``ota`` taken out of it, in a copy of commit 58717f2, whose schematic and benches are those of df6955c. Offset is the mean less and plus three sigma of 40 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 6

   * - Row
     - Limit
     - tt sch
     - tt ext
     - ss_hot sch
     - ss_hot ext
     - ff_cold sch
     - ff_cold ext
     - Unit
   * - dc_gain
     - >= 70
     - 85.04
     - 85.04
     - 84.04
     - 84.04
     - 84.98
     - 84.99
     - dB
   * - ugf
     - >= 5
     - 10.39
     - 10.14
     - 8.38
     - 8.17
     - 12.03
     - 11.74
     - MHz
   * - phase_margin
     - >= 60
     - 74.59
     - 73.22
     - 75.13
     - 73.75
     - 74.09
     - 72.77
     - deg
   * - slew_rate rising
     - >= 8
     - 10.14
     - 10.02
     - 9.93
     - 9.80
     - 10.31
     - 10.20
     - V/us
   * - slew_rate falling
     - >= 8
     - 9.36
     - 9.16
     - 9.35
     - 9.13
     - 9.38
     - 9.18
     - V/us
   * - offset, mean - 3 sigma
     - >= -6
     - -3.01
     - -3.16
     -
     -
     -
     -
     - mV
   * - offset, mean + 3 sigma
     - <= 6
     - 2.83
     - 3.55
     -
     -
     -
     -
     - mV
   * - supply_current
     - <= 400
     - 288.3
     - 288.3
     - 282.9
     - 282.9
     - 295.7
     - 295.7
     - uA
   * - openloop_gain_cm_low
     - >= 70
     - 84.90
     - 84.90
     - 83.98
     - 83.98
     - 84.78
     - 84.78
     - dB
   * - openloop_gain_cm_high
     - >= 70
     - 84.97
     - 84.97
     - 83.95
     - 83.95
     - 84.95
     - 84.95
     - dB
   * - tail_headroom_cm_low
     - >= 0.1
     - 0.243
     - 0.243
     - 0.216
     - 0.216
     - 0.282
     - 0.282
     - V
   * - tail_headroom_cm_high
     - >= 0.1
     - 1.472
     - 1.472
     - 1.178
     - 1.178
     - 1.780
     - 1.780
     - V
   * - ugf_7mhz (stretch)
     - >= 7
     - 10.39
     - 10.14
     - 8.38
     - 8.17
     - 12.03
     - 11.74
     - MHz
   * - psrr_pos (stretch)
     - >= 60
     - 131.98
     - 131.80
     - 117.43
     - 117.44
     - 125.90
     - 125.69
     - dB
   * - psrr_neg (stretch)
     - >= 60
     - 85.52
     - 85.52
     - 84.50
     - 84.50
     - 85.50
     - 85.50
     - dB
   * - cmrr (stretch)
     - >= 70
     - 111.13
     - 111.15
     - 106.88
     - 106.88
     - 111.36
     - 111.40
     - dB
   * - swing_low (stretch)
     - <= 0.4
     - 0.65
     - 0.65
     - 0.75
     - 0.75
     - 0.65
     - 0.65
     - V
   * - swing_high (stretch)
     - >= 2.9
     - 2.65
     - 2.65
     - 2.35
     - 2.35
     - 2.75
     - 2.75
     - V
   * - area (stretch)
     - <= 40000
     -
     - 28686
     -
     -
     -
     -
     - um2

Every binding row and both rows of the project's own open-loop bench are met after extraction at the three corners, and ugf_7mhz and area are met. The rows psrr_pos, psrr_neg, cmrr, swing_low and swing_high are those of the sign-off run in a copy of commit d666f92 (ext) and of ``signoff sim --schematic`` on the same benches (sch). The figures of the other rows in that run equal those of df6955c to the digits shown.

Of the stretch rows, psrr_pos, psrr_neg and cmrr are met at every corner, and both swing rows are missed at every corner. The low end of the swing misses its 0.4 V by 0.25 V at tt and ff_cold and by 0.35 V at ss_hot. The high end misses its 2.9 V by 0.25 V at tt, 0.55 V at ss_hot and 0.15 V at ff_cold. This is the design review's finding on the swing rows. R2's drop holds the drains of the mirror M10, M11 about 0.5 V above VSS, below the cascodes M8, M9, and R1's drop holds the drains of the fold sources M4, M5 about 0.5 V below VDD, above the cascodes M6, M7. At ss_hot 2.9 V is 0.1 V from the 3.0 V supply. Both rows stay on the pending list with these figures.

The supply rejection differs between the rails. At DC a change of VDD moves the currents of M4 and M5 together, because their gates follow VDD through the bias branch, and the mirror copies the change in one branch onto the other, so it cancels at OUT (131.8 dB at tt). A change of VSS with the inputs held moves OUT nearly as far as VSS itself, because OUT lies between two high-impedance branches and only the mirror's side is tied to VSS, so psrr_neg comes to the open-loop gain within 0.5 dB. At 1 MHz the extracted wiring capacitance from OUT to the substrate couples VSS into OUT, and psrr_neg falls from 67.4 dB on the schematic to 57.2 dB after extraction at tt.

======================  ==========  ==========  ==========
Figure at 1 MHz (ext)   tt          ss_hot      ff_cold
======================  ==========  ==========  ==========
psrr_pos_1mhz_db        63.99       61.22       65.69
psrr_neg_1mhz_db        57.20       55.40       58.65
cmrr_1mhz_db            81.32       82.50       81.35
======================  ==========  ==========  ==========

The figures at 1 MHz are printed by the benches for the datasheet and are not limits. They are those of the same sign-off run.

The extraction holds capacitance only, so the DC figures (dc_gain, supply_current and the open-loop rows) agree with the schematic to four or five digits. The wiring on OUT and on the fold nodes lowers the unity-gain frequency by 2.4% to 2.5% and the phase margin by 1.3 to 1.4 degrees at every corner, and slows the rising edge by 1.1% to 1.3% and the falling edge by 2.1% to 2.3%.

The one change larger than 10% is the upper offset figure, 2.83 mV on the schematic and 3.55 mV after extraction (+25%). The extracted netlist holds every finger as a device of its own (M1 as 12 devices of 6.815 um), and the kit's mismatch model draws each instance apart, so the 40 fixed seeds fall on other random values. The sample mean moved from -0.091 mV to +0.195 mV and the sample sigma from 0.974 mV to 1.120 mV. A 40-sample mean carries a standard error of about 0.17 mV and a 40-sample sigma about 11%, so both moves lie within two standard errors, and the operating point, which the DC rows show unchanged, adds nothing systematic. Both sigmas lie below the hand sum of 1.298 mV (Offset budget).

Extraction with wire resistance
-------------------------------

``ota`` is signed off on Magic's extraction with capacitance only. The extraction with wire resistance (``parasitics = "rc"``) was run once on ``ota`` in a copy of commit c2d4272, with every bench at the three corners. It splits the nets into 3,406 resistors beside 552 capacitors, and takes 13 s. The table gives each row at tt with both extractions, the capacitance-only figures from the sign-off run on d666f92.

==========================  ==========  ==========  ==========
Row at tt                   c           rc          change
==========================  ==========  ==========  ==========
dc_gain (dB)                85.04       85.17       +0.2%
ugf (MHz)                   10.14       10.09       -0.5%
phase_margin (deg)          73.22       72.97       -0.3%
slew_rate rising (V/us)     10.02       9.96        -0.6%
slew_rate falling (V/us)    9.16        9.14        -0.2%
offset (mV)                 -3.16/3.55  (none)
supply_current (uA)         288.30      283.67      -1.6%
psrr_pos (dB)               131.80      104.08      -21%
psrr_neg (dB)               85.52       85.48       -0.05%
cmrr (dB)                   111.15      107.31      -3.5%
swing_low (V)               0.65        0.65        0
swing_high (V)              2.65        2.65        0
openloop_gain_cm_low (dB)   84.90       85.04       +0.2%
openloop_gain_cm_high (dB)  84.97       85.10       +0.2%
tail_headroom_cm_low (V)    0.243       0.243       0
tail_headroom_cm_high (V)   1.472       1.472       0
==========================  ==========  ==========  ==========

The one change larger than 5% is psrr_pos, which falls by 28 dB and still meets its 60 dB by 44 dB. Its DC figure rests on the cancellation of a change in the fold currents through the mirror, and any difference between the two branches sets how far the cancellation goes. The wire resistance of the supply and of each branch adds such a difference. That mechanism was not isolated by a run of its own.

The extraction with wire resistance is not used for sign-off, for three reasons seen in that run. In sample 4 of the 40 offset samples ngspice settled on a false operating point, with OUT 0.21 V below mid-supply and 21 V across the inputs, so the offset row has no figure (the other 39 samples give -2.90 mV and 3.36 mV as mean less and plus three sigma). Seeded with the expected node voltages the same sample converges through gmin stepping to -2.51 mV, in 11 s against 2 s. The swing bench's operating point failed at ff_cold under source stepping, and with gmin stepping a point takes about 12 s against 1.7 s. The 61 runs of the benches took 2,319 s of simulation in all, against 1,061 s for the same runs on the capacitance-only netlist in the sign-off run on d666f92, although the swing run at ff_cold stopped early. The row ``tool:ota:rc_extraction`` of the pending list holds this.

Second methods
--------------

Each bench figure is compared once with a second method in ``tests/crosscheck.rs``, which ``make test`` runs after the sign-off against its ``values.csv``, whose figures are those of the extracted OTA. The decks are in ``tests/cases/second/``. A deck that probes only nets runs on the netlist that ``signoff extract signoff/ota.toml ota`` writes, the one the sign-off simulates. A deck that probes devices runs on the schematic, because the extraction renumbers the devices, and its operating point is that of the extracted netlist, which holds capacitance only (the DC rows agree to four or five digits).

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Figure
     - Second method
     - Held to
   * - loop
     - open-loop AC from INP to OUT on the extracted netlist, INN held at the DC level of OUT by a 1 GH and 1 F servo
     - 1 dB, 5% and 3 degrees at every corner
   * - step
     - I3 from the follower's operating point on the schematic over the 10 pF load and the extracted wiring of OUT
     - 10% for each edge at every corner
   * - step, edges
     - signed slope of each edge at its midpoint (1.7 V) in a second transient of the same step on the extracted netlist
     - 3% for each edge in the order printed
   * - supply
     - drain currents of M4, M5, M12, M14 and the IBIAS source on the schematic
     - 1% at every corner
   * - offset
     - the hand sum below
     - sigma within a factor of sqrt(2), mean within three standard errors
   * - loop, layout
     - gm1 from the follower's operating point on the schematic, over 10 pF plus the wiring capacitance of OUT in the extracted netlist
     - 15% at tt
   * - openloop, headroom
     - M3's own vdss and current on the schematic at tt, against the replica's
     - 1% for vdss and for the current ratio of 40, 1 mV for the headroom
   * - psrr, psrr_pos
     - a 10 mV step on VDD in 1 us under the follower at mid-supply on the extracted netlist, and the shift of OUT 44 us later
     - 2 dB at tt
   * - cmrr
     - the slope of INN less the common mode between two operating points 20 mV apart in common mode under the servo, on the extracted netlist
     - 2 dB at tt
   * - swing
     - OUT held at each end that the bench found and 1 mV above it on the extracted netlist, and the change of the input difference that the servo needs
     - 1 dB at each end at every corner
   * - trim
     - the sink current of MT0 over gm1 of M1 at code 1 on the schematic, against the step from code 0 (Offset trim)
     - 10% at every corner

The open-loop run reads a unity-gain frequency about 1.6% above the loop bench, because in the follower the input capacitance of INN loads OUT and in the open-loop run the servo's inductor hides it. The rising edge slews about 1.5% above I3 / CL and the falling edge about 6% below, because the tail current follows its drain voltage with the input level and the edges couple into the bias nodes. The schematic has no wiring, so the load of the slew estimate is the bench's 10 pF alone.

The new figures move OUT or INN by nanovolts, so their decks run with reltol of 1e-6, vntol of 1e-12 V and abstol of 1e-16 A, and the transient reads its first and last points from the vectors, because ``meas`` keeps six digits. In the run of ``make test`` in a copy of commit d666f92, with the step deck as now committed (its step at 5 us and its end at 50 us, which moves the figure by 0.04 dB from a run to 200 us), psrr_pos is 131.80 dB against 132.23 dB from a shift of 2.4 nV, and cmrr 111.149 dB against 111.150 dB from a slope of 2.77e-6. The swing ends agree within 0.09 dB:

=======  ===========================  ===========================
Corner   Low end: bench / DC (dB)     High end: bench / DC (dB)
=======  ===========================  ===========================
tt       0.65 V: 71.08 / 71.13        2.65 V: 71.83 / 71.76
ss_hot   0.75 V: 73.61 / 73.64        2.35 V: 71.20 / 71.11
ff_cold  0.65 V: 73.65 / 73.68        2.75 V: 70.74 / 70.74
=======  ===========================  ===========================

The layout's unity-gain frequency is compared with gm1 / (2 pi (CL + Cout)), where Cout is the sum of the extracted capacitors that have OUT at one end. ``make crosscheck`` writes ``build/extracted/ota.spice`` with ``signoff extract signoff/ota.toml ota`` before the comparison, because the sign-off run keeps its extracted netlists in its own folder. On the schematic at tt the loop bench reads 10.39 MHz against 11.55 MHz from gm1 of 725.6 uS over 10 pF, about 10% below. The loop bench run with loads of 20 pF and 40 pF puts about 0.85 pF of device capacitance on OUT (the drains of M7 and M9, and the gate of M2 through INN), which accounts for 7.5%, and the pole at the folding nodes takes about 2.5% more at 10 pF. After extraction ``make crosscheck`` reads 10.14 MHz from the sign-off at tt against 11.45 MHz from gm1 of 725.6 uS over 10 pF and 85.1 fF of extracted wiring on OUT, 11.5% below, the same shortfall as on the schematic with 2.4% more from the wiring at the fold nodes.

Offset trim
-----------

``ota_trim_dac`` sinks a current of TRIM[2:0] times one LSB from the fold node that TRIM[3] chooses. TRIM[3:0] is a sign-magnitude code: TRIM[3] = 1 sinks from F1 and lowers ``vos_mv``, and TRIM[3] = 0 sinks from F2 and raises it, for every magnitude from 1 to 7. Code 0 and code 8 sink nothing and are equal. A sink on F1 lowers the offset because, with OUT held and the mirror balanced, M1 must then carry less current than M2 by the amount sunk, which takes an input difference of the sink current over gm1. Every TRIM input is a logic level, driven to VSS or VDD.

The LSB is mirrored from PB1. The feed MTF is two units of a copy of the bias replica M12, scaled from M12's 6.25 uA to the LSB (3.94 um by 2 um a unit), and feeds the reference diode MTR of two sink units. The sinks MT0, MT1 and MT2 are 1, 2 and 4 units of the same hv NMOS, 4 um by 2 um. Each sink drain reaches the node TN through its bit switch ST0, ST1 or ST2, and TN reaches F1 through STP or F2 through STN, whose gates are TRIM3 and its complement TRIM3B. MTI pulls TRIM3B low while TRIM3 is high, against one feed unit MTL. The reference draws 1.6 uA from VDD at every code, and MTL one LSB more while TRIM3 is high.

``spar build`` sizes the LSB from the offset slope of the sized schematic against an ideal sink on F1 at ff_cold, where gm1 is largest and the slope least, for a full scale of 6.6 mV there, rounded up to 0.05 uA. On the committed design the slope is 1.183 mV per uA, so the LSB is 0.80 uA. The ideal sink exists only in that sizing run. The sinks stand near TN, 1.9 V to 2.6 V, while the reference diode stands at about 0.63 V, so channel-length modulation makes each sink carry more than the feed: MT0 carries 0.953 uA at tt, 0.901 uA at ss_hot and 1.022 uA at ff_cold in the OTA's operating point at code 1 (the second method below). The steps and full scales below are therefore larger than 0.80 uA would give, and the excess lies on the side of the full-scale row.

The ``trim`` bench runs the offset servo of the ``offset`` bench at all 16 codes, setting each TRIM input to VSS or VDD with ``alter``, and prints the offset at each code. ``spar trim`` reads the 16 lines and prints the figures of four rows of the project's own configuration. Each must hold at every corner on the extracted OTA.

================  ==========================================================  ============  =========================
Row               Figure                                                      Limit         Worst of three corners
================  ==========================================================  ============  =========================
trim_sign         magnitudes 1 to 7 that raise (TRIM3 = 0) or lower            14 of 14      14 at every corner
                  (TRIM3 = 1) the offset from code 0
trim_zero         code 8 against code 0                                       <= 0.05 mV    0.19 uV at ss_hot
trim_full_scale   code 7 less code 0, and code 0 less code 15                 >= 6 mV       8.468 mV at ff_cold
trim_step         each of the 14 steps over the mean step                     0.5 to 1.5    0.9946 to 1.0021
================  ==========================================================  ============  =========================

The offset at each code, in mV, on the extracted OTA in the sign-off run of ``.ci/run`` on commit 263019a, from which the worst figures above are taken as well:

====  ========  ========  ========
Code  tt        ss_hot    ff_cold
====  ========  ========  ========
0     0.060     0.066     0.070
1     1.374     1.615     1.282
2     2.685     3.161     2.490
3     3.999     4.709     3.701
4     5.304     6.247     4.905
5     6.618     7.795     6.116
6     7.930     9.340     7.326
7     9.244     10.889    8.538
8     0.060     0.066     0.070
9     -1.255    -1.483    -1.142
10    -2.566    -3.029    -2.351
11    -3.880    -4.577    -3.562
12    -5.185    -6.116    -4.765
13    -6.499    -7.664    -5.977
14    -7.811    -9.210    -7.186
15    -9.126    -10.759   -8.398
====  ========  ========  ========

The mean step is 1.312 mV at tt, 1.546 mV at ss_hot and 1.210 mV at ff_cold. The rows are simulated at the nominal point of each corner. Under mismatch, ``signoff sim signoff/ota.toml trim --schematic --corner ff_cold --samples 300`` on the views of commit 263019a gives a full scale of 7.527 mV to 9.418 mV each way (sigma 0.322 mV), step ratios of 0.634 to 1.275 and a sign count of 14 in every sample, so at ff_cold, where the full scale is least, its mean of 8.46 mV lies 7.6 sigma above 6 mV. With TRIM[2:0] = 0 no current flows through either sign switch, so code 8 differs from code 0 by leakage alone, and STP and STN, equal and drawn as A B B A, load F1 and F2 alike.

The second method (``trim_step_against_the_lsb_current_over_input_gm`` in ``tests/crosscheck.rs``, deck ``tests/cases/second/trim_step.sp``) runs the offset servo on the schematic at each corner at code 0 and code 1, and reads the current of MT0 and gm of M1 at code 1. The step must be positive and within 10% of I(MT0) / gm1. At tt the trim bench, read by ``spar trim``, must give the same first step within 0.1%. A sink on the wrong fold node gives a negative step, and a step twice too large or too small for its current misses by far more than 10%. Run with ``cargo test --release --test crosscheck trim_step -- --ignored --nocapture`` on the views of commit 263019a:

=======  ==========  ==========  ===========  =============
Corner   Step (mV)   I(MT0)/gm1  I(MT0) (uA)  gm1 (uS)
=======  ==========  ==========  ===========  =============
tt       1.3144      1.3055      0.9530       730.0
ss_hot   1.5490      1.5396      0.9013       585.4
ff_cold  1.2116      1.2013      1.0219       850.7
=======  ==========  ==========  ===========  =============

The step lies 0.6% to 0.9% above the estimate at every corner. The steps on the schematic equal the first steps of the extracted OTA in the table of codes to four digits.

The ``offset`` bench also trims each sample after measuring it. It applies one LSB towards zero (code 9 for a positive offset, code 1 for a negative one), takes that step as the LSB, applies the nearest magnitude of at most 7, and prints ``trimmed_mv``. The stretch row ``trimmed_offset`` asks for mean plus and minus three sigma within 1 mV. In the sign-off run on commit 263019a every trimmed sample lies within 0.76 mV of zero, but the sample sigma is 0.389 mV at tt, 0.446 mV at ss_hot and 0.368 mV at ff_cold, so the row reads -1.289 mV to 1.390 mV at worst (ss_hot) and is missed. Rounding to the nearest step alone leaves a sigma of the step over the square root of 12, 0.38 mV at tt and 0.45 mV at ss_hot, and the step cannot be made smaller without losing the 6 mV of full scale at ff_cold, where the step is least. The row stands on the pending list with its figures.

Before and after the DAC
~~~~~~~~~~~~~~~~~~~~~~~~

The binding rows and the project's own open-loop rows were measured on the extracted OTA before the DAC, in a sign-off run on commit 370dc38 with the present locked limits, and after it, in the sign-off run of ``.ci/run`` on commit 263019a, with TRIM on VSS.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 8

   * - Row
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
     - Largest change
     - Unit
   * - dc_gain
     - 85.04
     - 85.04
     - 84.04
     - 84.04
     - 84.99
     - 84.99
     - +0.00%
     - dB
   * - ugf
     - 10.137
     - 10.136
     - 8.175
     - 8.173
     - 11.741
     - 11.739
     - -0.02%
     - MHz
   * - phase_margin
     - 73.22
     - 73.19
     - 73.75
     - 73.72
     - 72.77
     - 72.75
     - -0.04%
     - deg
   * - slew_rate rising
     - 10.019
     - 10.016
     - 9.801
     - 9.799
     - 10.203
     - 10.200
     - -0.03%
     - V/us
   * - slew_rate falling
     - 9.155
     - 9.152
     - 9.135
     - 9.132
     - 9.184
     - 9.182
     - -0.03%
     - V/us
   * - offset, mean - 3 sigma
     - -3.16
     - -2.84
     - -3.15
     - -2.83
     - -3.17
     - -2.84
     - +10.43%
     - mV
   * - offset, mean + 3 sigma
     - 3.55
     - 3.22
     - 3.55
     - 3.23
     - 3.57
     - 3.23
     - -9.45%
     - mV
   * - supply_current
     - 288.3
     - 290.0
     - 282.9
     - 284.5
     - 295.7
     - 297.5
     - +0.61%
     - uA
   * - openloop_gain_cm_low
     - 84.90
     - 84.90
     - 83.98
     - 83.98
     - 84.78
     - 84.78
     - +0.00%
     - dB
   * - openloop_gain_cm_high
     - 84.97
     - 84.97
     - 83.95
     - 83.95
     - 84.95
     - 84.95
     - +0.00%
     - dB
   * - tail_headroom_cm_low
     - 0.2431
     - 0.2431
     - 0.2157
     - 0.2157
     - 0.2816
     - 0.2816
     - +0.00%
     - V
   * - tail_headroom_cm_high
     - 1.4723
     - 1.4723
     - 1.1782
     - 1.1782
     - 1.7804
     - 1.7804
     - +0.00%
     - V

Every figure but the offset moves by less than 1%. The DC rows are equal to the digits shown, because with TRIM on VSS no current flows through the DAC's switches. The unity-gain frequency, the phase margin and the slew fall by 0.02% to 0.04% from the drain capacitance of one sign switch and the Metal2 and Metal3 of the DAC's wires on each fold node. The supply current rises by 1.7 uA to 1.8 uA, the DAC's reference branch.

The offset figures narrow by about 10%. This is sampling, not the DAC. The new devices change the random values that every fixed seed gives, so each sample is another draw (sample 1 at tt is 0.921 mV before and 1.890 mV after). The sample mean is 0.195 mV before and 0.192 mV after at tt, and the sample sigma 1.120 mV and 1.010 mV. A 40-sample sigma carries a standard error of about 11%, so the change lies within one standard error, and the hand sum of 1.298 mV (Offset budget) stays above both.

Cells
-----

Every device of the OTA is drawn in a cell of its own, and every cell passes DRC with the kit's deck, LVS with Magic and Netgen, extraction, the LEF check and ``spar check``. Area and wiring capacitance are those of ``signoff run signoff/ota.toml`` on commit df6955c, and for ``ota_trim_dac`` and ``ota`` those of the sign-off run of ``.ci/run`` on commit 263019a, where the other cells read the same. The wiring capacitance is the figure ``wiring_fF`` that the sign-off's extraction prints for each cell.

==================  ====================================================  ==========  ============
Cell                Devices                                               Area (um2)  Wiring (fF)
==================  ====================================================  ==========  ============
``ota_pair``        M1, M2                                                475.52      49.9
``ota_fold``        M4, M5, and the fold cascodes M6, M7 in a second row  8252.88     623.7
``ota_tail``        M3, MB1, MB2                                          1534.86     190.7
``ota_mirror``      M8 to M11, and R2                                     5609.88     464.1
``ota_bias``        M12 to M15, and R1                                    1609.15     84.4
``ota_trim_dac``    the trim DAC                                          986.65      64.2
``ota``             the six cells and the wires between them              35027.33    1521.0
==================  ====================================================  ==========  ============

The current ratios of ``ota_tail`` at tt, with the drains of M3 and MB2 held at the diode's gate, are 10.000 and 1.250, the unit counts exactly (``tail_ratios_against_unit_counts``). The resistance of R1 and R2 from a DC run of the cells' views at tt is 40017.9 Ohm and 7062.0 Ohm, equal to the hand figure from the kit's sheet and head resistance (``resistors_against_sheet_and_heads``).

Layout
------

The whole OTA is one flat cell, ``ota``, 315.96 um by 110.86 um, 35027 um2 against the stretch limit of 40000 um2 (28686 um2 before the trim DAC). It holds the six cells exactly as each is signed off alone, with their nets renamed to the OTA's, and the wires between them. The picture is drawn from the built GDS by ``make picture`` (``scripts/render_layout.py``).

.. image:: ota_layout.png
   :width: 100%

==================  =====================================================================================
Cell                Place
==================  =====================================================================================
``ota_mirror``      top, turned over so that its cascode row faces the fold cascodes, centred on the axis
``ota_fold``        middle, the full width of the OTA
``ota_bias``        below the fold at the left, R1's p+ ring 2 um from the pair's ring
``ota_pair``        below the fold, centred on the axis
``ota_trim_dac``    between the tail and the pair, its sinks and switches centred on the axis and its feed to the right
``ota_tail``        bottom, centred on the axis
==================  =====================================================================================

The rows of the pair, the tail, the DAC, the fold and the mirror share one vertical axis, the centre of the fold sources' gate bar. The order follows the signal: the fold cascodes' drains go up into the mirror, the fold nodes down into the pair, and the pair's tail down into the tail source, so each of these wires crosses only the 3 um between two cells and the part of each cell that it lands in. Cells stand 3 um apart, outline to outline, where an outline takes in a cell's NWell. The trim DAC stands between the tail and the pair, so that its wires to the fold nodes rise to the pair's drain straps at the same offsets as the pair's wires to the fold, and its four TRIM wires reach the bottom edge past the tail between the input wires. The tail node's wires pass over the DAC, 10 um either side of the axis, clear of its Metal3, which lies within 5.3 um of the axis and beyond 14.5 um.

Every wire between the cells is Metal3 along y, with stacked vias onto the cells' straps and bars. Each pair of differential wires is one shape and its mirror image about the axis, with the same vias.

==========  ===============  ============  ===========  ======================================================
Wires       From the axis    Length (um)   Vias         Lands on
==========  ===============  ============  ===========  ======================================================
F1, F2      14 um each side  30.065        Via2, Via2   the pair's drain strap and the fold source's drain strap
NG, OUT     8.07 um          11.93         Via2, Via2   the fold cascode's drain strap, and the cascode gate bar (NG, through Via1) or the OUT strap above an OUT drain and its Via1
T           10 um            32.665        Via2, Via2   the pair's source strap and M3's drain strap
F1, F2      14 um each side  15.030        Via2, Via2   the DAC's sign switch drain strap, run out in Metal2, and the pair's drain strap
==========  ===============  ============  ===========  ======================================================

Inside the cells the same holds for the fold nodes between the fold sources and the fold cascodes (2 um either side of the axis), the mirror's drains C1 and C2 between the mirror and its cascodes (3 um), and the bias branch's PXA and PXB (1.5 um). Each such pair is drawn over one span of Metal3 by ``layout::route::matched_pair``, the routine that draws the pairs between the cells.

A wire is as wide as its largest current at 1 mA/um, with one via for each 0.2 mA, half the maximum current density of the process specification for Metal2 to Metal5 and for a via. The largest currents are those of the sizing: the tail's 100 uA on T, F1 and F2, because the pair can steer all of it to one side, the fold source's 125 uA on NG and OUT, which a cascode carries alone while its side of the pair is off, 12.5 uA on PB1 and PB2, and 10 uA on IBIAS. Every one of these wires is therefore 0.3 um wide with one via. VDD and VSS are sized for the specification's 400 uA, which needs 0.4 um and two vias, and are drawn 2 um wide to keep their drop near 1 mV.

Every NMOS stands in a p+ ring on VSS and every PMOS in an n-well ring on VDD, each from its own cell. The rings of the pair and of R1 are joined to the tail's ring in Metal1, the mirror's ring reaches the bottom edge over a Metal3 trunk 2 um wide, which lands on the tail's ring on its way, and VDD enters both vertical sides of the fold's ring through a Metal4 rail over its top, so that each side of the ring carries half of the fold sources' current. VSS is named only at its port, so ``spar check``, which follows metal alone, finds each ring on VSS or VDD only if it is joined in metal (the fault ``pair_ring_unjoined`` below). The farthest N+ diffusion lies 10.684 um from a substrate tie (in the mirror's row) and the farthest P+ diffusion 11.019 um from an n-well tie (in the fold's row), against the 20 um of LU.b and LU.a (``ota_diffusion_lies_within_20_um_of_a_tie``).

=====  ======  ======  ======================================================
Port   Edge    Metal   Wire
=====  ======  ======  ======================================================
VDD    left    Metal3  the pad over the left side of the fold's ring
VSS    bottom  Metal3  the trunk from the mirror's ring
INP    bottom  Metal3  from the pair's upper gate bar, 6 um left of the axis
INN    bottom  Metal3  from the pair's lower gate bar, 6 um right of the axis
IBIAS  bottom  Metal3  from the diode's gate bar, 20 um left of the axis
TRIM0  bottom  Metal3  from ST0's gate bar, 5.09 um left of the axis
TRIM1  bottom  Metal3  from ST1's gate bar, 2.03 um left of the axis
TRIM2  bottom  Metal3  from ST2's gate bar, 1.03 um right of the axis
TRIM3  bottom  Metal3  from MTI's gate bar, 4.09 um right of the axis
OUT    top     Metal3  from the OUT strap, 22 um right of the axis
=====  ======  ======  ======================================================

In the sign-off run of ``.ci/run`` on commit 263019a the cell passes DRC with the kit's deck, LVS against the schematic ``views/spice/ota.spice`` (the cells' dummies are dropped as shorted devices), extraction and the LEF check, and ``spar check`` finds every group, array and ring of the six cells in it, centroids within 0.0 nm. Its extracted wiring capacitance is 1521.0 fF, 1437.0 fF before the DAC (the sign-off run on commit df6955c).

Layout rules
------------

``scripts/rules.py`` measures LU.b and the spacing rules for wide lines on the flattened GDS of a cell, and prints each rule as a figure with its limit, its margin and the place of the worst case. ``make rules`` runs it on every GDS in ``build/gds``, and ``make test`` fails if a cell misses a rule or cannot be measured. A rule with nothing to measure in a cell (no N+ diffusion, no line wide enough, no neighbour within 2 um beyond the limit) is printed as such. Only the drawing datatype of each layer is read.

N+ is Activ outside pSD and NWell, and a substrate tie is the part in pSD and outside NWell of an island of Activ that holds a whole Cont and that no GatPoly crosses, the derivation of ``layout::ties`` (SG13G2 Layout Rules, section 4.2, with neither nSD:block nor PWell drawn). A cell with nSD, nSD:block, PWell or PWell:block over Activ is refused. The figure of LU.b is the largest distance from any point of the N+ region to the nearest tie. It is found by branch and bound over trapezoids of the region, and the search stops when no part left can lie more than 0.5 nm beyond the figure. The verdict is taken on that bound. The kit's KLayout deck takes every pSD Activ in PWell as a tie and, as written, flags only N+ shapes that do not touch the ties grown by 20 um, so it would not flag an N+ strip that starts 1 um from a tie and runs 60 um. The script fails that strip at 61 um. The deck was not run on it.

A line is wide where it remains after the metal is shrunk and grown again by half the width in the rule, so a line of exactly 0.3 um is not wider than 0.3 um. The figure is the least space between the facing edges of a wide line and any shape of the same layer (a notch of the line itself included) where the two edges overlap over more than the run in the rule. TopMetal2 over IND, where TM2.bR does not apply, is refused.

The figures of ``ota`` are those of ``make rules`` in the run of ``.ci/run`` on commit 263019a, with the trim DAC in place.

=======  =========  =====================================  ============  ===================  ==================
Rule     Layer      Applies beside a line                  Limit (um)    ``ota`` (um)         Place (um)
=======  =========  =====================================  ============  ===================  ==================
LU.b     Activ      (farthest N+ from a substrate tie)     <= 20         10.685               (157.980, 99.305)
M1.e     Metal1     wider than 0.3 um, run above 1 um      >= 0.22       0.800                (97.110, 34.340)
Mn.e     Metal2     wider than 0.39 um, run above 1 um     >= 0.24       0.480                (153.390, 22.280)
Mn.e     Metal3     wider than 0.39 um, run above 1 um     >= 0.24       no neighbour
Mn.e     Metal4     wider than 0.39 um, run above 1 um     >= 0.24       no neighbour
Mn.e     Metal5     wider than 0.39 um, run above 1 um     >= 0.24       no Metal5
M1.f     Metal1     wider than 10 um, run above 10 um      >= 0.6        no line wide enough
Mn.f     Metal2..4  wider than 10 um, run above 10 um      >= 0.6        no line wide enough
Mn.f     Metal5     wider than 10 um, run above 10 um      >= 0.6        no Metal5
TM2.bR   TopMetal2  wider than 5 um, run above 50 um       >= 5          no TopMetal2
=======  =========  =====================================  ============  ===================  ==================

Every rule passes on the six cells as well, and LU.b is 4.938 um in ``ota_pair``, 4.215 um in ``ota_tail``, 10.685 um in ``ota_mirror`` and 7.665 um in ``ota_trim_dac``. The least Metal2 space beside a wide line in ``ota`` (0.480 um) is now in the DAC, between the two straps of the bit switch ST0, where it was 0.640 um in the tail before. ``ota_fold`` and ``ota_bias`` hold no N+ diffusion. On Metal3 and Metal4 of ``ota`` the wide lines (the VSS trunk, the VDD rail, the pads over the sides of the fold's ring and via landings of 0.4 um) have no neighbour within 2.24 um over a run above 1 um.

The LU.b figure of every cell is compared with ``layout::ties::tie_reach`` in ``tests/rules_script.rs``, within 2 nm, and both find no N+ diffusion in the same cells. On ``ota`` the script reads 10.685 um on the edge of the mirror's row and ``tie_reach`` 10.684 um at a point 1 nm inside that edge, where its search settles. The cases of ``tests/cases/rules/make_cases.py`` put each rule 5 nm inside and 5 nm past its limit, with lines that are not wide enough or runs that are not long enough beside them, and a hand figure of 17 um from an N+ corner to a tie's corner (15 um across and 8 um up).

Offset budget
-------------

``offset::budget`` refers each contributor to the input through the operating point at tt. The kit's hv mismatch library gives, per instance, a threshold term of 7 mV um (NMOS) and 4.5 mV um (PMOS) and a mobility term of 0.5% um and 0.4% um, each divided by the square root of W L, and absolute width and length terms of 3 nm. A threshold term is multiplied by gm of the device over gm1, and the current terms by Id over gm1. The cascodes are left out because their source degeneration shields the signal current.

========  ==============  ===========  =============
Device    Threshold (mV)  Length (mV)  Mobility (mV)
========  ==============  ===========  =============
M1, M2    0.774           0.208        0.038
M4, M5    0.231           0.274        0.021
M10, M11  0.250           0.085        0.019
========  ==============  ===========  =============

The six devices sum to a sigma of 1.298 mV, and the systematic offset from the follower's operating point is 0.060 mV. The 40 samples of the sign-off give a mean of -0.091 mV and a sigma of 0.974 mV, so the hand sum is 1.33 times the sampled sigma. The 300-sample study in ``studies/offset_mc`` (``make studies``) gives a sigma of 1.285 mV, so the 40 fixed seeds happen to fall about 24% low. Mean plus and minus three sigma from the hand sum is -3.83 mV to 3.95 mV, inside the 6 mV limit. After extraction the 40 samples give a mean of 0.195 mV and a sigma of 1.120 mV, because each finger then draws its own mismatch (Sign-off table), and the hand sum is 1.16 times the sampled sigma.

Faults
------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project, which it then builds and checks. Every item passes without its patch. The figures are those of the sign-off run of ``.ci/run`` on commit 263019a, with the trim DAC in place, except for ``fold_below_tail`` and ``pair_ring_unjoined``. In that run the build of ``fold_below_tail`` failed, because the slope run of the trim sizing did not converge on the patched OTA, and the patch of ``pair_ring_unjoined`` no longer applied to the new joins between the rings. Both were mended (the slope run now shunts every node by 1 TOhm, and the patch leaves out the joins from the pair's ring to the DAC's), and their figures come from ``signoff run --only faults`` on the mended tree with those two entries alone.

======================  ========================================================================  ====================  ============================================================
Fault                   Patch                                                                     Caught by             Figure
======================  ========================================================================  ====================  ============================================================
``half_width_lvs``      the pair's layout draws M1 with 6 of its 12 fingers, the schematic        lvs of ``ota``        XM1 is W = 81.78 um in the schematic and 40.89 um in the layout
                        keeps all 12
``half_width_offset``   M1 has 6 of its 12 fingers in the sizing's netlist and in the layout      spec:offset           every sample between 45.8 mV and 70.8 mV, mean plus three sigma 71.35 mV at ss_hot
``fold_below_tail``     the fold sources are sized at 0.8 times the tail                          spec:slew_rate        rising edge 7.78 V/us at tt and 6.93 V/us at ss_hot
``fold_node_open``      the Metal3 wire of F1 between the pair and the fold is left out           lvs of ``ota``        28 nets in the layout against 27 in the schematic, F1 split
``pair_ring_unjoined``  the Metal1 joins of the pair's ring to the DAC's ring are left out        ``make check``        ``ring pair_ring: ptap on VSS, 0 holes, 0 of 24 devices inside: FAIL``
``ring_gap``            every p+ ring has a gap of 5 nm in its top side                           ``make check``        ``ring pair_ring: ptap on VSS, 0 holes, 0 of 26 devices inside: FAIL``
``missing_dummy``       the pair's row is drawn without its right dummy island                    ``make check``        ``dummies pair row 1 of 1: left 1, right 0 (need 1): FAIL``
``narrow_dummy``        the pair's right dummy island has its Activ at half the finger width      ``make check``        ``dummy sizes pair row 1 of 1: left 1 of 6.815 x 1 um, right 1 of 3.405 x 1 um, fingers 6.815 x 1 um: FAIL``
``pair_gate_moved``     the fourth finger of the pair is drawn 5 nm right of its place            ``make check``        ``placement pair row 1 of 1: 26 gates from 2.21 to 38.73 um, largest asymmetry 5 nm, 0 off the 5 nm grid: FAIL``
``trim_sign_swapped``   STP sinks from F2 and STN from F1, in the schematic and the layout alike  spec:trim_sign        0 of 14 at every corner, and ``signoff run --only lvs`` on a patched copy passes
======================  ========================================================================  ====================  ============================================================

The patched pair of ``half_width_offset`` is unbalanced by a factor of 2 in W/L while the fold and the mirror force equal currents into its halves, so the offset is systematic, 54.9 mV on average over the 40 samples at tt, nine times the limit. ``trim_sign_swapped`` is the design review's case of a DAC whose sign is read the other way. Schematic and layout come from one description, so LVS passes, and only the trim bench sees that every magnitude moves the offset the wrong way. ``fold_below_tail`` is caught on the extracted netlist on the rising edge at tt and at ss_hot, while both edges at ff_cold and every falling edge meet 8 V/us (the largest is 9.02 V/us). The joins that ``pair_ring_unjoined`` leaves out are invisible to LVS, because the substrate joins every p+ ring in Magic's extraction (its lvs item of ``ota`` passed in a copy of commit b4513f5), which is why the fault is caught by ``spar check``.

Not done
--------

* The swing rows are not met at any corner (Sign-off table).
* ``ota`` is signed off on the extraction with capacitance only. The extraction with wire resistance was run once and is not used (Extraction with wire resistance).
* The operating-point check steers the tail at mid-supply only.
* The trim rows are simulated at the nominal point of each corner in the sign-off. Mismatch was simulated once, in 300 samples at ff_cold on the schematic (Offset trim), and not at tt or ss_hot, where the steps are larger.
* No bench of the table runs with a code other than 0. The slew of a trimmed OTA, lower by up to 6.6 uA over the tail's 100 uA on one edge, is not simulated.
* The trim rows are not run at the crossings of the ranges.
* ``scripts/rules.py`` takes the parallel run of each pair of facing edges alone, so a neighbour that steps 5 nm nearer halfway along is taken as two runs of 0.9 um and passes M1.e at 0.21 um (``jogged_neighbour_over_two_short_runs``, ignored in ``cargo test`` as a known miss).
* TM2.bR is not measured on TopMetal2 over IND, which the script refuses.
