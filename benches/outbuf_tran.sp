* output comparator transient
.param top={0.46*vdd+0.29}
.param low={0.46*vdd-0.05}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vsup vdd vddq 0
ven en0 0 pwl(0 0 5n 0 5.2n {vdd})
ren en0 en 100

* shared bias line
inb vdd nbias 5u
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VM from a divider of the ladder's Thevenin resistance, held by 1 pF
rtm vdd inp 271k
rbm inp vss 282k
cim inp vss 1p

* falling ramp at 4.8 V/us, reversal dip to 0.3 V, 0.4 V recovery in 12 ns
vrmp rmp 0 pwl(0 {top} 20n {top} 90.8n {low} 91.8n 0.3 102.8n {top}
+ 173.6n {low} 174.6n 0.3 185.6n {top})
rrmp rmp inm 2k

xdut vddq vss en inp inm nbias clk outbuf

* clock tree load
x1 clk vss vss vdd vdd clk1 sky130_fd_sc_hd__inv_2
x2 clk1 vss vss vdd vdd clk2 sky130_fd_sc_hd__inv_4
cl2 clk2 vss 20f

.control
set num_threads=1
save v(vdd) v(inp) v(inm) v(clk) v(half) i(vsup)
tran 10p 200n 0 50p

* delays of the clean and the post-dip crossings
meas tran tx1 when v(inm)=v(inp) fall=1
meas tran ty1 when v(clk)=v(half) rise=1
meas tran tx2 when v(inm)=v(inp) fall=2
meas tran ty2 when v(clk)=v(half) rise=2
let delay_ns = (ty1-tx1)*1e9
let recover_ns = (ty2-tx2)*1e9
print delay_ns recover_ns

* clock rise time
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran trise trig v(clk) val=$&lo rise=1 targ v(clk) val=$&hi rise=1
let rise_ps = trise*1e12
print rise_ps

* supply current over one 12 MHz-like cycle
meas tran ivdd avg i(vsup) from=102.8n to=185.6n
let i_vdd_ua = ivdd*1e6
print i_vdd_ua
.endc

.end
