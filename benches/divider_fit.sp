divider fit: clock-to-output delay and output rise at the run's integer modulus

* divider_fit_setup.sp includes the kit header, the cell netlists and spice/divider.sp, and sets vdd,
* period (clock period, s), modulus and stop (s)
.include divider_fit_setup.sp

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period/2} 20p 20p {period/2-20e-12} {period})

* modulus bits
.param modulus4={floor(modulus/16)} modulus3={floor(modulus/8)-2*floor(modulus/16)}
+ modulus2={floor(modulus/4)-2*floor(modulus/8)} modulus1={floor(modulus/2)-2*floor(modulus/4)}
+ modulus0={modulus-2*floor(modulus/2)}
vmodulus4 modulus4 0 {modulus4*vdd}
vmodulus3 modulus3 0 {modulus3*vdd}
vmodulus2 modulus2 0 {modulus2*vdd}
vmodulus1 modulus1 0 {modulus1*vdd}
vmodulus0 modulus0 0 {modulus0*vdd}

* divider from its own clock buffer, loaded by the PFD's and the retimer's inputs
xdrive vdd 0 clock_source clock ckbuf
xdivider vdd 0 clock modulus4 modulus3 modulus2 modulus1 modulus0 div divider
xpfd_input vdd 0 div pfd_input ckbuf
xretimer_input vdd 0 div retimer_input ckbuf

* rshunt gives the divider's dynamic nodes a path, without which its operating point fails at ff; at
* 1e10 it failed again at ff once the clock buffer's pull-down grew to three times its pull-up
.options method=gear maxord=2 chgtol=1e-17 klu rshunt=1e9
.tran 1p {stop} 0 5p

.control
set wr_singlescale
run
wrdata divider_fit.txt v(clock) v(div)
rusage all
quit
.endc
.end
