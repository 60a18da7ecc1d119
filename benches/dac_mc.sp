cancellation dac and pump at operating points over fixed-seed threshold mismatch

* dac_mc_setup.sp, written by benches/dac_mc.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255), lock (the held output, V) and seeds. mismatch0.spiceinit to
* mismatch<seeds>.spiceinit hold one alter line of delvtrand for every device each, all zero in the first.
.include dac_mc_setup.sp

* supply, bias and the ring's reference load
vdd vdd 0 {vdd}
xbias vdd 0 vdd iref iref_ring bias
nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=10

* pump code
vicp7 icp7 0 {vdd*(floor(pump_code/128)-2*floor(pump_code/256))}
vicp6 icp6 0 {vdd*(floor(pump_code/64)-2*floor(pump_code/128))}
vicp5 icp5 0 {vdd*(floor(pump_code/32)-2*floor(pump_code/64))}
vicp4 icp4 0 {vdd*(floor(pump_code/16)-2*floor(pump_code/32))}
vicp3 icp3 0 {vdd*(floor(pump_code/8)-2*floor(pump_code/16))}
vicp2 icp2 0 {vdd*(floor(pump_code/4)-2*floor(pump_code/8))}
vicp1 icp1 0 {vdd*(floor(pump_code/2)-2*floor(pump_code/4))}
vicp0 icp0 0 {vdd*(pump_code-2*floor(pump_code/2))}

* steering and code, set by the control block; DN stays in dump
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* fire and en high with load high: the register is transparent and the out switch is on
vfire fire 0 {vdd}
ven en 0 {vdd}
vload load 0 {vdd}

* pump and DAC into the held output; the pump's buffer holds dump, which both share, at out
vout out 0 {lock}
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp
xdac vdd 0 vbn fire en code7 code6 code5 code4 code3 code2 code1 code0 load out dump qnc_dac

* Newton from zero fails at every point of this deck, so it is skipped. Dynamic gmin stepping by 1.5
* rather than 10 takes about 200 iterations a point instead of 540, and met every point of 60 seeds at
* tt, where factors of 2 to 4 failed at one point each. The nodeset starts the bias cell's beta
* multiplier near its conducting state, without which stepping failed at seed 25, code 63.
.options klu noopiter gminfactor=1.5
.nodeset v(xbias.vn)={vdd/2} v(xbias.vp)={vdd/2}
.csparam seeds={seeds}
.csparam vdd={vdd}

.control
set numdgt=10
set nobreak
* the first case steers UP into out, the rest leave it in dump; every case runs with its own code
compose steer values 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose codes values 0 0 1 2 4 8 16 32 64 128 63 127 191 255
let seed = 0
while seed <= seeds
* source reads a file named *.spiceinit as commands into the loaded circuit, any other as a new circuit
  source mismatch{$&seed}.spiceinit
  let currents = codes * 0
  let case = 0
  while case < length(codes)
    let up = steer[case] * vdd
    let upb = vdd - up
    alter vup dc = $&up
    alter vupb dc = $&upb
    let code = codes[case]
    let bit = 0
    let place = 1
    while bit < 8
      let level = vdd * (floor(code / place) - 2 * floor(code / (2 * place)))
      alter vcode{$&bit} dc = $&level
      let place = 2 * place
      let bit = bit + 1
    end
    op
    let const.currents[const.case] = i(vout)
    destroy all
    let case = case + 1
  end
  print steer codes currents > currents{$&seed}.txt
  let seed = seed + 1
end
rusage all
quit
.endc
.end
