loop filter output noise at vctrl, its input driven by an ideal current source, sample switch open then closed

* filter_noise_setup.sp, written by benches/noise_front.py in the run folder, includes the kit header and
* the cell netlists and sets lock_voltage
.include filter_noise_setup.sp

vdd vdd 0 {vdd}
vsample sample 0 0
vforce force 0 0
xfilter vdd 0 in vctrl c1 sample force force force force force force force loop_filter

* the pump as an ideal current source; ngspice's noise aborts without an ac value on its input source
iin 0 in dc 0 ac 1

* hold in and vctrl at the lock voltage for the operating point only: the inductors are shorts at dc,
* noiseless, and over 6e13 Ohm at 10 kHz, and they carry the leakage of the forcing network's off
* drivers that the loop's pump supplies in lock
vlock lock 0 {lock_voltage}
lin_hold lock in 1e9
lvctrl_hold lock vctrl 1e9

* no klu: it breaks .noise
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* switch open
op
let in_volts = v(in)
let vctrl_volts = v(vctrl)
print in_volts vctrl_volts
let supply = v(vdd)
set supply = "$&supply"
* contributions by device at 1 MHz, a single point that leaves no integrated plot
noise v(vctrl) iin lin 1 1meg 1meg 1
write open_contributions.raw
* spectrum, its density plot one before the integrated one
noise v(vctrl) iin dec 20 10k 100meg
setplot previous
wrdata open_noise.txt onoise_spectrum

* switch closed
alter vsample dc = $supply
op
noise v(vctrl) iin lin 1 1meg 1meg 1
write closed_contributions.raw
noise v(vctrl) iin dec 20 10k 100meg
setplot previous
wrdata closed_noise.txt onoise_spectrum
rusage all
quit
.endc
.end
