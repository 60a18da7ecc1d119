track integrator at operating points: reference, gm and input error over vtrack's range, hold low

* track_setup.sp, written by benches/track.py in the run folder, includes the kit header and the cell
* netlists and sets code (trim level, 0 to 63), which the control block steps through. vtrack is held
* from one level inside the low flag to one level inside the high flag, and c1 is swept 1 mV either side
* of the level at each; the sweep carries the solution from point to point in steps of 1 mV and one
* level, where single operating points with vtrack near the high flag failed at tt
.include track_setup.sp
.include track_levels.sp

vdd_track vdd_track 0 {vdd}

* c1 through the filter's R1
vc1 c1_source 0 {vdd*code/64}
rc1 c1_source c1 {4k*rscale}

xtrack vdd_track 0 tie_high tie_low c1 level5 level4 level3 level2 level1 level0 vtrack high low track
vtrack vtrack 0 {vdd*32/64}

* Newton from zero fails at some points of this cell at tt, and gmin stepping by 10 fails with it;
* stepping by 1.5 met every point at tt, ss and ff, as in the DAC's mismatch deck
.options klu noopiter gminfactor=1.5
.csparam vdd={vdd}

.control
set wr_singlescale
set wr_vecnames
save all @n.xtrack.nintegrator_plus[gm] @n.xtrack.nbleed_plus[gm] @n.xtrack.nsource_out[gm] @n.xtrack.nsource_mirror[gm] @n.xtrack.nsink_out[gm] @n.xtrack.nsource_out[ids] @n.xtrack.nsink_out[ids]
foreach code 26 42
  alterparam code = $code
  reset
  let first = vdd*13/64
  let last = vdd*51.01/64
  let step = vdd/64
  let low = vdd*$code/64-1m
  let high = vdd*$code/64+1.0001m
  dc vc1 $&low $&high 1m vtrack $&first $&last $&step
  wrdata track_op_{$code}.txt v(vtrack) v(c1) v(xtrack.reference) i(vtrack) i(vdd_track) @n.xtrack.nintegrator_plus[gm] @n.xtrack.nbleed_plus[gm] @n.xtrack.nsource_out[gm] @n.xtrack.nsource_mirror[gm] @n.xtrack.nsink_out[gm] @n.xtrack.nsource_out[ids] @n.xtrack.nsink_out[ids]
  rusage all
end
quit
.endc
.end
