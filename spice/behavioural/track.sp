.subckt track vdd vss en hold c1 level5 level4 level3 level2 level1 level0 vtrack high low
* the cell at tt: 67.5 nS onto 150 pF
.param track_gm=67.5n track_capacitor=150p

* trim level from the level lines, as the cell's weighted-resistor reference gives it
breference reference vss v={(32*(v(level5)>vdd/2) + 16*(v(level4)>vdd/2) + 8*(v(level3)>vdd/2)
+ + 4*(v(level2)>vdd/2) + 2*(v(level1)>vdd/2) + (v(level0)>vdd/2)) * vdd/64}

* integrator onto the tracking capacitor; hold and en are not modelled
gintegrate vss vtrack c1 reference {track_gm}
ctrack vtrack vss {track_capacitor*cscale}

* end flags at vdd 52/64 and vdd 12/64, the flag divider's
bhigh high vss v={vdd * (v(vtrack) > vdd*52/64)}
blow low vss v={vdd * (v(vtrack) < vdd*12/64)}
.ends track
