.subckt bias vdd vss en iref_cp iref_ring
ipump vdd iref_cp 10u
iring vdd iref_ring 10u
.ends bias
