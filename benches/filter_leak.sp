loop filter's own leakage into Cs and into the R1/C2 node at the lock voltage, at an operating point

* filter_leak_setup.sp, written by the settle and lock benches in their run folders, includes the kit
* header and the cell netlists and sets control (lock voltage, V)
.include filter_leak_setup.sp

vdd vdd 0 {vdd}

* cal_force and sample low, both ends held at the lock voltage
xidle vdd 0 in vctrl c1 0 0 0 0 0 0 0 0 loop_filter
vhold_in in 0 {control}
vhold_vctrl vctrl 0 {control}

* rshunt as in the forcing deck, for the stack nodes between two off devices
.options klu rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
op
wrdata filter_leak.txt i(vhold_in) i(vhold_vctrl)
rusage all
quit
.endc
.end
