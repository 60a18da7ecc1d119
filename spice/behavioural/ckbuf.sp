.subckt ckbuf vdd vss in out

* smooth threshold and a 10 ps output pole, so the edges stay real ramps
bthreshold drive vss v={vdd}*0.5*(1+tanh(40*(v(in)-{vdd/2})))
rout drive out 1k
cout out vss 10f
.ends ckbuf
