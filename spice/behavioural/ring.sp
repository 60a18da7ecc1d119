.subckt ring vdd vss vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* tuning table fitted to the ring at the run's band, with vtrack at its calibration value; the band lines
* and vtrack are not read
aoscillator vctrl p1 oscillator
.model oscillator d_osc(cntl_array=[{control0} {control1} {control2} {control3} {control4} {control5}
+ {control6} {control7}] freq_array=[{frequency0} {frequency1} {frequency2} {frequency3} {frequency4}
+ {frequency5} {frequency6} {frequency7}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* only the divider's phase p1 and the retimer's opposite phase p5 are driven
aopposite p1 p5 opposite
.model opposite d_inverter(rise_delay=1p fall_delay=1p)

* control-gate loads and the reference branch's load on the bias
cgates vctrl vss 20f
cgates_track vtrack vss 20f
rreference iref_ring vss 27k
.ends ring
