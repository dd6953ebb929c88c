* phases review: late release, glitches, held CMP

* supplies, the block on its own rail
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* enable through kit inverters
Ven en_src 0 pwl(0 0 20n 0 20.2n {vdd} 1520n {vdd} 1520.2n 0 1570n 0 1570.2n {vdd})
Xen1 en_src 0 0 vddb vddb en_n sky130_fd_sc_hd__inv_2
Xen2 en_n 0 0 vddb vddb en sky130_fd_sc_hd__inv_2

* CMP sections
* 100 to 250 ns: two normal events at 12 MHz, released 28 ns after firing
* 300 to 700 ns: three events released 40 ns after ACT ends, 6 MHz spacing
* 850 to 1130 ns: four events with 1 to 3 ns glitches during and just after ACT;
* the first and third stay high through ACT with low-going glitches, the
* second and fourth fall inside ACT and carry high-going glitches
* 1200 to 1500 ns: CMP held high, the guard timer alone fires
* 1520 to 1570 ns: EN low, CMP rises at 1540 ns and stays high through EN rising
Vcmp cmp_src 0 pwl(0 0 100n 0 100.2n {vdd} 128n {vdd} 128.2n 0 183.333n 0 183.533n {vdd}
+ 211.333n {vdd} 211.533n 0 300n 0 300.2n {vdd} 352.5n {vdd} 352.7n 0 466.667n 0
+ 466.867n {vdd} 519.167n {vdd} 519.367n 0 633.333n 0 633.533n {vdd} 685.833n {vdd}
+ 686.033n 0 850n 0 850.2n {vdd} 853n {vdd} 853.2n 0 854n 0 854.2n {vdd} 856n {vdd}
+ 856.2n 0 858n 0 858.2n {vdd} 859n {vdd} 859.2n 0 862n 0 862.2n {vdd} 866n {vdd} 866.2n 0
+ 867n 0 867.2n {vdd} 870n {vdd} 870.2n 0 873n 0 873.2n {vdd} 878n {vdd} 878.2n 0
+ 933.333n 0 933.533n {vdd} 937.333n {vdd} 937.533n 0 939.333n 0 939.533n {vdd}
+ 940.333n {vdd} 940.533n 0 942.333n 0 942.533n {vdd} 944.333n {vdd} 944.533n 0 948.333n 0
+ 948.533n {vdd} 949.333n {vdd} 949.533n 0 951.333n 0 951.533n {vdd} 954.333n {vdd}
+ 954.533n 0 1016.67n 0 1016.87n {vdd} 1019.67n {vdd} 1019.87n 0 1020.67n 0 1020.87n {vdd}
+ 1022.67n {vdd} 1022.87n 0 1024.67n 0 1024.87n {vdd} 1025.67n {vdd} 1025.87n 0 1028.67n 0
+ 1028.87n {vdd} 1032.67n {vdd} 1032.87n 0 1033.67n 0 1033.87n {vdd} 1036.67n {vdd}
+ 1036.87n 0 1039.67n 0 1039.87n {vdd} 1044.67n {vdd} 1044.87n 0 1100n 0 1100.2n {vdd}
+ 1104n {vdd} 1104.2n 0 1106n 0 1106.2n {vdd} 1107n {vdd} 1107.2n 0 1109n 0 1109.2n {vdd}
+ 1111n {vdd} 1111.2n 0 1115n 0 1115.2n {vdd} 1116n {vdd} 1116.2n 0 1118n 0 1118.2n {vdd}
+ 1121n {vdd} 1121.2n 0 1200n 0 1200.2n {vdd} 1500n {vdd} 1500.2n 0 1540n 0 1540.2n {vdd})
Xc1 cmp_src 0 0 vddb vddb cmp_n sky130_fd_sc_hd__inv_2
Xc2 cmp_n 0 0 vddb vddb cmp sky130_fd_sc_hd__inv_2

* guard current: I1/8 at 12 MHz, at 6 MHz during the late-release events
* At 12 MHz the guard time (about 35 ns) is shorter than a 40 ns late release,
* so those events are run at the 6 MHz current, where the guard waits about 70 ns.
Iguard 0 iguard pwl(0 2.4u 250n 2.4u 260n 1.2u 770n 1.2u 780n 2.4u)

* lift timer stand-in: TEND about 12 ns after ACT rises, low while ACT is low
Xt1 act 0 0 vddb vddb act_n sky130_fd_sc_hd__inv_1
Xt2 act_n 0 0 vddb vddb act_buf sky130_fd_sc_hd__inv_1
Rt act_buf tdel 118k
Ct tdel 0 150f
XMt tdel act_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the delay cap while ACT is low
Xt3 tdel 0 0 vddb vddb tend_n sky130_fd_sc_hd__inv_1
Xt4 tend_n 0 0 vddb vddb tend sky130_fd_sc_hd__inv_1

* block under test
xdut vdd 0 en cmp tend iguard act actb sxa sxb sga sgb phases

* loads: I2 gate switch and timer on ACT and ACTB, switch gates on the rest
Cact act 0 20f
Cactb actb 0 30f
Csxa sxa 0 10f
Csxb sxb 0 10f
Csga sga 0 10f
Csgb sgb 0 10f

.control
set num_threads=1
save v(vdd) v(en) v(cmp) v(act) v(sxa) v(sxb) v(sga) v(sgb) v(xdut.nf)
tran 0.1n 1.68u

let vd = vecmax(v(vdd))
let mid = 0.5 * vd

* state changes on SXA, counted per section
let state = v(sxa) gt mid
let npts = length(state)
let steps = abs(state[1,npts-1] - state[0,npts-2])
let t = time[1,npts-1]
let in_normal = (t gt 50n) and (t lt 250n)
let in_slow = (t gt 250n) and (t lt 800n)
let in_glitch = (t gt 800n) and (t lt 1150n)
let in_held = (t gt 1150n) and (t lt 1510n)
let toggles_normal = nint(mean(steps * in_normal) * length(steps))
let toggles_slow = nint(mean(steps * in_slow) * length(steps))
let toggles_glitch = nint(mean(steps * in_glitch) * length(steps))
let toggles_held = nint(mean(steps * in_held) * length(steps))
print toggles_normal toggles_slow toggles_glitch toggles_held

* normal and late-release events: one toggle each
let toggles_per_event = (toggles_normal + toggles_slow) / 5
let slow_per_event = toggles_slow / 3
print toggles_per_event
print slow_per_event

* toggles beyond the four real glitch-train events
let glitch_toggles = toggles_glitch - 4
print glitch_toggles

* re-arm filter: CMP falling after ACT to the filter output rising, first event
meas tran filter_wait trig v(cmp) val=$&mid fall=1 targ v(xdut.nf) val=$&mid rise=1 td=100n
let filter_ns = filter_wait * 1e9
print filter_ns

* guard period with CMP held high: ACT rises 11 to 14 are guard firings
meas tran guard_three trig v(act) val=$&mid rise=11 targ v(act) val=$&mid rise=14
let guard_ns = guard_three / 3 * 1e9
print guard_ns

* guard time alone, from ACT falling to the next guard firing
meas tran guard_wait trig v(act) val=$&mid fall=11 targ v(act) val=$&mid rise=12
let tguard_ns = guard_wait * 1e9
print tguard_ns

* parked with EN low: SXA and SGB closed, SXB, SGA and ACT open
let lo = 0.1 * vd
let hi = 0.9 * vd
meas tran park_sxa find v(sxa) at=1560n
meas tran park_sgb find v(sgb) at=1560n
meas tran park_sxb find v(sxb) at=1560n
meas tran park_sga find v(sga) at=1560n
meas tran park_act find v(act) at=1560n
let park_ok = (park_sxa gt hi) and (park_sgb gt hi) and (park_sxb lt lo) and (park_sga lt lo) and (park_act lt lo)
print park_ok

* EN rising with CMP already high: the guard starts the loop
meas tran start_wait trig v(en) val=$&mid rise=2 targ v(act) val=$&mid rise=1 td=1570n
let start_ns = start_wait * 1e9
print start_ns
.endc

.end
