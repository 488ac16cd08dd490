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

## Speed

`python -m simtah.measure.speed` times the spectrum of 2^20 samples and the
histogram of 10^7 codes. Both are vectorised, and `doc/budget.md` keeps the
figures.
