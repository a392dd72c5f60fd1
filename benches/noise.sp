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
* Hand check (tt, trimmed code 26, resonance 916.3 MHz; from a run of this
* deck and of the same circuit with a 1 A ac current across each channel):
* the CG device (gm 15.6 mS, gm+gmb 17.0 mS, go 0.96 mS, R_B 407 ohm,
* Rsp = 50 || R_B = 44.5 ohm) gives, with channel noise 4kT gamma gm,
*   F - 1 = (T / 290 K) gamma gm Rs / ((gm + gmb + go) Rsp)^2 = 1.26 gamma,
* and its transimpedance to rf_out over the source's is 64.5 ohm against
* 62.4 ohm by this formula. .noise gives 2.05, i.e. gamma 1.53 from the
* kit's model (a lone nfet_01v8_lvt at 0.8 mA gives 1.5 to 1.6 for L 0.15
* to 0.5 um; every device here gives 1.1 to 2.1 the same way), against 0.8
* in the architecture's budget. A source volt puts 8.7 mA into the tank node
* (10 mA at an ideal match; R_B takes the rest). The active inductor's noise
* currents sit at lx, behind the Cc : C_T step-up (|v_lx / v_tank| 2.3 at
* 915 MHz): a current at lx reaches rf_out through 942 ohm, one into the tank
* node through 567 ohm, so each counts 2.8 times in power. A channel current
* of g (4kT gamma g) at lx adds F - 1 = 1.035 gamma g (942 ohm / 4.955)^2 /
* 50 ohm = 750 ohm gamma g: M2 (gm 0.93 mS, gamma 1.57) 1.1. M1's current
* reaches rf_out through 397 ohm (the gyrator): g = gm1 (397 / 942)^2
* = 2.9 mS = 1 / (gm1 (w0 L)^2) with gm1 16.1 mS, w0 L 147 ohm; F - 1 = 3.3.
* J1 (gm 5.7 mS) adds 1.4.
* What dominates (tt): the active inductor, 63 % of the output noise (F - 1
* of 6.3: M1 3.3, J1 1.4, M2 1.1, M3 0.3, J2 0.3), then the CG device 21 %
* (2.05), then the source itself 10.5 %; R_D and R_B add 0.24 and 0.11, the
* buffer 0.13, the DAC and bias mirrors under 0.01 (their gates filtered).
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
