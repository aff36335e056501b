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
| range | input | high range when high, low range (about half the core current) when low |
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
eb5f0b4 on a clean clone with an empty HOME on 2026-12-24 (`make test`,
verdict SIGNOFF PASS for signoff/core.toml, signoff/daubar.toml and
signoff/dual.toml), unless its row names another run. In every row the pair, the range bank, the
tuning bank and both buffers are the extracted core (capacitance only),
while the bias block and the header are simulated as schematics; the
sign-off table calls such a mixed netlist "schematic" because two blocks have
no layout. Every row holds at the default code 4. The model's rows come from
the model, whose parameters are measured on the same netlists. Where a row
covers every corner, its worst case is given with the corner and range where
it occurs.

| Row | Figure | Where | Limit | Status |
|---|---|---|---|---|
| swing | 999 mVpp worst settled; 1,394 and 1,663 mVpp at typical | fast_hot_high_rc, low range | at least 400 mVpp | met |
| pull_typical | 21,876 ppm in both ranges | typical | 20,000 to 27,132 ppm | met |
| clock | 96.0 % of vdd | slow_cold_low_rc, low range | at least 90 % | met |
| duty | 53.8 % worst; 49.3 % and 49.1 % at typical | slow_cold_low_rc, low range | 45 to 55 % | met |
| no_latch (split_mv) | 1.49 mV | slow_cold_low_rc, low range | at most 100 mV | met |
| rest_on_resonator | 21,310 to 22,007 ppm | every corner | 0 to 27,132 ppm | met |
| start_growth | 10.7 dB | fast_hot_high_rc, low range | at least 0 dB | met |
| negres_low | 4.27 ohm; 4.86 ohm at typical | fast_hot_high_rc | at least 3.9 ohm | met |
| latch_margin | 1.87 dB | fast_cold_high_rc, high range | at least 0 dB | met |
| loop_stability | 63.2 deg (buffer stage 1) | fast_hot_high_rc, high range | at least 45 deg | met |
| pull_sigma | 4.0 ppm over 30 samples | typical, high range | at most 80 ppm | met |
| duty_mismatch | 48.1 to 49.9 % over 30 samples | typical, high range | 45 to 55 % | met |
| pushing | 16.0 ppm (low range), 7.2 ppm (high range) | typical | at most 200 ppm | met |
| idd_high | 1.89 mA | typical, 1.2 V | at most 3.0 mA | met |
| idd_low | 1.44 mA | typical, 1.2 V | at most 2.2 mA | met |
| idd_powerdown | 1.11 uA | fast_hot_high_rc, high range | at most 2.0 uA | met |
| model_pull | 0.95 % (low range), 0.99 % (high range); model 22,084 and 22,092 ppm against 21,876 and 21,876 ppm | typical | at most 2 % | met |
| phase_noise (stretch) | -129.4 dBc/Hz at 100 kHz, an estimate from .noise (swing 1,663 mVpp, QL 245, F 4.41) | typical, high range | at most -120 dBc/Hz | met |
| negres_high (own row) | 5.05 ohm | slow_hot_low_rc | at least 3.9 ohm | met |
| start (own row) | 15.0 ns | slow_cold_low_rc | at most 20 ns | met |
| range_ratio (own row) | 0.540 (0.614 mA over 1.137 mA) | typical | at most 0.55 | met |
| buffer_quiet (own row) | 0 clock edges | every corner | none | met |
| tune_range (own row) | 584 ppm; 595 and 623 ppm at typical | slow_hot_low_rc, low range | at least 540 ppm | met |
| tune_step_min, tune_step_max (own rows) | 0.975 and 1.025 of the mean step | fast_cold_high_rc, high range | 0.5 to 1.5 | met |
| negres_code7 (own row) | 4.17 ohm | fast_hot_high_rc | at least 3.9 ohm | met |
| tune_range_steady (own row) | 488 ppm (low range), 530 ppm (high range) | typical | at least 420 ppm | met |
| tune_pull_code0, tune_pull_code7 (own rows) | 22,157 and 21,669 ppm (low range), 22,181 and 21,650 ppm (high range) | typical | 20,000 to 27,132 ppm | met |
| core: DRC, LVS, negres_low extracted | clean, 100 devices and 13 ports match, 4.27 ohm | fast_hot_high_rc | zero errors, match, 3.9 ohm | met |

The two-channel configuration (signoff/dual.toml) holds the rows in the next
table on the extracted dual cell, with each channel's bias block and header
as schematics. Its figures come from the same CI run.

| Row | Figure | Where | Limit | Status |
|---|---|---|---|---|
| lock_range (own row) | 0.35 ppm (low range), 0.50 ppm (high range) | typical | at most 9 ppm | met |
| lock_range_worst (own row) | 2.49 ppm (low range), 4.28 ppm (high range) | slow_cold_low_rc | at most 9 ppm | met |
| lock_range_floor (own row) | 22.5 dB (low range), 37.2 dB (high range) | typical | at least 20 dB | met |
| ripple_2f0 (own row) | 0.62 mV | slow_cold_low_rc, high range | at most 1.6 mV | met |
| offset_same (own row) | 0.58 ppm (low range), 0.56 ppm (high range) | typical | at most 2 ppm | met |
| offset_step_low (own row) | 83.9 to 88.8 ppm; 85.6 ppm at typical | every corner | 68.5 to 102.6 ppm | met |
| offset_step_high (own row) | 85.3 to 91.7 ppm; 89.5 ppm at typical | every corner | 71.6 to 107.3 ppm | met |
| dual cell: DRC, LVS | clean, 200 devices and 25 ports match | | zero errors, match | met |

The lock range is K_S + K_R, each channel's one-sided lock range taken from
the phase modulation of its zero crossings at the beat with the other
channel, with the sensing resonator's Rm doubled and both channels fed
through a package of 1.5 nH and 0.3 ohm in each of VDD and VSS. At
slow_cold_low_rc it misses the aim of 1 ppm, because the pass device is
fully on there and VDDI follows the rails, and the other channel's 2 f0
current, mixed down by the pair, carries most of it. The channels share no
device, so the sigma of the difference is sqrt(2) times pull_sigma,
5.7 ppm from the 4.0 ppm of pull_sigma. The two channels draw 3.79 mA in the high range and 2.88 mA in the low range at typical and 1.2 V,
twice one channel's, beside the specification's supply-current rows, which
bind one channel. The dual cell measures 203.0 by 177.6 um (36,064 um2),
with no capacitance between the channels in its extraction, and its planted
fault, the two channels' VDDI joined by a strap, fails LVS.

The drawn core measures 203.0 by 82.8 um (16,814 um2), with 348 fF of
extracted wiring capacitance. The four planted faults are caught: Rb drawn
ten times too long fails latch_margin, Cc drawn at half its area (the
model's fault, which moves the model's coupling and negative resistance)
fails negres_low at every corner, two units of tune2 tied to tune1's control
node fail tune_step_min (a step of -3.0 mean steps from code 3 to code 4),
and the coupling capacitors returned to their own sides fail LVS.

The tuning bank steps 85.0 and 89.0 ppm at typical (tune bench, .ac),
and every step lies within 2.6 percent of its corner's mean. Against the
same core without the bank (negres bench, signoff sim of commit a93861f),
its equivalent capacitance across the pins is 15 fF at code 0 and 49 fF
(low range) and 51 fF (high range) at code 7 at typical (tune bench, signoff
sim of commit 03527b6, taken from the pull as a pure capacitance across C0).
In large signal the range is 0.82 and 0.85 of the .ac range. The supply
current at 2 f0 is 0.084 and 0.082 mA at codes 0 and 7 in the low range and
0.134 and 0.129 mA in the high range (tune_steady bench), so the bank adds
no 2 f0 current of its own. At the four crossings outside CI the tune rows
hold (design review, section 5). The duty cycle moves with the code at
slow_cold_low_rc in the low range, 51.1 % at code 0 and 56.8 % at code 7
(signoff sim of commit 0bb5e6a), so codes above 5 leave the duty window
there; the item is open (section 5).

The model predicts a differential swing of 1,400 and 1,662 mVpp at typical
against the transistors' 1,394 and 1,663 mVpp. Its loaded Q is 272 and 245
and its loss resistance 784 and 707 ohm, well below the plan's 600 and
1.5 kohm, because the pair's own output nodes load the resonator (design
review, section 6).

The same run gives, at typical, a negative resistance of 4.86 ohm in the low
range and 7.65 ohm in the high range at 1.919 GHz, with Gside 6.40 and
9.16 mS and a coupling lead of 13.4 and 13.1 deg. VDDI settles at 0.941 V in
the low range and 1.059 V in the high range, above the 1.03 V that the plan
budgeted, and moves 13.1 mV and 32.5 mV over the pushing sweep (budget
30 mV), which still leaves 16.0 and 7.2 ppm of pushing. The regulator loop's
phase margin at typical is 72.3 and 65.8 deg at 1.08 and 1.32 V in the low
range, and 128.7 and 67.5 deg in the high range, where the pass device is
near dropout at 1.08 V. The buffer's first stage keeps 63.2 deg at
fast_hot_high_rc, up from 48.5 deg (failure log, entry 24). The reference's
own loop keeps 6.6 dB or more of small-gain margin at every corner.

Neither output reaches a rail. At every corner the peaks stay 128 to 199 mV
below VDDI and 63 to 117 mV above VSS; the margin to VSS is smallest at
fast_cold_high_rc in the high range (63 mV), where the pair comes closest to
the voltage-limited mode.

The whole CI run, installation included, took 53 minutes (3,180 s,
22,373 CPU-seconds) on 8 cores, past the aim of 30 minutes. The three
configurations run at once. The two coupling runs at typical took 2,197 and
2,378 s each, the two pulling runs at slow_cold_low_rc 1,170 and 1,176 s,
and the 40 steady runs, the 30 mismatch samples among them, 14,300 s in
all, at a lower priority while the coupling runs held four cores (times
from the run folders' file dates).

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
commit eb5f0b4.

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
run's time, 53 minutes against its aim of 30; the duty cycle at codes above 5 at
slow_cold_low_rc; and a comment on the buffer's input swing that a driven
run did not confirm.
