ronspire track cell at the ten-cycle run's start: operating point at the lock voltage, hold low

* lock_setup.sp, written by benches/lock.py in the run folder, includes the kit header and the cell
* netlists and sets vdd, level5..level0 (0 or 1) and control (the preset lock voltage, the run's c1).
* benches/lock.py writes this point's internal nodes as the run's .ic lines for the cell.
.include lock_setup.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vc1 c1 0 {control}
vlevel5 level5 0 {level5*vdd}
vlevel4 level4 0 {level4*vdd}
vlevel3 level3 0 {level3*vdd}
vlevel2 level2 0 {level2*vdd}
vlevel1 level1 0 {level1*vdd}
vlevel0 level0 0 {level0*vdd}

* vtrack at its preset, the calibration value
vtrack vtrack 0 {vdd/2}
xtrack vdd 0 en hold c1 level5 level4 level3 level2 level1 level0 vtrack high low track

* gmin stepping by 1.5, as in the track bench's operating-point decks
.options klu noopiter gminfactor=1.5

.control
op
print all > lock_track_op.txt
rusage all
quit
.endc
.end
