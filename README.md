# daubar

daubar is a 1.878 GHz sustaining oscillator for a film bulk acoustic
resonator (FBAR) on IHP SG13G2. It is built for a gas-monitoring chip that
reads the resonator as a mass sensor, so its main figure is the pull of the
oscillation away from the series resonance and how well that pull repeats
under mismatch and supply. A current-reuse complementary cross-coupled pair
places a negative resistance across the resonator, and two buffers turn the
resonator swing into rail-to-rail clocks for a counter.

The pair runs from its own supply VDDI, which a regulator in the header sets
so that a replica of one pair inverter draws a current from a constant-gm
reference. The pair's current, and with it its transconductance and swing,
therefore holds over corners and supply. The range pin switches a leg of the
reference resistor, which raises the set current in the high range. A
tuning bank of binary-weighted MOS varactors across the resonator pins moves
the pull by a three-bit code, about 90 ppm a step, so that a reference
channel can be set apart from the sensing channel and a part's pull can be
trimmed. Every bench holds the code at 4, mid-scale. The pair, the range
bank, the tuning bank and both buffers are drawn as one core cell, and every
row runs on its extracted netlist. The bias block and the header stay schematic. A
Python model (model/) predicts the pull, the swing and a phase-noise estimate
from block-level figures of the same netlists, and the datasheet is in
doc/datasheet.rst.

## 1. Block diagram

```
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
                 TUNE0..TUNE2 --->| tuning bank: MOS |
                                  | varactors, bit   |
                                  | inverters on VDDI|
                                  +------------------+
```

The blocks are one SPICE subcircuit each, listed in the table below.

| Block | File | Subcircuit | Ports | Drawn |
|---|---|---|---|---|
| pair | cells/pair.spice | daubar_pair | res_p res_n g_p g_n vm vddi vss | in the core |
| range bank | cells/range_bank.spice | daubar_range_bank | ref_leg range vddi vss | in the core |
| tuning bank | cells/tune_bank.spice | daubar_tune_bank | res_p res_n tune0 tune1 tune2 vddi vss | in the core |
| buffer | cells/buffer.spice | daubar_buffer | in out pd vddb vss | twice in the core, in mirror |
| core | cells/core.spice | daubar_core | res_p res_n clk_p clk_n range tune0 tune1 tune2 ref_leg pd vddi vddb vss | yes, layout/core.py |
| bias | cells/bias.spice | daubar_bias | vdd pd ref_leg bias_p vss | no |
| header | cells/header.spice | daubar_header | vdd pd bias_p vddi vddb vss | no |
| top level | cells/daubar.spice | daubar | vdd vss pd range tune0 tune1 tune2 res_p res_n clk_p clk_n | no |

The pins of the top level are given in the next table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | power-down, active high |
| range | input | high range when high, low range (about half the core current) when low |
| tune0, tune1, tune2 | input | tuning code, tune0 the least significant bit; a high bit adds load and lowers the frequency, so code 7 pulls least; static, default 4 in every bench |
| res_p, res_n | analog | resonator terminals |
| clk_p, clk_n | output | buffered clocks, each into 50 fF |

## 2. Results

Every figure below comes from the sign-off run that .ci/run made of commit
4fc131a on a clean clone with an empty HOME on 2026-12-23 (`make test`,
verdict SIGNOFF PASS for both signoff/core.toml and signoff/daubar.toml). In
every row the pair, the range bank and both buffers are the extracted core
(capacitance only), while the bias block and the header are simulated as
schematics; the sign-off table calls such a mixed netlist "schematic" because
two blocks have no layout. The model's rows come from the model, whose
parameters are measured on the same netlists. Where a row covers every
corner, its worst case is given with the corner and range where it occurs.

| Row | Figure | Where | Limit | Status |
|---|---|---|---|---|
| swing | 1,010 mVpp worst settled; 1,415 and 1,686 mVpp at typical | fast_hot_high_rc, low range | at least 400 mVpp | met |
| pull_typical | 22,440 ppm (low range), 22,462 ppm (high range) | typical | 20,000 to 27,132 ppm | met |
| clock | 96.4 % of vdd | slow_cold_low_rc, low range | at least 90 % | met |
| duty | 46.9 % worst; 49.2 % and 49.1 % at typical | slow_hot_low_rc, high range | 45 to 55 % | met |
| no_latch (split_mv) | 16.2 mV | typical, high range | at most 100 mV | met |
| rest_on_resonator | 22,021 to 22,630 ppm | every corner | 0 to 27,132 ppm | met |
| start_growth | 31.8 dB | fast_hot_high_rc, low range | at least 0 dB | met |
| negres_low | 4.55 ohm; 5.17 ohm at typical | fast_hot_high_rc | at least 3.9 ohm | met |
| latch_margin | 1.65 dB | fast_cold_high_rc, high range | at least 0 dB | met |
| loop_stability | 48.5 deg (buffer stage 1) | fast_hot_high_rc, low range | at least 45 deg | met |
| pull_sigma | 5.9 ppm over 30 samples | typical, high range | at most 80 ppm | met |
| duty_mismatch | 47.6 to 50.1 % over 30 samples | typical, high range | 45 to 55 % | met |
| pushing | 10.7 ppm (low range), 1.7 ppm (high range) | typical | at most 200 ppm | met |
| idd_high | 1.88 mA | typical, 1.2 V | at most 3.0 mA | met |
| idd_low | 1.43 mA | typical, 1.2 V | at most 2.2 mA | met |
| idd_powerdown | 1.11 uA | fast_hot_high_rc, high range | at most 2.0 uA | met |
| model_pull | 0.91 % (low range), 0.93 % (high range); model 22,643 and 22,671 ppm against 22,440 and 22,462 ppm | typical | at most 2 % | met |
| phase_noise (stretch) | -129.1 dBc/Hz at 100 kHz, an estimate from .noise (swing 1,685 mVpp, QL 237, F 4.44) | typical, high range | at most -120 dBc/Hz | met |
| negres_high (own row) | 5.36 ohm | slow_hot_low_rc | at least 3.9 ohm | met |
| start (own row) | 14.9 ns | slow_cold_low_rc | at most 20 ns | met |
| range_ratio (own row) | 0.540 (0.614 mA over 1.137 mA) | typical | at most 0.55 | met |
| buffer_quiet (own row) | 0 clock edges | every corner | none | met |
| core: DRC, LVS, negres_low extracted | clean, matched, 4.55 ohm | fast_hot_high_rc | zero errors, match, 3.9 ohm | met |

The drawn core measures 203.0 by 75.8 um (15,393 um2). The three planted
faults are caught: Rb drawn ten times too long fails latch_margin, Cc drawn
at half its area (the model's fault, which moves the model's coupling and
negative resistance) fails negres_low at every corner, and the coupling
capacitors returned to their own sides fail LVS.

The model predicts a differential swing of 1,423 and 1,685 mVpp at typical
against the transistors' 1,415 and 1,685 mVpp. Its loaded Q is 264 and 237
and its loss resistance 799 and 719 ohm, well below the plan's 600 and
1.5 kohm, because the pair's own output nodes load the resonator (design
review, section 6).

The same run gives, at typical, a negative resistance of 5.17 ohm in the low
range and 8.14 ohm in the high range at 1.920 GHz, with Gside 6.40 and
9.16 mS and a coupling lead of 13.4 and 13.1 deg. VDDI settles at 0.941 V in
the low range and 1.059 V in the high range, above the 1.03 V that the plan
budgeted, and moves 13.1 mV and 32.4 mV over the pushing sweep (budget
30 mV), which still leaves 10.7 and 1.7 ppm of pushing. The regulator loop's
phase margin at typical is 72.4 and 66.0 deg at 1.08 and 1.32 V in the low
range, and 128.7 and 67.7 deg in the high range, where the pass device is
near dropout at 1.08 V. The reference's own loop keeps 6.7 dB or more of
small-gain margin at every corner.

Neither output reaches a rail. At every corner the peaks stay 115 to 192 mV
below VDDI and 66 to 117 mV above VSS; the margin to VSS is smallest at
fast_cold_high_rc in the high range (66 mV), where the pair comes closest to
the voltage-limited mode.

The whole CI run, installation included, took 31 minutes (1,862 s) on 8
cores, past the aim of 30 minutes; the CI runs of commits be24567 and
5c470ab, the same design, took 29 and 40 minutes (1,762 and 2,387 s) and gave
the same verdicts and figures, except model_pull in the high range, 0.93
percent after the fix of failure 19. With eight runs at a time, a steady run of
200 ns on the extracted core took 197 to 250 s (median 210 s), over its
budget of 120 s, a rest run of 400 ns 289 to 348 s, a push run 395 to 398 s,
and a model run, which holds one steady run, 236 to 242 s against its budget
of 200 s (times from the run folders' file dates).

## 3. Use

`make` builds the core's layout and runs the steady bench at the typical
corner in both ranges, printing the pull, the differential swing and the
supply current. `make test` runs the unit tests of the bench measurements,
the model and the datasheet generator, and then `signoff run` on each
configuration in signoff/ (core.toml, the drawn core's DRC, LVS and extracted
negres_low, and daubar.toml, every row on the extracted core, the model bench
included). It is the project's test command, and `.ci/run` installs what it
needs and calls it. Both commands first install numpy, scipy and pytest where
Python lacks them. `make layout-png` redraws doc/core_layout.png.

`make datasheet RUN="CI sign-off run of commit abc1234"` redraws the
datasheet's plots and regenerates its figure tables (doc/datasheet_figures.rst
and doc/datasheet_model.rst) from the sign-off run in build/signoff/daubar,
named by RUN; it installs matplotlib where it is missing, and CI does not
need it. The committed plots and tables come from the CI sign-off run of
commit 4fc131a.

The model runs as the model bench of the sign-off (`signoff sim
signoff/daubar.toml model --corner typical --samples 0`), which simulates the
IP's leaf runs (model/decks) and one steady run, then solves the model
(model/oscillator.py).

Every bench drives the tune pins from its parameter `code` (default 4)
through 1 kohm, so a bench can be run at another code with `--at code=N`.
The tune bench runs all eight codes in one .ac run, and the tune_steady
bench runs steady runs at codes 0 and 7.

The crossings outside CI are run with `signoff sim sweeps/crossings.toml
BENCH --corner C`, and their figures are kept in the design review.

## 4. Tools

The project needs the tools below. They are part of the machine image, not
of this repository.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner, checks the drawn core's DRC and LVS, extracts it, holds each figure to the specification's limits and plants the faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Simulation, through signoff, with the kit's OSDI models. |
| KLayout with the kit's PCells | layout/core.py draws the core from the SG13_dev PCells (nmos, pmos, rppd, cmim). |
| IHP SG13G2 kit | Devices sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim, under $PDK_ROOT/ihp-sg13g2. |
| Python 3 with numpy, scipy and pytest | The bench measurements in benches/measure.py, the model in model/ and their tests. matplotlib draws the datasheet's plots. |

## 5. Open items

What is not met or not built yet stands in signoff/pending, one row each
with its reason, and `make test` prints it after the sign-off runs: the
varactor tuning bank and the reference channel, which are later blocks of
the specification, and the CI run's time, 29 to 40 minutes in the last three CI runs against its
aim of 30, with the steady run over its budget.
