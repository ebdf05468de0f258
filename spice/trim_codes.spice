* VCO-gain trim code of each corner, read by corner_index (0 tt, 1 slow, 2 fast)
* The sensor mirror of every VCO has 39 fixed 3 um legs and as many trimmed legs as the code.
* trim search (signoff sim on the first drawn dac_array of c415eff, path2 read once settled): tt 7 at 1.003,
* slow 21 at 1.000, fast 0 at 0.993, where the search ends at the range's end; on the rewired array
* the sign-off runs of 574d056 and dbad8bf chose 7, 22 and 0, and in dbad8bf path2 reads 0.997, 0.984
* and 0.989 with these codes
.param trim_tt = 7
.param trim_slow = 21
.param trim_fast = 0
.param trim_code = {corner_index == 1 ? trim_slow : (corner_index == 2 ? trim_fast : trim_tt)}

* static trim pins, driven to the rails
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
vtrim0 T0 0 {vdd*trim_bit0}
vtrim1 T1 0 {vdd*trim_bit1}
vtrim2 T2 0 {vdd*trim_bit2}
vtrim3 T3 0 {vdd*trim_bit3}
vtrim4 T4 0 {vdd*trim_bit4}
