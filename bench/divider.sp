divider chain: cml_div2, cml_to_cmos, tspc_div16 and counter_div2 from a 4.8 GHz tank stand-in
.param fdco=4.8G amp=0.5 trel=3n
.csparam trel={trel}

* supplies, one a block
Vsupply_cml vdd_cml 0 {vdd}
Vsupply_conv vdd_conv 0 {vdd}
Vsupply_tspc vdd_tspc 0 {vdd}
Vsupply_count vdd_count 0 {vdd}
Vsupply_bench vdd_bench 0 {vdd}

* bias contract diode
Ibias vdd_bench vbn 100u
XMbias vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* tank stand-in, 200 ohm a side
Vtank_p tank_p 0 SIN({vdd} {amp} {fdco})
Vtank_n tank_n 0 SIN({vdd} {-amp} {fdco})
Rtank_p tank_p in_p 200
Rtank_n tank_n in_n 200

* run from the logic's output gate, two inverters after an edge at trel
Vrun_source run_source 0 PULSE(0 {vdd} {trel} 30p 30p 1 2)
XMrun1_n run_mid run_source 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrun1_p run_mid run_source vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrun2_n run run_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrun2_p run run_mid vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cwire_run run 0 10f

* chain
Xdiv2 vdd_cml 0 in_p in_n div_p div_n vbn run cml_div2
Xconv vdd_conv 0 div_p div_n clk vbn cml_to_cmos
Xdiv16 vdd_tspc 0 clk run fb tspc_div16
Xcount vdd_count 0 fb count_tap counter_div2

* detector input at fb: 10 fF of route and an inverter of 1u/2u
Cdetector fb 0 10f
XMdetector_n detector fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdetector_p detector fb vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cdetector_out detector 0 3f

* logic input at count_tap: 5 fF and an inverter of 0.5u/1u
Clogic count_tap 0 5f
XMlogic_n logic count_tap 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMlogic_p logic count_tap vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* 4 ps step, 52 a DCO cycle
.options method=trap
.tran 4p 26n 0 4p

.control
run

* sentinels: a failed measure keeps its old value
let supply = -1
let t_run = -1
let t_in_a = -1
let t_in_b = -1
let t_fb1 = -1
let t_fb2 = -1
let t_fb3 = -1
let t_tap1 = -1
let t_tap2 = -1
let t_rise = -1
meas tran supply avg v(vdd_cml) from=0 to=1n > /dev/null
let half = supply/2
let low = supply*0.1
let high = supply*0.9
meas tran t_run when v(run)=$&half rise=1 > /dev/null
meas tran t_in_a when v(tank_p)=$&supply rise=10 > /dev/null
meas tran t_in_b when v(tank_p)=$&supply rise=74 > /dev/null
meas tran t_fb1 when v(fb)=$&half rise=1 td=$&trel > /dev/null
meas tran t_fb2 when v(fb)=$&half rise=2 td=$&trel > /dev/null
meas tran t_fb3 when v(fb)=$&half rise=3 td=$&trel > /dev/null
meas tran t_tap1 when v(count_tap)=$&half rise=1 td=$&t_fb1 > /dev/null
meas tran t_tap2 when v(count_tap)=$&half rise=2 td=$&t_fb1 > /dev/null
meas tran t_rise trig v(fb) val=$&low rise=2 td=$&trel targ v(fb) val=$&high rise=2 td=$&trel > /dev/null

if t_run > 0 & t_in_a > 0 & t_in_b > t_in_a & t_fb1 > t_run & t_fb3 > t_fb2 & t_fb2 > t_fb1 & t_tap2 > t_tap1 & t_tap1 > 0 & t_rise > 0
  let t_in = (t_in_b - t_in_a)/64
  let fb_mhz = 1e-6/((t_fb3 - t_fb1)/2)
  let tap_mhz = 1e-6/(t_tap2 - t_tap1)
  let ratio_fb = (t_fb3 - t_fb1)/2/t_in
  let ratio_fb_first = (t_fb2 - t_fb1)/t_in
  let ratio_tap = (t_tap2 - t_tap1)/t_in
  let latency_ps = (t_fb1 - t_run)*1e12
  let latency_cycles = (t_fb1 - t_run)/t_in
  let fb_rise_ps = t_rise*1e12
  let error_fb = abs(ratio_fb_first - 32)
  let error_fb2 = abs(ratio_fb - 32)
  let error_tap = abs(ratio_tap - 64)
  let worst = error_fb
  if error_fb2 > worst
    let worst = error_fb2
  end
  if error_tap > worst
    let worst = error_tap
  end
  let min_margin = 0.5 - worst
  meas tran i_cml avg i(Vsupply_cml) from=$&t_fb1 to=$&t_fb3 > /dev/null
  meas tran i_conv avg i(Vsupply_conv) from=$&t_fb1 to=$&t_fb3 > /dev/null
  meas tran i_tspc avg i(Vsupply_tspc) from=$&t_fb1 to=$&t_fb3 > /dev/null
  meas tran i_count avg i(Vsupply_count) from=$&t_fb1 to=$&t_fb3 > /dev/null
  let power_cml_div2_uw = -i_cml*supply*1e6
  let power_cml_to_cmos_uw = -i_conv*supply*1e6
  let power_tspc_div16_uw = -i_tspc*supply*1e6
  let power_counter_div2_uw = -i_count*supply*1e6
  echo "fb_mhz = $&fb_mhz"
  echo "tap_mhz = $&tap_mhz"
  echo "ratio_fb = $&ratio_fb"
  echo "ratio_fb_first = $&ratio_fb_first"
  echo "ratio_tap = $&ratio_tap"
  echo "min_margin = $&min_margin"
  echo "latency_ps = $&latency_ps"
  echo "latency_cycles = $&latency_cycles"
  echo "fb_rise_ps = $&fb_rise_ps"
  echo "power_cml_div2_uw = $&power_cml_div2_uw"
  echo "power_cml_to_cmos_uw = $&power_cml_to_cmos_uw"
  echo "power_tspc_div16_uw = $&power_tspc_div16_uw"
  echo "power_counter_div2_uw = $&power_counter_div2_uw"
else
  echo "divider bench failed: missing edge after release (run, fb or count_tap)"
end
.endc
.end
