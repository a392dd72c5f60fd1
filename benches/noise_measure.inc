* noise_measure.inc: the noise figure at one frequency, as ngspice control lines.
* Included inside the .control block of a deck (benches/noise.sp and the
* known-answer cases tests/cases/noise_*.sp). The deck provides:
*   - the RF source vrf (ac 1) behind the source resistor rsrc, the one noisy
*     part of the source; the output node rf_out;
*   - nm_f: the frequency (Hz);
*   - nm_top: how many of the largest noise contributors to list (0: none);
*   - optionally nm_groups: a list of pieces of device names (e.g. xdut.xai.),
*     each listed with the summed share of the devices whose names hold it.
* It clears the deck's save list first (delete all): a save list that does
* not name the noise vectors stops .noise with "no data saved".
*
* The noise figure, with the source at T0 = 290 K whatever the circuit's
* temperature: .noise gives the output noise density of every device at the
* circuit temperature, the source resistor's too (4kT/R at its own
* temperature T_src, read back as @rsrc[temp], so it holds at 27, 85 and
* -40 C alike). The source's share is rescaled to 290 K, which is exact for
* a resistor's thermal noise (its density goes as T; its resistance, with no
* temperature coefficient, does not move):
*   N_src290 = N_src * 290 / T_src
*   F = (N_out - N_src + N_src290) / N_src290
* Every other part stays at the circuit temperature, as the standard noise
* figure asks. No part of the netlist is changed.
*
* The largest contributors: ngspice cannot list a plot's vectors in its own
* language, so the names are read from `display` through the shell (grep,
* sed; ngspice lower-cases the command, so no upper-case options). The device
* totals are the onoise vectors less their generator parts (.id .rd .1overf
* ... of a MOS, _thermal _1overf of a resistor). The squares of the totals
* must add up to the output noise within 0.5 %, else the list is reported as
* incomplete and not printed; the noise figure does not depend on it. Each
* line gives the share of the output noise and what the part adds to F.
*
* Leaves: nm_ok (1 when measured) and the vectors nm_nf_db (dB), nm_fac (F),
* nm_tsrc (K); on failure a line starting 'noise_measure: error:' and nm_ok = 0.
* A failed let keeps the old value and an if on a missing vector is false,
* so every value is checked against a marker that no measurement gives.

set nm_ok = 0
if $?nm_top = 0
  set nm_top = 0
end
if $?nm_f = 0
  echo "noise_measure: error: the deck set no frequency nm_f"
else
  delete all
  set nm_prev = "$curplot"
  noise v(rf_out) vrf lin 1 $nm_f $nm_f 1
  strcmp nm_same "$curplot" "$nm_prev"
  if $nm_same = 0
    echo "noise_measure: error: the noise analysis at $nm_f Hz made no plot"
  else
    let nm_fq = -1
    let nm_tsrc = -1
    let nm_ntot = -1
    let nm_nsrc = -1
    let nm_fac = -1
    let nm_fq = real(frequency)
    let nm_tsrc = @rsrc[temp] + 273.15
    let nm_ntot = onoise_spectrum ^ 2
    let nm_nsrc = onoise_rsrc ^ 2
    let nm_dev = abs(nm_fq / $nm_f - 1)
    if nm_fq <= 0 or nm_dev > 1e-6
      echo "noise_measure: error: the noise plot is at $&nm_fq Hz, not $nm_f Hz"
    else
      if nm_tsrc <= 0
        echo "noise_measure: error: no temperature of the source resistor rsrc"
      else
        if nm_nsrc <= 0 or nm_ntot < nm_nsrc
          echo "noise_measure: error: source resistor rsrc noise $&nm_nsrc V^2/Hz against output noise $&nm_ntot V^2/Hz (-1: none in the plot)"
        else
.include benches/noise_factor.inc
          if nm_fac < 1
            echo "noise_measure: error: no noise factor at $nm_f Hz"
          else
            let nm_nf_db = 10 * log10(nm_fac)
            set nm_ok = 1
            echo "noise_measure: at $nm_f Hz the source resistor is at $&nm_tsrc K, its noise rescaled to 290 K; F $&nm_fac"
          end
        end
      end
    end
  end
end

* ---- the largest contributors ----
if $nm_ok = 1 and $nm_top > 0
  display > noise_vectors.txt
  set nm_names = ( `grep -e '^ *onoise[._]' noise_vectors.txt | grep -v -e '^ *onoise_spectrum' -e '[._]1overf *:' -e '[._]thermal *:' -e '[.]id *:' -e '[.]rd *:' -e '[.]rs *:' -e '[.]rg *:' -e '[.]igs *:' -e '[.]igd *:' -e '[.]igb *:' -e '[.]rbps *:' -e '[.]rbpd *:' -e '[.]rbpb *:' -e '[.]rbsb *:' -e '[.]rbdb *:' -e '[.]corl *:' | sed -e 's/ *:.*//' -e 's/^ *//'` )
  let nm_n = $#nm_names
  if nm_n < 1
    echo "noise_measure: error: no device noise vectors were found; no contributor list"
  else
    let nm_pw = vector(nm_n)
    let nm_i = 0
    foreach nm_d $nm_names
      let nm_v = 0
      let nm_v = "$nm_d"
      let nm_pw[nm_i] = nm_v ^ 2
      let nm_i = nm_i + 1
    end
    let nm_sum = mean(nm_pw) * nm_n / nm_ntot
    if abs(nm_sum - 1) > 0.005
      echo "noise_measure: error: the $&nm_n device totals add up to $&nm_sum of the output noise; no contributor list"
    else
      echo "noise_measure: largest contributors at $nm_f Hz (share of the output noise; what each adds to F, source at 290 K):"
      let nm_ix = vector(nm_n)
      let nm_left = nm_pw
      let nm_k = 0
      while nm_k < $nm_top and nm_k < nm_n
        let nm_top1 = nm_left >= vecmax(nm_left)
        let nm_j = vecmin(nm_top1 * nm_ix + (1 - nm_top1) * 1e9)
        let nmpos = nm_j + 1
        set nm_name = $nm_names[$&nmpos]
        strslice nm_short "$nm_name" 7 1000
        let nm_pct = floor(1000 * nm_left[nm_j] / nm_ntot + 0.5) / 10
        let nm_add = floor(1000 * nm_left[nm_j] / nm_nsrc290 + 0.5) / 1000
        let nm_rank = nm_k + 1
        strcmp nm_issrc "$nm_name" "onoise_rsrc"
        if $nm_issrc = 0
          echo "noise_measure: $&nm_rank: $nm_short $&nm_pct % (the source, at the circuit temperature)"
        else
          echo "noise_measure: $&nm_rank: $nm_short $&nm_pct % adds $&nm_add"
        end
        let nm_left[nm_j] = -1
        let nm_k = nm_k + 1
      end
      if $?nm_groups
        foreach nm_g $nm_groups
          let nm_gs = 0
          let nm_i = 0
          foreach nm_d $nm_names
            strstr nm_at "$nm_d" "$nm_g"
            if $nm_at >= 0
              let nm_gs = nm_gs + nm_pw[nm_i]
            end
            let nm_i = nm_i + 1
          end
          let nm_pct = floor(1000 * nm_gs / nm_ntot + 0.5) / 10
          let nm_add = floor(1000 * nm_gs / nm_nsrc290 + 0.5) / 1000
          echo "noise_measure: group $nm_g $&nm_pct % adds $&nm_add"
        end
      end
    end
  end
end
