Sontank sweep: f0 at every code 0..63 and the best code, against the procedure's
* The f0(code) curve (the datasheet's f0 against code, the error budget's
* code steps) and the check that the procedure (trim_search.inc) picks the
* code nearest 915 MHz (DR-8): every code's resonance (resonance.inc, the
* same peak finder as the procedure's), the best code by |f0 - 915 MHz|,
* and code_miss = |code - best_code|, printed as a figure (row
* trim_best_code). 64 resonances a run: it runs on the nominal part at each
* corner; `make sweep-mismatch` runs it over the 30 mismatch samples at tt
* for the error budget's code steps (doc/error_budget.md).
* Lines for sontank/plots.py and sontank/mimcount.py: "trim_sweep: code N f0
* F Hz peak G", one for each code.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
set sw_c = 0
set sw_best = -1
set sw_beste = 1e30
set sw_n = 0
while $sw_c < 64
  set rs_c = $sw_c
.include benches/resonance.inc
  if $rs_ok = 1
    echo "trim_sweep: code $sw_c f0 $rs_f Hz peak $rs_gpk"
    let sw_e = abs($rs_f - 915e6)
    if sw_e < $sw_beste
      set sw_beste = "$&sw_e"
      set sw_best = $sw_c
    end
    let sw_k = $sw_n + 1
    set sw_n = "$&sw_k"
  end
  let sw_next = $sw_c + 1
  set sw_c = "$&sw_next"
end
* a code without a resonance leaves the curve incomplete: no figure
if $sw_n = 64
  let best_code = $sw_best
  print best_code
  if $trim_ok = 1
    let code = $trim_code
    let code_miss = abs($trim_code - $sw_best)
    print code code_miss
  else
    echo "sweep: the trim procedure failed: no code_miss"
  end
else
  echo "sweep: error: $sw_n of 64 codes gave a resonance: no best_code, no code_miss"
end
.endc
.end
