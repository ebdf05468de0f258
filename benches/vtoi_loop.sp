Sensor loop of the V-to-I, broken at ya with voltage and current injection

.include $ROOT/spice/trim_codes.spice

* case 0, 1: coarse ring at 0.65 and 1.05 V through the 25 Ohm source, common mode 0.85 V
* case 2, 3: fine ring at the lowest and highest residue of the converter run, through the 1 kOhm
* subtractor resistor, common mode at the residue's middle
.param loop_case = 0
.param vin = {loop_case == 0 ? 0.65 : (loop_case == 1 ? 1.05 : (loop_case == 2 ? 0.38 : 0.75))}
.param vcm = {loop_case < 2 ? 0.85 : 0.566}
.param rsource = {loop_case < 2 ? 25 : 1k}

vdd VDD 0 {vdd}

* two master legs of the DAC feed a pair of rings
iib IBIAS 0 41.5u
cib IBIAS 0 100f

vin in_source 0 {vin}
rin in_source IN {rsource}
vcm cm_source 0 {vcm}
rcm cm_source CM 10k

xv VDD 0 IN IBIAS T0 T1 T2 T3 T4 P1 P2 P3 P4 P5 P6 P7 DB VB NB1 vco
xr VDD 0 CM VB NB1 T0 T1 T2 T3 T4 DB vco_replica

* sampler inputs and their wire
cp1 P1 0 5f
cp2 P2 0 5f
cp3 P3 0 5f
cp4 P4 0 5f
cp5 P5 0 5f
cp6 P6 0 5f
cp7 P7 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach case 0 1 2 3
  alterparam loop_case = $case
  reset

  * series voltage injection
  alter @v.xv.vloop[acmag] = 1
  alter @i.xv.iloop[acmag] = 0
  ac dec 40 100k 100G
  let driver_re = real(v(xv.ya))
  let driver_im = imag(v(xv.ya))
  let load_re = real(v(xv.yg))
  let load_im = imag(v(xv.yg))
  wrdata loop_voltage_$case driver_re driver_im load_re load_im

  * shunt current injection on the driver side
  alter @v.xv.vloop[acmag] = 0
  alter @i.xv.iloop[acmag] = 1
  ac dec 40 100k 100G
  let through_re = real(i(v.xv.vloop))
  let through_im = imag(i(v.xv.vloop))
  wrdata loop_current_$case through_re through_im
end
quit
.endc
.end
