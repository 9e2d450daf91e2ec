CULVR pump currents against output voltage

* Supply and tie the controls
Vdd12 vdd12 0 {vdd12}
Von hi 0 {vdd12}
Voff lo 0 0
Vref ref06 0 0.6

* Hold each cp_prop output at its test voltage
Ib1 b1 0 20u
Vo1 o1 0 0.3
Vr1 r1 0 0.3
X1 vdd12 0 hi hi lo b1 r1 o1 cp_prop
Ib2 b2 0 20u
Vo2 o2 0 0.6
Vr2 r2 0 0.6
X2 vdd12 0 hi hi lo b2 r2 o2 cp_prop
Ib3 b3 0 20u
Vo3 o3 0 0.9
Vr3 r3 0 0.9
X3 vdd12 0 hi hi lo b3 r3 o3 cp_prop
Ib4 b4 0 20u
Vo4 o4 0 0.3
Vr4 r4 0 0.3
X4 vdd12 0 hi lo hi b4 r4 o4 cp_prop
Ib5 b5 0 20u
Vo5 o5 0 0.6
Vr5 r5 0 0.6
X5 vdd12 0 hi lo hi b5 r5 o5 cp_prop
Ib6 b6 0 20u
Vo6 o6 0 0.9
Vr6 r6 0 0.9
X6 vdd12 0 hi lo hi b6 r6 o6 cp_prop

* Hold each cp_int output at its test voltage
Ib7 b7 0 10u
Vo7 o7 0 0.3
X7 vdd12 0 hi lo hi lo b7 ref06 o7 cp_int
Ib8 b8 0 10u
Vo8 o8 0 0.6
X8 vdd12 0 hi lo hi lo b8 ref06 o8 cp_int
Ib9 b9 0 10u
Vo9 o9 0 0.9
X9 vdd12 0 hi lo hi lo b9 ref06 o9 cp_int
Ib10 b10 0 10u
Vo10 o10 0 0.3
X10 vdd12 0 hi lo lo hi b10 ref06 o10 cp_int
Ib11 b11 0 10u
Vo11 o11 0 0.6
X11 vdd12 0 hi lo lo hi b11 ref06 o11 cp_int
Ib12 b12 0 10u
Vo12 o12 0 0.9
X12 vdd12 0 hi lo lo hi b12 ref06 o12 cp_int

* Measure supply current with both pumps idle
Vdd12i vdd12i 0 {vdd12}
Ib0a c1 0 20u
Ib0b c2 0 10u
Xidle1 vdd12i 0 hi lo lo c1 ref06 ref06 cp_prop
Xidle2 vdd12i 0 hi lo lo lo c2 ref06 ref06 cp_int

.control
op
let prop_up_03_ua = i(vo1)*1e6
print prop_up_03_ua
let prop_up_06_ua = i(vo2)*1e6
print prop_up_06_ua
let prop_up_09_ua = i(vo3)*1e6
print prop_up_09_ua
let prop_dn_03_ua = -i(vo4)*1e6
print prop_dn_03_ua
let prop_dn_06_ua = -i(vo5)*1e6
print prop_dn_06_ua
let prop_dn_09_ua = -i(vo6)*1e6
print prop_dn_09_ua
let int_up_03_ua = i(vo7)*1e6
print int_up_03_ua
let int_up_06_ua = i(vo8)*1e6
print int_up_06_ua
let int_up_09_ua = i(vo9)*1e6
print int_up_09_ua
let int_dn_03_ua = -i(vo10)*1e6
print int_dn_03_ua
let int_dn_06_ua = -i(vo11)*1e6
print int_dn_06_ua
let int_dn_09_ua = -i(vo12)*1e6
print int_dn_09_ua
let up_dn_prop_pct = 100*max(abs(prop_up_03_ua-prop_dn_03_ua), abs(prop_up_09_ua-prop_dn_09_ua))/20
let up_dn_int_pct = 100*max(abs(int_up_03_ua-int_dn_03_ua), abs(int_up_09_ua-int_dn_09_ua))/10
print up_dn_prop_pct up_dn_int_pct
let idle_ua = -i(vdd12i)*1e6
print idle_ua
.endc
.end
