* review cases 1 and 2: summing-node charge loss from an ICMFB replica offset and an OTA offset
.param voff=3m dc=0.1p aicm=1e4 swicm=0 vos=0
.param vcmi=0.25 vcmo=0.6 cx={2p+dc} coff=2p cpar={1.5p-dc}
.param cint=3p cref=0.15p cicm=0.35p

* phases, 1 us cycle, sense on sp in even cycles and on sn in odd ones
vp1 p1 0 pulse(0 1 0 1n 1n 448n 1u)
vp2 p2 0 pulse(0 1 500n 1n 1n 448n 1u)
vsp selp 0 pulse(0 1 500n 1n 1n 448n 2u)
vsn seln 0 pulse(0 1 1500n 1n 1n 448n 2u)
vrst rst 0 pulse(1 0 200n 1n 1n 10 20)
vcm cmi 0 {vcmi}
vmd mid 0 0.6
vtg tgt 0 {vcmi+voff}
vsp0 sp0 0 {vcmi+voff-vos/2}
vsn0 sn0 0 {vcmi+voff+vos/2}

* excitation and trim drive, stepping at each p2 with alternating polarity
vexc exc 0 pulse(0 1.2 500n 1n 1n 999n 2u)
vexb excb 0 pulse(1.2 0 500n 1n 1n 999n 2u)

* sense node: sensor, trim array and parasitics (5.5 pF)
cx exc sense {cx}
coff excb sense {coff}
cpar sense 0 {cpar}
s1 sense cmi p1 0 sw
s2 sense sp selp 0 sw
s3 sense sn seln 0 sw

* reference tops, reset in p1 and joined in p2
crp rp 0 {cref}
crn rn 0 {cref}
s4 rp cmi p1 0 sw
s5 rn cmi p1 0 sw
s6 rp sp p2 0 sw
s7 rn sn p2 0 sw

* start-up only
s8 sp sp0 rst 0 sw
s9 sn sn0 rst 0 sw

* OTA: gain 5e4, one pole, input offset vos, ideal output common mode
cip sp om {cint}
cin sn op {cint}
vio sn snx {vos}
gota 0 x sp snx 1m
rota x 0 50meg
cota x 0 0.1p
eop op mo x 0 1
eom om mo x 0 -1
vmo mo 0 {vcmo}

* ICMFB amplifier, replica target tgt, output limited to 0.1 .. 1.1 V
bicm vx 0 v = 0.6 + 0.5*tanh({aicm}*(v(tgt) - 0.5*(v(sp)+v(sn)))/0.5)
rout vx vf 10k

* ICMFB capacitors: always connected as planned (swicm=0) or reset in p1 (swicm=1)
bjoin join 0 v = {swicm}*v(p2) + 1 - {swicm}
bclr clr 0 v = {swicm}*v(p1)
cfp fp tp {cicm}
cfn fn tn {cicm}
s10 tp sp join 0 sw
s11 tn sn join 0 sw
s12 fp vf join 0 sw
s13 fn vf join 0 sw
s14 tp cmi clr 0 sw
s15 tn cmi clr 0 sw
s16 fp mid clr 0 sw
s17 fn mid clr 0 sw

.model sw sw vt=0.5 vh=0 ron=100 roff=1e13
.csparam cint={cint} dc={dc} voff={voff} aicm={aicm} swicm={swicm} vos={vos}
.options noinit method=gear

.control
set num_threads=1
echo "swicm voff_mV vos_mV dC_fF aicm vf_c8 vf_min vf_max err_fC err_LSB"
foreach mode 0 1
  foreach off 0 1m 3m
    foreach dcx -250f -10f 0 10f 100f 250f
      alterparam swicm = $mode
      alterparam voff = $off
      alterparam dc = $dcx
      alterparam aicm = 1e4
      reset
      run
      let vd = v(op) - v(om)
      meas tran vf8 find v(vf) at=7.95u
      meas tran vflo min v(vf) from=64u to=96.96u
      meas tran vfhi max v(vf) from=64u to=96.96u
      meas tran vda find vd at=64.45u
      meas tran vdb find vd at=96.45u
      let err = 1e15*(cint*(vdb - vda)/32 - 1.2*dc)
      let lsb = err/0.703
      let offmv = 1e3*voff
      let dcf = 1e15*dc
      let vosmv = 1e3*vos
      echo "$&swicm $&offmv $&vosmv $&dcf $&aicm $&vf8 $&vflo $&vfhi $&err $&lsb"
    end
  end
end

* finite ICMFB gain, planned capacitors
foreach gain 200 100
  foreach off 0 3m
    foreach dcx 0 100f 250f
      alterparam swicm = 0
      alterparam voff = $off
      alterparam dc = $dcx
      alterparam aicm = $gain
      reset
      run
      let vd = v(op) - v(om)
      meas tran vf8 find v(vf) at=7.95u
      meas tran vflo min v(vf) from=64u to=96.96u
      meas tran vfhi max v(vf) from=64u to=96.96u
      meas tran vda find vd at=64.45u
      meas tran vdb find vd at=96.45u
      let err = 1e15*(cint*(vdb - vda)/32 - 1.2*dc)
      let lsb = err/0.703
      let offmv = 1e3*voff
      let dcf = 1e15*dc
      let vosmv = 1e3*vos
      echo "$&swicm $&offmv $&vosmv $&dcf $&aicm $&vf8 $&vflo $&vfhi $&err $&lsb"
    end
  end
end
* OTA input offset alone, planned capacitors
foreach offset 0 0.39m
  foreach dcx -100f 100f
    alterparam swicm = 0
    alterparam voff = 0
    alterparam vos = $offset
    alterparam dc = $dcx
    alterparam aicm = 1e4
    reset
    run
    let vd = v(op) - v(om)
    meas tran vf8 find v(vf) at=7.95u
    meas tran vflo min v(vf) from=64u to=96.96u
    meas tran vfhi max v(vf) from=64u to=96.96u
    meas tran vda find vd at=64.45u
    meas tran vdb find vd at=96.45u
    let err = 1e15*(cint*(vdb - vda)/32 - 1.2*dc)
    let lsb = err/0.703
    let offmv = 1e3*voff
    let vosmv = 1e3*vos
    let dcf = 1e15*dc
    echo "$&swicm $&offmv $&vosmv $&dcf $&aicm $&vf8 $&vflo $&vfhi $&err $&lsb"
  end
end
.endc

.tran 2n 96.96u
.end
