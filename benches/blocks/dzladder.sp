dzladder segments: unit, bit weights, fixed parts and core resistor
.include circuits/dzladder.sp

* Every string is driven from its middle with the current dzbias gives it, the middles held at
* 0.6 V (main) and 0.5 V (CMFB). The core resistor takes 3 uA to vss.
.param string=5u cmstring=2.5u core=3u
.csparam string_current = {string}
.csparam core_current = {core}
vmid mid 0 0.6
vmidcm midcm 0 0.5
ih h4 0 dc {-string}
il l4 0 dc {string}
ich ch 0 dc {-cmstring}
icl cl 0 dc {cmstring}
ik 0 ra dc {core}
xladder mid h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 midcm ch cl ra 0 dzladder

.control
op
let unit_high = (v(h1) - v(h0)) / string_current
let unit_low = (v(l0) - v(l1)) / string_current
let weight_1 = (v(h2) - v(h1)) / (v(h1) - v(h0))
let weight_2 = (v(h3) - v(h2)) / (v(h1) - v(h0))
let weight_3 = (v(h4) - v(h3)) / (v(h1) - v(h0))
let weight_low_1 = (v(l1) - v(l2)) / (v(l0) - v(l1))
let weight_low_2 = (v(l2) - v(l3)) / (v(l0) - v(l1))
let weight_low_3 = (v(l3) - v(l4)) / (v(l0) - v(l1))
let fixed_high = v(h0) - v(mid)
let fixed_low = v(mid) - v(l0)
let fixed_cm_high = v(ch) - v(midcm)
let fixed_cm_low = v(midcm) - v(cl)
let core_resistance = v(ra) / core_current
let core_units = core_resistance / unit_high
echo "unit_high = $&unit_high"
echo "unit_low = $&unit_low"
echo "weight_1 = $&weight_1"
echo "weight_2 = $&weight_2"
echo "weight_3 = $&weight_3"
echo "weight_low_1 = $&weight_low_1"
echo "weight_low_2 = $&weight_low_2"
echo "weight_low_3 = $&weight_low_3"
echo "fixed_high = $&fixed_high"
echo "fixed_low = $&fixed_low"
echo "fixed_cm_high = $&fixed_cm_high"
echo "fixed_cm_low = $&fixed_cm_low"
echo "core_resistance = $&core_resistance"
echo "core_units = $&core_units"
.endc
.end
