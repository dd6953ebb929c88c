* phases block transient at 12 MHz

* supplies, the block on its own rail
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* enable through kit inverters
Ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
Xen1 en_src 0 0 vddb vddb en_n sky130_fd_sc_hd__inv_2
Xen2 en_n 0 0 vddb vddb en sky130_fd_sc_hd__inv_2

* CMP: one pulse while EN is low, then 12 events at 12 MHz
* The two pulse sources in series add; the comparator releases 28 ns after it fires.
Vcmp_off cmp_src cmp_mid pulse(0 {vdd} 5n 0.2n 0.2n 8n 1)
Vcmp_run cmp_mid 0 pulse(0 {vdd} 100n 0.2n 0.2n 28n 83.333n 12)
Xc1 cmp_src 0 0 vddb vddb cmp_n sky130_fd_sc_hd__inv_2
Xc2 cmp_n 0 0 vddb vddb cmp sky130_fd_sc_hd__inv_2

* guard current, I1/8 at 12 MHz
Iguard 0 iguard 2.4u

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
save v(vdd) v(cmp) v(tend) v(act) v(sxa) v(sxb) v(sga) v(sgb) i(Vdd)
tran 0.1n 1.1u

let vd = vecmax(v(vdd))
let lo = 0.1 * vd
let hi = 0.9 * vd
let mid = 0.5 * vd

* state changes, counted on SXA
let state = v(sxa) gt mid
let npts = length(state)
let steps = state[1,npts-1] - state[0,npts-2]
let toggles = nint(mean(abs(steps)) * length(steps))
print toggles

* dead times and nesting steps at every state change
* Dead times run from the opening gate at 10% to the closing gate at 10%;
* nesting steps from one gate fully switched (10% or 90%) to the next at its far level.
let dead_ns = 100
let nest_ns = 100
* sampling instant: ground-side gate to X-side gate of the same C2, both falling through VDD/2
let sample_lead_min_ns = 100
let sample_lead_max_ns = 0
let k = 1
while k le 6
  meas tran up_sgb_mid when v(sgb)=$&mid fall=$&k
  meas tran up_sxa_mid when v(sxa)=$&mid fall=$&k
  meas tran down_sga_mid when v(sga)=$&mid fall=$&k
  meas tran down_sxb_mid when v(sxb)=$&mid fall=$&k
  let lead = vector(2)
  let lead[0] = up_sxa_mid - up_sgb_mid
  let lead[1] = down_sxb_mid - down_sga_mid
  if vecmin(lead) * 1e9 lt sample_lead_min_ns
    let sample_lead_min_ns = vecmin(lead) * 1e9
  end
  if vecmax(lead) * 1e9 gt sample_lead_max_ns
    let sample_lead_max_ns = vecmax(lead) * 1e9
  end
  meas tran up_sgb_off when v(sgb)=$&lo fall=$&k
  meas tran up_sxa_leave when v(sxa)=$&hi fall=$&k
  meas tran up_sxa_off when v(sxa)=$&lo fall=$&k
  meas tran up_sxb_on when v(sxb)=$&lo rise=$&k
  meas tran up_sxb_full when v(sxb)=$&hi rise=$&k
  meas tran up_sga_on when v(sga)=$&lo rise=$&k
  meas tran down_sga_off when v(sga)=$&lo fall=$&k
  meas tran down_sxb_leave when v(sxb)=$&hi fall=$&k
  meas tran down_sxb_off when v(sxb)=$&lo fall=$&k
  meas tran down_sxa_on when v(sxa)=$&lo rise=$&k
  meas tran down_sxa_full when v(sxa)=$&hi rise=$&k
  meas tran down_sgb_on when v(sgb)=$&lo rise=$&k
  let dead = vector(8)
  let dead[0] = up_sxb_on - up_sxa_off
  let dead[1] = up_sga_on - up_sgb_off
  let dead[2] = up_sga_on - up_sxa_off
  let dead[3] = up_sxb_on - up_sgb_off
  let dead[4] = down_sxa_on - down_sxb_off
  let dead[5] = down_sgb_on - down_sga_off
  let dead[6] = down_sgb_on - down_sxb_off
  let dead[7] = down_sxa_on - down_sga_off
  let nest = vector(4)
  let nest[0] = up_sxa_leave - up_sgb_off
  let nest[1] = up_sga_on - up_sxb_full
  let nest[2] = down_sxb_leave - down_sga_off
  let nest[3] = down_sgb_on - down_sxa_full
  if vecmin(dead) * 1e9 lt dead_ns
    let dead_ns = vecmin(dead) * 1e9
  end
  if vecmin(nest) * 1e9 lt nest_ns
    let nest_ns = vecmin(nest) * 1e9
  end
  let k = k + 1
end
print dead_ns
print nest_ns
print sample_lead_min_ns
print sample_lead_max_ns

* fire delay, CMP rising to ACT rising, worst event
let fire_delay_ns = 0
let k = 1
while k le 12
  let kc = k + 1
  meas tran fire_delay trig v(cmp) val=$&mid rise=$&kc targ v(act) val=$&mid rise=$&k
  if fire_delay * 1e9 gt fire_delay_ns
    let fire_delay_ns = fire_delay * 1e9
  end
  let k = k + 1
end
print fire_delay_ns

* CMP rising to the last switch closed (90%), worst event
let settle_ns = 0
let k = 1
while k le 6
  let kc = 2 * k
  meas tran settle_up trig v(cmp) val=$&mid rise=$&kc targ v(sga) val=$&hi rise=$&k
  let kc = 2 * k + 1
  meas tran settle_down trig v(cmp) val=$&mid rise=$&kc targ v(sgb) val=$&hi rise=$&k
  if settle_up * 1e9 gt settle_ns
    let settle_ns = settle_up * 1e9
  end
  if settle_down * 1e9 gt settle_ns
    let settle_ns = settle_down * 1e9
  end
  let k = k + 1
end
print settle_ns

* TEND rising to ACT falling, worst event
let end_delay_ns = 0
let k = 1
while k le 12
  meas tran end_delay trig v(tend) val=$&mid rise=$&k targ v(act) val=$&mid fall=$&k
  if end_delay * 1e9 gt end_delay_ns
    let end_delay_ns = end_delay * 1e9
  end
  let k = k + 1
end
print end_delay_ns

* ACT width, first event
meas tran act_width trig v(act) val=$&mid rise=1 targ v(act) val=$&mid fall=1
let act_ns = act_width * 1e9
print act_ns

* parked with EN low after a CMP pulse: SXA and SGB closed, SXB, SGA and ACT open
meas tran park_sxa find v(sxa) at=18n
meas tran park_sgb find v(sgb) at=18n
meas tran park_sxb find v(sxb) at=18n
meas tran park_sga find v(sga) at=18n
meas tran park_act find v(act) at=18n
let park_ok = (park_sxa gt hi) and (park_sgb gt hi) and (park_sxb lt lo) and (park_sga lt lo) and (park_act lt lo)
print park_ok

* average block current over the 12 events
meas tran i_avg avg i(Vdd) from=100n to=1.1u
let i_vdd_ua = -i_avg * 1e6
print i_vdd_ua

* static current, enabled and armed, before the events
meas tran i_still avg i(Vdd) from=40n to=95n
let i_idle_ua = -i_still * 1e6
print i_idle_ua
.endc

.end
