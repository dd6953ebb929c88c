* lift and reversal: packet, timer and lift charge
* The lift cell with the core for C2 and its switches; X and OUT are held by sources,
* so the amplifier inside the core only drives its own output into the OUT source.

* supply and bias lines
vdd VDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
inb VDD NBIAS 5u
XMNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb PBIAS 0 5u
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X and OUT held as the amplifier holds them
vx XS 0 0.4
rx XS X 50
vout OUTS 0 1.0
rout OUTS OUT 50
vreff VREFF 0 0.4

* reversal at 50 ns and back at 250 ns, the sequence of the phase logic, ACT held 20 ns
vsgb SGBS 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 250n 0 253n 0 253.2n {vdd})
vsxa SXAS 0 pwl(0 {vdd} 51n {vdd} 51.2n 0 252n 0 252.2n {vdd})
vsxb SXBS 0 pwl(0 0 52n 0 52.2n {vdd} 251n {vdd} 251.2n 0)
vsga SGAS 0 pwl(0 0 53n 0 53.2n {vdd} 250n {vdd} 250.2n 0)
vact ACTS 0 pwl(0 0 56n 0 56.2n {vdd} 76n {vdd} 76.2n 0 256n 0 256.2n {vdd} 276n {vdd} 276.2n 0)
vactb ACTBS 0 pwl(0 {vdd} 56n {vdd} 56.2n 0 76n 0 76.2n {vdd} 256n {vdd} 256.2n 0 276n 0 276.2n {vdd})
rsgb SGBS SGB 200
rsxa SXAS SXA 200
rsxb SXBS SXB 200
rsga SGAS SGA 200
ract ACTS ACT 200
ractb ACTBS ACTB 200

* The park switch is off; PARK at VDD is its leakier case.
xcore VDD 0 EN X OUT OUT VREFF NBIAS SXA SXB SGA SGB VDD core
xdut VDD 0 OUT VREFF NBIAS PBIAS ACT ACTB TEND lift

* phase-logic load on TEND
cte TEND 0 10f

.control
set num_threads=1
save v(ACT) v(TEND) i(vx) i(vout) v(VDD) v(xdut.ct)
tran 0.05n 400n

let mid = 0.5*v(VDD)[0]
meas tran act_up1 when v(ACT)=$&mid rise=1
meas tran tend_up1 when v(TEND)=$&mid rise=1
meas tran act_up2 when v(ACT)=$&mid rise=2
meas tran tend_up2 when v(TEND)=$&mid rise=2
let tact_ns = 1e9*(tend_up1 - act_up1)
let tact2_ns = 1e9*(tend_up2 - act_up2)

* timer ramp against its comparator
meas tran ct_cross when v(xdut.ct)=0.4 rise=1
let ramp_ns = 1e9*(ct_cross - act_up1)
let comparator_ns = 1e9*(tend_up1 - ct_cross)

* I2 from the OUT source while ACT is high, less its idle current
meas tran iout_on avg i(vout) from=60n to=72n
meas tran iout_off avg i(vout) from=150n to=240n
let i2_ua = 1e6*(iout_on - iout_off)

* packet drawn from the X source over each reversal
meas tran qx1 integ i(vx) from=45n to=240n
meas tran qx2 integ i(vx) from=245n to=395n
let packet_pc = -1e12*qx1
let packet2_pc = -1e12*qx2
let lift_pc = i2_ua*tact_ns*1e-3
let lift_ratio = lift_pc/packet_pc
print ramp_ns comparator_ns tact_ns tact2_ns i2_ua packet_pc packet2_pc lift_pc lift_ratio
.endc
.end
