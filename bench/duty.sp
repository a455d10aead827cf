duty: forwarded-clock duty cycle, swing and power of the driver

* bias from the real cell; the driver on its own supply for its power
vdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
xbias VDD 0 vbn vbn_dco bias
cwire_vbn vbn 0 200f

* tank stand-in: 0.5 V peak a side at 4.8 GHz through 200 ohm
vsp src_p 0 sin({vdd} 0.5 4.8g)
vsn src_n 0 sin({vdd} -0.5 4.8g)
rsp src_p in_p 200
rsn src_n in_n 200
cwire_in_p in_p 0 10f
cwire_in_n in_n 0 10f

xdrv VDRV 0 in_p in_n out_p out_n vbn cml_driver

* line: 100 ohm differential, pad and line 0.3 pF a side
rload out_p out_n 100
cpad_p out_p 0 0.3p
cpad_n out_n 0 0.3p

* 200 steps a cycle, 5 ns to settle, then 26 cycles
.options method=trap
.tran 1.0416667p 10.5n 0 1.0416667p

.control
run
let t0 = 5e-9
let vd = v(out_p) - v(out_n)
let n = length(time)

* zero crossings, linear between time points
let a = vd[0,n-2]
let b = vd[1,n-1]
let ta = time[0,n-2]
let tb = time[1,n-1]
let tc = ta + (tb - ta) * (0 - a) / (b - a + (b eq a))
let rising = (a lt 0) and (b ge 0) and (ta ge t0)
let falling = (a gt 0) and (b le 0) and (ta ge t0)

* whole cycles from the first to the last rising crossing
let r_first = vecmin(rising * tc + (1 - rising))
let r_last = vecmax(rising * tc)
let cycles = mean(rising) * length(rising) - 1
let sum_r = mean(rising * tc * (tc lt r_last)) * length(rising)
let falls = falling and (tc gt r_first) and (tc lt r_last)
let nfalls = mean(falls) * length(falls)
let sum_f = mean(falls * tc) * length(falls)
let duty_pct = (sum_f - sum_r) / (r_last - r_first) * 100

* swing and driver power over the same cycles
let win = (time ge r_first) and (time le r_last)
let swing_mv = (vecmax(win * vd - 10 * (1 - win)) - vecmin(win * vd + 10 * (1 - win))) * 1000
let idrv = -i(vdrv)
let inside = (ta ge r_first) and (tb le r_last)
let charge = mean(inside * (tb - ta) * (idrv[0,n-2] + idrv[1,n-1]) / 2) * length(ta)
let power_mw = charge / (r_last - r_first) * v(VDRV)[0] * 1000

* load on the tank a side, from the fundamental of the input current
let w0 = 2 * pi * 4.8e9
let ii = (v(src_p) - v(in_p)) / 200
let nw = mean(win)
let vs = mean(win * v(in_p) * sin(w0 * time)) / nw * 2
let vc = mean(win * v(in_p) * cos(w0 * time)) / nw * 2
let is = mean(win * ii * sin(w0 * time)) / nw * 2
let ic = mean(win * ii * cos(w0 * time)) / nw * 2
let cin = (ic * vs - is * vc) / (vs * vs + vc * vc) / w0 * 1e15 - 10

if cycles gt 19.5 and abs(nfalls - cycles) lt 0.5
  print duty_pct swing_mv power_mw
  echo "input load a side $&cin fF over $&cycles cycles"
else
  echo "duty failed: $&cycles rising and $&nfalls falling crossings"
end
.endc
.end
