vband_pa drive sweep at fdrive, available power stepped from 10 dB below the output stage's class-A limit to 6 dB of compression
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
* trapezoidal in place of the project's gear: gear's damping read the fast_cold gain 0.2 dB under S21 at 0.25 ps
* klu: with the bias cell's rows of parallel followers the default sparse solver spent ten times longer
* factoring each transient point
.option reltol=1e-4 method=trap klu
.param vdd=1.2 iref=0.5m
* the reference is charged at the 3.3 V rail it must come from, not at its node voltage
.param vrail=3.3
.csparam vrail={vrail}
.param fdrive=60g start=0.5n ramp=0.1n hold=4n holdmax=20n steps=20 tstep=0.25p
* 1: every finger's collector-emitter voltage and currents are kept, for the swing rows; 0: the power
* figures only, for the envelope model testbench's whole sweep, which takes any finger count
.param probes=1
.csparam irefdc={iref}
.csparam fdrive={fdrive}
.csparam start={start}
.csparam ramp={ramp}
.csparam hold={hold}
.csparam holdmax={holdmax}
.csparam steps={steps}
.csparam tstep={tstep}
.csparam probes={probes}
.csparam tlimit={start+steps*(ramp+holdmax)}

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* output network alone on its load, for the collector load and loss at fdrive
VNET neta 0 dc 0 ac 1
XNET neta netout 0 0 match_out
LNET netout netload 20p
RNET netload 0 50

* envelope: open-circuit peak amplitude ramps from v(old) to v(new) over ramp, starting at v(tstart) in ns
VOLD old 0 dc 0
VNEW new 0 dc 0
VTSTART tstart 0 dc {start*1e9}
BENV env 0 V=v(old)+(v(new)-v(old))*min(max((time-v(tstart)*1n)/{ramp},0),1)

* source at fdrive, 50 ohm
BSOURCE open 0 V=v(env)*sin(6.283185307*{fdrive}*time)
* zero in the transient, the 1 V stimulus of the ac point at fdrive
VAC open src dc 0 ac 1
RSOURCE src rfin 50
RLOAD rfout 0 50

.control
set num_threads=1
set numdgt=12

* output stage quiescent current from its collector feed, which carries it alone and keeps its name in an extracted core
op
let iq_out = abs(i(l.xdut.xmout.xlcollector.lmain))

* small-signal point at fdrive
ac lin 1 $&fdrive $&fdrive
let iq_out = op1.iq_out
let src = v(src)
let rfout = v(rfout)
let net_a = v(neta)
let net_i = -i(vnet)
let net_load = v(netload)

* first step 10 dB below the drive at which the output stage's collector current swings its own quiescent value
let gain_ss = mag(2*rfout/src)^2
let rcollector = mag(net_a)^2/(real(net_a)*real(net_i)+imag(net_a)*imag(net_i))
let net_gain = (mag(net_load)^2/50)/(real(net_a)*real(net_i)+imag(net_a)*imag(net_i))
let pclass_a = 0.5*real(iq_out)^2*real(rcollector)*real(net_gain)
let pavs_first = real(pclass_a)/real(gain_ss)/10
let env_first = sqrt(400*pavs_first)
write drive_ac.raw frequency src rfout net_a net_i net_load iq_out env_first
let first = env_first
alter vnew dc = $&first
setplot const

save v(env) v(src) v(rfin) v(rfout) v(supply) i(vsupply) v(iref) v(xdut.b3)
if $&probes eq 1
  save v(xdut.c1) v(xdut.xpre.e1) @q.xdut.xpre.xq1.qnpn13g2[ie] v(xdut.xpre.e2) @q.xdut.xpre.xq2.qnpn13g2[ie]
  save v(xdut.c2) v(xdut.xdrv.e1) @q.xdut.xdrv.xq1.qnpn13g2[ie] v(xdut.xdrv.e2) @q.xdut.xdrv.xq2.qnpn13g2[ie]
  save v(xdut.xdrv.e3) @q.xdut.xdrv.xq3.qnpn13g2[ie] v(xdut.xdrv.e4) @q.xdut.xdrv.xq4.qnpn13g2[ie]
  save v(xdut.c3) v(xdut.xout.e1) @q.xdut.xout.xq1.qnpn13g2[ie] v(xdut.xout.e2) @q.xdut.xout.xq2.qnpn13g2[ie]
  save v(xdut.xout.e3) @q.xdut.xout.xq3.qnpn13g2[ie] v(xdut.xout.e4) @q.xdut.xout.xq4.qnpn13g2[ie]
  save v(xdut.xout.e5) @q.xdut.xout.xq5.qnpn13g2[ie] v(xdut.xout.e6) @q.xdut.xout.xq6.qnpn13g2[ie]
  save @q.xdut.xout.xq1.qnpn13g2[ib] @q.xdut.xout.xq2.qnpn13g2[ib] @q.xdut.xout.xq3.qnpn13g2[ib]
  save @q.xdut.xout.xq4.qnpn13g2[ib] @q.xdut.xout.xq5.qnpn13g2[ib] @q.xdut.xout.xq6.qnpn13g2[ib]
end

* staircase, each step decided from the last one's gain
* a step holds until Pout and the supply current move less than 70 % of the post's settle limits over 2.5 ns
* loop variables sit in the const plot, which every plot sees
let omega = 2*pi*$&fdrive
let window = 30/$&fdrive
let level = ac1.env_first
let step = 1
let before = -1
let reference = 0
let compression = 0
let compression_before = 0
let rise_before = 0
let step_start = $&start + $&ramp
let tnext = step_start + $&hold
stop when time > $&tnext
tran $&tstep $&tlimit 0 $&tstep
while step le $&steps
  let now = time[length(time)-1]

  * a transient that stopped (timestep too small) resumes no further; end here and let the post fail
  if now le before
    echo drive: the transient stopped at $&now s
    break
  end
  let before = now
  let isup = -i(vsupply)
  let cosine = v(rfout)*cos(omega*time)
  let sine = v(rfout)*sin(omega*time)
  let late_from = now - window
  let early_to = now - 2.5n
  let early_from = early_to - window
  meas tran late_c integ cosine from=$&late_from to=$&now > /dev/null
  meas tran late_s integ sine from=$&late_from to=$&now > /dev/null
  meas tran late_i avg isup from=$&late_from to=$&now > /dev/null
  meas tran early_c integ cosine from=$&early_from to=$&early_to > /dev/null
  meas tran early_s integ sine from=$&early_from to=$&early_to > /dev/null
  meas tran early_i avg isup from=$&early_from to=$&early_to > /dev/null
  let pout = 2*(late_c^2+late_s^2)/(window^2*50)
  let pout_early = 2*(early_c^2+early_s^2)/(window^2*50)
  let pout_moved = abs(10*log10(pout/pout_early))
  let isup_moved = abs(late_i-early_i)/late_i
  let held = now - step_start

  * hold on in 0.5 ns pieces; an unsettled step at holdmax ends the run and the post reports it
  if (pout_moved ge 0.035 or isup_moved ge 0.0035) and held lt $&holdmax
    let tnext = now + 0.5n
    delete all
    stop when time > $&tnext
    resume
  else
    let gain = 10*log10(pout*400/level^2)
    if step eq 1
      let reference = gain
    end
    let compression = reference - gain
    let pavs_dbm = 10*log10(level^2/400/1m)
    echo drive step $&step at $&pavs_dbm dBm available: gain $&gain dB, compression $&compression dB, held $&held s
    if pout_moved ge 0.035 or isup_moved ge 0.0035
      echo drive step $&step did not settle
      break
    end
    if compression ge 6.05 or step eq $&steps
      break
    end

    * 10 dB to the class-A limit, then aim for 2.5 dB of compression, assuming compression grows with
    * power as seen over the last step; 1 dB steps from 1.9 dB on keep the 1 dB rule from 2 dB with margin
    let rise = 6
    if step eq 1
      let rise = 10
    end
    if compression ge 1.9
      let rise = 1
    end
    if compression gt 0.05 and compression lt 1.9
      let order = 1
      if compression_before gt 0.05
        let order = log10(compression/compression_before)/(rise_before/10)
      end
      if order lt 1
        let order = 1
      end
      if order gt 2
        let order = 2
      end
      let rise = 10*log10(2.5/compression)/order
      if rise gt 6
        let rise = 6
      end
      if rise lt 1
        let rise = 1
      end
    end

    let compression_before = compression
    let rise_before = rise
    let next = level*10^(rise/20)
    let ramp_from = (now + 5p)*1e9
    alter vold dc = $&level
    alter vnew dc = $&next
    alter vtstart dc = $&ramp_from
    let level = next
    let step = step + 1
    let step_start = now + 5p + $&ramp
    let tnext = step_start + $&hold
    delete all
    stop when time > $&tnext
    resume
  end
end

* figures for the post script
let isup = -i(vsupply)
let pdc = v(supply)*isup + $&vrail*$&irefdc
let vb_out = v(xdut.b3)
if $&probes eq 1
  let vce_pre1 = v(xdut.c1) - v(xdut.xpre.e1)
  let ie_pre1 = -@q.xdut.xpre.xq1.qnpn13g2[ie]
  let vce_pre2 = v(xdut.c1) - v(xdut.xpre.e2)
  let ie_pre2 = -@q.xdut.xpre.xq2.qnpn13g2[ie]
  let vce_drv1 = v(xdut.c2) - v(xdut.xdrv.e1)
  let ie_drv1 = -@q.xdut.xdrv.xq1.qnpn13g2[ie]
  let vce_drv2 = v(xdut.c2) - v(xdut.xdrv.e2)
  let ie_drv2 = -@q.xdut.xdrv.xq2.qnpn13g2[ie]
  let vce_drv3 = v(xdut.c2) - v(xdut.xdrv.e3)
  let ie_drv3 = -@q.xdut.xdrv.xq3.qnpn13g2[ie]
  let vce_drv4 = v(xdut.c2) - v(xdut.xdrv.e4)
  let ie_drv4 = -@q.xdut.xdrv.xq4.qnpn13g2[ie]
  let vce_out1 = v(xdut.c3) - v(xdut.xout.e1)
  let ie_out1 = -@q.xdut.xout.xq1.qnpn13g2[ie]
  let ib_out1 = @q.xdut.xout.xq1.qnpn13g2[ib]
  let vce_out2 = v(xdut.c3) - v(xdut.xout.e2)
  let ie_out2 = -@q.xdut.xout.xq2.qnpn13g2[ie]
  let ib_out2 = @q.xdut.xout.xq2.qnpn13g2[ib]
  let vce_out3 = v(xdut.c3) - v(xdut.xout.e3)
  let ie_out3 = -@q.xdut.xout.xq3.qnpn13g2[ie]
  let ib_out3 = @q.xdut.xout.xq3.qnpn13g2[ib]
  let vce_out4 = v(xdut.c3) - v(xdut.xout.e4)
  let ie_out4 = -@q.xdut.xout.xq4.qnpn13g2[ie]
  let ib_out4 = @q.xdut.xout.xq4.qnpn13g2[ib]
  let vce_out5 = v(xdut.c3) - v(xdut.xout.e5)
  let ie_out5 = -@q.xdut.xout.xq5.qnpn13g2[ie]
  let ib_out5 = @q.xdut.xout.xq5.qnpn13g2[ib]
  let vce_out6 = v(xdut.c3) - v(xdut.xout.e6)
  let ie_out6 = -@q.xdut.xout.xq6.qnpn13g2[ie]
  let ib_out6 = @q.xdut.xout.xq6.qnpn13g2[ib]
  write drive.raw env src rfin rfout isup pdc vb_out vce_pre1 ie_pre1 vce_pre2 ie_pre2 vce_drv1 ie_drv1 vce_drv2 ie_drv2 vce_drv3 ie_drv3 vce_drv4 ie_drv4 vce_out1 ie_out1 ib_out1 vce_out2 ie_out2 ib_out2 vce_out3 ie_out3 ib_out3 vce_out4 ie_out4 ib_out4 vce_out5 ie_out5 ib_out5 vce_out6 ie_out6 ib_out6
else
  write drive.raw env src rfin rfout isup pdc vb_out
end
* cpu time for the post script
rusage everything > drive_rusage.txt
.endc
.end
