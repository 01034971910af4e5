* trim_unit: both trim unit mirrors at 1.6 nA a unit, every output held at 0.6 V

.option klu

von on 0 dc {vdd}

xu8 r8 o8_0 o8_1 o8_2 o8_3 o8_4 o8_5 o8_6 o8_7 on 0 trim_unit_8
iref8 0 r8 dc 1.6e-09
vo8_0 o8_0 0 dc 0.6
vo8_1 o8_1 0 dc 0.6
vo8_2 o8_2 0 dc 0.6
vo8_3 o8_3 0 dc 0.6
vo8_4 o8_4 0 dc 0.6
vo8_5 o8_5 0 dc 0.6
vo8_6 o8_6 0 dc 0.6
vo8_7 o8_7 0 dc 0.6

xu5p6 r5p6 o5p6_0 o5p6_1 o5p6_2 o5p6_3 o5p6_4 o5p6_5 o5p6_6 o5p6_7 on 0 trim_unit_5p6
iref5p6 0 r5p6 dc 1.6e-09
vo5p6_0 o5p6_0 0 dc 0.6
vo5p6_1 o5p6_1 0 dc 0.6
vo5p6_2 o5p6_2 0 dc 0.6
vo5p6_3 o5p6_3 0 dc 0.6
vo5p6_4 o5p6_4 0 dc 0.6
vo5p6_5 o5p6_5 0 dc 0.6
vo5p6_6 o5p6_6 0 dc 0.6
vo5p6_7 o5p6_7 0 dc 0.6

* unit ratio: the first output against the mean of the other seven
.control
op
let unit8_na = 1e9 * (-i(vo8_0) + -i(vo8_1) + -i(vo8_2) + -i(vo8_3) + -i(vo8_4) + -i(vo8_5) + -i(vo8_6) + -i(vo8_7)) / 8
let unit8_ratio = 7 * -i(vo8_0) / (-i(vo8_1) + -i(vo8_2) + -i(vo8_3) + -i(vo8_4) + -i(vo8_5) + -i(vo8_6) + -i(vo8_7))
let ref8_v = v(r8)
print unit8_na unit8_ratio ref8_v
let unit5p6_na = 1e9 * (-i(vo5p6_0) + -i(vo5p6_1) + -i(vo5p6_2) + -i(vo5p6_3) + -i(vo5p6_4) + -i(vo5p6_5) + -i(vo5p6_6) + -i(vo5p6_7)) / 8
let unit5p6_ratio = 7 * -i(vo5p6_0) / (-i(vo5p6_1) + -i(vo5p6_2) + -i(vo5p6_3) + -i(vo5p6_4) + -i(vo5p6_5) + -i(vo5p6_6) + -i(vo5p6_7))
let ref5p6_v = v(r5p6)
print unit5p6_na unit5p6_ratio ref5p6_v
.endc

.end
