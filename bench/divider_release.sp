divider release: the logic's run request retimed on ref_clock, trimmed, to the first fb edge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fref=150e6 period={1/fref} edge=187.5p start=0.5n
.param fdco=4.8G amp=0.5 phase=0 code=0 trequest=5n
.param b0={code%2} b1={floor(code/2)%2} b2={floor(code/4)%2} b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2} b7={floor(code/128)%2}
.csparam trequest={trequest}

* supplies, one a block
Vsupply_ref vdd_ref 0 {vdd}
Vsupply_logic vdd_logic 0 {vdd}
Vsupply_div vdd_div 0 {vdd}
Vsupply_det vdd_det 0 {vdd}
Vsupply_bench vdd_bench 0 {vdd}

* bias contract diode
Ibias vdd_bench vbn 100u
XMbias vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* 50 ohm reference, 0.8 Vpp with 150 ps 10-90 edges
* It starts at its mean, so the buffer's input coupling begins settled.
Vref ref_source 0 PWL(0 0.4 {start} 0.4 {start+edge/2} 0 {start+period/2-edge/2} 0
+ {start+period/2+edge/2} 0.8 {start+period-edge/2} 0.8 {start+period} 0.4) r={start}
Rref ref_source ref_in 50
Xref vdd_ref 0 ref_in ref_clock ref_buffer
Xlogic_clock vdd_ref 0 ref_clock clock_logic logic_clock_div
Cwire_ref_clock ref_clock 0 15f
Cwire_clock_logic clock_logic 0 10f

* the logic's divider_run flop, its buffer and the route to the analog top
Vreset reset_b 0 PULSE(0 {vdd} 2n 50p 50p 1 2)
Vrequest request_d 0 PULSE(0 {vdd} {trequest} 50p 50p 1 2)
Xflop request_q request_qn clock_logic request_d reset_b vdd_logic 0 sg13g2_dfrbp_1
Xbuffer request_buffered request_q vdd_logic 0 sg13g2_buf_4
Rroute request_buffered request 100
Croute request 0 20f

* trim code, static through each run
Vd0 d0 0 {b0*vdd}
Vd1 d1 0 {b1*vdd}
Vd2 d2 0 {b2*vdd}
Vd3 d3 0 {b3*vdd}
Vd4 d4 0 {b4*vdd}
Vd5 d5 0 {b5*vdd}
Vd6 d6 0 {b6*vdd}
Vd7 d7 0 {b7*vdd}

* tank stand-in, 150 ohm a side; phase moves the DCO edges against the reference
Vtank_p tank_p 0 SIN({vdd} {amp} {fdco} 0 0 {phase})
Vtank_n tank_n 0 SIN({vdd} {-amp} {fdco} 0 0 {phase})
Rtank_p tank_p in_p 150
Rtank_n tank_n in_n 150

* release and dividers as the top wires them
Xrelease vdd_div 0 ref_clock request d0 d1 d2 d3 d4 d5 d6 d7 run_release divider_release
Cwire_run_release run_release 0 10f
Xdiv2 vdd_div 0 in_p in_n div_p div_n vbn run_release cml_div2
Xconvert vdd_div 0 div_p div_n clk vbn cml_to_cmos
Xdiv16 vdd_div 0 clk run_release fb tspc_div16
Xtap vdd_div 0 fb count_tap counter_div2
Cwire_fb fb 0 15f
Cwire_count_tap count_tap 0 10f

* detector on fb and ref_clock, bb into 16 proportional gates and the logic
Xdetector vdd_det 0 ref_clock fb bb bb_prev bang_bang_detector
Cload_bb bb 0 45f
Cload_bb_prev bb_prev 0 5f

* 4 ps step, 52 a DCO cycle
.options method=trap klu
.tran 4p 36n 0 4p

.control
set noaskquit
set failed = 0

* runs 0 to 3: code 0 at four DCO phases; runs 4 to 6: codes 127, 128 and 255
foreach k 0 1 2 3 4 5 6
  let c = 0
  let p = 0
  if $k < 4
    let p = 90*$k
  end
  if $k = 4
    let c = 127
  end
  if $k = 5
    let c = 128
  end
  if $k = 6
    let c = 255
  end
  set c = "$&c"
  set p = "$&p"
  alterparam code = $c
  alterparam phase = $p
  reset
  run
  let failed = $failed
  let half = v(vdd_div)[0]/2
  let t_request = -1
  let t_retime = -1
  let t_aim = -1
  let t_run = -1
  let t_fb = -1
  let t_clock11 = -1
  let t_clock12 = -1
  let t_count = -1
  meas tran t_request when v(request)=$&half rise=1 from=$&trequest > /dev/null
  meas tran t_retime when v(ref_clock)=$&half rise=1 from=$&t_request > /dev/null
  meas tran t_aim when v(ref_clock)=$&half rise=2 from=$&t_request > /dev/null
  meas tran t_run when v(run_release)=$&half rise=1 from=$&t_request > /dev/null
  meas tran t_fb when v(fb)=$&half rise=1 from=$&t_run > /dev/null
  meas tran t_clock11 when v(clk)=$&half rise=11 from=$&t_run > /dev/null
  meas tran t_clock12 when v(clk)=$&half rise=12 from=$&t_run > /dev/null
  meas tran t_count when v(xdiv16.qb2)=$&half fall=3 from=$&t_run > /dev/null
  if (t_request < 0) or (t_retime < 0) or (t_aim < 0) or (t_run < 0) or (t_fb < 0) or (t_clock11 < 0) or (t_clock12 < 0) or (t_count < 0)
    echo "error: a measure failed at code $c, phase $p"
    let failed = 1
  end
  * first fb edge against the reference edge after the retiming one
  let error = (t_fb - t_aim)*1e12
  let delay = (t_run - t_retime)*1e12
  * fb lags its clock edge by more than a clock period, so the count is read at qb2, which falls
  * on counts 3, 7 and 11, two stages in
  let clock_edge = 0
  if (t_count > t_clock11) and (t_count < t_clock12) and (t_fb > t_count) and (t_fb < t_count + 4*(t_clock12 - t_clock11))
    let clock_edge = 11
  end
  * the request's launching edge is one period before the retiming edge
  let after_launch = (t_request - 2*t_retime + t_aim)*1e12
  let before_retime = (t_retime - t_request)*1e12
  let ripple = (t_fb - t_clock11)*1e12
  echo "release run $k: code $c, DCO phase $p deg, first fb edge $&error ps from its aim, run $&delay ps after the retiming edge"
  set error_$k = "$&error"
  set delay_$k = "$&delay"
  set clock_edge_$k = "$&clock_edge"
  set after_launch_$k = "$&after_launch"
  set before_retime_$k = "$&before_retime"
  set ripple_$k = "$&ripple"
  set failed = "$&failed"
end

* figures
if $failed = 0
  let error0 = $error_0
  let error128 = $error_5
  let error255 = $error_6
  let errors0 = vector(4)
  let errors0[0] = $error_0
  let errors0[1] = $error_1
  let errors0[2] = $error_2
  let errors0[3] = $error_3
  let error0_mean = mean(errors0)
  let error0_spread = vecmax(errors0) - vecmin(errors0)
  let range = $delay_6 - $delay_0
  let step = range/255
  let carry = $delay_5 - $delay_4
  let centre = -error0_mean/step
  let delay0 = $delay_0
  let edges = vector(7)
  let edges[0] = $clock_edge_0
  let edges[1] = $clock_edge_1
  let edges[2] = $clock_edge_2
  let edges[3] = $clock_edge_3
  let edges[4] = $clock_edge_4
  let edges[5] = $clock_edge_5
  let edges[6] = $clock_edge_6
  let edge_min = vecmin(edges)
  let edge_max = vecmax(edges)
  let after_launch = $after_launch_0
  let before_retime = $before_retime_0
  let ripple = $ripple_0
  echo "first_edge_error_code0_ps = $&error0"
  echo "first_edge_error_code128_ps = $&error128"
  echo "first_edge_error_code255_ps = $&error255"
  echo "first_edge_error_code0_phase_mean_ps = $&error0_mean"
  echo "first_edge_error_code0_phase_spread_ps = $&error0_spread"
  echo "step_ps_per_code = $&step"
  echo "trim_range_ps = $&range"
  echo "step_127_to_128_ps = $&carry"
  echo "centre_code = $&centre"
  echo "release_delay_code0_ps = $&delay0"
  echo "request_after_launch_edge_ps = $&after_launch"
  echo "request_before_retime_edge_ps = $&before_retime"
  echo "first_fb_clock_edge_min = $&edge_min"
  echo "first_fb_clock_edge_max = $&edge_max"
  echo "fb_after_clock_edge_ps = $&ripple"
else
  echo "divider release bench failed: a measure failed"
end
.endc
.end
