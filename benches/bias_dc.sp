* bias block thresholds, copies and disabled current

* supply and enable, EN falls at 2 us
vdd VDD 0 {vdd}
ven ENS 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
ren ENS EN 100

* bench current from its own supply, so VDD carries only the block
vddb VDDB 0 {vdd}
ib VDDB IBIAS 5u
vref VREFS 0 dc 0.4 ac 1
rref VREFS VREF 100

xdut VDD 0 EN IBIAS VREF VREFF VL VM PBIAS RUN PARK ENI bias

* one NMOS and one PMOS copy, as the blocks take them
XMNC NCS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc VDD NCS 0
XMPC PCS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpc PCS 0 0.9

* comparator input loads
cvl VL 0 20f
cvm VM 0 20f

.control
set num_threads=1
save v(VDD) v(VL) v(VM) v(VREFF) v(xdut.enx) i(vdd) i(vnc) i(vpc)

* thresholds, copies and currents on and off
tran 2n 4u
meas tran vdd_v avg v(VDD) from=1u to=2u
meas tran vl_v avg v(VL) from=1u to=2u
meas tran vm_v avg v(VM) from=1u to=2u
meas tran vreff_v avg v(VREFF) from=1u to=2u
meas tran ncopy avg i(vnc) from=1u to=2u
meas tran pcopy avg i(vpc) from=1u to=2u
meas tran ion avg i(vdd) from=1u to=2u
meas tran ioff avg i(vdd) from=3.5u to=4u
let vl_ratio = vl_v/vdd_v
let vm_ratio = vm_v/vdd_v
let vm_vl_mv = 1e3*(vm_v - vl_v)
let ncopy_ua = 1e6*ncopy
let pcopy_ua = 1e6*pcopy
let enabled_ua = -1e6*ion
let disabled_ua = -1e6*ioff
print vl_ratio vm_ratio vm_vl_mv vreff_v ncopy_ua pcopy_ua enabled_ua disabled_ua

* reference low-pass, from the operating point with EN high
ac dec 20 1k 100meg
meas ac vref_pole find frequency when vdb(VREFF)=-3.0103
let vref_pole_mhz = vref_pole/1e6
print vref_pole_mhz

* EN input levels, unity-gain points of the input stage
dc ven 0 2 1m
let en_gain = deriv(v(xdut.enx))
meas dc en_vil_v when en_gain=-1 cross=1
meas dc en_vih_v when en_gain=-1 cross=2
meas dc vdd_dc find v(VDD) at=0
let en_half = vdd_dc/2
meas dc en_vth_v when v(xdut.enx)=$&en_half
* buffer current with EN at 1.62 V over that with EN at VDD
meas dc ien_low find i(vdd) at=1.62
meas dc ien_full find i(vdd) at=$&vdd_dc
let en_1v62_extra_ua = 1e6*(ien_full - ien_low)
print en_vil_v en_vih_v en_vth_v en_1v62_extra_ua
.endc
.end
