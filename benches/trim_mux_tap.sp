trim mux tap error at every code

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND LADDER FEED
* V_LTCSR at 1.4 V through 100 ohm of regulator output, as in the atest bench
VDD vdd 0 {vdd}
VLT vlts 0 1.4
RLT vlts vlt 100

* TRIM LADDER
* the drawn ladder's schematic, so the taps see the real impedance (about 100 kohm at each tap)
* and follow the resistor corners
.include $ROOT/cells/trim_ladder.spice
XTL vlt 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 trim_ladder

* SELECT DRIVERS
* each tie source sits at 0 or VDD; two kit inverters give both polarities, as from the sequencer
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
XI0 b0 0 0 vdd vdd sb0 sky130_fd_sc_hd__inv_1
XJ0 sb0 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
XI1 b1 0 0 vdd vdd sb1 sky130_fd_sc_hd__inv_1
XJ1 sb1 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
XI2 b2 0 0 vdd vdd sb2 sky130_fd_sc_hd__inv_1
XJ2 sb2 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1
XI3 b3 0 0 vdd vdd sb3 sky130_fd_sc_hd__inv_1
XJ3 sb3 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1

* THE MUX
XDUT vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 vin trim_mux

* LOAD: THE SENSOR'S M1
* M1 (0.42/12 um) with its drain fed through the sensor's RA, so VNODE sits near 0.6 V as in the sensor
XRA vlt vnode 0 sky130_fd_pr__res_high_po w=1 l=1600.5
XM1 vnode vin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TOLERANCES
* the error is tens of nanovolts at most. At ngspice's defaults (vntol 1 uV, gmin 1e-12 S across
* every junction) it read 0.07 to 0.36 uV, one code 5 times the rest, and the 1e-12 S paths
* outweighed the devices' own leakage; with these it holds to 0.5% against reltol 1e-8 and gmin 1e-18
.options reltol=1e-6 vntol=1e-12 abstol=1e-15 gmin=1e-15

.control
set num_threads=1
save v(vdd) v(vin) v(s0) v(s1) v(s2) v(s3) v(sb0) v(sb1) v(sb2) v(sb3)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15)
op
let vsupply = v(vdd)
set vsup = $&vsupply
* ONE OPERATING POINT A CODE
* the selects count 0 to 15, and tap k must reach VIN when they read k; each op makes a new
* plot, so what carries from one code to the next is kept in control variables
set worst = -1
set found = 0
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $kk
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8)
  let vb = bit0*$vsup
  alter vb0 dc = $&vb
  let vb = bit1*$vsup
  alter vb1 dc = $&vb
  let vb = bit2*$vsup
  alter vb2 dc = $&vb
  let vb = bit3*$vsup
  alter vb3 dc = $&vb
  op
  let k = $kk
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8)
  * every select must sit within 0.1 V of its rail, or the code is not counted
  let vd = v(vdd)
  let selok = abs(v(s0) - bit0*vd) lt 0.1
  let selok = selok and (abs(v(sb0) - (1-bit0)*vd) lt 0.1)
  let selok = selok and (abs(v(s1) - bit1*vd) lt 0.1)
  let selok = selok and (abs(v(sb1) - (1-bit1)*vd) lt 0.1)
  let selok = selok and (abs(v(s2) - bit2*vd) lt 0.1)
  let selok = selok and (abs(v(sb2) - (1-bit2)*vd) lt 0.1)
  let selok = selok and (abs(v(s3) - bit3*vd) lt 0.1)
  let selok = selok and (abs(v(sb3) - (1-bit3)*vd) lt 0.1)
  let tap = v(t$kk)
  let errmv = 1000*abs(v(vin) - tap)
  echo "select $kk: tap $&tap V, VIN error $&errmv mV, selects right $&selok"
  if selok
    let count = $found + 1
    set found = $&count
    let w = $worst
    if errmv > w
      set worst = $&errmv
    end
  end
end
if $found = 16
  echo "tap_err_mv = $worst"
end
.endc
.end
