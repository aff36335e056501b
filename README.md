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
reference resistor, which raises the set current in the high range. The pair,
the range bank and both buffers are drawn as one core cell, and every row runs
on its extracted netlist. The bias block and the header stay schematic. The
Python model is not built yet.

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
      bank and both buffers          +------------+-------| buffer N |--> CLK_N (50 fF)
                                                          +----------+
```

The blocks are one SPICE subcircuit each, listed in the table below.

| Block | File | Subcircuit | Ports | Drawn |
|---|---|---|---|---|
| pair | cells/pair.spice | daubar_pair | res_p res_n g_p g_n vm vddi vss | in the core |
| range bank | cells/range_bank.spice | daubar_range_bank | ref_leg range vddi vss | in the core |
| buffer | cells/buffer.spice | daubar_buffer | in out pd vddb vss | twice in the core, in mirror |
| core | cells/core.spice | daubar_core | res_p res_n clk_p clk_n range ref_leg pd vddi vddb vss | yes, layout/core.py |
| bias | cells/bias.spice | daubar_bias | vdd pd ref_leg bias_p vss | no |
| header | cells/header.spice | daubar_header | vdd pd bias_p vddi vddb vss | no |
| top level | cells/daubar.spice | daubar | vdd vss pd range res_p res_n clk_p clk_n | no |

The pins of the top level are given in the next table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | power-down, active high |
| range | input | high range when high, low range (about half the core current) when low |
| res_p, res_n | analog | resonator terminals |
| clk_p, clk_n | output | buffered clocks, each into 50 fF |

## 2. Results

Every figure below comes from the schematic (no block is drawn yet), in the
sign-off run that CI made of commit 2601d94 on a clean clone on 2026-12-22
(`make test`, verdict SIGNOFF OPEN). Where a row covers every corner, its
worst case is given with the corner and range where it occurs. The five
corners of the specification are joined by two crossings, fast_cold_high_rc
(ff, 1.32 V, -40 C, wcs passives) and slow_hot_low_rc (ss, 1.08 V, 105 C, bcs
passives).

| Row | Figure | Where | Limit | Status |
|---|---|---|---|---|
| pull_typical | 21,244 ppm (low range), 21,334 ppm (high range) | typical | 20,000 to 27,132 ppm | met |
| swing | 743 mVpp worst settled; 486 mVpp and still falling at 450 ns | fast_hot, low range; fast_hot_high_rc, low range | at least 400 mVpp | pending |
| clock | 98.3 % of vdd | slow_hot_low_rc, low range | at least 90 % | met |
| duty | 53.6 % (worst), 48.9 % and 48.7 % at typical | slow_cold_low_rc, low range | 45 to 55 % | met |
| no_latch (split_mv) | 18.6 mV | typical, high range | at most 100 mV | met |
| rest_on_resonator | 20,777 to 21,665 ppm | all corners | 0 to 27,132 ppm | met |
| start_growth | 5.0 dB | slow_cold_low_rc, low range | at least 0 dB | met |
| negres_low | 2.03 ohm (Gside 4.87 mS); 5.39 ohm at typical | slow_cold_low_rc | at least 3.9 ohm | pending |
| latch_margin | 1.20 dB | fast_cold_high_rc, high range | at least 0 dB | met |
| loop_stability | 48.5 deg (buffer stage 1) | fast_hot_high_rc, high range | at least 45 deg | met |
| pull_sigma | 6.9 ppm over 30 samples | typical, high range | at most 80 ppm | met (schematic, not yet extracted) |
| duty_mismatch | 47.1 to 49.0 % over 30 samples | typical, high range | 45 to 55 % | met |
| pushing | 7.2 ppm (low range), 301 ppm (high range) | typical | at most 200 ppm | pending |
| idd_high | 2.33 mA | typical, 1.2 V | at most 3.0 mA | met |
| idd_low | 1.71 mA | typical, 1.2 V | at most 2.2 mA | met |
| idd_powerdown | 0.49 uA | fast_hot | at most 2.0 uA | met |
| buffer_quiet (own row) | 0 clock edges | all corners | none | met |
| model_pull | no model yet | typical | at most 2 % | pending |
| phase_noise (stretch) | no model yet | typical, high range | -120 dBc/Hz | not measured |

The same run's typical figures, for orientation: negative resistance in the
low range 5.39 ohm at 1.918 GHz with Gside 8.65 mS and a coupling lead of
13.7 deg; differential swing 1,395 mVpp (low range) and 1,814 mVpp (high
range); latch margin 4.7 dB and common-mode loop phase margin 68 deg.

The whole CI run, installation included, took 30 minutes on 8 cores, of which
the specification's benches took 24.5 minutes. One steady run of 450 ns takes
175 to 230 s of CPU on one thread and one rest run about 130 s, so the steady
bench is over its budget of 120 s; the failure log gives the reason.

## 3. Use

`make` builds the core's layout and runs the steady bench at the typical
corner in both ranges, printing the pull, the differential swing and the
supply current. `make test` runs the unit tests of the bench measurements and
then `signoff run` on each configuration in signoff/ (core.toml, the drawn
core's DRC, LVS and extracted negres_low, and daubar.toml, every row on the
extracted core). It is the project's test command, and `.ci/run` installs
what it needs and calls it. Both commands first install numpy and pytest
where Python lacks them. `make layout-png` redraws doc/core_layout.png.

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
| Python 3 with numpy and pytest | The bench measurements in benches/measure.py and their tests. scipy joins them with the model. |

## 5. Open items

What is not met or not built yet stands in signoff/pending, one row each with
its reason, and every sign-off run prints it. The Python model with its
agreement row, the model's planted fault, the phase-noise estimate and the
datasheet come next, then the varactor tuning bank and the reference channel.
