# Calibration comparator testbench

The calibration comparator `kuscal_cmp` (in `spice/kuscal_cmp.spice`) decides which of two current windows on CALBUS pulled more charge. During window A the DAC current is integrated on INTA, and during window B it is integrated on INTB. Each integrator is a 65 pF MIM capacitor precharged to VDD. A two-stage resistively loaded preamp amplifies v(INTA) - v(INTB), a StrongARM latch decides on the rising edge of STB, and a set-reset latch holds CMP until the next decision.

The preamp makes its own bias and shares no node with the DAC bias, so EN never disturbs the DAC. A 50 uA nfet diode (W=12.8 L=1) is fed from VDD through a 19.8 kohm poly resistor and a pfet switch, and it sets the tails to 150 uA and 40 uA at tt. Because the current is set by poly, it tracks the poly loads of the preamp. It runs from 37 uA at ss to 66 uA at ff while the preamp gain stays between 40 and 44. With EN low the switch is open and a pulldown holds the diode gate at VSS, which turns the tails off.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| CALBUS | inout | DAC calibration bus. The DAC sinks 0 to 160 uA from it. |
| SELA | in | While high, CALBUS is connected to INTA. |
| SELB | in | While high, CALBUS is connected to INTB. |
| PRE | in | While high, INTA and INTB are precharged to VDD. |
| STB | in | The latch resets while STB is low and decides on its rising edge. |
| EN | in | Enables the preamp and its bias. With EN low the block draws no bias current. |
| CMP | out | 1 when v(INTA) < v(INTB), which means window A integrated more charge. |
| VDD, VSS | supply | 1.8 V nominal. |

When SELA and SELB are both low, CALBUS is held at VDD, so every window starts with CALBUS at the integrator voltage. The bus switches are break-before-make. A switch closes only after the switches that could conflict with it have opened, so the DAC current never flows from VDD while a window is open.

## Normal operation

A calibration step uses this sequence, with every control changing on a falling clock edge:

1. PRE high for one cycle.
2. PRE low and SELA high for 15 cycles while the DAC sinks I_A.
3. SELA low for one cycle.
4. SELB high for 15 cycles while the DAC sinks I_B.
5. SELB low for at least one cycle while the preamp settles.
6. STB high for half a cycle. CMP is valid 4 ns after STB rises.

At 156 uA the integrator drops by about 0.34 V at tt, so 0.2 uA of difference between the windows gives about 0.45 mV at the preamp input.

## Running the testbench

You need ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` if it is not set). To run every job, enter:

```
python3 run_bench.py
```

The runner starts at most two ngspice processes at a time, each in its own folder under `run/`, and prints each job as it starts and finishes. It then lists every figure as `name = number`, followed by a pass or MISS line for each check and a closing count. It exits with 1 if any check misses. To run only some jobs, name them (for example `python3 run_bench.py tb_tt noise_tt`), and to summarize the logs already in `run/` without simulating, add `--summary`. A full run takes about five minutes.

| Job | Deck | Corner | Content |
| --- | --- | --- | --- |
| `tb_tt`, `tb_ss`, `tb_ff` | `kuscal_cmp_tb.spice` | tt, ss, ff | Two full calibration steps on five blocks |
| `noise_tt`, `noise_ss`, `noise_ff` | `kuscal_cmp_noise.spice` | tt, ss, ff | Preamp noise, gain and bandwidth |
| `offset_tt_mm` | `kuscal_cmp_offset.spice` | tt_mm | Offset for seeds 1 to 20 |

The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistor and capacitor values, and ff at 1.98 V and 85 C with low resistor and capacitor values. The runner writes `corner.spice` into each run folder with the library line, `vdd` and the temperature. To run a deck by hand, write that file yourself and start ngspice from the same folder, for example `ngspice -b ../../kuscal_cmp_tb.spice`.

### Transient testbench

Every block gets its own 100 ohm control drivers with 100 ps edges, its own DAC current source, 500 fF of DAC capacitance on CALBUS and its own supply probe. Each block runs two steps. In the first step I_A - I_B is +delta, and in the second it is -delta, so CMP must toggle twice. INTA starts 0.42 V below INTB, so the first PRE cycle must remove a full-scale difference.

| Block | I_A | delta |
| --- | --- | --- |
| `xi156_d0u2` | 156 uA | 0.2 uA |
| `xi156_d1u` | 156 uA | 1 uA |
| `xi10_d0u2` | 10 uA | 0.2 uA |
| `xi10_d1u` | 10 uA | 1 uA |
| `xdisabled` | 156 uA | 1 uA, with EN low |

### Offset testbench

The offset deck opens window A with 100 uA and then leaves window B open. After 15 cycles a 1.3 uA current walks INTB down through INTA by about 0.2 mV per cycle while STB fires every cycle. The offset of a seed is the midpoint between the last input that gave CMP = 1 and the first that gave CMP = 0. Every seed is a fresh mismatch draw for every device instance.

### Noise testbench

The noise deck first reports the bias node voltage and current at the operating point. It then ties voltage sources directly onto the internal INTA and INTB nodes and runs a noise analysis from 1 kHz to 10 GHz at three integrator levels. The input noise is the integrated output noise divided by the DC gain, so it is the noise that the latch sees when it samples. The noise of the StrongARM latch itself is not included. Divided by the preamp gain, it is expected to be small.

## Checks

| Check | Limit |
| --- | --- |
| Decisions read 4 ns after STB rises | 8 of 8 right at each corner |
| Resolve time from STB to CMP, both at VDD/2 | 4 ns or less |
| INTA - INTB left after one PRE cycle from 0.42 V | 50 uV or less |
| Input-referred preamp movement in the last 2 ns before STB | 50 uV or less |
| Supply current with EN low | 2 uA or less (leakage only) |
| Input noise | 200 uV rms or less |
| Offset at 3 sigma over 20 seeds | 2 mV or less |

## Results

The figures below are from the schematic, made by `python3 run_bench.py` with every job, on the comparator of commit f5a1ef9.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| INTA drop at 156 uA (V) | 0.343 | 0.307 | 0.387 |
| Bus switch drop at 156 uA (mV) | 11.3 | 25.8 | 8.7 |
| Precharge residual from 0.42 V (uV) | 0.6 | 8.3 | 0.4 |
| Precharge current peak (mA) | 32 | 20 | 39 |
| Decisions right | 8 of 8 | 8 of 8 | 8 of 8 |
| Input at STB for 0.2 uA (mV) | 0.44 to 0.45 | 0.39 to 0.40 | 0.49 to 0.51 |
| Worst resolve time (ns) | 0.43 | 0.64 | 0.35 |
| Preamp DC gain | 44 | 44 | 41 |
| Preamp bandwidth (MHz) | 150 | 130 | 179 |
| Preamp movement before STB (uV) | 0.9 | 4.4 | 0.5 |
| Input noise (uV rms) | 107 | 88 | 127 |
| Bias node voltage with EN high (V) | 0.752 | 0.769 | 0.745 |
| Bias current with EN high (uA) | 50.5 | 37.0 | 65.9 |
| Supply current with EN high (uA) | 243 | 177 | 318 |
| Supply current with EN low (nA) | 6 | 4 | 1400 |

The offset over seeds 1 to 20 at tt has a mean of 0.18 mV and a sigma of 0.47 mV, which is 1.42 mV at 3 sigma. With 20 seeds the sigma itself is known only to about 16 percent.

Note that the supply current with EN low at ff is subthreshold leakage of the control logic, not bias current. Also note that the switches and the preamp input pair add about 3 pF to each integrator, so the effective integrator is about 68 pF at tt.
