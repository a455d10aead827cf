bias: reference current, start-up and power

* supply ramp 1 us
vdd VDD 0 pwl(0 0 1u {vdd})
xbias VDD 0 vbn vbn_dco VDD bias

* loads: 131 units on vbn (driver 106, divider 20, converter 5), 50 DCO tail units on vbn_dco
vtails tails 0 0.5
XLOAD1 tails vbn 0 0 sg13_lv_nmos w=524u l=0.5u ng=131 as=99.96p ad=99.96p ps=578u pd=578u
XLOAD2 tails vbn_dco 0 0 sg13_lv_nmos w=200u l=0.5u ng=50 as=38.8p ad=38p ps=227.4u pd=219u
cwire_vbn vbn 0 200f
cwire_vbn_dco vbn_dco 0 50f

* replica of the contract diode at vds = vgs reads the reference current
XREP rep vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
erep rep 0 vbn 0 1

.options method=trap
.tran 2n 30u 0 2n

.control
run
let nlast = length(time) - 1
let vbn_end = v(vbn)[nlast]
let vbn_dco_end = v(vbn_dco)[nlast]

* settling: last time outside 1 % of the final value
let off = abs(v(vbn) - vbn_end) gt 0.01 * vbn_end
let startup_ns = vecmax(off * time) * 1e9
let offd = abs(v(vbn_dco) - vbn_dco_end) gt 0.01 * vbn_dco_end
let vbn_dco_settle_ns = vecmax(offd * time) * 1e9

let iref_ua = -i(erep)[nlast] * 1e6
let power_uw = -i(vdd)[nlast] * v(VDD)[nlast] * 1e6
let vbn_v = vbn_end
let vbn_dco_v = vbn_dco_end

* a reference stuck off, or still moving 5 us before the end, is a failure
if vbn_end lt 0.3 or vbn_dco_settle_ns gt 25000
  echo "bias failed: no start-up or no settling"
else
  print iref_ua vbn_v vbn_dco_v power_uw startup_ns vbn_dco_settle_ns
end
.endc
.end
