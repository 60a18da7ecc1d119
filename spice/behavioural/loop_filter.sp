.subckt loop_filter vdd vss in vctrl c1 sample cal_force level5 level4 level3 level2 level1 level0

* sampling capacitor shared onto the filter while sample is high; cal_force and the forcing level are
* not modelled
cs in vss {3p*cscale}
ssample in filter sample vss sample_switch
.model sample_switch sw(vt={vdd/2} vh=0 ron=300 roff=1e12)
c2 filter vss {1p*cscale}
r1 filter c1 {4k*rscale}
c1 c1 vss {330p*cscale}
r3 filter vctrl {1k*rscale}
c3 vctrl vss {0.5p*cscale}
.ends loop_filter
