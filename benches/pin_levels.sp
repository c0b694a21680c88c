Input switching levels of the cells that the routed sequencer puts behind its pins

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VVDD VDD 0 {vdd}
* the sweep runs over a share of VDD, because the control section cannot read the parameter
VSHARE SHARE 0 0
BIN IN 0 V = {vdd} * v(SHARE)
BHALF HALF 0 V = {vdd} / 2

* INPUT CELLS
* START, TM and TRIM meet a clkdlybuf4s15_1, EN a buf_2 and CLK the clock gate with its GATE high
XSTART IN 0 0 VDD VDD OUT_DLY sky130_fd_sc_hd__clkdlybuf4s15_1
XEN IN 0 0 VDD VDD OUT_BUF sky130_fd_sc_hd__buf_2
XCLK IN VDD 0 0 VDD VDD OUT_GATE sky130_fd_sc_hd__dlclkp_1

.control
set num_threads=1
dc VSHARE 0 1 0.5m

* THRESHOLDS
* the input at which each output first crosses VDD/2
meas dc dly_vth find v(IN) when v(OUT_DLY)=v(HALF) rise=1 > /dev/null
meas dc buf_vth find v(IN) when v(OUT_BUF)=v(HALF) rise=1 > /dev/null
meas dc gate_vth find v(IN) when v(OUT_GATE)=v(HALF) rise=1 > /dev/null

* UNITY-GAIN POINTS
* The buffers rise through a gain of 1 once and fall through it once. The clock gate has none
* above its threshold, because its latch flips between two solutions there in a DC sweep.
let slope_in = deriv(v(IN))
let gain_dly = deriv(v(OUT_DLY)) / slope_in
let gain_buf = deriv(v(OUT_BUF)) / slope_in
meas dc dly_vil find v(IN) when gain_dly=1 rise=1 > /dev/null
meas dc dly_vih find v(IN) when gain_dly=1 fall=last > /dev/null
meas dc buf_vil find v(IN) when gain_buf=1 rise=1 > /dev/null
meas dc buf_vih find v(IN) when gain_buf=1 fall=last > /dev/null

* CHECKS
let top = v(IN)[length(v(IN)) - 1]
let bad = 0
if dly_vil <= 0 or dly_vth < dly_vil or dly_vih < dly_vth or dly_vih >= top
  let bad = 1
end
if buf_vil <= 0 or buf_vth < buf_vil or buf_vih < buf_vth or buf_vih >= top
  let bad = 1
end
if gate_vth <= 0 or gate_vth >= top
  let bad = 1
end
if bad > 0
  echo "pin_levels: a threshold or unity-gain point was not found"
  quit 1
end
echo "dly_vil = $&dly_vil"
echo "dly_vth = $&dly_vth"
echo "dly_vih = $&dly_vih"
echo "buf_vil = $&buf_vil"
echo "buf_vth = $&buf_vth"
echo "buf_vih = $&buf_vih"
echo "gate_vth = $&gate_vth"
.endc
.end
