* source-degenerated nmos transconductor with pmos current-source loads
* slices scales every width (4 is the unit cell, 0.375 mS at 110 uA a tail at tt), lres
* sets the degeneration, so a scaled cell can hold a chosen G at a larger current, and lcross
* the strength of the cross-coupled pair. ltail and lload lengthen the tails and loads at the
* same W/L, for a cell whose output offset is gained up after it, and lin the input pair. a longer
* tail carries more current than the bias diode's W/L gives, so wtail narrows it back (0.74 at ltail=2)
.subckt gm_cell vdd vss inp inn outp outn vcmfb ib slices=4 lres=13.5 lcross=120 ltail=1 lload=1 lin=0.25 wtail=1

* input pair
xm1 outn inp srcp vss sky130_fd_pr__nfet_01v8 w={12*slices*lin} l={lin} nf={slices} ad={1.74*slices*lin} as={1.74*slices*lin} pd={12*slices*lin+0.29*slices} ps={12*slices*lin+0.29*slices} $ short for low node capacitance, 3 um2 a unit for offset
xm2 outp inn srcn vss sky130_fd_pr__nfet_01v8 w={12*slices*lin} l={lin} nf={slices} ad={1.74*slices*lin} as={1.74*slices*lin} pd={12*slices*lin+0.29*slices} ps={12*slices*lin+0.29*slices} $ matched to xm1

* degeneration
xr1 srcp srcn vss sky130_fd_pr__res_high_po w={0.3525*slices} l={lres} $ 3.4 kohm in the unit cell, sets G

* tails
xm3 srcp ib vss vss sky130_fd_pr__nfet_01v8 w={11*slices*ltail*wtail} l={ltail} nf={slices} ad={1.595*slices*ltail*wtail} as={1.595*slices*ltail*wtail} pd={11*slices*ltail*wtail+0.29*slices} ps={11*slices*ltail*wtail+0.29*slices} $ 110 uA a unit, 5.5 x the bias diode, at its low density for headroom
xm4 srcn ib vss vss sky130_fd_pr__nfet_01v8 w={11*slices*ltail*wtail} l={ltail} nf={slices} ad={1.595*slices*ltail*wtail} as={1.595*slices*ltail*wtail} pd={11*slices*ltail*wtail+0.29*slices} ps={11*slices*ltail*wtail+0.29*slices} $ matched to xm3

* loads under common-mode feedback
xm5 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w={12.5*slices*lload} l={lload} nf={slices} ad={1.8125*slices*lload} as={1.8125*slices*lload} pd={12.5*slices*lload+0.29*slices} ps={12.5*slices*lload+0.29*slices} $ long for offset, wide to stay saturated 0.4 v below vdd
xm6 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w={12.5*slices*lload} l={lload} nf={slices} ad={1.8125*slices*lload} as={1.8125*slices*lload} pd={12.5*slices*lload+0.29*slices} ps={12.5*slices*lload+0.29*slices} $ matched to xm5

* degenerated cross-coupled pair
* it cancels the output conductance of the loads and the short input pair, about 10 uS a side
* in the unit cell, which would otherwise leave the lowpass integrator lossy and the gain below 1 at dc
xm7 outp outn crossp vss sky130_fd_pr__nfet_01v8 w={0.5*slices} l=0.5 ad={0.145*slices} as={0.145*slices} pd={slices+0.58} ps={slices+0.58} $ small, its gate hangs on the output
xm8 outn outp crossn vss sky130_fd_pr__nfet_01v8 w={0.5*slices} l=0.5 ad={0.145*slices} as={0.145*slices} pd={slices+0.58} ps={slices+0.58} $ matched to xm7
xr2 crossp crossn vss sky130_fd_pr__res_high_po w={0.0875*slices} l={lcross} $ 112 kohm in the unit cell, about -11 uS a side at tt
xm9 crossp ib vss vss sky130_fd_pr__nfet_01v8 w={0.5*slices} l=1 ad={0.145*slices} as={0.145*slices} pd={slices+0.58} ps={slices+0.58} $ 5 uA a unit
xm10 crossn ib vss vss sky130_fd_pr__nfet_01v8 w={0.5*slices} l=1 ad={0.145*slices} as={0.145*slices} pd={slices+0.58} ps={slices+0.58} $ matched to xm9

.ends gm_cell
