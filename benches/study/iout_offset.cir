* iout offset study, two ideal 12-bit R-2R ladders with complementary codes

.include ladders.inc

.param vos = 0
Vvcm vcm 0 0.6
Viout iout 0 {0.6 + vos}

.control
set noaskquit
set num_threads = 1

* Keep each run's current in the const plot. Passing it through a shell
* variable rounds it to six digits, which spoils the conductance.
foreach code 0 1365 4095
  alterparam code = $code
  alterparam vos = 0
  reset
  op
  let now = i(viout)
  set run = $curplot
  setplot const
  let i_$code = {$run}.now
  alterparam vos = 1m
  reset
  op
  let now = i(viout)
  set run = $curplot
  setplot const
  let o_$code = {$run}.now
end
setplot const

let lsb_na = (i_4095 - i_0) / 4095 * 1e9
echo "lsb_na = $&lsb_na"

let iout_ua_code0 = i_0 * 1e6
let iout_ua_code1365 = i_1365 * 1e6
let iout_ua_code4095 = i_4095 * 1e6
echo "iout_ua_code0 = $&iout_ua_code0"
echo "iout_ua_code1365 = $&iout_ua_code1365"
echo "iout_ua_code4095 = $&iout_ua_code4095"

let g_iout_r_code0 = (i_0 - o_0) / 1m * 20k
let g_iout_r_code1365 = (i_1365 - o_1365) / 1m * 20k
let g_iout_r_code4095 = (i_4095 - o_4095) / 1m * 20k
echo "g_iout_r_code0 = $&g_iout_r_code0"
echo "g_iout_r_code1365 = $&g_iout_r_code1365"
echo "g_iout_r_code4095 = $&g_iout_r_code4095"

* End points from the same offset runs
let lsb_offset = (o_4095 - o_0) / 4095
let inl_lsb_code1365_vos1m = (o_1365 - o_0 - 1365 * lsb_offset) / lsb_offset
echo "inl_lsb_code1365_vos1m = $&inl_lsb_code1365_vos1m"
quit
.endc

.end
