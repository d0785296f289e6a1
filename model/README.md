# kuscal behavioural model

The model describes the kuscal DAC at the level of cell currents. Every cell is a current in amperes, and the foreground calibration is reproduced comparison by comparison, so the trim code and the 16 word registers it returns are the ones the sequencer would store for the same cells and comparator. You can then compute the 1024-code transfer with those registers and measure it with the same functions that the benches use on simulated outputs.

## Cells

A cell set (`Cells`) holds the 15 MSB cells, 7 ULSB cells, 3 LLSB cells, the dummy cell, the 6 CALDAC cells and the rounding cell. The MSB cells sit on the untrimmed bias and are stored as they are. Every other cell sits on VBL and is stored at a trim scale of 1.0, and the trim law multiplies it by the scale of the trim code in use.

| Cell | Count | Nominal current | Bias |
| --- | --- | --- | --- |
| MSB | 15 | 64 I_u | untrimmed |
| ULSB | 7 | 8 I_u | VBL |
| LLSB | 3 | 1, 2, 4 I_u | VBL |
| Dummy | 1 | 1 I_u | VBL |
| CALDAC | 6 | I_u/4 to 8 I_u | VBL |
| Rounding | 1 | I_u/16 | VBL |

I_u is 2 mA / 1024 (`UNIT`). The nominal trim law is 0.95 + 0.10 t/31. A measured law is given as a table of 32 relative scales with `TrimLaw.measured(table)`.

`nominal_cells(trim_law=None, lsb_gain=1.0)` builds the nominal set. `lsb_gain` scales every VBL cell against the MSB cells, as a systematic error between the two bias mirrors would. `mismatched_cells(seed, sigma_msb, sigma_unit, trim_law=None, lsb_gain=1.0)` adds seeded Gaussian mismatch. `sigma_msb` is the relative sigma of one MSB cell, and a VBL cell of weight n gets `sigma_unit / sqrt(n)`.

## Calibration and conversion

```python
from model import calibrate, mismatched_cells, transfer, dnl_inl, msb_dnl, msb_transition_codes, worst

cells = mismatched_cells(seed=1, sigma_msb=0.01, sigma_unit=0.005)
trim, words, clip = calibrate(cells, offset=0.2e-6)
outputs = transfer(cells, trim, words)
below, at = msb_transition_codes()
print(worst(msb_dnl(outputs[below], outputs[at], dnl_inl(outputs).lsb)))
```

The package is imported as `model`, so the work tree root must be on `sys.path` when you call it from a bench script.

| Function | Returns |
| --- | --- |
| `calibrate(cells, offset=0.0, start_trim=None, start_w1=None, noise=0.0, seed=None)` | `Calibration(trim, words, clip)`, with `words[0]` fixed at 32 |
| `search_trim(cells, comparator)` | `SearchResult(value, a, b, clip)` of the trim search |
| `search_word(cells, code, trim, previous, comparator)` | `SearchResult(value, a, b, clip)` of the word for MSB code 1..15 |
| `Comparator(offset=0.0, noise=0.0, seed=None)` | comparator called as `comparator(window_a, window_b)` |
| `ideal_trim(cells)` | real trim code at which L equals the MSB mean |
| `ideal_word(cells, code, trim, previous)` | real word with the CALDAC interpolated linearly between codes |
| `transfer(cells, trim, words)` | I_P - I_N in amperes for codes 0..1023 |
| `msb_transition_codes()` | codes 64j - 1 and 64j for j = 1..15 |

The comparator offset and noise are currents in amperes, referred to window A. With `start_trim` the trim search is skipped. With `start_trim` and `start_w1` the words are searched from code 2 on, which is how the model is run beside a transistor-level calibration. The clip flag is set when any search that ran ended at 0 or at full scale in either orientation.

## Seeded dies

The model bench (benches/model_dies.py) measures the nominal cells, the trim law and the spread of every cell kind at a corner, and then draws dies from them. `CellSpread` holds the relative sigma of each kind and the bias term, the sigma of the ratio between the MSB bias and VBL that moves every MSB cell of a die together. `draw_cells(nominal, spread, generator)` draws one die.

| Function | Returns |
| --- | --- |
| `run_die(cells, ratios, offset, noise, seed)` | `Die(trim, words, clip, inl_raw, inl_cal, dnl_cal)`: calibrated on the cells as the comparator sees them (`as_compared`, each kind times its ratio), measured at the conversion drain |
| `linearity_yield(inl, dnl=None, inl_limit=0.6, dnl_limit=0.5)` | share in % of dies within the limits |
| `uncalibrated_yield(spread, count, seed)` | INL and DNL yield of a design with ideal weights and no trim or CALDAC |
| `uncalibrated_msb_sigma(spread, target, count, seed)` | MSB sigma at which that design reaches the target yield, by bisection on common draws |

Raw figures are taken at the reset trim (16) with every word at its centre, which is what the DAC converts before a calibration.

## Clock-period samples

A bench samples the output as the mean of I_P - I_N over each clock period. `period_means(cells, trim, words, codes, kernel)` gives those means for a periodic record of codes. `cell_states` gives the cells on IOUTP at each code, so every transition splits into the current that moves to IOUTP and the current that leaves it, and a `PeriodKernel` (from `make_kernel(first, rise, fall)`) holds the share of a rising and of a falling step that each period after the transition shows, as the model bench measures it on a full-scale step. With equal shares the samples are a linear filter of the static transfer, so only a difference between the two edges adds distortion.

## Measurements

| Function | Returns |
| --- | --- |
| `msb_dnl(out_below, out_at, lsb)` | DNL in LSB of the 15 MSB transitions |
| `worst(values)` | `Worst(magnitude, value, index)`, where `value` keeps the sign |
| `lsb_endpoint(out0, out1023)` | (out1023 - out0) / 1023 |
| `dnl_inl(transfer)` | `Linearity(dnl, inl, lsb)` over 1024 codes, with `dnl[k]` the step into code k and `dnl[0]` set to 0 |
| `sfdr_dbc(samples, signal_bin)` | SFDR in dBc of a coherent record with no window, DC excluded |
| `snr_db(samples, signal_bin, harmonics=5, noise_variance=0.0)` | SNR in dB of a coherent record, harmonics 2 to 5 (folded) and DC excluded, with a mean-square noise per sample added |
| `coherent_tone_codes(samples=128, signal_bin=13, margin=4)` | integer codes of a sine about mid-scale, `margin` codes from the rails |

Every measurement raises `ValueError` with a message that names the faulty input when it is missing, empty, of the wrong length, non-numeric or non-finite. The endpoint LSB must be positive, so the output at code 1023 must exceed the output at code 0. A non-monotonic transfer is measured, not rejected, and shows up as a DNL below -1. `ideal_trim` needs a strictly increasing trim law and `ideal_word` needs a strictly increasing CALDAC.

## Calibration accuracy

With ideal cells and a comparator offset anywhere up to 20 steps, the model gives the following errors of the stored code against the ideal one.

| Search | Error range | Mean error at a fixed offset |
| --- | --- | --- |
| Word | -0.75 to +0.75 CALDAC step | -0.25 to +0.25 step |
| Trim | -0.75 to +0.75 trim step | not tabulated |

The mean error is not zero at every offset. It follows a triangle with a period of one step in the offset, at -0.25 step for an offset of a whole number of steps and +0.25 step for an offset of a half step, and it averages out only over a spread of offsets or with comparator noise. Note that with nominal cells and no offset every word therefore lands 0.59 step low of its ideal, and each MSB transition shows about -0.15 LSB of DNL.

The rounding cell is I_u/16 against a trim step of 64 I_u x 0.10/31. It joins the trim's X for 12 of the 15 window cycles, so it adds 0.24 of a trim step, close to the quarter that the word search gets.

## Tests

The tests are run from the work tree root with `python3 -m pytest model/tests`. They need numpy and pytest (`python3 -m pip install numpy pytest`).
