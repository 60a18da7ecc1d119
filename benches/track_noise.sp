track output noise at vtrack, hold low

* track_setup.sp, written by benches/track.py in the run folder, includes the kit header and the cell
* netlists and sets code (trim level, 0 to 63)
.include track_setup.sp
.include track_levels.sp

vdd vdd 0 {vdd}

* c1 through the filter's R1, the noise input
vc1 c1_source 0 {vdd*code/64} ac 1
rc1 c1_source c1 {4k*rscale}

* the inductor holds vtrack at the calibration value at DC only: its impedance at 1 kHz is 6 GOhm
* against the cell's 1 MOhm of capacitor, and an ideal inductor adds no noise
xnoise vdd 0 tie_high tie_low c1 level5 level4 level3 level2 level1 level0 vtrack high low track
lhold vtrack vtrack_dc 1Meg
vhold vtrack_dc 0 {vdd*32/64}

* KLU breaks .noise, so this deck keeps the default solver
* Newton from zero fails at some points of this cell at tt, and gmin stepping by 10 fails with it;
* stepping by 1.5 met every point at tt, ss and ff, as in the DAC's mismatch deck
* KLU breaks .noise, so this deck keeps the default solver
.options noopiter gminfactor=1.5

.control
set wr_singlescale
set wr_vecnames
noise v(vtrack) vc1 dec 10 1k 10meg
setplot noise1
wrdata track_noise.txt onoise_spectrum
rusage all
quit
.endc
.end
