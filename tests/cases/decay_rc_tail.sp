Made-up test input: a fast damped mode on a slow RC tail under the decay measurement
* Made-up test input for benches/decay_measure.inc (tests/test_decay_measure.py),
* no circuit of the product. A parallel R, L, C tank (f0 dk_f0, tau dk_tau
* = 2 R C) in series with a parallel R, C of time constant dk_rc (no
* inductor: a real pole, no ringing) from node out to ground. The kick
* leaves both: the ringing decays with dk_tau, the tail (about as large at
* the start) with dk_rc. The tail is no ringing mode: the measurement must
* read dk_tau, not dk_rc.
.param dk_f0 = 1.63e9
.param dk_tau = 3n
.param dk_rc = 200n
.param dk_l = 5n
.param dk_c = '1 / (39.47841760435743 * dk_f0 * dk_f0 * dk_l)'
.param dk_r = 'dk_tau / (2 * dk_c)'
.param dk_cs = 2p
Ikick 0 out dc 0 pwl(0 0 1n 0)
Ltk out mid {dk_l}
Ctk out mid {dk_c}
Rtk out mid {dk_r}
Cs mid 0 {dk_cs}
Rs mid 0 {dk_rc / dk_cs}
.control
set num_threads=1
save out
set dm_kick = ( ikick )
set dm_amp = 100u
set dm_nodes = ( out )
set dm_ok = 0
.include benches/decay_measure.inc
echo "decay_case: dm_ok $dm_ok grow $dm_grow node $dm_node how $dm_how"
if $dm_ok = 1
  let tau_ns = $dm_tau * 1e9
  print tau_ns
else
  echo "decay_case: the measurement failed: no tau_ns"
end
.endc
.end
