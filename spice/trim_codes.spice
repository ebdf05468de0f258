* VCO-gain trim code of each corner, read by corner_index (0 tt, 1 slow, 2 fast)
* The sensor mirror of every VCO has 39 fixed 3 um legs and as many trimmed legs as the code.
* trim search (signoff sim, schematic, path2 read once settled): tt 8 at 1.002, slow 23 at 0.991;
* at fast it ends at 0 (0.980; 1.069 at code 4), and 1 is listed between the two
.param trim_tt = 8
.param trim_slow = 23
.param trim_fast = 1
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
