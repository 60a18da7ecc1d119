ring device noise at one bias point of its cycle, every node held

* ring_noise_setup.sp, written by benches/noise_ring.py in the run folder, includes the kit header, the
* cell netlists and spice/ring.sp, and sets band5..band0 (0 or 1), control (vctrl, V), held_p0 ..
* held_p7, held_vsn, held_vsp, held_vbp and held_vbt (the node voltages at the bias point, V)
.include ring_noise_setup.sp

vdd vdd 0 {vdd}
iref_source vdd iref_ring 10u
vcontrol vctrl 0 {control}
* vtrack through a noiseless 5 kOhm: the tracking cell's own noise is a line of the budget of its own
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k noisy=0
vband5 band5 0 {band5*vdd}
vband4 band4 0 {band4*vdd}
vband3 band3 0 {band3*vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}

xring vdd 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring

* nodes held at the bias point, the current each takes sensed at 1 V per A
vheld_p0 p0 0 {held_p0}
vheld_p1 p1 0 {held_p1}
vheld_p2 p2 0 {held_p2}
vheld_p3 p3 0 {held_p3}
vheld_p4 p4 0 {held_p4}
vheld_p5 p5 0 {held_p5}
vheld_p6 p6 0 {held_p6}
vheld_p7 p7 0 {held_p7}
vheld_vsn xring.vsn 0 {held_vsn}
vheld_vsp xring.vsp 0 {held_vsp}
vheld_vbp xring.vbp 0 {held_vbp}
vheld_vbt xring.vbt 0 {held_vbt}
hsense_p0 sensed_p0 0 vheld_p0 1
hsense_p1 sensed_p1 0 vheld_p1 1
hsense_p2 sensed_p2 0 vheld_p2 1
hsense_p3 sensed_p3 0 vheld_p3 1
hsense_p4 sensed_p4 0 vheld_p4 1
hsense_p5 sensed_p5 0 vheld_p5 1
hsense_p6 sensed_p6 0 vheld_p6 1
hsense_p7 sensed_p7 0 vheld_p7 1
hsense_vsn sensed_vsn 0 vheld_vsn 1
hsense_vsp sensed_vsp 0 vheld_vsp 1
hsense_vbp sensed_vbp 0 vheld_vbp 1
hsense_vbt sensed_vbt 0 vheld_vbt 1

* give noise an input with an ac value: ngspice's noise aborts without one
vinput input 0 dc 0 ac 1
rinput input 0 1k

* flicker and thermal parts by device at 10 kHz and 100 MHz, single points that leave no integrated
* plot; no klu: it breaks .noise
.control
set filetype=ascii
op
foreach node p0 p1 p2 p3 p4 p5 p6 p7 vsn vsp vbp vbt
  noise v(sensed_$node) vinput lin 1 10k 10k 1
  write low_{$node}.raw
  noise v(sensed_$node) vinput lin 1 100meg 100meg 1
  write high_{$node}.raw
end
rusage all
quit
.endc
.end
