# Design review table

This table follows each finding of the design review of the architecture,
and each case of the second review of the plan, to the test, run or step of
the plan that covers it. A step number is a step of the architecture's order
of work. "Open" means that the named step has not landed yet.

## Findings of the design review

| Id | Finding in short | Covered by | Status |
|---|---|---|---|
| DR-1 | clock_gap and ktc_agreement need pending rows, and a fault needs a passing item | rows `tah:spec:clock_gap*` and `tah:spec:ktc_agreement*` in `signoff/pending`, copied from the locked list; no `[[fault]]` is listed until its target item passes at every point (steps 3 and 4) | rows in place, faults open |
| DR-2 | soa must not fail on MIM and extracted R and C | the soa check and its tests (step 4) | open |
| DR-3 | bandwidth budgeted at the wrong capacitance and input level | extracted `tah_hold` measured with `benches/hold.sp` at 2.40 pF at ss, so Ron must stay at or below 332 ohm, see `docs/budget.md`; the bw bench at bottom, middle and top of the range (step 4) | capacitance measured, bench open |
| DR-4 | a wildcard pending row hides a schematic regression | narrowing `tah:spec:ROW*` to `tah:spec:ROW` in the landing where `ROW/schematic` first passes (steps 3 and 4) | open |
| DR-5 | reset and ben falling never simulated | Icarus clock bench (step 3), soa bench and clock_gap over the whole transient (steps 3 and 4) | open |
| DR-6 | datasheet compared against figures CI cannot reproduce | datasheet regenerated from a committed table (step 7) | open |
| DR-7 | CI budget against the per-run bound | `docs/budget.md`, with the measured time of every step of `.ci/run` | started, benches open |
| DR-8 | the histogram case did not pin the code | `tests/test_histogram.py`: the lecture's code test on the 0 to 63 axis with code = thresholds below the input, DNL(19) = +0.7 and DNL(20) = -0.7 within 0.05, INL of transition 20 at +0.7, a second case at the 40th threshold, the same record offset by -32, a threshold meeting the next as a missing code, and the fs/10 record rejected | covered; the 0.05 bound on every other code is a listed miss at 0.052 LSB |
| DR-9 | benches need device names that extraction removes | benches probe pins and labelled nets only (step 4) | open |
| DR-10 | switch sized for bandwidth, not SFDR | `tah_main_switch` takes finger width, length and count as parameters; the fft bench sets them (step 3) | parameters in place, sizing open |
| DR-11 | hold feedthrough on the extracted netlist | vss shields over the gates of `tah_main_switch`; `benches/switch_off.sp` and the sum over the extracted netlist give C(vin, vout) of 0.243 fF, see `docs/budget.md`; the whole block's coupling (step 6) | switch cell within the 1.2 fF budget, block open |
| DR-12 | fine-step kT/C source and a weak variance test | trnoise stepping once per sample, rms at tt on 1024 samples (steps 3 and 4) | open |
| DR-13 | a body tied to the source forward-biases into the hold node | `tah_main_switch` has its body on the vss ring; a body switched by phase, if chosen, comes with the switch (step 3) | body on vss, open |
| DR-14 | SFDR included the DC bin, and fs/4 could raise | `tests/test_spectrum.py`: a DC level ten times the tone leaves every figure unchanged, the fs/4 record is rejected by the record check and flagged with it off, and a pure tone reports an infinite SNDR with a flag and no error | covered |
| DR-15 | the pedestal spread would measure noise | pedestal bench without trnoise (step 4) | open |

## Cases of the second review

The second review read the plan and the specification. Both cases below held
for the plan as written. Neither part is built yet, so each rule stands in
the reason of a row of `signoff/pending` until its bench lands.

| Id | Case | Rule | Pending row |
|---|---|---|---|
| SR-1 | The plan pulls the switch gate to vss only while hld is high. After trk falls, and after ben falls or reset in track, the gate floats high and the switch stays on, which no row would see. | Pull the gate to vss whenever trk or ben is low, and let hld only recharge the boost capacitor. A bench shows that vout stops following vin at the fall of trk, after ben falls and in reset. | `tah:spec:sfdr*` |
| SR-2 | No binding figure is simulated under mismatch, so a design that cancels channel charge with a dummy switch could pass every row on nominal devices and miss on real ones. | Before a release, run every binding bench on at least 30 mismatch samples at its row's worst corner on the extracted netlist, and hold each sample to the row's limit. | `simtah:study:crossings` |
