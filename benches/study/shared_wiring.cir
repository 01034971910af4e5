* Shared iout and vcm trunk study, two ideal 12-bit R-2R ladders at rw = 1 Ohm

.include ladders.inc

* Trunks, split evenly between iout and vcm
.param rw = 1
Vvcm vcm_source 0 0.6
Viout iout_source 0 0.6
Rtrunk_iout iout_source iout {rw / 2}
Rtrunk_vcm vcm_source vcm {rw / 2}

.control
set noaskquit
set num_threads = 1

* Keep each run's current in the const plot. Passing it through a shell
* variable rounds it to six digits, which spoils the weights.
foreach code 0 1 2 4 8 16 32 64 128 256 512 1024 2048 2047 4095 2049 2050 2052 2056 2064 2080 2112 2176 2304 2560 3072
  alterparam code = $code
  reset
  op
  let now = i(viout)
  set run = $curplot
  setplot const
  let i_$code = {$run}.now
end
setplot const

let lsb = (i_4095 - i_0) / 4095
let direct = i_2048 - i_2047

* Weights from code 0
let lower = 0
foreach code 1 2 4 8 16 32 64 128 256 512 1024
  let lower = lower + i_$code - i_0
end
let carry_error_lsb_2048_zero_rw1 = ((i_2048 - i_0) - lower - direct) / lsb
echo "carry_error_lsb_2048_zero_rw1 = $&carry_error_lsb_2048_zero_rw1"

* Weights from midscale, the MSB as I(2048) - I(0)
let lower = 0
foreach code 2049 2050 2052 2056 2064 2080 2112 2176 2304 2560 3072
  let lower = lower + i_$code - i_2048
end
let carry_error_lsb_2048_midscale_rw1 = ((i_2048 - i_0) - lower - direct) / lsb
echo "carry_error_lsb_2048_midscale_rw1 = $&carry_error_lsb_2048_midscale_rw1"
quit
.endc

.end
