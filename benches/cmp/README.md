# Calibration comparator testbenches

The calibration comparator `kuscal_cmp` (in `spice/kuscal_cmp.spice`) decides which of two current windows on CALBUS pulled more charge. During window A the DAC current is integrated on INTA and during window B on INTB, each a 65 pF MIM integrator precharged to VDD. A two-stage resistively loaded preamp with its own poly-set bias amplifies v(INTA) - v(INTB), a StrongARM latch decides on the rising edge of STB, and a set-reset latch holds CMP until the next decision. CMP is 1 when v(INTA) < v(INTB), which means window A integrated more charge.

The preamp bias is the block's own, and nothing in `kuscal_cmp` connects to VBM or VBL. EN closes a high-Vt pfet that feeds an nfet diode (W=12.8 um, L=1 um) from VDD through a 19.8 kohm `res_high_po` resistor. The first-stage tail mirrors the diode at 3 times (150 uA at tt) and the second-stage tail at 0.8 times (40 uA). With EN low a pulldown holds the diode's gate at VSS, which turns both tails off. The loads are `res_high_po` resistors like the bias resistor, so the voltage across them tracks across process. It follows VDD, though, because the bias resistor is fed from VDD. The bias runs from 36.9 uA at ss_cold to 65.8 uA at ff_hot and falls to 47.5 uA at ff, 85 C and 1.62 V, where the preamp gain is lowest (about 40, against 63 to 68 at the sign-off corners).

Two choices keep the offset within its limit at that crossing. The second-stage loads are 1.7 times the bias resistor (about 33.7 kohm), because the first-stage loads cannot grow without pushing the input pair out of saturation at ff_hot with the integrators near VDD. The StrongARM input pair is W=12 um, L=0.3 um, so the latch's own offset divided by the lowest gain stays small against that of the preamp input pair. The offset sigma is then 0.42 to 0.47 mV at every corner and crossing that was run.

The three decks in this folder are plain benches of the sign-off configuration `signoff/kuscal.toml`. Each instantiates `kuscal_cmp` by name and is fed from `{vdd}`. The sign-off supplies the models, temperature, corner, mismatch seed and the block's netlist, and judges the figures that each deck prints.

| Bench | Deck | Content | Rows |
| --- | --- | --- | --- |
| `cmp_decision` | `kuscal_cmp_tb.spice` | Two full calibration steps on five blocks | `cmp_decisions`, `cmp_resolve`, `cmp_disabled_supply` |
| `cmp_noise` | `kuscal_cmp_noise.spice` | Preamp noise, gain and bandwidth at three integrator levels | `cmp_noise` |
| `cmp_offset` | `kuscal_cmp_offset.spice` | Input offset of one mismatch sample | `cmp_offset`, `cmp_offset_low_supply` |

## Running the testbenches

You need ngspice and the SKY130 PDK under `$PDK_ROOT`. From the project's root, run one bench at one corner with:

```
signoff sim signoff/kuscal.toml cmp_offset --corner tt
```

Replace `cmp_offset` with `cmp_decision` or `cmp_noise`, and `tt` with `ss_cold` or `ff_hot`, or give several corners separated by commas. The offset bench runs the 20 seeded samples of its row, and `--samples N` changes their number. Add `-j 1` to hold the run to one core, and `--out build/NAME` to keep its logs apart. Each run prints every figure of the bench and then a met or missed line for each row, and leaves its deck and log in `spec/BENCH/CORNER` under the output folder.

The corners come from `signoff/kuscal.limits.toml`: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The decks carry no model line and no seed of their own, so they cannot run without the sign-off.

## Decision bench

Every block gets its own 100 ohm control drivers with 100 ps edges, its own DAC current source, 500 fF of DAC capacitance on CALBUS and its own supply probe. The controls follow the calibration sequence: PRE for one cycle, window A for 15 cycles, one idle cycle, window B for 15 cycles, one settling cycle, then STB for half a cycle. Each block runs two steps. In the first step I_A - I_B is +delta and in the second it is -delta, so CMP must toggle twice. INTA starts 0.42 V below INTB, so the first PRE cycle must remove a full-scale difference.

| Block | I_A | delta |
| --- | --- | --- |
| `xi156_d0u2` | 156 uA | 0.2 uA |
| `xi156_d1u` | 156 uA | 1 uA |
| `xi10_d0u2` | 10 uA | 0.2 uA |
| `xi10_d1u` | 10 uA | 1 uA |
| `xdisabled` | 156 uA | 1 uA, with EN low |

CMP is read 4 ns after STB rises, and `decisions_wrong` counts the wrong readings of the eight. `resolve_ns` is printed once for each decision, from STB to CMP with both at VDD/2. If a CMP never moves, its crossing is not found and the run is void, so the rows fail. The bench runs without mismatch. On a seeded die the offset (0.44 mV sigma at tt) can exceed the 0.45 mV that 0.2 uA gives, so decisions at 0.2 uA can go wrong there, and the calibration removes that offset by swapping the windows.

## Offset bench

One run is one die. The deck opens window A with 100 uA, then window B with 98 uA, and leaves window B open. A 1.3 uA current then walks INTB down through INTA by about 0.2 mV a cycle while STB fires every 10 ns for 45 cycles. `offset_mv` is v(INTA) - v(INTB) at the midpoint between the last strobe that gave CMP = 1 and the first that gave CMP = 0, so a positive offset means CMP falls late. The walk covers about -4.4 mV to +4.4 mV. If CMP does not fall exactly once in the walk, `offset_flips` is not 1 and `offset_mv` is printed as nan, which fails the row.

The row uses the sign-off's statistic "3sigma", which judges both mean - 3 sigma and mean + 3 sigma over the samples. With limits of -2 mV and +2 mV, the row therefore holds |mean| + 3 sigma to 2 mV. Note that with 20 samples the sigma itself is known only to about 16 percent.

The walk's arithmetic is tested against an ideal stand-in of the block with a planted offset:

```
python3 -m pytest -q benches/tests/test_cmp_offset.py
```

## Noise bench

The deck reports the preamp bias at the operating point, then ties voltage sources directly onto the internal INTA and INTB nodes and runs a noise analysis from 1 kHz to 10 GHz with the integrators 20, 220 and 420 mV below VDD. `input_noise_uv` is the integrated output noise divided by the DC gain, which is the noise that the latch sees when it samples. ngspice has no periodic noise analysis, so this is an estimate from .noise. The noise of the StrongARM latch is not included, because divided by the preamp gain it is expected to be small.

## Rows

| Row | Figure | Limit | Corners |
| --- | --- | --- | --- |
| `cmp_decisions` | `cmp_decision.decisions_wrong` | 0 | tt, ss_cold, ff_hot |
| `cmp_resolve` | `cmp_decision.resolve_ns` | 4 ns or less | tt, ss_cold, ff_hot |
| `cmp_disabled_supply` | `cmp_decision.supply_na_en0` | 2,000 nA or less (leakage only) | tt, ss_cold, ff_hot |
| `cmp_noise` | `cmp_noise.input_noise_uv` | 200 uV rms or less | tt, ss_cold, ff_hot |
| `cmp_offset` | `cmp_offset.offset_mv` | mean +- 3 sigma within +-2 mV over 20 seeded samples | tt, ss_cold, ff_hot |
| `cmp_offset_low_supply` | `cmp_offset.offset_mv` | as `cmp_offset` | ff_hot at 1.62 V |

## Results

The figures below are from the schematic of `kuscal_cmp` with second-stage loads of l=143.6 um and latch inputs of W=12 um, L=0.3 um. They were made by these runs:

```
signoff sim signoff/kuscal.toml cmp_noise cmp_decision --corner tt,ss_cold,ff_hot -j 1
signoff sim signoff/kuscal.toml cmp_offset --corner tt -j 1
signoff sim signoff/kuscal.toml cmp_offset --corner ss_cold,ff_hot -j 2
```

The last run also covers `cmp_offset_low_supply`, whose figures are in the table of crossings below.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Wrong decisions (`cmp_decision`) | 0 of 8 | 0 of 8 | 0 of 8 |
| Worst resolve time (ns) | 0.52 | 0.72 | 0.41 |
| Input at STB for 0.2 uA (mV) | 0.43 to 0.45 | 0.39 to 0.40 | 0.49 to 0.50 |
| INTA drop at 156 uA (V) | 0.343 | 0.307 | 0.387 |
| Bus switch drop at 156 uA (mV) | 11.3 | 25.8 | 8.7 |
| Precharge residual from 0.42 V (uV) | 1.0 | 9.4 | 0.7 |
| Precharge current peak (mA) | 32 | 20 | 39 |
| Preamp movement in the last 2 ns before STB (uV) | 27 | 57 | 9 |
| Supply current with EN high (uA) | 235 | 169 | 309 |
| Supply current with EN low (nA) | 6 | 4 | 1,382 |
| Input noise, worst of three levels (uV rms, `cmp_noise`) | 85 | 70 | 99 |
| Preamp DC gain | 67 to 68 | 65 to 67 | 63 to 64 |
| Preamp bandwidth (MHz) | 91 to 92 | 80 | 106 to 110 |
| Bias current with EN high (uA) | 50.5 | 36.9 | 65.8 |
| Offset mean over 20 samples (mV, `cmp_offset`) | -0.01 | 0.00 | -0.02 |
| Offset sigma (mV) | 0.44 | 0.44 | 0.46 |
| Offset mean - 3 sigma and mean + 3 sigma (mV) | -1.34 and 1.32 | -1.31 and 1.31 | -1.39 and 1.36 |

The crossings of `benches/crossings.toml` were run with:

```
signoff sim benches/crossings.toml cmp_offset cmp_noise cmp_decision -j 2
```

The crossing ss_cold is the sign-off corner of that name and gave the same figures as the table above. The other three follow.

| Figure | ff_hot_low_supply | ss_cold_passives_low | ff_hot_passives_high |
| --- | --- | --- | --- |
| Process, VDD, temperature, passives | ff, 1.62 V, 85 C, low | ss, 1.62 V, -40 C, low | ff, 1.98 V, 85 C, high |
| Wrong decisions (`cmp_decision`) | 0 of 8 | 0 of 8 | 0 of 8 |
| Worst resolve time (ns) | 0.57 | 0.71 | 0.41 |
| Input at STB for 0.2 uA (mV) | 0.49 to 0.50 | 0.29 to 0.65 | 0.39 to 0.41 |
| Preamp movement in the last 2 ns before STB (uV) | 10 | 8 | 60 |
| Supply current with EN high (uA) | 223 | 216 | 241 |
| Supply current with EN low (nA) | 620 | 2 | 1,261 |
| Input noise, worst of three levels (uV rms, `cmp_noise`) | 117 | 79 | 89 |
| Preamp DC gain | 40 | 53 to 55 | 77 to 79 |
| Preamp bandwidth (MHz) | 112 to 114 | 116 to 117 | 72 to 75 |
| Bias current with EN high (uA) | 47.5 | 47.3 | 51.2 |
| Offset mean over 20 samples (mV, `cmp_offset`) | 0.00 | 0.00 | 0.00 |
| Offset sigma (mV) | 0.47 | 0.45 | 0.42 |
| Offset mean - 3 sigma and mean + 3 sigma (mV) | -1.40 and 1.39 | -1.34 and 1.33 | -1.27 and 1.26 |

The row `cmp_offset_low_supply` (ff_hot at 1.62 V) is the same circuit and seeds as ff_hot_low_supply and gave the same -1.40 and 1.39 mV. At ss_cold_passives_low the bus switch drops 54.8 mV at 156 uA, and the input at STB for 0.2 uA differs between the two signs (0.29 and 0.65 mV), but both decisions are right.

Every row is met at every corner and crossing. The worst offset figure is 1.40 mV, at ff, 85 C and 1.62 V. The supply current with EN low at ff_hot is subthreshold leakage, not bias current. The switches and the preamp input pair add about 3 pF to each integrator, so the effective integrator is about 68 pF at tt.

The second stage sets the preamp bandwidth (72 to 117 MHz), so where it is lowest up to 60 uV of the last window's ramp is still settling in the last 2 ns before STB. This error follows the window order, not the input, so the calibration's swap of the windows removes it along with the offset.
