* headroom: OTA operating point, Vds - Vdsat of every saturated device at rest and with the outputs apart
* The loop is closed as in loopgain. The second operating point drives each output 0.11 V from the common mode,
* the largest integrator state of the default sensor, and the third 0.3 V, the whole swing of the plan.
vdd vdda 0 {vdd}
vgnd vss 0 0
iref vdda ibias 1u
vcmi vcmi 0 0.25
vcmo vcmo 0 0.6
vck chop 0 {vdd}
vckb chopb 0 0
vjoin cmfb cmfb_load 0
vhold icm vcmo 0
xdut inp inn outp outn vcmi vcmo icm ibias chop chopb cmfb cmfb_load vdda vss ota
cp outp 0 2p
cn outn 0 2p
ex ret 0 outn outp 1
vd inj ret dc 0
ep inp vcmi inj 0 0.5
en inn vcmi inj 0 -0.5
.control
set num_threads=1
* every device but the switches, diodes, the nulling resistors, the bias feet, the start-up device and the
* control diode's cascode, which leaves saturation at ff and 125 C by design
set nmos = ( ref_mr ref_mo ref_mrc ref_moc mbp sink_ma sink_mb mncp mncn second_ma second_mb mstp mstn fold_mo misa misb mica micb )
set pmos = ( tail_mo mbns pair_ma pair_mb mpcp mpcn load_ma load_mb sload_ma sload_mb mss msc mcd mit icms_ma icms_mb mir mima )
set native = ( msop msrp mson msrn )
let least = 1e6
let state_least = 1e6
let swing_least = 1e6
foreach point 0 1 2
  if $point = 1
    alter @vd[dc] = 0.22
  end
  if $point = 2
    alter @vd[dc] = 0.6
  end
  op
  foreach dev $nmos
    let h = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo hr{$point}_{$dev} = $&h
    if $point = 0
      if h < least
        let least = h
      end
    end
    if $point = 1
      if h < state_least
        let state_least = h
      end
    end
    if $point = 2
      if h < swing_least
        let swing_least = h
      end
    end
  end
  foreach dev $pmos
    let h = 1000 * (abs(@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo hr{$point}_{$dev} = $&h
    if $point = 0
      if h < least
        let least = h
      end
    end
    if $point = 1
      if h < state_least
        let state_least = h
      end
    end
    if $point = 2
      if h < swing_least
        let swing_least = h
      end
    end
  end
  foreach dev $native
    let h = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[vdsat])
    echo hr{$point}_{$dev} = $&h
    if $point = 0
      if h < least
        let least = h
      end
    end
    if $point = 1
      if h < state_least
        let state_least = h
      end
    end
    if $point = 2
      if h < swing_least
        let swing_least = h
      end
    end
  end
  if $point = 0
    let in_cm = (v(xdut.gp) + v(xdut.gn)) / 2
    let tail_current = 1e6 * abs(@m.xdut.xtail_mo.msky130_fd_pr__pfet_01v8_lvt[id])
    let first_cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
    let out_cm = (v(outp) + v(outn)) / 2
    let fold = (v(xdut.pp) + v(xdut.pn)) / 2
    echo in_cm_v = $&in_cm
    echo tail_ua = $&tail_current
    echo first_cm_v = $&first_cm
    echo out_cm_v = $&out_cm
    echo fold_v = $&fold
    echo tail_v = $&v(xdut.tail)
    let idd = -1e6 * i(vdd)
    echo idd_ua = $&idd
  end
end
echo least_mv = $&least
echo state_least_mv = $&state_least
echo swing_least_mv = $&swing_least
.endc
.end
