ring, buffers, spine and lane loads over fixed-seed threshold mismatch

* spine_mc_setup.sp, written by benches/spine_mc.py in the run folder, includes the kit header and the
* cell netlists and sets control, band5..band0, the ring's nominal state (ring_p0..ring_p7, ring_vsp,
* ring_vsn, ring_vbp, ring_vbt), stop and samples. mismatch1.spiceinit to mismatch<samples>.spiceinit hold
* one alter line of delvtrand for every device each.
.include spine_mc_setup.sp
.include spine_lanes.sp

* Keep chgtol at its default. With no flops the 3 ps step runs clean, and 1e-17 makes the truncation
* test cut the step to about 1.5 ps, which costs twice as much.
.options method=trap klu rshunt=1e9
.csparam stop={stop}
.csparam samples={samples}

.control
set wr_singlescale
save v(i) v(q) v(ib) v(qb) v(lane3_i) v(lane3_q) v(lane3_ib) v(lane3_qb)
let sample = 1
while sample <= samples
* source reads a file named *.spiceinit as commands into the loaded circuit, any other as a new circuit
  source mismatch{$&sample}.spiceinit
  tran 3p $&stop 0 3p
  wrdata sample{$&sample}.txt v(i) v(q) v(ib) v(qb) v(lane3_i) v(lane3_q) v(lane3_ib) v(lane3_qb)
  setplot const
  let sample = sample + 1
end
rusage all
.endc
.end
