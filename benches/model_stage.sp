vband_pa envelope model, drive sweep of one section at fdrive, staircase set inside the run
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.include model_sections.spice
* trapezoidal, as in the drive sweep
* klu: with the bias cell's rows of parallel followers the default sparse solver spent ten times longer
* factoring each transient point
.option reltol=1e-4 method=trap klu
.param vdd=1.2 iref=0.5m section=3
.param fdrive=60g start=0.5n ramp=0.1n hold=3n holdmax=20n steps=14 tstep=0.5p
* first step's open-circuit amplitude, and the compression at which the sweep ends
.param first=0.01 compression_end=7 compression_step=1.5
* source network for sections 2 and 3: the network before the stage (match_12 or match_23, with its base
* feed) behind a collector network, r behind a dc block in parallel with c, sized so that it presents the
* previous section's output impedance at fdrive
.param rsource=100 cblock=1p cshunt=50f
* section 1 only: the idle output stage's bias comes through a choke, with a parallel resistor, since alone
* it resonates with the stage input near 4 GHz and the output stage oscillates there at fast_cold; 2 nH in
* series with the resistor keeps its conductance at fdrive under the little that the driver's output
* impedance has at fast_cold (about 1 mS), which the branch beside it must present
.param lchoke=5n rchoke=200 ldamp=2n
* the termination that closes the cut after the swept section, or before it for an idle stage, as series r, l, c
.param rterm=15 lterm=1p cterm=0.13p
* section 1 only: the idle output stage's source network
.param ridle=70 lidle=1p cidle=0.08p
.csparam fdrive={fdrive}
.csparam first={first}
.csparam start={start}
.csparam ramp={ramp}
.csparam hold={hold}
.csparam holdmax={holdmax}
.csparam steps={steps}
.csparam tstep={tstep}
.csparam compression_end={compression_end}
.csparam compression_step={compression_step}
.csparam section={section}
.csparam tlimit={start+steps*(ramp+holdmax)}

XBIAS iref vcc vb1 vb2 vb3 0 bias_mirror
XDECOUPLE vcc 0 supply_decoupler

* supply through the package lead; the swept section's own feed is sensed
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5
VSECTION vcc vsection 0

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* envelope: open-circuit peak amplitude ramps from v(old) to v(new) over ramp, starting at v(tstart) in ns
VOLD old 0 dc 0
VNEW new 0 dc 0
VTSTART tstart 0 dc {start*1e9}
BENV env 0 V=v(old)+(v(new)-v(old))*min(max((time-v(tstart)*1n)/{ramp},0),1)
BSOURCE open 0 V=v(env)*sin(6.283185307*{fdrive}*time)

* the whole circuit stays on the shared supply; the chain is cut at the swept
* section's input, and the stages after it stay driven up to a passive load at fdrive, sensed by VTAIL,
* so that the sweep ends when that chain, not the section alone, is compressed by compression_end
* sense sources at the section's input and output, and on its base feed
VIN in in_section 0
VOUT out out_next 0
VTAIL chain load 0

.if (section == 1)
* the driver closed by the termination that gives it its in-place input impedance, the output stage
* idle; section 1 and the driver are compressed by compression_end no sooner than the whole amplifier
RSOURCE open in 50
VBASE vb1 vb1_section 0
XS1 in_section out vsection vb1_section vb2 0 model_section1
XS2 out_next chain vcc vb3 0 model_section2
RTERM load term_l {rterm}
LTERM term_l term_c {lterm}
CTERM term_c 0 {cterm}
* output stage idle, its input closed by a series branch that, beside the damped choke, presents the
* driver's output impedance at fdrive
RIDLE idle_r 0 {ridle}
LIDLE idle_r idle_l {lidle}
CIDLE idle_l idle {cidle}
LIDLECHOKE vb3 idle {lchoke}
RIDLECHOKE vb3 idle_damp {rchoke}
LIDLEDAMP idle_damp idle {ldamp}
XS3 idle rfout vcc 0 model_section3
RLOAD rfout 0 50
.elseif (section == 2)
* pre-driver idle, its output closed by the driver's input impedance
RIDLE rfin 0 50
XS1 rfin b2 vcc vb1 vb2 0 model_section1
RTERM b2 term_l {rterm}
LTERM term_l term_c {lterm}
CTERM term_c 0 {cterm}
RSOURCE open source_r {rsource}
CBLOCK source_r source {cblock}
CSHUNT source 0 {cshunt}
XSOURCE source in vcc base_feed 0 match_12
VBASE vb2 base_feed 0
XS2 in_section out vsection vb3 0 model_section2
XS3 out_next chain vcc 0 model_section3
RLOAD load 0 50
.else
* pre-driver and driver idle, the driver's output closed by the output stage's input impedance
RIDLE rfin 0 50
XS1 rfin b2 vcc vb1 vb2 0 model_section1
XS2 b2 b3 vcc vb3 0 model_section2
RTERM b3 term_l {rterm}
LTERM term_l term_c {lterm}
CTERM term_c 0 {cterm}
RSOURCE open source_r {rsource}
CBLOCK source_r source {cblock}
CSHUNT source 0 {cshunt}
XSOURCE source in vcc base_feed 0 match_23
VBASE vb3 base_feed 0
XS3 in_section out vsection 0 model_section3
VJOIN out_next chain 0
RLOAD load 0 50
.endif

.control
set num_threads=1
set numdgt=12
save v(env) v(open) v(in) i(vin) v(out) i(vout) v(chain) i(vtail) i(vsection) i(vbase) i(vsupply)

* staircase as in the drive sweep: 10 dB, then aim for 2.5 dB of compression, then finer steps
* a step holds until the section's output power and supply current move less than 70 % of the
* post's settle limits over 2.5 ns
let omega = 2*pi*$&fdrive
let window = 30/$&fdrive
let level = $&first
let step = 1
let before = -1
let reference = 0
let compression = 0
let compression_before = 0
let rise_before = 0
alter vnew dc = $&level
let step_start = $&start + $&ramp
let tnext = step_start + $&hold
stop when time > $&tnext
tran $&tstep $&tlimit 0 $&tstep
while step le $&steps
  let now = time[length(time)-1]

  * a transient that stopped (timestep too small) resumes no further; end here and let the post fail
  if now le before
    echo section $&section: the transient stopped at $&now s
    break
  end
  let before = now
  let isection = i(vsection) + i(vbase)
  let cosine = cos(omega*time)
  let sine = sin(omega*time)
  let vin_c = v(in)*cosine
  let vin_s = v(in)*sine
  let iin_c = i(vin)*cosine
  let iin_s = i(vin)*sine
  let vout_c = v(out)*cosine
  let vout_s = v(out)*sine
  let iout_c = i(vout)*cosine
  let iout_s = i(vout)*sine
  let vchain_c = v(chain)*cosine
  let vchain_s = v(chain)*sine
  let ichain_c = i(vtail)*cosine
  let ichain_s = i(vtail)*sine
  let late_from = now - window
  let early_to = now - 2.5n
  let early_from = early_to - window
  meas tran a1 integ vin_c from=$&late_from to=$&now > /dev/null
  meas tran a2 integ vin_s from=$&late_from to=$&now > /dev/null
  meas tran a3 integ iin_c from=$&late_from to=$&now > /dev/null
  meas tran a4 integ iin_s from=$&late_from to=$&now > /dev/null
  meas tran b1 integ vout_c from=$&late_from to=$&now > /dev/null
  meas tran b2 integ vout_s from=$&late_from to=$&now > /dev/null
  meas tran b3 integ iout_c from=$&late_from to=$&now > /dev/null
  meas tran b4 integ iout_s from=$&late_from to=$&now > /dev/null
  meas tran d1 integ vchain_c from=$&late_from to=$&now > /dev/null
  meas tran d2 integ vchain_s from=$&late_from to=$&now > /dev/null
  meas tran d3 integ ichain_c from=$&late_from to=$&now > /dev/null
  meas tran d4 integ ichain_s from=$&late_from to=$&now > /dev/null
  meas tran c1 integ vout_c from=$&early_from to=$&early_to > /dev/null
  meas tran c2 integ vout_s from=$&early_from to=$&early_to > /dev/null
  meas tran c3 integ iout_c from=$&early_from to=$&early_to > /dev/null
  meas tran c4 integ iout_s from=$&early_from to=$&early_to > /dev/null
  meas tran late_i avg isection from=$&late_from to=$&now > /dev/null
  meas tran early_i avg isection from=$&early_from to=$&early_to > /dev/null
  * power at the drive frequency, 0.5 Re(V I*) from the window integrals
  let late_in = 2*(a1*a3+a2*a4)/window^2
  let late_out = 2*(b1*b3+b2*b4)/window^2
  let late_chain = 2*(d1*d3+d2*d4)/window^2
  let early_out = 2*(c1*c3+c2*c4)/window^2
  let pout_moved = abs(10*log10(late_out/early_out))
  let i_moved = abs(late_i-early_i)/late_i
  let held = now - step_start

  * hold on in 0.5 ns pieces; an unsettled step at holdmax ends the run and the post reports it
  if (pout_moved ge 0.035 or i_moved ge 0.0035) and held lt $&holdmax
    let tnext = now + 0.5n
    delete all
    stop when time > $&tnext
    resume
  else
    let pin = late_in
    if $&section eq 1
      let pin = level^2/400
    end
    let gain = 10*log10(late_out/pin)
    let chain_gain = 10*log10(late_chain/pin)
    if step eq 1
      let reference = chain_gain
    end
    let compression = reference - chain_gain
    let pin_dbm = 10*log10(pin/1m)
    echo section $&section step $&step at $&pin_dbm dBm in: gain $&gain dB, compression of the chain to its load $&compression dB, held $&held s
    if pout_moved ge 0.035 or i_moved ge 0.0035
      echo section $&section step $&step did not settle
      break
    end
    if compression ge $&compression_end or step eq $&steps
      break
    end

    let rise = 6
    if step eq 1
      let rise = 10
    end
    * past 1.9 dB, steps that add about compression_step each, from the last step's slope
    if compression ge 1.9
      let rise = 4
      let slope = (compression - compression_before)/rise_before
      if slope gt $&compression_step/4
        let rise = $&compression_step/slope
      end
      if rise lt 1
        let rise = 1
      end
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

* vectors for the post
let source = v(open)
let isection = i(vsection)
let ibase = i(vbase)
let isup = -i(vsupply)
let iin = i(vin)
let iout = i(vout)
write model_stage.raw env source in iin out iout isection ibase isup
rusage everything > model_stage_rusage.txt
.endc
.end
