vband_pa cold-end impedances over the band and the supply's lead resonance
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.option reltol=1e-4 method=gear
.param vdd=1.2 iref=0.5m

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* 50 ohm terminations
RSOURCE rfin 0 50
RLOAD rfout 0 50

* 1 A probes, one switched on at a time
IPVCC 0 vcc dc 0 ac 0
IPC1 0 xdut.xm12.coldc dc 0 ac 0
IPC2 0 xdut.xm23.coldc dc 0 ac 0
IPC3 0 xdut.xmout.cold dc 0 ac 0
IPVB1 0 xdut.vb1 dc 0 ac 0
IPVB2 0 xdut.vb2 dc 0 ac 0
IPVB3 0 xdut.vb3 dc 0 ac 0

.control
set num_threads=1
alter IPC1 acmag=1
ac lin 41 55g 65g
meas ac zcold_c1_ohm max vm(xdut.xm12.coldc)
alter IPC1 acmag=0
alter IPC2 acmag=1
ac lin 41 55g 65g
meas ac zcold_c2_ohm max vm(xdut.xm23.coldc)
alter IPC2 acmag=0
alter IPC3 acmag=1
ac lin 41 55g 65g
meas ac zcold_c3_ohm max vm(xdut.xmout.cold)
alter IPC3 acmag=0
alter IPVCC acmag=1
ac dec 100 0.1g 10g
meas ac zvcc_peak_ohm max vm(vcc)
meas ac f_vcc_peak_hz max_at vm(vcc)
alter IPVCC acmag=0
alter IPVB1 acmag=1
ac lin 41 55g 65g
meas ac zcold_vb1_max_ohm max vm(xdut.vb1)
alter IPVB1 acmag=0
alter IPVB2 acmag=1
ac lin 41 55g 65g
meas ac zcold_vb2_max_ohm max vm(xdut.vb2)
alter IPVB2 acmag=0
alter IPVB3 acmag=1
ac lin 41 55g 65g
meas ac zcold_vb3_max_ohm max vm(xdut.vb3)
.endc
.end
