* Stray-insensitive switch sets around one capacitor. The capacitor sits between l (bottom plate,
* input side) and r (top plate, OTA side). The OTA-side switches open on p1 or p2, the input-side
* switches on p1d or p2d, later, so the charge is fixed by the top plate.

* INVERTING, UNDELAYED
* l follows u in p1 while r sits on the summing node x
.subckt sw_iu u x l r vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xul u l p1d p1db vdd vss tgate
xlc l vcm p2d p2db vdd vss tgate
xrx r x p1 p1b vdd vss tgate
xrc r vcm p2 p2b vdd vss tgate
.ends sw_iu

* NON-INVERTING, DELAYED
* u is sampled in p2 and its charge goes to x in p1
.subckt sw_nd u x l r vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xul u l p2d p2db vdd vss tgate
xlc l vcm p1d p1db vdd vss tgate
xrx r x p1 p1b vdd vss tgate
xrc r vcm p2 p2b vdd vss tgate
.ends sw_nd
