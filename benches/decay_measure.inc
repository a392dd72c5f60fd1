* decay_measure.inc: the decay time constant of the slowest ringing mode
* after a current kick, as ngspice control lines. Included inside the
* .control block of a deck (benches/stability.sp and the known-answer cases
* tests/cases/decay_*.sp), after the deck has set its circuit's state (trim
* code, termination). The deck provides:
*   - dm_kick: a list of current sources, each written `Iname 0 NODE dc 0
*     pwl(0 0 1n 0)` (0 A: the operating point and the idle run see none);
*     this file rewrites their pwl;
*   - dm_amp: the kick's peak current (A), the same for every source listed;
*   - dm_nodes: the nodes whose voltage is recorded (e.g. ( rf_in xdut.lx ));
*     the deck saves v() of each;
*   - dm_idle (optional): new (the default) runs an idle transient; last
*     takes the idle run kept by the previous measurement, for a circuit at
*     the same DC point (the deck's change since then is open at DC, e.g. a
*     larger capacitor) and the same node list.
*
* The runs, from the DC point, to 42 ns (ending on the last window's 41 ns
* could fail on its last step), put on a common 25 ps grid (1681 points):
* the idle one (every kick source at 0 A; steps up to 200 ps, since it holds
* still) and the kicked one (steps up to 25 ps): each listed source carries a
* trapezoid of dm_amp, 1.000-1.025 ns up, 1.050-1.075 ns down (charge
* dm_amp x 50 ps; flat in frequency to beyond 10 GHz). At each node
* d(t) = v(kicked) - v(idle): the idle run removes whatever the bias still
* does, so d is the response to the kick alone.
*
* The envelope: five 8 ns windows, W0 1-9 ns (the kick itself), W1 9-17,
* W2 17-25, W3 25-33, W4 33-41 ns. In each window a quadratic in time is
* fitted to d and taken off (orthogonal polynomials on the symmetric
* 321-point window), and r_k is the rms of what is left. The fit removes the
* slow non-ringing tails that a kick leaves on RC poles (the bias filters,
* tens of ns to microseconds; a 200 ns tail leaves about 1e-6 of its
* amplitude in an 8 ns window), so r_k is the ringing modes' envelope. For
* one mode A exp(-t/tau) sin(w t) with many periods a window,
* r_k+1 / r_k = exp(-8 ns / tau), so tau = 8 ns / ln(r_k / r_k+1); exact,
* whatever the fit removes, when 8 ns is a whole number of periods, and
* otherwise off by a part of the period against tau. On one parallel R, L, C
* (the known-answer case) the reading is 1.6-5.2 % slow at 0.915 GHz (tau 4
* to 32 ns), 1.4-2.0 % at 1.63 GHz, 3.3-3.5 % at 2.4 GHz and about 8 % at
* 3.5 GHz: the integration (trapezoidal, 25 ps steps) damps a mode less the
* fewer steps a period it has, and the largest pair is kept, so the error
* reads slow, on the side of the limit. Modes with periods near 8 ns or
* longer (under about 250 MHz) are only partly seen: a quadratic takes up
* much of a slow cycle. The ringing's frequency is printed beside each tau,
* from the sign changes of the fitted-out residue in the window read (to
* +-62.5 MHz: one change in 8 ns).
*
* The floor: at each node F = max(dm_fabs, dm_frel * r_0), dm_fabs = 1e-7 V
* and dm_frel = 1e-4. On the amplifier the difference of two runs sits at
* 1e-12 to 1e-14 V where nothing rings (rf_in shorted), so F lies five
* decades above the numerical floor; a window at or under F is never read
* as a decay or as a rise. Per node:
*   - r_0 <= 100 dm_fabs: the node never rose well above the floor (a
*     bound from a response near the floor says nothing); it gives nothing.
*   - pairs (k, k+1), k = 1..3, both windows above F: tau_k = 8 ns /
*     ln(r_k / r_k+1); the node's tau is the largest (the slowest mode
*     rules the late windows, so the later pairs read it). A pair with
*     r_k+1 >= r_k is a response that does not decay: an instability.
*   - a window above F after a window (k >= 1) at F: a response that rose
*     out of the floor again: an instability.
*   - no such pair, W1 above F (W2 at F): tau = 8 ns / ln(r_0 / r_1).
*   - only W0 above F: the response fell below the floor within 8-16 ns:
*     tau <= 8 ns / ln(r_0 / F) (under 1.74 ns, as r_0 > 100 F), that
*     bound is the node's tau.
*   - the idle run's own r_4 (its fitted rms, 33-41 ns, nothing subtracted)
*     above F: the circuit rings without a kick: an instability.
* An instability gives dm_tau = dm_big = 10 us (a figure far past any
* limit; the true growth is not measured) and dm_grow = 1, with a line
* 'decay: node N: not decaying ...'. The figure dm_tau is the largest tau
* over the nodes; on equal values the first node listed is kept.
*
* Checks, each of which stops the measurement (dm_ok = 0, a line starting
* 'decay: error:'): dm_kick, dm_amp and dm_nodes are set and not empty,
* dm_amp is a number above 0, dm_idle is new or last (last: a kept idle run
* with the same nodes); each run makes its plot and reaches 41.9 ns; each
* node's vector is there with the grid's 1681 points; every value was
* computed (markers); at least one node rose well above the floor.
*
* Leaves: dm_ok (1 when measured), dm_tau (s), dm_node (the node of the
* worst), dm_grow (1: not decaying), dm_how (pair, first, bound or grow: how
* the worst node's tau was read), dm_freq (its ringing, Hz); dm_last_pi and
* dm_last_nodes, the kept idle run. A failed let keeps the old value and an
* if on a missing vector is false, so each value starts at a marker (-1).

set dm_ok = 0
set dm_fail = 0
set dm_tau = -1
set dm_node = none
set dm_grow = 0
set dm_how = none
set dm_freq = -1
set dm_big = 1e-5
set dm_fabs = 1e-7
set dm_frel = 1e-4
if $?dm_idle = 0
  set dm_idle = new
end
if $?dm_kick = 0 or $?dm_amp = 0 or $?dm_nodes = 0
  echo "decay: error: the deck set no dm_kick, dm_amp or dm_nodes"
  set dm_fail = 1
end
if $dm_fail = 0
  let dm_av = -1
  let dm_av = $dm_amp
  set dm_as = "$&dm_av"
  if dm_av <= 0
    echo "decay: error: dm_amp '$dm_amp' is no current above 0"
    set dm_fail = 1
  end
  if $#dm_nodes = 0 or $#dm_kick = 0
    echo "decay: error: dm_kick or dm_nodes is empty"
    set dm_fail = 1
  end
end
* ---- idle run (or the last one, kept) ----
strcmp dm_isnew "$dm_idle" "new"
strcmp dm_islast "$dm_idle" "last"
if $dm_fail = 0 and $dm_isnew <> 0 and $dm_islast <> 0
  echo "decay: error: dm_idle '$dm_idle' is neither new nor last"
  set dm_fail = 1
end
if $dm_fail = 0 and $dm_islast = 0
  if $?dm_last_pi = 0
    echo "decay: error: dm_idle is last, but no idle run was kept"
    set dm_fail = 1
  else
    set dm_nsame = 1
    if $#dm_last_nodes <> $#dm_nodes
      set dm_nsame = 0
    else
* (an index inside [] is read as a name without '_')
      set dmix = 0
      foreach dm_nd $dm_nodes
        let dm_jn = $dmix + 1
        set dmix = "$&dm_jn"
        strcmp dm_same "$dm_last_nodes[$dmix]" "$dm_nd"
        if $dm_same <> 0
          set dm_nsame = 0
        end
      end
    end
    if $dm_nsame = 0
      echo "decay: error: the kept idle run has other nodes than dm_nodes"
      set dm_fail = 1
    end
  end
end
if $dm_fail = 0 and $dm_isnew = 0
  if $?dm_last_pi = 1
    destroy $dm_last_pi
    unset dm_last_pi
  end
  foreach dm_s $dm_kick
    alter $dm_s pwl = [ 0 0 1n 0 ]
  end
  set dm_prev = "$curplot"
  tran 25p 42n 0 200p
  set dm_ri = $curplot
  strcmp dm_same "$curplot" "$dm_prev"
  if $dm_same = 0
    echo "decay: error: the idle transient made no plot"
    set dm_fail = 1
  end
  if $dm_fail = 0
    let dm_tend = -1
    let dm_tend = time[length(time) - 1]
    if dm_tend < 41.9n
      echo "decay: error: the idle transient stopped at $&dm_tend s"
      set dm_fail = 1
    end
  end
  if $dm_fail = 0
    unlet dm_tend
    linearize
    set dm_pi = $curplot
    strcmp dm_same "$dm_pi" "$dm_ri"
    destroy $dm_ri
    if $dm_same = 0
      echo "decay: error: the idle run could not be put on the grid"
      set dm_fail = 1
    end
  end
  if $dm_fail = 0
* the window's time axis in grid steps, -160..160, and its quadratic
    let dm_u = vector(321) - 160
    let dm_uu = mean(dm_u * dm_u)
    let dm_q = dm_u * dm_u - dm_uu
    let dm_qq = mean(dm_q * dm_q)
    set dm_j = 0
    foreach dm_nd $dm_nodes
      let dm_n = -1
      let dm_y$dm_j = 0
      let dm_y$dm_j = v($dm_nd)
      let dm_n = length(dm_y$dm_j)
      if dm_n <> 1681
        echo "decay: error: no v($dm_nd) on the grid in the idle run"
        set dm_fail = 1
        break
      end
* the idle run's own fitted rms over 33-41 ns
      let dm_yc = dm_y$dm_j
      let dm_w = dm_yc[1320,1640]
      let dm_e = dm_w - mean(dm_w) - (mean(dm_w * dm_u) / dm_uu) * dm_u - (mean(dm_w * dm_q) / dm_qq) * dm_q
      let dm_i4_$dm_j = -1
      let dm_i4_$dm_j = sqrt(mean(dm_e * dm_e))
      let dm_jn = $dm_j + 1
      set dm_j = "$&dm_jn"
    end
  end
  if $dm_fail = 0
    set dm_last_pi = $dm_pi
    set dm_last_nodes = ( $dm_nodes )
  else
    if $?dm_pi = 1
      destroy $dm_pi
    end
  end
end
if $dm_fail = 0
  set dm_pi = $dm_last_pi
end
if $dm_fail = 0
* ---- kicked run ----
  foreach dm_s $dm_kick
    alter $dm_s pwl = [ 0 0 1n 0 1.025n $dm_as 1.05n $dm_as 1.075n 0 ]
  end
  set dm_prev = "$curplot"
  tran 25p 42n 0 25p
  set dm_rk = $curplot
  strcmp dm_same "$curplot" "$dm_prev"
  if $dm_same = 0
    echo "decay: error: the kicked transient made no plot"
    set dm_fail = 1
  end
end
if $dm_fail = 0
  let dm_tend = -1
  let dm_tend = time[length(time) - 1]
  if dm_tend < 41.9n
    echo "decay: error: the kicked transient stopped at $&dm_tend s"
    set dm_fail = 1
  end
end
if $dm_fail = 0
  unlet dm_tend
  linearize
  set dm_pk = $curplot
  strcmp dm_same "$dm_pk" "$dm_rk"
  if $dm_same = 0
    echo "decay: error: the kicked run could not be put on the grid"
    set dm_fail = 1
  end
end
if $dm_fail = 0
* the window's time axis in grid steps, -160..160, and its quadratic
  let dm_u = vector(321) - 160
  let dm_uu = mean(dm_u * dm_u)
  let dm_q = dm_u * dm_u - dm_uu
  let dm_qq = mean(dm_q * dm_q)
  let dm_t0 = -1
  let dm_t0 = time[40]
  if abs(dm_t0 - 1n) > 1p
    echo "decay: error: the kicked run's grid is not in 25 ps steps"
    set dm_fail = 1
  end
end
if $dm_fail = 0
  set dm_j = 0
  set dm_nok = 0
  foreach dm_nd $dm_nodes
    let dm_n = -1
    let dm_d = 0
    let dm_d = v($dm_nd) - {$dm_pi}.dm_y$dm_j
    let dm_n = length(dm_d)
    if dm_n <> 1681
      echo "decay: error: no v($dm_nd) on the grid in the kicked run"
      set dm_fail = 1
      break
    end
    set dm_jl = $dm_j
    let dm_jn = $dm_j + 1
    set dm_j = "$&dm_jn"
* ---- r_k, k = 0..4: fitted rms of d over window k; the idle's r_4 ----
    let dm_r = vector(5) * 0 - 1
    let dm_z = vector(5) * 0 - 1
    let dm_ri4 = -1
    foreach dm_k 0 1 2 3 4
      let dm_i1 = 40 + 320 * $dm_k
      let dm_i2 = dm_i1 + 320
      set dm_s1 = "$&dm_i1"
      set dm_s2 = "$&dm_i2"
      let dm_w = dm_d[$dm_s1,$dm_s2]
      let dm_e = dm_w - mean(dm_w) - (mean(dm_w * dm_u) / dm_uu) * dm_u - (mean(dm_w * dm_q) / dm_qq) * dm_q
      let dm_r[$dm_k] = sqrt(mean(dm_e * dm_e))
* the ringing's frequency: sign changes of what is left, over the window
      let dm_sg = dm_e[1,320] * dm_e[0,319]
      let dm_z[$dm_k] = mean(dm_sg lt 0) * 320 / 16n
    end
    let dm_ri4 = {$dm_pi}.dm_i4_$dm_jl
    if dm_r[0] < 0 or dm_r[1] < 0 or dm_r[2] < 0 or dm_r[3] < 0 or dm_r[4] < 0 or dm_ri4 < 0
      echo "decay: error: the windows of v($dm_nd) gave no value"
      set dm_fail = 1
      break
    end
    let dm_f = $dm_fabs
    if $dm_frel * dm_r[0] > dm_f
      let dm_f = $dm_frel * dm_r[0]
    end
    let dm_r0 = dm_r[0]
    let dm_r1 = dm_r[1]
    let dm_r2 = dm_r[2]
    let dm_r3 = dm_r[3]
    let dm_r4 = dm_r[4]
    echo "decay: node $dm_nd: rms $&dm_r0 $&dm_r1 $&dm_r2 $&dm_r3 $&dm_r4 V, floor $&dm_f V, idle $&dm_ri4 V"
    set dm_quiet = 0
    if dm_r[0] <= 100 * $dm_fabs
      echo "decay: node $dm_nd: never well above the floor"
      set dm_quiet = 1
    end
    if $dm_quiet = 0
* ---- this node's tau ----
      let dm_nt = -1
      set dm_nh = none
      set dm_ngrow = 0
      set dm_seenfloor = 0
      foreach dm_k 1 2 3 4
        if dm_r[$dm_k] <= dm_f
          set dm_seenfloor = 1
        else
          if $dm_seenfloor = 1
            echo "decay: node $dm_nd: not decaying: window $dm_k above the floor after a window at it"
            set dm_ngrow = 1
          end
        end
      end
      foreach dm_k 1 2 3
        let dm_k2 = $dm_k + 1
        set dm_k2s = "$&dm_k2"
        if dm_r[$dm_k] > dm_f and dm_r[$dm_k2s] > dm_f
          if dm_r[$dm_k2s] >= dm_r[$dm_k]
            echo "decay: node $dm_nd: not decaying: window $dm_k2s above window $dm_k"
            set dm_ngrow = 1
          else
            let dm_tk = 8n / ln(dm_r[$dm_k] / dm_r[$dm_k2s])
            echo "decay: node $dm_nd: windows $dm_k and $dm_k2s: tau $&dm_tk s"
            if dm_tk > dm_nt
              let dm_nt = dm_tk
              set dm_nh = pair
              set dm_kf = $dm_k2s
            end
          end
        end
      end
      if dm_ri4 > dm_f
        echo "decay: node $dm_nd: not decaying: the idle run rings ($&dm_ri4 V in 33-41 ns)"
        set dm_ngrow = 1
      end
      if $dm_ngrow = 0 and dm_nt < 0
        if dm_r[1] > dm_f
          let dm_nt = 8n / ln(dm_r[0] / dm_r[1])
          set dm_nh = first
          set dm_kf = 1
        else
          let dm_nt = 8n / ln(dm_r[0] / dm_f)
          set dm_nh = bound
          set dm_kf = 0
        end
      end
      if $dm_ngrow = 1
        let dm_nt = $dm_big
        set dm_nh = grow
        set dm_kf = 4
        set dm_grow = 1
      end
      if dm_nt <= 0
        echo "decay: error: node $dm_nd gave no time constant"
        set dm_fail = 1
        break
      end
      let dm_nf = dm_z[$dm_kf]
      echo "decay: node $dm_nd: tau $&dm_nt s ($dm_nh), ringing at about $&dm_nf Hz"
      let dm_nokv = $dm_nok + 1
      set dm_nok = "$&dm_nokv"
      if dm_nt > $dm_tau
        set dm_tau = "$&dm_nt"
        set dm_node = $dm_nd
        set dm_how = $dm_nh
        set dm_freq = "$&dm_nf"
      end
      end
    end
  end
  if $dm_fail = 0
    if $dm_j <> $#dm_nodes
      echo "decay: error: $dm_j of the $#dm_nodes nodes were read"
    else
      if $dm_nok = 0
        echo "decay: error: no node rose well above the floor"
      else
        set dm_ok = 1
        echo "decay: slowest at node $dm_node: tau $dm_tau s ($dm_how), ringing at about $dm_freq Hz"
    end
  end
end
if $dm_fail = 0
  destroy $dm_rk $dm_pk
end
