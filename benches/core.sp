Sontank core: the active inductor with its tank capacitor and the trim DAC, fed by the bias block, trimmed by the datasheet's procedure
* The core alone: the inductor's lx port is the deck's rf_out, and its tank
* pin is driven from the bench source rf_in through 1 kohm (a bench part of
* R_D's order; the inductor's Cc blocks DC, so the tank node's DC level
* does not matter). The procedure (trim_search.inc) then finds the peak of
* |v(rf_out)/v(rf_in)|, the core's own resonance at lx, and picks the code.
* The bias block is not drawn and not a cell of signoff/core.toml: its
* schematic netlist is included here. Its ib_cg, ib_buf and ib_bst outputs
* are left open (their consumers are not part of the core); only ib_dac is used.
.include build/xschem/bias.spice
Vdd vdd 0 {vdd}
* trim pins from {vdd}-level sources through 1 kohm, as amp_fixture.inc;
* the procedure sets each source's dc value (trim_code.inc)
Vt0 t0s 0 dc 0
Vt1 t1s 0 dc 0
Vt2 t2s 0 dc 0
Vt3 t3s 0 dc 0
Vt4 t4s 0 dc 0
Vt5 t5s 0 dc 0
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k
Vrf rf_in 0 dc 0 ac 1
Rin rf_in tank 1k
xbias vdd 0 ib_cg ib_dac ib_buf ib_bst vdd bias
xdac vdd 0 ib_dac trim0 trim1 trim2 trim3 trim4 trim5 idac trim_dac
xai vdd 0 tank rf_out idac vdd vdd active_inductor

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  let f0_err_pct = abs($trim_f0 - 915e6) / 915e6 * 100
  let code = $trim_code
  let f0_mhz = $trim_f0 / 1e6
  print f0_err_pct code f0_mhz
end
.endc
.end
