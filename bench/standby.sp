vantank in standby: the analog top with the DCO and dividers stopped, the reference running

* Power of every supply of the top in standby, the logic's outputs as standby leaves them: dco_enable
* and divider_run low, the codes held (coarse 16, medium 16, fine 47, 9 proportional units). The
* control logic is not in the netlist and draws nothing here.
.include "$ROOT/spice/vantank.spice"

* supplies, one a domain
vsup_dco vdd_dco 0 {vdd}
vsup_div vdd_div 0 {vdd}
vsup_ref vdd_ref 0 {vdd}
vsup_det vdd_det 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_drv vdd_drv 0 {vdd}
vcode code_high 0 {vdd}

* 150 MHz reference, 0.8 V from a 50 ohm source, 150 ps from 10 to 90 %
vref ref_source 0 PULSE(0 0.8 1n 187p 187p 3.1463n 6.6667n)
rref ref_source ref_in 50

* enables low, as the logic drives them in standby, the release code kept at 128
xdut vdd_dco vdd_div vdd_ref vdd_det vdd_bias vdd_drv 0 ref_in ck_p ck_n clock_logic bb bb_prev
+ count_tap 0 0 0 0 0 0 code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 code_high vantank

* line and pads at the driver output
rload ck_p ck_n 100
cpad_p ck_p 0 0.3p
cpad_n ck_n 0 0.3p

.options method=trap
.tran 10p 300n 0 50p

.control
set num_threads=1
run

* the reference buffer's coupling settles within about 100 ns
meas tran i_dco avg i(vsup_dco) from=150n to=300n
meas tran i_div avg i(vsup_div) from=150n to=300n
meas tran i_ref avg i(vsup_ref) from=150n to=300n
meas tran i_det avg i(vsup_det) from=150n to=300n
meas tran i_bias avg i(vsup_bias) from=150n to=300n
meas tran i_drv avg i(vsup_drv) from=150n to=300n
meas tran i_drv_early avg i(vsup_drv) from=100n to=150n

let supply = mean(v(vdd_dco))
let standby_dco_mw = -i_dco * supply * 1e3
let standby_div_mw = -i_div * supply * 1e3
let standby_ref_mw = -i_ref * supply * 1e3
let standby_det_mw = -i_det * supply * 1e3
let standby_bias_mw = -i_bias * supply * 1e3
let standby_driver_mw = -i_drv * supply * 1e3
let standby_mw = standby_dco_mw + standby_div_mw + standby_ref_mw + standby_det_mw + standby_bias_mw + standby_driver_mw

* the driver's current must have settled: within 1 % between 100 to 150 ns and 150 to 300 ns
if abs(i_drv_early - i_drv) gt 0.01 * abs(i_drv)
  echo "standby failed: the driver's current still moves"
else
  print standby_mw standby_dco_mw standby_div_mw standby_ref_mw standby_det_mw standby_bias_mw standby_driver_mw
end
.endc
.end
