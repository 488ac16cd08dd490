Design review table
===================

The architecture of the track-and-hold went through a design review of three
side-by-side readings, a second review of the plan, a reading of the changed
plan with a trial of the switch at all nine points, and a reading of the
switched-body switch with short probes. Probes of the landed schematic switch
and a fourth reading of the plan followed. A fifth reading came after the
precharge redesign, with a probe of the landed precharge at held-out points
and a probe with the layout's loads stood in. Two readings of the NMOS
precharge that replaced the floating-well precharge followed. Each finding
has an identifier from DR-1 to DR-60. The design of the schematic-level switch
added the findings SD-1 to SD-10 from its sizing runs, ngspice runs of
exploration decks that the repository does not keep, outside CI at the 9
points of tt, ss and ff, and the redesign of its precharge added SD-11 to
SD-13 from the attempts in doc/attempts.md. The soa bench's starting state
added SD-14 and SD-15, and a clock run that did not start SD-16. This
table gives one row for each, with the case that fails, its severity, the
fix in the plan or the reason for none, and the test or run that covers it
with its status.

A step is a step of the architecture's order of work. "Open" means that the
covering part has not landed yet, so the case stands in the reason of a row
of ``signoff/pending`` or waits for the named step or issue. A status that
names 9 points gives a run made before the corner ss_rc_low joined the
specification. The rows that the NMOS precharge touched give its runs at 12
points.

Severity
   high
      A block that misses its specification could pass, or a correct block
      or CI would fail.
   medium
      A check, budget or test cannot run, outgrows its slot or does not pin
      its case, or the block loses a sample outside every row.
   low
      A margin, a stretch row or a rule that signoff itself refuses.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR-1
     - clock_gap and ktc_agreement fail until the layout exists and had no
       pending row. A fault aimed at an item that already fails proves
       nothing.
     - high
     - The locked list holds ``tah:spec:clock_gap*`` and
       ``tah:spec:ktc_agreement*``. A fault is listed only once its item
       passes at every point, and names the schematic item until the layout
       exists.
     - ``signoff run signoff/tah.toml`` in CI compares the lock. The
       schematic items of sfdr, sndr, supply_current and clock_gap pass at
       all 9 points, and the fault boost_cap_tenth names
       ``spec:sfdr/schematic`` and is caught. clock_gap's fault is open
       (step 4), and ktc_agreement passes on the schematic at its one point
       (doc/noise.md).
   * - DR-2
     - ``cap_mim_m3_1`` and the extracted R and C carry no voltage in their
       names, so a rule that fails on an unreadable limit failed soa at all
       nine points.
     - high
     - MOS limits come from the device names. MIM and extracted R and C are
       listed in a note as not judged. Any other element without a readable
       limit fails.
     - ``tests/test_soa.py`` counts a MIM, a well junction diode and
       extracted R and C as not judged, and fails a source, a diffusion
       diode and a name with no readable limit. The soa bench lists the 8
       MIM of ``tah`` as not judged at all 9 points. Done for the
       schematic.
   * - DR-3
     - Ron was budgeted at 2 pF and mid-range, while the hold capacitance
       rises at ss and body effect raises Ron at the top of the range.
     - high
     - Ron at most 331 ohm at ss, 125 C, cap high and the top of the range
       (DR-26). The bw bench judges f3db at the bottom, middle and top of the
       range.
     - ``signoff sim signoff/tah.toml hold --corner ss`` gives 2.399 pF on the
       extracted ``tah_hold`` (doc/budget.md). The bw bench prints f3db at
       0.65, 1.65 and 2.65 V, and the least of the 12 points on the
       schematic is 442.247 MHz, at ss, 125 C and 2.65 V (doc/bw.md).
       ``tests/test_bw.py`` passes. Done for the schematic. The extracted
       netlist waits for the layout.
   * - DR-4
     - The key ``tah:spec:ROW*`` still covers ``ROW/schematic`` after it
       first passes, so a later schematic miss stays green until the layout
       lands.
     - medium
     - Narrow the key to ``tah:spec:ROW`` in the landing where
       ``ROW/schematic`` first passes at every point.
     - The keys of sfdr, sndr, supply_current and clock_gap are narrowed
       to ``tah:spec:ROW`` in the landing where their schematic items
       first pass at all 9 points, and soa's in the landing of the soa bench.
       The other rows are open (step 4).
   * - DR-5
     - Reset and ben falling were never simulated, so an overlap of trk and
       hld or a gate overstress on those edges could pass.
     - high
     - The RTL holds both phases low in reset and drops trk first when ben
       falls. The Icarus bench, the soa bench and the clock_gap figure cover
       both over the whole transient.
     - The Icarus clock bench checks reset and run falling in each of the
       four states and passes. clock_gap_ns is read over the whole
       transient, start-up included. The soa bench stops and resets the
       clock in track at both ends of the range, in hold and in both gaps
       at all 9 points, and fails a run whose pins do not follow its table.
   * - DR-6
     - A datasheet compared with committed figures could never pass, because
       CI's short run cannot reproduce a full-length run.
     - medium
     - Commit the full run's value table with its command and commit. CI only
       regenerates the datasheet from that table and compares.
     - The datasheet generator (step 7). Open.
   * - DR-7
     - About 90 transient runs at up to 60 s each do not fit the CI slot on
       2 cores.
     - medium
     - A CI-length run takes at most 15 s on the extracted netlist (DR-21).
       doc/budget.md keeps the run count and time of every bench.
     - doc/budget.md holds the measured time of every CI step on 2 cores
       and of each bench. The bw, feedthrough, noise and pedestal benches
       are open (step 4).
   * - DR-8
     - A histogram test written from "the code below and the code above" let
       a port that raises the wrong threshold pass.
     - medium
     - The lecture's code test on the 0 to 63 axis, with the code taken as
       the count of thresholds below the input, DNL(19) = +0.7 and
       DNL(20) = -0.7 LSB, and a second case at another threshold.
     - ``tests/test_histogram.py`` passes in CI. Its bound of 0.05 LSB on
       every other code is a listed miss at 0.052 LSB on code 54.
   * - DR-9
     - The noise bench and the bw cross-check read switch devices by name,
       which extraction renames, so both runs would be void once the layout
       lands.
     - high
     - Ron comes from a small DC current step at the pins in track, and Ch
       from .ac at vout in hold. Benches probe only pins and labelled nets.
     - ``benches/hold.sp`` and ``benches/switch_off.sp`` probe pins only.
       ``benches/bw_ron.sp`` measures Ron with a 20 uA step into vout in
       track and Ch with .ac at vout in hold, pins only, and its pole lies
       within 0.6 % of the bw bench's f3db at ss and 125 C and at ss and
       -40 C (doc/bw.md). The noise bench reads Ron from current steps
       at vout in track and Ch from .ac at vout, pins only (doc/noise.md).
       Done for the schematic.
   * - DR-10
     - The switch was sized for bandwidth. With the body at vss the Ron swing
       holds SFDR near 60 dB, and a wider switch adds signal-dependent
       channel charge.
     - high
     - A body switched by phase, a switch of about 20 um at L 0.5 um, and a
       gate fall within 0.2 ns. The fft bench sets the width at all nine
       points.
     - ``tah_switch`` uses four 5.5 um fingers with the body switched,
       inside one bin of the kit's model (DR-60). The fft bench passes sfdr
       at all 12 points on the schematic, worst at ss_rc_low and 125 C.
   * - DR-11
     - The facing source and drain straps of a 40 um switch extract to a few
       fF, near -57 dB of feedthrough.
     - high
     - A budget of 1.2 fF for the extracted C(vin, vout), with vss shields
       over the gates between the straps.
     - ``signoff sim signoff/tah.toml switch_off`` gives 0.243 fF extracted at
       tt, ss and ff, against 4.06 fF without shields (doc/budget.md). The
       feedthrough bench gives -120.89 dB at the worst of 12 points on the
       schematic of the whole block (doc/feedthrough.md). The extracted
       block is open (step 6).
   * - DR-12
     - A trnoise step far below RC forces about 1.8 million time points a
       record, and a 15 percent check on a 256-sample variance fails a
       correct circuit at about half the points.
     - high
     - trnoise steps once per sample with its knots at the sampling instants.
       ktc_agreement judges rms on at least 1024 samples at tt within
       10 percent.
     - The fft bench steps its trnoise source once per sample with knots
       at the sampling instants and passes sndr at all 9 points. The noise
       bench judges the rms of 1024 held samples at tt, and eight runs on
       the schematic gave ktc_error_pct from 0.22 to 3.58 percent
       (doc/noise.md). Its run takes 265 to 326 s. The extracted item waits
       for the layout.
   * - DR-13
     - A p-well tied to vin in hold forward-biases into the hold node and
       clamps vout near vin - 0.6 V.
     - high
     - The well is tied to vin only while the switch is on, through a small
       NMOS that shares the boosted gate, and to vss while it is off. The
       1.65 V common mode of DR-20 replaces the earlier 1.2 V.
     - The drawn ``tah_main_switch`` still has its body on the vss ring. The
       switched body comes with ``tah_switch`` (step 3) and its primitive
       (step 5). Open.
   * - DR-14
     - SFDR counted the DC bin, and an fs/4 record of an ideal quantizer could
       raise instead of being flagged.
     - high
     - Bin 0 is out of every sum and of the spur search. An infinite SNDR is
       reported and flagged.
     - ``tests/test_spectrum.py`` passes in CI. A DC level ten times the tone
       leaves every figure unchanged, and the fs/4 record is rejected by the
       record check and flagged without it.
   * - DR-15
     - With trnoise in the pedestal bench, the 30-sample sigma would read
       about 46 uV of kT/C over about 27 uV of mismatch.
     - low
     - The pedestal bench carries no trnoise.
     - ``benches/pedestal_bench.spice`` holds vin at 1.65 V DC with no
       noise source. 30 samples at tt and 27 C on the schematic gave a
       sigma of 18.9 uV (doc/pedestal.md). The extracted netlist waits for
       the layout. Done on the schematic.
   * - DR-16
     - The gate was pulled to vss only while hld was high. In the gap after
       trk falls, after ben falls and in reset, the gate floats high and vout
       keeps following vin. Feedthrough run with hld high never saw it.
     - high
     - Pull the gate to vss through a series device whenever trk or ben is
       low, and let hld only recharge the boost capacitor. The feedthrough
       bench runs in all four off states and reports the worst.
     - ``tah_switch`` pulls the gate down whenever trk or ben is low. The
       fft bench passes at all 9 points. The feedthrough bench enters each
       of the four off states from a track phase and gives -120.89 dB at the
       worst of 12 points on the schematic. With the pull-down driven by hld
       it reads about 0 dB in the other three states, and
       ``tests/test_feedthrough.py`` runs that case (doc/feedthrough.md).
       Done for the schematic.
   * - DR-17
     - No binding figure was checked under mismatch, so a dummy switch that
       cancels channel charge passes on nominal devices and misses on real
       ones.
     - high
     - No dummy switch is used. Every binding row that mismatch moves gets a
       twin of 30 fixed-seed samples at its worst point once the layout
       exists, in CI where the budget allows and in the mismatch study
       otherwise.
     - Pending row ``simtah:study:mismatch``. Open (steps 6 and 8).
   * - DR-18
     - The Ron swing and the turn-off instant were budgeted apart but add in
       phase. With the body at vss no width reached 66 dB at all nine points
       in a trial.
     - high
     - A body switched by phase in an isolated p-well, one budget of
       16 ps/V for the sum of the delay slopes, a gate fall of 0.2 ns at a
       fixed rate, and a boost capacitor at least 20 times the switch gate.
     - The fft bench at all 9 points passes sfdr on the schematic. The
       trk-to-turn-off delay moves by 3 to 5 ps per volt of input in the
       sizing runs. The gate fell in at most 0.18 ns (SD-8).
   * - DR-19
     - A twin that misses outside CI had no place on the pending list.
     - medium
     - The locked row ``simtah:study:mismatch`` stays until a recorded study
       on the released commit shows every twin outside CI passing.
     - The row stands in ``signoff/pending``, which ``signoff lock`` accepts.
       The study is open (step 8).
   * - DR-20
     - At a 1.2 V common mode the top of the range left at most 2.8 V of
       boost within the 5.0 V gate-to-body limit, so soa would fail at every
       corner.
     - high
     - The body follows the source in track, so the gate sits only the boost
       above the body. The common mode is 1.65 V and the input spans 0.65 to
       2.65 V.
     - ``tah_switch`` and the fft bench run at a 1.65 V common mode. The
       soa bench gives a least terminal-pair margin of 1.48 to 1.52 V at
       all 9 points, and soa passes on the schematic (doc/soa.md).
   * - DR-21
     - The CI budget was not recounted for the mismatch twins, and the
       trial's transistor bootstrap took 37 to 48 s a run.
     - medium
     - A twin enters CI only with its measured cost in doc/budget.md. A
       CI-length run stays within 15 s, and the fft bench's CI length is set
       by measurement.
     - doc/budget.md gives 24.7 to 27.2 s for a CI-length fft run on the
       schematic of commit 3b5fe53, 10 to 12 s over the 15 s bound. The
       redesigned precharge took ``tah_switch`` from 37 to 51 devices and
       the tt and 27 C run from 19.7 to 26.2 s. The extracted figure waits
       for the layout (step 6). Open.
   * - DR-22
     - A twin of clock_gap cannot run, since its 30 samples agree and signoff
       rejects such a twin.
     - low
     - Twins go only to rows that mismatch moves. The configuration gives the
       reason beside each row without one.
     - ``signoff/tah.toml`` once the layout exists (step 6). Open.
   * - DR-23
     - Bootstrap NMOS devices other than the switch see up to 5.8 V from a
       boosted gate to a vss body. Series protection devices do not limit
       that pair.
     - high
     - Every NMOS whose gate can be boosted sits in the switched isolated
       p-well. A PMOS whose n-well is the top plate precharges the top plate.
       A doubler's NMOS sits in an isolated p-well at vdd.
     - Every NMOS with a boosted gate in ``tah_switch`` has the well as
       its body. The top plate is precharged by the NMOS XPR with its body
       at vss (DR-46), whose gate pg stays at or below 4.7817 V. soa passes
       at all 12 points with margin_v at least 0.2183 V. Done for the
       schematic.
   * - DR-24
     - Only hld reset the bottom plate, so the top plate floated at vin plus
       the boost through every gap, after ben falls and in reset, and
       overstressed or drained through the top-plate PMOS.
     - high
     - The bottom plate is pulled to vss by the condition that pulls the gate
       down, delayed until the gate has fallen. hld only precharges the top
       plate.
     - ``tah_switch`` ties the bottom plate to the well once the gate has
       fallen, and the well goes to vss. The soa bench covers the gaps,
       the stops and the resets at both ends of the range, and soa passes
       at all 9 points.
   * - DR-25
     - A body tie that shares the gate does not meet both well conditions by
       itself. A 2 um tie forward-biases the drain junction by up to 0.88 V,
       a 0.42 um tie leaves the gate 5.02 V above the well, and no row saw
       the forward bias.
     - high
     - Set the tie width and the gate rise together at all nine points, let
       the vss tie go before the gate rises, and place the vss tie device
       outside the isolated well. The soa bench prints forward_v, which
       junction_bias holds to 0.4 V.
     - ``tah_switch`` uses a 1 um tie and a well capacitance (SD-2). The
       soa bench finds the well at most 0.05 V above vout at all 9 points,
       and junction_bias passes there. Its pending key is narrowed to
       ``tah:spec:junction_bias`` for the extracted netlist.
   * - DR-26
     - A budget of 332 ohm into 2.40 pF gives 199.8 MHz, below the row.
     - low
     - The budget is 331 ohm.
     - doc/budget.md states 331 ohm. The bw_ron deck measures 155.75 ohm at
       ss, 125 C and 2.65 V and 89.45 ohm at -40 C on the schematic
       (doc/bw.md). Done for the schematic.
   * - DR-27
     - If trk came first after ben rises, the first track phase found the
       boost capacitor empty, and the fft bench's 8 warm-up samples hid it.
     - medium
     - The first phase after ben rises is hld.
     - The Icarus clock bench checks that hld comes first after ben rises,
       also after a restart, and passes.
   * - DR-28
     - With vdd ramped from 0 V and ben low, nothing drove the top plate
       until the first hld, so the vdd diffusion of the precharge PMOS was
       forward-biased into its top-plate n-well through start-up and
       reset. The benches hid it, since vdd was present at t = 0.
     - high
     - The top plate is precharged whenever hld is high or ben is low. The
       soa bench ramps vdd from 0 V in 50 ns with ben low and holds reset
       for 1.2 us.
     - The soa bench runs at all 12 points in CI. With the NMOS precharge
       the stretch to the first ben rise leaves at most 0.3370 V of forward
       bias, at XTG at the end of the input's rise before the supply at ff
       and -40 C (doc/soa.md). Done for the schematic.
   * - DR-29
     - No schematic MOS carried ad, as, pd or ps. The kit's version 4.5
       models then give a device a fixed 1e-14 A junction saturation
       current and no junction capacitance, so a forward bias drew about
       20 times the current that the drawn diffusion gives, and no junction
       loaded any node.
     - high
     - Every schematic MOS carries the areas and perimeters that
       ``junction_areas`` of the MOS primitive gives for its drawing.
       junction_bias judges the voltage whatever the current.
     - ``tests/test_junctions.py`` holds ``junction_areas`` to the drawn
       GDS of six devices and every MOS line of ``schematic/`` to the
       function. LVS of ``tah_main_switch`` still passes. Done.
   * - DR-30
     - The boost capacitor was sized at 1.6 pF to keep the top plate's dip
       within the junction_bias row, four times past the sfdr optimum of
       0.25 to 0.4 pF.
     - medium
     - No junction of the precharge may be forward-biased by the dip
       (DR-36), and the boost capacitor is sized for sfdr. Each attempt
       goes in doc/attempts.md.
     - The boost capacitor sweep with the stand-ins at the worst point,
       ss_rc_low and 125 C, with the noise at zero, has a flat optimum near
       1.0 pF. The design takes 0.65 pF, the smallest size within 0.5 dB
       of the sweep's best (doc/attempts.md). Done for the schematic.
   * - DR-31
     - With the boost capacitor at a tenth, sfdr fell by only about 1 dB
       below the row at ff and 125 C, so the sfdr fault is not caught,
       while the precharge junction was forward-biased at every point.
     - medium
     - A second entry, boost_cap_tenth_junction, holds the same patch to
       junction_bias. The nominal design is not weakened.
     - boost_cap_tenth_junction retired with the floating-well precharge
       (DR-50). At 0.65 pF the patched copy misses sfdr at all 12 points,
       7.0 to 37.7 dB with the CI deck (doc/attempts.md). Done for the
       schematic.
   * - DR-32
     - The 256-sample deck with the noise at zero stalled at ff and 125 C
       at a trk fall, the same way twice, and trnoise could lead any CI run
       to such an edge.
     - high
     - A bench setting is accepted only when the full-length deck completes
       at all 9 points with the noise at zero. The stall came from a time
       point 3.3 fs before a clock edge, after which nodes with no junction
       capacitance ran away at femtosecond steps. The junction areas of
       DR-29 damp it.
     - ``-D fft_deck=fft_full_quiet`` completes at all 9 points, also on
       the redesigned switch, and forced gaps of 1 to 30 fs before every
       kind of edge complete (doc/fft.md). The feedthrough bench completes
       at all 12 points and with the stand-ins at its worst point
       (doc/feedthrough.md), and the bw bench's CI and full-length decks
       complete at all 12 points (doc/bw.md). Done for the schematic.
   * - DR-33
     - Single draws of a bench with trnoise were reported as the design's
       figures.
     - medium
     - A document that gives such a figure says that it is one draw and
       gives the spread over at least six draws at the worst point.
     - doc/fft.md gives six draws at ss and 125 C, the worst point of the
       redesigned switch, beside the figures with the noise at zero, and
       names each probe figure as one draw. doc/noise.md gives eight draws
       of the noise bench at tt beside its run with the noise at zero. Done
       for the schematic.
   * - DR-34
     - The clock's dac_bridge had a fixed 3.3 V high level, so a run at
       another vdd overdrove or underdrove every logic input.
     - medium
     - The clock's high level is the bench's vdd, and the clock model
       reads reset and run at half of it.
     - The fft, soa and pedestal benches use ``{vdd}``. A run at
       ``--at vdd=3.0`` gave trk, hld and ben a high level of 3.000 V
       (doc/fft.md), and the same with the bw bench's sources
       (doc/bw.md). The feedthrough bench drives its pins to ``{vdd}``
       and its post script fails a pin more than a tenth of vdd from its
       level; at ``--at vdd=3.0`` the pins reached 3.000 V
       (doc/feedthrough.md). Done.
   * - DR-35
     - In a reset entered from track at vin 2.65 V the top plate sits near
       5.9 V, so a ben-low precharge that starts at once would take a
       precharge PMOS 0.9 V past its gate limit and drain the boost
       capacitor.
     - high
     - The ben-low term of the precharge waits for the delayed off
       condition that releases the bottom plate.
     - The ben-low path pulls the precharge gate down only through offd and
       ready, the NOR of ben and the bottom plate. The soa bench runs a
       reset in track at 2.65 V and at 0.65 V at all 9 points, and soa
       passes with a least margin of 0.83 V. Done for the schematic.
   * - DR-36
     - Sizing the boost capacitor by the dip needed about 2.1 pF for a
       0.3 V dip, and its tenth then sat near the sfdr optimum.
     - high
     - The precharge is made free of any junction the dip can
       forward-bias, by a cross-coupled n-well bias or an NMOS precharge,
       and the boost capacitor is sized for sfdr. The dip-sized PMOS
       precharge is only a recorded fallback.
     - ``tah_switch`` takes the NMOS precharge of DR-46, which has no
       junction that the dip can forward-bias, in place of the
       cross-coupled n-well of attempts 0 to 18. The boost capacitor is
       0.65 pF, sized for sfdr, and soa and junction_bias pass at all 12
       points (doc/attempts.md). Done for the schematic.
   * - DR-37
     - CI judges rows on draws that do not repeat, so a worst point near a
       limit, or a fault copy near it, passes or fails by chance.
     - high
     - Every gated figure keeps four standard deviations of its draw from
       its limit at its worst point (sfdr 76 dB and sndr 66 dB after
       extraction), and a fault copy misses by as much. A closer one is
       mended or named in its pending row.
     - Six draws at ss and 125 C, the worst point, gave sfdr 77.96 to
       80.40 dB, standard deviation 0.90 dB, and sndr 76.86 to 78.61 dB,
       0.65 dB. The fault copy misses by 6.4 dB at its closest point with a
       spread of 0.023 dB (doc/fft.md). The extracted figures wait for the
       layout (step 6). Open.
   * - DR-38
     - The top-plate switch stays on while the gate is pulled down, and
       feeds the gate with a current that grows with vin, which can move
       the sampling instant with the signal.
     - medium
     - The top-plate switch is off before the pull-down starts, or the fft
       probe shows its current does not matter, with the turn-off slope
       counted against the 16 ps/V budget.
     - ``python -m simtah.benches.turnoff`` on the soa runs of the NMOS
       precharge of commit 3d7821c, after the booster's start, gives an end
       slope of -4.68 ps/V at ss_rc_low and 125 C, and -5.47 ps/V with the
       stand-ins, between 0.65 and 2.65 V (doc/attempts.md). The floating-well
       design gave -4.43 ps/V at ss and 125 C on the fft probe, with the soa
       bench within 0.3 ps (doc/fft.md). The Ron part of the budget waits
       for the bandwidth bench. Done for the turn-off.
   * - DR-39
     - junction_bias was held only at the three named corners. At ss with
       resistors and capacitors low and -40 C the soa bench gave 0.4017 V
       at XWV during the supply ramp, and 0.4296 V with a 10 ns ramp. The
       first rise of offd pulls the bottom plate to vss while the boost
       capacitor is empty, and the top plate drags nwell down with it.
     - high
     - The locked specification gains the corner ss_rc_low, so every row
       holds at twelve points. The precharge holds junction_bias at 0.35 V
       or less at every point with the stand-ins. doc/soa.md records the
       soa bench with ramps of 10 ns, 1 us and 20 us at the worst point,
       and the datasheet states the fastest ramp at which junction_bias
       holds, with 10 ns as the aim.
     - The soa bench on the schematic of commit 3d7821c gives
       junction_bias 0.3244 to 0.3440 V at all 12 points, and at most
       0.3440 V with the stand-ins (doc/attempts.md), so the key is
       narrowed to ``tah:spec:junction_bias``. With ramps of 10 ns, 50 ns,
       1 us and 20 us at ss_rc_low -40 C and ss 125 C, on the schematic and
       with the stand-ins, margin_v and forward_v do not move, so
       junction_bias holds at the 10 ns aim (doc/soa.md). Done for the
       schematic.
   * - DR-40
     - The power-up analysis left out the junction of the precharge n-well
       to the substrate, about 20 fF to vss once extracted. No device
       conducts during the ramp, so nwell follows a divider toward half of
       vdd and forward-biases its vdd and top-plate diffusions by an
       estimated 0.5 to 0.7 V. The schematic has no such capacitance.
     - high
     - The NMOS precharge removes the floating n-well that this concerns
       (DR-46). The stand-in probe with the NMOS precharge's own loads
       replaces the sizing against that n-well and its area budget. It
       gives every n-well of the switch not tied to vdd 120 aF per um2 of
       its drawn area to vss, and soa runs on it at the worst points.
     - The NMOS precharge has no floating n-well. ``make
       probe-stand-ins`` on commit 3d7821c gives junction_bias at most
       0.3440 V at all 12 points with the stand-ins (doc/attempts.md).
       Done for the schematic. The soa bench on the extracted region cells
       is open (step 6).
   * - DR-41
     - The boost capacitor was sized on a schematic without the layout's
       load on nwell and the top plate. nwell follows the top plate in
       track, so every fF to a fixed net costs sfdr. The n-well junctions,
       the wiring and a vss shield over the boost capacitor would bring the
       worst point near or below 76 dB.
     - high
     - The NMOS precharge removes the floating n-well that this concerns
       (DR-46). The stand-in probe with the NMOS precharge's own loads
       replaces the 30 fF budget on nwell, and the boost capacitor is swept
       with the top plate's budgeted load (DR-52). Its top plate carries
       no vss shield.
     - The boost capacitor sweep with the stand-ins at ss_rc_low and
       125 C set 0.65 pF, and the noise-free full-length deck gives 78.166
       dB there with the stand-ins (doc/attempts.md). Done for the
       schematic. The extracted figure is open (step 6).
   * - DR-42
     - At twelve points the CI count did not fit the plan's bound. About 18
       minutes on 2 cores at schematic speed left room in the 30-minute
       slot for the extracted run only below a time ratio of about 1.6, and
       with the sfdr twin only below about 1.2.
     - medium
     - The budget is written from measured times. The extracted netlist's
       time ratio to the schematic is budgeted at 1.5 and measured on the
       extracted ``tah_switch``, and the mismatch twins run in the study
       from the start. Past a ratio of 1.5 the cuts are fewer fft warm-up
       samples, then a 64-sample CI fft record, then one soa event of each
       kind, each with its measured saving in doc/budget.md.
     - ``.ci/run`` on a clean clone of commit 3d7821c on 2 cores took
       523 s, with 284 s for the spec check (12 fft and 12 soa runs) and
       195 s for the fault copy (12 fft runs), 8.0 of the 30 minutes at
       schematic speed (doc/budget.md). The mismatch twins run in the
       study. The extracted ratio is open (step 6).
   * - DR-43
     - The new corner could not land on the pending list as it stood.
       junction_bias had been narrowed to ``tah:spec:junction_bias``, which
       leaves its schematic item failing at ss_rc_low, and the
       boost_cap_tenth_junction fault fails when its row misses without
       it.
     - medium
     - Two locked pending rows, ``tah:spec:junction_bias*`` with the new
       reason and ``tah:faults:boost_cap_tenth_junction``, go into the
       project's list with the lock copy. The fault entry retires with the
       floating-well precharge (DR-50).
     - The two locked rows went into ``signoff/pending`` with the lock
       copy. junction_bias/schematic now passes at all 12 points, so its
       key is narrowed, and the fault row left with its entry (DR-50).
       ``signoff lock`` gives LOCK PASS. Done.
   * - DR-44
     - Slowing the bottom plate's release would break the hld precharge,
       which starts one tick after trk falls whether or not the bottom
       plate is down. At ss and -40 C with vin at 2.65 V a release slower
       than 6.25 ns leaves the precharge PMOS 0.9 V past its gate limit
       while it drains the boost capacitor.
     - high
     - The bottom plate's release is not slowed. The precharge, on hld and
       while ben is low, starts only once the bottom plate is down (DR-35),
       and the NMOS precharge leaves no n-well to hold against the coupling
       (DR-46).
     - The release is unchanged. The soa bench runs the hld
       precharge after every trk fall at 2.65 V, and no device of the
       precharge or the booster sets the least margin at any of the 12
       points. The release's timing margin at ss and -40 C was not
       measured on its own. Done for the schematic.
   * - DR-45
     - One trnoise draw moves sfdr by up to 7.6 dB, so the CI fft deck
       cannot show a wiring slip of a few dB in the split of the switch
       schematic into region cells.
     - medium
     - The noise-free full-length fft deck and the soa bench confirm the
       split, every figure equal to its printed digits at the worst points.
     - The noise-free full-length fft deck and the soa bench on the split
       schematic at the worst points. Open (step 6).
   * - DR-46
     - A floating n-well that must hold vdd before any device conducts
       cannot also follow the top plate. With 24 fF from the precharge
       n-well and 6 fF from the top plate to vss in a probe copy, forward_v
       reached 0.9528 V at ss_rc_low and -40 C, and sfdr fell to 75.58 dB
       at ss_rc_low and 125 C. The best of fourteen sizings held 0.344 V
       but gave sfdr 75.99 dB, a soa margin of 0.457 V and 2607 um2 of MIM.
     - high
     - The top plate is precharged by an NMOS with its body at vss, drain
       at vdd and source on the top plate, whose gate pg never rises above
       5.0 V. No n-well follows the top plate except that of the top-plate
       switch, which holds no vdd diffusion. Stand-ins for the extracted
       junctions stay in a committed file for a probe copy, and junction_bias
       (0.35 V) and sfdr (76 dB) hold with them at the worst points.
     - ``tah_switch`` of commit 3d7821c precharges the top plate with
       XPR. With the stand-ins it holds forward_v at most 0.3440 V at all
       12 points, sfdr 78.166 dB at ss_rc_low and 125 C with the noise at
       zero, and margin_v 0.2371 V, with 625 um2 of MIM in the switch
       (doc/attempts.md). The stand-ins are a committed file that ``make
       stand-ins`` inserts into a probe copy. Done for the schematic.
   * - DR-47
     - Nothing set the DC level of the precharge gate pg. With a kick
       capacitor and a clamp to vdd only, about 0.1 nA of clamp drain
       leakage at 125 C takes pg's low level to -0.4 V in about 3 ms. The
       clamp drain is then forward-biased in every track phase while the
       boost collapses, and no bench runs long enough to see it.
     - high
     - pg is one node of a cross-coupled NMOS pair from vdd with its twin
       kicked on the opposite edge, so a conducting device sets each node.
       Every device on pg and its twin has its body at vss.
     - The pair XKA and XKB restores pg and pgb, and every device on
       them has its body at vss. The soa bench prints pg_peak_v and
       pgb_peak_v at every point, at most 4.7817 V. The start-up bench
       runs 2 ms of sampling at ss_rc_low -40 C and ss 125 C, with and
       without the stand-ins, and the top plate moves by less than 0.1 uV
       after its tenth sample, with pg and pgb peaking at 4.68 to 4.74 V in
       the last sample. The state that leakage leaves after a long stop is
       the floor of each node, from which the soa bench restarts at all 12
       points in CI (doc/soa.md). Done for the schematic.
   * - DR-48
     - The precharge gate's window at ss and -40 C is about 0.24 V. The
       clamp starts near 4.76 V there at L 0.5 um, and a 10 um clamp that
       sinks the kick's charge in a logic-speed edge lets pg peak near
       5.0 V. At L 1 um the clamp alone sits near 4.99 V.
     - high
     - The precharge device and the clamps have L 0.5 um, and starved
       drivers give the kicks edges of about 2 ns or slower. pg and its
       twin stay at most 5.0 V above vss at every point, with a soa
       margin_v of at least 0.2 V as the aim (DR-55).
     - XPR and the clamps have L 0.5 um, and the kick edges take 1.8 to
       4.3 ns, 10 to 90 percent, in the soa runs at ss -40 C, ss_rc_low
       -40 C and ff 125 C. Without its clamps pg peaks at 4.846 V at ss
       and -40 C. With them pg and pgb stay at or below 4.7817 V and
       margin_v at or above 0.2183 V at all 12 points (doc/attempts.md).
       Done for the schematic.
   * - DR-49
     - The first track phase after a restart could find no fresh kick. ben
       and hld rose on the same clock edge, so a kick node formed from hld
       or ben low stayed high through the change and pg was never lifted.
       That track phase ran with a boost near 2 V, hidden by the fft
       bench's 8 warm-up samples.
     - medium
     - The kick node falls when ben rises and rises only with the first
       hld. The clock gives hld one tick after ben, which the Icarus bench
       checks (``make clock-test``), and the soa bench prints the boost at
       the first track phase after each restart.
     - ``make clock-test`` passes 207 checks with 0 failed, among them
       that hld rises one tick after every ben rise. The soa bench gives
       the boost at the first track phase after every stop and reset
       within 0.074 V of the steady boost at all 12 points, about the
       spread between the two input levels. After power-up it is 1.42 to
       2.16 V, and after a restart from the floors 1.67 to 2.47 V, the
       starts whose sample counts doc/soa.md gives. Done.
   * - DR-50
     - With no PMOS diffusion on the top plate, a tenth-size boost
       capacitor dips the top plate to about 2 V and forward-biases
       nothing. boost_cap_tenth_junction could then never be caught, and
       its locked pending row would never clear.
     - medium
     - The entry retires with the floating-well precharge it guarded, and
       its pending row is dropped, since the NMOS precharge leaves no
       junction for the patch to forward-bias. boost_cap_tenth stays on
       sfdr, re-measured at every point with the re-swept boost capacitor
       to miss by the four standard deviations of DR-37. The CI count loses
       its 12 soa runs.
     - The entry is retired and its pending row dropped. At 0.65 pF
       boost_cap_tenth misses sfdr at all 12 points, 7.0 to 37.7 dB with
       the CI deck, 28 dB below the row at its closest point
       (doc/attempts.md), and runs in CI. Done.
   * - DR-51
     - The on-resistance budget assumed a top plate at vdd. The NMOS
       precharge leaves the top plate about 0.1 V short at 125 C, and up to
       0.3 V where the kick falls short. That raises the switch's
       on-resistance by 5 to 12 percent at ss, 125 C and cap high, while
       the budget sits 0.3 percent from the bandwidth row.
     - high
     - The design states the top-plate level at every point. The 331 ohm
       budget is taken with the boost that the NMOS precharge reaches at
       ss, cap high and the top of the range, at 125 C and at -40 C
       (DR-58).
     - The top plate ends each hold phase at 3.279 to 3.291 V on the
       schematic and 3.262 to 3.290 V with the stand-ins, at ss, ss_rc_low,
       tt and ff at -40 and 125 C. With the boost reached there the four
       fingers give 90.0 ohm at -40 C and 156.3 ohm at 125 C at ss and
       2.65 V, by a DC deck (doc/attempts.md). Done for the schematic. The
       on-resistance at the pins is open (issue 22).
   * - DR-52
     - A 15 fF budget on the top plate was full before any wiring. A
       precharge device of about 10 um brings about 5 fF of source junction
       and 2.8 fF of overlap to pg, and the top-plate switch's n-well 3 to
       5 fF, before 6 fF of wiring.
     - medium
     - The budget is the precharge device's source junction and overlap and
       the top-plate switch's n-well at their drawn sizes, plus 6 fF of
       wiring, about 20 fF in all. It is set from the sized devices before
       the boost capacitor is swept with it.
     - From the drawn sizes the top plate has 13.5 fF to fixed nets
       with XTG's well at 120 aF/um2, and 19.1 fF at tt and 20.4 fF at ss
       with the kit's n-well junction model (doc/attempts.md). The sweep
       ran with the first. Done for the schematic. The extracted figure is
       open (step 6).
   * - DR-53
     - The stand-ins left out pg. pg's peak and the top plate's level
       depend on the kick capacitor's lower plate to the substrate and on
       pg's wiring, so a probe without them can pass while the extracted pg
       exceeds 5.0 V or falls short.
     - medium
     - The probe copy carries a budgeted capacitance from pg to vss, and no
       routing runs under the kick capacitor. The soa probe runs at ss and
       -40 C with and without it.
     - The probe copy carries 5 fF from pg and from pgb to vss. At ss
       and -40 C the soa bench gives margin_v 0.2183 V and pgb 4.7817 V
       without the stand-ins, and 0.2371 V and 4.7629 V with them. No
       routing under the kick capacitors is a rule of the layout. Done for
       the schematic, the layout open (step 6).
   * - DR-54
     - A full-vdd NMOS precharge leaves almost no gate-oxide margin. A probe
       with a clamped cross-coupled booster held junction_bias at 0.3437 V
       and sfdr at 79.19 dB at ss_rc_low and 125 C with the stand-ins. Its
       booster's gates must reach about 4.73 V at ss and -40 C to conduct,
       so margin_v was 0.087 V with the stand-ins and 0.061 V without. A
       kick sized to keep pg below 4.9 V unclamped left the booster unable
       to start at ss_rc_low and -40 C.
     - high
     - The margin comes from the size of the kick and not from a lower rest
       level (DR-55). The datasheet states the start-up after power-up as a
       time and a sample count.
     - The design keeps margin_v of at least 0.2183 V at all 12 points
       (0.2371 V with the stand-ins), junction_bias 0.3440 V, and sfdr
       79.787 dB at its worst point with the noise at zero (78.166 dB with
       the stand-ins). From the floors it reaches full swing in four hold
       phases at -40 C, and in six at ss_rc_low and -40 C with the
       stand-ins (doc/attempts.md). The start-up bench gives full boost
       after 5 samples, 0.64 us after the reset release, at ss_rc_low and
       -40 C with the stand-ins, which the datasheet states (doc/soa.md).
       Done for the schematic.
   * - DR-55
     - The booster's rest level is not a free choice. A node that an NMOS
       from vdd restores either sits at vdd or climbs there on subthreshold
       current, so in steady sampling every node rests at vdd and the kick
       alone sets the margin. A kick short of the conduction level, 1.18 V
       at ss_rc_low and -40 C against 1.43 V needed, gives a start of 0.1
       to 1 ms instead of a lower level.
     - medium
     - Rest at vdd is the design point. The kick is the one knob and is a
       ratio of MIMs, so that the 19 percent spread of the MIM between cap
       corners cancels. The aim is a soa margin_v of at least 0.2 V at
       every point with the booster at full swing within three hold phases,
       and a design with more margin and a slower start states its start-up
       time.
     - Thirteen kicks and pair sizes are attempts 19 to 31 of
       doc/attempts.md. The design meets the margin aim at every point and
       reaches full swing in four hold phases at -40 C and three at 125 C,
       so it misses the three-phase aim at -40 C. No attempt met both. The
       2 ms start-up bench gives 4 samples at ss_rc_low -40 C on the
       schematic, 5 with the stand-ins and 2 at ss 125 C, and the top plate
       then stays within 0.1 uV, so no slow start follows. The design takes
       the margin and states its start-up time, 0.64 us after the reset
       release (doc/soa.md). Done for the schematic.
   * - DR-56
     - Benches could record while the boost still climbs. At ss_rc_low and
       -40 C with a short kick the top plate rises about 0.3 V over the CI
       record, and the pedestal ramps by 3 to 5 mV, which alone puts -56 to
       -60 dBc into bin 1. The bw bench would freeze the top plate near
       2.4 V.
     - high
     - The start-up is measured once outside CI at ss_rc_low and -40 C in a
       transient of at least 2 ms, until the top plate is within 10 mV of
       its final level, and the datasheet states it. Every bench records
       after it, by a warm-up that long or from the steady state set by .ic
       on pg and its twin, both labelled in the top cell. The soa bench
       judges both starts, from the steady state and from the floors.
     - The start-up bench ran 2 ms at ss_rc_low -40 C and ss 125 C
       (doc/soa.md). The fft decks keep their 8-sample warm-up, and
       ``python -m simtah.benches.warmup`` on the fft probe deck at
       ss_rc_low -40 C gives full swing from hold phase 3 on the schematic
       and 5 with the stand-ins, before hold phase 8 that precedes the
       record, with the top plate 4.3 and 7.8 mV apart at the record's first
       and last samples (doc/fft.md). The soa bench judges the run from a
       dead supply and the restart from the floors at all 12 points in CI.
       Done for the schematic.
   * - DR-57
     - A long stop or reset lets the kicked node droop and the pair
       collapse. While ben is low no device holds the kicked node, and at
       125 C about 50 pA of junction leakage releases its twin within about
       3 ms. Both sink toward vss, and at the restart the falling kick
       forward-biases their n+ by 0.4 to 0.5 V, with a boost near 2 V for
       the first samples.
     - high
     - Each node of the pair has a floor, a small long-L NMOS from vdd with
       its gate at vdd and its body at vss, so a drooping node stops near
       vdd less a threshold. A soa case restarts from the floors, and the
       datasheet states the sample count after a long stop.
     - The floors XFLA and XFLB are built. The soa bench restarts from the
       floors of each point's operating point at all 12 points in CI, with
       its least margin 0.2266 V and largest forward bias 0.3310 V, and the
       boost is full after at most 3 samples on the schematic and 5 with
       the stand-ins, at ss_rc_low -40 C (doc/soa.md). Done for the
       schematic.
   * - DR-58
     - The threshold is about 0.36 V higher at -40 C than at 125 C and the
       boost about 0.1 V lower there. By hand the on-resistance at ss,
       -40 C and cap high comes within about 10 percent of that at ss and
       125 C, and can be the worst.
     - high
     - The 331 ohm budget holds at both 125 C and -40 C.
     - With the boost that the soa bench gives at ss and 2.65 V with
       the stand-ins, a DC deck of the four fingers gives 90.0 ohm at
       -40 C and 156.3 ohm at 125 C, both within 331 ohm
       (doc/attempts.md). Done for the schematic. The on-resistance at the
       pins is open (issue 22).
   * - DR-59
     - The margin aim's reason was not sized. The pair's peak moves about
       1.4 V per volt of supply, so 0.3 V of margin covers only about 0.2 V
       of supply, and extraction slows the start rather than using margin.
     - low
     - The datasheet states the supply range that the margin covers.
     - The README and doc/soa.md state the supply at which the ratings
       hold, and that the block is rated at 3.3 V only. Done.
   * - DR-60
     - The nfet_g5v0d10v5 bins of the kit's model meet at 5 um, with vth0
       0.715 V below and 0.880 V above. A 5.0 um finger that extracts a hair
       off its drawn width moves the threshold at -40 C by 0.1 to 0.25 V,
       as much as the whole margin, and LVS with merged devices does not
       show it.
     - high
     - The finger widths of the precharge device and the switch sit inside
       one bin, never on a bin edge, and the extracted bin is confirmed
       once.
     - The switch fingers are 5.5 um and the precharge fingers 4.5 um,
       and every new device of the booster sits inside one bin. The older
       devices of 1 um and the top-plate switch of 3 um sit on bin edges
       and were not moved, nor the 5 um fingers of the step-1 cell
       ``tah_main_switch``. A switch of 4.99 against 5.01 um fingers moved
       its on-resistance by 0.4 percent in a DC deck. Done for the switch
       and the precharge on the schematic. The extracted bin is open (step
       6).
   * - SD-1
     - With a 0.4 pF boost capacitor the top plate fell to 2.1 to 2.5 V
       after each sample, so the precharge PMOS, whose n-well is the top
       plate, had its vdd diffusion 0.7 to 1.05 V forward-biased until
       hld.
     - high
     - The boost capacitor was a 28 um MIM, about 1.6 pF. vdd minus the top
       plate stayed at 0.29 to 0.36 V in the sizing runs at all 9 points.
     - The NMOS precharge of DR-46 has no junction that the dip biases,
       and the boost capacitor is 0.65 pF for sfdr. junction_bias passes at
       all 12 points. Done for the schematic.
   * - SD-2
     - The rising gate coupled the floating well up by about 0.6 V per
       volt before the tie conducted, and the well overtook vout by up to
       0.77 V. The schematic has no p-well to deep n-well capacitance to
       damp it.
     - high
     - A 7 um MIM from the well to vss and a tie of W 1 um, L 0.5 um. The
       well stayed within 0.03 V of vout in the sizing runs.
     - The soa bench finds the well at most 0.05 V above vout at all 9
       points. Done for the schematic.
   * - SD-3
     - The floating bottom plate was dragged to -0.55 V while the gate
       drew charge from the top plate, 0.5 V below the well that holds the
       bottom-plate device.
     - high
     - A MIM on the bottom plate, and the bottom plate tied to the well
       while off, so it cannot fall below it. The MIM is 10 um and returns
       to vdd since the redesign (SD-11). At 8 um the bottom-plate device
       reached 0.399 V.
     - The soa bench finds the well at most 0.30 V above the bottom plate
       at any of the 9 points. Done for the schematic.
   * - SD-4
     - With the gate of the top-plate PMOS pulled to the top plate while
       off, that PMOS and its pull-up saw the top plate against a switch
       gate already at vss until the bottom plate fell, 5.07 V in one
       sizing run.
     - high
     - The gate of the top-plate PMOS goes to vdd while off, so no gate of
       the bootstrap sees the top plate against the low switch gate. The
       least terminal-pair margin was 1.46 V in the sizing runs at all 9
       points.
     - The soa bench gives a least margin of 1.48 V, XDP2 gate to source,
       and soa passes at all 9 points. Done for the schematic.
   * - SD-5
     - The middle node of the PMOS stack of the delayed-off gate and the
       node after a slow pull-up were pushed 0.4 to 0.8 V beyond the rails
       when both inputs switched.
     - medium
     - The late input drives the device next to the output, and a weak
       first pull-down makes the delay, so every node is driven when the
       other input moves.
     - The soa bench finds nb at most 0.09 V above vdd at all 9 points.
       The NMOS stack of the switch-off gate showed the same effect, with
       node na 0.49 to 0.55 V below vss when reset fell in track, and so
       did the stack of the ben-low precharge. The trk device now sits next
       to vss with ben delayed by two inverters, and the offd device above
       the ready device, so both middle nodes are left high. After
       power-up the largest forward bias at any of the 9 points is 0.344 V,
       at the output of the inverter that delays ben. Done for the
       schematic.
   * - SD-6
     - ngspice stalled at clock edges with a time step of 1e-22 s at
       random points, with the default current and charge tolerances and
       with the trial's tighter ones.
     - medium
     - abstol 1e-8 and chgtol 1e-12 in the fft bench.
     - ``signoff run signoff/tah.toml``, 18 fft runs at the 9 points and
       in the fault copy. Passes.
   * - SD-7
     - At a relative tolerance of 1e-5 the fft bench's figures moved by 4
       dB with the maximum step and read 4 dB low.
     - medium
     - A relative tolerance of 1e-6 with a 400 ps maximum step, within
       0.08 dB of 20 ps.
     - The step and tolerance sweep in doc/budget.md. Done.
   * - SD-8
     - The gate fell in 0.28 to 0.33 ns at ss and 125 C, 90 to 10 percent,
       against a budget of 0.2 ns. Larger pull-down devices did not help,
       since the 1 um devices of the switch-off gate that drives the 12 um
       pull-down rose over 0.6 ns.
     - medium
     - The switch-off gate has 2 um NMOS and 4 um PMOS devices. The fall
       took at most 0.18 ns in the sizing runs at all 9 points, and the
       turn-off moved by at most 2 ps per volt of input.
     - Sizing runs at all 9 points. Done. The edge plot in doc/fft.md
       shows one edge.
   * - SD-9
     - trnoise does not repeat from run to run, so sfdr_db and sndr_db of
       a 64-sample record move by about 2 dB between identical runs.
     - medium
     - None. With the noise at zero the worst point, ss and 125 C since
       the redesign, keeps 13.4 dB over the sfdr row and 17.3 dB over the
       sndr row.
     - Six draws at ss and 125 C spread over 2.4 dB of sfdr and 1.7 dB of
       sndr (doc/fft.md). ``signoff run signoff/tah.toml``, the spec check,
       passes.
   * - SD-10
     - The fault boost_cap_tenth was not caught. With the boost capacitor
       cut to a tenth the schematic still met sfdr at every point, worst
       67.5 dB at ff and 125 C, since the switched body leaves little that
       depends on the boost.
     - medium
     - None that weakens the design. The junction areas of DR-29 made the
       patched schematic miss sfdr at three points, worst 59.6 dB at ff
       and 125 C with the noise at zero.
     - The fault runs in CI in ``signoff run signoff/tah.toml`` and is
       caught, so ``simtah:fault:boost_cap_tenth`` left
       ``signoff/pending``. At the new size its copy gives 51.5 to 59.5 dB
       with the CI deck at all 9 points.
   * - SD-11
     - A cross-coupled pair leaves its n-well floating while vdd and the
       top plate differ by less than a threshold, and at power-up below
       about 1 V of vdd, where no device conducts. The well then followed
       the top plate and lagged vdd by 0.67 V at power-up, and lagged the
       rising top plate by 1.0 V in track.
     - high
     - XWT ties the well to the top plate through the whole track phase,
       gated like the top-plate switch. A 2 um MIM from the well to vdd
       holds it between thresholds, and the bottom plate's MIM returns to
       vdd so that both plates rise with vdd at power-up.
     - The floating n-well, XWT and the MIM on the well were removed
       with the NMOS precharge (DR-46), so the case no longer arises. Done.
   * - SD-12
     - The soa bench's operating point with vdd at 0 V was set by gmin,
       which ngspice puts across every junction. At -40 C it held the
       p-well 0.47 V above node x, a forward bias the row counted.
     - medium
     - The soa bench runs with gmin at 1e-15 S. The p-well then sits 0.15
       V above x at that point, and 0.002 V above it at 1e-18 S.
     - At 1e-15 S that operating point converges only at a reltol of
       1e-3, and the bench's runs took the state that ngspice's transient
       operating point left (SD-14). The bench now starts with every net at
       0 V, and gmin stays 1e-15 S for the floors at -40 C (doc/soa.md).
       Done.
   * - SD-13
     - With the junction-free precharge the boost capacitor's sfdr optimum
       left 0.4 pF. The well follows the top plate in track and its
       capacitance to vdd is charged from the boost capacitor by an amount
       that grows with vin, so at 0.4 pF sfdr fell to 77.0 dB at ff and
       125 C against 82.3 dB for the landed precharge.
     - medium
     - The boost capacitor is sized by the sweep at the worst point, 1.2 pF,
       the smallest size within 0.5 dB of the best. The MIM on the well is
       the least that holds junction_bias at power-up, 2 um, since 3 um cost
       1.4 to 1.8 dB.
     - The floating n-well that caused it was removed (DR-46). The NMOS
       precharge's sweep with the stand-ins has a flat optimum near 1.0 pF,
       and the design takes 0.65 pF (doc/attempts.md). Done for the
       schematic.
   * - SD-14
     - ngspice found no operating point for any deck of the soa bench at
       -40 C and took the state of its transient operating point, a
       transient of fixed length from a start of its own. Nets that only
       leakage and gmin hold kept moving by 30 to 100 uV between Newton
       steps, more than reltol 1e-6 allows. The floors of pg and pgb came
       out at 1.98 V at ss_rc_low and -40 C, 10 us into a climb toward the
       operating point's 2.34 V, and the restart deck lost its .ic.
     - medium
     - The main deck starts with every net at 0 V and raises vin before
       the supply, the floor deck runs its operating point at reltol 1e-3,
       and the restart deck holds every net that the bench does not drive
       at its floor with .ic. The command fails when a log shows the
       transient operating point.
     - The soa bench ran at all 12 points, on the schematic and with the
       stand-ins, with no fallback in any log, and the unit tests hold a
       log and a deck that fall back. Done.
   * - SD-15
     - An input driven before the supply to the top of the range
       forward-biases XTG's drain into its n-well, which is on the top
       plate. With vdd and the clock pins at 0 V at ss and -40 C, vin
       rising to 2.65 V in 5 ns gives 0.48 V, and 3.3 V gives 0.58 V,
       against 0.4 V in junction_bias. Mid-range, 1.65 V, gives 0.31 V.
     - high
     - None in the design yet. The datasheet states that the input stays at
       or below mid-range until vdd is up, and the soa bench drives
       mid-range before the supply.
     - ``tests/test_input_first.py`` runs both cases and keeps 2.65 V as a
       listed miss (doc/soa.md). Open until the datasheet states the
       condition or the design takes the input.
   * - SD-16
     - A run of the fft deck sometimes leaves ben at 0 V through the whole
       transient while trk and hld still switch, which the clock's RTL
       cannot do. Five of eleven runs at tt and 27 C in one stretch of a
       day did so, sfdr near 30 dB, and nine later runs of the same deck
       did not. Its figures then read as a failed switch, which nothing
       told apart from a real miss.
     - high
     - None for the cause, which is not found. The fft post script fails a
       record in which ben is low, so such a run stops with an error.
     - ``tests/test_fft_post.py`` holds ben low just into and just out of
       the record, and a run folder of the failure fails the post script
       (doc/fft.md). Open until the cause is found.

The review kept two points as they are. The variant rows hold the release
until the differential and 5 V versions are built, since the pending list
names every unbuilt part. A negative ``max`` on ``ft_db`` was judged
correctly by signoff in the review's scratch run.
