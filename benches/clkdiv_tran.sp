* divide-by-two output transient at 12 MHz

* timing
* The raw clock starts 100 ns after EN, as outbuf starts after RUN. DIV2 is high from the
* start, then changes sixteen times, eight periods apart: change i falls for even i and
* rises for odd i, at phase j/8 of a period with j = floor(i/2), one period later for odd j
* so that both states of the toggle are met.
.param period=83.333n
.param high={period/3}
.param enable_on=50n
.param start=150n
.param npulses=140
.param enable_off={start+(npulses+1)*period}
.param edge=0.5n
.param c0={start+period*(8+0)}
.param c1={start+period*(16+0)}
.param c2={start+period*(24+1+1/8)}
.param c3={start+period*(32+1+1/8)}
.param c4={start+period*(40+2/8)}
.param c5={start+period*(48+2/8)}
.param c6={start+period*(56+1+3/8)}
.param c7={start+period*(64+1+3/8)}
.param c8={start+period*(72+4/8)}
.param c9={start+period*(80+4/8)}
.param c10={start+period*(88+1+5/8)}
.param c11={start+period*(96+1+5/8)}
.param c12={start+period*(104+6/8)}
.param c13={start+period*(112+6/8)}
.param c14={start+period*(120+1+7/8)}
.param c15={start+period*(128+1+7/8)}
.param div_low={enable_off+400n}
.csparam period={period}
.csparam start={start}
.csparam enable_off={enable_off}

* supplies, the block on its own rail
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* EN from a fixed 1.8 V logic source
Ven en_src 0 pwl(0 0 {enable_on} 0 {enable_on+edge} 1.8 {enable_off} 1.8 {enable_off+edge} 0)
Ren en_src en 1k

* DIV2 from a fixed 1.8 V logic source
Vdiv div_src 0 pwl(0 1.8
+ {c0} 1.8 {c0+edge} 0 {c1} 0 {c1+edge} 1.8
+ {c2} 1.8 {c2+edge} 0 {c3} 0 {c3+edge} 1.8
+ {c4} 1.8 {c4+edge} 0 {c5} 0 {c5+edge} 1.8
+ {c6} 1.8 {c6+edge} 0 {c7} 0 {c7+edge} 1.8
+ {c8} 1.8 {c8+edge} 0 {c9} 0 {c9+edge} 1.8
+ {c10} 1.8 {c10+edge} 0 {c11} 0 {c11+edge} 1.8
+ {c12} 1.8 {c12+edge} 0 {c13} 0 {c13+edge} 1.8
+ {c14} 1.8 {c14+edge} 0 {c15} 0 {c15+edge} 1.8
+ {div_low} 1.8 {div_low+edge} 0)
Rdiv div_src div2 1k

* raw clock through kit inverters, 33 % high
Vclk clk_src 0 pulse(0 {vdd} {start} 0.2n 0.2n {high-0.2n} {period} {npulses})
Xc1 clk_src 0 0 vddb vddb clk_n sky130_fd_sc_hd__inv_1
Xc2 clk_n 0 0 vddb vddb clkr sky130_fd_sc_hd__inv_2

* block under test
xdut vdd 0 en div2 clkr clk clkdiv

* clock load: top wire and the on-chip inverter chain
Cwire clk 0 5f
Xl1 clk 0 0 vddb vddb clk1 sky130_fd_sc_hd__inv_2
Xl2 clk1 0 0 vddb vddb clk2 sky130_fd_sc_hd__inv_4
Cl2 clk2 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(clkr) v(div2) i(Vdd)
tran 0.1n 12.7u 0 0.1n

let mid = 0.5 * v(vdd)[0]
let tstart = start
let tperiod = period
let toff = enable_off

* edge counts
let clk_state = v(clk) gt mid
let clkr_state = v(clkr) gt mid
let npts = length(clk_state)
let clk_steps = clk_state[1,npts-1] - clk_state[0,npts-2]
let clkr_steps = clkr_state[1,npts-1] - clkr_state[0,npts-2]
let clk_rises = nint(mean(clk_steps gt 0.5) * length(clk_steps))
let clk_falls = nint(mean(clk_steps lt -0.5) * length(clk_steps))
let clkr_rises = nint(mean(clkr_steps gt 0.5) * length(clkr_steps))
let clkr_falls = nint(mean(clkr_steps lt -0.5) * length(clkr_steps))
print clk_rises clk_falls clkr_rises clkr_falls

* first periods after EN with DIV2 high
meas tran clkr_rise_1 when v(clkr)=$&mid rise=1
meas tran clk_rise_1 when v(clk)=$&mid rise=1
meas tran clk_fall_1 when v(clk)=$&mid fall=1
meas tran clk_rise_2 when v(clk)=$&mid rise=2
meas tran clk_fall_2 when v(clk)=$&mid fall=2
let first_high_periods = (clk_fall_1 - clk_rise_1) / tperiod
let first_low_periods = (clk_rise_2 - clk_fall_1) / tperiod
let second_high_periods = (clk_fall_2 - clk_rise_2) / tperiod
let first_edge_ns = (clk_rise_1 - clkr_rise_1) * 1e9
let startup_divided = (abs(first_high_periods - 1) lt 0.1) and (abs(first_low_periods - 1) lt 0.1) and (abs(second_high_periods - 1) lt 0.1) and (first_edge_ns lt 2)
print first_high_periods first_low_periods second_high_periods first_edge_ns startup_divided

* divided delays, CLKR rising to CLK rising and to CLK falling, pulses 2 to 4
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
let k = 2
while k le 4
  let kr = 2 * k - 1
  let kf = 2 * k
  meas tran raw_rise when v(clkr)=$&mid rise=$&kr
  meas tran raw_next when v(clkr)=$&mid rise=$&kf
  meas tran div_rise when v(clk)=$&mid rise=$&k
  meas tran div_fall when v(clk)=$&mid fall=$&k
  let rise_sum = rise_sum + div_rise - raw_rise
  let fall_sum = fall_sum + div_fall - raw_next
  let high_sum = high_sum + div_fall - div_rise
  let k = k + 1
end
let div2_rise_ps = rise_sum / 3 * 1e12
let div2_fall_ps = fall_sum / 3 * 1e12
let div2_skew_ps = abs(div2_fall_ps - div2_rise_ps)
let div2_duty_pct = 100 * high_sum / 3 / (2 * tperiod)
print div2_rise_ps div2_fall_ps div2_skew_ps div2_duty_pct

* undivided delays, settled after the first change
let t_undivided = tstart + 13.5 * tperiod
meas tran undivided_raw_rise when v(clkr)=$&mid rise=1 td=$&t_undivided
meas tran undivided_clk_rise when v(clk)=$&mid rise=1 td=$&t_undivided
meas tran undivided_raw_fall when v(clkr)=$&mid fall=1 td=$&t_undivided
meas tran undivided_clk_fall when v(clk)=$&mid fall=1 td=$&t_undivided
let undivided_rise_ps = (undivided_clk_rise - undivided_raw_rise) * 1e12
let undivided_fall_ps = (undivided_clk_fall - undivided_raw_fall) * 1e12
print undivided_rise_ps undivided_fall_ps

* shortest high and low times of the raw clock
let clkr_high_min_ns = 1e3
let clkr_low_min_ns = 1e3
let k = 1
while k le clkr_falls
  meas tran raw_up when v(clkr)=$&mid rise=$&k
  meas tran raw_down when v(clkr)=$&mid fall=$&k
  if (raw_down - raw_up) * 1e9 lt clkr_high_min_ns
    let clkr_high_min_ns = (raw_down - raw_up) * 1e9
  end
  if k gt 1
    if (raw_up - raw_last_down) * 1e9 lt clkr_low_min_ns
      let clkr_low_min_ns = (raw_up - raw_last_down) * 1e9
    end
  end
  let raw_last_down = raw_down
  let k = k + 1
end
print clkr_high_min_ns clkr_low_min_ns

* every CLK pulse: start and length
let pulse_rise = vector(clk_falls)
let pulse_high = vector(clk_falls)
let clk_high_min_ns = 1e3
let clk_low_min_ns = 1e3
let k = 1
while k le clk_falls
  meas tran clk_up when v(clk)=$&mid rise=$&k
  meas tran clk_down when v(clk)=$&mid fall=$&k
  let ki = k - 1
  let pulse_rise[ki] = clk_up
  let pulse_high[ki] = clk_down - clk_up
  if (clk_down - clk_up) * 1e9 lt clk_high_min_ns
    let clk_high_min_ns = (clk_down - clk_up) * 1e9
  end
  if k gt 1
    if (clk_up - clk_last_down) * 1e9 lt clk_low_min_ns
      let clk_low_min_ns = (clk_up - clk_last_down) * 1e9
    end
  end
  let clk_last_down = clk_down
  let k = k + 1
end
let raw_min_ns = clkr_high_min_ns
if clkr_low_min_ns lt raw_min_ns
  let raw_min_ns = clkr_low_min_ns
end
let clk_min_ns = clk_high_min_ns
if clk_low_min_ns lt clk_min_ns
  let clk_min_ns = clk_low_min_ns
end
let runt_margin_ps = (clk_min_ns - raw_min_ns) * 1e3
let high_margin_ps = (clk_high_min_ns - clkr_high_min_ns) * 1e3
print clk_high_min_ns clk_low_min_ns runt_margin_ps high_margin_ps

* periods from each DIV2 change to the first CLK pulse of the new mode
* A pulse longer than 0.6 of a period is divided. A change not done before the next
* one reads 99.
let off_periods = vector(8)
let on_periods = vector(8)
let cases_done = 0
let i = 0
while i lt 16
  let j = floor(i / 2)
  let jr = j + 1
  if i - 2 * j lt 0.5
    meas tran change when v(div2)=0.9 fall=$&jr
  else
    meas tran change when v(div2)=0.9 rise=$&jr
  end
  let found = 99
  let ki = 0
  while ki lt clk_falls
    if found gt 98
      if pulse_rise[ki] gt change
        let divided = pulse_high[ki] gt 0.6 * tperiod
        if i - 2 * j gt 0.5
          if divided
            let found = (pulse_rise[ki] - change) / tperiod
          end
        else
          if divided lt 0.5
            let found = (pulse_rise[ki] - change) / tperiod
          end
        end
        if pulse_rise[ki] gt change + 8 * tperiod
          let found = 99
          let ki = clk_falls
        end
      end
    end
    let ki = ki + 1
  end
  if found lt 98
    let cases_done = cases_done + 1
  end
  if i - 2 * j lt 0.5
    let off_periods[j] = found
  else
    let on_periods[j] = found
  end
  let i = i + 1
end
let off_periods_max = vecmax(off_periods)
let on_periods_max = vecmax(on_periods)
print cases_done off_periods_max on_periods_max
let j = 0
while j lt 8
  let off_periods_phase = off_periods[j]
  let on_periods_phase = on_periods[j]
  echo "off_periods_phase$&j = $&off_periods_phase"
  echo "on_periods_phase$&j = $&on_periods_phase"
  let j = j + 1
end

* disabled: CLK held low, supply current with DIV2 high and low
let tq1 = toff + 100n
let tq2 = toff + 350n
let tq3 = toff + 500n
let tq4 = toff + 750n
meas tran clk_off_peak max v(clk) from=$&tq1 to=$&tq4
meas tran i_off_div2_high avg i(Vdd) from=$&tq1 to=$&tq2
meas tran i_off_div2_low avg i(Vdd) from=$&tq3 to=$&tq4
let clk_disabled_v = clk_off_peak
let i_disabled_div2_high_na = -i_off_div2_high * 1e9
let i_disabled_div2_low_na = -i_off_div2_low * 1e9
print clk_disabled_v i_disabled_div2_high_na i_disabled_div2_low_na

* supply current in divided mode, 2 periods
let ta = tstart + 2 * tperiod
let tb = tstart + 4 * tperiod
meas tran i_active avg i(Vdd) from=$&ta to=$&tb
let i_divided_ua = -i_active * 1e6
print i_divided_ua
.endc

.end
