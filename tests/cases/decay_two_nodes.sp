Made-up test input: two damped tanks at two nodes under the decay measurement
* Made-up test input for benches/decay_measure.inc (tests/test_decay_measure.py),
* no circuit of the product. Tank a (f_a, tau_a = 2 R_a C_a) at node a and
* tank b at node b, each kicked by its own source, both listed in dm_kick;
* dm_nodes lists a then b. The deck sets .param dk_fa, dk_taua, dk_fb,
* dk_taub; L = 5 nH both. The figure is the slower tank's tau, whichever
* node it is on.
.param dk_fa = 1.63e9
.param dk_taua = 9n
.param dk_fb = 0.915e9
.param dk_taub = 4n
.param dk_l = 5n
.param dk_ca = '1 / (39.47841760435743 * dk_fa * dk_fa * dk_l)'
.param dk_ra = 'dk_taua / (2 * dk_ca)'
.param dk_cb = '1 / (39.47841760435743 * dk_fb * dk_fb * dk_l)'
.param dk_rb = 'dk_taub / (2 * dk_cb)'
Ika 0 a dc 0 pwl(0 0 1n 0)
Ikb 0 b dc 0 pwl(0 0 1n 0)
La a 0 {dk_l}
Ca a 0 {dk_ca}
Ra a 0 {dk_ra}
Lb b 0 {dk_l}
Cb b 0 {dk_cb}
Rb b 0 {dk_rb}
.control
set num_threads=1
save a b
set dm_kick = ( ika ikb )
set dm_amp = 100u
set dm_nodes = ( a b )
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
