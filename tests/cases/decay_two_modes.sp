Made-up test input: two damped modes at one node under the decay measurement
* Made-up test input for benches/decay_measure.inc (tests/test_decay_measure.py),
* no circuit of the product. Two parallel R, L, C tanks in series from node
* out to ground (out - mid - 0); the kick current flows through both, so
* v(out) is the sum of two damped sines, tank k with tau_k = 2 R_k C_k at
* f_k, each starting at about q / C_k (q the kick's charge). The deck sets
* .param dk_f1, dk_tau1, dk_f2, dk_tau2; L = 5 nH both. With the fast mode
* at the higher frequency (the smaller C) it starts the larger and rules
* the first windows; the slower must still be read.
.param dk_f1 = 2.2e9
.param dk_tau1 = 2n
.param dk_f2 = 0.9e9
.param dk_tau2 = 7n
.param dk_l = 5n
.param dk_c1 = '1 / (39.47841760435743 * dk_f1 * dk_f1 * dk_l)'
.param dk_r1 = 'dk_tau1 / (2 * dk_c1)'
.param dk_c2 = '1 / (39.47841760435743 * dk_f2 * dk_f2 * dk_l)'
.param dk_r2 = 'dk_tau2 / (2 * dk_c2)'
Ikick 0 out dc 0 pwl(0 0 1n 0)
L1 out mid {dk_l}
C1 out mid {dk_c1}
R1 out mid {dk_r1}
L2 mid 0 {dk_l}
C2 mid 0 {dk_c2}
R2 mid 0 {dk_r2}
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
