* switch_off: current into iout through the off steering side of sw_b0 and sw_term

* The leakage is a fraction of a fA on the schematic. With wire resistance the
* current in viout is resolved only to the wire's conductance times the 1e-16 V
* step of a node at 0.6 V (2.2 fA for 0.05 Ohm), so the figure then only bounds
* the leakage to a few fA.
.option klu reltol=1e-6 abstol=1e-15 vntol=1e-7 gmin=1e-12 itl1=200

* supply, code low and the dump node
vvdd vdd 0 dc {vdd}
vcode code 0 dc 0
vvcm vcm 0 dc 0.6

* Each leg is fed as bit 0 of ladder a, its 2R following the leg pin at
* 0.45 V / 2048 so that it carries exactly its ladder current.
eb0 b0_ref 0 b0_leg 0 1
vb0 b0_top b0_ref dc 0.0002197265625
xrb0a b0_top b0_mid 0 sky130_fd_pr__res_high_po_1p41 l=85.505
xrb0b b0_mid b0_leg 0 sky130_fd_pr__res_high_po_1p41 l=85.505
viout_b0 iout_b0 0 dc 0.6
xswb0 b0_leg iout_b0 vcm code vdd 0 sw_b0

eterm term_ref 0 term_leg 0 1
vterm term_top term_ref dc 0.0002197265625
xrterma term_top term_mid 0 sky130_fd_pr__res_high_po_1p41 l=85.505
xrtermb term_mid term_leg 0 sky130_fd_pr__res_high_po_1p41 l=85.505
viout_term iout_term 0 dc 0.6
xswterm term_leg iout_term vcm code vdd 0 sw_term

* i(viout_b0) is positive when the cell drives current into iout, which is the
* direction a leg above vcm leaks. The figures are its magnitude in pA.
.control
op
let off_b0_pa = 1e12 * abs(i(viout_b0))
let off_term_pa = 1e12 * abs(i(viout_term))
print off_b0_pa off_term_pa
.endc

.end
