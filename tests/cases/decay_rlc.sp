Made-up test input: one damped parallel R, L, C under the decay measurement
* Made-up test input for benches/decay_measure.inc (tests/test_decay_measure.py),
* no circuit of the product. A kick current into a parallel R, L, C at node
* out: its natural response is a damped sine with envelope exp(-t / tau),
* tau = 2 R C, at f0 = 1 / (2 pi sqrt(L C)). The deck sets .param dk_f0 (Hz)
* and dk_tau (s; negative: R < 0, a response growing with that time
* constant); L = 5 nH. Prints tau_ns when measured, and dm_ok either way.
.param dk_f0 = 1.63e9
.param dk_tau = 8n
.param dk_l = 5n
.param dk_c = '1 / (39.47841760435743 * dk_f0 * dk_f0 * dk_l)'
.param dk_r = 'dk_tau / (2 * dk_c)'
Ikick 0 out dc 0 pwl(0 0 1n 0)
Ltk out 0 {dk_l}
Ctk out 0 {dk_c}
Rtk out 0 {dk_r}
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
