==================
daubar datasheet
==================

1. Description
==============

daubar is a 1.878 GHz sustaining oscillator for a film bulk acoustic
resonator (FBAR) on IHP SG13G2. It is intended for a gas-monitoring chip that
reads the resonator as a mass sensor and reports mass as a frequency shift in
ppm. The main figure is therefore the pull of the oscillation away from the
resonator's series resonance, together with its spread under mismatch and
supply, because any spread that the circuit adds is read as mass.

A current-reuse complementary cross-coupled pair places a negative
resistance across the resonator. Each side is an inverter of NMOS and PMOS
units whose drains reach the resonator pin through rppd drain resistors. The
cross-coupling is AC-coupled through MIM capacitors, and gate bias resistors
return both gates to the common-mode node VM, which sense resistors hold at
the mean of the two pins. The pair runs from its own supply VDDI, which a
regulator in the header sets so that a replica inverter draws a current taken
from a constant-gm reference. The pair's current, and with it its
transconductance and swing, therefore holds over corners and supply. The
range pin raises the reference current in the high range. Each resonator pin
drives one buffer of two AC-coupled resistive-feedback inverters, which
delivers a rail-to-rail clock into a 50 fF counter load. A tuning bank of
AC-coupled MOS varactors across the resonator pins lowers the frequency in
binary steps of about 90 ppm as its three-bit code rises.

The blocks are connected as shown below. The pair, the range bank, the
tuning bank and both buffers form the drawn core cell, and the bias block
and the header are drawn as leaf cells of their own.

::

   VDD --+------------------------+------------------------------+
         |                        |                              |
    [bias: constant-gm,      [header: PD switch, pass PMOS,  [header: PD switch]
     start-up, PD]            replica, error amplifier]          | VDDB
       |        | BIAS_P -------------^      | VDDI              |
       | REF_LEG                    +--------+----------+   +----+-----+
    +--+---------------------+      | pair: inverters,  |   | buffer P |--> CLK_P (50 fF)
    | range bank: switched   |      | Rs, Cc, Rb, sense,|   +----^-----+
    | rppd leg, RANGE decode |      | VM                |        |
    +------------------------+      +--+------------+---+        |
                                       | RES_P      | RES_N -----+--- resonator (bench MBVD)
        drawn core: pair, range        |            |       +----v-----+
        bank, tuning bank and          +------------+-------| buffer N |--> CLK_N (50 fF)
        both buffers                   |            |       +----------+
                                    +--+------------+--+
                   TUNE0..TUNE2 --->| tuning bank: MIM |
                                    | onto MOS varact- |
                                    | ors, bit invert. |
                                    +------------------+

2. Pins
=======

The pins of the top-level cell daubar are listed in the table below.

.. list-table:: Pins
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Supply and ground.
   * - pd
     - input
     - Power-down, active high. Static.
   * - range
     - input
     - High range when high. Low range when low, which lowers the set
       current for duty-cycled sampling. At typical the core current at
       rest is 0.544 of the high range's, and the supply current while
       oscillating is 1.45 mA against 1.91 mA (rows range_ratio, idd_low
       and idd_high, section 4). At the slow corners both ranges draw about
       the same current. Static.
   * - tune0, tune1, tune2
     - input
     - Tuning code, tune0 the least significant bit. A high bit adds
       capacitance across the resonator and lowers the frequency. Static.
   * - res_p, res_n
     - analog
     - Resonator terminals. The resonator is placed outside the IP.
   * - clk_p, clk_n
     - output
     - Buffered rail-to-rail clocks, each into a 50 fF counter load.

3. Operating conditions
=======================

The IP is specified over the conditions in the next table.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Minimum
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.32 V
   * - Temperature
     - -40 degC
     - 105 degC
   * - Load on clk_p and clk_n
     - 50 fF
     - 50 fF

Every characteristic is simulated at the five corners below. Each extreme of
process and temperature is paired with the passives that hurt it most. The
weakest pair with the lowest Rb Cc limits start-up, and the strongest pair
with the highest Rb Cc limits latch and swing.

.. list-table:: Corners
   :header-rows: 1
   :widths: 28 14 14 18 26

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, MIM and HBT models
   * - typical
     - tt
     - 1.20 V
     - 27 degC
     - typical
   * - slow_cold_low_rc
     - ss
     - 1.08 V
     - -40 degC
     - bcs
   * - slow_hot_low_rc
     - ss
     - 1.08 V
     - 105 degC
     - bcs
   * - fast_hot_high_rc
     - ff
     - 1.32 V
     - 105 degC
     - wcs
   * - fast_cold_high_rc
     - ff
     - 1.32 V
     - -40 degC
     - wcs

The testbenches use the bench resonator of the next table, a modified
Butterworth-Van Dyke (MBVD) model.

.. list-table:: Bench resonator
   :header-rows: 1
   :widths: 50 25 25

   * - Element
     - Symbol
     - Value
   * - Static capacitance
     - C0
     - 1.0 pF
   * - Series resistance of C0
     - R0
     - 0.5 ohm
   * - Motional capacitance
     - Cm
     - 55 fF
   * - Motional inductance
     - Lm
     - 130.6 nH
   * - Motional resistance
     - Rm
     - 1.54 ohm

These values give a series resonance fs of 1.878 GHz, an unloaded Q of
1,000, and a parallel resonance 27,132 ppm above fs. The pair oscillates
between the two.

The clock and duty figures of section 4 hold for this resonator, whose Rm
is 1.54 ohm. A lossier resonator costs the clock first, at
slow_cold_low_rc. With Rm doubled there, the pair keeps oscillating in the
high range, but both clocks stay high and give no edge.

4. Electrical characteristics
=============================

The characteristics below are the rows of the sign-off configuration, each
held at every corner it names. Steady-state figures are taken over the last
100 ns of a transient that starts from a charged motional branch, and the
negative resistance is taken from .ac with the motional branch replaced by a
test current. The mismatch rows use 30 fixed-seed samples at the typical
corner in the high range. No trim is applied, so every figure is taken
before calibration.

.. include:: datasheet_figures.rst

4.4 Plots
---------

The plots below are drawn from the run records of the same sign-off run.
Where they show a corner that a row does not judge, the figure is measured
by the bench's own measurement and is given for information.

.. figure:: steady_waveform.png
   :alt: Differential resonator voltage and both clocks over four periods

   Differential resonator voltage (res_p minus res_n) and both clocks over
   four periods at the typical corner in the high range, from the steady
   bench of the |run| (|source|).

.. figure:: pull_corners.png
   :alt: Pull at the five corners in both ranges

   Pull of the steady bench at the five corners in both ranges, with the
   limits of the row pull_typical, which apply at the typical corner. From
   the |run| (|source|).

.. figure:: pull_histogram.png
   :alt: Pull of each mismatch sample

   Pull of each sample of the mismatch run at the typical corner in the high
   range, with the mean and the sigma of the samples. From the |run|
   (|source|).

.. figure:: pull_supply.png
   :alt: Pull against supply at the typical corner

   Pull against supply at the typical corner in both ranges, on an ideal
   supply. The end points come from the push bench and the middle point
   from the steady bench at the corner's own supply. From the |run|
   (|source|).

.. figure:: negres_frequency.png
   :alt: Negative resistance seen by the motional branch against frequency

   Series negative resistance seen by the motional branch against frequency
   at the five corners, with the limit of each range. A dot marks the
   oscillation point, where the reactance of the motional branch and the
   load together is zero. From the negres bench of the |run| (|source|).

5. Tuning bank
==============

The tuning bank holds seven varactor units in three binary-weighted groups,
one unit for tune0, two for tune1 and four for tune2. For each bit and each
resonator pin a MIM capacitor couples the pin onto a gate node, which an
rhigh resistor of about 200 kohm holds at 0.8 VDDI from a decoupled divider.
The bit's lv NMOS varactors have their gates on that node and their sources
and drains on the bit's control node, which one inverter on VDDI drives. A
high bit pulls the control node to VSS, so its varactors sit about 0.85 V
into inversion and keep their oxide capacitance over the whole swing, and
code 7 is the heaviest load and the lowest frequency. With a bit low the
channel sits at VDDI, 0.2 V above the gate, and only the depletion and
overlap capacitance remain. The coupling ratio of about 0.6 keeps an on
varactor's gate within about 1.1 V of its channel. The charge returns to
VSS and to the bias node, never to VDDI through a PMOS.

An untrimmed part runs at code 4, mid-scale, and every characteristic of
section 4 is taken there. The rows tune_range, tune_step_min, tune_step_max
and negres_code7 come from the tune bench, which runs the negres method at
all eight codes in one .ac run at every corner. The tune_steady bench runs,
at code 0 and at code 7, an .ac run with the motional branch opened and then
a steady run of the same circuit, at typical and slow_cold_low_rc in both
ranges. It gives the range in large signal and its ratio to the .ac range,
the duty cycle at both codes, the largest gate-to-channel voltage of an on
varactor and the supply current at 2 f0.

The next table gives the bank's main figures at typical. They come from the
|run| (|source|).

.. list-table:: Tuning bank at typical
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Low range
     - High range
   * - Mean step, .ac
     - 89.0 ppm
     - 88.9 ppm
   * - Range from code 0 to code 7, .ac
     - 623 ppm
     - 622 ppm
   * - Range from code 0 to code 7, steady runs
     - 626 ppm
     - 639 ppm
   * - Steady range over .ac range
     - 1.005
     - 1.026
   * - Duty cycle at code 0 and code 7
     - 49.4 % and 49.3 %
     - 49.3 % and 49.3 %
   * - Largest gate-to-channel voltage, code 7
     - 0.96 V
     - 1.10 V
   * - Supply current at 2 f0 at code 0 and code 7
     - 0.082 mA and 0.079 mA
     - 0.131 mA and 0.127 mA

The steps are 0.89 to 1.18 of the mean step at every corner, because each
gate resistor's own capacitance and the gate tracks' wiring weigh more on
the smaller bits. At slow_cold_low_rc the duty cycle reads 48.7 % at code 0
and 50.2 % at code 7 in the low range, and 46.7 % and 47.4 % in the high
range (tune_steady bench of the |run|). The bank stays linear there (range
ratio 1.005 and 1.006). The buffer does not saturate at that corner, so
under mismatch its duty cycle spreads outside 45 to 55 % (section 10). The
gate network's loss is at most 0.056 ohm in series with the motional branch and
its noise at most 1.9 percent of the pair's (design review, section 8.1).

.. figure:: tune_codes.png
   :alt: Small-signal pull against tune code at the five corners

   Small-signal pull against tune code at the five corners in both ranges,
   from the tune bench of the |run| (|source|).

6. Reference channel
====================

A gas sensor reads mass as the difference between a sensing channel S, whose
resonator carries the film, and a reference channel R with an uncoated
resonator of the same kind. Temperature, supply and the circuit's own pull
move both channels alike and cancel in the difference. The two-channel cell
daubar_dual holds two whole channels, each with its own bias block, header,
regulated VDDI and drawn core. Only VDD, VSS, PD and RANGE are shared. The
two cores are drawn as one cell, daubar_dual_core (section 9).

The pins of daubar_dual are listed in the next table. Each channel's pins
do what the pins of the same name do on daubar (section 2).

.. list-table:: Pins of the two-channel cell
   :header-rows: 1
   :widths: 30 14 56

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Supply and ground of both channels.
   * - pd, range
     - input
     - Power-down and range of both channels.
   * - tune_s0 to tune_s2
     - input
     - Tuning code of S, default 4.
   * - tune_r0 to tune_r2
     - input
     - Tuning code of R, default 3.
   * - res_sp, res_sn
     - analog
     - Sensing resonator terminals.
   * - res_rp, res_rn
     - analog
     - Reference resonator terminals.
   * - clk_sp, clk_sn, clk_rp, clk_rn
     - output
     - Buffered clocks of S and R, each into a 50 fF counter load.

R runs one code below S by default, so it starts about 90 ppm above S and
the two move further apart as the film loads the sensing resonator. The
channels then never cross, which keeps them out of each other's lock range.

6.1 Coupling
------------

Two oscillators one step apart on one die pull each other through the
shared supply and ground and lock below their combined lock range
K_S + K_R. The coupling bench runs both channels through a package model of
1.5 nH and 0.3 ohm in each of VDD and VSS, with the sensing resonator's Rm
doubled as by a loaded film and the reference resonator's fs about
5,000 ppm higher, so the two beat near 9.8 MHz. Each channel's pull by the
other shows as phase modulation at the beat. A sine at the beat and one at
twice the beat are fitted, with a cubic for the slow settling, to the
residuals of the channel's rising zero crossings over the last two beat
periods of a 320 ns run. The fitted timing amplitude A at each harmonic n
gives a phase deviation 2 pi f A, and its sum times n fb is that channel's
one-sided lock range K. The same deck then runs with the package shorted,
so that each channel's pins sit on an ideal supply and ground. What that
floor run reads is the error of the method, which must lie at least 20 dB
below the coupled figure.

The crossings are those of the resonator pins, not of the clocks. At
slow_cold_low_rc, with the sensing Rm doubled, the sensing channel's clocks
fail in the high range (section 3), while the lock range is still read from
the resonator.

The coupling rows run at typical in both ranges and at slow_cold_low_rc,
where the supply transfer at 2 f0 is largest. The supply bench gives that
transfer at every corner in .ac, from a 0.2 mA current at 2 f0 drawn by one
channel through the package model to the ripple between the other
channel's VDDI and VSS. 0.2 mA is at least the largest 2 f0 supply current
of one channel, 0.187 mA at code 0 at slow_cold_low_rc in the high range
(tune_steady bench of the |run|). A MIM
capacitor of 3.8 pF from VDD to VSS in each header keeps that current on the
die.

.. include:: datasheet_dual.rst

At typical the channels lock below 0.36 ppm in the low range and 0.49 ppm
in the high range. The floor runs read 19.7 and 26.9 dB lower, so in the
low range the floor misses its 20 dB by 0.3 dB and the 0.36 ppm stands as a
bound (section 10). At slow_cold_low_rc, where the pass device is fully on
and VDDI follows the rails, the lock range is 2.01 and 3.64 ppm, under the
9 ppm limit but above the aim of 1 ppm; in the CI run of commit eb5f0b4 the
terms at twice the beat carried most of it there, which is the other
channel's 2 f0 supply current mixed down by the pair. The 2 f0 ripple is at
most 0.59 mV, at that corner in the high range. These figures come from the
two-channel configuration of the |run|, on the extracted dual cell, headers
and bias blocks.

.. figure:: coupling_residuals.png
   :alt: Zero-crossing residuals of each channel with the fitted beat

   Timing residuals of each channel's rising zero crossings over the last
   two beat periods of the coupling run at typical in the low range, with
   the fitted terms at the beat and twice the beat. From the |run|
   (|dual_source|).

6.2 Differential figures
------------------------

The channels share no device, so their mismatch is independent, and the
sigma of the difference is sqrt(2) times the single channel's pull_sigma.
With the pull_sigma of 4.6 ppm over 30 samples at typical in the high range
(|run|, extracted core, header and bias block), the difference has a sigma
of 6.5 ppm. No two-channel .ac mismatch row is kept, because the
small-signal pull follows each channel's own Gside and would read several
times the oscillating spread.

The systematic offset between the drawn cores comes from one .ac run of the
extracted dual cell at typical with both channels at code 4 (row
offset_same). The offset of R at code 3 from S at code 4 (rows
offset_step_low and offset_step_high) is held within 20 percent of its
typical figure at every corner. The two-channel supply current is twice the
single channel's, 3.81 mA in the high range and 2.91 mA in the low range
at typical and 1.2 V (idd_high and idd_low of the same run). The
specification's supply-current rows bind one channel.

7. Start-up and power-down
==========================

When PD is released, the constant-gm reference starts through its own
start-up device, and the error amplifier of the header drives the pass
device until the replica draws its set current. VDDI and the core current
then settle, and the row start gives the time from PD release until both
stay within 10 percent of their settled values. At the slow corners the
replica cannot draw its set current, so the amplifier rails and the pass
device is fully on.

The oscillation grows from the small-signal negative resistance of the pair
(rows negres_low and negres_high). The rows no_latch, start_growth and
rest_on_resonator are taken from rest with the motional branch uncharged and
a small differential kick, and show that the envelope grows at the
resonator's frequency rather than the pair latching across C0. The latch is
prevented by placing the coupling corner 1/(Rb Cc) above the pair's
regeneration rate, and the row latch_margin gives the gain margin of the
cross-coupled loop with the motional branch removed.

When PD is asserted, the reference and the error amplifier are turned off,
the pass device's gate is pulled to vdd, the power-down switch in series with
the pass device and the buffer header opens, and both clocks are pulled low.
The series switch is kept because a wide pass device with its gate at vdd
still leaks at fast silicon and 105 degC. The row idd_powerdown is taken
with PD held high from power-up.

8. Model
========

The Python model (model/, numpy and scipy) gives the pull, the swing and a
phase-noise estimate from block-level figures of the pair. The motional
branch Zm = Rm + j w Lm + 1/(j w Cm) sees the load Zload, which is R0 and C0
in parallel with the circuit's differential admittance::

    Yc = (Y_P + Y_N - Gside_P H_P - Gside_N H_N) / 4 + Ypins,

where Y_P and Y_N hold each output node's conductance and capacitance and
the other side's Cc branch, H = j w Cc / (j w Cc + 1/Rb + j w Cg) is the
complex coupling transfer into each gate, Gside is each inverter's
short-circuit transadmittance with its phase, and Ypins is the coupling
straight between the pins. The oscillation point is where
Im[Zm + Zload] = 0, and the negative resistance is -Re[Zload] there.

The figures come from ngspice runs of the whole IP at the corner, with the
extracted core: four .ac copies, each driving one pin or one gate with VM,
VDDI and VDDB held at AC ground as they are in differential operation, give
the two-port and the gate admittances at 1.92 GHz. A short transient drives
both pins in antiphase at six amplitudes, and the fundamental of the pin
current gives the describing function of the current-limited pair as a
complex scale on Gside. The model solves for the amplitude and frequency at
which Zm + Zload = 0, which gives the pull at the large-signal balance and
the swing. The phase noise is the Leeson estimate::

    L(df) = 10 log[(2 F k T / Ps) (1 + (f0 / (2 QL df))^2)],

with Ps = Vpk^2 / (2 Rtot), Rtot the total loss resistance at the pins
(resonator and circuit), QL from the slope of the total susceptance, and F
the circuit's noise current across the pins from .noise plus the
resonator's own, over that of Rtot alone. ngspice has no periodic noise
analysis, so the figure is an estimate from .noise at the operating point.
The model bench compares the model's pull with one steady run of the
transistors at the same corner (row model_pull).

.. include:: datasheet_model.rst

The model takes its figures from the same cells as the transistor runs, so
a slip in a cell moves the model's figures with it. Its planted fault draws
each Cc at half its area. At typical in the low range the model bench then
reads Cc 249 fF, a coupling transfer of 0.393 and 3.04 ohm (signoff sim of
commit 00d36b9 with the patch applied), and the negres bench, a short bench,
catches it at every corner with negres_low (2.55 to 3.24 ohm in the CI
sign-off run of commit 4fc131a).

9. Layout
=========

The channel is drawn as three cells: the core, the bias block and the
header. The wires between them keep estimated wire loads in the sign-off
until the channel is drawn as one cell. Each cell is drawn from the kit's
nmos, pmos, rppd, rhigh and cmim PCells by a short KLayout script, over a
module of thin wrappers round those PCells (layout/prims.py).

The core cell contains the pair, the range bank, the tuning bank and both
buffers. The inverters of the two sides are placed in common-centroid arrays
with dummies, the coupling capacitors as a matched pair, and the gate bias
and sense resistors interleaved. The buffer is drawn once as a sub-cell and
placed twice in mirror, so both resonator pins see the same load. The
tuning bank is a sub-cell below the core-wide lines: one row of fourteen
varactors in centroid order, three gate tracks on each side of the row, the
six coupling capacitors mirrored about the bank's centre below it, the
rhigh gate resistors between them and the row, and the bias divider with
its decoupling capacitor beside the capacitors. The resonator stays outside
the core.

The header draws the pass device and the power-down switches as finger
arrays of 15 um fingers with their gates strapped from both ends, the
replica inverter and its rppd in the pair's orientation, the error
amplifier's mirror pair interdigitated, and the VDD, VDDI and VDDB
decoupling capacitors under their own supply lines, each with its own
return to the VSS rail. The bias block draws the constant-gm pair as one
unit finger against eight of the same width, interdigitated with dummies
at both ends, its PMOS mirror likewise, the reference resistor as six rppd
legs of Rb's width and orientation, and the start-up devices apart from the
matched rows.

The figures of the drawn cells in the next table come from the |run| (the
core, header and bias configurations).

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 31 23 23 23

   * - Item
     - Core
     - Header
     - Bias block
   * - Area
     - 21,248 um2
     - 13,035 um2
     - 1,096 um2
   * - KLayout DRC
     - no violation
     - no violation
     - no violation
   * - netgen LVS
     - 118 devices and 13 ports match
     - 23 devices and 6 ports match
     - 20 devices and 5 ports match
   * - Extracted wiring capacitance
     - 457 fF
     - 239 fF
     - 56 fF

Extraction makes every finger a device, so the header extracts 66 devices
and the bias block 31, against 23 and 20 in their schematics. An extracted
steady run at typical took about 30 percent longer once the header was
listed with its layout, and no measurably longer for the bias block
(failure log, entries 33 and 34).

.. figure:: core_layout.png
   :alt: Drawn core cell

   The drawn core cell, with the pair in the centre, one buffer on each
   side and the tuning bank along the bottom, its coupling capacitors and
   gate resistors lowest, drawn by ``make layout-png`` from the layout of
   commit 1b9142f.

.. figure:: header_layout.png
   :alt: Drawn header cell

   The drawn header, with the pass device and switches on the left, the
   replica and error amplifier below them and the decoupling capacitors to
   the right, drawn by ``make layout-png`` from the layout of commit
   1b9142f.

.. figure:: bias_layout.png
   :alt: Drawn bias block

   The drawn bias block, with the reference resistor's legs on the left,
   the matched rows with their dummies in the middle and the start-up group
   to the right, drawn by ``make layout-png`` from the layout of commit
   1b9142f.

The two-channel cell daubar_dual_core places two instances of the drawn core
in the same orientation, S below R, so that a gradient or an orientation
effect falls on both alike. A grounded ptap guard 2 um wide runs between
them, under a wall of every metal from Metal1 to TopMetal1 stitched to it
every 10 um, and each core sits 5 um from the guard. The wall ends the field
lines between the reference core's tuning bank and the sensing core's pair.
Each channel's clock outputs leave on Metal4 towards the side edges, away
from the other channel's resonator pins. Each channel's bias block and
header are the drawn leaf cells, joined to the dual cell with estimated
wire loads. The figures of the dual cell in the next table come from the
two-channel configuration of the |run|.

.. list-table:: Drawn two-channel cell
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Figure
   * - Area
     - 44,932 um2
   * - KLayout DRC
     - no violation
   * - netgen LVS
     - 236 devices and 25 ports match
   * - Extracted wiring capacitance
     - 938 fF
   * - Capacitance between the channels' nets
     - none in the extraction of commit eb5f0b4; not read from this run's

Without the wall, with the cores 1 um from the guard, the extraction held
0.34 fF between the channels, which set most of the lock range at typical
(failure log, entry 29). The planted fault of the cell joins the two
channels' VDDI nets with a strap, which LVS catches as the ports vddi_s and
vddi_r shorted.

.. figure:: dual_layout.png
   :alt: Drawn two-channel cell

   The drawn two-channel cell, S below and R above the guard and its wall,
   drawn by ``make layout-png`` from the layout of commit 1b9142f.

10. Open items
==============

The items below stand on the sign-off's pending list, each with its reason.
No release is cut while one of them stands.

.. list-table:: Open items
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - CI time
     - The |run| took 58 minutes on 8 cores, over the budget of 45 minutes.
       From the run folders' file dates, the 40 steady runs of the single
       channel, the mismatch samples among them, took 16,774 s in all and
       the two coupling runs at typical 2,320 and 2,306 s each.
   * - duty cycle at slow_cold_low_rc under mismatch
     - The nominal duty cycle holds at that corner, but the buffer does not
       saturate there, so its crossing follows mismatch. Six mismatch
       samples in the high range read 35.5 to 64.9 percent, five of them
       outside 45 to 55 percent, and one clock swings only 86.9 percent of
       vdd (steady bench, signoff sim of commit 1840fc5, whose circuit is
       the current one). The row duty_mismatch is specified at typical only,
       where it holds.
   * - lock-range floor
     - In the low range at typical the floor run lies 19.7 dB below the lock
       range, against 20 dB, so the 0.36 ppm stands as a bound (section 6.1).
   * - pushing with the bank
     - 11.9 ppm in the low range at typical, on an ideal supply, against the
       bank's budget of 11 ppm. The bank adds at most 0.5 ppm of it.
   * - header devices
     - The drawn header extracts 43 devices more than its schematic, against
       about 30 planned, because wider fingers lose current in the kit's
       model.
   * - tool notes
     - The tool notes outside the project still say that the bias block stays
       a schematic.
