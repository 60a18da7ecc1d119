bias reference currents, start-up and supply sensitivity

* block_setup.sp holds the kit header, the cell netlists and the corner when a script runs the deck
.include block_setup.sp

* loads: the pump's diode (10 fins, 40 nm) on iref_cp, the ring's (1 fin) on iref_ring

* fast supply ramp, supply range, then en off and on again
vfast vddf 0 pwl(0 0 10n {vdd} 100n {vdd} 150n 0.665 200n 0.665 300n 0.735 350n {vdd})
ven_in enf_in 0 pwl(0 0 10n {vdd} 400n {vdd} 400.02n 0 450n 0 450.02n {vdd})
xenf 0 vddf enf_in enf BUFx2_ASAP7_75t_L
xfast vddf 0 enf cpf ringf bias
vmcpf cpf cpf_load 0
vmringf ringf ringf_load 0
Ncpf cpf_load cpf_load 0 0 nmos_lvt l=40n nfin=10
Nringf ringf_load ringf_load 0 0 nmos_lvt l=20n nfin=1

* slow supply ramp with en tied to the supply
vslow vdds 0 pwl(0 0 10u {vdd})
xslow vdds 0 vdds cps rings bias
vmcps cps cps_load 0
vmrings rings rings_load 0
Ncps cps_load cps_load 0 0 nmos_lvt l=40n nfin=10
Nrings rings_load rings_load 0 0 nmos_lvt l=20n nfin=1

.options method=trap
.csparam bias_all_runs={bias_all_runs}

.control
* keep the step at 10 ps near enable edges, the kit devices fail to converge on longer steps there;
* with bias_all_runs 0 the run stops after the start-up and the nominal currents
if bias_all_runs
  tran 10p 550n 0 10p
else
  tran 10p 110n 0 10p
end
meas tran icp find i(vmcpf) at=100n
meas tran iring find i(vmringf) at=100n
meas tran vload find v(cpf_load) at=100n
let threshold = 0.9*icp
meas tran start_fast when i(vmcpf)=$&threshold rise=1
let iref_cp_ua = icp*1e6
let iref_ring_ua = iring*1e6
let iref_match_pct = 100*abs(icp-iring)/icp
let start_fast_ns = start_fast*1e9
let load_v = vload
echo "iref_cp_ua = $&iref_cp_ua"
echo "iref_ring_ua = $&iref_ring_ua"
echo "iref_match_pct = $&iref_match_pct"
echo "start_fast_ns = $&start_fast_ns"
echo "load_v = $&load_v"

if bias_all_runs
  meas tran icp_low find i(vmcpf) at=200n
  meas tran icp_high find i(vmcpf) at=300n
  meas tran icp_off find i(vmcpf) at=445n
  meas tran icp_restart find i(vmcpf) at=549n
  meas tran restart when i(vmcpf)=$&threshold rise=2
  let iref_lowsupply_ua = icp_low*1e6
  let iref_highsupply_ua = icp_high*1e6
  let supply_sensitivity_pct = 100*(icp_high-icp_low)/icp
  let iref_off_na = icp_off*1e9
  let iref_restart_ua = icp_restart*1e6
  let restart_ns = (restart-450.01e-9)*1e9
  echo "iref_lowsupply_ua = $&iref_lowsupply_ua"
  echo "iref_highsupply_ua = $&iref_highsupply_ua"
  echo "supply_sensitivity_pct = $&supply_sensitivity_pct"
  echo "iref_off_na = $&iref_off_na"
  echo "iref_restart_ua = $&iref_restart_ua"
  echo "restart_ns = $&restart_ns"

* slow ramp alone, fast instance parked with supply and enable at zero
  alter @vfast[pwl] = [ 0 0 1 0 ]
  alter @ven_in[pwl] = [ 0 0 1 0 ]
  tran 1n 12u 0 1n
  meas tran icp_slow find i(vmcps) at=12u
  meas tran iring_slow find i(vmrings) at=12u
  let threshold_slow = 0.9*icp_slow
  meas tran start_slow when i(vmcps)=$&threshold_slow rise=1
  let iref_slow_ramp_ua = icp_slow*1e6
  let iref_ring_slow_ramp_ua = iring_slow*1e6
  let start_slow_us = start_slow*1e6
  echo "iref_slow_ramp_ua = $&iref_slow_ramp_ua"
  echo "iref_ring_slow_ramp_ua = $&iref_ring_slow_ramp_ua"
  echo "start_slow_us = $&start_slow_us"
end

rusage all
.endc
.end
