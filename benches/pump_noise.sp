pump output noise, UP steered into out held at the lock voltage

* pump_setup.sp, written by benches/pump.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255) and lock_voltage, the corner's trimmed code and lock voltage
.include pump_setup.sp
.include pump_inputs.sp

* up steered to out
vup_in up_in 0 {vdd}
vupb_in upb_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}

* out held, its current sensed at 1 V per A
* give vout an ac value: ngspice's noise aborts without one on its input source
vout held 0 dc {lock_voltage} ac 1
vsense out held 0
hsense sensed 0 vsense 1
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp

* no klu: it breaks .noise
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
let up_current = i(vsense)
print up_current
* contributions by device at 1 MHz, a single point that leaves no integrated plot
noise v(sensed) vout lin 1 1meg 1meg 1
write contributions.raw
* spectrum, its density plot one before the integrated one
noise v(sensed) vout dec 20 1k 100meg
setplot previous
wrdata noise.txt onoise_spectrum
rusage all
quit
.endc
.end
