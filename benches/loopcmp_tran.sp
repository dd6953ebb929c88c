* loop comparator transient
.param vl={0.46*vdd}
.param top={0.46*vdd+0.29}
.param low={0.46*vdd-0.05}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vsupa vdd vdda 0
ven en0 0 pwl(0 0 5n 0 5.2n {vdd})
ren en0 en 100

* threshold sources
* Each comparator sees its own divider, of the ladder's Thevenin resistance, held by 1 pF.
rta vdd inpa 299k
rba inpa vss 254k
cia inpa vss 1p
rtb vdd inpb 299k
rbb inpb vss 254k
cib inpb vss 1p
rtc vdd inpc 299k
rbc inpc vss 254k
cic inpc vss 1p

* bias currents
vsupb vdd icsa 0
iba icsa icmpa 4u
ibb vdd icmpb 2u
ibc vdd icmpc 4u

* falling ramp at 4.8 V/us, reversal dip to 0.3 V, 0.4 V recovery in 12 ns
vrmp rmp 0 pwl(0 {top} 20n {top} 90.8n {low} 91.8n 0.3 102.8n {top}
+ 173.6n {low} 174.6n 0.3 185.6n {top})
rrmp rmp inm 2k
rrmpb rmp inmb 2k

* slow triangle for the trip points
vtri inmc0 0 pwl(0 {vl+0.05} 200n {vl+0.05} 2.2u {vl-0.05} 4.2u {vl+0.05})
rtri inmc0 inmc 2k

* comparators at 4 uA, 2 uA, and 4 uA on the triangle
xa vdda vss en inpa inm icmpa cmpa loopcmp
xb vdd vss en inpb inmb icmpb cmpb loopcmp
xc vdd vss en inpc inmc icmpc cmpc loopcmp

* phase logic load
cla cmpa vss 15f
clb cmpb vss 15f
clc cmpc vss 15f

.control
set num_threads=1
save v(inpa) v(inm) v(cmpa) v(inpb) v(inmb) v(cmpb) v(inpc) v(inmc) v(cmpc) v(half) i(vsupa) i(vsupb)
tran 50p 4.3u 0 0.2n

* delays of the clean and the post-dip crossings
meas tran tx1 when v(inm)=v(inpa) fall=1
meas tran ty1 when v(cmpa)=v(half) rise=1
meas tran tx2 when v(inm)=v(inpa) fall=2
meas tran ty2 when v(cmpa)=v(half) rise=2
meas tran tx3 when v(inmb)=v(inpb) fall=1
meas tran ty3 when v(cmpb)=v(half) rise=1
meas tran tx4 when v(inmb)=v(inpb) fall=2
meas tran ty4 when v(cmpb)=v(half) rise=2
let delay_4ua_ns = (ty1-tx1)*1e9
let recover_ns = (ty2-tx2)*1e9
let delay_2ua_ns = (ty3-tx3)*1e9
let recover_2ua_ns = (ty4-tx4)*1e9
print delay_4ua_ns recover_ns delay_2ua_ns recover_2ua_ns

* trip points on the slow triangle
meas tran tdn when v(cmpc)=v(half) rise=1
meas tran tup when v(cmpc)=v(half) fall=1
meas tran mdn find v(inmc) at=$&tdn
meas tran pdn find v(inpc) at=$&tdn
meas tran mup find v(inmc) at=$&tup
meas tran pup find v(inpc) at=$&tup
let hyst_mv = ((mup-pup)-(mdn-pdn))*1000
let offset_mv = ((mup-pup)+(mdn-pdn))*500
print hyst_mv offset_mv

* supply current over one 12 MHz-like cycle, bias current apart
meas tran ivdd avg i(vsupa) from=102.8n to=185.6n
meas tran ibias avg i(vsupb) from=102.8n to=185.6n
let i_vdd_ua = ivdd*1e6
let i_total_ua = (ivdd+ibias)*1e6
print i_vdd_ua i_total_ua
.endc

.end
