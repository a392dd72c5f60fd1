Sontank noise: noise figure at 915 MHz after trim, from .noise, 50 ohm source at 290 K
* The datasheet's trim procedure (trim_search.inc) picks the code; the code is
* applied again to the trim sources (resonance.inc, which also measures its
* resonance), and .noise at 915 MHz, output v(rf_out), input the RF source
* vrf, gives the noise figure (noise_measure.inc):
*   nf_db   NF at 915 MHz, the 50 ohm source resistor rsrc at 290 K.
* The source temperature: amp_fixture.inc's rsrc is at the circuit
* temperature (27, 85 or -40 C by corner). noise_measure.inc reads that
* temperature back from the resistor (@rsrc[temp]) and rescales the source's
* share of the output noise to 290 K (4kT/R goes as T; rsrc has no
* temperature coefficient), so F = total / source share at 290 K holds at
* every corner with the fixture unchanged.
* Everything else at rf_out counts: the amplifier, and the bench's mixer load
* and trim-pin resistors (together under 0.2 % of the output noise at tt).
* Echo lines, not figures: the ten largest contributors (share of the output
* noise, and what each adds to F), the shares of each block, and the NF at
* the trimmed code's own resonance. Written for the datasheet's plots:
* nf_curve.txt, the NF against frequency over 0.8-1.03 GHz (24 points).
*
* Hand check (tt, trimmed code 25, resonance 915.0 MHz, NF 6.21 dB; this
* deck in the clean-clone .ci/run of the product circuit's first part, and
* the cg bench at the same code for the CG device's gm): the gm-boosted CG
* matches 50 ohm with R_B (about 407 ohm) beside it, so the input's own
* transconductance is g_in = gm (1 + A) + gmb = 1/50 - 1/407 = 17.5 mS, and a
* source volt puts g_in / 2 = 8.8 mA into the CG. The CG's channel noise
* current (4kT gamma gm, gm 5.38 mS) sits between its drain and its source,
* whose node sees Rsp = 50 || R_B = 44.5 ohm, so 1 / (1 + g_in Rsp) = 1 / 1.78
* of it reaches the drain:
*   F - 1 = gamma gm / ((1 + g_in Rsp)^2 (g_in / 2)^2 Rs) = 0.44 gamma.
* .noise gives 0.653 for the CG device: gamma 1.48, as the kit's nfet_01v8_lvt
* gave alone before (1.5 to 1.6). What dominates (tt): the input stage adds
* F - 1 = 1.81 (the booster MB 0.76, the CG 0.65, the booster's load RLB 0.16
* with its heads, R_D 0.11, R_B 0.05), the active inductor 1.34 (M2's two
* fingers 0.13 each, J2 0.06, M1's many fingers and the rest below the
* ranked ten), the buffer 0.03, the DAC, bias and decoupling none; with the
* source's 1, F = 4.18, NF 6.21 dB: the shares add up to the figure.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
* apply the chosen code (the procedure's last step may have left a neighbour)
  set rs_c = $trim_code
.include benches/resonance.inc
  if $rs_ok = 1
    set nf_res_hz = $rs_f
    set nm_f = 915e6
    set nm_top = 10
    set nm_groups = ( xdut.xcg. xdut.xai. xdut.xbuf. xdut.xdac. xdut.xbias. xdut.xmdec xdut.xrdmp xload. )
.include benches/noise_measure.inc
    if $nm_ok = 1
      let nf_db = nm_nf_db
      print nf_db
* informative: the same at the trimmed code's own resonance
      set nm_f = $nf_res_hz
      set nm_top = 0
.include benches/noise_measure.inc
      if $nm_ok = 1
        let nf_res = nm_nf_db
        echo "noise: at the trimmed code $trim_code, at its own resonance $nf_res_hz Hz, the NF is $&nf_res dB"
      else
        echo "noise: no NF at the resonance of the trimmed code"
      end
* the NF against frequency for the datasheet (sontank/plots.py): 24 points,
* 0.8-1.03 GHz, at the trimmed code, F from noise_factor.inc as in
* noise_measure.inc (the source resistor's share rescaled to 290 K), written with the frequency
* (Hz) to nf_curve.txt in the run's folder; echo lines only, no figure
      delete all
      set nc_prev = "$curplot"
      noise v(rf_out) vrf lin 24 0.8e9 1.03e9 1
      strcmp nc_same "$curplot" "$nc_prev"
      if $nc_same = 0
        echo "noise: error: the noise sweep 0.8-1.03 GHz made no plot; no nf_curve.txt"
      else
* a sweep of more than one point leaves the integrated-noise plot current;
* the spectra are in the plot made just before it
        setplot previous
        let nm_tsrc = -1
        let nm_nsrc = -1
        let nm_tsrc = @rsrc[temp] + 273.15
        let nm_ntot = onoise_spectrum ^ 2
        let nm_nsrc = onoise_rsrc ^ 2
        let nc_n = length(nm_nsrc)
        if nc_n <> 24 or nm_tsrc <= 0 or vecmin(nm_nsrc) <= 0
          echo "noise: error: the sweep has $&nc_n points (24 asked), source at $&nm_tsrc K; no nf_curve.txt"
        else
.include benches/noise_factor.inc
          let nf_curve_db = 10 * log10(nm_fac)
          set wr_singlescale
          set wr_vecnames
          wrdata nf_curve.txt nf_curve_db
          echo "noise: wrote nf_curve.txt, $&nc_n points 0.8-1.03 GHz at the trimmed code $trim_code"
        end
      end
    else
      echo "noise: the noise measurement at 915 MHz failed; no nf_db"
    end
  else
    echo "noise: the resonance at the trimmed code $trim_code was not found again; no nf_db"
  end
else
  echo "noise: the trim procedure failed; no nf_db"
end
.endc
.end
