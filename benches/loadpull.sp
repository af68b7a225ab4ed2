pulse-vband output stage, one load-pull point at 60 GHz

.lib ${pdk}/libs.tech/ngspice/models/cornerHBT.lib hbt_${hbt}
.lib ${pdk}/libs.tech/ngspice/models/cornerRES.lib res_${res}
.lib ${pdk}/libs.tech/ngspice/models/cornerCAP.lib cap_${cap}
.include ${stage}
.temp ${temp}
.options reltol=1e-4 method=gear

.param vdd=${vdd} f0=60g iref=${iref}

* supply through the package lead
vcc vdd 0 {vdd}
llead vdd lead 0.5n
rlead lead vcc_chip 0.5
cbypass vcc_chip 0 10p
rdamp vcc_chip damp 6.8
cdamp damp 0 50p

xstage in out vcc_chip 0 output_stage

* bias reference
* A servo holds one finger of the stage at iref and the same VCE, so every
* stage finger copies that density at each corner. It stands for the bias cell.
vrefc vdd_ref 0 {vdd}
vsense vdd_ref cref 0
${reference}
bservo 0 vref i = 10 * (iref - i(vsense))
cservo vref 0 1n
ebias vb_buf 0 vref 0 1
vbsense vb_buf vb 0

* source and input match
venv env 0 pwl(${envelope})
bsrc src 0 v = v(env) * sin(2 * pi * f0 * time)
vacin src src_ac dc 0 ac ${ac_in}
rsrc src_ac port 50
vpin port port_t 0
${in_shunt}
cin_series port_t in_t ${cin_series}
lin_shunt in_t vb ${lin_shunt}
vinprobe in_t in 0

* half-frequency trap
* The ideal tuners are lossless at f0/2, where the driven stage divides by two.
* This 50 ohm trap at the input stands for the driver's own output conductance.
rtrap in_t trap_a 50
ltrap trap_a trap_b ${ltrap}
ctrap trap_b 0 ${ctrap}

* load tuner
voutprobe out out_t 0
lout_shunt out_t vcc_chip ${lout_shunt}
cout_series out_t load_t ${cout_series}
${out_shunt}
rload load_t load_ac 50
vacout load_ac 0 dc 0 ac ${ac_out}

.save ${saves}

.control
set num_threads=1
pre_osdi ${pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
set filetype=binary
set appendwrite

if ${mode} = 0
  op
  write ${raw} i(vcc) i(vbsense) v(out) v(in) v(vb)
  ac lin 1 60g 60g
  write ${raw} v(in) v(out) i(vinprobe) i(voutprobe)
  alter vacin acmag = 0
  alter vacout acmag = 1
  ac lin 1 60g 60g
  write ${raw} v(in) v(out) i(vinprobe) i(voutprobe)
else
  tran ${tstep} ${tstop} 0 ${tmax}
  write ${raw} ${saves}
end
quit
.endc

.end
