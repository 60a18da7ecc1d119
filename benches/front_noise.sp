front-end output noise at the lock point: the pump's UP into out, then the DAC at code 128 from out

* front_noise_setup.sp, written by benches/noise_front.py in the run folder, includes the kit header and
* the cell netlists and sets pump_code (0 to 255) and lock_voltage, the trimmed code and lock voltage
.include front_noise_setup.sp
.include pump_inputs.sp

* up steered to out, down to dump; the control block steers up to dump for the DAC run
vup_in up_in 0 {vdd}
vupb_in upb_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}

* DAC inputs at the rails, fire low; the register held open so that code 128 needs no latch state
vfire fire 0 0
ven en 0 {vdd}
vload load 0 {vdd}
vcode7 code7 0 {vdd}
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* out held, its current sensed at 1 V per A
* give vout an ac value: ngspice's noise aborts without one on its input source
vout held 0 dc {lock_voltage} ac 1
vsense out held 0
hsense sensed 0 vsense 1
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp
xdac vdd 0 vbn fire en code7 code6 code5 code4 code3 code2 code1 code0 load out dump qnc_dac

* flicker comes from the device model's defaults: the kit's cards set no noise parameters
* no klu: it breaks .noise
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* pump run
op
let up_current = i(vsense)
print up_current
let supply = v(vdd)
set supply = "$&supply"
* contributions by device at 1 MHz, a single point that leaves no integrated plot
noise v(sensed) vout lin 1 1meg 1meg 1
write pump_contributions.raw
* spectrum, its density plot one before the integrated one
noise v(sensed) vout dec 20 10k 100meg
setplot previous
wrdata pump_noise.txt onoise_spectrum

* dac run, the pump idle with both halves in dump
alter vup_in dc = 0
alter vupb_in dc = $supply
alter vfire dc = $supply
op
let dac_current = -i(vsense)
print dac_current
noise v(sensed) vout lin 1 1meg 1meg 1
write dac_contributions.raw
noise v(sensed) vout dec 20 10k 100meg
setplot previous
wrdata dac_noise.txt onoise_spectrum
rusage all
quit
.endc
.end
