proportional bank: bb step against the number of enabled units, 4.8 GHz AC

* supplies and bb levels
vsupply VDD 0 {vdd}
vbb_low bb_low 0 0
vbb_high bb_high 0 {vdd}

* tap level
* The core at its DC operating point sets the taps' level, which the units' bias resistors carry to
* the varactor gates, so it follows process, supply and temperature as in the DCO. The core's own
* taps stay apart from the banks, which an ideal buffer of that level drives.
Ibias VDD vbn_dco 100u
XMbias vbn_dco vbn_dco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; the bias block's 100 uA contract diode, so each tail carries 3.4 mA as in the DCO
xcore VDD 0 VDD VDD core_tap_p core_tap_n vbn_dco VDD dco_core
etap tap_dc 0 core_tap_p 0 1

* One bank for each enabled count and bb level, all in one AC run. Each tap takes half of a 1 V
* differential, so a tap's capacitance is the current into tap_p less that into tap_n, over j omega.
* 1 unit on
vtap_p_1_low tap_p_1_low tap_dc dc 0 ac 0.5
vtap_n_1_low tap_n_1_low tap_dc dc 0 ac 0.5 180
xbank_1_low VDD 0 tap_p_1_low tap_n_1_low bb_low
+ VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dco_prop_bank
vtap_p_1_high tap_p_1_high tap_dc dc 0 ac 0.5
vtap_n_1_high tap_n_1_high tap_dc dc 0 ac 0.5 180
xbank_1_high VDD 0 tap_p_1_high tap_n_1_high bb_high
+ VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dco_prop_bank

* 4 units on
vtap_p_4_low tap_p_4_low tap_dc dc 0 ac 0.5
vtap_n_4_low tap_n_4_low tap_dc dc 0 ac 0.5 180
xbank_4_low VDD 0 tap_p_4_low tap_n_4_low bb_low
+ VDD VDD VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0
+ dco_prop_bank
vtap_p_4_high tap_p_4_high tap_dc dc 0 ac 0.5
vtap_n_4_high tap_n_4_high tap_dc dc 0 ac 0.5 180
xbank_4_high VDD 0 tap_p_4_high tap_n_4_high bb_high
+ VDD VDD VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0
+ dco_prop_bank

* 8 units on
vtap_p_8_low tap_p_8_low tap_dc dc 0 ac 0.5
vtap_n_8_low tap_n_8_low tap_dc dc 0 ac 0.5 180
xbank_8_low VDD 0 tap_p_8_low tap_n_8_low bb_low
+ VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0 0 0 0 0
+ dco_prop_bank
vtap_p_8_high tap_p_8_high tap_dc dc 0 ac 0.5
vtap_n_8_high tap_n_8_high tap_dc dc 0 ac 0.5 180
xbank_8_high VDD 0 tap_p_8_high tap_n_8_high bb_high
+ VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0 0 0 0 0
+ dco_prop_bank

* 12 units on
vtap_p_12_low tap_p_12_low tap_dc dc 0 ac 0.5
vtap_n_12_low tap_n_12_low tap_dc dc 0 ac 0.5 180
xbank_12_low VDD 0 tap_p_12_low tap_n_12_low bb_low
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0
+ dco_prop_bank
vtap_p_12_high tap_p_12_high tap_dc dc 0 ac 0.5
vtap_n_12_high tap_n_12_high tap_dc dc 0 ac 0.5 180
xbank_12_high VDD 0 tap_p_12_high tap_n_12_high bb_high
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0
+ dco_prop_bank

* 16 units on
vtap_p_16_low tap_p_16_low tap_dc dc 0 ac 0.5
vtap_n_16_low tap_n_16_low tap_dc dc 0 ac 0.5 180
xbank_16_low VDD 0 tap_p_16_low tap_n_16_low bb_low
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ dco_prop_bank
vtap_p_16_high tap_p_16_high tap_dc dc 0 ac 0.5
vtap_n_16_high tap_n_16_high tap_dc dc 0 ac 0.5 180
xbank_16_high VDD 0 tap_p_16_high tap_n_16_high bb_high
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ dco_prop_bank

.control
op
let prop_tap_level_v = v(tap_dc)
echo "prop_tap_level_v = $&prop_tap_level_v"
ac lin 1 4.8G 4.8G
let omega = 2*pi*real(frequency)

* bb step of each count, tap capacitance
let step_1 = imag(vtap_p_1_low#branch - vtap_n_1_low#branch - vtap_p_1_high#branch + vtap_n_1_high#branch)/omega
let step_4 = imag(vtap_p_4_low#branch - vtap_n_4_low#branch - vtap_p_4_high#branch + vtap_n_4_high#branch)/omega
let step_8 = imag(vtap_p_8_low#branch - vtap_n_8_low#branch - vtap_p_8_high#branch + vtap_n_8_high#branch)/omega
let step_12 = imag(vtap_p_12_low#branch - vtap_n_12_low#branch - vtap_p_12_high#branch + vtap_n_12_high#branch)/omega
let step_16 = imag(vtap_p_16_low#branch - vtap_n_16_low#branch - vtap_p_16_high#branch + vtap_n_16_high#branch)/omega
let unit = step_16/16

* A bank whose units do not follow bb prints no error figure, so that the row fails.
if unit > 0
  let prop_units_1 = step_1/unit
  let prop_units_4 = step_4/unit
  let prop_units_8 = step_8/unit
  let prop_units_12 = step_12/unit
  let worst = abs(prop_units_1 - 1)
  if abs(prop_units_4 - 4) > worst
    let worst = abs(prop_units_4 - 4)
  end
  if abs(prop_units_8 - 8) > worst
    let worst = abs(prop_units_8 - 8)
  end
  if abs(prop_units_12 - 12) > worst
    let worst = abs(prop_units_12 - 12)
  end
  let prop_unit_af = unit*1e18
  echo "prop_code_error_units = $&worst"
  echo "prop_unit_af = $&prop_unit_af"
  echo "prop_units_1 = $&prop_units_1"
  echo "prop_units_4 = $&prop_units_4"
  echo "prop_units_8 = $&prop_units_8"
  echo "prop_units_12 = $&prop_units_12"
else
  echo "prop_bank bench failed: no capacitance step with bb at 16 units"
end
.endc
.end
