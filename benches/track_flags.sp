track end flags: vtrack swept slowly over the supply

* track_setup.sp, written by benches/track.py in the run folder, includes the kit header and the cell
* netlists and sets code (trim level, 0 to 63)
.include track_setup.sp
.include track_levels.sp

vdd vdd 0 {vdd}
vc1 c1_source 0 {vdd*code/64}
rc1 c1_source c1 {4k*rscale}

* vtrack through 1 kOhm from the sweep, with hold low
vsweep sweep 0 0
rsweep sweep vtrack 1k
xflags vdd 0 tie_high tie_low c1 level5 level4 level3 level2 level1 level0 vtrack high low track

* Newton from zero fails at some points of this cell at tt, and gmin stepping by 10 fails with it;
* stepping by 1.5 met every point at tt, ss and ff, as in the DAC's mismatch deck.
* rshunt 1e9: without it the sweep stops where a flag's inverters switch, at tt or ff depending on
* which node feeds the comparators (the 64-tap string of the earlier reference too, swept down at ff);
* it moves each flag 0.5 mV down at tt and ss
.options klu noopiter gminfactor=1.5 rshunt=1e9
.csparam vdd={vdd}

.control
set wr_singlescale
set wr_vecnames
let stop = vdd*1.0001
dc vsweep 0 $&stop 0.5m
wrdata track_flags.txt v(vtrack) v(high) v(low)
rusage all
quit
.endc
.end
