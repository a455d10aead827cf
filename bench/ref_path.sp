reference path: ref_buffer, logic_clock_div and bang_bang_detector

.param period = {1/150e6}
.param fref = 150e6
.param trap_on = 1
.param sine_on = 0
.param fb_at = 1n
.param skew = 20p

* supplies, one per block for power
vdd_ref vdd_ref 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_det vdd_det 0 {vdd}

* 50 ohm reference source: 0.8 Vpp trapezoid, 150 ps 10-90 edges, or a 0.5 Vpp sine
vtrap ref_source sine_top pulse(0 {0.8*trap_on} 1n 187.5p 187.5p {0.5/fref-187.5p} {1/fref})
vsine sine_top 0 sin({0.4*sine_on} {0.25*sine_on} {fref} 1n)
rsource ref_source ref_in 50

* feedback: 40 ps 10-90 edges, alternately 20 ps early and 20 ps late against ref_clock
vfb fb 0 pwl(0 0 {fb_at-skew-25p} 0 {fb_at-skew+25p} {vdd} {fb_at-skew+period/2-25p} {vdd}
+ {fb_at-skew+period/2+25p} 0 {fb_at+skew+period-25p} 0 {fb_at+skew+period+25p} {vdd}
+ {fb_at+skew+1.5*period-25p} {vdd} {fb_at+skew+1.5*period+25p} 0 {fb_at-skew+2*period-25p} 0) r={fb_at-skew-25p}

xbuffer vdd_ref 0 ref_in ref_clock ref_buffer
xdivider vdd_div 0 ref_clock clock_logic logic_clock_div
xdetector vdd_det 0 ref_clock fb bb bb_prev bang_bang_detector

* loads: 16 proportional gate inputs, the logic's input, bb_prev to the logic
cload_bb bb 0 45f
cload_bb_prev bb_prev 0 5f
cload_clock_logic clock_logic 0 5f

.options method=trap reltol=1e-4
.tran 2p 160n 0 5p

.control
set noaskquit
let t_per = 1/150e6
set t_per = "$&t_per"
let failed = 0

* run 1: trapezoid at 150 MHz
run
let vsup = mean(v(vdd_ref))
let vmid = vsup/2
set vsup = "$&vsup"
set vmid = "$&vmid"
let t_in = -1
let t_clk = -1
let t_clk_fall = -1
let t_clk_next = -1
let t_logic1 = -1
let t_logic2 = -1
let i_ref = 1
let i_div = 1
meas tran t_in when v(ref_in)=0.4 fall=18
meas tran t_clk when v(ref_clock)=$vmid rise=1 from=$&t_in
meas tran t_clk_fall when v(ref_clock)=$vmid fall=1 from=$&t_clk
meas tran t_clk_next when v(ref_clock)=$vmid rise=1 from=$&t_clk_fall
meas tran t_logic1 when v(clock_logic)=$vmid rise=5
meas tran t_logic2 when v(clock_logic)=$vmid rise=7
let start = 80n
let stop = start + 8*t_per
set start = "$&start"
set stop = "$&stop"
meas tran i_ref avg i(vdd_ref) from=$start to=$stop
meas tran i_div avg i(vdd_div) from=$start to=$stop
if (t_in < 0) or (t_clk < 0) or (t_clk_fall < 0) or (t_clk_next < 0) or (t_logic1 < 0) or (t_logic2 < 0) or (i_ref > 0) or (i_div > 0)
  echo error: run 1 measure failed
  let failed = 1
end
let ref_delay = (t_clk - t_in)*1e12
let ref_duty = 100*(t_clk_fall - t_clk)/(t_clk_next - t_clk)
let logic_mhz = 2e-6/(t_logic2 - t_logic1)
let p_ref = -i_ref*vsup*1e6
let p_div = -i_div*vsup*1e6
set ref_delay = "$&ref_delay"
set ref_duty = "$&ref_duty"
set logic_mhz = "$&logic_mhz"
set p_ref = "$&p_ref"
set p_div = "$&p_div"
let fb_first = t_clk - 6*t_per
set fb_first = "$&fb_first"
set failed = "$&failed"

* run 2: feedback alternately early and late, from six cycles before the measured edge
alterparam fb_at = $fb_first
reset
run
let failed = $failed
let i_det = 1
meas tran i_det avg i(vdd_det) from=$start to=$stop
if (i_det > 0)
  echo error: detector power measure failed
  let failed = 1
end
let p_det = -i_det*$vsup*1e6
set p_det = "$&p_det"
let early_high = 0
let late_low = 0
let prev_good = 0
let j = 1
while j < 7
  let t_sample = $fb_first + (j + 0.9)*$t_per
  let v_bb = -1
  let v_prev = -1
  meas tran v_bb find v(bb) at=$&t_sample
  meas tran v_prev find v(bb_prev) at=$&t_sample
  if (v_bb < 0) or (v_prev < 0)
    echo error: bb sample failed
    let failed = 1
  end
  let bb_high = 0
  let bb_low = 0
  let prev_high = 0
  let prev_low = 0
  if v_bb > 0.9*$vsup
    let bb_high = 1
  end
  if v_bb < 0.1*$vsup
    let bb_low = 1
  end
  if v_prev > 0.9*$vsup
    let prev_high = 1
  end
  if v_prev < 0.1*$vsup
    let prev_low = 1
  end
  if (j % 2) = 0
    let early_high = early_high + bb_high
    let prev_good = prev_good + prev_low
  else
    let late_low = late_low + bb_low
    let prev_good = prev_good + prev_high
  end
  let j = j + 1
end
let bb_early_value = early_high/3
let bb_late_value = 1 - late_low/3
let bb_prev_value = prev_good/6
set bb_early_value = "$&bb_early_value"
set bb_late_value = "$&bb_late_value"
set bb_prev_value = "$&bb_prev_value"
set failed = "$&failed"

* runs 3 to 5: 0.5 Vpp sine at 147, 150 and 153 MHz
alterparam trap_on = 0
alterparam sine_on = 1
foreach f 147 150 153
  alterparam fref = {$f*1e6}
  reset
  run
  let failed = $failed
  let s_rise = -1
  let s_fall = -1
  let s_next = -1
  meas tran s_rise when v(ref_clock)=$vmid rise=18
  meas tran s_fall when v(ref_clock)=$vmid fall=1 from=$&s_rise
  meas tran s_next when v(ref_clock)=$vmid rise=1 from=$&s_fall
  if (s_rise < 0) or (s_fall < 0) or (s_next < 0)
    echo error: sine run measure failed
    let failed = 1
  end
  let duty_sine = 100*(s_fall - s_rise)/(s_next - s_rise)
  set duty_sine_$f = "$&duty_sine"
  set failed = "$&failed"
end

* figures
if $failed = 0
  echo "ref_delay_ps = $ref_delay"
  echo "ref_duty_pct = $ref_duty"
  echo "clock_logic_mhz = $logic_mhz"
  echo "ref_buffer_power_uw = $p_ref"
  echo "logic_clock_div_power_uw = $p_div"
  echo "detector_power_uw = $p_det"
  echo "bb_early = $bb_early_value"
  echo "bb_late = $bb_late_value"
  echo "bb_prev_match = $bb_prev_value"
  echo "ref_duty_sine_147_pct = $duty_sine_147"
  echo "ref_duty_sine_150_pct = $duty_sine_150"
  echo "ref_duty_sine_153_pct = $duty_sine_153"
else
  echo error: figures withheld, a measure failed
end
.endc
.end
