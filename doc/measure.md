# Measurement core

`simtah.measure` turns a record of samples or codes into figures. It is plain
numpy, and every function raises `ValueError` with a message when it cannot
judge a record, so you never get a number from an empty, non-finite,
wrongly shaped or too short input. The benches of the track-and-hold call it
from their post scripts, and you can call it on any record of your own.

## Modules

| Module | What you call | What it returns |
|---|---|---|
| `coherent.py` | `tone_frequency(fs, n, cycles)` | cycles * fs / n |
| | `check_record(n, cycles)` | raises when the cycle count shares a factor with n, naming the factor |
| | `prime_cycles(fs, n, f_target)` | the largest prime cycle count whose tone lies at or below the target |
| `spectrum.py` | `analyze(samples, cycles, bits=None, check=True)` | a `Spectrum` with SFDR, SNDR, SNR, THD, ENOB and flags |
| | `ideal_sndr_db(bits)` | 6.02 N + 1.76 dB |
| `histogram.py` | `sine_histogram(codes, trim=2)` | a `Histogram` with DNL, INL, transition levels and missing codes |
| `quantizer.py` | `ideal(samples, bits, low=-1, high=1)` | codes 0 to 2^N - 1 of an ideal quantizer |
| | `by_thresholds(samples, thresholds)` | for each sample, the number of thresholds below it |
| `waveform.py` | `read_raw(path)` | the vectors of the first real plot of an ngspice binary raw file, by name |
| | `check_time(time, source)` | raises unless time rises from point to point |
| | `crossings(time, values, level)` | the rising and the falling instants at which values cross level |
| | `nearest(instants, edge)` | the instant nearest to edge |
| | `first_fall(time, values, level, after, what, hint)` | the first fall through level after an instant, or an error naming what |
| | `trk_instants(time, trk, edge, start, stop, upper, hint)` | the trk fall nearest to edge and the last instant before it at upper times trk's level |
| | `read_pairs(path, keys)` | the key and value pairs that a deck echoes into a record file, each key of keys present once with a positive value |

## Spectral figures

You give `analyze` one coherent record, taken with no window, and the number
of tone periods in it. The record check runs first. A cycle count that shares
a factor with the record length makes the record repeat, so it is rejected
unless you pass `check=False`. The figures follow the conventions below.

| Figure | Definition |
|---|---|
| spectrum | one-sided power from `rfft` of the n samples, so a sine of amplitude A reads A^2/2 in its bin |
| signal | the single bin at `cycles` |
| DC | bin 0, left out of every sum and of the spur search |
| harmonics | orders 2 to 9, folded into the first Nyquist zone, each bin counted once; one that folds onto DC or the signal is left out |
| `sfdr_db` | signal over the largest other bin |
| `sndr_db` | signal over every other bin |
| `snr_db` | signal over every other bin except the harmonics |
| `thd_db` | harmonics over signal, in dBc |
| `enob` | (SNDR - 1.76) / 6.02 |

Two flags mark a record that does not exercise the converter. With `bits`
given, an SNDR that beats `ideal_sndr_db(bits)` by more than 0.5 dB is
flagged, as in the fs/4 story of "Why a data converter designer keeps a prime
number table". A record with no power outside the signal bin reports an
infinite SNDR and is flagged rather than raised. An ideal quantizer driven at
fs/4 gives such a record.

To pick a tone, ask `prime_cycles` for the largest prime count at or below
your target. It takes records of up to 2^32 samples. For the worked case of the same post, 2048 samples at 125 MS/s and
331 cycles give 20.20263671875 MHz.

## Sine-histogram DNL and INL

`sine_histogram` follows the DNL/INL code of EE247 Lecture 12 ("DNL/INL
Code"). The cumulative histogram gives each transition level through arccos,
so you need neither the amplitude nor the offset of the sine. The result is
held against an explicit code axis, the codes themselves, so no index shift
can creep in.

| Field | Meaning |
|---|---|
| `axis`, `counts` | every code from the least to the greatest seen, and its count |
| `codes` | the codes kept after `trim` codes are left out at each end |
| `dnl` | width of each kept code in LSB, minus one |
| `inl` | deviation in LSB of the transition from code k - 1 up to code k, against the line through the end transitions of the kept codes |
| `levels` | that transition on the arccos scale, where the sine spans -1 to 1 |
| `lsb` | mean width of the kept codes on that scale |
| `missing` | codes whose DNL lies below -0.9 LSB |

Drive the converter slightly past both ends, so the end codes hold the
clipped peaks, and keep the default `trim=2`. Raise `trim` when the input did
not clip. The LSB is the mean width of the kept codes, so DNL sums to zero
and INL is zero at both end transitions.

`trim` counts from the codes seen, so `trim=2` keeps codes 2 to 61 of the
lecture's code test. The lecture's `trunc=2` keeps codes 3 to 61, because its
linearized histogram already starts at code 1, and its DNL array carries a
leading zero that belongs to no code. The two agree within 0.0002 LSB on the
codes both keep. The lecture lists the raised transition under code 19, as
the top of that code. Here it is the INL of code 20, as the bottom of that
code.

A record that repeats within as many samples as the codes it spans is
rejected, because it tests too few input values. The lecture's "try fs/10!"
is such a record. Each sample may differ by one code from the median of the
first five periods at its phase, and one sample in a thousand may differ
more. So a sample that lands on a threshold, a glitch or a short start-up
does not hide the repeat. A tone dithered by noise of about half an LSB or
more is not caught, and its histogram shows the empty codes as missing. A
record may span at most 2^24 codes.

The search first compares 16 stretches of 16 samples spread over the record,
and it drops a trial period when more than two of those samples stray. So
three strays that fall in those stretches hide the repeat, though the whole
record would allow them. A start-up of three samples is such a case. Both
are listed misses in `tests/test_histogram.py`.

`by_thresholds` models a converter whose code is the number of thresholds
below the input. A threshold moved past its neighbour then only swaps two
transitions, and a code goes missing only where two thresholds meet.

## Command line

`python -m simtah.measure` reads a file with one value a line. Lines that
start with `#` are comments. Any other line that is not a number, a missing
file or an empty record ends the command with exit code 2 and a message.

| Command | Options |
|---|---|
| `spectrum FILE --cycles K` | `--bits N` for the better-than-ideal flag, `--no-record-check`, `--plot OUT.png` |
| `histogram FILE` | `--trim T`, `--plot OUT.png` |

The plot of a spectrum marks each harmonic by its order and the largest spur.
The plot of a histogram shows DNL with the missing-code threshold above INL.
The spectrum plot is 800 by 450 pixels and the histogram plot 800 by 550.
Plotting needs matplotlib, which `pip install simtah[plot]` brings.

### Example of a spectrum

`tests/cases/tone_331_8bit.txt` holds the prime-331 tone of 2048 samples
through the ideal 8-bit quantizer, written by `tests/cases/make_cases.py`.

```
$ python -m simtah.measure spectrum tests/cases/tone_331_8bit.txt --cycles 331 --bits 8
spectrum of tests/cases/tone_331_8bit.txt: 2048 samples, 331 cycles
sfdr_db = 67.71
sndr_db = 49.82
snr_db = 49.95
thd_db = -65.25
enob = 7.984
spur_bin = 1001
worst_harmonic = 9
ideal_sndr_db = 49.92
```

The SNDR sits 0.1 dB below the ideal figure, and no flag is printed.

### Example of a histogram

`tests/cases/code_test_6bit.txt` holds the lecture's code test. It is a 6-bit
converter with thresholds from -31 to 31 and the 20th threshold raised by
0.7 LSB, driven at 494 kHz + pi for 3162 cycles at 1 MS/s, 6401 codes on
the 0 to 63 axis.

```
$ python -m simtah.measure histogram tests/cases/code_test_6bit.txt
histogram of tests/cases/code_test_6bit.txt: 6401 codes, trim 2
codes = 2 to 61
dnl_max_lsb = -0.705 at code 20
inl_max_lsb = 0.760 at code 20
missing_codes = 0
code dnl_lsb inl_lsb
...
19 +0.702 +0.058
20 -0.705 +0.760
21 -0.020 +0.055
...
```

The raised threshold widens code 19 and narrows code 20, and the transition
into code 20 carries the INL. The other codes read up to 0.052 LSB, the
estimate's own spread with 6401 samples.

## Comparison with ADCToolbox

`tests/test_reference.py` holds `analyze` against `analyze_spectrum` of
ADCToolbox 0.9.1, an independent implementation that
`pip install simtah[test]` brings. The test calls it with settings that
follow the conventions of the table in "Spectral figures".

```python
adctoolbox.analyze_spectrum(record, win_type="boxcar", side_bin=0, max_harmonic=9,
                            nf_method=3, create_plot=False, show_label=False)
```

SFDR, SNDR, SNR and THD must agree within 0.1 dB, and ENOB within 0.017 bit,
which is 0.1 dB over 6.02 dB a bit. The test runs three records.

| Record | Cycles | `sfdr_db` | `sndr_db` | `snr_db` | `thd_db` | `enob` |
|---|---|---|---|---|---|---|
| `tests/cases/tone_331_8bit.txt` | 331 | 67.71 | 49.82 | 49.95 | -65.25 | 7.984 |
| `tests/cases/code_test_6bit.txt` | 3162 | 17.88 | 13.57 | 13.57 | -47.91 | 1.962 |
| synthetic, 4096 samples, H3 at -80 dBc in bin 1033, seeded white noise at -100 dBc | 1021 | 80.00 | 79.95 | 100.04 | -80.00 | 12.989 |

In a run of `pytest -s tests/test_reference.py` with numpy 2.4.6, both gave
each figure of the table to within 4e-12 dB, which is rounding. On the synthetic
tone the test also holds SFDR and THD of both within 0.1 dB of the hand
values of 80 dB and -80 dBc.

The code test is not exactly coherent. Its tone of 494 kHz + pi at 1 MS/s
runs about 3162.01 cycles in 6401 samples. adctoolbox places the harmonics
from a fundamental refined by interpolation, 3162.02 bins here, so the test
also checks that it takes bin 3162 as the signal and the same harmonic bins
as `analyze`.

A last test shows that the tolerance catches a real difference. adctoolbox
with its defaults moves THD of the prime-331 tone by 0.81 dB.

### Conventions of adctoolbox

Called with its defaults, `analyze_spectrum` differs from `analyze` in the
conventions below. The last column gives the setting that the test uses to
remove each difference.

| Convention | `simtah.measure` | adctoolbox default | Setting in the test |
|---|---|---|---|
| window | none | Hann, `win_type="hann"` | `win_type="boxcar"` |
| signal bins | the single bin at `cycles` | the fundamental bin and `side_bin` bins on each side, with `side_bin=None` found from where the leakage of an ideal tone falls under the median bin, 1 on the prime-331 tone and 11 on the code test | `side_bin=0` |
| harmonics | orders 2 to 9, one bin each | orders 2 to 5 with `max_harmonic=5`, each summed over `side_bin` bins on each side | `max_harmonic=9` |
| noise for SNR | every bin except DC, the signal and the harmonics | median of three estimates with `nf_method=0`, the median bin divided by 0.72 and multiplied by the bin count, the mean of the middle 90 % of sorted bins times the bin count, and the sum of the bins outside the signal and the harmonics | `nf_method=3`, the sum |
| fundamental | the bin at `cycles` that you give | the largest bin above DC, as it takes no cycle count, and the harmonic bins from that bin refined by parabolic interpolation when both neighbours lie within 40 dB of it | none, the test checks the bins on the code test |
| DC | bin 0 left out of every sum and of the spur search | record mean subtracted before the FFT, then the bins below `side_bin` cleared | none, with `side_bin=0` bin 0 stays in its sums but holds only rounding |
| spectrum scaling | `rfft` power over n squared, the bins between DC and Nyquist doubled | record scaled to a peak of 1 by half of max minus min, power times 4 for a boxcar, DC and Nyquist halved | none, every bin reads twice the simtah bin of the scaled record, so the ratios are the same |
| empty power | infinite SFDR, SNDR and SNR, THD of minus infinity, and a flag | a floor of 1e-15 on harmonic and noise power, and 1e-20 added to the SNDR noise | none, see below |
| largest spur | the largest single bin other than DC and the signal | the largest bin outside the signal bins, summed over `side_bin` bins on each side | `side_bin=0` |
| record check | a cycle count that shares a factor with n is rejected, and `bits` flags an SNDR better than ideal | neither | none, the records pass the check |
| plot and messages | a plot only from the command line with `--plot` | `create_plot=True` draws a matplotlib figure, and `show_label=True` prints a warning when a harmonic folds onto the fundamental | `create_plot=False`, `show_label=False` |
| several records | one record | a 2-D array of records is averaged in power | one record |

The floors set the figures of a record with no power outside the signal. A
sine of amplitude 1, 4096 samples and 1021 cycles, gives infinite figures
and a flag from `analyze`. adctoolbox gives SFDR 265.5 dB, SNDR 200.0 dB,
SNR 150.0 dB, THD -150.0 dBc and ENOB 32.93 from the settings of the test.

### Figures of the defaults

With its defaults, `analyze_spectrum(record, create_plot=False)`, adctoolbox
reads the prime-331 tone of `tests/cases/tone_331_8bit.txt` as below. The
last three columns change one default at a time from the settings of the
test, to show where each difference comes from.

| Figure | `analyze` | adctoolbox defaults | Hann window, `side_bin` auto | `max_harmonic=5` | `nf_method=0` |
|---|---|---|---|---|---|
| SFDR (dB) | 67.71 | 67.85 | 67.85 | 67.71 | 67.71 |
| SNDR (dB) | 49.82 | 49.83 | 49.83 | 49.82 | 49.82 |
| SNR (dB) | 49.95 | 50.55 | 50.01 | 49.89 | 47.41 |
| THD (dBc) | -65.25 | -66.06 | -63.75 | -68.00 | -65.25 |
| ENOB | 7.984 | 7.986 | 7.986 | 7.984 | 7.984 |

The defaults matter most on a record that is not coherent. On the code test
the Hann window holds the leakage near the tone, and the 23 signal bins of
`side_bin` 11 count it as signal. adctoolbox then reads SNDR 37.44 dB and
SFDR 51.48 dB where `analyze` reads 13.57 dB and 17.88 dB. These figures
come from single calls of both with adctoolbox 0.9.1 and numpy 2.4.6.

## Speed

`python -m simtah.measure.speed` times the spectrum of 2^20 samples and the
histogram of 10^7 codes. It then times adctoolbox on the same spectrum record
with the settings of the test and prints the ratio of the two medians. It
exits with 1 when adctoolbox is not installed. Both measurements are
vectorised, and `doc/budget.md` keeps the figures. The records come from
`spectrum_tone`, `histogram_tone` and `slow_tone` in `speed.py`, which the
tests call with short lengths.


## How the tests were probed

A random draw of 60 single-line mutants with seed 20261225, over
`simtah/measure/` and the fft post script and raw reader at commit b111a4e,
each run against `pytest -x`, killed 48. That draw was made before the tests
below were written and was not rerun. Of its 12 survivors, 9 are now killed.
Each was applied to a scratch copy of the work tree. The named test passed on
the clean copy and failed on the mutant, and the whole suite failed on it.
The plot code has since been split into figure builders, so the figure width
and resolution mutants were applied to `HISTOGRAM_INCHES`, `PLOT_DPI` and the
`savefig` call, where those numbers now live.

| Mutant at b111a4e | Test that kills it |
|---|---|
| `quantizer.py:17`, `least=1` to `2` | `test_quantizer.py::test_ideal_takes_a_single_sample` |
| `coherent.py:60`, `< 2` to `< 3` | `test_coherent.py::test_two_is_the_least_prime` |
| `histogram.py:125`, `< 2` to `<= 2` | `test_histogram.py::test_six_codes_keep_two_after_trimming_two` |
| `histogram.py:125`, `2 * trim` to `3 * trim` | the same |
| `histogram.py:151`, `greatest + 1` to `+ 2` | `test_histogram.py::test_axis_spans_the_codes_seen_once_each` |
| `__main__.py:131`, `is not None` to `is None` | `test_measure_command.py::test_spectrum_of_the_prime_tone` |
| `__main__.py:13`, `-300` to `+300` | `test_measure_command.py::test_spectrum_plot_limits_and_data` |
| `__main__.py:92`, figure width 8 to 9 | `test_measure_command.py::test_plot_writes_a_png_of_its_size` |
| `__main__.py:104`, dpi 100 to 101 | the same |

Three survivors are left alive.

| Mutant at b111a4e | Why no test kills it |
|---|---|
| `__main__.py:73`, harmonic label offset (0, 6) to (1, 6) points | The label moves one point to the right and still stands over its bin. The plot tests hold the label text and the bin and level it marks. |
| `__main__.py:94`, missing-code line width 0.8 to 1.8 | The line is drawn thicker at the same -0.9 LSB, which the plot test holds. |
| `benches/fft.py:118`, `other_falls > rise` to `>=` | The raw reader and the post script now reject a time axis that does not rise at every point. On a rising axis the overlap branch is reached only when the other phase has no fall at or before the rise since its last rise, so the two comparisons pick the same falls. A script comparing both forms of `phase_gaps` on 200,000 random rising axes, with levels at the threshold included, found no difference. |

### Second draw

A second draw of mutants over `simtah/measure/` left the four survivors
below, given by their lines at commit 7369624. Three are now killed. Each
was applied to a throwaway copy of the work tree, and only the named tests
were run there. They passed on the clean tree and failed on the mutant. The
benchmark records are now built by the functions of `speed.py` named in
"Speed", so the two `speed.py` mutants were applied to the same lines in
`histogram_tone`.

| Mutant at 7369624 | Test that kills it |
|---|---|
| `__main__.py:169`, table header `print` to `pass` | `test_measure_command.py::test_histogram_table_has_its_header` |
| `histogram.py:24`, `REPEAT_PROBE_STRAYS = 2` to `3` | the listed misses `test_histogram.py::test_three_strays_in_the_probes_do_not_hide_the_repeat` and `test_tenth_rate_tone_with_a_three_sample_start_up_is_still_rejected`, which pass on the mutant and so fail as strict listed misses |
| `speed.py:82`, histogram tone target 0.1 to 0.11 of the rate | `test_speed.py::test_histogram_tone_lies_at_the_largest_prime_below_a_tenth` |

The records written for the probe mutant show a real fault, given in
"Sine-histogram DNL and INL".
`test_two_strays_in_the_probes_do_not_hide_the_repeat` and
`test_three_strays_outside_the_probes_do_not_hide_the_repeat` hold the
cases around it.

One survivor is left alive.

| Mutant at 7369624 | Why no test kills it |
|---|---|
| `speed.py:84`, histogram tone `1.01` to `-1.01` | The flipped tone is the same tone half a period later. With a prime cycle count the record holds the same phases in another order, so the benchmark times the same measurement, and it prints only times. One run of a script that built both records of 10^7 codes with numpy 2.4.6 found two samples moved by one code through rounding at a threshold, and DNL and INL within 0.0005 LSB of each other. |
