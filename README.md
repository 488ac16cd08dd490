# simtah

simtah is a Python library of SKY130 layout primitives, the track-and-hold
blocks built from them, and the measurement code that proves each block. You
use it to characterise a data-converter front end without redrawing the
bootstrapped switch, the MIM hold capacitor or the guard rings on every chip.

The first block is a single-ended bootstrapped track-and-hold (`tah`) that
samples a 2 Vpp input at 10 MS/s onto a 2 pF MIM hold capacitor from a 3.3 V
supply. The device ratings are met at 3.3 V and are exceeded about 0.15 V
above it. Its specification is `signoff/tah.limits.toml`. A digital clock model
in `rtl/` drives it in the benches.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout from its generator into `build/gds/` and the clock library into `build/clock/`, and runs `signoff run signoff/tah.toml` |
| `make test` | runs the pytest suite and the Icarus clock bench, builds the layouts and the clock library, runs `signoff run signoff/tah.toml` whole and prints `signoff/pending` |
| `make clock` | builds the d_cosim library of `rtl/tah_clock.v` with Verilator through ngspice's `vlnggen` |
| `make clock-test` | runs `rtl/tah_clock_tb.v` under Icarus |
| `make probe-stand-ins` | writes the probe copy of the schematics with the layout's stand-in capacitors into `build/stand_ins/` and runs the soa bench and the noise-free fft deck on it, outside `make test` |
| `signoff sim signoff/tah.toml startup --corner ss_rc_low --at temp=-40 --schematic` | runs the 2 ms start-up bench at one point, outside `make test` (doc/soa.md) |
| `python -m simtah.benches.warmup FOLDER` | checks that the fft record in the run folder of an `fft_probe` or `fft_probe_quiet` deck starts at full boost (doc/fft.md) |

`make test` is the test command that CI runs through `.ci/run`. The build
writes only under `build/`.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`, which names every figure not met yet and every part of the
specification not built yet. No release is cut while that list holds a row.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification at every corner |
| KLayout and its Python module `klayout` | layout generators, the kit's DRC deck |
| Magic | extraction, Magic's full DRC rules |
| Netgen | LVS |
| ngspice | the benches, with its `vlnggen` script and the d_cosim model |
| Verilator and g++ | the clock library for ngspice |
| Icarus Verilog (`iverilog`, `vvp`) | the clock bench |
| Python 3.11 or newer, `make` | the build |
| numpy, and matplotlib for plots | the measurements, from PyPI |
| pytest and docutils | the tests, and the reStructuredText check of the design review table, from PyPI |
| adctoolbox 0.9.1, with its scipy | the independent reference that the spectral figures are compared with, from PyPI |
| the SKY130 kit in `$PDK_ROOT` (`sky130A`) | layers, rules and models |

`.ci/run` installs the Debian and PyPI packages the project uses and creates
the virtual environment in `build/venv`. The EDA tools and the kit are the
machine's own, and `.ci/run` stops at once if one is missing.

## Layout

| Path | Contents |
|---|---|
| `simtah/layout/` | layer table and rule values, boxes and via stacks, thick-oxide MOS, guard rings, MIM units and arrays, and the n-well extent of a ringed PMOS |
| `simtah/cells/` | the cells `tah_hold` and `tah_main_switch`; `python -m simtah.cells OUTDIR` writes their GDS |
| `simtah/measure/` | coherent tones, spectral figures, sine-histogram DNL and INL, and the waveform module that reads ngspice raw files and finds level crossings for the benches and the checks; `python -m simtah.measure` runs the figures on a file |
| `schematic/` | hand-written SPICE subcircuits of each cell, `tah` and `tah_switch` among them |
| `rtl/` | the clock model `tah_clock.v` and its Icarus bench |
| `benches/` | ngspice decks and the stand-in capacitors of the probe copy |
| `simtah/benches/` | post scripts of the benches, the commands of the soa and start-up benches, the fft warm-up check, the ngspice run and environment helpers they share, the turn-off edge plot and its slope against vin, and the writer of the stand-in probe copy |
| `simtah/checks/` | the terminal-voltage and junction check that the soa bench runs |
| `signoff/` | configuration, locked specification, pending list |
| `tests/` | pytest tests of the generators, the junction areas, the measurements, the post scripts, the soa check, the clock fault and the design review table, with the records the project writes in `tests/cases/` and the fault patches in `tests/faults/` |
| `doc/` | layout and measurement guides, the guides of the fft, soa, bw, feedthrough, noise and pedestal benches, the record of the precharge attempts, the design review table `doc/design_review.rst`, time and capacitance budget |
