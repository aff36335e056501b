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
tuning bank of binary-weighted MOS varactors moves the pull by a three-bit
code, about 90 ppm a step, so that a reference channel can be set apart from
the sensing channel and a part's pull can be trimmed. Each bit couples both
resonator pins through a MIM capacitor onto a gate node held at 0.8 VDDI,
so its varactors stay deep in inversion or in depletion over the whole
swing and the bank is linear. Every bench holds the code at 4, mid-scale.
The pair, the range bank, the tuning bank and both buffers are drawn as one
core cell, and the bias block and the header as leaf cells of their own, so
every row runs on extracted netlists; only the wires between the three
cells keep estimated loads. A Python model (model/) predicts the pull, the swing and a
phase-noise estimate from block-level figures of the same netlists, and the
datasheet is in doc/datasheet.rst.

A gas sensor reads mass as the difference between a sensing channel S and a
reference channel R with an uncoated resonator. The two-channel cell
daubar_dual holds two whole channels, each with its own bias block, header
and VDDI, and shares only VDD, VSS, PD and RANGE. Its two cores are drawn as
one matched cell, daubar_dual_core, in the same orientation with a grounded
guard between them. By default S runs at code 4 and R at code 3, about
90 ppm higher, so the channels move apart as the film loads the sensing
resonator.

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
                 TUNE0..TUNE2 --->| tuning bank: MIM |
                                  | onto MOS varact- |
                                  | ors, bit invert. |
                                  +------------------+
```

The blocks are one SPICE subcircuit each, listed in the table below.

| Block | File | Subcircuit | Ports | Drawn |
|---|---|---|---|---|
| pair | cells/pair.spice | daubar_pair | res_p res_n g_p g_n vm vddi vss | in the core |
| range bank | cells/range_bank.spice | daubar_range_bank | ref_leg range vddi vss | in the core |
| tuning bank | cells/tune_bank.spice | daubar_tune_bank | res_p res_n tune0 tune1 tune2 vddi vss | in the core, layout/tune_bank.py |
| buffer | cells/buffer.spice | daubar_buffer | in out pd vddb vss | twice in the core, in mirror, layout/buffer.py |
| core | cells/core.spice | daubar_core | res_p res_n clk_p clk_n range tune0 tune1 tune2 ref_leg pd vddi vddb vss | yes, layout/core.py |
| bias | cells/bias.spice | daubar_bias | vdd pd ref_leg bias_p vss | yes, layout/bias.py |
| header | cells/header.spice | daubar_header | vdd pd bias_p vddi vddb vss | yes, layout/header.py |
| top level | cells/daubar.spice | daubar | vdd vss pd range tune0 tune1 tune2 res_p res_n clk_p clk_n | no |
| two cores | cells/dual_core.spice | daubar_dual_core | the ports of both cores, each with the suffix _s or _r, and vss | yes, layout/dual.py |
| two channels | cells/daubar_dual.spice | daubar_dual | vdd vss pd range tune_s0 tune_s1 tune_s2 tune_r0 tune_r1 tune_r2 res_sp res_sn res_rp res_rn clk_sp clk_sn clk_rp clk_rn | no |

The pins of the top level are given in the next table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | power-down, active high |
| range | input | high range when high, low range when low, which lowers the set current for duty-cycled sampling. At typical the core current at rest is 0.544 of the high range's, and the supply current while oscillating is 1.45 mA against 1.91 mA (section 2). At the slow corners both ranges draw about the same current. |
| tune0, tune1, tune2 | input | tuning code, tune0 the least significant bit; a high bit adds load and lowers the frequency, so code 7 pulls least; static, default 4 in every bench |
| res_p, res_n | analog | resonator terminals |
| clk_p, clk_n | output | buffered clocks, each into 50 fF |

The two-channel cell has the pins in the next table. Each channel's pins do
what the pins of the same name do on daubar.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss, pd, range | supply, input | shared by both channels |
| tune_s0 to tune_s2 | input | tuning code of S, default 4 |
| tune_r0 to tune_r2 | input | tuning code of R, default 3 |
| res_sp, res_sn, res_rp, res_rn | analog | sensing and reference resonator terminals |
| clk_sp, clk_sn, clk_rp, clk_rn | output | buffered clocks of S and R, each into 50 fF |

## 2. Results

Every figure below comes from the sign-off run that .ci/run made of commit
1b9142f on a clean clone with an empty HOME on 2026-12-25 (`make test`,
verdict SIGNOFF PASS for signoff/core.toml, signoff/header.toml,
signoff/bias.toml and signoff/daubar.toml, SIGNOFF OPEN for
signoff/dual.toml), unless its row names another run. In every row the
core, the header and the bias block are extracted from their layouts
(capacitance only), and only the wires between the three cells keep
estimated loads. Every row holds at the default code 4. The model's rows
come from the model, whose parameters are measured on the same netlists.
Where a row covers every corner, its worst case is given with the corner
and range where it occurs. One row, the two-channel floor margin, is missed
and stands in the pending list (section 5).

| Row | Figure | Where | Limit | Status |
|---|---|---|---|---|
| swing | 990 mVpp worst settled; 1,387 and 1,655 mVpp at typical | fast_hot_high_rc, low range | at least 400 mVpp | met |
| pull_typical | 21,589 and 21,605 ppm | typical | 20,000 to 27,132 ppm | met |
| clock | 97.0 % of vdd | slow_hot_low_rc, low range | at least 90 % | met |
| duty | 47.1 % worst; 49.4 % and 49.3 % at typical | slow_cold_low_rc, high range | 45 to 55 % | met |
| no_latch (split_mv) | 1.80 mV | slow_cold_low_rc, low range | at most 100 mV | met |
| rest_on_resonator | 21,104 to 21,773 ppm | every corner | 0 to 27,132 ppm | met |
| start_growth | 10.6 dB | fast_hot_high_rc, low range | at least 0 dB | met |
| negres_low | 4.23 ohm; 4.76 ohm at typical | fast_hot_high_rc | at least 3.9 ohm | met |
| latch_margin | 1.97 dB | fast_cold_high_rc, high range | at least 0 dB | met |
| loop_stability | 57.9 deg, buffer stage 1, with both resonator pins held at AC ground on an ideal supply | fast_hot_high_rc, both ranges | at least 45 deg | met |
| pull_sigma | 4.6 ppm over 30 samples | typical, high range | at most 80 ppm | met |
| duty_mismatch | 48.0 to 49.8 % over 30 samples | typical, high range | 45 to 55 % | met |
| pushing | 11.9 ppm (low range), 0.5 ppm (high range), on an ideal supply | typical | at most 200 ppm | met |
| idd_high | 1.91 mA | typical, 1.2 V | at most 3.0 mA | met |
| idd_low | 1.45 mA | typical, 1.2 V | at most 2.2 mA | met |
| idd_powerdown | 0.96 uA | fast_hot_high_rc | at most 2.0 uA | met |
| model_pull | 0.93 % (low range), 0.95 % (high range) | typical | at most 2 % | met |
| phase_noise (stretch) | -129.6 dBc/Hz at 100 kHz, an estimate from .noise | typical, high range | at most -120 dBc/Hz | met |
| negres_high (own row) | 4.91 ohm | slow_hot_low_rc | at least 3.9 ohm | met |
| start (own row) | 17.8 ns | slow_cold_low_rc | at most 20 ns | met |
| range_ratio (own row) | 0.544, core current at rest | typical | at most 0.55 | met |
| buffer_quiet (own row) | 0 clock edges | every corner | none | met |
| tune_range (own row) | 584 ppm; 623 and 622 ppm at typical | slow_hot_low_rc, low range | at least 540 ppm | met |
| tune_step_min, tune_step_max (own rows) | 0.886 and 1.184 of the mean step | slow_cold_low_rc and slow_hot_low_rc, low range | 0.5 to 1.5 | met |
| negres_code7 (own row) | 4.13 ohm | fast_hot_high_rc | at least 3.9 ohm | met |
| tune_range_steady (own row) | 605 ppm; 626 and 639 ppm at typical | slow_cold_low_rc, low range | at least 420 ppm | met |
| tune_pull_code0, tune_pull_code7 (own rows) | 21,960 and 21,334 ppm (low range), 21,984 and 21,345 ppm (high range) | typical | 20,000 to 27,132 ppm | met |
| tune_duty_code0 (own row) | 46.7 %; 49.4 % and 49.3 % at typical | slow_cold_low_rc, high range | 45 to 55 % | met |
| tune_duty_code7 (own row) | 47.4 %; 49.3 % and 49.3 % at typical | slow_cold_low_rc, high range | 45 to 55 % | met |
| tune_range_ratio (own row) | 1.005 to 1.026 of the .ac range | typical and slow_cold_low_rc | at least 0.90 | met |
| tune_gate_peak (own row) | 1.10 V | typical, high range | at most 1.32 V | met |
| core: DRC, LVS, negres_low extracted | clean, 118 devices and 13 ports match, 4.23 ohm | fast_hot_high_rc | zero errors, match, 3.9 ohm | met |
| header: DRC, LVS, regulator_stability | clean, 23 devices and 6 ports match, 63.3 deg | fast_cold_high_rc, low range | zero errors, match, 45 deg | met |
| bias: DRC, LVS, start | clean, 20 devices and 5 ports match, 17.8 ns | slow_cold_low_rc | zero errors, match, 20 ns | met |

With the resonator pins loaded by the pair and the resonator, as in use,
the first buffer stage's margin at fast_hot_high_rc is close to the 45 deg
limit of loop_stability. The duty cycle is 47.1 to 50.2 % over the five
corners in both ranges. At slow_cold_low_rc in the low range it is 49.5 %
at code 4, 48.7 % at code 0 and 50.2 % at code 7. Under mismatch at that
corner it spreads outside 45 to 55 %, which the pending list records as
duty-slow-cold-mismatch (section 5). The supply current while oscillating
is 1.17 mA in the low range against 1.24 mA in the high range at
slow_cold_low_rc, and 1.44 against 1.59 mA at slow_hot_low_rc (steady
bench), because the pass device is at or near dropout there in both
ranges.

The two-channel configuration (signoff/dual.toml) holds the rows in the next
table on the extracted dual cell, header and bias block of each channel.
Its figures come from the same CI run.

| Row | Figure | Where | Limit | Status |
|---|---|---|---|---|
| lock_range (own row) | 0.36 ppm (low range, a bound, see lock_range_floor), 0.49 ppm (high range) | typical | at most 9 ppm | met |
| lock_range_worst (own row) | 2.01 ppm (low range), 3.64 ppm (high range) | slow_cold_low_rc | at most 9 ppm | met |
| lock_range_floor (own row) | 19.7 dB (low range), 26.9 dB (high range) | typical | at least 20 dB | missed in the low range, pending |
| ripple_2f0 (own row) | 0.59 mV | slow_cold_low_rc, high range | at most 1.6 mV | met |
| offset_same (own row) | 0.17 ppm (low range), 0.16 ppm (high range) | typical | at most 2 ppm | met |
| offset_step_low (own row) | 98.9 to 109.4 ppm; 104.4 ppm at typical | every corner | 83.3 to 125.0 ppm | met |
| offset_step_high (own row) | 99.2 to 108.2 ppm; 104.1 ppm at typical | every corner | 83.1 to 124.7 ppm | met |
| dual cell: DRC, LVS | clean, 236 devices and 25 ports match | | zero errors, match | met |

The lock range is K_S + K_R, each channel's one-sided lock range taken from
the phase modulation of its resonator's zero crossings at the beat with the
other channel, with the sensing resonator's Rm doubled and both channels fed
through a package of 1.5 nH and 0.3 ohm in each of VDD and VSS. At
slow_cold_low_rc, with the sensing Rm doubled, the sensing channel's clocks
fail in the high range (both stay high while the pair keeps oscillating),
so the lock range there is read from the resonator alone. Its floor, the
same deck with each channel on its own supply, reads 0.038 ppm in the low
range, 19.7 dB below the figure, so the 0.36 ppm stands as a bound there.
The channels share no device, so the sigma of the difference is sqrt(2)
times pull_sigma, 6.5 ppm from the 4.6 ppm of pull_sigma.

The tuning bank's units are AC-coupled: each bit couples each pin through a
MIM capacitor onto a gate node held at 0.8 VDDI. In large signal the range
is 1.005 to 1.026 of the .ac range at typical and slow_cold_low_rc, against
0.82 and 0.85 for the first bank, and an on varactor's gate comes within
1.10 V of its channel at most (1.23 V at 1.32 V supply, design review,
section 8.2). At typical the duty cycle is 49.3 to 49.4 % at codes 0 and
7, and at slow_cold_low_rc 46.7 to 50.2 %. Pushing in the low range is
11.9 ppm on an ideal supply, against 16.0 ppm with the first bank and the
bank's budget of 11 ppm; the bank adds at most 0.5 ppm of it (failure log,
entry 40). The supply current at 2 f0 is 0.082 and 0.079 mA at codes 0 and
7 at typical in the low range. The drawn core measures 203.0 by 104.7 um
(21,248 um2), the header 13,035 um2 and the bias block 1,096 um2, and the
dual cell 44,932 um2.

The planted faults are caught: Rb drawn ten times too long fails
latch_margin, Cc drawn at half its area fails negres_low, two of tune2's
varactors on tune1's control node fail tune_step_min, the coupling
capacitors returned to their own sides fail LVS of the core, the two
channels' VDDI joined by a strap fail LVS of the dual cell, and the header's
replica PMOS drawn with one finger fewer fails LVS of the header.

This CI run, installation included, took 58 minutes (3,472 s) on 8 cores,
over the budget of 45 minutes and the aim of 30. Its CPU-seconds were not
recorded. The five configurations run at once. From the run folders' file
dates, while the runs shared the cores, the 40 steady runs took 16,774 s in
all, the two coupling runs 2,320 and 2,306 s, the ten rest runs 3,992 s,
the four tune_steady runs 2,219 s and the two pulling runs 1,150 and
1,131 s. The CI run of commit 237c10c took 29,079 CPU-seconds, over the
budget of 20,000.

## 3. Use

`make` builds the layouts and runs the steady bench at the typical
corner in both ranges, printing the pull, the differential swing and the
supply current. `make test` runs the unit tests of the bench measurements,
the model and the datasheet generator, and then `signoff run` on each
configuration in signoff/ (core.toml, the drawn core's DRC, LVS and extracted
negres_low; header.toml and bias.toml, each drawn leaf's DRC, LVS and one
row on its extraction; daubar.toml, every row on the extracted blocks, the
model bench included; and dual.toml, the two-channel cell's DRC, LVS and
rows). The five runs go at once, with the two-channel coupling runs, the longest, at
the higher priority, and each run's output is printed from build/logs once
all have ended. It is the project's test command, and `.ci/run` installs what it
needs and calls it. Both commands first install numpy, scipy and pytest where
Python lacks them, and `make test` matplotlib too, for the unit test that
draws a plot. `make layout-png` redraws the layout pictures
doc/core_layout.png, doc/dual_layout.png, doc/header_layout.png and
doc/bias_layout.png.

`make datasheet RUN="CI sign-off run of commit abc1234"` redraws the
datasheet's plots and regenerates its figure tables (doc/datasheet_figures.rst
doc/datasheet_model.rst and doc/datasheet_dual.rst) from the sign-off runs in
build/signoff/daubar and build/signoff/dual, named by RUN; it installs
matplotlib where it is missing. The committed plots and tables come from the CI sign-off run of
commit 1b9142f.

The model runs as the model bench of the sign-off (`signoff sim
signoff/daubar.toml model --corner typical --samples 0`), which simulates the
IP's leaf runs (model/decks) and one steady run, then solves the model
(model/oscillator.py).

Every bench drives the tune pins from its parameter `code` (default 4)
through 1 kohm, so a bench can be run at another code with `--at code=N`.
The tune bench runs all eight codes in one .ac run. The tune_steady bench
runs, at code 0 and then at code 7, an .ac run of the load with the motional
branch opened and a steady run, both on the same circuit, so the range in
large signal is compared with the .ac range of the same deck.

The tune_steady deck runs at the corners outside CI with `signoff sim
sweeps/tune.toml tune_steady_sweep --corner C --samples 0`, which only allows
it more time. The buffer_drive sweep (`signoff sim sweeps/buffer.toml buffer_drive
--corner C --samples 0`) compares the pin swing from which the clocks reach
full swing with the resonator and with ideal sources on the pins.

The crossings outside CI are run with `signoff sim sweeps/crossings.toml
BENCH --corner C`, and their figures are kept in the design review.

## 4. Tools

The project needs the tools below. They are part of the machine image, not
of this repository.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner, checks the drawn core's DRC and LVS, extracts it, holds each figure to the specification's limits and plants the faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Simulation, through signoff, with the kit's OSDI models. |
| KLayout with the kit's PCells | layout/prims.py wraps the SG13_dev PCells (nmos, pmos, rppd, rhigh, cmim); layout/core.py draws the core with the buffer and the tuning bank as sub-cells (layout/buffer.py, layout/tune_bank.py), layout/header.py and layout/bias.py draw the leaf cells, and layout/dual.py places two cores as the two-channel cell. |
| IHP SG13G2 kit | Devices sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim, under $PDK_ROOT/ihp-sg13g2. |
| Python 3 with numpy, scipy and pytest | The bench measurements in benches/measure.py, the model in model/ and their tests. matplotlib draws the datasheet's plots. |

## 5. Open items

What is not met or not built yet stands in signoff/pending, one row each
with its reason, and `make test` prints it after the sign-off runs: the CI
run's time, 58 minutes against the budget of 45; the duty cycle at
slow_cold_low_rc under mismatch, where the buffer does not saturate; the
two-channel floor margin in the low range, 19.7 dB against 20 dB; the
bank's pushing budget of 11 ppm, missed by 0.9 ppm; the header's extracted
device count; and the tool notes' word on the bias block, which lie outside
the project.
