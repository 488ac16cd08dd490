* Stand-ins for the capacitance that extraction will add to tah_switch
* python -m simtah.benches.stand_ins puts these lines before .ends tah_switch
* in a probe copy of the schematics. They never enter a committed schematic.

* Wiring of the top plate, the 6 fF of the architecture's budget
CTOPWIRE top vss 6f

* n-well of the top-plate switch XTG to the substrate. 32.41 um2 drawn by
* simtah.layout.wells.pmos_well_extent(3000, 500, 1) at 120 aF/um2, the
* area capacitance that Magic extracts for n-well
CTOPWELL top vss 3.89f

* Lower plate of the kick capacitor XCKA and the wiring of pg, DR-53
CPGLOAD pg vss 5f

* Lower plate of the kick capacitor XCKB and the wiring of pgb, DR-53
CPGBLOAD pgb vss 5f
