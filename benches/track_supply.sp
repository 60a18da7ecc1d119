track supply current with hold high and with en low, and the held level

* track_setup.sp, written by benches/track.py in the run folder, includes the kit header and the cell
* netlists and sets code (trim level, 0 to 63)
.include track_setup.sp
.include track_levels.sp

vc1 c1_source 0 {vdd*code/64}
rc1 c1_source c1 {4k*rscale}

* hold high, vtrack left to the cell
vdd_hold vdd_hold 0 {vdd}
xhold vdd_hold 0 tie_high tie_high c1 level5 level4 level3 level2 level1 level0 vtrack_hold
+ high_hold low_hold track

* en low: the cell powered down
vdd_off vdd_off 0 {vdd}
xoff vdd_off 0 tie_low tie_low c1 level5 level4 level3 level2 level1 level0 vtrack_off high_off low_off track
roff vtrack_off 0 1Meg

* Newton from zero fails at some points of this cell at tt, and gmin stepping by 10 fails with it;
* stepping by 1.5 met every point at tt, ss and ff, as in the DAC's mismatch deck
.options klu noopiter gminfactor=1.5

.control
set wr_singlescale
set wr_vecnames
op
wrdata track_supply.txt i(vdd_hold) i(vdd_off) v(vtrack_hold)
rusage all
quit
.endc
.end
