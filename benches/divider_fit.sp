divider fit: clock-to-output delay and output rise at two moduli

* divider_fit_setup.sp includes the kit header, the cell netlists and spice/divider.sp, and sets vdd,
* period (clock period, s), first and second (the two moduli) and stop (s)
.include divider_fit_setup.sp

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period/2} 20p 20p {period/2-20e-12} {period})

* modulus bits from the two moduli
.param first4={floor(first/16)} first3={floor(first/8)-2*floor(first/16)} first2={floor(first/4)-2*floor(first/8)}
+ first1={floor(first/2)-2*floor(first/4)} first0={first-2*floor(first/2)}
.param second4={floor(second/16)} second3={floor(second/8)-2*floor(second/16)}
+ second2={floor(second/4)-2*floor(second/8)} second1={floor(second/2)-2*floor(second/4)}
+ second0={second-2*floor(second/2)}
vfirst4 first4 0 {first4*vdd}
vfirst3 first3 0 {first3*vdd}
vfirst2 first2 0 {first2*vdd}
vfirst1 first1 0 {first1*vdd}
vfirst0 first0 0 {first0*vdd}
vsecond4 second4 0 {second4*vdd}
vsecond3 second3 0 {second3*vdd}
vsecond2 second2 0 {second2*vdd}
vsecond1 second1 0 {second1*vdd}
vsecond0 second0 0 {second0*vdd}

* each divider from its own clock buffer, loaded by the PFD's and the retimer's inputs
xfirst_drive vdd 0 clock_source first_clock ckbuf
xfirst vdd 0 first_clock first4 first3 first2 first1 first0 first_div divider
xfirst_pfd vdd 0 first_div first_pfd ckbuf
xfirst_retimer vdd 0 first_div first_retimer ckbuf
xsecond_drive vdd 0 clock_source second_clock ckbuf
xsecond vdd 0 second_clock second4 second3 second2 second1 second0 second_div divider
xsecond_pfd vdd 0 second_div second_pfd ckbuf
xsecond_retimer vdd 0 second_div second_retimer ckbuf

* rshunt gives the divider's dynamic nodes a path, without which its operating point fails at ff
.options method=gear maxord=2 chgtol=1e-17 klu rshunt=1e10
.tran 1p {stop} 0 5p

.control
set wr_singlescale
run
wrdata divider_fit.txt v(first_clock) v(first_div) v(second_clock) v(second_div)
rusage all
quit
.endc
.end
