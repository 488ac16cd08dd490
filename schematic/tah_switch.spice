* Bootstrapped sampling switch
* The main NMOS sits in an isolated p-well over deep n-well at vdd. The
* p-well to deep n-well junction is no device here, since extraction brings
* it as capacitance. Every NMOS whose gate can be boosted sits in that well.
* All devices are nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1.
* Each MOS carries ad, as, pd and ps from junction_areas of the MOS
* primitive. Lines in parallel on all four nodes with the same w and l are
* fingers of one drawn device and share its totals equally. Any other line
* is one finger with dummies.

.subckt tah_switch vin vout trk hld ben vdd vss

* Switch-off condition, off = not (trk and bend)
* It drives the 12 um gate pull-down, so its rise sets the start of the gate fall.
* The trk device sits next to vss and bend comes an inverter pair after ben,
* so when a reset drops trk and ben together the middle node na follows off
* up before its upper device turns off, instead of being coupled below vss.
XLN1 off bend na vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLN2 na trk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLP1 off trk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLP2 off bend vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Switch-on condition
XLN3 on off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLP3 on off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Delayed on. The weak first pull-down delays its rise and leaves its fall
* fast. The larger second stage loads onb, which keeps the fall of on from
* coupling onb below vss.
XDN1 onb on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XDP1 onb on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XDN2 ond onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDP2 ond onb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Delayed off, offd = not (on or ond), rises after the gate has fallen and
* falls before the gate rises. The stack puts the late input next to the
* output, so its middle node is discharged before both devices turn off.
XLN4 offd on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLN5 offd ond vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLP4 offd ond nb vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLP5 nb on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Gate pull-down through a protection device
XGP gate vdd gp vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6.96 as=6.96 pd=49.16 ps=49.16
XGD gp off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6.96 as=6.96 pd=49.16 ps=49.16

* Main switch, four fingers in the well. 5.5 um keeps each finger inside
* one bin of the kit's model, away from the bin edge at 5 um.
XS1 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475
XS2 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475
XS3 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475
XS4 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=0.7975 as=1.99375 pd=5.79 ps=14.475

* Well tie to vin while on, sharing the gate
XBT well gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Well tie to vss while off, outside the well in the substrate ring
XBO well offd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Well capacitance. It damps the kick that the rising gate couples into the
* floating well, so the well never overtakes vout. Extraction adds the p-well
* to deep n-well junction on top of it.
XCW well vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Boost capacitor, about 0.65 pF, sized for sfdr by the sweep with the
* stand-ins in doc/attempts.md
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88

* Bottom plate capacitance. It holds the floating bottom plate while the gate
* draws charge from the top plate at both edges. It returns to vdd, not vss,
* so that at power-up the bottom and top plates rise with vdd before any
* device conducts. The floating-well precharge needed that, and the NMOS
* precharge was sized with it in place.
XCBB bottom vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Bottom plate to vin while on, and to the well while off
XBL bottom gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XBD bottom offd well well sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Top plate to gate. Its gate x follows the bottom plate while on and sits at
* vdd while off, so no gate of the bootstrap sees the top plate against a
* low switch gate. The capacitance on x keeps the falling switch gate from
* coupling x below the well. XTG keeps its n-well on the top plate, its
* source. It has no vdd diffusion, so the top plate's dip biases none of its
* junctions.
XTG gate x top top sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.74 as=1.74 pd=13.16 ps=13.16
XXB x gate bottom well sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XXV x on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XXP x vdd xn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XXN xn on bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Bootstrap enable, inverted and delayed
XEN benb ben vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XEP benb ben vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XFN bend benb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XFP bend benb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Ready for the ben-low precharge, ready = not (ben or bottom). The wide
* NMOS on bottom gives a low threshold, so ready waits until the released
* bottom plate has brought the top plate well below the 5.0 V gate limit of
* the precharge device.
XRP1 rm ben vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRP2 ready bottom rm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRN1 ready ben vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRN2 ready bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Precharge request, reqb = not (hld or (offd and ready)). The offd device
* sits above the ready device, so their middle node is left high, not
* coupled below vss, when ready falls.
XQN1 reqb hld vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.696 as=0.696 pd=5.96 ps=5.96
XQN2 reqb offd qn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.696 as=0.696 pd=5.96 ps=5.96
XQN3 qn ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.696 as=0.696 pd=5.96 ps=5.96
XQP1 qp hld vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XQP2 reqb offd qp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XQP3 reqb ready qp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Request, inverted for the second kick driver
XRQN req reqb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.348 as=0.348 pd=3.56 ps=3.56
XRQP req reqb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.696 as=0.696 pd=5.96 ps=5.96

* Non-overlapping kick drivers, kpg = not (reqb or kpgb) and kpgb = not (req
* or kpg). Each kick node rises only once the other has fallen, so the pair
* never has both nodes lifted at once. Their long gates starve them, so each
* edge takes about 2 ns and no input edge couples a kick node outside the
* rails. In each PMOS stack the late input sits next to the output.
XIAN1 kpg reqb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1.5 ad=0.348 as=0.348 pd=3.56 ps=3.56
XIAN2 kpg kpgb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1.5 ad=0.348 as=0.348 pd=3.56 ps=3.56
XIAP1 ia reqb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=1.5 ad=1.392 as=1.392 pd=10.76 ps=10.76
XIAP2 kpg kpgb ia vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=1.5 ad=1.392 as=1.392 pd=10.76 ps=10.76
XIBN1 kpgb req vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1.5 ad=0.348 as=0.348 pd=3.56 ps=3.56
XIBN2 kpgb kpg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1.5 ad=0.348 as=0.348 pd=3.56 ps=3.56
XIBP1 ib req vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=1.5 ad=1.392 as=1.392 pd=10.76 ps=10.76
XIBP2 kpgb kpg ib vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=1.5 ad=1.392 as=1.392 pd=10.76 ps=10.76

* Kicks as ratios of MIMs. Each kick MIM feeds a MIM from its node to vss
* several times the transistor load, so the kick scales with vdd and not
* with the cap corner.
XCKA kpg pg sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCGA pg vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCKB kpgb pgb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCGB pgb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Cross-coupled pair from vdd. Each node is pulled to vdd by the device
* whose gate is the other, lifted node, so both rest at vdd.
XKA vdd pgb pg vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.48 as=3.48 pd=25.16 ps=25.16
XKB vdd pg pgb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Clamps to vdd
XMA pg pg vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.696 as=0.696 pd=5.96 ps=5.96
XMB pgb pgb vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.696 as=0.696 pd=5.96 ps=5.96

* Floors. They are off at and above vdd less a threshold, and catch a node
* that droops through a long stop.
XFLA vdd vdd pg vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XFLB vdd vdd pgb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* Top plate precharge, two fingers with the top plate on the inner strip.
* Its diffusions are n+ in the substrate, reverse-biased while the top plate
* is above vss.
XPR1 top pg vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5 ad=0.6525 as=2.61 pd=4.79 ps=19.16
XPR2 top pg vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5 ad=0.6525 as=2.61 pd=4.79 ps=19.16

.ends tah_switch
