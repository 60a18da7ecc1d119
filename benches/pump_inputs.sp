* supply, bias cell, the pump's static current code and its steering buffers, shared by the pump and
* DAC decks: the including deck's setup sets pump_code (0 to 255), and the deck drives up_in, upb_in,
* dn_in and dnb_in

vdd vdd 0 {vdd}
xbias vdd 0 vdd iref iref_ring bias
nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=10

vicp7 icp7 0 {vdd*(floor(pump_code/128)-2*floor(pump_code/256))}
vicp6 icp6 0 {vdd*(floor(pump_code/64)-2*floor(pump_code/128))}
vicp5 icp5 0 {vdd*(floor(pump_code/32)-2*floor(pump_code/64))}
vicp4 icp4 0 {vdd*(floor(pump_code/16)-2*floor(pump_code/32))}
vicp3 icp3 0 {vdd*(floor(pump_code/8)-2*floor(pump_code/16))}
vicp2 icp2 0 {vdd*(floor(pump_code/4)-2*floor(pump_code/8))}
vicp1 icp1 0 {vdd*(floor(pump_code/2)-2*floor(pump_code/4))}
vicp0 icp0 0 {vdd*(pump_code-2*floor(pump_code/2))}

xup_driver vdd 0 up_in up ckbuf
xupb_driver vdd 0 upb_in upb ckbuf
xdn_driver vdd 0 dn_in dn ckbuf
xdnb_driver vdd 0 dnb_in dnb ckbuf
