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

* Main switch, four fingers in the well
XS1 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=0.725 as=1.8125 pd=5.29 ps=13.225
XS2 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=0.725 as=1.8125 pd=5.29 ps=13.225
XS3 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=0.725 as=1.8125 pd=5.29 ps=13.225
XS4 vout gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=0.725 as=1.8125 pd=5.29 ps=13.225

* Well tie to vin while on, sharing the gate
XBT well gate vin well sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Well tie to vss while off, outside the well in the substrate ring
XBO well offd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Well capacitance. It damps the kick that the rising gate couples into the
* floating well, so the well never overtakes vout. Extraction adds the p-well
* to deep n-well junction on top of it.
XCW well vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Boost capacitor, about 1.2 pF, sized for sfdr by the sweep in
* doc/attempts.md
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* Bottom plate capacitance. It holds the floating bottom plate while the gate
* draws charge from the top plate at both edges. It returns to vdd, not vss,
* so that at power-up the bottom and top plates rise with vdd before any
* device conducts, and carry the precharge n-well with them.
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

* Precharge n-well at the higher of vdd and the top plate. XWV ties it to
* vdd when the top plate is low, XWD to the top plate when it is high, and
* XWT, gated like the top-plate switch, to the top plate through the whole
* track phase. Between the two thresholds the well floats, and XCN holds it
* near vdd against the top plate's swings and through power-up.
XWV nwell top vdd nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XWT nwell x top nwell sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XWD nwell vdd top nwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XCN nwell vdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Top plate precharge, on while hld is high, and while ben is low once offd
* has released the bottom plate and ready has seen it low. XPX pulls xp to
* the top plate otherwise. XPF sits above XPE so that the node between them
* is left high, not coupled below vss, when ready falls.
XPC vdd xp top nwell sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPX xp bottom top nwell sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XPP xp vdd xq vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPN xq hld vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPE xr ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPF xq offd xr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16

.ends tah_switch
